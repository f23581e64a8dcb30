# rising-octave

rising-octave is a fully differential frequency doubler for the 24 GHz FMCW radar on
IHP SG13G2. It takes the chip's 12.0 to 12.125 GHz VCO and delivers the 24.0 to
24.25 GHz carrier into two 50 ohm loads. The core is a complementary push-push pair in
sg13_lv MOS, loaded by a complementary cross-coupled negative resistance that raises
the conversion gain. A replica bias sets the core near threshold from a 50 uA reference
through diode-connected copies of the core devices and rppd dividers. The idle current
follows process and temperature only in part: with both cells extracted the NMOS pair
idles at 34 to 93 uA and the PMOS pair at 73 to 140 uA over the four corners (model bench
of the sign-off run below). The doubler is stable with its outputs open or into any
passive load, holds its rows from -3 to +3 dBm of drive, and powers down on one pin.
Both cells are drawn in Magic, and every figure of the sign-off simulates them extracted.

The chip places one hard macro, doubler_macro (112 um by 179.6 um), which holds
doubler_core and replica_bias with their joining wiring, TopMetal supply straps and pins.
The coils L1 to L3 are the chip's to draw, and land on the macro's pins. Its GDS comes
from `make layout` and its LEF abstract from `make lef`, and doc/datasheet.rst gives the
pin positions, the keep-out and the coil ranges in its integration section.

```
           L1 2.0 nH              doubler_core                         C5
 inp ----mmm---- xp --C1--> M1 (vbn via R1)     M3/M4 drains = dp --||-- outp -> 50 ohm
              '----C3--> M3 (vbp via R3)                |     M10: vdd to dp on en low
                                                        L3 0.5 nH, tank at 24 GHz
 inn ----mmm---- xn --C2--> M2 (vbn via R2)             |     M11: vdd to dn on en low
           L2 2.0 nH   '--C4--> M4 (vbp via R4)  M1/M2 drains = dn --||-- outn -> 50 ohm
                                                                       C6
        M5..M8 cross-coupled across dp/dn, M9 tail
        replica_bias: iref, en -> vbn, vbp, vbnr, vtail (en low: bias to the rails)

        doubler_macro = doubler_core + replica_bias; L1, L2, L3 outside on the chip
```

The macro's pins (doubler_macro, layer and position in the datasheet, read from its LEF):

| pin | layer | edge | function |
|---|---|---|---|
| xp, xn | TopMetal2 | left and right | gate side of L1 and L2 |
| dp, dn | TopMetal2 | top, side by side at the centre | ends of the tank coil L3 |
| outp, outn | TopMetal2 | top, at either side of dp and dn | 24 GHz outputs, AC-coupled, each into 50 ohm |
| iref, en | Metal5 | bottom | reference current and power-down |
| vdd, vss | TopMetal2 straps across the macro, TopMetal1 legs to the bottom edge | left, right and bottom | 1.08 to 1.32 V |

The doubler with its coils (circuits/doubler.spice, the top level of every bench):

| pin | direction | function |
|---|---|---|
| inp, inn | input | 12.0 to 12.125 GHz differential, -3 to +3 dBm available from 100 ohm |
| outp, outn | output | 24.0 to 24.25 GHz, AC-coupled, each into 50 ohm |
| iref | input | 50 uA reference current, sunk only while en is high |
| en | input | power-down, CMOS level: vdd on, vss off |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

doubler_core (layout/doubler_core.tcl) and replica_bias (layout/replica_bias.tcl) are
drawn in Magic, and every transistor figure below comes from the whole doubler with both
cells extracted from their layouts (wiring capacitance, no resistance). The coils are
lumped models of Q = 12, and the input is a 0 dBm differential tone from 100 ohm. The
extracted figures were made by `make signoff` from 03:14 to 03:30 UTC on 2026-12-25,
on the circuits and layout of commit 2bd91fe (`signoff run` of
signoff/doubler_core.toml, signoff/replica_bias.toml, signoff/doubler_macro.toml and
signoff/doubler.toml, all four ending in `SIGNOFF PASS`), the run that doc/datasheet.rst
is made from. The CPU time below is that of an earlier whole run. The model column is
the Python model at typical, with its parameters from the model bench of that run, and
its rejection figure is the worst of the 200 samples of `make model CORNER=typical`,
run after it.

