* arlen-rms V-to-I converter
.subckt rms_vi VDD VSS INP INN io_a io_b ib bias_en bias_enb rng_b rng_bb chop chopb

* bias input and copies
XMbias ib ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA diode, Vov near 0.2 V
XMtail1 t1 ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA servo input tail
XMload2a g2 ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA second-stage load
XMload2b g1 ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA second-stage load
XMtail3 t3 ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4.8 L=2 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ 4 uA CMFB tail
XMsrcn vbn ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA into the tail diode
XMsrcnc vbnc ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 uA into the cascode bias
XMsrcref vref ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 uA into the reference resistor

* nmos and cascode bias
XMdiode vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=15.6 L=4 ad=4.524 as=4.524 pd=31.78 ps=31.78 $ 1/6.15 of a tail, whose drain sits 0.45 V lower
XMcasn vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, gate near VT + 2 Vov
XMsinkp vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA out of the pmos cascode bias
XMcasp vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, gate near VDD - VT - 2 Vov
Xref vref VSS VSS sky130_fd_pr__res_high_po w=1.41 l=867 $ 200 kOhm, 0.58 V, the sources settle 60 mV lower

* power-down clamps
XMoffp ib bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMoffpc vbpc bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMoffn vbn bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMoffnc vbnc bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC

* input dividers
Xdiv1 INP x VSS sky130_fd_pr__res_high_po w=1.41 l=4337 $ 1 MOhm sets the input resistance
Xdiv2 s1 x VSS sky130_fd_pr__res_high_po w=1.41 l=4337 $ matched to the input half
Xdiv3 INN y VSS sky130_fd_pr__res_high_po w=1.41 l=4337 $ 1 MOhm sets the input resistance
Xdiv4 s2 y VSS sky130_fd_pr__res_high_po w=1.41 l=4337 $ matched to the input half
Xbyp1 INP x sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF swamps the divider parasitics
Xbyp2 s1 x sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ matched to the input half
Xbyp3 INN y sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF swamps the divider parasitics
Xbyp4 s2 y sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ matched to the input half
Cw_x x VSS 10f $ wire load estimate
Cw_y y VSS 10f $ wire load estimate

* servo first stage
XMin1 o1a x t1 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for gm and matching
XMin2 o1b y t1 VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for gm and matching
XMlda o1a q VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long for low gm and matching, 6 uA with the CMFB share
XMldb o1b q VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long for low gm and matching, 6 uA with the CMFB share
Xcma o1a q VSS sky130_fd_pr__res_high_po w=1.41 l=2168 $ 500 kOhm, diode for common mode only
Xcmb o1b q VSS sky130_fd_pr__res_high_po w=1.41 l=2168 $ 500 kOhm, diode for common mode only
Cw_o1a o1a VSS 10f $ wire load estimate
Cw_o1b o1b VSS 10f $ wire load estimate

* offset servo on the first stage
* The servo error X - Y is integrated on Cint and fed back as a differential current into o1a and o1b.
* It senses the loop error, not the signal, so the band above a few kHz is left alone.
Xflt1 x xf VSS sky130_fd_pr__res_high_po w=0.35 l=2500 $ 2.3 MOhm keeps the aux gate load off the divider
Xflt2 y yf VSS sky130_fd_pr__res_high_po w=0.35 l=2500 $ matched to the other side
XMauxt ta vbn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 80 nA, sets the integrator slew
XMax1 da xf ta VSS sky130_fd_pr__nfet_01v8 W=100 L=20 ad=29 as=29 pd=200.6 ps=200.6 $ 2000 um2 of the best-matched device, its offset is the residue
XMax2 vint yf ta VSS sky130_fd_pr__nfet_01v8 W=100 L=20 ad=29 as=29 pd=200.6 ps=200.6 $ 2000 um2 of the best-matched device, its offset is the residue
XMal1 da da ra VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um2 and degenerated, so its offset share is small
XMal2 vint da rb VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um2 and degenerated, so its offset share is small
Xdeg1 VDD ra VSS sky130_fd_pr__res_high_po w=0.35 l=10000 $ 9 MOhm, 0.35 V drop cuts the load gm tenfold
Xdeg2 VDD rb VSS sky130_fd_pr__res_high_po w=0.35 l=10000 $ matched to the other side
Xcint vint VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF puts the offset loop near 1 kHz
XMclr vint bias_en da VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties Cint to its reference while off, so power-up starts near balance
XMct tc ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1 uA correction range, about 12 mV at the servo input
XMc1 o1a vintc tc tc sky130_fd_pr__pfet_01v8_lvt W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so its source stays below the tail's headroom
XMc2 o1b da tc tc sky130_fd_pr__pfet_01v8_lvt W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so its source stays below the tail's headroom
XMcpa o1a vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3.12 L=8 ad=0.9048 as=0.9048 pd=6.82 ps=6.82 $ takes back the correction tail's share, keeps the CMFB centred
XMcpb o1b vbn VSS VSS sky130_fd_pr__nfet_01v8 W=3.12 L=8 ad=0.9048 as=0.9048 pd=6.82 ps=6.82 $ takes back the correction tail's share, keeps the CMFB centred
Cw_vint vint VSS 10f $ wire load estimate
Vprobe_int vintc vint dc 0 $ loop probe, integrator to correction gate
Cw_xf xf VSS 10f $ wire load estimate
Cw_yf yf VSS 10f $ wire load estimate

