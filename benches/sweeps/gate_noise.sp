* Kagrel noise figure with Rb as drawn and ten times larger, and with M0 gate resistance shorted
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
* Both port resistors are noiseless, so the input-referred noise is the macro's alone and the
* noise figure is referred to a 50 ohm source at 290 K whatever the corner's temperature.
Vdd supply 0 {vdd}
Vsig sig 0 dc 0 ac 1
Rsource sig port1 50 noisy=0
Rload port2 0 50 noisy=0

* MODE SELECTS
* normal mode: every select low
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1

* RB AS DRAWN
noise v(port2) Vsig lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"
set nf_drawn = "$&nf_db"

* RB TIMES TEN
* only the body is scaled, and the heads are a few hundred ohms of about 31 kohm
let rbody = @r.x1.xcore.xbias.xrb.x0.rbody[resistance]
let rbody_large = 10*rbody
set rbody_drawn = "$&rbody"
alter @r.x1.xcore.xbias.xrb.x0.rbody[resistance] = $&rbody_large
noise v(port2) Vsig lin 1 2.44e9 2.44e9
setplot noise2
let nf_large_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_change_db = $nf_drawn - nf_large_db
echo "nf_large_db = $&nf_large_db"
echo "nf_change_db = $&nf_change_db"

* GATE RESISTANCE SHORTED
alter @r.x1.xcore.xbias.xrb.x0.rbody[resistance] = $rbody_drawn
alter @r.xpkg.rgate[resistance] = 1e-3
noise v(port2) Vsig lin 1 2.44e9 2.44e9
setplot noise3
let nf_no_rg_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_rg_share_db = $nf_drawn - nf_no_rg_db
echo "nf_no_rg_db = $&nf_no_rg_db"
echo "nf_rg_share_db = $&nf_rg_share_db"
.endc
.end
