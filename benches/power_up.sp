arlen-rms power-up
.include $ROOT/build/netlists/arlen_rms.spice
.include $ROOT/build/netlists/rms_afe.spice
.include $ROOT/benches/include/arlen_drive.spice
.param trst=12u ten=12u tdown=1 trange=1 trange_back=2
Vdd VDD 0 pwl(0 0 10u {vdd})
.tran 0.1u 5m 0 {0.02/fin}
.control
set num_threads=1
save i(vhold)
run

* compare the output 4 ms after the supply ramp with its final value
meas tran iout_early avg i(vhold) from=4.01m to=4.11m
meas tran iout_final avg i(vhold) from=4.6m to=5.0m
let settle_err_pct = 100*abs(iout_early/iout_final - 1)
let iout_final_ua = 1e6*iout_final

* hold the largest output during start-up against the full-scale output
meas tran iout_peak max i(vhold) from=0 to=4m
let peak_fs = iout_peak/3.5355u
echo "settle_err_pct = $&settle_err_pct"
echo "iout_final_ua = $&iout_final_ua"
echo "peak_fs = $&peak_fs"
.endc
.end
