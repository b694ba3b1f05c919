.include kagrel_lna.spice
.include kagrel_bias.spice
.include kagrel_esd_pad.spice
.include kagrel_esd_clamp.spice
.include kagrel_rc_clamp.spice
.include kagrel_bypass.spice

.subckt kagrel_core rf_in gate src drain rf_out iref vb sel_bypass sel_bypass_n vdd vss
XLNA gate src drain rf_out iref sel_bypass vdd vss kagrel_lna
XBYPASS rf_in rf_out drain sel_bypass sel_bypass_n vdd vss kagrel_bypass
XBIAS iref gate vb vss kagrel_bias
XESDIN rf_in vdd vss kagrel_esd_pad
XESDOUT rf_out vdd vss kagrel_esd_pad
XESDIREF iref vdd vss kagrel_esd_pad
XCLAMP vdd vss kagrel_esd_clamp
XRCCLAMP vdd vss kagrel_rc_clamp
.ends kagrel_core
