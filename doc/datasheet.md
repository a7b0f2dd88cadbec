# RUBEC datasheet

RUBEC reads one column of an analog in-memory-compute array on IHP SG13G2. The bitline current, up to ±10 µA of either sign, flows into X of a class AB CCII+ conveyor, which holds X at the Y voltage and copies the current to Z. Z discharges (for a positive current) a 1.25 pF integrating node for a 100 ns window, so the output at the end of the window is VOUT − VREF = −Ix·T/C, and ±10 µA gives ∓0.8 V. At start-up a 6-bit SAR trims the conveyor's offset with a current DAC into X.

Every figure below is from the schematic, simulated by `signoff run signoff/rubec.toml` on commit c7b85f2 (schematic netlists with junction areas and estimated wire loads, no layout). None is from an extracted layout, because no cell is drawn yet. Budget figures are from `python3 -m rubec.budget` and say so.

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
| rubec_bias | VDD VSS IB1 IB2 | Beta multiplier on a 20.4 kΩ rppd, 4.9 µA at tt, with a start-up pull-up that carries nothing once the loop runs. IB1 and IB2 each sink a copy. |
| rubec_ccii | VDD VSS Y X Z IB | Diode level shifters MN1 and MP2 (two units each) with their sources at Y, followers MN3 and MP4 (three units each) meeting at X, so IQ = 1.5·IB. Low-voltage-cascoded 1:1 mirrors of 40 µm² carry the follower currents to Z. |
| rubec_dac | VDD VSS OUT IB D0..D5 D0B..D5B | 63 PMOS units of 24.7 nA in binary groups steered to OUT or a dump node near VY, and 32 NMOS sinks, so code 32 gives zero. |
| rubec_integ | VDD VSS OUT VREF RST RSTB | 27.44 µm square cap_cmim (1.134 pF at tt) and an hv transmission gate to VREF, closed while RST is high. The node totals 1.25 pF at tt with the ADC's 50 fF, the Z wiring and the loads on it. |
| rubec_comp | VDD VSS INP INN CLK OUT | StrongARM latch with an 8 µm × 1 µm NMOS input pair and a NOR set-reset latch. OUT is high when INP was above INN at the rising edge of CLK. |
| rubec_ls_up | VDD VDDL VSS IN OUT OUTB | Cross-coupled hv shifter from 1.2 V to VDD with output inverters on both sides. |
| rubec_ls_dn | VDDL VSS IN OUT | hv inverter on VDDL, then an lv inverter. |

## Start-up and trim

The supplies come up first. The startup bench finds the bias reference at 4.05 to 5.38 µA 20 µs after supply ramps of 100 ns and of 1 ms at every corner. The DAC's reference runs at 0.4 µA into about 5 pF of unit gates, so it is slow: in a run of the DAC and bias alone at tt (outside signoff, not repeated at other corners) the code-32 current was 13 nA from its final value 15 µs after the supplies started up, and within 1 nA at 20 µs. Release rst_n no earlier than 20 µs after power-up, then raise start. The trim begins on the third rising clock edge after start, takes six steps of five clock cycles (30 µs), and ends with done high. Each step resets the integrator for one cycle with the trial bit set, integrates for exactly 2 µs at zero input, strobes the comparator, and keeps the bit when VOUT was above VCMP. Because VCMP is half an LSB below VREF (20 mV over 2 µs on 1.25 pF), the search ends with its residual centred on zero.

## Normal operation

In normal mode int_rst is the inverse of win through gates, so the window follows win without a clock edge. The window that the integrator sees opens when the reset switch's gate falls and closes when the ADC's switch opens. Hold win high until the ADC has sampled, with margin, because the reset closes one shifter delay after win falls. The top bench holds win 121 ns and opens the ADC at a fixed time, placed for the tt delay, so the window the integrator saw was 100.2 ns at tt, 99.2 ns at the slow corners and 100.5 ns at fast_cold. Each bench measures that window between the reset gate and the ADC gate and uses it in the ideal output.

| Timing, top bench | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| win rising to reset gate falling (ns) | 1.35 | 2.33 | 0.98 | 2.34 |
| ADC opening to reset closing (ns) | 21.05 | 22.07 | 20.64 | 22.01 |

