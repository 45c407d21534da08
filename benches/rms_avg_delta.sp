rms_avg push-pull balance
.param level=1
.param boost_on=0
.param fsc=1
.param iamp={3.536u*level*fsc}

* supply, controls and bias
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vboost bst 0 {vdd*boost_on}
Vboostb bstb 0 {vdd*(1-boost_on)}
Iib ib 0 10u

* neighbours
Vifb ifb 0 0.9
Viout iout 0 1.0

* error current: rest, six periods of a 50 kHz square, DC push, DC pull
Iin 0 nin PWL(0 0 20u 0 20.2u {iamp} 30u {iamp} 30.2u {-iamp} 40u {-iamp}
+ 40.2u {iamp} 50u {iamp} 50.2u {-iamp} 60u {-iamp} 60.2u {iamp} 70u {iamp} 70.2u {-iamp} 80u {-iamp}
+ 80.2u {iamp} 90u {iamp} 90.2u {-iamp} 100u {-iamp} 100.2u {iamp} 110u {iamp} 110.2u {-iamp} 120u {-iamp}
+ 120.2u {iamp} 130u {iamp} 130.2u {-iamp} 140u {-iamp} 140.2u 0 150u 0
+ 150.2u {iamp} 190u {iamp} 190.2u {-iamp} 230u {-iamp} 230.2u 0)
Vin nin isq 0
* operating point: a bench loop holds Iout at the level, then opens at t = 0
Bhold 0 isq I = (time < 1e-9) ? 2*({iamp} - i(viout)) : 0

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
reset
save v(isq) v(x1.vc) i(vin) @c.x1.xcint.c1[i]
tran 20n 232u 0 20n

* current into C_int at the VC plate
let icap = @c.x1.xcint.c1[i]
meas tran i_rest avg icap from=10u to=20u
meas tran i_push avg icap from=170u to=190u
meas tran i_amp avg i(vin) from=170u to=190u
meas tran i_pull avg icap from=210u to=230u
meas tran i_square avg icap from=60u to=140u
meas tran visq_lo min v(isq) from=60u to=140u
meas tran visq_hi max v(isq) from=60u to=140u
meas tran visq_rest avg v(isq) from=10u to=20u
meas tran vc_start find v(x1.vc) at=1u

* ratios and balance
let k_push = i_push/i_amp
let k_pull = -i_pull/i_amp
let k_mean = (k_push + k_pull)/2
let delta_dc = 100*(k_push - k_pull)/k_mean
let delta = 200*(i_square - i_rest)/(k_mean*i_amp)
let offset = 1e12*i_rest
let kinv = 1/k_mean
echo "k_inv = $&kinv"
echo "delta_dc_pct = $&delta_dc"
echo "delta_pct = $&delta"
echo "offset_pa = $&offset"
echo "visq_rest_v = $&visq_rest"
echo "visq_min_v = $&visq_lo"
echo "visq_max_v = $&visq_hi"
.endc
.end
