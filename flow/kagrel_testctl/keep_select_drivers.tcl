# SELECT DRIVERS
# The three buf_2 select drivers drive the lines to the analog mux and detector, so they and
# their nets are marked dont_touch. Without the mark, remove_buffers at global placement takes
# all three, and buffer_ports then puts a clkdlybuf4s15_1 of its own on each select port.
# The bypass buf_4 and inv_2 are marked too, so that the switches get the cells the analog
# benches simulate.
set block [ord::get_db_block]
set drivers {}
foreach name {bias_driver detector_driver enable_driver bypass_driver bypass_inverter} {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "select driver $name not found in the synthesised netlist"
  }
  lappend drivers $inst
}
set selects [get_nets {sel_bias sel_det det_en sel_bypass sel_bypass_n}]
if { [llength $selects] != 5 } {
  error "select nets not found in the synthesised netlist"
}

# SUPPLY PINS
# global_connect skips dont_touch instances and leaves them unpowered, so their supply pins
# are joined to the platform's VDD and VSS here, before the mark.
foreach {net_name type pins} {VDD POWER {VPWR VPB} VSS GROUND {VGND VNB}} {
  set net [$block findNet $net_name]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $net_name]
    $net setSpecial
    $net setSigType $type
  }
  foreach inst $drivers {
    foreach pin $pins {
      [$inst findITerm $pin] connect $net
    }
  }
}

foreach inst $drivers {
  $inst setDoNotTouch 1
}
set_dont_touch $selects
