# rising-octave

rising-octave is a fully differential frequency doubler for the 24 GHz FMCW radar on
IHP SG13G2. It takes the chip's 12.0 to 12.125 GHz VCO and delivers the 24.0 to
24.25 GHz carrier into two 50 ohm loads. The core is a complementary push-push pair in
sg13_lv MOS, loaded by a complementary cross-coupled negative resistance that raises
the conversion gain. A replica bias sets the core near threshold from a 50 uA reference
through diode-connected copies of the core devices and rppd dividers. The idle current
follows process and temperature only in part: with the core extracted the NMOS pair idles
at 35 to 94 uA and the PMOS pair at 75 to 140 uA over the four corners (model bench of
the sign-off run below). The doubler is stable with its outputs open or into any passive
load, and holds its rows from -3 to +3 dBm of drive.

```
           L1 2.0 nH              doubler_core                         C5
 inp ----mmm---- xp --C1--> M1 (vbn via R1)     M3/M4 drains = dp --||-- outp -> 50 ohm
              '----C3--> M3 (vbp via R3)                |
                                                        L3 0.5 nH, tank at 24 GHz
 inn ----mmm---- xn --C2--> M2 (vbn via R2)             |
           L2 2.0 nH   '--C4--> M4 (vbp via R4)  M1/M2 drains = dn --||-- outn -> 50 ohm
                                                                       C6
        M5..M8 cross-coupled across dp/dn, M9 tail    replica_bias: iref -> vbn, vbp, vbnr, vtail
```

## Results

doubler_core is drawn in Magic (layout/doubler_core.tcl) and every transistor figure
below comes from the whole doubler with doubler_core extracted from that layout (wiring
capacitance, no resistance) and replica_bias as a schematic. The coils are lumped models
of Q = 12, and the input is a 0 dBm differential tone from 100 ohm. The extracted
figures were made by the whole `signoff run signoff/doubler.toml` recorded below. The
schematic column comes from `signoff sim signoff/doubler.toml function cg fr rl kick
noise stability --corner typical,slow_hot,slow_cold,fast_cold --schematic`, the same benches
with both cells as schematics. The model column is the Python model at typical, with its
parameters from the model bench of that sign-off run; its rejection figure is the worst
of `make model CORNER=typical`'s 200 samples.

| row | limit | typical, extracted | worst corner | worst, extracted | worst, schematic | model, typical |
|---|---|---|---|---|---|---|
| conversion gain, 23.75 to 24.5 GHz | >= -12 dB | -5.0 dB | slow_hot | -6.2 dB | -6.3 dB (slow_hot) | -4.7 dB at 24.12 GHz |
| function, after power-up | >= -12 dB | -4.8 dB | slow_hot | -6.1 dB | -6.1 dB (slow_hot) | |
| fundamental rejection, worst of 20 samples | >= 25 dB | 43.9 dB | fast_cold | 43.2 dB | 33.0 dB (fast_cold) | 37.1 dB (of 200) |
| input return loss, 12.0 to 12.125 GHz | <= -8 dB | -17.6 dB | slow_hot | -14.0 dB | -9.1 dB (slow_hot) | |
| amplitude imbalance at 24.12 GHz | <= 1 dB | 0.14 dB | slow_cold | 0.40 dB | 1.44 dB (fast_cold) | 0.31 dB |
| kick residual 50 ns after the kick | <= -60 dBm | -179.7 dBm | slow_hot | -158.7 dBm | -159.3 dBm (slow_hot) | |
| DC power, typical | <= 18 mW | 4.5 mW | | | 4.8 mW (typical) | |
| model against transistors at 24.12 GHz | <= 1.5 dB | 0.10 dB | slow_cold | 0.40 dB | | |
| conversion gain, stretch | >= -8 dB | -5.0 dB | | | | |
| phase-noise floor at 1 MHz, estimate | <= -140 dBc/Hz | -165.8 dBc/Hz | | | | -168.9 dBc/Hz |

The project adds its own rows on stability and drive, every one met at the four corners
with the core extracted:

