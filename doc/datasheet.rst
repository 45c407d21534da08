arlen-rms datasheet
===================

arlen-rms converts the differential voltage of a bioimpedance channel, at its 10 to 100 kHz excitation, into a DC output current proportional to the true RMS value. It runs from one 1.62 to 1.98 V supply between 0 and 70 °C and needs no trim.

Transfer
--------

With the input difference vd = INP − INN, the output current is

.. math::

   I_{OUT} = \frac{G_m \, V_{rms}}{4\sqrt{2}} \cdot \frac{I_{BIAS}}{10\,\mu A}

where Gm is 200 µS on range A and 66.7 µS on range B. Full scale is 100 mV rms on range A and 300 mV rms on range B, and gives 3.536 µA on either range. The gain follows IBIAS, slightly more than one for one toward full scale, so the tolerance of the bench current adds at least in full to the gain error. By design the squarer's range (4·Ib against the input's rms current) reaches a crest factor of 2.8 at full scale on range A, and on range B a sine at full scale and a crest factor of 2.8 up to half scale. The V-to-I converter's tail current also bounds the peak input current, and at the fast corner it compresses peaks near 280 mV on range A. The squarer's figures are design values, not measured ones, and pulse trains read low today (see the limits at the end).

.. list-table:: Ranges
   :header-rows: 1

   * -
     - Range A
     - Range B
   * - Full scale
     - 100 mV rms
     - 300 mV rms
   * - Gm, design
     - 200 µS
     - 66.7 µS
   * - IOUT at full scale
     - 3.536 µA
     - 3.536 µA
   * - Crest factor held at full scale, design (squarer)
     - 2.8
     - 1.41, and 2.8 up to half scale
   * - RMS error at tt, 50 kHz, transistors
     - +1.13% at 100 mV, −0.09% at 10 mV (10 kHz)
     - +1.18% at 300 mV, −0.44% at 30 mV
   * - RMS error from 1% to 120% of full scale, 50 kHz, tt, model
     - −2.77% to +2.02%
     - −2.80% to +1.98%

The transistor figures are from the CI run of commit e65f59c, and the model figures from ``make model-sweeps`` with the typical parameters that model/params/tt.txt held at commit c130c86 (the sweeps were not run again on the parameters of commit e65f59c, whose model reads the main point within 0.0001 point of the old tables). The model reads about 0.5 point above the transistors at 100 mV, 50 kHz, range A, at every corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - analog in
     - Common mode 0.75 V ± 50 mV. Input resistance set by 1 MΩ res_high_po dividers on each side (design value)
   * - IBIAS
     - analog in
     - 10 µA sunk by a diode that stays connected in power-down (0.86 V at the pin at tt, from benches/rms_bias_copy.sp in the CI run of commit afd6cf1, schematic)
   * - IOUT
     - analog out
     - Output current sourced into a node held between 0.4 and 1.2 V
   * - EN
     - digital in
     - 1 enables, 0 powers down
   * - RANGE
     - digital in
     - 0 selects range A, 1 range B
   * - CLK
     - digital in
     - 32.768 kHz clock. It times the enable sequence and drives the squarer's chop at 16.384 kHz, so it must run whenever EN is high
   * - RST_N
     - digital in
     - Asynchronous reset, active low. Pulse it low once the supply is up, or hold EN low for at least three rising edges of CLK after power-up, since the logic wakes in an unknown state and READY can otherwise rise before the output has settled.
   * - READY
     - digital out
     - High once the output has settled after enable or a range change

Operation
---------

After EN rises, the control logic sets bias_en on the third rising clock edge (two synchroniser stages and the output register), raises the averager's scale by eight for 32 cycles (about 1 ms) so that the output slews up from zero, and raises READY 131 cycles after bias_en, 133 to 134 cycles (about 4.1 ms) after EN. The table gives the sequence in cycles of CLK, all outputs changing on its rising edges.

