# ------------------------------------------------------------------------------
# cputable.test  Simulation seconds per bench and corner
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl cputable.tcl]
set cases [file join [file dirname [info script]] cases]

# A spec folder with given file times, seconds after base
proc touch {path seconds} {
    file mkdir [file dirname $path]
    close [open $path w]
    file mtime $path [expr {1800000000 + $seconds}]
}

proc spec_folder {} {
    set spec [makeDirectory cputable_spec]
    file delete -force {*}[glob -nocomplain -directory $spec *]

    # two tt runs of a command bench, decks of 5, 12 and 3 s
    touch $spec/temp/tt/cells.spice 0
    touch $spec/temp/tt/t-40.sp 1
    touch $spec/temp/tt/t-40.log 6
    touch $spec/temp/tt/t125.sp 6
    touch $spec/temp/tt/t125.log 18
    touch $spec/temp/tt_sample1/cells.spice 0
    touch $spec/temp/tt_sample1/t-40.sp 0
    touch $spec/temp/tt_sample1/t-40.log 3

    # one deck of 30 s at ss_cold_lowres, whose name also starts ss_cold
    touch $spec/start/ss_cold_lowres_tramp_1e-06/cells.spice 0
    touch $spec/start/ss_cold_lowres_tramp_1e-06/run.sp 0
    touch $spec/start/ss_cold_lowres_tramp_1e-06/run.log 30
    return $spec
}

# ------------------------------------------------------------------------------
# Known folder
# ------------------------------------------------------------------------------

test cputable-1 {the longest corner name that starts a folder wins} -body {
    list [cputable::corner ss_cold_lowres_tramp_1e-06 {tt ss_cold ss_cold_lowres}] \
        [cputable::corner ss_cold_sample2 {tt ss_cold_lowres ss_cold}] \
        [cputable::corner tt {tt ss_cold}]
} -result {ss_cold_lowres ss_cold tt}

test cputable-2 {rows add runs, decks and seconds, largest first} -body {
    cputable::table [spec_folder] {tt ss_cold ss_cold_lowres}
} -result {{start ss_cold_lowres 1 1 30 30 ss_cold_lowres_tramp_1e-06/run.sp} {temp tt 2 3 21 12 tt/t125.sp}}

test cputable-3 {the corners of a limits file in their order} -body {
    cputable::corners [file join $cases cputable_limits.toml]
} -result {tt ss_cold ss_cold_lowres}

# ------------------------------------------------------------------------------
# Bad folders
# ------------------------------------------------------------------------------

test cputable-4 {a folder of no corner fails} -body {
    cputable::corner nokit_sample1 {tt ss_cold}
} -returnCodes error -match glob -result {*starts with no corner*}

test cputable-5 {a deck without its log fails} -body {
    set spec [spec_folder]
    file delete $spec/temp/tt/t125.log
    cputable::table $spec {tt ss_cold ss_cold_lowres}
} -returnCodes error -match glob -result {*t125.sp has no log}

test cputable-6 {a missing spec folder fails} -body {
    cputable::table [file join $cases no_such_spec] {tt}
} -returnCodes error -match glob -result {cputable: no folder *}

test cputable-7 {a spec folder without runs fails} -body {
    set spec [makeDirectory cputable_empty]
    cputable::table $spec {tt}
} -returnCodes error -result "cputable: no run folders under [file join [temporaryDirectory] cputable_empty]"

test cputable-8 {a limits file without corners fails} -body {
    cputable::corners [file join $cases trim_garbled.txt]
} -returnCodes error -match glob -result {*names no corner}

cleanupTests
