Design failures
===============

Each entry gives what failed, why, and what was changed. Figures are from the
schematic, in the runs named with them.

Q3 base current lowered by avalanche
------------------------------------

The first mirror had Q3 collector on the iref node, which the beta helper Q4
holds at about 2 VBE, so Q3 ran at a VCB of about 0.77 V against 0.30 V for Q1.
``signoff sim signoff/rolna.toml op --corner tt`` gave Ic1 = 3.02 mA at typical
instead of 3.4 mA. The base line of Q3 dropped 6.4 mV against 9.7 mV for the
base feed of Q1, because avalanche in Q3 returned about a third of its base
current. Q3 is cascoded by four unit HBTs whose bases sit on vcas, so it now
sees the VCB of Q1 at every corner. The same run then gave 3.37 mA.

Ic1 following the supply
------------------------

With the ip sink on the shared base line, Ic1 read 3.27 mA at 2.35 V and
3.01 mA at 2.65 V (70 C, same run as above). The sink's collector sits on the
PMOS diode, about 1 V above its base, and its avalanche current grows with the
supply and flows back into the base line. The ip sink now takes its base from
vbm, off the matched line, and Ic1 moves by less than 0.3% over the supply box.

Supply ramp stalled at 70 C
---------------------------

The op bench at tt, 70 C and 2.35 V stopped with "timestep too small" in Q1
during the supply ramp. The bench now uses gear integration with
reltol = 1e-4, and every corner of the ramp completes.

Input match with the planned Le
-------------------------------

Q1 has 136 emitters, so that it runs at the current density of the four-emitter
Q3 at the mirror ratio of 34. With the planned Le of 0.6 nH the input read
29 ohm at resonance in a first sizing deck, a scratch deck of the amplifier
alone with its bias from ideal sources that is not kept in the project, because losses
and the real gm and Ct differ from the hand estimate. Le is now 0.9 nH and Lg
1.8 nH, which gives S11 below -15 dB over the band at every corner in
``signoff run signoff/rolna.toml``.

Output network of the plan
--------------------------

The planned Ld of 2.6 nH gave 2 to 9 dB of S21 in the same sizing deck,
because the tank at c2 also holds the parallel part of Cs, the Cbc and
substrate capacitance of Q2, and with the bench load the mixer input. A first
retune to Ld = 5 nH reached only 11.1 dB at slow_cold, 70 C and 2.35 V
(``signoff sim signoff/rolna.toml sp --corner slow_cold``), just above the
11 dB row.

A scan of Ld, Cs and Cp over slow_cold and fast_hot then gave Ld = 4.5 nH,
Cs = 22 um and Cp = 20 um squares, with 13.8 dB at worst. That setting drove
VCE2 to 1.93 V at fast_hot in the two-tone run, against the 2 V row, because
the gain there was 2.4 dB higher than at slow_cold. Ld = 4.0 nH flattens the
gain over the corners (13.6 to 14.7 dB) and brings the peak down to 1.89 V
(``signoff sim signoff/rolna.toml twotone --corner fast_hot``).

Stale subcells in the layout build
----------------------------------

A first trial cell, built twice in the same folder, failed at ``gds write``
with "Failure to read entire subtree of the cell" on a generated cap_cmim.
Magic had saved the top cell as a .mag file that named generated subcells of
the earlier run, which no longer existed. ``make layout`` now deletes
build/layout before it builds, and every cell script writes GDS only.

Clamp check tripped by the PMOS generator
-----------------------------------------

The first rolna_vcb build stopped on "Box tool must be present", which the
build's check for clamp messages ("must be") caught. Magic's sg13_hv_pmos
generator prints it when no box is set. The script now sets a box right
after it loads the cell.

One pull-up unit missing in rolna_vcb
-------------------------------------

LVS of the first rolna_vcb reported a total PMOS width of 320 um against
360 um in the schematic. The row held 11 units where the schematic needs 12
(Mp0, nine pull-ups and two end dummies). The row now has 12 units.

