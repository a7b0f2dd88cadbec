# RUBEC

RUBEC is a current-mode column readout for analog in-memory compute on IHP SG13G2. A class AB CCII+ current conveyor holds the bitline at a virtual ground set by Y and conveys the signed multiply-accumulate current (up to ±10 µA) into a 1.25 pF cap_cmim integrator for a 100 ns window, so full scale is ±0.8 V at the end of the window. The column ends its own window by steering the conveyor's output away from the integrator, and then holds VOUT until the next reset is asked for, so a shared column ADC can take the columns in turn. At start-up a 6-bit SAR in SystemVerilog trims the conveyor's offset through a current DAC into X, deciding with a StrongARM comparator on the integrator output. The analog part runs from one 3.0 to 3.6 V supply on sg13_hv devices, the logic from 1.2 V behind level shifters.

The design follows the trade of current range against noise and mismatch distortion in a class AB CCII+ (the paper on the dynamic range of continuous-time CMOS current-mode circuits, sections on current input range, noise level, bandwidth and distortion). `python3 -m rubec.budget` writes that trade down as an error budget, and the conveyor's sizes come from it.

```
 bitline model                        VDD 3.0-3.6 V                   VDDL 1.2 V
 Ibl || 10 MOhm || 0.5 pF to VY
        |            +------------+   Z    +-----------------+  VOUT
        +------ X ---| rubec_ccii |--------| rubec_integ     |---+-----> ADC load (bench)
        |     VY --Y-|  CCII+     |   D    | Z to VOUT or D  |   |
        |            |  dump      |--------| 1.25 pF node    |   |  +------------+
        |            +-----^------+        | reset to VREF   |   +--| rubec_comp |--> ls_dn --> cmp
  +-----+------+           | IB1           +--^----------^---+      | StrongARM  |<-- ls_up <-- cmp_clk
  | rubec_dac  |     +-----+------+           | RST      | HOLD     +-----^------+
  | 6 b into X |<IB2-| rubec_bias |   ls_up <-- int_rst  ls_up <-- int_hold  VCMP
  +-----^------+     +------------+
        | D[5:0], DB[5:0]  <-- ls_up x6 <-- code[5:0]
                                            rubec_trim (SV, 1.2 V): clk, rst_n, start, win, clr
```

## Results

