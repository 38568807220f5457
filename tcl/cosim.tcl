# ------------------------------------------------------------------------------
# cosim.tcl  Counter loads and code errors of the cosim bench
# ------------------------------------------------------------------------------

package provide jonosc::cosim 1.0

namespace eval ::cosim {
    namespace export read_states state_at vsel_edges loads load_error
    namespace export level_at edges_while_low
}

# ------------------------------------------------------------------------------
# Counter output log
# ------------------------------------------------------------------------------

# Reads the log that cosim_top.sv writes, one line for each time step at which
# an output changed, with the time in ns, and lines that start with # skipped. Returns states of seven fields with
# the time in s. The first state kept is the last one at or before the reset
# release, and every kept state must be fully known, while states before it
# can hold x.
proc ::cosim::read_states {path release} {
    if {![file readable $path]} {
        error "cosim: the counter wrote no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set pattern {^([0-9.]+) code=(\S+) valid=(\S) vcode=(\S+) vvalid=(\S) sen=(\S) vsel=(\S)$}
    set states {}
    set start {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp $pattern $line -> time code valid vcode vvalid sen vsel]
            || ![string is double -strict $time]} {
            error "cosim: unreadable line in $path: $line"
        }
        set state [list [expr {$time * 1e-9}] $code $valid $vcode $vvalid $sen $vsel]
        if {[lindex $state 0] <= $release} {
            set start $state
        } else {
            lappend states $state
        }
    }
    if {$start eq "" || [llength $states] == 0} {
        error "cosim: $path holds no state before or after the reset release"
    }

    set states [linsert $states 0 $start]
    foreach state $states {
        foreach value [lrange $state 1 end] {
            if {![string is digit -strict $value]} {
                error "cosim: unknown counter output at [lindex $state 0] s in $path"
            }
        }
    }
    return $states
}

# Output state at a time, from the last state at or before it
proc ::cosim::state_at {states time} {
    set result {}
    foreach state $states {
        if {[lindex $state 0] > $time} break
        set result $state
    }
    if {$result eq ""} {
        error "cosim: no counter state at $time s"
    }
    return $result
}

# Times at which the logged vsel changes
proc ::cosim::vsel_edges {states} {
    set edges {}
    set previous [lindex $states 0]
    foreach state [lrange $states 1 end] {
        if {[lindex $state 6] != [lindex $previous 6]} {
            lappend edges [lindex $state 0]
        }
        set previous $state
    }
    return $edges
}

# ------------------------------------------------------------------------------
# Register loads
# ------------------------------------------------------------------------------

# Load times of code and vcode after the hold-off, as a dict. A load that
# repeats the held code changes no output but vsel, so each register's loads
# are the vsel edges, the changes of its value and the rises of its valid.
# Events closer than three clock cycles are one load.
proc ::cosim::loads {states holdoff_end clock} {
    set found [dict create code {} vcode {}]
    set previous [lindex $states 0]
    foreach state [lrange $states 1 end] {
        lassign $previous - code_was valid_was vcode_was vvalid_was - vsel_was
        lassign $state time code valid vcode vvalid - vsel
        if {$time > $holdoff_end} {
            if {($vsel && !$vsel_was) || $code != $code_was || ($valid && !$valid_was)} {
                dict lappend found code $time
            }
            if {(!$vsel && $vsel_was) || $vcode != $vcode_was || ($vvalid && !$vvalid_was)} {
                dict lappend found vcode $time
            }
        }
        set previous $state
    }

    # Merge close events
    dict for {register times} $found {
        set merged {}
        foreach time $times {
            if {[llength $merged] == 0 || $time - [lindex $merged end] > 3 * $clock} {
                lappend merged $time
            }
        }
        dict set found $register $merged
    }
    return $found
}

# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

# Difference in clock counts between a loaded value and the N periods of OUT
# that the load ends, those whose last rising edge lies at least the
# synchroniser delay before the load.
proc ::cosim::load_error {edges load periods clock sync_delay value} {
    set last -1
    foreach edge $edges {
        if {$edge > $load - $sync_delay} break
        incr last
    }
    set first [expr {$last - $periods}]
    if {$first < 0} {
        error "cosim: fewer than $periods periods of OUT before the load at $load s"
    }
    set counts [expr {double([lindex $edges $last] - [lindex $edges $first]) / $clock}]
    return [expr {abs($value - $counts)}]
}

# ------------------------------------------------------------------------------
# Pin edges against OUT
# ------------------------------------------------------------------------------

# OUT level at a time, by linear interpolation
proc ::cosim::level_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "cosim: no OUT sample around $time s"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Number of pin edges after the reset release at which OUT is below mid-level
proc ::cosim::edges_while_low {edges times values mid release} {
    set count 0
    foreach time $edges {
        if {$time > $release && [level_at $times $values $time] < $mid} {
            incr count
        }
    }
    return $count
}
