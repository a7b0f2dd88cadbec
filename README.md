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

Every figure below comes from `signoff run signoff/rubec.toml` on commit 7611d4d, which ended in SIGNOFF PASS. Every cell is drawn, and every bench of that run simulates the seven cells from their extracted layout (capacitance only); only the wires between the cells are estimated (see Layout). signoff's own table labels the rows plainly "met", except those of the top and power benches, which it labels "met on the schematic" because the kit's sg13g2_buf_1 cells between the logic and the shifters in those benches are simulated from their SPICE netlist. The cells' layouts are checked, and each cell's own row met, in their own configurations: in `.ci/run` on a clean clone of 0db6d1f, and for rubec_dac, the one cell changed since, again on 7611d4d. The model's figures come from the model bench in the same run, which makes its block runs on the same netlists. The datasheet (doc/datasheet.md) gives each figure at every corner.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| gain_min | ≥ 0.97 | 0.9999 | slow_hot | every cell extracted |
| gain_max | ≤ 1.03 | 1.0002 | fast_cold | every cell extracted |
| x_swing | ≤ 200 mV | 58.2 mV | slow_hot | every cell extracted |
| inl | ≤ 0.5 % FS | 0.281 % FS | fast_cold | every cell extracted, read from the ADC after the column holds |
| bandwidth | ≥ 10 MHz | 35.5 MHz | slow_hot | every cell extracted |
| trimmed_offset | ≤ 50 nA | 16.6 nA | tt, sample 10 of 10 | every cell extracted, whole circuit with its logic; the bench ADC's held sample over the node copy's C, so it carries the step from VOUT to the held sample, the bench ADC's pedestal with it (about 2 nA at tt, 4 nA at fast_cold), and leaves out the node's C outside the copy, 7 to 9 % more than the copy's (datasheet, Figures at each corner) |
| noise | ≤ 0.6 mV | 0.488 mV | fast_cold | every cell extracted, .noise estimate |
| power | ≤ 230 µW | 190.7 µW | tt | every cell extracted, read 40 to 42 µs after power-up |
| bias_startup | 2.5 to 10 µA | 4.15 µA | slow_cold, 100 ns ramp | extracted bias, IB1 into a column load |
| comparator_offset_sigma | ≤ 5 mV | 3.77 mV | fast_cold, 20 samples | extracted comparator and down shifter |
| trim_range | ≥ 0.75 µA | 0.761 µA | slow_hot | extracted bias and DAC |
| trim_step | ≤ 25 nA | 24.91 nA | tt | extracted bias and DAC |
| function_tt | ≤ 20 % FS | 11.87 % FS | tt | every cell extracted, whole circuit with its logic |
| function | ≤ 20 % FS | 13.70 % FS | fast_cold | every cell extracted, whole circuit with its logic |
| dac_settling (own row) | ≤ 5 nA | 2.13 nA | fast_cold, 1 ms ramp | extracted bias and DAC |
| recovery (own row) | ≤ 0.5 % FS | 0.137 % FS | slow_hot | every cell extracted, whole column |
| hold (own row) | ≤ 0.05 % FS | 0.032 % FS | slow_hot | every cell extracted, whole column, ±10 µA on through 2 µs of hold |
| model_agreement | ≤ 1 % FS | 0.388 % FS | slow_hot | model against the whole column at ±8 µA, every cell extracted |
| model_inl (own row) | ≤ 0.5 % FS | 0.303 % FS | fast_cold | model, 201 inputs from −10 to +10 µA |
| inl_mismatch (own row) | ≤ 0.5 % FS | 0.305 % FS | slow_cold, sample 2 of 10 | every cell extracted, inl bench at ten mismatch samples |
| inl_start (own row) | 0 | 0 | slow_cold, 10 samples | the same inl runs, operating points that fell back to ngspice's transient ramp |
| offset_drift (own row) | ≤ 50 nA | 39.9 nA | fast_cold, sample 8 of 10 | every cell extracted, drift bench at 0 and 85 C, ten samples at tt, slow_hot and fast_cold |
| model_start (own row) | 0 | 0 | every corner | the model's column deck, operating points that fell back to ngspice's transient ramp |
| model_inl_agreement (own row) | ≤ 0.1 % FS | 0.095 % FS | slow_hot | model INL against the inl deck run in the model bench, every cell extracted |
| logic_failures | 0 | 0 | | Icarus testbench of rubec_trim around the model's column |
| logic_checks | ≥ 64 | 2592 | | the same testbench, every trim code reached and the hold's decode |
| logic_reset | 0 | 0 | | Icarus reset test with every input at x |
| flow_violations | 0 | 0 | | rubec_trim routed by the stock ORFS flow |
| flow_slack_slow | ≥ 0 ns | 0.297 ns | slow, 1.08 V, 125 C, 5 % derate | hold, from the flow's extraction |
| flow_slack_fast | ≥ 0 ns | 0.124 ns | fast, 1.32 V, −40 C, 5 % derate | hold, from the flow's extraction |
| untrimmed_offset_sigma (stretch) | ≤ 100 nA | 143.0 nA, unmet | fast_cold, 10 samples | every cell extracted, VOUT over the node copy's C; about 156 nA on the real node's C (datasheet, Trim coverage) |
| dynamic_range (stretch) | ≥ 62 dB | 62.2 dB | fast_cold | model, full-scale sine over the noise on the real node |

