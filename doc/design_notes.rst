Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are
from the schematic at the typical corner unless an entry says otherwise.

Drive level 3 dB too high during first sizing
---------------------------------------------

The first exploratory bench set each 50 ohm source to sqrt(8 x 50 x P), which is the open
circuit voltage of a single-ended source. The differential source of 100 ohm needs
sqrt(200 P) on each side, 0.447 V peak at 0 dBm. The core was first sized at 3 dB too
much drive and showed -2.6 dB of gain, which fell to -8.1 dB at the true level. We kept
the source equation once, in the bench harness, and retuned the feeds and bias.

Replica diodes starved by their dividers
----------------------------------------

The first rppd dividers of the replica were 15 kohm in all and drew 40 of the 50 uA of
iref, so vtail and vbnr collapsed and the core idled at 0.3 mA. The dividers now draw
about a third of the diode current, and the replica devices were resized to hold the
core's current density.

Bias start-up slower than the function bench
--------------------------------------------

With 60 kohm dividers and 1.35 pF of decoupling, vbn settled with a time constant of
about 16 ns, because the node also charges the input DC blocks C1 and C2 through the
feeds. The function bench, which ramps vdd in 5 ns and measures 10 ns later, gave
-21.4 dB. The decoupling is now 0.34 pF a node and the divider's Thevenin resistance is
about 3.3 kohm, which gives -6.2 dB in the same bench. The bias still moves during the
function bench's window, so function reads about 3 dB below cg. The entry "Function
bench measuring a settling bias" below gives the later fix.

Tail transistor in triode
-------------------------

