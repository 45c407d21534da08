# arlen-rms

arlen-rms is a true-RMS-to-DC detector IP for the bioimpedance channel of a wearable chip, on SKY130 at 1.8 V. It turns the differential voltage at the 10 to 100 kHz excitation into a DC output current, on two ranges (100 mV rms and 300 mV rms full scale), untrimmed. The RMS value is computed implicitly by a MOS translinear squarer/divider whose divider bias is fed back from the output, so the output settles at

    IOUT = Vrms · Gm / (4·√2),   Gm = 200 µS (range A) or 66.7 µS (range B)

which is 3.536 µA at full scale on either range. A DC replica of the squarer cancels its 2·Ib term and its departure from the square law, and a bandgap gain reference scales the output by IBIAS/I_REF so that the poly sheet resistance drops out of the gain. The 10 µA bench current IBIAS is the only absolute reference, and its tolerance adds at least in full to the gain error.

## Block diagram

```
          +-------------+  IO   +--------------------+  ISQ  +-------------+ Iavg +-------------+
INP -1k-->|   rms_vi    |------>|     rms_sqdiv      |------>|   rms_avg   |----->|  rms_gref   |--> IOUT
INN -1k-->| servoed     |       | signal loop and DC |       | conveyor,   |      | bandgap and |
          | degenerated |       | replica loop       |<------| C_int, Gm   |      | scaler      |
          | pair, CMFB  |       |                    |  IFB  | output      |      |             |
          +-------------+       +--------------------+       +-------------+      +-------------+
                ^ rng_b                  ^                         ^ boost               ^
IBIAS --> rms_bias: 10 µA copies to every block, gated by bias_en ------------------------+
CLK, RST_N, EN, RANGE --> rms_ctrl (SystemVerilog; its gates in ngspice) --> bias_en, rng_b, boost, chop, READY
```

## Results

The figures below come from the CI run `bash .ci/run` on a clean clone of commit e65f59c, which ran `signoff run` on both configurations in 45 minutes (2,685 s) on 8 cores and 328 minutes of one core. On a 2-core machine (`taskset -c 0,1 bash .ci/run` on another clean clone of the same commit) the run had not finished when CI's 120 minutes ran out, with 42 of its 59 RMS error runs done, and would take about 180 minutes in all, so a 2-core machine cannot land work yet (pending key ci_time). Every block is simulated at transistor level with the logic in Icarus; the squarer/divider core rms_sqdiv is its extracted layout (capacitance only), and the other blocks are netlists of their xschem schematics. The model rows compare the real-number model, with parameters taken from block runs at the same corner in the same run, against the transistors. Worst means the worst point over tt, slow_cold and fast_hot where the row covers every corner. No RMS error or settling reading of the detector spans whole periods of the beat between twice the input frequency and the nearest multiple of the 16.384 kHz chop, so each holds part of a wobble at that beat. The datasheet gives each row's window (Performance).

