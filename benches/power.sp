alswap-cdc oscillator-domain power, 10 pF

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_osc.spice
.include build/netlist/cdc_trim.spice
.include build/netlist/cdc_swap.spice
.include build/netlist/cdc_ls.spice
.include spice/cdc_core.spice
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

.save v(xdut.xcore.rst_b) i(vvdd)
.tran 20n {settle + 3*cx*vdd/3/16n}

* one whole period of b, a few of a
.meas tran tb_start when v(xdut.xcore.rst_b)={vdd/2} rise=1 td={settle}
.meas tran tb_stop when v(xdut.xcore.rst_b)={vdd/2} rise=2 td={settle}
.meas tran ivdd avg i(vvdd) from=tb_start to=tb_stop
.meas tran power_uw param='-ivdd*vdd*1e6'
.end
