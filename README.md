# rising-octave

rising-octave is a fully differential frequency doubler for the 24 GHz FMCW radar on
IHP SG13G2. It takes the chip's 12.0 to 12.125 GHz VCO and delivers the 24.0 to
24.25 GHz carrier into two 50 ohm loads. The core is a complementary push-push pair in
sg13_lv MOS, loaded by a complementary cross-coupled negative resistance that raises
the conversion gain. A replica bias sets the core near threshold from a 50 uA reference
through diode-connected copies of the core devices and rppd dividers. The idle current
follows process and temperature only in part: on the schematic M1 idles at 16 to 45 uA
and M3 at 44 to 81 uA over the four corners.

```
           L1 2.0 nH              doubler_core                         C5
 inp ----mmm---- xp --C1--> M1 (vbn via R1)     M3/M4 drains = dp --||-- outp -> 50 ohm
              '----C3--> M3 (vbp via R3)                |
                                                        L3 0.42 nH, tank at 24 GHz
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
noise --corner typical,slow_hot,slow_cold,fast_cold --schematic`, the same benches with
both cells as schematics. The model column is the Python model at typical, with its
parameters from the model bench of that sign-off run; its rejection figure is the worst
of `make model CORNER=typical`'s 200 samples.

| row | limit | typical, extracted | worst corner | worst, extracted | worst, schematic | model, typical |
|---|---|---|---|---|---|---|
| conversion gain, 23.75 to 24.5 GHz | >= -12 dB | -4.3 dB | slow_hot | -5.8 dB | -4.7 dB (slow_hot) | -3.4 dB at 24.12 GHz |
| function, after power-up | >= -12 dB | -4.0 dB | slow_hot | -5.5 dB | -4.5 dB (slow_hot) | |
| fundamental rejection, worst of 20 samples | >= 25 dB | 39.3 dB | slow_hot | 38.6 dB | 35.9 dB (fast_cold) | 37.4 dB (of 200) |
| input return loss, 12.0 to 12.125 GHz | <= -8 dB | -14.0 dB | slow_hot | -12.1 dB | -10.9 dB (slow_hot) | |
| amplitude imbalance at 24.12 GHz | <= 1 dB | 0.33 dB | fast_cold | 0.42 dB | 1.37 dB (fast_cold) | 0.11 dB |
| kick residual 50 ns after the kick | <= -60 dBm | -156.8 dBm | slow_hot | -144.0 dBm | -143.2 dBm (slow_hot) | |
| DC power, typical | <= 18 mW | 4.9 mW | | | 5.4 mW (typical) | |
| model against transistors at 24.12 GHz | <= 1.5 dB | 0.62 dB | slow_cold | 0.91 dB | | |
| conversion gain, stretch | >= -8 dB | -4.3 dB | | | | |
| phase-noise floor at 1 MHz, estimate | <= -140 dBc/Hz | -164.2 dBc/Hz | | | | -166.5 dBc/Hz |

Every transient bench steps at 1 ps or less. With gear integration at 4 ps, as the
benches ran before, the input resonance was damped and the gain read about 0.4 dB low
(see the design notes), so these figures are 0.3 to 0.4 dB above those of earlier runs.

Extraction costs 1.1 to 1.3 dB of gain. Most of that is not wiring: the kit's MOS
model scales the outer fringe capacitance with 1/ng, so the single fingers that Magic
extracts carry more gate-drain fringe than the multi-finger devices of the schematic. In
a trial on the layout before M9 was folded, the extracted netlist with its fingers merged
into multi-finger devices gave -3.1 dB at typical at 4 ps steps, as the schematic did
then (see the design notes). The sign-off keeps Magic's single fingers, the pessimistic
view.

The schematic's imbalance misses its limit at typical (1.21 dB) and fast_cold
(1.37 dB), because the dn padding C10 is sized against the extracted core and the
schematic no longer carries estimated wire loads for the core. The specification holds
imbalance to the extracted core, where it is met at every corner.

The function bench ramps the supply and the reference in 5 ns and then measures the 2f
tone. The bias settles, to within 0.5 dB of the final 2f amplitude, 9.8 to 14.2 ns
after the end of the ramp (extracted), and function then agrees with cg's 12.06 GHz
figure within 0.02 dB at every corner. The tail carries 0.46 to 0.66 mA over the four
corners on the schematic, with M9 at least 97 mV into saturation (Vds - (Vgs - Vth)).

The corner crossings (ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, and each MOS
corner against the opposite passives) are in doc/crossings.rst, made by `make
crossings` with the core extracted. Every figure is met there, the lowest gain being
-6.5 dB for ss MOS with fast passives at 105 C.

doc/datasheet.rst, made by `make datasheet`, gives every row at every corner with the
run that made it, the negative-resistance margin, currents, device voltages, the main
curves and a porting note from the published 65 nm design.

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
the idle point alone put the model 1.4 to 1.8 dB above the transistors. The model bench
prints cg_error_db, the parameters, and the margin abs(RN) / (RDS || RP || RL), idle and
driven, at each corner.