| Row of the specification | Limit | Worst | At | Status |
|---|---|---|---|---|
| RMS error, 100 mV rms, 50 kHz, range A | ±3% | +1.13% | tt | met |
| RMS error, 10 mV rms, 10 kHz, range A | ±8% | −0.51% | fast_hot | met |
| RMS error, 100 mV rms, 100 kHz, range A | ±8% | +1.29% | fast_hot | met |
| RMS error, 30 mV rms, 50 kHz, range B | ±8% | −0.84% | fast_hot | met |
| RMS error, 300 mV rms, 50 kHz, range B | ±8% | +1.78% | fast_hot | met |
| RMS error, 30 mV rms, 50 kHz, range A, mismatch (3-sigma, 20 samples) | ±8% | −1.43% to +3.20% | tt | met |
| Output shift under a 20 mV, 1 MHz supply square wave, 10 mV rms | 2% of full scale | 0.044% | slow_cold | met |
| CMFB phase margin, both ranges | ≥ 55° | 93.3° | fast_hot | met |
| Output error 4 ms after power-up, 10 mV rms | 2% of final | 0.29% | fast_hot | met |
| Supply current, range A, 100 mV rms | ≤ 500 µA | 423 µA | tt | met |
| Supply current, range B, 300 mV rms | ≤ 500 µA | 423 µA | tt | met |
| Model against transistors, 100 mV rms, 50 kHz, range A | ≤ 3% | 0.59% | fast_hot | met |
| Extra error of a crest-factor-2.5 pulse train, 100 mV rms, range A (model, stretch) | ≤ 5% | 7.80% | tt | missed, pending |
| Ripple, 100 mV rms, 10 kHz, range A (model, stretch) | ≤ 2% of reading | 1.78% | tt | met |
| Self-checking bench of the control logic around the model | no failure | 0 | | met |
| Reset test in Icarus | no unknown output | 0 | | met |
| OpenROAD flow of the control logic: routing violations | 0 | 0 | | met |
| Setup and hold slack at the slow and fast corners, 5% derate | ≥ 0 | 0.159 ns (hold, fast) | | met |
| Squarer law of the drawn core, extracted (signoff/rms_sqdiv.toml), a tenth and full scale | ±2.5% | −1.14% | slow_cold | met |

In the same CI run `signoff run signoff/rms_sqdiv.toml` found no error in the drawn core with the kit's KLayout deck sky130A_mr.drc and Magic's full rules, an LVS match with its schematic and an area of 266,511 µm², and ended SIGNOFF PASS. That deck does not hold the kit's rule difftap.11 (a p+ tap at least 0.13 µm from n-well), so `make test` runs it on its own (`make tap-nwell`), and it finds no marker in the core from commit b3ba9a9 on; the datasheet (The drawn core) says what the kit's full KLayout deck marked outside CI. The detector's configuration ended SIGNOFF OPEN, every failing item being on the pending list, and its three planted faults were caught: a replica array one unit short, an integrating capacitor drawn at half its size, which fails the averager's time-constant row (a model run on the patched copy, outside CI, read 3.53% ripple at 10 kHz against 1.78%), and a READY count one cycle late in the logic. The mismatch spread is an estimate from 20 samples, and it moves with the instance order of the netlists: the CI run of commit a808e93, on the same circuits written as hand-made SPICE, read −1.00% to +2.53%, and the CI run of commit e4b297d, before the core was redrawn with fewer gates, −2.54% to +4.19%. The RMS error script now squares the input as a cubic between the simulator's points, which lowered every reading by about 0.03 point against the runs before commit e65f59c (doc/design_notes.rst, CI time). The wider figures are the ones to design against (datasheet, Known limits of this release). The project's own rows (block benches, loop margins, power-down, start-up peak, range change, the 100 kHz rows and block mismatch) are in the same run's table, build/signoff/arlen_rms/spec/table.md, and the datasheet sums them up. Every row that is missed, and every part not built yet, is on signoff/pending with its reason and best figure.

## Using it

