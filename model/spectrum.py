"""Code SNDR of a coherently sampled sine."""

import cmath
import math


def fft(values):
    count = len(values)
    if count == 1:
        return [complex(values[0])]
    if count % 2:
        raise ValueError("the record length must be a power of 2")
    even = fft(values[0::2])
    odd = fft(values[1::2])
    out = [0j] * count
    for index in range(count // 2):
        twiddle = cmath.exp(-2j * math.pi * index / count) * odd[index]
        out[index] = even[index] + twiddle
        out[index + count // 2] = even[index] - twiddle
    return out


def power_bins(codes):
    """One-sided power of each bin, in code units squared, with the mean removed."""
    count = len(codes)
    mean = sum(codes) / count
    spectrum = fft([code - mean for code in codes])
    powers = [abs(spectrum[0]) ** 2 / count**2]
    powers += [2 * abs(value) ** 2 / count**2 for value in spectrum[1 : count // 2]]
    powers.append(abs(spectrum[count // 2]) ** 2 / count**2)
    return powers


def sndr_db(codes, signal_bin):
    """Signal bin against every other bin but DC; coherent sampling leaves no leakage."""
    powers = power_bins(codes)
    if not 0 < signal_bin < len(powers) - 1:
        raise ValueError(f"signal bin {signal_bin} outside the spectrum")
    signal = powers[signal_bin]
    noise = sum(powers[1:]) - signal
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)


def coherent_bin(count, cycles_wanted):
    """Nearest odd number of cycles to the one wanted, so it shares no factor with a power of 2."""
    cycles = max(1, int(round(cycles_wanted)))
    if cycles % 2 == 0:
        cycles += 1
    return cycles
