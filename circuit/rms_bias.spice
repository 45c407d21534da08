* arlen-rms bias distribution
.subckt rms_bias VDD VSS IBIAS bias_en bias_enb ib_vi ib_sq ib_avg ib_gref

* input self-cascode diode, always connected
XMin_bot nin IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ Vov about 0.2 V at 10 uA
XMin_top IBIAS IBIAS nin VSS sky130_fd_pr__nfet_01v8 W=5 L=6 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ long, so the bottom sits in triode and the copies gain output resistance
Cw_ibias IBIAS VSS 40f $ wire load estimate

* gate line switch
XMtg_n IBIAS bias_en gate VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMtg_p IBIAS bias_enb gate VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the gate near 0.8 V at slow_cold
XMoff gate bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every output off in power-down
Cw_gate gate VSS 60f $ wire load estimate

* 10 uA outputs, each a copy of the input stack
XMvi_bot nvi gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input
XMvi_top ib_vi gate nvi VSS sky130_fd_pr__nfet_01v8 W=5 L=6 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ copy of the input
XMsq_bot nsq gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input
XMsq_top ib_sq gate nsq VSS sky130_fd_pr__nfet_01v8 W=5 L=6 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ copy of the input
XMavg_bot navg gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input
XMavg_top ib_avg gate navg VSS sky130_fd_pr__nfet_01v8 W=5 L=6 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ copy of the input
XMgref_bot ngref gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input, sets the gain with the bandgap
XMgref_top ib_gref gate ngref VSS sky130_fd_pr__nfet_01v8 W=5 L=6 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ copy of the input, sets the gain with the bandgap
.ends
