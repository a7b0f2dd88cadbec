# Design failures

Each note gives what failed while building the first cut, its cause and the fix. Figures are from schematic runs of the benches named.

## Conveyor and bias

- **Lag bent the transfer curve.** With IQ = IB the part of the charge lag that changes with amplitude was 0.15 % FS at tt and 0.26 % FS at slow_cold in step runs, against 0.1 % FS budgeted. Cause: the followers' and mirrors' gate charge does not grow linearly with current in moderate inversion. Fix: three follower units on two level-shifter units, so IQ = 1.5 IB, and wider PMOS followers so X moves equally for either sign. The lag term is now 0.06 % FS at tt and 0.11 % FS at slow_cold.
- **IB sink near triode at slow_cold.** Node B sat at 0.235 V because MP2's Vsg is 1.26 V there with its bulk on VDD, leaving the sink 49 mV from triode. Fix: the sink went from W/L 2.5 to 10.
- **NMOS mirror margin at IQ + 10 uA.** Only 55 mV was left above Vdsat. Fix: the vbn diode went from L = 4 um to 6 um, which lowers the cascode bias.
- **Start-up pull-up current.** The always-on pull-up drew 1.6 uA at fast_cold. Fix: L from 40 um to 100 um, now 0.64 uA.
- **Noise over the limit at ff, 85 C, 3.6 V.** The noise bench gave 0.610 mV there with bcs passives, against 0.6 mV (0.587 mV at 3.0 V and 0.577 mV at ss, 85 C, 3.0 V with bcs passives). Cause: the four mirror devices make 95 % of the noise, and there IB is a third higher than at tt, IQ/IB climbs from 1.45 to 1.60 because the followers' drains follow VDD, and the bcs MIM leaves the node at 1.07 pF. The budget had held IB and the node at their typical values. Fix: the budget carries each corner's IB, IQ/IB and MIM and picks the mirror beta and cascode bias from them. The mirrors went from W/L 33 and 10 to 18 and 5.8 at the same 40 um2 (PMOS 36/1.1 um to 27/1.5 um, NMOS 20/2 um to 15/2.6 um), so their gm/Id there falls from 10 to about 8, and the cascode diodes went from 1/3 um and 0.6/6 um to 1/4 um and 0.6/7 um to keep about 0.1 V above Vdsat on the mirror devices at IQ + 10 uA at slow_cold. The schematic then gave 0.549 mV at that corner. The price is INL (0.285 to 0.350 % FS at slow_cold) and bandwidth (44 to 34 MHz at slow_cold with the DAC on X).
- **The dc and ac benches missed the DAC.** Both loaded X with a diode standing in for the DAC's bias input, so the DAC's 95 drains were not on X. Fix: rubec_dac at code 32 on X, as in the noise bench. With the first-cut conveyor this took the bandwidth at tt from 54.3 to 51.5 MHz and left gain and X movement unchanged.

## DAC, integrator and ADC load

