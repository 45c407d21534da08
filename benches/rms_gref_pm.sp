rms_gref bandgap loop phase margin
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Iib ib 0 10u
Iin 0 iavg 3.536u
Vout IOUT 0 0.9
X1 VDD 0 iavg ib IOUT en enb rms_gref

* start the operating point on the high-current side, because ngspice's op can
* otherwise settle with the start-up kick half on and the scale 7% low
.nodeset v(x1.gbg)=0.5

.control
set num_threads=1
op
let iref_ua = 1e6*(abs(@m.x1.xmbg_a0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_a1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xmbg_b1.msky130_fd_pr__pfet_01v8[id]))
echo "pm_bench_iref_ua = $&iref_ua"

* voltage injection through the cell's loop probe
alter @v.x1.vprobe_bg[acmag] = 1
alter @i.x1.iprobe_bg[acmag] = 0
ac dec 40 10 100meg
let tv = -v(x1.oa)/v(x1.gbg)

* current injection into gbg
alter @v.x1.vprobe_bg[acmag] = 0
alter @i.x1.iprobe_bg[acmag] = 1
ac dec 40 10 100meg
let iy = i(v.x1.vprobe_bg)
let ti = iy/(1 - iy)

* Tian's combination
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(loop)
let ph = 180*cph(loop)/pi
meas ac f_unity when mag=0 fall=1
meas ac ph_unity find ph at=f_unity
meas ac dc_gain_db find mag at=10
let pm = 180 + ph_unity
echo "bg_pm_deg = $&pm"
echo "bg_f_unity_hz = $&f_unity"
echo "bg_loop_dc_db = $&dc_gain_db"
.endc
.end