.. list-table:: Sequence
   :header-rows: 1

   * - Event
     - Outputs
   * - EN rises
     - bias_en, boost and chop rise at the third rising edge after it (61 to 92 µs)
   * - 32 cycles after bias_en (0.98 ms)
     - boost falls
   * - 131 cycles after bias_en (4.0 ms)
     - READY rises
   * - RANGE changes
     - at the third rising edge rng_b follows, READY falls and boost rises; boost falls 32 cycles and READY rises 131 cycles later
   * - While bias_en is high
     - chop toggles on every rising edge, 16.384 kHz with equal phases
   * - EN falls
     - every output falls at the third rising edge after it, chop included
   * - RST_N low
     - every output falls at once, without the clock A change of RANGE switches the V-to-I converter's degeneration, repeats the boost and drops READY for 131 cycles. With EN low every branch is off, the bandgap and its start-up stop, and the averager's capacitor is discharged, so the next enable starts from zero. The IBIAS diode stays connected, so the bench current always has a path.

While bias_en is high, the logic toggles a chop signal on every rising clock edge, 16.384 kHz. The squarer/divider has two identical loops, and the chop exchanges their roles, one squaring the input and the other the DC replica, by steering cascode gates only, so the mismatch of the two loops averages out over each chop period. The output then carries a small ripple at the chop frequency and its harmonics. Average it over whole periods of the beat between twice the input frequency and the nearest multiple of 16.384 kHz (0.59 ms at 50 kHz). A shorter window, one chop period included, carries part of a wobble at that beat. Where twice the input frequency is a multiple of 16.384 kHz the beat stands still, and part of it stays in the reading.

Boost raises the gain of both conveyor halves alike, so the loop settles to the same reading while boost holds as after it. It also raises the output's ripple eightfold, and at the exit the loop keeps the part of that ripple that stood at that instant, up to about 2% of the reading at 50 kHz and five times more at 10 kHz, which then decays with the loop's time constant (a design run at tt on the schematic of the other blocks, Design notes, Boost exit holds the ripple). Read the output once READY is high, about 4 ms after EN (the power-up row under Performance gives its error then), while 2.4 ms after EN the output still moves by up to 0.18% at 30 mV and 0.28% in one mismatch sample over one beat period (drift_pct in the CI run of commit e65f59c, squarer/divider extracted, other blocks schematic).

The loop that sets the output is first order. Its time constant is 0.26 ms at full scale and 0.32 ms at a tenth of full scale at tt (0.21 to 0.37 ms over the corners), from benches/rms_avg_gm.sp in the CI run of commit e65f59c on the schematic. These figures take the squarer's small-signal gain as the ideal law's. The drawn squarer's is higher, so the whole loop settles somewhat faster than they say. The output ripple at twice the input frequency is 1.78% of the reading at 10 kHz and 0.18% at 100 kHz, half its peak-to-peak over the mean, on the model at tt at 100 mV on range A (model bench in the same run, and ``make model-sweeps``), so average the output as described under Operation.

Performance
-----------

