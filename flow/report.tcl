# final timing at both Liberty corners with the project SDC and its derate, then the
# routing and antenna violations
proc fail {message} {
    puts stderr "flow report: $message"
    exit 1
}

foreach name {RESULTS_DIR REPORTS_DIR CORNERS SDC_FILE} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
    if {![file exists $file]} { fail "$file is missing" }
}

read_db $results/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_sdc $::env(SDC_FILE)
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# worst over all corners
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {abs($setup) > 1e20 || abs($hold) > 1e20} { fail "no constrained path" }

set drc 0
set report [open $reports/5_route_drc.rpt]
while {[gets $report line] >= 0} {
    if {[string match "violation type:*" [string trim $line]]} { incr drc }
}
close $report
set antenna [check_antennas]

set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
        incr cells
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

set figures [open $reports/figures.txt w]
puts $figures [format "setup_slack_ns = %.4f" $setup]
puts $figures [format "hold_slack_ns = %.4f" $hold]
puts $figures "violations = [expr {$drc + $antenna}]"
puts $figures "cells = $cells"
puts $figures [format "area_um2 = %.1f" $area]
puts $figures [format "cell_area_um2 = %.1f" [expr {$cell_area / $micron / $micron}]]
close $figures
