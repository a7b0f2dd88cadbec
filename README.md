# RUBEC

RUBEC is a current-mode column readout for analog in-memory compute on IHP SG13G2. A class AB CCII+ current conveyor holds the bitline at a virtual ground set by Y and conveys the signed multiply-accumulate current (up to ±10 µA) into a 1.25 pF cap_cmim integrator for a 100 ns window, so full scale is ±0.8 V at the end of the window. The shared column ADC samples the integrator when the window closes. At start-up a 6-bit SAR in SystemVerilog trims the conveyor's offset through a current DAC into X, deciding with a StrongARM comparator on the integrator output. The analog part runs from one 3.0 to 3.6 V supply on sg13_hv devices, the logic from 1.2 V behind level shifters.

The design follows the trade of current range against noise and mismatch distortion in a class AB CCII+ (the paper on the dynamic range of continuous-time CMOS current-mode circuits, sections on current input range, noise level, bandwidth and distortion). `python3 -m rubec.budget` writes that trade down as an error budget, and the conveyor's sizes come from it.

```
 bitline model                        VDD 3.0-3.6 V                   VDDL 1.2 V
 Ibl || 10 MOhm || 0.5 pF to VY
        |            +------------+   Z    +--------------+  VOUT
        +------ X ---| rubec_ccii |--------| rubec_integ  |---+-----> ADC load (bench)
        |     VY --Y-|  CCII+     |        | 1.25 pF node |   |
        |            +-----^------+        | reset to VREF|   |  +------------+
  +-----+------+           | IB1           +-------^------+   +--| rubec_comp |--> ls_dn --> cmp
  | rubec_dac  |     +-----+------+                | RST          | StrongARM  |<-- ls_up <-- cmp_clk
  | 6 b into X |<IB2-| rubec_bias |          ls_up <-- int_rst    +-----^------+
  +-----^------+     +------------+                                   VCMP
        | D[5:0], DB[5:0]  <-- ls_up x6 <-- code[5:0]
                                                   rubec_trim (SV, 1.2 V): clk, rst_n, start, win
```

## Results

Every figure below comes from the schematic (netlists with junction areas and estimated wire loads, no layout), in `signoff run signoff/rubec.toml` on commit c7b85f2. Nothing is extracted yet, and the model is not built. The datasheet (doc/datasheet.md) gives each figure at every corner.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| gain_min | ≥ 0.97 | 1.0000 | slow_hot | schematic |
| gain_max | ≤ 1.03 | 1.0004 | fast_cold | schematic |
| x_swing | ≤ 200 mV | 57.6 mV | slow_hot | schematic |
| inl | ≤ 0.5 % FS | 0.285 % FS | slow_cold | schematic |
| bandwidth | ≥ 10 MHz | 46.0 MHz | slow_hot | schematic |
| trimmed_offset | ≤ 50 nA | 14.6 nA | fast_cold, sample 8 of 10 | schematic |
| noise | ≤ 0.6 mV | 0.538 mV | fast_cold | schematic, .noise estimate |
| power | ≤ 230 µW | 163.2 µW | tt | schematic |
| bias_startup | 2.5 to 10 µA | 4.05 µA | slow_cold, 100 ns ramp | schematic |
| comparator_offset_sigma | ≤ 5 mV | 4.20 mV | slow_hot, 20 samples | schematic |
| trim_range | ≥ 0.75 µA | 0.769 µA | tt | schematic |
| trim_step | ≤ 25 nA | 24.70 nA | tt | schematic |
| function_tt | ≤ 20 % FS | 9.23 % FS | tt | schematic, whole circuit with its logic |
| function | ≤ 20 % FS | 10.21 % FS | fast_cold | schematic, whole circuit with its logic |
| model_agreement | ≤ 1 % FS | not measured | | the model is not built yet |
| logic_failures, logic_checks, logic_reset | 0, ≥ 64, 0 | not measured | | the Icarus bench and reset test are not built yet |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, ≥ 0 ns, ≥ 0 ns | not measured | | the flow is not built yet |
| untrimmed_offset_sigma (stretch) | ≤ 100 nA | 225 nA, unmet | fast_cold, 10 samples | schematic |
| dynamic_range (stretch) | ≥ 62 dB | not measured | | the model is not built yet |

The run ends in `SIGNOFF OPEN`: every row that is not met stands in `signoff/pending`, each because its part is not built yet, and that list also names the parts still to come (the model, the logic's Icarus bench and reset test, the flow, the drawn conveyor and DAC, and the four planted faults). The stretch row for the untrimmed offset is missed, at 189 nA sigma at tt, because IQ was raised to 1.5 IB to hold the amplitude-dependent lag. It gates nothing and the trim absorbs it.

## Running it

The project needs ngspice 45 with its Icarus Verilog co-simulation (ivlng), Icarus Verilog 13, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the project's sign-off tool (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Set up, then run the whole circuit at tt (power-up, trim, offset integration and the three windows, with its figures printed):

```
python3 -m pip install -r requirements.txt && make rtl
make main
```

The tests of the budget and the measurement scripts:

```
make test
```

CI runs `.ci/run`, which installs what it needs, runs `make test`, prints `signoff/pending` and then `signoff run signoff/rubec.toml`. One bench at one corner runs with `make bench BENCH=dc CORNER=slow_cold`.

The top bench, which runs the whole circuit with its logic through power-up, the trim, the offset integration and the three windows (56.8 µs of transient), took 432 s at tt in that signoff run, single-threaded, with seven other runs beside it on an 8-core machine. Its runs at the other corners took 420 to 520 s, and 707 s at slow_cold. The whole `signoff run` took 44 minutes on 8 cores, 34 of its runs being the top bench.

## Logic ports

| Port | Dir | Meaning |
|---|---|---|
| clk | in | 1 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | starts a trim when it rises while idle; the trim begins on the third rising clock edge after it |
| win | in | integration window in normal mode, high while integrating. It must stay high until the ADC has sampled, with at least 10 ns of margin, because the reset closes one shifter delay after win falls |
| cmp | in | comparator decision, high when VOUT > VCMP |
| code[5:0] | out | trim code, 6'b100000 after reset |
| int_rst | out | integrator reset, high while reset, the inverse of win through gates in normal mode |
| cmp_clk | out | comparator strobe |
| busy, done | out | trim running, trim finished since the last reset |

The window that the integrator sees runs from the reset switch opening to the ADC switch opening, so it starts one logic, buffer and shifter delay after win rises (see the datasheet for that delay at each corner). The DAC's reference settles about 15 µs after the supplies are up, so rst_n must be released no earlier than 20 µs after power-up.

## Repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a cell, and the assemblies rubec_column and rubec_top. `rubec_dac.sp` is typed out by `spice/rubec_dac.py`, which is the file to edit |
| rtl/ | the trim logic and its d_cosim wrapper |
| benches/ | ngspice decks for every row, the bench loads and the logic's co-simulation subcircuit |
| rubec/ | the error budget and the benches' measurement scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | datasheet, design review and design failures |
