rms_avg output copy ratio
.param lev=1
.param fsc=1

* supply, controls and bias
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vboost bst 0 0
Vboostb bstb 0 {vdd}
Iib ib 0 10u

* neighbours at their full-scale levels
Vifb ifb 0 0.9
Viout iout 0 1.0

* bench loop: isq = 2*(target - Iout), the squarer's incremental gain
Vtgt tgt 0 {3.536u*lev*fsc}
Bloop 0 isq I = 2*(v(tgt) - i(viout))

X1 VDD 0 isq ifb iout ib bst bstb en enb rms_avg

* one string unit, since full scale follows 2/R of the string
Vunit runit 0 1
XRunit runit 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

.control
set num_threads=1

* full scale at this corner, 3.536 uA at the typical unit of 4999.2 Ohm
op
let fscale = -4999.2*i(vunit)
set fsv = $&fscale
alterparam fsc = $fsv

* copy ratio at a tenth of full scale and at full scale
foreach level 0.1 1
  alterparam lev=$level
  reset
  op
  let ratio = 100*(i(vifb)/(4*i(viout)) - 1)
  if $level = 1
    echo "ifb_ratio_err_pct_fs = $&ratio"
  else
    echo "ifb_ratio_err_pct_tenth = $&ratio"
  end
end
.endc
.end
