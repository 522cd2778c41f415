alswap-cdc power-up calibration from rst_n to a trim code, controller in co-simulation

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

.param cx = 5p
.param trelease = 20u
.param tlimit = 90m

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})

* sensor, off chip
csensor cx 0 {cx}

* the 1 MHz clock is an XSPICE digital source straight into the controller: with the clock on
* a pin through 1k and 5 ns edges the first 2.5 ms took 111,679 time points and 706 s, with
* this source 18,197 and 189 s, while the controller counts the same clocks (design notes,
* Clock of the calibration run). The convert bench keeps the clock on a pin with a real
* source impedance and edges.
vfrequency frequency 0 1
aclock frequency d_clk clock
.model clock d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)

* reset from a pin with 1k source impedance and a 5 ns edge
vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vaon})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* static inputs: preset 16, start, trim_load, recal, chop and cal_each low
vhigh high 0 pwl(0 0 10u {vaon})
rhigh high tie1 1k
rlow tie0 0 1k

* pin receivers and the controller
.model receiver adc_bridge in_low={vaon/2} in_high={vaon/2} rise_delay=100p fall_delay=100p
.model driver dac_bridge out_low=0 out_high={vaon} t_rise=2n t_fall=2n
.model probe dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
.model flag dac_bridge out_low=0 out_high=1 t_rise=50n t_fall=50n
* d_cosim cannot take back a time it has handed to Icarus. With its default 1 ns output delay,
* each change of a controller output cuts the analog step back to just after it, and where that
* shorter step is then rejected the solver lands before the time Icarus has reached, which the
* shim reports as a time reversal (twice in 58 ms, design notes, Clock of the calibration run).
* An output delay longer than the 250 ns largest step never cuts a step, so no time is taken
* back; the outputs then reach the pins 300 ns after the clock edge, well inside the 500 ns half
* period, so the controller acts in the same clock cycles.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cdc_ctrl.vvp"] delay=300n

arx [tie0 tie0 osc_b osc_a tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie1 tie0 tie0 tie0 tie0 tie0 rst_n]
+ [d_cal_each d_chop d_osc_b d_osc_a d_recal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_start d_rst_n] receiver
actrl [d_cal_each d_chop d_osc_b d_osc_a d_recal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_start d_rst_n d_clk]
+ [d_s_bcx d_s_bcref d_s_acx d_s_acref d_en_b d_en_a d_err d_done d_busy d_t4 d_t3 d_t2 d_t1 d_t0
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] controller
atx [d_s_bcx d_s_bcref d_s_acx d_s_acref d_en_b d_en_a d_t4 d_t3 d_t2 d_t1 d_t0]
+ [p_s_bcx p_s_bcref p_s_acx p_s_acref p_en_b p_en_a p_t4 p_t3 p_t2 p_t1 p_t0] driver
aflag [d_busy d_err] [busy err] flag
aroute [d_en_a d_en_b] [on_a on_b] probe

* controller outputs reach the macro through routing
r_s_bcx p_s_bcx s_bcx 1k
r_s_bcref p_s_bcref s_bcref 1k
r_s_acx p_s_acx s_acx 1k
r_s_acref p_s_acref s_acref 1k
r_en_b p_en_b en_b 1k
r_en_a p_en_a en_a 1k
r_t4 p_t4 t4 1k
r_t3 p_t3 t3 1k
r_t2 p_t2 t2 1k
r_t1 p_t1 t1 1k
r_t0 p_t0 t0 1k

xdut vdd vaon 0 cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 osc_a osc_b alswap_cdc

* controller input load
cosc_a osc_a 0 10f
cosc_b osc_b 0 10f

* busy is high through reset, so the end of the search is its fall after the release
bended ended 0 v = (time > {trelease + 100u}) * (v(busy) < 0.5 ? 1 : 0)

.save v(vdd) v(high) rst_n busy err ended on_a on_b p_t4 p_t3 p_t2 p_t1 p_t0 osc_a osc_b
.tran 100n {tlimit} 0 250n

.control
set num_threads=1
stop when v(ended) > 0.5
run
let last = length(time) - 1
let finished = v(ended)[last] gt 0.5
let errored = v(err)[last] gt 0.5
let code = 0
let bit = 1
foreach node p_t0 p_t1 p_t2 p_t3 p_t4
  let code = code + bit*(v($node)[last] gt 0.5*v(high)[last])
  let bit = 2*bit
end
meas tran released when v(rst_n)=0.9 rise=1
let calibration_ms = (time[last] - released)*1e3
print finished errored code calibration_ms
if finished eq 0
  echo calibration did not finish
  let void = calibration_did_not_finish
end
.endc
.end
