# ------------------------------------------------------------------------------
# cosim.tcl  Whole circuit with the counter RTL under d_cosim
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]
source [file join $here .. tcl cosim.tcl]

lassign [oscrun::environment] folder header netlist
cd $folder

foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        puts stderr "cosim: $name is not set to a number"
        exit 1
    }
}
set temperature $env(SIGNOFF_TEMP)
set supply      $env(SIGNOFF_VDD)
set root        $oscrun::root

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# The counter's hold-off is 500 cycles in this bench, not the product's
# 3 000, which would add 25 us to a run (DR-25).
#
# The clock's pulse reaches the bridge without a kit buffer. A buffer's
# switching cost about 130 time points a clock cycle at reltol 1e-5 and
# tripled the run (38.6 against 11 to 13 CPU s per simulated us at tt), and
# jonosc has no clock pin, so the clock's edge reaches no transistor of the
# macro.
set clock      10e-9
set edge       100e-12
set delay      1e-9
set release    150e-9
set holdoff    500
set periods    16
set sync_delay [expr {2 * $clock}]
set mid        [expr {$supply / 2.0}]

# The run stops half a period after the counter's third vsel edge, which
# ends the second A. The stop time only bounds a stalled run: the first
# edge, the hold-off and three conversions with their two uncounted periods,
# all at the longest legal period.
set swaps 3
set stop [format %.4g [expr {$release + $holdoff * $clock
                             + ($swaps * ($periods + 2) + 2) * $oscrun::longest}]]

# ------------------------------------------------------------------------------
# Counter image
# ------------------------------------------------------------------------------

set sources [list \
    [file join $root benches cosim_top.sv] \
    [file join $root rtl jonosc_counter.sv]]
