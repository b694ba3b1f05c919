* Kagrel HBM zaps of test_pin against vss and vdd, both polarities, unpowered macro in its package
.include benches/kagrel_hbm.inc
.control
set hbm_group = test_pin
.endc
.include benches/kagrel_hbm_zaps.inc
.end
