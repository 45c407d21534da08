rms_sqdiv node A pole at a tenth of full scale
.param ifbv = 1.414u

* supplies and control levels
Vdd VDD 0 {vdd}
Vdig vdig 0 {vdd}
Ven bias_en 0 {vdd}
Venb bias_enb 0 0

* chop held high through the kit buffer and inverter, so loop A takes the input
Vchop_src chop_src 0 {vdd}
Xdrv_chop chop_src 0 0 vdig vdig chop sky130_fd_sc_hd__buf_2
Xdrv_chopb chop 0 0 vdig vdig chopb sky130_fd_sc_hd__inv_2

* neighbours, with the V-to-I converter's output capacitance at io_a and io_b
Iib ib 0 10u
Ifb 0 ifb {ifbv}
Vsq isq 0 0.85
Iin 0 io_a dc 0 ac 1
Cvi_a io_a 0 0.3p
Cvi_b io_b 0 0.3p

Xdut VDD 0 io_a io_b ifb isq ib bias_en bias_enb chop chopb rms_sqdiv

.control
set num_threads=1
save v(io_a)

* transimpedance of node A
ac dec 50 1e3 1e8
let z = vm(io_a)
let z0 = z[0]
let g0 = 1e6/z0
let zp = z0/sqrt(2)
meas ac fp when vm(io_a)=zp fall=1
let fp_khz = fp/1e3
echo "node_a_pole_khz = $&fp_khz"
echo "node_a_g_us = $&g0"
.endc
.end
