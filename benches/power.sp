alswap-cdc oscillator-domain power, 10 pF

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_ls.spice
.include build/netlist/cdc_core.spice
.include spice/alswap_cdc.spice

.param cx = 10p
.param settle = 1m

* supplies
vvdd vdd 0 pwl(0 0 10u {vdd})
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

.save v(vdd) v(vaon) v(xdut.xcore.rst_b) i(vvdd) i(vvaon)
.tran 50n {settle + 3*cx*vdd/3/16n} 0 250n

.control
set num_threads=1
run
let half = v(vdd)[length(v(vdd))-1]/2

* one period of b on 10 pF after the settle time
meas tran tb_start when v(xdut.xcore.rst_b)=$&half rise=1 td=1m
meas tran tb_stop when v(xdut.xcore.rst_b)=$&half rise=2 td=1m
meas tran ivdd avg i(vvdd) from=$&tb_start to=$&tb_stop
meas tran ivaon avg i(vvaon) from=$&tb_start to=$&tb_stop

* the level shifters' vaon branches are part of the macro, the controller is not
let vaon_level = v(vaon)[length(v(vaon))-1]
let core_uw = -ivdd*half*2*1e6
let shifter_uw = -ivaon*vaon_level*1e6
let power_uw = core_uw + shifter_uw
let period_us = (tb_stop - tb_start)*1e6
print power_uw core_uw shifter_uw period_us
.endc
.end