The run ends in `SIGNOFF PASS`. So did each of the other eight configurations in signoff/ in `.ci/run` on 0db6d1f: the seven cells alone, each with DRC, LVS, extraction and its own row (see Layout), and the noise row at the crossings where it was tightest (`signoff/rubec_crossings.toml`). The two that hold the DAC changed since, rubec_dac and rubec_crossings, ended in `SIGNOFF PASS` again on 7611d4d (noise at most 0.550 mV, at ff, 85 C, 3.6 V). Every binding row is met and every part of the specification is built, so signoff/pending holds no row. Its comments list what misses outside the rows: the stretch row for the untrimmed offset (143.0 nA sigma at fast_cold, because IQ was raised to 1.5 IB to hold the amplitude-dependent lag, and the trim absorbs it) and the INL aims that are not met.

Drawing the cells moved the figures little, and most of them the right way. The nominal INL is 0.167, 0.195, 0.281 and 0.201 % FS at tt, slow_hot, fast_cold and slow_cold, against 0.170, 0.207, 0.314 and 0.220 % FS before the cells were drawn (48f7093), and the worst of the ten inl_mismatch samples 0.305 % FS against 0.386. The hold's worst corner went from 0.045 to 0.032 % FS; the cause of the change was not isolated. The function error rose by about 1.5 % FS at every corner (13.70 % FS at fast_cold against 12.12), because VOUT now carries the integrator's own wiring (about 15 fF more on the node at tt) on top of the column's estimated route, and the ideal output uses the node copy's C. The model agrees with the column within 0.39 % FS at ±8 µA, and its INL lies within 0.095 % FS of the inl deck's at slow_hot, against a limit of 0.1 % FS: that row has the least margin of the run. The trim DAC's range holds at every corner, 0.761 µA at worst (slow_hot), because its reference finger is as wide as its input's, so the step holds over temperature, and code 32 sits about half a step above zero. `make mismatch` was not run again on the drawn column, so the datasheet's table from it names its older run.

## Layout

Every cell is drawn, each by its own short klayout.db script in layout/ (`make layout`), and every row of signoff/rubec.toml runs on the seven extracted netlists (capacitance only). The scripts share layout/rubec_draw.py, which holds the kit's PCell calls, rows of units, guard rings and the Metal3 spine that the conveyor, the DAC, the bias, the integrator and the down shifter use. The up shifter and the comparator are small and drawn in place, like standard cells with tie rails, because their wiring sets their speed and their balance. Each cell passes DRC with no error, matches in LVS and is extracted in a configuration of its own, with one row on the cell alone (signoff/rubec_CELL.toml).

| Cell | Area (µm²) | In a column | Drawn | Row of its own configuration |
|---|---|---|---|---|
| rubec_ccii | 8,273 | 1 | mirror pairs with their cascodes common-centroid (ABBA) with dummies at both ends, shifter and follower units interdigitated in one row each, a guard ring around each group | gain_min, least DC gain |
| rubec_dac | 9,298 | 1 | 63 source units of 0.5/15 µm in six columns of fourteen rows, each binary group common-centroid about the centre, one switch pair a group below them, the reference and sink units in a row of their own | trim_range, trim_dnl over ten samples a corner, trim_monotonic |
| rubec_integ | 1,927 | 1 | the 27.38 µm MIM beside the spine's OUT line, its top plate strapped on TopMetal1 to a short stack, the reset pair at the end of its rows next to it | reset_pedestal |
| rubec_comp | 466 | 1 | drawn once and turned by 180 degrees, so XP and XN, DP and DN and INP and INN see the same wires; input pair ABBA/BAAB, both cross-coupled pairs ABBA/BAAB | offset_sigma over 20 samples |
| rubec_ls_up | 207 | 9 | the latch halves mirrored about the middle, each drain meeting its partner across one channel, the thin inverters under the thick oxide's edge in a VDDL well | delay |
| rubec_ls_dn | 252 | 1 | a thin and a thick row in each ring, the thin one under a hole in the thick oxide | delay |
| rubec_bias | 6,459 | shared | the 1:4 pair common-centroid about its diode with the two copies of its gate at the ends, the PMOS mirror common-centroid, the resistors as straight segments with dummies at both sides | bias_startup |

