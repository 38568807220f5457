# ------------------------------------------------------------------------------
# logic.tcl  Counter testbench around the model in Icarus
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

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
foreach path [concat $sources [list $table]] {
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

if {[catch {exec iverilog -g2012 -o $image -DMODEL_TABLE=\"$table\" {*}$sources 2>@1} message]} {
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

foreach name {conversions unknown_after_reset failures} {
    if {![regexp -line "^result $name (\\d+)\$" $text -> value($name)]} {
        puts stderr "logic: no result line for $name"
        exit 1
    }
}
if {$value(failures) != [llength $failed]} {
    puts stderr "logic: $value(failures) failures counted but [llength $failed] FAIL lines"
    exit 1
}

foreach name {failures conversions unknown_after_reset} {
    puts "$name = $value($name)"
}
