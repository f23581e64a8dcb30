# rising-octave

rising-octave is a fully differential frequency doubler for the 24 GHz FMCW radar on
IHP SG13G2. It takes the chip's 12.0 to 12.125 GHz VCO and delivers the 24.0 to
24.25 GHz carrier into two 50 ohm loads. The core is a complementary push-push pair in
sg13_lv MOS, loaded by a complementary cross-coupled negative resistance that raises
the conversion gain. A replica bias sets the core near threshold from a 50 uA reference,
so the idle current density tracks process and temperature.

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

All figures below come from the schematic (doubler_core and replica_bias as
transistors, coils as lumped models of Q = 12), with a 0 dBm differential tone from
100 ohm. They were made by the whole `signoff run signoff/doubler.toml` recorded
below. The core is not drawn yet, so nothing here is extracted.

| row | limit | typical | worst corner | worst figure |
|---|---|---|---|---|
| conversion gain, 23.75 to 24.5 GHz | >= -12 dB | -3.5 dB | slow_hot | -5.0 dB |
| function, after power-up | >= -12 dB | -6.2 dB | slow_cold | -9.2 dB |
| fundamental rejection, worst of 20 samples | >= 25 dB | 35.6 dB | fast_cold | 35.5 dB |
| input return loss, 12.0 to 12.125 GHz | <= -8 dB | -23.1 dB | slow_hot | -14.8 dB |
| amplitude imbalance at 24.12 GHz | <= 1 dB | 0.10 dB | slow_cold | 0.64 dB |
| kick residual 50 ns after the kick | <= -60 dBm | -132.9 dBm | slow_cold | -121.4 dBm |
| DC power, typical | <= 18 mW | 5.2 mW | | |
| conversion gain, stretch | >= -8 dB | -3.5 dB | | |
| phase-noise floor at 1 MHz, estimate from .noise | <= -140 dBc/Hz | -164.6 dBc/Hz | | |
| model against transistors | <= 1.5 dB | not built | | |

The specification holds gain, rejection, imbalance, kick decay and model agreement to
the extracted core. Those rows stand in signoff/pending until doubler_core is drawn and
extracted, together with the model and the datasheet.

## Set-up

The project needs ngspice, xschem, the ihp-sg13g2 kit under `$PDK_ROOT`, Python 3 with
numpy, scipy and pytest, and `signoff`, the project's sign-off command. `signoff` is
not part of this repository. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/doubler.toml` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list.

Run the doubler at the typical corner:

    make typical

Pass the tests (the pytest tests, then the whole sign-off run):

    make test

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | xschem schematics of doubler_core and replica_bias, their netlists made by `make netlist`, the coil model and the top level |
| benches/ | one ngspice deck a bench, with a shared source and supply harness |
| rising_octave/ | raw file reader, coherent harmonic extraction, figures and the benches' post script |
| signoff/ | doubler.toml, the copied specification limits, and pending |
| tests/ | pytest tests, cases/ (own inputs) and faults/ (planted bugs) |
| doc/ | design review and design notes |

Other make targets: `cg PIN= FIN= CORNER=` runs one tone at one power, `fr SEED=`
runs two mismatch samples of the rejection bench, `signoff` runs the sign-off alone.

## Sign-off run time

A whole `signoff run signoff/doubler.toml` on this schematic took 2 min 4 s of wall
time on 8 cores, with 827 s of user and 24 s of system CPU time, against a budget of
3000 CPU seconds. That run covered every bench at the four corners, 20 mismatch samples
of fr at each corner, and the feed-resistor fault at four corners. It ended in
`SIGNOFF OPEN`, because model_agreement has no model yet.
