* alswap_cdc: the analog macro, driven by cdc_ctrl on vaon

.subckt alswap_cdc vdd vaon vss cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 osc_a osc_b

xbias vdd vss vpb vpt vnb cdc_bias
xvth vdd vss vth vcas cdc_vth

xcore vdd vss vpb vpt vth vcas cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 out_a out_b cdc_core

* up-shifters into the controller's domain
xls_a vdd vaon vss vnb out_a osc_a cdc_ls
xls_b vdd vaon vss vnb out_b osc_b cdc_ls

* estimated wire loads: bias and threshold lines run across the macro
cw_vpb vpb vss 25f
cw_vpt vpt vss 15f
cw_vnb vnb vss 10f
cw_vth vth vss 20f
cw_vcas vcas vss 15f
cw_osc_a osc_a vss 10f
cw_osc_b osc_b vss 10f

.ends alswap_cdc
