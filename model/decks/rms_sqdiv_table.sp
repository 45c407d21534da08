rms_sqdiv comparison current against Iin and IFB for the model

* supply, controls and the bias copy
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vbench vbench 0 {vdd}
Ibias vbench IBIAS 10u
Xbias VDD 0 IBIAS en enb ib_vi ib_sq ib_avg ib_gref rms_bias
Vvi_hold ib_vi 0 0.9
Vavg_hold ib_avg 0 0.9
Vgref_hold ib_gref 0 0.9

* chop phase 1 drives Iin into IO_A, phase 0 into IO_B
Vsel_a sel_a 0 1
Vsel_b sel_b 0 0
Bch chop 0 v = v(sel_a)*v(vdd)
Bchb chopb 0 v = v(sel_b)*v(vdd)

* walk through the table, one step of VWALK per point
* Each IFB row takes 72 steps of 0.25 IFB in Iin: out to +4.5 IFB and back, then out to -4.5 IFB and back.
* The outward legs make the table. The way back returns Iin to zero in small steps, so that every point
* can start from its neighbour.
Vwalk walk 0 0
Brow row 0 v = floor(v(walk)/72)
Bstep step 0 v = v(walk) - 72*v(row)
Bleg leg 0 v = v(step) < 36 ? v(step) : v(step) - 36
Bratio ratio 0 v = (v(step) < 36 ? 0.25 : -0.25)*(18 - abs(18 - v(leg)))
Bifb ifb_ua 0 v = pwl(v(row), 0,0.05, 1,0.1, 2,0.2, 3,0.4, 4,0.8, 5,1.4, 6,2.5, 7,4.5, 8,8, 9,12, 10,14.1, 11,17, 12,20)

* V-to-I outputs, feedback current, conveyor input at its rest level
Bin_a 0 io_a i = v(sel_a)*v(ratio)*v(ifb_ua)*1e-6
Bin_b 0 io_b i = v(sel_b)*v(ratio)*v(ifb_ua)*1e-6
Bfb 0 ifb i = v(ifb_ua)*1e-6
Vsq isq 0 0.85

Xdut VDD 0 io_a io_b ifb isq ib_sq en enb chop chopb rms_sqdiv

* start each point from the one before
* Under signoff's hsa compatibility ngspice solves every point of a DC sweep from scratch by gmin stepping,
* some 800 Newton iterations each. This bridge, which drives nothing, moves the sweeps to the XSPICE path,
* where a point starts from its neighbour and is solved from scratch only if that fails. reltol is tightened
* because a point reached from its neighbour settles only to within reltol, and noopiter skips the direct
* Newton try of a solution from scratch, which does not converge here.
Vwarm warm 0 1
Awarm [warm] [warm_event] warm_start
.model warm_start adc_bridge(in_low=0.3 in_high=0.7)
.option noopiter reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set appendwrite

* walk each chop phase to the end of the outward legs of row 12 (72*12 + 54)
foreach phase 1 0
  if $phase = 1
    alter vsel_a dc = 1
    alter vsel_b dc = 0
  else
    alter vsel_a dc = 0
    alter vsel_b dc = 1
  end
  dc vwalk 0 918 1
  let isq = i(vsq)
  let ifb_col = v(ifb_ua)*1e-6
  let iin = v(ratio)*ifb_col
  let phase_col = isq*0 + $phase
  let outward = v(leg) le 18
  wrdata sqdiv_table.txt iin isq ifb_col phase_col outward
end
echo "sqdiv_table_done = 1"
.endc
.end
