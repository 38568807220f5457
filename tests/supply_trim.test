# ------------------------------------------------------------------------------
# supply_trim.test  Supply fit and supply error
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl trim.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Quadruples without the point at a temperature and supply
proc without {quads temperature supply} {
    set kept {}
    foreach {point voltage period_a period_b} $quads {
        if {$point == $temperature && $voltage == $supply} continue
        lappend kept $point $voltage $period_a $period_b
    }
    return $kept
}

# ------------------------------------------------------------------------------
# Known model
# ------------------------------------------------------------------------------

# The table follows tA = (VD + 0.05) K and tS = (VDD / 4 + tail) K, so the
# relative slope of tA is -0.0035 * 0.64 / 0.69 per C. With that slope the fit
# is exact: a = -4 * 0.02, b = 4 * 0.69 and c = -4 * 1e-4. With the slope
# -0.0035 the 27 C points still read exactly, and the residual elsewhere is
# (k' - k) dT (b r125 - b r) with k' the exact slope and r125 the ratio at
# 125 C, 1.80 V. That gives c = 3.138667e-4, -24.476209 mV at -40 C, 1.62 V
# (the worst point) and +6.561384 mV at 125 C, 1.62 V.
set model [trim::read_supply_table [file join $cases supply_model.txt]]
set exact [expr {-0.0035 * 0.64 / 0.69}]

test supply-model-1 {exact slope gives the known coefficients} -body {
    set coefficients [trim::supply_fit $model $exact]
    list [near [dict get $coefficients a] -0.08 1e-12] \
        [near [dict get $coefficients b] 2.76 1e-12] \
        [near [dict get $coefficients c] -4e-4 1e-12]
} -result {1 1 1}

test supply-model-2 {exact slope reads every point back} -body {
    lassign [trim::error_mv $model [trim::supply_fit $model $exact]] error
    expr {$error < 1e-6}
} -result 1

test supply-model-3 {project slope gives the known coefficients} -body {
    set coefficients [trim::supply_fit $model -0.0035]
    list [near [dict get $coefficients a] -0.08 1e-12] \
        [near [dict get $coefficients b] 2.76 1e-12] \
        [near [dict get $coefficients c] 3.138667e-4 1e-10]
} -result {1 1 1}

test supply-model-4 {error at 27 C only is zero} -body {
    lassign [trim::error_mv $model [trim::supply_fit $model -0.0035] {27}] error
    expr {$error < 1e-6}
} -result 1

test supply-model-5 {error over all temperatures is the known residual} -body {
    lassign [trim::error_mv $model [trim::supply_fit $model -0.0035]] error at signed
    list [near $error 24.476209 1e-5] $at [expr {$signed < 0}]
} -result {1 {-40.0 1.62} 1}

test supply-model-6 {error at 125 C only is the known residual} -body {
    lassign [trim::error_mv $model [trim::supply_fit $model -0.0035] {125}] error at signed
    list [near $error 6.561384 1e-5] $at [expr {$signed > 0}]
} -result {1 {125.0 1.62} 1}

test supply-model-7 {readings at known points come back to their supply} -body {
    set project [trim::supply_fit $model -0.0035]
    set fitted [trim::supply_fit $model $exact]
    lassign [trim::point_at $model 27.0 1.80] period_a period_b
    set middle [trim::supply_reading $project $period_a $period_b]
    lassign [trim::point_at $model -40.0 1.62] period_a period_b
    set cold [trim::supply_reading $fitted $period_a $period_b]
    list [near $middle 1.80 1e-6] [near $cold 1.62 1e-6]
} -result {1 1}

test supply-model-8 {temperature reading is exact on a linear TA} -body {
    set worst 0.0
    foreach {temperature supply period_a period_b} $model {
        set difference [expr {abs([trim::temperature_reading $model $period_a] - $temperature)}]
        set worst [expr {max($worst, $difference)}]
    }
    expr {$worst < 1e-9}
} -result 1