DRC of the generated PMOS and the HBT ring ties
-----------------------------------------------

The first rolna_vcb failed the kit's DRC in four groups, all fixed in the
layout script.

- pSD.i and pSD.i1 (96 each): with gate contacts at one end only, the
  generator leaves 0.22 um of pSD around the hv gate at the other end. The
  gates are now contacted at both ends, and the sources reach vcc through
  via stacks to a Metal3 bus.
- Cnt.c (840) and npnG2.e (400): contacts painted over the whole 0.5 um side
  of the HBT's substrate ring sat at its edge and too close to the device. The
  ties are now a 0.18 um contact strip centred on each ring side (rolna_amp
  and rolna_mirror paint it 0.07 um inside the ring, which passes too).
- M1.c1 (20): the tie's Metal1 ended flush with the top contact, and now runs
  past it.
- M1.e (10): a wide vcc strip on Metal1 sat 0.185 um from the gate bar. vcc
  now runs on Metal3.

Loop bench voided by the extracted dummies
------------------------------------------

With the core extracted, the vcb_loop and mirror_loop benches failed in 3 of
8 runs at 70 C. ngspice printed "Warning: singular matrix" at the internal
nodes of the row-end dummy HBTs (every terminal on gnd) in the operating
point before the AC runs, then cleared it by dynamic gmin stepping. The
bench treated any line with "singular" as fatal. A 1 Tohm rshunt did not
help, because it does not reach the model's internal nodes. The log is now
read by measure::ngspice_errors, which clears a singular-matrix warning only
when a completed stepping follows it. The bench still compares the operating
point with the end of its power-up transient, so a wrong solution fails
there (``signoff sim signoff/rolna.toml vcb_loop mirror_loop --corner tt``,
extracted, now gives 64.2 to 66.3 degrees).

Emitter plate of Q1 fed from one end
------------------------------------

The first rolna_amp carried e1 on a plate 7 um wide on TopMetal1 and Metal5
along the 348 um of the Q1 row, with its port at the left end, and tied the
substrate rings to gnd through one via stack and the Metal5 plates of the
decoupling capacitors. Extraction is capacitance only, so no run showed it,
but an end-fed plate adds about a third of its inductance in series with Le.
The plate is now fed from its middle by a TopMetal2 strap 16 um wide to the e1
port at the bottom edge, and a TopMetal2 ground strap joins the rings, Ccas,
Cvcc, Cp and Rdamp. The strap over the Cin array couples e1 to gin (about 27 fF in the
extraction of the cell as now drawn), which raised NF at typical from 1.864 to 1.881 dB
(``signoff sim signoff/rolna.toml noise --corner tt --at vdd=2.5 --at temp=27``,
extracted).

Generator admittance taken at the difference frequency
------------------------------------------------------

The first model card gave the generator the conductance and capacitance that
it shows at vcas at 8 MHz (132 ohm and 5.5 pF at tt), and held them at every
frequency. The model then put 0.16 of the input on vcas at 2.4 GHz where the
extracted core puts 0.29, and its gain read 0.5 dB high. The 5.5 pF is the
regulating loop, which fades above its corner near 200 MHz, while the
generator's own devices show about 0.1 pF at the tones. The model now carries
the generator as its admittance at the tones plus a loop branch (a resistor in
series with an inductor whose corner sits where the conductance has fallen
halfway), and IIP3 at tt moved from 1.77 to 2.15 dBm against 2.10 dBm on the
transistors (``signoff sim signoff/rolna.toml model --corner tt``, extracted).

Base current of Q2 reversed at fast_hot
---------------------------------------

At fast_hot the cascode runs at VCB = 0.96 V, where its avalanche current is
larger than its forward base current, so the net base current flows out of
the base and the first model bench refused a negative beta. The base current
that the device runs give is net of avalanche, and the model carries
avalanche as its own term, so beta is now taken from the base current with
the fitted M - 1 added back. The same correction moves beta of Q1 by less
than 1%.

