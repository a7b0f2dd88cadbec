# RUBEC datasheet

RUBEC reads one column of an analog in-memory-compute array on IHP SG13G2. The bitline current, up to ±10 µA of either sign, flows into X of a class AB CCII+ conveyor, which holds X at the Y voltage and copies the current to Z. Z discharges (for a positive current) a 1.25 pF integrating node for a 100 ns window, so the output at the end of the window is VOUT − VREF = −Ix·T/C, and ±10 µA gives ∓0.8 V. At start-up a 6-bit SAR trims the conveyor's offset with a current DAC into X.

Unless a line says otherwise, every figure below comes from `signoff run signoff/rubec.toml` in `.ci/run` on commit fb7a5bb. In that run the conveyor (rubec_ccii) and the trim DAC (rubec_dac) are simulated from their extracted layout (capacitance only), and the bias, integrator, comparator and level shifters from their schematic netlists with junction areas and estimated wire loads; a figure of a bench without the conveyor or the DAC is a schematic figure and says so. Figures of the model say so; the model bench makes its block runs on the same netlists in the same signoff run. The model over mismatch comes from `make mismatch` on commit f744afb, and the crossings from `make crossings` on commit a68ee95, with the same netlists and the same circuits; the crossings' top bench ran without the 1 TΩ node shunt that commit 9e6303c added for the fast_cold power-up. Budget figures come from `python3 -m rubec.budget` and say so.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD (analog, sg13_hv devices) | 3.0 to 3.6 V, 3.3 V typical |
| VDDL (logic, sg13g2_stdcell) | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | 0 to 85 C |
| VY, VREF | 1.5 V each, from the user through about 100 Ω |
| VCMP | VREF − 20 mV, used only during the trim |
| Clock | 1 MHz |

## Cells

| Cell | Ports | Design |
|---|---|---|
| rubec_bias | VDD VSS IB1 IB2 | Beta multiplier on a 20.4 kΩ rppd, 4.9 µA at tt. A weak always-on pull-up (W/L 0.5/100 µm) starts the loop and still draws 0.64 µA at fast_cold, 3.6 V, once the loop runs (startup bench, pullup_ua, schematic). IB1 and IB2 each sink a copy. |
| rubec_ccii | VDD VSS Y X Z IB | Diode level shifters MN1 and MP2 (two units each) with their sources at Y, followers MN3 and MP4 (three units each) meeting at X, so IQ = 1.5·IB. Low-voltage-cascoded 1:1 mirrors of 40 µm² (PMOS 27/1.5 µm, NMOS 15/2.6 µm) carry the follower currents to Z. Drawn: 7905 µm². |
| rubec_dac | VDD VSS OUT IB D0..D5 D0B..D5B | 63 PMOS units of 24.7 nA in binary groups steered to OUT or a dump node near VY, and 32 NMOS sinks, so code 32 gives zero. Drawn: 55220 µm². |
| rubec_integ | VDD VSS OUT VREF RST RSTB | 27.38 µm square cap_cmim (1.129 pF at tt) and an hv transmission gate to VREF (NMOS 3/0.6 µm, PMOS 8.5/0.5 µm), closed while RST is high. The node totals 1.25 pF at tt with the ADC's 50 fF, the Z wiring, the switch and the loads on it. |
| rubec_comp | VDD VSS INP INN CLK OUT | StrongARM latch with an 8 µm × 1 µm NMOS input pair and a NOR set-reset latch. OUT is high when INP was above INN at the rising edge of CLK. |
| rubec_ls_up | VDD VDDL VSS IN OUT OUTB | Cross-coupled hv shifter from 1.2 V to VDD with output inverters on both sides. |
| rubec_ls_dn | VDDL VSS IN OUT | hv inverter on VDDL, then an lv inverter. |

## Layout

`layout/rubec_layout.py` draws rubec_ccii and rubec_dac from the kit's PCells (`make layout`). Both pass DRC with no error, match in LVS and are extracted with capacitance only, each in its own configuration (signoff/rubec_ccii.toml, signoff/rubec_dac.toml, SIGNOFF PASS in the run above). Alone, the drawn conveyor's least DC gain is 0.9999 at slow_hot and the drawn DAC's range 0.780 µA at tt.

