Design notes
============

These notes hold the device facts that the sizes were taken from, and every design failure met so far with its cause and fix. Every figure here comes from schematic simulation in ngspice with the sky130A models, in design runs of the block's own benches (benches/<block>_*.sp, run with ``signoff sim`` at tt unless a corner is named) made while the block was built; the Drawn core section names its extracted runs. They record the state before and after each fix, so they are not the figures of the CI run, which the datasheet gives.

Device facts
------------

VT and K' were read from the square root of the drain current against VGS in saturation (VDS = 1 V, body tied to source), at the steepest point of the curve (benches/device_facts.sp, run with ``signoff sim`` at each corner). K'op is the effective 2·ID·L/(W·Vov²) at the overdrive of use, 0.2 V for the NMOS and 0.15 V for the PMOS.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet_01v8_lvt 68/17: VT
     - K'
     - K'op
     - pfet_01v8_lvt 290/8: VT
     - K'
     - K'op
   * - tt
     - 0.407 V
     - 228 µA/V²
     - 233 µA/V²
     - 0.563 V
     - 72 µA/V²
     - 119 µA/V²
   * - slow_cold
     - 0.449 V
     - 266 µA/V²
     - 272 µA/V²
     - 0.657 V
     - 76 µA/V²
     - 103 µA/V²
   * - fast_hot
     - 0.352 V
     - 183 µA/V²
     - 186 µA/V²
     - 0.453 V
     - 65 µA/V²
     - 137 µA/V²

The squarer's loop devices (68/17) run at an overdrive near 0.17 V at Ib = 14.1 µA, which is the most that the M1 drain leaves at slow_cold. The sky130A lvt models stop at L = 20.2 µm, so longer devices are made of series stacks.

Failures and fixes
------------------

Bias distribution
~~~~~~~~~~~~~~~~~

Copies varied with output voltage
   The first self-cascode copies (bottom 20/2, top 5/2) gave −1.7% at 0.45 V and +2.0% at 1.2 V, because the short top device gave little output resistance. The top devices were made 5/6, which put the bottom deeper into triode, and the copy then moved from −0.1% at 0.8 V to +0.6% at 1.2 V (benches/rms_bias_copy.sp).

Gain-reference copy spread under mismatch
   The DC-match run of the first cut put ±0.35% on each 5/6 top device, a sigma of 0.49% on the copy that sets the gain. The top devices of every stack are now 12.5/15 (nfet_01v8, σVT 0.25 mV), for a predicted sigma of 0.19%.

Gain-reference copy at 0.45 V
   The gain reference now takes IBIAS into a pfet_01v8 diode, so its input sits at 0.48 V at slow_cold instead of 0.8 V. The self-cascode copy read −0.88% there (tt), and a longer top device (16/20) or a wider, lower stack did not help (−0.89% and −0.63%). Each stack now has an lvt cascode (40/2) on the gate line above its top device, which holds every top device at one VDS whatever the pin voltage. The copy reads −0.13% at 0.45 V and +0.07% at 1.2 V at tt, and −0.12% and +0.07% at slow_cold. The bench holds the gain-reference output at 0.45 V.

DC-match contributions
   The table gives the change of the gain-reference copy for a step of one sigma in each device's threshold, from the run ``python3 tools/dcmatch.py signoff/arlen_rms.toml rms_bias_copy --block rms_bias --path x1 --figure copy_err_gref_pct`` at tt (the dcmatch line of the Makefile, on the schematic). The sigma predicted from all 18 devices is 0.19%.

   Run: make dcmatch, rms_bias_copy at tt, schematic. Nominal -0.1278, predicted sigma 0.1896 from 18 devices.

   .. list-table:: rms_bias, copy_err_gref_pct
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmin_top
        - nfet_01v8
        - 12.5/15
        - 0.25
        - +0.1323
      * - xmgref_top
        - nfet_01v8
        - 12.5/15
        - 0.25
        - -0.1319
      * - xmin_bot
        - nfet_01v8
        - 20/2
        - 0.53
        - +0.0171
      * - xmgref_bot
        - nfet_01v8
        - 20/2
        - 0.53
        - -0.0171
      * - xmgref_cas
        - nfet_01v8_lvt
        - 40/2
        - 0.61
        - -0.01603
      * - xmin_cas
        - nfet_01v8_lvt
        - 40/2
        - 0.61
        - +0.01508
      * - xmtg_n
        - nfet_01v8
        - 1/0.15
        - 8.68
        - +0
      * - xmtg_p
        - pfet_01v8
        - 2/0.15
        - 10.70
        - +0
      * - xmoff
        - nfet_01v8
        - 1/0.15
        - 8.68
        - +0
      * - xmvi_bot
        - nfet_01v8
        - 20/2
        - 0.53
        - +0
      * - xmvi_top
        - nfet_01v8
        - 12.5/15
        - 0.25
        - +0
      * - xmvi_cas
        - nfet_01v8_lvt
        - 40/2
        - 0.61
        - +0
      * - 6 others
        -
        -
        -
        - 0 (root sum of squares)

V-to-I converter
~~~~~~~~~~~~~~~~

The final copies of the output mirrors (XMn4 and XMp2o) each carry two cascodes, one to io_a and one to io_b. Chop steers them at their gates. The live cascode's gate takes vbnc or vbpc through a transmission gate of small kit switches and the idle one is held at its rail, so the copies' drains keep their voltage and their destination at every edge. With chop high, IO leaves as io_a. The offset loop through Cint has a zero-valued probe (Vprobe_int) between the integrator and the correction gate, and benches/rms_vi_offset_loop.sp measures its loop gain there on rms_afe with the control inputs held by kit cells. Its phase margin is 83.4° at worst (fast_hot, range B), with the crossing at 1.2 to 1.7 kHz. With the second cascodes in place every row of the block holds at the three corners (its own benches, schematic), apart from the mismatch row below. The output capacitance of the live output is 121 fF at worst (slow_cold).

CMFB latched off
   Stage-1 loads at L = 4 against second-stage devices at L = 1 made stage 2 sink about three times its PMOS load, which held the gates at ground beyond the CMFB's reach (58 µA supply). Both stages now use L = 3 with a W ratio of 5/3.

Swing error of −4.6% at slow_cold
   Body effect on the pair (VSB 0.6 V) pushed the gates to 1.44 to 1.55 V, where the second-stage loads ran out of room at 1.62 V. The pair now has source-tied bodies in an isolated p-well, and the error is −0.29%.

Swing error of +1.8% at fast_hot
   The sources follow the CMFB reference down to 0.45 V, so at the −0.21 V peak the tail cascode entered triode. The tail devices were widened to W = 48 and the cascode bias lowered, for +1.0%.

Phase margin of 49 to 56°
   After the servo devices grew, the 5 kΩ nulling resistor was below 1/gm of the second stage, so the zero stayed in the right half plane. It is now 30 kΩ, for at least 70°.

Output resistance of 3.2 MΩ
   The output NMOS ran at 0.137 V against a Vdsat of 0.10 V. The output cascodes are now L = 1, the NMOS ones W = 48, for 7.5 MΩ.

Supply current of 205 µA, tails 8% low
   Shrinking the tail bias diode to W = 2 raised the current through narrow-width error, and the tail drains sat 0.45 V below the diode's. The 5 µA bias branch was kept and the diode set to 1/6.15 of a tail (W = 7.8), for 176 µA.

Pair drain too low at slow_cold
   The PMOS loads needed 0.9 V of VSG, which left the pair drain at 0.72 V, below gate − VT + 50 mV. The loads and their copies were widened to W = 48, for 0.81 V.

DC at IO under mismatch of 3.77 µA (3-sigma)
   With the kit's mismatch the servo's own offset, doubled by the dividers and multiplied by Gm, gave a sigma of 1.04 µA at IO, and the tails and output mirrors 0.50 µA, against the 0.2 µA that node A allows. A slow loop now senses the DC of X − Y through 2.3 MΩ and a 5 pF integrator, in an amplifier with 2,000 µm² NMOS inputs, and steers a 1 µA PMOS pair into the servo's first-stage outputs. The mirrors and loads grew to 192/8 and the tails to 96/4. The 3-sigma DC is now 0.61 µA (20 samples at tt, benches/rms_vi_gm.sp), still above 0.2 µA, so the row stays open.

Offset loop sensed with lvt PMOS inputs
   The first sense amplifier had pfet_01v8_lvt inputs of 2,000 µm² and left 0.37 mV of residue, because the lvt PMOS matches about three times worse than nfet_01v8. NMOS inputs with degenerated PMOS loads leave 0.15 mV.

Correction current moved the source common mode
   Sinking the 1 µA correction tail from the first-stage outputs raised the source common mode by 70 mV through the weak CMFB. Matched sinks give the tail's current back.

Servo phase margin of 54° at fast_hot
   An NMOS correction pair sat 40 mV from triode at fast_hot and loaded the first-stage outputs. A PMOS correction pair fed from VDD restores 70°.

Slow start of the offset loop
   Clearing the integrator capacitor to VSS in power-down leaked 0.22 µA and left a 1 V slew at enable, with IO still 4.3 µA off after 1 ms. The capacitor is now 5 pF and is tied to the amplifier's reference while off, so IO is within 4 nA of final at 1 ms (benches/rms_vi_offset_settle.sp).

Long tails broke the swing row at fast_hot
   Tails of 192/8 raised the fast_hot swing error to 1.61%. They were set back to 96/4, for 1.12%.

Mismatch contributions
   Each matched device's threshold was stepped by its own sigma, one at a time (tools/dcmatch.py with the rms_vi line of ``make dcmatch``: benches/rms_vi_gm.sp at tt, range A, chop high, schematic). The root sum of squares over the 70 devices predicts a sigma of 0.204 µA of DC at IO, the same as the first cut's 56 devices gave, since the steering switches carry no DC and the second cascodes copy no current. The row vi_io_dc_mismatch (0.2 µA at 3-sigma) stays missed at 0.61 µA. Chopping does not help it, because the DC follows the signal into whichever loop squares it. The next step would be about four times the area in the tails and the lvt PMOS loads and copies.

   .. list-table::
      :header-rows: 1

      * - Devices
        - Kind, W/L (µm)
        - Sigma VT (mV)
        - Change for one device
        - Root sum of squares
      * - XMtl1, XMtl2, tails
        - nfet_01v8, 96/4
        - 0.17
        - ±0.081 µA
        - 0.115 µA
      * - XMp1, XMp2, diode loads
        - pfet_01v8_lvt, 192/8
        - 0.35
        - ±0.068 µA
        - 0.096 µA
      * - XMp1o, XMp2o, output copies
        - pfet_01v8_lvt, 192/8
        - 0.35
        - ±0.068 µA
        - 0.096 µA
      * - XMn3, XMn4, NMOS output mirror
        - nfet_01v8, 192/8
        - 0.09
        - ±0.041 µA
        - 0.058 µA
      * - XMin1, XMin2, servo inputs
        - pfet_01v8_lvt, 40/1
        - 2.20
        - ±0.039 µA
        - 0.055 µA
      * - XMax1, XMax2, offset-loop inputs
        - nfet_01v8, 100/20
        - 0.08
        - ±0.029 µA
        - 0.041 µA
      * - 58 others
        -
        -
        -
        - 0.043 µA

Squarer/divider
~~~~~~~~~~~~~~~

