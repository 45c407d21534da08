rms_gref output current against Iout for the model

* supply, controls and the bias copy
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vbench vbench 0 {vdd}
Ibias vbench IBIAS 10u
Xbias VDD 0 IBIAS en enb ib_vi ib_sq ib_avg ib_gref rms_bias
Vvi_hold ib_vi 0 0.9
Vsq_hold ib_sq 0 0.9
Vavg_hold ib_avg 0 0.9

* Iout from the averager, output pin held as the benches hold it
Iavg 0 iavg 3.536u
Vout IOUT 0 0.9

X1 VDD 0 iavg ib_gref IOUT en enb rms_gref

* start the operating point on the high-current side, since ngspice's op can
* otherwise settle with the start-up kick half on
.nodeset v(x1.gbg)=0.5

* start each point from the one before (see rms_sqdiv_table.sp)
Vwarm warm 0 1
Awarm [warm] [warm_event] warm_start
.model warm_start adc_bridge(in_low=0.3 in_high=0.7)
.option noopiter reltol=1e-5

.control
set num_threads=1
set wr_singlescale

* sweep down from 1.3 times full scale, finer below 0.5 uA where the floor bends the transfer
set appendwrite
dc iavg 4.6e-6 0.5e-6 -0.05e-6
let iout_pin = i(vout)
let iavg_in = 4.6e-6 - vector(length(iout_pin))*0.05e-6
wrdata gref_transfer.txt iavg_in iout_pin
dc iavg 0.49e-6 0 -0.01e-6
let iout_pin = i(vout)
let iavg_in = 0.49e-6 - vector(length(iout_pin))*0.01e-6
wrdata gref_transfer.txt iavg_in iout_pin
echo "gref_done = 1"
.endc
.end
