# ----------------------------------------------------------------------------
# figures.tcl   routed controller's violations and slack
# ----------------------------------------------------------------------------
source [file join $::env(KEA_ROOT) flow flow_figures.tcl]

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $::env(WORK)/results/ihp-sg13g2/kea_march/base
set reports  $::env(WORK)/reports/ihp-sg13g2/kea_march/base
set logs     $::env(WORK)/logs/ihp-sg13g2/kea_march/base
set drc      $::env(WORK)/drc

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
# A reader that fails leaves its figure out and fails the script at the end,
# so the other figures still print.
set failed 0

proc figure {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts "$name not read: $value"
        incr ::failed
    } else {
        puts "$name = $value"
    }
}

figure route_violations       {kea_flow::route_markers $reports/5_route_drc.rpt $logs/5_2_route.log}
figure antenna_violations     {kea_flow::antenna_violations $logs/5_2_route.log}
figure drc_violations         {kea_flow::drc_count $drc/kea_march.lyrdb $drc/kea_march.log}
figure drc_density_violations {kea_flow::drc_count $drc/kea_march_density.lyrdb $drc/kea_march_density.log}
foreach kind {slew cap fanout} {
    figure max_${kind}_violations {kea_flow::limit_violations $reports/6_finish.rpt $kind}
}
foreach corner {slow fast} {
    figure setup_slack_${corner}_ns {kea_flow::format_slack [worst_slack -corner $corner -max]}
    figure hold_slack_${corner}_ns  {kea_flow::format_slack [worst_slack -corner $corner -min]}
}

if {$failed} {
    exit 1
}