The core has two identical loops, A and B, each at the first cut's signal-loop sizes with its own 290/8 PMOS unity mirror, and they share the M4-over-M6 stack. Chop exchanges their roles at every edge. With chop high, loop A takes io_a and squares the signal, loop B takes I_R, and reversal half 1 is the diode, and with chop low every role is swapped. Every steered current has one cascode per destination and is switched only at the cascode gates (Msw_* switches), so no drain moves at an edge. The NMOS gates are driven from ncs, an NMOS follower that also biases every NMOS array cascode, and the PMOS gates from pcs, an NMOS diode that also biases the loop mirrors' diode-side cascodes. The IFB array has 12 units of 16/16, I_R is 17 of them, and the Ib copy is one. The first cut's array had 24, 17 and 2 units of 4/8, since its replica loop was half size and took I_R/2; with a full-size second loop the replica takes the whole I_R = (17/12)·IFB, and 12, 17 and 1 units of four times the area keep every ratio. The drawing interleaves these 30 units.

The law error left after chopping is cancelled by two device ratios of each loop. M1 is 4 µm narrower than M2 (64/17 against 68/17), which moves the error by about 0.8% per µm at full scale and 0.25% per µm at a tenth, and M3 is 0.6 µm wider than M2, which adds about 1.35% for each 1% of width at every level. The table gives the chopped law error (benches/rms_sqdiv_law.sp, chop running, ten chop periods, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 of full scale
     - 0.3 of full scale
     - Full scale
   * - tt
     - −0.56%
     - +0.87%
     - +1.04%
   * - slow_cold
     - −1.11%
     - +0.44%
     - +0.75%
   * - fast_hot
     - −0.55%
     - +1.14%
     - +1.10%

At 100 kHz and a tenth of full scale the error is −0.85% (tt), −1.41% (slow_cold) and −0.89% (fast_hot). The crest-factor-2.5 pulse train still reads −15.4 to −17.5% at a tenth and −1.8 to −4.0% at full scale, since the DC replica cannot stand in for pulses. The node A pole is 929 kHz at worst (fast_hot).

Device-facts bench gave a negative K'
   ngspice's deriv returned a complex vector, so the slope search failed. The bench takes its real part.

Floor device would not simulate
   One L = 50 µm device has no lvt model bin (the models stop at 20.2 µm). The floor is ten series 0.5/20 devices.

M3 did not copy M2
   M3's drain sat at the mirror input, about 0.6 V above M2's, so I3/I2 was 1 to 9% high and moved with the signal, for +2.0% law error at full scale. Matched cascodes on M2, M3 and M6 from one bias (nlc) hold them at one VDS, and I3/I2 is now within 0.1% over ±4Ib.

Cascode bias set wrong twice
   Too low, nlc left M2 at 0.3 V while M1 ran at 0.6 V, so the law became uneven in the sign of Iin and the sinking replica picked that up (−1.26% at full scale). A narrow source then collapsed nlc and put M2 in triode (−12.6%). A 1/8 source and a 0.42/20 diode then gave nlc near 0.92 V and 0.39 V on M2.

M1 headroom short at slow_cold
   With 230/12 PMOS mirror units M1 kept 22 mV at 4Ib. Units of 290/8 gave 79 mV in the first cut, and the chopped core, with its narrower M1 and lower nlc, leaves 53 mV (benches/rms_sqdiv_headroom.sp, slow_cold).

Node-A pole traded for area
   400 µm² loop devices put the pole at 2.5 MHz. They were enlarged to 1,156 µm² for matching, which left the pole at 979 kHz at worst in the first cut. The steered I_R cascodes on node A bring it to 929 kHz (benches/rms_sqdiv_pole.sp, fast_hot), above the 700 kHz budget.

Loop B's mirror shared the Ib source's nets
   The first chopped netlist named loop B's mirror nodes xb and yb, which the Ib source already used, so Ib came out at a third of IFB and the law bench read −22% at a tenth of full scale (tt). The loop mirror nodes are now pga, pda and poa (and the same for B).

Cascode biases collapsed at every chop edge
   With the steered cascodes on the array bias ncas (0.5 µA) and the PMOS bias ib, each edge connected several picofarads of gate to them. ncas fell to 0.05 V and ib rose to 1.3 V, ISQ swung by up to 60 µA for about 2 µs, and the chop alone moved the law by −4.4% at a tenth and +6.2% at full scale (tt). The steered gates now take ncs from a 2 µA NMOS follower, which sources the charge, and pcs from a 2 µA NMOS diode, which sinks it, each with 1.8 pF of MIM, and the PMOS output cascodes went from 580/1 to 160/2. At a tenth of full scale (tt) the mean ISQ is now −4.0 nA with the chop running and −2.7 nA with it held high, so the edges cost 0.17% of reading.

Reversal halves copied by role
   The half that acts as the diode has its cascode's drain at nrev (0.39 to 0.53 V) and the output half at isq (0.85 V). With 40/4 units and 56/1 cascodes the output half ran 0.19% high, which reads −0.85% at full scale, and chopping keeps this error because it belongs to the role and not to the half. Units of 80/4 and cascodes of 160/4 cut it to −0.2% at both levels (tt).

Loop mirrors copied by role
   The output cascodes were narrower than the diode-side cascodes, so the output copies ran at a larger VDS, and the mirror ratio moved from +1.46% at a tenth to +0.66% at full scale. The signal's swing samples that slope and the replica does not, for −0.53% at a tenth (tt). The diode-side cascodes are now the same 160/2 devices on pcs, which leaves −0.11%.

Law residue at a tenth of full scale
   At an inversion coefficient near 1 the loop's squaring coefficient falls by 11% from zero to the sine's peak, which the DC replica does not sample, so the quasi-static law reads −1.9% at a tenth (DC sweep of loop A, tt). Loop devices of 60/20 and 52/20 changed this by less than 0.1% and left M1 with 25 mV and −4 mV at slow_cold, so the loop stays at 68/17. The skew of M1 alone could not centre the error, because it moves full scale three times as much as a tenth (W1 = 62 gave −2.0% at a tenth at slow_cold and +1.5% at full scale at fast_hot). A wider Mlc (0.84/20) lowers nlc to about 0.76 V, so M2c leaves deep triode at a tenth and I3/I2 falls from 1.17% to 0.15% there. M3 0.6 µm wider than M2 then lifts every level evenly.

Law at 10 kHz read 1.1% higher than at 50 kHz
   This was the bench, not the core. Ten chop periods hold only 6.1 input periods at 10 kHz, and the ripple at twice the input frequency left about 0.6% in the mean. A DC sweep of loop A gives a quasi-static law within 0.15% of the 50 kHz figure. The rows use 50 and 100 kHz only.

Beat between the chop and the ripple
   Each edge hands the signal to a loop whose node A sat at the replica's level, and the settling depends on the signal's phase at the edge. With a 50 kHz sine the sixth chop harmonic beats with the 100 kHz ripple, and the mean ISQ of single chop periods swings by ±35 nA (±5% of reading) at 1.7 kHz at a tenth (tt). Ten chop periods span about one beat, so the bench's mean holds, but a six-period window read +1.9% instead of −0.56%. The whole detector's loop filters the beat but does not remove it.

Supply current of 162 µA at full scale
   The full-size replica loop and its mirror add about 35 µA, and the steering levels 6 µA, so the block draws 160 µA at full scale at tt and 162 µA at fast_hot against the 125 µA row, which stays missed. The first cut, with its half-size replica, drew 124 µA.

Power-down leak of 124 nA at fast_hot
   With bias_en low, pcs sat at a diode level near 0.37 V while the idle PMOS cascode gates were held at VDD, so the supply stood across four off switches of L = 0.15, which leaked 124 nA at fast_hot (benches/rms_sqdiv_off.sp). In power-down pcs is now lifted to VDD and its diode opened, for 45 nA.

Copies short of headroom at slow_cold
   With pcs from a 1/2 diode the loop mirrors' output units kept only 38 mV over Vdsat at 4Ib (benches/rms_sqdiv_headroom.sp, slow_cold). A 1.5/2 diode lowers pcs and gives 74 mV, and the isq cascodes keep 172 mV at fast_hot.

Headroom margins lost on the extracted core
   The first run of the block benches on the drawn core (``make crossings`` on commit 3dc4c31) gave no value for the four headroom rows, because benches/rms_sqdiv_headroom.sp read VDS and Vdsat of M1a, the Ib mirror and the loop mirror by their device names, and the extracted netlist renumbers its devices. The bench now holds a replica of each watched device, a kit device of the same size whose terminals follow that device's nets through controlled sources. On the schematic it reads what the device probes read (M1 53.28 mV and the Ib source 51.32 mV at slow_cold), and on the extracted core 51.70 mV and 51.56 mV (``signoff sim signoff/arlen_rms.toml rms_sqdiv_headroom --corner slow_cold``, with and without ``--schematic``, commit 430319d).

Mismatch of the chopped comparison
   Under the 20 fixed-seed samples at a tenth of full scale (tt), the mean ISQ is −2.9 nA with a sigma of 3.1 nA with the chop running, and −8.9 nA with a sigma of 22.0 nA with the chop held high. The reading error then has a sigma of 0.44% (3-sigma from −1.74% to +0.91%) against 3.12% with the chop stopped and 8% in the first cut. The same seeds drew 0.59% before the two power-down switches of pcs were added, because every added device moves the draws, and the per-device run below predicts 0.57%. On the drawn core the same 20 samples give a 3-sigma of −1.70% to +0.58% (``signoff sim signoff/arlen_rms.toml rms_sqdiv_law --corner tt --samples 20 --at level=0.1 --at fin=50e3 --at pulse=0`` on commit e4b297d, extracted core). The row (±1.5%) stays missed. What chopping cannot cancel is left, which is the I_R:IFB array ratio and the M3:M2 copy of each loop. The copy's error is an odd term that a loop carries only while it is the replica.

Mismatch contributions
   Each matched device's threshold was stepped by its own sigma, one at a time (tools/dcmatch.py with the rms_sqdiv line of ``make dcmatch``: benches/rms_sqdiv_law.sp at tt, a tenth of full scale, 50 kHz, chop running, six chop periods, schematic). The run was made during the chop work, whose commits were squashed into commit 60b30cd, before the pcs diode was widened and its two power-down switches were added, and the root sum of squares over its 147 devices predicts a sigma of 0.57% of reading. Array units are grouped, with every copy counted. The same run on the first cut predicted 6.9%, led by the replica reversal (4.9% from its diode unit and 3.5% from its two output units) and the PMOS mirrors (1.2 to 1.7% a side). The six-period window catches part of the 1.7 kHz beat, which shifts every run alike, so the changes hold though the nominal does not.

   .. list-table::
      :header-rows: 1

      * - Devices
        - Kind, W/L (µm)
        - Sigma VT (mV)
        - Change for one device
        - Root sum of squares
      * - XMfb1 to XMfb12, IFB diode units
        - nfet_01v8_lvt, 16/16
        - 0.34
        - −0.090%
        - 0.311%
      * - XMrs1 to XMrs17, I_R units
        - nfet_01v8_lvt, 16/16
        - 0.34
        - +0.065%
        - 0.268%
      * - XM3a
        - nfet_01v8_lvt, 68.6/17
        - 0.16
        - −0.228%
        - 0.228%
      * - XM2a
        - nfet_01v8_lvt, 68/17
        - 0.16
        - +0.224%
        - 0.224%
      * - XM2b
        - nfet_01v8_lvt, 68/17
        - 0.16
        - +0.143%
        - 0.143%
      * - XM3b
        - nfet_01v8_lvt, 68.6/17
        - 0.16
        - −0.143%
        - 0.143%
      * - XMbd, Ib mirror diode
        - pfet_01v8_lvt, 10/4
        - 2.20
        - −0.124%
        - 0.124%
      * - XMbo1 to XMbo12, Ib mirror units
        - pfet_01v8_lvt, 10/4
        - 2.20
        - +0.010%
        - 0.034%
      * - XMcp1, Ib copy
        - nfet_01v8_lvt, 16/16
        - 0.34
        - −0.028%
        - 0.028%
      * - 100 others, the loops' M1, mirrors and cascodes, the reversal and the switches
        -
        -
        -
        - 0.033%

Averager
~~~~~~~~

PMOS transconductor out of its window
   With the transconductor referenced to VDD, the supply spread and the lvt PMOS threshold spread put VC below the push legs at slow_cold full scale (delta −2.8%) and into the pull legs at fast_hot and a tenth of full scale (offset −143 pA). The transconductor is now an nfet_01v8_lvt in an isolated p-well, degenerated to VSS, and each conveyor half goes through a cascoded inverting mirror. With EN low, VC is pulled to VSS, which turns this transconductor off.

PMOS input cascodes in triode at fast_hot
   At 5 nA the lvt PMOS has only about 0.2 V of VSG, so the input cascodes fell into triode, for a 7% pull-ratio error and 750 pA of offset. The units became W = 1, L = 4 with W = 40, L = 4 cascodes (first cut).

Units near triode at the full-scale peak
   At slow_cold the PMOS units kept 50 mV, for a 2% push and pull difference. The cascodes were widened.

Narrow-width error in the boost legs
   One W = 7 boost device carried 70 nA where seven W = 1 units carry 42 nA, for −50 nA of offset during boost. The first cut used seven unit instances. The boost legs now run from 30/4 and 6/16 units, where one device of seven times the width is accurate enough for a gain that only shortens the slew.

Boost switch leakage
   Gate switches of L = 0.15 leaked 0.28 nA into the mirror gate at fast_hot (−284 pA of offset). The legs are switched at their sources and at VC, and the power-down devices are L = 2.

Power-down current of 12 µA
   A source-tied well diode was forward biased in power-down. The divider switch moved to the top, and the string is pulled low.

Conveyor input level spread
   A VGS plus VSG string put isq anywhere from 0.65 to 0.98 V. An 8/17·VDD divider sets it, with its quiescent current returned by a matched sink.

IFB to Iout copy under mismatch
   The first cut took IFB from eight pfet_01v8_lvt 4/2 units and Iout from two. Twenty mismatch samples gave a sigma of 3.45% at a tenth of full scale and 1.69% at full scale (benches/rms_avg_ratio.sp, tt), and the DC-match run put −3.5% on each Iout unit. The ratio counts in full in the reading. The copy is now 16 units to IFB and 4 to Iout, with 4 units in, all 100/12. The gate line stays lvt because gq must sit above the transconductor's source, which carries Iout/G (about 0.9 V at 1.05 times full scale), so a pfet_01v8 diode leaves no room at 1.62 V. The sigma is now 0.26% at a tenth and 0.20% at full scale, and with the sample mean the 3-sigma bounds reach −0.88% and −0.69% (20 samples, tt).

Conveyor offset under mismatch
   The followers of the first cut idled at 306 nA, so each output leg idled at 6 nA, and twenty samples gave 4.2 nA at C_int (3-sigma, a tenth of full scale). The followers now idle near 50 nA (the bias string is three and seven times the followers, which also lifts isq about 12 mV above its divider tap). Each half first copies its follower current 1:1 through large devices (nfet_01v8_lvt 80/10, pfet_01v8_lvt 80/20), and the inverting stages scale by 1/50 with 50 standard-VT units each (pfet_01v8 30/4, nfet_01v8 6/16) and one cascode per array. The offset is now 43.5 pA at 3-sigma. An idle current of 24 nA gave 7.5 pA and one of 106 nA gave 125 pA, and the push and pull difference moved the other way, as the next entry shows.

Push and pull difference under mismatch
   This row is still missed. The first cut gave 14% at 3-sigma at a tenth of full scale. The conveyor runs in class B at the error current, so the difference is that of the two paths' copy ratios, whose legs run in weak inversion, and only the class-AB overlap at a tenth lowers it, by a factor that falls as the idle current falls. Three sizings were tried (20 samples each, tt): idle 24 nA with 120 µm² and 48 µm² inverting units gave 6.0%, idle 106 nA gave 3.0% with 125 pA of offset, and idle 50 nA with the final units gives 5.8%. Every halving of the spread needs four times the area of every leg and array. With the larger 192 µm² NMOS units the idle side's gate charge passed at the idle ratio and gave −1.8% of systematic difference at fast_hot, and larger arrays also slow the conveyor's idle poles inside the RMS loop (its phase margin fell from 89° to 84° at tt). In the DC-match table the single output unit of each inverting stage comes first (1.06% and 0.77% of difference per sigma), so a larger output unit, with an array scaled to match, is the next step. Dynamic matching of the two halves would need the chop signal, which this block does not receive.

Inverting stages out of saturation at full scale
   With 1:1 first stages the inverting arrays carry the whole error current. At 3.5 µA the PMOS units kept 56 mV of VSD and their ratio rose 3.8% (conveyor DC bench at tt), which put the full-scale difference at +3%. The array cascodes were widened to the same density as the output cascodes and vcp was lowered. The pull pair then left saturation at 3.5 µA (+4.8% in its ratio), so its cascodes now have their own lower bias, vcp1.

Pull pair ratio at rest at fast_hot
   A 240/6.7 pull pair sat so high that its input cascode was in triode at rest, and the pair's ratio was +4.2% at fast_hot, for −88 pA of offset at an idle current of 106 nA. The pair is now 80/20, and the offset is −20 pA at fast_hot.

Time constant below 0.2 ms
   With 105 µm degeneration segments τ was 0.179 ms at full scale at fast_hot. Segments of 118 µm reached 0.2 ms there but drove VC to the rail at slow_cold full scale, because the benches set full scale to 3.536 µA at every corner, while the squarer's real full-scale output follows 2/R of the string (3.17 µA at slow_cold, 4.02 µA at fast_hot). The benches now set full scale from one string unit, so the transconductor's source reaches the same 0.9 V at 1.05 times full scale at every corner. The degeneration is two segments of 125 µm with four mirror input units, and Mg is 64/1, which keeps 92 mV of VDS at slow_cold. τ is 0.210, 0.257 and 0.308 ms at full scale and 0.276, 0.323 and 0.367 ms at a tenth (fast_hot, tt, slow_cold, benches/rms_avg_gm.sp).

Mirror gate follower latched
   A source follower that put gq one VGS above the mirror gates gave the transconductor 0.5 V of VDS at slow_cold, but at a tenth of full scale the follower's VGS was larger than the mirror's VSG. The block then settled with VC at VSS and 0.74 µA of output (push and pull difference of 124% at tt). The follower was removed.

Conveyor input level at 1.62 V
   The first cut rested at 0.738 V at fast_hot with 1.62 V. The unequal string ratios now lift isq, which rests at 0.762 V there, 0.767 V at slow_cold, 0.850 V at tt and 0.929 V at fast_hot (benches/rms_avg_delta.sp).

DC-match contributions
   The tables give the change of each figure for a step of one sigma in each device's threshold, from ``python3 tools/dcmatch.py signoff/arlen_rms.toml rms_avg_ratio --block rms_avg --path x1`` and ``python3 tools/dcmatch.py signoff/arlen_rms.toml rms_avg_delta --block rms_avg --path x1 --at level=0.1 --at boost_on=0`` at tt (the dcmatch lines of the Makefile, on the schematic).

   Run: make dcmatch, rms_avg_ratio at tt, schematic. Nominal 0.01619, predicted sigma 0.4038 from 182 devices.

   .. list-table:: rms_avg, ifb_ratio_err_pct_tenth
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmo_out0
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1802
      * - xmo_out1
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1802
      * - xmo_out2
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1802
      * - xmo_out3
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1802
      * - xmo_fb0
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - xmo_fb1
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - xmo_fb2
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - xmo_fb12
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - xmo_fb13
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - xmo_fb14
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - xmo_fb15
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - xmo_fb3
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.04511
      * - 170 others
        -
        -
        -
        - 0.1302 (root sum of squares)


   Run: make dcmatch, rms_avg_ratio at tt, schematic. Nominal 0.01328, predicted sigma 0.3174 from 182 devices.

   .. list-table:: rms_avg, ifb_ratio_err_pct_fs
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmo_out0
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1415
      * - xmo_out1
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1415
      * - xmo_out2
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1415
      * - xmo_out3
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - -0.1415
      * - xmo_fb0
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - xmo_fb1
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - xmo_fb2
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - xmo_fb3
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - xmo_fb4
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - xmo_fb5
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - xmo_fb6
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - xmo_fb7
        - pfet_01v8_lvt
        - 100/12
        - 0.40
        - +0.03541
      * - 170 others
        -
        -
        -
        - 0.1033 (root sum of squares)


   Run: make dcmatch, rms_avg_delta at tt with level=0.1, boost_on=0, schematic. Nominal -2.141, predicted sigma 13.37 from 182 devices.

   .. list-table:: rms_avg, offset_pa
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmpi_out
        - pfet_01v8
        - 30/4
        - 0.53
        - +9.114
      * - xmni_out
        - nfet_01v8
        - 6/16
        - 0.34
        - +5.794
      * - xmpull_out
        - pfet_01v8_lvt
        - 80/20
        - 0.35
        - -4.043
      * - xmpull_in
        - pfet_01v8_lvt
        - 80/20
        - 0.35
        - +3.992
      * - xmpush_in
        - nfet_01v8_lvt
        - 80/10
        - 0.19
        - +3.663
      * - xmpush_out
        - nfet_01v8_lvt
        - 80/10
        - 0.19
        - -3.628
      * - xmnb_src
        - pfet_01v8_lvt
        - 0.42/1.4
        - 18.13
        - -0.8612
      * - xmnbias
        - nfet_01v8_lvt
        - 1/4
        - 2.73
        - -0.2408
      * - xmcp1
        - pfet_01v8_lvt
        - 0.42/4
        - 10.72
        - +0.2174
      * - xmcp1_snk
        - nfet_01v8_lvt
        - 1/4
        - 2.73
        - +0.2003
      * - xmpi_in35
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.1842
      * - xmpi_in33
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.1833
      * - 170 others
        -
        -
        -
        - 1.522 (root sum of squares)


   Run: make dcmatch, rms_avg_delta at tt with level=0.1, boost_on=0, schematic. Nominal 0.1139, predicted sigma 1.612 from 182 devices.

   .. list-table:: rms_avg, delta_pct
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmpi_out
        - pfet_01v8
        - 30/4
        - 0.53
        - +1.061
      * - xmni_out
        - nfet_01v8
        - 6/16
        - 0.34
        - +0.7669
      * - xmpull_in
        - pfet_01v8_lvt
        - 80/20
        - 0.35
        - +0.4685
      * - xmpull_out
        - pfet_01v8_lvt
        - 80/20
        - 0.35
        - -0.4681
      * - xmpush_out
        - nfet_01v8_lvt
        - 80/10
        - 0.19
        - -0.4531
      * - xmpush_in
        - nfet_01v8_lvt
        - 80/10
        - 0.19
        - +0.4521
      * - xmpi_in31
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.02143
      * - xmpi_in14
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.02141
      * - xmpi_in37
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.02141
      * - xmpi_in29
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.02139
      * - xmpi_in11
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.02139
      * - xmpi_in3
        - pfet_01v8
        - 30/4
        - 0.53
        - -0.02139
      * - 170 others
        -
        -
        -
        - 0.1795 (root sum of squares)

Gain reference
~~~~~~~~~~~~~~

Net name shared with the output pin
   ngspice ignores case, so a net called iout inside a block is the pin IOUT. The first run shorted the scaler and gave 52 µA of I_REF, and at the top level it put the averager's output straight onto the pin (−17% reading). The averager's output net is iavg everywhere.

Start-up stuck on
   A VDD-gated L = 20 pull-down sank 4.5 µA, more than the sense current, so the kick never released. An lvt pull-down biased from the bandgap replaced it.

Amplifier offset
   A PMOS-input amplifier with a weak-inversion NMOS load had about 20 mV of systematic offset against 54 mV of ΔVBE. The amplifier has an NMOS input pair and a PMOS load sized to sit at the gbg level.

Scaler servo oscillation
   The scaler's servo crossed over near 80 MHz against a 5 MHz pole, and oscillated in the start-up transient only. A MIM capacitor at its output set the dominant pole.

Scaler error of +2.3% and −1.7% at tt
   The translinear diode and its opposite device moved their VDS in opposite directions over the 10:1 range, and the uncascoded output mirror had DIBL. The diode is cascoded from the same bias as its opposite device, the output mirror has a low-voltage cascode whose bias follows IOUT, and the IBIAS copy has longer cascodes.

Cascodes out of saturation
   The first cascoded diode left its cascode at 5 mV because the cascode bias was too high, and the error at a tenth grew to +3.1%. The bias device was shortened to L = 1.5.

Peaking in the scaler
   Wide, long cascodes put a large gate load on the cascoded diode's inner node, for 1.8 dB of peaking in IOUT/Iavg. Smaller cascodes (W = 20, L = 2 and W = 64, L = 2) removed it.

Power-down leaks of 0.14 µA at tt and 23 µA at fast_hot
   A floating node let the cascode bias branch conduct, and the averager's current had no path once the diode's cascode was off. Both nodes are now pulled down with EN low.

Scale error under mismatch
   The first cut read 8.4% at 3-sigma, and its DC-match run put 2.5% on the 8/2 lvt IBIAS copy, 1.2% on each IBIAS diode unit, 1.0% on each 64/8 output mirror device and 0.5% on each 100/2 translinear unit. The bench also took I_REF from one scaler unit, so the copy of the bandgap current into the scaler was not counted. The scale error now takes I_REF from the two bandgap branches. The IBIAS copy and the three bandgap branches are pfet_01v8 units of 140/11 (four in, two to the scaler, two per branch), the translinear devices are four nfet_01v8 units of 100/10 a side in isolated p-wells, and the output mirror is two lvt 240/20 units a side. Twenty samples give 3-sigma bounds of −1.37% and +1.71% at a tenth of full scale and −1.10% and +1.39% at full scale (tt).

Bandgap current under mismatch
   With I_REF·R as the figure, twenty samples of the first cut gave a sigma of 7% (iref_r_v, tt), from the 4/1 amplifier pair and the 8/2 lvt branch sources. This does not show in the scale error, since both sides of that figure move together, but it counts in full in the reading. With the 20/20 pair, the pfet_01v8 branches and 120/12 amplifier loads the DC-match run predicts 0.52%, and twenty samples give 0.64%, which includes the bench resistor's own spread of 0.41%. No row holds this figure yet.

Start-up held at a low state
   With pfet_01v8 branches the kick released at 1.3 µA at slow_cold and 2 µA at tt. Both transistors were off there, bga and bgb sat at 0.25 V, and the amplifier had no input. The pull-down is now a copy of Mnb (0.2 µA) against a 3/2 sense device, so the kick holds until each branch carries about 3.5 µA, above the current at which the transistors conduct at every corner. Start-up takes 9 to 12 µs (benches/rms_gref_startup.sp, tt, slow_cold, fast_hot and fast_hot at 1.62 V).

Slow slew on the branch gates
   The pfet_01v8 branch gates load gbg with about 70 pF. With a 0.4 µA amplifier tail the start-up took 92 µs at tt. The tail is now about 4 µA, with loads of the branch units' density.

Bandgap current 0.9% high
   After the amplifier and branch changes, I_REF·R of one string unit was 0.05045 V at tt against 0.0501 V before. The whole detector read −2.26% at 30 mV (benches/rms_error.sp, tt, range A, 50 kHz, no mismatch), where the first-cut blocks read −0.90% in the same run. The CTAT resistors are now 50 units instead of 49, I_REF·R is 0.04989, 0.04992 and 0.04982 V at tt, slow_cold and fast_hot, and the same run reads −1.07%. The whole detector was not run at the other corners or under mismatch with these blocks.

Operating point with the kick half on
   The DC-match run found an operating point at full scale with the start-up kick half on and the scale error at −7.3%, after a 9 mV step on a start-up inverter device. The start-up transient never reaches it, but a DC operating point can. The gain reference's AC and DC benches set a nodeset of 0.5 V on gbg, on the high-current side, and the run then gives the nominal answer.

Servo phase margin
   The scaler's servo had no loop row. A loop probe at the servo gate and a bench (benches/rms_gref_servo.sp) showed 48° at slow_cold and a tenth of full scale with 24 pF at f. The capacitor is now 160 by 160 µm, and the margin is 66.6° at slow_cold, 67.5° at tt and 71.0° at fast_hot at a tenth, and 71 to 73° at full scale.

DC-match contributions
   The tables give the change of each figure for a step of one sigma in each device's threshold, from ``python3 tools/dcmatch.py signoff/arlen_rms.toml rms_gref_ref --block rms_gref --path x1 --at vhold=0.9`` at tt (the dcmatch line of the Makefile, on the schematic).

   Run: make dcmatch, rms_gref_ref at tt with vhold=0.9, schematic. Nominal 0.2036, predicted sigma 0.5499 from 96 devices.

   .. list-table:: rms_gref, scale_err_pct_tenth
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmo_out0
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - +0.176
      * - xmo_out1
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - +0.176
      * - xmo_in1
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - -0.1757
      * - xmo_in0
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - -0.1757
      * - xmcopy0
        - pfet_01v8
        - 140/11
        - 0.15
        - +0.1321
      * - xmcopy1
        - pfet_01v8
        - 140/11
        - 0.15
        - +0.1321
      * - xmbg_r1
        - pfet_01v8
        - 140/11
        - 0.15
        - -0.1319
      * - xmbg_r0
        - pfet_01v8
        - 140/11
        - 0.15
        - -0.1319
      * - xmbg_b1
        - pfet_01v8
        - 140/11
        - 0.15
        - +0.07856
      * - xmbg_b0
        - pfet_01v8
        - 140/11
        - 0.15
        - +0.07856
      * - xmt2_0
        - nfet_01v8
        - 100/10
        - 0.11
        - +0.06661
      * - xmt2_1
        - nfet_01v8
        - 100/10
        - 0.11
        - +0.06661
      * - 84 others
        -
        -
        -
        - 0.2962 (root sum of squares)


   Run: make dcmatch, rms_gref_ref at tt with vhold=0.9, schematic. Nominal 0.1668, predicted sigma 0.4668 from 96 devices.

   .. list-table:: rms_gref, scale_err_pct_fs
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmo_out0
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - +0.1329
      * - xmo_out1
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - +0.1329
      * - xmo_in0
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - -0.1327
      * - xmo_in1
        - pfet_01v8_lvt
        - 240/20
        - 0.20
        - -0.1327
      * - xmcopy0
        - pfet_01v8
        - 140/11
        - 0.15
        - +0.1205
      * - xmcopy1
        - pfet_01v8
        - 140/11
        - 0.15
        - +0.1205
      * - xmbg_r0
        - pfet_01v8
        - 140/11
        - 0.15
        - -0.1203
      * - xmbg_r1
        - pfet_01v8
        - 140/11
        - 0.15
        - -0.1203
      * - xmt2_0
        - nfet_01v8
        - 100/10
        - 0.11
        - +0.06073
      * - xmt2_1
        - nfet_01v8
        - 100/10
        - 0.11
        - +0.06073
      * - xmt2_2
        - nfet_01v8
        - 100/10
        - 0.11
        - +0.06073
      * - xmt2_3
        - nfet_01v8
        - 100/10
        - 0.11
        - +0.06073
      * - 84 others
        -
        -
        -
        - 0.2732 (root sum of squares)


   Run: make dcmatch, rms_gref_ref at tt with vhold=0.9, schematic. Nominal 0.04989, predicted sigma 0.0002615 from 96 devices.

   .. list-table:: rms_gref, iref_r_v
      :header-rows: 1

      * - Device
        - Kind
        - W/L (um)
        - sigma VT (mV)
        - Change
      * - xmamp_b
        - nfet_01v8_lvt
        - 20/20
        - 0.27
        - -0.0001312
      * - xmamp_a
        - nfet_01v8_lvt
        - 20/20
        - 0.27
        - +0.000131
      * - xmamp_mb
        - pfet_01v8
        - 120/12
        - 0.15
        - -9.57e-05
      * - xmamp_ma
        - pfet_01v8
        - 120/12
        - 0.15
        - +9.5e-05
      * - xmbg_a0
        - pfet_01v8
        - 140/11
        - 0.15
        - +6.27e-05
      * - xmbg_a1
        - pfet_01v8
        - 140/11
        - 0.15
        - +6.27e-05
      * - xmbg_b0
        - pfet_01v8
        - 140/11
        - 0.15
        - -6.25e-05
      * - xmbg_b1
        - pfet_01v8
        - 140/11
        - 0.15
        - -6.25e-05
      * - xmnb
        - nfet_01v8_lvt
        - 1/4
        - 2.73
        - +9.6e-06
      * - xmnb_src
        - pfet_01v8
        - 8/8
        - 0.73
        - +2.4e-06
      * - xmbg_a_cas0
        - pfet_01v8_lvt
        - 32/4
        - 1.23
        - +2.3e-06
      * - xmbg_a_cas1
        - pfet_01v8_lvt
        - 32/4
        - 1.23
        - +2.3e-06
      * - 84 others
        -
        -
        -
        - 3.932e-06 (root sum of squares)

Control logic
~~~~~~~~~~~~~

rms_ctrl drives one more output for the chopped squarer. While bias_en is high, chop toggles on every rising edge of CLK, so it is a registered square wave at 16.384 kHz with equal phases. It is cleared by reset and, through bias_en, by EN low. It rises at the same clock edge as bias_en, so the squarer powers up in the phase with chop high. In arlen_rms the output leaves the logic like the others and reaches the analog net chop through a sky130_fd_sc_hd__buf_2, and chopb comes from a sky130_fd_sc_hd__inv_2 driven by chop. Each net carries a 40 fF wire-load estimate.

.. list-table::
   :header-rows: 1

   * - Net
     - Level while high
     - Used by
   * - chop
     - Loop A squares the signal, loop B takes I_R, reversal half 1 is the diode, IO leaves as io_a
     - rms_vi, rms_sqdiv
   * - chopb
     - The complement, from the kit inverter
     - rms_vi, rms_sqdiv

The AC benches hold chop high through the same kit cells, since the logic does not act in an AC analysis.

The testbench rtl/rms_ctrl_tb.sv runs rms_ctrl beside the model's rms_afe_model in Icarus, with the typical parameters of model/params/tt.txt, and counts failed checks: the enable sequence (bias_en, boost and chop at the third rising edge after EN, two synchroniser stages and the output register), boost for 32 cycles, READY 131 cycles after bias_en, the repeat on a range change both ways, chop with equal phases on every rising edge while bias_en is high, EN low clearing every output, an asynchronous reset in the middle of a sequence, and the model's output within 2% of its final value when READY rises (−0.26% after enable on range A, +0.24% after a change to B). rtl/rms_ctrl_reset_tb.sv counts outputs at X or Z after reset, with inputs driven and with EN, RANGE and the clock starting at X. The planted slip tests/faults/ready_one_cycle_late.patch compares the count register in place of its next value, and the bench then reports nine failures.

In the transistor benches rms_ctrl runs as gates in ngspice's own event simulator. ``make logic`` synthesises rtl/rms_ctrl.sv with Yosys (tools/rms_ctrl_gates.ys) to 17 D flip-flops with an asynchronous reset and 54 two-input gates and inverters, and tools/xspice_logic.py writes each as an XSPICE model (d_dff, d_and, d_nand and the like) in build/logic/rms_ctrl.spice, with delays near those of sky130_fd_sc_hd at the typical corner: 0.3 ns from the clock and 0.35 ns from the reset to a flip-flop's output, 0.04 to 0.15 ns through a gate. arlen_rms.sch includes that netlist, and adc_bridge and dac_bridge instances join it to the kit buffers as before. The architecture has rms_ctrl run as d_cosim on Icarus; the project left that because of the failure below (A range B run that read like range A).

flow/run_flow.sh takes rms_ctrl through the stock OpenROAD flow on sky130_fd_sc_hd with the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) libraries, then times the routed design one corner at a time with its extracted parasitics and a 5% derate. Hold repair added buffers on rst_n and en. The datasheet gives the figures.

