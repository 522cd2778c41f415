alswap-cdc oscillator pair near a ratio of 15, lock through the shared threshold

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_osc.spice
.include build/netlist/cdc_trim.spice
.include build/netlist/cdc_swap.spice
.include build/netlist/cdc_ls.spice
.include spice/cdc_core.spice
.include spice/alswap_cdc.spice

.param start_b = 0.4m
.param period_b = 0.78m

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
vvaon vaon 0 pwl(0 0 10u {vaon})

* sensor, off chip, set before the run to 15.03 times cref with both wire loads
csensor cx 0 30p

* controller drive, a on cref and b on cx, code 16
* B starts late, so its resets fall after vth has settled and three of them fit in the run.
vhigh high 0 pwl(0 0 10u {vaon})
vlate late 0 pwl(0 0 {start_b} 0 {start_b + 5n} {vaon})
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

.save v(vdd) v(xdut.vth) v(xdut.xcore.rst_a) v(xdut.xcore.rst_b)
.tran 50n {start_b + 3.15*period_b} 0 100n

.control
set num_threads=1
let cref_total = @c.xdut.xcore.xcref.c1[capacitance] + @c.xdut.xcore.cw_cref[capacitance]
let sensor = 15.03*cref_total - @c.xdut.xcore.cw_cx[capacitance]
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
let cx_total = @csensor[capacitance] + @c.xdut.xcore.cw_cx[capacitance]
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
