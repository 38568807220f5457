# ------------------------------------------------------------------------------
# startup_post.tcl  Settling time of the period after power-up
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl period.tcl]

set folder $env(SIGNOFF_DIR)
set handle [open [file join $folder run.log] r]
set log [read $handle]
close $handle
if {![regexp {supply_ok_us\s*=\s*([-+0-9.eE]+)} $log -> supply_ok_us]} {
    error "startup_post: no supply_ok_us in run.log"
}
if {![regexp {vdd_end\s*=\s*([-+0-9.eE]+)} $log -> vdd_end]} {
    error "startup_post: no vdd_end in run.log"
}

# ------------------------------------------------------------------------------
# Output edges
# ------------------------------------------------------------------------------

lassign [period::read_wave [file join $folder startup_out.txt]] times values
set edges [period::crossings $times $values [expr {$vdd_end / 2.0}]]
if {[llength $edges] < 5} {
    error "startup_post: [llength $edges] rising output edges, the oscillator did not start"
}
set final [expr {([lindex $edges end] - [lindex $edges end-3]) / 3.0}]

# A run that stops oscillating before its end has no final period.
set end [lindex $times end]
if {$end - [lindex $edges end] > 2.0 * $final} {
    error "startup_post: no rising output edge in the last two periods"
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

set settle [period::settle_time $edges [expr {$supply_ok_us * 1e-6}] 0.01]
puts [format "startup_period_us = %.5f" [expr {$final * 1e6}]]
puts [format "first_edge_us = %.4f" [expr {[lindex $edges 0] * 1e6}]]
puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
