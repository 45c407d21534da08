rms_avg transconductor and loop time constant
.param ben=1
.param lev=1
.param fsc=1

* supply, controls and bias
Vdd VDD 0 {vdd}
Ven en 0 {vdd*ben}
Venb enb 0 {vdd*(1-ben)}
Vboost bst 0 0
Vboostb bstb 0 {vdd}
Iib ib 0 {10u*ben}

* neighbours
Vifb ifb 0 0.9
Viout iout 0 1.0

* bench loop: isq = 2*(target - Iout), the squarer's incremental gain
Vtgt tgt 0 {3.536u*lev*fsc}
Btgt tstep 0 V = v(tgt)*(1 + 0.05*(time > 50u))
Bloop 0 isq I = 2*(v(tstep) - i(viout))

X1 VDD 0 isq ifb iout ib bst bstb en enb rms_avg

* one string unit, since full scale follows 2/R of the string
Vunit runit 0 1
XRunit runit 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

.control
set num_threads=1

* full scale at this corner, 3.536 uA at the typical unit of 4999.2 Ohm
op
let fscale = -4999.2*i(vunit)
echo "fs_scale = $&fscale"
set fsv = $&fscale
alterparam fsc = $fsv

* transconductance and copy ratio around each level
foreach level 0.1 1
  alterparam lev=$level
  reset
  let vlo = $level*3.47e-6*$fsv
  let vhi = $level*3.601e-6*$fsv
  let vstep = $level*0.065e-6*$fsv
  dc vtgt $&vlo $&vhi $&vstep
  let iout = i(viout)
  let ifb = i(vifb)
  let vc = v(x1.vc)
  let go = (iout[2]-iout[0])/(vc[2]-vc[0])
  let ratio = 100*(ifb[1]/(4*iout[1]) - 1)
  let gous = 1e6*go
  let vcv = vc[1]
  if $level = 1
    echo "g_o_us_fs = $&gous"
    echo "ifb_ratio_err_pct_fs = $&ratio"
    echo "vc_fs_v = $&vcv"
  else
    echo "g_o_us_tenth = $&gous"
    echo "ifb_ratio_err_pct_tenth = $&ratio"
    echo "vc_tenth_v = $&vcv"
  end
end

* loop time constant from a 5% step
foreach level 0.1 1
  alterparam lev=$level
  reset
  tran 1u 1.05m 0 1u
  let iout = i(viout)
  meas tran i_start find iout at=49u
  meas tran i_end find iout at=1.05m
  let i_63 = i_start + 0.632*(i_end - i_start)
  meas tran t_63 when iout=i_63 cross=1
  let tau = 1e3*(t_63 - 50u)
  let settled = 100*(i_end/(1.05*$level*3.536e-6*$fsv) - 1)
  if $level = 1
    echo "tau_ms_fs = $&tau"
    echo "loop_error_pct_fs = $&settled"
  else
    echo "tau_ms_tenth = $&tau"
    echo "loop_error_pct_tenth = $&settled"
  end
end

* supply current at full scale
alterparam lev=1
reset
op
let idd = -1e6*i(vdd)
let idd_net = -1e6*(i(vdd) + i(vifb) + i(viout))
echo "idd_fs_ua = $&idd"
echo "idd_internal_fs_ua = $&idd_net"

* power-down
alterparam ben=0
reset
op
let idd_off = -1e6*i(vdd)
echo "idd_off_ua = $&idd_off"
.endc
.end