The figures come from the CI run of commit e65f59c (``bash .ci/run`` on a clean clone, which runs ``signoff run`` on every configuration in signoff/), over tt (27 °C, 1.8 V), slow_cold (ss, 0 °C, 1.62 V, high passives) and fast_hot (ff, 70 °C, 1.98 V, low passives). Every block is at transistor level; the squarer/divider is its extracted layout (capacitance only) and the other blocks are the netlists of their schematics. The model rows come from the real-number model with parameters taken from block runs at the same corner in the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - Worst over corners
     - Limit
   * - RMS error
     - 100 mV rms, 50 kHz, range A
     - +1.13%
     - (tt only)
     - ±3%
   * - RMS error
     - 10 mV rms, 10 kHz, range A
     - −0.09%
     - −0.51%
     - ±8%
   * - RMS error
     - 100 mV rms, 100 kHz, range A
     - +0.99%
     - +1.29%
     - ±8%
   * - RMS error
     - 10 mV rms, 100 kHz, range A
     - −0.83%
     - −1.31%
     - ±8%
   * - RMS error
     - 30 mV rms, 50 kHz, range B
     - −0.44%
     - −0.84%
     - ±8%
   * - RMS error
     - 30 mV rms, 100 kHz, range B
     - −0.83%
     - −1.24%
     - ±8%
   * - RMS error
     - 300 mV rms, 50 kHz, range B
     - +1.18%
     - +1.78%
     - ±8%
   * - RMS error, mismatch (3-sigma about the mean, 20 samples)
     - 30 mV rms, 50 kHz, range A
     - −1.43% to +3.20%
     - (tt only)
     - ±8%
   * - RMS error, mismatch (3-sigma about the mean, 20 samples)
     - 10 mV rms, 50 kHz, range A
     - −2.85% to +2.87%
     - (tt only)
     - ±8%
   * - Output shift
     - 20 mV p-p, 1 MHz supply square wave, 10 mV rms
     - 0.044% of full scale
     - 0.044% of full scale (slow_cold)
     - 2%
   * - Output error 4 ms after power-up
     - 10 mV rms, 50 kHz, range A
     - 0.26% of final
     - 0.29% of final (fast_hot)
     - 2%
   * - Largest output during power-up
     - 10 mV rms, 50 kHz, range A
     - 0.39 of full scale
     - 0.75 of full scale (fast_hot)
     - 1.5
   * - Output error 4 ms after a change of RANGE, each way
     - 100 mV rms, 50 kHz, range A to B and back
     - 0.13% of final
     - 0.17% of final (fast_hot)
     - 2%
   * - Supply current
     - full scale, either range
     - 423 µA
     - (tt only)
     - 500 µA
   * - Supply current after EN falls
     - from full scale
     - 0.023 µA
     - 0.168 µA
     - 1 µA
   * - CMFB phase margin
     - both ranges
     - 94.6°
     - 93.3°
     - ≥ 55°
   * - Servo loop phase margin
     - both ranges
     - 76.4°
     - 70.2°
     - ≥ 60°
   * - V-to-I offset loop phase margin
     - both ranges
     - 84.1°
     - 83.4°
     - ≥ 60°
   * - RMS loop phase margin
     - DC input of 10 and 100 mV
     - 84.0°
     - 83.3°
     - ≥ 60°
   * - Bandgap loop phase margin
     -
     - 68.8°
     - 66.1°
     - ≥ 60°
   * - Scaler servo phase margin
     - a tenth of full scale and full scale
     - 67.4°
     - 66.5°
     - ≥ 60°
   * - Model against transistors
     - 100 mV rms, 50 kHz, range A
     - 0.46%
     - 0.59% (slow_cold)
     - 3%
   * - Extra error of a crest-factor-2.5 pulse train (model, stretch)
     - 100 mV rms, 50 kHz, range A
     - 7.80%
     - (tt only)
     - 5%
   * - Ripple (model, stretch)
     - 100 mV rms, 10 kHz, range A
     - 1.78% of reading
     - (tt only)
     - 2%

The tt column is read from the run's values file (build/signoff/arlen_rms/spec/values.csv), and the worst column from its table. Every RMS error reading, the mismatch rows and the model comparison included, is the mean over 2.4 to 2.8 ms after the start (4, 20 and 40 input periods at 10, 50 and 100 kHz). That window spans 1.45, 0.68 and 1.36 periods of the beat described under Operation, not a whole number, so each reading holds part of the wobble at that beat, whose size was not measured in this run. The two rows 4 ms after an event compare a 0.1 ms mean taken then with a later 0.4 ms mean, at one phase of the input against CLK. The crest row misses its stretch limit: the conveyor of the averager runs out of push current at the peaks of the error current (Known limits of this release).

Curves
------

Every accuracy point of the CI run of commit e65f59c on transistors, at the three corners:

.. image:: rms_error.png

The output at start-up at 100 mV rms, 50 kHz, range A, tt, on transistors in the same run (EN rises at 10 µs, and boost ends near 1.07 ms, where the held ripple shows):

.. image:: startup.png

Error against level on both ranges at 50 kHz, from the model with its typical parameters, with the transistor points of the same CI run at tt over it (those are at 10, 50 and 100 kHz):

.. image:: model_level.png

Error against frequency at full scale, from the model, with the transistor points at full scale:

.. image:: model_frequency.png

Extra error of bipolar pulse trains against a sine of the same rms, by crest factor, from the model at a tenth of full scale and at full scale on range A:

.. image:: model_crest.png

Spectrum of the output at 100 mV rms on range A with the input at 10 and 100 kHz, from the model over 10 ms after settling:

.. image:: model_ripple.png

The first two plots are drawn by tools/plot_datasheet.py from the CI run's folder, and the model's by tools/plot_model.py from doc/model/, which ``make model-sweeps`` writes. At 1 and 2 kHz, below the band, the ripple at twice the input frequency is 16.9% and 8.7% of the reading. Above 200 kHz the V-to-I converter's pole (2.65 MHz at tt) pulls the reading down from +1.6% in the band to −0.01% at 500 kHz and −4.53% at 1 MHz on range A. The model has no node A pole of the squarer, so its figures above 200 kHz are optimistic.

Noise
-----

