`timescale 1ps/1ps

module cdc_ctrl_bench;

  localparam longint CLOCK_PS = 1_000_000;
  localparam int WATCH_CYCLES = 4095;
  localparam int CALIBRATION_BOUND = 60_000;
  localparam int MAX_CYCLES = 4_000_000;
  localparam logic [5:0] ROUTE_OFF = 6'b00_0000;
  localparam logic [5:0] ROUTE_A_CREF = 6'b10_1000;
  localparam logic [5:0] ROUTE_B_CREF = 6'b01_0010;
  localparam logic [5:0] ROUTE_CONVERT = 6'b11_1001;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] preset = '0;
  logic        trim_load = 1'b0;
  logic [4:0]  trim_in = '0;
  logic        recal = 1'b0;
  logic        osc_a;
  logic        osc_b;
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

  always #(CLOCK_PS / 2) clk = ~clk;

  cdc_ctrl dut (.*);

  wire [5:0] route = {en_a, en_b, sel_acref, sel_acx, sel_bcref, sel_bcx};

  // stand-in oscillators: both charge 20 nA, b through its trim
  real    reference_period_ps = 40_012_300.0;
  real    cx_over_cref = 2.5;
  real    b_current_factor = 1.0;
  logic   stop_a = 1'b0;
  logic   stop_b = 1'b0;
  longint period_a_ps;
  longint period_b_ps;

  always_comb begin
    period_a_ps = longint'(reference_period_ps * (sel_acx ? cx_over_cref : 1.0));
    period_b_ps = longint'(reference_period_ps * (sel_bcx ? cx_over_cref : 1.0)
                           * 160.0 / ((144.0 + real'(trim)) * b_current_factor));
  end

  oscillator_stand_in oscillator_a (
      .enable(en_a), .stopped(stop_a), .period_ps(period_a_ps), .out(osc_a));
  oscillator_stand_in oscillator_b (
      .enable(en_b), .stopped(stop_b), .period_ps(period_b_ps), .out(osc_b));

  int failures = 0;
  int cycle = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0d us: %s", $time / CLOCK_PS, what);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) fail(what);
  endtask

  // rules checked on every clock
  logic [5:0]  route_before = ROUTE_OFF;
  logic [11:0] count_before = '0;
  logic        done_before = 1'b0;

  // a finished calibration measurement spans the first edge after the settling and 32 more
  bit search_abort = 1'b0;

  task automatic check_measurement(input bit of_b);
    longint settled = (of_b ? oscillator_b.enabled_at : oscillator_a.enabled_at) + 1024 * CLOCK_PS;
    longint last_edge = 0;
    int n = 0;
    bit unclear = 1'b0;
    if (of_b) begin
      foreach (oscillator_b.edges[i]) begin
        if (oscillator_b.edges[i] > settled - 2 * CLOCK_PS
            && oscillator_b.edges[i] < settled + 4 * CLOCK_PS) unclear = 1'b1;
        if (oscillator_b.edges[i] > settled + 4 * CLOCK_PS) begin
          n++;
          last_edge = oscillator_b.edges[i];
        end
      end
    end else begin
      foreach (oscillator_a.edges[i]) begin
        if (oscillator_a.edges[i] > settled - 2 * CLOCK_PS
            && oscillator_a.edges[i] < settled + 4 * CLOCK_PS) unclear = 1'b1;
        if (oscillator_a.edges[i] > settled + 4 * CLOCK_PS) begin
          n++;
          last_edge = oscillator_a.edges[i];
        end
      end
    end
    if (!unclear && $time - last_edge < 6 * CLOCK_PS && n != 33)
      fail($sformatf("calibration measurement of %s spans %0d edges", of_b ? "b" : "a", n));
  endtask

  always @(posedge clk) begin
    cycle++;
    if (rst_n && !err && !search_abort && route == ROUTE_OFF) begin
      if (route_before == ROUTE_A_CREF) check_measurement(1'b0);
      if (route_before == ROUTE_B_CREF) check_measurement(1'b1);
    end
    if (cycle > MAX_CYCLES) begin
      $display("bench ran past %0d cycles", MAX_CYCLES);
      $fatal(1);
    end
    if (rst_n) begin
      if (sel_acref && sel_bcref) fail("two oscillators on cref");
      if (sel_acx && sel_bcx) fail("two oscillators on cx");
      if (sel_acref && sel_acx) fail("oscillator a on two capacitors");
      if (sel_bcref && sel_bcx) fail("oscillator b on two capacitors");
      if (en_a != (sel_acref || sel_acx)) fail("en_a does not match its selects");
      if (en_b != (sel_bcref || sel_bcx)) fail("en_b does not match its selects");
      if (!busy && route != ROUTE_OFF) fail("oscillator enabled while idle");
      if (route_before != ROUTE_OFF && route != ROUTE_OFF && route != route_before)
        fail("route changed without an off cycle");
      if (done && route == ROUTE_CONVERT) fail("done high during a conversion");
      if (done && done_before && count != count_before) fail("count moved while done");
    end
    route_before <= route;
    count_before <= count;
    done_before <= done;
  end

  // outputs may move only on a rising clock edge or in reset
  always @(count or trim or busy or done or err or route) begin
    if (rst_n && ($time % CLOCK_PS) != CLOCK_PS / 2)
      fail($sformatf("output moved off the clock edge at %0d ps", $time));
  end

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic pulse_start(input int m);
    @(negedge clk);
    preset = 12'(m);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic pulse_recal();
    @(negedge clk);
    recal = 1'b1;
    @(negedge clk);
    recal = 1'b0;
  endtask

  task automatic reset_with(input bit load, input int code);
    @(negedge clk);
    rst_n = 1'b0;
    trim_load = load;
    trim_in = 5'(code);
    cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
  endtask

  task automatic wait_not_busy(input int bound, output bit finished);
    int n = 0;
    finished = 1'b0;
    while (n < bound) begin
      @(posedge clk);
      #1;
      if (!busy) begin
        finished = 1'b1;
        return;
      end
      n++;
    end
  endtask

  // first route other than off within bound cycles
  task automatic first_route(input int bound, output logic [5:0] seen);
    seen = ROUTE_OFF;
    repeat (bound) begin
      @(posedge clk);
      #1;
      if (route != ROUTE_OFF) begin
        seen = route;
        return;
      end
    end
  endtask

  task automatic wait_edges(input bit of_b, input int n, input int bound, output bit got);
    int target = (of_b ? oscillator_b.edges.size() : oscillator_a.edges.size()) + n;
    got = 1'b0;
    repeat (bound) begin
      @(posedge clk);
      if ((of_b ? oscillator_b.edges.size() : oscillator_a.edges.size()) >= target) begin
        got = 1'b1;
        return;
      end
    end
  endtask

  // reference model of the window
  function automatic longint clock_index(input longint time_ps);
    return (time_ps - CLOCK_PS / 2) / CLOCK_PS;
  endfunction

  function automatic int expected_count(input int m);
    longint b_edges[$];
    int n = 0;
    longint opening;
    longint closing;
    foreach (oscillator_b.edges[i])
      if (oscillator_b.edges[i] > oscillator_b.enabled_at) b_edges.push_back(oscillator_b.edges[i]);
    if (b_edges.size() < 2) return -1;
    opening = clock_index(b_edges[1]);
    closing = (b_edges.size() >= m + 2) ? clock_index(b_edges[m + 1]) : 64'h7fff_ffff_ffff;
    foreach (oscillator_a.edges[i])
      if (oscillator_a.edges[i] > oscillator_a.enabled_at
          && clock_index(oscillator_a.edges[i]) > opening
          && clock_index(oscillator_a.edges[i]) <= closing)
        n++;
    if (b_edges.size() < m + 2 && n <= 4095) return -1;
    return n;
  endfunction

  // reference model of the search: codes whose b period is still longer than a's
  function automatic int expected_code();
    int code = 0;
    for (int c = 1; c < 32; c++)
      if ((144.0 + real'(c)) * b_current_factor < 160.0) code = c;
    return code;
  endfunction

  task automatic conversion(input int m, input real ratio, input string name);
    bit finished;
    int expected;
    int bound = int'(real'(m + 4) * ratio * reference_period_ps * 1.3 / real'(CLOCK_PS)) + 2000;
    cx_over_cref = ratio;
    pulse_start(m);
    wait_not_busy(bound, finished);
    check(finished, {name, ": conversion did not finish"});
    expected = expected_count(m);
    if (expected > 4095) begin
      check(err && !done, {name, ": overflow not flagged"});
    end else begin
      check(done && !err, {name, ": no clean done"});
      if (count != 12'(expected))
        fail($sformatf("%s: count %0d, reference %0d", name, count, expected));
    end
  endtask

  task automatic calibration_to(input real factor, input string name);
    bit finished;
    b_current_factor = factor;
    pulse_recal();
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && !err, {name, ": calibration did not finish cleanly"});
    if (int'(trim) != expected_code())
      fail($sformatf("%s: code %0d, reference %0d", name, trim, expected_code()));
  endtask

  // stop one oscillator once its edges are awaited, then expect the time-out
  task automatic time_out(input bit of_b, input string name);
    longint stopped_at;
    longint last_edge;
    longint flagged_at;
    bit got;
    bit finished;
    logic [5:0] seen;
    wait_edges(of_b, 3, 4 * WATCH_CYCLES, got);
    check(got, {name, ": oscillator gave no edges"});
    @(negedge clk);
    if (of_b) stop_b = 1'b1;
    else stop_a = 1'b1;
    stopped_at = $time;
    last_edge = of_b ? oscillator_b.edges[$] : oscillator_a.edges[$];
    wait_not_busy(WATCH_CYCLES + 100, finished);
    flagged_at = $time - 1;
    check(finished, {name, ": no time-out"});
    check(err, {name, ": err low after the time-out"});
    check(route == ROUTE_OFF, {name, ": oscillators left enabled"});
    if (flagged_at - stopped_at > (longint'(WATCH_CYCLES) + 64'd8) * CLOCK_PS)
      fail($sformatf("%s: time-out %0d cycles after the stop", name,
                     (flagged_at - stopped_at) / CLOCK_PS));
    if (flagged_at - last_edge < longint'(WATCH_CYCLES) * CLOCK_PS)
      fail($sformatf("%s: time-out only %0d cycles after the last edge", name,
                     (flagged_at - last_edge) / CLOCK_PS));
    stop_a = 1'b0;
    stop_b = 1'b0;
    cycles(10);
    pulse_start(20);
    first_route(10, seen);
    check(seen == ROUTE_A_CREF, {name, ": next start did not calibrate"});
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && done && !err, {name, ": conversion after recovery failed"});
    if (count != 12'(expected_count(20)))
      fail($sformatf("%s: count after recovery %0d, reference %0d", name, count,
                     expected_count(20)));
  endtask

  initial begin
    bit finished;
    logic [5:0] seen;

    // power-up calibration
    b_current_factor = 160.0 / 160.5;
    reset_with(1'b0, 0);
    check(busy, "busy low during the power-up calibration");
    first_route(1020, seen);
    check(seen == ROUTE_OFF, "oscillator enabled before the bias settled");
    first_route(20, seen);
    check(seen == ROUTE_A_CREF, "power-up calibration did not start on a");
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && !err, "power-up calibration did not finish cleanly");
    check(int'(trim) == expected_code(), $sformatf("power-up code %0d, reference %0d",
                                                    trim, expected_code()));

    // conversions at several presets and capacitance ratios
    conversion(16, 2.5, "m 16, ratio 2.5");
    conversion(1, 1.0, "m 1, ratio 1");
    conversion(5, 1.0, "m 5, ratio 1, coincident edges");
    conversion(128, 0.61, "m 128, ratio 0.61");
    conversion(7, 15.0, "m 7, ratio 15");
    conversion(3, 7.37, "m 3, ratio 7.37");
    reference_period_ps = 24_003_700.0;
    conversion(255, 1.31, "m 255, ratio 1.31");
    conversion(4095, 1.0 / 2.03, "m 4095, ratio 0.49");
    conversion(290, 15.0, "m 290, ratio 15, overflow");
    conversion(270, 15.0, "m 270, ratio 15, near full scale");
    reference_period_ps = 40_012_300.0;
    conversion(64, 3.3, "m 64 after overflow");

    // zero preset is refused
    pulse_start(0);
    first_route(50, seen);
    check(seen == ROUTE_OFF && !busy, "zero preset started a conversion");
    check(err && !done, "zero preset not flagged");
    conversion(10, 2.0, "m 10 after refusal");

    // binary search
    calibration_to(160.0 / 151.5, "search to code 7");
    conversion(32, 4.4, "m 32 at code 7");
    calibration_to(160.0 / 174.5, "search to code 30");
    calibration_to(1.15, "search below code 0");
    calibration_to(0.85, "search above code 31");
    calibration_to(160.0 / 160.5, "search to code 16");

    // recal requested during a conversion runs afterwards
    cx_over_cref = 2.0;
    pulse_start(30);
    cycles(200);
    pulse_recal();
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && done, "conversion with a pending recal failed");
    first_route(10, seen);
    check(seen == ROUTE_A_CREF, "pending recal did not calibrate");
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && !err && int'(trim) == expected_code(), "pending recal ended badly");

    // trim_load pins the code and skips the search
    reset_with(1'b1, 9);
    cycles(2);
    check(!busy && int'(trim) == 9, "trim_load at reset did not pin the code");
    first_route(3000, seen);
    check(seen == ROUTE_OFF, "search ran although the code was loaded");
    pulse_start(12);
    first_route(10, seen);
    check(seen == ROUTE_CONVERT, "start after trim_load did not convert at once");
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && done && count == 12'(expected_count(12)), "conversion at the pinned code failed");
    check(int'(trim) == 9, "pinned code moved");

    // trim_load ends a running search
    search_abort = 1'b1;
    pulse_recal();
    cycles(1500);
    @(negedge clk);
    trim_load = 1'b1;
    trim_in = 5'd22;
    @(negedge clk);
    trim_load = 1'b0;
    #1;
    check(!busy && route == ROUTE_OFF && int'(trim) == 22, "trim_load did not end the search");
    cycles(2);
    search_abort = 1'b0;

    // trim_load inside a window is not taken, so the window keeps one code
    begin
      logic [4:0] code_before;
      code_before = trim;
      cx_over_cref = 4.0;
      pulse_start(40);
      first_route(20, seen);
      check(seen == ROUTE_CONVERT, "no conversion before the trim_load case");
      cycles(3000);
      @(negedge clk);
      trim_load = 1'b1;
      trim_in = code_before ^ 5'b00101;
      @(negedge clk);
      trim_load = 1'b0;
      check(busy && trim == code_before, "trim_load changed the code inside a window");
      wait_not_busy(CALIBRATION_BOUND, finished);
      check(finished && done && !err, "conversion with a trim_load inside failed");
      check(trim == code_before, "trim_load inside a window was taken afterwards");
      if (count != 12'(expected_count(40)))
        fail($sformatf("trim_load inside a window: count %0d, reference %0d", count,
                       expected_count(40)));
    end

    // start held high gives exactly one conversion
    cx_over_cref = 1.5;
    @(negedge clk);
    preset = 12'd8;
    start = 1'b1;
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && done && !err, "conversion with start held high failed");
    first_route(3000, seen);
    check(seen == ROUTE_OFF && !busy && done, "start held high started a second conversion");
    @(negedge clk);
    start = 1'b0;
    conversion(8, 1.5, "m 8 after start was held");

    // time-outs
    b_current_factor = 1.0;
    pulse_recal();
    cycles(1030);
    time_out(1'b0, "a stopped during calibration");

    pulse_recal();
    first_route(20, seen);
    wait (en_b);
    cycles(1030);
    time_out(1'b1, "b stopped during calibration");

    cx_over_cref = 2.0;
    pulse_start(50);
    wait (en_b);
    cycles(10);
    time_out(1'b1, "b stopped in a window");

    cx_over_cref = 3.0;
    pulse_start(100);
    wait (en_b);
    cycles(10);
    wait_edges(1'b1, 3, 4 * WATCH_CYCLES, finished);
    time_out(1'b0, "a stopped in a window");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
