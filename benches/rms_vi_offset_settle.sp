rms_vi offset loop settling from power-up
.param rng=0

* supply, enable edge at 10 us and bias
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10u 0 11u {vdd})
Venb enb 0 pwl(0 {vdd} 10u {vdd} 11u 0)
Vrb rb 0 {rng*vdd}
Vrbb rbb 0 {(1-rng)*vdd}
Vch ch 0 {vdd}
Vchb chb 0 0
Iib ib 0 pwl(0 0 10u 0 11u 10u)

* balanced input through 1 kOhm per side, no signal
Vcm cm 0 0.75
Rsp cm inp 1k
Rsn cm inn 1k

* outputs held at node A level
Vio_a io_a 0 0.6
Vio_b io_b 0 0.6

X1 vdd 0 inp inn io_a io_b ib en enb rb rbb ch chb rms_vi

.control
set num_threads=1
save i(vio_a) i(vio_b) v(x1.vint) v(x1.da)

* start from the powered-down state
tran 1u 3m 0 2u
let io_ua = (i(vio_a) + i(vio_b))*1e6
meas tran io_final avg io_ua from=2.8m to=3m
meas tran io_1m avg io_ua from=0.98m to=1.02m
meas tran io_max max io_ua from=0.3m to=3m
meas tran io_min min io_ua from=0.3m to=3m
let settle_err_ua = io_1m - io_final
let overshoot_ua = max(io_max - io_final, io_final - io_min)
echo "io_final_ua = $&io_final"
echo "settle_err_ua = $&settle_err_ua"
echo "io_span_after_300u_ua = $&overshoot_ua"
.endc
.end