The noise figures are an estimate from a small-signal ``.noise`` analysis of the V-to-I converter with its bias block (benches/rms_vi_noise.sp, ``signoff sim signoff/arlen_rms.toml rms_vi_noise --corner tt --samples 0 --at rng=0,1``, commit eb9bfa5, schematic). ngspice has no periodic noise analysis and its devices are silent in a transient, so the chopped squarer, the averager and the gain reference were not included. The source is the bench's 1 kΩ per side.

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - Range A
     - Range B
   * - Input-referred noise at 50 kHz
     - 325 nV/√Hz
     - 357 nV/√Hz
   * - Input-referred noise at 1 kHz
     - 773 nV/√Hz
     - 900 nV/√Hz
   * - Output current noise at 50 kHz
     - 65 pA/√Hz
     - 24 pA/√Hz
   * - Output current noise, 100 Hz to 10 MHz
     - 54 nA rms
     - 31 nA rms

Most of it is the thermal noise of the 1 MΩ input dividers that set the input resistance. The squarer adds the noise power to the signal's, so the reading rises by about (I_n/I_rms)²/2: with 54 nA over the whole band that is 0.04% at 10 mV on range A, 0.4% at 3 mV and 3.6% at 1 mV. The part of the noise near the input frequency beats with the signal and leaves a fluctuation of the output of about √(S/(2τ))/(√2·I_rms), 0.1% rms at 10 mV and 0.01% at full scale on range A with τ near 0.26 ms. These are hand estimates from the figures above.

Real-number model
-----------------

model/arlen_rms.sv is a real-number SystemVerilog model of the detector for system simulation. The module arlen_rms has the pins of the IP, with the analog ones as reals in volts and amperes (vinp and vinn are the voltages of the sources that drive the pins through 1 kΩ each, as in every bench), and holds rms_ctrl and rms_afe_model. rms_afe_model reads its parameters at time zero from the file named by the plusarg ``+model_params=PATH`` and steps itself every 20 ns. Its equations follow the circuit: Iin = Gm·vd through the converter's pole plus its offset, the comparison current of the squarer/divider from a table against Iin and IFB for each chop phase, the conveyor's current into C_int from a table against ISQ with and without boost, VC integrated on the capacitance at its node, IFB and Iout from VC, and IOUT from Iout through the gain reference, scaled by IBIAS.

The parameters come from block simulations at one corner, made by model/extract_params.py on the decks in model/decks/. The model bench (``model`` in signoff/arlen_rms.toml) takes them at each corner in the same run, and compares the model with the transistors at 100 mV rms, 50 kHz, range A. model/params/tt.txt holds the typical parameters, written by ``make model-params``, for the logic testbench and the long records. ``make model-sweeps`` writes the records behind the model's curves to doc/model/, misses included (about 7 minutes on four cores). The model has no mismatch and no noise. Its squarer and conveyor are static tables, so it holds no dynamics of node A. It was compared with the transistors at the one point of the model row.

Control logic implementation
----------------------------

rms_ctrl is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (``make flow``, flow/run_flow.sh), and timed one corner at a time with the routed parasitics and a 5% derate (early 0.95, late 1.05). Half the clock period is left to the surrounding always-on logic at every input and output, and each output drives one sky130_fd_sc_hd__buf_2. The slow corner is ss at 100 °C and 1.60 V, the fast one ff at −40 °C and 1.95 V.

.. list-table:: Control logic on sky130_fd_sc_hd, ``make flow`` in the CI run of commit afd6cf1 (the CI run of commit e65f59c gave the same slacks and violations)
   :header-rows: 1

   * - Result
     - Value
   * - Cells (17 flip-flops, 3 clock buffers, 13 repair buffers, 27 taps)
     - 99
   * - Cell area, in a die of 49.8 × 49.8 µm
     - 885.9 µm²
   * - Routing and antenna violations
     - 0
   * - Setup slack, slow corner
     - 15,256 ns
   * - Hold slack, slow corner
     - 0.632 ns
   * - Setup slack, fast corner
     - 15,257 ns
   * - Hold slack, fast corner
     - 0.159 ns

Setup slack is large because of the slow clock, so the hold slack at the fast corner is the figure that limits the block.

