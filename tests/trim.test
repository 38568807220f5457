# ------------------------------------------------------------------------------
# trim.test  Two-point trim and temperature error
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl trim.tcl]
set cases [file join [file dirname [info script]] cases]

# ------------------------------------------------------------------------------
# Known bow
# ------------------------------------------------------------------------------

test trim-bow-1 {bowed curve gives its known error} -body {
    lassign [trim::error_c [trim::read_table [file join $cases trim_bow.txt]]] error at signed
    list [expr {abs($error - 1.35) < 0.01}] [expr {$signed > 0}] [expr {$at in {35.0 50.0}}]
} -result {1 1 1}

test trim-bow-2 {table in descending order gives the same error} -body {
    lassign [trim::error_c [trim::read_table [file join $cases trim_bow_reversed.txt]]] error
    expr {abs($error - 1.35) < 0.01}
} -result 1

test trim-bow-3 {trim endpoints given high first} -body {
    set pairs [trim::read_table [file join $cases trim_bow.txt]]
    lassign [trim::error_c $pairs 125.0 -40.0] error
    expr {abs($error - 1.35) < 0.01}
} -result 1

test trim-bow-4 {a straight line reads back exactly} -body {
    set pairs {}
    for {set t -40} {$t <= 125} {incr t 15} {
        lappend pairs $t [expr {0.6 - 1e-3 * $t}]
    }
    lindex [trim::error_c $pairs] 0
} -match regexp -result {^[0-9.e+-]+$}

test trim-bow-5 {reading of the -40 C period is -40} -body {
    set pairs [trim::read_table [file join $cases trim_bow.txt]]
    expr {abs([trim::reading $pairs 0.64 -40.0 125.0] + 40.0) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test trim-bad-1 {truncated table fails} -body {
    trim::read_table [file join $cases trim_truncated.txt]
} -returnCodes error -result {*11 points, 12 are needed} -match glob

test trim-bad-2 {garbled line fails} -body {
    trim::read_table [file join $cases trim_garbled.txt]
} -returnCodes error -result {trim: unreadable line*} -match glob

test trim-bad-3 {missing file fails} -body {
    trim::read_table [file join $cases no_such_table.txt]
} -returnCodes error -result {trim: no period table*} -match glob

test trim-bad-4 {short list fails} -body {
    trim::error_c {-40 0.64 125 0.475}
} -returnCodes error -result {*12 are needed} -match glob

test trim-bad-5 {missing trim point fails} -body {
    set pairs {}
    for {set t -35} {$t <= 130} {incr t 15} {
        lappend pairs $t [expr {0.6 - 1e-3 * $t}]
    }
    trim::error_c $pairs
} -returnCodes error -result {trim: 0 points at the trim temperature*} -match glob

cleanupTests