| corner | model | transistors | error | kn, kp (mA/V^2) | abs(RN) idle, driven (ohm) | margin idle, driven |
|---|---|---|---|---|---|---|
| typical | -3.37 dB | -3.99 dB | 0.62 dB | 14.7, 11.3 | 198, 156 | 2.76, 2.51 |
| slow_hot | -4.76 dB | -5.48 dB | 0.72 dB | 9.6, 8.4 | 235, 189 | 3.20, 2.92 |
| slow_cold | -3.73 dB | -4.64 dB | 0.91 dB | 14.7, 13.1 | 209, 161 | 2.88, 2.60 |
| fast_cold | -2.99 dB | -3.72 dB | 0.73 dB | 19.1, 15.5 | 169, 135 | 2.43, 2.24 |

From the whole `signoff run signoff/doubler.toml` above, core extracted. The model's
imbalance (0.11 to 0.82 dB) follows the transistors' (0.16 to 0.42 dB) poorly at the
slow corners; no row judges it.

`make model CORNER=typical` writes the long records: the model's gain from -20 to
+6 dBm with the model bench's transistor figure at five powers, and a 200-sample
rejection histogram with the 20 transistor samples of the sign-off. The model is within
1.3 dB of the transistors from -12 to +6 dBm and 2.7 dB high at -20 dBm, where the
square law does not follow a pair biased near threshold. Its rejection samples lie from
37.4 to 43.8 dB (median 43.1 dB), the transistors' from 39.3 to 45.5 dB (median
43.6 dB).

![gain against input power](doc/datasheet_gain_power.png)

## Drawn core

doubler_core is placed from the kit's own device generators by one Magic Tcl script.
The four pairs (M1/M2, M3/M4, M5/M6, M7/M8) are interdigitated ABBA in one diffusion
strip each, with dummies at the ends, and the core is mirrored about the axis between
dp and dn, so the dp and dn routes, C1 to C8 and the feeds are mirror images. M9 is
three rows of 16 fingers. The kit's KLayout deck finds no DRC error, and LVS matches
(`signoff run signoff/doubler_core.toml`).

| figure | value |
|---|---|
| area | 14095 um2 |
| extracted wiring capacitance, all nets | 360 fF |
| dp and dn wiring | 47.8 and 42.0 fF |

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
| tests/ | pytest tests, cases/ (own inputs) and faults/ (planted bugs) |
| doc/ | datasheet and its plots (generated), design review, design notes, crossings table and the layout picture |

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
| `model CORNER=` | the model bench at five input powers, then the model's gain against input power and its 200-sample rejection histogram in build/model/CORNER |
| `datasheet` | regenerates doc/datasheet.rst and its plots from the last whole sign-off runs and `make model` |
| `signoff` | `signoff run` of signoff/doubler_core.toml, then of signoff/doubler.toml |

## Planted faults

| fault | slip | caught by, in the sign-off run above |
|---|---|---|
| feed_resistor_type | R1 to R4 drawn in rppd with rsil's squares, in schematic and layout | return_loss at every corner, -5.19 to -5.12 dB |
| replica_bias_tap | vbn taken from the bottom of its replica divider, so the NMOS pair idles off | conversion_gain at every corner, -23.5 to -17.4 dB; the model's kn falls from 14.8 to 9.1 mA/V^2 at typical |
| asymmetric_output_route | dp taken once round the outside of the core, about 67 fF more than dn | amplitude_imbalance at every corner, 1.23 to 1.83 dB |

tests/faults/replica_divider_tap.patch, vbn taken from the top of the same divider, is a
listed miss with no fault entry. That tap is only 5 % from the right one, function rises
by 0.22 to 0.51 dB and kn moves by -1.3 %, so no row catches it. It stands in
signoff/pending.

## Sign-off run time

`signoff run signoff/doubler_core.toml` followed by `signoff run signoff/doubler.toml`
(`make signoff`) took 7 min 3 s of wall time on 8 cores, with 2691 s of user and 39 s
of system CPU time, against a budget of 3000 CPU seconds. This is the run that the
datasheet is made from. Two earlier runs of the same benches took 2126 s (before the
model's last fit change) and 2594 s (with `make model` running beside it), so the CPU
time of one run varies by about a quarter on this machine. The runs covered DRC, LVS,
extraction and cg at four corners for the core, then every bench of the doubler at the
four corners with the core extracted, 20 mismatch samples of fr at each corner, the
model bench at each corner, and the three faults at four corners. Both runs ended in
`SIGNOFF PASS`. Extraction makes each transient six to seven times slower than on the
schematic. The transients were shortened to stay inside the budget (see the design
notes), and fr's 80 samples take about 40 % of the time.
