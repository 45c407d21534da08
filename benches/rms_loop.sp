arlen-rms RMS loop gain
.param vdc=0.1

* supplies and bias
Vdd VDD 0 {vdd}
Vdig vdig 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench IBIAS 10u

* static control levels through kit cells, since the logic does not act in AC
Ven_src en_src 0 {vdd}
Vrng_src rng_src 0 0
Vboost_src boost_src 0 0
Vchop_src chop_src 0 {vdd}
Xdrv_en en_src 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
Xdrv_enb bias_en 0 0 vdig vdig bias_enb sky130_fd_sc_hd__inv_2
Xdrv_rng rng_src 0 0 vdig vdig rng_b sky130_fd_sc_hd__buf_2
Xdrv_rngb rng_b 0 0 vdig vdig rng_bb sky130_fd_sc_hd__inv_2
Xdrv_boost boost_src 0 0 vdig vdig boost sky130_fd_sc_hd__buf_2
Xdrv_boostb boost 0 0 vdig vdig boostb sky130_fd_sc_hd__inv_2
Xdrv_chop chop_src 0 0 vdig vdig chop sky130_fd_sc_hd__buf_2
Xdrv_chopb chop 0 0 vdig vdig chopb sky130_fd_sc_hd__inv_2

* DC input difference through 1 kOhm per side, so the loop rests at a set level
Vinp sp 0 {0.75+vdc/2}
Vinn sn 0 {0.75-vdc/2}
Rinp sp INP 1k
Rinn sn INN 1k

* output held at 0.9 V with 2 pF
Cout IOUT 0 2p
Rsense IOUT hold 1k
Vhold hold 0 0.9

* front end wired as in rms_afe, with the RMS loop broken at IFB
Xbias VDD 0 IBIAS bias_en bias_enb ib_vi ib_sq ib_avg ib_gref rms_bias
Xvi VDD 0 INP INN io_a io_b ib_vi bias_en bias_enb rng_b rng_bb chop chopb rms_vi
Xsqdiv VDD 0 io_a io_b ifb isq ib_sq bias_en bias_enb chop chopb rms_sqdiv
Xavg VDD 0 isq ifb_avg iavg ib_avg boost boostb bias_en bias_enb rms_avg
Xgref VDD 0 iavg ib_gref IOUT bias_en bias_enb rms_gref
Cw_io_a io_a 0 20f
Cw_io_b io_b 0 20f
Cw_isq isq 0 30f
Cw_ifb ifb 0 30f
Cw_iavg iavg 0 30f
Vprobe_rms ifb ifb_avg dc 0

* current injection beside the loop probe
Iinj 0 ifb_avg dc 0 ac 0

.control
set num_threads=1

* check the operating point
op
let idd_ua = -i(vdd)*1e6
let iout_ua = i(vhold)*1e6
echo "idd_ua = $&idd_ua"
echo "iout_ua = $&iout_ua"

* voltage injection, then current injection, both seen from the squarer's side
* because the averager's output is the high-impedance end of the break
alter vprobe_rms acmag=1
ac dec 40 1 10meg
let tv = -v(ifb_avg)/v(ifb)
alter vprobe_rms acmag=0
alter iinj acmag=1
ac dec 40 1 10meg
let ti = -(i(vprobe_rms) + 1)/i(vprobe_rms)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* crossing and margin
let t_db = db(t)
let t_ph = 180*cph(t)/pi
meas ac loop_ugb when t_db=0 fall=1
meas ac loop_ph find t_ph when t_db=0 fall=1
meas ac loop_gain_1hz_db find t_db at=1
let ugb_khz = loop_ugb/1e3
let pm_deg = 180 + loop_ph
echo "ugb_khz = $&ugb_khz"
echo "pm_deg = $&pm_deg"
echo "loop_gain_1hz_db = $&loop_gain_1hz_db"
.endc
.end
