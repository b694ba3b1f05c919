* ZAPS
* hbm.tcl reads the simulated netlist and writes the ESD devices with their well
* resistance, the group's zaps and the vectors to keep. The kit's body network of each
* ESD device is opened and its junctions reach the body through the drawn well alone.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

shell tclsh $ROOT/benches/hbm.tcl control $hbm_group . hbm_control.cir
source hbm_control.cir
remcirc

let zap = 1
foreach name $hbm_zaps
  alterparam zap_pin = $hbm_zap_pins[$&zap]
  alterparam ground_pin = $hbm_ground_pins[$&zap]
  alterparam zap_kv = $hbm_zap_kv[$&zap]
  reset
  let device = 1
  foreach instance $hbm_devices
    alter $instance rbdb = $hbm_well_ohms[$&device]
    alter $instance rbsb = $hbm_well_ohms[$&device]
    alter $instance rbpd = $hbm_open_ohms
    alter $instance rbps = $hbm_open_ohms
    let device = device + 1
  end
  save $hbm_saves
  tran 0.5n 1u 0 2n uic
  set zap_file = "hbm_$name"
  wrdata $zap_file $hbm_saves
  let zap = zap + 1
end
.endc