| row | limit | typical | worst corner | worst, extracted | model, typical |
|---|---|---|---|---|---|
| conversion gain, 23.75 to 24.5 GHz | >= -12 dB | -5.01 dB | slow_hot | -6.26 dB | -4.71 dB at 24.12 GHz |
| function, after power-up | >= -12 dB | -4.79 dB | slow_hot | -6.08 dB | |
| fundamental rejection, worst of 20 samples | >= 25 dB | 39.7 dB | fast_cold | 38.5 dB | 37.1 dB (of 200) |
| input return loss, 12.0 to 12.125 GHz | <= -8 dB | -17.3 dB | slow_hot | -13.9 dB | |
| amplitude imbalance at 24.12 GHz | <= 1 dB | 0.10 dB | slow_cold | 0.44 dB | 0.26 dB |
| kick residual 50 ns after the kick | <= -60 dBm | -179.2 dBm | slow_hot | -158.7 dBm | |
| DC power, typical | <= 18 mW | 4.48 mW | | | |
| model against transistors at 24.12 GHz | <= 1.5 dB | 0.10 dB | slow_cold | 0.41 dB | |
| conversion gain, stretch | >= -8 dB | -5.01 dB | | | |
| phase-noise floor at 1 MHz, estimate | <= -140 dBc/Hz | -165.7 dBc/Hz | | | -168.9 dBc/Hz |

The imbalance figures here and below are those of the two cells extracted apart; the
placed macro's joining wiring raises them.

The specification states return loss on the schematic with estimated wire loads. The
figures above come from rl with both cells extracted, and the schematic's worst,
-9.1 dB at slow_hot on an earlier schematic, is in the design notes.

The project adds its own rows on stability, drive and power-down, every one met at the
four corners with both cells extracted:

| row | load, drive or state | limit | worst, extracted |
|---|---|---|---|
| stability_open | each output into 1 Mohm | < 1 mV peak to peak | bench floor (1e-6 mV) |
| stability_capacitive | 0.2 pF each side | < 1 mV peak to peak | bench floor |
| stability_25_ohm | 25 ohm each side | <= -60 dBm | -162.6 dBm (slow_cold) |
| stability_200_ohm | 200 ohm each side | <= -60 dBm | -153.6 dBm (fast_cold) |
| stability_open_mismatch | 1 Mohm, 4 samples, fast_cold | < 1 mV peak to peak | bench floor |
| unloaded_margin_idle | outputs open, input off | >= 1.2 | 1.24 (fast_cold) |
| unloaded_margin_driven | outputs open, 0 dBm | >= 1.2 | 1.36 (fast_cold) |
| conversion_gain_drive | -3 and +3 dBm, 24.12 GHz | >= -12 dB | -7.74 dB (slow_hot, -3 dBm) |
| amplitude_imbalance_drive | -3 and +3 dBm | <= 1 dB | 0.68 dB (slow_cold, -3 dBm) |
| return_loss_drive | -3 and +3 dBm | <= -8 dB | -13.6 dB (slow_hot, +3 dBm) |
| off_current | en low, tone off, settled | <= 1 uA | 0.033 uA (slow_hot) |
| off_current_hot | the same at ff, 1.32 V, 105 C | <= 1 uA | 0.82 uA |
| wake_up | en rising, 0 dBm on, to within 0.5 dB | <= 20 ns | 17.2 ns (slow_cold) |
| gain_after_wake_up | 0 dBm, 24.12 GHz | >= -12 dB | -6.10 dB (slow_hot) |
| en_threshold | DC sweep of en | 0.3 to 0.7 of vdd | 0.506 to 0.519 of vdd |
| en_input_current | DC sweep of en | <= 1 uA | 0.54 nA (fast_cold) |
| mute_output, stretch | en low, tone at 0 and +3 dBm | <= -40 dBm | -10.8 dBm (slow_hot, +3 dBm), not met |

