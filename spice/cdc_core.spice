* cdc_core: both oscillators, the reference capacitor, the swap matrix and both trim arrays

.subckt cdc_core vdd vss vpb vpt vth vcas cx en_a en_b s_acref s_acx s_bcref s_bcx t0 t1 t2 t3 t4 out_a out_b

* oscillator a with the trim units and switches pinned at code 16, so both ramp nodes carry
* the same structure; it needs no decoder
xosc_a vdd vss vpb vpt vth vcas en_a isum_a chg_a sns_a rst_a out_a cdc_osc
xtrim_a vdd vss vpb isum_a cdc_trim_pinned

* oscillator b with the searched trim
xosc_b vdd vss vpb vpt vth vcas en_b isum_b chg_b sns_b rst_b out_b cdc_osc
xtrim_b vdd vss vpb isum_b t0 t1 t2 t3 t4 cdc_trim

* crossbar and reset switches
xswap vdd vss vpt chg_a sns_a rst_a chg_b sns_b rst_b cref cx s_acref s_acx s_bcref s_bcx cdc_swap

* reference, 2.0 pF at tt: (31.5 + 0.15)^2 um2 at 2 fF/um2
xcref cref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends cdc_core
