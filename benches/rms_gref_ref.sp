rms_gref reference current and scale
.param ben=1
.param iin=0.3536u
.param vhold=0.9

* supply, controls and bias
Vdd VDD 0 {vdd}
Ven en 0 {vdd*ben}
Venb enb 0 {vdd*(1-ben)}
Iib ib 0 {10u*ben}

* Iout from the averager, output pin held mid-range
Iin 0 iavg {iin}
Vout IOUT 0 {vhold}

X1 VDD 0 iavg ib IOUT en enb rms_gref

* start the operating point on the high-current side, because ngspice's op can
* otherwise settle with the start-up kick half on and the scale 7% low
.nodeset v(x1.gbg)=0.5

* one string unit at the same corner
Vunit runit 0 1
XRunit runit 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

.control
set num_threads=1

* I_REF is the sum of the two bandgap branches, so the copy into the scaler counts as an error

* a tenth of full scale
op
let r_unit = 1/(-i(vunit))
let iref = abs(@m.x1.xmbg_a0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_a1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b1.msky130_fd_pr__pfet_01v8[id])
let ideal = 0.3536e-6*10e-6/iref
let err_tenth = 100*(i(vout)/ideal - 1)
let iref_ua = 1e6*iref
let iref_r = iref*r_unit
let v_iavg_tenth = v(iavg)
echo "iref_ua = $&iref_ua"
echo "r_unit_ohm = $&r_unit"
echo "iref_r_v = $&iref_r"
echo "scale_err_pct_tenth = $&err_tenth"
echo "v_iavg_tenth_v = $&v_iavg_tenth"

* middle level
alterparam iin=1.1u
reset
op
let iref = abs(@m.x1.xmbg_a0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_a1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b1.msky130_fd_pr__pfet_01v8[id])
let ideal = 1.1e-6*10e-6/iref
let err_mid = 100*(i(vout)/ideal - 1)
echo "scale_err_pct_mid = $&err_mid"

* full scale
alterparam iin=3.536u
reset
op
let iref = abs(@m.x1.xmbg_a0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_a1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b1.msky130_fd_pr__pfet_01v8[id])
let ideal = 3.536e-6*10e-6/iref
let err_fs = 100*(i(vout)/ideal - 1)
let idd = -1e6*i(vdd)
let v_iavg_fs = v(iavg)
echo "scale_err_pct_fs = $&err_fs"
echo "v_iavg_fs_v = $&v_iavg_fs"
echo "idd_ua = $&idd"

* power-down
alterparam ben=0
reset
op
let idd_off = -1e6*i(vdd)
echo "idd_off_ua = $&idd_off"
.endc
.end
