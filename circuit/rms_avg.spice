* arlen-rms averager
.subckt rms_avg VDD VSS isq ifb iout ib boost boostb bias_en bias_enb

* bias input
XMib ib ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode for the 10 uA sink, keeps ib near VDD - 0.7 V
XMib_off ib bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the bias gate up in power-down

* translinear bias string
XMq tln ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1/70 of the bias, sets the conveyor quiescent
XM1 tln tln tly tly sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of Mn, isolated p-well
XM2 tlp tlp tly tly sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of Mp, own n-well
XM3 tlp tlp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the string, and the input, near 0.85 V
XMtln_off tln bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds Mn off in power-down
Cw_tln tln VSS 10f $ wire load estimate
Cw_tlp tlp VSS 10f $ wire load estimate

* cascode bias
XMcn_src vcn ib VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as Mq
XMcn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so vcn clears the unit VGS by about 0.2 V
XMcp_snk vcp tlp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of M3
XMcp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so vcp clears the unit VSG by about 0.2 V
XMvcn_off vcn bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down
XMvcp_off vcp bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down

* class-AB input followers
XMn gpull tln isq isq sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull half, isolated p-well with source-tied body
XMp gpush tlp isq isq sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ push half, own n-well with source-tied body
Cw_isq isq VSS 30f $ wire load estimate

* push mirror input array
XMpush_in0 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in1 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in2 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in3 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in4 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in5 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in6 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in7 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in8 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in9 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in10 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in11 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in12 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in13 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in14 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in15 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in16 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in17 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in18 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in19 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in20 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in21 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in22 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in23 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in24 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in25 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in26 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in27 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in28 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in29 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in30 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in31 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in32 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in33 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in34 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in35 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in36 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in37 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in38 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in39 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in40 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in41 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in42 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in43 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in44 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in45 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in46 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in47 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in48 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_in49 gpush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 50 in parallel for k = 1/50
XMpush_off gpush bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down
Cw_gpush gpush VSS 40f $ wire load estimate

* pull mirror input array
XMpull_in0 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in1 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in2 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in3 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in4 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in5 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in6 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in7 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in8 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in9 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in10 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in11 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in12 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in13 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in14 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in15 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in16 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in17 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in18 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in19 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in20 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in21 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in22 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in23 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in24 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in25 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in26 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in27 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in28 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in29 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in30 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in31 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in32 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in33 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in34 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in35 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in36 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in37 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in38 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in39 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in40 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in41 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in42 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in43 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in44 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in45 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in46 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in47 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in48 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_in49 gpull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 in parallel for k = 1/50
XMpull_off gpull bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down
Cw_gpull gpull VSS 40f $ wire load estimate

* output legs
XMpush_out npush gpush VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XMpush_cas vc vcn npush VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, keeps the leg current independent of VC
XMpull_out npull gpull VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMpull_cas vc vcp npull VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps the leg current independent of VC

* boost legs
XMbn_tgn gpush boost gbn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch
XMbn_tgp gpush boostb gbn VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch
XMbn_off gbn boostb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the leg off
XMbn nbn gbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ seven units
XMbn_cas sbn vcn nbn VSS sky130_fd_pr__nfet_01v8_lvt W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ cascode
XMbn_sw vc boost sbn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the leg at VC, standard VT for low leakage
XMbp_tgp gpull boostb gbp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch
XMbp_tgn gpull boost gbp VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch
XMbp_off gbp boost VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the leg off
XMbp nbp gbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ seven units
XMbp_cas sbp vcp nbp VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ cascode
XMbp_sw vc boostb sbp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the leg at VC, standard VT for low leakage

* integrating capacitor
XCint vc VDD sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 39 pF, returned to VDD with the transconductor source
XMvc_off vc bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks VC at VDD in power-down, which stops the transconductor
Cw_vc vc VSS 20f $ wire load estimate

* degenerated transconductor
XRg0 VDD rg0 VDD sky130_fd_pr__res_high_po w=0.35 l=105 $ degeneration, 1/G_o = 2 x 212 kOhm at half the current
XRg1 rg0 rg1 VDD sky130_fd_pr__res_high_po w=0.35 l=105 $ degeneration, 1/G_o = 2 x 212 kOhm at half the current
XRg2 rg1 rg2 VDD sky130_fd_pr__res_high_po w=0.35 l=105 $ degeneration, 1/G_o = 2 x 212 kOhm at half the current
XRg3 rg2 sg VDD sky130_fd_pr__res_high_po w=0.35 l=105 $ degeneration, 1/G_o = 2 x 212 kOhm at half the current
XMg dg vc sg sg sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for low 1/gm, own n-well with source-tied body
Cw_sg sg VSS 10f $ wire load estimate

* return mirror
XMna dg dg VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
XMnb gq dg VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy
XMdg_off dg bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down

* output cascode bias
XMcq_snk vcq tlp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of M3
XMcq vcq vcq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so vcq clears the unit VSG
XMvcq_off vcq bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down

* output mirror, one unit in, IFB_UNITS to ifb and IOUT_UNITS to iout
XMo_in no_in gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_in_cas gq vcq no_in VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, matches the unit VDS to the outputs
XMo_fb0 no_fb0 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas0 ifb vcq no_fb0 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_fb1 no_fb1 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas1 ifb vcq no_fb1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_fb2 no_fb2 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas2 ifb vcq no_fb2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_fb3 no_fb3 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas3 ifb vcq no_fb3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_fb4 no_fb4 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas4 ifb vcq no_fb4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_fb5 no_fb5 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas5 ifb vcq no_fb5 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_fb6 no_fb6 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas6 ifb vcq no_fb6 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_fb7 no_fb7 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_fb_cas7 ifb vcq no_fb7 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_out0 no_out0 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_out_cas0 iout vcq no_out0 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMo_out1 no_out1 gq VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XMo_out_cas1 iout vcq no_out1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMgq_off gq bias_en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down
Cw_gq gq VSS 20f $ wire load estimate
Cw_ifb ifb VSS 30f $ wire load estimate
Cw_iout iout VSS 30f $ wire load estimate
.ends
