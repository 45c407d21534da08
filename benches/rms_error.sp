arlen-rms RMS error
.include $ROOT/build/netlists/arlen_rms.spice
.include $ROOT/build/netlists/rms_afe.spice
.include $ROOT/benches/include/arlen_drive.spice
.param trst=1u ten=10u tdown=1 trange=1 trange_back=2 settle=2.4m stop=2.8m

* The ripple at twice fin beats with the nearest harmonic of the 16.384 kHz chop. A second window one
* beat period earlier reads the same beat phase, so the difference of the two shows how far the output
* still drifts.
.param chop_rate=16384
.param harmonic={floor(2*fin/chop_rate+0.5)}
.param beat={1/abs(2*fin-harmonic*chop_rate)}
.csparam fin=fin
.csparam rng=rng
.csparam settle=settle
.csparam stop=stop
.csparam beat=beat
Vdd VDD 0 {vdd}

* 50 points a period, enough for the monotone cubic that tools/rms_error.py squares
.tran 0.1u {stop} 0 {0.02/fin}
.control
set num_threads=1
save sp sn vhold#branch
run

* write the input difference and the output current for the script
let vd = v(sp) - v(sn)
let iout = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata rms_error.txt vd iout
echo "fin $&fin rng $&rng settle $&settle stop $&stop drift $&beat" > params.txt
.endc
.end
