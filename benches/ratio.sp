alswap-cdc Tx/Tref at 2, 5 and 30 pF, trim at centre code, with the fixed delay and ramp-node capacitance fitted

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

.param start_30p = 0.4m
.param period_30p = 0.72m
.param quiet = 1.5m

* net capacitance probe, off in the main run; its own run enables b on 30 pF at once
.param probe = 0
.param force = {1m + (1 - probe)*1e15}
.param late_start = {start_30p*(1 - probe) + 10u*probe}

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})
vhigh high 0 pwl(0 0 10u {vaon})

* b on 30 pF starts late, so its first two resets fall after the settle time and before the stop
vlate late 0 pwl(0 0 {late_start} 0 {late_start + 5n} {vaon})

* the 2 and 5 pF pairs have made their last measured reset by 1.35 ms at every corner;
* they stop at 1.5 ms, so that the rest of the 30 pF ramp runs without their resets
vshort short 0 pwl(0 0 10u {vaon} {quiet} {vaon} {quiet + 5n} 0)

* 2 pF: a on cref, b on the sensor, code 16
csensor2 cx2 0 2p
ren_a2 short en_a2 1k
ren_b2 short en_b2 1k
rs_acref2 high s_acref2 1k
rs_acx2 s_acx2 0 1k
rs_bcref2 s_bcref2 0 1k
rs_bcx2 high s_bcx2 1k
rt02 t02 0 1k
rt12 t12 0 1k
rt22 t22 0 1k
rt32 t32 0 1k
rt42 high t42 1k
x2 vdd vaon 0 cx2 en_a2 en_b2 s_acref2 s_acx2 s_bcref2 s_bcx2 t02 t12 t22 t32 t42 osc_a2 osc_b2 alswap_cdc
cosc_a2 osc_a2 0 5f
cosc_b2 osc_b2 0 5f

* 5 pF: a on cref, b on the sensor, code 16
csensor5 cx5 0 5p
ren_a5 short en_a5 1k
ren_b5 short en_b5 1k
rs_acref5 high s_acref5 1k
rs_acx5 s_acx5 0 1k
rs_bcref5 s_bcref5 0 1k
rs_bcx5 high s_bcx5 1k
rt05 t05 0 1k
rt15 t15 0 1k
rt25 t25 0 1k
rt35 t35 0 1k
rt45 high t45 1k
x5 vdd vaon 0 cx5 en_a5 en_b5 s_acref5 s_acx5 s_bcref5 s_bcx5 t05 t15 t25 t35 t45 osc_a5 osc_b5 alswap_cdc
cosc_a5 osc_a5 0 5f
cosc_b5 osc_b5 0 5f

* 30 pF: a on cref, b on the sensor, code 16
csensor30 cx30 0 30p
ren_a30 high en_a30 1k
ren_b30 late en_b30 1k
rs_acref30 high s_acref30 1k
rs_acx30 s_acx30 0 1k
rs_bcref30 s_bcref30 0 1k
rs_bcx30 high s_bcx30 1k
rt030 t030 0 1k
rt130 t130 0 1k
rt230 t230 0 1k
rt330 t330 0 1k
rt430 high t430 1k
x30 vdd vaon 0 cx30 en_a30 en_b30 s_acref30 s_acx30 s_bcref30 s_bcx30 t030 t130 t230 t330 t430 osc_a30 osc_b30 alswap_cdc
cosc_a30 osc_a30 0 5f
cosc_b30 osc_b30 0 5f

* capacitor nets under the probe. Each net is forced along 95% of its vth together with the
* charge and sense lines that the selects connect to it, so the charge it takes counts only
* what couples it to lines that stay put: the capacitor, its wire, and the junctions,
* overlaps and half channels of the switches on it. It leaves out what couples the net to
* the lines moved with it, which counts with the oscillator, the top 5% of the swing, and
* charge that moves only at a reset or at the trip. The charge is integrated on 1 pF by the
* solver, because a sum of the source current over time steps is off by 0.2% at the corners
* of the ramp; 1 Tohm gives that node a path for the operating point and loses 4 ppm.
vshape shape 0 pwl(0 0 400u 0 402u {probe})

