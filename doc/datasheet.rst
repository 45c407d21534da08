arlen-rms datasheet
===================

arlen-rms converts the differential voltage of a bioimpedance channel, at its 10 to 100 kHz excitation, into a DC output current proportional to the true RMS value. It runs from one 1.62 to 1.98 V supply between 0 and 70 °C and needs no trim.

Transfer
--------

With the input difference vd = INP − INN, the output current is

.. math::

   I_{OUT} = \frac{G_m \, V_{rms}}{4\sqrt{2}} \cdot \frac{I_{BIAS}}{10\,\mu A}

where Gm is 200 µS on range A and 66.7 µS on range B. Full scale is 100 mV rms on range A and 300 mV rms on range B, and gives 3.536 µA on either range. The gain follows IBIAS directly, so a 1% error in the bench current is a 1% error in the reading. The squarer holds its law up to a crest factor of 2.8 at full scale on range A. Range B takes a sine at full scale and a crest factor of 2.8 up to half scale.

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
     - Common mode 0.75 V ± 50 mV. Input resistance about 1 MΩ per side
   * - IBIAS
     - analog in
     - 10 µA sunk by a diode that stays connected in power-down (about 0.87 V at the pin)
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
     - 32.768 kHz clock
   * - RST_N
     - digital in
     - Asynchronous reset, active low
   * - READY
     - digital out
     - High once the output has settled after enable or a range change

Operation
---------

After EN rises, the control logic sets bias_en on the second clock edge of its synchroniser, raises the averager's scale by eight for 32 cycles (about 1 ms) so that the output slews up from zero, and raises READY 131 cycles (about 4 ms) after enable. A change of RANGE switches the V-to-I converter's degeneration, repeats the boost and drops READY for 131 cycles. With EN low every branch is off, the bandgap and its start-up stop, and the averager's capacitor is discharged, so the next enable starts from zero. The IBIAS diode stays connected, so the bench current always has a path.

The loop that sets the output is first order. Its time constant is about 0.2 ms, so the output ripple at 10 kHz is near 2% of the reading, and readings should be averaged over whole input periods.

Performance
-----------

PERFORMANCE_TABLE

Known limits of this release
----------------------------

Every row of the specification that is not met yet is on the pending list (signoff/pending), with its best figure. The points that matter most to a user are these:

PENDING_SUMMARY
