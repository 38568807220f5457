# ------------------------------------------------------------------------------
# period.tcl  Oscillation period and settling from waveforms
# ------------------------------------------------------------------------------

package provide jonosc::period 1.0

namespace eval ::period {
    namespace export read_wave crossings mean_period settle_time
}

# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

# Reads the two-column text that ngspice's wrdata writes (time, value).
proc ::period::read_wave {path} {
    if {![file readable $path]} {
        error "period: no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
            || ![regexp $number [lindex $fields 0]]
            || ![regexp $number [lindex $fields 1]]} {
            error "period: unreadable line in $path: $line"
        }
        lappend times [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
    }
    if {[llength $times] < 2} {
        error "period: $path holds fewer than two samples"
    }
    return [list $times $values]
}

# ------------------------------------------------------------------------------
# Rising crossings
# ------------------------------------------------------------------------------

# Times at which the signal rises through the threshold, by linear interpolation.
proc ::period::crossings {times values threshold} {
    if {[llength $times] != [llength $values]} {
        error "period: [llength $times] times against [llength $values] values"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time <= $previous_time} {
            error "period: time does not increase at $time"
        }
        if {$previous_value < $threshold && $value >= $threshold} {
            set share [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Mean period
# ------------------------------------------------------------------------------

# Mean period over periods first to last, counted from 1 at the first rising edge.
proc ::period::mean_period {edges first last} {
    if {$first < 1 || $last < $first} {
        error "period: bad period range $first to $last"
    }
    if {[llength $edges] < $last + 1} {
        error "period: [llength $edges] rising edges, periods $first to $last need [expr {$last + 1}]"
    }
    set start [lindex $edges [expr {$first - 1}]]
    set end [lindex $edges $last]
    return [expr {($end - $start) / ($last - $first + 1)}]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Time from the reference instant after which every period lies within the
# tolerance of the final one. The final period is the mean of the last three.
proc ::period::settle_time {edges reference tolerance} {
    if {[llength $edges] < 5} {
        error "period: [llength $edges] rising edges are too few to judge settling"
    }
    set periods {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend periods [expr {$b - $a}]
    }
    set final [expr {([lindex $periods end] + [lindex $periods end-1] + [lindex $periods end-2]) / 3.0}]

    # latest period still outside the band
    set settled [lindex $edges 0]
    set index 0
    foreach period $periods {
        if {abs($period - $final) > $tolerance * $final} {
            set settled [lindex $edges [expr {$index + 1}]]
        }
        incr index
    }
    return [expr {max(0.0, $settled - $reference)}]
}
