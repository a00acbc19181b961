# ----------------------------------------------------------------------------
# report.tcl   timing, antennas and area of the final database
# ----------------------------------------------------------------------------

set results $::env(RESULTS_DIR)

# Design and views
read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc $results/6_final.sdc
# Both corners take the flow's one extraction, because the platform's RCX
# rules hold a single, nominal set of wire parasitics.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Constraints as read
puts "check_setup:"
check_setup -verbose

# Slack
foreach corner {slow fast} {
    foreach {name side} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene [sta::find_scene $corner] $side] * 1e9}]
        puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
    }
}
report_checks -path_delay max -scenes slow -group_path_count 3
report_checks -path_delay min -scenes fast -group_path_count 3

# Antennas
set antennas [check_antennas -report_violating_nets]
puts "antenna_violations = $antennas"

# Cell area
# Fillers and well taps are left out, so the area is that of the logic,
# its buffers and its clock tree.
set area 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE"} {
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "cell_area_um2 = %.1f" [expr {$area / double($micron * $micron)}]]
