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
# the address pins lie under the first sites, the decoder end of the word rows
set decoder_sites 48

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
proc make_row {k} {
  odb::dbRow_create $::block ROW_$k $::nb_site [dbu $::margin_x] [dbu [expr {$::margin_y + $k * $::row_height}]] \
    [expr {$k % 2 ? "MX" : "R0"}] HORIZONTAL $::CORE_SITES [dbu $::site]
}
# the periphery rows first, so that tapcell fills only them; the array script places the word rows' taps
for {set k 0} {$k < $PERIPHERY_ROWS} {incr k} { make_row $k }
if {$array_sites != $CORE_SITES} { error "flow: the array script is for $array_sites sites a row, not $CORE_SITES" }

# own tracks: Metal2 and Metal4 on site centres, Metal1, Metal3 and Metal5 on the row's 0.42 um grid; the core
# corner sits half a site off the 0.48 um grid, so the vertical tracks and pins fall on a parent's tracks at offset 0
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

tapcell -distance $tap_distance -tapcell_master nb_tap_1 -endcap_master nb_tap_1
for {set k $PERIPHERY_ROWS} {$k < $rows} {incr k} { make_row $k }

# word rows above the periphery, every cell and tap at its site from the array script
set sorted [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
set widest 0
for {set word 0} {$word < $word_rows} {incr word} {
  set row [lindex $sorted [expr {$PERIPHERY_ROWS + $word}]]
  lassign [$row getOrigin] x y
  foreach entry [lindex $array_rows $word] {
    lassign $entry name master at
    set inst [$block findInst $name]
    if {$master eq "nb_tap_1"} {
      if {$inst ne "NULL"} { error "flow: the netlist already holds $name" }
      set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] $name]
    } elseif {$inst eq "NULL"} {
      error "flow: the netlist has no instance $name"
    } elseif {[[$inst getMaster] getName] ne $master} {
      error "flow: $name is a [[$inst getMaster] getName], not the $master of the array script"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$x + $at * [dbu $site]}] $y
    $inst setPlacementStatus FIRM
    if {$master ne "nb_tap_1"} {
      set widest [expr {max($widest, $at + [[$inst getMaster] getWidth] / [dbu $site])}]
    }
  }
}
puts "flow: the longest word row ends at site $widest of $CORE_SITES, before its end tap"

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

# signal pins on the bottom edge: addresses, CLK and WE at the decoder end, the data pins beside the columns
set decoder {}
set data {}
foreach bterm [$block getBTerms] {
  if {[$bterm getSigType] ne "SIGNAL"} { continue }
  if {[regexp {^(RADDR|WADDR|CLK|WE)} [$bterm getName]]} { lappend decoder [$bterm getName] } else { lappend data [$bterm getName] }
}
set split [expr {$margin_x + $decoder_sites * $site}]
set_io_pin_constraint -region bottom:0-$split -pin_names $decoder
set_io_pin_constraint -region bottom:$split-$die_w -pin_names $data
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
filler_placement nb_fill_1
check_placement -verbose

set_routing_layers -signal Metal2-Metal5
global_route -verbose
file delete -force $OUT/5_route_drc.rpt
detailed_route -output_drc $OUT/5_route_drc.rpt -verbose 1 -droute_end_iter 12

puts "flow: $TOP die [format %.2f $die_w] x [format %.2f $die_h] um, [format %.1f [expr {$die_w * $die_h}]] um2, $rows rows"
write_routed $OUT/5_route_drc.rpt $OUT $ABSTRACT
