# ------------------------------------------------------------------------------
# logic.tcl  Counter testbench around the model in Icarus
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

set sources [list \
    [file join $root model jonosc_model.sv] \
    [file join $root rtl jonosc_counter.sv] \
    [file join $root benches logic_tb.sv]]
set table [file join $root tests cases model_typical.txt]
set supply_table [file join $root tests cases model_typical_supply.txt]
foreach path [concat $sources [list $table $supply_table]] {
    if {![file readable $path]} {
        puts stderr "logic: no file $path"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

set image [file join $folder logic.vvp]
set log [file join $folder logic.log]
file delete -force $image $log

if {[catch {exec iverilog -g2012 -o $image -DMODEL_TABLE=\"$table\" \
                 -DMODEL_SUPPLY_TABLE=\"$supply_table\" {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed\n$message"
    exit 1
}

# The closing line of the testbench is required as well, so a run that
# stops early never passes.
cd $folder
set status [catch {exec vvp -n $image >$log 2>@1} message]
set handle [open $log r]
set text [read $handle]
close $handle
if {$status} {
    puts stderr "logic: vvp failed\n$message\n$text"
    exit 1
}
if {![regexp -line {^logic_tb done$} $text]} {
    puts stderr "logic: the testbench did not finish\n$text"
    exit 1
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

set failed {}
foreach line [split $text \n] {
    if {[regexp {^FAIL (\S+): (.*)$} $line -> name detail]} {
        lappend failed $name
        puts "FAIL $name: $detail"
    }
}

foreach name {conversions pairs unknown_after_reset failures} {
    if {![regexp -line "^result $name (\\d+)\$" $text -> value($name)]} {
        puts stderr "logic: no result line for $name"
        exit 1
    }
}
if {$value(failures) != [llength $failed]} {
    puts stderr "logic: $value(failures) failures counted but [llength $failed] FAIL lines"
    exit 1
}

# ------------------------------------------------------------------------------
# Supply share
# ------------------------------------------------------------------------------

# The supply trim is built from the model's exact periods at the trim points.
# Each pair is then read twice through it, from the counted codes and from the
# model's exact sums over the same windows, so the difference is the counter's
# own share.
set quads {}
foreach {line temperature supply period_a period_b} \
        [regexp -all -inline -line {^trim_point (\S+) (\S+) (\S+) (\S+)$} $text] {
    lappend quads $temperature $supply $period_a $period_b
}
if {[catch {trim::supply_fit $quads $trim::vd_slope} coefficients]} {
    puts stderr "logic: no supply trim from the trim points\n$coefficients"
    exit 1
}

set share(256) 0.0
set share(16)  0.0
set count(256) 0
set count(16)  0
foreach {line periods code vcode sum_a sum_b temperature supply} \
        [regexp -all -inline -line {^pair (\d+) (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)$} $text] {
    if {![info exists share($periods)]} {
        puts stderr "logic: a pair of $periods periods"
        exit 1
    }
    set counted [trim::supply_reading $coefficients \
                     [expr {double($code) / $periods}] [expr {double($vcode) / $periods}]]
    set exact [trim::supply_reading $coefficients \
                   [expr {$sum_a / $periods}] [expr {$sum_b / $periods}]]
    set difference [expr {1e3 * abs($counted - $exact)}]
    if {$difference > $share($periods)} {
        set share($periods) $difference
    }
    incr count($periods)
}
set value(supply_pairs_long)  $count(256)
set value(supply_pairs_short) $count(16)

foreach name {failures conversions pairs unknown_after_reset supply_pairs_long supply_pairs_short} {
    puts "$name = $value($name)"
}

# With no long pair there is no figure to judge, so the run fails.
if {$count(256) == 0} {
    puts stderr "logic: no 256-period pair was read"
    exit 1
}
puts [format "supply_share_mv = %.3f" $share(256)]
puts [format "supply_share_short_mv = %.3f" $share(16)]
