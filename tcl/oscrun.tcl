# ------------------------------------------------------------------------------
# oscrun.tcl  Whole-circuit period at one temperature and supply
# ------------------------------------------------------------------------------

package provide jonosc::oscrun 1.0
source [file join [file dirname [info script]] period.tcl]

namespace eval ::oscrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Periods 2 to 4 of a run from the known state, which ends at the fifth
    # rising output edge. The first period is skipped because the known state
    # leaves a short start transient (0.02 to 0.06 ns long in runs of eleven
    # periods at tt, sf_cold_lowres, ss_cold_lowres with vsel high, and on
    # mismatch samples at tt and ss_cold, where later periods scatter by 0.01
    # to 0.04 ns). A bench that tolerates it may start at period 1. The stop
    # time only bounds a stalled run, at twice the longest legal period.
    variable first 2
    variable last 4
    variable longest 1.5e-6

    # Cells that a whole-circuit point needs from the sign-off netlist
    variable cells {
        jonosc_ref jonosc_core jonosc_latch jonosc_buf jonosc_chop
        jonosc_vdiv jonosc_sbuf jonosc_vsel
        sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrbp_1
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2
    }

    # CPU seconds of the last point, ngspice's start-up included, and the
    # path of its output waveform
    variable cpu 0.0
    variable wave ""

    # A static chop state (a or b) runs the top level without its divider,
    # with the chop lines held at the rails. The chopped run has the divider
    # and starts in state a, so its swaps follow rising edges 8, 16, 24 and
    # 32, and periods 4 to 35 hold 16 periods of each state.
    variable states {a b}
    variable chopped_last 35

    # Matrix solver of a run, klu or sparse. KLU ran points 10 to 15 %
    # faster than the sparse solver (runs of eleven periods at -40 C, tt and
    # ss_cold sample 1), with periods within 0.01 ns of its.
    variable solver klu

    # Relative tolerance of a run, or empty for the sign-off header's own.
    # Even with Gear the divider's flops can flip between clock edges at
    # 1e-4 (on mismatch sample 2 at tt, four periods after a swap), and at
    # 1e-5 they do not.
    variable reltol ""

    # Supply-mode pins, driven as the counter drives them. sen_rise, when
    # set, holds sen low until that time and then raises it with a kit
    # buffer's edge, and vsel with it. stop, when set, runs each point to
    # that time, and last is then the fewest rising edges it must hold.
    variable sen 0
    variable vsel 0
    variable sen_rise ""
    variable stop ""
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::oscrun::deck {path header netlist temperature supply wave {state a} {last {}}} {
    variable root
    variable longest
    if {$last eq ""} {
        set last $::oscrun::last
    }
    set edges [expr {$last + 1}]
    set stop [format %.3g [expr {2.0 * $edges * $longest}]]
    if {$::oscrun::stop ne ""} {
        set stop $::oscrun::stop
        set edges 1000000
    }

    switch -- $::oscrun::solver {
        klu     {set solver [list ".option klu"]}
        sparse  {set solver {}}
        default {error "oscrun: no solver $::oscrun::solver"}
    }

    set tolerance {}
    if {$::oscrun::reltol ne ""} {
        set tolerance [list ".option reltol=$::oscrun::reltol"]
    }

    switch -- $state {
        a       {set top [list "Vch      ch 0    0" "Vchb     chb vdd 0" "xdut     vdd 0 out sen vsel ch chb jonosc_static"]}
        b       {set top [list "Vch      ch vdd  0" "Vchb     chb 0   0" "xdut     vdd 0 out sen vsel ch chb jonosc_static"]}
        chopped {set top [list ".include [file join $root spice jonosc_chop_a.spice]" "xdut     vdd 0 out sen vsel jonosc"]}
        default {error "oscrun: no chop state $state"}
    }

    set vsel_level [expr {$::oscrun::vsel ? "\{vdd\}" : 0}]
    if {$::oscrun::sen_rise ne ""} {
        set rise $::oscrun::sen_rise
        set sen_source "pwl(0 0 $rise 0 [format %.6g [expr {$rise + 1e-10}]] \{vdd\})"
        set vsel_level $sen_source
    } elseif {$::oscrun::sen} {
        set sen_source "\{vdd\}"
    } else {
        set sen_source 0
    }
    lappend top \
        "Vsenin   senin   0    $sen_source" \
        "Vvselin  vselin  0    $vsel_level" \
        "xcontrol counter 0 senin vselin sen vsel  jonosc_control"

    set lines [list \
        "* jonosc period at $temperature C and $supply V, chop state $state" \
        ".include $header" \
        ".temp $temperature" \
        ".param vdd=$supply" \
        ".include $netlist" \
        ".include [file join $root spice jonosc.spice]" \
        ".include [file join $root spice jonosc_start.spice]" \
        {*}$top \
        ".include [file join $root spice jonosc_load.spice]" \
        ".include [file join $root spice jonosc_control.spice]" \
        "" \
        "Vsupply  supply  0    \{vdd\}" \
        "Rsupply  supply  vdd  10" \
        "Vcounter counter 0    \{vdd\}" \
        "xload    counter out  jonosc_load" \
        "" \
        "* ngspice forgets the last plain .param of a deck that defines one twice" \
        "* (vdd here), so a spare one is given last." \
        ".param oscrun_spare=0" \
        ".csparam mid = \{vdd / 2\}" \
        "* The divider's kit flops can flip on a trapezoidal step (a spurious" \
        "* swap 21.9 us into a chopped run at tt), so Gear is used for every" \
        "* run, and the static and chopped periods compare like with like." \
        ".option method=gear" \
        {*}$solver \
        {*}$tolerance \
        ".tran 1n $stop" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(out) v(supply)" \
        "let tstop = $stop" \
        "" \
        "* breakpoints on alternate output levels, each pair one rising edge" \
        "stop when v(out) < \$&mid" \
        "run" \
        "let rises = 0" \
        "let tnow = vecmax(time)" \
        "while (rises < $edges) & (tnow < tstop * 0.9999)" \
        "  delete all" \
        "  stop when v(out) > \$&mid" \
        "  resume" \
        "  let tnow = vecmax(time)" \
        "  if tnow < tstop * 0.9999" \
        "    let rises = rises + 1" \
        "    if rises < $edges" \
        "      delete all" \
        "      stop when v(out) < \$&mid" \
        "      resume" \
        "      let tnow = vecmax(time)" \
        "    end" \
        "  end" \
        "end" \
        "delete all" \
        "let supply_start = v(supply)\[0\]" \
        "echo \"rising_edges = \$&rises\"" \
        "echo \"supply_start = \$&supply_start\"" \
        "wrdata $wave v(out)" \
        ".endc" \
        ".end"]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Simulates one point in the folder in a static chop state (a or b) or
# chopped, and returns its mean period in seconds over periods first to
# last. Any ngspice failure, a wrong temperature or supply, or a missing
# edge raises an error.
proc ::oscrun::period {folder header netlist temperature supply {state a} {first {}} {last {}}} {
    variable cpu
    variable states
    if {$state ni [list {*}$states chopped]} {
        error "oscrun: no chop state $state"
    }
    if {$first eq ""} {
        set first $::oscrun::first
    }
    if {$last eq ""} {
        set last $::oscrun::last
    }
    set tag [format "t%s_v%s_%s" $temperature $supply $state]
    if {$::oscrun::sen || $::oscrun::vsel || $::oscrun::sen_rise ne ""} {
        append tag [format "_sen%s_vsel%s" [expr {$::oscrun::sen_rise ne "" ? "rise" : $::oscrun::sen}] $::oscrun::vsel]
    }
    set deck [file join $folder $tag.sp]
    set wave [file join $folder $tag.txt]
    set log [file join $folder $tag.log]
    file delete -force $wave $log
    set ::oscrun::wave $wave
    deck $deck $header $netlist $temperature $supply $wave $state $last

    # bash's times gives the CPU time of ngspice as its child
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
    if {[catch {exec bash -c $script oscrun $deck $log} timing]} {
        error "oscrun: ngspice failed at $temperature C, $supply V, see $log"
    }
    set cpu [child_cpu $timing]

    set handle [open $log r]
    set text [read $handle]
    close $handle
    check_log $text $temperature $supply $log $last

    lassign [::period::read_wave $wave] times values
    set edges [::period::crossings $times $values [expr {$supply / 2.0}]]
    return [::period::mean_period $edges $first $last]
}

# The period that a point reads without the chopping: a nominal point runs
# in chop state a, since both states are one circuit without mismatch, and a
# mismatch sample reads the mean of the two static states (design review
# DR-18). cpu holds the CPU seconds of both runs.
proc ::oscrun::static_period {folder header netlist temperature supply} {
    variable cpu
    if {![mismatch $header]} {
        return [period $folder $header $netlist $temperature $supply a]
    }
    set sum 0.0
    set total 0.0
    foreach state {a b} {
        set sum [expr {$sum + [period $folder $header $netlist $temperature $supply $state]}]
        set total [expr {$total + $cpu}]
    }
    set cpu $total
    return [expr {$sum / 2.0}]
}

# Whether the sign-off header turns the kit's mismatch on. A header that
# does not say raises an error.
proc ::oscrun::mismatch {header} {
    set handle [open $header r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.param\s+MC_MM_SWITCH\s*=\s*([01])\s*$} $text -> on]} {
        error "oscrun: $header does not set MC_MM_SWITCH"
    }
    return $on
}

