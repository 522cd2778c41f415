set results $::env(STA_RESULTS)
set libs $::env(STA_LIBS)
set corners {
    slow_hot sky130_fd_sc_hd__ss_100C_1v60.lib
    slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
    fast_hot sky130_fd_sc_hd__ff_100C_1v95.lib
}
define_corners {*}[dict keys $corners]
dict for {corner file} $corners {
    read_liberty -corner $corner $libs/$file
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup 1e30
set hold 1e30
foreach corner [dict keys $corners] {
    set corner_setup [sta::worst_slack -corner $corner -max]
    set corner_hold [sta::worst_slack -corner $corner -min]
    puts "corner $corner setup [format %.3f $corner_setup] hold [format %.3f $corner_hold]"
    set setup [expr {min($setup, $corner_setup)}]
    set hold [expr {min($hold, $corner_hold)}]
}
if {$setup >= 1e29 || $hold >= 1e29} {
    puts "no constrained path was timed"
    exit 1
}
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