## Figures at each corner

| Figure | Limit | tt | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| DC gain Iz/Ix, least | ≥ 0.97 | 1.0001 | 1.0000 | 1.0002 | 1.0001 |
| DC gain Iz/Ix, greatest | ≤ 1.03 | 1.0003 | 1.0002 | 1.0004 | 1.0003 |
| X movement over ±10 µA (mV p-p) | ≤ 200 | 48.3 | 57.6 | 39.7 | 56.7 |
| Follower IQ (µA) | | 7.32 | 6.92 | 8.71 | 5.39 |
| Bandwidth of Iz/Ix with 0.5 pF at X (MHz) | ≥ 10 | 54.3 | 46.0 | 64.6 | 46.5 |
| End-of-window INL (% FS) | ≤ 0.5 | 0.208 | 0.283 | 0.208 | 0.285 |
| End-of-window noise, .noise estimate (mV rms) | ≤ 0.6 | 0.463 | 0.424 | 0.538 | 0.368 |
| Bias reference after 100 ns and 1 ms ramps (µA) | 2.5 to 10 | 4.90 | 4.87 | 5.38 | 4.05 |
| Comparator offset sigma, 20 samples (mV) | ≤ 5 | 3.98 | 4.20 | 3.80 | 4.12 |
| Trimmed offset, worst of 10 samples (nA) | ≤ 50 | 9.6 | 14.0 | 14.6 | not run |
| Untrimmed offset sigma, 10 samples (nA) | ≤ 100, stretch | 189 | 160 | 225 | not run |
| End-of-window error at −8, 0, +8 µA after trim (% FS) | ≤ 20 | 9.2 | 8.1 | 10.2 | 7.9 |
| Same, worst of the 10 mismatch samples (% FS) | | 10.1 | 8.9 | 11.4 | not run |
| Node copy C, MIM and ADC capacitor (pF) | | 1.183 | 1.301 | 1.065 | 1.300 |

At tt alone: quiescent power 163.2 µW (49.4 µA from VDD, 1.7 nA from VDDL, logic held in reset), DAC range 0.769 µA, step 24.70 nA and code-32 current 2.9 nA.

The end-of-window error is mostly the conveyor's lag (about 5 % of the charge is still on the mirror gates and the bitline capacitance when the window closes) and the capacitance that the node copy does not hold (Z output, wiring, switch junctions and comparator input, about 5 % of the node). The ideal output uses the copy's C, so both count as conveyor error here.

## Crossings of the ranges

Each block's shortest bench ran once at the crossings that the specification's ranges allow beyond the four locked corners: slow and cold at 3.6 V, fast and hot at 3.0 V and 3.6 V, and passives against transistors. The rows are those of the locked limits of the same figure. Every crossing met its row; the DAC's range and step are binding at tt only, because they scale with the bias as the offset does, and are shown for reading. Noise at ff, 85 C, 3.6 V stays a row of signoff/rubec_crossings.toml, run in CI.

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

| Quantity | Budget at tt | Schematic at tt |
|---|---|---|
| Quiescent power | 152 µW | 163 µW |
| End-of-window noise | 0.43 mV | 0.46 mV |
| Untrimmed offset sigma | 178 nA | 189 nA |
| INL | 0.27 % FS | 0.21 % FS |
| X movement | 64 mV | 48 mV |
| Bandwidth | 37 MHz | 54 MHz |
| Comparator sigma | 4.0 mV | 4.0 mV |

## Known limits of this cut

- The untrimmed offset sigma is about twice the stretch row's 100 nA, because IQ was raised to 1.5·IB to hold the amplitude-dependent lag within 0.1 % FS. The trim absorbs it: the DAC spans ±0.77 µA at tt, about 4 sigma, but only ±0.64 µA at slow_cold (about 3.5 sigma there).
- The DAC's step scales with the bias current, from 20.6 nA at slow_cold to 27.9 nA at fast_cold.
- There is no feedback amplifier in the signal path, so there is no loop to show stable. The bias's start-up is shown by the startup bench.
- Area comes with the layout, which is not drawn yet.

![INL at four corners](plots/inl.png)

The plot is drawn by `python3 doc/plots.py` from the inl bench tables of the same signoff run (schematic).
