alswap-cdc bias start-up after a fast and a slow supply ramp

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

* supplies: vdd ramps while the always-on domain is already up
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})
vvaon vaon 0 {vaon}

* controller in reset: oscillators off, no capacitor selected, code 16
vlow low 0 0
vhigh high 0 {vaon}

* fast ramp
xfast vdd_fast vaon 0 cx_fast en_a_fast en_b_fast s_acref_fast s_acx_fast s_bcref_fast s_bcx_fast
+ t0_fast t1_fast t2_fast t3_fast t4_fast osc_a_fast osc_b_fast alswap_cdc
csensor_fast cx_fast 0 5p
ren_a_fast low en_a_fast 1k
ren_b_fast low en_b_fast 1k
rs_acref_fast low s_acref_fast 1k
rs_acx_fast low s_acx_fast 1k
rs_bcref_fast low s_bcref_fast 1k
rs_bcx_fast low s_bcx_fast 1k
rt0_fast low t0_fast 1k
rt1_fast low t1_fast 1k
rt2_fast low t2_fast 1k
rt3_fast low t3_fast 1k
rt4_fast high t4_fast 1k
cosc_a_fast osc_a_fast 0 5f
cosc_b_fast osc_b_fast 0 5f

* slow ramp
xslow vdd_slow vaon 0 cx_slow en_a_slow en_b_slow s_acref_slow s_acx_slow s_bcref_slow s_bcx_slow
+ t0_slow t1_slow t2_slow t3_slow t4_slow osc_a_slow osc_b_slow alswap_cdc
csensor_slow cx_slow 0 5p
ren_a_slow low en_a_slow 1k
ren_b_slow low en_b_slow 1k
rs_acref_slow low s_acref_slow 1k
rs_acx_slow low s_acx_slow 1k
rs_bcref_slow low s_bcref_slow 1k
rs_bcx_slow low s_bcx_slow 1k
rt0_slow low t0_slow 1k
rt1_slow low t1_slow 1k
rt2_slow low t2_slow 1k
rt3_slow low t3_slow 1k
rt4_slow high t4_slow 1k
cosc_a_slow osc_a_slow 0 5f
cosc_b_slow osc_b_slow 0 5f

* the bias diode carries the loop current; the start-up pull-down must be off once it runs
.save @m.xfast.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xslow.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xfast.xbias.xms1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xbias.xms1.msky130_fd_pr__nfet_01v8[id]

* printed only, because a bias without its pull-down has no such device and may_fail lets that run go on
.meas tran istart_fast find @m.xfast.xbias.xms1.msky130_fd_pr__nfet_01v8[id] at=1.49m
.meas tran istart_slow find @m.xslow.xbias.xms1.msky130_fd_pr__nfet_01v8[id] at=1.49m

.control
set num_threads=1
tran 0.2u 1.5m uic

* last sample outside 5% of the final current, from the end of each ramp
let ifast = abs(@m.xfast.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let islow = abs(@m.xslow.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let final_fast = ifast[length(ifast) - 1]
let final_slow = islow[length(islow) - 1]
let out_fast = abs(ifast - final_fast) gt 0.05 * final_fast
let out_slow = abs(islow - final_slow) gt 0.05 * final_slow
let late_fast = vecmax(time * out_fast) - 1u
let late_slow = vecmax(time * out_slow) - 1m
let settle_fast_us = 1e6 * (late_fast + abs(late_fast)) / 2
let settle_slow_us = 1e6 * (late_slow + abs(late_slow)) / 2

* a final current outside 10 to 40 nA (20 nA designed) is a dead or runaway loop,
* and counts as never settled: the whole run
let run_us = 1e6 * time[length(time) - 1]
let held_fast = (final_fast ge 10n) * (final_fast le 40n)
let held_slow = (final_slow ge 10n) * (final_slow le 40n)
let settle_fast_us = held_fast * settle_fast_us + (1 - held_fast) * run_us
let settle_slow_us = held_slow * settle_slow_us + (1 - held_slow) * run_us
let settle_us = settle_fast_us
if settle_slow_us > settle_fast_us
  let settle_us = settle_slow_us
end

let ipb_fast_na = 1e9 * final_fast
let ipb_slow_na = 1e9 * final_slow
print ipb_fast_na ipb_slow_na settle_fast_us settle_slow_us
print settle_us
.endc
.end
