# ----------------------------------------------------------------------------
# figures.tcl   routed controller's markers and slack at both corners
# ----------------------------------------------------------------------------
source [file join $::env(KEA_ROOT) flow flow_figures.tcl]

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $::env(WORK)/results/ihp-sg13g2/kea_march/base
set reports  $::env(WORK)/reports/ihp-sg13g2/kea_march/base

# ============================================================================
# Routed database at both corners
# ============================================================================
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db  $results/6_final.odb
read_sdc $::env(KEA_ROOT)/flow/kea_march.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# ============================================================================
# Figures
# ============================================================================
puts "route_violations = [kea_flow::count_violations $reports/5_route_drc.rpt]"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [kea_flow::format_slack [worst_slack -corner $corner -max]]"
    puts "hold_slack_${corner}_ns = [kea_flow::format_slack [worst_slack -corner $corner -min]]"
}