The stability bench kicks the tank with 30 mA for 20 ps (about 4.5 V peak to peak between
dp and dn with the outputs open) with the input off, runs 8.5 ns at 1 ps steps, and
extrapolates the decay between two late 1 ns windows to 50 ns. The unloaded margin is
abs(RN) / (RDS || RP) from the model bench. Every transient bench that judges a 24 GHz
amplitude or decay steps at 1 ps or less, because gear integration at coarser steps damps
both the input resonance and a ring of the tank (see the design notes). Every transient
deck uses the KLU solver, because the default sparse solver took 14 times longer to
factor the matrix of the extracted cells (an fr sample went from 22 to 12 CPU s with the
same figure to 0.01 dB).

## Power-down

With en low, replica_bias opens its reference path (MSI, a PMOS in series with iref),
pulls ir, vbn, vbnr and vtail to vss and gp, gs and vbp to vdd, and the core's M10 and
M11 pull dp and dn to vdd. No branch of either cell then conducts, and dp and dn settle
within about 0.1 us instead of recharging their 2.2 pF through subthreshold conduction
for microseconds. The power-down benches take iref from a PMOS mirror whose diode branch
has a source of its own, as the chip supplies it, so the pin rises to the rail once
nothing sinks it. The off current is the macro's supply current plus the current into
iref, taken 3 us after en falls with the tone off and judged only where it stays within
10 % of its final value over the last microsecond. It settles in 43 to 156 ns at the
four corners and is 6.6 nA at typical and 0.82 uA at ff, 1.32 V, 105 C.

M10 and M11 are drawn as the outer fingers of the M7/M8 row, in place of its dummies, so
they load dp and dn alike, and they cost 0.01 dB of gain at most. Wake-up is set by the
bias capacitors, which the replica currents must recharge, and takes 10.6 to 17.2 ns.

With en low and the tone still on (mute), the gates swing 0.7 V past the rails at 0 dBm
and M1 and M2 conduct on the peaks into dn. The worse load then sees -21.2 to -31.9 dBm
at 0 dBm and -10.8 to -15.2 dBm at +3 dBm, and the supply draws 0.12 to 1.8 mA, so the
off current holds only while the VCO is stopped. The -40 dBm stretch row is not met and
stands in signoff/pending. A PMOS across dp and dn moved the worse port only from
-22.9 to -24.1 dBm on the schematic, because the residue on outn is not a difference
between dp and dn, and a switch across the gate pairs would conduct while the doubler
runs (design review finding 23), so no mute switch is built.

## Views of the device capacitance and the routing budget

Magic extracts single fingers, each with the full outer fringe, while the kit's model
gives a multi-finger device 1/ng of it. `make merged` runs the cg rows on the extracted
core with its fingers merged back into the schematic's devices as well as on the
single fingers. Imbalance holds 1 dB in both forms at every corner and drive (0.68 dB at
worst with single fingers and 0.63 dB merged, doc/merged.rst), with C10 at 5.85 um, near the size where the worse form
is least. The schematic, which lacks the drawn wiring, reads 1.16 dB at typical and
1.44 dB at fast_cold, and the specification holds imbalance to the extracted core.

Capacitance that the macro's user adds to one output and not the other unbalances it by
about -0.02 dB per fF on outp and +0.03 dB per fF on outn (typical, 0 dBm). Imbalance
stays within 1 dB at every corner and drive for up to 11 fF on either output alone,
which is the routing budget of the outputs (doc/routing_budget.rst, `make routing`).
The budget was found with the two cells extracted apart, as were the merged figures
above. On the placed macro the joining wiring adds imbalance, and 11 fF more on outn
fails the 1 dB at slow_cold and -3 dBm, so the macro's budget is smaller.

## Other records

The function bench ramps the supply and the reference in 5 ns and then measures the 2f
tone. The bias settles to within 0.5 dB of the final 2f amplitude 8.8 to 12.3 ns after
the end of the ramp. The tail carries 3 times iref, 0.12 to 0.17 mA over the four
corners (model bench, both cells extracted).