| row | load or drive | limit | worst, extracted | worst, schematic |
|---|---|---|---|---|
| stability_open | each output into 1 Mohm | < 1 mV peak to peak | bench floor (1e-6 mV) | bench floor |
| stability_capacitive | 0.2 pF each side | < 1 mV peak to peak | bench floor | bench floor |
| stability_25_ohm | 25 ohm each side | <= -60 dBm | -162.9 dBm (slow_cold) | -162.4 dBm (slow_cold) |
| stability_200_ohm | 200 ohm each side | <= -60 dBm | -154.8 dBm (fast_cold) | -152.2 dBm (fast_cold) |
| stability_open_mismatch | 1 Mohm, 4 samples, fast_cold | < 1 mV peak to peak | bench floor | bench floor |
| unloaded_margin_idle | outputs open, input off | >= 1.2 | 1.24 (fast_cold) | |
| unloaded_margin_driven | outputs open, 0 dBm | >= 1.2 | 1.36 (fast_cold) | |
| conversion_gain_drive | -3 and +3 dBm, 24.12 GHz | >= -12 dB | -7.7 dB (slow_hot, -3 dBm) | -7.8 dB (slow_hot, -3 dBm) |
| amplitude_imbalance_drive | -3 and +3 dBm | <= 1 dB | 0.64 dB (slow_cold, -3 dBm) | 1.49 dB (fast_cold, +3 dBm) |
| return_loss_drive | -3 and +3 dBm | <= -8 dB | -13.7 dB (slow_hot, +3 dBm) | -8.8 dB (slow_hot, -3 dBm) |

The stability bench kicks the tank with 30 mA for 20 ps (about 4.5 V peak to peak between
dp and dn with the outputs open) with the input off, runs 8.5 ns at 1 ps steps, and
extrapolates the decay between two late 1 ns windows to 50 ns. Every case falls to the
bench's floor or far below -60 dBm. The landed design before this fix read 623 to 1225 mV
on stability_open. The unloaded margin is abs(RN) / (RDS || RP) from the model bench.

Every transient bench steps at 1 ps or less, kick and the stability bench included,
because gear integration at coarser steps damps both the input resonance and a ring of
the tank (see the design notes).

The tank and the input coils are tuned with the core extracted. Magic extracts single
fingers, and the kit's MOS model scales the outer fringe capacitance with 1/ng, so the
extracted devices carry more capacitance than the multi-finger devices of the
schematic. On the schematic the tank then peaks above the band, and the gain at slow_hot
is 0.1 dB below the extracted figure. The input coils are chosen so that the match holds
in both views (see the design notes). The sign-off keeps Magic's single fingers.

The schematic's imbalance misses its limit at typical (1.16 dB) and fast_cold (1.44 dB),
and at +3 dBm at fast_cold (1.49 dB), because the dn padding C10 is sized against the
extracted core and the schematic carries no estimated wire loads for the core. The
specification holds imbalance to the extracted core, where it is met at every corner and
drive. The extracted core with its fingers merged back into multi-finger devices, which
carries the model's smaller fringe but keeps the drawn wiring, holds it too, at 0.65 dB at
worst, as do the single fingers (doc/merged.rst, made by `make merged`). C10 at 5.85 um is
the best size for the two forms together.

Capacitance that the macro's user adds to one output and not the other unbalances it by
-0.021 dB per fF on outp and +0.027 dB per fF on outn (typical, 0 dBm). Imbalance stays
within 1 dB at every corner and drive for up to 12 fF on either output alone, which is the
routing budget of the outputs (doc/routing_budget.rst, made by `make routing`).

The function bench ramps the supply and the reference in 5 ns and then measures the 2f
tone. The bias settles, to within 0.5 dB of the final 2f amplitude, 8.8 to 11.9 ns
after the end of the ramp (extracted). The tail carries 3 times iref, 0.12 to 0.17 mA
over the four corners (model bench, core extracted).

The corner crossings (ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, and each MOS
corner against the opposite passives) are in doc/crossings.rst, made by `make
crossings` with the core extracted, with the drive rows beside each crossing's own
figures. Every figure is met there, the lowest gain being -7.1 dB for ss MOS with fast
passives at 105 C, and -9.1 dB at -3 dBm for ss MOS with fast passives at -40 C.

