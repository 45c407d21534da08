arlen-rms power-down
.include $ROOT/build/netlists/arlen_rms.spice
.include $ROOT/build/netlists/rms_afe.spice
.include $ROOT/benches/include/arlen_drive.spice
.param trst=1u ten=10u tdown=2.5m trange=1 trange_back=2
Vdd VDD 0 {vdd}

.tran 0.1u 3.4m 0 {0.02/fin}
.control
set num_threads=1
save i(vdd) IBIAS
run

* read the supply current well after the synchroniser has dropped bias_en
meas tran idd_on avg i(vdd) from=2.0m to=2.4m
meas tran idd_off avg i(vdd) from=3.0m to=3.4m
meas tran v_ibias avg v(IBIAS) from=3.0m to=3.4m
let idd_on_ua = -1e6*idd_on
let idd_off_ua = -1e6*idd_off
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "v_ibias_off = $&v_ibias"
.endc
.end