Collector-substrate bias of the cascode
---------------------------------------

The first device deck held Q2 with its emitter at ground, so its collector
sat 1.4 V above the substrate instead of 2.5 V, and the collector-substrate
capacitance read 105 fF instead of 95 fF. The cascode is now held at the node
voltages of the whole LNA's operating point. Model gain at tt fell from 14.84
to 14.80 dB, 0.3 dB above the transistors' 14.50 dB. That offset was not
traced further and no row holds the model's gain. It moves IIP3, which is
referred to the input, by much less.

Bias lost above a VCB of 0.75 V in the VCB sweep
------------------------------------------------

``make vcb_sweep`` (schematic, tt) sets VCB of Q1 through the length of Rset
and raises the supply with it to hold the headroom. On the circuit before the
bias repair (commit 34d9fe7) the bias was lost above about 0.75 V. At 27 C and
0.762 V the cascode's VCE collapsed in the two-tone run (gain 6.6 dB), and
from a target of 0.9 V Ic1 ran away to 210 to 250 mA while VCB stuck near
1.04 to 1.15 V. One point inside the healthy range also failed, at 0 C and
0.50 V on a 2.70 V supply, whose two-tone run started from an operating point
with vcas at 2.59 V and 22 mA drawn from vcc. Both are the second bias state
of the next section, reached through the avalanche current of Q1. On the
repaired circuit (commit ed963f3) the 0.50 V point runs at 3.36 mA, and from
a target of 0.9 V the vcas clamp holds VCB at 0.69 to 0.77 V with Ic1 at 3.37
to 3.40 mA, so no point of the sweep loses its bias (doc/records.rst, IIP3
against VCB).

Second bias state at the top of the box
---------------------------------------

At fast_hot, 2.65 V and 70 C, 50 uA into vbm for 1 us locked Ic1 at 49.3 mA
with VCB of Q1 near 0.95 V and vcas at 2.51 V (scratch deck on the schematic,
the same as the kick deck benches/kick.sp). The base current of Q1, reversed
by avalanche, flows through Rb and Rf into vbm, which Q4 can only source. vbm
rose, the shared base line bq lifted the ig sink, the ig node fell, Qs turned
off and the PMOS pull-up took vcas up, so VCB of Q1 rose further. The failed
0.50 V point of the VCB sweep (vcas 2.59 V, 22 mA) and the runaway above
0.75 V are the same loop. The ig and ip sinks now take their bases from a
follower Q5 of their own, so a lifted vbm turns them down instead of up, vbm
has a 200 uA sink, and a clamp holds vcas about 0.4 V above its set point.
The kick deck then returns Ic1 exactly at fast_hot, tt and slow_cold, 2.65 V,
70 C, and at slow_cold, 2.35 V, 0 C (schematic). The sink alone, and the
separate follower alone, each also return from 100 uA kicks. Leaving out the
sink therefore shows in the operating point and not in a kick return: vcas
settles near 1.36 V and VCB of Q1 near -0.15 V at tt, 2.5 V, 27 C, and the
kick bench refuses that operating point at every corner. signoff counts a
refused run as an error and not as a failed row, so the planted fault
base_line_sink_missing, whose entry names the kick row, is not caught by it
and stands in signoff/pending as a listed miss; the vcb row fails with it
(VCB of -0.05 to -0.19 V over the box), and the kick returns stay exact
without the sink (signoff run signoff/rolna.toml, faults, extracted). A kick row that caught
the missing sink would need a bias that returns only through the sink, which
is weaker than the circuit as built.

A first sizing of the new sink (rppd 2 um by 14.4 um, 370 uA) ran Q4 at twice
the current density of Q5, so ig doubled and VCB rose to 0.47 V at fast_hot.
The sink is now 2 um by 28.8 um (200 uA, 40 uA an emitter, as Q5).

