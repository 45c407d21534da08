arlen-rms power-up
.include $ROOT/circuit/arlen_rms.spice
.include $ROOT/benches/include/arlen_drive.spice
.param trst=12u ten=12u tdown=1
Vdd VDD 0 pwl(0 0 10u {vdd})
.tran 0.1u 6m 0 {0.01/fin}
.control
set num_threads=1
save i(vhold)
run

* compare the output 4 ms after the supply ramp with its final value
meas tran iout_early avg i(vhold) from=4.01m to=4.11m
meas tran iout_final avg i(vhold) from=5.6m to=6.0m
let settle_err_pct = 100*abs(iout_early/iout_final - 1)
let iout_final_ua = 1e6*iout_final
echo "settle_err_pct = $&settle_err_pct"
echo "iout_final_ua = $&iout_final_ua"
.endc
.end
