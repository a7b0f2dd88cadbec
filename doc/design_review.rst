RUBEC design review
===================

The plan was reviewed against the specification before design work, by hand arithmetic and without simulation. Each finding below changed the plan. The last column names the test or run in this repository that shows the case, or says plainly that its part is not built yet. Its figures come from the signoff run on e7645bc, with the conveyor and the DAC extracted, unless a figure says otherwise. That run came before the column ended its own window, and the last section's figures come from the run on 48f7093 that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - Level shifters with their gates at Y put MN1's source near 0.7 V and MN3's at X = 1.5 V, both bulks on VSS. Body effect lifts MN3's threshold by about 0.16 V, so IQ falls to 0.1 to 0.3 of IB, the X pole with 0.5 pF drops near 5 MHz and X moves about 240 mV.
     - Blocks bandwidth and x_swing at every corner
     - MN1 and MP2 are diode-connected with their sources at Y, fed by IB sources, so each follower and its shifter sit at nearly the same source voltage and the body effect cancels.
     - x_swing at most 58.3 mV and bandwidth at least 33.3 MHz at all four corners in ``signoff run`` (dc and ac benches, extracted).
   * - 2
     - An NMOS-only ADC switch cuts off near VOUT = 1.8 V at slow_cold, so from about -4 uA the 50 fF is left behind (1.1 to 1.6 % FS of INL), and a 0 uA window after a -8 uA one starts 25 mV off because the ADC capacitor is never reset.
     - Blocks inl at the slow corners, function and model_agreement
     - The ADC load is an hv transmission gate, closed from the start of each reset to the end of the window, and INL is read from the ADC capacitor after it opens.
     - inl bench at slow_cold (0.318 % FS, extracted); top bench windows in the order -8, 0, +8 uA; the recovery bench, whose 0 uA window after a +20 uA window changes by at most 0.054 % FS with a 25 ns reset.
   * - 3
     - When the current steps at the window's start each mirror side loses C times its change of Vgs, which grows on one side and shrinks on the other, so the lost charge is not a pure gain error (about 0.3 % FS of bow with 40 um^2 mirrors).
     - Blocks inl
     - The current steps at each window's start in the inl and top benches, and the error budget carries the lag that changes with amplitude as its own INL term.
     - inl bench with stepped windows (at most 0.318 % FS, extracted); ``python3 -m rubec.budget`` lag term, which also picks IQ = 1.5 IB for it. The model bench's step runs at +-2 and +-8 uA at every corner: the lag falls from 6.78 and 6.79 % at -2 and +2 uA to 6.66 and 6.69 % at -8 and +8 uA at tt, and by at most 0.26 % of the charge over the corners (slow_cold), so the bow is smaller than the 0.3 % FS feared.
   * - 4
     - A pointwise gain Iz/Ix counts offset at small inputs (a 1 % N/P difference gives 1.05 or 0.95 at +-1 uA), and a 10 MOhm bitline resistance returned to VSS adds 150 nA.
     - Blocks gain_min and gain_max, corrupts offset_raw_na
     - Gain is (Iz(Ix) - Iz(0))/Ix over the 20 nonzero points. The bitline source and its 10 MOhm return to VY.
     - dc bench; the bitline model of every bench returns to VY.
   * - 5
     - Keeping a bit while VOUT > VREF ends the search on the largest code whose net current is still negative, so the residual lies in (-25, 0] nA and the worst seed nears 42 nA at slow_hot.
     - Degrades the trimmed_offset margin
     - The comparator reference is VREF - 20 mV from the bench, half an LSB over 2 us, which centres the residual on zero.
     - top bench at tt, slow_hot and fast_cold with 10 seeds each (worst 14.3 nA, extracted). The Icarus testbench (tb/rubec_trim_tb.sv, rows logic_failures and logic_checks) checks the final code against an independent calculation over offsets of both signs that reach every code from 0 to 63, with the comparator's offset drawn for each trim: 2133 checks, none failed.
   * - 6
     - At cap wcs the MIM alone is 1.375 pF and the node 1.48 pF, a gain of -15.5 % against 1.25 pF, so with the slow-corner lag the error reaches 20 to 21.5 % FS.
     - Blocks function at slow_hot and slow_cold
     - The MIM is sized so that the node totals 1.25 pF at tt with its loads, and the ideal output uses C measured in each deck from a bench current into a copy of the MIM and the ADC capacitor.
     - top bench at slow_hot and slow_cold (9.1 and 9.0 % FS, cnode_pf printed, extracted).
   * - 7
     - A model that leaves out the ADC's 50 fF, takes one time constant from the ac bench and ignores the skew of int_rst cannot agree within 1 % FS.
     - Blocks model_agreement
     - The model takes the node's charge curve measured on the whole column, the charge lost for each sign and amplitude from step runs, and the window timed at the reset switch's gate. Building it showed one more term of the same size: the ADC switch's sampling error, which the model first took as a delay and a pedestal and now takes as a curve against the level of VOUT from the same column run (doc/design_failures.md, R12).
     - model bench at every corner, row model_agreement: 0.036, 0.015, 0.034 and 0.034 % FS at tt, slow_hot, fast_cold and slow_cold (limit 1 % FS, extracted).
   * - 8
     - Random N/P mirror mismatch bows the transfer curve by about 0.3 % FS per sigma, which the trim cannot remove and the inl row, run without mismatch, cannot see.
     - Gap in verification
     - The model reports the INL from mismatch. The mismatch is taken from seeded runs of the model bench's own block decks rather than from the top bench's, so that each sample's DC transfer carries its N/P mirror difference into the model. No limit changes.
     - ``make mismatch`` on e7645bc (slow_cold again on ff53920), ten samples at each corner, which now runs the inl deck too: the transistors' INL is at most 0.356, 0.434, 0.308 and 0.496 % FS at tt, slow_hot, fast_cold and slow_cold (sigma 0.037 to 0.071 % FS), and the model's over 201 inputs at most 0.354, 0.460, 0.282 and 0.557 % FS. The model's worst sample at slow_cold is above 0.5 % FS, a listed miss of the sweep's own row that the datasheet reports. The row inl_mismatch holds the transistors' INL at ten samples of slow_cold in CI. An earlier run on f744afb, before the model took the sampling error as a curve, gave the model's INL at most 0.520 % FS.
   * - 9
     - A registered int_rst cannot make a 100 ns window from a 1 MHz clock.
     - Blocks every windowed row in normal mode
     - In normal mode int_rst is the inverse of win through gates alone.
     - top bench windows of 100 ns at every corner, cosimulated with the logic. The Icarus testbench places a 100 ns win pulse between two rising clock edges and checks that int_rst falls and rises with it, with no clock edge involved (row logic_failures, none failed).
   * - 10
     - A user who holds win high for exactly 100 ns lets the reset close about 3 ns before the ADC switch opens, because the shifter's delays differ, and the ADC keeps only about 60 % of the output.
     - Degrades every windowed output in the user's hands
     - The port table states that win must stay high until the ADC switch has opened, with margin, and the top bench holds win 20 ns past the ADC opening. The datasheet gives the win-to-reset delay at each corner.
     - top bench, which holds win 121 ns and prints win_delay_ns and reset_margin_ns (1.02 to 2.38 ns and 20.65 to 22.10 ns, extracted); the datasheet gives both at each corner.