Every figure below comes from `signoff run signoff/rubec.toml` in `.ci/run` on a clean clone of commit 48f7093, with an empty HOME. A second `.ci/run` on a clean clone of a383246, which runs the model bench's decks side by side and starts the rows with the longest runs first, ended in SIGNOFF PASS on all four configurations with a values.csv equal to this run's in every value. The conveyor (rubec_ccii) and the trim DAC (rubec_dac) are drawn by `layout/rubec_layout.py` and simulated from their extracted layout, capacitance only; the other cells are simulated from their schematics (netlists with junction areas and estimated wire loads). The From column says which netlists a row's bench ran on. signoff's own table labels every row of this run "on the schematic", and labels a row plainly "met" only in the drawn cells' own configurations, where the one cell of the bench is extracted. The model's figures come from the model bench in the same run, which makes its block runs on the same netlists. The datasheet (doc/datasheet.md) gives each figure at every corner.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| gain_min | ≥ 0.97 | 0.9999 | slow_hot | extracted conveyor and DAC |
| gain_max | ≤ 1.03 | 1.0002 | fast_cold | extracted conveyor and DAC |
| x_swing | ≤ 200 mV | 58.3 mV | slow_hot | extracted conveyor and DAC |
| inl | ≤ 0.5 % FS | 0.314 % FS | fast_cold | extracted conveyor and DAC, read from the ADC after the column holds |
| bandwidth | ≥ 10 MHz | 33.2 MHz | slow_hot | extracted conveyor and DAC |
| trimmed_offset | ≤ 50 nA | 13.7 nA | tt, sample 7 of 10 | extracted conveyor and DAC, whole circuit with its logic |
| noise | ≤ 0.6 mV | 0.483 mV | fast_cold | extracted conveyor and DAC, .noise estimate |
| power | ≤ 230 µW | 190.7 µW | tt | extracted conveyor and DAC, read 40 to 42 µs after power-up |
| bias_startup | 2.5 to 10 µA | 4.05 µA | slow_cold, 100 ns ramp | schematic (rubec_bias is not drawn) |
| comparator_offset_sigma | ≤ 5 mV | 4.20 mV | slow_hot, 20 samples | schematic (rubec_comp is not drawn) |
| trim_range | ≥ 0.75 µA | 0.765 µA | tt | extracted DAC |
| trim_step | ≤ 25 nA | 24.59 nA | tt | extracted DAC |
| function_tt | ≤ 20 % FS | 10.81 % FS | tt | extracted conveyor and DAC, whole circuit with its logic |
| function | ≤ 20 % FS | 12.12 % FS | fast_cold | extracted conveyor and DAC, whole circuit with its logic |
| dac_settling (own row) | ≤ 5 nA | 3.71 nA | slow_hot, 1 µs ramp | extracted DAC |
| recovery (own row) | ≤ 0.5 % FS | 0.054 % FS | slow_hot | extracted conveyor and DAC, whole column |
| hold (own row) | ≤ 0.05 % FS | 0.045 % FS | fast_cold | extracted conveyor and DAC, whole column, ±10 µA on through 2 µs of hold |
| model_agreement | ≤ 1 % FS | 0.281 % FS | slow_hot | model against the whole column at ±8 µA, extracted conveyor and DAC |
| model_inl (own row) | ≤ 0.5 % FS | 0.326 % FS | fast_cold | model, 201 inputs from −10 to +10 µA |
| inl_mismatch (own row) | ≤ 0.5 % FS | 0.386 % FS | slow_cold, sample 10 of 10 | extracted conveyor and DAC, inl bench at ten mismatch samples |
| inl_start (own row) | 0 | 0 | slow_cold, 10 samples | the same inl runs, operating points that fell back to ngspice's transient ramp |
| offset_drift (own row) | ≤ 50 nA | 42.0 nA | tt, sample 4 of 10 | extracted conveyor and DAC, drift bench at 0 and 85 C, ten samples at tt, slow_hot and fast_cold |
| model_start (own row) | 0 | 0 | every corner | the model's column deck, operating points that fell back to ngspice's transient ramp |
| model_inl_agreement (own row) | ≤ 0.1 % FS | 0.048 % FS | slow_hot | model INL against the inl deck run in the model bench, extracted conveyor and DAC |
| logic_failures | 0 | 0 | | Icarus testbench of rubec_trim around the model's column |
| logic_checks | ≥ 64 | 2592 | | the same testbench, every trim code reached and the hold's decode |
| logic_reset | 0 | 0 | | Icarus reset test with every input at x |
| flow_violations | 0 | 0 | | rubec_trim routed by the stock ORFS flow |
| flow_slack_slow | ≥ 0 ns | 0.297 ns | slow, 1.08 V, 125 C, 5 % derate | hold, from the flow's extraction |
| flow_slack_fast | ≥ 0 ns | 0.124 ns | fast, 1.32 V, −40 C, 5 % derate | hold, from the flow's extraction |
| untrimmed_offset_sigma (stretch) | ≤ 100 nA | 157 nA, unmet | fast_cold, 10 samples | extracted conveyor and DAC |
| dynamic_range (stretch) | ≥ 62 dB | 62.3 dB | fast_cold | model, full-scale sine over the noise on the real node |

The run ends in `SIGNOFF PASS`. Every binding row is met and every part of the specification is built, so signoff/pending holds no row. It lists in its comments what misses outside the rows: the stretch row for the untrimmed offset (157 nA sigma at fast_cold, because IQ was raised to 1.5 IB to hold the amplitude-dependent lag, and the trim absorbs it), the hold at the fast hot crossings, and the INL aims that are not met.

The column now ends its own window and holds VOUT, so the ADC's switch opens on a still node. The nominal INL went from 0.225, 0.316, 0.218 and 0.318 % FS to 0.170, 0.207, 0.314 and 0.220 % FS at tt, slow_hot, fast_cold and slow_cold. At fast_cold it rose, because the ADC load's own pedestal bends with the level on a still node, and the slewing error of the old sampling had partly cancelled it. `make mismatch` on 99d65e5 (twenty samples of slow_hot and slow_cold, ten of tt and fast_cold) read a worst sample of 0.283, 0.355, 0.444 and 0.456 % FS. The aims of at most 0.25 % FS nominal and 0.4 % FS for the worst sample are missed at fast_cold and, for the worst sample, at slow_cold, and the datasheet gives the attempts and the cause (INL over mismatch).