- **ADC sampling error moved with the input.** A bare transmission gate on the 50 fF ADC capacitor left a sampling error of up to 15 mV that changed with level (about 0.9 % FS of INL). Cause: channel charge of the switch dumped unevenly onto HOLD. Fix: local gate drivers for sharp edges and half-size dummies on HOLD, now at most 1.9 mV at every corner.
- **Dummies drew charge from the wrong side.** Dummies that turned on while the main switch was still closing took their charge from IN. Fix: their gates are driven through a two-inverter delay.
- **A node named GND.** A dummy-gate node named GND was tied to ground by ngspice without a message. Fix: renamed.
- **Double wiring estimate on VOUT.** The column carried 20 fF on VOUT that repeated the Z wiring estimate inside rubec_integ, so the node came to 1.270 pF. Fix: the column's copy was removed.
- **Code edges coupled into the DAC's mirror gate.** With the first drawing the trimmed offset came to 26.7 nA at tt on the extracted DAC against 8.1 nA on the schematic (`make main`, the top bench at tt, before and with the drawn DAC). Cause: PG, the gate line that all 63 source units share, is a high-impedance node, and the code stubs ran beside it and the NB strap ran next to it, so each code step kicked PG and the kick lingered for microseconds while the SAR read the next bit. Fix: the layout script stacks the straps with PG between VDD tracks, flanks the code lines with VDD rails, keeps NB and PG apart by VSS tracks in the sink array, and turns the switches so that DUMP faces the code lines and no stub crosses OUT. Each code line now couples at most 1.9 fF to PG.
- **A reset too slow for a short reset.** The first-cut reset switch (NMOS 0.5/0.6 um, PMOS 0.8/0.5 um) had a time constant near 10 ns at tt, so a 25 ns reset after a full-scale window would leave about e^-2.5, 8 %, of the swing (estimated from that time constant, not run). Fix: the NMOS, which carries the current near VREF, went to 3/0.6 um (1.2 kOhm at tt, 2.1 kOhm at slow_hot), and the PMOS to 8.5/0.5 um so its overlap charge cancels the NMOS channel charge. Half-size dummies were tried and dropped: a dummy is on while the switch is open and loses its channel partway through the swing, which took 8 fF off the node below about 1.3 V and cost about 0.3 % FS of INL. The MIM went from 27.44 to 27.38 um square for the switch's added junctions.
- **The trim range fell short when hot.** On the drawn bias and DAC the range read 0.730 µA at slow_hot against at least 0.75 (0.773 µA at tt), which the trim_range row did not show while it was held at tt alone. Cause: XMB2, the 0.705/4 µm reference beside XMB1's 2.5 µm fingers, ran 10 % above its W/L ratio from the narrow-width shift of its threshold, and that excess fell with temperature. On a flat IB2 the step fell 3.6 % from 0 to 85 C (24.45 nA at slow_cold, 23.41 nA at slow_hot), and code 32 sat only 4 nA above zero, so the positive side's 31 steps bound. Fix: XMB2 is one 1.75/8.82 µm finger, whose ratio to XMB1 follows W/L from 1.4 µm up and moves 0.1 % from 0 to 85 C, and the four output sinks are 10.05 µm long against 10 µm, so code 32 gives 8 to 15 nA, about half a step, and each side holds about 31.5 steps. A first cut (XMB2 1.75/8.85 µm, sinks 10.1 µm) met the four corners with 0.762 µA but read 0.746 µA at the crossing ff_wcs_hot (`signoff sim sweeps/crossings.toml dac`). The range is now 0.761 to 0.784 µA over the four corners, with a 24.91 nA step at tt. The step no longer falls with the raw offset, so the budget's drift term rose from 21 to 24 nA at tt.

## Benches and tools

- **Bitline current a million times too small.** The first inl run integrated nothing, because the stimulus already gives the current in amperes and the deck scaled it again by 1e-6. Fix: the scale was removed from the B source.
- **`.tran` with a parameter inside `.control`** gave "TSTOP invalid". Fix: `.tran` stands in the netlist and the control block calls `run`.
- **`>` in `let`** is read as an output redirect inside `.control`. Fix: `gt`.
- **Measured vectors lost between analyses.** Results kept in vectors disappeared when the next `op` or `dc` made a new plot. Fix: each result is copied to a variable or computed in the plot that holds it.
- **`.noise` after a control-block `save`** aborted with "no data saved". Fix: the noise analysis runs first.
- **`$ROOT` in a bare ngspice run.** Outside signoff, `$ROOT` in d_cosim's sim_args is lowered to `$root` and Icarus cannot open the file, yet the run goes on with every logic output at 0 and exits 0. Fix: signoff substitutes the path itself; a bare run needs a link named `$root` in its folder.
- **d_cosim delay of 10 ps** gave "impossible delay" warnings. Fix: 100 ps.
- **Plot script without its package.** `python3 doc/plots.py` failed on a new machine twice over: matplotlib was not in requirements.txt, and run as a script from the root it did not find the rubec package, since Python puts doc/ on the path. Fix: requirements.txt lists matplotlib, and the script puts the project's root on its path and writes into doc/plots/ from there.

