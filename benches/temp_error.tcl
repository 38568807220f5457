# ------------------------------------------------------------------------------
# temp_error.tcl  Trimmed temperature error over twelve temperatures
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]
source [file join $here .. tcl trim.tcl]

lassign [oscrun::environment] folder header netlist
cd $folder

# Periods 1 and 2. The first period reads at most 5e-5 long in runs at
# 1.8 V, about 0.01 C of reading, and later periods scatter by 0.01 to
# 0.04 ns, under 0.02 C.
set oscrun::first 1
set oscrun::last  2

# sen high reads the A conversions of the supply mode
if {[info exists env(SIGNOFF_SEN)]} {
    set oscrun::sen $env(SIGNOFF_SEN)
}

# ------------------------------------------------------------------------------
# Periods at 1.8 V
# ------------------------------------------------------------------------------

set pairs {}
set cpu {}
set table [open [file join $folder periods.txt] w]
puts $table "# temperature (C), period (s); CPU (s) per point in cpu.txt"
set times [open [file join $folder cpu.txt] w]
for {set temperature -40} {$temperature <= 125} {incr temperature 15} {
    set period [oscrun::static_period $folder $header $netlist $temperature 1.8]
    lappend pairs $temperature $period
    lappend cpu $oscrun::cpu
    puts $table [format "%6.1f %.9e" $temperature $period]
    puts $times [format "%6.1f %.2f" $temperature $oscrun::cpu]
    flush $table
    flush $times
}
close $table
close $times

# ------------------------------------------------------------------------------
# Two-point trim
# ------------------------------------------------------------------------------

lassign [trim::error_c [trim::read_table [file join $folder periods.txt]]] error at signed
puts [format "period_cold_us = %.6f" [expr {[lindex $pairs 1] * 1e6}]]
puts [format "period_hot_us = %.6f" [expr {[lindex $pairs end] * 1e6}]]
puts [format "worst_at_c = %.1f" $at]
puts [format "error_signed_c = %.4f" $signed]
puts [format "error_c = %.4f" $error]
puts [format "cpu_per_point_s = %.2f" [expr {[tcl::mathop::+ {*}$cpu] / [llength $cpu]}]]
