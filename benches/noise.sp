* Kagrel noise figure at 2.44 GHz, whole macro in its package, normal mode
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
noise v(port2) Vsig lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"
.endc
.end