The corner crossings (ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, and each MOS
corner against the opposite passives) are in doc/crossings.rst, made by `make crossings`
with both cells extracted. All 35 figures are met there, the lowest gain being -7.12 dB
for ss MOS with fast passives at 105 C, and -9.1 dB at -3 dBm for ss MOS with fast
passives at -40 C.

doc/datasheet.rst, made by `make datasheet`, gives every row at every corner with the
run that made it, the drawn core and the floorplan, the macro's integration section
(outline, pins read from the LEF, supply straps, keep-out, the cost of the joining
wiring and the coil ranges), the negative-resistance margin loaded
and unloaded, currents, device voltages, the power-down section, the main curves and a
porting note from the published 65 nm design. It names each record under doc/ (drive
range, merged fingers, routing budget, supply drop, RF form, crossings and coils) by its
page with a headline figure, such as the absolute maximum drive of +4 dBm, and the pages
give the tables.

The sign-off simulates the kit's plain MOS form (rfmode=0), which describes the plain
PCells that Magic draws. `make rfmode` runs cg and the open-load stability bench on the
schematic with rfmode=1 on every MOS: the worst gain over the band falls by 1.8 to
2.3 dB, to -8.1 dB at slow_hot, and the doubler stays stable in both forms.

## Model

rising_octave/model.py is a behavioural model of the doubler in numpy and scipy. Each
input pair is two square-law devices, i = k (v - vt)^2 above threshold, driven in
antiphase at the gate swing that the input network delivers. The mean of the two pairs'
2f currents drives the tank, which is solved as two nodes (dp and dn), each with RDS, its
capacitance and its 50 ohm load behind the DC block, joined by L3 (the coil model of
Q = 12) and by the negative resistance RN of M5 to M8. The model gives the gain against
frequency and input power, the shift of the peak-gain frequency with RN, the amplitude
imbalance, the fundamental leakage from device mismatch, input imbalance and the drawn
core's own feedthrough, and a thermal-noise estimate of the phase-noise floor.

Its parameters come from the `model` command bench at each corner, which runs ngspice on
the netlists that the sign-off simulates (both cells extracted):

- an operating point of the whole doubler with the input off;
- the core with dp and dn held at their idle voltages by sources, with .op and .ac at
  24.12 GHz at each point of a sweep of the NMOS gates, of the PMOS gates, of both
  together (with .ac from the input for the gate gain) and of dp - dn;
- the cg bench's deck at 12.06 GHz for the transistor figure.

kn, kp and their thresholds are fitted over the gate voltages that the drive visits. RDS
and the node capacitances are averaged over the gate swing, and RN over the output swing
as a describing function, with the output swing found by iteration. Parameters taken at
the idle point alone put the model 0.7 to 1.1 dB above the transistors. The model bench
prints cg_error_db, the parameters, and the margins abs(RN) / (RDS || RP || RL) and, with
the outputs open, abs(RN) / (RDS || RP), idle and driven, at each corner.

| corner | model | transistors | error | abs(RN) idle, driven (ohm) | margin idle, driven | unloaded idle, driven |
|---|---|---|---|---|---|---|
| typical | -4.71 dB | -4.82 dB | 0.10 dB | 654, 354 | 7.89, 5.01 | 1.36, 1.47 |
| slow_hot | -5.82 dB | -6.09 dB | 0.27 dB | 791, 439 | 9.42, 6.02 | 1.51, 1.63 |
| slow_cold | -4.85 dB | -5.26 dB | 0.41 dB | 694, 354 | 8.30, 5.02 | 1.37, 1.47 |
| fast_cold | -4.62 dB | -4.74 dB | 0.12 dB | 548, 307 | 6.73, 4.43 | 1.24, 1.36 |

From the model bench of the whole sign-off run above, both cells extracted. The
transistor column is the model bench's own 1 ps reference at the centre tone. The
model's imbalance (0.14 to 0.60 dB) follows the transistors' (0.10 to 0.44 dB) poorly,
and no row judges it.

