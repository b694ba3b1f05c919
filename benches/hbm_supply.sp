* Kagrel HBM zaps of vdd against vss and rf_in against rf_out, both polarities, unpowered macro in its package
.include benches/kagrel_hbm.inc
.control
set hbm_group = supply
.endc
.include benches/kagrel_hbm_zaps.inc
.end
