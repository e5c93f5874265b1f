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
                                 [Rld 33 ohm]
                                   +-- vld, decoupled
                                [Ld 4.8 nH]
   rfin --[Lg 1.8 nH]-- gin --Cin-- b1       c2 --Cs--+-- rfout --> 50 ohm port
   (50 ohm)                    |    \  Q2 /           |            + mixer input
                              Rb     Q1 x            Cp
                               |     |   base: vcas   |
                              vb1    e1              gnd
                               |     |
                               |  [Le 0.9 nH]   rolna_amp: Q1, Q2, Cex, Cin, Rb,
                               |    gnd         Ccas, Cs, Cp, Rld, decoupling
   iref --> rolna_mirror ------+
              |  ig, ip sinks          rolna_vcb: PMOS pull-up, Q2 replica, Rset,
              +----------------------> shunt HBT Qs, vcas clamp --> vcas
```

The three coils are lumped models with a Q of 10 outside the drawn core. Every
block is a hand-written SPICE subcircuit in ip/, and each leaf is drawn by its
own Magic Tcl script in layout/. models/rolna.va is a Verilog-A model of the
whole LNA for OpenVAF, whose parameters the model bench takes from the
extracted leaves at each corner. The datasheet is doc/datasheet.rst, and the
records behind it are in doc/records.rst.

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| rolna | ip/rolna.sp | not drawn | the three leaves, the coils, estimated wire loads between blocks |
| rolna_amp | ip/rolna_amp.sp | layout/rolna_amp.tcl | Q1 (136 emitters), cascode Q2, Cex, Cin, Rb, Ccas with damping, Cs and Cp, the Ld feed Rld with the vld decoupling |
| rolna_mirror | ip/rolna_mirror.sp | layout/rolna_mirror.tcl | Q3 (4 emitters) with its cascode, beta helper Q4 with the 200 uA base-line sink, follower Q5 that feeds the ig and ip sinks, collector diodes, vb1 filter |
| rolna_vcb | ip/rolna_vcb.sp | layout/rolna_vcb.tcl | PMOS pull-up, Q2 replica, Rset (VCB = ig Rset), shunt HBT Qs with its collector diode, vcas clamp |
| rolna_coil | ip/rolna_coil.sp | not drawn | L with a series loss for Q = 10 at 2.44 GHz |

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC-blocked on chip |
| rfout | output | RF output into 50 ohm in parallel with the mixer input, DC-blocked on chip |
| vcc | supply | 2.35 to 2.65 V |
| gnd | ground | ground and substrate |
| iref | input | 100 uA into the pin from the bench reference |

## Results

The core is drawn and every bench runs on its extraction (Magic,
capacitance only), with the estimated wire loads between the blocks kept in
ip/rolna.sp. The coils stay lumped models. The typical column is the run of
`make sim` (tt, 2.5 V, 27 C, extracted) and the schematic column the same run
on the schematic leaves, `signoff sim signoff/rolna.toml op sp noise twotone
vcb_loop mirror_loop --corner tt --at vdd=2.5 --at temp=27 --samples 0
--schematic`, both on commit e365369. The worst column is the run of
`make test` (.ci/run) on a clean clone of commit 483ea2e, whose
`signoff run signoff/rolna.toml` covers tt, slow_cold and fast_hot on the
extracted core, each over 2.35 and 2.65 V and 0 and 70 C where the row asks
for it, and 30 mismatch samples for the mismatch rows. The circuit and
layout scripts are the same in both commits, and the bench scripts that
changed between them give the same figures (the model bench at tt reads
+0.0429 dB in both, `signoff sim signoff/rolna.toml model --corner tt
--samples 0` on e365369).

| Row | Limit | Schematic, typical | Extracted, typical | Extracted, worst | Where |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 14.2 dB | 14.5 dB | 13.4 dB | slow_cold, 70 C, 2.35 V |
| noise figure at 2.44 GHz (290 K) | at most 4.0 dB | 1.71 dB | 1.88 dB | 2.59 dB | slow_cold, 70 C, 2.65 V |
| IIP3, two tones at -30 dBm | at least -10 dBm | 3.2 dBm | 2.1 dBm | 1.3 dBm | slow_cold |
| S11, 2.40 to 2.48 GHz | at most -9 dB | -18.5 dB | -14.1 dB | -12.3 dB | slow_cold, 70 C, 2.35 V |
| Rollett K, 0.1 to 20 GHz | above 1 | 3.03 | 2.15 | 1.98 | fast_hot, 0 C, 2.65 V |
| abs(delta), 0.1 to 20 GHz | below 1 | 0.965 | 0.989 | 0.990 | fast_hot, 0 C, 2.65 V |
| power, reference included | at most 12 mW (tt) | 9.63 mW | 9.63 mW | 10.33 mW | mismatch sample 3 |
| VCB of Q1 | 0.15 to 0.45 V | 0.306 V | 0.306 V | 0.268 to 0.358 V | over corners |
| VCB of Q1 over mismatch | 0.15 to 0.45 V | | | 0.275 to 0.354 V | 30 samples |
| headroom vcc - vcas at 2.35 V, 0 C | at least 0.1 V | 0.69 V (2.5 V, 27 C) | 0.69 V (2.5 V, 27 C) | 0.43 V | slow_cold |
| VCE peak of Q2 | at most 2 V | 1.66 V | 1.67 V | 1.90 V | fast_hot |
| generator loop phase margin | at least 45 deg | 65.8 deg | 64.9 deg | 60.1 deg | slow_cold, 0 C, 2.65 V |
| mirror loop phase margin | at least 45 deg | 65.4 deg | 65.8 deg | 64.5 deg | slow_cold, 0 C, 2.65 V |
| tone gain in the transient | at least 11 dB | 14.2 dB | 14.5 dB | 13.9 dB | fast_hot |
| Ic1 (project row) | 3.06 to 3.74 mA | 3.37 mA | 3.37 mA | 3.34 mA | fast_hot, 0 C, 2.35 V |
| model IIP3 less transistor IIP3 | within 1 dB | -0.02 dB | +0.04 dB | +0.19 dB | fast_hot |
| stretch: IIP3 at tt | at least -5 dBm | 3.2 dBm | 2.1 dBm | | |
| stretch: NF at tt | at most 3 dB | 1.71 dB | 1.88 dB | | |

Extraction lowers the typical IIP3 by 1.1 dB. The two IM3 sides now differ
(2.1 dBm below the tones and 7.4 dBm above them at tt), which points to the
added capacitance shifting the phases of terms that partly cancel in the
IM3. We have not yet traced which net does it. S11 loses 4.4 dB and NF rises
by 0.17 dB. The largest wiring load in the extracted netlist is 314 fF on b1,
which carries the bottom plates of Cin. The IIP3 figure is read at steady
state with an integration setting that agrees within 0.08 dB with a 1 ps
step (doc/records.rst).

The model row compares the Verilog-A model, with its card taken from the
extracted leaves at each corner by the model bench, against the transistors
in the same two-tone deck: +0.04 dB at tt, -0.10 dB at slow_cold and +0.19 dB
at fast_hot in that run, whose tt figure the typical column carries. The schematic
figure is `signoff sim signoff/rolna.toml model --corner tt --at vdd=2.5 --at
temp=27 --samples 0 --schematic` on commit 483ea2e: model 3.20 dBm against
3.22 dBm from the transistors. signoff/pending is empty: every row, cell and fault of
the specification is built, and both `signoff run signoff/rolna.toml` and
`signoff run signoff/rolna_core.toml` end in SIGNOFF PASS in that run, which
took 9 min 28 s on 8 cores. The same run on a clean clone of commit 8684cdf,
with HOME an empty folder, gave every figure of both configurations the same
and SIGNOFF PASS on both, in 9 min 8 s. The crossings of process, passives and supply that the
corner box does not hold were run with `make crossings` on the extracted
core, and every row was met there (doc/records.rst).

## Layout

Each leaf is drawn by a short Magic Tcl script in layout/. The HBTs and the
rppd resistors come from the kit's KLayout PCells (layout/kit_cells.py), the
MIMs and PMOS devices from Magic's generators. `make layout` builds
build/layout/CELL.gds from source and fails on any size that a generator
clamps. signoff/rolna_core.toml holds the drawn core to the kit's DRC, to
LVS against the schematic, and to the S21 row on its extraction. Area and
wiring figures are from that configuration's run in `make test` (.ci/run) on
a clean clone of commit 483ea2e; the wiring is the extracted capacitance.

| Cell | Size | Area | Wiring | Matching |
|---|---|---|---|---|
| rolna_amp | 356 x 136 um | 48,555 um2 | 1,031 fF | Q1 and Q2 as two rows of 17 units, each Q2 unit over its Q1 unit, with the x strap between the rows |
| rolna_mirror | 85 x 94 um | 7,944 um2 | 162 fF | Q3 and the ig sink as one row ABBAABBA with a dummy at each end, emitter resistors mirrored under the centre |
| rolna_vcb | 163 x 24 um | 3,894 um2 | 223 fF | Qs and the Q2 replica interleaved in one row with end dummies, the PMOS units in one row with end dummies, Rset as one straight rppd |

The pictures are doc/rolna_amp.png, doc/rolna_mirror.png and
doc/rolna_vcb.png (`make plots`). Every part of every N+ area lies within
2.2 um of a contacted substrate tie, and tools/rule_margins.py measures this
and the wide-metal spacing on every build (`make rules`).

Note that the extraction has no resistance or inductance, so the straps of
rolna_amp are drawn for it by hand. The e1 plate (7 um wide on TopMetal1 and
Metal5) covers the 348 um of the Q1 row and is fed from its middle by a
TopMetal2 strap 16 um wide and 72 um long to the e1 port at the bottom edge.
Fed from one end, the plate would add about a third of its inductance to Le,
and fed from the middle about a twelfth. The substrate rings, the bottom
plates of Ccas, Cvcc and Cp and the ground end of Rdamp meet on an 18 um
TopMetal2 ground strap along the top of the cell.

## Getting started

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45, OpenVAF,
tclsh 8.6, Magic, KLayout with its Python module and numpy, and `signoff`, the
sign-off tool installed on this machine. The plots of the datasheet also need
matplotlib and Pillow, which CI does not use. `signoff` is a tool the
project needs, not part of it. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Run the whole LNA at typical and print its figures:

    make sim

Pass the tests (the measurement tests, the layout build and its rule margins,
then `signoff run` on every configuration in signoff/, then the open items):

    make test

CI runs `.ci/run`, which installs what it needs and then runs `make test`.
Other targets build parts (`make model`, `make layout`, `make rules`) and run
the records outside CI, whose results are kept in doc/records.rst and
doc/records/:

| Target | Record | Netlist |
|---|---|---|
| `make model_power`, `make model_vcb`, `make model_ct`, `make model_split` | IIP3 against tone power, VCB (terms apart), Cex, and the split between core and bias | model |
| `make vcb_sweep` | IIP3 against VCB with the headroom held | schematic |
| `make blocker_sweep` | VCE2 peak and tone gain against tone power | extracted |
| `make noise_split`, `make datasheet_plots`, `make datasheet_table` | NF split, S-parameter and NF curves, the datasheet's table | extracted |
| `make cex_sweep`, `make convergence_sweep` | IIP3 and NF against Cex, two-tone convergence | schematic |
| `make crossings` | every short bench at the crossings of the corner box | extracted |
| `make plots`, `make record_plots`, `make model_plots` | the pictures in doc/ | |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the circuit, one block a file |
| layout/ | the Magic scripts of the three leaves and the kit device cells |
| models/ | the Verilog-A model of the LNA |
| benches/ | ngspice decks, the output load, the post scripts in benches/post, the loop-gain bench in benches/loop, the model bench in benches/model, the control files of the records in benches/control |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| tools/ | the sweep and record scripts, the side configurations (crossings, datasheet), the rule margins and the plots |
| doc/ | the datasheet, the design review, the design failures, the records and the pictures |
