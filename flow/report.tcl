# Timing and leakage of the routed design

# Corners, each named after its Liberty
set corners $::env(FLOW_CORNERS)
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $::env(FLOW_LIBERTY_DIR)/sky130_fd_sc_hd__$corner.lib
}

# Final database, constraints on the built tree and extracted parasitics
# The database is read in place of 6_final.v, which leaves out the antenna
# diodes that the SPEF still names.
read_db $::env(FLOW_DATABASE)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
foreach corner $corners {
  read_spef -corner $corner $::env(FLOW_SPEF)
}

# Supply nets, with the instance supply pins on each and those left open
puts "report: supply"
set open_pins 0
foreach net [[ord::get_db_block] getNets] {
  set type [$net getSigType]
  if { $type == "POWER" || $type == "GROUND" } {
    puts "net [$net getName] $type [llength [$net getITerms]]"
  }
}
foreach inst [[ord::get_db_block] getInsts] {
  foreach pin [$inst getITerms] {
    set type [[$pin getMTerm] getSigType]
    if { ($type == "POWER" || $type == "GROUND") && [$pin getNet] == "NULL" } {
      incr open_pins
    }
  }
}
puts "open $open_pins"

# Netlist of every cell with devices, antenna diodes and decaps included
# Fill and tap cells are left out, as they hold no devices and the Liberty
# has no fill cells.
set empty_masters {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { [regexp {__(fill|tapvpwrvgnd)_} [$master getName]] } {
      lappend empty_masters [$master getName]
    }
  }
}
write_verilog -remove_cells $empty_masters $::env(FLOW_CELLS_NETLIST)

# Check the constraints and the annotation
puts "report: check_setup"
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks
report_parasitic_annotation -report_unannotated

# Worst slack of each path group at each corner
foreach corner $corners {
  puts "report: setup $corner"
  report_checks -path_delay max -corner $corner -format slack_only -digits 4
  puts "report: hold $corner"
  report_checks -path_delay min -corner $corner -format slack_only -digits 4
}

# Worst paths, for the record
puts "report: paths"
foreach corner $corners {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}

# Leakage with pd high and the clock stopped
set_case_analysis 1 [get_ports pd]
set_power_activity -input -activity 0
puts "report: power leakage"
report_power -corner $::env(FLOW_LEAKAGE_CORNER) -digits 6
