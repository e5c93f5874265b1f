# Rolna

Rolna is a 2.4 GHz low-noise amplifier IP for the receiver of a body-area-network
radio in a wearable patch. It is built on the npn13G2 HBTs of IHP SG13G2 and runs
from 2.5 V (2.35 to 2.65 V) over 0 to 70 C. The amplifier is an inductively
degenerated cascode. A bias mirror sets the input HBT's current from a 100 uA
bench reference, and a cascode base-bias generator holds the input HBT's
collector-base voltage at 0.30 V, between the rise of avalanche multiplication
at high VCB and of collector-base capacitance nonlinearity at low VCB (Niu et
al., RF Linearity Characteristics of SiGe HBTs, sections V.C and V.D).

```
                                  vcc
                                   |
                                [Ld 4.0 nH]
   rfin --[Lg 1.8 nH]-- gin --Cin-- b1       c2 --Cs--+-- rfout --> 50 ohm port
   (50 ohm)                    |    \  Q2 /           |            + mixer input
                              Rb     Q1 x            Cp
                               |     |   base: vcas   |
                              vb1    e1              gnd
                               |     |
                               |  [Le 0.9 nH]   rolna_amp: Q1, Q2, Cex, Cin, Rb,
                               |    gnd         Ccas, Cs, Cp, supply decoupling
   iref --> rolna_mirror ------+
              |  ig, ip sinks          rolna_vcb: PMOS pull-up, Q2 replica, Rset,
              +----------------------> shunt HBT Qs --> vcas
```

The three coils are lumped models with a Q of 10 outside the drawn core. Every
block is a hand-written SPICE subcircuit in ip/, and each leaf is drawn by its
own Magic Tcl script in layout/.

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| rolna | ip/rolna.sp | not drawn | the three leaves, the coils, estimated wire loads between blocks |
| rolna_amp | ip/rolna_amp.sp | layout/rolna_amp.tcl | Q1 (136 emitters), cascode Q2, Cex, Cin, Rb, Ccas with damping, Cs and Cp, supply decoupling |
| rolna_mirror | ip/rolna_mirror.sp | layout/rolna_mirror.tcl | Q3 (4 emitters) with its cascode, beta helper Q4, ig and ip sinks, vb1 filter |
| rolna_vcb | ip/rolna_vcb.sp | layout/rolna_vcb.tcl | PMOS pull-up, Q2 replica, Rset (VCB = ig Rset), shunt HBT Qs |
| rolna_coil | ip/rolna_coil.sp | not drawn | L with a series loss for Q = 10 at 2.44 GHz |

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC-blocked on chip |
| rfout | output | RF output into 50 ohm in parallel with the mixer input, DC-blocked on chip |
| vcc | supply | 2.35 to 2.65 V |
| gnd | ground | ground and substrate |
| iref | input | 100 uA into the pin from the bench reference |

## Results

All figures come from the schematic (transistor level, kit models, estimated
wire loads). No layout has been drawn yet. The typical column is the run of
`make sim` (tt, 2.5 V, 27 C). The worst column is the run of `make test`, whose
`signoff run signoff/rolna.toml` covers tt, slow_cold and fast_hot, each over
2.35 and 2.65 V and 0 and 70 C where the row asks for it, and 30 mismatch samples
for the mismatch rows.

| Row | Limit | Typical | Worst over corners | Where |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 14.5 dB | 13.6 dB | slow_cold, 70 C, 2.65 V |
| noise figure at 2.44 GHz (290 K) | at most 4.0 dB | 1.73 dB | 2.42 dB | slow_cold, 70 C, 2.65 V |
| IIP3, two tones at -30 dBm | at least -10 dBm | 3.3 dBm | 1.8 dBm | fast_hot |
| S11, 2.40 to 2.48 GHz | at most -9 dB | -18.1 dB | -14.9 dB | slow_cold, 70 C, 2.35 V |
| Rollett K, 0.1 to 20 GHz | above 1 | 3.08 | 2.76 | fast_hot, 0 C, 2.65 V |
| abs(delta), 0.1 to 20 GHz | below 1 | 0.974 | 0.975 | slow_cold, 0 C, 2.65 V |
| power, reference included | at most 12 mW (tt) | 9.63 mW | 10.43 mW | mismatch sample 17 |
| VCB of Q1 | 0.15 to 0.45 V | 0.306 V | 0.268 to 0.358 V | over corners |
| VCB of Q1 over mismatch | 0.15 to 0.45 V | | 0.275 to 0.340 V | 30 samples |
| headroom vcc - vcas at 2.35 V, 0 C | at least 0.1 V | 0.69 V (2.5 V, 27 C) | 0.43 V | slow_cold |
| VCE peak of Q2 | at most 2 V | 1.67 V | 1.89 V | fast_hot |
| generator loop phase margin | at least 45 deg | 67.0 deg | 62.4 deg | slow_cold, 0 C, 2.65 V |
| mirror loop phase margin | at least 45 deg | 65.6 deg | 64.2 deg | slow_cold, 0 C, 2.65 V |
| tone gain in the transient | at least 11 dB | 14.5 dB | 13.6 dB | fast_hot |
| Ic1 (project row) | 3.06 to 3.74 mA | 3.37 mA | 3.34 mA | fast_hot, 0 C, 2.35 V |
| model IIP3 less transistor IIP3 | within 1 dB | not built | not built | |
| stretch: IIP3 at tt | at least -5 dBm | 3.3 dBm | | |
| stretch: NF at tt | at most 3 dB | 1.73 dB | | |

The model row is open, because the Verilog-A model is not written yet. It is
listed in signoff/pending with every other part not built yet (the layout and
its configuration, the remaining planted faults, the control files and the
datasheet). The crossings of process, passives and supply that the corner box
does not hold were run once with `make crossings`, and every row was met
there (doc/records.rst).

## Getting started

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45, tclsh 8.6 and
`signoff`, the sign-off tool installed on this machine. `signoff` is a tool the
project needs, not part of it. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Run the whole LNA at typical and print its figures:

    make sim

Pass the tests (the measurement tests, then `signoff run` on every
configuration in signoff/, then the open items):

    make test

CI runs `.ci/run`, which installs what it needs and then runs `make test`.
Other targets are `make vcb_sweep`, `make cex_sweep` and `make crossings`,
whose results are kept in doc/records.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the circuit, one block a file |
| benches/ | ngspice decks, the output load, the post scripts in benches/post, the loop-gain bench in benches/loop |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| tools/ | the sweep script and the crossing corners |
| doc/ | the design review, the design failures and the records |
