v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arlen-rms detector} 0 -200 0 0 0.8 0.8 {}
T {Ports} 0 0 0 0 0.4 0.4 {layer=4}
C {iopin.sym} 40 70 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 110 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 150 0 0 {name=p3 lab=INP}
C {ipin.sym} 40 190 0 0 {name=p4 lab=INN}
C {ipin.sym} 40 230 0 0 {name=p5 lab=IBIAS}
C {opin.sym} 40 270 0 0 {name=p6 lab=IOUT}
C {ipin.sym} 40 310 0 0 {name=p7 lab=EN}
C {ipin.sym} 40 350 0 0 {name=p8 lab=RANGE}
C {ipin.sym} 40 390 0 0 {name=p9 lab=CLK}
C {ipin.sym} 40 430 0 0 {name=p10 lab=RST_N}
C {opin.sym} 40 470 0 0 {name=p11 lab=READY}
T {Pin buffers} 300 0 0 0 0.4 0.4 {layer=4}
C {sky130_stdcells/buf_1.sym} 420 80 0 0 {name=Xpin_en VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 380 80 350 80 {lab=EN}
C {lab_pin.sym} 350 80 0 0 {name=l1 lab=EN}
N 460 80 490 80 {lab=en_buf}
C {lab_pin.sym} 490 80 0 1 {name=l2 lab=en_buf}
C {sky130_stdcells/buf_1.sym} 420 160 0 0 {name=Xpin_range VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 380 160 350 160 {lab=RANGE}
C {lab_pin.sym} 350 160 0 0 {name=l3 lab=RANGE}
N 460 160 490 160 {lab=range_buf}
C {lab_pin.sym} 490 160 0 1 {name=l4 lab=range_buf}
C {sky130_stdcells/buf_1.sym} 420 240 0 0 {name=Xpin_clk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 380 240 350 240 {lab=CLK}
C {lab_pin.sym} 350 240 0 0 {name=l5 lab=CLK}
N 460 240 490 240 {lab=clk_buf}
C {lab_pin.sym} 490 240 0 1 {name=l6 lab=clk_buf}
C {sky130_stdcells/buf_1.sym} 420 320 0 0 {name=Xpin_rst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 380 320 350 320 {lab=RST_N}
C {lab_pin.sym} 350 320 0 0 {name=l7 lab=RST_N}
N 460 320 490 320 {lab=rst_buf}
C {lab_pin.sym} 490 320 0 1 {name=l8 lab=rst_buf}
T {Control logic, synthesised to XSPICE gates} 700 0 0 0 0.4 0.4 {layer=4}
C {adc_bridge4.sym} 820 160 0 0 {name=Ain model=to_logic}
N 740 130 710 130 {lab=clk_buf}
C {lab_pin.sym} 710 130 0 0 {name=l9 lab=clk_buf}
N 740 150 710 150 {lab=rst_buf}
C {lab_pin.sym} 710 150 0 0 {name=l10 lab=rst_buf}
N 740 170 710 170 {lab=en_buf}
C {lab_pin.sym} 710 170 0 0 {name=l11 lab=en_buf}
N 740 190 710 190 {lab=range_buf}
C {lab_pin.sym} 710 190 0 0 {name=l12 lab=range_buf}
N 900 130 930 130 {lab=clk_d}
C {lab_pin.sym} 930 130 0 1 {name=l13 lab=clk_d}
N 900 150 930 150 {lab=rst_d}
C {lab_pin.sym} 930 150 0 1 {name=l14 lab=rst_d}
N 900 170 930 170 {lab=en_d}
C {lab_pin.sym} 930 170 0 1 {name=l15 lab=en_d}
N 900 190 930 190 {lab=range_d}
C {lab_pin.sym} 930 190 0 1 {name=l16 lab=range_d}
C {rms_ctrl.sym} 1150 160 0 0 {name=Xctrl}
N 1050 120 1020 120 {lab=clk_d}
C {lab_pin.sym} 1020 120 0 0 {name=l17 lab=clk_d}
N 1050 140 1020 140 {lab=rst_d}
C {lab_pin.sym} 1020 140 0 0 {name=l18 lab=rst_d}
N 1050 160 1020 160 {lab=en_d}
C {lab_pin.sym} 1020 160 0 0 {name=l19 lab=en_d}
N 1050 180 1020 180 {lab=range_d}
C {lab_pin.sym} 1020 180 0 0 {name=l20 lab=range_d}
N 1250 120 1280 120 {lab=bias_en_d}
C {lab_pin.sym} 1280 120 0 1 {name=l21 lab=bias_en_d}
N 1250 140 1280 140 {lab=rng_b_d}
C {lab_pin.sym} 1280 140 0 1 {name=l22 lab=rng_b_d}
N 1250 160 1280 160 {lab=boost_d}
C {lab_pin.sym} 1280 160 0 1 {name=l23 lab=boost_d}
N 1250 180 1280 180 {lab=ready_d}
C {lab_pin.sym} 1280 180 0 1 {name=l24 lab=ready_d}
N 1250 200 1280 200 {lab=chop_d}
C {lab_pin.sym} 1280 200 0 1 {name=l25 lab=chop_d}
C {dac_bridge5.sym} 1480 160 0 0 {name=Aout model=from_logic}
N 1400 120 1370 120 {lab=bias_en_d}
C {lab_pin.sym} 1370 120 0 0 {name=l26 lab=bias_en_d}
N 1400 140 1370 140 {lab=rng_b_d}
C {lab_pin.sym} 1370 140 0 0 {name=l27 lab=rng_b_d}
N 1400 160 1370 160 {lab=boost_d}
C {lab_pin.sym} 1370 160 0 0 {name=l28 lab=boost_d}
N 1400 180 1370 180 {lab=ready_d}
C {lab_pin.sym} 1370 180 0 0 {name=l29 lab=ready_d}
N 1400 200 1370 200 {lab=chop_d}
C {lab_pin.sym} 1370 200 0 0 {name=l30 lab=chop_d}
N 1560 120 1590 120 {lab=bias_en_l}
C {lab_pin.sym} 1590 120 0 1 {name=l31 lab=bias_en_l}
N 1560 140 1590 140 {lab=rng_b_l}
C {lab_pin.sym} 1590 140 0 1 {name=l32 lab=rng_b_l}
N 1560 160 1590 160 {lab=boost_l}
C {lab_pin.sym} 1590 160 0 1 {name=l33 lab=boost_l}
N 1560 180 1590 180 {lab=ready_l}
C {lab_pin.sym} 1590 180 0 1 {name=l34 lab=ready_l}
N 1560 200 1590 200 {lab=chop_l}
C {lab_pin.sym} 1590 200 0 1 {name=l35 lab=chop_l}
C {code_shown.sym} 700 380 0 0 {name=models only_toplevel=false value=".model to_logic adc_bridge(in_low=0.6 in_high=1.0 rise_delay=100p fall_delay=100p)
.include $ROOT/build/logic/rms_ctrl.spice
.model from_logic dac_bridge(out_low=0 out_high=\{vdd\} t_rise=200p t_fall=200p)"}
T {Drivers onto the analog nets} 1800 0 0 0 0.4 0.4 {layer=4}
C {sky130_stdcells/buf_2.sym} 1920 80 0 0 {name=Xdrv_bias_en VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1880 80 1850 80 {lab=bias_en_l}
C {lab_pin.sym} 1850 80 0 0 {name=l36 lab=bias_en_l}
N 1960 80 1990 80 {lab=bias_en}
C {lab_pin.sym} 1990 80 0 1 {name=l37 lab=bias_en}
C {sky130_stdcells/inv_2.sym} 2200 80 0 0 {name=Xdrv_bias_enb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2160 80 2130 80 {lab=bias_en}
C {lab_pin.sym} 2130 80 0 0 {name=l38 lab=bias_en}
N 2240 80 2270 80 {lab=bias_enb}
C {lab_pin.sym} 2270 80 0 1 {name=l39 lab=bias_enb}
C {sky130_stdcells/buf_2.sym} 1920 160 0 0 {name=Xdrv_rng_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1880 160 1850 160 {lab=rng_b_l}
C {lab_pin.sym} 1850 160 0 0 {name=l40 lab=rng_b_l}
N 1960 160 1990 160 {lab=rng_b}
C {lab_pin.sym} 1990 160 0 1 {name=l41 lab=rng_b}
C {sky130_stdcells/inv_2.sym} 2200 160 0 0 {name=Xdrv_rng_bb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2160 160 2130 160 {lab=rng_b}
C {lab_pin.sym} 2130 160 0 0 {name=l42 lab=rng_b}
N 2240 160 2270 160 {lab=rng_bb}
C {lab_pin.sym} 2270 160 0 1 {name=l43 lab=rng_bb}
C {sky130_stdcells/buf_2.sym} 1920 240 0 0 {name=Xdrv_boost VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1880 240 1850 240 {lab=boost_l}
C {lab_pin.sym} 1850 240 0 0 {name=l44 lab=boost_l}
N 1960 240 1990 240 {lab=boost}
C {lab_pin.sym} 1990 240 0 1 {name=l45 lab=boost}
C {sky130_stdcells/inv_2.sym} 2200 240 0 0 {name=Xdrv_boostb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2160 240 2130 240 {lab=boost}
C {lab_pin.sym} 2130 240 0 0 {name=l46 lab=boost}
N 2240 240 2270 240 {lab=boostb}
C {lab_pin.sym} 2270 240 0 1 {name=l47 lab=boostb}
C {sky130_stdcells/buf_2.sym} 1920 320 0 0 {name=Xdrv_ready VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1880 320 1850 320 {lab=ready_l}
C {lab_pin.sym} 1850 320 0 0 {name=l48 lab=ready_l}
N 1960 320 1990 320 {lab=READY}
C {lab_pin.sym} 1990 320 0 1 {name=l49 lab=READY}
C {sky130_stdcells/buf_2.sym} 1920 400 0 0 {name=Xdrv_chop VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1880 400 1850 400 {lab=chop_l}
C {lab_pin.sym} 1850 400 0 0 {name=l50 lab=chop_l}
N 1960 400 1990 400 {lab=chop}
C {lab_pin.sym} 1990 400 0 1 {name=l51 lab=chop}
C {sky130_stdcells/inv_2.sym} 2200 400 0 0 {name=Xdrv_chopb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2160 400 2130 400 {lab=chop}
C {lab_pin.sym} 2130 400 0 0 {name=l52 lab=chop}
N 2240 400 2270 400 {lab=chopb}
C {lab_pin.sym} 2270 400 0 1 {name=l53 lab=chopb}
T {Analog front end} 2500 0 0 0 0.4 0.4 {layer=4}
C {rms_afe.sym} 2700 250 0 0 {name=Xafe}
N 2700 100 2700 70 {lab=VDD}
C {lab_pin.sym} 2700 70 0 1 {name=l54 lab=VDD}
N 2700 400 2700 430 {lab=VSS}
C {lab_pin.sym} 2700 430 0 1 {name=l55 lab=VSS}
N 2580 150 2550 150 {lab=INP}
C {lab_pin.sym} 2550 150 0 0 {name=l56 lab=INP}
N 2580 170 2550 170 {lab=INN}
C {lab_pin.sym} 2550 170 0 0 {name=l57 lab=INN}
N 2580 190 2550 190 {lab=IBIAS}
C {lab_pin.sym} 2550 190 0 0 {name=l58 lab=IBIAS}
N 2820 150 2850 150 {lab=IOUT}
C {lab_pin.sym} 2850 150 0 1 {name=l59 lab=IOUT}
N 2580 210 2550 210 {lab=bias_en}
C {lab_pin.sym} 2550 210 0 0 {name=l60 lab=bias_en}
N 2580 230 2550 230 {lab=bias_enb}
C {lab_pin.sym} 2550 230 0 0 {name=l61 lab=bias_enb}
N 2580 250 2550 250 {lab=rng_b}
C {lab_pin.sym} 2550 250 0 0 {name=l62 lab=rng_b}
N 2580 270 2550 270 {lab=rng_bb}
C {lab_pin.sym} 2550 270 0 0 {name=l63 lab=rng_bb}
N 2580 290 2550 290 {lab=boost}
C {lab_pin.sym} 2550 290 0 0 {name=l64 lab=boost}
N 2580 310 2550 310 {lab=boostb}
C {lab_pin.sym} 2550 310 0 0 {name=l65 lab=boostb}
N 2580 330 2550 330 {lab=chop}
C {lab_pin.sym} 2550 330 0 0 {name=l66 lab=chop}
N 2580 350 2550 350 {lab=chopb}
C {lab_pin.sym} 2550 350 0 0 {name=l67 lab=chopb}
T {Routing estimates} 1800 560 0 0 0.4 0.4 {layer=4}
C {capa.sym} 1840 660 0 0 {name=Cw_bias_en m=1 value=30f}
N 1840 630 1840 600 {lab=bias_en}
C {lab_pin.sym} 1840 600 0 1 {name=l68 lab=bias_en}
N 1840 690 1840 720 {lab=VSS}
C {lab_pin.sym} 1840 720 0 1 {name=l69 lab=VSS}
T {wire load
estimate} 1860 646 0 0 0.18 0.18 {layer=8}
C {capa.sym} 2000 660 0 0 {name=Cw_bias_enb m=1 value=30f}
N 2000 630 2000 600 {lab=bias_enb}
C {lab_pin.sym} 2000 600 0 1 {name=l70 lab=bias_enb}
N 2000 690 2000 720 {lab=VSS}
C {lab_pin.sym} 2000 720 0 1 {name=l71 lab=VSS}
T {wire load
estimate} 2020 646 0 0 0.18 0.18 {layer=8}
C {capa.sym} 2160 660 0 0 {name=Cw_rng_b m=1 value=30f}
N 2160 630 2160 600 {lab=rng_b}
C {lab_pin.sym} 2160 600 0 1 {name=l72 lab=rng_b}
N 2160 690 2160 720 {lab=VSS}
C {lab_pin.sym} 2160 720 0 1 {name=l73 lab=VSS}
T {wire load
estimate} 2180 646 0 0 0.18 0.18 {layer=8}
C {capa.sym} 2320 660 0 0 {name=Cw_rng_bb m=1 value=30f}
N 2320 630 2320 600 {lab=rng_bb}
C {lab_pin.sym} 2320 600 0 1 {name=l74 lab=rng_bb}
N 2320 690 2320 720 {lab=VSS}
C {lab_pin.sym} 2320 720 0 1 {name=l75 lab=VSS}
T {wire load
estimate} 2340 646 0 0 0.18 0.18 {layer=8}
C {capa.sym} 2480 660 0 0 {name=Cw_boost m=1 value=30f}
N 2480 630 2480 600 {lab=boost}
C {lab_pin.sym} 2480 600 0 1 {name=l76 lab=boost}
N 2480 690 2480 720 {lab=VSS}
C {lab_pin.sym} 2480 720 0 1 {name=l77 lab=VSS}
T {wire load
estimate} 2500 646 0 0 0.18 0.18 {layer=8}
C {capa.sym} 2640 660 0 0 {name=Cw_boostb m=1 value=30f}
N 2640 630 2640 600 {lab=boostb}
C {lab_pin.sym} 2640 600 0 1 {name=l78 lab=boostb}
N 2640 690 2640 720 {lab=VSS}
C {lab_pin.sym} 2640 720 0 1 {name=l79 lab=VSS}
T {wire load
estimate} 2660 646 0 0 0.18 0.18 {layer=8}
C {capa.sym} 2800 660 0 0 {name=Cw_chop m=1 value=40f}
N 2800 630 2800 600 {lab=chop}
C {lab_pin.sym} 2800 600 0 1 {name=l80 lab=chop}
N 2800 690 2800 720 {lab=VSS}
C {lab_pin.sym} 2800 720 0 1 {name=l81 lab=VSS}
T {wire load
estimate} 2820 646 0 0 0.18 0.18 {layer=8}
C {capa.sym} 2960 660 0 0 {name=Cw_chopb m=1 value=40f}
N 2960 630 2960 600 {lab=chopb}
C {lab_pin.sym} 2960 600 0 1 {name=l82 lab=chopb}
N 2960 690 2960 720 {lab=VSS}
C {lab_pin.sym} 2960 720 0 1 {name=l83 lab=VSS}
T {wire load
estimate} 2980 646 0 0 0.18 0.18 {layer=8}