## Whole circuit

- **Untrimmed offset read as -676 nA.** The first top run measured the MSB step at code 32 as -676 nA, while the trimmed circuit at the same code read +10 nA. Cause: the DAC's reference, 0.4 uA into about 5 pF of unit gates, had not settled when the trim began 6.5 us after power-up (its code-32 current was 384 nA off at 8 us). A reference at four times the current with matching mirror fingers still took about 10 us, so the circuit was kept and the start-up sequence changed. Fix: rst_n is released 20 us after power-up, which the datasheet states, and the trim's first step now reads +6 nA at tt.
- **Operating point by gmin stepping.** At tt the top bench's operating point needed dynamic gmin stepping. Cause: the bench held VY, VREF and VCMP at their levels while both supplies were still at zero at t = 0, which forward-biased the wells and left the unpowered latches and the ADC's hold node to gmin. Fix: the references ramp with the supplies, so at t = 0 every node sits at zero and the operating point converges directly at every corner.
- **No solution during power-up at fast_cold.** With the extracted conveyor the top bench stopped at 0.50 us of the fast_cold run with "timestep too small", at VDD 1.8 V. Cause: the level shifters' cross-coupled latches sit balanced while both supplies ramp, until VDDL lifts their inputs, and there the circuit matrix is near singular; the D lines then snap by 2.2 V within a nanosecond. The mismatch samples at the same corner ran through. Fix: the top bench sets `.option rshunt=1e12`, a 1 TOhm shunt on every node, with which the run completes; at tt it moved the trimmed offset from 8.50 to 8.84 nA and the end-of-window error from 10.3375 to 10.3411 % FS (`make main` on 4defe5a against the same deck run with the shunt, extracted conveyor and DAC).
- **Edges measured against a supply of zero.** The top bench first normalised the reset gate to v(vdd), which is zero at the start of the power-up ramp, so every measure failed with a division error. Fix: the edges are read against VDD measured once it is up.

## Logic and model

- **A start late in a trim began a second trim.** The Icarus bench found that a start rising in the last two cycles of a trim, while busy was still high, began a new trim once the first had ended (start at 28.4 us into the trim gave a new trim at 31 us). Cause: the edge detector looks at the synchroniser's later stages, which still held the rise two cycles after busy fell. Fix: both later stages are held high while busy, so a rise is seen only when start rises while idle. A start 0.25 us after done still begins on the third clock edge. The top bench raises start once, so its figures did not move.
- **The model missed the ADC's sampling by 3 mV.** The first model put the end of the window a fixed delay after the ADC switch's gate edge, taken as the mean of two test windows, and came out 3 mV above the column at both -8 and +8 uA at tt (0.39 % FS). Cause: the switch stops tracking earlier at a high level, where its NMOS turns off first, and leaves a pedestal of its own (-2.6 mV at tt). The mean delay hid both. Fix: the model takes the pedestal from a still window and the delay at each end of the swing from the test windows, and moves the sampling by the delay at the level that VOUT reaches. The agreement went to 0.045 % FS at tt.
- **Node capacitance as two numbers.** With one C for each direction of the swing the model's INL came to 0.06 % FS at tt against 0.22 % FS from the inl bench. Cause: the junctions on the node make C change with the voltage. Fix: the model reads a charge curve of the node, measured with a 9.5 uA test current in both directions, which took its INL to 0.165 % FS at tt.
- **The model disagreed with the column under mismatch.** Run over ten mismatch samples at tt, the model missed the column by up to 4.7 % FS, by an amount that followed the sample's offset (`make mismatch` on fc4614d), while it agreed within 0.08 % FS without mismatch. Cause: ngspice draws each device's mismatch in the order in which the deck instantiates it, and the column deck placed the ADC load ahead of the column, so the same seed gave the conveyor other devices' draws than in the DC, step and noise decks. The model's offset then came from one conveyor and the column's from another. Fix: the column is the first instance of its deck, as the bias, conveyor and DAC are in the other decks. The agreement over the same ten samples is now 0.04 to 0.05 % FS.
- **A planted fault's layout build failed.** In the signoff run on 2273455 the fault that narrows MNM2 could not be judged, because its `make layout` stopped in the kit's PCell library with a missing /tmp/via_stack_code_pre.py. Cause: signoff builds the two layout faults at once, and the library writes and deletes fixed file names in the temporary folder as it loads. Fix: the layout script gives each build a temporary folder of its own; two builds at once then both completed.
- **Sign-off over its 30 minutes.** The same run took 2272 s for the whole of `.ci/run` on 8 cores, 2194 s of it the spec check of signoff/rubec.toml. Cause: the model, rtl and flow benches came on top of a run near its limit, and the last runs to start were the DAC settling bench's 1 ms ramps (8.5 minutes each at a 20 ns step cap) and the recovery bench. Fix: the top and recovery benches run on KLU, the top bench with a 50 ns step cap, and the DAC settling bench's cap follows its ramp; each change was compared at tt first, and the next signoff run compares every value (README).