test supply-model-9 {ratio is 2 TB / TA - 1} -body {
    near [trim::ratio 6.0e-7 4.5e-7] 0.5 1e-12
} -result 1

# ------------------------------------------------------------------------------
# Table order
# ------------------------------------------------------------------------------

set reversed [trim::read_supply_table [file join $cases supply_reversed.txt]]

test supply-order-1 {reversed table gives the same coefficients} -body {
    set forward [trim::supply_fit $model -0.0035]
    set backward [trim::supply_fit $reversed -0.0035]
    set same {}
    foreach name {a b c} {
        lappend same [near [dict get $backward $name] [dict get $forward $name] 1e-15]
    }
    lappend same [expr {[dict get $backward temperature] eq [dict get $forward temperature]}]
} -result {1 1 1 1}

test supply-order-2 {reversed table gives the same errors} -body {
    set coefficients [trim::supply_fit $reversed -0.0035]
    lassign [trim::error_mv $reversed $coefficients {27}] middle
    lassign [trim::error_mv $reversed $coefficients] error at signed
    list [expr {$middle < 1e-6}] [near $signed -24.476209 1e-5] $at
} -result {1 1 {-40.0 1.62}}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test supply-bad-1 {table cut before the 125 C, 1.80 V point fails} -body {
    trim::supply_fit [trim::read_supply_table [file join $cases supply_truncated.txt]] -0.0035
} -returnCodes error -result {trim: 0 points at the trim point 125.0 C, 1.80 V}

test supply-bad-2 {table cut inside the 125 C, 1.80 V point fails} -body {
    trim::read_supply_table [file join $cases supply_short.txt]
} -returnCodes error -result {trim: unreadable line*125.0 1.80 4.234320000000e-07} -match glob

test supply-bad-3 {garbled line fails} -body {
    trim::read_supply_table [file join $cases supply_garbled.txt]
} -returnCodes error -result {trim: unreadable line*6.1x-7} -match glob

test supply-bad-4 {missing file fails} -body {
    trim::read_supply_table [file join $cases no_such_table.txt]
} -returnCodes error -result {trim: no supply table*} -match glob

test supply-bad-5 {negative period fails} -body {
    trim::read_supply_table [file join $cases supply_negative.txt]
} -returnCodes error -result {*must be positive in*} -match glob

test supply-bad-6 {period_b below half of period_a fails} -body {
    trim::read_supply_table [file join $cases supply_ratio.txt]
} -returnCodes error -result {*gives the ratio*} -match glob

test supply-bad-7 {missing supply trim point fails} -body {
    trim::supply_fit [without $model 27.0 1.62] -0.0035
} -returnCodes error -result {trim: 0 points at the trim point 27.0 C, 1.62 V}

test supply-bad-8 {duplicate supply trim point fails} -body {
    trim::supply_fit [concat $model 27.0 1.98 [trim::point_at $model 27.0 1.98]] -0.0035
} -returnCodes error -result {trim: 2 points at the trim point 27.0 C, 1.98 V}

test supply-bad-9 {duplicate temperature trim point fails} -body {
    lassign [trim::point_at $model -40.0 1.80] period_a
    trim::temperature_reading [concat $model -40.0 1.80 [trim::point_at $model -40.0 1.80]] $period_a
} -returnCodes error -result {trim: 2 points at the trim point -40.0 C, 1.80 V}

test supply-bad-10 {equal ratios at the 27 C points fail} -body {
    set quads [concat [without $model 27.0 1.98] 27.0 1.98 [trim::point_at $model 27.0 1.62]]
    trim::supply_fit $quads -0.0035
} -returnCodes error -result {trim: singular supply fit*} -match glob

test supply-bad-11 {temperature list without points fails} -body {
    trim::error_mv $model [trim::supply_fit $model -0.0035] {85}
} -returnCodes error -result {trim: no points at 85 C}

cleanupTests
