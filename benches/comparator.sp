alswap-cdc comparator delay, supply current and reset on 2 pF and 30 pF through the swap

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})

* sensor, off chip
csensor cx 0 30p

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

* The 30 pF ramp from power-up ends near 0.7 ms at the three corners of the sign-off, but its
* length goes with vth, and at 1.8 V on a slow bias it ends just after 0.9 ms, so the run is
* stretched above 1 V. Its first reset is the one checked.
.save v(vdd) v(xdut.vth) v(xdut.xcore.cref) v(xdut.xcore.rst_a) v(cx) v(xdut.xcore.rst_b) i(vvdd)
* The residual is a few tens of microvolts, which longer steps move by as much again.
.tran 20n {0.9m*max(1, vdd/1.0)} 0 20n

.control
set num_threads=1
run
let half = vdd[length(vdd) - 1]/2

* two periods of a after 0.6 ms
meas tran reset_start when v(xdut.xcore.rst_a)=$&half rise=1 td=0.6m
meas tran reset_next when v(xdut.xcore.rst_a)=$&half rise=2 td=0.6m
meas tran reset_end when v(xdut.xcore.rst_a)=$&half fall=1 td=$&reset_start
let period = reset_next - reset_start
let reset_ns = (reset_end - reset_start)*1e9

* crossing from the ramp 40 mV and 20 mV below vth, valid also when the comparator fires first
let below = v(xdut.xcore.cref) - v(xdut.vth)
let search = reset_start + 0.5*period
meas tran cross40 when below=-0.04 rise=1 td=$&search
meas tran cross20 when below=-0.02 rise=1 td=$&search
let crossing = 2*cross20 - cross40
let delay_ns = (reset_next - crossing)*1e9
let delay_pct = 100*(reset_next - crossing)/period

* supply current around the crossing, mostly the two comparator tails; a device probe of
* the tail would not exist in the extracted core
let early = cross20 - 100n
let late = cross20 + 100n
meas tran supply_a avg i(vvdd) from=$&early to=$&late
let supply_ua = -supply_a*1e6

* 30 pF: level the ramp starts from after its first reset. The switches open up to 100 ns
* after rst falls, so the lowest level within 1 us is taken, which is the start itself or,
* where the wide switch's charge has not yet drained, somewhat below it.
meas tran b_reset_end when v(xdut.xcore.rst_b)=$&half fall=1 td=0.3m
let window = b_reset_end + 1u
meas tran ramp_start min v(cx) from=$&b_reset_end to=$&window
meas tran vth_start find v(xdut.vth) at=$&b_reset_end
let ramp_start_mv = ramp_start*1e3
let ramp_start_pct = 100*ramp_start/vth_start
let period_us = period*1e6

print delay_ns delay_pct supply_ua ramp_start_mv ramp_start_pct reset_ns period_us
.endc
.end
