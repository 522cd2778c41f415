alswap-cdc drawn core: period of b over period of a, each in turn on cref at code 16

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_core.spice

* Enabling an oscillator swings its mirror output by about half the supply, which kicks the
* shared vpb line, and the bias takes some 40 us to recover. Each turn therefore waits 250 us,
* as the controller waits 1024 clocks after every route change, before one period is timed.
.param powerup = 600u
.param wait = 250u
.param turn = {wait + 140u}
.param first = {powerup}
.param second = {first + turn}
.param third = {second + turn}

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})

* a on cref, then b, then a again, as the start-up search runs them; code 16
va high_a 0 pwl(0 0 {first} 0 {first + 5n} {vdd} {second} {vdd} {second + 5n} 0 {third} 0 {third + 5n} {vdd})
vb high_b 0 pwl(0 0 {second} 0 {second + 5n} {vdd} {third} {vdd} {third + 5n} 0)
vhigh high 0 pwl(0 0 10u {vdd})
ren_a high_a en_a 1k
ren_b high_b en_b 1k
rs_acref high_a s_acref 1k
rs_bcref high_b s_bcref 1k
rs_acx s_acx 0 1k
rs_bcx s_bcx 0 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 high t4 1k

* sensor, off chip
csensor cx 0 5p

xbias vdd 0 vpb vpt vnb cdc_bias
xvth vdd 0 vth vcas cdc_vth
xcore vdd 0 vpb vpt vth vcas cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 out_a out_b cdc_core

* level shifter inputs
cvnb vnb 0 10f
cout_a out_a 0 5f
cout_b out_b 0 5f

.save v(vdd) v(xcore.rst_a) v(xcore.rst_b)
.tran 50n {third + turn} 0 50n

.control
set num_threads=1
run
let half = vdd[length(vdd) - 1]/2
let wait = 250u
let turn = wait + 140u
let first = 600u + wait
let second = first + turn
let third = second + turn

* one period of each turn, after its wait
meas tran a1_start when v(xcore.rst_a)=$&half rise=1 td=$&first
meas tran a1_end when v(xcore.rst_a)=$&half rise=2 td=$&first
meas tran b_start when v(xcore.rst_b)=$&half rise=1 td=$&second
meas tran b_end when v(xcore.rst_b)=$&half rise=2 td=$&second
meas tran a2_start when v(xcore.rst_a)=$&half rise=1 td=$&third
meas tran a2_end when v(xcore.rst_a)=$&half rise=2 td=$&third

* a's two turns bracket b's; a's period is taken at the middle of b's by a straight line,
* which removes a slow drift of the bias and threshold
let a1 = a1_end - a1_start
let a2 = a2_end - a2_start
let tb = b_end - b_start
let tref = a1 + (a2 - a1)*((b_start + b_end) - (a1_start + a1_end))/((a2_start + a2_end) - (a1_start + a1_end))
let tref_us = 1e6*tref
let tb_us = 1e6*tb
let ratio_pct = 100*(tb/tref - 1)
let drift_pct = 100*(a2/a1 - 1)
print tref_us tb_us ratio_pct drift_pct
.endc
.end
