arlen-rms bias copies
* drive the bias pin from its own supply
Vsup VDD 0 {vdd}
Vbench bench 0 {vdd}
Ibias bench IBIAS 10u
Ven en 0 {vdd*ben}
Venb enb 0 {vdd*(1-ben)}
X1 VDD 0 IBIAS en enb o1 o2 o3 o4 rms_bias

* hold the outputs at the ends of their span
Vo1 o1 0 0.45
Vo2 o2 0 1.2
Vo3 o3 0 0.8
Vo4 o4 0 0.45
.param ben=1
.control
set num_threads=1
op
let err_lo = 100*(-i(vo1)/10u - 1)
let err_hi = 100*(-i(vo2)/10u - 1)
let err_ref = 100*(-i(vo4)/10u - 1)
let vbias = v(IBIAS)
echo "copy_err_low_pct = $&err_lo"
echo "copy_err_high_pct = $&err_hi"
echo "copy_err_gref_pct = $&err_ref"
echo "v_ibias = $&vbias"
alterparam ben=0
reset
op
let off_na = -1e9*(i(vo1)+i(vo2)+i(vo3)+i(vo4))
let idd_off_na = -1e9*i(vsup)
let vbias_off = v(IBIAS)
echo "off_leak_na = $&off_na"
echo "idd_off_na = $&idd_off_na"
echo "v_ibias_off = $&vbias_off"
.endc
.end
