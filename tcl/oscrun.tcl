# ------------------------------------------------------------------------------
# oscrun.tcl  Whole-circuit period at one temperature and supply
# ------------------------------------------------------------------------------

package provide jonosc::oscrun 1.0
source [file join [file dirname [info script]] period.tcl]

namespace eval ::oscrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Periods 2 to 4 of a run that starts from the known state. The stop
    # time covers five periods of the slowest corner.
    variable first 2
    variable last 4
    variable stop 6e-6
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::oscrun::deck {path header netlist temperature supply wave} {
    variable root
    variable stop
    set handle [open $path w]
    puts $handle "* jonosc period at $temperature C and $supply V"
    puts $handle ".include $header"
    puts $handle ".temp $temperature"
    puts $handle ".param vdd=$supply"
    puts $handle ".include $netlist"
    puts $handle ".include [file join $root spice jonosc.spice]"
    puts $handle ".include [file join $root spice jonosc_start.spice]"
    puts $handle ".include [file join $root spice jonosc_load.spice]"
    puts $handle "Vsupply supply 0 $supply"
    puts $handle "Rsupply supply vdd 10"
    puts $handle "xdut vdd 0 out jonosc"
    puts $handle "xload vdd out jonosc_load"
    puts $handle ".tran 1n $stop"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "save v(out)"
    puts $handle "run"
    puts $handle "wrdata $wave v(out)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Simulates one point in the folder and returns its mean period in seconds.
# Any ngspice failure or a missing edge raises an error.
proc ::oscrun::period {folder header netlist temperature supply} {
    variable first
    variable last
    set tag [format "t%s_v%s" $temperature $supply]
    set deck [file join $folder $tag.sp]
    set wave [file join $folder $tag.txt]
    file delete -force $wave
    deck $deck $header $netlist $temperature $supply $wave

    if {[catch {exec ngspice -b $deck > [file join $folder $tag.log] 2>@1} message]} {
        error "oscrun: ngspice failed at $temperature C, $supply V: $message"
    }
    lassign [::period::read_wave $wave] times values
    set edges [::period::crossings $times $values [expr {$supply / 2.0}]]
    return [::period::mean_period $edges $first $last]
}

# Folder, header and netlist from the sign-off environment.
proc ::oscrun::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "oscrun: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)

    # one ngspice thread in every run
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    close $handle
    return [list $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
}
