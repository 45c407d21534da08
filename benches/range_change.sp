arlen-rms range change
.include $ROOT/build/netlists/arlen_rms.spice
.include $ROOT/build/netlists/rms_afe.spice
.include $ROOT/benches/include/arlen_drive.spice
.param trst=1u ten=10u tdown=1 trange=1.0m trange_back=5.8m
Vdd VDD 0 {vdd}
.tran 0.1u 10.6m 0 {0.02/fin}
.control
set num_threads=1
save i(vhold)
run

* compare the output 4 ms after each change with its final value on the new range
meas tran iout_b_early avg i(vhold) from=5.0m to=5.1m
meas tran iout_b_final avg i(vhold) from=5.4m to=5.8m
meas tran iout_a_early avg i(vhold) from=9.8m to=9.9m
meas tran iout_a_final avg i(vhold) from=10.2m to=10.6m
let to_b_err_pct = 100*abs(iout_b_early/iout_b_final - 1)
let to_a_err_pct = 100*abs(iout_a_early/iout_a_final - 1)
let settle_err_pct = max(vecmax(to_b_err_pct), vecmax(to_a_err_pct))
let ratio = iout_a_final/iout_b_final
echo "to_b_err_pct = $&to_b_err_pct"
echo "to_a_err_pct = $&to_a_err_pct"
echo "settle_err_pct = $&settle_err_pct"
echo "range_ratio = $&ratio"
.endc
.end
