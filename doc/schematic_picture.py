import os
import subprocess
import sys
import tempfile
from pathlib import Path

from PIL import Image, ImageChops

ROOT = Path(__file__).resolve().parent.parent
RENDER_WIDTH = 9000
MARGIN = 40


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: schematic_picture.py SCHEMATIC PNG WIDTH")
    schematic, png, width = Path(sys.argv[1]).resolve(), Path(sys.argv[2]), int(sys.argv[3])
    if not schematic.is_file():
        sys.exit(f"no schematic {schematic}")

    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / "sheet.svg"
        raster = Path(folder) / "sheet.png"

        # xschem writes state under HOME, so it gets a folder of its own
        home = Path(folder) / "home"
        (home / ".xschem").mkdir(parents=True)
        environment = dict(os.environ, HOME=str(home))
        command = ["xschem", "-n", "-x", "-q", "--rcfile", str(ROOT / "xschemrc"),
                   "--tcl", "set dark_colorscheme 0", "--svg", "--plotfile", str(svg), str(schematic)]
        subprocess.run(command, env=environment, check=True, capture_output=True)
        if not svg.is_file() or svg.stat().st_size == 0:
            sys.exit(f"xschem wrote no picture of {schematic}")
        subprocess.run(["rsvg-convert", "-w", str(RENDER_WIDTH), "-b", "white", str(svg), "-o", str(raster)], check=True)

        # xschem plots the whole window, so cut the sheet to its drawing
        image = Image.open(raster).convert("RGB")
        box = ImageChops.difference(image, Image.new("RGB", image.size, "white")).getbbox()
        if box is None:
            sys.exit(f"the picture of {schematic} is empty")
        left, top, right, bottom = box
        image = image.crop((max(left - MARGIN, 0), max(top - MARGIN, 0),
                            min(right + MARGIN, image.width), min(bottom + MARGIN, image.height)))
        height = round(image.height * width / image.width)
        image = image.resize((width, height), Image.LANCZOS)
        image.quantize(colors=32).save(png, optimize=True)


if __name__ == "__main__":
    main()