A column (conveyor, DAC, integrator, comparator, nine up shifters and a down shifter) covers 22,084 µm², about 2,200 µm² for each µA of its ±10 µA full scale, against 63,493 µm² for the conveyor and the old DAC alone. The bias is shared by an array of columns. The column's budget is 30,000 µm², with 15,000 µm² as the aim, which is not met: the DAC (42 %) and the conveyor (37 %) are most of it. The wires between the cells are not drawn; spice/rubec_column.sp estimates them (X 10 fF, Z 8 fF, VOUT 12 fF).

| rubec_ccii | rubec_dac | rubec_integ | rubec_comp |
|---|---|---|---|
| ![rubec_ccii](doc/plots/rubec_ccii.png) | ![rubec_dac](doc/plots/rubec_dac.png) | ![rubec_integ](doc/plots/rubec_integ.png) | ![rubec_comp](doc/plots/rubec_comp.png) |

| rubec_ls_up | rubec_ls_dn | rubec_bias |
|---|---|---|
| ![rubec_ls_up](doc/plots/rubec_ls_up.png) | ![rubec_ls_dn](doc/plots/rubec_ls_dn.png) | ![rubec_bias](doc/plots/rubec_bias.png) |

`make layout` runs the scripts with $PYTHON_EXE (klayout.db), one at a time, and writes build/layout/CELL.gds and a PNG of each cell; no GDS is committed. The pictures above are copies of that output from the commit of the run named under Results. Each script also measures two of the kit's rules itself: latch-up distance LU.b (the farthest N+ from a substrate tie is at most 14.95 µm, in rubec_bias, against 20 µm) and the spacing beside wide metal (no violation in any cell); tests/test_layout_rules.py plants one violation of each in a small layout and sees it fail.

Six planted faults run as `[[fault]]` entries, each a patch that signoff applies to a copy and whose first lines say that it is a deliberate test bug: the conveyor's NMOS output cascode drawn with its gate on the mirror gate (signoff/rubec_ccii.toml), the DAC's LSB unit drawn on the D1 code lines (signoff/rubec_dac.toml) and the comparator's input device XM1 drawn with its drain on the other side's node DN (signoff/rubec_comp.toml), all three caught by LVS; a PMOS mirror output device 0.2 µm too long in the netlist and the layout alike, so that LVS still matches, caught by the dc row gain_min; the NMOS mirror output device drawn 14 µm wide instead of 15 µm, netlist and layout alike, which moves the model's DC transfer and is caught by the model's INL row model_inl; and the trim keeping each bit on the inverted decision, caught by the Icarus testbench's row logic_failures (the last three in signoff/rubec.toml).

## Running it

The project needs ngspice 45 with its Icarus Verilog co-simulation (ivlng), Icarus Verilog 13, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, Python 3 with the packages in requirements.txt, KLayout's Python module (`klayout.db`, run through `$PYTHON_EXE` where it is set), and `signoff`, the project's sign-off tool (`signoff help`). The flow's constraints also use signoff's SDC procedure `at_mean_arrival` for the port budgets. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Set up, then run the whole circuit at tt (power-up, trim, offset integration and the three windows, with its figures printed). `make main` draws the cells first:

```
python3 -m pip install -r requirements.txt && make rtl
make main
```

The tests of the budget, the layout rule checks and the measurement scripts:

```
make test
```

CI runs `.ci/run`, which installs what it needs, builds the logic and the layout, runs `make test`, prints `signoff/pending` and then `signoff run` on every configuration in signoff/. One bench at one corner runs with `make bench BENCH=dc CORNER=slow_cold`. `make crossings` runs every short bench, the recovery, hold and top benches once at the seven crossings of the specification's ranges (sweeps/crossings.toml, about 30 minutes on 8 cores, outside CI); `python3 doc/crossings_table.py --commit SHA` types its table into the datasheet. `make mismatch` runs the model bench, which runs the inl deck as well, at twenty mismatch samples of slow_hot and slow_cold and ten of tt and fast_cold (sweeps/model_mismatch.toml, about 90 minutes on 6 cores, outside CI). `make drift-logic` runs the top bench and the drift bench on the same ten samples at tt and prints the logic's codes and offsets beside the DC search's (about 7 minutes on 4 cores, outside CI). `make rtl-bench` runs the trim logic's Icarus testbench and reset test, and `make flow` the stock OpenROAD flow in build/flow.