HBTs past the kit's 1.6 V at DC
-------------------------------

Q4 (1.94 V), Qp (1.88 V), Qs (1.67 V) and Q2 (1.65 V) ran past vce_max at
fast_hot, 2.65 V and 70 C, and Qs also at slow_cold (1.92 V, because vcas is
highest in the cold). Q4, Q5, Qp and Qs now have a diode-connected HBT in
their collectors, and Ld is fed through 33 ohm (Rld, vld decoupled by the
16 MIMs that decoupled vcc), which takes 0.1 V off Q2. The first cut of that
feed kept Ld at 4.0 nH and lost 2.1 dB of S21 at tt (12.07 dB on the
schematic), because the decoupling sits in series with Ld. Ld is now 4.8 nH
(S21 14.5 dB, S22 -11.8 dB at tt, schematic). The largest DC VCE over the box
is now 1.54 V (Q2, fast_hot, 2.65 V, 70 C, schematic op bench).

Operating point missed by stepping
----------------------------------

On the repaired circuit the sp bench found no operating point at tt, 0 C,
2.65 V and at tt, 70 C, 2.35 V, on the schematic and on the extracted core.
Newton from an all-zero start stopped with "temperature limiting function
received NaN" in the self-heating node of an HBT, and gmin and source
stepping then ended on a singular matrix at the same device. The kit's
npn13G2 carries self-heating with up to 11.6 kK/W for a one-emitter device,
so a first Newton step with an ampere through a device puts its thermal node
out of range, and the NaN then spoils every later step of that analysis.

The decks that solve their own operating point now carry ``optran`` with a
10 ns step, a transient from a 2 us ramp of the supplies that ngspice runs
when the stepping fails. The sp, noise and two-tone benches print Ic1 and VCB
of the operating point they ran from and refuse one outside the windows, and
signoff notes every run that converged this way. The loop benches failed at
5 of 24 box points at first, because their supply carried the PWL ramp of the
power-up transient and optran takes such a source at its time-zero value, so
it settled the whole circuit at zero supply (vcas 1.8e-9 V). Their deck now
takes the DC values for the operating point and the AC runs and sets the PWL
ramp with ``alter`` just before the power-up transient, and the log reader
clears a failed stepping by a finished transient op of the same analysis.
Two loop runs still failed after that, at fast_hot and slow_cold, 70 C,
2.35 V, with a singular-matrix warning left open. Their logs had the notes
of one analysis after the data rows of the next, because ngspice's stdout
was block-buffered into the log while its notes on stderr were not. The
loop bench now runs ngspice line-buffered, as signoff does, and both points
pass (82.9 and 79.8 degrees). The model bench ran ngspice the same way, and
its bias deck failed for the same reason at tt, 70 C in ``make model_vcb``,
so it runs line-buffered too.

At the crossing corner fast_devices_slow_passives, 70 C, 2.65 V the
fallback itself stopped with "timestep too small" under trapezoidal
integration. The small-signal decks now set gear integration, which only that
transient uses there, and the point converges (Ic1 3.375 mA against 3.390 mA
in the op bench; a 5 us ramp over 20 us instead ended with Q1 off, which the
operating-point windows refuse).

The fallback is not exact. At tt, 70 C, 2.35 V it gives Ic1 3.350 mA and
S21 12.76 dB, where Newton from a starting guess near the state reaches
3.359 mA, the op bench's power-up value to five digits, and 12.92 dB (ngspice
on a copy of that run's deck, extracted). Two repairs were tried and
dropped. With a 1 ns step the fallback of the sp analysis, which solves its
own operating point after the checked one, ended in another state there and
read 10.30 dB. A ``.nodeset`` of vcas, vld and c2 in every deck made Newton
exact at that point, but the NaN then struck at 9 other runs of the
sp, noise, two-tone and loop benches. So a figure from a run that signoff
notes as a transient fallback can be off by about 0.2 dB in S21, and the
S21 row keeps 0.78 dB of margin at its worst point.

