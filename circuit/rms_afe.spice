* arlen-rms analog front end
.subckt rms_afe VDD VSS INP INN IBIAS IOUT bias_en bias_enb rng_b rng_bb boost boostb chop chopb

* bias distribution
Xbias VDD VSS IBIAS bias_en bias_enb ib_vi ib_sq ib_avg ib_gref rms_bias

* signal path
Xvi VDD VSS INP INN io_a io_b ib_vi bias_en bias_enb rng_b rng_bb chop chopb rms_vi
Xsqdiv VDD VSS io_a io_b ifb isq ib_sq bias_en bias_enb chop chopb rms_sqdiv
Xavg VDD VSS isq ifb iavg ib_avg boost boostb bias_en bias_enb rms_avg
Xgref VDD VSS iavg ib_gref IOUT bias_en bias_enb rms_gref

* routing between blocks
Cw_io_a io_a VSS 20f $ wire load estimate
Cw_io_b io_b VSS 20f $ wire load estimate
Cw_isq isq VSS 30f $ wire load estimate
Cw_ifb ifb VSS 30f $ wire load estimate
Cw_iavg iavg VSS 30f $ wire load estimate
.ends
