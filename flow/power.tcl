set corner $::env(STA_CORNER)
set results $::env(FLOW_RESULTS)
set project [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/sky130A

# CORNER
# Slow with maximum RC, fast with minimum RC, typical for power (a conversion, and standby).
set views {
  slow    {ss_100C_1v60 max}
  fast    {ff_n40C_1v95 min}
  typical {tt_025C_1v80 nom}
  standby {tt_025C_1v80 nom}
}
lassign [dict get $views $corner] liberty rc

# ROUTED DESIGN
read_liberty $kit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$liberty.lib
read_db $results/6_final.odb
read_sdc $project/flow/invslope_ctrl.sdc
set_propagated_clock [all_clocks]
if {![check_setup -verbose]} {
  error "check_setup is not clean at $corner"
}

# PARASITICS
# The SPEF is read after the SDC, so the port loads are timed with it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $kit/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre
write_spef $corner.spef
read_spef $corner.spef
file delete -force invslope_ctrl.totCap

set figures [open $corner.figures w]

if {$corner in {typical standby}} {
  # POWER
  # Every pin takes its activity from the gate-level run; a pin left out would fall back on the
  # default activity, so it stops the run.
  read_vcd -scope invslope_gate_tb/dut $::env(STA_VCD)
  with_output_to_variable annotation { report_activity_annotation }
  puts $annotation
  if {![regexp {vcd\s+([0-9]+)} $annotation -> annotated] || $annotated == 0
      || ([regexp {unannotated\s+([0-9]+)} $annotation -> missing] && $missing > 0)} {
    error "the VCD does not annotate every pin"
  }
  report_power -digits 4
  set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
  if {[llength $gates] > 0} {
    report_power -instances $gates -digits 4
  }
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  set name [dict get {typical power_uw standby standby_power_uw} $corner]
  puts $figures "$name [format %.3f [expr {$total * 1e6}]]"
} else {
  # SLACK
  report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
  report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts $figures "setup_slack_ns [format %.3f [worst_slack -max]]"
  puts $figures "hold_slack_ns [format %.3f [worst_slack -min]]"
}
close $figures