The same run signs off the drawn cells alone (`signoff/rubec_ccii.toml` and `signoff/rubec_dac.toml`, each SIGNOFF PASS: DRC with no error, LVS a match, extraction, one row on the block alone and an LVS fault), and the noise row at the crossings where it was tightest (`signoff/rubec_crossings.toml`, SIGNOFF PASS).

## Layout

| Cell | Area | Drawn |
|---|---|---|
| rubec_ccii | 8273 µm² (rubec_ccii.area_um2) | mirror pairs with their cascodes common-centroid (ABBA) with dummies at both ends, shifter and follower units interdigitated in one row each with the dump followers at the row's end, a guard ring around each group |
| rubec_dac | 55220 µm² (rubec_dac.area_um2) | 63 source units with the binary groups spread about the centre and a ring of dummies, the 32 sinks likewise, the mirror gate between VDD tracks away from the code lines |

![rubec_ccii](doc/plots/rubec_ccii.png) ![rubec_dac](doc/plots/rubec_dac.png)

`make layout` runs the script with $PYTHON_EXE (klayout.db) and writes build/layout/CELL.gds and a PNG of each cell; no GDS is committed. The two PNGs above are copies of that output from the run named above. The script also measures two of the kit's rules itself: latch-up distance LU.b (farthest N+ from a substrate tie 9.35 µm in rubec_ccii and 11.55 µm in rubec_dac, at most 20 µm) and the spacing beside wide metal (no violation in either cell); tests/test_layout_rules.py plants one violation of each in a small layout and sees it fail.

Five planted faults run as `[[fault]]` entries, each a patch that signoff applies to a copy and whose first lines say that it is a deliberate test bug: the conveyor's NMOS output cascode drawn with its gate on the mirror gate (signoff/rubec_ccii.toml) and the DAC's LSB unit drawn on the D1 code lines (signoff/rubec_dac.toml), both caught by LVS; a PMOS mirror output device 0.2 µm too long in the netlist and the layout alike, so that LVS still matches, caught by the dc row gain_min; the NMOS mirror output device drawn 14 µm wide instead of 15 µm, netlist and layout alike, which moves the model's DC transfer and is caught by the model's INL row model_inl; and the trim keeping each bit on the inverted decision, caught by the Icarus testbench's row logic_failures (the last three in signoff/rubec.toml).

## Running it

The project needs ngspice 45 with its Icarus Verilog co-simulation (ivlng), Icarus Verilog 13, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, Python 3 with the packages in requirements.txt, KLayout's Python module (`klayout.db`, run through `$PYTHON_EXE` where it is set), and `signoff`, the project's sign-off tool (`signoff help`). The flow's constraints also use signoff's SDC procedure `at_mean_arrival` for the port budgets. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Set up, then run the whole circuit at tt (power-up, trim, offset integration and the three windows, with its figures printed). `make main` draws the two cells first:

```
python3 -m pip install -r requirements.txt && make rtl
make main
```

The tests of the budget, the layout rule checks and the measurement scripts:

```
make test
```

CI runs `.ci/run`, which installs what it needs, builds the logic and the layout, runs `make test`, prints `signoff/pending` and then `signoff run` on every configuration in signoff/. One bench at one corner runs with `make bench BENCH=dc CORNER=slow_cold`. `make crossings` runs every short bench, the recovery bench and the top bench once at the seven crossings of the specification's ranges (sweeps/crossings.toml, about 25 minutes on 5 cores, outside CI); `python3 doc/crossings_table.py --commit SHA` types its table into the datasheet. `make mismatch` runs the model bench, which runs the inl deck as well, at twenty mismatch samples of slow_hot and slow_cold and ten of tt and fast_cold (sweeps/model_mismatch.toml, about 90 minutes on 6 cores, outside CI). `make drift-logic` runs the top bench and the drift bench on the same ten samples at tt and prints the logic's codes and offsets beside the DC search's (about 7 minutes on 4 cores, outside CI). `make rtl-bench` runs the trim logic's Icarus testbench and reset test, and `make flow` the stock OpenROAD flow in build/flow.

Every transient bench sets its largest step on purpose, with the reason in the deck. The top bench, for example, runs on KLU with a 200 ns cap and sets trtol by phase: 1 for the power-up and across each window's edges and its hold, 20 for the MSB step and the offset, and 500 for the rest of the trim with 100 around each comparator decision. The whole of `.ci/run` on a383246 took 1800 s (30 minutes) on 8 cores, layout, tests and the four configurations included, at the specification's aim of 30 minutes with no time to spare. The same run on c718ef6, which only moves the inl run's gate edges into one function, took 1847 s (spec 1389 s, faults 400 s), so the run sits at or just above 30 minutes. The spec check of signoff/rubec.toml took 1408 s of it and its three planted faults 336 s. On 48f7093, before the model bench ran its decks side by side and the rows were reordered, it took 2180 s (spec 1651 s, faults 460 s). It was not timed on fewer cores.

