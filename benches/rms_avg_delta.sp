rms_avg push-pull balance
.param level=1
.param iamp={3.536u*level}
.param tper=20u

* supply, controls and bias
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vboost bst 0 0
Vboostb bstb 0 {vdd}
Iib ib 0 10u

* neighbours
Vifb ifb 0 0.7
Viout iout 0 0.6

* error current: rest, DC push, DC pull, then a 50 kHz square
Iin 0 nin PWL(0 0 40u 0 40.2u {iamp} 80u {iamp} 80.2u {-iamp} 120u {-iamp} 120.2u 0 130u 0
+ 130.2u {iamp} 140u {iamp} 140.2u {-iamp} 150u {-iamp} 150.2u {iamp} 160u {iamp} 160.2u {-iamp} 170u {-iamp}
+ 170.2u {iamp} 180u {iamp} 180.2u {-iamp} 190u {-iamp} 190.2u {iamp} 200u {iamp} 200.2u {-iamp} 210u {-iamp}
+ 210.2u {iamp} 220u {iamp} 220.2u {-iamp} 230u {-iamp} 230.2u 0)

Vin nin isq 0
X1 VDD 0 isq ifb iout ib bst bstb en enb rms_avg
.ic v(x1.vc)=0.9

.control
set num_threads=1
save v(isq) v(x1.vc) i(vin) @c.x1.xcint.c1[i]
tran 20n 240u 0 20n

* current into C_int at the VC plate
let icap = -@c.x1.xcint.c1[i]
meas tran i_rest avg icap from=20u to=40u
meas tran i_push avg icap from=60u to=80u
meas tran i_amp avg i(vin) from=60u to=80u
meas tran i_pull avg icap from=100u to=120u
meas tran i_square avg icap from=130u to=230u
meas tran visq_lo min v(isq) from=130u to=230u
meas tran visq_hi max v(isq) from=130u to=230u
meas tran visq_rest avg v(isq) from=20u to=40u

* ratios and balance
let k_push = -i_push/i_amp
let k_pull = i_pull/i_amp
let k_mean = (k_push + k_pull)/2
let delta_dc = 100*(k_push - k_pull)/k_mean
let delta = -200*(i_square - i_rest)/(k_mean*i_amp)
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
