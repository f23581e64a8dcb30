Design review
=============

The plan was reviewed before any circuit existed, by readers who had no part in it and
worked from the specification and the plan alone. Each finding below was shown by a
concrete case, and the plan was changed before design started. A second reading added
finding 9. The last column names the run that covers the finding now, or says plainly
that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 2 mA of tail and 1 mA a load device at gm/I near 12 per volt, RN is about
       -83 ohm against R0 near 90 ohm, so the load oscillates with the input off. A
       fully DC-coupled complementary pair also needs about 1.3 V of stack at ss and
       -40 C.
     - high
     - NMOS load pair coupled through C7/C8 and biased at vbnr, tail about 0.7 mA,
       margin abs(RN) of at least 2.5 R0 at fast_cold.
     - kick bench at every corner (kick_decay row) and its printed rn_margin. Typical
       gives 4.1 on the schematic. The driven margin is not yet measured.
   * - 2
     - An 8 mA core needs 160 to 190 fF a leg, which a series coil cannot match
       better than -6.3 to -8.6 dB.
     - high
     - Core about 3 mA, each leg 100 fF or less.
     - rl bench at every corner (return_loss row). cg prints the gate swing.
   * - 3
     - Gain falls about 5 dB from typical to slow_hot with a fixed tail.
     - high
     - Budget -5 dB typical and -10 dB at slow_hot on the schematic, 2 dB kept for
       extraction.
     - cg bench at every corner (conversion_gain row). The margin table of the
       datasheet is not built yet.
   * - 4
     - A coil model with all its loss in series puts 40 to 110 mV across the
       DC-coupled PMOS pair and unbalances the outputs by up to 1.7 dB.
     - high
     - Coil model with about 1 ohm per nH of metal resistance and the rest of the loss
       in parallel.
     - cg prints V(dp) - V(dn) at every corner. amplitude_imbalance row.
   * - 5
     - At a margin of 1.5 the gain moves three times as fast as R0, so a model fed
       from idle .ac benches misses by 2 to 4 dB.
     - high
     - Margin of 2.5, RDS and RN averaged over the drive, mean of the two pairs' 2f
       currents, I_N - I_P held within 0 to 0.3 mA.
     - cg prints I_N - I_P. The model and its bench are not built yet
       (model_agreement is pending).
   * - 6
     - dp carries twice the drain width of dn, and nothing resonates their
       single-ended difference, so the outputs differ by 0.3 to 0.7 dB.
     - medium
     - dn padded with C10.
     - amplitude_imbalance row at every corner.
   * - 7
     - The plan's own run times add to 4600 CPU seconds before faults.
     - high
     - Transients start from the operating point, settle 10 ns and take 16 periods;
       faults aim at single-tone benches.
     - The timed ``signoff run`` recorded in the README.
   * - 8
     - A DC block fault at a tenth of its value fails no row.
     - medium
     - The first circuit fault is the feed resistors drawn in rppd with rsil's
       squares.
     - The [[fault]] feed_resistor_type, failing return_loss at every corner.
   * - 9
     - No configuration judges the extracted core, so rows that the specification
       holds to the extracted netlist could pass on the schematic alone.
     - high
     - A configuration of kind analog for doubler_core, with cg, fr, kick and model on
       the extracted core at all four corners and the same limits.
     - Not built yet. It is listed in signoff/pending until the core is drawn.
