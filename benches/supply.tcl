# ------------------------------------------------------------------------------
# supply.tcl  Supply sensitivity of the trimmed reading at 27 C
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]

lassign [oscrun::environment] folder header netlist
cd $folder

# Periods 4 to 6 with the sparse solver. The low step at tt is 0.027 C
# inside its limit, and periods 2 to 4 moved it by 0.009 C and KLU by
# 0.0065 C, each over a tenth of that (design notes 8.3).
set oscrun::first  4
set oscrun::last   6
set oscrun::solver sparse

# ------------------------------------------------------------------------------
# Trim slope from -40 and 125 C at 1.8 V
# ------------------------------------------------------------------------------

set period_cold [oscrun::static_period $folder $header $netlist -40 1.8]
set period_hot [oscrun::static_period $folder $header $netlist 125 1.8]
if {$period_cold == $period_hot} {
    error "supply: equal periods at -40 and 125 C"
}
puts [format "period_cold_us = %.6f" [expr {$period_cold * 1e6}]]
puts [format "period_hot_us = %.6f" [expr {$period_hot * 1e6}]]

# ------------------------------------------------------------------------------
# Readings at the three supplies
# ------------------------------------------------------------------------------

set readings {}
foreach supply {1.62 1.8 1.98} {
    set period [oscrun::static_period $folder $header $netlist 27 $supply]
    set reading [expr {-40.0 + 165.0 * ($period - $period_cold) / ($period_hot - $period_cold)}]
    lappend readings $reading
    set tag [string map {. p} $supply]
    puts [format "period_%s_us = %.6f" $tag [expr {$period * 1e6}]]
    puts [format "reading_%s_c = %.4f" $tag $reading]
}
set spread [expr {[tcl::mathfunc::max {*}$readings] - [tcl::mathfunc::min {*}$readings]}]

# Headroom shows first as a step between 1.62 and 1.80 V
puts [format "low_step_c = %.4f" [expr {abs([lindex $readings 0] - [lindex $readings 1])}]]
puts [format "sens_c_per_v = %.4f" [expr {$spread / 0.36}]]