## Over mismatch and temperature

- **Three inl samples started from ngspice's ramp.** At slow_cold, three of ten mismatch samples of the inl bench read 1.46 to 1.68 % FS where the other seven read 0.21 to 0.42 % FS. Cause: from ngspice's all-zero first guess, Newton, gmin stepping and source stepping all failed to find the comparator's precharged state, so ngspice fell back to its transient ramp, which stopped with the DAC's unit gate PG at 2.58 V instead of 2.00 V (sample 7, with the ADC load then placed ahead of the column). The trim current was then still waking through the 12 us of windows, and the windows ran from -10 to +10 uA, so the wake bent the line. The circuit has one state there: with the clock low the StrongARM's four internal nodes sit at VDD. Fix: the inl bench gives those four nodes as a start hint (`.nodeset ... = {vdd}`), with which sample 7's operating point converged by dynamic gmin stepping, and prints `op_fallback` from its own log and `dac_gate_drift_mv`, how far PG moves across the windows. All ten samples then converged (PG moved 0.015 to 0.017 mV). The comparator bench, also run with samples, was read at 20 samples of slow_hot and none fell back.
- **A drift bench through the level shifters.** The first drift bench swept the 64 codes through the column's code shifters, whose latches flip at most codes, so 96 of its 128 DC points needed gmin stepping and a run took 6 CPU minutes, 3 hours of CPU for 30 samples. Fix: the bench drives the DAC's code lines at the shifters' output levels and holds Z at VREF, as the dc bench does, with bias, conveyor and DAC placed as in rubec_top so that the draws match. A run takes 16 s and gave the same offset at tt (5.8945 nA both ways).
- **Mirror sizing traded INL for drift.** With the DAC fed from the loop current, one trim drifted by up to 51.9 nA from 0 to 85 C at ff, 3.6 V (ten samples, extracted). Lowering the raw offset through the mirrors was tried three times, on the schematic conveyor (ten samples at fast_cold for the drift, the inl bench at slow_cold): the mirrors at half their W/L and the same 40 um2 (drift 47.7 nA against 59.3 nA for the unchanged schematic, INL 0.406 against 0.337 % FS); at 1.5 times the area and the same W/L (36.6 nA, INL 0.382 % FS, and one of ten samples at 0.547 % FS); and both (42.1 nA, INL 0.481 % FS). Each bigger or slower mirror gate adds lag that changes with amplitude, which is INL. Cause of the drift itself: the raw offset is IQ times the mirrors' gm/Id times their Vth mismatch, and from 0 to 85 C IQ rises with the loop current by 20 % while gm/Id falls by about as much, so the offset moves by 1 to 4 %; the DAC step, a copy of the loop current, rose by 13 to 15 %. Fix: the mirrors are kept, and the bias feeds the DAC through a degenerated mirror whose ratio is rhigh over rppd, so the DAC step falls by 5 % from 0 to 85 C, close to the offset (see the datasheet). The worst of ten samples at each of tt, ss 3.0 V and ff 3.6 V went to 22.8, 20.0 and 20.4 nA with an exact comparator, and to 28.2, 35.9 and 29.0 nA over every code that a comparator within 22 mV of its reference could leave (extracted conveyor and DAC, schematic bias, signoff run on e7645bc).
- **Sign-off at the edge of its 30 minutes with the new rows.** `.ci/run` on 5d0100c took 1768 s on 8 cores, 1225 s of it the spec check and 492 s the three faults of signoff/rubec.toml. Cause: the model bench then ran the inl deck too, and the planted mirror-width fault reruns the model's row at every corner, so each of those runs took about six minutes. Fix: the inl run moved into a bench of its own (model_and_inl, the model bench with `--inl`), which only the model_inl_agreement row reads, and the top bench's trim phase went from trtol 7 to 20 (every code held, offsets within 0.08 nA at the four corners). The next run, on e7645bc, took 1477 s (spec 1125 s, faults 303 s).
- **The model's column deck started from the ramp in one sample.** In `make mismatch` on e7645bc the model missed the column by 6.84 % FS at slow_cold sample 8, where every other sample agreed within 0.04 % FS. Cause: the column deck of the model bench holds the comparator too, and its operating point fell back to ngspice's transient ramp as the inl bench's had, so the DAC was still waking through the windows and the offset read 37.5 nA. Fix: the column deck gets the same start hint and the model bench prints column_op_fallback, which a row of signoff/rubec.toml (model_start) and one of the mismatch sweep hold at zero. The slow_cold samples were run again (see the datasheet).

