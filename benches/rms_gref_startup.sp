rms_gref start-up from zero
* supply ramps in 10 us, enable follows at 20 us
Vdd VDD 0 PWL(0 0 10u {vdd})
Ven en 0 PWL(0 0 20u 0 20.1u {vdd})
Venb enb 0 PWL(0 0 10u {vdd} 20u {vdd} 20.1u 0)

* the bias sink and the averager current follow the enable
Iib ib 0 PWL(0 0 20u 0 21u 10u)
Iin 0 iavg PWL(0 0 20u 0 21u 3.536u)
Vout IOUT 0 0.9

X1 VDD 0 iavg ib IOUT en enb rms_gref

.control
set num_threads=1
save @m.x1.xmbg_a0.msky130_fd_pr__pfet_01v8[id] @m.x1.xmbg_a1.msky130_fd_pr__pfet_01v8[id] @m.x1.xmbg_b0.msky130_fd_pr__pfet_01v8[id] @m.x1.xmbg_b1.msky130_fd_pr__pfet_01v8[id] i(vout) v(x1.gbg)
tran 20n 220u 0 20n

* settling of I_REF to 1% after the enable
let iref = abs(@m.x1.xmbg_a0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_a1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b1.msky130_fd_pr__pfet_01v8[id])
meas tran iref_final avg iref from=200u to=220u
let err = abs(iref/iref_final - 1)
meas tran t_settle when err=0.01 cross=last
let startup = 1e6*(t_settle - 20u)
let final_ua = 1e6*iref_final
echo "startup_us = $&startup"
echo "iref_final_ua = $&final_ua"
.endc
.end