doc/datasheet.rst, made by `make datasheet`, gives every row at every corner with the
run that made it, the load range, the negative-resistance margin loaded and unloaded,
currents, device voltages, the drive range with its absolute maximum of +4 dBm (where
the peak Vgs of M3 reaches 1.62 V at slow_hot against the kit's 1.65 V), the rejection
at -3 and +3 dBm, the RF form of the MOS model as a sensitivity, the main curves and a
porting note from the published 65 nm design.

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
the netlists that the sign-off simulates (the core extracted):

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
| typical | -4.71 dB | -4.81 dB | 0.10 dB | 650, 352 | 7.86, 4.99 | 1.35, 1.47 |
| slow_hot | -5.81 dB | -6.07 dB | 0.26 dB | 789, 437 | 9.40, 6.01 | 1.51, 1.63 |
| slow_cold | -4.84 dB | -5.24 dB | 0.40 dB | 691, 352 | 8.27, 5.00 | 1.37, 1.47 |
| fast_cold | -4.62 dB | -4.73 dB | 0.12 dB | 545, 305 | 6.69, 4.40 | 1.24, 1.36 |

From the model bench of the whole `signoff run signoff/doubler.toml` above, core
extracted. The transistor column is the model bench's own 1 ps reference at the centre
tone. The model's imbalance (0.12 to 0.55 dB) follows the transistors' (0.14 to 0.40 dB)
poorly; no row judges it.

`make model CORNER=typical` writes the long records: the model's gain from -20 to
+4 dBm (the absolute maximum drive) with the model bench's transistor figure at five
powers, and a 200-sample rejection histogram with the 20 transistor samples of the
sign-off. The model is within 1.1 dB of the transistors from -12 to +4 dBm and 2.6 dB
high at -20 dBm, where the square law does not follow a pair biased near threshold. Its
rejection samples lie from 37.1 to 54.7 dB (median 49.9 dB), the transistors' from 43.9
to 52.7 dB (median 49.1 dB).

![gain against input power](doc/datasheet_gain_power.png)

## Drawn core

doubler_core is placed from the kit's own device generators by one Magic Tcl script.
The four pairs (M1/M2, M3/M4, M5/M6, M7/M8) are interdigitated ABBA in one diffusion
strip each, with dummies at the ends, and the core is mirrored about the axis between
dp and dn, so the dp and dn routes, C1 to C8 and the feeds are mirror images. M9 is
three rows of 6 fingers. The kit's KLayout deck finds no DRC error, and LVS matches
(`signoff run signoff/doubler_core.toml`).

| figure | value |
|---|---|
| area | 14095 um2 |
| extracted wiring capacitance, all nets | 314 fF |

![doubler_core as drawn](doc/layout.png)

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

Pass the tests (the pytest tests, then the whole sign-off of the drawn core and of the
doubler):

    make test

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | xschem schematics of doubler_core and replica_bias, their netlists made by `make netlist`, the coil model and the top level |
| layout/ | the Magic Tcl script of doubler_core, the EXTBlock fix-up for rppd, and the picture script |
| benches/ | one ngspice deck a bench, with a shared source and supply harness |
| rising_octave/ | raw file reader, coherent harmonic extraction, figures, the benches' post script, the model, its command bench and long records, the crossings table and the datasheet generator |
| signoff/ | doubler.toml (every row, core extracted), doubler_core.toml (the drawn core), the copied specification limits, and pending |
| crossings/ | the configuration that adds the MOS-against-passives corners for `make crossings` |
| merged/ | the configuration that simulates the extracted core with its fingers merged, for `make merged` |
| tests/ | pytest tests, cases/ (own inputs) and faults/ (planted bugs) |
| doc/ | datasheet and its plots (generated), design review, design notes, crossings table, merged-form table, routing budget and the layout picture |

| make target | what it does |
|---|---|
| `typical` | every bench once at the typical corner, core extracted |
| `cg PIN= FIN= CORNER=` | one tone at FIN and one input power |
| `fr SEED= CORNER=` | two mismatch samples of the rejection bench from the draw SEED |
| `layout` | writes build/layout/doubler_core.gds |
| `extract` | extracts the core and matches it to its schematic (`signoff extract`) |
| `post CORNER=` | cg, fr (two samples) and kick with the core extracted at one corner |
| `picture` | redraws doc/layout.png from the GDS |
| `crossings` | cg and kick at the five crossings, then regenerates doc/crossings.rst |
| `model CORNER=` | the model bench at five input powers up to the absolute maximum drive, then the model's gain against input power and its 200-sample rejection histogram in build/model/CORNER |
| `drive-fr` | fr at -3 and +3 dBm, worst of 20 mismatch samples at each corner, into doc/drive_rejection.json (outside CI) |
| `drive-peaks` | cg's centre tone at +4 and +4.5 dBm at each corner, the peak Vgs, Vgd and Vds of M1 to M8, into doc/drive_peaks.json (outside CI) |
| `rfmode` | cg and the open-load stability bench with rfmode=1 on every MOS and in the plain form, on the schematic at the four corners, into build/rfmode/table.rst (outside CI) |
| `merged` | cg at the four corners and three drives on the extracted core with single fingers and with its fingers merged, then regenerates doc/merged.json and doc/merged.rst from it |
| `routing` | cg's centre tone at the four corners and three drives with 20 and 40 fF at outp, then at outn, then regenerates doc/routing_budget.json and doc/routing_budget.rst from it |
| `cputime` | ngspice CPU seconds by bench, purpose and corner from the logs of the last whole runs of doubler_core, replica_bias and doubler, against the budget, into build/cputime.md |
| `datasheet` | regenerates doc/datasheet.rst and its plots from the last whole sign-off runs, `make model` and the records in doc/ |
| `signoff` | `signoff run` of signoff/doubler_core.toml, then of signoff/doubler.toml |

## Planted faults

| fault | slip | caught by, in the sign-off run above |
|---|---|---|
| feed_resistor_type | R1 to R4 drawn in rppd with rsil's squares, in schematic and layout | return_loss at every corner, -5.18 to -5.05 dB |
| replica_bias_tap | vbn taken from the bottom of its replica divider, so the NMOS pair idles off | conversion_gain at every corner, -28.4 to -19.5 dB |
| asymmetric_output_route | dp taken once round the outside of the core, 67 fF more than dn in the extracted netlist | amplitude_imbalance at every corner, 1.20 to 1.86 dB |
| load_sizes_before_fix | the load side (M5 to M9, C7, C8) drawn at its sizes from before the open-load fix, in schematic and layout | stability_open at every corner, 429 to 988 mV |

tests/faults/replica_divider_tap.patch, vbn taken from the top of the same divider, is a
listed miss with no fault entry. That tap is only 5 % from the right one, function rises
by 0.15 to 0.45 dB and kn moves by -1.7 % at typical (a patched copy, core extracted), so
no row catches it. It stands in
signoff/pending.

## CPU time

The budget is 4500 CPU s for the three configurations (doubler_core, replica_bias and
doubler) together on 8 cores. Every deck ends by
printing the CPU time of its ngspice process, which benches/cpu_time.sh reads from /proc
because ngspice's own `rusage` gives elapsed time. `make cputime` adds these up from the
last whole runs in build/signoff, fault reruns included, and names the runs and the
commit they come from. `make signoff` for the record below took 4 min 23 s of wall time
on 8 cores, with 1890 s of user and 34 s of system CPU time for everything it ran
(/usr/bin/time), both runs ending in `SIGNOFF PASS`. The uncommitted change it names was
this README. Below is build/cputime.md from that run.

From `signoff run signoff/doubler_core.toml` (verdict PASS, finished 2026-12-23 08:54 UTC, its checks 24 s of wall-clock time), `signoff run signoff/doubler.toml` (verdict PASS, finished 2026-12-23 08:58 UTC, its checks 243 s of wall-clock time), on commit 00f5f6725552 with uncommitted changes, made by `make cputime`. The figures are ngspice's own CPU time, user and system, one thread a run, read from each run's log. Every bench run of the rows and of the planted faults is counted. The post scripts, the model's Python and the builds are not.

The 157 ngspice runs took 1799 CPU s in all, 40 % of the budget of 4500 CPU s.

| Configuration | Bench | For | Runs | CPU (s) | Mean (s) | Max (s) | Slowest run |
|---|---|---|---|---|---|---|---|
| doubler_core | cg | rows | 4 | 66 | 16 | 17 | slow_cold |
| doubler | fr | rows | 80 | 547 | 7 | 8 | typical_sample_1 |
| doubler | kick | rows | 4 | 213 | 53 | 54 | fast_cold |
| doubler | function | rows | 4 | 210 | 53 | 53 | slow_cold |
| doubler | stability | rows | 20 | 181 | 9 | 9 | slow_cold_cload_0_rload_1000000.0 |
| doubler | rl | rows | 12 | 142 | 12 | 12 | slow_cold_pin_3 |
| doubler | cg | rows | 12 | 113 | 9 | 17 | slow_cold |
| doubler | model | rows | 4 | 76 | 19 | 28 | slow_cold |
| doubler | stability | fault load_sizes_before_fix | 4 | 69 | 17 | 17 | fast_cold_cload_0_rload_1000000.0 |
| doubler | cg | fault asymmetric_output_route | 4 | 64 | 16 | 16 | typical |
| doubler | cg | fault replica_bias_tap | 4 | 62 | 16 | 16 | slow_cold |
| doubler | rl | fault feed_resistor_type | 4 | 49 | 12 | 12 | slow_cold |
| doubler | noise | rows | 1 | 5 | 5 | 5 | typical |

| Configuration | typical | slow_hot | slow_cold | fast_cold | All (s) |
|---|---|---|---|---|---|
| doubler_core | 16 | 16 | 17 | 16 | 66 |
| doubler | 428 | 419 | 433 | 453 | 1733 |
| all | 445 | 435 | 450 | 469 | 1799 |

The other checks, by wall-clock time from each report:

| Configuration | Check | Wall (s) |
|---|---|---|
| doubler_core | drc | 4.8 |
| doubler_core | lvs | 0.6 |
| doubler_core | pex | 0.6 |
