* arlen-rms bias distribution
.subckt rms_bias VDD VSS IBIAS bias_en bias_enb ib_vi ib_sq ib_avg ib_gref

* input self-cascode diode, always connected
XMin_bot nin IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ Vov about 0.2 V at 10 uA
XMin_top cin IBIAS nin VSS sky130_fd_pr__nfet_01v8 W=12.5 L=15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ long, so the bottom sits in triode, and large because its threshold sets every copy
XMin_cas IBIAS IBIAS cin VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode on the gate line, holds each top device at one VDS whatever its pin voltage
Cw_ibias IBIAS VSS 40f $ wire load estimate

* gate line switch
XMtg_n IBIAS bias_en gate VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC
XMtg_p IBIAS bias_enb gate VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the gate near 0.8 V at slow_cold
XMoff gate bias_enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every output off in power-down
Cw_gate gate VSS 60f $ wire load estimate

* 10 uA outputs, each a copy of the input stack
XMvi_bot nvi gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input
XMvi_top cvi gate nvi VSS sky130_fd_pr__nfet_01v8 W=12.5 L=15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ copy of the input
XMvi_cas ib_vi gate cvi VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode on the gate line, holds each top device at one VDS whatever its pin voltage
XMsq_bot nsq gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input
XMsq_top csq gate nsq VSS sky130_fd_pr__nfet_01v8 W=12.5 L=15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ copy of the input
XMsq_cas ib_sq gate csq VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode on the gate line, holds each top device at one VDS whatever its pin voltage
XMavg_bot navg gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input
XMavg_top cavg gate navg VSS sky130_fd_pr__nfet_01v8 W=12.5 L=15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ copy of the input
XMavg_cas ib_avg gate cavg VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode on the gate line, holds each top device at one VDS whatever its pin voltage
XMgref_bot ngref gate VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of the input, sets the gain with the bandgap
XMgref_top cgref gate ngref VSS sky130_fd_pr__nfet_01v8 W=12.5 L=15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ copy of the input, sets the gain with the bandgap
XMgref_cas ib_gref gate cgref VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode on the gate line, holds each top device at one VDS whatever its pin voltage
.ends