A fixed vbnr left M9 with 50 to 60 mV across it, so the load current followed vbnr and
not vtail. vbnr then came from a replica finger of M5 above an rppd resistor. That did
not hold the tail node near 0.26 V at every corner, as this note first said: it sat at
0.259, 0.236, 0.149 and 0.272 V at typical, slow_hot, slow_cold and fast_cold, and M9
was still out of saturation at both slow corners (see "Tail out of saturation at the
slow corners").

Output tank tuned far below 24 GHz
----------------------------------

With L3 at 1.5 nH the output peaked near 12 GHz. The drain, gate and load capacitance
across dp and dn is about 100 fF differential, far more than the first estimate. L3 is
now 0.42 nH, peaking near 23.5 GHz with the loaded Q low enough to cover the band.

Input legs lighter than planned
-------------------------------

Each input leg presents about 60 fF, not the 100 fF of the budget. A series coil then
matches 50 ohm only with higher feed resistance, so R1 to R4 are 1.4 kohm rsil each
(0.7 kohm a leg) and L1 and L2 are 2.0 nH. This also raises the gate swing to 0.74 V
peak, still well inside the gate limit. With 2.2 kohm feeds the swing reached 1.2 V, so
the feeds were not taken that far.

Device currents unreadable in the cg bench
------------------------------------------

ngspice reads ``@n.xdut.xcore.xm1.nsg13_lv_nmos[ids]`` in a ``let`` or ``meas`` as the
device's present value, not as the saved vector, so the pair currents came out as zero.
The names would also change once the core is extracted. The cg bench now derives
I_N - I_P from the supply current and the DC current of L3, taking the tail and bias
currents at their idle values. The figure is good to some tens of uA. The kick bench
read gm of M5 and M7 by their schematic names for an rn_margin print, which stops the
run on an extracted core, so that print was dropped. The negative-resistance margin
belongs to the model's .ac benches, which are not built yet.

Noise analysis with a save list
-------------------------------

ngspice ran no .noise after a ``save`` command had limited the saved vectors. The noise
bench runs .noise first and the carrier transient after it.

Python packages missing outside CI
----------------------------------

Only .ci/run installed numpy, scipy and pytest, so ``make typical`` on a machine
without scipy failed in every post script. The packages are now pinned in
requirements.txt, and the Makefile installs them into build/venv, whose interpreter
the post scripts of signoff/doubler.toml call by path.

DC power repeated from the previous tone
----------------------------------------

The cg bench measured DC power with ``meas`` inside its tone loop, and a failed measure
keeps the previous value. DC power, I_N - I_P and V(dp) - V(dn) now come from the raw
file of the centre tone, averaged over the same coherent window as the harmonics.

cg make target refused by signoff
---------------------------------

signoff sets a parameter only where a deck writes it as ``{band}``, and cg used band
only inside a longer expression, so ``make cg`` stopped before it ran. The deck now
passes ``{band}`` to the control section with ``.csparam`` and to a marker source,
and band=0 runs the centre tone at FIN alone, which the post script reads from the
marker.

Function bench measuring a settling bias
----------------------------------------

At slow_cold the function bench read -9.4 dB at 16 ns, -5.6 dB at 32 ns and -4.9 dB
at 46 ns. The slowest node was vbnr. MP3 fed only 20 to 35 uA into CBR and, through R5
and R6, into C7 and C8 (about 0.9 pF in all) from about 10 kohm, a time constant of 10
to 16 ns. The output common mode also fell about 0.55 V as the core came up, and C7
and C8 coupled that step back onto vbnr. vbn charged CBN and, through the feeds, C1 and
C2 from a share of iref (about 7 ns), and every PMOS branch waited on the iref node,
which the vbn divider loaded.

iref now has a diode of its own, vbn and vbnr are fed from mirror branches of 75 and
100 uA, and CBN, CBP and CBR are 0.1 pF. The noise estimate moved by less than 0.2 dB.
The function bench ran to 40 ns (36 ns since the second CPU cut below), takes its gain from the last 16 periods and prints
settle_ns, the time from the end of the supply ramp until the 2f amplitude stays within
0.5 dB of its final value. On the schematic that is 9.2 to 13.1 ns, against about
33 ns before at slow_cold, and function agrees with cg's 12.06 GHz figure within
0.02 dB at every corner. The gates of M5 and M6 and the tail node settle last, within
about 12 mV at 40 ns at slow_cold. Cutting R5 and R6 to a quarter gained about 10 ns
there but cost 0.1 dB of gain, so they were kept.

Tail out of saturation at the slow corners
------------------------------------------

With 16 fingers, M9 needed 0.27 V of overdrive at slow_hot. M7's source-gate drop
(0.60 V), M5's Vdsat (0.21 V) and M9's Vdsat (0.26 V) add to 1.07 V against the 1.08 V
supply. M9 now has 48 fingers (120 um) and its replica MT 4 fingers, so the tail
carries 12 times 50 uA and M9's overdrive is 0.11 to 0.13 V. Operating points on the
schematic, from a scratch op deck run with ``signoff sim --schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - tail current (uA)
     - tail node (V)
     - Vds - (Vgs - Vth) of M9 (mV)
     - Vds - Vdsat of M9 (mV)
   * - typical
     - 586
     - 0.276
     - 162
     - 119
   * - slow_hot
     - 527
     - 0.241
     - 110
     - 52
   * - slow_cold
     - 461
     - 0.193
     - 97
     - 67
   * - fast_cold
     - 663
     - 0.309
     - 201
     - 174

At the crossings of slow MOS with fast passives the margin is smaller, because vbnr
follows the sheet resistance of RR5: 71 mV by Vds - (Vgs - Vth) and 41 mV by the
model's Vdsat at 1.08 V and -40 C, and 80 and 22 mV at 105 C. M9 stays in saturation
there, and the gain figures are in the crossings table.

Idle current not tracking
-------------------------

M1 idled at 9.7 uA at slow_cold, 37 uA at typical and 35 uA at fast_cold. The rppd
dividers took a fixed 0.79 of each replica's Vgs, and the offset that this leaves is
worth more in current where Vgs is high and the temperature low. Short-channel mirrors
with unequal drain voltages added to the spread. The replicas now run at low current
density, with dividers of 0.95 (vbn) and 0.92 (vbp), and the mirrors use L = 0.5 um.
M1 idles at 16 to 45 uA and M3 at 44 to 81 uA over the four corners, a spread of 2.8
and 1.9 where it was 4.1 and 6.9. We did not trace the rest of M1's spread. One
candidate is that M1's drain follows dn (0.45 to 0.75 V) while its replica's drain
sits at its gate voltage.

With M3 idling higher at slow_cold, I_N - I_P under drive there is now -0.12 to
-0.01 mA, outside the 0 to 0.3 mA window of the current budget. The PMOS load pair
(M7 and M8) then carries up to 0.12 mA less than the tail under drive. No row moved
past its limit, and the model's .ac benches will show whether the negative-resistance
margin still holds there.

Sign-off run over its CPU budget on the extracted core
------------------------------------------------------

With the core extracted, a whole ``signoff run signoff/doubler.toml`` took 4210 CPU
seconds on 8 cores against a budget of 3000, where the schematic had taken about 850.
Magic extracts every finger as a device of its own, so ngspice evaluates about 150 MOS
in the core instead of 9, and each transient costs six to seven times as much. The 80
mismatch samples of fr took 2640 of those seconds.

The cg, rl, fr and noise transients now settle for 5 ns after the tone starts, instead
of 10 ns, before their 16-period window. On the extracted core the figures moved by at
most 0.11 dB of rejection (40 to 47 dB, typical, slow_cold and fast_cold, two to four
samples each), 0.01 dB of gain and return loss, and 0.01 dB of imbalance (typical,
slow_hot and slow_cold), so the shorter window was kept.

The model bench and a third fault then needed about 400 CPU seconds more. The cg, rl and
noise transients now open their window 2 ns after the tone starts, and the function
bench runs to 36 ns instead of 40. At 4 ps steps no figure moved by more than 0.023 dB
at any corner. The function bench is held at 36 ns by the post script's drift check, not
by settle_ns: at slow_cold the 2f amplitude drifts 0.107 dB over the last 10 ns of a
34 ns run, which the check refuses, and 0.057 dB at 36 ns. Loosening reltol to 1e-3, or
trtol, saved up to half the CPU but moved the gain by 0.15 to 2.3 dB, so the [spice]
options stay at reltol 1e-4 with gear. In cg, rl and noise the bias is still recovering
from the drive when the window opens (vbnr 902 mV at 2.4 ns, 893 mV at 11.4 ns at
slow_cold), but the figures in dB move by about 0.02 dB between a 3.4 ns and an 11.4 ns
run, so only the function bench measures a settled bias.

We also tried merging the parallel fingers of the extracted netlist into multi-finger
devices, as the schematic has them. That ran as fast as the schematic but gave 1.65 dB
more gain at typical, because the kit's MOS model scales the outer fringe capacitance
as cfrw = 2e-16/ng: a device of ten fingers carries a tenth of the fringe of ten
single-finger devices, about 4 fF less between gate and drain for M1. Part of the gain
that extraction costs is therefore this term of the model and not the wiring. We kept
Magic's netlist of single fingers, which is the pessimistic one, and sign off on it.

Drain wiring of the first drawn rows
------------------------------------

The first extraction had 77 fF on dp and 61 fF on dn, and the worst gain fell to
-7.1 dB at typical. Every contact carried a metal2 strap of the full finger height, so
each drain ran beside two source straps on metal1 and metal2 along the whole finger.
Each contact now has vias only under its own metal3 band, and the contacts cover 50 or
75 % of the finger. dp and dn came down to about 48 and 42 fF.

Gate wiring and imbalance
-------------------------

With the extracted wiring of every net except dp, dn, outp and outn removed, the gain
rose by 0.7 dB and the imbalance fell from 0.71 to 0.25 dB, while removing the output
wiring alone changed little. g1 and g2 carried about 15 fF of wiring against 21 fF on
g3 and g4, and the NMOS gates, at half the PMOS width, lose a larger share of their
swing to it. The 2f currents of the two pairs then differ and flow as common mode into
the loads. The feeds were folded with their gate end at the far edge of the DC block,
the input blocks moved closer, and C1 and C3 placed 2 um apart, which brought g1 to
12.1 fF and g3 to 17.0 fF.

dn padding sized on the extracted core
--------------------------------------

With C10 at 7.3 um, as sized on the schematic, the extracted imbalance was 1.26 dB at
slow_hot and 1.19 dB at slow_cold, with outp the larger. A sweep of C10 in the
extracted netlist put the lowest worst-corner imbalance near 5.5 um, which is now
drawn. The imbalance moves by about 0.025 dB per fF of padding, so C10 must follow any
change of the dp or dn wiring.

rppd drawn without its marker layer
-----------------------------------

Magic writes rppd without the EXTBlock layer, so LVS found no R5 and R6.
layout/extblock.py adds EXTBlock 0.18 um round each rppd body after Magic has written
the GDS.

First DRC errors of the drawn core
----------------------------------

Small via landings broke the minimum area of metal2 to metal4, so each via stack pads
its inner metals. The metal bands of the M9 row came within 0.165 um of its gate pads,
so the bands are clamped below the pads. A TopVia1 landing of 1.26 um sat on a
narrower end of a TopMetal1 branch, which now covers the landing.

Tail row wider than the transistor block
----------------------------------------

Widening M9 to 48 fingers drew it as one strip of 42.5 um, about twice the M3 row, 14 um
past the substrate ties and under C7 and C8. Fewer, wider fingers would have fitted,
but M9 mirrors the 2.5 um fingers of its replica MT. In an operating-point check, 24
fingers of 5 um carried 16 to 25 % and 16 of 7.5 um 29 to 45 % more current than 48 of
2.5 um at the same vtail. M9 is now three rows of 16 fingers with substrate ties on
both sides. One row stays between M5 and M1, and two lie below the PMOS rows, so the
dp and dn trunks keep their length. The cell grew from 12925 to 14095 um2, dp kept
47.8 fF and dn gained 0.2 fF.

Feed-resistor fault lost on the extracted core
----------------------------------------------

Once doubler_core had its layout key, the feed-resistor fault patched only the
schematic, which the benches no longer simulate, so return loss stayed met. The patch
now draws the feeds in rppd in the layout script too, and the fault rebuilds the
netlist and the layout. LVS still matches, and return loss falls to about -5.2 dB at
every corner.

Schematic imbalance after C10 was sized on the extracted core
-------------------------------------------------------------

With the estimated wire loads gone from doubler_core and C10 cut to 5.5 um against the
extracted capacitance, the schematic alone shows 1.20 dB of imbalance at typical and
1.36 dB at fast_cold, while the extracted core gives 0.32 and 0.40 dB (``signoff sim
--schematic`` against the whole sign-off run). The extracted core differs from the
schematic in its drawn wiring and in the fringe capacitance of its single fingers, and
we did not split the two, so the schematic no longer predicts the balance. The
specification holds imbalance to the extracted core. Work on the schematic alone must
take C10 from the layout, not from a schematic sweep.

Transient benches read the gain low at 4 ps steps
-------------------------------------------------

The first model agreed with the cg bench to 1.1 to 1.35 dB at the four corners, always
high. A held-drain transient showed the gate swing 4.6 % below the small-signal gate gain,
but the .ac runs found no large-signal cause. The cause was the bench. With gear
integration and steps of at most 4 ps (20 a period at 12.06 GHz), the transient damps
the input resonance of L1 and the gates. On the extracted core at typical, the cg centre
tone read -4.33 dB at 4 ps, -4.22 dB at 2 ps, -3.99 dB at 1 ps, -3.91 dB at 0.5 ps and
-3.89 dB at 0.25 ps (one run each of the 6.4 ns cg deck with the step changed). At
fast_cold and slow_hot, 1 ps and 0.5 ps differ by 0.08 and 0.07 dB. Return loss read
0.37 dB worse at 4 ps, and the noise floor 0.34 dB worse. Rejection scattered by about
0.3 dB as the window moved, against 0.05 dB at 1 ps. The step was not what limited the
CPU time, because the tolerances already held the average step near 1.5 ps: a 3.4 ns cg
tone takes 27 CPU s at 1 ps against 24 s at 4 ps. Every transient bench except kick now
steps at 1 ps or less, and fr opens its window 3 ns after the tone starts instead of
5 ns. kick kept 5 ps at first, on the belief that a decay check at the larger step stays
honest. It does not, because gear damps a ring at 5 ps (see "Kick bench damped by its
own integration"), and kick now steps at 1 ps as well.

Model from idle parameters misses by about 1.5 dB
-------------------------------------------------

With the tank's conductances taken at the idle point (held drains, gates at their bias),
the model gave -2.48 dB at typical against -3.99 dB from the 1 ps transient. Under the
0 dBm drive the input pairs conduct for part of each cycle, and the negative-resistance
pair sees a differential swing of about 0.3 V. The model now averages each node's
admittance over the gate swing (a time average, since the drain voltage at 2f multiplies
the mean conductance) and the admittance between dp and dn over the output swing
(weighted by 2 sin^2 like a describing function), and finds the output swing by
iteration. abs(RN) falls from 198 to 156 ohm at typical, the margin from 2.76 to 2.51,
and the model gives -3.31 dB, 0.67 dB from the transistors.

Model rejection without the drawn core's feedthrough
----------------------------------------------------

The first 200-sample histogram of the model, with the kit's threshold and gain mismatch
of M1 to M4, had a median of 54 dB against 43.5 dB for the 20 transistor samples of the
sign-off, whose spread was only 39 to 45 dB. Capacitor mismatch is one draw shared by
every cmim in the kit's models, so C1 and C2 do not differ. With the drains held and the
input driven in antiphase at 12.06 GHz, the extracted core passes 0.13 mA per volt of
source into dp and 0.09 mA into dn at idle, which a symmetric core would cancel. The
model now takes that feedthrough from the held .ac runs, weighted over the gate swing,
and its nominal rejection at typical is 43.5 dB.

Replica divider fault not caught at the top tap
-----------------------------------------------

The planted fault was first drawn as vbn taken from gn, the top of the RN1/RN2 divider.
That tap is only 5 % above the right one, so vbn rose by 22 to 27 mV, M1 idled at 1.5
to 2 times its normal current in moderate inversion, and function rose by 0.22 to
0.51 dB at the four corners (`signoff sim signoff/doubler.toml function` on a patched
copy, core extracted). The model's kn moved by only -1.3 % at typical (14.62 against
14.81 mA/V^2). The patch stays in tests/faults/ as a listed miss with no [[fault]]
entry. Two other slips of the same divider were run at the four corners with the cg
bench:

- vbn taken from the bottom of the divider idles the NMOS pair off, and cg_min_db falls
  to -18.5 to -25.3 dB. This is the planted fault replica_bias_tap, caught by
  conversion_gain at every corner, and it moves kn from 14.81 to 9.07 mA/V^2 at typical.
- The divider hung from vbnr idles M1 and M2 in strong inversion at 3.29 mA for the
  pair, against 0.073 mA. Gain stays between -2.5 and -7.0 dB, imbalance misses at three
  corners but reads 0.96 dB at fast_cold, and the function bench's 2f amplitude never
  settles, so its post script gives no figure. No row catches it cleanly.

Under replica_bias_tap the model misses the transistors by 10.2 dB, because the square
law cannot follow a pair biased off. The fault is not aimed at model_agreement.

spicelib's reader not adopted
-----------------------------

spicelib 1.6.4 read the 30 raw files that the benches write (cg, fr, rl, function and
noise, from one `signoff sim` of each at typical with two samples) with values equal to
ours. It failed the cases of tests/test_rawfile.py. It rejects ngspice's own unpadded
ascii file, pads a one-point vector with zeros to the plot's length, and reads without
error an empty file, a header cut short, a binary file with its last plot cut off, an
ascii value cut short, unknown flags and a misnumbered variable. It raises only when a
binary file is cut inside its last plot's data. The project keeps its own reader.
Our reader has since dropped the ascii form and vectors shorter than their plot, which
no deck writes, and refuses both.

Kinks in the model's gain against frequency
-------------------------------------------

The first datasheet plot of the model's gain against output frequency had small steps
at a few frequencies at every corner. The gate swing changes with frequency, and the
square-law fit took only the swept points inside the swing, 0.1 V apart, so k and vt
jumped each time a point entered the window. The fit now runs on a fine grid
interpolated between the swept points (monotone cubic), and the curve is smooth to
0.005 dB in its second difference. The centre figure at typical moved from -3.31 to
-3.37 dB.

Tank peaks below the band
-------------------------

With the core extracted, the model's gain peaks near 22 GHz at every corner, and the
band from 23.75 to 24.5 GHz lies on its upper side: the transistors lose 0.6 to 0.9 dB
across it (cg bench, three tones), as the model does. L3 was tuned on the schematic,
and the extracted core adds drain capacitance, mostly the fringe of its single fingers.
Every row was met as it stood, so L3 was not retuned at first. It was retuned with the
weaker load of "Oscillation with the outputs open", which took most of the drain
capacitance away.

Kick bench damped by its own integration
----------------------------------------

kick stepped at up to 5 ps with gear, which is 8.5 points a cycle at 23.4 GHz. At that
step second-order gear shrinks a ring to 0.77 of itself each cycle, as if about 700 ohm
sat across the tank, so a tank that oscillated on its own still read as decaying. Every
bench that judges a decay or an oscillation now steps at 1 ps or less.

Oscillation with the outputs open
---------------------------------

With each output into 1 Mohm, the input off and a 10 mA, 1 ns differential kick at the
outputs, the landed doubler still rang at 23.3 GHz after 55 ns: 1.00 V peak to peak
between the outputs at typical and 1.26 V at fast_cold (a 55 ns deck at 1 ps, core
extracted). The load pair had been sized for a tank loaded by the two 50 ohm loads, and
its negative resistance (198 ohm at typical, 169 ohm at fast_cold, idle, model bench) was
smaller than the tank's own loss, RDS in parallel with the feed resistors. The unloaded
margin abs(RN) / (RDS || RP) was 0.78 at typical and 0.74 at fast_cold.

- The load pairs went from 12 and 8 fingers to 4 each (M5 to M8), and C7 and C8 from 14
  to 4 um a side. The tail went from 12 to 3 times iref, so M9 has 18 fingers and MT 6.
- The smaller drain capacitance raised the tank peak, so L3 went from 0.42 to 0.5 nH to
  centre it on the band. L1 and L2 went from 2.0 to 1.8 nH at first, because the gate
  gain had peaked at 11 GHz, and came back to 2.0 nH (see "Input coils tuned on the
  extracted core alone"). C10 was swept again on the extracted core (5.5, 6.0, 6.2 and 6.5 um),
  and 6.2 um gave the least worst-corner imbalance at 0 dBm. It moved to 5.85 um with
  the PMOS pairs of "Imbalance parting with drive".
- On the extracted core the model bench now gives the driven negative resistance as
  295 ohm at fast_cold against 216 ohm for RDS || RP. A tank kick (0.5 mA for 20 ps,
  outputs into 1 Mohm, 55 ns at 1 ps) dies to below 0.02 mV peak to peak at all four
  corners.
- The stability bench, written for this case, shows the same on both circuits. On the
  landed circuit its open-load row read 969, 1225, 718 and 623 mV peak to peak at
  typical, fast_cold, slow_cold and slow_hot, ringing at 23.1 to 23.4 GHz, and 0.2 pF
  each side rang at 794 mV (17.65 GHz, typical). On the new circuit every stability row
  reaches the bench's floor of 1e-6 mV, with 4 mismatch samples at each corner (signoff
  sim of stability at the four corners, core extracted).
- The cost is gain. The worst cg tone at 0 dBm is -5.94 dB at slow_hot, against -5.8 dB
  before (cg at four corners, three tones, core extracted). Return loss is at worst
  -11.56 dB, at slow_hot. The PMOS loads were also tried at L 0.2 um, which cost a further
  0.13 dB at slow_hot for 2 % more margin.

Load pair alone not a fault of the open-load row
------------------------------------------------

The planted fault for the open-load row was first to be the load pair drawn at its old
width. With M5 to M8 at their old sizes and everything else as fixed, the doubler stays
stable with the outputs open at all four corners, because the small C7 and C8 and the
lower tail current hold the negative resistance down. Old C7 and C8 alone, the old tail
alone, and the old pair with old C7 and C8 were stable too (schematic, fast_cold). The
old pair with the old tail rang at 141 mV, and the whole old load side at 810 mV. The
fault therefore draws the whole load side at its sizes from before the fix, and the
open-load row reads 344 to 929 mV over the four corners (core extracted).

Model bench test pinned to the old coils
----------------------------------------

The retuned coils were committed without a pytest run, and the model bench's test of
the coil values read from the top level still expected L1 at 2.0 nH and L3 at 0.42 nH.
The test now expects 1.8 and 0.5 nH, and `make pytest` runs before each circuit commit.

CPU record read wall-clock time
-------------------------------

The first `make cputime` read ngspice's `rusage` total, which is elapsed time: a deck
that ran `shell sleep 3` reported 3.6 s. Every deck now ends by reading the CPU time
of its ngspice process from /proc (benches/cpu_time.sh), and a test holds that figure
to the process accounting within 25 %. CPU time still moves with the load of the
machine (24 to 34 s for the same cg run), so the record comes from an otherwise idle run.

Imbalance parting with drive
----------------------------

On the landed doubler the imbalance reached 1.02 dB at +3 dBm (fast_cold) and 0.80 dB
at -3 dBm (slow_cold). With 0 V probes in the drains of M1 to M4 (scratch copies of the
cg deck, core extracted, circuit of the weaker load), the PMOS pair's 2f current falls
behind the NMOS pair's as the drive rises. Their ratio moved by 1.02 dB from -3 to
+3 dBm at fast_cold, 0.53 dB at typical, 0.51 dB at slow_cold and 0.44 dB at
slow_hot, and the PMOS current lagged by 10 to 14.5 degrees. The imbalance follows a
fixed offset for each corner plus about 1 dB per dB of that ratio, because the
difference flows as common mode into the loads.

- A 30 pF supply decoupling capacitor and a lower output common mode did not help.
  An ideal capacitor in place of C10 cut the spread over the corners at 0 dBm from
  0.99 to 0.69 dB, so about 0.15 dB each way comes from the cmim padding, which does
  not track the PMOS drain capacitance over the cap corners.
- Moving the replica taps (RN1 3 to 1 um, RP2 2.3 to 5 um) so both pairs idle alike
  in class B held the parting to 0.10 to 0.37 dB and the worst imbalance to 0.56 dB.
  It nearly doubled the current of M7 and M8 at idle and took the unloaded idle margin
  to 1.14 at fast_cold, under its 1.2, so it was taken out.
- The PMOS pairs at 18 fingers in place of 20, with C10 at 5.85 um, hold the parting
  to 0.16 to 0.73 dB. Over -3, 0 and +3 dBm the worst imbalance is 0.61 dB (slow_cold,
  -3 dBm), against 0.75 dB before, for 0.16 dB of gain at 0 dBm (-6.10 dB at slow_hot)
  and a worst unloaded margin of 1.24. Two more PMOS fingers made it worse. This is
  what was kept.
- I_N - I_P under drive reaches 0.42 mA at fast_cold and +3 dBm, past the plan's
  budget of 0 to 0.3 mA (0.29 mA before). No row judges it, and the model agreement
  holds at 0 dBm. A C10 that tracks the PMOS drains (dummy PMOS drains in place of
  cmim) or a centre-tapped L3 would remove the rest, and neither was tried.

Input coils tuned on the extracted core alone
---------------------------------------------

L1 and L2 went to 1.8 nH with the weaker load, chosen on the extracted core, where the
worst return loss was -11.1 dB. The same benches on the schematic then read -6.4 dB at
slow_hot, under the specification's -8 dB, because the schematic's multi-finger devices
carry less gate capacitance than Magic's single fingers. The truth lies between the two
views, so the match must hold in both. The four corners were run at each value (rl, core
extracted and schematic, and cg with the core extracted):

======  ================  ================  ===================
L1      rl, extracted     rl, schematic     cg, extracted
======  ================  ================  ===================
1.8 nH  -11.1 dB          -6.4 dB           -6.10 dB
1.9 nH  -13.0 dB          -7.6 dB
2.0 nH  -14.0 dB          -9.1 dB           -6.23 dB
======  ================  ================  ===================

The coils went back to 2.0 nH, which costs 0.13 dB of gain at slow_hot and holds return
loss in both views (worst figures over the four corners, 0 dBm).

Imbalance in both views of the device capacitance
-------------------------------------------------

Magic extracts single fingers, each with the full outer fringe, while the kit's model gives a
multi-finger device 1/ng of it. C10, L3, L1 and L2 were tuned on the single fingers, and the
schematic read 1.16 dB of imbalance at typical and 1.49 dB at fast_cold and +3 dBm. We
therefore built the other view of the drawn core. rising_octave/merge.py takes Magic's
netlist and puts each schematic MOS device in place of its parallel fingers (same total
width, ng the number of fingers, the schematic's as, ad, ps and pd). Dummies, resistors,
capacitors and every wiring capacitor stay as extracted. merged/doubler.toml simulates that
netlist through `extracted`, and `make merged` runs the cg rows on both forms into
doc/merged.rst.

- The merged form holds imbalance at every corner and drive: 0.66 dB at worst (fast_cold,
  +3 dBm, outn the larger) against 0.64 dB for single fingers (slow_cold, -3 dBm, outp the
  larger). The schematic's miss comes from the drawn wiring that it lacks, not from the
  fringe term. Run again with M10 and M11 in the core, the worst is 0.65 dB in both
  forms, at the same places.
- The merged form has 0.3 to 0.7 dB more gain than the single fingers. The 1.65 dB noted
  in "Transient benches read the gain low at 4 ps steps" was for the core before the
  weaker load.
- Note that Magic gives some dummies the area of the shared diffusion next to them (8.6 um2
  of tail junction on one dummy of the M9 rows). The merge keeps it, so the tail carries
  that junction twice in the merged form. The tail is a common-mode node.

C10 was swept on both forms with the netlists edited in place (scratch copies of the
extracted and schematic netlists, since signoff refuses a project netlist whose C10
differs from the schematic's). Each point is cg's centre tone at the four corners and at
-3, 0 and +3 dBm:

=======  ===================  ===================  ======================
C10      worst, single        worst, merged        worst at 0 dBm, both
=======  ===================  ===================  ======================
5.6 um   0.65 dB              0.75 dB              0.61 dB
5.85 um  0.64 dB              0.66 dB              0.51 dB
6.1 um   0.78 dB              0.62 dB              0.53 dB
=======  ===================  ===================  ======================

Interpolated, the worst of the two forms is lowest near 5.87 um, so C10 stays at
5.85 um and the layout is unchanged. Return loss with it is -13.99 dB at slow_hot on the
single fingers (-13.74 dB at +3 dBm) and -10.97 dB on the merged form (-10.75 dB at
-3 dBm), from `signoff sim` of rl at typical and slow_hot on each configuration.

Routing budget of the outputs
-----------------------------

The cg bench now takes a capacitor from each output to ground (cextp and cextn, 0 in every
row, and the figures at typical were identical to four places with the capacitors in).
`make routing` adds 20 and 40 fF at one output at a time, at the four corners and three
drives, on the signed-off form. At typical and 0 dBm, outp moves the imbalance by
-0.021 dB per fF and outn by +0.027 dB per fF, so outn is the more sensitive. Imbalance
stays within 1 dB up to 25 fF on outp alone (fast_cold, +3 dBm) and 13 fF on outn alone
(slow_cold, -3 dBm), so the routing budget is 13 fF, or 22 fF at 0 dBm alone
(doc/routing_budget.rst). The merged form has its worst places at the other sign, and
from its table and these slopes it would allow about 18 fF (an estimate, not run). Run
again with M10 and M11 in the core, outn reaches 1 dB at 12 fF (slow_cold, -3 dBm), so
the budget is now 12 fF, with -0.0212 and +0.0267 dB per fF at typical and 0 dBm.

Power-down
----------

With en low, replica_bias pulls its bias nodes to the rails and only M7 and M8 held dp
and dn, as diodes through L3. Those nodes and the 2.2 pF on them then recharged by
subthreshold conduction for microseconds. M10 and M11, PMOS pull-ups of 4 um from vdd
to dp and dn with their gates on en, now hold both nodes at vdd within nanoseconds.
They are drawn as the outer fingers of the M7/M8 row, in place of its dummies, so they
add the same drain capacitance to dp and dn. They cost no measurable gain (core
extracted, 0 dBm, band 0):

==========  =========  ===============  ===============
Corner      pin        cg without       cg with M10/M11
==========  =========  ===============  ===============
typical     -3 dBm     -6.997 dB        -6.988 dB
typical     0 dBm      -4.805 dB        -4.798 dB
typical     +3 dBm     -4.113 dB        -4.110 dB
slow_hot    -3 dBm     -7.704 dB        -7.697 dB
slow_hot    0 dBm      -6.071 dB        -6.065 dB
slow_hot    +3 dBm     -5.853 dB        -5.850 dB
==========  =========  ===============  ===============

The off current settles within 17 to 101 ns after en falls and is flat to 0.7 % over
the last microsecond of a 3 us run. It is dominated by the supply leakage, 0.79 uA at
ff, 1.32 V and 105 C, 35 nA at slow_hot and 56 pA at slow_cold. The reference of the
power-down benches is a PMOS mirror on a supply of its own. At slow_cold it delivers
47.1 uA into iref, against 50.4 uA with 1.5 V on its source, because iref sits at
0.76 V (MSI drops 0.23 V and is in saturation, with ir at 0.53 V below its threshold
of 0.58 V).

Wake-up is set by the bias capacitors, which the pull-downs have emptied and the
replica currents must recharge. It takes 16.0 ns at slow_cold. The 2f amplitude still
moved 0.105 dB over the last 10 ns of a 32 ns record there, which the settling check
refuses, so the wake-up bench runs to 40 ns.

en is a CMOS-level input, held to a threshold within 0.3 to 0.7 of vdd (the window of VIL
and VIH) and to 1 uA of input current by rows of our own. The en_input bench sweeps en from
vss to vdd through 1 kohm with the tone off, and reads the threshold at the pin where enb,
the output of the inverter MIP/MIN, crosses vdd/2. With the core extracted and
replica_bias on its schematic (``signoff sim signoff/doubler.toml en_input --corner
typical,slow_hot,slow_cold,fast_cold``), en switches at 0.506 to 0.519 of vdd (0.546 V at
slow_cold to 0.685 V at fast_cold). The pin reaches gates only, so its current is gate
leakage, at most 0.57 nA (fast_cold). At ff, 1.32 V and 105 C it is 1.27 nA.

Mute stays far from the -40 dBm stretch goal (-21 to -32 dBm at 0 dBm, -11 to -15 dBm
at +3 dBm). The gates swing 0.7 V past the rails, and M1 and M2 conduct on the peaks
into dn (outn is the worse port at every corner). A PMOS of 8 um across dp and dn on
en was tried on the schematic at typical and 0 dBm, and moved the worse port only from
-22.9 to -24.1 dBm (outp went from -32.2 to -36.9 dBm). What is left on outn is not
a difference between dp and dn, so a switch across the tank cannot short it. It was not
built.

Drawn replica_bias
------------------

replica_bias is drawn by layout/replica_bias.tcl with the helpers it shares with the core
(layout/helpers.tcl). Its top edge abuts the bottom edge of doubler_core, both cells
centred on x = 0, so that the core's vbn, vbp and vbnr buses run along the seam and its
vtail vertical (x = -7.5 um) meets the bias cell's vtail port end to end. The cell is
53.6 um by 51.9 um (2782 um2, against a budget of 4000 um2).

From the top edge down, the cell holds:

- The replicas of the core devices in one row facing the core: MPR (8 fingers), MNR
  (14), MT (6) and MR5 (4). Each keeps its core device's finger width and length, the
  vertical fingers and the dummies at the row ends (MT has none, as M9 has none). Their
  gate straps face the channel and the dummies' gates face the core.
- A routing channel of metal5 tracks, one for each net, that every pin reaches on a
  metal4 riser. The script checks every riser against the metal4 already drawn and
  moves it sideways where it would pass too close.
- The mirrors, each a row of drain-sharing finger pairs mirrored about its centre, with
  a dummy at each end and the drains routed on metal3 bands above the diffusion:

  ============  ============================================  ============================
  row           pairs, left to right                          devices
  ============  ============================================  ============================
  NMOS, 1.1 um  C A B D C D B A C                             MN1 (A), MN2, MN3, MN4
  PMOS, L 0.5   C A B C B A C                                 MP1 (A), MP2, MP4
  PMOS, L 0.13  T F T T F T                                   MP5 (F), MP3
  ============  ============================================  ============================

- The power-down switches as single devices, pull-ups on one n-tap strip, pull-downs on
  one p-tap strip.
- The dividers as equal rppd units side by side, then the decoupling caps.

A device with an odd number of pairs can sit at the centre of its row only if it is the
only one. The NMOS mirror therefore went to 1.1 um fingers (MN1, MN2 and MN4 four fingers
each, MN3 six), and MN4 and MP5 were doubled so that the gs branch has two pairs on each
side. That branch now carries 50 uA instead of 25 uA. MP3 still sees 100 uA, and the
supply current at typical rose from 662 to 686 uA. MR5 went from three fingers to four,
because a row of drain-sharing pairs needs an even count.

Divider units
-------------

Each divider is built from equal unit segments in series, one instance each in the
schematic, and the resistor that sets the tap sits in the middle of its partner's units.
The head resistance of rppd (about 70 ohm a head at 0.5 um) makes the units worth more
than their length, so the counts were chosen on the unit values.

=======  ================  =====================  ========================
divider  unit              before                 drawn
=======  ================  =====================  ========================
vbn      0.5 x 3 um        RN1 3 um, RN2 60 um    RN1 1 unit, RN2 18 units
vbp      0.5 x 2.3 um      RP1 31 um, RP2 2.3 um  RP1 12 units, RP2 1 unit
RR5      2 x 9.5 um        27 um                  3 units
=======  ================  =====================  ========================

The operating point of the whole doubler at typical moves as follows:

=======  ==========  ==========  ========
node     before      drawn       change
=======  ==========  ==========  ========
vbn      0.42225 V   0.42140 V   -0.20 %
vbp      0.75226 V   0.75329 V   +0.14 %
vbnr     0.91184 V   0.91210 V   +0.03 %
tail     0.32588 V   0.32625 V   +0.11 %
=======  ==========  ==========  ========

RR5's unit was set at 9.5 um so that vbnr holds with MR5 at four fingers.

Supply drop between the cells
-----------------------------

The currents of the core's pairs are set across the seam: MNR sets M1 and M2, MPR sets
M3 and M4, MT sets M9 and MR5 sets M5 and M6. An offset between the bias cell's supply
and the core's adds straight to the gate drive of the core devices. `make supply-drop`
runs benches/supply_drop.sp, which feeds the bias cell through DC sources in its vss and
vdd and takes the current shift from a central difference of 1 mV, on the schematics.

========== ======= ======= ======= ======= ======= ======= ======= ======= =========
corner     M1 vss  M3 vss  M9 vss  M5 vss  M1 vdd  M3 vdd  M9 vdd  M5 vdd  5 % at
========== ======= ======= ======= ======= ======= ======= ======= ======= =========
typical    1.79    0.19    1.39    1.39    0.14    1.65    -0.05   -0.05   2.8 mV
slow_hot   1.60    0.16    1.14    1.14    0.20    1.42    -0.06   -0.06   3.1 mV
slow_cold  2.49    0.19    1.77    1.77    0.14    2.42    -0.08   -0.08   2.0 mV
fast_cold  1.92    0.22    1.61    1.61    0.10    1.86    -0.05   -0.05   2.6 mV
========== ======= ======= ======= ======= ======= ======= ======= ======= =========

Figures are percent per mV, for the bias cell's vss above the core's and its vdd below
the core's. The last column is the smaller of the two offsets that move the most
sensitive device by 5 %. The estimate of 2 to 2.5 % a mV for M1 holds at slow_cold, and
it is 1.6 to 1.9 % elsewhere. M9 moves 1.1 to 1.8 % a mV against the estimate of 1.5 %.
M5 follows M9, since the two share the tail. M3 is set from vdd through vbp, so only the
vdd offset moves it.

The floorplan therefore allows 2 mV between the cells on either supply. The bias cell
draws about 0.45 mA of its own, so the integrator must join the vss and vdd of the two
cells with less than 4 ohm between them, or feed each cell from the same point of a
supply that carries the core's current elsewhere.

Problems met while drawing replica_bias:

- A tap painted before the n-well over it came out of Magic as nBuLay and ThickGateOx,
  and the PMOS switches then failed DRC as 3.3 V devices. The well is painted first.
- The rppd PCell puts a via1 and a small metal2 pad on each head, under the minimum
  metal2 area. Every head gets a wider pad, and links to a head never add their own via1.
- A dummy with its gate strap on the same side as the real fingers' strap breaks the
  metal1 and metal2 spacing at L = 0.13 um, so the dummies' gates face the other way.
- The model bench's idle deck left the new en pin off the doubler instance, so every
  model run failed since the power-down was added. The deck ties en to vdd now.

Both cells extracted
--------------------

The first whole run with both cells extracted failed and took too long, for three reasons:

- The model bench failed at typical and slow_cold. Its operating points and its reference
  transient started from a singular matrix on the midpoints of series resistors (a folded
  feed, a divider unit) and, with KLU, on enb, and the bench refused every log line with
  "singular" in it. ngspice solved each of these by gmin stepping. The bench's decks now
  shunt every node with 1e15 ohm, and a singular start that gmin or source stepping then
  solves no longer voids a run. An unsolved one still does.
- The ngspice total rose from 1799 to 6894 CPU s, 153 % of the budget. An fr sample took
  22 CPU s against 7 s before. Circuit equations doubled (962 against 481, with the bias
  cell's 99 extracted fingers and 35 divider units), but the sparse solver's factor time
  went from 0.29 to 8.3 s, the fill-in of the extracted cells' coupling capacitance. With
  `.options klu` on every transient deck the sample takes 12 CPU s, its rejection moves
  by 0.01 dB and cg at typical is unchanged to four places. The noise deck stays on the
  sparse solver, because KLU breaks .noise. The whole run then took 4433 CPU s, 99 % of
  the budget.
- signoff writes "configured" in the netlist column of its values once more than one cell
  has its layout, and the crossings table and the datasheet refused it. Both read the
  views from each run's netlists anyway, so they now take it.

The supply-drop deck instantiated the core without en, which it gained on another
branch, and failed at every corner until the port was added.

crossings.cell_views read only the comment line directly above a `.subckt`. signoff
puts its "extracted by the project" line above a plain cell-name line in the netlists of
merged/doubler.toml, so cell_views reported the merged core as schematic. The record
writer's cell_views now reads the whole comment block above each `.subckt`.

One placeable macro
-------------------

doubler_macro places doubler_core and replica_bias as the floorplan has them, the bias
cell abutting the core's bottom edge with its replica row facing the core's rows.
layout/doubler_macro.tcl draws only what joins them: the bias buses vbn, vbp, vbnr and
vtail on metal4 along the core's bottom edge, en and iref on metal5 to the bias edge,
the three replica returns, the supply straps and the pins. The outline is 112 um by
179.6 um (20,115 um2).

We met these problems on the way:

- With vss on two 0.8 um metal4 lines and single via4s, the drop to M1 and M2 was some
  6 ohm a rail, 6 to 20 mV at the core's current, against a 2.0 mV allowance between a
  replica and its core device. M1 and M2 now return through a TopMetal2 plate over the
  rows and the PMOS rows take vdd from a TopMetal1 plate, each reached from the source
  bands through via3, via4 and TopVia1 arrays. The macro's vss and vdd cross the whole
  macro as 10 um TopMetal2 straps and reach the bottom edge on 16 um TopMetal1 legs.
- Joining each replica's source to the bias cell's rail would have put the bias cell's
  own current and the core's return in the path. replica_bias now brings the sources of
  MNR, MT and MPR out on ports of their own (vss_m1, vss_m9 and vdd_m3). The macro runs
  each on a 1.2 um metal4 line to a landing pad that doubler_core keeps on the source
  band of the device it copies, on a via3 array that carries no core current.
- Magic's ``lef write -hide`` leaves out of the obstruction the metal joined to a pin, so
  the core's TopMetal2 plate, part of vss, stayed open to the chip's router.
  layout/lef.tcl now draws the OBS section from the outline and the pin rectangles, on
  every layer from Metal1 to TopMetal2.
- The first planted fault of the macro swapped vbn and vbp where the macro joins the
  cells. Both biases sit near mid-rail, so the swapped core still runs, and
  conversion_gain held at every corner (-4.40, -5.56, -5.03 and -5.66 dB at typical,
  slow_hot, slow_cold and fast_cold, on the extracted macro). LVS of the macro catches
  it, but the macro's locked row does not, so it stays as a listed miss
  (tests/faults/macro_bias_swap.patch) in signoff/pending. The fault in the sign-off
  leaves out the TopVia2 array from the vdd strap to C9, and conversion_gain catches it
  at every corner.
- After the macro wrapped the cells, the model bench still built the doubler from the
  top level alone and read vbn, vbp and vtail one level too high. Every model row
  failed with "unknown subckt doubler_macro" in the whole run. The bench now takes the
  macro's subcircuit into its decks and reads the biases through xmacro
  (model_agreement 0.1044 dB at typical, against 0.1014 dB before the macro).

Drop between the replicas and the core
--------------------------------------

MNR, MPR and MT copy M1 and M2, M3 and M4, and M9 at a supply. Each returns its source
on a line of its own to a via3 pad on the source band of the device it copies, and the
line carries the replica's current alone. What lies between the two sources is the line
at the replica's current, and the spread along the core's source band between the
landing pad and the fingers at the core's current. The extraction carries capacitance
only and no run shows this drop. The figures below are a calculation from the drawn
geometry. They were read from build/layout/doubler_macro.gds as ``make layout`` writes it,
in um in the macro's frame (doubler_core at the origin, replica_bias 70.3 um lower). The
lines are drawn in the REPLICA RETURNS sections of layout/doubler_macro.tcl and
layout/doubler_core.tcl and the REPLICA SOURCE RETURNS section of
layout/replica_bias.tcl.

The resistances are those of the extraction section of the kit's Magic technology (style
ngspice), its default variant for typical and its hrhc variant for high. The kit's
typical ITF stack gives the same typical values. Neither gives a temperature
coefficient, and we used them unscaled at -40 C, where the metal is lower.

================================  =======  ========
element                           typical  high
================================  =======  ========
Metal3, Metal4, Metal5, a square  88 mohm  103 mohm
Via3 or Via4, a cut               9 ohm    20 ohm
Cont, a cut                       17 ohm   22 ohm
================================  =======  ========

We took the core's currents at the largest drive from one run of the cg bench with both
cells extracted (``signoff sim signoff/doubler.toml cg --corner fast_cold --at pin=3
--at band=0 -j 1 --out build/drop_cg``). The supply averaged 6.20 mA over the window
against 0.766 mA at the operating point, and the run gives I_N - I_P = 0.404 mA. With
the tail and the bias cell held at their idle values (the tail node moved by 2.5 mV
under drive) and the idle NMOS pair at 0.093 mA (the datasheet's section Currents, power
and bias settling), M1 and M2 carry 5.53 mA together, M3 and M4 5.13 mA and M9 0.174 mA.

The run does not save the replicas' currents. They come from the mirror ratios and the
operating point that the run prints:

- MNR 67 uA. MP4 delivers 1.5 times iref, 75 uA, and we allow 10 % more because its
  drain sits 0.88 V below vdd against MP1's 0.59 V. RN1 and RN2 take 15.1 uA of it (22.9
  mV across each unit of about 1.52 kohm at res_bcs and -40 C).
- MPR 53 uA. MN3 draws 75 uA with the same 10 %, and RP1 and RP2 feed 29.6 uA of it into
  gq (35.6 mV across each unit of about 1.20 kohm).
- MT 55 uA, the 50 uA of MP2 with the same 10 %.

Line segments are counted in squares along their centre line, with each corner as a full
square, and the via arrays by their cuts in the GDS. The arrays on the 0.395 um bands of
MNR, MPR and M1 to M4 are single rows of cuts, and those on the 0.93 um bands of MT and
M9 have two rows. The shared part is solved as a resistor network, since the core's
current enters the band at every source contact and leaves through several arrays. The
band is cut into 10 nm steps at its sheet resistance, each via3 cut joins it to its pad,
and each source contact injects the average current of its fingers. The pads of M1 and
M2 (x -6.82 to -3.64, -2.36 to 0.58 and 3.64 to 6.82) reach the metal5 plate through 16,
14 and 16 via4 cuts, and the two bars of M3 and M4 (x 3.64 to 5.76 each side) reach
theirs through 36 each. Each metal5 plate is taken as one node. The network was solved
with these pads and bars 20 nm nearer the trunks (x -6.8 to -3.62, -2.38 to 0.58 and
3.62 to 6.8, bars 3.62 to 5.78), with as many cuts in each as now, and was not solved
again on the present spans. For M9 the network holds
all three rows, the two-cut tie at each end of every row (x = -6.4 and 6.4 um) and the
metal4 verticals, 0.8 um wide, that carry the tail up to the M1 pads. The replica's own
band is solved the same way. The network was solved by a short script written for this
note, which is not kept in the repository. Drops are given as typical / high.

=============================================  ===============  =====  ======  =======  ====  ===========  =======  =============
segment                                        layer            width  length  squares  cuts  R (ohm)      current  drop (mV)
=============================================  ===============  =====  ======  =======  ====  ===========  =======  =============
MNR's band to its return, average finger       Metal3           0.395                                      67 uA    0.016 / 0.019
onto the return, x -5.0 to -3.2, y -74.62      Via3                                     5     1.80 / 4.00  67 uA    0.121 / 0.268
riser in replica_bias, x -4.1, to y -70.45     Metal4           1.0    4.1     4.1            0.36 / 0.42  67 uA    0.024 / 0.028
up to the widening, x -4.1, to y -70.0         Metal4           1.2    0.45    0.4            0.03 / 0.04  67 uA    0.002 / 0.003
up to the jog, x -4.1, to y -61.0              Metal4           2.4    9.0     3.8            0.33 / 0.39  67 uA    0.022 / 0.026
jog, y -61.0, to x 1.5                         Metal4           2.4    5.6     2.3            0.21 / 0.24  67 uA    0.014 / 0.016
through the core, x 1.5, to y -11.6            Metal3 + Metal4  2.4    49.4    10.3     525   0.91 / 1.06  67 uA    0.061 / 0.071
past the M9 band, to y -10.4                   Metal4           2.4    1.2     0.5            0.04 / 0.05  67 uA    0.003 / 0.004
between the core's verticals, to y 17.4        Metal4           1.7    27.8    16.4           1.44 / 1.68  67 uA    0.096 / 0.113
onto the pad, to y 17.98                       Metal4           1.2    0.58    0.5            0.04 / 0.05  67 uA    0.003 / 0.003
onto the M1 vss band, x 0.98 to 2.21           Via3                                     4     2.25 / 5.00  67 uA    0.151 / 0.335
band to the M1 and M2 sources, average finger  Metal3           0.395                         network      5.53 mA  0.280 / 0.344
total, average finger                                                                                               0.79 / 1.23
total, worst pair of fingers                                                                                        1.34 / 1.93
=============================================  ===============  =====  ======  =======  ====  ===========  =======  =============

=============================================  ======  =====  ======  =======  ====  ===========  =======  =============
segment                                        layer   width  length  squares  cuts  R (ohm)      current  drop (mV)
=============================================  ======  =====  ======  =======  ====  ===========  =======  =============
MPR's band to its return, average finger       Metal3  0.395                                      53 uA    0.006 / 0.006
onto the return, x -18.1 to -16.3, y -73.98    Via3                            5     1.80 / 4.00  53 uA    0.095 / 0.212
riser in replica_bias, x -17.2, to y -70.45    Metal4  1.0    3.4     3.4            0.30 / 0.35  53 uA    0.016 / 0.019
up to the jog, x -17.2, to y -58.5             Metal4  1.2    12.0    10.0           0.88 / 1.03  53 uA    0.046 / 0.054
up to the jog, x -17.2, y -58.5                Via4                            4     2.25 / 5.00  53 uA    0.119 / 0.265
jog over vtail, y -58.5, to x -1.5             Metal5  1.2    15.7    13.1           1.15 / 1.35  53 uA    0.061 / 0.071
down from the jog, x -1.5, y -58.5             Via4                            4     2.25 / 5.00  53 uA    0.119 / 0.265
through the core, x -1.5, to y 0.32            Metal4  1.2    58.8    49.0           4.31 / 5.05  53 uA    0.229 / 0.268
onto the M3 vdd band, x -2.12 to -0.89         Via3                            4     2.25 / 5.00  53 uA    0.119 / 0.265
band to the M3 and M4 sources, average finger  Metal3  0.395                         network      5.13 mA  0.175 / 0.205
total, average finger                                                                                      0.98 / 1.63
total, worst pair of fingers                                                                               1.29 / 1.99
=============================================  ======  =====  ======  =======  ====  ===========  =======  =============

===========================================================  ====================  =====  ======  =======  ====  ===========  ========  =============
segment                                                      layer                 width  length  squares  cuts  R (ohm)      current   drop (mV)
===========================================================  ====================  =====  ======  =======  ====  ===========  ========  =============
MT's band to its return, average finger                      Metal3                0.93                                       55 uA     0.003 / 0.004
onto the return, x 3.0 to 4.4, y -74.89                      Via3                                          8     1.13 / 2.50  55 uA     0.062 / 0.138
riser in replica_bias, x 3.7, to y -70.45                    Metal4                1.0    4.1     4.1            0.36 / 0.42  55 uA     0.020 / 0.023
up to the jog, x 3.7, to y -61.0                             Metal4                1.2    9.5     7.9            0.69 / 0.81  55 uA     0.038 / 0.045
jog, y -61.0, to x 7.8                                       Metal4                1.2    4.1     3.4            0.30 / 0.35  55 uA     0.017 / 0.019
through the core, x 7.8, to y -11.04                         Metal4                1.2    50.0    41.6           3.66 / 4.29  55 uA     0.202 / 0.236
onto the M9 band, x 7.6 to 8.0, y -10.84                     Via3                                          4     2.25 / 5.00  55 uA     0.124 / 0.275
ties, verticals and bands to the M9 sources, average finger  Metal3, Via3, Metal4                                network      0.174 mA  0.172 / 0.289
total, average finger                                                                                                                   0.64 / 1.03
total, worst pair of fingers                                                                                                            0.82 / 1.28
===========================================================  ====================  =====  ======  =======  ====  ===========  ========  =============

=======  ======  ===============  ============  ===================  ===============
replica  copies  replica current  core current  average finger (mV)  worst pair (mV)
=======  ======  ===============  ============  ===================  ===============
MNR      M1, M2  67 uA            5.53 mA       0.79 / 1.23          1.34 / 1.93
MPR      M3, M4  53 uA            5.13 mA       0.98 / 1.63          1.29 / 1.99
MT       M9      55 uA            0.174 mA      0.64 / 1.03          0.82 / 1.28
=======  ======  ===============  ============  ===================  ===============

The average finger is the figure that the match sees, because the fingers of a device
share its gate and drain, and its current moves with the mean of their offsets. The worst
pair is the replica finger and the core finger that lie furthest apart. Every replica is
within the 2.0 mV allowance on both figures at the high values. MPR has the least margin,
1.63 mV on the average finger and 1.99 mV on the worst pair, and its figure depends most
on its own current. At the plain mirror ratio of 75 uA it would read 1.33 / 2.23 mV on
the average finger.

The first drawing ran MNR's line 1.2 um wide from the replica to the M1 pad. It gave
1.05 / 1.54 mV on the average finger and 1.60 / 2.23 mV on the worst pair, over the
allowance at the high values. The core finger at x = -5.1 um sits over the left pad,
while MNR lands between the centre and right pads, where the band rides highest, and the
core's current alone puts 0.78 mV (0.98 mV) between the two. The line through the core
(65.8 squares) was the largest part that the macro could change. It now runs 2.4 um wide
up to the M9 rows, with a metal3 strip of the same width beneath it and 525 via3 cuts
between the two, which we take as one conductor of half the sheet resistance. Between the
core's metal4 verticals at x = -0.4 to 0.4 and 2.6 to 3.4 um it can only reach 1.7 um,
0.25 um from each. That took 0.30 mV off at the high values. The layout change is in the
macro alone, so the leaf cells and every run of signoff/doubler.toml are unchanged, and
``signoff run signoff/doubler_macro.toml`` passes with the macro's conversion_gain within
0.01 dB of the first drawing.

MT lands on the lowest M9 row (y = -10.25 um), at the far end of the verticals from the
M1 pads. MT's current passes that row's two-cut tie at x = 6.4 um and the right
vertical, and the upper rows sit nearer the pads. The offset grows from 0.47 (0.75) mV
for the lowest row to 0.63 (1.06) mV for the middle one and 0.81 (1.28) mV for the row
at y = 13.9 um.

Each return is one shape of its own in the GDS. The metal4 of MNR's and MT's lines and
the metal4 and metal5 of MPR's meet only the via3 cuts at their two ends and MPR's two
via4 arrays, and each replica band meets no via3 but those of its return. No other
current shares a line. The replicas' dummies sit on the return nets with their gates on
their sources and carry none.

Each source contact column reaches its band through three Cont cuts, one via1 and one
via2 (seven, two and two in M9), 23.7 ohm typical and 47.3 ohm high. That resistance
belongs to each finger and is drawn alike in replica and core. It nearly cancels at
idle, where the current densities are close, and it lies outside the path above. Under
drive it does not cancel. An inner contact of M1 and M2 carries 0.55 mA on average and
drops 13 mV (26 mV), one of M3 and M4 0.28 mA and 6.8 mV (13.5 mV), against 0.2 to 0.3
mV in the replicas. It acts as source degeneration of the core pairs, which the
extracted runs leave out because they carry no resistance.

MR5 has no return line, because its source is nr, above RR5, and not a supply. MR5 and
RR5 set vbnr, and M5 and M6 take their gates from it, but the two share whatever M9
draws. Their currents are held by MT through M9. MR5's match only places the tail node,
which is M9's drain voltage, at MR5's current times RR5 plus the difference between the
gate-source voltages of MR5 and M5. RR5's foot returns to the bias cell's own vss, and
an offset between that rail and the core's vss moves the tail node by the same amount.
The 2.0 mV allowed between the cells is small against the 174 mV by which M9's drain
voltage exceeds Vdsat at fast_cold (22 mV at the worst crossing). In the supply-drop
bench, which moves the whole of replica_bias's vss, the M5 column equals the M9 column
at every corner. MR5's path adds nothing there that the bench resolves beyond MT's. We
did not work out the offset of the bias cell's own vss here.

Coil tolerance
--------------

The chip draws L1 to L3, so the top level takes their inductance, Q, pin leads and
couplings as parameters, and ``make coils`` moves each alone at the four corners
(doc/coils.rst). We met these problems while building it:

- ngspice couples only inductors of one scope, and each coil is an instance of the coil
  subcircuit, so a K element inside the doubler's subcircuit found no inductor. The
  couplings sit at the top level and name the coils' inductors flattened under Xdut
  (l.xdut.xl1.l1). They are left out under ``.if`` while every k is 0, because a deck
  that places the coils itself (supply_drop) has no Xdut.
- The flattened names tie the couplings to the instance names XL1 to XL3 and to the
  coil model's inductor L1. Renaming either leaves the K elements naming an inductor
  that does not exist, and ngspice then stops with "coupling to non-existent inductor"
  (tried on a small deck), so the coupled runs fail rather than run uncoupled.
- The first cut of the coupled fr runs took mismatch samples from another draw
  (``--seed 1``, samples 10001 and 10002) in the belief that they were the sign-off's.
  The sign-off's samples are ``--seed 0`` samples 1 to 20. The coupled runs now take
  that draw up to its worst sample, 17, at fast_cold, since ``signoff sim`` reaches a
  sample only together with every sample before it.

Rejection sample 17
-------------------

When replica_bias was drawn and M10/M11 added, the worst rejection of the 80 sign-off
samples fell from 43.2 to 38.6 dB. Sample 17 is the worst at every corner, and it was
the worst before as well. ``make rejection-groups`` reruns fr at sample 17 (the
sign-off's own draw, ``--seed 0``) with the mismatch left on one device group at a time.
It does this by giving the other groups a copy of the kit's models whose mismatch
deviation is divided by 1e12 rather than set to 0, so every device still draws and every
draw keeps its place in the sequence. On the final circuit at typical and fast_cold,
both cells extracted:

============================  ========  ==========
Mismatch on                   typical   fast_cold
============================  ========  ==========
every device                  39.65 dB  38.53 dB
no device                     51.38 dB  52.05 dB
M1 and M2 alone               44.64 dB  43.71 dB
M3 and M4 alone               45.10 dB  44.14 dB
any other group alone         51.4 dB   52.0 to 52.1 dB
============================  ========  ==========

The two input pairs set it. Their threshold and beta offsets in this draw are of about
equal weight and add nearly in phase, and together they take the rejection from the
layout's own 51 to 52 dB to under 40 dB. The load pair, the tail, the bias cell and the
passives each leave it at the unmismatched figure. When the device list changed, other
samples moved by up to 11 dB (sample 15 from 53.5 to 42.0 dB at fast_cold), which
suggests that the draw a device receives follows its place in the netlist, so a new
device can reshuffle the samples.

To hold 40 dB at sample 17 the fundamental left by the pairs must fall by about 1.5 dB
at fast_cold. Offset scales as one over the square root of gate area, so both input
pairs need about 1.5 times their gate area. That raises each input leg from about 60
to about 90 fF, still inside the 100 fF budget, and L1 and L2 must be retuned to the
larger gate capacitance. This sizing is a calculation and has not been built or run.

CPU time of four configurations
-------------------------------

The macro's configuration adds 247 CPU s (cg at the four corners, and its fault on the
same bench), on top of a record that stood at 4433 of 4500 CPU s. We tried three ways to
find the time:

- Opening the fr window at 2.5 ns instead of 3 ns moved the rejection by up to 0.38 dB,
  so the window stays at 3 ns.
- The function bench now runs 34 ns and wake_up 36 ns, one step short of where
  slow_cold's drift check refuses the record. Function fell from 429 to 361 CPU s, and the
  figures of both moved by at most 0.002 dB and 0.06 ns. Wake-up's saving is lost in the
  spread between runs.
- The largest remaining runs are fr's 80 samples, kick's 55 ns at 1 ps and the four
  faults of the doubler, each set by its locked row and corners.

The clean ``make signoff`` gives 4716 CPU s, 105 % of the budget, and the overrun stands
in signoff/pending. Note that runs sharing the machine inflate ngspice's CPU time. The
same tree read 5047 CPU s while two ngspice runs of a record went on beside it.

The figure also moves between quiet runs of the same circuits. A clean-clone CI run of
771449a read 4849 CPU s, and ``make signoff`` on 126e040, with the same circuits and
decks and nothing else running, read 4992 CPU s (111 %). Against the 4716 CPU s run, most
benches read 3 to 16 % more and two (wake_up and rl) 1 % less. Nothing in the decks
changed between the runs, so the spread belongs to the machine, a Firecracker virtual
machine, and a budget within 5 % of the figure cannot be judged on one run. After MNR's
return line was widened the macro's cg runs read 45 s each against 30 s before, but two
pairs of runs of the two netlists by hand, side by side at typical, gave 72 and 73 s for
the old one and 81 and 57 s for the new one.

Space beside wide metal
-----------------------

The M1/M2 vss pads and the M3/M4 vdd bars of the core stood 0.22 um from the dp and dn
trunks and from the vss verticals, over runs of 1.1 to 4.3 um, with every line there
wider than 0.39 um. That is the kit's Metal4 minimum space (M4.b, 0.21 um), but its rule
M4.e asks 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um: seven
places in doubler_core and the same seven in doubler_macro. The sign-off's DRC passed
them, because the kit's KLayout deck checks Mn.e as a shielded separation between the
metal and its own wide part, and a wide line's own edge then hides the space to another
wide line. The pads and bars now end 0.24 um from the trunks and verticals (x 3.64 in
place of 3.62, -2.36 in place of -2.38, bars out to 5.76 in place of 5.78), and the
outer pads of M1 and M2 reach 20 nm further out, to x 6.82, so they keep their 8 via3
and 16 via4 cuts. layout/doubler_core.tcl derives the pads and bars from the trunks and
verticals and one space, wide. ``make wide-space`` runs layout/wide_space.drc, the kit's
rules M1.e, M1.f, Mn.e and Mn.f with the separation transparent, on the three drawn
cells, and on a copy of the core with wide set to 0.22 um
(tests/faults/core_pad_space.patch), where it finds the seven places.

Support Python
--------------

One record writer (rising_octave/record.py) replaced the modules of crossings, drive,
merged, routing, rfmode and supply drop. Three passes then removed duplicate readers and
writers, the model bench's decks in Python (now benches/model_idle.sp and
benches/model_held.sp) and the datasheet's second rendering of the records beside it. The
package went from 4630 to 4211 lines, and the integration section then added 200.

A fourth pass took the package in three parts and looked in each for layers, checks and
readings that were done twice:

- The datasheet reads each run folder through one layer and builds its tables with the
  record writer's table code. With the integration section it went from 1259 to 999 lines.
- The record writer reads a run's grid once and checks a record by rendering it. cputime
  walks the run folders in one pass and merge matches parallel fingers by one rounded key.
  These modules went from 1496 to 1296 lines.
- The raw-file reader takes only the binary form, with every vector as long as its plot,
  that every deck writes. The function and wake-up post scripts share one ramp reader, and
  the model lost the source imbalance and skew arguments that nothing set. These modules
  went from 1657 to 1449 lines.

The package is now 3744 lines against the 3,800 asked for. Every record page under doc/
renders byte for byte from its JSON record, and each record function gives the same JSON
as before on synthetic runs made from the commands of its record. The post scripts print
the same bytes on 28 runs of a clean-clone CI (every bench that post and stability read),
model.json and characterisation.npz are the same at the four corners when the model bench
is replayed on those runs' raw files, and the merged netlist of the extracted core is the
same. Two outputs changed on purpose. The datasheet's integration section names the coil
tolerance record in place of its 30-line table, and build/cputime.md no longer lists the
wall-clock time of the checks that run no ngspice. The tests stayed at about 3000 lines,
because every refusal that they cover still stands.
