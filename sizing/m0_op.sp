Kagrel M0 and M1 at their bias, the ESD pads and the detector's load, small-signal at 2.44 GHz
.include build/sizing/kagrel_lna_devices.spice
.include cells/kagrel_bias.spice
.include cells/kagrel_bypass.spice

* BIAS AS IN THE CELL
* The stack runs from the bias cell and the bench current, with the cascode gate on the
* iref node as XRCAS feeds it and both bodies at vss, so M0 and M1 sit at the cell's own
* operating point.
Vsupply supply 0 dc {vdd}
Iref supply iref dc 100u
Riref supply iref 1meg
Xbias iref gate vb 0 kagrel_bias
* the test mux's meter dummy, or the meter itself, loads vb in every mode
Rmeter vb 0 1meg
XSTACK0 mid gate 0 0 kagrel_m0
XSTACK1 supply iref mid 0 kagrel_m1
* the corner's temperature is read back from this resistor
Rtemp supply 0 1meg

* M0 ALONE
* every terminal, the body too, on a source of its own
Vy0g g0 0 dc 0.8 ac 0
Vy0d d0 0 dc 0.9 ac 0
Vy0s s0 0 dc 0 ac 0
Vy0b b0 0 dc 0 ac 0
XDEV0 d0 g0 s0 b0 kagrel_m0
Hsense nout 0 Vy0d 1

* M1 ALONE
Vy1g g1 0 dc {vdd} ac 0
Vy1d d1 0 dc {vdd} ac 0
Vy1s s1 0 dc 0.9 ac 0
Vy1b b1 0 dc 0 ac 0
XDEV1 d1 g1 s1 b1 kagrel_m1

* CASCODE STACK
Vstack drain_b 0 dc {vdd} ac 0
Vstack_gate gate_b 0 dc 0.8
Vstack_cas cas_b 0 dc 1.2
XSTACK0B mid_b gate_b 0 0 kagrel_m0
XSTACK1B drain_b cas_b mid_b 0 kagrel_m1

* ESD PADS AT RF_IN AND THE TAP
* each pad has rail sources of its own, so its junctions to vdd and to vss are read apart
Vpad_in pad_in 0 dc 0.8 ac 0
Vin_vdd in_vdd 0 dc {vdd} ac 0
Vin_vss in_vss 0 dc 0 ac 0
Xesd_in pad_in in_vdd in_vss kagrel_esd_pad
Vpad_tap pad_tap 0 dc {vdd/2} ac 0
Vtap_vdd tap_vdd 0 dc {vdd} ac 0
Vtap_vss tap_vss 0 dc 0 ac 0
Xesd_tap pad_tap tap_vdd tap_vss kagrel_esd_pad

* BYPASS CELL IN NORMAL MODE
* the switch path and the drain hold, with the select low and its complement high, each end on a source of its
* own at its level in the cell
Vbyp_in byp_in 0 dc 0.8 ac 0
Vbyp_tap byp_tap 0 dc {vdd/2} ac 0
Vbyp_drain byp_drain 0 dc {vdd} ac 0
Vbyp_vdd byp_vdd 0 dc {vdd} ac 0
Vbyp_vss byp_vss 0 dc 0 ac 0
Xbypass byp_in byp_tap byp_drain byp_vss byp_vdd byp_vdd byp_vss kagrel_bypass

* KIT PASSIVES
* one MIM capacitor and one poly resistor, so the script can scale its own at this corner
Vmim mim 0 dc 0 ac 0
Xmim mim 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
Vpoly poly 0 dc 1 ac 0
Xpoly poly 0 0 sky130_fd_pr__res_high_po_2p85 l=5

* DETECTOR IN NORMAL MODE
* its drain port at the tank's DC level
Vdet_drain det_drain 0 dc {vdd} ac 0
Xdet det_drain 0 det_out supply 0 kagrel_detector

.control
set num_threads=1
set op_file = m0_op.txt
set sep = "_"
set re = "_re"
set im = "_im"

