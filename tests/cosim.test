# ------------------------------------------------------------------------------
# cosim.test  Counter log, loads and code errors of the cosim bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl period.tcl]
source [file join [file dirname [info script]] .. tcl cosim.tcl]
set cases [file join [file dirname [info script]] cases]

# Bench settings at the scale of the cases
set release     150e-9
set clock       10e-9
set holdoff_end 250e-9
set sync_delay  20e-9
set mid         0.9

proc near {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-12)}
}

proc out_wave {} {
    lassign [period::read_wave [file join $::cases cosim_out.txt]] times values
    return [list $times $values [period::crossings $times $values $::mid]]
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

test cosim-read-1 {states start at the last line before the release} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    list [llength $states] [near [lindex $states 0 0] 5e-9] [lrange [lindex $states 0] 1 end]
} -result {6 1 {65535 0 65535 0 0 0}}

test cosim-read-2 {fields of a state after the release} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    lassign [lindex $states 4] time code valid vcode vvalid sen vsel
    list [near $time 2525e-9] $code $valid $vcode $vvalid $sen $vsel
} -result {1 79 1 82 1 1 0}

test cosim-read-3 {state at a time between two lines} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    list [lindex [cosim::state_at $states 1730e-9] 1] [lindex [cosim::state_at $states 1740e-9] 1]
} -result {65535 79}

test cosim-read-4 {logged vsel edges} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    lmap time [cosim::vsel_edges $states] {format %.1f [expr {$time * 1e9}]}
} -result {1725.0 2525.0 3325.0}

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

test cosim-loads-1 {vsel one clock ahead of code is one load} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    set loads [cosim::loads $states $holdoff_end $clock]
    dict map {register times} $loads {lmap time $times {format %.1f [expr {$time * 1e9}]}}
} -result {code {1725.0 3325.0} vcode 2525.0}

test cosim-loads-2 {repeated code is loaded on the vsel edge} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    set load [lindex [dict get [cosim::loads $states $holdoff_end $clock] code] end]
    list [format %.1f [expr {$load * 1e9}]] [lindex [cosim::state_at $states [expr {$load - $clock}]] 1] \
        [lindex [cosim::state_at $states [expr {$load + 3 * $clock}]] 1]
} -result {3325.0 79 79}

test cosim-loads-3 {events further apart than three cycles stay apart} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    set loads [cosim::loads $states $holdoff_end 1e-9]
    lmap time [dict get $loads code] {format %.1f [expr {$time * 1e9}]}
} -result {1725.0 1735.0 3325.0}

test cosim-loads-4 {no change counts during the hold-off} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    set loads [cosim::loads $states 2600e-9 $clock]
    list [llength [dict get $loads code]] [llength [dict get $loads vcode]]
} -result {1 0}

test cosim-loads-5 {log without a vcode load} -body {
    set states [cosim::read_states [file join $cases cosim_no_vcode.txt] $release]
    set loads [cosim::loads $states $holdoff_end $clock]
    list [llength [dict get $loads code]] [dict get $loads vcode]
} -result {1 {}}

# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

test cosim-error-1 {window of three periods ending before the load} -body {
    cosim::load_error {0 10 25 45 70 100} 105 3 10 2 7
} -result 0.5

test cosim-error-2 {edge inside the synchroniser delay is left out} -body {
    cosim::load_error {0 10 25 45 70 100} 101 3 10 2 7
} -result 1.0

test cosim-error-3 {whole log against OUT} -body {
    lassign [out_wave] times values edges
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    set loads [cosim::loads $states $holdoff_end $clock]
    set result {}
    foreach {register column} {code 1 vcode 3} {
        foreach load [dict get $loads $register] {
            set value [lindex [cosim::state_at $states [expr {$load + 3 * $clock}]] $column]
            lappend result $register [format %.6f [cosim::load_error $edges $load 4 $clock $sync_delay $value]]
        }
    }
    set result
} -result {code 1.000000 code 1.000000 vcode 2.000000}

