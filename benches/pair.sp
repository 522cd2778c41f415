alswap-cdc oscillator pair near a ratio of 15, lock through the shared threshold

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

.param start_b = 0.4m
.param period_b = 0.78m

* net capacitance probe, off in the main run; its own run enables b at once
.param probe = 0
* 1 ohm lets 30 pF follow within 30 ps, while 1 mohm made the extracted netlist take picosecond steps
.param force = {1 + (1 - probe)*1e15}
.param late_start = {start_b*(1 - probe) + 10u*probe}

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})

* sensor, off chip, set before the run so that the cx net holds 15.03 times the cref net
csensor cx 0 30p

* controller drive, a on cref and b on cx, code 16
* B starts late, so its resets fall after vth has settled and three of them fit in the run.
vhigh high 0 pwl(0 0 10u {vaon})
vlate late 0 pwl(0 0 {late_start} 0 {late_start + 5n} {vaon})
ren_a high en_a 1k
ren_b late en_b 1k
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

.save v(vdd) v(xdut.vth) v(xdut.xcore.rst_a) v(xdut.xcore.rst_b) v(cx)
.save v(xdut.xcore.cref) v(charge_cx) v(charge_cref) i(vq_chg_a) i(vq_sns_a) i(vq_chg_b) i(vq_sns_b)
.tran 50n {start_b + 3.15*period_b} 0 100n

.control
set num_threads=1

* capacitor nets with the 30 pF sensor in place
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

* sensor for 15.03 times cref: the cx net's own part is the probe's figure less the sensor
let cx_own = c_cx - @csensor[capacitance]
let cref_total = c_cref
let sensor = 15.03*cref_total - cx_own

alterparam probe = 0
reset
alter csensor = $&sensor
run
let half = vdd[length(vdd) - 1]/2

* two periods of b after 1 ms
meas tran b0 when v(xdut.xcore.rst_b)=$&half rise=1 td=1m
meas tran b2 when v(xdut.xcore.rst_b)=$&half rise=3 td=1m
let tx = (b2 - b0)/2

* whole periods of a inside the same window
meas tran a_first when v(xdut.xcore.rst_a)=$&half rise=1 td=$&b0
let count = 0
let a_last = a_first
let next = a_first
while next < b2
  let a_last = next
  let count = count + 1
  let k = count + 1
  meas tran next when v(xdut.xcore.rst_a)=$&half rise=$&k td=$&b0
end
let tref = (a_last - a_first)/(count - 1)
let ratio = tx/tref
let cx_total = @csensor[capacitance] + tran1.cx_own
let cref_total = tran1.cref_total
let ratio_error_pct = 100*(ratio/(cx_total/cref_total) - 1)

* step of vth at the last a reset inside the window
let early = a_last - 0.2u
let late = a_last + 1u
meas tran vth_high max v(xdut.vth) from=$&early to=$&late
meas tran vth_low min v(xdut.vth) from=$&early to=$&late
let vth_kick_mv = (vth_high - vth_low)*1e3
let tref_us = tref*1e6
let tx_us = tx*1e6
let ideal = cx_total/cref_total

print ratio ratio_error_pct vth_kick_mv ideal tref_us tx_us count
.endc
.end
