* Kagrel gain after the bypass pin toggles both ways, whole macro in its package on a -30 dBm tone
.include benches/kagrel_board.inc

* SUPPLY AND PORTS
Vdd supply 0 {vdd}
Rload port2 0 50

* TONE BURSTS
* The tone is on only in bursts of 30 periods (12.3 ns) with two-period ramps, so that the
* simulator takes long steps between them. The envelope's corners are breakpoints. 20 mV of
* emf is -30 dBm. A burst starts before the first edge (the final value of the second
* edge), 500 ns after the first edge, before the second edge (the final value of the first
* edge), and 100, 200, 300, 400 and 500 ns after the second edge.
Venvelope envelope 0 pwl(0 0 80n 0 80.8197n 1 91.4754n 1 92.2951n 0 600n 0 600.8197n 1 611.4754n 1 612.2951n 0 1180n 0 1180.8197n 1 1191.4754n 1 1192.2951n 0 1400n 0 1400.8197n 1 1411.4754n 1 1412.2951n 0 1500n 0 1500.8197n 1 1511.4754n 1 1512.2951n 0 1600n 0 1600.8197n 1 1611.4754n 1 1612.2951n 0 1700n 0 1700.8197n 1 1711.4754n 1 1712.2951n 0 1800n 0 1800.8197n 1 1811.4754n 1 1812.2951n 0)
Bsig sig 0 v={0.02*v(envelope)*sin(2*pi*2.44e9*time)}
Rsource sig port1 50

* SELECTS
* The AGC drives bypass through 100 ohm with 2 ns edges, high from 100 ns to 1300 ns.
Vbias bias_drv 0 0
Vdet det_in 0 0
Rdet det_in det_drv 100
Renable det_in enable_drv 100
Vbypass bypass_source 0 pwl(0 0 100n 0 102n {vdd} 1300n {vdd} 1302n 0)
Rbypass bypass_source bypass_drv 100

.option trtol=1

.control
set num_threads=1
save v(port2) v(gate) v(envelope)
tran 5p 1815n 0 1n

* BURST GAINS
* each read over the last 20 periods (8.197 ns) of its burst, against the -30 dBm tone
let starts = vector(8)
let starts[0] = 80e-9
let starts[1] = 600e-9
let starts[2] = 1180e-9
let starts[3] = 1400e-9
let starts[4] = 1500e-9
let starts[5] = 1600e-9
let starts[6] = 1700e-9
let starts[7] = 1800e-9
let gains = vector(8)
let k = 0
while k < 8
  let t2 = starts[k] + 30/2.44e9 - 2/2.44e9
  let t1 = t2 - 20/2.44e9
  meas tran vrms rms v(port2) from=$&t1 to=$&t2
  let gains[k] = 10*log10(vrms^2/50/1e-6)
  let k = k + 1
end
let gain_normal_db = gains[0]
let gain_bypass_db = gains[2]
echo "gain_normal_db = $&gain_normal_db"
echo "gain_bypass_db = $&gain_bypass_db"

* SETTLING
* error against the final value 500 ns after each edge
let error_enter_db = abs(gains[1] - gains[2])
let error_leave_db = abs(gains[7] - gains[0])
let settle_error_db = max(error_enter_db, error_leave_db)
echo "error_enter_db = $&error_enter_db"
echo "error_leave_db = $&error_leave_db"
echo "settle_error_db = $&settle_error_db"
* the first of the bursts 100 to 500 ns after the second edge from which every later one is
* within 1 dB, with 600 ns standing for none
let settle_leave_ns = 600
let k = 7
while k > 2
  if abs(gains[k] - gains[0]) <= 1
    let settle_leave_ns = (k - 2)*100
  else
    let k = 0
  end
  let k = k - 1
end
echo "settle_leave_ns = $&settle_leave_ns"
meas tran gate_leave avg v(gate) from=1795n to=1800n
meas tran gate_before avg v(gate) from=70n to=80n
let gate_error_mv = 1e3*(gate_leave - gate_before)
echo "gate_error_mv = $&gate_error_mv"
.endc
.end