test cosim-error-4 {four periods need a fifth edge} -body {
    lassign [out_wave] times values edges
    format %.6f [cosim::load_error $edges 1122e-9 4 $clock $sync_delay 80]
} -result 0.000000

test cosim-error-5 {too few periods before the load fails} -body {
    lassign [out_wave] times values edges
    cosim::load_error $edges 1120e-9 4 $clock $sync_delay 80
} -returnCodes error -result {cosim: fewer than 4 periods of OUT before the load*} -match glob

test cosim-error-6 {load before the first edge fails} -body {
    cosim::load_error {0 10 25} -5 1 10 2 1
} -returnCodes error -result {cosim: fewer than 1 periods*} -match glob

# ------------------------------------------------------------------------------
# Pin edges against OUT
# ------------------------------------------------------------------------------

test cosim-level-1 {level on a rising edge is interpolated} -body {
    lassign [out_wave] times values
    list [format %.3f [cosim::level_at $times $values 301e-9]] \
        [format %.3f [cosim::level_at $times $values 301.5e-9]] \
        [format %.3f [cosim::level_at $times $values 350e-9]]
} -result {0.900 1.350 1.800}

test cosim-level-2 {time after the last sample fails} -body {
    lassign [out_wave] times values
    cosim::level_at $times $values 5000e-9
} -returnCodes error -result {cosim: no OUT sample around*} -match glob

test cosim-level-3 {time before the first sample fails} -body {
    lassign [out_wave] times values
    cosim::level_at $times $values -1e-9
} -returnCodes error -result {cosim: no OUT sample around*} -match glob

test cosim-low-1 {edges while OUT is low after the release} -body {
    lassign [out_wave] times values
    cosim::edges_while_low {100e-9 1726e-9 1850e-9 2526e-9 2650e-9} $times $values $mid $release
} -result 2

test cosim-low-2 {edges while OUT is high count nothing} -body {
    lassign [out_wave] times values
    cosim::edges_while_low {1726e-9 2526e-9 3326e-9} $times $values $mid $release
} -result 0

test cosim-low-3 {edge outside the waveform fails} -body {
    lassign [out_wave] times values
    cosim::edges_while_low {1726e-9 4200e-9} $times $values $mid $release
} -returnCodes error -result {cosim: no OUT sample around*} -match glob

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test cosim-bad-1 {garbled line fails} -body {
    cosim::read_states [file join $cases cosim_garbled.txt] $release
} -returnCodes error -result {cosim: unreadable line in * 1735.0000 code=79 valid=1 vcode=65535} -match glob

test cosim-bad-2 {unknown code after the release fails} -body {
    cosim::read_states [file join $cases cosim_unknown.txt] $release
} -returnCodes error -result {cosim: unknown counter output at 1.735* s in *} -match glob

test cosim-bad-3 {unknown start state fails} -body {
    cosim::read_states [file join $cases cosim_clean.txt] 0.0
} -returnCodes error -result {cosim: unknown counter output at 0.0 s in *} -match glob

test cosim-bad-4 {no state before the release fails} -body {
    cosim::read_states [file join $cases cosim_clean.txt] -1e-9
} -returnCodes error -result {*holds no state before or after the reset release} -match glob

test cosim-bad-5 {no state after the release fails} -body {
    cosim::read_states [file join $cases cosim_clean.txt] 1e-5
} -returnCodes error -result {*holds no state before or after the reset release} -match glob

test cosim-bad-6 {missing log fails} -body {
    cosim::read_states [file join $cases no_such_log.txt] $release
} -returnCodes error -result {cosim: the counter wrote no *} -match glob

test cosim-bad-7 {state before the first line fails} -body {
    set states [cosim::read_states [file join $cases cosim_clean.txt] $release]
    cosim::state_at $states 1e-9
} -returnCodes error -result {cosim: no counter state at 1e-9 s}

cleanupTests