set image [file join $folder cosim.vvp]
set outputs [file join $folder cosim_outputs.txt]
file delete -force $image $outputs
if {[catch {exec iverilog -g2012 -Pcosim_top.HOLDOFF_CYCLES=$holdoff -o $image {*}$sources 2>@1} message]} {
    puts stderr "cosim: iverilog failed\n$message"
    exit 1
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set level [format %.4g $supply]
set half  [format %.4g $mid]
set waves {out vsel vselin sen valid vvalid}
foreach name $waves {
    set wave($name) [file join $folder cosim_$name.txt]
    file delete -force $wave($name)
}
set writes [lmap name $waves {format "wrdata %s v(%s)" $wave($name) $name}]

set lines [list \
    "* jonosc with the counter RTL at $temperature C and $supply V" \
    ".include $header" \
    ".temp $temperature" \
    ".param vdd=$supply" \
    ".include $netlist" \
    ".include [file join $root spice jonosc.spice]" \
    ".include [file join $root spice jonosc_start.spice]" \
    ".include [file join $root spice jonosc_chop_a.spice]" \
    ".include [file join $root spice jonosc_load.spice]" \
    ".include [file join $root spice jonosc_control.spice]" \
    "" \
    "xdut     vdd     0       out  sen    vsel  jonosc" \
    "Vsupply  supply  0       \{vdd\}" \
    "Rsupply  supply  vdd     10" \
    "Vcounter counter 0       \{vdd\}" \
    "xload    counter out     jonosc_load" \
    "xcontrol counter 0       senin vselin sen vsel  jonosc_control" \
    "" \
    "* clock edges of 100 ps straight into the bridge" \
    "Vclock   clock   0       pulse(0 \{vdd\} 5n $edge $edge [format %.4g [expr {$clock / 2 - $edge}]] $clock)" \
    "Cclock   clock   0       10f" \
    "Vreset   resetin 0       pwl(0 0 $release 0 [format %.4g [expr {$release + $edge}]] \{vdd\})" \
    "" \
    "* counter RTL" \
    "abridge  \[clock resetin out counter counter\] \[dclock dreset dosc dshort dvsense\]  bridge_in" \
    "acounter \[dclock dreset dosc dshort dvsense\] \[dvalid dvvalid dsen dvsel\]  counter_rtl" \
    "aout     \[dvalid dvvalid dsen dvsel\] \[valid vvalid senin vselin\]  bridge_out" \
    ".model bridge_in   adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)" \
    ".model bridge_out  dac_bridge(out_low=0 out_high=$level out_undef=$half t_rise=$edge t_fall=$edge)" \
    ".model counter_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=$delay" \
    "" \
    "* ngspice forgets the last plain .param of a deck that defines one twice" \
    "* (vdd here), so a spare one is given last." \
    ".param cosim_spare=0" \
    ".csparam mid = \{vdd / 2\}" \
    "* Gear and reltol 1e-5 hold the divider's flops between edges, as in the" \
    "* chopped runs of tcl/oscrun.tcl." \
    ".option method=gear" \
    ".option klu" \
    ".option reltol=1e-5" \
    ".tran 1n $stop" \
    "" \
    ".control" \
    "set num_threads=1" \
    "* ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices, which" \
    "* nearly doubles the time points of each clock edge, so it is set back to" \
    "* the 7 of the other whole-circuit benches." \
    "set xtrtol=7" \
    "save v(out) v(supply) v(vsel) v(vselin) v(sen) v(valid) v(vvalid)" \
    "let tstop = $stop" \
    "" \
    "* stops on alternate output levels, counting vsel edges at each" \
    "stop when v(out) < \$&mid" \
    "run" \
    "let rises = 0" \
    "let swaps = 0" \
    "let level = 0" \
    "let tnow = vecmax(time)" \
    "while (swaps < $swaps) & (tnow < tstop * 0.9999)" \
    "  delete all" \
    "  if v(out)\[length(time) - 1\] < \$&mid" \
    "    stop when v(out) > \$&mid" \
    "  else" \
    "    stop when v(out) < \$&mid" \
    "  end" \
    "  resume" \
    "  let tnow = vecmax(time)" \
    "  let now = length(time) - 1" \
    "  if v(out)\[now\] > \$&mid" \
    "    let rises = rises + 1" \
    "  end" \
    "  if (v(vselin)\[now\] > \$&mid) ne level" \
    "    let level = 1 - level" \
    "    let swaps = swaps + 1" \
    "  end" \
    "end" \
    "delete all" \
    "let supply_start = v(supply)\[0\]" \
    "echo \"rising_edges = \$&rises\"" \
    "echo \"vsel_swaps = \$&swaps\"" \
    "echo \"supply_start = \$&supply_start\"" \
    {*}$writes \
    ".endc" \
    ".end"]
set deck [file join $folder cosim.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set log [file join $folder cosim.log]
file delete -force $log
set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
if {[catch {exec bash -c $script cosim $deck $log} timing]} {
    puts stderr "cosim: ngspice failed, see $log"
    exit 1
}
set cpu [oscrun::child_cpu $timing]

set handle [open $log r]
set text [read $handle]
close $handle
oscrun::check_log $text $temperature $supply $log 1
foreach line [split $text \n] {
    if {[regexp -nocase {d_cosim|ivlng|vvp} $line] && [regexp -nocase {error|fail|cannot|mismatch} $line]} {
        puts stderr "cosim: $log: [string trim $line]"
        exit 1
    }
}
if {![regexp {vsel_swaps = ([0-9.eE+]+)} $text -> seen] || $seen < $swaps} {
    puts stderr "cosim: $log stopped before $swaps vsel edges"
    exit 1
}

# ------------------------------------------------------------------------------
# Counter outputs
# ------------------------------------------------------------------------------

set holdoff_end [expr {$release + $holdoff * $clock}]
if {[catch {
    set states [cosim::read_states $outputs $release]
    array set loads [cosim::loads $states $holdoff_end $clock]
} message]} {
    puts stderr $message
    exit 1
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

if {[catch {
    foreach name $waves {
        lassign [period::read_wave $wave($name)] times($name) values($name)
        set rises($name) [period::crossings $times($name) $values($name) $mid]
        set falls($name) [period::crossings $times($name) [lmap value $values($name) {expr {-$value}}] [expr {-$mid}]]
    }
} message]} {
    puts stderr $message
    exit 1
}

# The counter's vsel in the log and at its bridge must agree edge for edge,
# the bridge's mid-level crossing one output delay and half an edge later.
set logged [cosim::vsel_edges $states]
set bridged [lsort -real [concat $rises(vselin) $falls(vselin)]]
set bridged [lmap time $bridged {if {$time > $release} {set time} else continue}]
if {[llength $logged] != [llength $bridged]} {
    puts stderr "cosim: [llength $logged] vsel edges in $outputs, [llength $bridged] at the bridge"
    exit 1
}
foreach digital $logged analog $bridged {
    if {abs($analog - $digital - $delay - $edge / 2) > $edge} {
        puts stderr "cosim: vsel edge at [format %.4g $digital] s in $outputs, at [format %.4g $analog] s at the bridge"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Codes against the periods of OUT
# ------------------------------------------------------------------------------

# The value of a load is read three clock cycles after it, when close events
# have settled.
set column(code)  1
set column(vcode) 3
if {[catch {
    foreach register {code vcode} {
        set worst($register) 0.0
        foreach load $loads($register) {
            set value [lindex [cosim::state_at $states [expr {$load + 3 * $clock}]] $column($register)]
            set error [cosim::load_error $rises(out) $load $periods $clock $sync_delay $value]
            set worst($register) [expr {max($worst($register), $error)}]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
if {[llength $loads(code)] < 2 || [llength $loads(vcode)] < 1} {
    puts stderr "cosim: [llength $loads(code)] code and [llength $loads(vcode)] vcode loads, 2 and 1 are needed"
    exit 1
}

# ------------------------------------------------------------------------------
# Pin edges in phase 2
# ------------------------------------------------------------------------------

if {[catch {
    foreach pin {vsel sen} {
        set low($pin) [cosim::edges_while_low [concat $rises($pin) $falls($pin)] \
                           $times(out) $values(out) $mid $release]
    }
} message]} {
    puts stderr $message
    exit 1
}
if {[llength [concat $rises(vsel) $falls(vsel)]] < $swaps} {
    puts stderr "cosim: fewer than $swaps vsel edges at the macro pin"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "code_error_counts = %.3f" $worst(code)]
puts [format "vcode_error_counts = %.3f" $worst(vcode)]
puts [format "vsel_edges_out_low = %d" $low(vsel)]
puts [format "sen_edges_out_low = %d" $low(sen)]
puts [format "codes = %d" [llength $loads(code)]]
puts [format "vcodes = %d" [llength $loads(vcode)]]
puts [format "cpu_s = %.1f" $cpu]
