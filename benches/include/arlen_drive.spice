* arlen-rms bench drive

* bench supplies for the pin drivers and the bias source
Vdig vdig 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench IBIAS 10u

* input difference through 1 kOhm per side
Vcm cm 0 0.75
Vinp sp cm sin(0 {vrms*sqrt(2)/2} {fin})
Vinn sn cm sin(0 {-vrms*sqrt(2)/2} {fin})
Rinp sp INP 1k
Rinn sn INN 1k

* digital pins through kit buffers
Vclk_src clk_src 0 pulse(0 {vdd} 2u 2n 2n {0.5/32768-2n} {1/32768})
Vrst_src rst_src 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
Ven_src en_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {tdown} {vdd} {tdown+2n} 0)
Vrange_src range_src 0 pwl(0 {rng*vdd} {trange} {rng*vdd} {trange+2n} {(1-rng)*vdd} {trange_back} {(1-rng)*vdd} {trange_back+2n} {rng*vdd})
Xdrv_clk clk_src 0 0 vdig vdig CLK sky130_fd_sc_hd__buf_2
Xdrv_rst rst_src 0 0 vdig vdig RST_N sky130_fd_sc_hd__buf_2
Xdrv_en en_src 0 0 vdig vdig EN sky130_fd_sc_hd__buf_2
Xdrv_range range_src 0 0 vdig vdig RANGE sky130_fd_sc_hd__buf_2

* detector
Xdut VDD 0 INP INN IBIAS IOUT EN RANGE CLK RST_N READY arlen_rms

* output held at 0.9 V, loaded with 2 pF
Cout IOUT 0 2p
Rsense IOUT hold 1k
Vhold hold 0 0.9
Cready READY 0 5f

* KLU factors this circuit about a sixth faster than Sparse, with the same figures; no bench that includes
* this drive runs .noise, which KLU breaks
.options klu

* ngspice lowers the time-step tolerance trtol from 7 to 1 for the whole circuit once the logic's XSPICE
* bridges are in it; keep SPICE's default, which every block bench runs with. This block runs before the
* bench's own control block, which comes after this include.
.control
set xtrtol=7
.endc
