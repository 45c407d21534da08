rms_vi transconductance and output offset
.param rng=0 chop=1
.csparam chop = {chop}

* supply, controls and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vrb rb 0 {rng*vdd}
Vrbb rbb 0 {(1-rng)*vdd}
Vch ch 0 {chop*vdd}
Vchb chb 0 {(1-chop)*vdd}
Iib ib 0 10u

* balanced input through 1 kOhm per side
Vcm cm 0 0.75
Vp pos cm dc 0 ac 0.5
Vn cm neg dc 0 ac 0.5
Rsp pos inp 1k
Rsn neg inn 1k

* outputs held at node A level
Vio_a io_a 0 0.6
Vio_b io_b 0 0.6

X1 vdd 0 inp inn io_a io_b ib en enb rb rbb ch chb rms_vi

* string reference of the same poly, 10 kOhm and 30 kOhm
Vra ra 0 0.1
Xra1 ra ra1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xra2 ra1 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Vrb30 rb0 0 0.1
Xrb1 rb0 rb1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xrb2 rb1 rb2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xrb3 rb2 rb3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xrb4 rb3 rb4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xrb5 rb4 rb5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xrb6 rb5 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

.control
set num_threads=1
save v(rb) v(vdd) i(vio_a) i(vio_b) i(vdd) i(vra) i(vrb30) v(inp) v(inn) v(x1.s1) v(x1.s2)

* operating point and offset
op
let rstring = 0.1/(-i(vra))
if v(rb) > 0.5
  let rstring = 0.1/(-i(vrb30))
end
let gm_ideal = 2/rstring
set gm_ideal = $&gm_ideal
let io_dc_ua = (i(vio_a) + i(vio_b))*1e6
let idd_ua = -i(vdd)*1e6
let vdd_value = v(vdd)
set vdd_value = $&vdd_value
echo "io_dc_ua = $&io_dc_ua"
let io_string_ua = 1e6*(v(x1.s2) - v(x1.s1))*gm_ideal
echo "idd_ua = $&idd_ua"
echo "io_string_ua = $&io_string_ua"

* static transconductance over +-5 mV
dc vp -2.5m 2.5m 5m
let io = i(vio_a) + i(vio_b)
let gm_dc = (io[1] - io[0])/((v(inp)[1] - v(inn)[1]) - (v(inp)[0] - v(inn)[0]))
let gm_dc_err_pct = 100*(gm_dc/$gm_ideal - 1)
echo "gm_dc_err_pct = $&gm_dc_err_pct"

* small-signal transconductance at 100 kHz
ac lin 1 100k 100k
let gm_ac = mag(i(vio_a) + i(vio_b))/mag(v(inp) - v(inn))
let gm_err_pct = 100*(gm_ac/$gm_ideal - 1)
echo "gm_err_pct = $&gm_err_pct"

* admittance of the live output with the input quiet
alter vp acmag=0
alter vn acmag=0
if chop > 0.5
  alter vio_a acmag=1
else
  alter vio_b acmag=1
end
ac lin 1 1k 1k
let ro_mohm = 1e-6/real(-i(vio_a) - i(vio_b))
echo "ro_mohm = $&ro_mohm"
ac lin 1 1meg 1meg
let co_ff = 1e15*imag(-i(vio_a) - i(vio_b))/(2*pi*1e6)
echo "co_ff = $&co_ff"

* power-down with the bias sink off
alter ven dc=0
alter venb dc=$vdd_value
alter vch dc=0
alter vchb dc=$vdd_value
alter iib dc=0
op
let idd_off_ua = -i(vdd)*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
