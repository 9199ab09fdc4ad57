# Quelm block place and route

# Paths from make block
foreach name {QUELM_CELLS QUELM_BLOCK_DIR QUELM_LEF_DIR QUELM_GDS_DIR QUELM_PYTHON PDK_ROOT} {
  if {![info exists ::env($name)]} {
    puts "=== block failed: $name is not set, run make block"
    exit 1
  }
}
set cells $::env(QUELM_CELLS)
set out $::env(QUELM_BLOCK_DIR)
set cell_lef $::env(QUELM_LEF_DIR)
set cell_gds $::env(QUELM_GDS_DIR)
set python $::env(QUELM_PYTHON)
set kit $::env(PDK_ROOT)/ihp-sg13g2
set tech_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set design quelm_block

# Floorplan and router settings, every limit a count
set rows 4
set utilisation 0.60
set margin_sites 12
set ring_width 1.20
set ring_spacing 0.60
set ring_offset 0.60
set router_iterations 64
set router_seed 17
set congestion_iterations 50

set started [clock seconds]
file mkdir $out
set_thread_count 2

proc step {text} {
  puts "=== block: $text"
}

proc fail {text} {
  puts "=== block failed: $text"
  exit 1
}

proc um {value} {
  global dbu
  return [expr {double($value) / $dbu}]
}

# Put the writing command on the first line of a text view
proc stamp {path} {
  set stream [open $path]
  set text [read $stream]
  close $stream
  set stream [open $path w]
  puts -nonewline $stream "# Written by make block (openroad -exit block/place_route.tcl)\n$text"
  close $stream
}

# Read the kit, the site and the cells
step "reading [llength $cells] cell LEFs, the site and the kit's technology LEF"
foreach path [concat [list $tech_lef lef/quelm_site.lef] [lmap cell $cells {string cat $cell_lef/$cell.lef}] block/$design.v] {
  if {![file readable $path]} {
    fail "$path is missing"
  }
}
read_lef $tech_lef
read_lef lef/quelm_site.lef
foreach cell $cells {
  read_lef $cell_lef/$cell.lef
}
read_verilog block/$design.v
link_design $design

set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]

# Find the site
set site NULL
foreach lib [$db getLibs] {
  set found [$lib findSite QuelmSite]
  if {$found != "NULL"} {
    set site $found
  }
}
if {$site == "NULL"} {
  fail "no QuelmSite in the LEFs"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# Size the core from the cells
# A row is as long as the utilisation asks, and at least one widest cell
# longer than the longest row of a packing that puts each cell, widest first,
# into the shortest row. The cells are few and wide, so the utilisation alone
# can leave the legaliser no room.
set widths {}
foreach inst [$block getInsts] {
  lappend widths [expr {[[$inst getMaster] getWidth] / $site_width}]
}
set used_sites [tcl::mathop::+ {*}$widths]
set widest [tcl::mathfunc::max {*}$widths]
set filled [lrepeat $rows 0]
foreach width [lsort -integer -decreasing $widths] {
  set shortest [lsearch -exact $filled [tcl::mathfunc::min {*}$filled]]
  lset filled $shortest [expr {[lindex $filled $shortest] + $width}]
}
set packed [tcl::mathfunc::max {*}$filled]
set row_sites [expr {max($packed + $widest, int(ceil($used_sites / double($rows) / $utilisation)))}]
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]

# Keep one row height of margin above and below and whole sites at the sides,
# so that the core origin lies on the Metal2 grid and on the Metal3 pitch
set margin_x [expr {$margin_sites * $site_width}]
set margin_y $row_height
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
if {$ring_offset + 2 * $ring_width + $ring_spacing >= [um $margin_x] - 1.0} {
  fail "the power ring does not fit in the side margin of [um $margin_x] um"
}
step "floorplan of [llength [$block getInsts]] cells in $rows rows of $row_sites sites, die [um $die_width] by [um $die_height] um"
initialize_floorplan -site QuelmSite \
  -die_area [list 0 0 [um $die_width] [um $die_height]] \
  -core_area [list [um $margin_x] [um $margin_y] [um [expr {$margin_x + $core_width}]] [um [expr {$margin_y + $core_height}]]]

# Check the core origin that the tracks rely on
set core [$block getCoreArea]
if {[$core xMin] != $margin_x || [$core yMin] != $margin_y} {
  fail "the core moved to ([um [$core xMin]], [um [$core yMin]]), off the pin grid"
}

# Check that the rows alternate, so that neighbours share a rail
set turns {}
foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  lappend turns $y [$row getOrient]
}
set previous ""
foreach {y turn} [lsort -stride 2 -integer -index 0 $turns] {
  if {$turn eq $previous || $turn ni {R0 MX}} {
    fail "the rows do not alternate between R0 and MX: $turns"
  }
  set previous $turn
}
if {[llength $turns] != 2 * $rows} {
  fail "the floorplan has [expr {[llength $turns] / 2}] rows, not $rows"
}

