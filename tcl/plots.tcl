# ------------------------------------------------------------------------------
# plots.tcl  Datasheet curves from sign-off runs
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
cd $root

set config     signoff/jonosc.toml
set runs_root  build/signoff
set data       build/plots
set corners    {tt ss_cold ff_hot}
set samples    10
set supplies   {1.62 1.8 1.98}
set cores      8
set largest    60000

# Redraws from the last runs without simulating when given -reuse.
set reuse [expr {[lsearch -exact $argv -reuse] >= 0}]
foreach argument $argv {
    if {$argument ne "-reuse"} {
        puts stderr "plots: unknown argument $argument"
        exit 2
    }
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# key, bench, corner, mismatch samples, cores
set runs {}
lappend runs [list temp_error_mismatch temp_error tt $samples 4]
foreach corner $corners {
    if {$corner ne "tt"} {
        lappend runs [list temp_error_$corner temp_error $corner 0 1]
    }
}
foreach corner $corners {
    lappend runs [list supply_$corner supply $corner 0 1]
}

proc run_folder {key} {
    global runs_root
    return [file join $runs_root plots.$key]
}

# Each run is a signoff sim process with its own output folder. Runs start
# while their cores fit in the budget, so at most that many ngspice processes
# are alive.
proc start_run {run} {
    global config busy active
    lassign $run key bench corner count cores
    set command [list signoff sim $config $bench --corner $corner \
        --samples $count -j $cores --out [run_folder $key]]
    set log [open [run_folder $key].log w]
    puts $log [join $command " "]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list run_output $key $channel $log $cores]
    incr busy $cores
    incr active
    puts "plots: started [join $command { }]"
}

proc run_output {key channel log cores} {
    global busy active failed
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts $log "exit: $message"
        close $log
        set log [open [run_folder $key].log r]
        set text [read $log]
        # signoff sim also exits 1 on a missed row, whose figures still count
        if {[regexp {not measured|SIGNOFF ERROR|Traceback} $text]
            || ![regexp {\mrow \S+, missed} $text]} {
            lappend failed $key
            puts "plots: $key failed, see [run_folder $key].log"
        } else {
            puts "plots: $key done with a missed row, see [run_folder $key].log"
        }
    } else {
        puts "plots: $key done"
    }
    close $log
    incr busy -$cores
    incr active -1
}

if {!$reuse} {
    file mkdir $runs_root
    set busy 0
    set active 0
    set failed {}
    set queue $runs
    while {[llength $queue] > 0 || $active > 0} {
        while {[llength $queue] > 0
               && $busy + [lindex $queue 0 4] <= $cores} {
            start_run [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait active
    }
    if {[llength $failed] > 0} {
        fail "runs failed: [join $failed {, }]"
    }
}

# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

# Extracted or schematic core, from the netlists signoff handed to the run
proc core_kind {key} {
    set folder [file join [run_folder $key] netlists]
    set extracted [file exists [file join $folder jonosc_core.spice]]
    set schematic [file exists [file join $folder jonosc_core.schematic.spice]]
    if {$extracted && !$schematic} {
        return "extracted core"
    }
    if {$schematic && !$extracted} {
        return "schematic core"
    }
    fail "cannot tell which jonosc_core [run_folder $key] simulated"
}

proc periods {key bench point} {
    set path [file join [run_folder $key] spec $bench $point periods.txt]
    if {[catch {trim::read_table $path} pairs]} {
        fail $pairs
    }
    return $pairs
}

proc figures {key bench point} {
    set path [file join [run_folder $key] spec $bench $point command.log]
    if {![file readable $path]} {
        fail "no bench output $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            fail "$path: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# Reading minus temperature after the two-point trim at -40 and 125 C
proc errors {pairs} {
    set result {}
    foreach {temperature period} $pairs {
        if {[catch {trim::reading $pairs $period -40.0 125.0} reading]} {
            fail $reading
        }
        lappend result $temperature [expr {$reading - $temperature}]
    }
    return $result
}

proc write_data {name rows} {
    global data
    file mkdir $data
    set path [file join $data $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Period and error against temperature
# ------------------------------------------------------------------------------

set kinds {}
foreach corner $corners {
    set key [expr {$corner eq "tt" ? "temp_error_mismatch" : "temp_error_$corner"}]
    lappend kinds [core_kind $key]
    set pairs [periods $key temp_error $corner]
    set rows {}
    foreach {temperature period} $pairs {point temperature_error} [errors $pairs] {
        lappend rows [list $temperature [format %.6f [expr {$period * 1e6}]] \
            [format %.4f $temperature_error]]
    }
    write_data temperature_$corner.txt $rows
}

# samples in one file, a blank line between them
set rows {}
for {set index 1} {$index <= $samples} {incr index} {
    set pairs [periods temp_error_mismatch temp_error tt_sample_$index]
    foreach {temperature temperature_error} [errors $pairs] {
        lappend rows [list $temperature [format %.4f $temperature_error]]
    }
    lappend rows {}
}
write_data samples_tt.txt $rows

set kinds [lsort -unique $kinds]
if {[llength $kinds] != 1} {
    fail "the temp_error runs simulated different cores: [join $kinds {, }]"
}
set corner_list "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
set period_note "signoff sim temp_error at $corner_list (process, res and cap of each), [lindex $kinds 0]"
set error_note "signoff sim temp_error at $corner_list and on $samples mismatch samples at tt, [lindex $kinds 0]"

# ------------------------------------------------------------------------------
# Period against supply
# ------------------------------------------------------------------------------

set kinds {}
set titles {}
foreach corner $corners {
    lappend kinds [core_kind supply_$corner]
    set values [figures supply_$corner supply $corner]
    set periods {}
    foreach supply $supplies {
        set name period_[string map {. p} $supply]_us
        if {![dict exists $values $name]} {
            fail "supply at $corner printed no $name"
        }
        lappend periods [dict get $values $name]
    }

    # change against the period at 1.8 V, which the key gives
    set nominal [lindex $periods [lsearch -exact $supplies 1.8]]
    set rows {}
    foreach supply $supplies period $periods {
        lappend rows [list [format %.2f $supply] $period \
            [format %.5f [expr {100.0 * ($period / $nominal - 1.0)}]]]
    }
    write_data supply_$corner.txt $rows
    lappend titles "title_$corner = '$corner, [format %.3f $nominal] us at 1.80 V'"
}
set kinds [lsort -unique $kinds]
if {[llength $kinds] != 1} {
    fail "the supply runs simulated different cores: [join $kinds {, }]"
}
set supply_note "signoff sim supply at $corner_list (process, res and cap of each), [lindex $kinds 0]"

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

set settings [join [list \
    "data = '$data'" \
    "output_dir = 'doc'" \
    "period_note = '$period_note'" \
    "error_note = '$error_note'" \
    "supply_note = '$supply_note'" \
    {*}$titles] "; "]
if {[catch {exec gnuplot -e $settings [file join $root tcl plots.gp] 2>@1} message]} {
    fail "gnuplot: $message"
}

foreach name {period_temperature error_temperature period_supply} {
    set path [file join doc $name.png]
    if {![file exists $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
    if {[file size $path] >= $largest} {
        fail "$path has [file size $path] bytes, more than the datasheet takes"
    }
    puts [format "plots: %s, %d bytes" $path [file size $path]]
}