Whole detector
~~~~~~~~~~~~~~

Reading 17% low at the first run
   The averager's output net was named iout in rms_afe, which ngspice takes as the pin IOUT, so the output bypassed the gain reference. The net is iavg.

Output spike at enable
   When bias_en rose, IOUT carried 23.3 µA for about 2 µs (power-up bench at tt, schematic). In power-down the scaler's servo node f was pulled to VSS, so at enable the servo device Msink was off, IBIAS/2 charged te to 1.04 V through the still-open Mt2, and Mt4 and Mt5 drew a large current that pulled the output mirror's gate and its cascode bias down. The servo settles with f near VDD, so f is now pulled up to VDD in power-down by a pfet_01v8 switch, and the largest output after enable fell to 0.20 µA (design run of the same bench at tt, schematic, before the other changes of the gain reference).

Settling time of the whole-detector benches
   A power-up run at 10 mV rms, 50 kHz, range A (tt, schematic, before the chop) put the output, averaged over each input period, within 0.33% of its final value 1.0 ms after enable, 1.1% high just after boost ends, within 0.03% at 2.0 ms and within 0.01% from 2.5 ms on. The RMS error window was moved from 3.0 to 3.4 ms to 2.4 to 2.8 ms, the supply disturbance now starts at 2.4 ms, and the power-up bench takes its final value from 4.6 to 5.0 ms. One range-change run (10.6 ms) took 12.3 minutes of CPU at tt.