Every transient bench sets its largest step on purpose, with the reason in the deck. The top bench, for example, runs on KLU with a 200 ns cap and sets trtol by phase: 1 for the power-up and across each window's edges and its hold, 20 for the MSB step and the offset, and 500 for the rest of the trim with 100 around each comparator decision. The whole of `.ci/run` on 0db6d1f took 1523 s (25 minutes) on 8 cores, layout, tests and the nine configurations included: 999 s for the spec check of signoff/rubec.toml, 292 s for its three planted faults, and about 160 s for the eight other configurations, 118 s of it the comparator's 80 offset runs. On b49b90e, whose circuit is the same, it took 1405 s (spec 941 s, faults 257 s) and printed the same figures. The same run on c718ef6, with two cells drawn, took 1847 s (spec 1389 s, faults 400 s). The top bench's runs became about a third shorter because the trim now starts 13.7 µs earlier, once the folded DAC's reference has woken. It was not timed on fewer cores.

## Logic ports

| Port | Dir | Meaning |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low. Release it no earlier than 5.0 µs after VDD passes 3.0 V, as the top bench does, so that the DAC's reference has settled when the trim's MSB step integrates |
| start | in | starts a trim when it rises while idle; the trim begins on the third rising clock edge after it |
| win | in | integration window in normal mode, high while integrating. Its fall ends the window and, with clr low, starts the hold |
| clr | in | integrator clear in normal mode. With win low, high resets the integrator to VREF and low holds VOUT. Tied high, the reset follows the inverse of win as in a column without a hold |
| cmp | in | comparator decision, high when VOUT > VCMP |
| code[5:0] | out | trim code, 6'b100000 after reset |
| int_rst | out | integrator reset, high while reset: `!win && clr` in normal mode, high while rst_n is low |
| int_hold | out | integrator hold, high while Z is steered to the dump node: `!win && !clr` in normal mode, low while rst_n is low and through a trim. VOUT holds within 0.05 % FS for at least 2 µs, and the ADC may sample from 12.5 ns after win falls until clr rises |
| cmp_clk | out | comparator strobe |
| busy, done | out | trim running, trim finished since the last reset |

int_rst and int_hold are decoded from win and clr by gates alone, because a 100 ns window is shorter than a clock period. The trim drives int_rst itself and keeps int_hold low, so it integrates and strobes exactly as before.

A window runs in three phases. While clr is high and win low the integrator is reset to VREF. win rises and opens the reset, and the window that the integrator sees starts at the reset switch's gate. clr then falls while win is still high. When win falls, int_hold rises, the steering pair takes Z from VOUT to the conveyor's dump node D, and the window ends at the hold switch's gate. Both gates are driven through alike level shifters, so the window is as long as win was high, within 0.3 ns at every corner (0.37 ns over the top bench's mismatch samples). The hold gate closes at most 2.4 ns after win falls, one logic gate and one up shifter later (2.30 ns at slow_hot, 2.36 ns over its mismatch samples, top bench). VOUT then holds until clr rises again, whatever the bitline does. The dump node is held near Y by a pair of followers inside the conveyor whose drains sit on VDD and VSS, so the dumped current never reaches VREF or VY, which an array of columns shares.

A column controller keeps these rules, which the hold, recovery and top benches run (figures from the signoff run named under Results):

- The bitline current starts after the reset has opened. Current that flows while the reset is closed parks VOUT at VREF − Ix·Ron.
- The reset (clr high, win low) lasts at least 25 ns, at every corner. Windows back to back with 25 ns resets differ from the same windows after 300 ns resets by at most the recovery row's figure.
- clr falls after win has risen and before win falls. A clr that falls first makes int_hold pulse, and a clr still high when win falls resets the column at once, with no hold.
- The ADC's sampling switch is closed before win rises and opens from 12.5 ns after win falls (10 ns after the hold gate) until clr rises again. VOUT holds within the hold row's figure for 2 µs with ±10 µA still flowing. A longer hold is limited by the comparator's input pair (see the datasheet).

## Repository

| Path | Contents |
|---|---|
| layout/ | one klayout.db script a cell (`rubec_CELL.py`) and `rubec_draw.py`, the kit's device calls, rows, rings and spine that most of them share |
| spice/ | one subcircuit a cell, and the assemblies rubec_column and rubec_top. `rubec_dac.sp` is typed out by `spice/rubec_dac.py`, which is the file to edit |
| rtl/, tb/ | the trim logic and its d_cosim wrapper; its Icarus testbench and reset test |
| benches/ | ngspice decks for every row, the model's block decks, the bench loads and the logic's co-simulation subcircuit |
| rubec/ | the error budget, the model and its bench, the Icarus bench's runner and the benches' measurement scripts |
| signoff/ | the sign-off configurations (the whole readout, each drawn cell alone, the crossings' kept rows), the locked limits and the pending list |
| sweeps/ | the crossings sweep run by `make crossings` and the mismatch sweep of the model run by `make mismatch` |
| flow/ | the ORFS configuration, constraints and `flow.py`, which runs the stock flow on rubec_trim |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults' patches in tests/faults/ |
| doc/ | datasheet, design review, design failures, the plot script and the crossings table's script |
