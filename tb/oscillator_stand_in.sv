`timescale 1ps/1ps

module oscillator_stand_in (
    input  logic   enable,
    input  logic   stopped,
    input  longint period_ps,
    output logic   out
);

  localparam longint POLL_PS = 200_000;
  localparam longint PULSE_PS = 5_000_000;

  longint edges[$];
  longint enabled_at = 0;
  longint ideal_edge;
  longint next_edge;
  longint step;
  longint fall_at;

  // edges fall half a nanosecond off the clock grid so that no edge races a clock edge
  function automatic longint off_grid(input longint time_ps);
    return (time_ps / 1000) * 1000 + 500;
  endfunction

  initial out = 1'b0;

  // one pulse of PULSE_PS a period, as the oscillator's output stage gives
  always begin
    out = 1'b0;
    wait (enable);
    enabled_at = $time;
    fall_at = 0;

    // the ideal phase is kept apart from the placed edge, so a period below a nanosecond of
    // resolution still averages out exactly over a measurement
    ideal_edge = $time + period_ps;
    next_edge = off_grid(ideal_edge);
    while (enable) begin
      if (fall_at != 0 && $time >= fall_at) begin
        out = 1'b0;
        fall_at = 0;
      end
      if ($time >= next_edge) begin
        if (!stopped) begin
          out = 1'b1;
          fall_at = off_grid($time + PULSE_PS);
          edges.push_back($time);
        end
        ideal_edge = ideal_edge + period_ps;
        next_edge = off_grid(ideal_edge);
      end
      step = next_edge - $time;
      if (fall_at != 0 && fall_at - $time < step) step = fall_at - $time;
      if (step > POLL_PS) step = POLL_PS;
      #(step);
    end
  end

endmodule
