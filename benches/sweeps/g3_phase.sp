* Kagrel fundamental gain phasor at -35 and -25 dBm, for the phase of the third-order term
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Vsig sig 0 dc 0 sin(0 {emf} 2.44e9)
.param emf=0.02
Rsource sig port1 50
Rload port2 0 50

* MODE SELECTS
* normal mode: every select low
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1
save v(port2) v(sig)

* PHASORS
* the fundamental of the output against the source emf, by a DFT over 20 periods at the end;
* echo keeps six digits, so the phase's change between the levels is printed in millidegrees
let level = 0
foreach pin -35 -25
  let emf = sqrt(8*50*1e-3*10^($pin/10))
  alterparam emf = $&emf
  reset
  tran 5p 20n 0 5p
  linearize v(port2) v(sig)
  let window = time ge 11.803n
  let omega = 2*pi*2.44e9
  let out_re = mean(v(port2)*cos(omega*time)*window)
  let out_im = mean(v(port2)*sin(omega*time)*window)
  let sig_re = mean(v(sig)*cos(omega*time)*window)
  let sig_im = mean(v(sig)*sin(omega*time)*window)
  let gain_mag = sqrt((out_re^2 + out_im^2)/(sig_re^2 + sig_im^2))
  let gain_deg = (atan(out_im/out_re) - atan(sig_im/sig_re))*180/pi
  echo "gain_mag_$&level = $&gain_mag"
  echo "gain_deg_$&level = $&gain_deg"
  if level eq 0
    set first_plot = $curplot
  else
    let phase_change_mdeg = 1000*(gain_deg - {$first_plot}.gain_deg)
    echo "phase_change_mdeg = $&phase_change_mdeg"
  end
  let level = level + 1
end
.endc
.end
