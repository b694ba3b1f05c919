* Kagrel HBM zaps of rf_in against vss and vdd, both polarities, unpowered macro in its package
.include benches/kagrel_hbm.inc
.control
set hbm_group = rf_in
.endc
.include benches/kagrel_hbm_zaps.inc
.end