With Cex drawn at a quarter (planted fault cex_quarter), the repaired circuit
holds S11 at -9.40 dB at worst (fast_hot, 0 C, 2.65 V), inside the -9 dB row,
where the earlier circuit read -8.02 dB, and no other row catches it either
(doc/records.rst, "Cex fault", on commit 9beff32, extracted). The fault stands
in signoff/pending as a listed miss, and cex_missing is planted beside it
("Planted faults for the model and the kick row").

Model bench on the repaired amplifier
-------------------------------------

The model bench first refused the wire load on vld, which neither its network
nor its bias deck held, and then stopped on a changed ``.save`` line of the
two-tone bench, from which it builds the model's deck. The model now carries
Rld from vld to the supply and the vld decoupling in its network and card
(r_vld 41.2 ohm and c_vld 9.8 pF fitted at tt), and the model's deck is built
from the present two-tone bench and refused if any transistor node is left in
it. The bias deck had no clean operating point at fast_hot (dynamic gmin
stepping failed and only true gmin stepping found it, which the log reader
refuses). It now runs at a gmin of 1e-10 S, which moves the fitted
admittances by about 1e-6, and its ig and ip must match those of the whole
LNA within 5 mV.

Upper IM3 side of the model
---------------------------

With the model bench running again, the lower IM3 side holds within 0.15 dB
at every corner, but the upper side (2 f2 - f1) reads -0.47 dB at tt, -0.85 dB
at slow_cold and +0.18 dB at fast_hot against the transistors (signoff sim
signoff/rolna.toml model, extracted, the bench's reltol 1e-5 and 5 ps step),
so the model_iip3_upper row misses at slow_cold. The upper side lies about
20 dB below the lower one, near the numerical floor of the two-tone settings.
Three attempts were made, each on scratch copies of the model bench's decks.

1. Simulator accuracy. Both decks at reltol 1e-6 and a 1 ps step move the
   model's upper side by 0.8 dB at tt, and a further tenfold tighter reltol by
   0.05 dB or less. The upper-side difference then reads +0.11 dB at tt,
   -0.66 dB at slow_cold and +0.16 dB at fast_hot. slow_cold still misses,
   and those settings take 35 to 40 minutes a corner against 7, so the bench
   keeps its settings.
2. Self-heating. With it off in both decks (selft = 0 on the transistors,
   self_heating = 0 in the model) the gap at slow_cold is still -0.56 dB.
   Heating moves the upper side by +0.55 dB in the model and +0.65 dB in the
   transistors, all of it in Q1, so it carries at most 0.1 dB of the gap.
3. Terminations at the difference frequency. A 1 uF short on vb1 or on vcas
   in both decks leaves the upper-side error unchanged, so the mirror and the
   generator are not the cause. An 8 MHz short on vld shows that the
   transistors' vld contribution is about 23% larger than the model's, with
   the same phase, which fits the collector-substrate junction of Q2 at c2,
   held linear in the model. With that junction's charge added (the kit's
   ps 0.46 and ms 0.23) the vld contribution matches, but slow_cold moves
   further off (lower side -0.30 dB, upper -0.79 dB), so it was not taken.

The remaining upper-side error is a nearly constant complex offset at tt and
slow_cold that no single term produces, so at least two terms of the model
are wrong together. The row stays in signoff/pending with its best figure,
-0.66 dB at slow_cold.

With Ld at 3.8 nH and the gain step's capacitance on c2, the model bench in
``make test`` on commit bd0e15e reads the upper side at -1.83 dB at
slow_cold, +0.32 dB at tt and +0.30 dB at fast_hot, and the lower side within
0.51 dB at every corner. The larger miss at slow_cold follows the retuned
tank, and the search for the wrong terms was not taken up again in that
change.

