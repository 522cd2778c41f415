`timescale 1ns/1ps

// d_cosim reorders named ports, so the controller is seen through one vector each way
module cdc_ctrl_cosim (
    input  logic [25:0] pins_in,
    output logic [25:0] pins_out
);

  logic [11:0] count;
  logic [4:0]  trim;
  logic        busy, done, err;
  logic        en_a, en_b, sel_acref, sel_acx, sel_bcref, sel_bcx;

  cdc_ctrl ctrl (
      .clk      (pins_in[0]),
      .rst_n    (pins_in[1]),
      .start    (pins_in[2]),
      .preset   (pins_in[14:3]),
      .chop     (pins_in[24]),
      .cal_each (pins_in[25]),
      .trim_load(pins_in[15]),
      .trim_in  (pins_in[20:16]),
      .recal    (pins_in[21]),
      .osc_a    (pins_in[22]),
      .osc_b    (pins_in[23]),
      .count    (count),
      .trim     (trim),
      .busy     (busy),
      .done     (done),
      .err      (err),
      .en_a     (en_a),
      .en_b     (en_b),
      .sel_acref(sel_acref),
      .sel_acx  (sel_acx),
      .sel_bcref(sel_bcref),
      .sel_bcx  (sel_bcx)
  );

  assign pins_out = {sel_bcx, sel_bcref, sel_acx, sel_acref, en_b, en_a,
                     err, done, busy, trim, count};

endmodule