You need the tools of the design machine on your PATH: ngspice 45 with XSPICE, Icarus Verilog, xschem 3.4 with the PDK's xschem library under $PDK_ROOT, Magic and Netgen (for the drawn core's checks), Yosys, OpenROAD, KLayout and the stock OpenROAD flow scripts under $FLOW_HOME (for the control logic's flow), Python 3 with NumPy, a Python with the klayout module (`PYTHON_EXE` if set, else `python3`; the layout script imports klayout.db), and `signoff`, the project's sign-off command, which the project needs and does not carry. Only a run of `signoff` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on the list in signoff/pending, which is printed at the end of every CI run.

Run the main bench (RMS error at the typical corner, 100 mV rms, 50 kHz, range A):

    make bench

Run the tests (the RMS error script's own tests and the drawn core's p+ tap rule, then `signoff run` on every configuration in signoff/):

    make test

Both commands build what they need: the control logic as XSPICE gates for the transistor benches (`make logic`: Yosys synthesises rtl/rms_ctrl.sv and tools/xspice_logic.py writes build/logic/rms_ctrl.spice), the drawn core's GDS (`make layout`, build/layout/rms_sqdiv.gds) and the netlists (`make netlists`). The schematics in xschem/ are the source of every block. `make netlists` writes one SPICE netlist per schematic to build/netlists/, each holding its own block's .subckt alone, since signoff supplies the leaf blocks and the benches include the levels rms_afe and arlen_rms. Three schematics hold regular arrays and are written by scripts beside them (gen_rms_sqdiv.py, gen_rms_avg.py, gen_rms_gref.py). After you change one of these scripts, write its schematic again with `make schematics` and commit both. You can open any schematic with `xschem --rcfile xschem/xschemrc xschem/rms_vi.sch`. `bash .ci/run` installs the packages as well, then runs `make test`.

Runs that CI does not make, for design work:

    make dcmatch       # step each matched device's threshold by its own sigma, one block at a time
    make crossings     # the block benches and the whole detector at the four crossings of benches/crossings.toml
    make model-params  # take the model's typical parameters from the block runs into model/params/tt.txt
    make model-sweeps  # the model's long records (level, frequency, crest factor, ripple spectrum) into doc/model/
    make flow          # the control logic through the stock OpenROAD flow on sky130_fd_sc_hd, with its slack
    make doc/rms_sqdiv_layout.png   # render the layout picture again
    python3 tools/cpu_table.py build/signoff/arlen_rms   # minutes of one core for each bench of a finished run

The real-number model, model/arlen_rms.sv, is a SystemVerilog module with the pins of the IP (analog pins as reals) for system simulation in Icarus or any simulator that takes real ports. Give it a parameter file with `+model_params=model/params/tt.txt`; the datasheet says what it holds and what it leaves out.

Their results, with the commands and the commits they ran on, are in doc/design_notes.rst. The datasheet's plots are drawn from a finished run's folder by `python3 tools/plot_datasheet.py build/signoff/arlen_rms --name "..."` and, after `make model-sweeps`, `python3 tools/plot_model.py build/signoff/arlen_rms --name "..."`, both of which need matplotlib.

## Contents

| Folder | Contents |
|---|---|
| xschem/ | One schematic and symbol per block and for the levels rms_afe and arlen_rms, the symbols of the logic and its bridges, the scripts that write the regular arrays, and the xschemrc |
| benches/ | Plain ngspice decks, one per bench, and the drive shared by the whole-detector benches |
| rtl/ | rms_ctrl.sv, the control logic, its self-checking testbench around the model and its reset test |
| flow/ | The one-script OpenROAD flow of rms_ctrl on sky130_fd_sc_hd, with its configuration, constraints and timing script |
| model/ | The real-number model, the testbench of its runs, the block decks and script that take its parameters, the model bench, and the typical parameter file |
| layout/ | rms_sqdiv.py, which draws the squarer/divider core on klayout.db (`make layout` writes build/layout/rms_sqdiv.gds), tap_nwell.drc, which runs the kit's rule difftap.11 on it (`make tap-nwell`), and plot_layout.py, which renders its picture |
| tools/ | rms_error.py, which computes the RMS error of a transient run (`--stop` reads an earlier window of the same run); cpu_table.py, the CPU time of a finished signoff run, bench by bench; dcmatch.py, the per-device mismatch run of `make dcmatch`; run_logic.sh, which runs the logic's testbenches in Icarus; rms_ctrl_gates.ys and xspice_logic.py, which turn rms_ctrl into the XSPICE gates of the transistor benches; model_sweeps.py, the model's long records; plot_datasheet.py and plot_model.py, the datasheet's plots |
| tests/ | Tests of the script, their cases, and the planted faults |
| signoff/ | The detector's configuration (arlen_rms.toml), the drawn core's (rms_sqdiv.toml), the copies of the locked limits, and the pending list |
| doc/ | Datasheet, design notes, the design review table, the datasheet's plots, and the model's records in doc/model/ |
