alswap-cdc bias start-up after a fast and a slow supply ramp

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice

* supplies
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})

* fast ramp
xbias_fast vdd_fast 0 vpb_fast vpt_fast vnb_fast cdc_bias
xvth_fast vdd_fast 0 vth_fast vcas_fast cdc_vth
xmirror_fast mirror_fast vpb_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt L=10 W=89.6 nf=160
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vsense_fast mirror_fast 0 0
xtail_fast tail_fast vpt_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vtail_fast tail_fast 0 0
xsink_fast vdd_fast vnb_fast 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cw_vpb_fast vpb_fast 0 25f
cw_vpt_fast vpt_fast 0 15f
cw_vnb_fast vnb_fast 0 10f
cw_vth_fast vth_fast 0 20f
cw_vcas_fast vcas_fast 0 15f

* slow ramp
xbias_slow vdd_slow 0 vpb_slow vpt_slow vnb_slow cdc_bias
xvth_slow vdd_slow 0 vth_slow vcas_slow cdc_vth
xmirror_slow mirror_slow vpb_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt L=10 W=89.6 nf=160
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vsense_slow mirror_slow 0 0
xtail_slow tail_slow vpt_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vtail_slow tail_slow 0 0
xsink_slow vdd_slow vnb_slow 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cw_vpb_slow vpb_slow 0 25f
cw_vpt_slow vpt_slow 0 15f
cw_vnb_slow vnb_slow 0 10f
cw_vth_slow vth_slow 0 20f
cw_vcas_slow vcas_slow 0 15f

.control
set num_threads=1
save vsense_fast#branch vsense_slow#branch
tran 0.2u 1.5m uic

* last sample outside 5% of the final current, from the end of each ramp
let ifast = vsense_fast#branch
let islow = vsense_slow#branch
let final_fast = ifast[length(ifast) - 1]
let final_slow = islow[length(islow) - 1]
let out_fast = abs(ifast - final_fast) gt 0.05 * abs(final_fast)
let out_slow = abs(islow - final_slow) gt 0.05 * abs(final_slow)
let late_fast = vecmax(time * out_fast) - 1u
let late_slow = vecmax(time * out_slow) - 1m
let settle_fast_us = 1e6 * (late_fast + abs(late_fast)) / 2
let settle_slow_us = 1e6 * (late_slow + abs(late_slow)) / 2
let settle_us = settle_fast_us
if settle_slow_us > settle_fast_us
  let settle_us = settle_slow_us
end

* a stuck loop shows as a final current near zero
let ipb_fast_na = 1e9 * final_fast
let ipb_slow_na = 1e9 * final_slow
print ipb_fast_na ipb_slow_na settle_fast_us settle_slow_us
print settle_us
.endc
.end
