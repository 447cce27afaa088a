# -----------------------------------------------------------------------------------------------------
# flow.tcl: fp_cal through the stock flow, with figures
# -----------------------------------------------------------------------------------------------------

proc fail {message} {
  puts stderr "flow.tcl: $message"
  exit 1
}

proc slurp {path} {
  if {[catch {open $path} channel]} { fail "cannot read $path" }
  set text [read $channel]
  close $channel
  return $text
}

# Arguments
# With -report WORK, an existing run is read and nothing is built.
set root [file normalize [file join [file dirname [info script]] ..]]
set work $root/build/flow
if {[lindex $argv 0] eq "-report" && [llength $argv] == 2} {
  set work [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
  fail "usage: tclsh flow/flow.tcl ?-report WORK?"
}
if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set make [list make -s -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
  WORK_HOME=$work NUM_CORES=1]

# Stock flow, from a clean folder
if {[llength $argv] == 0} {
  file delete -force $work
  file mkdir $work
  if {[catch {exec {*}$make >& $work/make.log}]} {
    fail "stock flow failed, see $work/make.log"
  }
}
set results $work/results/ihp-sg13g2/fp_cal/base
set logs    $work/logs/ihp-sg13g2/fp_cal/base

# Routing violations
set metrics [slurp $logs/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors": *([0-9]+) *[,\n\}]} $metrics -> violations]} {
  fail "no final violation count in $logs/5_2_route.json"
}
puts "route_violations = $violations"

# Corner libraries
# Taken from the flow itself, so that the timing below sees its corners.
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES} listing]} {
  fail "cannot list the flow's corner libraries: $listing"
}

# Timing session
# One corner loaded a session, on the routed netlist and its extraction, with
# the project's own SDC and its 5 % derate. The tree's dummy loads have no
# output net, so only loaded drivers count as unannotated; an unresolved one counts.
set session {
  read_liberty @library@
  read_verilog @results@/6_final.v
  link_design fp_cal
  read_sdc @root@/flow/constraint.sdc
  read_spef @results@/6_final.spef
  set_propagated_clock [all_clocks]

  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set bare 0
  foreach line [split [sta::redirect_string_end] \n] {
    if {[regexp {^ (\S+)$} $line -> name]} {
      set pin [get_pins -quiet $name]
      if {$pin eq ""} {
        set net [get_nets -quiet $name]
      } else {
        set net [get_nets -quiet -of_objects $pin]
        if {$net eq "NULL"} continue
      }
      set pins 2
      if {$net ne ""} {
        set pins [llength [get_pins -quiet -of_objects $net]]
        incr pins [llength [get_ports -quiet -of_objects $net]]
      }
      if {$pins > 1} { incr bare }
    }
  }
  puts "unannotated = $bare"

  report_checks -path_delay min_max -format full_clock_expanded > @report@
  puts "constrained = [check_setup -verbose]"
  puts "setup = [worst_slack -max]"
  puts "hold = [worst_slack -min]"
}

# Slack at each corner
foreach corner {slow fast} {
  set key [string toupper $corner]_LIB_FILES
  if {![regexp -line "^$key: *(\\S+\\.lib) *\$" $listing -> library]} {
    fail "no $key in the flow's variables"
  }
  foreach path [list $library $results/6_final.v $results/6_final.spef] {
    if {![file readable $path]} { fail "missing $path" }
  }
  set script [string map [list @library@ $library @results@ $results @root@ $root \
    @report@ $work/timing_$corner.rpt] $session]
  if {[catch {exec sta -no_init -no_splash << $script 2>@1} output]} {
    fail "OpenSTA failed at $corner: $output"
  }
  if {[regexp -line {^Error} $output] || ![regexp -line {^unannotated = 0$} $output]} {
    fail "parasitics not read whole at $corner: $output"
  }
  if {![regexp -line {^constrained = 1$} $output]} {
    fail "unconstrained paths at $corner: $output"
  }
  foreach check {setup hold} {
    set number {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
    if {![regexp -line "^$check = ($number)\$" $output -> slack] || abs($slack) > 1e3} {
      fail "no $check slack at $corner: $output"
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}
