alswap-cdc Tx/Tref at 5 pF, trim at centre code

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_osc.spice
.include build/netlist/cdc_trim.spice
.include build/netlist/cdc_swap.spice
.include build/netlist/cdc_ls.spice
.include spice/cdc_core.spice
.include spice/alswap_cdc.spice

.param cx = 5p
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

.save v(vdd) v(xdut.xcore.rst_a) v(xdut.xcore.rst_b)
.tran 20n {settle + 5*cx*vdd/3/16n + 8*2p*vdd/3/16n}

.control
set num_threads=1
run
let half = v(vdd)[length(v(vdd))-1]/2

* a on cref over four periods, b on cx over two, after the settle time
meas tran ta_start when v(xdut.xcore.rst_a)=$&half rise=1 td=1m
meas tran ta_stop when v(xdut.xcore.rst_a)=$&half rise=5 td=1m
meas tran tb_start when v(xdut.xcore.rst_b)=$&half rise=1 td=1m
meas tran tb_stop when v(xdut.xcore.rst_b)=$&half rise=3 td=1m

let tref_us = (ta_stop - ta_start)/4*1e6
let tx_us = (tb_stop - tb_start)/2*1e6
let cref_pf = (@c.xdut.xcore.xcref.c1[capacitance] + @c.xdut.xcore.cw_cref[capacitance])*1e12
let cx_pf = (@csensor[capacitance] + @c.xdut.xcore.cw_cx[capacitance])*1e12
let error_pct = 100*((tx_us/tref_us)/(cx_pf/cref_pf) - 1)
print tref_us tx_us cref_pf cx_pf error_pct
.endc
.end
