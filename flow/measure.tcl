# Routed accumulator figures

# one "name = number" line
proc figure {name value} {
  puts [format "%s = %s" $name $value]
}

proc measure {} {
  set results $::env(RESULTS_DIR)

  # each corner with its own Liberty
  define_corners slow fast
  foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
  foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
  read_db $results/6_final.odb

  # the flow's extraction; the constraints on the built tree, then the extraction again,
  # since a load set after it is timed wrongly until it is read once more
  foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }
  set ::clock_tree_built 1
  read_sdc $::env(PORT_SDC)
  foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }

  # every driver with a load annotated (the tree's dummy loads drive nothing)
  with_output_to_variable text { report_parasitic_annotation -report_unannotated }
  if {![regexp {Found (\d+) unannotated drivers} $text]} { error "no annotation report: $text" }
  foreach line [split $text \n] {
    if {![regexp {^ (\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq ""} continue
    if {[llength [get_pins -quiet -of_objects $net -filter direction==input]]
        || [llength [get_ports -quiet -of_objects $net]]} {
      error "no parasitics on the net of $name"
    }
  }

  # worst slack: setup and recovery, hold and removal
  sta::set_recovery_removal_checks_enabled 1
  set setup {}
  set hold {}
  foreach corner {slow fast} {
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold [sta::worst_slack -min -corner $corner]
  }
  foreach slack [concat $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      error "no constrained path: slacks $setup / $hold"
    }
  }
  foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock > $::env(REPORTS_DIR)/final_setup_$corner.rpt
    report_checks -path_delay min -corner $corner -format full_clock > $::env(REPORTS_DIR)/final_hold_$corner.rpt
  }

  # routed DRC of the final database, fillers included
  set block [ord::get_db_block]
  drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt -marker_name final_drc
  set category [$block findMarkerCategory final_drc]
  if {$category eq "NULL"} { error "the DRC check left no markers" }
  set drc [$category getMarkerCount]

  # antenna rule, nets in violation
  set antenna [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.rpt]
  if {![string is integer -strict $antenna]} { error "check_antennas returned '$antenna'" }

  # cells without fillers and their area, and the die
  set cells 0
  set cell_area 0.0
  set um [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
      incr cells
      set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $um / $um}]
    }
  }
  set die [$block getDieArea]
  set area [expr {double([$die dx]) * [$die dy] / $um / $um}]

  figure setup_slack_slow_ns [format %.3f [lindex $setup 0]]
  figure setup_slack_fast_ns [format %.3f [lindex $setup 1]]
  figure hold_slack_slow_ns [format %.3f [lindex $hold 0]]
  figure hold_slack_fast_ns [format %.3f [lindex $hold 1]]
  figure setup_slack_ns [format %.3f [tcl::mathfunc::min {*}$setup]]
  figure hold_slack_ns [format %.3f [tcl::mathfunc::min {*}$hold]]
  figure drc_violations $drc
  figure antenna_violations $antenna
  figure violations [expr {$drc + $antenna}]
  figure cells $cells
  figure cell_area_um2 [format %.1f $cell_area]
  figure die_area_um2 [format %.1f $area]
}

# any error fails the run
if {[catch measure message]} {
  puts stderr "measure: $message"
  exit 1
}
exit 0