In the transistor benches rms_ctrl runs as its gates in ngspice's event simulator: ``make logic`` synthesises it with Yosys to 17 flip-flops and 54 two-input gates and inverters, and tools/xspice_logic.py writes them as XSPICE models with delays near those of sky130_fd_sc_hd (build/logic/rms_ctrl.spice). Bridges join them to the kit buffers that drive the analog nets.

The logic's own testbench (rtl/rms_ctrl_tb.sv) runs rms_ctrl beside the model's rms_afe_model and checks the sequence above, chop, EN low, an asynchronous reset in the middle of a sequence, and the model's output within 2% of its final value when READY rises (−0.26% after enable on range A, +0.24% after a change to range B). It reported no failure in the same run, and the reset test (rtl/rms_ctrl_reset_tb.sv) found no output at X or Z after reset.

The drawn core
--------------

The squarer/divider is drawn by layout/rms_sqdiv.py and checked on its own by ``signoff run signoff/rms_sqdiv.toml``, which on commit b3ba9a9 (run outside CI) ended SIGNOFF PASS: no error in the kit's KLayout deck sky130A_mr.drc or in Magic's full rules, an LVS match with the netlist of its schematic xschem/rms_sqdiv.sch, a planted layout slip caught, and the law of the extracted core within its ±2.5% at every corner (−1.14% at slow_cold and a tenth of full scale, +1.10% at fast_hot and full scale). The law bench (benches/rms_sqdiv_law.sp) averages ten chop periods, 0.61 ms, which at 50 kHz is 1.04 periods of the beat described under Operation, not a whole number, so these figures hold part of the wobble at that beat. sky130A_mr.drc does not hold the kit's rule difftap.11, a p+ tap at least 0.13 µm from n-well, and Magic's full rules are not relied on for it, so ``make test`` runs that rule on its own (layout/tap_nwell.drc, ``make tap-nwell``); it found no marker on the same commit. CI runs no other rule of the kit's full KLayout deck (sky130A.lydrc with its front-end rules on). One run of that deck on the same commit, outside CI, marked no difftap.11 but 86 licon.12, which the deck tests as any part of a transistor's diffusion, its channel included, wider than 5.7 µm, and two each of m3.3ab and m4.5ab, at the joins of the MIM capacitors' plates with their narrow met3 and met4 leads; these markers were not examined further. In the same run of commit b3ba9a9 the core measures 362 × 737 µm, 266,511 µm², and carries 15.4 pF of extracted wiring capacitance, most of it between the supplies. The two loops are interdigitated in common centroid with dummies at the array ends, the four PMOS mirror units and the reversal halves share their centroids, the IFB array's 12, 17 and 1 units are interleaved, every matched group sits in its own tap ring, and M1 and M4 sit in isolated p-wells over deep n-well. Its large devices are drawn with few, tall gates (three gates of 96.7 µm for each 290/8 mirror unit), since every drawn gate is one more device in each whole-detector simulation.

.. image:: rms_sqdiv_layout.png

The picture is rendered from the GDS that ``make layout`` writes (``make doc/rms_sqdiv_layout.png``). The other four blocks are not drawn yet.

Verification
------------

``bash .ci/run`` installs what it needs and runs ``make test``: the RMS error script's own tests and the drawn core's p+ tap rule (difftap.11), then ``signoff run`` on every configuration in signoff/. The detector's configuration runs every row above and the project's block rows on 8 cores, at the three corners and with 20 fixed-seed mismatch samples at tt for each mismatch row. Its command benches run the model bench at each corner, the logic's testbench and reset test in Icarus, and the OpenROAD flow. It plants three faults, each a patch on a copy of the project: a replica array one unit short, in schematic and drawing alike, which the typical RMS error row must catch; C_int drawn at half its size, which the averager's time-constant row must catch (the model follows it, and a model run on the patched copy outside CI read 3.53% ripple at 10 kHz against 1.78%); and READY one cycle late, which the logic's testbench must catch. The drawn core's configuration runs DRC, LVS, extraction and its law row, and plants an IFB unit drawn into the I_R array, which LVS must catch.

