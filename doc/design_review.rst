RUBEC design review
===================

The plan was reviewed against the specification before design work, by hand arithmetic and without simulation. Each finding below changed the plan. The last column names the test or run in this repository that shows the case, or says plainly that its part is not built yet.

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
     - dc bench prints iq_ua at every corner (5.4 to 8.7 uA, schematic); x_swing at most 57.6 mV and bandwidth at least 46 MHz at all four corners in ``signoff run``.
   * - 2
     - An NMOS-only ADC switch cuts off near VOUT = 1.8 V at slow_cold, so from about -4 uA the 50 fF is left behind (1.1 to 1.6 % FS of INL), and a 0 uA window after a -8 uA one starts 25 mV off because the ADC capacitor is never reset.
     - Blocks inl at the slow corners, function and model_agreement
     - The ADC load is an hv transmission gate, closed from the start of each reset to the end of the window, and INL is read from the ADC capacitor after it opens.
     - inl bench at slow_cold (0.285 % FS, schematic); top bench windows in the order -8, 0, +8 uA, where the 0 uA window reads within 0.5 % FS at every corner.
   * - 3
     - When the current steps at the window's start each mirror side loses C times its change of Vgs, which grows on one side and shrinks on the other, so the lost charge is not a pure gain error (about 0.3 % FS of bow with 40 um^2 mirrors).
     - Blocks inl
     - The current steps at each window's start in the inl and top benches, and the error budget carries the lag that changes with amplitude as its own INL term.
     - inl bench with stepped windows (at most 0.285 % FS); ``python3 -m rubec.budget`` lag term, which also picks IQ = 1.5 IB for it. The comparison against step runs at +-2 and +-8 uA comes with the model, not built yet.
   * - 4
     - A pointwise gain Iz/Ix counts offset at small inputs (a 1 % N/P difference gives 1.05 or 0.95 at +-1 uA), and a 10 MOhm bitline resistance returned to VSS adds 150 nA.
     - Blocks gain_min and gain_max, corrupts offset_raw_na
     - Gain is (Iz(Ix) - Iz(0))/Ix over the 20 nonzero points. The bitline source and its 10 MOhm return to VY.
     - dc bench; the bitline model of every bench returns to VY.
   * - 5
     - Keeping a bit while VOUT > VREF ends the search on the largest code whose net current is still negative, so the residual lies in (-25, 0] nA and the worst seed nears 42 nA at slow_hot.
     - Degrades the trimmed_offset margin
     - The comparator reference is VREF - 20 mV from the bench, half an LSB over 2 us, which centres the residual on zero.
     - top bench at tt, slow_hot and fast_cold with 10 seeds each (worst 14.6 nA, schematic). The Icarus bench over many offsets is not built yet.
   * - 6
     - At cap wcs the MIM alone is 1.375 pF and the node 1.48 pF, a gain of -15.5 % against 1.25 pF, so with the slow-corner lag the error reaches 20 to 21.5 % FS.
     - Blocks function at slow_hot and slow_cold
     - The MIM is sized so that the node totals 1.25 pF at tt with its loads, and the ideal output uses C measured in each deck from a bench current into a copy of the MIM and the ADC capacitor.
     - top bench at slow_hot and slow_cold (8.1 and 7.9 % FS, cnode_pf printed, schematic).
   * - 7
     - A model that leaves out the ADC's 50 fF, takes one time constant from the ac bench and ignores the skew of int_rst cannot agree within 1 % FS.
     - Blocks model_agreement
     - The model will take the node capacitance with its loads, the charge lost for each sign and amplitude from step runs, and the window timed at the reset switch's gate.
     - Not run yet: the model is not built (signoff/pending).
   * - 8
     - Random N/P mirror mismatch bows the transfer curve by about 0.3 % FS per sigma, which the trim cannot remove and the inl row, run without mismatch, cannot see.
     - Gap in verification
     - The model will report the INL from mismatch, with the mismatch taken from the top bench's seeded runs. No limit changes.
     - Not run yet: the model is not built (signoff/pending).
   * - 9
     - A registered int_rst cannot make a 100 ns window from a 1 MHz clock.
     - Blocks every windowed row in normal mode
     - In normal mode int_rst is the inverse of win through gates alone.
     - top bench windows of 100 ns at every corner, cosimulated with the logic. The Icarus check that int_rst follows win between clock edges is not built yet.
   * - 10
     - A user who holds win high for exactly 100 ns lets the reset close about 3 ns before the ADC switch opens, because the shifter's delays differ, and the ADC keeps only about 60 % of the output.
     - Degrades every windowed output in the user's hands
     - The port table states that win must stay high until the ADC switch has opened, with margin, and the top bench holds win 20 ns past the ADC opening. The datasheet gives the win-to-reset delay at each corner.
     - top bench, which holds win 121 ns and prints win_delay_ns and reset_margin_ns (0.98 to 2.34 ns and 20.6 to 22.1 ns, schematic); the datasheet gives both at each corner.
