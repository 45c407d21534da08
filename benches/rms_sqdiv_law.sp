rms_sqdiv law error at the balance point
.param level = 1.0 fin = 50e3 pulse = 0
.param irms = {20e-6*level} ifb = {12*irms/17}
.param period = {1/fin} edge = 50n
.param width = {0.16*period - 2*edge/3}
.csparam level = {level}
.csparam fin = {fin}
.csparam ifb = {ifb}
.csparam pulse = {pulse}

* supplies and control levels
Vdd VDD 0 {vdd}
Ven bias_en 0 {vdd}
Venb bias_enb 0 0

* neighbours: bias sink, averaging stage, V-to-I output
Iib ib 0 10u
Ifb 0 ifb {ifb}
Vsq isq 0 0.85
Isine 0 io sin(0 {sqrt(2)*irms*(1-pulse)} {fin})
Ipulse 0 io pulse(0 {2.5*irms*pulse} {period/4} {edge} {edge} {width} {period})
Cvi io 0 0.3p

Xdut VDD 0 io ifb isq ib bias_en bias_enb rms_sqdiv

.control
set num_threads=1
save i(vsq) i(vdd)

* settle for six periods, then average over four
let tstart = 6/fin
let tstop = 10/fin
let tstep = 1/(fin*400)
tran $&tstep $&tstop $&tstart
meas tran isq_avg avg i(vsq) from=$&tstart to=$&tstop
meas tran idd_avg avg i(vdd) from=$&tstart to=$&tstop

* reading error caused by the mean ISQ
let err = 100*isq_avg/(2*ifb/4)
let idd = -idd_avg*1e6
if pulse > 0
  echo "law_err_crest_pct = $&err"
else
  echo "law_err_pct = $&err"
end
echo "idd_ua = $&idd"
.endc
.end
