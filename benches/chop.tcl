# ------------------------------------------------------------------------------
# chop.tcl  Chopped period against the static chop states
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]

lassign [oscrun::environment] folder header netlist
cd $folder

foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        puts stderr "chop: $name is not set to a number"
        exit 1
    }
}
set temperature $env(SIGNOFF_TEMP)
set supply      $env(SIGNOFF_VDD)

# ------------------------------------------------------------------------------
# Static states and the chopped run
# ------------------------------------------------------------------------------

# All three runs at the tolerance where the divider's flops hold between
# edges. The chopped run has the divider and starts in state a. The static
# states read periods 4 to 6 and the chopped run periods 4 to 35, because
# periods 2 to 4 and 2 to 33 moved the mismatch samples' figure by up to
# five times a tenth of its margin, and periods 1 to 32 alone by 1.6 times
# (design notes 8.3).
set oscrun::reltol 1e-5
set oscrun::first 4
set oscrun::last  6
set oscrun::chopped_last 35
set cpu 0.0
foreach state $oscrun::states {
    set static($state) [oscrun::period $folder $header $netlist $temperature $supply $state]
    set cpu [expr {$cpu + $oscrun::cpu}]
}
set chopped [oscrun::period $folder $header $netlist $temperature $supply chopped \
    $oscrun::first $oscrun::chopped_last]
set cpu [expr {$cpu + $oscrun::cpu}]

set mean [expr {($static(a) + $static(b)) / 2.0}]
set error [expr {abs($chopped / $mean - 1.0) * 100.0}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "period_a_us = %.6f" [expr {$static(a) * 1e6}]]
puts [format "period_b_us = %.6f" [expr {$static(b) * 1e6}]]
puts [format "state_split_pct = %.4f" [expr {($static(b) / $static(a) - 1.0) * 100.0}]]
puts [format "period_chopped_us = %.6f" [expr {$chopped * 1e6}]]
puts [format "chop_error_pct = %.4f" $error]
puts [format "cpu_s = %.1f" $cpu]
