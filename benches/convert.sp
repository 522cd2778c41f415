alswap-cdc conversion of 5 pF at M = 16, pinned centre code, counters in co-simulation

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

.param cx = 5p
.param tstart = 1m
.param tlimit = 4.8m

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})

* sensor, off chip
csensor cx 0 {cx}

* clock, reset and start from pins with 1k source impedance and 5 ns edges. The host starts the
* clock 50 us before the start, with the controller held in reset until 40 us before it: the
* controller is idle while the supply and vth settle, and the clock's edges set most of the
* solver's time points (design notes, Clock during the convert bench's settle)
vclock clock_source 0 pulse(0 {vaon} {tstart - 50u + 0.5u} 5n 5n 495n 1u)
rclock clock_source clk 1k
cclock clk 0 20f
vreset reset_source 0 pwl(0 0 {tstart - 40u} 0 {tstart - 40u + 5n} {vaon})
rreset reset_source rst_n 1k
creset rst_n 0 20f
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart + 5n} {vaon} {tstart + 3u} {vaon} {tstart + 3.005u} 0)
rstart start_source start 1k
cstart start 0 20f

* static inputs: preset 16, trim_load high, trim_in 16, recal, chop and cal_each low
vhigh high 0 pwl(0 0 10u {vaon})
rhigh high tie1 1k
rlow tie0 0 1k

* pin receivers and the controller
.model receiver adc_bridge in_low={vaon/2} in_high={vaon/2} rise_delay=100p fall_delay=100p
.model driver dac_bridge out_low=0 out_high={vaon} t_rise=2n t_fall=2n
.model probe dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
.model flag dac_bridge out_low=0 out_high=1 t_rise=50n t_fall=50n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cdc_ctrl.vvp"]

arx [tie0 tie0 osc_b osc_a tie0 tie1 tie0 tie0 tie0 tie0 tie1 tie0 tie0 tie0 tie0 tie0 tie0 tie0 tie1 tie0 tie0 tie0 tie0 start rst_n clk]
+ [d_cal_each d_chop d_osc_b d_osc_a d_recal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_start d_rst_n d_clk] receiver
actrl [d_cal_each d_chop d_osc_b d_osc_a d_recal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_start d_rst_n d_clk]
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

* capacitor nets under a probe before the conversion. From 340 us to 406 us the route is
* held at a on cref and b on cx, and each capacitor net is forced along 95% of vth together
* with the charge and sense lines that the selects connect to it, so the charge it takes counts
* only what couples it to lines that stay put: the capacitor, its wire, and the junctions,
* overlaps and half channels of the switches on it. It leaves out what couples the net to
* the lines moved with it, which counts with the oscillator, the top 5% of the swing, and
* charge that moves only at a reset or at the trip. The level returns to ground before the
* gate opens, and every probe current is exactly zero outside the gate. The co-simulated
* controller does not start afresh on a second run, so the probe shares the conversion's.
* Each charge is integrated on 1 pF by the solver, because a sum of the current over time
* steps is off by 0.2% at the corners of the ramp; 1 Tohm gives that node a path for the
* operating point and loses 4 ppm.
vgate gate 0 pwl(0 0 340u 0 340.1u 1 405.9u 1 406u 0)
vshape shape 0 pwl(0 0 400u 0 402u 1 403u 1 405u 0)
blevel level 0 v = 0.95*v(xdut.vth)*v(shape)
bq_cx 0 cx i = v(gate)*(v(level) - v(cx))
bcharge_cx 0 charge_cx i = v(gate)*(v(level) - v(cx))
cq_cx charge_cx 0 1p
rdc_cx charge_cx 0 1e12
bq_cref 0 xdut.xcore.cref i = v(gate)*(v(level) - v(xdut.xcore.cref))
bcharge_cref 0 charge_cref i = v(gate)*(v(level) - v(xdut.xcore.cref))
cq_cref charge_cref 0 1p
rdc_cref charge_cref 0 1e12
bq_chg_a 0 xdut.xcore.chg_a i = v(gate)*(v(level) - v(xdut.xcore.chg_a))
bcharge_chg_a 0 charge_chg_a i = v(gate)*(v(level) - v(xdut.xcore.chg_a))
cq_chg_a charge_chg_a 0 1p
rdc_chg_a charge_chg_a 0 1e12
bq_sns_a 0 xdut.xcore.sns_a i = v(gate)*(v(level) - v(xdut.xcore.sns_a))
bcharge_sns_a 0 charge_sns_a i = v(gate)*(v(level) - v(xdut.xcore.sns_a))
cq_sns_a charge_sns_a 0 1p
rdc_sns_a charge_sns_a 0 1e12
bq_chg_b 0 xdut.xcore.chg_b i = v(gate)*(v(level) - v(xdut.xcore.chg_b))
bcharge_chg_b 0 charge_chg_b i = v(gate)*(v(level) - v(xdut.xcore.chg_b))
cq_chg_b charge_chg_b 0 1p
rdc_chg_b charge_chg_b 0 1e12
bq_sns_b 0 xdut.xcore.sns_b i = v(gate)*(v(level) - v(xdut.xcore.sns_b))
bcharge_sns_b 0 charge_sns_b i = v(gate)*(v(level) - v(xdut.xcore.sns_b))
cq_sns_b charge_sns_b 0 1p
rdc_sns_b charge_sns_b 0 1e12
bprobe_en_a 0 en_a i = v(gate)*(v(high) - v(en_a))
bprobe_en_b 0 en_b i = v(gate)*(v(high) - v(en_b))
bprobe_s_acref 0 s_acref i = v(gate)*(v(high) - v(s_acref))
bprobe_s_acx 0 s_acx i = -v(gate)*v(s_acx)
bprobe_s_bcref 0 s_bcref i = -v(gate)*v(s_bcref)
bprobe_s_bcx 0 s_bcx i = v(gate)*(v(high) - v(s_bcx))