blevel2 level2 0 v = 0.95*v(x2.vth)*v(shape)
vq_cx2 level2 q_cx2 0
rq_cx2 q_cx2 cx2 {force}
fq_cx2 0 charge_cx2 vq_cx2 1
cq_cx2 charge_cx2 0 1p
rdc_cx2 charge_cx2 0 1e12
vq_cref2 level2 q_cref2 0
rq_cref2 q_cref2 x2.xcore.cref {force}
fq_cref2 0 charge_cref2 vq_cref2 1
cq_cref2 charge_cref2 0 1p
rdc_cref2 charge_cref2 0 1e12
vq_chg_a2 level2 q_chg_a2 0
rq_chg_a2 q_chg_a2 x2.xcore.chg_a {force}
vq_sns_a2 level2 q_sns_a2 0
rq_sns_a2 q_sns_a2 x2.xcore.sns_a {force}
vq_chg_b2 level2 q_chg_b2 0
rq_chg_b2 q_chg_b2 x2.xcore.chg_b {force}
vq_sns_b2 level2 q_sns_b2 0
rq_sns_b2 q_sns_b2 x2.xcore.sns_b {force}

blevel5 level5 0 v = 0.95*v(x5.vth)*v(shape)
vq_cx5 level5 q_cx5 0
rq_cx5 q_cx5 cx5 {force}
fq_cx5 0 charge_cx5 vq_cx5 1
cq_cx5 charge_cx5 0 1p
rdc_cx5 charge_cx5 0 1e12
vq_cref5 level5 q_cref5 0
rq_cref5 q_cref5 x5.xcore.cref {force}
fq_cref5 0 charge_cref5 vq_cref5 1
cq_cref5 charge_cref5 0 1p
rdc_cref5 charge_cref5 0 1e12
vq_chg_a5 level5 q_chg_a5 0
rq_chg_a5 q_chg_a5 x5.xcore.chg_a {force}
vq_sns_a5 level5 q_sns_a5 0
rq_sns_a5 q_sns_a5 x5.xcore.sns_a {force}
vq_chg_b5 level5 q_chg_b5 0
rq_chg_b5 q_chg_b5 x5.xcore.chg_b {force}
vq_sns_b5 level5 q_sns_b5 0
rq_sns_b5 q_sns_b5 x5.xcore.sns_b {force}

blevel30 level30 0 v = 0.95*v(x30.vth)*v(shape)
vq_cx30 level30 q_cx30 0
rq_cx30 q_cx30 cx30 {force}
fq_cx30 0 charge_cx30 vq_cx30 1
cq_cx30 charge_cx30 0 1p
rdc_cx30 charge_cx30 0 1e12
vq_cref30 level30 q_cref30 0
rq_cref30 q_cref30 x30.xcore.cref {force}
fq_cref30 0 charge_cref30 vq_cref30 1
cq_cref30 charge_cref30 0 1p
rdc_cref30 charge_cref30 0 1e12
vq_chg_a30 level30 q_chg_a30 0
rq_chg_a30 q_chg_a30 x30.xcore.chg_a {force}
vq_sns_a30 level30 q_sns_a30 0
rq_sns_a30 q_sns_a30 x30.xcore.sns_a {force}
vq_chg_b30 level30 q_chg_b30 0
rq_chg_b30 q_chg_b30 x30.xcore.chg_b {force}
vq_sns_b30 level30 q_sns_b30 0
rq_sns_b30 q_sns_b30 x30.xcore.sns_b {force}