Review of the first cut
-----------------------

The first cut (commit a8882fe) was reviewed as netlists and waveforms, with trial runs at corners beyond the locked four. Each case below has its fix and the run that shows it. Figures marked extracted come from runs with rubec_ccii and rubec_dac simulated from their extracted layout (capacitance only) and the other cells from their schematics; the signoff run named is the one that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - Noise at ff, 85 C, 3.6 V with bcs passives was 0.610 mV against 0.6 mV (0.587 mV at 3.0 V, 0.577 mV at ss, 85 C, 3.0 V with bcs passives), schematic, first cut. IB is a third above tt there, IQ/IB rises to 1.60 and the bcs MIM leaves the node at 1.07 pF.
     - Binding row missed at an allowed corner
     - The budget carries each corner's IB, IQ/IB and MIM. The mirrors went to W/L 18 and 5.8 at the same 40 um^2, so their gm/Id there falls from 10 to about 8, and the cascode diodes were lengthened to keep the mirrors' margin (doc/design_failures.md).
     - ``make crossings`` on a68ee95: 0.549 mV at ff, 85 C, 3.6 V (extracted), and 0.547 mV on e7645bc. Kept as the noise row of signoff/rubec_crossings.toml at ff, 85 C at 3.0 and 3.6 V and at ss, 85 C with bcs passives, run in CI.
   * - R2
     - The crossings of the ranges had not been run.
     - Corners not closed
     - Every short bench, the recovery bench and the top bench run once at seven crossings: ss, 0 C, 3.6 V; ff, 85 C at 3.0 and 3.6 V; ss MOS with bcs passives hot and cold; ff MOS with wcs passives hot and cold.
     - ``make crossings`` on a68ee95 (sweeps/crossings.toml, about 25 minutes on 5 cores): every row met at every crossing (extracted), with the DAC's range and step printed for reading (0.650 to 0.991 uA, 20.8 to 31.9 nA). Run again on e7645bc, with the DAC's reference flat over temperature: every row met, the step 22.9 to 25.2 nA, the recovery row at most 0.172 % FS. On 7611d4d, every cell drawn, the range holds as a row at every crossing (0.752 uA at worst) and every row is met; its table is in the datasheet.
   * - R3
     - The reset switch's time constant was about 10 ns at tt. Current during the reset parks VOUT off VREF, a short reset after a full-scale or overload window leaves a residue, and an ADC switch that closes after the reset opens shares its charge; no bench ran these and no rule was stated.
     - Every windowed output in a controller's hands
     - The reset NMOS went from 0.5/0.6 um to 3/0.6 um and the PMOS from 0.8/0.5 um to 8.5/0.5 um, so a 25 ns reset is eight time constants at slow_hot; the PMOS's overlap charge cancels the NMOS channel charge, and dummies were tried and dropped (doc/design_failures.md). The README's port table and the datasheet state the rules: current after the reset opens, a reset of at least 25 ns at every corner, the ADC switch closed before win rises.
     - recovery bench, a row of signoff/rubec.toml at every corner: at most 0.054 % FS at the four corners and 0.172 % FS at ff, 85 C, 3.0 V in ``make crossings`` on e7645bc (extracted, limit 0.5 % FS). At tt it prints a park of -13.9 and +11.9 mV at +10 and -10 uA, a pedestal of 0.02 mV, and 4.0 % FS lost by an ADC switch that closes 10 ns after the reset opens.
   * - R4
     - rst_n was stated as 20 us after power-up, measured at tt with a 1 us ramp; on a 1 ms ramp the trim would run at a dead supply. The power bench averaged at 10 to 12 us, before the DAC's reference settles.
     - Wrong figure, unclear rule
     - The wait counts from VDD passing 3.0 V: the top bench releases rst_n 18.7 us after that, and the trim's MSB step integrates from 22.5 us. The power bench reads at 40 to 42 us.
     - dac_settling row of signoff/rubec.toml, at every corner on 1 us and 1 ms ramps: at most 3.7 nA at slow_hot on a 1 us ramp (limit 5 nA, a fifth of an LSB; extracted DAC). power row: 180.6 uW at tt.
   * - R5
     - The dc and ac benches loaded X with the bitline model but not with the DAC's 95 drains.
     - Benches missed a load
     - rubec_dac at code 32 on X in both, as in the noise bench.
     - dc and ac benches at every corner: gain 0.9999 to 1.0002, X movement at most 58.3 mV, bandwidth at least 33.3 MHz (extracted).
   * - R6
     - The datasheet said that the start-up pull-up carries nothing once the loop runs.
     - Wrong statement
     - The datasheet gives its current.
     - startup bench, which prints pullup_ua: 0.64 uA at fast_cold, 3.6 V (schematic bias).
   * - R7
     - ``.tran 1n 56.8u`` made 1 ns the largest step, so a top run took 369 to 707 s and the signoff run 44 minutes on 8 cores.
     - CI over its 30-minute aim
     - Every transient bench sets its largest step, with the reason in the deck. The top bench's figures with a 10 ns step against 1 ns at a8882fe: end-of-window error 9.23104 against 9.23118 % FS at tt, 8.0903 against 8.09031 at slow_hot, 10.2143 against 10.2146 at fast_cold, 7.90862 against 7.9085 at slow_cold, offsets equal within 1e-4 nA; the inl bench with a 2 ns step gave 0.20927 against 0.2081 % FS at tt.
     - ``.ci/run`` on a clean clone of 4fd7647 took 1675 s on 8 cores. The model, rtl and flow benches and two more faults then took it to 2272 s on 2273455, so the top and recovery benches went to KLU, the top bench to a 50 ns cap and the DAC settling bench's cap to a 5000th of its ramp; on fb7a5bb ``.ci/run`` took 1617 s, of which 1374 s the spec check and 189 s the faults of signoff/rubec.toml, and every one of its 107 values was within 0.0013 nA and 0.0003 % FS of 2273455's. A last run on d18c679 printed the same values in 1375 s. On e7645bc, with four more rows and the top bench at a 200 ns cap and trtol 20 in its trim, ``.ci/run`` took 1477 s, 1125 s of it the spec check and 303 s its three faults (README).
   * - R8
     - doc/plots.py imports matplotlib, which requirements.txt did not list.
     - A new user's plot run fails
     - requirements.txt lists matplotlib.
     - ``python3 doc/plots.py`` then still failed on a clean clone, for a second cause: run as a script it did not find the rubec package. It now puts the project's root on its path. Run after ``pip install -r requirements.txt`` on a clean clone with an empty HOME, it drew doc/plots/inl.png from the signoff run on 4fd7647.
   * - R9
     - The top bench's operating point converged only by ngspice's fallback.
     - A figure may rest on an unsettled node
     - The bench held VY, VREF and VCMP at their levels while both supplies were at zero, which forward-biased the wells and left the unpowered latches and the ADC's hold node to gmin. The references now ramp with the supplies, so every node starts at zero.
     - The top bench's logs at the four corners carry no gmin or source stepping message. At fast_cold the transient then met the level shifters' balanced latches during the ramp, which the bench's 1 TOhm node shunt carries (doc/design_failures.md).

