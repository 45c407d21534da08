rms_sqdiv law error at the balance point
.param level = 1.0 fin = 50e3 pulse = 0 chop = 1 periods = 10
.param irms = {20e-6*level} ifb = {12*irms/17}
.param period = {1/fin} edge = 50n
.param width = {0.16*period - 2*edge/3}
.param tchop = {1/16384}
.csparam level = {level}
.csparam fin = {fin}
.csparam ifb = {ifb}
.csparam pulse = {pulse}
.csparam tchop = {tchop}
.csparam periods = {periods}

* supplies and control levels
Vdd VDD 0 {vdd}
Vdig vdig 0 {vdd}
Ven bias_en 0 {vdd}
Venb bias_enb 0 0

* chop through the kit buffer and inverter, held high when stopped
Vchop_src chop_src 0 pulse({vdd*(1-chop)} {vdd} {tchop/4} 2n 2n {tchop/2-2n} {tchop})
Xdrv_chop chop_src 0 0 vdig vdig chop sky130_fd_sc_hd__buf_2
Xdrv_chopb chop 0 0 vdig vdig chopb sky130_fd_sc_hd__inv_2
Cw_chop chop 0 40f
Cw_chopb chopb 0 40f

* bias sink and averaging stage
Iib ib 0 10u
Ifb 0 ifb {ifb}
Vsq isq 0 0.85

* V-to-I output, built as a voltage of 1 V per uA and steered with the chop as rms_vi steers it
Isine 0 sig sin(0 {sqrt(2)*irms*(1-pulse)} {fin})
Ipulse 0 sig pulse(0 {2.5*irms*pulse} {period/4} {edge} {edge} {width} {period})
Rsig sig 0 1meg
Bio_a 0 io_a i = v(sig)*1e-6*v(chop)/{vdd}
Bio_b 0 io_b i = v(sig)*1e-6*(1 - v(chop)/{vdd})
Cvi_a io_a 0 0.3p
Cvi_b io_b 0 0.3p

Xdut VDD 0 io_a io_b ifb isq ib bias_en bias_enb chop chopb rms_sqdiv

.control
set num_threads=1
save i(vsq) i(vdd)

* settle for two chop periods, then average over whole chop periods
* The ten of a normal run hold 61.04 periods of the ripple at 100 kHz and 122.07 at 200 kHz.
let tstart = 2*tchop
let tstop = tstart + periods*tchop
let tstep = 1/(fin*400)
tran $&tstep $&tstop $&tstart
meas tran isq_avg avg i(vsq) from=$&tstart to=$&tstop
meas tran idd_avg avg i(vdd) from=$&tstart to=$&tstop

* reading error caused by the mean ISQ
let err = 100*isq_avg/(2*ifb/4)
let idd = -idd_avg*1e6
let isq_na = isq_avg*1e9
if pulse > 0
  echo "law_err_crest_pct = $&err"
else
  echo "law_err_pct = $&err"
end
echo "isq_na = $&isq_na"
echo "idd_ua = $&idd"
.endc
.end
