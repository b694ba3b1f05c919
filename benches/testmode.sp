* Kagrel test modes loaded by the controller, test pin read at DC in each
.include benches/kagrel_controller.inc

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Rsource port1 0 50
Rload port2 0 50

* TESTER PATTERN
* nine 400 ns blocks after a 40 ns reset, each a word or a reset and then a settled pin
.model tester_pattern d_source(input_file="$ROOT/tests/cases/testmode_tester.txt")
Apattern [pattern_data pattern_load pattern_reset] tester_pattern

.control
set num_threads=1
save v(test_pin) v(x1.vb) v(x1.det_out) v(det_en) v(supply)
* No tone runs here, so a 2 ns step limit serves: against 0.5 ns it moved no reading by
* more than 3 uV at any corner
tran 0.1n 3640n 0 2n

* READINGS
* The pin is read over the 50 ns before each block ends and held against the source that
* the loaded mode selects: vss (0 V) for normal, vb for the bias monitor, det_out for the
* detector. The three sit hundreds of mV apart, so 50 mV leaves no doubt about the mode.
* code 0 is normal, 1 the bias monitor and 2 the detector, as loaded block by block
let errors = 0
let block = 0
foreach code 1 2 0 2 0 1 0 2 0
  let window_end = 40n + 400n*(block + 1) - 10n
  let window_start = window_end - 50n
  meas tran pin avg v(test_pin) from=$&window_start to=$&window_end
  meas tran vb avg v(x1.vb) from=$&window_start to=$&window_end
  meas tran detector avg v(x1.det_out) from=$&window_start to=$&window_end
  meas tran enable avg v(det_en) from=$&window_start to=$&window_end
  let expected = 0
  if $code = 1
    let expected = vb
  end
  if $code = 2
    let expected = detector
  end
  let pin_mv = 1000*pin
  let error_mv = 1000*(pin - expected)
  echo "block $&block (code $code): pin at $&pin_mv mV, $&error_mv mV from the selected source"
  if abs(error_mv) > 50
    let errors = errors + 1
    echo "block $&block (code $code): the pin does not show the loaded mode"
  end

  * DETECTOR ENABLE
  * det_out is what the pin shows in detector mode, so det_en is read on its own
  let high = v(supply)[0]
  let wrong_enable = enable gt 0.1*high
  if $code = 2
    let wrong_enable = enable lt 0.9*high
  end
  if wrong_enable > 0
    let errors = errors + 1
    echo "block $&block (code $code): det_en at $&enable V"
  end
  let block = block + 1
end
echo "errors = $&errors"
.endc
.end
