* INPUT DEVICE ALONE
* Diffusion of 90 fingers at 3 um: 45 shared drain strips of 0.58 um, 44 shared
* and 2 end source strips of 0.29 um. Perimeters include the gate edges,
* because the model sets permod to 1.
Vg g 0 dc 0.8 ac 0
Vd d 0 dc 0.7 ac 0
XM0 d g 0 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2
Hsense nout 0 Vd 1

* CASCODE STACK
Vdd drain 0 dc 1.8 ac 0
Vcas cas 0 dc 1.4
Vgb gb 0 dc 0.8
XM0B mid gb 0 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2
XM1 drain cas mid 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2

* ESD PADS AT RF_IN AND THE TAP
.include ../cells/kagrel_esd_pad.spice
Vpad_in pad_in 0 dc 0.8 ac 0
Vpad_tap pad_tap 0 dc 0.9 ac 0
Vesd_dd esd_dd 0 dc 1.8
Xesd_in pad_in esd_dd 0 kagrel_esd_pad
Xesd_tap pad_tap esd_dd 0 kagrel_esd_pad

.control
set num_threads=1
echo "temp_c = $temp_c" > $op_file
echo "supply = $supply" >> $op_file

* BIAS AT 4.5 MA
dc Vg 0.4 1.2 0.001
meas dc vgs_op when i(Vd)=-4.5m
let vgs_value = vgs_op
alter Vg dc = vgs_value
alter Vgb dc = vgs_value
alter Vpad_in dc = vgs_value
alter Vesd_dd dc = $supply
alter Vdd dc = $supply
alter Vpad_tap dc = $supply/2
echo "vgs = $&vgs_value" >> $op_file
dc Vcas 0.9 1.8 0.001
meas dc vcas_op when v(mid)=0.7
let vcas_value = vcas_op
alter Vcas dc = vcas_value
echo "vcas = $&vcas_value" >> $op_file

op
let gm = @m.xm0.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xm0.msky130_fd_pr__nfet_01v8[gds]
let id = @m.xm0.msky130_fd_pr__nfet_01v8[id]
let vth = @m.xm0.msky130_fd_pr__nfet_01v8[vth]
let gm1 = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let id1 = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let vmid = v(mid)
set gm_text = "$&gm"
echo "id = $&id" >> $op_file
echo "gm = $&gm" >> $op_file
echo "gds = $&gds" >> $op_file
echo "vth = $&vth" >> $op_file
echo "id1 = $&id1" >> $op_file
echo "gm1 = $&gm1" >> $op_file
echo "gmb1 = $&gmb1" >> $op_file
echo "vmid = $&vmid" >> $op_file

* Y11 AND Y21 FROM THE GATE
alter @Vg[acmag] = 1
ac lin 1 2.44e9 2.44e9
let w0 = 2*pi*2.44e9
let y11_re = real(-i(Vg))
let cgg = imag(-i(Vg))/w0
let gm_ac = real(-i(Vd))
echo "y11_re = $&y11_re" >> $op_file
echo "cgg = $&cgg" >> $op_file
echo "gm_ac = $&gm_ac" >> $op_file
alter @Vg[acmag] = 0

* Y12 AND Y22 FROM THE DRAIN
alter @Vd[acmag] = 1
ac lin 1 2.44e9 2.44e9
let w0 = 2*pi*2.44e9
let cgd = imag(i(Vg))/w0
let gout = real(-i(Vd))
echo "cgd = $&cgd" >> $op_file
echo "gout = $&gout" >> $op_file
alter @Vd[acmag] = 0

* CASCODE FROM ITS DRAIN
alter @Vdd[acmag] = 1
ac lin 1 2.44e9 2.44e9
let w0 = 2*pi*2.44e9
let cd1 = imag(-i(Vdd))/w0
let gd1 = real(-i(Vdd))
echo "cd1 = $&cd1" >> $op_file
echo "gd1 = $&gd1" >> $op_file
alter @Vdd[acmag] = 0

* ESD CAPACITANCE
alter @Vpad_in[acmag] = 1
alter @Vpad_tap[acmag] = 1
ac lin 1 2.44e9 2.44e9
let w0 = 2*pi*2.44e9
let cesd_in = imag(-i(Vpad_in))/w0
let cesd_tap = imag(-i(Vpad_tap))/w0
let gesd_in = real(-i(Vpad_in))
let gesd_tap = real(-i(Vpad_tap))
echo "cesd_in = $&cesd_in" >> $op_file
echo "gesd_in = $&gesd_in" >> $op_file
echo "cesd_tap = $&cesd_tap" >> $op_file
echo "gesd_tap = $&gesd_tap" >> $op_file
alter @Vpad_in[acmag] = 0
alter @Vpad_tap[acmag] = 0

* DRAIN NOISE WITH THE GATE SHORTED
noise v(nout) Vg lin 1 2.44e9 2.44e9
let sid = onoise_spectrum^2
let gamma_eff = sid/(4*1.380649e-23*(273.15+$temp_c)*$gm_text)
echo "sid = $&sid" >> $op_file
echo "gamma_eff = $&gamma_eff" >> $op_file
.endc
