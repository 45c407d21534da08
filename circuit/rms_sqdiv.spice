* arlen-rms squarer/divider core
.subckt rms_sqdiv VDD VSS io ifb isq ib bias_en bias_enb

* bias from the ib sink
XMpb ib ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vov near 0.3 V at 10 uA, so its gate doubles as the PMOS cascode bias
XMpb_off ib bias_en VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, carries no DC
XMnc_src ncas ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one twentieth of the bias diode, 0.5 uA
XMnc ncas ncas VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=7 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Vov near 0.25 V, leaves about 0.17 V on every NMOS mirror device
XMlc_src nlc ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one twentieth of the bias diode, 0.5 uA
XMlc nlc nlc VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Vov near 0.5 V, puts M2 and M3 drains near 0.4 V
XMnc_off ncas bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, carries no DC
XMlc_off nlc bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, carries no DC
Cw_ib ib VSS 20f $ wire load estimate
Cw_ncas ncas VSS 20f $ wire load estimate
Cw_nlc nlc VSS 20f $ wire load estimate

* floor current into the divider stack
* The floor must stay under 15 nA, so it is a long narrow stack of copies of the bias diode.
XMfl1 fl1 ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl2 fl2 ib fl1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl3 fl3 ib fl2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl4 fl4 ib fl3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl5 fl5 ib fl4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl6 fl6 ib fl5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl7 fl7 ib fl6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl8 fl8 ib fl7 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl9 fl9 ib fl8 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode
XMfl10 vg ib fl9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of a W/L near 1/1000 of the bias diode

* IFB input diode, 24 units
XMfb_cas ifb ncas fb VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cascode at the density of every array cascode
XMfb1 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb2 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb3 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb4 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb5 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb6 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb7 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb8 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb9 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb10 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb11 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb12 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb13 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb14 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb15 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb16 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb17 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb18 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb19 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb20 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb21 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb22 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb23 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMfb24 fb ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
Cw_ifb ifb VSS 30f $ wire load estimate

* replica current, 17 units, half of (17/12) IFB
XMrs_cas arep ncas rs VSS sky130_fd_pr__nfet_01v8_lvt W=34 L=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ cascode at array density
XMrs1 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs2 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs3 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs4 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs5 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs6 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs7 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs8 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs9 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs10 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs11 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs12 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs13 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs14 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs15 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs16 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMrs17 rs ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array

* Ib copy, 2 units, IFB/12
XMcp_cas nib ncas cp VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at array density
XMcp1 cp ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array
XMcp2 cp ifb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the IFB array

* Ib source, 1 to 12 PMOS mirror
XMbd_cas nib ib xb VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode of the diode unit
XMbd xb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, 1.2 uA at full scale
XMbo_cas vg ib yb VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ cascode at the diode's density
XMbo1 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo2 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo3 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo4 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo5 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo6 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo7 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo8 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo9 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo10 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo11 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
XMbo12 yb nib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the Ib mirror
Cw_nib nib VSS 20f $ wire load estimate

* shared Ib stack, M4 over M6
* M1, M1r and M4 sit in isolated p-wells (deep n-well), so their bodies are tied to their sources.
XM4 vg vg s4 s4 sky130_fd_pr__nfet_01v8_lvt W=68 L=17 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ loop device, Vov near 0.17 V at 14.1 uA, the most that headroom allows
XM6c s4 nlc d6 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches M2c, so M6 sees M2's VDS
XM6 d6 s4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=17 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ loop device
Cw_vg vg VSS 30f $ wire load estimate

* signal loop
* M2 and M3 get matched cascodes, so that M3 copies I2 at M2's own VDS over the whole swing.
XM1 nsig vg io io sky130_fd_pr__nfet_01v8_lvt W=68 L=17 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ loop device, 1156 um2, the most that keeps node A above 700 kHz
XM2c io nlc d2 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, low VGS keeps M2 out of triode
XM2 d2 io VSS VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=17 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ loop device
XM3c nsig nlc d3 VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches M2c
XM3 d3 io VSS VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=17 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ loop device
Cw_io io VSS 50f $ wire load estimate

* replica loop at half width
XM1r nrep vg arep arep sky130_fd_pr__nfet_01v8_lvt W=34 L=17 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ half of the signal loop device
XM2rc arep nlc d2r VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half of M2c
XM2r d2r arep VSS VSS sky130_fd_pr__nfet_01v8_lvt W=34 L=17 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ half of the signal loop device
XM3rc nrep nlc d3r VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half of M3c
XM3r d3r arep VSS VSS sky130_fd_pr__nfet_01v8_lvt W=34 L=17 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ half of the signal loop device
Cw_arep arep VSS 20f $ wire load estimate

* signal unity mirror, 4 units a side
XMsd_cas nsig ib xs VDD sky130_fd_pr__pfet_01v8_lvt W=580 L=1 ad=168.2 as=168.2 pd=1160.58 ps=1160.58 $ wide, keeps M1's drain high
XMsd1 xs nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ Vov near 0.08 V at 57 uA, sets the headroom of M1
XMsd2 xs nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ Vov near 0.08 V at 57 uA, sets the headroom of M1
XMsd3 xs nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ Vov near 0.08 V at 57 uA, sets the headroom of M1
XMsd4 xs nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ Vov near 0.08 V at 57 uA, sets the headroom of M1
XMso_cas isq ib ys VDD sky130_fd_pr__pfet_01v8_lvt W=580 L=1 ad=168.2 as=168.2 pd=1160.58 ps=1160.58 $ wide, output compliance to 0.95 V
XMso1 ys nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror
XMso2 ys nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror
XMso3 ys nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror
XMso4 ys nsig VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror
Cw_nsig nsig VSS 50f $ wire load estimate

* replica unity mirror, 2 units a side
XMrd_cas nrep ib xr VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=1 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ cascode at the signal mirror's density
XMrd1 xr nrep VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror
XMrd2 xr nrep VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror
XMro_cas nrev ib yr VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=1 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ cascode at the signal mirror's density
XMro1 yr nrep VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror
XMro2 yr nrep VDD VDD sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58 $ unit of the signal mirror

* replica reversal, 1 to 2, sinks the replica's I_SA at isq
XMvd_cas nrev ncas zr VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, keeps the unit above its Vdsat
XMvd zr nrev VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit, 16 uA at full scale
XMvo_cas isq ncas wr VSS sky130_fd_pr__nfet_01v8_lvt W=160 L=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ cascode at the diode's density
XMvo1 wr nrev VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of the reversal mirror
XMvo2 wr nrev VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit of the reversal mirror
Cw_isq isq VSS 30f $ wire load estimate
.ends
