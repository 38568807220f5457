# ------------------------------------------------------------------------------
# blocks.test  Device look-up, figures and waveform replay
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl blocks.tcl]
set cases [file join [file dirname [info script]] cases]
set netlist [file join $cases blocks_netlist.spice]

# ------------------------------------------------------------------------------
# Devices by their nets
# ------------------------------------------------------------------------------

test blocks-find-1 {channel on the source and on the drain, other cells ignored} -body {
    blocks::find_devices $netlist jonosc_core pfet QN R
} -result {{x0 -1} {x1 1}}

test blocks-find-2 {the model kind tells PMOS from NMOS} -body {
    blocks::find_devices $netlist jonosc_core nfet QN R
} -result {{x2 1}}

test blocks-find-3 {no device on the nets fails} -body {
    blocks::find_devices $netlist jonosc_core pfet QN S
} -returnCodes error -result {blocks: no pfet*} -match glob

test blocks-find-4 {a missing cell fails} -body {
    blocks::find_devices $netlist missing_cell pfet QN R
} -returnCodes error -result {*holds no missing_cell} -match glob

test blocks-find-5 {current expression signs follow the channel side} -body {
    blocks::current_expression xcore {{x0 -1} {x1 1}} msky130_fd_pr__pfet_01v8
} -result {-@m.xcore.x0.msky130_fd_pr__pfet_01v8[id] + @m.xcore.x1.msky130_fd_pr__pfet_01v8[id]}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test blocks-figures-1 {each named figure is read once} -body {
    blocks::figures "figure_vd = 0.65\nfigure_ich = 2.04e-6\n" {vd ich} test.log
} -result {vd 0.65 ich 2.04e-6}

test blocks-figures-2 {a missing figure fails} -body {
    blocks::figures "figure_vd = 0.65\n" {vd ich} test.log
} -returnCodes error -result {*prints ich 0 times} -match glob

test blocks-figures-3 {a figure printed twice fails} -body {
    blocks::figures "figure_vd = 0.65\nfigure_vd = 0.66\n" {vd} test.log
} -returnCodes error -result {*prints vd 2 times} -match glob

# ------------------------------------------------------------------------------
# Waveform replay
# ------------------------------------------------------------------------------

test blocks-simplify-1 {a straight ramp keeps its two ends} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 20} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {$index * 0.05}]
    }
    lassign [blocks::simplify $times $values 1e-4] kept_times kept_values
    list [llength $kept_times] [lindex $kept_values 0] [lindex $kept_values end]
} -result {2 0.0 1.0}

test blocks-simplify-2 {dropped points stay within twice the tolerance} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 200} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {sin($index / 20.0)}]
    }
    set tolerance 1e-3
    lassign [blocks::simplify $times $values $tolerance] kept_times kept_values
    set worst 0.0
    set segment 0
    foreach time $times value $values {
        while {$time > [lindex $kept_times [expr {$segment + 1}]]} {
            incr segment
        }
        set t0 [lindex $kept_times $segment]
        set t1 [lindex $kept_times [expr {$segment + 1}]]
        set v0 [lindex $kept_values $segment]
        set v1 [lindex $kept_values [expr {$segment + 1}]]
        set line [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        set worst [expr {max($worst, abs($value - $line))}]
    }
    list [expr {[llength $kept_times] < 100}] [expr {$worst <= 2 * $tolerance}]
} -result {1 1}

test blocks-pwl-1 {replay source lines} -body {
    blocks::pwl_source vr r 0 {0 1e-9} {0 1.8}
} -result "vr r 0 pwl(\n+ 0.000000e+00 0.000000e+00 1.000000e-09 1.800000e+00\n+ )"

cleanupTests