# Lay the tracks
# Metal2 and Metal4 run on the cells' pin grid, site centres at 0.24 um plus
# multiples of 0.48 um. The horizontal layers keep the kit's 0.42 um pitch,
# which divides the row height.
step "tracks"
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# Build the power grid
# The Metal1 rails run out of the rows to a ring in the margin, and the ring's
# Metal4 sides take them down to Metal1. No power via then lands inside a
# cell, where its Metal2 and Metal3 pads would crowd the cells' pins.
step "power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths $ring_width -spacings $ring_spacing -core_offsets $ring_offset
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# Place the I/O pins, each pair side by side
# The groups hold for the second placement after the cells, which refuses
# to be given them again.
step "I/O pins"
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks \
  -group_pins {CLK CLK_N} -group_pins {D D_N} -group_pins {Q Q_N}

# Place the cells
step "global placement"
global_placement -density $utilisation
step "I/O pins again, after the cells"
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
step "detailed placement"
detailed_placement

# Check the placement
step "placement check"
check_placement -verbose
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} {
    fail "[$inst getName] is not placed"
  }
}

# Route
step "global routing"
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations $congestion_iterations -verbose
step "detailed routing, at most $router_iterations iterations"
set drc_report $out/detailed_route.drc
set route_log $out/detailed_route.log
file delete -force $drc_report $route_log
tee -file $route_log [list detailed_route -output_drc $drc_report -droute_end_iter $router_iterations -or_seed $router_seed -verbose 1]

# Count the router's violations
# The router writes its report even when it is empty, so a missing report
# means that it did not finish.
if {![file exists $drc_report]} {
  fail "the detailed router wrote no violation report"
}
set stream [open $drc_report]
set report [read $stream]
close $stream
set violations [regexp -all -line {^\s*violation type:} $report]
if {$violations == 0 && [string trim $report] ne ""} {
  fail "$drc_report holds text but no violation type line"
}

# Count the pins that the router found no access to
set stream [open $route_log]
set text [read $stream]
close $stream
if {![regexp {#stdCellPinNoAp\s*=\s*(\d+)} $text -> no_access] || ![regexp {#macroNoAp\s*=\s*(\d+)} $text -> macro_no_access]} {
  fail "the router's log gives no pin access counts"
}
set no_access [expr {$no_access + $macro_no_access}]
set final_violations [regexp -all -inline {Number of violations = (\d+)} $text]
if {$final_violations eq ""} {
  fail "the router's log gives no violation count"
}
set logged_violations [lindex $final_violations end]

# Take the router's last wire length and find nets with no wire
set lengths [regexp -all -inline -line {^Total wire length = ([0-9.]+) um} $text]
if {$lengths eq ""} {
  fail "the router's log gives no wire length"
}
set wire_length [lindex $lengths end]
set unrouted {}
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND} && [$net getWire] == "NULL"} {
    lappend unrouted [$net getName]
  }
}

# Write the views
step "writing the database and the DEF"
write_db $out/$design.odb
write_def $out/$design.def
stamp $out/$design.def

# Merge the GDS and check its nets
step "merging the GDS"
set gds $out/$design.gds
if {[catch {exec $python block/merge_gds.py $out/$design.def --cells {*}$cells --lef $cell_lef --site lef/quelm_site.lef --gds $cell_gds -o $gds >@ stdout 2>@ stderr}]} {
  fail "the GDS merge failed"
}
step "checking every net of the merged GDS"
set status [catch {exec $python block/check_nets.py $gds $out/$design.def --cells {*}$cells --lef $cell_lef 2>@ stderr} nets_report]
puts $nets_report
if {![regexp {open nets (\d+), unreached pins (\d+), shorts (\d+)} $nets_report -> open_nets unreached shorts]} {
  fail "the net check gave no counts"
}

# Summarise
set seconds [expr {[clock seconds] - $started}]
puts [format "=== block: %d cells, %d rows, die %.2f by %.2f um, wire length %s um, violations %d, unreached pins %d, open nets %d, shorts %d, %d s" \
  [llength [$block getInsts]] $rows [um $die_width] [um $die_height] $wire_length $violations $unreached $open_nets $shorts $seconds]

# Stop on any fault
set faults {}
if {$violations != 0 || $logged_violations != 0} {
  lappend faults "$violations violations in $drc_report, $logged_violations in the router's last count"
}
if {$no_access != 0} {
  lappend faults "$no_access pins without an access point"
}
if {[llength $unrouted]} {
  lappend faults "unrouted nets [join $unrouted {, }]"
}
if {$status != 0 || $open_nets != 0 || $unreached != 0 || $shorts != 0} {
  lappend faults "$open_nets open nets, $unreached unreached pins, $shorts shorts"
}
if {[llength $faults]} {
  fail [join $faults "; "]
}
