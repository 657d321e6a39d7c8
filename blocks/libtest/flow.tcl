proc env_or {name default} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $default
}

proc um {value} {
  return [expr {round($value * $::dbu)}]
}

set here [file dirname [file normalize [info script]]]
set lef_dir [env_or LEF_DIR build/lef]
set out_dir [env_or OUT_DIR build/libtest]
set threads [env_or THREADS 2]
set rows [env_or ROWS 3]
set utilization [env_or UTILIZATION 0.5]
set python [env_or PYTHON python3]
array set template [exec $python $here/numbers.py]
source $here/checks.tcl
file mkdir $out_dir
set_thread_count $threads

# READ
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
  error "FLOW_HOME is not set, so the tech LEF \$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef cannot be read"
}
set tech_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
if {![file exists $tech_lef]} { error "missing $tech_lef, check FLOW_HOME" }
read_lef $tech_lef
foreach cell [list $template(site) mcml_tap mcml_fill_1 mcml_fill_2 mcml_fill_4 mcml_buf_1 mcml_buf_2 mcml_dlat_1 mcml_dfr_1 mcml_sleepbias] {
  set lef $lef_dir/$cell.lef
  if {![file exists $lef]} { error "missing $lef" }
  read_lef $lef
}
read_verilog $here/libtest.v
link_design libtest

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$tech getDbUnitsPerMicron]
set site_w [um $template(site_width)]
set site_h [um $template(height)]
set tap_master [[ord::get_db] findMaster mcml_tap]
set tap_w [$tap_master getWidth]

# FLOORPLAN
# Tap columns stand at both ends of every row and in between, never more than max_slice apart, so that
# every device is within half that distance of a tie. The segments between them hold the netlist at the
# target utilization, and the widest cell must fit in one segment. An odd number of sites per segment
# leaves an odd gap in every row, so that mcml_fill_1 is used as well as the wider fills.
set cell_area 0
set widest 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
  set widest [expr {max($widest, [$master getWidth])}]
}
set inner [expr {$cell_area / $rows / $site_h / $utilization}]
set max_pitch [um $template(max_slice)]
if {$widest + $tap_w > $max_pitch} { error "a cell [expr {double($widest) / $dbu}] um wide leaves no room for taps" }
set segments 1
while 1 {
  set segment_sites [expr {int(ceil(max($inner / $segments, $widest) / $site_w))}]
  set segment_sites [expr {$segment_sites + 1 - $segment_sites % 2}]
  if {$segment_sites * $site_w + $tap_w <= $max_pitch} { break }
  incr segments
}
set core_w [expr {$segments * $segment_sites * $site_w + ($segments + 1) * $tap_w}]
set core_h [expr {$rows * $site_h}]

# The margin holds the supply straps and the pins. It is whole sites wide and one row high, so the core
# stays on the site and track grid.
set margin_x [expr {10 * $site_w}]
set margin_y $site_h
initialize_floorplan -site $template(site) \
  -die_area [list 0 0 [expr {double(2 * $margin_x + $core_w) / $dbu}] [expr {double(2 * $margin_y + $core_h) / $dbu}]] \
  -core_area [list [expr {double($margin_x) / $dbu}] [expr {double($margin_y) / $dbu}] \
    [expr {double($margin_x + $core_w) / $dbu}] [expr {double($margin_y + $core_h) / $dbu}]]

set expect $template(first_row)
foreach row [$block getRows] {
  if {[$row getOrient] ne $expect} { error "row [$row getName] is [$row getOrient], not $expect" }
  set expect [expr {$expect eq "R0" ? "MX" : "R0"}]
}

# TRACKS
# Metal2 and Metal4 sit in the middle of each site, Metal1, Metal3 and Metal5 on the row's track grid.
set pitch $template(track_pitch)
set offset $template(m2_offset)
set m2_pitch $template(m2_pitch)
make_tracks Metal1 -x_offset $offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $pitch
make_tracks Metal2 -x_offset $offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $pitch
make_tracks Metal3 -x_offset $offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $pitch
make_tracks Metal4 -x_offset $offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $pitch
make_tracks Metal5 -x_offset $offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $pitch