## Logic ports

| Port | Dir | Meaning |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low. Release it no earlier than 18.7 µs after VDD passes 3.0 V, as the top bench does, so that the DAC's reference has settled when the trim's MSB step integrates |
| start | in | starts a trim when it rises while idle; the trim begins on the third rising clock edge after it |
| win | in | integration window in normal mode, high while integrating. Its fall ends the window and, with clr low, starts the hold |
| clr | in | integrator clear in normal mode. With win low, high resets the integrator to VREF and low holds VOUT. Tied high, the reset follows the inverse of win as in a column without a hold |
| cmp | in | comparator decision, high when VOUT > VCMP |
| code[5:0] | out | trim code, 6'b100000 after reset |
| int_rst | out | integrator reset, high while reset: `!win && clr` in normal mode, high while rst_n is low |
| int_hold | out | integrator hold, high while Z is steered to the dump node: `!win && !clr` in normal mode, low while rst_n is low and through a trim. VOUT holds within 0.05 % FS for at least 2 µs, and the ADC may sample from 10 ns after win falls until clr rises |
| cmp_clk | out | comparator strobe |
| busy, done | out | trim running, trim finished since the last reset |

int_rst and int_hold are decoded from win and clr by gates alone, because a 100 ns window is shorter than a clock period. The trim drives int_rst itself and keeps int_hold low, so it integrates and strobes exactly as before.

A window runs in three phases. While clr is high and win low the integrator is reset to VREF. win rises and opens the reset, and the window that the integrator sees starts at the reset switch's gate. clr then falls while win is still high. When win falls, int_hold rises, the steering pair takes Z from VOUT to the conveyor's dump node D, and the window ends at the hold switch's gate. Both gates are driven through alike level shifters, so the window is as long as win was high, within 0.25 ns at every corner. VOUT then holds until clr rises again, whatever the bitline does. The dump node is held near Y by a pair of followers inside the conveyor whose drains sit on VDD and VSS, so the dumped current never reaches VREF or VY, which an array of columns shares.

A column controller keeps these rules, which the hold, recovery and top benches run (figures from the signoff run named under Results):

- The bitline current starts after the reset has opened. Current that flows while the reset is closed parks VOUT at VREF − Ix·Ron.
- The reset (clr high, win low) lasts at least 25 ns, at every corner. Windows back to back with 25 ns resets differ from the same windows after 300 ns resets by at most the recovery row's figure.
- clr falls after win has risen and before win falls. A clr that falls first makes int_hold pulse, and a clr still high when win falls resets the column at once, with no hold.
- The ADC's sampling switch is closed before win rises and opens from 10 ns after win falls until clr rises again. VOUT holds within the hold row's figure for 2 µs with ±10 µA still flowing. A longer hold is limited by the comparator's input pair (see the datasheet).

## Repository

| Path | Contents |
|---|---|
| layout/ | `rubec_draw.py`, the kit's device calls, rows, rings and spine that the cells share, and one klayout.db script a drawn cell (`rubec_ccii.py`, `rubec_dac.py`) |
| spice/ | one subcircuit a cell, and the assemblies rubec_column and rubec_top. `rubec_dac.sp` is typed out by `spice/rubec_dac.py`, which is the file to edit |
| rtl/, tb/ | the trim logic and its d_cosim wrapper; its Icarus testbench and reset test |
| benches/ | ngspice decks for every row, the model's block decks, the bench loads and the logic's co-simulation subcircuit |
| rubec/ | the error budget, the model and its bench, the Icarus bench's runner and the benches' measurement scripts |
| signoff/ | the sign-off configurations (the whole readout, each drawn cell alone, the crossings' kept rows), the locked limits and the pending list |
| sweeps/ | the crossings sweep run by `make crossings` and the mismatch sweep of the model run by `make mismatch` |
| flow/ | the ORFS configuration, constraints and `flow.py`, which runs the stock flow on rubec_trim |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults' patches in tests/faults/ |
| doc/ | datasheet, design review, design failures, the plot script and the crossings table's script |
