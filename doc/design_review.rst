Design review
=============

The plan was reviewed before any circuit existed, by readers who had no part in it and
worked from the specification and the plan alone. Each finding below was shown by a
concrete case, and the plan was changed before design started. A second reading added
finding 9. Findings 10 to 17 come from a review of the first circuit, held on the
landed schematic by reading its netlists, benches and sign-off results and by running
the function bench and the operating point at each corner. Findings 18 to 22 come from a
review of the landed doubler with its core drawn and extracted, by reading its
netlists, benches, layout script and reports and by running the kick decks and cg
outside CI. Findings 23 to 27 come from a review of the doubler made stable into any load,
by a clean-clone CI run, runs outside the project, reading the netlists, benches and
datasheet, and a reading of the plan for the drawn bias and the power-down, with an
operating point of the extracted core with its bias at the rails and a transient with
trial switches across the gate pairs. Findings 28 to 34 come from a review of the whole
doubler with its power-down, by a clean-clone CI run, runs outside the project and a
reading of the netlists, schematic text and layout scripts, and from a reading of the
plan for one placeable macro against the drawn GDS and the kit's extraction
resistances. The last column names the run that covers each
finding now, or says plainly that nothing covers it yet.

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
     - kick bench at every corner (kick_decay row). The idle margin, printed by kick
       until finding 15 removed the print, was 3.4 at fast_cold and 4.1 at typical on
       the first schematic, and 2.9 at ff, 1.32 V, -40 C with slow passives. The
       margin table, idle and driven, waits for the model's .ac benches and stands in
       signoff/pending.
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
     - doubler_core gets its layout key in signoff/doubler.toml, so every bench runs
       with the core extracted, and a configuration of kind analog judges the drawn
       core alone.
     - signoff/doubler_core.toml (DRC, LVS and cg at four corners on the extracted
       core) and signoff/doubler.toml, both run whole by ``make test`` in CI.
   * - 10
     - On a machine without scipy, ``make typical`` failed in every post script,
       because only .ci/run installed the Python packages.
     - medium
     - Packages pinned in requirements.txt and installed by the Makefile into
       build/venv, which the post scripts and .ci/run use.
     - ``make typical`` and ``make test`` from a fresh clone, run by .ci/run.
   * - 11
     - The function bench measured a bias that was still settling: -9.4 dB at 16 ns
       against -4.9 dB at 46 ns at slow_cold, with vbnr still rising at 46 ns.
     - high
     - vbn and vbnr fed from mirror branches of 75 and 100 uA, iref on a diode of its
       own, 0.1 pF decoupling; the function window placed after settling, and the
       settling time printed.
     - function at every corner (function row) prints settle_ns and lies within
       0.02 dB of cg's 12.06 GHz figure on the schematic; the extracted figures are
       in the README.
   * - 12
     - M9 left saturation at the slow corners (Vds 0.149 V against Vgs - Vth of
       0.149 V at slow_cold), and the tail current spanned 0.32 to 0.76 mA.
     - medium
     - M9 widened to 48 fingers with its replica at 4 fingers, for 97 mV or more of
       Vds - (Vgs - Vth) at every corner.
     - A scratch operating-point deck with ``signoff sim --schematic`` at the four
       corners and the passive crossings, recorded in the design notes. No CI bench
       prints the margin, because device names change on the extracted core.
   * - 13
     - M1 idled at 9.7 uA at slow_cold and 37 uA at typical, though the README said
       that the idle current tracks.
     - low
     - Low-density replicas, dividers at 0.95 and 0.92, L = 0.5 um mirrors. M1 now
       idles at 16 to 45 uA and M3 at 44 to 81 uA, and the README states the spread.
     - The same scratch operating-point runs, recorded in the design notes.
   * - 14
     - dc_power was a ``meas`` inside the cg tone loop, so a failed measure repeated
       the previous tone's value.
     - medium
     - DC power, I_N - I_P and V(dp) - V(dn) from the raw file in the post script.
     - tests/test_post.py (known supply and tank currents, missing vectors); cg at
       every corner (dc_power row).
   * - 15
     - The kick bench queried gm of M5 and M7 by schematic names, which stops the run
       on an extracted core.
     - high
     - kick keeps to its kick figures. The margin moves to the model's .ac benches.
     - kick at every corner with the core extracted (kick_decay row). The margin
       table is not built yet and stands in signoff/pending.
   * - 16
     - Imbalance had the least margin (0.64 dB at slow_cold on the schematic), and
       routing asymmetry adds to it directly.
     - medium
     - Mirror-image dp and dn routes; C10 sized against the extracted capacitance.
     - cg at every corner with the core extracted (amplitude_imbalance row), and the
       [[fault]] asymmetric_output_route.
   * - 17
     - ``make cg PIN=-3`` stopped, because the deck used band only inside a longer
       expression, so the cg target had never run.
     - medium
     - The deck passes ``{band}`` to its control section and a marker, and band=0
       runs the centre tone alone.
     - ``make cg``, ``make fr`` and ``make typical`` from a fresh clone;
       tests/test_post.py (centre tone alone, missing marker).
   * - 18
     - kick stepped at up to 5 ps with gear, 8.5 points a cycle at 23.4 GHz, where gear
       shrinks a ring to 0.77 of itself each cycle. With the loads open at typical a
       25 ns run at 5 ps decayed by 10 ns, and the same deck at 1 ps rang at 23.3 GHz.
     - high
     - kick and the stability bench step at 1 ps. The design note that defended 5 ps
       is corrected.
     - kick at every corner at 1 ps (kick_decay row); the stability rows below, which
       the landed circuit fails with its loads open.
   * - 19
     - With each output into 1 Mohm and the input off, a kick left a 23.3 GHz
       oscillation of 0.64 to 1.24 V peak to peak after 50 ns at all four corners. The
       unloaded margin abs(RN) / (RDS || RP) was 0.79 at typical and 0.74 at fast_cold.
     - high
     - Load pairs at 4 fingers, C7 and C8 at 4 um, tail at 3 times iref, L3 retuned to
       0.5 nH to centre the tank on the band.
     - stability bench with the core extracted: stability_open and
       stability_capacitive at every corner (below 1 mV peak to peak),
       stability_25_ohm and stability_200_ohm at every corner (below -60 dBm),
       stability_open_mismatch at fast_cold with 4 samples. The landed circuit read
       623 to 1225 mV on stability_open. The model bench's unloaded margin rows
       (unloaded_margin_idle and unloaded_margin_driven, at least 1.2 at every corner)
       and the [[fault]] load_sizes_before_fix.
   * - 20
     - At +3 dBm the imbalance reached 1.02 dB at fast_cold, and -3 dBm gave 0.80 dB at
       slow_cold. The datasheet gave no drive range or absolute maximum, and
       ``make model`` drove the gates to +6 dBm, past the rating of Vgs.
     - medium
     - The PMOS input pairs go from 20 to 18 fingers, so the 2f currents of the two
       pairs part by 0.16 to 0.73 dB over the 6 dB instead of 0.44 to 1.02 dB, and C10
       goes to 5.85 um. The datasheet states the drive range and an absolute maximum
       of +4 dBm, where Vgs peaks at 1.62 V against the kit's 1.65 V, and ``make
       model`` stops at +4 dBm.
     - conversion_gain_drive, amplitude_imbalance_drive and return_loss_drive at -3
       and +3 dBm at every corner; ``make drive-fr`` (rejection, worst of 20 samples)
       and ``make drive-peaks`` (device voltages) recorded in the datasheet.
   * - 21
     - The sign-off's MOS model form was written down nowhere. With rfmode=1 on every
       MOS, cg on the old schematic fell from -3.02 to -6.31 dB at typical.
     - medium
     - The datasheet names the plain form and its reason, and tabulates the RF form.
       On the new schematic the RF form costs 1.85 to 2.33 dB and the doubler stays
       stable in both forms, so no row is put under its limit.
     - ``make rfmode`` (cg and the open-load stability bench in both forms on the
       schematic at the four corners), recorded in the datasheet. It runs outside CI.
   * - 22
     - The README's CPU figure could not be traced to a record, and the first
       ``make cputime`` read elapsed time in place of CPU time.
     - low
     - Every deck prints the CPU time of its ngspice process. ``make cputime`` adds
       them up by bench, purpose and corner from the last whole runs and names them.
     - The CPU record in the README, from the sign-off run it names;
       tests/test_cputime.py.
   * - 23
     - Mute switches across the gate pairs conduct while the doubler runs. At slow_hot
       and +3 dBm g1 swings to -0.61 V and g3 to 1.60 V against 1.08 V, and trial
       switches of 4 and 8 um cost 0.60 dB of 2f output and raised the per-port
       fundamental by 4 to 13 dB.
     - high
     - No switch across the gate pairs. M10 and M11 pull dp and dn to vdd with en low,
       a node inside the rails in both states, and cost 0.01 dB of gain at most. A
       mute PMOS of 8 um across dp and dn was tried on the schematic and moved the
       worse port only from -22.9 to -24.1 dBm, because the residue on outn is not a
       difference between dp and dn. It was not built.
     - conversion_gain_drive, amplitude_imbalance_drive and return_loss_drive at -3
       and +3 dBm at every corner with M10 and M11 in place. The mute bench at 0 and
       +3 dBm at every corner, with the stretch row mute_output (-40 dBm), which is
       not met.
   * - 24
     - A short transient reads the bench, not the leakage. With en low only M7 and M8
       held dp and dn, whose 2.2 pF recharged by subthreshold conduction for
       microseconds, and a reference mirror whose diode hangs on the macro's supply
       would add its own 50 uA.
     - high
     - M10 and M11 hold dp and dn at vdd, so the off current settles within about
       0.1 us. The power-down benches take iref from a PMOS mirror whose diode has a
       source of its own, and the off current is the supply current plus the current
       into iref, judged only where it stays within 10 % over the last microsecond of
       a 3 us run.
     - off_current at every corner and off_current_hot at ff, 1.32 V and 105 C, with
       the settling and flatness printed. The [[fault]] ir_pull_down_on_pin.
   * - 25
     - The matches that set the core's currents (MNR to M1 and M2, MPR to M3 and M4, MT
       to M9, MR5 to M5 and M6) cross the cell boundary, so no common centroid inside
       replica_bias holds them, and no extraction shows a drop between the cells.
     - medium
     - replica_bias abuts the core's bottom edge with the four replicas in its top row,
       each at its core device's finger width, length and orientation. Its own mirrors
       are common-centroid rows with dummies, and its dividers are equal rppd units.
       The current shift is 1.6 to 2.5 % a mV for M1, so the floorplan allows 2 mV
       between the cells' supplies.
     - ``make supply-drop`` at the four corners, recorded in the design notes and the
       datasheet. DRC, LVS and the function row with replica_bias extracted in its own
       sign-off. Every bench of the doubler with both cells extracted.
   * - 26
     - Imbalance was signed off in one view of the device capacitance, single fingers,
       while the kit's model gives a multi-finger device 1/ng of their outer fringe.
       The extracted core with its fingers merged back had never been run for
       imbalance.
     - medium
     - ``make merged`` runs cg on both forms. C10 stays at 5.85 um, near the size
       where the worse form is least. The datasheet gives imbalance per fF on outp and
       outn, and the routing budget that holds 1 dB.
     - ``make merged`` (doc/merged.rst) at the four corners and at -3, 0 and +3 dBm,
       and ``make routing`` (doc/routing_budget.rst), both outside CI.
   * - 27
     - The tone on with en low is a state with current: the gates sit at the rails and
       swing 0.7 V at 0 dBm, so both pairs conduct at their peaks.
     - medium
     - The off-current rows are taken with the tone off, and the supply current and
       the output with en low and the tone on are recorded.
     - The mute bench at 0 and +3 dBm at every corner, recorded in the datasheet.
   * - 28
     - Listing the macro in the doubler's configuration breaks its benches. The macro's
       extraction is flat and renames inner nets (x1/n becomes x1_n), so the probes of
       the gates, the tail and enb no longer exist and ngspice writes nothing.
     - high
     - signoff/doubler.toml keeps its two leaf cells. The macro is signed off alone in
       signoff/doubler_macro.toml, whose cg deck (benches/cg_macro.sp) probes the
       macro's pins only. The cg figures of both configurations at the same corners
       give the cost of the joining wiring.
     - conversion_gain of signoff/doubler_macro.toml at every corner with the macro
       extracted, and every row of signoff/doubler.toml with both cells extracted, in
       ``make signoff``. The datasheet's integration section sets the two cg figures
       side by side.
   * - 29
     - The macro's sign-off had no CPU left. The record stood at 4433 of the 4500 CPU s
       before the macro's configuration added its runs.
     - medium
     - The macro's one row is conversion_gain on the cg bench, and its fault aims at
       the same short bench. The function bench was cut from 36 to 34 ns and wake_up
       from 40 to 36 ns, both one step short of where slow_cold's drift check refuses
       the record.
     - ``make cputime`` over the four configurations, in the README. Where the total is
       over the budget it stands in signoff/pending with its figure.
   * - 30
     - The supply drop inside the cells was some ten times what the replica match
       allows. vss reached M1 and M2 over two 0.8 um metal4 lines and single via4s,
       about 6 ohm a rail, 6 to 20 mV at the core's current, against 1.6 to 2.5 % of
       M1's current a mV and a 2.0 mV allowance.
     - high
     - TopMetal1 and TopMetal2 plates and straps with via arrays down to each row's
       source band. The sources of MNR, MPR and MT return on lines of their own to
       the source bands of M1/M2, M3/M4 and M9.
     - The drop calculation in the design notes ("Drop between the replicas and the
       core"), with the squares and via counts read from the drawn layout. No run
       shows the drop, because the extraction carries capacitance only.
   * - 31
     - An abstract with OBS only over drawn metal left the chip's supply stripes and
       signals free to cross the core, about 1 fF a crossing on outp and outn, and a
       supply pin on a layer the grid does not reach would leave the macro unfed.
     - medium
     - OBS over the whole footprint on every layer from Metal1 to TopMetal2 outside the
       pins, drawn by layout/lef.tcl from the outline and the pin rectangles. vdd and
       vss are TopMetal1 and TopMetal2 straps.
     - signoff's lef check of doubler_macro in ``make signoff``, and the pin table and
       keep-out in the datasheet's integration section, read from the LEF.
   * - 32
     - Coupling from the mirror-image input coils into the tank coil adds on L3's axis
       and eats the rejection: k = 0.01 from each input coil takes the worst sample
       to about 28.5 dB (calculation). No bench coupled the coils.
     - high
     - The top level takes the coils' inductance, Q, leads and couplings as
       parameters, with ngspice's coupled inductors. ``make coils`` moves each alone at
       the four corners. The datasheet states the ranges that hold every cg row and
       the rejection, and the placement rule for the input coils.
     - ``make coils`` (doc/coils.rst), outside CI, with fr among its benches, at the
       four corners and on the sign-off's own draw up to sample 17 at fast_cold.
   * - 33
     - The worst rejection sample fell from 43.2 to 38.6 dB, unexplained. Sample 17
       is the worst at every corner.
     - medium
     - The input pairs' mismatch sets it (design notes, "Rejection sample 17"). About
       1.5 times their gate area would hold 40 dB. That sizing is a calculation and
       is not built.
     - ``make rejection-groups``, fr at sample 17 with the mismatch on one device group
       at a time, at typical and fast_cold, outside CI.
   * - 34
     - Schematic text disagreed with the devices. replica_bias said MR5 has 3 fingers
       (it has 4), and doubler_core gave no reason for M10 and M11.
     - low
     - Every text block read against its device and every device given its reason.
       No size changed.
     - Reading each text block of circuits/doubler_core.sch and
       circuits/replica_bias.sch against the netlists. ``make netlist`` leaves both
       netlists as they were.
   * - 35
     - L1 and L2 at 1.6 or 2.4 nH fail return loss (slow_hot). The routing budget,
       found on the two cells apart, fails on the placed macro.
     - medium
     - The documents state both limits.
     - No project run covers either.