The drawn core, the two cells together, covers 63125 µm² (rubec_ccii.area_um2 and rubec_dac.area_um2 in their configurations' runs). The trim logic, placed and routed on its own by the stock flow, takes 2226 µm² of cells (see Trim logic).

| Cell | Area (µm²) | Latch-up distance LU.b, farthest N+ from a tie (µm, at most 20) | Wide-metal spacing |
|---|---|---|---|
| rubec_ccii | 7905 | 9.36 | no violation |
| rubec_dac | 55220 | 11.55 | no violation |

The conveyor's mirror pairs and their cascodes are common-centroid (ABBA) with dummies at both ends, and the shifter and follower units are interdigitated in one row each, each group in a guard ring. The DAC's 63 source units form an array with each binary group spread about its centre and a ring of dummies, the 32 sinks likewise; the mirror gate line runs between VDD tracks, away from the code lines.

![rubec_ccii layout](plots/rubec_ccii.png) ![rubec_dac layout](plots/rubec_dac.png)

The two pictures are written by `make layout` with the GDS (the run above) and copied here.

## Start-up and trim

The supplies come up first. The startup bench finds the bias reference at 4.05 to 5.38 µA 20 µs after supply ramps of 100 ns and of 1 ms at every corner (schematic). The DAC's reference runs at 0.4 µA into about 5 pF of unit gates, so it is slow. Release rst_n no earlier than 18.7 µs after VDD passes 3.0 V, as the top bench does at the slow corners, then raise start. The trim begins on the third rising clock edge after start, takes six steps of five clock cycles (30 µs), and ends with done high; its MSB step integrates from 22.5 µs after VDD passes 3.0 V. The dac_settling row compares the code-32 current then with its value 79 µs after VDD passes 3.0 V:

| Code-32 DAC current at the MSB step against its settled value (nA, at most 5) | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| 1 µs supply ramp | 0.91 | 3.54 | 0.22 | 2.34 |
| 1 ms supply ramp | 0.65 | 0.0001 | 0.84 | 0.00002 |

Each step resets the integrator for one cycle with the trial bit set, integrates for exactly 2 µs at zero input, strobes the comparator, and keeps the bit when VOUT was above VCMP. Because VCMP is half an LSB below VREF (20 mV over 2 µs on 1.25 pF), the search ends with its residual centred on zero. The reset stays open through the strobe cycle, so it is open for 3 µs of each 5 µs step.

![Trim code and VOUT at tt](plots/trim.png)

The plot is drawn by `python3 doc/plots.py trim RUN --netlists "extracted conveyor and DAC, others schematic" --label LABEL` from trim_trace.txt, which the top bench writes, here from its nominal run at tt in the signoff run named above. At tt the six strobes read codes 32, 48, 40, 36, 34 and 33 and the trim keeps 32.

### Trim coverage

The DAC must reach the largest offset that a column brings. Its range scales with the shared bias current, as the offset does, so the table gives both at each corner. The range at tt comes from the signoff run; at the other corners from `signoff sim signoff/rubec.toml dac` on fc4614d, outside CI, because the trim_range row binds at tt only. The untrimmed sigma is over the ten samples of the top bench, whose trimmed_offset row is run at tt, slow_hot and fast_cold. The share of columns that the trim cannot bring within 50 nA is the Gaussian tail beyond the range plus 50 nA, on both sides, taken from that sigma; inside the range the residual is within half an LSB plus the comparator's share, about 12.5 + 7.5 nA at 3 sigma. A sigma from ten samples is uncertain by about a fifth, which moves the tail by up to ten times.

| Trim coverage | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| DAC range, the smaller of I(63) and −I(0) (µA) | 0.769 | 0.730 | 0.870 | 0.640 |
| Untrimmed offset sigma, 10 samples (nA) | 159 | 136 | 190 | not run (117 in `make mismatch`) |
| Range over sigma | 4.8 | 5.4 | 4.6 | 5.5 with 117 nA |
| Share of columns left above 50 nA | 3 × 10⁻⁷ | 1 × 10⁻⁸ | 1.3 × 10⁻⁶ | about 1 × 10⁻⁸ with 117 nA |
| Trimmed offset, worst of 10 samples (nA) | 11.1 | 10.5 | 11.0 | not run |

## Normal operation

In normal mode int_rst is the inverse of win through gates, so the window follows win without a clock edge. The window that the integrator sees opens when the reset switch's gate falls and closes when the ADC's switch opens. Hold win high until the ADC has sampled, with margin, because the reset closes one shifter delay after win falls. The top bench holds win 121 ns and opens the ADC at a fixed time, placed for the tt delay. Each bench measures the window between the reset gate and the ADC gate and uses it in the ideal output.

| Timing, top bench | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| win rising to reset gate falling (ns) | 1.39 | 2.38 | 1.02 | 2.38 |
| ADC opening to reset closing (ns) | 21.07 | 22.10 | 20.65 | 22.04 |
| Window the integrator saw (ns) | 100.12 | 99.13 | 100.49 | 99.13 |

A column controller keeps three rules, which the recovery bench runs at every corner:

- **Current after the reset opens.** Current that flows while the reset is closed parks VOUT at VREF − Ix·Ron.
- **A reset of at least 25 ns**, at every corner. The recovery bench runs windows at +10, −10, +20 (overload) and 0 µA back to back with 25 ns resets and compares each with the same window after a 300 ns reset; the worst change is the recovery row.
- **The ADC's switch closed before win rises.** A switch that closes 10 ns after the reset has opened shares its 50 fF with the node.

| Recovery bench | Limit | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| Window after window with 25 ns resets, worst change (% FS) | ≤ 0.5 | 0.054 | 0.024 | 0.056 | 0.043 |
| Reset, gate closing to gate opening (ns) | | 24.8 | 24.8 | 24.8 | 24.8 |
| VOUT parked by +10 µA through the closed reset (mV) | | −13.9 | −23.1 | −9.9 | −19.1 |
| VOUT parked by −10 µA through the closed reset (mV) | | +11.9 | +21.1 | +7.9 | +17.2 |
| Pedestal as the reset opens (mV) | | 0.02 | 1.09 | −1.25 | 0.79 |
| ADC switch closing 10 ns late, error added (% FS) | | 4.0 | 3.6 | 4.5 | 3.6 |

At the crossings the recovery row's worst is 0.171 % FS at ff, 85 C, 3.0 V.

## Figures at each corner

| Figure | Limit | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| DC gain Iz/Ix, least | ≥ 0.97 | 1.0000 | 0.9999 | 1.0001 | 0.9999 |
| DC gain Iz/Ix, greatest | ≤ 1.03 | 1.0001 | 1.0001 | 1.0002 | 1.0001 |
| X movement over ±10 µA (mV p-p) | ≤ 200 | 48.8 | 58.3 | 40.0 | 57.2 |
| Bandwidth of Iz/Ix with 0.5 pF and the DAC at X (MHz) | ≥ 10 | 39.5 | 33.3 | 47.2 | 33.8 |
| End-of-window INL (% FS) | ≤ 0.5 | 0.224 | 0.316 | 0.219 | 0.317 |
| End-of-window noise, .noise estimate (mV rms) | ≤ 0.6 | 0.419 | 0.386 | 0.484 | 0.335 |
| Bias reference after 100 ns and 1 ms ramps (µA), schematic | 2.5 to 10 | 4.90 | 4.87 | 5.38 | 4.05 |
| Comparator offset sigma, 20 samples (mV), schematic | ≤ 5 | 3.98 | 4.20 | 3.80 | 4.12 |
| Trimmed offset, nominal (nA) | ≤ 50 | 8.84 | 4.45 | 10.97 | 5.35 |
| Trimmed offset, worst of 10 samples (nA) | ≤ 50 | 11.1 | 10.5 | 11.0 | not run |
| Untrimmed offset sigma, 10 samples (nA) | ≤ 100, stretch | 159 | 136 | 190 | not run |
| End-of-window error at −8, 0, +8 µA after trim (% FS) | ≤ 20 | 10.3 | 9.1 | 11.4 | 9.0 |
| Same, worst of the 10 mismatch samples (% FS) | | 11.4 | 10.0 | 12.8 | not run |
| Node copy C, MIM and ADC capacitor (pF) | | 1.178 | 1.295 | 1.060 | 1.295 |

At tt alone: quiescent power 164.5 µW (49.85 µA from VDD, 1.7 nA from VDDL, logic held in reset, read 40 to 42 µs after power-up, once the DAC's reference has settled), DAC range 0.769 µA, step 24.70 nA and code-32 current 2.9 nA.

The end-of-window error is mostly the conveyor's lag (about 5 % of the charge is still on the mirror gates and the bitline capacitance when the window closes) and the capacitance that the node copy does not hold (Z output, wiring, switch junctions and comparator input, about 5 % of the node). The ideal output uses the copy's C, so both count as conveyor error here.

![INL at four corners](plots/inl.png)

The plot is drawn by `python3 doc/plots.py inl build/signoff/rubec --label "signoff run on fb7a5bb" --netlists "extracted conveyor and DAC"` from the inl bench tables of the run above.

![Output current noise at tt](plots/noise.png)

The noise bench at tt, drawn by `python3 doc/plots.py noise` from the same run. The density of Iz is flat at about 2 pA/√Hz from 100 kHz to about 50 MHz, with 1/f noise below. The 100 ns window passes it up to about 5 MHz, so nearly all of the 0.42 mV is gathered below 10 MHz. It is a .noise estimate, because ngspice's devices are silent in a transient.

## Crossings of the ranges

Each block's shortest bench, the recovery bench and the top bench ran once at the crossings that the specification's ranges allow beyond the four locked corners: slow and cold at 3.6 V, fast and hot at 3.0 V and 3.6 V, and passives against transistors. The rows are those of the locked limits of the same figure. Every crossing met its row. The DAC's range and step bind at tt only, because they scale with the bias as the offset does, and are shown for reading. Noise at ff, 85 C at 3.0 and 3.6 V and at ss, 85 C with bcs passives stays a row of signoff/rubec_crossings.toml, run in CI.

<!-- crossings: typed by python3 doc/crossings_table.py; edit the script, not the table -->
`make crossings` on commit a68ee95. Cells simulated from their extracted layout (capacitance only), as the sweep's configuration sets: rubec_ccii, rubec_dac; the others from their schematics. The netlist column of signoff's values reads: schematic.

| Figure | Limit | ss_cold_3v6 | ff_hot_3v0 | ff_hot_3v6 | ss_bcs_hot | ss_bcs_cold | ff_wcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|---|---|
| DC gain, least | ≥ 0.97 | 1 | 0.99994 | 1 | 0.99992 | 0.99996 | 1 | 1.0001 |
| DC gain, greatest | ≤ 1.03 | 1.0002 | 1.0001 | 1.0001 | 1 | 1.0001 | 1.0002 | 1.0003 |
| X movement (mV p-p) | ≤ 200 | 53.822 | 44.923 | 41.801 | 46.915 | 46.404 | 51.534 | 48.964 |
| Bandwidth (MHz) | ≥ 10 | 36.15 | 41.77 | 44.87 | 40.657 | 41.283 | 37.291 | 39.183 |
| INL (% FS) | ≤ 0.5 | 0.17059 | 0.19861 | 0.1189 | 0.28903 | 0.28402 | 0.15752 | 0.16744 |
| Noise, .noise estimate (mV rms) | ≤ 0.6 | 0.34528 | 0.53025 | 0.54862 | 0.51999 | 0.45207 | 0.40889 | 0.36119 |
| Bias after 100 ns / 1 ms ramps (µA) | 2.5 to 10 | 4.1173 / 4.1173 | 6.3621 / 6.3621 | 6.4482 / 6.4482 | 6.654 / 6.654 | 5.5259 / 5.5259 | 4.7471 / 4.7471 | 3.9617 / 3.9617 |
| Comparator offset sigma, 20 samples (mV) | ≤ 5 | 3.8195 | 4.2407 | 3.8754 | 4.2026 | 4.1243 | 3.8753 | 3.7956 |
| DAC code-32 settling at the MSB step, 1 µs / 1 ms ramps (nA) | ≤ 5 | 1.8286 / 0.6213 | 0.58299 / 5e-06 | 0.48795 / 0.84187 | 0.7673 / 3e-06 | 0.3847 / 0 | 2.0232 / 0.72409 | 1.1933 / 0.71114 |
| DAC range (µA) | ≥ 0.75 at tt | 0.66192 | 0.95951 | 0.9872 | 0.99146 | 0.86501 | 0.73357 | 0.64964 |
| DAC step (nA) | ≤ 25 at tt | 21.23 | 30.879 | 31.667 | 31.925 | 27.848 | 23.506 | 20.805 |
| Trimmed offset, nominal (nA) | ≤ 50 | 10.38 | 6.1926 | 16.929 | 4.9556 | 5.8678 | 11.354 | 13.239 |
| End-of-window error after trim (% FS) | ≤ 20 | 9.7154 | 11.285 | 11.316 | 10.827 | 10.667 | 9.6062 | 9.6123 |
| Window after window, worst error (% FS) | ≤ 0.5 | 0.04125 | 0.1705 | 0.14175 | 0.10612 | 0.054875 | 0.07125 | 0.042375 |
<!-- end of crossings -->

## The model

`rubec/model.py` predicts the sampled end-of-window output (HOLD − VREF) from a handful of block runs at the same corner. The model bench (`python3 -m rubec.model_bench`, bench `model` in signoff/rubec.toml) makes those runs itself through signoff's header and netlist, with the conveyor and DAC extracted as in every other bench, then evaluates the model and compares it with the column on transistors.

| Parameter | Block run |
|---|---|
| DC transfer Iz(Ix) with Z held at VREF, and the offset Iz(0) | `benches/model_dc.sp`: bias, conveyor and the DAC at code 32 on X, −10 to +10 µA in 0.25 µA steps |
| Lag for each sign and amplitude | `benches/model_step.sp`: steps of −8, −2, +2 and +8 µA with 1 ns edges, Z held at VREF |
| Current noise of Iz | `benches/noise.sp`, the noise bench's own deck |
| Charge curve of the integrating node, the reset's pedestal, the window's timing at the reset switch's gate, and the ADC switch's sampling delay and pedestal | `benches/model_column.sp`, windows 0 to 2: the whole column at rest, with a 9.5 µA test current out of and into VOUT |

The same column run then integrates −8 µA and +8 µA from the bitline model in windows 3 and 4, and those two sampled outputs are what the model is judged against.

![Conveyor step response at tt](plots/step.png)

The step runs at tt, drawn by `python3 doc/plots.py step RUN --netlists "extracted conveyor and DAC"` from the model bench's files in the signoff run named above. The conveyed current comes within 1 % of its DC value in under 20 ns. The shortfall that remains in the window is the lag λ, about 6.7 % of the charge at tt, and it differs by about 0.1 % of the charge between 2 and 8 µA, which is the lag's share of the INL.

The equations follow the signal. With the step starting at t = 0, the reset gate opening at t_open and the ADC gate closing at t_close, Z takes the charge

  Q(Ix) = Iz(0)·T + (Iz(Ix) − Iz(0))·T·(1 − λ(Ix)),  T = t_close − max(t_open, 0)

where λ is the share of the signal charge lost while the mirrors charge their gates and the bitline capacitance. λ comes from the step runs integrated over the same window, and is taken linear in |Ix| between 2 and 8 µA on each side. The node voltage is the one that holds −Q on the node's measured charge curve q(V), plus the reset's pedestal. The ADC switch stops tracking a little after its gate edge, earlier at a high level where its NMOS turns off first, so the model moves t_close by the delay at the level that VOUT reaches and adds the switch's own pedestal. Noise is the Iz spectrum weighted by (T/C)²·sinc²(πfT) plus kT/C, with C = dq/dV at VREF, the real node rather than the copy that the noise row divides by. The dynamic range is a full-scale sine (half the output span between −10 and +10 µA) over that noise.

| Model bench | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| Column on transistors at −8 µA, HOLD − VREF (mV) | 596.90 | 536.75 | 663.57 | 538.96 |
| Model at −8 µA (mV) | 596.92 | 537.20 | 664.20 | 539.15 |
| Column on transistors at +8 µA (mV) | −604.22 | −540.72 | −677.08 | −544.42 |
| Model at +8 µA (mV) | −604.57 | −540.54 | −677.66 | −544.02 |
| Agreement, largest distance (% FS, at most 1) | 0.043 | 0.056 | 0.079 | 0.050 |
| DC gain at −8 and +8 µA | 1.0000, 1.0001 | 0.9999, 1.0000 | 1.0001, 1.0002 | 0.9999, 1.0001 |
| Offset Iz(0) (nA) | 5.8 | 4.2 | 9.1 | 4.1 |
| Lag at −8, −2, +2, +8 µA (% of the signal charge) | 6.66, 6.78, 6.79, 6.69 | 6.80, 6.95, 6.94, 6.77 | 5.86, 5.94, 5.95, 5.91 | 6.61, 6.87, 6.88, 6.64 |
| Node capacitance at VREF, the real node (pF) | 1.246 | 1.367 | 1.128 | 1.367 |
| Reset gate's 50 % point after the current step (ns) | 0.15 | 1.14 | −0.25 | 1.15 |
| Reset pedestal (mV) | 0.04 | 1.10 | −1.22 | 0.81 |
| ADC switch's pedestal, still input (mV) | −2.63 | −1.26 | −4.70 | −1.71 |
| Noise on the real node, .noise estimate (mV rms) | 0.396 | 0.366 | 0.456 | 0.318 |
| Dynamic range (dB, stretch row at least 62) | 62.5 | 62.3 | 62.3 | 63.6 |
| INL over 21 inputs, model (% FS) | 0.165 | 0.301 | 0.072 | 0.347 |
| INL over 201 inputs, model (% FS, row model_inl at most 0.5) | 0.165 | 0.302 | 0.073 | 0.347 |
| INL over 21 inputs, inl bench on transistors (% FS) | 0.224 | 0.316 | 0.219 | 0.317 |

The model agrees with the column within 0.09 % FS at every corner, against the specification's 1 % FS. What it leaves out is small at ±8 µA: the output resistance of the mirrors, which the DC and step runs see with Z at VREF, and the shape of the sampling error between the two ends of the swing.

The model's INL is its own figure, read over 21 and over 201 inputs. It agrees with the inl bench within 0.06 % FS at three corners, but at fast_cold it gives 0.07 % FS where the transistors give 0.22 % FS. The cause of that gap was not found; the model knows the ADC switch's sampling error only at rest and at the two ends of the swing, and at fast_cold the inl bench's INL is the lowest of the four corners.

### Mismatch

The plan's review noted that random N/P mirror mismatch bows the transfer curve, which the trim cannot remove and the inl row, run without mismatch, cannot see. `make mismatch` runs the model bench at ten mismatch samples of each corner (sweeps/model_mismatch.toml). Each block deck instantiates the bias, conveyor and DAC first, so one sample gives the same devices the same draws in every deck, and the DC transfer of the sample carries its mismatch into the model.

| `make mismatch` on f744afb, 10 samples a corner | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| Offset Iz(0), sigma (nA) | 138 | 116 | 166 | 117 |
| Model INL over 201 inputs, mean and sigma (% FS) | 0.174, 0.071 | 0.312, 0.072 | 0.093, 0.045 | 0.361, 0.100 |
| Model INL over 201 inputs, worst sample (% FS) | 0.289 | 0.433 | 0.180 | 0.520 |
| Model against the column, worst sample (% FS) | 0.054 | 0.080 | 0.086 | 0.070 |

The model still agrees with the column at every sample, within 0.09 % FS. The mismatch adds up to about 0.17 % FS to the INL at the worst sample (sample 5 at tt, slow_hot and slow_cold, whose offset is among the largest, and sample 2 at fast_cold), less than the 0.3 % FS per sigma that the plan estimated. That sample reaches 0.52 % FS at slow_cold, above the 0.5 % FS that the inl row holds without mismatch, so a column with a mismatch of that size would miss the INL limit at slow_cold by 0.02 % FS. The run's own row on it (model_inl_mismatch) fails there, and the failure is recorded here. The locked inl row, on the circuit without mismatch, is met.

## Trim logic

rubec_trim is one SystemVerilog module (`rtl/rubec_trim.sv`). In the whole-circuit benches it runs under d_cosim in Icarus, with kit sg13g2_buf_1 cells at transistor level between its outputs and the level shifters.

Its own testbench (`tb/rubec_trim_tb.sv`, run by `python3 -m rubec.rtl_bench`, bench `rtl`) places it around a behavioural column that takes the model's numbers for the trim (node 1.25 pF, 2 µs, a 24.7 nA DAC step, VCMP 20 mV below VREF and a comparator offset of 4 mV sigma from a fixed seed). It checks the final code against an independent calculation over offsets of both signs that reach every code from 0 to 63, offsets beyond the DAC's range (code 0 or 63), the step timing (strobe exactly 2 µs after the reset opens, done 30 µs after the trim begins), a second start after done, a start during a trim, rst_n asserted mid-trim, win toggling during a trim, and int_rst following a 100 ns win pulse between clock edges in normal mode. The reset test (`tb/rubec_trim_reset_tb.sv`) holds rst_n low with every input at x or toggling and counts the outputs that are not 0 or 1.

| Logic row | Limit | Value |
|---|---|---|
| Failed checks of the testbench (logic_failures) | 0 | 0 |
| Checks made (logic_checks) | at least 64 | 2133 |
| Output bits unknown after reset (logic_reset) | 0 | 0 |
| DRC and antenna violations after routing (flow_violations) | 0 | 0 |
| Worst setup or hold slack at the slow corner, 1.08 V, 125 C, 5 % derate (ns) | at least 0 | 0.390 (hold; setup 599.4) |
| Worst setup or hold slack at the fast corner, 1.32 V, −40 C, 5 % derate (ns) | at least 0 | 0.164 (hold; setup 599.8) |

The bench found one fault in the first RTL: a start rising in the last two cycles of a trim began a second trim once the first had ended. The synchroniser's later stages are now held while busy (doc/design_failures.md). Note that int_rst stays low through the strobe cycle, so the reset is open for 3 µs of each 5 µs step, and that after reset int_rst is !win, so it is unknown while win is unknown.

`python3 flow/flow.py` (bench `flow`, and `make flow`) takes rubec_trim through the kit's stock OpenROAD flow on ihp-sg13g2 with flow/config.mk and flow/constraint.sdc: 120 cells and 2044 µm² after synthesis, 2226 µm² placed (24 % of a 100 µm core, which the platform's power ring needs) in a 140 µm square die. Slack is read from the routed database with the flow's extraction, one corner's Liberty at a time, with a 5 % derate. The port budgets count from the clock's mean arrival at the registers, through signoff's SDC procedure at_mean_arrival, so the flow depends on the installed signoff tool.

## Against the budget

| Quantity | Budget at tt | Extracted conveyor and DAC at tt |
|---|---|---|
| Quiescent power | 152 µW | 164.5 µW |
| End-of-window noise | 0.42 mV | 0.42 mV |
| Untrimmed offset sigma | 140 nA | 159 nA |
| INL | 0.29 % FS | 0.22 % FS |
| X movement | 66 mV | 49 mV |
| Bandwidth | 32 MHz | 39.5 MHz |
| Comparator sigma | 4.0 mV | 4.0 mV (schematic) |

The technique's trade is the mirror gate area and IQ/IB. A larger gate area lowers the untrimmed offset and adds lag that changes with amplitude; more IQ shortens that lag and adds noise and offset. The budget's equations at tt (`python3 doc/plots.py trade`, square law, not a simulation) give:

| Mirror gate area (µm²) | IQ / IB | Untrimmed offset sigma (nA) | Lag INL (% FS) | Noise (mV rms) |
|---|---|---|---|---|
| 10 | 1.5 | 279 | 0.034 | 0.462 |
| 20 | 1.5 | 198 | 0.042 | 0.436 |
| 40 (chosen) | 1.5 | 140 | 0.058 | 0.422 |
| 80 | 1.5 | 99 | 0.092 | 0.415 |
| 40 | 1.0 | 109 | 0.165 | 0.372 |
| 40 | 1.25 | 125 | 0.095 | 0.399 |
| 40 | 2.0 | 165 | 0.026 | 0.461 |

![Budget trade of mirror area and IQ/IB](plots/trade.png)

We took 40 µm² and IQ = 1.5·IB: the lag INL stays near 0.06 % FS at tt and within the INL share at the slow corners, and the noise leaves room for the 62 dB stretch row. The untrimmed offset is the price, and the trim covers it.

## Known limits of this cut

- The untrimmed offset sigma is above the stretch row's 100 nA (136 to 190 nA over the corners), because IQ was raised to 1.5·IB to hold the amplitude-dependent lag within 0.1 % FS. The trim absorbs it: the DAC spans 4.6 to 5.4 sigma over the corners (see Trim coverage).
- With mismatch the model's INL reaches 0.52 % FS at slow_cold in the worst of ten samples, above the 0.5 % FS that the inl row holds on the circuit without mismatch (see The model).
- The model's INL at fast_cold is 0.07 % FS against 0.22 % FS from the inl bench, and the cause was not found.
- The DAC's step scales with the bias current, from 20.8 nA to 31.9 nA over the crossings.
- There is no feedback amplifier in the signal path, so there is no loop to show stable. The bias's start-up is shown by the startup bench.
- The bias, integrator, comparator and level shifters are not drawn; their figures come from their schematics. The trim logic is placed and routed by the stock flow on its own, not joined to the analog core.
