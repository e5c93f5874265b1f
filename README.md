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
| iref | input | 100 uA into the pin from the bench reference |
| enable | input | 1.2 V CMOS, high turns the amplifier on |
| low_gain | input | 1.2 V CMOS, high selects low gain while enable is high |
| vdd_lv | supply | 1.08 to 1.32 V, the logic supply of the two inputs; with vdd_lv at 0 V the amplifier is off |

## Results

The core is drawn and every bench runs on its extraction (Magic,
capacitance only), with the estimated wire loads between the blocks kept in
ip/rolna.sp. The coils stay lumped models. The typical column is the run of
benches of `make sim` (tt, 2.5 V, 27 C, extracted; `signoff sim
signoff/rolna.toml op sp noise twotone vcb_loop mirror_loop --corner tt --at
vdd=2.5 --at temp=27 --samples 0`) on commit 1918925, and the model rows at
tt from the run of the worst column. The worst column is
`signoff run signoff/rolna.toml` in `make test` (.ci/run) on a clean clone of
commit 8371a34, which covers tt, slow_cold and fast_hot on the extracted core,
each over 2.35 and 2.65 V and 0 and 70 C where the row asks for it, and 30
mismatch samples for the mismatch rows. That CI run, with HOME an empty
folder, took 12 min 50 s on 8 cores.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 11 dB | 13.6 dB | 11.8 dB | slow_cold, 70 C, 2.35 V |
| noise figure at 2.44 GHz (290 K) | at most 4.0 dB | 1.88 dB | 2.59 dB | slow_cold, 70 C, 2.65 V |
| IIP3, two tones at -30 dBm | at least -10 dBm | 1.9 dBm | 1.0 dBm | slow_cold |
| S11, 2.40 to 2.48 GHz | at most -9 dB | -15.1 dB | -12.9 dB | slow_cold, 70 C, 2.65 V |
| Rollett K, 0.1 to 20 GHz | above 1 | 1.98 | 1.83 | fast_hot, 0 C, 2.65 V |
| abs(delta), 0.1 to 20 GHz | below 1 | 0.990 | 0.991 | fast_hot, 0 C, 2.65 V |
| power, reference included | at most 12 mW (tt) | 10.06 mW | 10.68 mW | mismatch sample 9 |
| VCB of Q1 | 0.15 to 0.45 V | 0.293 V | 0.251 to 0.352 V | over corners |
| VCB of Q1 over mismatch | 0.15 to 0.45 V | | 0.245 to 0.329 V | 30 samples |
| headroom vcc - vcas at 2.35 V, 0 C | at least 0.1 V | 0.70 V (2.5 V, 27 C) | 0.44 V | slow_cold |
| VCE peak of Q2 | at most 2 V | 1.51 V | 1.78 V | fast_hot |
| generator loop phase margin | at least 45 deg | 80.1 deg | 76.0 deg | slow_cold, 70 C, 2.65 V |
| mirror loop phase margin | at least 45 deg | 81.9 deg | 79.8 deg | slow_cold, 70 C, 2.65 V |
| tone gain in the transient | at least 11 dB | 13.6 dB | 12.9 dB | slow_cold |
| Ic1 (project row) | 3.06 to 3.74 mA | 3.36 mA | 3.33 mA | fast_hot, 0 C, 2.35 V |
| largest DC VCE of every HBT (project row) | at most 1.6 V | 1.29 V | 1.54 V (Q2) | fast_hot, 70 C, 2.65 V |
| Ic1 return after kicks and a supply dip (project row) | within 2% | | 0% | every corner over the box |
| model IIP3 less transistor IIP3, lower IM3 side | within 1 dB | +0.05 dB | +0.14 dB | fast_hot |
| model IIP3 less transistor IIP3, upper IM3 side (project row) | within 0.5 dB | -0.48 dB | -0.85 dB, open | slow_cold |
| stretch: IIP3 at tt | at least -5 dBm | 1.9 dBm | | |
| stretch: NF at tt | at most 3 dB | 1.88 dB | | |

Every row is met except the model's upper IM3 side at slow_cold, which stays
open in signoff/pending after three recorded attempts (doc/failures.rst, "Upper
IM3 side of the model"). `signoff run signoff/rolna.toml` therefore ends in
SIGNOFF OPEN, and `signoff run signoff/rolna_core.toml` in SIGNOFF PASS. Two
planted faults are listed misses in signoff/pending as well. With Cex drawn
at a quarter (cex_quarter) the repaired circuit still holds S11 inside its
row. With the base-line sink left out (base_line_sink_missing) the kick
bench refuses the operating point it starts from, which signoff counts as an
error and not as a failed kick row; the vcb row fails with that fault. The
planted fault cex_missing leaves Cex out in both views, and the s11 row
catches it at tt and fast_hot (doc/failures.rst, "Planted faults for the
model and the kick row"). The kick row reads 0% because Ic1 returns to its
value before each disturbance within the six digits that the bench prints,
and none of the three single slips tried so far fails it.
A run that signoff notes as converged only by
ngspice's transient fallback can be about 0.2 dB off in S21 (doc/failures.rst,
"Operating point missed by stepping"). The crossings of process, passives and
supply that the corner box does not hold were run with `make crossings` on
the extracted core, and every row was met there (doc/records.rst).

## Layout

Each leaf is drawn by a short Magic Tcl script in layout/. The HBTs and the
rppd resistors come from the kit's KLayout PCells (layout/kit_cells.py), the
MIMs and PMOS devices from Magic's generators. `make layout` builds
build/layout/CELL.gds from source and fails on any size that a generator
clamps. signoff/rolna_core.toml holds the drawn core to the kit's DRC, to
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
