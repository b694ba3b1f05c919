* Kagrel detector filter corner at the test pin, 10 dB tone steps up and down
.include benches/kagrel_macro.inc

* TONE
* -30 dBm available, up to -20 dBm at 40 ns and back at 80 ns, 1 ns edges
.param emf_low={2*sqrt(2*50*1e-3*pwr(10, -30/10))}
.param emf_high={2*sqrt(2*50*1e-3*pwr(10, -20/10))}
Venvelope envelope 0 pwl(0 {emf_low} 40n {emf_low} 41n {emf_high} 80n {emf_high} 81n {emf_low})
Btone tone 0 v=v(envelope)*sin(2*pi*2.44e9*time)

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Rsource tone port1 50
Rload port2 0 50

* MODE SELECTS
* detector mode: sel_det and det_en high, sel_bias low
.param bias_level=0 det_level={vdd} bypass_level=0

* PIN PROBE
* A buffered copy of the pin through two 0.2 ns poles removes the tone's ripple without
* loading the pin. Its own 10 to 90% time is 0.7 ns, far below the corner's.
Eprobe probe 0 test_pin 0 1
Rfilter1 probe filter1 1k
Cfilter1 filter1 0 0.2p
Efilter filter1_copy 0 filter1 0 1
Rfilter2 filter1_copy filtered 1k
Cfilter2 filtered 0 0.2p

.control
set num_threads=1
save v(filtered)
tran 5p 120n 0 5p

* SETTLED LEVELS
* 24 whole periods (9.836 ns) before each edge and at the end, with the 24 before them
* as a check that each level has settled
meas tran low_start avg v(filtered) from=20.328n to=30.164n
meas tran low_before avg v(filtered) from=30.164n to=40n
meas tran high_early avg v(filtered) from=60.328n to=70.164n
meas tran high avg v(filtered) from=70.164n to=80n
meas tran low_early avg v(filtered) from=100.328n to=110.164n
meas tran low_after avg v(filtered) from=110.164n to=120n
let step_rise_mv = 1000*(high - low_before)
let step_fall_mv = 1000*(high - low_after)
let settle_before_mv = 1000*(low_before - low_start)
let settle_high_mv = 1000*(high - high_early)
let settle_low_mv = 1000*(low_after - low_early)

* THRESHOLDS
let rise_10 = low_before + 0.1*(high - low_before)
let rise_90 = low_before + 0.9*(high - low_before)
let fall_90 = low_after + 0.9*(high - low_after)
let fall_10 = low_after + 0.1*(high - low_after)
set rise_10 = "$&rise_10"
set rise_90 = "$&rise_90"
set fall_90 = "$&fall_90"
set fall_10 = "$&fall_10"

* EDGES
meas tran t_rise_10 when v(filtered)=$rise_10 rise=1 from=40n to=80n
meas tran t_rise_90 when v(filtered)=$rise_90 rise=1 from=40n to=80n
meas tran t_fall_90 when v(filtered)=$fall_90 fall=1 from=80n to=120n
meas tran t_fall_10 when v(filtered)=$fall_10 fall=1 from=80n to=120n
let rise_ns = 1e9*(t_rise_90 - t_rise_10)
let fall_ns = 1e9*(t_fall_10 - t_fall_90)
let corner_rise_mhz = 350/rise_ns
let corner_fall_mhz = 350/fall_ns
let corner_mhz = min(corner_rise_mhz, corner_fall_mhz)

echo "low_before_v = $&low_before"
echo "high_v = $&high"
echo "low_after_v = $&low_after"
echo "step_rise_mv = $&step_rise_mv"
echo "step_fall_mv = $&step_fall_mv"
echo "settle_before_mv = $&settle_before_mv"
echo "settle_high_mv = $&settle_high_mv"
echo "settle_low_mv = $&settle_low_mv"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"

* The corner is printed only from a step of 5 mV or more, which clears the residual ripple,
* and from levels that moved by under 2% of the step between their two windows. A slower
* detector would otherwise be timed against a level that it has not reached yet.
let settle_worst_mv = max(abs(settle_before_mv), max(abs(settle_high_mv), abs(settle_low_mv)))
let step_least_mv = min(step_rise_mv, step_fall_mv)
if step_least_mv < 5
  echo "error: the tone step moved the test pin by less than 5 mV"
else
  if settle_worst_mv > 0.02*step_least_mv
    echo "error: a level was still moving by more than 2% of the step"
  else
    echo "corner_rise_mhz = $&corner_rise_mhz"
    echo "corner_fall_mhz = $&corner_fall_mhz"
    echo "corner_mhz = $&corner_mhz"
  end
end
.endc
.end
