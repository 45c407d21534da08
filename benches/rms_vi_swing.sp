rms_vi large-signal transconductance on range B
.param rng=1
.param vcm=0.75

* supply, controls and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vrb rb 0 {rng*vdd}
Vrbb rbb 0 {(1-rng)*vdd}
Vch ch 0 {vdd}
Vchb chb 0 0
Iib ib 0 10u

* balanced difference around vcm through 1 kOhm per side
Vcm cm 0 {vcm}
Vd vd 0 0
Ep pos cm vd 0 0.5
En neg cm vd 0 -0.5
Rsp pos inp 1k
Rsn neg inn 1k

* outputs held at node A level
Vio_a io_a 0 0.6
Vio_b io_b 0 0.6

X1 vdd 0 inp inn io_a io_b ib en enb rb rbb ch chb rms_vi

* string reference of the same poly, 30 kOhm
Vr30 r0 0 0.1
Xr1 r0 r1 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xr2 r1 r2 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xr3 r2 r3 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xr4 r3 r4 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xr5 r4 r5 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
Xr6 r5 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

.control
set num_threads=1
save i(vio_a) i(vio_b) i(vr30) v(inp) v(inn)

* sweep the difference past the full-scale peak
dc vd -0.43 0.43 0.01
let io = i(vio_a) + i(vio_b)
let rstring = 0.1/(-i(vr30)[0])
let gm_ideal = 2/rstring
let vpin = v(inp) - v(inn)
let mid = 43
let io0 = io[mid]
let v0 = vpin[mid]

* chord transconductance from the zero point, beyond 50 mV
let worst = 0
let worst_abs = 0
let k = 0
let n = length(vpin)
while k < n
  let dv = vpin[k] - v0
  if abs(dv) > 0.05
    let err = 100*((io[k] - io0)/dv/gm_ideal - 1)
    if abs(err) > worst_abs
      let worst_abs = abs(err)
      let worst = err
    end
  end
  let k = k + 1
end
let gm_err_peak_pct = worst
let vpin_max = vpin[n-1]
let vpin_min = vpin[0]
echo "gm_err_peak_pct = $&gm_err_peak_pct"
echo "vpin_max = $&vpin_max"
echo "vpin_min = $&vpin_min"
.endc
.end
