# ------------------------------------------------------------------------------
# startup_post.tcl  Settling time of the period after power-up
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl period.tcl]

set folder $env(SIGNOFF_DIR)
set handle [open [file join $folder run.log] r]
set log [read $handle]
close $handle
if {![regexp {supply_ok_us\s*=\s*([-+0-9.eE]+)} $log -> supply_ok_us]} {
    puts stderr "startup_post: no supply_ok_us in run.log"
    exit 1
}

lassign [period::read_wave [file join $folder startup_out.txt]] times values
set edges [period::crossings $times $values [expr {$env(SIGNOFF_VDD) / 2.0}]]
set settle [period::settle_time $edges [expr {$supply_ok_us * 1e-6}] 0.01]
puts [format "settle_us = %.4f" [expr {$settle * 1e6}]]
