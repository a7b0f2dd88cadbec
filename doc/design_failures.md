# Design failures

Each note gives what failed while building the first cut, its cause and the fix. Figures are from schematic runs of the benches named.

## Conveyor and bias

- **Lag bent the transfer curve.** With IQ = IB the part of the charge lag that changes with amplitude was 0.15 % FS at tt and 0.26 % FS at slow_cold in step runs, against 0.1 % FS budgeted. Cause: the followers' and mirrors' gate charge does not grow linearly with current in moderate inversion. Fix: three follower units on two level-shifter units, so IQ = 1.5 IB, and wider PMOS followers so X moves equally for either sign. The lag term is now 0.06 % FS at tt and 0.11 % FS at slow_cold.
- **IB sink near triode at slow_cold.** Node B sat at 0.235 V because MP2's Vsg is 1.26 V there with its bulk on VDD, leaving the sink 49 mV from triode. Fix: the sink went from W/L 2.5 to 10.
- **NMOS mirror margin at IQ + 10 uA.** Only 55 mV was left above Vdsat. Fix: the vbn diode went from L = 4 um to 6 um, which lowers the cascode bias.
- **Start-up pull-up current.** The always-on pull-up drew 1.6 uA at fast_cold. Fix: L from 40 um to 100 um, now 0.64 uA.

## DAC, integrator and ADC load

- **ADC sampling error moved with the input.** A bare transmission gate on the 50 fF ADC capacitor left a sampling error of up to 15 mV that changed with level (about 0.9 % FS of INL). Cause: channel charge of the switch dumped unevenly onto HOLD. Fix: local gate drivers for sharp edges and half-size dummies on HOLD, now at most 1.9 mV at every corner.
- **Dummies drew charge from the wrong side.** Dummies that turned on while the main switch was still closing took their charge from IN. Fix: their gates are driven through a two-inverter delay.
- **A node named GND.** A dummy-gate node named GND was tied to ground by ngspice without a message. Fix: renamed.
- **Double wiring estimate on VOUT.** The column carried 20 fF on VOUT that repeated the Z wiring estimate inside rubec_integ, so the node came to 1.270 pF. Fix: the column's copy was removed.

## Benches and tools

- **Bitline current a million times too small.** The first inl run integrated nothing, because the stimulus already gives the current in amperes and the deck scaled it again by 1e-6. Fix: the scale was removed from the B source.
- **`.tran` with a parameter inside `.control`** gave "TSTOP invalid". Fix: `.tran` stands in the netlist and the control block calls `run`.
- **`>` in `let`** is read as an output redirect inside `.control`. Fix: `gt`.
- **Measured vectors lost between analyses.** Results kept in vectors disappeared when the next `op` or `dc` made a new plot. Fix: each result is copied to a variable or computed in the plot that holds it.
- **`.noise` after a control-block `save`** aborted with "no data saved". Fix: the noise analysis runs first.
- **`$ROOT` in a bare ngspice run.** Outside signoff, `$ROOT` in d_cosim's sim_args is lowered to `$root` and Icarus cannot open the file, yet the run goes on with every logic output at 0 and exits 0. Fix: signoff substitutes the path itself; a bare run needs a link named `$root` in its folder.
- **d_cosim delay of 10 ps** gave "impossible delay" warnings. Fix: 100 ps.

## Whole circuit

- **Untrimmed offset read as -676 nA.** The first top run measured the MSB step at code 32 as -676 nA, while the trimmed circuit at the same code read +10 nA. Cause: the DAC's reference, 0.4 uA into about 5 pF of unit gates, had not settled when the trim began 6.5 us after power-up (its code-32 current was 384 nA off at 8 us). A reference at four times the current with matching mirror fingers still took about 10 us, so the circuit was kept and the start-up sequence changed. Fix: rst_n is released 20 us after power-up, which the datasheet states, and the trim's first step now reads +6 nA at tt.
- **Edges measured against a supply of zero.** The top bench first normalised the reset gate to v(vdd), which is zero at the start of the power-up ramp, so every measure failed with a division error. Fix: the edges are read against VDD measured once it is up.