Time of a whole-detector run
   On the extracted core a whole-detector run of 2.8 ms takes 6.4 minutes of CPU at tt: the 20-sample mismatch run at 10 mV, 50 kHz, range A took 135 CPU-minutes for its 21 runs (``signoff sim signoff/arlen_rms.toml rms_error --corner tt --samples 20 --at vrms=0.01 --at fin=50e3 --at rng=0`` on commit 3dc4c31). The time step follows the chop and clock edges, about 0.115 µs on average, so the largest step allowed (one hundredth of the input period) rarely binds. Two ways to shorten it were timed at tt on copies of the bench, one run each at 10 mV. A print step of 0.5 µs with one twentieth of the input period as the largest step took 359 s at 10 kHz against 363 s, and at 50 kHz it moved the measured input rms by 0.19% and the reading by 0.39%, since 20 points a period integrate the square too coarsely. An error window of 2.0 to 2.4 ms in place of 2.4 to 2.8 ms read −0.97% against −0.61% at 50 kHz, because the 1.7 kHz beat between the chop's sixth harmonic and the 100 kHz ripple does not average out in 0.4 ms. With the relaxed step the earlier window took 374 s against 447 s, a sixth less; with the bench's own step the two timings (428 s and 352 s) came from runs under different loads and do not compare. The bench keeps its steps and its window: the power-up figure that would allow the earlier window was taken at tt before the chop, and the CI run of this issue ran on the 2.4 to 2.8 ms window. Moving the window after a power-up check at every corner is the next saving, and the CI time stands as measured in the datasheet.

