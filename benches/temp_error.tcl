# ------------------------------------------------------------------------------
# temp_error.tcl  Trimmed temperature error over twelve temperatures
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]
source [file join $here .. tcl trim.tcl]

lassign [oscrun::environment] folder header netlist
cd $folder

# periods at 1.8 V
set pairs {}
set table [open [file join $folder periods.txt] w]
for {set temperature -40} {$temperature <= 125} {incr temperature 15} {
    set period [oscrun::period $folder $header $netlist $temperature 1.8]
    lappend pairs $temperature $period
    puts $table [format "%6.1f %.9e" $temperature $period]
}
close $table

lassign [trim::error_c [trim::read_table [file join $folder periods.txt]]] error at signed
puts [format "period_cold_us = %.6f" [expr {[lindex $pairs 1] * 1e6}]]
puts [format "period_hot_us = %.6f" [expr {[lindex $pairs end] * 1e6}]]
puts [format "worst_at_c = %.1f" $at]
puts [format "error_c = %.4f" $error]
