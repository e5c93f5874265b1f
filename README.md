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
                     vcc --[rolna_ctrl supply switch]-- vccs (amp, mirror, generator)
                                   |
                                 [Rld 33 ohm]
                                   +-- vld, decoupled
                                   |          |
                               [Ld 3.8 nH]  [rolna_lowgain, on in low gain]
                                   |          |
   rfin --[Lg 1.8 nH]-- gin --Cin-- b1       c2 -------+--Cs--+-- rfout --> 50 ohm port
   (50 ohm)                    |    \  Q2 /                   |            + mixer input
                              Rb     Q1 x                     Cp
                               |     |   base: vcas           |
                              vb1    e1                      gnd
                               |     |
                               |  [Le 0.9 nH]   rolna_amp: Q1, Q2, Cex, Cin, Rb,
                               |    gnd         Ccas, Cs, Cp, Rld, decoupling
   iref --> rolna_ctrl --> rolna_mirror
   enable     |               |  ig, ip sinks      rolna_vcb: PMOS pull-up, Q2 replica, Rset,
   low_gain --+               +------------------> shunt HBT Qs, vcas clamp --> vcas
   vdd_lv     rolna_ctrl: level shifters, reference detector, decode, off-state switches
```

Two control inputs from the radio's 1.2 V logic select one of three modes.
In off the amplifier draws nanoamperes, and in low gain the gain drops by
about 15 dB after Q1, which keeps its bias and the input match.

| enable | low_gain | Mode | Amplifier | Supply current |
|---|---|---|---|---|
| 0 | either | off | vccs cut, bias nets grounded, reference steered to ground inside | at most 1 uA |
| 1 | 0 | high gain | as the specification describes | as in high gain |
| 1 | 1 | low gain | Q1 at its normal bias, a switched shunt of about 27 ohm across Ld | that of high gain |

The three coils are lumped models with a Q of 10 outside the drawn core. Every
block is a hand-written SPICE subcircuit in ip/, and each leaf is drawn by its
own Magic Tcl script in layout/. models/rolna.va is a Verilog-A model of the
whole LNA for OpenVAF, whose parameters the model bench takes from the
extracted leaves at each corner. The datasheet is doc/datasheet.rst, and the
records behind it are in doc/records.rst.

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| rolna | ip/rolna.sp | not drawn | the five blocks, the coils, estimated wire loads between blocks |
| rolna_amp | ip/rolna_amp.sp | layout/rolna_amp.tcl | Q1 (136 emitters), cascode Q2, Cex, Cin, Rb, Ccas with damping, Cs and Cp, the Ld feed Rld with the vld decoupling |
| rolna_mirror | ip/rolna_mirror.sp | layout/rolna_mirror.tcl | Q3 (4 emitters) with its cascode, beta helper Q4 with the 200 uA base-line sink, follower Q5 that feeds the ig and ip sinks, collector diodes, vb1 filter |
| rolna_vcb | ip/rolna_vcb.sp | layout/rolna_vcb.tcl | PMOS pull-up, Q2 replica, Rset (VCB = ig Rset), shunt HBT Qs with its collector diode, vcas clamp |
| rolna_ctrl | ip/rolna_ctrl.sp | not drawn yet | input inverters on vdd_lv, level shifters to vcc that read off without vdd_lv, the reference detector on the iref pin, the decode of the three modes, the supply switch for vccs, the reference pass and steering switches, and the switches that ground vb1, irefm, vcas, ip and ig in off |
| rolna_lowgain | ip/rolna_lowgain.sp | not drawn yet | hv PMOS switch of 480 um with a series rppd across Ld, and its gate inverter |
| rolna_coil | ip/rolna_coil.sp | not drawn | L with a series loss for Q = 10 at 2.44 GHz |

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC-blocked on chip |
| rfout | output | RF output into 50 ohm in parallel with the mixer input, DC-blocked on chip |
| vcc | supply | 2.35 to 2.65 V |
| gnd | ground | ground and substrate |
| iref | input | exactly 100 uA into the pin from the bench reference |
| enable | input | 1.2 V CMOS, high turns the amplifier on |
| low_gain | input | 1.2 V CMOS, high selects low gain while enable is high |
| vdd_lv | supply | 1.08 to 1.32 V, the logic supply of the two inputs; with vdd_lv at 0 V the amplifier is off |

## Results

Every figure below is from `signoff run signoff/rolna.toml` in `make test`
(.ci/run) on a clean clone of commit bd0e15e, with HOME an empty folder. That
CI run took 32 min 53 s on 8 cores. The CI run on a clean clone of commit
f5fab92 (36 min 31 s), whose changes since bd0e15e touch no circuit and
leave every bench's output as it was, gave the same figures. The three drawn leaves are simulated from
their extraction (Magic, capacitance only) and the two mode blocks from their
schematics, with the estimated wire loads between the blocks kept in
ip/rolna.sp and the coils as lumped models. Because two listed cells have no
layout yet, the sign-off report calls each row "met on the schematic". Rows
over the box run at 2.35 and 2.65 V and 0 and 70 C at each of tt, slow_cold
and fast_hot; rows from an RF transient run at the three corners only. The
typical column is tt at 2.5 V and 27 C where the row runs there, and the
range over the tt box otherwise.

High gain, every row of the specification and the project rows of the bias:

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 12.12 to 13.24 dB | 11.52 dB | slow_cold, 70 C, 2.35 V |
| noise figure at 2.44 GHz (290 K) | at most 4.0 dB | 1.70 to 2.32 dB | 2.65 dB | slow_cold, 70 C, 2.65 V |
| IIP3, two tones at -30 dBm | at least -10 dBm | 1.50 dBm | 0.83 dBm | slow_cold |
| S11, 2.40 to 2.48 GHz | at most -9 dB | -15.2 to -13.0 dB | -12.4 dB | slow_cold, 70 C, 2.65 V |
| Rollett K, 0.1 to 20 GHz | above 1 | 3.42 to 3.60 | 3.29 | fast_hot, 0 C, 2.35 V |
| abs(delta), 0.1 to 20 GHz | below 1 | 0.987 | 0.987 | fast_hot, 0 C, 2.35 V |
| power, reference included | at most 12 mW (tt) | 9.99 mW | 10.66 mW | mismatch sample 26 |
| VCB of Q1 | 0.15 to 0.45 V | 0.284 to 0.300 V | 0.249 to 0.349 V | over corners |
| VCB of Q1 over mismatch | 0.15 to 0.45 V | | 0.246 to 0.345 V | 30 samples |
| headroom vcc - vcas at 2.35 V, 0 C | at least 0.1 V | 0.50 V | 0.44 V | slow_cold |
| VCE peak of Q2 | at most 2 V | 1.47 V | 1.73 V | fast_hot |
| generator loop phase margin | at least 45 deg | 79.6 to 79.9 deg | 75.7 deg | slow_cold, 70 C, 2.65 V |
| mirror loop phase margin | at least 45 deg | 81.6 to 82.4 deg | 80.0 deg | slow_cold, 70 C, 2.65 V |
| tone gain in the transient | at least 11 dB | 12.79 dB | 12.25 dB | fast_hot |
| S21 peak frequency (project row, tt) | 2.40 to 2.48 GHz | 2.44 GHz | | |
| Ic1 (project row) | 3.06 to 3.74 mA | 3.33 mA | 3.30 mA | fast_hot, 70 C, 2.65 V |
| largest DC VCE of every HBT (project row) | at most 1.6 V | 1.10 to 1.47 V | 1.53 V (Q2) | fast_hot, 70 C, 2.65 V |
| Ic1 return after kicks and a supply dip (project row) | within 2% | | 0% | every corner over the box |
| model IIP3 less transistor IIP3, lower IM3 side | within 1 dB | +0.38 dB | +0.51 dB | fast_hot |
| model IIP3 less transistor IIP3, upper IM3 side (project row) | within 0.5 dB | +0.32 dB | -1.83 dB, open | slow_cold |
| stretch: IIP3 at tt | at least -5 dBm | 1.50 dBm | | |
| stretch: NF at tt | at most 3 dB | 1.93 dB | | |

Modes, the project rows of the mode table:

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| off: vcc current, reference steered inside | at most 1 uA | 0.08 to 1.9 nA | 8.5 nA | fast_hot, 70 C, 2.65 V |
| off with vdd_lv at 0 V, inputs driven high: vcc current | at most 1 uA | 0.04 to 1.8 nA | 8.4 nA | fast_hot, 70 C, 2.65 V |
| vdd_lv pin current in off, high gain and low gain | at most 1 uA | 0.06 to 0.85 nA | 6.4 nA | fast_hot, 70 C, 2.35 V |
| off after high gain: DC VCE of every HBT | at most 1.6 V | 0.17 to 0.29 V | 0.30 V | fast_hot, 0 C, 2.35 V |
| off with vdd_lv at 0 V: DC VCE of every HBT | at most 1.6 V | 0.12 to 0.20 V | 0.21 V | slow_cold, 0 C, 2.65 V |
| reference absent, enable high: DC VCE of every HBT | at most 1.6 V | under 20 uV | 38 uV | fast_hot, 70 C, 2.65 V |
| reference 10 us late: Ic1 against a start with it | within 2% | | 0% | every corner over the box |
| wake-up: Ic1 within 2% and tone gain within 1 dB | within 2 us | 0.60 us | 0.70 us | slow_cold |
| high to low gain: tone gain within 1 dB | within 1 us | 0.025 us | 0.025 us | every corner |
| low to high gain: tone gain within 1 dB | within 1 us | 0.10 us | 0.125 us | slow_cold |
| low gain: S21 at 2.44 GHz | -6 to -2 dB | -4.67 to -3.49 dB | -5.35 and -2.78 dB | fast_hot, 70 C, 2.65 V and slow_cold, 0 C, 2.35 V |
| low gain: S11, 2.40 to 2.48 GHz | at most -9 dB | -16.5 to -14.3 dB | -13.5 dB | slow_cold, 70 C, 2.35 V |
| low gain: NF at 2.44 GHz | at most 8 dB | 3.03 to 4.11 dB | 4.30 dB | slow_cold, 70 C, 2.65 V |
| low gain: gain drop of a tone up to -10 dBm (input P1dB at or above -10 dBm) | at most 1 dB | 0.06 dB | 0.33 dB | slow_cold |
| low gain: VCE peak, two tones at -10 dBm each | at most 2 V | 1.35 V | 1.55 V | fast_hot |
| off to high gain, two tones at -30 dBm: VCE peak | at most 2 V | 1.75 V | 1.84 V (Qc3) | slow_cold |
| high to low gain and back: VCE peak | at most 2 V | 1.47 V | 1.73 V | fast_hot |
| high gain to off: VCE peak | at most 2 V | 1.47 V | 1.73 V | fast_hot |
| off to low gain: VCE peak | at most 2 V | 1.75 V | 1.84 V (Qc3) | slow_cold |
| low gain to off: VCE peak | at most 2 V | 1.44 V | 1.69 V | fast_hot |

Every row is met except the model's upper IM3 side at slow_cold, which stays
open in signoff/pending after three recorded attempts (doc/failures.rst,
"Upper IM3 side of the model"). `signoff run signoff/rolna.toml` therefore
ends in SIGNOFF OPEN, and `signoff run signoff/rolna_core.toml` in SIGNOFF
PASS. signoff/pending also lists the two mode blocks, which are not drawn
yet, and the inner collectors of the drawn leaves that only junctions hold in
off. The planted fault base_line_sink_missing is a listed miss, because the
kick bench refuses the operating point it leaves, which signoff counts as an
error and not as a failed kick row; the vcb row fails with it. The planted
faults mirror_ratio_doubled, cex_quarter and cex_missing are caught by the
power and s11 rows, and power_switch_polarity, the supply switch of the mode
control driven from the wrong polarity, by the off current with vdd_lv
absent (doc/failures.rst, "Planted fault for the control"). The sp and noise
benches still start some points from optran's transient, which can read S21
low by up to 1.5 dB (doc/failures.rst, "S21 read low from optran's operating
point"). The crossings and the records of doc/records.rst were made before
the modes and are not made again yet.

## Layout

Each leaf is drawn by a short Magic Tcl script in layout/. The HBTs and the
rppd resistors come from the kit's KLayout PCells (layout/kit_cells.py), the
MIMs and PMOS devices from Magic's generators. `make layout` builds
build/layout/CELL.gds from source, fails on any size that a generator
clamps and when a kit PCell is missing, and gives KLayout a temporary folder
of its own, because the kit's PCell library writes fixed file names there. signoff/rolna_core.toml holds the drawn core to the kit's DRC, to
LVS against the schematic, and to the S21 row on its extraction. The sizes
are those of the built GDS, and the wiring is the extracted capacitance in
the rolna_core run of `make test` (.ci/run) on a clean clone of commit 8371a34.

| Cell | Size | Area | Wiring | Matching |
|---|---|---|---|---|
| rolna_amp | 356.5 x 141.2 um | 50,338 um2 | 1,152 fF | Q1 and Q2 as two rows of 17 units, each Q2 unit over its Q1 unit, with the x strap between the rows |
| rolna_mirror | 91.6 x 96.9 um | 8,876 um2 | 253 fF | Q3 and the ig sink as one row ABBAABBA with a dummy at each end, emitter resistors mirrored under the centre, the Q3 cascodes over their Q3 units, and a third row with Qp, Q4, Q5 and the collector diodes |
| rolna_vcb | 163.2 x 41.1 um | 6,701 um2 | 277 fF | Qs and the Q2 replica interleaved in one row with end dummies, a second HBT row with the collector diodes and the vcas clamp, the PMOS units in one row with end dummies, Rset as one straight rppd |

The pictures are doc/rolna_amp.png, doc/rolna_mirror.png and
doc/rolna_vcb.png (`make plots`). Every part of every N+ area lies within
2.1 um of a contacted substrate tie, and tools/rule_margins.py measures this,
the wide-metal spacing and the DC current of the main straps of rolna_amp
against the kit's current density on every build (`make rules`). The
narrowest strap for its current is x on Metal3, 2 um wide for 3.4 mA against
the 4 mA that the kit allows there.

Note that the extraction has no resistance or inductance, so the straps of
rolna_amp are drawn for it by hand. The e1 plate (7 um wide on TopMetal1 and
Metal5) covers the 348 um of the Q1 row and is fed from its middle by a
TopMetal2 strap 16 um wide and 72 um long to the e1 port at the bottom edge.
Fed from one end, the plate would add about a third of its inductance to Le,
and fed from the middle about a twelfth. The collectors of Q2 meet on a c2
plate on Metal5, TopMetal1 and TopMetal2, tapped from its middle in the same
way. The substrate rings, the bottom plates of Ccas, Cvcc and Cp and the
ground end of Rdamp meet on an 18 um TopMetal2 ground strap along the top of
the cell.

## Getting started

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45, OpenVAF,
tclsh 8.6, Magic, KLayout with its Python module and numpy, and `signoff`, the
sign-off tool installed on this machine. The plots of the datasheet also need
matplotlib and Pillow, which CI does not use. `signoff` is a tool the
project needs, not part of it. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Run the whole LNA at typical, every bench of the three modes once, and print
its figures:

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
| `make wakeup_plot` | the wake-up timing diagram of the datasheet (doc/wakeup.png) | extracted leaves, mode blocks from their schematics |
| `make cex_sweep`, `make convergence_sweep` | IIP3 and NF against Cex, two-tone convergence | schematic |
| `make compression`, `make stability` | 1 dB compression at 2.44 GHz, mu from 0.1 to 60 GHz with lossy self-resonant coils and strap inductances | extracted |
| `make crossings` | every short bench at the crossings of the corner box | extracted |
| `make records` | every record above, then the pictures, on the core that it draws first | |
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
