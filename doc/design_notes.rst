Design notes
============

These notes hold the device facts that the sizes were taken from, and every design failure met so far with its cause and fix. Figures come from schematic simulation in ngspice with the sky130A models. The bench that made each figure is named beside it.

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
   The first self-cascode copies (bottom 20/2, top 5/2) gave −1.7% at 0.45 V and +2.0% at 1.2 V, because the short top device gave little output resistance. The top devices were made 5/6, which puts the bottom deeper into triode, and the copy now moves from −0.1% at 0.8 V to +0.6% at 1.2 V (benches/rms_bias_copy.sp).

V-to-I converter
~~~~~~~~~~~~~~~~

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

Squarer/divider
~~~~~~~~~~~~~~~

Device-facts bench gave a negative K'
   ngspice's deriv returned a complex vector, so the slope search failed. The bench takes its real part.

Floor device would not simulate
   One L = 50 µm device has no lvt model bin (the models stop at 20.2 µm). The floor is ten series 0.5/20 devices.

M3 did not copy M2
   M3's drain sat at the mirror input, about 0.6 V above M2's, so I3/I2 was 1 to 9% high and moved with the signal, for +2.0% law error at full scale. Matched cascodes on M2, M3 and M6 from one bias (nlc) hold them at one VDS, and I3/I2 is now within 0.1% over ±4Ib.

Cascode bias set wrong twice
   Too low, nlc left M2 at 0.3 V while M1 ran at 0.6 V, so the law became uneven in the sign of Iin and the sinking replica picked that up (−1.26% at full scale). A narrow source then collapsed nlc and put M2 in triode (−12.6%). A 1/8 source and a 0.42/20 diode now give nlc near 0.92 V and 0.39 V on M2.

M1 headroom short at slow_cold
   With 230/12 PMOS mirror units M1 kept 22 mV at 4Ib. Units of 290/8 give 79 mV.

Node-A pole traded for area
   400 µm² loop devices put the pole at 2.5 MHz. They were enlarged to 1,156 µm² for matching, which leaves the pole at 979 kHz at worst, above the 700 kHz budget.
