device facts, lvt loop and mirror devices

* saturated test devices at VDS = 1 V, bodies at their sources
Vdn dn 0 1.0
Vgn gn 0 0.6
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=68 L=17 ad=19.72 as=19.72 pd=136.58 ps=136.58
Vsup vsup 0 {vdd}
Vdp vsup dp 1.0
Vgp vsup gp 0.6
XMp dp gp vsup vsup sky130_fd_pr__pfet_01v8_lvt W=290 L=8 ad=84.1 as=84.1 pd=580.58 ps=580.58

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
let kpn = 2e6*slope[best]^2*17/68
echo "vt_nlvt = $&vtn"
echo "kp_nlvt_ua = $&kpn"

* effective K' at 0.2 V overdrive
let k = 0
while v(gn)[k] < vtn + 0.2
  let k = k + 1
end
let kpn_op = 2e6*abs(i(vdn)[k])*17/68/0.04
echo "kp_nlvt_op_ua = $&kpn_op"

* sweep the pfet source-gate voltage the same way
dc vgp 0.1 1.1 2m
let sqp = sqrt(abs(i(vdp)))
let vsg = v(vsup) - v(gp)
let slp = real(deriv(sqp, vsg))
let k = 0
let best = 0
let n = length(slp) - 2
while k < n
  if slp[k] > slp[best]
    let best = k
  end
  let k = k + 1
end
let vtp = vsg[best] - sqp[best]/slp[best]
let kpp = 2e6*slp[best]^2*8/290
echo "vt_plvt = $&vtp"
echo "kp_plvt_ua = $&kpp"

* effective K' at 0.15 V overdrive
let k = 0
while vsg[k] < vtp + 0.15
  let k = k + 1
end
let kpp_op = 2e6*abs(i(vdp)[k])*8/290/0.0225
echo "kp_plvt_op_ua = $&kpp_op"
.endc
.end
