# Routed cw_selftest timing at the slow and fast corners
set results $::env(WORK_HOME)/results/ihp-sg13g2/cw_selftest/base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Load the routed block
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# Constraints with the built tree and the 5% derates
set ::clock_tree_built 1
read_sdc $::env(CW_ROOT)/flow/cw_selftest.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Report the worst of setup and hold at each corner
foreach corner {slow fast} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts [format "%s setup %.3f ns, hold %.3f ns" $corner $setup $hold]
  puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
}