Range-change runs past their time-out
   In the CI run of commit e4b297d the range-change runs at tt and slow_cold had not finished after the bench's 40 minutes, and the run ended SIGNOFF FAIL on that alone; the fast_hot run finished and read 0.20%. Unchopped at tt the same 10.6 ms had taken 12.3 minutes of CPU, but the chop's edges and the extracted core make each run about four times an RMS error run. The bench now has 120 minutes, and tt and slow_cold were run again on their own (``signoff sim signoff/arlen_rms.toml range_change --corner tt,slow_cold --samples 0``, commit 411881b): 0.14% at both, in 32.6 minutes each on an otherwise idle machine. The whole CI run took 136 minutes on 8 cores, its spec group 127.

Runs too slow for CI's two hours
   The landing CI of commit 1831f7a did not finish within its 7,200 s. One 0.4 ms piece of the RMS error run (tt, 100 mV, 50 kHz, range A, the bench's own steps) was timed with ngspice's ``rusage`` on copies of the run folder, two runs at a time, and showed two causes. First, ngspice lowers the time-step tolerance trtol from 7 to 1 for the whole circuit once an XSPICE device is in it (the log says "Reducing trtol to 1 for xspice 'A' devices"), and the logic's bridges are such devices: with ``set xtrtol=7`` the piece took 3,158 time points against 5,939, and 31.9 s against 54.9 s. The block benches, which carry no XSPICE device, always ran at trtol 7. Second, the extracted core had 528 transistors, one for each drawn gate, against 151 in its schematic: with each group of parallel gates merged into one instance, the same piece took 32.8 s against 76.8 s, and with groups of at most three, 30.5 s against 52.1 s. The kit's device models are subcircuits with their own binned models, so each instance costs more than its share of the device count suggests.
   Fix: the drive that every whole-detector bench includes (benches/include/arlen_drive.spice, for rms_error, power_up, power_down, supply_current, supply_ripple and range_change) sets ``xtrtol=7`` in a control block of its own (in each bench's control block at first, commit a808e93; the same figures either way), and the core was redrawn with fewer, taller gates (Fewer gates in the drawn core, under Drawn core), 254 extracted transistors. Four RMS error points at tt on the first drawing, trtol 1 against 7 (``signoff sim`` on copies of benches/rms_error.sp, commit 1831f7a): 100 mV, 50 kHz, A +1.128% against +1.123%; 10 mV, 10 kHz, A −0.126% against −0.095%; 100 mV, 100 kHz, A +1.050% against +1.008%; 300 mV, 50 kHz, B +1.179% against +1.176%, so the tolerance moves a reading by 0.042 point at most. With both changes the 100 mV, 50 kHz run at tt (``signoff sim signoff/arlen_rms.toml rms_error --corner tt --samples 0 --at vrms=0.1 --at fin=50e3 --at rng=0``) read +1.140% and took 219 s of wall time beside two other runs, against 706 s for the same command on commit 1831f7a with the machine nearly idle. The range-change run at tt (``signoff sim signoff/arlen_rms.toml range_change --corner tt --samples 0``) read 0.135% and took 9.5 minutes against 32.6, and its time-out went back from 120 to 40 minutes. In the CI run of commit a808e93 the three range-change runs started after every other whole-detector run and set the end of the spec group, so the range-change row now comes first among the project's rows. In the CI run of commit 43b8827 it started after 22 minutes rather than 32, but the 10 mV mismatch samples then ran last, and the whole run took 50 minutes against 48 with the same figures: the order saved nothing measurable.

Mismatch rows read a smaller spread after the redrawing
   In the CI run of commit a808e93 the detector's mismatch rows read −1.00% to +2.53% (30 mV, σ 0.59%) and −2.33% to +1.88% (10 mV, σ 0.70%), against −2.54% to +4.19% and −4.50% to +3.98% in the CI run of commit e4b297d. The fixed seeds fall on other draws once the core has another number of instances (sample by sample the two runs do not correlate), and the redrawn core keeps every device's area, so the first guess was two 20-sample estimates of one spread. Two more runs at 30 mV, 50 kHz, range A, tt, with 40 samples each and SPICE's default trtol (``signoff sim signoff/arlen_rms.toml rms_error --corner tt --samples 40 --at vrms=0.03 --at fin=50e3 --at rng=0``, on commit a808e93 and on a copy of its configuration that lists the first drawing's GDS), do not bear that out: the redrawn core gives σ 0.69% (3-sigma −1.46% to +2.69%) and the first drawing σ 1.04% (−2.39% to +3.83%), a ratio of variances of 2.25, which two 40-sample sets of one spread give by chance about once in eighty (either way round). The first drawing's first 20 samples at trtol 7 read −2.54% to +4.19%, exactly as at trtol 1, so the tolerance is not the cause. A test deck of five nfet_01v8_lvt instances, three of one size and two of another, drew an independent threshold for each at the σ that A_VT/√(W·L) gives, so the kit's statistics hold gate by gate. The cause was not found: the squarer's own mismatch row, which sees its devices alone, did not shrink (−1.86% to +0.67% against −1.70% to +0.58%), so the difference arises only with the whole detector, where the chop edges and the drawn parasitics meet the other blocks. The datasheet quotes both drawings and the first drawing's wider spread is the one to design against until the cause is known.

Boost legs off balance
   The boost legs were one pfet_01v8 of W = 210 and one nfet_01v8 of W = 42, each behind a narrow source switch (8/0.5 and 4/0.5). Their push and pull ratios were 0.1364 and 0.1457 against the 0.14 of seven output units, so with boost on the conveyor's push and pull difference was −5.6% at 1 µA of ISQ and its offset −0.73 nA (the model's conveyor table at tt, commit c130c86). The loop settles where the difference balances the rectified ripple, so while boost held, the output sat about 0.9% low, and it had to walk back after the exit. Each boost leg is now seven output units as one kit device with m and mult of 7, and its source switch is wide enough (40/0.15 and 10/0.15) that its drop stays under 0.1 mV at the error current peaks. With boost on the difference is 0.19% at 0.3 µA and 0.13% at 3 µA, as with boost off, and the offset −45 pA (rms_avg_transfer with boost 0 and 1 at tt, run through model/extract_params.py). The instance count is the same, so every mismatch draw of the block is the same as before.

Boost exit holds the ripple
   A power-up run of the detector at tt, 100 mV rms, 50 kHz (rms_error's deck with VC saved, commit c130c86) showed VC riding a 44 mV peak-to-peak ripple at 100 kHz while boost held, eight times the ripple without boost, since boost raises the loop gain eightfold. At the exit, 1.07 ms after the start, VC was near the top of that ripple, and the output's mean jumped by about 2% and took the loop's own time constant to decay. The frozen part is seven eighths of the boosted ripple at the exit's phase of the input, so it grows as 1/fin and is five times larger at 10 kHz, and in a mismatch sample the chop's triangle adds to it, since the exit falls on a chop edge, where the triangle peaks. Averaged over whole beat periods, the output then decays and undershoots by 0.03% (slow_cold, 10 mV) to 0.11% (fast_hot, 10 mV) near 1.9 ms before it settles (rms_error runs at 50 kHz with the balanced boost legs and the averager's units merged, a state of this work that does not move a DC figure), with VC undershooting by the same amount, while the offset integrator of rms_vi, its input bypass nodes and the bandgap's compensation node were settled by 0.8 ms. Balancing the boost legs removed the low drift during boost, but not the frozen ripple. A boost that ends without holding a ripple (a gain that fades over many ripple periods, in step on the push and pull sides) is not built, so the settled windows stay where they were (CI time, below).

Real-number model
-----------------