Records refused by the repaired benches
---------------------------------------

The first ``make vcb_sweep`` on the repaired circuit marked every point as
failed, because the op bench now prints so many figures that signoff cuts its
summary line with "and N more", which the sweep's reader took for a garbled
figure. The reader now drops that tail and keeps the figures before it
(tests sweep-3.1 to 3.5). Its two-tone runs were then refused, because the
two-tone post script refuses a VCB outside 0.15 to 0.45 V and the sweep moves
VCB from 0 to 1.5 V on purpose, so each point's copy now moves that window
with its target, 0.15 V either side. ``make noise_split`` stopped on a
generator that no group claimed, the new Rld, which now belongs to the rest
of the amp. ``make compression`` at slow_cold was refused by its post script
(commit 287dcda), because the output at -6 dBm moved by 0.213 dB between its
two windows of 100 to 150 ns. The tone shifts the base bias of Q1 through Cin
and Rb, which settles with a time constant near 50 ns at slow_cold, so the
bench now runs each level to 300 ns and reads 250 to 300 ns, and
``make compression`` on commit 17fa19c then gave all three corners with no
refused run (doc/records.rst, "Compression").

Planted faults for the model and the kick row
---------------------------------------------

The fault cex_missing, planted beside cex_quarter, leaves Cex out in
both views: the schematic loses xcex, and the layout script places neither
the MIM nor its straps to the e1 plate and to the Cin bottom plates
(``signoff run signoff/rolna_core.toml --only drc,lvs,pex`` passes on the
patched core). The model bench then reads the b1 to e1 capacitance as
0.064 pF of wiring at every corner, against 1.42 pF as drawn. The figures
below are from a patched copy of commit ed963f3, extracted.

- s11 (``signoff sim signoff/rolna.toml sp --corner fast_hot,tt,slow_cold``,
  every box point): -7.15 to -7.56 dB at fast_hot, -8.28 to -8.71 dB at tt,
  so all eight points miss -9 dB, the worst at fast_hot, 0 C, 2.65 V. It holds
  at slow_cold (-9.16 to -9.74 dB). S21 rises to 15.0 to 17.5 dB, and K and
  delta hold. The faults check of ``.ci/run`` on a clean clone of commit
  9beff32 gave the same S11 at every point (doc/records.rst, "Cex fault").
- iip3 (``twotone --corner fast_hot,tt,slow_cold``): -1.53, -2.27 and
  -2.94 dBm, inside -10 dBm. The VCE2 peak is 1.87 V at fast_hot.
- model_iip3 and model_iip3_upper (``model --corner CORNER``, one run a
  corner): +0.10 and +0.31 dB at fast_hot, +0.03 and +0.13 dB at tt, -0.01
  and +0.06 dB at slow_cold. The model follows the transistors down to
  -1.43, -2.24 and -2.95 dBm, 3.5 to 4.2 dB below its 2.12, 1.95 and
  1.01 dBm as drawn (the model records of doc/records.rst), so neither model
  row catches the slip.

The s11 row catches the fault at tt and fast_hot, with 1.85 dB to spare at
the worst point, and the fault entry names that row.

No single slip was found that the kick row catches. Three were tried, each in
both views of a copy of commit ed963f3 that passed DRC, LVS and PEX, with ``signoff sim
signoff/rolna.toml kick --corner fast_hot,tt,slow_cold`` over the whole box
(2.35 and 2.65 V, 0 and 70 C), extracted. Ic1 is given before the kicks and
after each of the four kicks and the dip, as the bench prints it.

1. The ig sink's base line fed from vbm (Rbg and its bypass Cbg from vbm
   instead of vbg, so that it shares vbm with Q3's line as before the
   repair). Kick return 0% at all 12 points. Ic1 stays at 3.33426 mA at
   fast_hot, 70 C, 2.65 V (VCB 0.275 V, against 0.262 V as drawn), 3.35925 mA
   at tt and 3.37897 mA at slow_cold there, and at 3.33122, 3.35987 and
   3.38193 mA at 2.35 V, 0 C.