## Window end and hold

- **The steering pair set the INL.** The first steering pair, NMOS 1.5 µm and PMOS 3 µm wide, read 0.245 % FS of INL at tt on the schematic conveyor, where ideal switches in the same place read 0.127 % FS (inl bench, `signoff sim` on the development tree). Cause: as the pair opens, its channel charge and the level at which each half stops conducting move the window's end with VOUT, so the error bends with the input. Sizes were then compared on the inl bench at slow_cold, the corner with the largest INL: 0.6/1.2 µm read 0.256 % FS, 1.2/1.2 µm 0.282, 0.45/0.9 µm 0.267, 0.6/2.4 µm 0.245, 0.6/3.6 µm 0.253, 0.6/4.8 µm 0.268, 0.45/2.4 µm 0.235 and 0.3/2.4 µm 0.222 % FS. The PMOS-heavy pairs that were best there read 0.335 % FS at fast_cold (0.45/2.4 µm), against 0.287 % FS for 0.6/1.2 µm, and 0.3/0.6 µm read 0.192 % FS at tt against 0.172. Fix: 0.6/1.2 µm, the best of those over the four corners.
- **Dummies on VOUT made it worse.** Half-size dummies on VOUT, switched on after the pair opens, read 0.357 % FS at tt against 0.172 without them. Cause: not pinned down by a run of its own. Half-size dummies cancel an even split of the channel charge, and Z, a current source with about 60 fF, is not VOUT's 1.25 pF, so the split is not even and moves with the level. Fix: no dummies.
- **Sharper gate edges made it worse.** Local inverters that give the pair's gates edges of about 0.05 ns read 0.258 % FS at tt and 0.303 % FS at slow_cold, against 0.172 and 0.256 % FS with the shifter's own edges. Cause: not pinned down by a run of its own. A sharper edge leaves the channel charge less time to flow back through the closing pair, which fits the sign. Fix: the pair is driven straight from the hold shifter, as the reset switch is from its own, which also times both ends of the window alike.
- **The ADC load's pedestal bends with the level on a still node.** At fast_cold the held VOUT read 8 ns after the window's end has an INL of 0.128 % FS, and HOLD read after the ADC's switch opens 0.335 % FS (pair 0.45/2.4 µm, schematic conveyor). Cause: HOLD less VOUT before the opening moves from −1.9 to −5.8 mV over the swing, with its largest step near −4 µA, because the ADC's own transmission gate leaves a pedestal that depends on the level. The slewing error of the old sampling partly cancelled it there. Not fixed: the ADC load is the bench's and stays as it is, so the inl bench still reads it. It is the cause of the fast_cold figure in the datasheet.
- **The comparator's floating tail sets the hold.** With −10 µA, VOUT at 2.17 V rose by 0.36 mV over 2 µs of hold at fast_cold (0.045 % FS against the 0.05 % FS row), and by 0.002 mV with the comparator's input tied to VCMP instead. At ff, 85 C the hold bench read 0.057 % FS at 3.0 and at 3.6 V. Cause: while the clock is low the StrongARM's tail floats, and with VOUT above VCMP the input device charges it in weak inversion for microseconds after VOUT stops, so the device's gate charge pulls VOUT along. A PMOS that precharged the tail to VDD with the other internal nodes was tried. It held VOUT within 0.0019 % FS at fast_cold and 0.0092 % FS at ff, 85 C, 3.6 V, and took the INL at fast_cold from 0.314 to 0.286 % FS. It also raised the kickback from 5.2 to 8.9 mV to 9.8 to 15.8 mV over the corners (comp bench, nominal), and with the drift row's band widened to cover it (31 mV), tt sample 4 of the drift row read 50.16 nA against 50 nA. Not kept: the hold row is met at every corner without it. The hold at ff, 85 C is listed in signoff/pending, and the design review gives the fix that would keep the kickback.
- **The drift row's band missed the kickback at fast_cold.** The drift post took the comparator's kickback as 7 mV, its tt figure, but the comp bench reads 8.9 mV at fast_cold (5.2 to 6.8 mV at the other corners). Fix: the band is 9 mV plus three sigma of the 5 mV limit, 24 mV in all, so the row is stricter than before. On the ten samples of each corner its worst went from 40.5 to 42.0 nA at tt.
- **A spine line met another.** With the dump followers drawn, the conveyor's layout stopped with "spine lines of VSS and VDD meet". Cause: the two supplies shared one spine column, VSS reached only from the NMOS rows at the bottom and VDD only from the PMOS rows at the top, and the followers' drains now take VDD from an NMOS row and VSS from a PMOS row. Fix: each supply has a column of its own.
- **The hold bench's edges read against an unsaved supply.** The first hold run failed every measure, because the deck normalised the hold gate to v(vdd), which it had not saved. Fix: the deck saves v(vdd).
- **Sign-off over its 30 minutes again.** `.ci/run` on 48f7093 took 2180 s on 8 cores, 1651 s of it the spec check and 460 s the faults, although the top bench's runs were 16 to 17 % shorter. Cause: the hold bench came on top, the inl deck and the model's column deck gained an edge in every window, and the model bench with the inl deck, about 7 minutes a corner, started last, because signoff started the runs in the order of their rows and its row was the last. The mirror-width fault's model runs also went two at a time. Fix: the model bench runs its column deck and the inl deck beside its block decks (at tt 184 s against 404 s, every figure the same), and the rows with the longest runs come first. `.ci/run` on a383246 took 1800 s (spec 1408 s, faults 336 s), with the same values.csv.

