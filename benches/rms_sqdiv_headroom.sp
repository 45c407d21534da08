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

.control
set num_threads=1
save v(xdut.vg) v(ifb) v(ib) i(vsq)
save @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmbo_cas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmbo_cas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmoa1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmoa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmoa_sq.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmoa_sq.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* sweep Iin over its full range, 4Ib either way
let lo = -4*ifbv
let hi = 4*ifbv
let st = ifbv/20
dc iin $&lo $&hi $&st

* margins over the sweep, in mV
let m1 = 1e3*(abs(@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let src = 1e3*(abs(@m.xdut.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cas = 1e3*(abs(@m.xdut.xmbo_cas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmbo_cas.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let out = 1e3*(abs(@m.xdut.xmoa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmoa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ocas = 1e3*(abs(@m.xdut.xmoa_sq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmoa_sq.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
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
