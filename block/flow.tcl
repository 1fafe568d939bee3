set here [file dirname [file normalize [info script]]]
source [file join $here groups.tcl]
source [file join $here placement.tcl]

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}

set started [clock milliseconds]
proc step {name} {
  puts [format "\n== %s (%.1f s)" $name [expr {([clock milliseconds] - $::started) / 1000.0}]]
}

set top adder4
set netlist [setting BLOCK_NETLIST]
set group_list [setting BLOCK_GROUPS]
set out [setting BLOCK_OUT]
set tech_lef [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set rules rules/idle_spacer_rules.toml
set liberty lib/idle_spacer_tt_3p30V_25C.lib
set site_name ids_hv
set tap ids_tap_1
set seed 7
file mkdir $out
set_thread_count 1

# VIEWS
step "views"
foreach path [list $tech_lef lef/ids_hv_site.lef] {
  if {![file readable $path]} {
    error "$path is missing"
  }
  read_lef $path
}
foreach path [lsort [glob -nocomplain lef/*.lef]] {
  if {[file tail $path] ne "ids_hv_site.lef"} {
    read_lef $path
  }
}
set db [ord::get_db]

# Each cell of the netlist needs a LEF before the netlist is linked.
set text [read_text $netlist "the netlist"]
foreach {- master instance} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(} $text] {
  if {$master ne "module" && [$db findMaster $master] eq "NULL"} {
    error "$netlist: $instance is an instance of $master, which has no LEF in lef/"
  }
}

# Nothing here is timing driven, so a Liberty that OpenSTA refuses only
# costs the timing report.
if {[catch {read_liberty $liberty} message]} {
  puts "OpenSTA cannot read $liberty ($message); the flow goes on without timing"
}
read_verilog $netlist
link_design $top
set block [ord::get_db_block]

# GROUPS
step "groups"
set groups [read_groups $group_list]
set names {}
foreach instance [$block getInsts] {
  lappend names [$instance getName]
}
check_groups $groups $group_list $names

set copy_spacing [rule_value $rules hardening.copy_spacing]
set drain_spacing [rule_value $rules hardening.drain_spacing]
set overhang [expr {[rule_value $rules hardening.ring_width] / 2.0}]

set site NULL
foreach library [$db getLibs] {
  if {[set found [$library findSite $site_name]] ne "NULL"} {
    set site $found
  }
}
if {$site eq "NULL"} {
  error "no LEF defines the site $site_name"
}
set site_width [ord::dbu_to_microns [$site getWidth]]
set row_height [ord::dbu_to_microns [$site getHeight]]
set tap_sites [master_sites [$db findMaster $tap] $site_width]
set widths {}
foreach instance [$block getInsts] {
  dict set widths [$instance getName] [master_sites [$instance getMaster] $site_width]
}
set spacers [spacer_rows $row_height $overhang $copy_spacing]
set pair_gap [pair_gap_sites $site_width $tap_sites $drain_spacing]
set plan [plan_rows $groups $widths $tap_sites $tap_sites $pair_gap $spacers]
set rows [llength [dict get $plan rows]]
set row_sites [dict get $plan sites]
puts "rows: $rows of $row_sites sites, $spacers tap-only rows between groups, $pair_gap sites between the joins of a pair"

# FLOORPLAN
# The core origin lies on the site and row grid, so the Metal2 tracks at
# x = 0.48k cross every signal pin. The ring takes 7 um beside the core, and
# the rest of each margin leaves room for the pins' wires.
step "floorplan"
set margin_x [expr {33 * $site_width}]
set margin_y [expr {2 * $row_height}]
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site $site_name \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
if {[llength [$block getRows]] != $rows} {
  error "the floorplan made [llength [$block getRows]] rows, not $rows"
}
foreach row [$block getRows] {
  if {[$row getSiteCount] != $row_sites} {
    error "[$row getName] has [$row getSiteCount] sites, not $row_sites"
  }
}

# Tracks of every routing layer, from the technology LEF's pitch and offset.
foreach layer [[$db getTech] getLayers] {
  if {[$layer getType] eq "ROUTING"} {
    make_tracks [$layer getName] \
      -x_pitch [ord::dbu_to_microns [$layer getPitchX]] -y_pitch [ord::dbu_to_microns [$layer getPitchY]] \
      -x_offset [ord::dbu_to_microns [$layer getOffsetX]] -y_offset [ord::dbu_to_microns [$layer getOffsetY]]
  }
}

# Every cell carries its own tie rings, so taps are needed only at the row
# ends; a distance longer than a row gives none between.
tapcell -endcap_master $tap -tapcell_master $tap -distance [expr {$core_width + $site_width}]

# PLACEMENT
step "placement"
place_rows $plan
set planned [locations $names]
detailed_placement
foreach name $names {
  set now [dict get [locations [list $name]] $name]
  if {$now ne [dict get $planned $name]} {
    error "legalisation moved $name from [dict get $planned $name] to $now"
  }
}
filler_placement $tap
check_placement -verbose
check_rows_full

# POWER
step "power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {Metal4 Metal5}
add_pdn_ring -grid core -layers {Metal4 Metal5} -widths 2.0 -spacings 1.0 -core_offsets 2.0
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal4 -width 1.44 -pitch 42.24 -offset 20.16 -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal5 -width 1.44 -pitch 31.92 -offset 15.96 -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# PINS
step "pins"
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 10 -min_distance 2

# ROUTING
step "global route"
set_routing_layers -signal Metal2-Metal4
global_route

step "detailed route"
set drc_report [file join $out adder4_drc.rpt]
detailed_route -output_drc $drc_report -or_seed $seed -verbose 0
set violations [regexp -all -line {^\s*violation type:} [read_text $drc_report "the router's violation report"]]
if {$violations} {
  error "detailed routing left $violations violations, listed in $drc_report"
}
foreach net [$block getNets] {
  if {![$net isSpecial] && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    error "net [$net getName] has no routed wire"
  }
}
set lengths [file join $out adder4_wire_length.csv]
report_wire_length -net * -detailed_route -file $lengths
set length 0.0
foreach line [lrange [split [string trim [read_text $lengths "the wire length report"]] "\n"] 1 end] {
  set length [expr {$length + [lindex $line 2]}]
}

# RESULTS
# Each result is written under a temporary name and renamed at the end, so
# a failed run leaves none of them.
step "results"
set logic_area 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getName] ne $tap} {
    set master [$instance getMaster]
    set logic_area [expr {$logic_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  }
}
set written [list $out/$top.odb $out/$top.def $out/${top}_routed.v $out/$top.lef $out/${top}_summary.txt]
write_db $out/$top.odb.part
write_def $out/$top.def.part
write_abstract_lef -bloat_occupied_layers $out/$top.lef.part
write_verilog -include_pwr_gnd $out/${top}_routed.v.part
set summary [open $out/${top}_summary.txt.part w]
puts $summary "# Written by block/flow.tcl"
puts $summary [format "die_um = %.2f x %.2f" $die_width $die_height]
puts $summary [format "core_um = %.2f x %.2f" $core_width $core_height]
puts $summary "rows = $rows"
puts $summary "row_sites = $row_sites"
puts $summary "spacer_rows = $spacers"
puts $summary [format "logic_area_um2 = %.1f" $logic_area]
puts $summary [format "utilisation = %.3f" [expr {$logic_area / ($core_width * $core_height)}]]
puts $summary [format "wire_length_um = %.1f" $length]
puts $summary "router_violations = $violations"
puts $summary [format "openroad_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
close $summary
foreach path $written {
  file rename -force $path.part $path
}
step "done"
