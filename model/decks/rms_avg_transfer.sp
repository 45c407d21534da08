rms_avg conveyor and output transconductor for the model
.param boost=0

* supply, controls and the bias copy
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vbst bst 0 {boost*vdd}
Vbstb bstb 0 {(1-boost)*vdd}
Vbench vbench 0 {vdd}
Ibias vbench IBIAS 10u
Xbias VDD 0 IBIAS en enb ib_vi ib_sq ib_avg ib_gref rms_bias
Vvi_hold ib_vi 0 0.9
Vsq_hold ib_sq 0 0.9
Vgref_hold ib_gref 0 0.9

* error current in, neighbours at their working levels, VC held by a source
Isq 0 isq 0
Vifb ifb 0 0.9
Viout iout 0 1.0
Vvc x1.vc 0 0.9

X1 VDD 0 isq ifb iout ib_avg bst bstb en enb rms_avg

* start each point from the one before (see rms_sqdiv_table.sp)
Vwarm warm 0 1
Awarm [warm] [warm_event] warm_start
.model warm_start adc_bridge(in_low=0.3 in_high=0.7)
.option noopiter reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set appendwrite

* capacitance at VC, from the current of the holding source at 1 kHz
alter vvc acmag = 1
ac lin 1 1k 1k
let c_vc = -imag(i(vvc))/(2*pi*1e3)
echo "c_vc = $&c_vc"

* copies to IFB and Iout against VC with no error current
dc vvc 0 1.8 0.01
let vc = vector(length(i(vifb)))*0.01
let ifb_out = i(vifb)
let iout_out = i(viout)
wrdata avg_output.txt vc ifb_out iout_out

* current into C_int against the error current, VC held mid-range
foreach span 2e-7 4e-6 4e-5
  foreach sign 1 -1
    let stop = $sign*$span
    let step = $sign*$span/40
    set stop = $&stop
    set step = $&step
    dc isq 0 $stop $step
    let ic = i(vvc)
    let isq_in = vector(length(ic))*$step
    wrdata avg_conveyor.txt isq_in ic
  end
end
echo "avg_done = 1"
.endc
.end