The CI run of commit e65f59c took 45 minutes (2,685 s) on 8 cores, against the 30 minutes aimed at, and its simulations 328 minutes of one core. The detector's configuration ended SIGNOFF OPEN, every failing item being on the pending list, and the drawn core's SIGNOFF PASS. Under ``taskset -c 0,1``, as on a 2-core machine, the same CI had not finished after its 120 minutes, with 42 of its 59 RMS error runs done, and would take about 180 minutes in all (Design notes, CI time). The table gives the time of each bench, read from the file times of its run folders (tools/cpu_table.py), which signoff runs eight at a time. The whole-detector benches run on KLU with a largest step of one fiftieth of the input period, and the model bench takes its block tables in about half a minute at each corner (Design notes, CI time). Every RMS error run also prints drift_pct, its reading less that of the same window one beat period of the chop and the ripple earlier; in this run it reached 0.18 point at 30 mV and 0.28 point in one mismatch sample, so the readings at low levels still move by a few tenths of a point at 2.4 ms. The CI run of commit c130c86 took 63 minutes on 8 cores and about 480 minutes of one core. The noise bench has no row and was not run in CI. What was not run at all is listed on signoff/pending under unrun_checks.

.. list-table:: Minutes of one core in the CI run of commit e65f59c
   :header-rows: 1

   * - Bench
     - Runs
     - Slowest run
     - In all
   * - rms_error (seven accuracy rows at three corners, two 20-sample mismatch rows)
     - 59
     - 4.5
     - 170
   * - range_change
     - 3
     - 11.2
     - 32
   * - supply_ripple
     - 3
     - 7.2
     - 21
   * - rms_sqdiv_law (with its 20 mismatch samples)
     - 38
     - 0.7
     - 17
   * - the three planted faults
     - 9
     - 4.1
     - 15
   * - power_up
     - 3
     - 7.0
     - 15
   * - model (the main point at three corners, the crest and ripple points at tt)
     - 5
     - 4.0
     - 14
   * - power_down
     - 3
     - 3.3
     - 9
   * - supply_current
     - 2
     - 3.1
     - 6
   * - logic_bench and logic_flow
     - 2
     - 4.2
     - 5
   * - the other block and loop benches, and the drawn core's configuration
     - 181
     - 1.6
     - 24
   * - all
     - 308
     -
     - 328

Known limits of this release
----------------------------

Every row of the specification that is not met yet is on the pending list (signoff/pending), with its best figure. The points that matter most to a user are these, with figures from the CI run of commit e65f59c (squarer/divider extracted, other blocks schematic) unless a model run is named:

- Pulse trains read low, since the DC replica matches a sine and not pulses. On the squarer's own bench a crest factor of 2.5 reads about 16% low at a tenth of full scale and about 3% low at full scale (benches/rms_sqdiv_law.sp, tt; −17.5% at slow_cold). The whole detector on the model reads a bipolar crest-factor-2.5 train 7.8% below a sine at full scale on range A, because the averager's conveyor also runs out of push current near 21 µA of error current at the pulse peaks, and 14.6% below at a tenth of full scale (``make model-sweeps``). Readings of signals other than sines carry these errors.
- Under mismatch the reading holds ±8% (3-sigma −2.85% to +2.87% at 10 mV and −1.43% to +3.20% at 30 mV), but three block rows still miss their own budgets: the DC at the V-to-I output (0.59 µA 3-sigma against 0.2 µA), the conveyor's push and pull difference (5.8% against 1.5% at a tenth of full scale) and the squarer's comparison (−1.86% against ±1.5%). These are estimates from 20 fixed-seed samples, and they move with the instance order of the netlists. The CI run of commit a808e93, on the same circuits written as hand-made SPICE, read −2.33% to +1.88% and −1.00% to +2.53%; with 40 samples at 30 mV (``signoff sim`` on commit a808e93) the spread was −1.46% to +2.69%, and the same 40 samples on the core as first drawn, before its large devices were redrawn with fewer gates, read −2.39% to +3.83%; the CI run of commit e4b297d, on that first drawing, read −4.50% to +3.98% at 10 mV and −2.54% to +4.19% at 30 mV. Design against the widest of these figures.
- The squarer/divider draws 158 to 162 µA at full scale against the project's 125 µA, which leaves the whole detector at 423 µA against the 500 µA limit.
- The output carries ripple at the 16.384 kHz chop and its harmonics; its size was not simulated as a figure on transistors, and the model has no mismatch to make it, so average the output as described under Operation.
- Noise was estimated from ``.noise`` on the V-to-I converter alone. It adds about 3.6% to the reading at 1% of full scale and 0.4% at 3% of full scale.
- The model was compared with the transistors at 100 mV rms, 50 kHz, range A only; its other figures are the model's own. Only the squarer/divider is drawn, and the schematics connect most devices by net labels rather than drawn wires.
