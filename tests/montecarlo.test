# ------------------------------------------------------------------------------
# montecarlo.test  Spread of a row over mismatch samples
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl montecarlo.tcl]
set cases [file join [file dirname [info script]] cases]

# ------------------------------------------------------------------------------
# Known spread
# ------------------------------------------------------------------------------

# Values 1 to 4: mean 2.5, sample sigma sqrt(5/3), so a population sigma
# (1.118) or a missed sample both fail.
test montecarlo-1 {four samples give their known spread} -body {
    lassign [montecarlo::spread [montecarlo::samples [file join $cases montecarlo_values.csv] temp_error_mismatch]] \
        count mean sigma worst three
    list $count [expr {abs($mean - 2.5) < 1e-9}] [expr {abs($sigma - sqrt(5.0 / 3.0)) < 1e-9}] \
        [expr {$worst == 4.0}] [expr {abs($three - (2.5 + 3.0 * sqrt(5.0 / 3.0))) < 1e-9}]
} -result {4 1 1 1 1}

test montecarlo-2 {the nominal point is not a sample} -body {
    montecarlo::spread [montecarlo::samples [file join $cases montecarlo_values.csv] temp_error]
} -returnCodes error -result {montecarlo: 0 values, at least 2 are needed}

# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

test montecarlo-3 {a value that is not a number fails} -body {
    montecarlo::samples [file join $cases montecarlo_garbled.csv] temp_error_mismatch
} -returnCodes error -match glob -result {*has no number*}

test montecarlo-4 {a short line fails} -body {
    montecarlo::samples [file join $cases montecarlo_short.csv] temp_error_mismatch
} -returnCodes error -match glob -result {*unreadable line*}

test montecarlo-5 {a missing table fails} -body {
    montecarlo::samples [file join $cases no_such_table.csv] temp_error_mismatch
} -returnCodes error -match glob -result {*no table*}

cleanupTests
