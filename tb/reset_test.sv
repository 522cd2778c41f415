`timescale 1ps/1ps

module cdc_ctrl_reset_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] preset = 12'd16;
  logic        chop = 1'b0;
  logic        cal_each = 1'b0;
  logic        trim_load = 1'b0;
  logic [4:0]  trim_in = 5'd0;
  logic        recal = 1'b0;
  logic        osc_a = 1'b0;
  logic        osc_b = 1'b0;
  logic [11:0] count;
  logic [4:0]  trim;
  logic        busy;
  logic        done;
  logic        err;
  logic        en_a;
  logic        en_b;
  logic        sel_acref;
  logic        sel_acx;
  logic        sel_bcref;
  logic        sel_bcx;

  always #500_000 clk = ~clk;

  cdc_ctrl dut (.*);

  wire [25:0] outputs = {count, trim, busy, done, err, en_a, en_b,
                         sel_acref, sel_acx, sel_bcref, sel_bcx};

  // a bit counts once if it is unknown at any of the samples
  logic [25:0] unknown = '0;
  int unknown_outputs;

  task automatic sample();
    for (int i = 0; i < 26; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  initial begin
    repeat (5) @(posedge clk);
    #1;
    sample();
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    sample();
    repeat (10) @(posedge clk);
    #1;
    sample();
    repeat (2000) @(posedge clk);
    #1;
    sample();
    unknown_outputs = 0;
    for (int i = 0; i < 26; i++) unknown_outputs += int'(unknown[i]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
