* stand-in macro for the net capacitance probe: linear capacitors only, so the nets have exact answers
.subckt probe_core vdd cx rst_level
* cref net: 2 pF, 8 fF of wire and 5 fF to vdd count; 3 fF to its charge line does not
c_cref cref 0 2p
c_cref_wire cref 0 8f
c_cref_vdd cref vdd 5f
c_cref_line cref chg_a 3f
r_tg_a cref chg_a 100k
r_sense_a cref sns_a 100k
c_chg_a chg_a 0 10f
c_sns_a sns_a 0 10f
* cx net: 25 fF of wire and 2 fF to vdd count; 3 fF to its sense line does not
c_cx_wire cx 0 25f
c_cx_vdd cx vdd 2f
c_cx_line cx sns_b 3f
r_tg_b cx chg_b 100k
r_sense_b cx sns_b 100k
c_chg_b chg_b 0 10f
c_sns_b sns_b 0 10f
* the mirror's current into each charge line
i_mirror_a vdd chg_a 20n
i_mirror_b vdd chg_b 20n
r_rst_a rst_a rst_level 1k
r_rst_b rst_b rst_level 1k
c_rst_a rst_a 0 1f
c_rst_b rst_b 0 1f
.ends

.subckt probe_macro vdd cx rst_level
r_top vdd vth 2meg
r_bottom vth 0 4meg
xcore vdd cx rst_level probe_core
.ends
