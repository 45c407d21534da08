arlen-rms supply current
.include $ROOT/build/netlists/arlen_rms.spice
.include $ROOT/build/netlists/rms_afe.spice
.include $ROOT/benches/include/arlen_drive.spice
.param trst=1u ten=10u tdown=1 trange=1 trange_back=2
Vdd VDD 0 {vdd}
.tran 0.1u 2.6m 0 {0.02/fin}
.control
set num_threads=1
save i(vdd) i(vhold)
run

* average over whole input periods once boost has ended
meas tran idd_avg avg i(vdd) from=2.2m to=2.6m
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