## Drawing the rest of the column

- **Thin gates without a contact.** The first down shifter failed LVS with INB open at both thin devices' gates, and DRC with M1.a at the same places. Cause: the shared gate bar spans the fingers it straps, and a 0.13 µm gate leaves no room for a contact, so the bar had none and a 0.13 µm strip of Metal1. Fix: a bar shorter than 0.48 µm reaches past its finger on both sides. Thick devices, whose gates are at least 0.5 µm, are drawn as before.
- **Ideal capacitors in a drawn cell.** LVS of the up shifter refused the schematic's CLAT and CLATB, its wiring estimates on the latch nodes. Fix: every drawn cell's estimates are gone from its schematic. The wires between cells, which no cell holds, are estimated in spice/rubec_column.sp (X, Z and VOUT).
- **Thick oxide round thin rows.** With the thin NMOS of a shifter in the thick NMOS's ring, DRC found TGO.a (the oxide's hole 0.25 µm from the ring's Activ, against 0.27), TGO.e (two groups' oxide 0.4 µm apart, against 0.86) and NW.f1 (a well 0.6 µm from a P+ tie, against 0.62). Fix: the hole is inset 0.3 µm from its row's ends, each group's oxide reaches halfway across the gap to the next so that stacked groups merge, and the gap is 1.5 µm.
- **The up shifter drawn in rows was slow.** Drawn with the conveyor's rows, rings and spine, the up shifter took 1,340 µm², and its 105 fF of wiring (20 fF on LAT, 23 fF on OUT_PRE) made it 5.58 ns slow at slow_hot, against 2.09 ns on the schematic. Splitting each latch half into a row of its own cut that to 959 µm², 86 fF and 4.17 ns. Fix: it is drawn like a standard cell, with tie rails instead of rings and each drain meeting its partner across one channel, at 207 µm², 11.7 fF and 1.91 ns.
- **Resistor segments too close.** The bias's resistors, drawn as straight segments 0.4 µm apart, broke pSD.b and EXTB.b 105 times. Cause: each segment's implant and EXTBlock reach 0.18 to 0.2 µm past its poly, so neighbours left a notch. Fix: 0.3 µm apart, where they merge.
- **A device current that the extracted netlist cannot name.** The startup bench read the reference diode's current as `@n.xbias.xmn1...[ids]`, and on the drawn bias every run failed, because the extracted devices are numbered. Fix: the bench reads IB1, the diode's 1:1 copy, and IB2 through zero sources. The start-up pull-up's own current is no longer printed; the 0.64 µA at fast_cold in the datasheet is the schematic's.
- **Segment heads lowered the bias.** Drawn as four, ten and four straight segments, the bias gave 1.5 % less loop current and 2.2 % less IB2 at tt (4.958 and 4.901 µA against 5.036 and 5.014), so the trim range fell to 0.751 µA against its 0.75 µA row. Cause: each segment adds two contact heads, about 25 Ω each on a 1 µm rppd. Fix: the schematic holds the same segments as the layout, and the rppd segments are shortened to 19.55 and 19.24 µm, which gives 5.034 and 5.014 µA.
- **A port reached at one height.** The bias's layout stopped with "port IB1 has no room for its label", because IB1 meets the spine at one track. Fix: a port's spine line grows upward to hold its label.
- **The DAC's unit sigma looked small on twenty seeds.** At L 10 µm the source unit read a sigma that left room for a smaller unit over seeds 1 to 20, and 1.8 % over sixty seeds. Fix: L 15 µm, 1.6 % at fast_cold, which puts the worst DNL over ten samples of every corner at 0.21 LSB and over forty more at fast_cold at 0.30 LSB.
- **A stale generator in the folded DAC.** The first LVS of the folded DAC failed on the sinks, W 4/L 20 µm in the netlist against W 2/L 10 µm drawn. Cause: the generator's constants had not followed the layout. Fix: one sink unit of W 1/L 10 µm in both.
- **A floating source unit and a PG short.** Two LVS runs of the folded DAC failed: a unit's source floated because a shared track started at the first contact found rather than the leftmost, and PG met VDD where XMB5's drain, moved to the row's left end, put PG and VDD strips at the same x on interleaved levels. Fix: tracks start at the leftmost contact, and a net that one row alone uses takes its level on that row's side.
- **Code steps coupled into OUT.** A code step moved the DAC's output current by 0.7 nA across the 2 µs that follows, against 0.23 nA on the old DAC, because the MID and DUMP tracks ran beside NB and PG. Fix: the dump diodes sit next to the spine, a VSS track runs between the quiet and the moving tracks, and a second VDD rail flanks PG. It is now 0.37 to 0.49 nA.
- **No sum in ngspice's control language.** The first DNL bench stopped on `sum()`. Fix: the bench counts the negative steps as the length of the step vector times the mean of a 0/1 vector.
- **The integrator's OUT wiring.** The first placement put 21.4 fF of wiring on OUT, where every femtofarad is gain. Fix: OUT takes the lowest track level of both rows with an empty level above it, and the last spine column with an empty column beside it, next to the MIM: 13.0 fF, of which about 5.4 fF is the MIM's own edge to the substrate and to its bottom plate.
- **The drawn reset's pedestal.** The extracted integrator's pedestal is about 1.2 mV more negative than the schematic's (−2.69 mV at fast_cold against the 4 mV row). Drawing the reset pair as single fingers was tried first and gave −2.98 mV in a cell 16 % larger. Cause: the extracted devices carry pre_layout=0, which shortens the PMOS overlap that cancels the NMOS channel charge in the schematic. Not changed: the row holds with 1.3 mV to spare.
- **Via stacks and the grid.** The kit's via_stack PCell stopped with a TypeError on via counts given as strings, and KLayout's DRC then failed its 5 nm grid check on the OUT stack and port labels placed at span midpoints on a 2.5 nm grid. Fix: integer counts, and span ends snapped so that their midpoints fall on the grid.
- **The comparator drawn in rows.** Drawn with the conveyor's rows, rings and spine, the comparator took 5,093 µm² and put 90 fF of wiring on each latch node (the schematic's estimate was 2 fF) and 61 fF on DP and DN. Its first drawing also gave XP 39.6 fF and XN 45.6 fF, because each net's track ran from its first contact to its own spine line and the outer side's wires were longer, and moved the trip point at tt from +6.5 to −14 mV. Fix: it is drawn like a standard cell, one half drawn and turned by 180 degrees about the centre, so that every net of the XP side has an exact twin on the XN side. It is now 466 µm², with 10.8 fF on each latch node, 9.2 fF on DP and DN, and trip points within 0.34 mV of the schematic's.
- **Cross-coupled pairs only point-symmetric.** In the first compact comparator each cross-coupled device sat in its own half, so a gradient across the cell was not cancelled. Fix: XM3 to XM6 are four units each, A B B A in each half and B A A B in the turned one, which added 148 µm² and 4.9 fF to each latch node.
- **A lopsided set-reset latch.** With the SR latch drawn once and not turned, DN and XN carried 0.017 and 0.012 fF more than DP and XP, which pulled the trip point at tt down by 0.4 mV. Single-capacitor runs at tt gave about 13.5 mV/fF on DN, 8.3 mV/fF on XN and 14.6 mV/fF from INP to DP. Fix: each NOR is drawn in its own half and turned with it.
- **CLK beside the latch nodes.** The CLK line at the centre ran 0.25 µm from the XP and XN lines, 1.6 fF each. Fix: XP and XN lines at ±0.6 µm, 1.06 fF.
- **nBuLay between two wells.** Two separate ntaps about 1 µm apart broke NBL.b (1.5 µm). Fix: the ntaps abut, so their nBuLay is one.