model/arlen_rms.sv models rms_afe in real numbers and holds it beside rms_ctrl in the module arlen_rms. It steps itself every 20 ns. Each step takes the input difference through the V-to-I converter's gain and one pole and adds its offset, looks up the comparison current ISQ against Iin and IFB in a table of the chop phase, looks up the conveyor's current into C_int against ISQ (with or without boost), integrates it on the capacitance at VC, and reads IFB and Iout from VC through tables of the output transconductor and the gain reference. With bias_en low VC is parked at VSS, as in the circuit. Every parameter comes from a block run at the corner (model/extract_params.py on the decks in model/decks/), each with rms_bias feeding the block from a 10 µA IBIAS. The typical column is the parameter file of the model bench's run at tt on commit a540527, which had sixteen IFB in the squarer's table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - At tt
   * - Gm and its pole, each range; offset at IO
     - rms_vi, AC from the source behind 1 kΩ per side, 100 Hz to 3 MHz, with a one-pole fit of the magnitude from 20 kHz to 1.2 MHz; DC with no input
     - 200.39 µS and 2.65 MHz (A), 66.77 µS and 2.82 MHz (B); 1.8 nA
   * - ISQ against Iin and IFB, loop A squaring (chop high) and loop B squaring
     - rms_sqdiv (extracted), DC sweeps of Iin out to ±4.5·IFB in steps of IFB/4 at thirteen IFB from 0.05 to 20 µA, isq held at 0.85 V
     - both phases equal to 1 part in 10⁶ without mismatch
   * - Current into C_int against ISQ, boost off and on
     - rms_avg with VC held at 0.9 V by a source, DC sweeps of ISQ to ±40 µA
     - k of 1/49.8 both ways, offset −6.6 pA
   * - Capacitance at VC; IFB and Iout against VC
     - the same, AC at 1 kHz; DC sweep of VC from 0 to 1.8 V
     - 39.36 pF
   * - IOUT against Iout
     - rms_gref, DC sweep of Iout from 4.6 µA down in steps of 50 nA, 10 nA below 0.5 µA, IOUT held at 0.9 V
     -

The model reads the squarer's law from the table, so the error of pulses, which the DC replica does not cancel, follows from the same table as the sine's. Beyond \|Iin\| = 4.5·IFB the table's last segments are extended, since the loop's M1 is then off and I_SA follows \|Iin\|; the loop needs this to start from zero on pulses.

The model bench (model/model_bench.py, the command bench model) takes the parameters at its corner and then runs the model and the transistors at 100 mV rms, 50 kHz, range A, both read by tools/rms_error.py over the same window. At tt (``signoff sim signoff/arlen_rms.toml model --corner tt --samples 0``, commit a540527) the transistors read +1.140% and the model +1.613%, so they agree within 0.49%. In the CI run of commit afd6cf1, on the twelve-row table, they agree within 0.48% at tt, 0.57% at slow_cold and 0.59% at fast_hot, where the model reads +1.59%, +0.84% and +2.08% and the transistors +1.14%, +0.31% and +1.52%. The model reads about 0.5 point high at every corner. The model reads 1.78% ripple at 10 kHz, half its peak-to-peak over the mean, against the 1.8% that 1/(4ωτ) gives.

Block runs slow under signoff's ngspice settings
   The parameter runs took 92 s at tt from a plain ngspice, but over 8 minutes inside the model bench, three runs at a time. signoff runs ngspice with ``set ngbehavior=hsa``, and under it every point of a DC sweep starts with gmin stepping: the gain reference's sweep took 43 s against 2 s, and a piece of the squarer's table 28 s against 7 s, with the same values to 2 parts in 10⁶. The bench keeps signoff's settings. The squarer's table was cut from sixteen IFB to twelve and the gain reference's sweep to steps of 50 nA (a row at 20 µA and finer steps near zero came back later, below), and one model run takes about 6 minutes of one core at tt without the transistor run, and about 10 with it.
   Fix, later: every point of a sweep was solved from scratch, about 935 Newton iterations a point on a piece of the squarer's table, since the direct try from the junction defaults never converged and each point then fell into gmin stepping. The options noopiter, itl2 and gminfactor cut the iterations by a tenth to a third. With one event-driven instance in the circuit, ngspice's DC sweep takes its XSPICE path instead, where each point starts from the one before and is solved from scratch only when that fails, and then costs about 3 iterations. Each table deck therefore carries an adc_bridge that drives nothing, with ``.option noopiter reltol=1e-5``: at the default reltol a point reached from its neighbour landed up to 2·10⁻³·IFB off at ±4.5 IFB, and at 10⁻⁵ the tables agree with the old ones to about 10⁻⁵·IFB. The squarer's table is walked in one sweep per chop phase, each IFB row out to +4.5 IFB and back, then out to −4.5 IFB, and only the outward points are kept, so its 13 rows and 37 columns are the same as before. The block tables at tt took 30 to 37 s against 730 s (rms_sqdiv_table 22 to 25 s against 525 s), and the model's figures moved by 0.0001 point or less at every corner: the sine at 100 mV, 50 kHz read +1.5938% and +1.5937% at tt, +0.8501% and +0.8500% at slow_cold, +2.0823% and +2.0823% at fast_hot, crest_extra_pct 7.8910 and 7.8910 and ripple_pct 1.7792 and 1.7791 at tt (long tables against short, each pair on the same header and netlist, model sources of commit c130c86). The old gain-reference table had three bad points at slow_cold, where a point solved from scratch put the bandgap's start-up kick on and read 1.15 to 1.40 µA at 0.39 to 0.48 µA of Iout, about 2.6 times too high; the new table is smooth there, away from the 100 mV point.

Crest-factor-2.5 pulses read 7.9% below the sine
   The model bench read crest_extra_pct = 7.90% at tt (commit a540527) against the stretch row's 5%, for a bipolar pulse train at 50 kHz (+2.5 and −2.5 times the rms for 8% of each period each) at 100 mV on range A. The squarer's table alone, with IFB held where a sine of the same rms balances, puts the pulses 2.7% below the sine. Model runs on edited copies of the typical parameters (build/model_dev, commit dfb61c7) split the rest. With the conveyor's table made linear beyond ±4 µA of ISQ the pulses read 4.91% below the sine, and with the V-to-I pole also removed 2.99%. The conveyor's push side stops at about 21 µA of ISQ (0.42 µA into C_int) at tt, below the ISQ of the pulse peaks at full scale, and that costs 3.0 points; the pole at 2.65 MHz rounds the 1.6 µs pulses and costs 1.9. Sines at full scale stay below the conveyor's limit. Not mended here: the row is a stretch row, and the fix is a push side with more headroom at the error current peaks (the inverting mirror's standard-VT units and their cascode set the limit). It is on the pending list as model_crest.

Tables too short at the ends of the level sweep
   The first level sweep on the twelve-row table (``make model-sweeps`` with the parameters of commit afd6cf1) read +2.54% at 120% of full scale on range A against +0.60% on the sixteen-row table, and +0.17% at 1% of full scale against −2.76%. At 120% of full scale IFB sits near 17.3 µA, above the table's top row of 17 µA, where the look-up holds the row's value; the sixteen-row table went to 18 µA. At 1% the averager's Iout is 35 nA, and the gain reference's table, in steps of 50 nA from zero, drew a straight line across the bend that the floor current makes near zero. The squarer's table now has a row at 20 µA and the gain reference's sweep steps by 10 nA below 0.5 µA. With them the model bench at tt (``make model-params``) gave the same three figures to the fourth digit, and the sweep reads −2.77% at 1% and +0.65% at 120% of full scale on range A.

A planted slip that the model follows
   The patch tests/faults/cint_half.patch draws C_int 140 µm by 70 µm. On the patched copy the model bench at 10 kHz read ripple_pct = 3.53% against 1.78% (``signoff sim signoff/arlen_rms.toml model --corner tt --samples 0 --at vrms=0.1 --at fin=10e3 --at rng=0``, commit a9df227 with the patch), because the model takes the capacitance from the averager's run. A stretch row judges nothing, so a fault aimed at model_ripple cannot be caught: signoff reported "the check judged nothing". The fault is caught by avg_tau_fs instead, which read 0.136 ms against its 0.2 ms (rms_avg_gm at tt on the same copy).

Drawn core
----------

rms_sqdiv is drawn by layout/rms_sqdiv.py on klayout.db, device by device from the kit's layers, because the kit's KLayout PCells do not load on this machine. ``make layout`` writes build/layout/rms_sqdiv.gds, and LVS compares it with the netlist of xschem/rms_sqdiv.sch (build/netlists/rms_sqdiv.spice), which carries no wire-load estimates since the core was drawn: every configuration that lists the layout simulates the extracted netlist instead. ``make doc/rms_sqdiv_layout.png`` renders the picture (layout/plot_layout.py). The core measures 362 × 737 µm, and signoff reports 266,511 µm² (rms_sqdiv.area_um2). It was 362 × 641 µm (231,860 µm²) until its large devices were redrawn with fewer, taller gates to shorten every whole-detector run (Fewer gates in the drawn core, below).

Floorplan
~~~~~~~~~

The groups are stacked in one column, each in its own tap ring. From the bottom they are the PMOS bias diode, floor stack and switches, the NMOS bias and switches with the ncs follower and the pcs diode, the two 30 × 30 µm MIM capacitors that hold ncs and pcs, the IFB array, the reversal mirror, the loop array, the deep n-well row with M1a, M1b and M4, the NMOS switches of the mirror cascodes, the loop mirrors with their cascodes and the PMOS switches of those cascodes, and the Ib source. Each row drops its sources and drains on met1 to met2 tracks under it and raises its gates to met2 tracks over it. Every net has a met3 trunk at the left edge, and the ports are labelled on their trunks.

Every row has a tap strip under it and one over its gates. Rows taller than 20 µm also have a strip in each gap, so no diffusion is more than 15 µm from a tap. M1a and M1b are drawn as halves of 32/17 and M4 as halves of 34/17, each half in its own p-well over one deep n-well, with its tap ring at its source. Each p-well's hole in the n-well clears its ring by 0.2 µm, over the 0.13 µm that the kit's difftap.11 asks between p+ tap and n-well.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement, from the left
   * - Loop array
     - M2 and M6 as halves of 34/17 and M3 as halves of 34.3/17, both loops: D 2a 3b 3a 2b 6 6 2b 3a 3b 2a D, and their cascodes as halves of 40/2, one gate each, in the same order in the row below
   * - Deep n-well row
     - 1a 1b 4 4 1b 1a, one p-well for each half
   * - Loop mirrors
     - 290/8 units of three gates of 96.7 µm in two rows of eight, da oa ob db db ob oa da over db ob oa da da oa ob db, with a dummy gate at each row end, so that the four devices share one centroid; their cascodes (160/2) have four gates
   * - IFB array
     - 16/16 units in two rows of 15 between dummies: r f r f r r f c f r r f r f r and r f r r f r f r f r f r r f r (f input diode, r I_R, c Ib copy)
   * - Reversal mirror
     - 80/4 units of two gates D 1 2 2 1 D, 160/4 cascodes of four gates 1d 2q 2d 1q
   * - Ib source
     - the diode unit in the middle of its twelve, dummies at the ends; the 120/1 cascode has four gates

Wiring capacitance
~~~~~~~~~~~~~~~~~~

On the first drawing signoff's extraction (capacitance only) found 16.9 pF of wiring (rms_sqdiv.wiring_fF; 15.4 pF on the redrawn core), of which 9.7 pF lies between VDD and VSS, mostly the n-well and deep n-well. Node A carries about 410 fF against its 50 fF estimate, half of it the junction of the M1 p-wells to the deep n-well, which does not move the law because the M2 and M3 gates already hold far more. The steered cascode gates carry 58 to 72 fF (mirror cascodes), 64 fF (I_R cascodes) and 105 to 118 fF (reversal cascodes).

