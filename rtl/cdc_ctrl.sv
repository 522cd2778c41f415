module cdc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] preset,
    input  logic        chop,
    input  logic        cal_each,
    input  logic        trim_load,
    input  logic [4:0]  trim_in,
    input  logic        recal,
    input  logic        osc_a,
    input  logic        osc_b,
    output logic [11:0] count,
    output logic [4:0]  trim,
    output logic        busy,
    output logic        done,
    output logic        err,
    output logic        en_a,
    output logic        en_b,
    output logic        sel_acref,
    output logic        sel_acx,
    output logic        sel_bcref,
    output logic        sel_bcx
);

  localparam logic [10:0] SETTLE_LAST = 11'd1023;
  localparam logic [10:0] GUARD_LAST  = 11'd7;
  localparam logic [11:0] WATCH_LAST  = 12'hfff;
  localparam logic [5:0]  SHORT_LAST  = 6'd31;
  localparam logic [5:0]  LONG_LAST   = 6'd63;
  localparam logic [1:0]  REPEATS_MAX = 2'd3;
  localparam logic [4:0]  TRIM_CENTRE = 5'd16;

  typedef enum logic [3:0] {
    IDLE,
    POWER_UP,
    CAL_SETTLE,
    CAL_FIRST,
    CAL_TIMING,
    CAL_DECIDE,
    ARM,
    DISCARD,
    OPEN,
    WINDOW,
    SWAP
  } state_t;

  // {en_a, en_b, sel_acref, sel_acx, sel_bcref, sel_bcx}
  localparam logic [5:0] ROUTE_OFF     = 6'b00_0000;
  localparam logic [5:0] ROUTE_A_CREF  = 6'b10_1000;
  localparam logic [5:0] ROUTE_B_CREF  = 6'b01_0010;
  localparam logic [5:0] ROUTE_CONVERT = 6'b11_1001;
  localparam logic [5:0] ROUTE_SWAPPED = 6'b11_0110;

  state_t      state;
  logic [5:0]  route;
  logic [10:0] delay;
  logic [18:0] timer;
  logic [5:0]  periods;
  logic        measure_b;
  logic        first_a;
  logic        final_phase;
  logic [1:0]  repeats;
  logic [18:0] da_prev;
  logic [18:0] da_next;
  logic [18:0] db;
  logic [4:0]  trial_bit;
  logic [4:0]  code;
  logic [4:0]  candidate;
  logic [4:0]  last_candidate;
  logic [4:0]  best_code;
  logic [19:0] best_miss;
  logic [11:0] down;
  logic [10:0] half_second;
  logic        chopping;
  logic        second_half;
  logic [11:0] up;
  logic [11:0] watch_a;
  logic [11:0] watch_b;
  logic        trim_valid;
  logic        recal_pending;
  logic        convert_pending;
  logic        start_before;

  assign {en_a, en_b, sel_acref, sel_acx, sel_bcref, sel_bcx} = route;

  // synchronisers
  logic [2:0] sync_a;
  logic [2:0] sync_b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_a <= '0;
      sync_b <= '0;
    end else begin
      sync_a <= {sync_a[1:0], osc_a};
      sync_b <= {sync_b[1:0], osc_b};
    end
  end

  // each oscillator gives one pulse of about 5 us a period, so rising edges count
  wire edge_a = sync_a[1] & ~sync_a[2];
  wire edge_b = sync_b[1] & ~sync_b[2];

  // the second half of a chopped read gates on a and counts b
  wire edge_measured = measure_b ? edge_b : edge_a;
  wire edge_gate = second_half ? edge_a : edge_b;
  wire edge_count = second_half ? edge_b : edge_a;

  // awaited edges and their time-outs
  wire cal_wait = (state == CAL_FIRST) || (state == CAL_TIMING);
  wire gate_wait = (state == DISCARD) || (state == OPEN) || (state == WINDOW);
  wire await_a = (cal_wait && !measure_b) || (gate_wait && second_half) || (state == WINDOW);
  wire await_b = (cal_wait && measure_b) || (gate_wait && !second_half) || (state == WINDOW);
  wire timeout = (await_a && !edge_a && watch_a == WATCH_LAST)
                 || (await_b && !edge_b && watch_b == WATCH_LAST);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      watch_a <= '0;
      watch_b <= '0;
    end else begin
      watch_a <= (!await_a || edge_a) ? '0 : watch_a + 12'd1;
      watch_b <= (!await_b || edge_b) ? '0 : watch_b + 12'd1;
    end
  end

  // a conversion starts on a rising edge of start, so a host that holds it gets one
  wire start_rise = start && !start_before;
  wire in_calibration = (state == POWER_UP) || (state == CAL_SETTLE) || cal_wait
                        || (state == CAL_DECIDE);

  // trim_in is taken only while no conversion runs, and never in the clock of a time-out
  wire trim_taken = trim_load && !timeout && (((state == IDLE) && !convert_pending) || in_calibration);
  wire trim_ok = trim_valid || trim_taken;
  wire recal_wanted = (recal || recal_pending) && !trim_taken;

  // search decisions; B over 64 periods weighs against the sum of two A over 32
  wire        long_b = final_phase || trial_bit[1] || trial_bit[0];
  wire [5:0]  periods_last = (measure_b && long_b) ? LONG_LAST : SHORT_LAST;
  wire [19:0] da_sum = {1'b0, da_prev} + {1'b0, da_next};
  wire [19:0] db_scaled = long_b ? {1'b0, db} : {db, 1'b0};
  wire        drifted = ({1'b0, da_next} > {1'b0, da_prev} + 20'd2)
                        || ({1'b0, da_prev} > {1'b0, da_next} + 20'd2);
  wire        bit_kept = db_scaled > da_sum;
  wire [4:0]  code_next = bit_kept ? trim : code;
  wire [4:0]  candidate_first = (code_next == 5'd0) ? 5'd0 : code_next - 5'd1;
  wire [4:0]  candidate_last = (code_next >= 5'd29) ? 5'd31 : code_next + 5'd2;
  wire [19:0] miss = bit_kept ? db_scaled - da_sum : da_sum - db_scaled;
  wire        better = miss < best_miss;
  wire [4:0]  best_next = better ? candidate : best_code;

  wire [11:0] up_next = up + 12'd1;
  wire        up_full = edge_count && (up == 12'hfff);
  wire [11:0] down_next = down - 12'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= POWER_UP;
      route           <= ROUTE_OFF;
      delay           <= '0;
      timer           <= '0;
      periods         <= '0;
      measure_b       <= 1'b0;
      first_a         <= 1'b0;
      final_phase     <= 1'b0;
      repeats         <= '0;
      da_prev         <= '0;
      da_next         <= '0;
      db              <= '0;
      trial_bit       <= '0;
      code            <= '0;
      candidate       <= '0;
      last_candidate  <= '0;
      best_code       <= '0;
      best_miss       <= '1;
      down            <= '0;
      half_second     <= '0;
      chopping        <= 1'b0;
      second_half     <= 1'b0;
      up              <= '0;
      count           <= '0;
      trim            <= TRIM_CENTRE;
      trim_valid      <= 1'b0;
      recal_pending   <= 1'b0;
      convert_pending <= 1'b0;
      start_before    <= 1'b0;
      busy            <= 1'b1;
      done            <= 1'b0;
      err             <= 1'b0;
    end else begin
      start_before <= start;
      if (recal) recal_pending <= 1'b1;

      case (state)
        IDLE: begin
          if (convert_pending) begin
            convert_pending <= 1'b0;
            second_half <= 1'b0;
            route <= ROUTE_CONVERT;
            delay <= '0;
            state <= ARM;
          end else if (start_rise && preset == '0) begin
            done <= 1'b0;
            err  <= 1'b1;
          end else if (start_rise) begin
            down <= chop ? preset - {1'b0, preset[11:1]} : preset;
            half_second <= preset[11:1];
            chopping <= chop;
            done <= 1'b0;
            err  <= 1'b0;
            busy <= 1'b1;
            delay <= '0;
            if (trim_ok && !recal_wanted && !cal_each) begin
              second_half <= 1'b0;
              route <= ROUTE_CONVERT;
              state <= ARM;
            end else begin
              convert_pending <= 1'b1;
              recal_pending <= 1'b0;
              {measure_b, first_a, final_phase, repeats} <= {1'b0, 1'b1, 1'b0, 2'd0};
              route <= ROUTE_A_CREF;
              state <= CAL_SETTLE;
            end
          end else if (recal_wanted) begin
            recal_pending <= 1'b0;
            err <= 1'b0;
            busy <= 1'b1;
            {measure_b, first_a, final_phase, repeats} <= {1'b0, 1'b1, 1'b0, 2'd0};
            route <= ROUTE_A_CREF;
            delay <= '0;
            state <= CAL_SETTLE;
          end
        end

        // bias start-up before the first calibration
        POWER_UP: begin
          delay <= delay + 11'd1;
          if (delay == SETTLE_LAST) begin
            {measure_b, first_a, final_phase, repeats} <= {1'b0, 1'b1, 1'b0, 2'd0};
            route <= ROUTE_A_CREF;
            delay <= '0;
            state <= CAL_SETTLE;
          end
        end

        CAL_SETTLE: begin
          delay <= delay + 11'd1;
          if (delay == SETTLE_LAST) state <= CAL_FIRST;
        end

        CAL_FIRST: begin
          if (edge_measured) begin
            timer <= 19'd1;
            periods <= '0;
            state <= CAL_TIMING;
          end
        end

        CAL_TIMING: begin
          timer <= timer + 19'd1;
          if (edge_measured) begin
            periods <= periods + 6'd1;
            if (periods == periods_last) begin
              if (measure_b) db <= timer;
              else da_next <= timer;
              route <= ROUTE_OFF;
              state <= CAL_DECIDE;
            end
          end
        end

        // the route is off here for one cycle
        CAL_DECIDE: begin
          delay <= '0;
          state <= CAL_SETTLE;
          if (measure_b) begin
            measure_b <= 1'b0;
            route <= ROUTE_A_CREF;
          end else if (first_a) begin
            first_a <= 1'b0;
            da_prev <= da_next;
            code <= '0;
            trial_bit <= 5'b10000;
            trim <= 5'b10000;
            measure_b <= 1'b1;
            route <= ROUTE_B_CREF;
          end else if (drifted && repeats != REPEATS_MAX) begin
            repeats <= repeats + 2'd1;
            da_prev <= da_next;
            measure_b <= 1'b1;
            route <= ROUTE_B_CREF;
          end else begin
            repeats <= '0;
            da_prev <= da_next;
            measure_b <= 1'b1;
            route <= ROUTE_B_CREF;
            if (!final_phase) begin
              code <= code_next;
              if (trial_bit[0]) begin
                final_phase <= 1'b1;
                candidate <= candidate_first;
                last_candidate <= candidate_last;
                best_miss <= '1;
                trim <= candidate_first;
              end else begin
                trial_bit <= trial_bit >> 1;
                trim <= code_next | (trial_bit >> 1);
              end
            end else begin
              if (better) begin
                best_code <= candidate;
                best_miss <= miss;
              end
              if (candidate == last_candidate) begin
                trim <= best_next;
                trim_valid <= 1'b1;
                busy <= convert_pending;
                measure_b <= 1'b0;
                route <= ROUTE_OFF;
                state <= IDLE;
              end else begin
                candidate <= candidate + 5'd1;
                trim <= candidate + 5'd1;
              end
            end
          end
        end

        // flush edges left in the synchronisers by the previous route
        ARM: begin
          delay <= delay + 11'd1;
          if (delay == GUARD_LAST) state <= DISCARD;
        end

        DISCARD: begin
          if (edge_gate) state <= OPEN;
        end

        OPEN: begin
          if (edge_gate) begin
            if (!second_half) up <= '0;
            state <= WINDOW;
          end
        end

        // a counted edge in the closing cycle is taken, one in the opening cycle is not
        WINDOW: begin
          if (edge_count) up <= up_next;
          if (up_full) begin
            err <= 1'b1;
            busy <= 1'b0;
            route <= ROUTE_OFF;
            state <= IDLE;
          end else if (edge_gate) begin
            down <= down_next;
            if (down_next == '0) begin
              route <= ROUTE_OFF;
              if (chopping && !second_half && half_second != '0) begin
                second_half <= 1'b1;
                down <= {1'b0, half_second};
                state <= SWAP;
              end else begin
                count <= edge_count ? up_next : up;
                done <= 1'b1;
                busy <= 1'b0;
                state <= IDLE;
              end
            end
          end
        end

        SWAP: begin
          route <= ROUTE_SWAPPED;
          delay <= '0;
          state <= ARM;
        end

        default: begin
          route <= ROUTE_OFF;
          busy <= 1'b0;
          state <= IDLE;
        end
      endcase

      if (timeout) begin
        err <= 1'b1;
        busy <= 1'b0;
        trim_valid <= 1'b0;
        convert_pending <= 1'b0;
        route <= ROUTE_OFF;
        state <= IDLE;
      end

      if (trim_taken) begin
        trim <= trim_in;
        trim_valid <= 1'b1;
        recal_pending <= 1'b0;
        if (in_calibration) begin
          busy <= convert_pending;
          route <= ROUTE_OFF;
          state <= IDLE;
        end
      end
    end
  end

endmodule
