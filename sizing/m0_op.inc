* BIAS AS IN THE CELL
* The stack runs from the bias cell and the bench current, with the cascode gate at
* the supply and both bodies at vss, so M0 and M1 sit at the cell's own operating point.
.include ../cells/kagrel_bias.spice
Vsupply supply 0 dc 1.8
Iref supply iref dc 100u
Riref supply iref 1meg
Xbias iref gate vb 0 kagrel_bias
XM0S mid gate 0 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2
XM1S supply supply mid 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2

* INPUT DEVICE ALONE
* Diffusion of 90 fingers at 3 um: 45 shared drain strips of 0.58 um, 44 shared
* and 2 end source strips of 0.29 um. Perimeters include the gate edges,
* because the model sets permod to 1.
Vg g 0 dc 0.8 ac 0
Vd d 0 dc 0.9 ac 0
Vs s 0 dc 0 ac 0
XM0 d g s 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2
Hsense nout 0 Vd 1

* CASCODE ALONE
Vg1 g1 0 dc 1.8 ac 0
Vd1 d1 0 dc 1.8 ac 0
Vs1 s1 0 dc 0.9 ac 0
XM1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2

* CASCODE STACK
Vdd drain 0 dc 1.8 ac 0
Vgb gb 0 dc 0.8
XM0B mid_b gb 0 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2
XM1B drain cas_b mid_b 0 sky130_fd_pr__nfet_01v8 W=270 L=0.15 nf=90 ad=78.3 as=78.3 pd=322.2 ps=328.2
Vcas cas_b 0 dc 1.8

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

* BIAS FROM THE MIRROR
alter Vsupply dc = $supply
alter Vesd_dd dc = $supply
op
let vgs_value = v(gate)
let vmid_value = v(mid)
echo "vgs = $&vgs_value" >> $op_file
echo "vmid = $&vmid_value" >> $op_file
alter Vg dc = vgs_value
alter Vd dc = vmid_value
alter Vgb dc = vgs_value
alter Vpad_in dc = vgs_value
alter Vg1 dc = $supply
alter Vd1 dc = $supply
alter Vs1 dc = vmid_value
alter Vdd dc = $supply
alter Vcas dc = $supply
alter Vpad_tap dc = $supply/2

op
let gm = @m.xm0.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xm0.msky130_fd_pr__nfet_01v8[gds]
let id = @m.xm0.msky130_fd_pr__nfet_01v8[id]
let vth = @m.xm0.msky130_fd_pr__nfet_01v8[vth]
let gm1 = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let id1 = @m.xm1.msky130_fd_pr__nfet_01v8[id]
set gm_text = "$&gm"
echo "id = $&id" >> $op_file
echo "gm = $&gm" >> $op_file
echo "gds = $&gds" >> $op_file
echo "vth = $&vth" >> $op_file
echo "id1 = $&id1" >> $op_file
echo "gm1 = $&gm1" >> $op_file
echo "gmb1 = $&gmb1" >> $op_file

* Y-PARAMETERS OF M0 AND M1
* yK_IJ is the current into terminal I for 1 V on terminal J, with the body and
* the other terminals at AC ground.
alter @Vg[acmag] = 1
ac lin 1 2.44e9 2.44e9
let y0_gg_re = real(-i(Vg))
let y0_gg_im = imag(-i(Vg))
echo "y0_gg_re = $&y0_gg_re" >> $op_file
echo "y0_gg_im = $&y0_gg_im" >> $op_file
let y0_dg_re = real(-i(Vd))
let y0_dg_im = imag(-i(Vd))
echo "y0_dg_re = $&y0_dg_re" >> $op_file
echo "y0_dg_im = $&y0_dg_im" >> $op_file
let y0_sg_re = real(-i(Vs))
let y0_sg_im = imag(-i(Vs))
echo "y0_sg_re = $&y0_sg_re" >> $op_file
echo "y0_sg_im = $&y0_sg_im" >> $op_file
let cgg = imag(-i(Vg))/(2*pi*2.44e9)
let gm_ac = real(-i(Vd))
echo "cgg = $&cgg" >> $op_file
echo "gm_ac = $&gm_ac" >> $op_file
alter @Vg[acmag] = 0

