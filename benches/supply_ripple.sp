arlen-rms supply ripple
.include $ROOT/build/netlists/arlen_rms.spice
.include $ROOT/build/netlists/rms_afe.spice
.include $ROOT/benches/include/arlen_drive.spice
.param trst=1u ten=10u tdown=1 trange=1 trange_back=2 tripple=2.4m

* 20 mV peak-to-peak, 1 MHz square about the supply, from tripple on
Vdd VDD rip1 {vdd}
Vripple_high rip1 rip2 pulse(0 0.01 {tripple} 2n 2n 498n 1u)
Vripple_low rip2 0 pulse(0 -0.01 {tripple+500n} 2n 2n 498n 1u)
.tran 0.1u 3.4m 0 {0.02/fin}
.control
set num_threads=1
save i(vhold)
run

* compare the settled output before and after the disturbance starts
meas tran iout_before avg i(vhold) from=2.0m to=2.4m
meas tran iout_after avg i(vhold) from=3.0m to=3.4m
let shift_pct_fs = 100*abs(iout_after - iout_before)/3.5355u
echo "shift_pct_fs = $&shift_pct_fs"
.endc
.end
