# place and route of the register file on nb_site; settings come from flow/Makefile
foreach name {TECH_LEF LIB_LEFS NETLIST ARRAY TOP OUT ABSTRACT PERIPHERY_ROWS CORE_SITES THREADS} {
  if {![info exists ::env($name)]} { error "flow: $name is not set" }
  set $name $::env($name)
}

# floorplan, in um
set site 0.48
set row_height 3.36
set margin_x 0.72
set margin_y 0.84
set stripe_width 1.20
set stripe_pitch 19.20
set strap_pitch 16.80
set tap_distance 18

source [file join [file dirname [info script]] route_drc.tcl]

set_thread_count $THREADS
read_lef $TECH_LEF
foreach lef $LIB_LEFS { read_lef $lef }
read_verilog $NETLIST
link_design $TOP
source $ARRAY

set word_rows [llength $array_rows]
set rows [expr {$word_rows + $PERIPHERY_ROWS}]
set core_w [expr {$CORE_SITES * $site}]
set core_h [expr {$rows * $row_height}]
set die_w [expr {$core_w + 2 * $margin_x}]
set die_h [expr {$core_h + 2 * $margin_y}]
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc dbu {um} { expr {round($um * $::dbu)} }
# rows made here, since initialize_floorplan puts the core on a whole row height and the edge rails would stick out
$block setDieArea [odb::new_Rect 0 0 [dbu $die_w] [dbu $die_h]]
$block setCoreArea [odb::new_Rect [dbu $margin_x] [dbu $margin_y] [dbu [expr {$margin_x + $core_w}]] [dbu [expr {$margin_y + $core_h}]]]
foreach lib [[ord::get_db] getLibs] {
  if {[$lib findSite nb_site] ne "NULL"} { set nb_site [$lib findSite nb_site] }
}
for {set k 0} {$k < $rows} {incr k} {
  odb::dbRow_create $block ROW_$k $nb_site [dbu $margin_x] [dbu [expr {$margin_y + $k * $row_height}]] \
    [expr {$k % 2 ? "MX" : "R0"}] HORIZONTAL $CORE_SITES [dbu $site]
}

# own tracks: Metal2 and Metal4 on site centres, Metal1, Metal3 and Metal5 on the row's 0.42 um grid; the core
# corner sits half a site off the 0.48 um grid, so the vertical tracks and pins fall on a parent's tracks at offset 0
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

tapcell -distance $tap_distance -tapcell_master nb_tap_1 -endcap_master nb_tap_1

# array rows above the periphery; each cell goes to the first free sites after the one before it, past any tap
set sorted [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
set taps {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "nb_tap_1"} {
    set box [$inst getBBox]
    dict lappend taps [$box yMin] [list [$box xMin] [$box xMax]]
  }
}

set widest 0
for {set word 0} {$word < $word_rows} {incr word} {
  set row [lindex $sorted [expr {$PERIPHERY_ROWS + $word}]]
  lassign [$row getOrigin] x y
  set end [[$row getBBox] xMax]
  set here [expr {[dict exists $taps $y] ? [dict get $taps $y] : {}}]
  foreach name [lindex $array_rows $word] {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "flow: the netlist has no instance $name" }
    set width [[$inst getMaster] getWidth]
    set moved 1
    while {$moved} {
      set moved 0
      foreach tap $here {
        lassign $tap left right
        if {$x < $right && $x + $width > $left} { set x $right; set moved 1 }
      }
    }
    if {$x + $width > $end} { error "flow: row $word is full at $name; raise CORE_SITES" }
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    set x [expr {$x + $width}]
  }
  set widest [expr {max($widest, ($x - [lindex [$row getOrigin] 0]) / [dbu $site])}]
}
puts "flow: the longest word row, with its taps, takes $widest of $CORE_SITES sites"

# supply: Metal1 rails, Metal4 stripes across them and Metal5 straps across those, which are the macro's pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width $stripe_width -pitch $stripe_pitch -offset [expr {$stripe_pitch / 4}]
add_pdn_stripe -grid core -layer Metal5 -width $stripe_width -pitch $strap_pitch -offset [expr {$strap_pitch / 4}]
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# signal pins on the bottom edge, beside the periphery
set signals {}
foreach bterm [$block getBTerms] {
  if {[$bterm getSigType] eq "SIGNAL"} { lappend signals [$bterm getName] }
}
set_io_pin_constraint -region bottom:* -pin_names $signals
# no pin under a stripe, whose via stack down to the rail leaves no room for the pin's wire
set excluded {}
foreach net {VDD VSS} {
  foreach swire [[$block findNet $net] getSWires] {
    foreach box [$swire getWires] {
      if {![$box isVia] && [[$box getTechLayer] getName] eq "Metal4"} {
        lappend excluded -exclude [format "bottom:%.2f-%.2f" [expr {[$box xMin] / double($dbu) - 1.0}] [expr {[$box xMax] / double($dbu) + 1.0}]]
      }
    }
  }
}
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96 {*}$excluded

global_placement -density 0.65 -skip_io
detailed_placement
check_placement -verbose
filler_placement {nb_fill_2 nb_fill_1}
check_placement -verbose

set_routing_layers -signal Metal2-Metal5
global_route -verbose
file delete -force $OUT/5_route_drc.rpt
detailed_route -output_drc $OUT/5_route_drc.rpt -verbose 1 -droute_end_iter 12

write_db $OUT/6_final.odb
write_def $OUT/6_final.def
write_verilog $OUT/6_final.v
write_abstract_lef -bloat_occupied_layers $ABSTRACT
set file [open $ABSTRACT]
set text [read $file]
close $file
set file [open $ABSTRACT w]
puts -nonewline $file "# generated by flow/rf.tcl (OpenROAD write_abstract_lef); do not edit\n$text"
close $file

puts "flow: $TOP die [format %.2f $die_w] x [format %.2f $die_h] um, [format %.1f [expr {$die_w * $die_h}]] um2, $rows rows"
check_route $OUT/5_route_drc.rpt
