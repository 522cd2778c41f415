module cdc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] preset,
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
  localparam logic [4:0]  PERIODS_LAST = 5'd31;
  localparam logic [4:0]  TRIM_CENTRE = 5'd16;

  typedef enum logic [3:0] {
    IDLE,
    POWER_UP,
    SETTLE,
    FIRST_EDGE,
    TIMING,
    DECIDE,
    ARM,
    DISCARD,
    OPEN,
    WINDOW
  } state_t;

  // {en_a, en_b, sel_acref, sel_acx, sel_bcref, sel_bcx}
  localparam logic [5:0] ROUTE_OFF     = 6'b00_0000;
  localparam logic [5:0] ROUTE_A_CREF  = 6'b10_1000;
  localparam logic [5:0] ROUTE_B_CREF  = 6'b01_0010;
  localparam logic [5:0] ROUTE_CONVERT = 6'b11_1001;

  state_t      state;
  logic [5:0]  route;
  logic [10:0] delay;
  logic [16:0] timer;
  logic [4:0]  periods;
  logic [16:0] duration_a;
  logic [16:0] duration_b;
  logic        measure_b;
  logic [4:0]  trial_bit;
  logic [4:0]  code;
  logic [11:0] down;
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

  // awaited edges and their time-outs
  wire calibrating = (state == FIRST_EDGE) || (state == TIMING);
  wire await_a = (calibrating && !measure_b) || (state == WINDOW);
  wire await_b = (calibrating && measure_b) || (state == DISCARD) || (state == OPEN)
                 || (state == WINDOW);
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

  wire edge_measured = measure_b ? edge_b : edge_a;

  // a conversion starts on a rising edge of start, so a host that holds it gets one
  wire start_rise = start && !start_before;
  wire in_calibration = (state == POWER_UP) || (state == SETTLE) || calibrating
                        || (state == DECIDE);

  // trim_in is taken only while no conversion runs, so a window keeps one code
  wire trim_taken = trim_load && ((state == IDLE) || in_calibration);
  wire trim_ok = trim_valid || trim_taken;
  wire recal_wanted = (recal || recal_pending) && !trim_taken;

  wire [11:0] up_next = up + 12'd1;
  wire        up_full = edge_a && (up == 12'hfff);
  wire [11:0] down_next = down - 12'd1;
  wire [4:0]  code_decided = (duration_b > duration_a) ? (code | trial_bit) : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= POWER_UP;
      route           <= ROUTE_OFF;
      delay           <= '0;
      timer           <= '0;
      periods         <= '0;
      duration_a      <= '0;
      duration_b      <= '0;
      measure_b       <= 1'b0;
      trial_bit       <= '0;
      code            <= '0;
      down            <= '0;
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
          if (convert_pending || (start_rise && preset != '0)) begin
            if (!convert_pending) begin
              down <= preset;
              done <= 1'b0;
              err  <= 1'b0;
            end
            busy <= 1'b1;
            if (trim_ok && !recal_wanted) begin
              convert_pending <= 1'b0;
              route <= ROUTE_CONVERT;
              delay <= '0;
              state <= ARM;
            end else begin
              convert_pending <= 1'b1;
              recal_pending <= 1'b0;
              measure_b <= 1'b0;
              route <= ROUTE_A_CREF;
              delay <= '0;
              state <= SETTLE;
            end
          end else if (start_rise) begin
            done <= 1'b0;
            err  <= 1'b1;
          end else if (recal_wanted) begin
            recal_pending <= 1'b0;
            err <= 1'b0;
            busy <= 1'b1;
            measure_b <= 1'b0;
            route <= ROUTE_A_CREF;
            delay <= '0;
            state <= SETTLE;
          end
        end

        // bias start-up before the first calibration
        POWER_UP: begin
          delay <= delay + 11'd1;
          if (delay == SETTLE_LAST) begin
            measure_b <= 1'b0;
            route <= ROUTE_A_CREF;
            delay <= '0;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          delay <= delay + 11'd1;
          if (delay == SETTLE_LAST) state <= FIRST_EDGE;
        end

        FIRST_EDGE: begin
          if (edge_measured) begin
            timer <= 17'd1;
            periods <= '0;
            state <= TIMING;
          end
        end

        TIMING: begin
          timer <= timer + 17'd1;
          if (edge_measured) begin
            periods <= periods + 5'd1;
            if (periods == PERIODS_LAST) begin
              if (measure_b) duration_b <= timer;
              else duration_a <= timer;
              route <= ROUTE_OFF;
              state <= DECIDE;
            end
          end
        end

        // one DA serves every trial; the route is off here for one cycle
        DECIDE: begin
          delay <= '0;
          if (!measure_b) begin
            measure_b <= 1'b1;
            code <= '0;
            trial_bit <= 5'b10000;
            trim <= 5'b10000;
            route <= ROUTE_B_CREF;
            state <= SETTLE;
          end else begin
            code <= code_decided;
            if (trial_bit[0]) begin
              trim <= code_decided;
              trim_valid <= 1'b1;
              busy <= convert_pending;
              state <= IDLE;
            end else begin
              trial_bit <= trial_bit >> 1;
              trim <= code_decided | (trial_bit >> 1);
              route <= ROUTE_B_CREF;
              state <= SETTLE;
            end
          end
        end

        // flush edges left in the synchronisers by the previous route
        ARM: begin
          delay <= delay + 11'd1;
          if (delay == GUARD_LAST) state <= DISCARD;
        end

        DISCARD: begin
          if (edge_b) state <= OPEN;
        end

        OPEN: begin
          if (edge_b) begin
            up <= '0;
            state <= WINDOW;
          end
        end

        // an a edge in the closing cycle is counted, one in the opening cycle is not
        WINDOW: begin
          if (edge_a) up <= up_next;
          if (up_full) begin
            err <= 1'b1;
            busy <= 1'b0;
            route <= ROUTE_OFF;
            state <= IDLE;
          end else if (edge_b) begin
            down <= down_next;
            if (down_next == '0) begin
              count <= edge_a ? up_next : up;
              done <= 1'b1;
              busy <= 1'b0;
              route <= ROUTE_OFF;
              state <= IDLE;
            end
          end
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
