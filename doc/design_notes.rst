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
function bench's window, so function reads about 3 dB below cg.

Tail transistor in triode
-------------------------

A fixed vbnr left M9 with 50 to 60 mV across it, so the load current followed vbnr and
not vtail. vbnr now comes from a replica finger of M5 above an rppd resistor, which
holds the tail node near 0.26 V at every corner.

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
still reads gm of M5 and M7 by their schematic names for its rn_margin print (a device
query at the bias point, which works), so that print must change when the core is
extracted.

Noise analysis with a save list
-------------------------------

ngspice ran no .noise after a ``save`` command had limited the saved vectors. The noise
bench runs .noise first and the carrier transient after it.