* BIAS FROM THE MIRROR
op
let temp_c = @rtemp[temp]
let supply = v(supply)
let vgs_value = v(gate)
let vmid_value = v(mid)
let vcas_value = v(iref)
echo "temp_c = $&temp_c" > $op_file
echo "supply = $&supply" >> $op_file
echo "vgs = $&vgs_value" >> $op_file
echo "vmid = $&vmid_value" >> $op_file
echo "vcas = $&vcas_value" >> $op_file
set temp_text = "$&temp_c"
alter Vy0g dc = vgs_value
alter Vy0d dc = vmid_value
alter Vy1g dc = vcas_value
alter Vy1s dc = vmid_value
alter Vstack_gate dc = vgs_value
alter Vstack_cas dc = vcas_value
alter Vpad_in dc = vgs_value
alter Vbyp_in dc = vgs_value

op
let gm = @m.xdev0.xm0.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xdev0.xm0.msky130_fd_pr__nfet_01v8[gds]
let id = @m.xdev0.xm0.msky130_fd_pr__nfet_01v8[id]
let vth = @m.xdev0.xm0.msky130_fd_pr__nfet_01v8[vth]
let gm1 = @m.xdev1.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.xdev1.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let id1 = @m.xdev1.xm1.msky130_fd_pr__nfet_01v8[id]
set gm_text = "$&gm"
echo "id = $&id" >> $op_file
echo "gm = $&gm" >> $op_file
echo "gds = $&gds" >> $op_file
echo "vth = $&vth" >> $op_file
echo "id1 = $&id1" >> $op_file
echo "gm1 = $&gm1" >> $op_file
echo "gmb1 = $&gmb1" >> $op_file
let poly_res = -1/i(Vpoly)
echo "poly_res = $&poly_res" >> $op_file
let id_ma = 1000*id
echo "m0_id_ma = $&id_ma"

* Y-PARAMETERS OF M0 (y0) AND M1 (y1)
* yK_IJ is the current into terminal I for 1 V on terminal J, every other terminal
* held at AC ground
foreach device y0 y1
  foreach drive g d s b
    alter v$device$drive acmag = 1
    ac lin 1 2.44e9 2.44e9
    foreach into g d s b
      let y = -i(v$device$into)
      let y_re = real(y)
      let y_im = imag(y)
      echo "$device$sep$into$drive$re = $&y_re" >> $op_file
      echo "$device$sep$into$drive$im = $&y_im" >> $op_file
    end
    alter v$device$drive acmag = 0
  end
end
alter Vy0g acmag = 1
ac lin 1 2.44e9 2.44e9
let cgg = imag(-i(Vy0g))/(2*pi*2.44e9)
let gm_ac = real(-i(Vy0d))
echo "cgg = $&cgg" >> $op_file
echo "gm_ac = $&gm_ac" >> $op_file
alter Vy0g acmag = 0
alter Vy0d acmag = 1
ac lin 1 2.44e9 2.44e9
let cgd = imag(i(Vy0g))/(2*pi*2.44e9)
echo "cgd = $&cgd" >> $op_file
alter Vy0d acmag = 0

* CASCODE FROM ITS DRAIN
alter Vstack acmag = 1
ac lin 1 2.44e9 2.44e9
let cd1 = imag(-i(Vstack))/(2*pi*2.44e9)
let gd1 = real(-i(Vstack))
echo "cd1 = $&cd1" >> $op_file
echo "gd1 = $&gd1" >> $op_file
alter Vstack acmag = 0

