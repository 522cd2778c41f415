alswap-cdc Tx/Tref at 2, 5 and 30 pF, trim at centre code, with the fixed delay and ramp-node capacitance fitted

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_osc.spice
.include build/netlist/cdc_trim.spice
.include build/netlist/cdc_swap.spice
.include build/netlist/cdc_ls.spice
.include spice/cdc_core.spice
.include spice/alswap_cdc.spice

.param start_30p = 0.4m
.param period_30p = 0.72m
.param quiet = 1.5m

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})
vhigh high 0 pwl(0 0 10u {vaon})

* b on 30 pF starts late, so its first two resets fall after the settle time and before the stop
vlate late 0 pwl(0 0 {start_30p} 0 {start_30p + 5n} {vaon})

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

.save v(vdd) v(x2.xcore.rst_a) v(x2.xcore.rst_b) v(cx2) v(x2.vth) v(x5.xcore.rst_a) v(x5.xcore.rst_b) v(cx5) v(x5.vth) v(x30.xcore.rst_a) v(x30.xcore.rst_b) v(cx30) v(x30.vth)
.tran 50n {start_30p + 2.15*period_30p} 0 250n

.control
set num_threads=1
run
let half = vdd[length(vdd) - 1]/2

* 2 pF
meas tran a_first2 when v(x2.xcore.rst_a)=$&half rise=1 td=1m
meas tran a_last2 when v(x2.xcore.rst_a)=$&half rise=5 td=1m
meas tran b_first2 when v(x2.xcore.rst_b)=$&half rise=1 td=1m
meas tran b_last2 when v(x2.xcore.rst_b)=$&half rise=5 td=1m
let tref2 = (a_last2 - a_first2)/4
let tx2 = (b_last2 - b_first2)/4
let cref2 = @c.x2.xcore.xcref.c1[capacitance] + @c.x2.xcore.cw_cref[capacitance]
let sensor2 = @csensor2[capacitance] + @c.x2.xcore.cw_cx[capacitance]
let error_2p_pct = 100*((tx2/tref2)/(sensor2/cref2) - 1)

* ramp of the first measured b period: start level and straight-line ends
let window = b_first2 + 2u
meas tran start2 min v(cx2) from=$&b_first2 to=$&window
meas tran vth2 find v(x2.vth) at=$&b_last2
let level = 0.05*vth2
meas tran low_a2 when v(cx2)=$&level rise=1 td=$&window
let level = 0.2*vth2
meas tran low_b2 when v(cx2)=$&level rise=1 td=$&window
let level = 0.8*vth2
meas tran high_a2 when v(cx2)=$&level rise=1 td=$&window
let level = 0.95*vth2
meas tran high_b2 when v(cx2)=$&level rise=1 td=$&window
let early = 0.15*vth2/(low_b2 - low_a2)
let late = 0.15*vth2/(high_b2 - high_a2)
let restart = low_a2 - (0.05*vth2 - start2)/early
let crossing = high_b2 + 0.05*vth2/late
let td2 = tx2 - (crossing - restart)

* 5 pF
meas tran a_first5 when v(x5.xcore.rst_a)=$&half rise=1 td=1m
meas tran a_last5 when v(x5.xcore.rst_a)=$&half rise=5 td=1m
meas tran b_first5 when v(x5.xcore.rst_b)=$&half rise=1 td=1m
meas tran b_last5 when v(x5.xcore.rst_b)=$&half rise=3 td=1m
let tref5 = (a_last5 - a_first5)/4
let tx5 = (b_last5 - b_first5)/2
let cref5 = @c.x5.xcore.xcref.c1[capacitance] + @c.x5.xcore.cw_cref[capacitance]
let sensor5 = @csensor5[capacitance] + @c.x5.xcore.cw_cx[capacitance]
let error_5p_pct = 100*((tx5/tref5)/(sensor5/cref5) - 1)

* ramp of the first measured b period: start level and straight-line ends
let window = b_first5 + 2u
meas tran start5 min v(cx5) from=$&b_first5 to=$&window
meas tran vth5 find v(x5.vth) at=$&b_last5
let level = 0.05*vth5
meas tran low_a5 when v(cx5)=$&level rise=1 td=$&window
let level = 0.2*vth5
meas tran low_b5 when v(cx5)=$&level rise=1 td=$&window
let level = 0.8*vth5
meas tran high_a5 when v(cx5)=$&level rise=1 td=$&window
let level = 0.95*vth5
meas tran high_b5 when v(cx5)=$&level rise=1 td=$&window
let early = 0.15*vth5/(low_b5 - low_a5)
let late = 0.15*vth5/(high_b5 - high_a5)
let restart = low_a5 - (0.05*vth5 - start5)/early
let crossing = high_b5 + 0.05*vth5/late
let td5 = tx5 - (crossing - restart)

* 30 pF
meas tran a_first30 when v(x30.xcore.rst_a)=$&half rise=1 td=1m
meas tran a_last30 when v(x30.xcore.rst_a)=$&half rise=5 td=1m
meas tran b_first30 when v(x30.xcore.rst_b)=$&half rise=1 td=1m
meas tran b_last30 when v(x30.xcore.rst_b)=$&half rise=2 td=1m
let tref30 = (a_last30 - a_first30)/4
let tx30 = (b_last30 - b_first30)/1
let cref30 = @c.x30.xcore.xcref.c1[capacitance] + @c.x30.xcore.cw_cref[capacitance]
let sensor30 = @csensor30[capacitance] + @c.x30.xcore.cw_cx[capacitance]
let error_30p_pct = 100*((tx30/tref30)/(sensor30/cref30) - 1)

* ramp of the first measured b period: start level and straight-line ends
let window = b_first30 + 2u
meas tran start30 min v(cx30) from=$&b_first30 to=$&window
meas tran vth30 find v(x30.vth) at=$&b_last30
let level = 0.05*vth30
meas tran low_a30 when v(cx30)=$&level rise=1 td=$&window
let level = 0.2*vth30
meas tran low_b30 when v(cx30)=$&level rise=1 td=$&window
let level = 0.8*vth30
meas tran high_a30 when v(cx30)=$&level rise=1 td=$&window
let level = 0.95*vth30
meas tran high_b30 when v(cx30)=$&level rise=1 td=$&window
let early = 0.15*vth30/(low_b30 - low_a30)
let late = 0.15*vth30/(high_b30 - high_a30)
let restart = low_a30 - (0.05*vth30 - start30)/early
let crossing = high_b30 + 0.05*vth30/late
let td30 = tx30 - (crossing - restart)

* straight line through the three ramp times against capacitance
let c = vector(3)
let y = vector(3)
let c[0] = sensor2
let c[1] = sensor5
let c[2] = sensor30
let y[0] = tx2 - td2
let y[1] = tx5 - td5
let y[2] = tx30 - td30
let slope = (mean(c*y) - mean(c)*mean(y))/(mean(c*c) - mean(c)*mean(c))
let intercept = mean(y) - slope*mean(c)
let cd_ff = intercept/slope*1e15
let td_ns = td5*1e9
let td_2p_ns = td2*1e9
let td_30p_ns = td30*1e9
let ramp_start_mv_30p = start30*1e3
let tref_us = tref5*1e6
let tx_5p_us = tx5*1e6
let error_pct = error_5p_pct

print error_pct error_2p_pct error_5p_pct error_30p_pct td_ns cd_ff ramp_start_mv_30p td_2p_ns td_30p_ns tref_us tx_5p_us
.endc
.end
