rms_sqdiv headroom at full scale
.param ifbv = 14.14u
.csparam ifbv = {ifbv}
.csparam vsup = {vdd}

* supplies and control levels
Vdd VDD 0 {vdd}
Vdig vdig 0 {vdd}
Ven bias_en 0 {vdd}
Venb bias_enb 0 0

* chop held high through the kit buffer and inverter, so loop A takes the input
Vchop_src chop_src 0 {vdd}
Xdrv_chop chop_src 0 0 vdig vdig chop sky130_fd_sc_hd__buf_2
Xdrv_chopb chop 0 0 vdig vdig chopb sky130_fd_sc_hd__inv_2

* neighbours at full scale
Iib ib 0 10u
Ifb 0 ifb {ifbv}
Vsq isq 0 0.85
Iin 0 io_a 0

Xdut VDD 0 io_a io_b ifb isq ib bias_en bias_enb chop chopb rms_sqdiv

* Replicas of the watched devices read their saturation margins. The extracted core renumbers
* its devices, so each replica is a kit device of the watched one's size whose terminals follow
* that device's nets through controlled sources; it draws nothing from the core.
* M1a (loop A, which takes the input with chop high): drain pga, gate vg, source and body io_a
Xr_m1 r_m1_d r_m1_g r_m1_s r_m1_s sky130_fd_pr__nfet_01v8_lvt W=64 L=17
Br_m1_d r_m1_d 0 V=v(xdut.pga)
Br_m1_g r_m1_g 0 V=v(xdut.vg)
Br_m1_s r_m1_s 0 V=v(io_a)
* Mbo1, a unit of the Ib mirror: drain yb, gate nib
Xr_bo r_bo_d r_bo_g r_vdd r_vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=4
Br_bo_d r_bo_d 0 V=v(xdut.yb)
Br_bo_g r_bo_g 0 V=v(xdut.nib)
* Mbo_cas, the Ib mirror's cascode: drain vg, gate ib, source yb
Xr_bo_cas r_cas_d r_cas_g r_cas_s r_vdd sky130_fd_pr__pfet_01v8_lvt W=120 L=1
Br_cas_d r_cas_d 0 V=v(xdut.vg)
Br_cas_g r_cas_g 0 V=v(ib)
Br_cas_s r_cas_s 0 V=v(xdut.yb)
* Moa1, a unit of loop A's mirror: drain poa, gate pga
Xr_oa r_oa_d r_oa_g r_vdd r_vdd sky130_fd_pr__pfet_01v8_lvt W=290 L=8
Br_oa_d r_oa_d 0 V=v(xdut.poa)
Br_oa_g r_oa_g 0 V=v(xdut.pga)
* Moa_sq, loop A's cascode into isq: drain isq, gate g_qa, source poa
Xr_oa_sq r_sq_d r_sq_g r_sq_s r_vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=2
Br_sq_d r_sq_d 0 V=v(isq)
Br_sq_g r_sq_g 0 V=v(xdut.g_qa)
Br_sq_s r_sq_s 0 V=v(xdut.poa)
Vr_vdd r_vdd 0 {vdd}

.control
set num_threads=1
save v(xdut.vg) v(ifb) v(ib) i(vsq)
save @m.xr_m1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xr_m1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xr_bo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xr_bo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xr_bo_cas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xr_bo_cas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xr_oa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xr_oa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xr_oa_sq.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xr_oa_sq.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* sweep Iin over its full range, 4Ib either way
let lo = -4*ifbv
let hi = 4*ifbv
let st = ifbv/20
dc iin $&lo $&hi $&st

* margins over the sweep, in mV
let m1 = 1e3*(abs(@m.xr_m1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_m1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let src = 1e3*(abs(@m.xr_bo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_bo.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas = 1e3*(abs(@m.xr_bo_cas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_bo_cas.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let out = 1e3*(abs(@m.xr_oa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_oa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ocas = 1e3*(abs(@m.xr_oa_sq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_oa_sq.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m1_margin = vecmin(m1)
let ib_margin = vecmin(src)
let ib_cas_margin = vecmin(cas)
if ib_cas_margin < ib_margin
  let ib_margin = ib_cas_margin
end
let isq_margin = vecmin(out)
let isq_cas_margin = vecmin(ocas)
if isq_cas_margin < isq_margin
  let isq_margin = isq_cas_margin
end
let mid = length(m1)/2
let vg = v(xdut.vg)[mid]
let room = 1e3*(vsup - vg)
let vifb = v(ifb)[mid]
let vib = v(ib)[mid]
echo "m1_margin_mv = $&m1_margin"
echo "ib_src_margin_mv = $&ib_margin"
echo "isq_src_margin_mv = $&isq_margin"
echo "vg_v = $&vg"
echo "vg_room_mv = $&room"
echo "ifb_pin_v = $&vifb"
echo "ib_pin_v = $&vib"

* ISQ across the averaging stage's input span at zero input
alter vsq dc = 0.75
op
let isq_lo = i(vsq)
set isq_lo = "$&isq_lo"
alter vsq dc = 0.95
op
let isq_hi = i(vsq)
let isq_shift = 1e9*(isq_hi - $isq_lo)
echo "isq_shift_na = $&isq_shift"
.endc
.end