xdut vdd vaon 0 cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 osc_a osc_b alswap_cdc

* controller input load
cosc_a osc_a 0 10f
cosc_b osc_b 0 10f

.save v(vdd) v(cx) v(xdut.vth) v(xdut.xcore.cref) v(xdut.xcore.rst_a) v(xdut.xcore.rst_b)
.save v(charge_cx) v(charge_cref) v(charge_chg_a) v(charge_sns_a) v(charge_chg_b) v(charge_sns_b)
.save done err c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 osc_a osc_b
.tran 100n {tlimit} 0 250n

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

* capacitor nets from the probe window
meas tran vdd_probe find v(vdd) at=399u
meas tran vth_probe find v(xdut.vth) at=403u
meas tran cx_start find v(cx) at=399u
meas tran cx_end find v(cx) at=403u
meas tran cref_start find v(xdut.xcore.cref) at=399u
meas tran cref_end find v(xdut.xcore.cref) at=403u
meas tran charge_start find v(charge_cx) at=399u
meas tran charge_end find v(charge_cx) at=403u
let c_cx = 1e-12*(charge_end - charge_start)/(cx_end - cx_start)
meas tran charge_start find v(charge_cref) at=399u
meas tran charge_end find v(charge_cref) at=403u
let c_cref = 1e-12*(charge_end - charge_start)/(cref_end - cref_start)

* the nets must have followed the level with both reset switches open
let probe_fault = 0
if (cx_end - cx_start) < 0.8*vth_probe
  let probe_fault = 1
end
if (cref_end - cref_start) < 0.8*vth_probe
  let probe_fault = 1
end
foreach osc a b
  meas tran rst_high max v(xdut.xcore.rst_$osc) from=399u to=403u
  if rst_high > 0.25*vdd_probe
    let probe_fault = 1
  end
end

* a line name missing from the netlist leaves its source on a new, idle node
foreach line chg_a sns_a chg_b sns_b
  meas tran charge_start find v(charge_$line) at=399u
  meas tran charge_end find v(charge_$line) at=403u
  if abs(charge_end - charge_start) < 1e-3
    let probe_fault = 1
  end
end
if probe_fault > 0
  echo net capacitance probe failed: a net did not follow, a reset switch was closed or a line was not found
  let void = net_capacitance_probe_failed
end
let cref_pf = c_cref*1e12
let cx_pf = c_cx*1e12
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