alter @Vd[acmag] = 1
ac lin 1 2.44e9 2.44e9
let y0_gd_re = real(-i(Vg))
let y0_gd_im = imag(-i(Vg))
echo "y0_gd_re = $&y0_gd_re" >> $op_file
echo "y0_gd_im = $&y0_gd_im" >> $op_file
let y0_dd_re = real(-i(Vd))
let y0_dd_im = imag(-i(Vd))
echo "y0_dd_re = $&y0_dd_re" >> $op_file
echo "y0_dd_im = $&y0_dd_im" >> $op_file
let y0_sd_re = real(-i(Vs))
let y0_sd_im = imag(-i(Vs))
echo "y0_sd_re = $&y0_sd_re" >> $op_file
echo "y0_sd_im = $&y0_sd_im" >> $op_file
let cgd = imag(i(Vg))/(2*pi*2.44e9)
echo "cgd = $&cgd" >> $op_file
alter @Vd[acmag] = 0

alter @Vs[acmag] = 1
ac lin 1 2.44e9 2.44e9
let y0_gs_re = real(-i(Vg))
let y0_gs_im = imag(-i(Vg))
echo "y0_gs_re = $&y0_gs_re" >> $op_file
echo "y0_gs_im = $&y0_gs_im" >> $op_file
let y0_ds_re = real(-i(Vd))
let y0_ds_im = imag(-i(Vd))
echo "y0_ds_re = $&y0_ds_re" >> $op_file
echo "y0_ds_im = $&y0_ds_im" >> $op_file
let y0_ss_re = real(-i(Vs))
let y0_ss_im = imag(-i(Vs))
echo "y0_ss_re = $&y0_ss_re" >> $op_file
echo "y0_ss_im = $&y0_ss_im" >> $op_file
alter @Vs[acmag] = 0

alter @Vg1[acmag] = 1
ac lin 1 2.44e9 2.44e9
let y1_gg_re = real(-i(Vg1))
let y1_gg_im = imag(-i(Vg1))
echo "y1_gg_re = $&y1_gg_re" >> $op_file
echo "y1_gg_im = $&y1_gg_im" >> $op_file
let y1_dg_re = real(-i(Vd1))
let y1_dg_im = imag(-i(Vd1))
echo "y1_dg_re = $&y1_dg_re" >> $op_file
echo "y1_dg_im = $&y1_dg_im" >> $op_file
let y1_sg_re = real(-i(Vs1))
let y1_sg_im = imag(-i(Vs1))
echo "y1_sg_re = $&y1_sg_re" >> $op_file
echo "y1_sg_im = $&y1_sg_im" >> $op_file
alter @Vg1[acmag] = 0

alter @Vd1[acmag] = 1
ac lin 1 2.44e9 2.44e9
let y1_gd_re = real(-i(Vg1))
let y1_gd_im = imag(-i(Vg1))
echo "y1_gd_re = $&y1_gd_re" >> $op_file
echo "y1_gd_im = $&y1_gd_im" >> $op_file
let y1_dd_re = real(-i(Vd1))
let y1_dd_im = imag(-i(Vd1))
echo "y1_dd_re = $&y1_dd_re" >> $op_file
echo "y1_dd_im = $&y1_dd_im" >> $op_file
let y1_sd_re = real(-i(Vs1))
let y1_sd_im = imag(-i(Vs1))
echo "y1_sd_re = $&y1_sd_re" >> $op_file
echo "y1_sd_im = $&y1_sd_im" >> $op_file
alter @Vd1[acmag] = 0

alter @Vs1[acmag] = 1
ac lin 1 2.44e9 2.44e9
let y1_gs_re = real(-i(Vg1))
let y1_gs_im = imag(-i(Vg1))
echo "y1_gs_re = $&y1_gs_re" >> $op_file
echo "y1_gs_im = $&y1_gs_im" >> $op_file
let y1_ds_re = real(-i(Vd1))
let y1_ds_im = imag(-i(Vd1))
echo "y1_ds_re = $&y1_ds_re" >> $op_file
echo "y1_ds_im = $&y1_ds_im" >> $op_file
let y1_ss_re = real(-i(Vs1))
let y1_ss_im = imag(-i(Vs1))
echo "y1_ss_re = $&y1_ss_re" >> $op_file
echo "y1_ss_im = $&y1_ss_im" >> $op_file
alter @Vs1[acmag] = 0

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
