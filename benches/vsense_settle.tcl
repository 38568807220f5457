# ------------------------------------------------------------------------------
# vsense_settle.tcl  Phase 2 on VS settling after sen rises
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]

lassign [oscrun::environment] folder header netlist
cd $folder

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# The oscillator runs in the temperature mode for 3 us, then sen and vsel
# rise together, so phase 2 moves to VS while the divider, the buffer and
# M2S's bias start from off. The run holds 40 us after the rise, and the
# counter's hold-off is 3 000 cycles of its 100 MHz clock.
set rise 3e-6
set window 40e-6
set holdoff 30e-6
set oscrun::sen_rise $rise
set oscrun::stop [format %.3g [expr {$rise + $window}]]
set temperature $env(SIGNOFF_TEMP)
set supply $env(SIGNOFF_VDD)
oscrun::period $folder $header $netlist $temperature $supply a 1 20

# ------------------------------------------------------------------------------
# Phase 2 durations
# ------------------------------------------------------------------------------

# OUT is low while C2 charges, so phase 2 runs from a falling edge to the
# next rising one.
lassign [period::read_wave $oscrun::wave] times values
set mid [expr {$supply / 2.0}]
set rises [period::crossings $times $values $mid]
set falls [period::crossings $times [lmap value $values {expr {-$value}}] [expr {-$mid}]]
set phases {}
foreach fall $falls {
    if {$fall <= $rise} continue
    foreach edge $rises {
        if {$edge > $fall} {
            lappend phases $fall [expr {$edge - $fall}]
            break
        }
    }
}
if {[llength $phases] < 40} {
    error "vsense_settle: [expr {[llength $phases] / 2}] phases after the rise, 20 are needed"
}

# Final duration from the last 5 phases, and the last phase outside 0.05 %
set tail [lrange $phases end-9 end]
set final [expr {([lindex $tail 1] + [lindex $tail 3] + [lindex $tail 5] + [lindex $tail 7] + [lindex $tail 9]) / 5.0}]
set settled $rise
foreach {start duration} [lrange $phases 0 end-10] {
    if {abs($duration - $final) > 5e-4 * $final} {
        set settled [expr {$start + $duration}]
    }
}
set first [lindex $phases 1]
puts [format "phase2_final_us = %.6f" [expr {$final * 1e6}]]
puts [format "phase2_first_error_pct = %.3f" [expr {100.0 * ($first - $final) / $final}]]
puts [format "phases_after_rise = %d" [expr {[llength $phases] / 2}]]
puts [format "vs_settle_us = %.3f" [expr {($settled - $rise) * 1e6}]]
puts [format "holdoff_share = %.3f" [expr {($settled - $rise) / $holdoff}]]