* servo second stage and compensation
XMcs2a g2 o1a VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5/3 of a load, same length so the CMFB keeps its range
XMcs2b g1 o1b VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5/3 of a load, same length so the CMFB keeps its range
Xcca g2 za sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF sets the loop bandwidth
Xccb g1 zb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF sets the loop bandwidth
Xrza za o1a VSS sky130_fd_pr__res_high_po w=1.41 l=125.9 $ 30 kOhm, above 1/gm2, moves the zero into the left half plane
Xrzb zb o1b VSS sky130_fd_pr__res_high_po w=1.41 l=125.9 $ 30 kOhm, above 1/gm2, moves the zero into the left half plane
Cw_g1 g1 VSS 10f $ wire load estimate
Cw_g2 g2 VSS 10f $ wire load estimate

* source common-mode feedback
XMcmr1 o1a vref t3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the reference side
XMcmr2 o1b vref t3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the reference side
XMcms1 VSS sc t3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the reference side
XMcms2 VSS sc t3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the reference side
Cw_sc sc VSS 10f $ wire load estimate

* loop probes, zero-valued wires except in the loop benches
Vprobe_g1 g1 g1m dc 0 $ loop probe, servo output to pair gate
Vprobe_g2 g2 g2m dc 0 $ loop probe, servo output to pair gate

* degenerated pair and tails
* The pair sits in isolated p-wells with source-tied bodies. Without the body effect its gates stay
* low enough for the second stage at the range-B peak at slow_cold.
XM1 d1 g1m s1 s1 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for follower gain at 30 uA
XM2 d2 g2m s2 s2 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for follower gain at 30 uA
XMcas1 s1 vbnc n1 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ keeps the tail out of the string
XMcas2 s2 vbnc n2 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ keeps the tail out of the string
XMtl1 n1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 30 uA clears the 28 uA crest peak, 384 um2, longer costs range-B linearity at fast_hot
XMtl2 n2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 30 uA clears the 28 uA crest peak, 384 um2, longer costs range-B linearity at fast_hot
Cw_s1 s1 VSS 20f $ wire load estimate
Cw_s2 s2 VSS 20f $ wire load estimate

* degeneration string
* Only the NMOS switch is needed at the 0.5 V centre, so rng_b is left unconnected.
Xro1 s1 ma VSS sky130_fd_pr__res_high_po w=1.41 l=20.52 $ outer half of range A, trimmed for the divider load
Xrm1 ma m1 VSS sky130_fd_pr__res_high_po w=1.41 l=21.08 $ range B middle, trimmed for the divider load
Xrm2 m1 sc VSS sky130_fd_pr__res_high_po w=1.41 l=21.08 $ range B middle, trimmed for the divider load
Xrm3 sc m3 VSS sky130_fd_pr__res_high_po w=1.41 l=21.08 $ range B middle, trimmed for the divider load
Xrm4 m3 mb VSS sky130_fd_pr__res_high_po w=1.41 l=21.08 $ range B middle, trimmed for the divider load
Xro2 mb s2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.52 $ outer half of range A, trimmed for the divider load
XMrng ma rng_bb mb VSS sky130_fd_pr__nfet_01v8_lvt W=26 L=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 30 Ohm at slow_cold, at the string centre

* cascoded diode loads
XMp1 e1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=8 ad=55.68 as=55.68 pd=384.6 ps=384.6 $ low Vov keeps the pair drain up, 1536 um2 for matching
XMp1c d1 vbpc e1 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the copy's drain voltage
XMp2 e2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=8 ad=55.68 as=55.68 pd=384.6 ps=384.6 $ low Vov keeps the pair drain up, 1536 um2 for matching
XMp2c d2 vbpc e2 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the copy's drain voltage
Cw_d1 d1 VSS 15f $ wire load estimate
Cw_d2 d2 VSS 15f $ wire load estimate

* output mirrors
XMp1o e3 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=8 ad=55.68 as=55.68 pd=384.6 ps=384.6 $ unity copy of I1, 1536 um2 for matching
XMp1oc f1 vbpc e3 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the load cascode
XMn3 h3 f1 VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=8 ad=55.68 as=55.68 pd=384.6 ps=384.6 $ same as a tail
XMn3c f1 vbnc h3 VSS sky130_fd_pr__nfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide, so the mirror keeps 50 mV over Vdsat
XMn4 h4 f1 VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=8 ad=55.68 as=55.68 pd=384.6 ps=384.6 $ unity copy of I1, 1536 um2 for matching
XMn4ca io_a gna h4 VSS sky130_fd_pr__nfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same as the diode cascode, live with chop high
XMn4cb io_b gnb h4 VSS sky130_fd_pr__nfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same as the diode cascode, live with chop low
XMp2o e4 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=8 ad=55.68 as=55.68 pd=384.6 ps=384.6 $ unity copy of I2, 1536 um2 for matching
XMp2oca io_a gpa e4 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the load cascode, live with chop high
XMp2ocb io_b gpb e4 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the load cascode, live with chop low
Cw_f1 f1 VSS 15f $ wire load estimate
Cw_io_a io_a VSS 20f $ wire load estimate
Cw_io_b io_b VSS 20f $ wire load estimate

* output steering at the cascode gates
* The live cascode's gate takes its bias through a transmission gate and the idle one is held at
* its rail, so the copies' drains keep their voltage at every chop edge.
XMsna1 vbnc chop gna VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMsna2 vbnc chopb gna VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMsna0 gna chopb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMsnb1 vbnc chopb gnb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMsnb2 vbnc chop gnb VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMsnb0 gnb chop VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMspa1 vbpc chop gpa VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMspa2 vbpc chopb gpa VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMspa0 gpa chop VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMspb1 vbpc chopb gpb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMspb2 vbpc chop gpb VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMspb0 gpb chopb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
Cw_gna gna VSS 5f $ wire load estimate
Cw_gnb gnb VSS 5f $ wire load estimate
Cw_gpa gpa VSS 5f $ wire load estimate
Cw_gpb gpb VSS 5f $ wire load estimate
.ends
