# ------------------------------------------------------------------------------
# period.test  Period measurement and settling
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl period.tcl]
set cases [file join [file dirname [info script]] cases]

# ------------------------------------------------------------------------------
# Pulse train
# ------------------------------------------------------------------------------

test period-pulse-1 {first crossing is the rising edge} -body {
    lassign [period::read_wave [file join $cases period_pulse.txt]] times values
    set edges [period::crossings $times $values 0.9]
    expr {abs([lindex $edges 0] - 1.05e-6) < 1e-12}
} -result 1

test period-pulse-2 {mean period of the train is 2 us} -body {
    lassign [period::read_wave [file join $cases period_pulse.txt]] times values
    set edges [period::crossings $times $values 0.9]
    expr {abs([period::mean_period $edges 1 3] - 2e-6) < 1e-12}
} -result 1

test period-pulse-3 {too few edges for the range fails} -body {
    lassign [period::read_wave [file join $cases period_pulse.txt]] times values
    period::mean_period [period::crossings $times $values 0.9] 3 8
} -returnCodes error -result {*need 9} -match glob

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

test period-settle-1 {late outlier sets the settling time} -body {
    set edges {0 1.0 2.0 3.0 4.2 5.2 6.2 7.2 8.2}
    period::settle_time $edges 0.0 0.01
} -result 4.2

test period-settle-2 {early outlier sets the settling time} -body {
    set edges {0 1.2 2.2 3.2 4.2 5.2 6.2 7.2 8.2}
    period::settle_time $edges 0.0 0.01
} -result 1.2

test period-settle-3 {reference instant is subtracted} -body {
    set edges {0 1.0 2.0 3.0 4.2 5.2 6.2 7.2 8.2}
    expr {abs([period::settle_time $edges 1.5 0.01] - 2.7) < 1e-12}
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test period-bad-1 {garbled line fails} -body {
    period::read_wave [file join $cases period_garbled.txt]
} -returnCodes error -result {period: unreadable line*} -match glob

test period-bad-2 {missing file fails} -body {
    period::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -result {period: no waveform file*} -match glob

test period-bad-3 {time running backwards fails} -body {
    period::crossings {0 2 1} {0 1 0} 0.5
} -returnCodes error -result {period: time does not increase*} -match glob

cleanupTests
