# RUBEC datasheet

RUBEC reads one column of an analog in-memory-compute array on IHP SG13G2. The bitline current, up to ±10 µA of either sign, flows into X of a class AB CCII+ conveyor, which holds X at the Y voltage and copies the current to Z. Z discharges (for a positive current) a 1.25 pF integrating node for a 100 ns window, so the output at the end of the window is VOUT − VREF = −Ix·T/C, and ±10 µA gives ∓0.8 V. At start-up a 6-bit SAR trims the conveyor's offset with a current DAC into X.

Unless a line says otherwise, every figure below comes from `signoff run signoff/rubec.toml` in `.ci/run` on commit 4fd7647. In that run the conveyor (rubec_ccii) and the trim DAC (rubec_dac) are simulated from their extracted layout (capacitance only), and the bias, integrator, comparator and level shifters from their schematic netlists with junction areas and estimated wire loads; a figure of a bench without the conveyor or the DAC is a schematic figure and says so. The crossings come from `make crossings` on commit a68ee95, with the same netlists and the same circuits; its top bench ran without the 1 TΩ node shunt that commit 9e6303c added for the fast_cold power-up. Budget figures come from `python3 -m rubec.budget` and say so. No figure comes from the model, which is not built yet.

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
| 1 ms supply ramp | 0.65 | 0.0001 | 0.84 | 0.00001 |

Each step resets the integrator for one cycle with the trial bit set, integrates for exactly 2 µs at zero input, strobes the comparator, and keeps the bit when VOUT was above VCMP. Because VCMP is half an LSB below VREF (20 mV over 2 µs on 1.25 pF), the search ends with its residual centred on zero.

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
| Window after window with 25 ns resets, worst change (% FS) | ≤ 0.5 | 0.055 | 0.024 | 0.056 | 0.043 |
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

The plot is drawn by `python3 doc/plots.py build/signoff/rubec --label "signoff run on 4fd7647" --netlists "extracted conveyor and DAC"` from the inl bench tables of the run above.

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

## Known limits of this cut

- The untrimmed offset sigma is above the stretch row's 100 nA (136 to 190 nA over the corners), because IQ was raised to 1.5·IB to hold the amplitude-dependent lag within 0.1 % FS. The trim absorbs it: the DAC spans ±0.77 µA at tt, about 5 sigma there.
- The DAC's step scales with the bias current, from 20.8 nA to 31.9 nA over the crossings.
- There is no feedback amplifier in the signal path, so there is no loop to show stable. The bias's start-up is shown by the startup bench.
- The bias, integrator, comparator and level shifters are not drawn; their figures come from their schematics.
