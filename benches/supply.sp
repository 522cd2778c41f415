alswap-cdc Tx/Tref at 0.9 V and 1.8 V, 5 pF, code 16

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

.param cx = 5p
.param vsup = 0.9

* net capacitance probe, off in the main runs
.param probe = 0
* 1 ohm lets 30 pF follow within 30 ps, while 1 mohm made the extracted netlist take picosecond steps
.param force = {1 + (1 - probe)*1e15}

* supplies
vvdd vdd 0 pwl(0 0 10u {vsup})
vvaon vaon 0 pwl(0 0 10u {vaon})

* sensor, off chip
csensor cx 0 {cx}

* controller drive, a on cref and b on cx, code 16
vhigh high 0 pwl(0 0 10u {vaon})
ren_a high en_a 1k
ren_b high en_b 1k
rs_acref high s_acref 1k
rs_acx s_acx 0 1k
rs_bcref s_bcref 0 1k
rs_bcx high s_bcx 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 high t4 1k

xdut vdd vaon 0 cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 osc_a osc_b alswap_cdc

* controller inputs
cosc_a osc_a 0 5f
cosc_b osc_b 0 5f

* capacitor nets under the probe. Each net is forced along 95% of vth together with the
* charge and sense lines that the selects connect to it, so the charge it takes counts only
* what couples it to lines that stay put: the capacitor, its wire, and the junctions,
* overlaps and half channels of the switches on it. It leaves out what couples the net to
* the lines moved with it, which counts with the oscillator, the top 5% of the swing, and
* charge that moves only at a reset or at the trip. The charge is integrated on 1 pF by the
* solver, because a sum of the source current over time steps is off by 0.2% at the corners
* of the ramp; 1 Tohm gives that node a path for the operating point and loses 4 ppm.
vshape shape 0 pwl(0 0 400u 0 402u {probe})
blevel level 0 v = 0.95*v(xdut.vth)*v(shape)
vq_cx level q_cx 0
rq_cx q_cx cx {force}
fq_cx 0 charge_cx vq_cx 1
cq_cx charge_cx 0 1p
rdc_cx charge_cx 0 1e12
vq_cref level q_cref 0
rq_cref q_cref xdut.xcore.cref {force}
fq_cref 0 charge_cref vq_cref 1
cq_cref charge_cref 0 1p
rdc_cref charge_cref 0 1e12
vq_chg_a level q_chg_a 0
rq_chg_a q_chg_a xdut.xcore.chg_a {force}
vq_sns_a level q_sns_a 0
rq_sns_a q_sns_a xdut.xcore.sns_a {force}
vq_chg_b level q_chg_b 0
rq_chg_b q_chg_b xdut.xcore.chg_b {force}
vq_sns_b level q_sns_b 0
rq_sns_b q_sns_b xdut.xcore.sns_b {force}

.save v(vdd) v(xdut.vth) v(cx) v(xdut.xcore.rst_a) v(xdut.xcore.rst_b)
.save v(xdut.xcore.cref) v(charge_cx) v(charge_cref) i(vq_chg_a) i(vq_sns_a) i(vq_chg_b) i(vq_sns_b)

.control
set num_threads=1
* vth settles for 1 ms: its decoupling goes to vdd

* 20 ns steps: at 100 ns the 1.8 V ratio moves by 0.1%

* low supply: capacitor nets, then the ratio
alterparam probe = 1
reset
tran 10n 404u 0 100n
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

* a line name missing from the netlist leaves its resistor on a new, idle node
foreach line chg_a sns_a chg_b sns_b
  meas tran line_charge integ i(vq_$line) from=399u to=403u
  if abs(line_charge) < 1e-15
    let probe_fault = 1
  end
end
if probe_fault > 0
  echo net capacitance probe failed: a net did not follow, a reset switch was closed or a line was not found
  let void = net_capacitance_probe_failed
end
let ideal_low = c_cx/c_cref
alterparam probe = 0
reset
tran 20n 1400u
meas tran ta_start when v(xdut.xcore.rst_a)=0.45 rise=1 td=1m
meas tran ta_stop when v(xdut.xcore.rst_a)=0.45 rise=5 td=1m
meas tran tb_start when v(xdut.xcore.rst_b)=0.45 rise=1 td=1m
meas tran tb_stop when v(xdut.xcore.rst_b)=0.45 rise=3 td=1m
let ratio_low = ((tb_stop - tb_start)/2)/((ta_stop - ta_start)/4)

* high supply: capacitor nets, then the ratio
alterparam vsup = 1.8
alterparam probe = 1
reset
tran 10n 404u 0 100n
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

* a line name missing from the netlist leaves its resistor on a new, idle node
foreach line chg_a sns_a chg_b sns_b
  meas tran line_charge integ i(vq_$line) from=399u to=403u
  if abs(line_charge) < 1e-15
    let probe_fault = 1
  end
end
if probe_fault > 0
  echo net capacitance probe failed: a net did not follow, a reset switch was closed or a line was not found
  let void = net_capacitance_probe_failed
end
let ideal_high = c_cx/c_cref
alterparam probe = 0
reset
tran 20n 1800u
meas tran ta_start when v(xdut.xcore.rst_a)=0.9 rise=1 td=1m
meas tran ta_stop when v(xdut.xcore.rst_a)=0.9 rise=5 td=1m
meas tran tb_start when v(xdut.xcore.rst_b)=0.9 rise=1 td=1m
meas tran tb_stop when v(xdut.xcore.rst_b)=0.9 rise=3 td=1m
let ratio_high = ((tb_stop - tb_start)/2)/((ta_stop - ta_start)/4)

* each ratio against its own Cx/Cref, since the junctions on the nets see a wider swing at 1.8 V
let ratio_low = tran2.ratio_low
let ideal_low = tran1.ideal_low
let ideal_high = tran3.ideal_high
let shift_ideal_pct = 100*(ideal_high/ideal_low - 1)
let ratio_shift_pct = 100*((ratio_high/ideal_high)/(ratio_low/ideal_low) - 1)
print ratio_low ratio_high ideal_low ideal_high shift_ideal_pct ratio_shift_pct
.endc
.end
