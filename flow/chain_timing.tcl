# Shift chain timing on the routed block

proc report_line { text } {
  puts "chain_timing $text"
}

# Load the libraries of every corner
set corners $::env(CHAIN_CORNERS)
define_corners {*}$corners
foreach corner $corners {
  foreach library $::env(CHAIN_LIBERTY_$corner) {
    read_liberty -corner $corner $library
  }
}

# Load the routed block and its constraints
read_db $::env(CHAIN_ODB)
read_sdc $::env(CHAIN_SDC)
set_propagated_clock [all_clocks]

# Annotate the extraction at every corner
foreach corner $corners {
  read_spef -corner $corner $::env(CHAIN_SPEF)
}
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if { ![regexp {Found ([0-9]+) unannotated drivers} $annotation -> unannotated] } {
  report_line "error no parasitic annotation summary"
  exit 1
}
report_line "unannotated drivers $unannotated"

# Count the masters and find the chain's data pins
set endpoints {}
set masters [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  dict incr masters $master
  if { $master eq "tapline_sdff_1" } {
    lappend endpoints "[$inst getName]/D"
  }
}
foreach master [lsort [dict keys $masters]] {
  report_line "master $master [dict get $masters $master]"
}
if { [llength $endpoints] == 0 } {
  report_line "error no tapline_sdff_1 in the block"
  exit 1
}

# Report the worst path into each data pin
foreach corner $corners {
  foreach {check delay} {setup max hold min} {
    report_line "corner $corner check $check"
    foreach endpoint [lsort $endpoints] {
      set paths [find_timing_paths -to [get_pins $endpoint] -path_delay $delay -scenes $corner]
      if { [llength $paths] == 0 } {
        report_line "endpoint $endpoint unconstrained"
        continue
      }
      set path [lindex $paths 0]
      set startpoint [get_full_name [get_property $path startpoint]]
      report_line "endpoint $endpoint slack [get_property $path slack] from $startpoint"
    }
  }
}
report_line "done"