`make model CORNER=typical` writes the long records: the model's gain from -20 to
+4 dBm (the absolute maximum drive) with the model bench's transistor figure at five
powers, and a 200-sample rejection histogram with the 20 transistor samples of the
sign-off. The model is within 1.1 dB of the transistors from -12 to +4 dBm and 2.7 dB
high at -20 dBm, where the square law does not follow a pair biased near threshold. Its
rejection samples lie from 37.1 to 54.6 dB (median 49.9 dB), the transistors' at typical
from 39.7 to 54.7 dB (median 49.5 dB).

![gain against input power](doc/datasheet_gain_power.png)

## Drawn cells

doubler_core is placed from the kit's own device generators by one Magic Tcl script.
The four pairs (M1/M2, M3/M4, M5/M6, M7/M8) are interdigitated ABBA in one diffusion
strip each, with dummies at the ends (M10 and M11 in place of the dummies of the M7/M8
row), and the core is mirrored about the axis between dp and dn, so the dp and dn
routes, C1 to C8 and the feeds are mirror images. M9 is three rows of 6 fingers.

replica_bias abuts the core's bottom edge, where the core's vbn, vbp and vbnr buses run,
both cells drawn about the same axis. The replicas that set the core's currents (MNR for
M1 and M2, MPR for M3 and M4, MT for M9, MR5 for M5 and M6) sit in the row that faces the
core, each at its core device's finger width, length and orientation with its dummies.
The cell's own mirrors are common-centroid rows with dummies at their ends, and its
dividers are equal rppd units with the tap resistor in the middle of its partner's units.
Each mV between the cells' supplies moves M1's current by 1.6 to 2.5 % and M9's by 1.1 to
1.8 % (`make supply-drop`, schematics), so the floorplan allows 2 mV between the cells on
either supply, about 4 ohm at the bias cell's own 0.45 mA.

The kit's KLayout deck finds no DRC error in either cell, and LVS matches (their own
sign-off configurations). That deck misses a space under the kit's bound between two
lines that are both wide (its rules M1.e, M1.f, Mn.e and Mn.f, signoff/pending), so
`make wide-space` checks those rules with layout/wide_space.drc and finds none in either
cell or in doubler_macro. replica_bias's own sign-off judges the function row with it
extracted and the core as a schematic, and the whole doubler's holds both extracted.

| figure | doubler_core | replica_bias |
|---|---|---|
| area | 14302 um2 | 2782 um2 (budget 4000 um2) |
| extracted wiring capacitance, all nets | 361 fF | 244 fF |
| function at the four corners, own sign-off | | -4.81, -6.12, -5.32, -4.70 dB |

![floorplan: replica_bias below doubler_core](doc/floorplan.png)

doubler_macro (layout/doubler_macro.tcl) places both cells and draws only what joins
them: the bias buses, en and iref to the bottom edge, a return line from each replica's
source to its core device's source band, TopMetal2 supply straps across the macro with
TopMetal1 legs to the bottom edge, and the pins on TopMetal2. Its outline is 112 um by
179.6 um (20,115 um2). `make lef` writes its abstract, whose OBS covers the whole
outline on Metal1 to TopMetal2 outside the pins. Its own sign-off
(signoff/doubler_macro.toml) passes DRC, LVS and the lef check and holds conversion_gain
with the macro extracted flat, 0.16 to 0.17 dB below the two cells extracted apart
(-5.18, -6.43, -5.60 and -5.10 dB at typical, slow_hot, slow_cold and fast_cold). The
drop between each replica and its core device, worked out from the drawn geometry in
the design notes, is at most 1.63 mV on the average finger and 1.99 mV on the worst
pair of fingers, against the 2.0 mV that the match allows. The
input coils must be drawn as copies of each other, not as mirror images, because
mirror-image coils coupling 0.015 into L3 take the rejection under 25 dB
(doc/coils.rst).

![doubler_macro](doc/macro.png)

## Set-up