2. Q5's emitter resistor Rpg left out, so that Q5 carries only the base
   currents of the ig and ip sinks. vbg rises and VCB of Q1 settles at 0.73
   to 0.83 V, so the kick bench refuses its starting point at all 12 points,
   which signoff counts as an error and not as a caught fault. Ic1 in those
   logs is still the same before and after every kick: 3.62491 mA at
   fast_hot, 3.65031 mA at tt and 3.67506 mA at slow_cold at 70 C, 2.65 V
   (VCB 0.770, 0.775 and 0.791 V), and 3.34942, 3.37323 and 3.39226 mA at
   2.35 V, 0 C.
3. The bases of the vcas clamp Qcl on gnd instead of kb, so that the clamp
   never conducts. The operating point does not move (VCB 0.262 V at
   fast_hot, 70 C, 2.65 V), and the kick return is 0% at all 12 points, with
   Ic1 at 3.33419, 3.35921 and 3.37895 mA at 70 C, 2.65 V and 3.33113,
   3.35979 and 3.38189 mA at 2.35 V, 0 C.

The 200 uA sink on vbm stays in all three. Slips 1 and 3 each take away
one of the other two parts of the repair, the ig sink's own base line or the
clamp, and the bias still returns from every kick. None of the three is
planted, since none fails the kick row, and base_line_sink_missing stays
planted against the kick row as a listed miss in signoff/pending.

Reference detector reading a reference at power-up
--------------------------------------------------

In the first rolna_ctrl the filter capacitor of the reference detector and
the capacitors of the level-shifter outputs went to ground. During the
supply ramp with enable high and no reference, the detector's node started
at 0 V, which reads as a reference, so vccs rose with vcc for a few hundred
ns before the detector caught up. Cutting it then left inner collectors
charged, with no path to discharge them: ``signoff sim signoff/rolna.toml
noref --corner fast_hot --at vdd=2.65 --at temp=70`` (schematic of the mode
blocks, extracted core) read cf at 0.58 V, cp at 0.87 V and x at 0.57 V
while the reference was absent. The three capacitors now go to vcc, so each
node rises with the supply in its off reading, and the same run reads every
VCE under 40 uV.

Qc3 past 2 V at wake-up
-----------------------

With the supply switch gate pulled down by a 1 um by 4 um NMOS, vccs rose
in about 40 ns at wake-up. The reference then lifted irefm to about 1.8 V
while vcas was still near 0 V, so the Q3 cascode Qc3 saw the whole of
irefm: ``signoff sim signoff/rolna.toml mode_wake --corner slow_cold`` read
a VCE peak of 2.16 V on Qc3 against the 2 V row (1.94 V at fast_hot), on the
extracted leaves with the mode blocks from their schematics. Two changes were
tried in scratch copies of that run's deck and netlist without the tones. Cutting
the supply first and releasing the bias nets about 0.1 us after it (supply
first on the way up as well) put Q2 at 2.25 V, because c2 sat at the supply
with x still at ground, the case of review finding M1. A slower ramp helped:
with the gate pulled down by a 0.5 um by 20 um NMOS and no capacitor to vcc,
vccs takes about 0.3 us, and the deck with its tones reads 1.84 V on Qc3 at
slow_cold. The wake-up then takes about 0.6 us, inside its 2 us row.

Tone gain damped by gear integration
------------------------------------

The first wake-up deck ran with gear integration and reltol = 1e-3, which
left about 11 time points a period of 2.44 GHz. In a scratch copy of its
run at tt (extracted leaves, mode blocks from their schematics, a first
gain step of 400 um) the tone gain read 7.2 dB against 11.2 dB from the same
deck with trapezoidal steps and a step of at most 20 ps, because gear damps the output tank numerically at so few
points. The mode decks now run trapezoidal, and a pulse source with no load
on the circuit gives a breakpoint every 12 ps from just before the edge, so
the steps before it stay long.

