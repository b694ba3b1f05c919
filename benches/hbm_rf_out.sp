* Kagrel HBM zaps of rf_out against vss and vdd, both polarities, unpowered macro in its package
.include benches/kagrel_hbm.inc
.control
set hbm_group = rf_out
.endc
.include benches/kagrel_hbm_zaps.inc
.end
