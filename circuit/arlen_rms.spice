* arlen-rms detector
.subckt arlen_rms VDD VSS INP INN IBIAS IOUT EN RANGE CLK RST_N READY

* pin buffers
Xpin_en EN VSS VSS VDD VDD en_buf sky130_fd_sc_hd__buf_1
Xpin_range RANGE VSS VSS VDD VDD range_buf sky130_fd_sc_hd__buf_1
Xpin_clk CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__buf_1
Xpin_rst RST_N VSS VSS VDD VDD rst_buf sky130_fd_sc_hd__buf_1

* control logic in Icarus
.model to_logic adc_bridge(in_low=0.6 in_high=1.0 rise_delay=100p fall_delay=100p)
.model rms_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rms_ctrl.vvp"]
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
Ain [clk_buf rst_buf en_buf range_buf] [clk_d rst_d en_d range_d] to_logic
Actrl [clk_d rst_d en_d range_d] [bias_en_d rng_b_d boost_d ready_d chop_d] rms_ctrl_logic
Aout [bias_en_d rng_b_d boost_d ready_d chop_d] [bias_en_l rng_b_l boost_l ready_l chop_l] from_logic

* drivers onto the analog nets
Xdrv_bias_en bias_en_l VSS VSS VDD VDD bias_en sky130_fd_sc_hd__buf_2
Xdrv_bias_enb bias_en VSS VSS VDD VDD bias_enb sky130_fd_sc_hd__inv_2
Xdrv_rng_b rng_b_l VSS VSS VDD VDD rng_b sky130_fd_sc_hd__buf_2
Xdrv_rng_bb rng_b VSS VSS VDD VDD rng_bb sky130_fd_sc_hd__inv_2
Xdrv_boost boost_l VSS VSS VDD VDD boost sky130_fd_sc_hd__buf_2
Xdrv_boostb boost VSS VSS VDD VDD boostb sky130_fd_sc_hd__inv_2
Xdrv_ready ready_l VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
Xdrv_chop chop_l VSS VSS VDD VDD chop sky130_fd_sc_hd__buf_2
Xdrv_chopb chop VSS VSS VDD VDD chopb sky130_fd_sc_hd__inv_2

* analog front end
Xafe VDD VSS INP INN IBIAS IOUT bias_en bias_enb rng_b rng_bb boost boostb chop chopb rms_afe

* routing of the control nets
Cw_bias_en bias_en VSS 30f $ wire load estimate
Cw_bias_enb bias_enb VSS 30f $ wire load estimate
Cw_rng_b rng_b VSS 30f $ wire load estimate
Cw_rng_bb rng_bb VSS 30f $ wire load estimate
Cw_boost boost VSS 30f $ wire load estimate
Cw_boostb boostb VSS 30f $ wire load estimate
Cw_chop chop VSS 40f $ wire load estimate
Cw_chopb chopb VSS 40f $ wire load estimate
.ends
.include $ROOT/circuit/rms_afe.spice
