rms_sqdiv power-down current

* supplies and control levels, block disabled
Vdd VDD 0 {vdd}
Ven bias_en 0 0
Venb bias_enb 0 {vdd}
Vchop chop 0 0
Vchopb chopb 0 {vdd}

* neighbours off
Iib ib 0 0
Ifb 0 ifb 0
Vsq isq 0 0.85
Iin 0 io_a 0

Xdut VDD 0 io_a io_b ifb isq ib bias_en bias_enb chop chopb rms_sqdiv

.control
set num_threads=1
save i(vdd)

* take the idle current from a transient
tran 1u 200u
meas tran idd_off avg i(vdd) from=100u to=200u
let idd_na = -idd_off*1e9
echo "idd_off_na = $&idd_na"
.endc
.end