The project needs ngspice, xschem, Magic, KLayout, the ihp-sg13g2 kit under
`$PDK_ROOT`, Python 3 with venv and pip, and `signoff`, the project's sign-off command.
`signoff` is not part of this repository. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list. The Makefile installs the Python packages pinned in requirements.txt (numpy,
scipy, matplotlib, pytest) into build/venv, and the post scripts, the model bench and
the datasheet generator run there.

Run the doubler at the typical corner:

    make typical

Pass the tests (the pytest tests, `make wide-space`, then the whole sign-off of each
drawn cell, of the macro and of the doubler):

    make test

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | xschem schematics of doubler_core and replica_bias, their netlists made by `make netlist`, doubler_macro.spice and its symbol, the coil model and the top level |
| layout/ | the Magic Tcl scripts of doubler_core, replica_bias and doubler_macro with their shared helpers, the LEF writer, the EXTBlock fix-up for rppd, the floorplan and picture scripts, and wide_space.drc (the kit's rules of space beside wide metal) |
| benches/ | one ngspice deck a bench, with a shared source and supply harness |
| rising_octave/ | raw file reader, coherent harmonic extraction, figures, the benches' post script, the model, its command bench, the record writer (record.py) and the datasheet generator |
| signoff/ | doubler.toml (every row, both cells extracted), doubler_core.toml and replica_bias.toml (each drawn cell), doubler_macro.toml (the macro alone, extracted, with its LEF), the copied specification limits, and pending |
| crossings/ | the configuration that adds the MOS-against-passives corners for `make crossings` |
| merged/ | the configuration that simulates the extracted core with its fingers merged, for `make merged` |
| rfmode/ | the configuration that simulates the schematics with rfmode=1, for `make rfmode` |
| tests/ | pytest tests, cases/ (own inputs) and faults/ (planted bugs) |
| doc/ | datasheet and its plots (generated), design review, design notes, the records of the make targets below (JSON and page each, written by rising_octave/record.py) and the layout pictures |

| make target | what it does |
|---|---|
| `typical` | every bench once at the typical corner, both cells extracted |
| `cg PIN= FIN= CORNER=` | one tone at FIN and one input power |
| `fr SEED= CORNER=` | two mismatch samples of the rejection bench from the draw SEED |
| `layout` | writes build/layout/doubler_core.gds, replica_bias.gds and doubler_macro.gds |
| `lef` | writes build/lef/doubler_macro.lef, the macro's abstract with OBS over the whole footprint |
| `wide-space` | the kit's rules of space beside wide metal on the three drawn cells, then on the core with tests/faults/core_pad_space.patch, which must fail with seven M4.e places (in CI) |
| `extract` | extracts both cells and matches each to its schematic (`signoff extract`) |
| `post CORNER=` | cg, fr (two samples) and kick with both cells extracted at one corner |
| `picture` | redraws doc/layout.png from the core's GDS |
| `bias-picture` | redraws doc/replica_bias.png |
| `macro-picture` | redraws doc/macro.png from the macro's GDS |
| `floorplan` | places both cells as the floorplan does and draws doc/floorplan.png |
| `supply-drop` | current shift of M1, M3, M9 and M5 per mV between the cells' supplies at the four corners, into doc/supply_drop.json |
| `crossings` | cg and kick at the five crossings, then regenerates doc/crossings.rst |
| `model CORNER=` | the model bench at five input powers up to the absolute maximum drive, then the model's gain against input power and its 200-sample rejection histogram in build/model/CORNER |
| `drive-fr` | fr at -3 and +3 dBm, worst of 20 mismatch samples at each corner, into doc/drive_rejection.json (outside CI) |
| `drive-peaks` | cg's centre tone at +4 and +4.5 dBm at each corner, the peak Vgs, Vgd and Vds of M1 to M8, into doc/drive_peaks.json (outside CI) |
| `rfmode` | cg and the open-load stability bench with rfmode=1 on every MOS and in the plain form, on the schematic at the four corners, into doc/rfmode.json (outside CI) |
| `coils` | each quantity of the coils moved alone at the four corners, cg and fr, into doc/coils.json (outside CI) |
| `rejection-groups` | fr at sample 17 with the mismatch on one device group at a time, at typical and fast_cold, into build/rejection_groups (outside CI) |
| `merged` | cg at the four corners and three drives on the extracted core with single fingers and with its fingers merged, then regenerates doc/merged.json and doc/merged.rst from it |
| `routing` | cg's centre tone at the four corners and three drives with 20 and 40 fF at outp, then at outn, then regenerates doc/routing_budget.json and doc/routing_budget.rst from it |
| `cputime` | ngspice CPU seconds by bench, purpose and corner from the logs of the last whole runs of the four configurations, against the budget, into build/cputime.md |
| `datasheet` | regenerates doc/datasheet.rst and its plots from the last whole sign-off runs, `make model` and the records in doc/ |
| `signoff` | `signoff run` of signoff/doubler_core.toml, signoff/replica_bias.toml, signoff/doubler_macro.toml, then signoff/doubler.toml |

## Planted faults

| fault | slip | caught by, in the sign-off run above |
|---|---|---|
| feed_resistor_type | R1 to R4 drawn in rppd with rsil's squares, in schematic and layout | return_loss at every corner, -5.20 to -5.07 dB |
| replica_bias_tap | vbn taken from the bottom of its replica divider, so the NMOS pair idles off, in schematic and layout | conversion_gain at every corner, -28.5 to -19.6 dB |
| asymmetric_output_route | dp taken once round the outside of the core, 67 fF more than dn in the extracted netlist | amplitude_imbalance at every corner, 1.23 to 1.89 dB |
| load_sizes_before_fix | the load side (M5 to M9, C7, C8) drawn at its sizes from before the open-load fix, in schematic and layout | stability_open at every corner, 439 to 986 mV |
| ir_pull_down_on_pin | the drain of MDI, the pull-down of the mirror gate line, on iref instead of ir, in schematic and layout, so ir floats with en low and MDI sinks the reference | off_current at every corner, 51.4 to 53.1 uA |
| macro_core_supply_open (doubler_macro.toml) | the TopVia2 array from the macro's vdd strap to the top plate of C9 left out, so the core is unpowered while both cells are correct alone | conversion_gain at every corner, -36.7 to -33.5 dB |

tests/faults/replica_divider_tap.patch, vbn taken from the top of the same divider, is a
listed miss with no fault entry. That tap is only 5 % from the right one, function rises
by 0.15 to 0.45 dB and kn moves by -1.7 % at typical (a patched copy, both cells
extracted), so no row catches it. tests/faults/macro_bias_swap.patch, vbn and vbp swapped
where the macro joins the cells, is a second listed miss: LVS of the macro fails on it,
but conversion_gain holds at every corner (-4.40 to -5.66 dB), because both biases sit
near mid-rail. Both stand in signoff/pending, beside the unmet mute stretch row.
tests/faults/core_pad_space.patch, the core's M1/M2 vss pads and M3/M4 vdd bars 0.22 um
from the trunks and the vss verticals, is no sign-off fault, since the sign-off's DRC
misses it: `make wide-space` applies it to a copy of layout/ and finds its seven M4.e
places.

## CPU time

The budget is 4500 CPU s for the four configurations (doubler_core, replica_bias,
doubler_macro and doubler) together on 8 cores. Every deck ends by printing the CPU time
of its ngspice process, which benches/cpu_time.sh reads from /proc because ngspice's own
`rusage` gives elapsed time. `make cputime` adds these up from the last whole runs in
build/signoff, fault reruns included, and names the runs and the commit they come from.
`make signoff` ran the configurations of the record below from 01:00 to 01:15 UTC on
2026-12-24, 14 min 28 s of wall time on 8 cores with nothing else running, on commit
126e040. doubler_macro then ran again alone on 798f2a0, after its MNR return line was
widened. All four runs end in `SIGNOFF PASS`, and the ngspice total is 113 % of the
budget. The same circuits and decks read 4716 and 4849 CPU s in two earlier runs. The
macro's cg runs read 30 s each before the line was widened and 45 s after, while two
pairs of runs of the two netlists by hand, side by side at typical, gave 72 and 73 s for
the old one and 81 and 57 s for the new one, so the figure spreads by 10 % and more
between runs on this machine. Shortening the function and wake-up benches
found only part of the macro's time, so the overrun stands in signoff/pending with the
attempts made. Below is build/cputime.md from those runs.

From `signoff run signoff/doubler_core.toml` (verdict PASS, finished 2026-12-24 01:01 UTC, its checks 32 s of wall-clock time), `signoff run signoff/replica_bias.toml` (verdict PASS, finished 2026-12-24 01:02 UTC, its checks 72 s of wall-clock time), `signoff run signoff/doubler_macro.toml` (verdict PASS, finished 2026-12-24 01:30 UTC, its checks 115 s of wall-clock time), `signoff run signoff/doubler.toml` (verdict PASS, finished 2026-12-24 01:15 UTC, its checks 697 s of wall-clock time), on commit 798f2a008d00 with uncommitted changes, made by `make cputime`. The figures are ngspice's own CPU time, user and system, one thread a run, read from each run's log. Every bench run of the rows and of the planted faults is counted. The post scripts, the model's Python and the builds are not.

The 194 ngspice runs took 5082 CPU s in all, 113 % of the budget of 4500 CPU s.

| Configuration | Bench | For | Runs | CPU (s) | Mean (s) | Max (s) | Slowest run |
|---|---|---|---|---|---|---|---|
| doubler_core | cg | rows | 4 | 89 | 22 | 23 | typical |
| replica_bias | function | rows | 4 | 242 | 61 | 61 | slow_hot |
| doubler_macro | cg | rows | 4 | 178 | 45 | 47 | slow_cold |
| doubler_macro | cg | fault macro_core_supply_open | 4 | 175 | 44 | 48 | typical |
| doubler | fr | rows | 80 | 1117 | 14 | 16 | typical_sample_18 |
| doubler | wake_up | rows | 4 | 449 | 112 | 119 | slow_hot |
| doubler | kick | rows | 4 | 423 | 106 | 108 | fast_cold |
| doubler | function | rows | 4 | 414 | 104 | 106 | slow_cold |
| doubler | stability | rows | 20 | 396 | 20 | 22 | typical_cload_2e-13_rload_1000000.0 |
| doubler | model | rows | 4 | 296 | 74 | 75 | fast_cold |
| doubler | rl | rows | 12 | 291 | 24 | 26 | slow_hot_pin_3 |
| doubler | cg | rows | 12 | 232 | 19 | 37 | typical |
| doubler | mute | rows | 8 | 165 | 21 | 23 | slow_hot_pin_0 |
| doubler | cg | fault asymmetric_output_route | 4 | 150 | 38 | 43 | slow_cold |
| doubler | stability | fault load_sizes_before_fix | 4 | 143 | 36 | 43 | fast_cold_cload_0_rload_1000000.0 |
| doubler | cg | fault replica_bias_tap | 4 | 141 | 35 | 43 | fast_cold |
| doubler | rl | fault feed_resistor_type | 4 | 120 | 30 | 39 | fast_cold |
| doubler | noise | rows | 1 | 31 | 31 | 31 | typical |
| doubler | en_input | rows | 4 | 12 | 3 | 4 | fast_cold |
| doubler | off_current | rows | 5 | 10 | 2 | 2 | fast_cold_temp_105 |
| doubler | off_current | fault ir_pull_down_on_pin | 4 | 8 | 2 | 2 | fast_cold |

| Configuration | typical | slow_hot | slow_cold | fast_cold | All (s) |
|---|---|---|---|---|---|
| doubler_core | 23 | 22 | 22 | 22 | 89 |
| replica_bias | 61 | 61 | 60 | 60 | 242 |
| doubler_macro | 93 | 82 | 88 | 90 | 354 |
| doubler | 1096 | 1062 | 1070 | 1170 | 4397 |
| all | 1272 | 1228 | 1240 | 1341 | 5082 |
