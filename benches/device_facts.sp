device facts, lvt loop and mirror devices

* saturated test devices at VDS = 1 V, bodies at their sources
Vdn dn 0 1.0
Vgn gn 0 0.6
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vsup vsup 0 {vdd}
Vdp vsup dp 1.0
Vgp vsup gp 0.6
XMp dp gp vsup vsup sky130_fd_pr__pfet_01v8_lvt W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58

.control
set num_threads=1

* sweep the nfet gate and fit sqrt(ID) at its steepest point
dc vgn 0.1 1.1 2m
let sq = sqrt(abs(i(vdn)))
let slope = real(deriv(sq, v(gn)))
let k = 0
let best = 0
let n = length(slope) - 2
while k < n
  if slope[k] > slope[best]
    let best = k
  end
  let k = k + 1
end
let vtn = v(gn)[best] - sq[best]/slope[best]
let kpn = 2e6*slope[best]^2*8/20

echo "vt_nlvt = $&vtn"
echo "kp_nlvt_ua = $&kpn"

* sweep the pfet source-gate voltage the same way
dc vgp 0.1 1.1 2m
let sqp = sqrt(abs(i(vdp)))
let slp = real(deriv(sqp, v(vsup) - v(gp)))
let k = 0
let best = 0
let n = length(slp) - 2
while k < n
  if slp[k] > slp[best]
    let best = k
  end
  let k = k + 1
end
let vsg = v(vsup) - v(gp)
let vtp = vsg[best] - sqp[best]/slp[best]
let kpp = 2e6*slp[best]^2*2/100
echo "vt_plvt = $&vtp"
echo "kp_plvt_ua = $&kpp"
.endc
.end
