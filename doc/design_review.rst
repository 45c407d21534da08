Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked cases by hand from the kit's model cards and ran no simulation. A second reading of the plan added the cases marked R2. Each row below gives the failing case, its severity, the fix that the design carries, and the run that covers it. A row whose covering run is not built yet says so, and its item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At a 0.47 V full-scale overdrive the squarer's gate voltage V_G needs 1.75 to 2.0 V, above the supply. M1's drain, at the unity mirror's input with 57 µA, binds first at slow_cold.
     - high
     - Loop sized for headroom (overdrive near 0.2 V at full scale), a wide pfet_01v8_lvt unity mirror, and M1 and M4 in isolated p-wells with their bodies tied to their sources.
     - Headroom bench of rms_sqdiv (M1 and Ib-source margins at tt and slow_cold) and the full-scale accuracy rows.
   * - DR-2
     - At a tenth of full scale the loop runs near an inversion coefficient of 1 to 2, so the plain square law reads 17 to 21% high.
     - high
     - A DC replica loop on the same Ib stack takes (17/12)·IFB, and the comparison with it cancels the law error to first order.
     - The 10 mV (range A) and 30 mV (range B) rows at every corner, and the law bench of rms_sqdiv at 10, 30 and 100% of full scale.
   * - DR-3
     - The gain 2/R follows the poly sheet resistance, −11% at slow_cold and +15% at fast_hot.
     - high
     - rms_gref scales the output by IBIAS/I_REF, with I_REF from a bandgap across a resistor matched to the string.
     - The every-corner accuracy rows, and the reference bench of rms_gref (I_REF·R over corners, start-up from zero).
   * - DR-4
     - Plain servo input pairs steer fully beyond about ±0.1 V at slow_cold, while range B needs ±0.42 V.
     - high
     - Both servo pairs see the input through matched res_high_po, so that they stay linear and their gain ratio is a resistor ratio.
     - rms_err_b300m, and the swing bench of rms_vi at ±0.42 V at input common modes of 0.70 and 0.80 V.
   * - DR-5
     - An AC analysis runs at the operating point, where the logic has not acted, so the loops would be measured switched off.
     - medium-high
     - The AC benches run rms_afe with static control levels driven through kit cells, and print the bias current that they find.
     - cmfb_pm at both ranges and every corner, and the power_up row with the logic acting.
   * - DR-6
     - Gating the IBIAS input diode leaves the bench current an open pin in power-down and until bias_en rises.
     - medium
     - The input diode of rms_bias stays connected, and only the mirrored copies are gated.
     - power_up from reset, and the power-down bench (supply current and V(IBIAS) with EN low).
   * - DR-7
     - The conveyor runs class B on the error ripple, so a push and pull mismatch δ rectifies into an output error δ/(2π).
     - medium
     - Symmetric cascoded halves with δ at most 1.5%, measured on a block bench.
     - The delta bench of rms_avg, rms_err_typ, and model_crest, which takes the conveyor's push and pull currents from the averager's block run. The model reads the pulse train 7.9% below the sine at tt against the stretch row's 5%; most of it is the conveyor's push side running out near 21 µA of error current, not δ (Design notes, Real-number model). The case stays open on the pending list as model_crest.
   * - DR-8
     - With Iout at 354 nA a current of 0.5 nA at C_int costs 3.5% at 10 mV.
     - medium
     - Output legs near 1 nA quiescent, cascoded, and boost legs open at both ends when off, for at most 70 pA at C_int.
     - rms_err_a10m at every corner, and the offset figure of the rms_avg delta bench at 0 and 70 °C.
   * - DR-9
     - τ = 0.200 ms sits exactly on the 40 pF ceiling, so the 10 kHz ripple is at its limit.
     - medium
     - An lvt PMOS transconductor with G_o near 4.5 µS, for τ near 0.22 ms.
     - model_ripple, 1.78% of reading at 10 kHz at tt on the model, which takes C_int and the conveyor from the averager's block run, and the transconductor bench of rms_avg printing τ at 10 and 100 mV.
   * - R2-1
     - At 10 mV on range A and 30 mV on range B, node A has only about 45 µS, and large loop devices put its pole near 280 kHz, so 100 kHz reads 6 to 11% low where no binding row looks.
     - medium
     - Node A's pole is budgeted above 700 kHz at a tenth of full scale. Loop devices of 1,156 µm² leave it at 979 kHz or more at every corner.
     - Project rows rms_err_a10m_100k and rms_err_b30m_100k at every corner, and the row sqdiv_node_a_pole (benches/rms_sqdiv_pole.sp).
   * - R2-2
     - A servo offset of a few mV puts a DC current into node A that reads 7.7% high at 10 mV, while mismatch runs only at 30 mV.
     - medium
     - A slow loop cancels the servo's offset, and larger mirrors and tails cut the rest. The 3-sigma DC at IO fell from 3.77 to 0.61 µA, which is still above the 0.2 µA budget, so the case stays open and is on the pending list.
     - Project rows rms_err_mismatch_a10m and vi_io_dc_mismatch (20 samples each).
   * - R2-3
     - The replica carries a constant √2·Ib, which matches a sine but not pulses of crest factor 2.5, so such pulses read low at 10 mV. The model holds only a squarer scale and could not show it.
     - medium
     - None in the circuit yet. The squarer's own bench confirms the case and finds it larger: the pulse train read 19.8% low at a tenth of full scale and 5.6% low at full scale (tt, first cut), and on the chopped, drawn core it reads 16.2% and 2.8% low (tt, CI runs of commits e4b297d and a808e93). The model takes the comparison current of both chop phases against Iin and IFB, so its sweeps show the error. The case is on the pending list.
     - The stretch row sqdiv_law_crest of the rms_sqdiv law bench, and the stretch row model_crest: the model takes each chop phase's comparison current against Iin and IFB from the extracted core and reads the pulse train 14.6% below the sine at a tenth of full scale and 7.9% below at full scale (tt, ``make model-sweeps`` and the model bench).
   * - R2-4
     - bias_en stopped only the mirrored branches, so the self-biased bandgap and the output transconductor, held by the charge on C_int, kept drawing current with EN low.
     - medium
     - bias_en stops the bandgap and its start-up in rms_gref, and in rms_avg pulls VC to VSS, which turns off its NMOS output transconductor.
     - Project row idd_power_down at every corner (power_down bench).
   * - DR-10
     - The loop settles where Irms equals I_R whatever Ib is, so the reading is IFB/4 taken through the averager's output copy, and an error of that copy enters one for one. The first cut's copy (eight pfet_01v8_lvt 4/2 units against two) had a 3-sigma near 13 to 17% on its own.
     - high
     - The output copy and the I_R:IFB array ratio are budgeted in full at 1% each (3-sigma). Their units were resized from a DC-match table that steps each device's threshold by its own sigma.
     - The per-device tables in the design notes (``make dcmatch``), the project row avg_ifb_ratio_mismatch on the averager's ratio bench, and rms_err_mismatch.
   * - DR-11
     - Steering the squarer's currents at the drains would move about 0.35 pF by 0.4 V at each chop edge, and the charge, of one sign, would take about 10 nA out of isq, for −1.4 to −1.8% at a tenth of full scale.
     - high
     - Every steered current has one cascode for each destination and is switched at the cascode gates, so no drain changes its voltage at an edge.
     - The mean ISQ at a tenth of full scale with the chop running and stopped (rms_sqdiv law bench), and the locked row sqdiv_law of the drawn core.
   * - DR-12
     - Chopping cannot remove the law error that both loops carry. M1 and M2 run at different VDS, so the law is uneven in the sign of Iin, and the first cut read −1.5 to −2.1% at a tenth of full scale.
     - high
     - The drawn core's locked row is ±2.5% at a tenth and at full scale, at every corner, from a bench that averages over whole chop periods. The project row stays at ±1.5%. The design notes give the cure taken for the odd term.
     - The locked sqdiv_law row of rms_sqdiv and the project row sqdiv_law of the detector's configuration, both on the extracted core.
   * - DR-13
     - With C_int at its ceiling and τ near 0.22 ms, k·G is fixed near 91 nS, so raising k cannot lower the conveyor's offset referred to ISQ. That offset is the legs' mismatch times the input-side quiescent current.
     - medium
     - k stays near 1/50. The input-side quiescent current is lowered and the output and inverting-mirror legs are enlarged, with their leakage checked at fast_hot.
     - The project rows avg_offset_mismatch and avg_delta_mismatch, and rms_err_mismatch.
   * - DR-14
     - The CI time was priced on the plan. The first cut's CI took 41 minutes on 8 cores before the chop, the drawn core, the model and the flow.
     - medium
     - One chopped whole-detector run is timed before rows are added. The whole-detector transients settle no longer than the power-up waveform shows they need (within 0.03% of final 2.0 ms after enable at 10 mV, tt), so the RMS error window now runs from 2.4 to 2.8 ms.
     - The CI run's own time, given in the datasheet's verification section: 136 minutes on 8 cores for commit e4b297d, which outran the landing CI's two hours, then 48 minutes for commit a808e93, once ngspice kept SPICE's default trtol with the logic's XSPICE bridges in the circuit and the core's large devices were drawn with fewer gates (whole-detector runs of 2.0 to 5.7 minutes of one core), and 56 and 63 minutes for commits afd6cf1 and 2c4f7f3, which added the model bench (five runs of 8 to 14 minutes), the logic bench and the flow. Still over the aim; the case stays open.
   * - DR-21
     - Moving the RMS error window from 2.4 ms to near 1.1 ms would catch the 1.7 kHz beat between the 100 kHz ripple and the chop's sixth harmonic (period 0.590 ms), which a 0.4 ms window does not average. A 2.0 to 2.4 ms window read −0.97% against −0.61% at 10 mV, so a short run fails its comparison with the long run by the beat alone.
     - high
     - A window moved earlier moves by whole beat periods (the beat is 1.696 kHz at 50 kHz, 3.392 kHz at 100 kHz and 3.616 kHz at 10 kHz), and every RMS error run prints drift_pct, its reading less that of the same window one beat period earlier. No window moved: the short windows missed the long run by more than 0.05 points at 10 kHz and at 30 mV, 50 kHz, because the boost's exit holds part of the boosted ripple and the loop then takes more than 1.3 ms to settle.
     - The comparison of short windows with the long one at every corner in the design notes (CI time), and drift_pct in every RMS error run of CI.
   * - DR-22
     - The phase channel's four readings per run would take 8.6 ms of simulated time, past rms_error's time-out, and with its mismatch and fault runs would take a third of the two-core time.
     - high
     - The magnitude path closes within 70 minutes under ``taskset -c 0,1``, the phase channel may add 20 and the drawn V-to-I converter and averager 10, for 100 in all. Each new bench's time-out comes from its own two-core time.
     - The two-core timing of the closing CI and the CPU table in the design notes. Not met by this work: the pending list gives the time under ci_time.
