* Kagrel HBM zaps of iref against vss and vdd, both polarities, unpowered macro in its package
.include benches/kagrel_hbm.inc
.control
set hbm_group = iref
.endc
.include benches/kagrel_hbm_zaps.inc
.end
