# ------------------------------------------------------------------------------
# flow.tcl  Counter through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build flow]
}
file mkdir $folder
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "flow: $tool not found"
        exit 1
    }
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not an OpenROAD flow folder"
    exit 1
}

# ------------------------------------------------------------------------------
# Flow to the routed and filled layout
# ------------------------------------------------------------------------------

set log [file join $folder flow.log]
set arguments [list -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$folder JONOSC_ROOT=$root NUM_CORES=2 finish]
if {[catch {exec make {*}$arguments >& $log}]} {
    puts stderr "flow: the flow failed, see $log"
    exit 1
}
set results [file join $folder results sky130hd jonosc_counter base]
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    puts stderr "flow: no $odb"
    exit 1
}

# ------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------

# The detailed router prints its count after every pass, and the last one
# is the routed state.
set route_log [file join $folder logs sky130hd jonosc_counter base 5_2_route.log]
if {[catch {open $route_log r} handle]} {
    puts stderr "flow: no detailed routing log $route_log"
    exit 1
}
set violations ""
foreach line [split [read $handle] \n] {
    if {[regexp {Number of violations = ([0-9]+)} $line -> count]} {
        set violations $count
    }
}
close $handle
if {$violations eq ""} {
    puts stderr "flow: no violation count in $route_log"
    exit 1
}

# ------------------------------------------------------------------------------
# Slack at the slow and fast corners
# ------------------------------------------------------------------------------

# Slow Liberty with maximum RC, fast Liberty with minimum RC
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $env(PDK_ROOT) sky130A libs.tech openlane]
set corners [list \
    slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre \
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre]
set setup {}
set hold {}
foreach {corner lib rc} $corners {
    set env(JONOSC_CORNER) $corner
    set env(JONOSC_LIB) [file join $library $lib]
    set env(JONOSC_RC) [file join $rules $rc]
    set env(JONOSC_ODB) $odb
    set env(JONOSC_SDC) [file join $root flow jonosc_counter.sdc]
    set report [file join $folder timing_$corner.log]
    if {[catch {exec openroad -no_init -exit [file join $root flow timing.tcl] >& $report}]} {
        puts stderr "flow: timing at the $corner corner failed, see $report"
        exit 1
    }
    set handle [open $report r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^jonosc_setup (\S+)$} $text -> worst_setup]
            || ![regexp -line {^jonosc_hold (\S+)$} $text -> worst_hold]
            || ![string is double -strict $worst_setup]
            || ![string is double -strict $worst_hold]} {
        puts stderr "flow: no slack in $report"
        exit 1
    }
    puts [format "setup_slack_%s_ns = %.4f" $corner $worst_setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $worst_hold]
    lappend setup $worst_setup
    lappend hold $worst_hold
}

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
