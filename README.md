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

doubler_core is drawn in Magic (layout/doubler_core.tcl) and every figure in the first
columns below comes from the whole doubler with doubler_core extracted from that layout
(wiring capacitance, no resistance) and replica_bias as a schematic. The coils are
lumped models of Q = 12, and the input is a 0 dBm differential tone from 100 ohm. The
extracted figures were made by the whole `signoff run signoff/doubler.toml` recorded
below. The schematic column comes from `signoff sim signoff/doubler.toml function cg fr
rl kick noise --corner typical,slow_hot,slow_cold,fast_cold --schematic`, the same
benches with both cells as schematics.

| row | limit | typical, extracted | worst corner | worst, extracted | worst, schematic |
|---|---|---|---|---|---|
| conversion gain, 23.75 to 24.5 GHz | >= -12 dB | -4.7 dB | slow_hot | -6.2 dB | -4.7 dB (slow_hot) |
| function, after power-up | >= -12 dB | -4.3 dB | slow_hot | -5.8 dB | -4.6 dB (slow_hot) |
| fundamental rejection, worst of 20 samples | >= 25 dB | 39.0 dB | slow_hot | 38.2 dB | 35.7 dB (fast_cold) |
| input return loss, 12.0 to 12.125 GHz | <= -8 dB | -13.6 dB | slow_hot | -11.9 dB | -11.3 dB (slow_hot) |
| amplitude imbalance at 24.12 GHz | <= 1 dB | 0.32 dB | fast_cold | 0.40 dB | 1.36 dB (fast_cold) |
| kick residual 50 ns after the kick | <= -60 dBm | -156.8 dBm | slow_hot | -144.0 dBm | -143.2 dBm (slow_hot) |
| DC power, typical | <= 18 mW | 4.9 mW | | | 5.5 mW (typical) |
| conversion gain, stretch | >= -8 dB | -4.7 dB | | | |
| phase-noise floor at 1 MHz, estimate from .noise | <= -140 dBc/Hz | -163.9 dBc/Hz | | | |
| model against transistors | <= 1.5 dB | not built | | | |

Extraction costs 1.4 to 1.6 dB of gain. Most of that is not wiring: the kit's MOS
model scales the outer fringe capacitance with 1/ng, so the single fingers that Magic
extracts carry more gate-drain fringe than the multi-finger devices of the schematic. In
a trial on the layout before M9 was folded, the extracted netlist with its fingers merged
into multi-finger devices gave -3.1 dB at typical, as the schematic does (see the design
notes). The sign-off keeps Magic's single fingers, the pessimistic view.

The schematic's imbalance misses its limit at typical (1.20 dB) and fast_cold
(1.36 dB), because the dn padding C10 is sized against the extracted core and the
schematic no longer carries estimated wire loads for the core. The specification holds
imbalance to the extracted core, where it is met at every corner.

The function bench ramps the supply and the reference in 5 ns and then measures the 2f
tone. The bias settles, to within 0.5 dB of the final 2f amplitude, 9.5 to 14.3 ns
after the end of the ramp (extracted), and function then agrees with cg's 12.06 GHz
figure within 0.02 dB at every corner. The tail carries 0.46 to 0.66 mA over the four
corners on the schematic, with M9 at least 97 mV into saturation (Vds - (Vgs - Vth)).

The corner crossings (ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, and each MOS
corner against the opposite passives) are in doc/crossings.rst, made by `make
crossings` with the core extracted. Every figure is met there, the lowest gain being
-6.9 dB for ss MOS with fast passives at 105 C.

The model_agreement row, the model, the datasheet with its negative-resistance margin
table, and the replica-divider fault stand in signoff/pending.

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
scipy, pytest) into build/venv, and the post scripts run there.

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
| rising_octave/ | raw file reader, coherent harmonic extraction, figures, the benches' post script and the crossings table |
| signoff/ | doubler.toml (every row, core extracted), doubler_core.toml (the drawn core), the copied specification limits, and pending |
| crossings/ | the configuration that adds the MOS-against-passives corners for `make crossings` |
| tests/ | pytest tests, cases/ (own inputs) and faults/ (planted bugs) |
| doc/ | design review, design notes, crossings table and the layout picture |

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
| `signoff` | `signoff run` of signoff/doubler_core.toml, then of signoff/doubler.toml |

## Planted faults

| fault | slip | caught by, in the sign-off run above |
|---|---|---|
| feed_resistor_type | R1 to R4 drawn in rppd with rsil's squares, in schematic and layout | return_loss at every corner, -5.27 to -5.22 dB |
| asymmetric_output_route | dp taken once round the outside of the core, about 67 fF more than dn | amplitude_imbalance at every corner, 1.26 to 1.86 dB |

## Sign-off run time

`signoff run signoff/doubler_core.toml` followed by `signoff run signoff/doubler.toml`
took 7 min 7 s of wall time on 8 cores, with 2929 s of user and 25 s of system CPU
time, against a budget of 3000 CPU seconds. The runs covered DRC, LVS, extraction and
cg at four corners for the core, then every bench of the doubler at the four corners
with the core extracted, 20 mismatch samples of fr at each corner, and both faults at
four corners. The doubler's run ended in `SIGNOFF OPEN`, because model_agreement has no
model yet, and the core's in `SIGNOFF PASS`. Extraction made each transient six to seven
times slower than on the schematic, and the margin to the budget is small.
