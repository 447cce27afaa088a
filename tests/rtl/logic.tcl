#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------------------------------
# logic.tcl: logic bench and reset test
# -----------------------------------------------------------------------------------------------------

cd [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work

set cases tests/cases
set typical $cases/model_typical.txt
set sources {rtl/fp_cal.sv rtl/fp_model.sv}

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# Exit status of a command, its output in a log
proc run {log args} {
    if {![catch {exec {*}$args >& $log} message options]} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    stop "cannot run [lindex $args 0]: $message"
}

proc read_log {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {log name} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" [read_log $log] -> value]} {
        stop "$log has no '$name = N' line"
    }
    return $value
}

proc show_failures {log} {
    foreach line [split [read_log $log] \n] {
        if {[regexp {^(FAIL|UNKNOWN|FATAL)} $line]} {
            puts stderr $line
        }
    }
}

# ---- compile ----
foreach bench {tb_fp_logic tb_fp_reset} {
    if {[run $work/$bench.compile.log iverilog -g2012 -Wall -s $bench -o $work/$bench.vvp \
             {*}$sources tests/rtl/$bench.sv]} {
        puts stderr [read_log $work/$bench.compile.log]
        stop "$bench does not compile"
    }
}

# ---- logic bench ----
set log $work/tb_fp_logic.log
if {[run $log vvp -n $work/tb_fp_logic.vvp +params=$typical +cases=$cases]} {
    show_failures $log
    stop "tb_fp_logic did not run to its end (see $log)"
}
show_failures $log
set failures [figure $log failures]

# ---- parameter files that must stop the model ----
# Each run must end in the model's own $fatal with the reason given here.
set refused {
    bad_missing.txt   "has no t_out_ns"
    bad_garbled.txt   "line 12 is not a known"
    bad_unknown.txt   "line 15 is not a known"
    bad_repeated.txt  "repeats d_mv"
    bad_negative.txt  "negative t_sense_ns"
    no_such_file.txt  "cannot read the parameter file"
}
foreach {file reason} $refused {
    set log $work/refused-$file.log
    set status [run $log vvp -n $work/tb_fp_reset.vvp +params=$cases/$file]
    if {$status == 0 || [string first "fp_model: " [read_log $log]] < 0
        || [string first $reason [read_log $log]] < 0} {
        puts stderr "FAIL: fp_model took $cases/$file (want a stop with '$reason', see $log)"
        incr failures
    }
}
set log $work/refused-no-plusarg.log
if {[run $log vvp -n $work/tb_fp_reset.vvp] == 0 || [string first "no +params" [read_log $log]] < 0} {
    puts stderr "FAIL: fp_model ran with no +params (see $log)"
    incr failures
}

# ---- reset test ----
set log $work/tb_fp_reset.log
if {[run $log vvp -n $work/tb_fp_reset.vvp +params=$typical]} {
    show_failures $log
    stop "tb_fp_reset did not run to its end (see $log)"
}
show_failures $log
set unknowns [figure $log reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
