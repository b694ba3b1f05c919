* Kagrel HBM positive zaps of every pin to vss, unpowered macro in its package
.include benches/kagrel_hbm.inc
.control
set hbm_group = pos_vss
.endc
.include benches/kagrel_hbm_zaps.inc
.end