# Rejects a log with an error line, an analysis at another temperature or
# supply, or fewer rising edges than the periods need.
proc ::oscrun::check_log {text temperature supply log {last {}}} {
    if {$last eq ""} {
        set last $::oscrun::last
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation interrupted due to error|failed!} $line]} {
            error "oscrun: $log: [string trim $line]"
        }
    }
    set seen {}
    foreach {match value} [regexp -all -inline -- {Doing analysis at TEMP = ([-+0-9.eE]+)} $text] {
        if {abs($value - $temperature) > 0.01} {
            error "oscrun: $log ran at $value C, not $temperature C"
        }
        lappend seen $value
    }
    if {[llength $seen] == 0} {
        error "oscrun: $log ran no analysis"
    }
    if {![regexp {supply_start = ([-+0-9.eE]+)} $text -> start]
        || abs($start - $supply) > 1e-3} {
        error "oscrun: $log did not run at $supply V"
    }
    if {![regexp {rising_edges = ([0-9.eE+]+)} $text -> rises]
        || $rises < $last + 1} {
        error "oscrun: $log stalled before [expr {$last + 1}] rising edges"
    }
}

# User plus system seconds of the children from the second line of bash's times
proc ::oscrun::child_cpu {timing} {
    set lines [split [string trim $timing] \n]
    set total 0.0
    foreach field [regexp -all -inline {\S+} [lindex $lines end]] {
        if {![regexp {^(\d+)m([0-9.]+)s$} $field -> minutes seconds]} {
            error "oscrun: unreadable CPU time: $timing"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# Folder, header and netlist from the sign-off environment.
proc ::oscrun::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "oscrun: $name is not set"
        }
    }
    set netlist $env(SIGNOFF_NETLIST)
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    foreach cell $::oscrun::cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            error "oscrun: $netlist holds no $cell"
        }
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $netlist]
}