Planted fault for the control
-----------------------------

The first slip tried for the control fed the enable level shifter from the
inverted input (enable_b instead of enable_lv). The amplifier then stays
off with enable high, and the off bench refuses the high-gain operating
point that it must start from, which signoff counts as an error and not as
a failed row. A second slip drove the supply switch's gate from the delayed
hold (late_b instead of on), so that the bias nets are grounded before the
supply is cut. Its off state still read a DC VCE of 0.55 V at most (Q4,
fast_hot, 2.65 V, 70 C, ``signoff sim signoff/rolna.toml off`` on a patched
copy, extracted leaves with the mode blocks from their schematics), inside
the 1.6 V row. The planted fault is the
supply switch's gate taken from on instead of power_gate, which leaves the
switch conducting in off. With vdd_lv absent the off current reads 1.69 mA
at slow_cold, 2.35 V, 0 C (``signoff sim signoff/rolna.toml off_absent`` on
a patched copy, same netlists), and the off_absent_current row catches it.

Low-gain shunt too strong
-------------------------

The first gain step had a 16 um by 0.5 um rppd (12.5 ohm) in series with
the switch. ``signoff sim`` of the low-gain S-parameter deck over the box
(extracted core, gain step from its schematic) gave -4.4 to -7.1 dB at
2.44 GHz, below the -6 dB floor at fast_hot, 70 C, 2.65 V, where the switch
is strongest. A 10.5 um resistor gave -3.1 to -5.65 dB, still centred low,
and 9.5 um (about 19 ohm) centres the window: -2.78 to -5.28 dB over the
box, with the whole shunt at 27 to 36 ohm.

S21 read low from optran's operating point
------------------------------------------

An Ld sweep for the retune gave S21 that jumped between neighbouring
inductances (11.86 dB at 4.0 nH). Where Newton and stepping miss the
operating point, the sp and noise decks start from the end of optran's
transient, and the HBTs keep conductances from its last time step (gmu of
about 4e-7 S where it should be near 1e-12 S). S21 then reads 0.25 to 1.5 dB
low and K a little high; at 3.9 nH it read 12.79 dB against 13.31 dB from a
true operating point (``signoff sim`` of the sp bench at tt in a scratch
copy, extracted core, gain step from its schematic). The retune was read with each such point run again
from nodesets of the optran point in a scratch copy. The benches themselves
still take the fallback, which is open as review finding P3.

Fault copies built with a broken core
-------------------------------------

Two CI runs (on the commit that made the op and noref benches take their
VCE groups from benches/include, and on the commit after its revert) failed
the faults check: in the cex_quarter copy the sp bench refused its
operating point at every corner (Ic1 of 4.6e-10 mA, iref pin at 3.24 V).
(base_line_sink_missing is refused by the kick bench on every run, as
signoff/pending lists.) The benches were not the cause; the same fault
run failed on a clean clone of the revert (``signoff run signoff/rolna.toml --only faults``). signoff
builds the fault copies at the same time, each with ``make layout``, and
the kit's KLayout PCell library writes its preprocessed modules to the
temporary folder under fixed names (via_stack_code_pre.py among them). One
build read a file that another had just removed, the library failed to
load, and kit_cells.py stopped at its first cell with SystemExit, which
KLayout ends with exit status 0. No kit cell was written, the build went
on, and Magic drew the mirror without its HBTs and resistors. The extracted
mirror then held only its capacitors, so no bias current flowed. Fix: each
layout build gives KLayout its own TMPDIR under build/layout, and
kit_cells.py raises an exception when a PCell is missing, which KLayout
ends with status 1. Both a wrong kit path (``make layout KIT=/nokit``) and
a library that fails to load (its preprocessed module's path taken by a
folder) now stop the build.