.save v(vdd) v(x2.xcore.rst_a) v(x2.xcore.rst_b) v(cx2) v(x2.vth) v(x5.xcore.rst_a) v(x5.xcore.rst_b) v(cx5) v(x5.vth) v(x30.xcore.rst_a) v(x30.xcore.rst_b) v(cx30) v(x30.vth)
.save v(x2.xcore.cref) v(charge_cx2) v(charge_cref2) v(x5.xcore.cref) v(charge_cx5) v(charge_cref5) v(x30.xcore.cref) v(charge_cx30) v(charge_cref30)
.save i(vq_chg_a2) i(vq_sns_a2) i(vq_chg_b2) i(vq_sns_b2) i(vq_chg_a5) i(vq_sns_a5) i(vq_chg_b5) i(vq_sns_b5) i(vq_chg_a30) i(vq_sns_a30) i(vq_chg_b30) i(vq_sns_b30)
.tran 50n {start_30p + 2.15*period_30p} 0 250n

.control
set num_threads=1

* capacitor nets from the probe's run, by which vth is within 1% of its final level
alterparam probe = 1
reset
tran 10n 404u 0 100n
meas tran vdd_probe find v(vdd) at=399u
let probe_fault = 0
foreach k 2 5 30
  meas tran vth_probe find v(x{$k}.vth) at=403u
  meas tran cx_start find v(cx$k) at=399u
  meas tran cx_end find v(cx$k) at=403u
  meas tran cref_start find v(x{$k}.xcore.cref) at=399u
  meas tran cref_end find v(x{$k}.xcore.cref) at=403u
  meas tran charge_start find v(charge_cx$k) at=399u
  meas tran charge_end find v(charge_cx$k) at=403u
  let c_cx$k = 1e-12*(charge_end - charge_start)/(cx_end - cx_start)
  meas tran charge_start find v(charge_cref$k) at=399u
  meas tran charge_end find v(charge_cref$k) at=403u
  let c_cref$k = 1e-12*(charge_end - charge_start)/(cref_end - cref_start)

  * the nets must have followed the level with both reset switches open
  if (cx_end - cx_start) < 0.8*vth_probe
    let probe_fault = 1
  end
  if (cref_end - cref_start) < 0.8*vth_probe
    let probe_fault = 1
  end
  foreach osc a b
    meas tran rst_high max v(x{$k}.xcore.rst_$osc) from=399u to=403u
    if rst_high > 0.25*vdd_probe
      let probe_fault = 1
    end
  end

  * a line name missing from the netlist leaves its resistor on a new, idle node
  foreach line chg_a sns_a chg_b sns_b
    meas tran line_charge integ i(vq_$line$k) from=399u to=403u
    if abs(line_charge) < 1e-15
      let probe_fault = 1
    end
  end
end
if probe_fault > 0
  echo net capacitance probe failed: a net did not follow, a reset switch was closed or a line was not found
  let void = net_capacitance_probe_failed
end

alterparam probe = 0
reset
run
let half = vdd[length(vdd) - 1]/2

* 2 pF
meas tran a_first2 when v(x2.xcore.rst_a)=$&half rise=1 td=1m
meas tran a_last2 when v(x2.xcore.rst_a)=$&half rise=5 td=1m
meas tran b_first2 when v(x2.xcore.rst_b)=$&half rise=1 td=1m
meas tran b_last2 when v(x2.xcore.rst_b)=$&half rise=5 td=1m
let tref2 = (a_last2 - a_first2)/4
let tx2 = (b_last2 - b_first2)/4
let net_cref2 = tran1.c_cref2
let net_cx2 = tran1.c_cx2
let error_2p_pct = 100*((tx2/tref2)/(net_cx2/net_cref2) - 1)

* ramp of the first measured b period: start level and slope from 20% to 80% of vth
let window = b_first2 + 2u
meas tran start2 min v(cx2) from=$&b_first2 to=$&window
meas tran vth2 find v(x2.vth) at=$&b_last2
let level = 0.2*vth2
meas tran low2 when v(cx2)=$&level rise=1 td=$&window
let level = 0.8*vth2
meas tran high2 when v(cx2)=$&level rise=1 td=$&window
let rise2 = (high2 - low2)/(0.6*vth2)
let td2 = tx2 - (vth2 - start2)*rise2

