`timescale 1ps/1ps

module cdc_ctrl_bench;

  localparam longint CLOCK_PS = 1_000_000;
  localparam int WATCH_CYCLES = 4095;
  localparam int CALIBRATION_BOUND = 400_000;
  localparam int MAX_CYCLES = 20_000_000;
  localparam logic [5:0] ROUTE_OFF = 6'b00_0000;
  localparam logic [5:0] ROUTE_A_CREF = 6'b10_1000;
  localparam logic [5:0] ROUTE_B_CREF = 6'b01_0010;
  localparam logic [5:0] ROUTE_CONVERT = 6'b11_1001;
  localparam logic [5:0] ROUTE_SWAPPED = 6'b11_0110;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] preset = '0;
  logic        chop = 1'b0;
  logic        cal_each = 1'b0;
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

  // stand-in oscillators: a on cref has the reference period, b runs from its trim current
  real    reference_period_ps = 40_000_000.0;
  real    cx_over_cref = 2.5;
  real    b_current[32];
  longint a_offset_ps = 0;
  logic   stop_a = 1'b0;
  logic   stop_b = 1'b0;
  longint period_a_ps;
  longint period_b_ps;

  always_comb begin
    period_a_ps = longint'(reference_period_ps * (sel_acx ? cx_over_cref : 1.0)) + a_offset_ps;
    period_b_ps = longint'(reference_period_ps * (sel_bcx ? cx_over_cref : 1.0)
                           * 160.0 / b_current[trim]);
  end

  oscillator_stand_in oscillator_a (
      .enable(en_a), .stopped(stop_a), .period_ps(period_a_ps), .out(osc_a));
  oscillator_stand_in oscillator_b (
      .enable(en_b), .stopped(stop_b), .period_ps(period_b_ps), .out(osc_b));

  // trim tables
  function automatic void linear_trim(input real factor);
    for (int c = 0; c < 32; c++) b_current[c] = (144.0 + real'(c)) * factor;
  endfunction

  // b period set by its excess over a, in clocks over 64 periods
  function automatic void excess_trim(input int code, input real clocks);
    b_current[code] = 160.0 / (1.0 + clocks / (64.0 * reference_period_ps / real'(CLOCK_PS)));
  endfunction

  // a's period moves at chosen a measurements, counted from the start of each calibration
  int     a_measurements = 0;
  longint a_step_at[int];
  longint a_drift_ps = 0;

  int failures = 0;
  int cycle = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0d us: %s", $time / CLOCK_PS, what);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) fail(what);
  endtask

  // index of the first rising clock at or after a time
  function automatic longint clock_index(input longint time_ps);
    return (time_ps - CLOCK_PS / 2 + CLOCK_PS - 1) / CLOCK_PS;
  endfunction

  function automatic longint edge_of(input bit of_b, input int i);
    return of_b ? oscillator_b.edges[i] : oscillator_a.edges[i];
  endfunction

  function automatic int edge_total(input bit of_b);
    return of_b ? oscillator_b.edges.size() : oscillator_a.edges.size();
  endfunction

  // edges of one oscillator inside a stretch of time
  function automatic void edges_between(input bit of_b, input longint from_ps, input longint to_ps,
                                        ref longint found[$]);
    found.delete();
    for (int i = 0; i < edge_total(of_b); i++)
      if (edge_of(of_b, i) > from_ps && edge_of(of_b, i) <= to_ps) found.push_back(edge_of(of_b, i));
  endfunction

  // routes as they were set, with the time of the rising clock that set them
  logic [5:0] segment_route[$];
  longint     segment_start[$];
  longint     segment_end[$];

  // reference model of the search
  bit     model_running = 1'b0;
  bit     model_first;
  bit     model_final;
  bit     model_expect_b;
  int     model_repeats;
  int     model_bit;
  int     model_code;
  int     model_trial;
  int     model_candidate;
  int     model_last;
  int     model_best;
  longint model_best_miss;
  longint model_da_prev;
  longint model_da_next;
  longint model_db;
  int     model_result = -1;
  int     model_results = 0;
  int     model_repeat_total = 0;
  int     model_exhausted = 0;
  longint model_margins[$];
  bit     search_abort = 1'b0;
  int     result_check_in = 0;

  function automatic int model_periods();
    return (model_expect_b && (model_final || model_bit <= 1)) ? 64 : 32;
  endfunction

  function automatic void model_begin();
    model_running = 1'b1;
    model_first = 1'b1;
    model_final = 1'b0;
    model_expect_b = 1'b0;
    model_repeats = 0;
    model_result = -1;
    model_margins.delete();
    model_repeat_total = 0;
    model_exhausted = 0;
  endfunction

  // one finished measurement; the model then names the next one or the result
  function automatic void model_step(input longint duration);
    longint lhs;
    longint sum;
    longint miss;
    bit drifted;
    if (model_expect_b) begin
      model_db = duration;
      model_expect_b = 1'b0;
      return;
    end
    if (model_first) begin
      model_first = 1'b0;
      model_da_prev = duration;
      model_bit = 4;
      model_code = 0;
      model_trial = 16;
      model_expect_b = 1'b1;
      return;
    end
    model_da_next = duration;
    drifted = (model_da_next - model_da_prev > 2) || (model_da_prev - model_da_next > 2);
    model_expect_b = 1'b1;
    if (drifted && model_repeats < 3) begin
      model_repeats++;
      model_repeat_total++;
      model_da_prev = model_da_next;
      return;
    end
    if (drifted) model_exhausted++;
    model_repeats = 0;
    lhs = (model_final || model_bit <= 1) ? model_db : 2 * model_db;
    sum = model_da_prev + model_da_next;
    model_margins.push_back(lhs - sum);
    model_da_prev = model_da_next;
    if (!model_final) begin
      if (lhs > sum) model_code = model_trial;
      if (model_bit == 0) begin
        model_final = 1'b1;
        model_candidate = (model_code == 0) ? 0 : model_code - 1;
        model_last = (model_code >= 29) ? 31 : model_code + 2;
        model_best_miss = 64'h7fff_ffff_ffff_ffff;
        model_trial = model_candidate;
      end else begin
        model_bit--;
        model_trial = model_code | (1 << model_bit);
      end
    end else begin
      miss = (lhs > sum) ? lhs - sum : sum - lhs;
      if (miss < model_best_miss) begin
        model_best = model_candidate;
        model_best_miss = miss;
      end
      if (model_candidate == model_last) begin
        model_result = model_best;
        model_results++;
        model_running = 1'b0;
        model_expect_b = 1'b0;
      end else begin
        model_candidate++;
        model_trial = model_candidate;
      end
    end
  endfunction

  // a calibration measurement: the first edge after the 1024 clocks of settling starts the
  // timing and the P-th edge after it ends it; the synchroniser delays an edge by two clocks,
  // so edges from 1022 clocks after the route was set count
  task automatic measured(input bit of_b, input longint enabled, input int periods,
                          output longint duration, output bit ok);
    longint found[$];
    longint settled = enabled + 1022 * CLOCK_PS;
    edges_between(of_b, settled, $time, found);
    ok = 1'b0;
    duration = 0;
    if (found.size() < periods + 1) begin
      fail($sformatf("%s measurement ended after %0d of %0d edges", of_b ? "b" : "a",
                     found.size(), periods + 1));
      return;
    end
    if (clock_index(found[0]) - clock_index(settled) < 1)
      $display("note: first edge within a clock of the settling at %0d us", found[0] / CLOCK_PS);
    duration = clock_index(found[periods]) - clock_index(found[0]);
    if (found.size() > periods + 1
        || clock_index($time) - clock_index(found[periods]) > 4) begin
      fail($sformatf("%s measurement did not end on edge %0d", of_b ? "b" : "a", periods));
      return;
    end
    ok = 1'b1;
  endtask

  // route, measurement and search checks, on the falling clock when every output is stable
  logic [5:0] route_seen = ROUTE_OFF;
  logic [4:0] trim_seen = '0;

  always @(negedge clk) begin
    longint duration;
    bit ok;
    if (!rst_n) begin
      model_running = 1'b0;
      route_seen = ROUTE_OFF;
    end else begin
      if (route_seen == ROUTE_OFF && route != ROUTE_OFF) begin
        segment_route.push_back(route);
        segment_start.push_back($time - CLOCK_PS / 2);
        segment_end.push_back(0);
        if (route == ROUTE_A_CREF) begin
          if (!model_running) begin
            model_begin();
            a_measurements = 0;
          end
          a_measurements++;
          if (a_step_at.exists(a_measurements)) a_offset_ps += a_step_at[a_measurements];
          a_offset_ps += a_drift_ps;
        end
        if (model_running) begin
          if (route == ROUTE_CONVERT || route == ROUTE_SWAPPED)
            fail("conversion route inside a calibration");
          else if ((route == ROUTE_B_CREF) != model_expect_b)
            fail($sformatf("search timed %s where the reference times %s",
                           route == ROUTE_B_CREF ? "b" : "a", model_expect_b ? "b" : "a"));
          else if (route == ROUTE_B_CREF && int'(trim) != model_trial)
            fail($sformatf("search timed b at code %0d where the reference times %0d",
                           trim, model_trial));
        end else if (route == ROUTE_B_CREF) begin
          fail("b timed on cref outside a calibration");
        end
      end
      if (route != ROUTE_OFF && route == route_seen && trim != trim_seen)
        fail("trim moved while an oscillator ran");
      if (route_seen != ROUTE_OFF && route == ROUTE_OFF) begin
        segment_end[$] = $time - CLOCK_PS / 2;
        if (model_running && (route_seen == ROUTE_A_CREF || route_seen == ROUTE_B_CREF)) begin
          if (err || search_abort) begin
            model_running = 1'b0;
          end else begin
            measured(route_seen == ROUTE_B_CREF, segment_start[$], model_periods(), duration, ok);
            if (ok) begin
              model_step(duration);
              if (!model_running) result_check_in = 2;
            end else begin
              model_running = 1'b0;
            end
          end
        end
      end
      if (result_check_in > 0) begin
        result_check_in--;
        if (result_check_in == 0 && int'(trim) != model_result)
          fail($sformatf("search ended on code %0d, reference %0d", trim, model_result));
      end
      if (model_running && !busy) begin
        if (!err && !search_abort) fail("calibration stopped before its last measurement");
        model_running = 1'b0;
      end
    end
    route_seen = route;
    trim_seen = trim;
  end

  // rules checked on every clock
  logic [5:0]  route_before = ROUTE_OFF;
  logic [11:0] count_before = '0;
  logic        done_before = 1'b0;

  always @(posedge clk) begin
    cycle++;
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
      if (done && (route == ROUTE_CONVERT || route == ROUTE_SWAPPED))
        fail("done high during a conversion");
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

  task automatic pulse_trim_load(input int code);
    @(negedge clk);
    trim_load = 1'b1;
    trim_in = 5'(code);
    @(negedge clk);
    trim_load = 1'b0;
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

  task automatic wait_route(input logic [5:0] wanted, input int bound, output bit got);
    got = 1'b0;
    repeat (bound) begin
      @(posedge clk);
      #1;
      if (route == wanted) begin
        got = 1'b1;
        return;
      end
    end
  endtask

  task automatic wait_edges(input bit of_b, input int n, input int bound, output bit got);
    int target = edge_total(of_b) + n;
    got = 1'b0;
    repeat (bound) begin
      @(posedge clk);
      if (edge_total(of_b) >= target) begin
        got = 1'b1;
        return;
      end
    end
  endtask

  // reference model of one half of a read: the gate's first edge after the guard is
  // discarded, the next opens the window and the periods-th after that closes it
  task automatic window_count(input bit gate_b, input int segment, input int periods,
                              output int counted, output bit closed);
    longint gate[$];
    longint counts[$];
    longint opening;
    longint closing;
    edges_between(gate_b, segment_start[segment], segment_end[segment], gate);
    edges_between(!gate_b, segment_start[segment], segment_end[segment], counts);
    counted = 0;
    closed = 1'b0;
    if (gate.size() < 2) return;
    if (clock_index(gate[0]) - clock_index(segment_start[segment]) < 9)
      $display("note: gate edge inside the guard at %0d us", gate[0] / CLOCK_PS);
    opening = clock_index(gate[1]);
    closed = gate.size() >= periods + 2;
    closing = closed ? clock_index(gate[periods + 1]) : 64'h7fff_ffff_ffff_ffff;
    foreach (counts[i])
      if (clock_index(counts[i]) > opening && clock_index(counts[i]) <= closing) counted++;
  endtask

  // the read that has just ended, from the segments it left
  task automatic expected_read(input int m, input bit chopped, output int expected,
                               output bit overflow);
    int first;
    int second;
    bit closed;
    int last = segment_route.size() - 1;
    int first_periods = chopped ? m - m / 2 : m;
    expected = -1;
    overflow = 1'b0;
    if (chopped && m / 2 > 0) begin
      if (segment_route[last] == ROUTE_CONVERT) begin
        window_count(1'b1, last, first_periods, first, closed);
        expected = first;
        overflow = first > 4095;
        return;
      end
      if (last < 1 || segment_route[last] != ROUTE_SWAPPED || segment_route[last - 1] != ROUTE_CONVERT)
        return;
      window_count(1'b1, last - 1, first_periods, first, closed);
      window_count(1'b0, last, m / 2, second, closed);
      expected = first + second;
    end else begin
      if (segment_route[last] != ROUTE_CONVERT) return;
      window_count(1'b1, last, m, expected, closed);
    end
    overflow = expected > 4095;
  endtask

  task automatic finish_read(input int m, input bit chopped, input string name);
    int expected;
    bit overflow;
    @(negedge clk);
    #1;
    expected_read(m, chopped, expected, overflow);
    if (expected < 0) begin
      fail({name, ": the read left no route the reference can follow"});
    end else if (overflow) begin
      check(err && !done, {name, ": overflow not flagged"});
    end else begin
      check(done && !err, {name, ": no clean done"});
      if (count != 12'(expected))
        fail($sformatf("%s: count %0d, reference %0d", name, count, expected));
    end
  endtask

  // a start of m periods that must calibrate first (A on Cref) and then finish its read
  task automatic calibrated_read(input int m, input bit chopped, input int bound, input string name);
    logic [5:0] seen;
    bit finished;
    pulse_start(m);
    first_route(10, seen);
    check(seen == ROUTE_A_CREF, {name, ": start did not calibrate"});
    wait_not_busy(bound, finished);
    check(finished, {name, ": conversion did not finish"});
    finish_read(m, chopped, name);
  endtask

  task automatic conversion_with(input int m, input real ratio, input bit chopped,
                                 input string name);
    bit finished;
    int bound = int'(real'(m + 4) * (ratio + 1.0) * reference_period_ps * 1.3 / real'(CLOCK_PS))
                + CALIBRATION_BOUND;
    cx_over_cref = ratio;
    @(negedge clk);
    chop = chopped;
    pulse_start(m);
    wait_not_busy(bound, finished);
    check(finished, {name, ": conversion did not finish"});
    finish_read(m, chopped, name);
  endtask

  task automatic conversion(input int m, input real ratio, input string name);
    conversion_with(m, ratio, 1'b0, name);
  endtask

  task automatic chopped(input int m, input real ratio, input string name);
    conversion_with(m, ratio, 1'b1, name);
  endtask

  task automatic calibrate(input string name);
    bit finished;
    int results_before = model_results;
    pulse_recal();
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && !err, {name, ": calibration did not finish cleanly"});
    check(model_results == results_before + 1, {name, ": the reference saw no whole search"});
    cycles(3);
  endtask

  task automatic calibrate_to(input int code, input string name);
    calibrate(name);
    if (int'(trim) != code) fail($sformatf("%s: code %0d, expected %0d", name, trim, code));
  endtask

  task automatic expect_margins(input longint wanted[$], input string name);
    foreach (wanted[i]) begin
      bit seen = 1'b0;
      foreach (model_margins[j]) if (model_margins[j] == wanted[i]) seen = 1'b1;
      if (!seen) fail($sformatf("%s: no decision at a margin of %0d clocks", name, wanted[i]));
    end
  endtask

  // an oscillator stopped inside one wait; the time-out must come 4095 clocks after the
  // later of the last edge and the start of the wait
  task automatic stuck(input bit of_b, input longint wait_from, input bit in_read,
                       input string name);
    longint last_edge;
    longint waited_from;
    longint flagged_at;
    longint late;
    bit finished;
    @(negedge clk);
    if (of_b) stop_b = 1'b1;
    else stop_a = 1'b1;
    wait_not_busy(WATCH_CYCLES + 1100, finished);
    flagged_at = $time - 1;
    check(finished, {name, ": no time-out"});
    check(err, {name, ": err low after the time-out"});
    if (in_read) check(!done, {name, ": done high after the time-out"});
    check(route == ROUTE_OFF, {name, ": oscillators left enabled"});
    last_edge = (edge_total(of_b) > 0) ? edge_of(of_b, edge_total(of_b) - 1) : 0;
    waited_from = (last_edge > wait_from) ? last_edge : wait_from;
    late = clock_index(flagged_at) - clock_index(waited_from);
    if (late < longint'(WATCH_CYCLES) || late > longint'(WATCH_CYCLES) + 4)
      fail($sformatf("%s: time-out %0d clocks into the wait", name, late));
    stop_a = 1'b0;
    stop_b = 1'b0;
    cycles(10);
    @(negedge clk);
    chop = 1'b0;
    cx_over_cref = 2.0;
    calibrated_read(20, 1'b0, CALIBRATION_BOUND, {name, ", conversion after recovery"});
  endtask

  task automatic stuck_in_calibration(input bit of_b, input bit timing, input string name);
    bit got;
    longint enabled;
    pulse_recal();
    wait_route(of_b ? ROUTE_B_CREF : ROUTE_A_CREF, CALIBRATION_BOUND, got);
    check(got, {name, ": route never set"});
    @(negedge clk);
    #1;
    enabled = segment_start[$];
    if (timing) begin
      cycles(1030);
      wait_edges(of_b, 3, 4 * WATCH_CYCLES, got);
      check(got, {name, ": oscillator gave no edges"});
    end
    stuck(of_b, enabled + 1025 * CLOCK_PS, 1'b0, name);
  endtask

  // stage 0 waits for the discarded edge, 1 for the opening edge, 2 inside the window
  task automatic stuck_in_read(input bit second, input bit stop_gate, input int stage,
                               input string name);
    bit got;
    bit gate_b = !second;
    longint enabled;
    cx_over_cref = 2.0;
    @(negedge clk);
    chop = second;
    pulse_start(200);
    wait_route(second ? ROUTE_SWAPPED : ROUTE_CONVERT, 2 * CALIBRATION_BOUND, got);
    check(got, {name, ": route never set"});
    @(negedge clk);
    #1;
    enabled = segment_start[$];
    if (stage > 0) begin
      wait_edges(gate_b, (stage == 1) ? 1 : 4, 4 * WATCH_CYCLES, got);
      check(got, {name, ": gate gave no edges"});
    end
    stuck(stop_gate ? gate_b : !gate_b, enabled + 9 * CLOCK_PS, 1'b1, name);
  endtask

  // a trim_load in the clock where the watchdog expires, with cal_each set and the conversion
  // waiting on the calibration; the time-out must win and leave the controller idle
  task automatic timeout_with_trim_load(input string name);
    bit got;
    bit seen_timeout;
    cx_over_cref = 2.0;
    @(negedge clk);
    cal_each = 1'b1;
    chop = 1'b0;
    pulse_start(20);
    wait_route(ROUTE_A_CREF, 10, got);
    check(got, {name, ": start did not calibrate"});
    @(negedge clk);
    stop_a = 1'b1;
    seen_timeout = 1'b0;
    repeat (2 * WATCH_CYCLES) begin
      @(negedge clk);
      if (dut.timeout) begin
        seen_timeout = 1'b1;
        break;
      end
    end
    check(seen_timeout, {name, ": no time-out"});
    trim_load = 1'b1;
    trim_in = 5'd9;
    @(posedge clk);
    #1;
    check(err && !busy && route == ROUTE_OFF, {name, ": the time-out did not end the calibration"});
    @(negedge clk);
    trim_load = 1'b0;
    cal_each = 1'b0;
    stop_a = 1'b0;
    cycles(20);
    #1;
    check(!busy && route == ROUTE_OFF, {name, ": busy high while idle"});
    // a start that does not calibrate means the load was taken
    calibrated_read(20, 1'b0, CALIBRATION_BOUND, {name, ", conversion after the time-out"});
  endtask

  // an oscillator that stops for a while inside a window and then resumes
  task automatic dip(input bit chopped_read, input bit dip_a, input bit dip_b, input int length,
                     input string name);
    bit got;
    bit finished;
    cx_over_cref = 3.0;
    @(negedge clk);
    chop = chopped_read;
    pulse_start(40);
    wait_route(chopped_read ? ROUTE_SWAPPED : ROUTE_CONVERT, CALIBRATION_BOUND, got);
    wait_edges(chopped_read ? 1'b0 : 1'b1, 6, 4 * WATCH_CYCLES, got);
    @(negedge clk);
    stop_a = dip_a;
    stop_b = dip_b;
    cycles(length);
    @(negedge clk);
    stop_a = 1'b0;
    stop_b = 1'b0;
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished, {name, ": conversion did not finish"});
    finish_read(40, chopped_read, name);
  endtask

  initial begin
    bit finished;
    bit got;
    logic [5:0] seen;
    logic [4:0] code_before;
    logic [4:0] code_loaded;

    // power-up calibration onto a known pair
    linear_trim(160.0 / 160.3);
    reset_with(1'b0, 0);
    check(busy, "busy low during the power-up calibration");
    first_route(1020, seen);
    check(seen == ROUTE_OFF, "oscillator enabled before the bias settled");
    first_route(20, seen);
    check(seen == ROUTE_A_CREF, "power-up calibration did not start on a");
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished && !err, "power-up calibration did not finish cleanly");
    cycles(3);
    check(int'(trim) == 16, $sformatf("power-up code %0d, expected 16", trim));

    // searches onto known pairs
    linear_trim(160.0 / 151.3);
    calibrate_to(7, "search to code 7");
    linear_trim(160.0 / 174.3);
    calibrate_to(30, "search to code 30");
    linear_trim(160.0 / 175.8);
    calibrate_to(31, "search to code 31");
    linear_trim(1.15);
    calibrate_to(0, "search below code 0");
    linear_trim(0.85);
    calibrate_to(31, "search above code 31");

    // non-monotonic step around the result, which the final compare must step back over
    linear_trim(1.0);
    b_current[15] = 159.9;
    b_current[16] = 158.5;
    b_current[17] = 160.5;
    b_current[18] = 161.0;
    calibrate_to(15, "non-monotonic step at 15 to 16");

    // decisions 1 and 2 clocks either side of a
    linear_trim(1.0);
    for (int c = 0; c < 32; c++) excess_trim(c, 4.0 * real'(16 - c));
    excess_trim(16, 2.0);
    excess_trim(24, -2.0);
    excess_trim(20, -4.0);
    excess_trim(18, -1.0);
    excess_trim(17, 1.0);
    excess_trim(19, -2.0);
    calibrate_to(17, "quantisation, b longer first");
    expect_margins('{2, -2, -4, -1, 1}, "quantisation, b longer first");

    for (int c = 0; c < 32; c++) excess_trim(c, 4.0 * real'(10 - c));
    excess_trim(16, -2.0);
    excess_trim(8, 4.0);
    excess_trim(12, -4.0);
    excess_trim(10, 2.0);
    excess_trim(11, -2.0);
    excess_trim(9, 5.0);
    calibrate_to(10, "quantisation, b shorter first");
    expect_margins('{-2, 4, -4, 2, -2}, "quantisation, b shorter first");

    // a steps twice, so two trials are timed again
    linear_trim(160.0 / 160.3);
    a_step_at[3] = 200_000;
    a_step_at[9] = -150_000;
    calibrate_to(16, "a steps twice");
    check(model_repeat_total == 2 && model_exhausted == 0,
          $sformatf("a steps twice: %0d repeats, %0d exhausted", model_repeat_total, model_exhausted));
    a_step_at.delete();

    // a drifts on every measurement, so every trial runs out of repeats; 150 ns a period is
    // 4.8 clocks over 32 periods, which stays above the limit of 2 after quantisation
    a_offset_ps = 0;
    a_drift_ps = 150_000;
    calibrate("a drifts throughout");
    if (model_exhausted != model_margins.size() || model_exhausted < 7)
      fail($sformatf("a drifts throughout: %0d of %0d decisions ran out of repeats",
                     model_exhausted, model_margins.size()));
    a_drift_ps = 0;
    a_offset_ps = 0;

    // plain reads
    linear_trim(160.0 / 160.3);
    calibrate_to(16, "search to code 16");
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
    reference_period_ps = 40_000_000.0;
    conversion(64, 3.3, "m 64 after overflow");

    // chopped reads with b trimmed off a, so the halves differ
    linear_trim(160.0 / 163.1);
    chopped(16, 2.5, "chopped m 16, ratio 2.5");
    chopped(17, 4.13, "chopped m 17, ratio 4.13");
    chopped(1, 2.0, "chopped m 1");
    chopped(2, 1.0, "chopped m 2, ratio 1");
    chopped(128, 0.7, "chopped m 128, ratio 0.7");
    reference_period_ps = 24_003_700.0;
    chopped(600, 15.0, "chopped m 600, overflow in the first half");
    chopped(400, 15.0, "chopped m 400, overflow in the second half");
    chopped(270, 15.0, "chopped m 270, near full scale");
    reference_period_ps = 40_000_000.0;
    linear_trim(160.0 / 160.3);
    calibrate_to(16, "search to code 16 again");

    // zero preset is refused
    pulse_start(0);
    first_route(50, seen);
    check(seen == ROUTE_OFF && !busy, "zero preset started a conversion");
    check(err && !done, "zero preset not flagged");
    conversion(10, 2.0, "m 10 after refusal");

    // calibration before every conversion
    @(negedge clk);
    cal_each = 1'b1;
    linear_trim(160.0 / 151.3);
    cx_over_cref = 2.0;
    calibrated_read(24, 1'b0, 2 * CALIBRATION_BOUND, "cal_each, m 24");
    check(int'(trim) == 7, $sformatf("cal_each: code %0d, expected 7", trim));
    linear_trim(160.0 / 160.3);
    chop = 1'b1;
    calibrated_read(24, 1'b1, 2 * CALIBRATION_BOUND, "cal_each, chopped m 24");
    check(int'(trim) == 16, $sformatf("cal_each: code %0d, expected 16", trim));
    @(negedge clk);
    cal_each = 1'b0;
    chop = 1'b0;
    pulse_start(8);
    first_route(10, seen);
    check(seen == ROUTE_CONVERT, "start after cal_each fell still calibrated");
    wait_not_busy(CALIBRATION_BOUND, finished);
    finish_read(8, 1'b0, "m 8 after cal_each");

    // recal asked for during a conversion runs afterwards
    cx_over_cref = 2.0;
    pulse_start(30);
    cycles(200);
    pulse_recal();
    wait_not_busy(CALIBRATION_BOUND, finished);
    check(finished, "conversion with a pending recal did not finish");
    finish_read(30, 1'b0, "conversion with a pending recal");
    first_route(10, seen);
    check(seen == ROUTE_A_CREF, "pending recal did not calibrate");
    wait_not_busy(CALIBRATION_BOUND, finished);
    cycles(3);
    check(finished && !err && int'(trim) == 16, "pending recal ended badly");

    // trim_load pins the code and skips the search
    reset_with(1'b1, 9);
    cycles(2);
    check(!busy && int'(trim) == 9, "trim_load at reset did not pin the code");
    first_route(3000, seen);
    check(seen == ROUTE_OFF, "search ran although the code was loaded");
    cx_over_cref = 2.5;
    pulse_start(12);
    first_route(10, seen);
    check(seen == ROUTE_CONVERT, "start after trim_load did not convert at once");
    wait_not_busy(CALIBRATION_BOUND, finished);
    finish_read(12, 1'b0, "conversion at the pinned code");
    check(int'(trim) == 9, "pinned code moved");

    // trim_load ends a running search
    search_abort = 1'b1;
    pulse_recal();
    cycles(1500);
    pulse_trim_load(22);
    #1;
    check(!busy && route == ROUTE_OFF && int'(trim) == 22, "trim_load did not end the search");
    cycles(2);
    search_abort = 1'b0;

    // trim_load inside a conversion is not taken, in either half
    for (int half = 0; half < 2; half++) begin
      string name;
      name = (half != 0) ? "trim_load in the second half" : "trim_load in the window";
      code_before = trim;
      cx_over_cref = 4.0;
      @(negedge clk);
      chop = half[0];
      pulse_start(40);
      wait_route((half != 0) ? ROUTE_SWAPPED : ROUTE_CONVERT, 20_000, got);
      check(got, {name, ": no conversion"});
      cycles(2000);
      code_loaded = code_before ^ 5'b00101;
      pulse_trim_load(int'(code_loaded));
      check(busy && trim == code_before, {name, ": code changed inside the conversion"});
      wait_not_busy(CALIBRATION_BOUND, finished);
      check(finished, {name, ": conversion did not finish"});
      check(trim == code_before, {name, ": the load was taken afterwards"});
      finish_read(40, half[0], name);
    end
    chop = 1'b0;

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

    // supply dips inside a window
    dip(1'b0, 1'b1, 1'b0, 1500, "a stops for 1500 clocks in the window");
    dip(1'b0, 1'b0, 1'b1, 1500, "b stops for 1500 clocks in the window");
    dip(1'b0, 1'b1, 1'b1, 3000, "both stop for 3000 clocks in the window");
    dip(1'b1, 1'b1, 1'b1, 2000, "both stop for 2000 clocks in the second half");

    // a stopped oscillator in every wait for an edge
    linear_trim(160.0 / 160.3);
    stuck_in_calibration(1'b0, 1'b0, "a stopped before its first timed edge");
    stuck_in_calibration(1'b0, 1'b1, "a stopped while timed");
    stuck_in_calibration(1'b1, 1'b0, "b stopped before its first timed edge");
    stuck_in_calibration(1'b1, 1'b1, "b stopped while timed");
    stuck_in_read(1'b0, 1'b1, 0, "b stopped before its discarded edge");
    stuck_in_read(1'b0, 1'b1, 1, "b stopped before the window opens");
    stuck_in_read(1'b0, 1'b1, 2, "b stopped in the window");
    stuck_in_read(1'b0, 1'b0, 2, "a stopped in the window");
    stuck_in_read(1'b1, 1'b1, 0, "a stopped before its discarded edge, second half");
    stuck_in_read(1'b1, 1'b1, 1, "a stopped before the window opens, second half");
    stuck_in_read(1'b1, 1'b1, 2, "a stopped in the window, second half");
    stuck_in_read(1'b1, 1'b0, 2, "b stopped in the window, second half");

    // time-out and trim_load in one clock
    timeout_with_trim_load("time-out with trim_load in the same clock");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
