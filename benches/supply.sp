alswap-cdc Tx/Tref at 0.9 V and 1.8 V, 5 pF, code 16

.include build/netlist/cdc_bias.spice
.include build/netlist/cdc_vth.spice
.include build/netlist/cdc_osc.spice
.include build/netlist/cdc_trim.spice
.include build/netlist/cdc_swap.spice
.include build/netlist/cdc_ls.spice
.include spice/cdc_core.spice
.include spice/alswap_cdc.spice

.param cx = 5p
.param vsup = 0.9

* supplies
vvdd vdd 0 pwl(0 0 10u {vsup})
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

.save v(xdut.xcore.rst_a) v(xdut.xcore.rst_b)

.control
set num_threads=1
* vth settles for 1 ms: its decoupling goes to vdd

* 20 ns steps: at 100 ns the 1.8 V ratio moves by 0.1%

* low supply
tran 20n 1400u
meas tran ta_start when v(xdut.xcore.rst_a)=0.45 rise=1 td=1m
meas tran ta_stop when v(xdut.xcore.rst_a)=0.45 rise=5 td=1m
meas tran tb_start when v(xdut.xcore.rst_b)=0.45 rise=1 td=1m
meas tran tb_stop when v(xdut.xcore.rst_b)=0.45 rise=3 td=1m
let ratio_low = ((tb_stop - tb_start)/2)/((ta_stop - ta_start)/4)

* high supply
alterparam vsup = 1.8
reset
tran 20n 1800u
meas tran ta_start when v(xdut.xcore.rst_a)=0.9 rise=1 td=1m
meas tran ta_stop when v(xdut.xcore.rst_a)=0.9 rise=5 td=1m
meas tran tb_start when v(xdut.xcore.rst_b)=0.9 rise=1 td=1m
meas tran tb_stop when v(xdut.xcore.rst_b)=0.9 rise=3 td=1m
let ratio_high = ((tb_stop - tb_start)/2)/((ta_stop - ta_start)/4)

* the low-supply ratio stays in the first transient plot
let ratio_low = tran1.ratio_low
let ratio_shift_pct = 100*(ratio_high/ratio_low - 1)
print ratio_low ratio_high ratio_shift_pct
.endc
.end