Results
~~~~~~~

These are the first drawing's results; the redrawn core's are under Fewer gates in the drawn core, below. The checks are from ``signoff run signoff/rms_sqdiv.toml`` on commit 3dc4c31, which ended SIGNOFF PASS; the schematic column is ``signoff sim signoff/rms_sqdiv.toml rms_sqdiv_law --schematic --samples 0`` on the same commit, on circuit/rms_sqdiv.spice without wire-load estimates. Both run benches/rms_sqdiv_law.sp, averaged over whole chop periods.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - match
   * - Planted slip (one IFB unit drawn into the I_R array, tests/faults/ifb_unit_swap.patch)
     - caught by LVS
   * - sqdiv_law, extracted, ±2.5%
     - met at every corner
   * - Area (rms_sqdiv.area_um2)
     - 231,860 µm²
   * - Wiring capacitance (rms_sqdiv.wiring_fF)
     - 16.9 pF

.. list-table::
   :header-rows: 1

   * - Corner
     - Level
     - sqdiv_law, extracted
     - sqdiv_law, schematic
   * - tt
     - 0.1
     - −0.59%
     - −0.56%
   * - tt
     - 1.0
     - +1.03%
     - +1.05%
   * - slow_cold
     - 0.1
     - −1.14%
     - −1.11%
   * - slow_cold
     - 1.0
     - +0.72%
     - +0.75%
   * - fast_hot
     - 0.1
     - −0.58%
     - −0.54%
   * - fast_hot
     - 1.0
     - +1.09%
     - +1.10%

The wiring moves the law by 0.04% or less. The worst point, −1.14% at slow_cold and a tenth of full scale, is inside the project's own ±1.5% row (sqdiv_law in the detector's configuration) too.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Met3 under its least area
   In the first test cell a trunk with one via was 0.16 µm² of met3, under the 0.24 µm² minimum (m3.6). Trunks now run 0.35 µm past their end vias.

Diffusion out of latch-up reach
   The first full DRC found 283 LU.3, 138 LU.2 and one LU.2.1 markers, because the tap rings alone left the middle of 29 µm PMOS fingers, 34 µm loop devices and the two-finger M4 more than 15 µm from a tap. Every row got a tap strip under it, rows taller than 20 µm a strip in every gap, the mirror units 15 fingers of 19.3 µm, and M4 two halves in two p-wells.

Contacts too close where strips met the ring
   The new strips put their contacts on top of the ring's (licon.2, 129 markers). Strip contacts now stop 1.0 µm from the ends, and 0.8 µm in the gap strips.

Steered gates coupled to each other
   On the chopped core as it stood before its cascode-bias follower (a state of the chop work that was squashed into commit 60b30cd), the first extraction moved the law by −1.5% at a tenth of full scale and +3.8% at full scale at tt. Putting the capacitances back into the extracted devices one group at a time showed that those on the chop and steered-gate nets did all of it, mostly 53 to 71 fF between adjacent met3 trunks of gates that switch in opposite directions, and 46 fF from chopb to ncas. Each chop net got a VSS trunk on either side, the switches of the mirror cascodes were moved beside those cascodes, and VDD tracks were put between their gate tracks, which left −0.5% and +1.0%. What remained came from the NMOS steered gates alone (+1.25% at full scale), whose charge was then drawn from the ncas diode. On the schematic ncas fell from 0.72 V to 0.05 V at each edge (tt, full scale), so every femtofarad on those gates counted. Once the steered gates were fed from the ncs follower and the pcs diode with their MIM capacitors, the layout's share fell to 0.04% or less.

Latch-up reach lost over a tall gate channel
   With 13 gate tracks over the cascode row, the top of its 19.3 µm fingers was again more than 15 µm from a tap (LU.3, 185 markers). The tap strip over every row's gates mended it without adding area.

P+ tap rings on the n-well's edge
   Each isolated p-well of the deep n-well row was cut out of the n-well at the outer edge of its tap ring, so the ring's p+ tap lay on the n-well's edge, against the 0.13 µm of the kit's difftap.11: 24 markers from the kit's full KLayout deck (sky130A.lydrc with its front-end rules on), on commit b88c6dc. The deck that signoff runs, sky130A_mr.drc, does not hold the rule, and signoff's Magic run did not flag it. Each hole is now the ring's box grown by 0.2 µm (commit b3ba9a9), and ``make test`` runs the rule on its own (``make tap-nwell``, layout/tap_nwell.drc), which found the 24 markers on the old drawing and none on the new.

