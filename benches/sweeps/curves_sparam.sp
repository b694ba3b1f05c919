* Kagrel S21 and S11 from 1.5 to 3.5 GHz, whole macro in its package, normal mode
.include benches/kagrel_macro.inc

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50

* MODE SELECTS
* normal mode: every select low
.param bias_level=0 det_level=0 bypass_level=0

.control
set num_threads=1

* WIDE SWEEP
* every 25 MHz, leaving the band to the finer sweep below; each figure is named by its
* frequency in MHz
sp lin 81 1.5e9 3.5e9
let index = 0
while index < length(frequency)
  let mhz = floor(real(frequency[index])/1e6 + 0.5)
  if (mhz < 2400) | (mhz > 2480)
    let s21 = db(S_2_1[index])
    let s11 = db(S_1_1[index])
    echo "s21_db_$&mhz = $&s21"
    echo "s11_db_$&mhz = $&s11"
  end
  let index = index + 1
end

* IN BAND
sp lin 9 2.40e9 2.48e9
let index = 0
while index < length(frequency)
  let mhz = floor(real(frequency[index])/1e6 + 0.5)
  let s21 = db(S_2_1[index])
  let s11 = db(S_1_1[index])
  echo "s21_db_$&mhz = $&s21"
  echo "s11_db_$&mhz = $&s11"
  let index = index + 1
end
.endc
.end
