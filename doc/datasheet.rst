arlen-rms datasheet
===================

arlen-rms converts the differential voltage of a bioimpedance channel, at its 10 to 100 kHz excitation, into a DC output current proportional to the true RMS value. It runs from one 1.62 to 1.98 V supply between 0 and 70 °C and needs no trim.

Transfer
--------

With the input difference vd = INP − INN, the output current is

.. math::

   I_{OUT} = \frac{G_m \, V_{rms}}{4\sqrt{2}} \cdot \frac{I_{BIAS}}{10\,\mu A}

where Gm is 200 µS on range A and 66.7 µS on range B. Full scale is 100 mV rms on range A and 300 mV rms on range B, and gives 3.536 µA on either range. The gain follows IBIAS directly, so a 1% error in the bench current is a 1% error in the reading. By design the squarer's range (4·Ib against the input's rms current) reaches a crest factor of 2.8 at full scale on range A, and on range B a sine at full scale and a crest factor of 2.8 up to half scale. These are design values, not measured ones, and pulse trains read low today (see the limits at the end).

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
     - 10 µA sunk by a diode that stays connected in power-down (0.87 V at the pin at tt, from benches/rms_bias_copy.sp in the CI run of commit 409a672, schematic)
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
     - Asynchronous reset, active low
   * - READY
     - digital out
     - High once the output has settled after enable or a range change

Operation
---------

After EN rises, the control logic sets bias_en on the second clock edge of its synchroniser, raises the averager's scale by eight for 32 cycles (about 1 ms) so that the output slews up from zero, and raises READY 131 cycles (about 4 ms) after enable. A change of RANGE switches the V-to-I converter's degeneration, repeats the boost and drops READY for 131 cycles. With EN low every branch is off, the bandgap and its start-up stop, and the averager's capacitor is discharged, so the next enable starts from zero. The IBIAS diode stays connected, so the bench current always has a path.

While bias_en is high, the logic toggles a chop signal on every rising clock edge, 16.384 kHz. The squarer/divider has two identical loops, and the chop exchanges their roles, one squaring the input and the other the DC replica, by steering cascode gates only, so the mismatch of the two loops averages out over each chop period. The output then carries a small ripple at the chop frequency and its harmonics; average it over whole chop periods as well as whole input periods.

The loop that sets the output is first order. Its time constant is 0.22 ms at full scale and 0.29 ms at a tenth of full scale at tt (0.18 to 0.33 ms over the corners), from benches/rms_avg_gm.sp in the CI run of commit 409a672 on the schematic. The output ripple at 10 kHz is therefore near 2% of the reading by the first-order estimate 1/(4ωτ), which was not simulated, so average the output over whole input periods.

Performance
-----------

The figures come from schematic simulation in the CI run of commit 409a672 (``signoff run signoff/arlen_rms.toml``), over tt (27 °C, 1.8 V), slow_cold (ss, 0 °C, 1.62 V, high passives) and fast_hot (ff, 70 °C, 1.98 V, low passives). No figure comes from an extracted layout yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - Worst over corners
     - Limit
   * - RMS error
     - 100 mV rms, 50 kHz, range A
     - −0.78%
     - (tt only)
     - ±3%
   * - RMS error
     - 10 mV rms, 10 kHz, range A
     - −0.85%
     - −1.29%
     - ±8%
   * - RMS error
     - 100 mV rms, 100 kHz, range A
     - −0.68%
     - −2.61%
     - ±8%
   * - RMS error
     - 10 mV rms, 100 kHz, range A
     - −1.61%
     - −1.98%
     - ±8%
   * - RMS error
     - 30 mV rms, 50 kHz, range B
     - −1.14%
     - −1.37%
     - ±8%
   * - RMS error
     - 30 mV rms, 100 kHz, range B
     - −1.62%
     - −1.81%
     - ±8%
   * - RMS error
     - 300 mV rms, 50 kHz, range B
     - −0.76%
     - −2.83%
     - ±8%
   * - RMS error, mismatch (3-sigma, 20 samples)
     - 30 mV rms, 50 kHz, range A
     - −27.5%
     - (tt only)
     - ±8%, missed
   * - RMS error, mismatch (3-sigma, 20 samples)
     - 10 mV rms, 50 kHz, range A
     - −38.4%
     - (tt only)
     - ±8%, missed
   * - Output shift
     - 20 mV p-p, 1 MHz supply square wave, 10 mV rms
     - 0.033% of full scale
     - 0.033% of full scale
     - 2%
   * - Output error 4 ms after power-up
     - 10 mV rms, 50 kHz, range A
     - 0.009% of final
     - 0.009% of final
     - 2%
   * - Supply current
     - full scale, either range
     - 376 µA
     - (tt only)
     - 500 µA
   * - Supply current after EN falls
     - from full scale
     - 0.007 µA
     - 0.070 µA
     - 1 µA
   * - CMFB phase margin
     - both ranges
     - 94.6°
     - 93.2°
     - ≥ 55°
   * - Servo loop phase margin
     - both ranges
     - 76.5°
     - 70.2°
     - ≥ 60°
   * - RMS loop phase margin
     - DC input of 10 and 100 mV
     - 89.4°
     - 89.2°
     - ≥ 60°
   * - Bandgap loop phase margin
     -
     - 90.4°
     - 90.3°
     - ≥ 60°

The tt column is read from the run's values file (build/signoff/arlen_rms/spec/values.csv), and the worst column from its table. The first plot shows every accuracy point of that run, and the second the output at start-up at 100 mV rms and 50 kHz on range A at tt, from the same run. Both are drawn by tools/plot_datasheet.py from the run's folder.

.. image:: rms_error.png

.. image:: startup.png

Known limits of this release
----------------------------

Every row of the specification that is not met yet is on the pending list (signoff/pending), with its best figure. The points that matter most to a user are these, with figures from the CI run of commit 409a672 on the schematic:

- The error under mismatch is far outside ±8% (3-sigma of −27.5% at 30 mV and −38.4% at 10 mV). It is led by the squarer comparison, the gain reference's weak-inversion scaler and the conveyor's output legs, whose block mismatch rows all miss. Treat readings of a single part as uncalibrated until this is mended.
- A pulse train of crest factor 2.5 reads about 20% low at a tenth of full scale and about 6% low at full scale on the squarer's own bench (benches/rms_sqdiv_law.sp), because the DC replica matches a sine, not pulses.
- The output time constant at full scale is 0.18 ms at fast_hot, so by the first-order estimate the 10 kHz ripple can reach 2.5% of reading there (not simulated).
- The real-number model, the logic bench, the reset test and the logic's OpenROAD flow are not built, and the core is not drawn.
