# ------------------------------------------------------------------------------
# blocks.tcl  Block bench runs, figures and device look-up
# ------------------------------------------------------------------------------

package provide jonosc::blocks 1.0
source [file join [file dirname [info script]] oscrun.tcl]

namespace eval ::blocks {
    # CPU seconds of every ngspice and Icarus run so far
    variable cpu 0.0
}

# ------------------------------------------------------------------------------
# Devices by their nets
# ------------------------------------------------------------------------------

# Instances of a cell whose model name contains kind, whose gate is on gate
# and whose drain or source is on channel. Returns pairs of the lower-case
# instance name and +1 when channel is the drain, -1 when it is the source.
# Extraction renumbers the devices, so they are found by their nets.
proc ::blocks::find_devices {netlist cell kind gate channel} {
    if {![file readable $netlist]} {
        error "blocks: no netlist $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle

    # continuation lines joined
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set result {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $cell]
            if {$inside} { set found 1 }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^[xm]} $head]} continue

        # nodes run up to the model, the last field without '='
        set names {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            lappend names $field
        }
        if {[llength $names] != 5} continue
        lassign $names drain gate_net source body model
        if {[string first $kind [string tolower $model]] < 0} continue
        if {![string equal -nocase $gate_net $gate]} continue
        if {[string equal -nocase $drain $channel]} {
            lappend result [list $head 1]
        } elseif {[string equal -nocase $source $channel]} {
            lappend result [list $head -1]
        }
    }
    if {!$found} {
        error "blocks: $netlist holds no $cell"
    }
    if {[llength $result] == 0} {
        error "blocks: no $kind in $cell with its gate on $gate and its channel on $channel"
    }
    return $result
}

# Expression for the summed drain current into channel of the devices that
# find_devices returned, as ngspice names them under instance.
proc ::blocks::current_expression {instance devices model} {
    set terms {}
    foreach device $devices {
        lassign $device name sign
        set vector "@m.$instance.$name.$model\[id\]"
        lappend terms [expr {$sign > 0 ? "" : "-"}]$vector
    }
    return [join $terms " + "]
}

# Vectors to save for the same devices
proc ::blocks::current_vectors {instance devices model} {
    set vectors {}
    foreach device $devices {
        lappend vectors "@m.$instance.[lindex $device 0].$model\[id\]"
    }
    return $vectors
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs one deck in ngspice and returns the text of its log. A non-zero exit,
# an error line or an analysis at another temperature raises an error.
proc ::blocks::ngspice {deck log temperature} {
    variable cpu
    file delete -force $log
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
    if {[catch {exec bash -c $script blocks $deck $log} timing]} {
        error "blocks: ngspice failed on $deck, see $log"
    }
    set cpu [expr {$cpu + [oscrun::child_cpu $timing]}]

    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation interrupted due to error|failed!|no such vector|measurement .* failed|is not available} $line]} {
            error "blocks: $log: [string trim $line]"
        }
    }
    set seen 0
    foreach {match value} [regexp -all -inline -- {Doing analysis at TEMP = ([-+0-9.eE]+)} $text] {
        if {abs($value - $temperature) > 0.01} {
            error "blocks: $log ran at $value C, not $temperature C"
        }
        incr seen
    }
    if {$seen == 0} {
        error "blocks: $log ran no analysis"
    }
    return $text
}

# Runs a program, adds its CPU time and returns its output.
proc ::blocks::program {log args} {
    variable cpu
    set script {"$@" > "$0" 2>&1; status=$?; times; exit $status}
    if {[catch {exec bash -c $script $log {*}$args} timing]} {
        error "blocks: [lindex $args 0] failed, see $log"
    }
    set cpu [expr {$cpu + [oscrun::child_cpu $timing]}]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Values of the "figure_NAME = number" lines of a log for the given names.
# A name that is missing, or printed twice, raises an error.
proc ::blocks::figures {text names log} {
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set result [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*figure_$name\\s*=\\s*($number)\\s*\$" $text]
        set count [expr {[llength $matches] / 4}]
        if {$count != 1} {
            error "blocks: $log prints $name $count times"
        }
        dict set result $name [expr {double([lindex $matches 1])}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Waveform replay
# ------------------------------------------------------------------------------

# PWL voltage source lines that replay a waveform read by period::read_wave.
proc ::blocks::pwl_source {name positive negative times values} {
    set lines [list "$name $positive $negative pwl("]
    set row {}
    foreach time $times value $values {
        lappend row [format "%.6e %.6e" $time $value]
        if {[llength $row] == 6} {
            lappend lines "+ [join $row { }]"
            set row {}
        }
    }
    if {[llength $row] > 0} {
        lappend lines "+ [join $row { }]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Drops the points of a waveform that lie within tolerance of a straight
# segment, so a replay source keeps few breakpoints. Every dropped point
# stays within twice the tolerance of the kept polyline.
proc ::blocks::simplify {times values tolerance} {
    set count [llength $times]
    if {$count < 3} {
        return [list $times $values]
    }
    set kept_times [list [lindex $times 0]]
    set kept_values [list [lindex $values 0]]
    set anchor_time [lindex $times 0]
    set anchor_value [lindex $values 0]
    set low -Inf
    set high Inf
    set index 1
    while {$index < $count} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set step [expr {$time - $anchor_time}]
        set point_low [expr {($value - $tolerance - $anchor_value) / $step}]
        set point_high [expr {($value + $tolerance - $anchor_value) / $step}]
        set next_low [expr {max($low, $point_low)}]
        set next_high [expr {min($high, $point_high)}]
        if {$next_low > $next_high} {
            # the point before starts a new segment
            set anchor_time [lindex $times [expr {$index - 1}]]
            set anchor_value [lindex $values [expr {$index - 1}]]
            lappend kept_times $anchor_time
            lappend kept_values $anchor_value
            set low -Inf
            set high Inf
            continue
        }
        set low $next_low
        set high $next_high
        incr index
    }
    if {[lindex $kept_times end] != [lindex $times end]} {
        lappend kept_times [lindex $times end]
        lappend kept_values [lindex $values end]
    }
    return [list $kept_times $kept_values]
}
