# ------------------------------------------------------------------------------
# vsense.tcl  Supply reading after the three-point supply trim
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]
source [file join $here .. tcl trim.tcl]

lassign [oscrun::environment] folder header netlist
cd $folder

# ------------------------------------------------------------------------------
# Conversions A and B over temperature and supply
# ------------------------------------------------------------------------------

# Both conversions run with sen high: A with vsel low, B with phase 2 on VS.
set oscrun::sen 1
set path [file join $folder supply_periods.txt]
set table [open $path w]
puts $table "# temperature (C), supply (V), period A (s), period B (s)"
set cpu 0.0
foreach temperature {-40 27 125} {
    foreach supply {1.62 1.8 1.98} {
        set periods {}
        foreach vsel {0 1} {
            set oscrun::vsel $vsel
            lappend periods [oscrun::static_period $folder $header $netlist $temperature $supply]
            set cpu [expr {$cpu + $oscrun::cpu}]
        }
        lassign $periods period_a period_b
        puts $table [format "%6.1f %5.2f %.9e %.9e" $temperature $supply $period_a $period_b]
        flush $table
        set tag [format "t%s_v%s" $temperature [string map {. p} $supply]]
        puts [format "period_a_%s_us = %.6f" $tag [expr {$period_a * 1e6}]]
        puts [format "ratio_%s = %.6f" $tag [trim::ratio $period_a $period_b]]
    }
}
close $table

# ------------------------------------------------------------------------------
# Supply trim and errors
# ------------------------------------------------------------------------------

set quads [trim::read_supply_table $path]
set coefficients [trim::supply_fit $quads $trim::vd_slope]
foreach name {a b c} {
    puts [format "trim_%s = %.6g" $name [dict get $coefficients $name]]
}

lassign [trim::error_mv $quads $coefficients {27.0}] error at signed
puts [format "worst_27_at_v = %.2f" [lindex $at 1]]
puts [format "supply_error_27_signed_mv = %.3f" $signed]
puts [format "supply_error_27_mv = %.3f" $error]

lassign [trim::error_mv $quads $coefficients] error at signed
puts [format "worst_at_c = %.1f" [lindex $at 0]]
puts [format "worst_at_v = %.2f" [lindex $at 1]]
puts [format "supply_error_signed_mv = %.3f" $signed]
puts [format "supply_error_mv = %.3f" $error]
puts [format "cpu_s = %.1f" $cpu]