* 5 pF
meas tran a_first5 when v(x5.xcore.rst_a)=$&half rise=1 td=1m
meas tran a_last5 when v(x5.xcore.rst_a)=$&half rise=5 td=1m
meas tran b_first5 when v(x5.xcore.rst_b)=$&half rise=1 td=1m
meas tran b_last5 when v(x5.xcore.rst_b)=$&half rise=3 td=1m
let tref5 = (a_last5 - a_first5)/4
let tx5 = (b_last5 - b_first5)/2
let net_cref5 = tran1.c_cref5
let net_cx5 = tran1.c_cx5
let error_5p_pct = 100*((tx5/tref5)/(net_cx5/net_cref5) - 1)

let window = b_first5 + 2u
meas tran start5 min v(cx5) from=$&b_first5 to=$&window
meas tran vth5 find v(x5.vth) at=$&b_last5
let level = 0.2*vth5
meas tran low5 when v(cx5)=$&level rise=1 td=$&window
let level = 0.8*vth5
meas tran high5 when v(cx5)=$&level rise=1 td=$&window
let rise5 = (high5 - low5)/(0.6*vth5)
let td5 = tx5 - (vth5 - start5)*rise5

* 30 pF
meas tran a_first30 when v(x30.xcore.rst_a)=$&half rise=1 td=1m
meas tran a_last30 when v(x30.xcore.rst_a)=$&half rise=5 td=1m
meas tran b_first30 when v(x30.xcore.rst_b)=$&half rise=1 td=1m
meas tran b_last30 when v(x30.xcore.rst_b)=$&half rise=2 td=1m
let tref30 = (a_last30 - a_first30)/4
let tx30 = (b_last30 - b_first30)/1
let net_cref30 = tran1.c_cref30
let net_cx30 = tran1.c_cx30
let error_30p_pct = 100*((tx30/tref30)/(net_cx30/net_cref30) - 1)

let window = b_first30 + 2u
meas tran start30 min v(cx30) from=$&b_first30 to=$&window
meas tran vth30 find v(x30.vth) at=$&b_last30
let level = 0.2*vth30
meas tran low30 when v(cx30)=$&level rise=1 td=$&window
let level = 0.8*vth30
meas tran high30 when v(cx30)=$&level rise=1 td=$&window
let rise30 = (high30 - low30)/(0.6*vth30)
let td30 = tx30 - (vth30 - start30)*rise30

* node capacitance: rise time per volt is (C + Cd)/I, a straight line in the net capacitance.
* The middle of the ramp keeps out the reset's charge and the comparator's pull near vth,
* which act as fixed time and stay in td.
let c = vector(3)
let y = vector(3)
let c[0] = net_cx2
let c[1] = net_cx5
let c[2] = net_cx30
let y[0] = rise2
let y[1] = rise5
let y[2] = rise30
let slope = (mean(c*y) - mean(c)*mean(y))/(mean(c*c) - mean(c)*mean(c))
let intercept = mean(y) - slope*mean(c)
let cd_ff = intercept/slope*1e15
let td_ns = td5*1e9
let td_2p_ns = td2*1e9
let td_30p_ns = td30*1e9
let ramp_start_mv_30p = start30*1e3
let tref_us = tref5*1e6
let tx_5p_us = tx5*1e6
let cref_pf = net_cref5*1e12
let cx_2p_pf = net_cx2*1e12
let cx_5p_pf = net_cx5*1e12
let cx_30p_pf = net_cx30*1e12
let error_pct = error_5p_pct

print error_pct error_2p_pct error_5p_pct error_30p_pct td_ns cd_ff ramp_start_mv_30p td_2p_ns td_30p_ns tref_us tx_5p_us
print cref_pf cx_2p_pf cx_5p_pf cx_30p_pf
.endc
.end