# TAPS
# Placed by hand at the same x in every row, so that the taps' full-height VRFN and VRFP straps meet at
# the shared row edges. tapcell could stagger the rows.
set index 0
foreach row [$block getRows] {
  set origin [$row getOrigin]
  for {set column 0} {$column <= $segments} {incr column} {
    set tap [odb::dbInst_create $block $tap_master tap_${index}_$column]
    $tap setOrient [$row getOrient]
    $tap setLocation [expr {[lindex $origin 0] + $column * ($segment_sites * $site_w + $tap_w)}] [lindex $origin 1]
    $tap setPlacementStatus FIRM
  }
  incr index
}

# SUPPLY AND BIAS NETS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VRFN -pin_pattern {^VRFN$}
add_global_connection -net VRFP -pin_pattern {^VRFP$}
global_connect

# VRFN and VRFP join by abutment only, along each row on the cells' Metal3 lines and between rows on
# the tap straps, so both are special nets that neither router touches.
foreach name {VRFN VRFP} {
  [$block findNet $name] setSpecial
}

# IO PINS
place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 2 -min_distance 2

# PLACEMENT
global_placement -density 0.6 -skip_io
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement {mcml_fill_4 mcml_fill_2 mcml_fill_1}
check_placement -verbose

# POWER
# The cells' Metal1 rails meet at the shared row edges. Each rail is carried out of the core to a Metal2
# strap in the margin, VSS on the left and VDD on the right, so no supply wire crosses the cells' own
# Metal2 or Metal3.
set metal1 [$tech findLayer Metal1]
set metal2 [$tech findLayer Metal2]
set via1 [$tech findVia Via1_XX]
set rail_w [um $template(rail_width)]
set strap_w [um 0.8]
set core [$block getCoreArea]
set core_x1 [$core xMin]
set core_x2 [$core xMax]
set core_y1 [$core yMin]
set core_y2 [$core yMax]
set strap_x(VSS) [expr {$core_x1 - 2 * $site_w - $strap_w / 2}]
set strap_x(VDD) [expr {$core_x2 + 2 * $site_w + $strap_w / 2}]
foreach name {VDD VSS} {
  set type [expr {$name eq "VDD" ? "POWER" : "GROUND"}]
  set net [$block findNet $name]
  $net setSpecial
  $net setSigType $type
  set wire($name) [odb::dbSWire_create $net ROUTED]
  set x1 [expr {$strap_x($name) - $strap_w / 2}]
  set x2 [expr {$strap_x($name) + $strap_w / 2}]
  set y1 [expr {$core_y1 - $rail_w / 2}]
  set y2 [expr {$core_y2 + $rail_w / 2}]
  odb::dbSBox_create $wire($name) $metal2 $x1 $y1 $x2 $y2 STRIPE

  set term [odb::dbBTerm_create $net $name]
  $term setSigType $type
  $term setIoType INOUT
  set pin [odb::dbBPin_create $term]
  odb::dbBox_create $pin $metal2 $x1 $y1 $x2 $y2
  $pin setPlacementStatus FIRM
}
for {set edge 0} {$edge <= $rows} {incr edge} {
  set name [expr {($edge % 2 == 0) == ($template(first_row) eq "R0") ? "VSS" : "VDD"}]
  set y [expr {$core_y1 + $edge * $site_h}]
  set x1 [expr {min($core_x1, $strap_x($name) - $strap_w / 2)}]
  set x2 [expr {max($core_x2, $strap_x($name) + $strap_w / 2)}]
  odb::dbSBox_create $wire($name) $metal1 $x1 [expr {$y - $rail_w / 2}] $x2 [expr {$y + $rail_w / 2}] FOLLOWPIN
  foreach dx {-205 205} {
    odb::dbSBox_create $wire($name) $via1 [expr {$strap_x($name) + $dx}] $y STRIPE
  }
}

# ROUTING
set_routing_layers -signal Metal2-Metal4
global_route -verbose
file delete -force $out_dir/drc.rpt
detailed_route -output_drc $out_dir/drc.rpt -verbose 1
check_placement

# ROUTING CHECKS
check_drc_report $out_dir/drc.rpt
foreach name {VRFN VRFP} {
  if {[[$block findNet $name] getWire] ne "NULL"} { error "$name was routed; it must join by abutment" }
}
foreach net [$block getNets] {
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {![$net isSpecial] && $terms > 1 && [$net getWire] eq "NULL"} {
    error "[$net getName] is not routed"
  }
}

write_def $out_dir/libtest.def
write_db $out_dir/libtest.odb
