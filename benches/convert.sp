alswap-cdc conversion of 5 pF at M = 16, pinned centre code, counters in co-simulation

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_osc.spice
.include build/netlist/cdc_trim.spice
.include build/netlist/cdc_swap.spice
.include build/netlist/cdc_ls.spice
.include spice/cdc_core.spice
.include spice/alswap_cdc.spice

.param cx = 5p
.param tstart = 1m
.param tlimit = 4.8m

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})

* sensor, off chip
csensor cx 0 {cx}

* clock, reset and start from pins with 1k source impedance and 5 ns edges
vclock clock_source 0 pulse(0 {vaon} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
cclock clk 0 20f
vreset reset_source 0 pwl(0 0 20u 0 20.005u {vaon})
rreset reset_source rst_n 1k
creset rst_n 0 20f
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart + 5n} {vaon} {tstart + 3u} {vaon} {tstart + 3.005u} 0)
rstart start_source start 1k
cstart start 0 20f

* static inputs: preset 16, trim_load high, trim_in 16, recal low
vhigh high 0 pwl(0 0 10u {vaon})
rhigh high tie1 1k
rlow tie0 0 1k

* pin receivers and the controller
.model receiver adc_bridge in_low={vaon/2} in_high={vaon/2} rise_delay=100p fall_delay=100p
.model driver dac_bridge out_low=0 out_high={vaon} t_rise=2n t_fall=2n
.model probe dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
.model flag dac_bridge out_low=0 out_high=1 t_rise=50n t_fall=50n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cdc_ctrl.vvp"]

arx [osc_b osc_a tie0 tie1 tie0 tie0 tie0 tie0 tie1 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie1 tie0 tie0 tie0 tie0 start rst_n clk]
+ [d_osc_b d_osc_a d_recal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_start d_rst_n d_clk] receiver
actrl [d_osc_b d_osc_a d_recal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_start d_rst_n d_clk]
+ [d_s_bcx d_s_bcref d_s_acx d_s_acref d_en_b d_en_a d_err d_done d_busy d_t4 d_t3 d_t2 d_t1 d_t0
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] controller
atx [d_s_bcx d_s_bcref d_s_acx d_s_acref d_en_b d_en_a d_t4 d_t3 d_t2 d_t1 d_t0]
+ [p_s_bcx p_s_bcref p_s_acx p_s_acref p_en_b p_en_a p_t4 p_t3 p_t2 p_t1 p_t0] driver
* the flags rise slower than the count bits, so the count has settled when done is seen
aflag [d_done d_err] [done err] flag
aout [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] probe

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

.save done err c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 osc_a osc_b
.tran 100n {tlimit}

.control
set num_threads=1
stop when v(done) > 0.5
run
let last = length(time) - 1
let count = 0
let bit = 1
foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
  let count = count + bit*(v($node)[last] gt 0.5)
  let bit = 2*bit
end
let finished = v(done)[last] gt 0.5
let errored = v(err)[last] gt 0.5
let cref_pf = (@c.xdut.xcore.xcref.c1[capacitance] + @c.xdut.xcore.cw_cref[capacitance])*1e12
let cx_pf = (@csensor[capacitance] + @c.xdut.xcore.cw_cx[capacitance])*1e12
let ideal_counts = 16*cx_pf/cref_pf
let error_counts = count - ideal_counts
let done_us = time[last]*1e6
print finished errored count ideal_counts cref_pf cx_pf done_us
if finished eq 0
  echo conversion did not finish
  let error_counts = 1e6
end
print error_counts
.endc
.end
