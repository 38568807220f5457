# ------------------------------------------------------------------------------
# compare.test  Row figures of two runs against a tenth of their margin
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl compare.tcl]
set cases [file join [file dirname [info script]] cases]

proc rows {before after} {
    global cases
    set limits [compare::limits [list [file join $cases compare_limits.toml]]]
    set result {}
    foreach row [compare::table [compare::values [file join $cases $before]] \
                     [compare::values [file join $cases $after]] $limits] {
        lassign $row name where old new change tenth verdict
        lappend result [list $name $where [format %.4g $tenth] $verdict]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Known tables
# ------------------------------------------------------------------------------

# error: margin 1 C, 0.05 C kept. period: margin 0.1 us from the upper
# limit, 0.02 us moved. margin: no figure after.
test compare-1 {a tenth of the margin before decides} -body {
    rows compare_before.csv compare_after.csv
} -result {{error tt 0.1 kept} {period tt 0.01 moved} {margin ss_cold 0.5 missing}}

# The margin is taken before the change, so the runs in the other order
# give other tenths (error 0.095, period 0.008).
test compare-2 {the runs in the other order} -body {
    rows compare_after.csv compare_before.csv
} -result {{error tt 0.095 kept} {period tt 0.008 moved}}

test compare-3 {limits of each row, and a following table is not a row} -body {
    compare::limits [list [file join $cases compare_limits.toml]]
} -result {error {min {} max 2.0} period {min 0.5 max 0.7} margin {min 45 max {}}}

# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

test compare-4 {a figure that is not a number fails} -body {
    compare::values [file join $cases compare_garbled.csv]
} -returnCodes error -match glob -result {*has no number*}

test compare-5 {a missing table fails} -body {
    compare::values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {compare: no table *}

test compare-6 {a table without the header fails} -body {
    compare::values [file join $cases trim_garbled.txt]
} -returnCodes error -match glob -result {*has no header*}

test compare-7 {a row without limits in the files fails} -body {
    compare::table [dict create {nokit tt} 1.0] [dict create] \
        [compare::limits [list [file join $cases compare_limits.toml]]]
} -returnCodes error -result {compare: no limits for row nokit}

test compare-8 {a file without rows fails} -body {
    compare::limits [list [file join $cases trim_garbled.txt]]
} -returnCodes error -match glob -result {compare: no row in *}

cleanupTests