* ESD JUNCTIONS
* a branch's admittance is the current that its rail source takes in
alter Vpad_in acmag = 1
alter Vpad_tap acmag = 1
ac lin 1 2.44e9 2.44e9
let cesd_in_vss = imag(i(Vin_vss))/(2*pi*2.44e9)
let gesd_in_vss = real(i(Vin_vss))
let cesd_in_vdd = imag(i(Vin_vdd))/(2*pi*2.44e9)
let gesd_in_vdd = real(i(Vin_vdd))
let cesd_tap_vss = imag(i(Vtap_vss))/(2*pi*2.44e9)
let gesd_tap_vss = real(i(Vtap_vss))
let cesd_tap_vdd = imag(i(Vtap_vdd))/(2*pi*2.44e9)
let gesd_tap_vdd = real(i(Vtap_vdd))
echo "cesd_in_vss = $&cesd_in_vss" >> $op_file
echo "gesd_in_vss = $&gesd_in_vss" >> $op_file
echo "cesd_in_vdd = $&cesd_in_vdd" >> $op_file
echo "gesd_in_vdd = $&gesd_in_vdd" >> $op_file
echo "cesd_tap_vss = $&cesd_tap_vss" >> $op_file
echo "gesd_tap_vss = $&gesd_tap_vss" >> $op_file
echo "cesd_tap_vdd = $&cesd_tap_vdd" >> $op_file
echo "gesd_tap_vdd = $&gesd_tap_vdd" >> $op_file
alter Vpad_in acmag = 0
alter Vpad_tap acmag = 0

* BYPASS CELL
* Driving rf_in with the tap held gives the shunt at rf_in and the term through to the
* tap; the tap's shunt is what its source takes less that term. The drain's shunt returns
* to both rails, which are one AC ground here.
alter Vbyp_in acmag = 1
ac lin 1 2.44e9 2.44e9
let ybyp_in = -i(Vbyp_in)
let ybyp_through = i(Vbyp_tap)
let cbyp_through = imag(ybyp_through)/(2*pi*2.44e9)
let gbyp_through = real(ybyp_through)
let cbyp_in = imag(ybyp_in - ybyp_through)/(2*pi*2.44e9)
let gbyp_in = real(ybyp_in - ybyp_through)
echo "cbyp_in = $&cbyp_in" >> $op_file
echo "gbyp_in = $&gbyp_in" >> $op_file
echo "cbyp_through = $&cbyp_through" >> $op_file
echo "gbyp_through = $&gbyp_through" >> $op_file
set through_re = "$&gbyp_through"
set through_im = "$&cbyp_through"
alter Vbyp_in acmag = 0
alter Vbyp_tap acmag = 1
ac lin 1 2.44e9 2.44e9
let ybyp_tap = -i(Vbyp_tap)
let cbyp_tap = imag(ybyp_tap)/(2*pi*2.44e9) - $through_im
let gbyp_tap = real(ybyp_tap) - $through_re
echo "cbyp_tap = $&cbyp_tap" >> $op_file
echo "gbyp_tap = $&gbyp_tap" >> $op_file
alter Vbyp_tap acmag = 0
alter Vbyp_drain acmag = 1
ac lin 1 2.44e9 2.44e9
let ybyp_drain = -i(Vbyp_drain)
let cbyp_drain = imag(ybyp_drain)/(2*pi*2.44e9)
let gbyp_drain = real(ybyp_drain)
echo "cbyp_drain = $&cbyp_drain" >> $op_file
echo "gbyp_drain = $&gbyp_drain" >> $op_file
alter Vbyp_drain acmag = 0

* MIM CAPACITANCE
alter Vmim acmag = 1
ac lin 1 2.44e9 2.44e9
let mim_cap = imag(-i(Vmim))/(2*pi*2.44e9)
echo "mim_cap = $&mim_cap" >> $op_file
alter Vmim acmag = 0

* DETECTOR LOAD
alter Vdet_drain acmag = 1
ac lin 1 2.44e9 2.44e9
let cdet_drain = imag(-i(Vdet_drain))/(2*pi*2.44e9)
let gdet_drain = real(-i(Vdet_drain))
echo "cdet_drain = $&cdet_drain" >> $op_file
echo "gdet_drain = $&gdet_drain" >> $op_file
alter Vdet_drain acmag = 0

* DRAIN NOISE WITH THE GATE SHORTED
noise v(nout) Vy0g lin 1 2.44e9 2.44e9
let sid = onoise_spectrum^2
let gamma_eff = sid/(4*1.380649e-23*(273.15 + $temp_text)*$gm_text)
echo "sid = $&sid" >> $op_file
echo "gamma_eff = $&gamma_eff" >> $op_file
.endc
.end