Fewer gates in the drawn core
   The first drawing had 528 transistors in its extracted netlist, one for each gate, against 151 devices in the schematic: each 290/8 mirror unit had 15 gates, and the cascodes 8 or 12. ngspice evaluates each extracted gate as a kit device of its own, and the whole-detector runs spent most of their time there (Runs too slow for CI's two hours, under Whole detector). The mirror units now have three gates of 96.7 µm in two rows of eight, the mirror and reversal cascodes four gates, the reversal units two, the loop cascodes one and the Ib source's cascode four, and the dummies match the new gate widths: the extracted netlist has 254 transistors. Every ratio, area and centroid is the same, so the law did not move: ``signoff run signoff/rms_sqdiv.toml`` on the redrawn core (commit a808e93) ended SIGNOFF PASS, no DRC error, LVS match, the slip caught, and the law −0.60% and +1.04% (tt), −1.14% and +0.73% (slow_cold), −0.59% and +1.10% (fast_hot) at a tenth and full scale, within 0.01 point of the first drawing. The taller gates cost height: the core grew from 362 × 641 µm to 362 × 737 µm (266,511 µm²), and its wiring capacitance fell from 16.9 to 15.4 pF.

CI time
-------

The CI run of commit c130c86 took 63 minutes on 8 cores and about 480 minutes of one core, and under ``taskset -c 0,1`` it had not finished after 237 minutes. The whole-detector benches now run on KLU with a largest step of 0.02/fin, the RMS error script squares the input as a cubic so that the longer step reads the same, and the model bench's block tables start each point from its neighbour. Each change was kept only where a comparison showed the same figure. Merging parallel units moved the mismatch rows and was undone, and the windows of the settled rows did not move, because the boost's exit leaves an error that takes more than 1.3 ms to settle (Boost exit holds the ripple, under Averager). The CI run of commit e65f59c took 45 minutes on 8 cores and 328 minutes of one core, and under ``taskset -c 0,1`` it had not finished when CI's 120 minutes ran out, with 42 of its 59 RMS error runs done (Timing of the closing CI, below).

Where a whole-detector run spends its time
   Three copies of one rms_error run (tt, 100 mV rms, 50 kHz, range A, 2.8 ms, commit c130c86's netlists) were started together on the 8-core machine, which ran up to four other single-thread simulations beside them, each in its own folder with signoff's ngspice start-up file and ``rusage all`` added. Device evaluation takes two thirds to three quarters of every run. The largest step of 0.01/fin forces most of the points, and the chop and clock edges the rest, with 3.8 iterations a point.

   .. list-table::
      :header-rows: 1

      * - Run
        - Sparse, 0.01/fin (c130c86)
        - KLU, 0.01/fin
        - KLU, 0.02/fin
      * - Accepted time points
        - 20,206
        - 20,204
        - 14,103
      * - Rejected time points
        - 1,298
        - 1,295
        - 2,136
      * - Newton iterations
        - 77,046
        - 76,968
        - 68,183
      * - Device evaluation
        - 255 s
        - 237 s
        - 192 s
      * - Factoring
        - 57 s
        - 27 s
        - 23 s
      * - Solving
        - 21 s
        - 7.9 s
        - 6.8 s
      * - Whole run
        - 382 s
        - 324 s
        - 260 s
      * - RMS error, straight lines between points
        - +1.1402%
        - +1.1402%
        - +1.2283%
      * - RMS error, monotone cubic between points
        - +1.1095%
        - +1.1095%
        - +1.1237%

KLU
   ngspice's KLU solver gave the same reading to the sixth digit and ran 1.18 times faster. Every whole-detector bench now sets ``.options klu`` in the drive that it includes (benches/include/arlen_drive.spice). The block benches keep Sparse, and the V-to-I noise bench must, since KLU breaks .noise.

The input's rms read low between the points
   tools/rms_error.py squared the input difference as straight lines between the simulator's points. A sine read that way comes out low by a fraction that grows with the square of the step: 0.03% at the bench's 100 points a period, and 0.10% at 50 points a period. The difference, 0.07 point, was most of the +0.09 point that an earlier trial with a step of 0.02/fin gave. The script now joins the points with a shape-preserving cubic (Fritsch and Butland slopes) and squares that exactly, which reads the 100 mV source as 99.9998 mV at 100 points a period and 99.9996 mV at 50, and still reads a square wave without overshoot (tests/cases/sine_coarse holds 20 points a period). This lowered every RMS error reading by about 0.03 point. The output's mean, which the trapezoidal rule takes, moved by 0.014% or less with the longer step. The largest step of every whole-detector bench is now 0.02/fin, which saves a third of the points and a fifth of the time. Comparisons at tt on the same netlists, 0.01/fin against 0.02/fin, both read with the cubic: 100 mV, 50 kHz, +1.1095% against +1.1237%; 10 mV, 10 kHz, −0.0990% against −0.0949%; 100 mV, 100 kHz, +0.9905% against +0.9914%. A step of 0.04/fin at fast_hot, 100 mV, 100 kHz, read +1.3756% against +1.2884%, so it was not taken.

Merged units moved the mismatch draws
   The 50-unit inverting arrays of rms_avg and its 4, 16 and 4 output units were merged into kit devices with m and mult set to the count (182 transistors to 63). The DC figures did not move: the conveyor's current into C_int against ISQ agreed to four digits, and IFB and Iout against VC to 3·10⁻⁷ (rms_avg_transfer at tt). The mismatch rows did move. With the output units merged, avg_ifb_ratio_mismatch_tenth read −1.21% against its ±1% and the full-scale row −0.95%, and avg_offset_mismatch read −52 pA against 43.5 pA; with only the arrays merged, the same ratio row read +1.08% (``signoff sim signoff/arlen_rms.toml rms_avg_ratio --corner tt --samples 20``). The kit draws one value for each instance in netlist order, so a merge also gives every later instance of the block another draw, and the ratio row's 3-sigma sits close enough to its limit that a new draw can cross it. Every unit is a separate instance again, and the rows read as at commit c130c86 (−0.876% and +0.655% at a tenth of full scale). Only the boost legs use m and mult, with the same instance count as before (Boost legs off balance, under Averager).

Windows of the settled rows
   Each rms_error run now prints drift_pct, its reading less the reading of the same window one beat period earlier. A shorter run was compared with the long run at every corner by reading the long run's own waveform over windows that end one and two beat periods before 2.8 ms (``signoff sim signoff/arlen_rms.toml rms_error --corner CORNER --samples 0 --at vrms=V --at fin=F --at rng=0``, then ``python3 tools/rms_error.py --dir RUN --stop T``), on the netlists of this work with the averager's units merged, which does not move a DC figure. A short window must read within 0.05 point of the long one.

   .. list-table:: RMS error over the long window, and the change when the window ends one or two beat periods earlier
      :header-rows: 1

      * - Corner
        - Point
        - 2.4 to 2.8 ms
        - One beat earlier
        - Two beats earlier
      * - tt
        - 100 mV, 50 kHz
        - +1.126%
        - −0.008 (to 2.21 ms)
        - +0.616 (to 1.621 ms)
      * - tt
        - 10 mV, 10 kHz
        - −0.095%
        - −0.055 (to 2.523 ms)
        - −0.181 (to 2.247 ms)
      * - tt
        - 100 mV, 100 kHz
        - +0.991%
        - +0.029 (to 2.505 ms)
        - +0.010 (to 2.21 ms)
      * - tt
        - 30 mV, 50 kHz
        - +0.780%
        - −0.076 (to 2.21 ms)
        - +0.431 (to 1.621 ms)
      * - slow_cold
        - 100 mV, 50 kHz
        - +0.292%
        - +0.044 (to 2.21 ms)
        - +0.656 (to 1.621 ms)
      * - slow_cold
        - 10 mV, 10 kHz
        - −0.120%
        - −0.072 (to 2.523 ms)
        - −0.229 (to 2.247 ms)
      * - slow_cold
        - 100 mV, 100 kHz
        - +0.235%
        - +0.021 (to 2.505 ms)
        - +0.014 (to 2.21 ms)
      * - slow_cold
        - 30 mV, 50 kHz
        - +0.329%
        - −0.018 (to 2.21 ms)
        - +0.465 (to 1.621 ms)
      * - fast_hot
        - 100 mV, 50 kHz
        - +1.501%
        - −0.045 (to 2.21 ms)
        - +0.496 (to 1.621 ms)
      * - fast_hot
        - 10 mV, 10 kHz
        - −0.512%
        - −0.035 (to 2.523 ms)
        - −0.119 (to 2.247 ms)
      * - fast_hot
        - 100 mV, 100 kHz
        - +1.288%
        - +0.030 (to 2.505 ms)
        - +0.003 (to 2.21 ms)
      * - fast_hot
        - 30 mV, 50 kHz
        - +0.936%
        - −0.120 (to 2.21 ms)
        - +0.371 (to 1.621 ms)

   The windows at 10 kHz and at 30 mV, 50 kHz miss, and the 100 kHz point was compared at 100 mV alone, so every settled row keeps its long window: rms_error, supply_current, supply_ripple and the model bench's transistor run. The cause is the boost's exit (Boost exit holds the ripple, under Averager): a window that opens near 1.2 ms needs a boost that ends without holding its ripple.

Drift of the long window
   In the CI run of commit e65f59c, drift_pct of the long window, against the same window one beat period earlier, was 0.008 point at tt, 100 mV, 50 kHz, and reached 0.18 point at fast_hot, 30 mV, 50 kHz, range B, −0.13 point at 10 and 30 mV, 100 kHz, and 0.28 point in one of the 40 mismatch samples. At low levels the output is still moving by a few tenths of a point between 1.8 and 2.4 ms after the start, which every accuracy row takes with a wide margin (the worst reading is −1.31% against ±8%), and which the power-up row, 4 ms after the start, bounds at 0.29%.

Model bench
   The model bench's block tables at tt took 30 to 37 s of one core against 730 s, with the model's figures within 0.0001 point, once each point of their DC sweeps started from its neighbour (Block runs slow under signoff's ngspice settings, under Real-number model). Its transistor run is the rms_error deck, so it gained the changes above.

Circuit changes against commit c130c86
   netgen compared the averager's netlist of this work with that of commit c130c86 (``netgen -batch lvs "OLD rms_avg" "NEW rms_avg" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl``, the old netlist written by xschem from ``git show c130c86:xschem/rms_avg.sch``). The circuits match uniquely, with property errors on two devices alone: Mbp_top (W 8 to 40, L 0.5 to 0.15) and Mbn_bot (W 4 to 10, L 0.5 to 0.15). Mbp and Mbn changed from one device of W = 210 and 42 to seven units of W = 30 and 6 in one device, which netgen reads as the same total width, so it lists no error for them. No other block changed. These are the netlists that the redrawn schematics are compared with (DR-25).

CPU table
   .. list-table:: Minutes of one core in the CI run of commit e65f59c on 8 cores, from the file times of each run folder (tools/cpu_table.py), with signoff running eight at a time
      :header-rows: 1

      * - Simulation
        - Runs
        - In all
        - Slowest run
        - In all, CI run of commit afd6cf1
      * - rms_error (seven accuracy rows at three corners, two 20-sample mismatch rows)
        - 59
        - 169.5
        - 4.5
        - 219
      * - range_change
        - 3
        - 32.1
        - 11.2
        - 44
      * - supply_ripple
        - 3
        - 21.4
        - 7.2
        - 26
      * - rms_sqdiv_law (with its 20 mismatch samples)
        - 38
        - 17.1
        - 0.7
        - 12
      * - planted faults (three, each rerunning its row)
        - 9
        - 15.4
        - 4.1
        - not in that table
      * - power_up
        - 3
        - 14.9
        - 7.0
        - 22
      * - model (the main point at three corners, the crest and ripple points at tt)
        - 5
        - 13.6
        - 4.0
        - 52
      * - power_down
        - 3
        - 9.4
        - 3.3
        - 14
      * - supply_current
        - 2
        - 5.5
        - 3.1
        - 7
      * - logic_bench and logic_flow
        - 2
        - 5.4
        - 4.2
        - 4
      * - every other block and loop bench, and the extraction
        - 169
        - 19.1
        - 1.6
        - 13
      * - all, with the drawn core's configuration (4.7)
        - 308
        - 328.4
        -
        - 414 (spec group alone)

Timing of the closing CI
   ``bash .ci/run`` on a clean clone of commit e65f59c, with ../shared beside it, an empty HOME and nothing else running, took 44.8 minutes (2,685 s) on 8 cores, against 63 minutes for commit c130c86 and the 30 minutes aimed at. The detector's configuration ended SIGNOFF OPEN with the lock PASS, 76 of 80 spec items and its three planted faults, and the drawn core's SIGNOFF PASS. The simulations took 328 minutes of one core. ``taskset -c 0,1 bash .ci/run`` on another clean clone of the same commit, with an empty HOME and nothing else running, was stopped by CI's 120-minute limit (``timeout 7200``) before it finished. By then it had finished 42 of the 59 RMS error runs, the three range-change, supply-ripple and power-up runs, the five model runs, both supply-current runs, the logic's bench, reset test and flow, and the CMFB loop's six runs, 235 minutes of one core in 118 minutes. Not reached were the last 17 RMS error runs, the power-down runs, every block bench but the CMFB loop, the planted faults and the drawn core's configuration, about 120 minutes of one core on the 8-core run's figures, so the whole run would take about 180 minutes on two cores against about 330 for commit c130c86 and the 70 minutes allowed. On two cores an RMS error run took 2.9 minutes on average and 5.0 at most, a range-change run up to 15.0 minutes, supply ripple 7.3, power-up 6.7 and a model run 5.0, so every bench's time-out leaves at least half again its slowest run (range_change 40 minutes, the others 20 or 30).

A range B run that read like range A
   Two CI runs each had one RMS error run of range B that read like range A: rms_err_b30m_100k (30 mV rms, 100 kHz) read +202.6% at fast_hot in ``bash .ci/run`` on a clean clone of commit 4be4d23, and +200.75% at slow_cold in the CI run of commit 956dcd4, where ``signoff sim`` of the same points read −1.235% and −0.600%. The output settled at three times the range B value: rng_b never rose, while bias_en, boost and chop did. Cause: ngspice's d_cosim, which then ran rms_ctrl in Icarus, keeps the last values of its outputs in event state that it allocates after that of its inputs, and ngspice grows that block with realloc and never clears the added part. When an output's first change is a rise and its slot happens to hold ONE, d_cosim sees no change and never sends it. rng_b changes once in a range B run, so it stayed low for the whole run. What the slot holds follows the heap's history, which changes with the run folder and the file names that signoff gives, so a repeat in another folder read right. This was read in ngspice's public source of d_cosim and of its allocator, not matched line by line to the installed build, and shown on a deck of the logic alone (rms_ctrl through d_cosim between the bridges, range B from time zero, 0.2 ms): 20,000 runs as it stood all raised rng_b; with a realloc wrapper that leaves ONE in the second output slot of the grown block, rng_b stayed low while bias_en rose, the failing runs' pattern, and with ONE in every slot neither bias_en nor rng_b rose (the two outputs that the deck reads). Fix: the benches run rms_ctrl as its Yosys gates in XSPICE models (Control logic, above), whose flip-flops write every state of theirs at time zero. The same deck with the gates raised rng_b in 20,000 runs, and in one run under each of 11 values of glibc's ``MALLOC_PERTURB_``, which fills fresh memory with that byte. Over 20 ms with enable, a range change each way, EN low and high again, the gates gave the same edges as d_cosim on all five outputs (3, 5, 10, 5 and 620 edges), less than 1 ns apart. On the whole detector, at tt, 100 mV rms, 50 kHz, range A, the gates read 1.12453% in 241 s against 1.12573% in 252 s for d_cosim, the two started together; at slow_cold, 30 mV rms, 100 kHz, range B, −0.675% against −0.600%. These are ``signoff sim`` runs outside CI, one each, on the schematics with the extracted squarer/divider, on the tree of commit 001d8b6 for the gates and of commit 956dcd4 for d_cosim. rms_error's window, 2.4 to 2.8 ms, spans 0.68 beat periods at 50 kHz and 1.36 at 100 kHz, not whole ones, so each pair compares the same beat phase and not the beat's mean; the failing readings above were taken over the same window.

Crossings
---------

The block benches and the whole detector were run once, outside CI, at four crossings of the specification's ranges that the three corners do not reach (benches/crossings.toml): slow_cold_hv (ss, 0 °C, 1.98 V, high passives), fast_hot_lv (ff, 70 °C, 1.62 V, low passives), slow_low_passives (ss, 27 °C, 1.8 V, low passives) and fast_high_passives (ff, 27 °C, 1.8 V, high passives). The run is ``make crossings`` on commit 3dc4c31, with rms_sqdiv as its extracted layout, and the headroom bench was run again after its fix with ``signoff sim benches/crossings.toml rms_sqdiv_headroom --corner slow_cold_hv,fast_hot_lv,slow_low_passives,fast_high_passives --samples 0`` on commit 430319d. The whole run took 21.6 minutes on 8 cores.

.. list-table:: RMS error of the whole detector, 50 kHz, range A
   :header-rows: 1

   * - Crossing
     - 10 mV rms
     - 100 mV rms
   * - slow_cold_hv
     - +0.85%
     - +1.51%
   * - fast_hot_lv
     - −1.75%
     - +0.78%
   * - slow_low_passives
     - −2.46%
     - −0.07%
   * - fast_high_passives
     - +0.89%
     - +1.70%

Every block row holds at the crossings but these:

- avg_tau_fs: 0.198 ms at slow_low_passives against 0.2 ms. Low passives lower both C_int and the degeneration resistance that sets G, and each shortens τ; the slow transistors do not make up for it. It is listed on the pending list under crossings and was not mended here.
- sqdiv_idd: 158.9 to 160.8 µA, as at the corners (pending).
- sqdiv_law_crest, the stretch row: −16.5% at a tenth of full scale at slow_low_passives, as at the corners.
- gref_scale_typ_fs, _tenth and _mid, rows of the typical corner only, read up to −1.65% at the crossings; their every-corner rows at ±3% hold.

The headroom rows hold with room: M1 268 mV, the Ib source 82 mV (fast_hot_lv), VDD − V_G 520 mV, and the IFB pin at most 0.54 V. A design run on the schematic of the chopped blocks, before they were merged and the core was drawn, read −3.77% to +0.54% on the whole detector. The first cut's block run at the crossings found the gain reference failing at fast_hot_lv and the conveyor input resting at 0.738 V there; both were mended (Gain reference and Conveyor input level at 1.62 V, above).