Review of the signed-off column
-------------------------------

The signed-off column (commit dfd8536) was run again beyond its own benches: the inl bench at ten mismatch samples of slow_cold, a DC search for each sample's trim code followed by a temperature change with the code held, the comparator at 100 samples, and a reading of the plan for an array of columns and a power-down. The first four findings are closed below. Figures come from the signoff run on e7645bc (conveyor and DAC extracted, the other cells from their schematics) unless a figure names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R10
     - At slow_cold, samples 7, 9 and 10 of ten of the inl bench failed gmin and source stepping, started from ngspice's own ramp, and read 1.46 to 1.68 % FS, while the DAC's reference needs about 20 us to wake.
     - A locked row that could pass or fail on the solver's start
     - The node without a settled state was the DAC's unit gate PG, which the transient fallback left at 2.58 V instead of 2.00 V in sample 7. The fallback itself came from the comparator: from an all-zero guess Newton could not find its precharged state, and giving the four internal nodes of the StrongARM (at VDD while the clock is low) as a start hint let dynamic gmin stepping converge. The circuit has one state there, so the circuit is unchanged and the inl deck gives that hint, as does the model's column deck since ``make mismatch`` showed the same fallback there in one sample (doc/design_failures.md); the top bench starts from a dead circuit and needs none, and the drift bench holds no comparator. The inl bench prints op_fallback from its own log and dac_gate_drift_mv, the top bench prints PG's movement from the MSB step to the trim's end, and the windows keep their order. With the start settled the inl bench's schedule was shortened (0.5 us first reset, 150 ns resets, 350 ns periods) and moved to KLU; the nominal INL at slow_cold moved from 0.31674 to 0.31723 % FS.
     - Rows inl_start (no fallback in any of ten samples at slow_cold), model_start (none at the four corners) and inl_mismatch (worst 0.496 % FS of ten samples, mean 0.345 and sigma 0.071 % FS, limit 0.5) in signoff/rubec.toml, with PG moving at most 0.017 mV across the windows. ``make mismatch`` runs the inl deck at ten samples of every corner (on e7645bc, its slow_cold samples again on ff53920 with the column deck's start hint). The comparator bench, also run with samples, fell back in none of 20 samples at slow_hot (``signoff sim ... comp --samples 20``).
   * - R11
     - With the code found at one end of the temperature range and held, ten samples read after a change to the other end gave up to 51.9 nA at ff, 3.6 V from 0 to 85 C, before the SAR's own residual.
     - The main figure held only at the trim's temperature
     - The drift bench (benches/drift.sp with rubec/drift_post.py) sweeps every code at 0 C and at 85 C on one mismatch draw and runs the SAR's decision on each sweep. It showed that the raw offset moves by only 1 to 4 % from 0 to 85 C, because IQ rises with the loop current as the mirrors' gm/Id falls, while the DAC step, a copy of the loop current, rose by 13 to 15 %. Three attempts to lower the raw offset through the mirrors cut the drift to 36.6 to 47.7 nA but raised the nominal INL at slow_cold by 0.05 to 0.14 % FS (doc/design_failures.md). The fix takes the loop's rise out of the DAC step: rubec_bias feeds IB2 through a degenerated mirror with rhigh on its input and rppd on its output, so IB2 is flat over temperature, and since R22 the DAC's own mirrors hold the step within 0.8 % from 0 to 85 C. The budget carries the drift as a term.
     - Row offset_drift at tt, slow_hot and fast_cold, ten samples each, with the worst code that a comparator within 22 mV of its reference could leave: worst of ten samples 28.2 nA at tt, 35.9 nA at ss 3.0 V and 29.0 nA at ff 3.6 V (22.8, 20.0 and 20.4 nA with an exact comparator) (limit 50 nA). ``make drift-logic`` on 2c35085: at ten samples of tt the DC search picked the logic's code or one above it (three of ten), and the DC offset at the logic's code lay within 4.6 nA of the logic's 1 us offset.
   * - R12
     - The model gave 0.07 % FS of INL at fast_cold against 0.22 % FS from the inl bench, and its mismatch sweep did not share the inl bench's draws.
     - The model could not stand in for long mismatch records
     - The missing term was the ADC switch's sampling error over the whole swing, which bends by about 2.4 mV at fast_cold. The model bench reads it as a curve from nine test windows and adds it at the level that VOUT reaches. The bench model_and_inl, the model bench with ``--inl``, also runs the inl deck itself, which places the column first as every block deck does, so the same seed gives the same devices the same draws (checked on six devices' delvto in every deck at two seeds).
     - Row model_inl_agreement at every corner: 0.015, 0.008, 0.021 and 0.039 % FS at tt, slow_hot, fast_cold and slow_cold (limit 0.1), with agree_pct at most 0.036 % FS. ``make mismatch`` (on e7645bc, its slow_cold samples again on ff53920 with the column deck's start hint): at most 0.076 % FS over ten samples of slow_cold.
   * - R13
     - ``make main`` needed the drawn cells, which only ``make layout`` made.
     - Set-up failed on a fresh machine
     - ``make main`` depends on the layout.
     - The README's set-up line and ``make main`` on a fresh clone of 2c35085 with an empty HOME: exit 0, the top bench at tt printed a function error of 10.342 % FS.
   * - R14
     - The trim DAC is 55,220 um2, 87 % of the drawn area.
     - Area far beyond what its matching needs
     - The DAC is folded to 9,298 um2. Each binary group's units share one drain node and one switch pair, where every unit had its own pair, and the source unit is 0.5/15 um (7.5 um2 against 15 um2), the smallest whose unit sigma (1.6 % at fast_cold) keeps the DNL well inside half an LSB. The 32 long sink units became four units of 1/10 um at the reference's current density, because their match only moves the code-32 current, which the trim absorbs. The 63 units lie in six columns of fourteen rows with every group common-centroid about the array's centre, and the switch pairs in a row below them. The smaller unit gate also wakes the reference sooner, so rst_n may be released 5.0 us after VDD passes 3.0 V instead of 18.7 us, and the top bench does so. The column, with every cell now drawn, is 22,084 um2 against 63,493 um2 for the conveyor and the old DAC alone.
     - Rows trim_dnl (worst DNL over ten mismatch samples at each corner, at most 0.5 LSB) and trim_monotonic of signoff/rubec_dac.toml: 0.306, 0.269, 0.329 and 0.317 LSB at tt, slow_hot, fast_cold and slow_cold, no falling step (``signoff run signoff/rubec_dac.toml`` on 7611d4d). In signoff/rubec.toml trim_range, trim_step and dac_settling read 0.761 uA (slow_hot), 24.91 nA and at most 2.13 nA on both ramps (signoff run on 7611d4d). Every cell extracted.
   * - R15
     - A VREF shared by many columns slows each column's reset.
     - Blocks the array mode when it is built
     - Not done in this cut, because the array mode is not built.
     - Open.
   * - R16
     - A power-down is not built; the start-up pull-up is always on and the DAC's reference wakes slowly.
     - Blocks the power-down mode when it is built
     - Not done in this cut, because the power-down mode is not built.
     - Open.

Review of the column over mismatch and temperature
--------------------------------------------------

The column signed off over mismatch and temperature (commit 1f84fe8) was run again from a clean clone and beyond its own benches: the inl bench at twenty new samples of slow_cold, the same bench with the ADC load's gate replaced by an ideal switch, the drift bench at twenty new samples of three corners, the top bench at six samples of tt and slow_cold, and the thermal noise of rhigh and rppd. Each finding below is answered in this cut, and a figure that stays short of its aim says so in its row. Figures come from the signoff run on 48f7093 that the README names unless a figure names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R17
     - Half of the INL came from the ADC load's gate opening on a node that still slewed. With an ideal switch in its place the nominal INL fell from 0.225, 0.316, 0.218 and 0.318 to 0.112, 0.088, 0.132 and 0.152 % FS at tt, slow_hot, fast_cold and slow_cold, and twenty new samples of slow_cold read up to 0.479 % FS.
     - The column's INL margin over mismatch was spent by a switch that it does not own
     - The column ends its own window. A steering pair in rubec_integ takes Z off VOUT into a dump node D when int_hold rises, so VOUT stands still before the ADC's gate opens 10 ns later. D is held near Y by a third pair of followers in the conveyor, driven from its own shifter nodes, with their drains on VDD and VSS, so the dumped current never reaches VREF or VY, which an array shares (R15). The pair is 0.6/1.2 µm, the best of eight sizings over the corners. The ADC load is unchanged. Its own pedestal still bends by about 2.3 mV over the swing at fast_cold on a still node, which the old slewing error had partly cancelled, so fast_cold is now the corner with the least margin (doc/design_failures.md, datasheet INL over mismatch).
     - Rows inl (0.170, 0.207, 0.314 and 0.220 % FS at tt, slow_hot, fast_cold and slow_cold) and inl_mismatch (worst 0.386 % FS of ten samples at slow_cold) in the signoff run on 48f7093. ``make mismatch`` on 99d65e5, SIGNOFF PASS: worst samples 0.283, 0.355, 0.444 and 0.456 % FS over 10, 20, 10 and 20 samples, means 0.225, 0.229, 0.334 and 0.287 % FS. The aims of 0.25 % FS nominal and 0.4 % FS worst are missed at fast_cold and slow_cold, listed in signoff/pending with the attempts in doc/design_failures.md.
   * - R18
     - A shared ADC could not take the columns in turn. The reset closed one shifter delay after win fell, so the ADC had to sample each column at the instant its window closed, and a column read 1 µs later gave VREF.
     - The specification's shared ADC could serve one column at a time
     - The logic gets an input clr and an output int_hold. In normal mode win high integrates, win low with clr high resets and win low with clr low holds, all by gates. The trim keeps int_hold low and is unchanged. The README's port table gives the rules: clr high for at least 25 ns before win rises, clr falling while win is high, and the ADC free to sample from 10 ns after win falls until clr rises. The hold is limited by the comparator's floating tail, which pulls a held VOUT at 2.17 V up by up to 0.36 mV in 2 µs. A precharged tail cured that but raised the kickback from 5 to 9 mV to 10 to 16 mV, past what the drift row could hold, so it was not kept. At ff, 85 C the hold reads 0.057 % FS, listed in signoff/pending.
     - Row hold at every corner: 0.041, 0.041, 0.045 and 0.024 % FS (at most 0.05). Row recovery with 25 ns resets and 20 ns holds: at most 0.054 % FS. The Icarus testbench (2592 checks, 0 failures), the reset test and the routed flow (slack 0.297 and 0.124 ns). All in the signoff run on 48f7093. The hold at ff, 85 C, 0.057 % FS, was listed in signoff/pending. With every cell drawn (signoff run on 0db6d1f) the row reads 0.031, 0.032, 0.0006 and 0.0001 % FS, and at ff, 85 C the hold bench reads 0.042 % FS at 3.6 V and at 3.0 V (``signoff sim sweeps/crossings.toml hold`` on 0db6d1f, outside CI), so that line left signoff/pending. The README's sampling rule now counts from the hold gate, which closes at most 2.4 ns after win falls: the ADC may sample from 12.5 ns after win falls.
   * - R19
     - The locked reasons for trim_range and trim_step said that the DAC step scales with the shared bias current, which R11's fix made untrue.
     - A locked reason that no longer held
     - The lock now says that away from typical the step is judged by the trim's result, trimmed_offset; trim_range binds at every corner (R22). signoff/rubec.limits.toml is an exact copy of it.
     - The lock check of ``signoff run`` in ``.ci/run`` (48f7093, PASS).
   * - R20
     - The mismatch sweep's row model_inl_mismatch failed at one slow_cold sample, and signoff/pending did not say so.
     - An unmet figure off the list
     - Every figure of ``make mismatch`` or ``make crossings`` that misses stands in signoff/pending's comments with its figure and run, beside the stretch row.
     - ``.ci/run`` prints signoff/pending. Its comments now hold the hold's miss at the fast hot crossings and the INL aims that are not met. ``make mismatch`` on 99d65e5 missed no row of its own.
   * - R21
     - ``.ci/run`` took about 1770 s on 8 cores on a clean clone, before five more cells are drawn.
     - CI at the edge of its 30-minute aim
     - The top bench's trtol follows the phase: 1 for the power-up and across each window's edges and its hold, 20 for the MSB step and the offset, and 500 through the rest of the trim with 100 around each of the comparator's decisions. Run beside the old schedule on the new deck, every printed figure was the same to the last printed digit at the four corners, and each run took 16 to 17 % less wall time on a loaded machine. On the old deck the same schedule took 25 to 28 % fewer iterations. The hold bench and the longer inl and model decks then took more than that back, so the model bench now runs its column and inl decks beside its block decks (the same figures at tt, 184 s against 404 s), and the rows with the longest runs start first, because signoff started the runs in the order of their rows and the model bench with the inl deck had run alone at the end.
     - ``.ci/run`` on clean clones with an empty HOME and 8 cores: 2180 s on 48f7093 (spec 1651 s, faults 460 s), then 1800 s on a383246 (spec 1408 s, faults 336 s), both SIGNOFF PASS on all four configurations with the same values.csv. On c718ef6 it took 1847 s (spec 1389 s, faults 400 s) with the same values.csv. CI sits at or just above its 30 minutes, so the room for five more drawn cells is not won here: the hold bench and the steering's extra edges in the inl and model decks took what the top bench gave back. With every cell drawn, ``.ci/run`` on 0db6d1f took 1523 s (spec 999 s, faults 292 s, the eight other configurations about 160 s), and on b49b90e, with the same circuit and figures, 1405 s: the folded DAC's reference wakes sooner, so the top bench starts the trim 13.7 us earlier and its runs are about a third shorter.
   * - R22
     - Trim DAC range 0.730 uA at slow_hot, under 0.75.
     - A locked row missed
     - XMB2 widened to 1.75/8.82 um so the step holds over temperature; code 32 half a step up.
     - Row trim_range, signoff run on 7611d4d: 0.761 uA, slow_hot.
   * - R23
     - Offsets read over the node copy's C (real node 7 to 9 % larger), the trimmed one from the ADC's held sample, were called input-referred.
     - Figures understated
     - Docs say so; sigma on the real node.
     - Signoff run, 7611d4d.
