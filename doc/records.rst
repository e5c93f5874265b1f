Records
=======

Rolna holds the collector-base voltage of the input HBT Q1 at VCB = ig * Rset,
with ig = 100 uA from the mirror and Rset (xrset in ip/rolna_vcb.sp) an rppd
resistor, so the set point of 0.30 V is a 3 kohm resistor. The total input
capacitance Ct = Cpi + Cex sets how IIP3 trades against NF, and Cex (xcex in
ip/rolna_amp.sp) is a 30 um square MIM of about 1.35 pF. Both are swept on the
whole LNA, because the set point of each was chosen from hand estimates. The
two sweeps and the two-tone convergence record come from the schematic, the
sweeps at process tt, and the blocker, compression and stability records and
the crossings from the extracted core. The full records, one row per point,
are in doc/records/, each with its command, commit and netlist in its first
line. Every record below is from the repaired circuit (doc/failures.rst,
"Second bias state at the top of the box"), before the modes. That circuit
had Ld at 4.8 nH, no gain step on c2 and no supply switch, so these records
describe it and not the present one. They are not made again yet, and the
datasheet says so where it quotes them.

IIP3 against VCB
----------------

VCB is moved the way the circuit moves it, by the length of Rset (w = 1 um,
about 260 ohm per um plus 67 ohm). The point near 0 V uses a short wide rppd
(w = 10 um, l = 0.5 um). Targets run from 0 to 1.5 V in 0.1 V steps, with
0.05 V steps from 0.1 to 0.5 V, at 0, 27 and 70 C. The VCB in the table is the
one the op bench measures at that point, not the target. Every figure is from
the schematic of the repaired circuit (``make vcb_sweep`` on commit ed963f3,
which runs with --schematic because it changes Rset, 60 points in 81.9 min).
The two-tone run of each point refuses a VCB more than 0.15 V away from the
point's target.

The cascode base sits at vcas = VBE1 + VCB + VBE2, so at a fixed supply the
headroom vcc - vcas, and with it the VCE of the cascode Q2, falls one for one
as VCB rises. To see Q1 alone, every point from the 0.30 V reference up runs
at the supply that keeps vcc - vcas at its value at 0.30 V and 2.5 V (0.648,
0.702 and 0.790 V at 0, 27 and 70 C). Points below 0.30 V run at 2.5 V, with
more headroom than the reference. The supply is first estimated as 2.5 V plus
the rise of the target above 0.30 V, then set from the vcas of an op run at
that estimate. The op bench runs again wherever the supply moved by more than
5 mV, and the twotone bench runs at that supply too. The supply and the
headroom of every point are in the CSV. From the 0.30 V point up, the headroom
stays within 5 mV of the reference and the VCE2 peak within 5 mV of its value
there (1.525, 1.536 and 1.557 V at 0, 27 and 70 C).

============  ======  ==================  ======  ======  ==================  ======  ======  ==================  ======
Target        0 C                                 27 C                                70 C
------------  ----------------------------------  ----------------------------------  ----------------------------------
VCB (V)       VCB     IIP3 (dBm)          Gain    VCB     IIP3 (dBm)          Gain    VCB     IIP3 (dBm)          Gain
              \(V)                        (dB)    \(V)                        (dB)    \(V)                        (dB)
============  ======  ==================  ======  ======  ==================  ======  ======  ==================  ======
0.00          0.012   3.95                14.9    0.015   3.21                14.5    0.021   2.44                13.8
0.10          0.103   3.60                14.9    0.107   3.01                14.5    0.114   2.40                13.8
0.15          0.149   3.50                14.9    0.153   2.96                14.5    0.161   2.40                13.8
0.20          0.195   3.41                14.9    0.200   2.92                14.5    0.208   2.40                13.8
0.25          0.241   3.33                14.9    0.246   2.87                14.5    0.255   2.39                13.8
0.30          0.286   3.23                14.9    0.292   2.81                14.5    0.302   2.37                13.9
0.35          0.332   3.25                14.9    0.338   2.81                14.5    0.348   2.36                13.9
0.40          0.377   3.24                14.9    0.383   2.80                14.5    0.395   2.36                13.9
0.45          0.421   3.24                14.9    0.428   2.80                14.5    0.440   2.35                13.9
0.50          0.463   3.25                14.9    0.471   2.80                14.5    0.484   2.35                13.9
0.60          0.544   3.26                14.9    0.553   2.80                14.5    0.566   2.33                13.9
0.70          0.617   3.29                14.9    0.625   2.81                14.5    0.634   2.35                13.9
0.80          0.679   3.34                15.0    0.685   2.86                14.5    failed  failed              failed
0.90 to 1.50  0.730   refused             \-      0.725   refused             \-      0.687   refused             \-
              to                                  to                                  to
              0.766                               0.736                               0.688
============  ======  ==================  ======  ======  ==================  ======  ======  ==================  ======

Ic1 stays between 3.355 and 3.366 mA at every point that ran the two-tone
bench, and between 3.37 and 3.40 mA at the clamped points.

- From the 0.30 V point up, with the headroom held, IIP3 is flat. Up to the
  0.45 V edge of the window it moves by at most 0.015 dB (3.235 to
  3.245 dBm at 0 C), less than the 0.02 dB to which the bench agrees with a
  1 ps step (see Two-tone convergence). So there is no
  peak to place inside the window. Up to the last point that ran, near
  0.68 V, IIP3 rises by 0.11 dB at 0 C and 0.05 dB at 27 C, and at 70 C it
  stays within 0.04 dB up to 0.63 V.
- Below 0.30 V the points run at 2.5 V, and IIP3 rises as VCB falls (0.72,
  0.40 and 0.07 dB from 0.30 to 0 V at 0, 27 and 70 C). Those points have
  more headroom, because vcas falls with VCB, and the VCE2 peak rises from
  1.53 to 1.80 V at 0 C. Above 0.30 V, where the headroom is held, IIP3 does
  not fall with VCB, so this rise belongs to the cascode Q2 and not to Q1.
- From a target of 0.9 V the vcas clamp of the generator takes over. vcas
  stops at 2.33, 2.24 and 2.10 V at 0, 27 and 70 C, so VCB of Q1 cannot pass
  0.766, 0.736 and 0.688 V whatever the length of Rset, and Ic1 stays at its
  value. The two-tone run of each such point refuses its operating point,
  because VCB lies more than 0.15 V below the target. These points are kept
  as refused in the CSV. The op run at 70 C and a target of 0.8 V stopped
  with "timestep too small" in Q1 on its supply ramp to 3.0 V, so that point
  has no figures. A supply of 3.0 V lies far above the 2.65 V of the box.

The first sweep on the circuit before the bias repair (commit 34d9fe7) lost
its bias above about 0.75 V, where Ic1 ran away to 210 to 250 mA. That was the
second bias state that the repair removed (doc/failures.rst). On the repaired
circuit the clamp bounds VCB below that region, and no point lost its bias.

The paper behind the technique (Niu et al., RF Linearity Characteristics of
SiGe HBTs, section V.C) finds an IIP3 peak where avalanche and CB capacitance
nonlinearity balance. With the headroom held, the transistors show only the
start of that balance, as the small rise at 0 C toward 0.68 V, and the clamp
stops VCB before a peak. The model places the peak at 1.1 V or above (see
IIP3 against VCB with the terms apart). Inside the 0.15 to 0.45 V window the
curve is flat within the accuracy of the bench, so the sweep gives no reason
to move VCB from 0.30 V. ``make model_plots`` (tools/plot_model_records.py)
draws these curves in doc/iip3_vcb.png, with the model's curves from
doc/records/model_vcb_schematic.csv and doc/records/model_vcb.csv beside
them, and leaves out failed and refused points.

IIP3 and NF against Cex
-----------------------

The run is ``make cex_sweep`` on commit 2fa86ff, the repaired circuit, on
the schematic, with the present two-tone bench (8 points in 6.0 min, none
failed, doc/records/cex_sweep.csv).

Cex is a square cap_cmim. Its value in the table is the kit's typical
capacitance for the drawn side (1.5 fF/um2 of area and 40 aF/um of perimeter).
All points run at 27 C and 2.5 V. The input match is not retuned, so Lg and
Le stay at 1.8 nH and 0.9 nH and the input resonance moves with Cex. The IIP3
is the lower of the two IM3 sides, which here is always the lower-frequency
side.

========  =========  =======  ==========  ==============  ========  ========
Cex       Side       NF       IIP3        IIP3, upper     S21       S11
(pF)      (um)       (dB)     (dBm)       side (dBm)      (dB)      (dB)
========  =========  =======  ==========  ==============  ========  ========
0.50      18.20      1.16     0.78        7.89            16.4      -11.5
0.75      22.31      1.27     1.77        8.66            15.8      -14.3
1.00      25.77      1.42     2.43        6.23            15.2      -17.0
1.35      30.00      1.70     2.80        4.42            14.5      -19.0
1.75      34.10      2.07     2.83        3.50            13.7      -16.7
2.00      36.46      2.34     2.79        3.19            13.3      -14.8
2.50      40.77      2.91     2.76        2.95            12.4      -12.0
3.00      44.67      3.53     2.84        2.94            11.6      -10.1
========  =========  =======  ==========  ==============  ========  ========

NF rises steadily with Cex, from 1.16 dB at 0.5 pF to 3.53 dB at 3 pF, as
expected from the collector shot noise term, which grows with Ct. IIP3 rises
from 0.78 dBm at 0.5 pF to about 2.8 dBm at the drawn 1.35 pF and then stays
within 0.1 dB up to 3 pF. S21 falls from 16.4 to 11.6 dB, and S11 is best at
the drawn value (-19.0 dB) and near -10 dB at both ends, which shows the
detuning. Below 1 pF the two IM3 sides split by up to 7.1 dB. The drawn
1.35 pF sits where IIP3 has reached its plateau and NF is still 1.8 dB below
that of 3 pF. These are schematic figures at tt, 27 C and 2.5 V with the
coils left as they are.

Two-tone convergence
--------------------

The two-tone bench integrates with the trapezoidal rule at reltol 1e-5 and a
5 ps step, settles for 270 ns and reads IIP3 from the window of 270 to 520 ns,
then refuses the run if the window of 520 to 770 ns gives an IIP3 more than
0.2 dB away. ``make convergence_sweep`` varies one or two of these settings at
a time at tt (27 C, 2.5 V) and fast_hot (70 C, 2.65 V), on the schematic of
the repaired circuit (commit ed963f3, 26 points in 77.4 min, none failed).
The full record is doc/records/convergence_sweep.csv.

=====================================  ==========  ==========
Setting                                tt (dBm)    fast_hot
                                                   (dBm)
=====================================  ==========  ==========
bench (trap, 1e-5, 5 ps, 270 ns)       2.80        2.18
reltol 1e-4                            2.78        2.18
step 2.5 ps                            2.79        2.16
step 1 ps                              2.79        2.18
reltol 1e-6, step 2.5 ps               2.83        2.20
reltol 1e-6, step 1 ps                 2.79        2.17
reltol 1e-6, step 5 ps                 3.25        1.90
gear, reltol 1e-5, step 5 ps           1.47        1.16
window from 20 ns                      3.55        2.54
window from 145 ns                     2.84        2.20
=====================================  ==========  ==========

The bench reads within 0.02 dB of the two runs at a 1 ps step, which serve
as the reference. Two settings read far off. With reltol 1e-6 and a 5 ps
limit, ngspice cuts the step unevenly and the IM3 sides trade places, so
IIP3 moves by +0.44 dB at tt and -0.29 dB at fast_hot, and gear integration
reads 1.3 dB low at tt and 1.0 dB low at fast_hot. Neither moves the gain by
more than 0.02 dB. The IM3 of this circuit is a sum of terms that partly
cancel, and the two sides move apart (gear raises the lower side's IIP3 by
1.9 dB at tt and lowers the upper side's by 3.0 dB, so the upper side becomes
the lower figure), so a small phase error of the integrator shows in IIP3 long
before it shows in the gain. reltol 1e-5 with a 5 ps limit gives a nearly
even step, and the model records keep it, because the 1 ps runs take several times as long.
A deck that tightens reltol must shorten the step with it.

The first window, from 20 ns, reads 0.75 dB high at tt and 0.36 dB high at
fast_hot, and the window from 145 ns is still 0.04 and 0.01 dB off. From
270 ns the next window agrees within 0.01 dB at every point of the sweep,
well inside the 0.2 dB that the bench allows.

At -35, -30, -25 and -20 dBm per tone the IIP3 reads 2.78, 2.80, 2.84 and
2.89 dBm at tt (2.11, 2.18, 2.34 and 2.79 dBm at fast_hot), so the IM3 keeps
close to its 3:1 slope up to -25 dBm and bends a little above it. The peak VCE
of the cascode reaches 1.72 V at -25 dBm and 2.04 V at -20 dBm at tt, and
1.97 V at -25 dBm and 2.30 V at -20 dBm at fast_hot, against the 2 V that the
specification holds at -30 dBm.

VCE2 peak against tone power
----------------------------

A strong in-band pair drives the cascode Q2 harder than the -30 dBm tones of
the specification, whose VCE2 row (at most 2 V) holds at that level only.
``make blocker_sweep`` runs the twotone bench on the extracted core at tt
(2.5 V, 27 C) and fast_hot (2.65 V, 70 C) with -30, -25, -20, -15 and
-10 dBm per tone. Each point rewrites the two tone sources of the deck in its
copy to an EMF of 20 mV * 10^((P + 30) / 20) and passes the same P to the post
script as --pin. The post script keeps its 0.2 dB drift bound. Where it
refuses a run, the sweep reads the tone gain and the VCE2 peak again from
twotone.dat with benches/post/tone_gain.tcl, which takes the same two windows
and checks the gain for the same drift, and records the reason. No point
needed that here. The full record is doc/records/blocker_sweep.csv, and
``make record_plots`` draws it in doc/blocker.png.

======  ======  ======  ======  ======  ======  ======  ======
Tone    EMF     tt, 2.5 V, 27 C         fast_hot, 2.65 V, 70 C
------  ------  ----------------------  ----------------------
\(dBm)  \(mV)   VCE2    Gain    IIP3    VCE2    Gain    IIP3
                \(V)    (dB)    (dBm)   \(V)    (dB)    (dBm)
======  ======  ======  ======  ======  ======  ======  ======
-30     20.00   1.508   13.61   1.90    1.777   13.88   1.98
-25     35.57   1.667   13.59   1.94    1.953   13.88   2.09
-20     63.25   1.924   13.53   2.23    2.253   13.89   2.46
-15     112.50  2.305   13.26   1.77    2.756   13.86   2.65
-10     200.00  3.264   12.03   1.30    3.870   12.89   1.02
======  ======  ======  ======  ======  ======  ======  ======

The run is ``make blocker_sweep`` on commit e2c1d25, started at 18:34 UTC on
the core built at 17:53 UTC, 10 points in 55.9 min, every point ok. The
largest pair that keeps VCE2 under 2 V is found by linear interpolation
between the recorded points on either side of the first crossing. It is
-19.0 dBm per tone at tt (between 1.924 V at -20 dBm and 2.305 V at
-15 dBm) and -24.2 dBm per tone at fast_hot (between 1.953 V at -25 dBm and
2.253 V at -20 dBm). The repaired circuit has about 0.9 dB less gain at tt
than the circuit before it and feeds Ld 0.1 V below the supply, so these are
4.1 dB and 3.3 dB higher than before (-23.1 and -27.5 dBm on commit 342b878).

The tone gain stays within 0.4 dB of its -30 dBm value up to -15 dBm at both
corners and falls by 1.6 dB at tt and 1.0 dB at fast_hot at -10 dBm, where
the tone-gain row (at least 11 dB) still holds. At -15 and -10 dBm the IM3 no
longer follows its 3:1 slope, so the IIP3 there describes the point rather
than a third-order intercept. At -30 dBm the figures are those of the
specification rows in the CI run on 8371a34 (IIP3 1.90 dBm and gain 13.61 dB
at tt, VCE2 1.777 V at fast_hot).

Crossings
---------

The corner box ties the passives to the transistors (slow_cold has slow HBTs,
MOS devices, resistors and capacitors together). ``make crossings`` runs every
short bench (op, sp, noise, twotone and both loops) at three corners of
tools/crossings.toml that the box does not hold. The box rows still run over
2.35 and 2.65 V and 0 and 70 C at each of them. It ran on commit e25cd82, on
the extracted core with ``--samples 0``, from 17:54 to 18:19 UTC by its run
folders (build/crossings/CORNER). Every row was met. The figures below are the
worst of each row at each corner, from build/crossings/CORNER.log.

==========================  =======  =======  ======  ======  =====  ======  ======  ======
Corner                      S21      NF       IIP3    S11     VCB    VCE2    PM vcb  PM mir
                            (dB)     (dB)     (dBm)   (dB)    (V)    (V)     (deg)   (deg)
==========================  =======  =======  ======  ======  =====  ======  ======  ======
slow_devices_fast_passives  12.6     2.33     0.26    -12.9   0.27   1.37    76.7    79.6
fast_devices_slow_passives  12.5     2.21     2.37    -14.1   0.32   1.35    82.0    82.9
fast_hot_low_supply         13.9     1.99     1.97    -13.7   0.25   1.48    82.4    82.4
==========================  =======  =======  ======  ======  =====  ======  ======  ======

slow_devices_fast_passives is ss with wcs HBTs and bcs resistors and
capacitors at 2.35 V and 0 C. fast_devices_slow_passives is ff with bcs HBTs
and wcs passives at 2.35 V and 70 C. fast_hot_low_supply is fast_hot at
2.35 V, which the two-tone rows need, because they run at the corner's own
supply. Its box rows repeat those of fast_hot. The VCB column is the extreme
of its range (0.269 to 0.289 V, 0.306 to 0.319 V and 0.251 to 0.262 V). Ic1
stays between 3.32 and 3.40 mA, power between 9.32 and 9.56 mW at 2.35 V, K
above 1.87, abs(delta) below 0.992 and the largest DC VCE below 1.54 V at
these corners. The lowest IIP3, 0.26 dBm at slow_devices_fast_passives, is
10.3 dB above its row.

Compression
-----------

``make compression`` (benches/control/compression.sp) drives one tone at
2.44 GHz at 15 levels from -30 to 0 dBm into the extracted core and reads
the output over 250 to 300 ns of each transient. It ran on commit 17fa19c,
the three corners at once, from 00:42 to 01:28 UTC in about 46 minutes
(doc/records/compression.csv).

==========  ==========  ===========  ===========  ==================
Corner      Gain (dB)   Input P1dB   Output P1dB  VCE2 reaches 2 V
                        (dBm)        (dBm)        from (dBm)
==========  ==========  ===========  ===========  ==================
tt          13.62       -8.2         +4.4         -12.7
slow_cold   12.94       -9.5         +2.4         -6.5
fast_hot    13.88       -6.2         +6.7         -18.1
==========  ==========  ===========  ===========  ==================

The runs started from Ic1 of 3.38 mA and VCB of 0.328 V at slow_cold, as
the bench prints them. At tt and fast_hot the cascode passes 2 V 4.5 and
11.9 dB of input level before the amplifier compresses, so a single tone
limits Rolna there through the VCE2 of Q2 and not through its gain. At
slow_cold, 2.35 V and 0 C the amplifier compresses first, 3.0 dB of input
level before Q2 reaches 2 V.

Stability to 60 GHz
-------------------

``make stability`` runs two benches at the three corners on commit d8da1c0.
The stability bench takes the core as in the specification rows, and the
stability_wideband bench gives the coils a loss that grows with frequency and
a self-resonance (Ld at 12 GHz, Lg and Le at 20 GHz) and the ground, supply
and e1 straps an inductance estimated from their drawn size
(doc/records/stability.csv and stability_wideband.csv). Over 0.1 to 63 GHz
mu stays above 1 at every corner. Its least value is 1.0017 to 1.0020 with
the lumped coils and 1.0016 to 1.0018 with the wideband ones, both at the top
of the sweep, where the largest abs(delta) is 0.9974 to 0.9977 and 0.9953 to
0.9957. K is least at 13 to 14 GHz with the lumped coils (1.87 at fast_hot)
and at 9 to 10 GHz with the wideband ones (3.26 at fast_hot). Both ports are nearly lossless at the top of the sweep, which is why mu
approaches 1 there, and the sweep ends at the first decade point past 60 GHz.

Runs
----

``make vcb_sweep``, ``make cex_sweep``, ``make convergence_sweep`` and
``make blocker_sweep`` run ``tclsh tools/sweep.tcl`` with vcb, cex,
convergence or blocker. Each point is a copy of the tree (without .git and
build) under build/sweeps/SWEEP/POINT, with the xrset or xcex line, or the
two-tone deck and its post options, rewritten. In the copy the tool runs, for
example::

   signoff sim signoff/rolna.toml twotone --corner tt --at temp=27 --at vdd=2.5 --samples 0 --schematic --out build/twotone -j 1

The VCB and Cex sweeps rewrite the schematic, so they run with --schematic,
which keeps the benches on the schematic now that the core has a layout, and
the convergence sweep runs on the schematic too. The blocker sweep changes
only the two-tone deck, so each of its copies also holds build/layout as it
was built and runs without --schematic, on the extracted core. Its record
names the time of that build. At most three runs go at once, each with one
ngspice thread. A point whose run fails is kept in the CSV as failed, with the
reason from signoff. The first line of each CSV names the run.

===========  ========================  ==================================================  ======  ========
Sweep        Started                   Tree                                                Points  Wall time
===========  ========================  ==================================================  ======  ========
vcb          2026-12-24 22:22 UTC      commit ed963f3                                      60      81.9 min
cex          2026-12-24 19:53 UTC      commit 2fa86ff                                      8       6.0 min
convergence  2026-12-24 22:22 UTC      commit ed963f3                                      26      77.4 min
blocker      2026-12-24 18:34 UTC      commit e2c1d25                                      10      55.9 min
===========  ========================  ==================================================  ======  ========

The model records run ``tclsh tools/model_records.tcl`` and note their run the
same way.

=============  ========================  ==================================================  ======  ========
Record         Started                   Tree                                                Points  Wall time
=============  ========================  ==================================================  ======  ========
split          2026-12-24 18:34 UTC      commit e2c1d25                                      12      2.0 min
power          2026-12-24 18:36 UTC      commit e2c1d25                                      13      5.9 min
ct             2026-12-24 18:42 UTC      commit 1357848                                      9       1.9 min
vcb_schematic  2026-12-24 18:44 UTC      commit 1357848                                      48      9.0 min
vcb            2026-12-24 18:57 UTC      commit 30a4d29                                      192     24.7 min
=============  ========================  ==================================================  ======  ========

The records of tools/datasheet_records.tcl name their command and tree but no
start or wall time. ``make datasheet_plots`` ran on commit c24ecb9, ``make noise_split``
on commit 328473a, ``make stability`` and ``make stability_wideband`` on
commit d8da1c0, and
``make compression`` on commit 17fa19c, all on the extracted core.

Every sweep ran on the repaired circuit and on a committed tree, the VCB
and convergence sweeps at once, with three and two runs at a time.

In the VCB sweep, 22 of the 60 points failed. At 21 of them (every target of
0.9 V or more) the vcas clamp held VCB of Q1 at 0.69 to 0.77 V, and the
two-tone post script refused the operating point because VCB lay more than
0.15 V from the target. At 70 C and 0.8 V the first op run stopped with
"timestep too small" in Q1 on its ramp to a 3.0 V supply, so no supply could
be set and the twotone bench was not run. The blocker, Cex and convergence
sweeps had no failed point.

In the model records, 4 of the 13 points of model_power failed, every tone
power from -17.5 dBm up, each with "timestep too small" at the mixer supply
(vlv). In model_vcb, 24 of the 192 points failed, those from 1.2 V up of the
whole model and of the model without the collector-base charge, at every
temperature. At 1.2 V the two-tone reading refused them because IIP3 moved by
0.35 to 0.71 dB from one window to the next, at 1.3 V the transient stopped
before the end of the window, and at 1.4 and 1.5 V ngspice stopped with
"timestep too small". model_vcb_schematic failed in the same way at its 12
points from 1.2 V up. model_split and model_ct had no failed point. The
compression record had no failed point at any of the three corners.

``make crossings`` ran on commit e25cd82, with the core extracted, from 17:54
to 18:19 UTC by its run folders, in about 25 minutes.

What was not run: the slow and fast process corners in the VCB and Cex
sweeps, the supply box, mismatch (every run had --samples 0), an extracted
layout in the VCB, Cex and convergence sweeps, the blocker record at
slow_cold, and tone powers between the recorded 5 dB steps. The Cex sweep ran
no op bench and did not retune the input match. The supplies of the VCB points
from 0.5 V up exist only in the bench, above the 2.65 V top of the supply box,
and the first estimate at a target of 1.5 V is 3.7 V.

Cex fault
---------

Two planted faults move Cex, in ip/rolna_amp.sp and in layout/rolna_amp.tcl
at once. cex_quarter (tests/faults/cex_quarter.patch) draws it 15 um square
instead of 30 um, 0.34 pF in place of 1.35 pF at the kit's typical
capacitance. cex_missing (tests/faults/cex_missing.patch) leaves it out, with
its straps. Either patched core still passes DRC and LVS, so the slip has to
be caught by the S11 row (at most -9 dB from 2.40 to 2.48 GHz). The table
gives the worst S11 in that band at every point of the sp bench, on the
extracted core, as drawn and with each patch applied. It comes from the
faults check of ``signoff run signoff/rolna.toml`` in ``.ci/run`` on a clean
clone of commit 9beff32, which applies each patch to a copy of that tree
(build/signoff/rolna/spec/sp and build/signoff/rolna/faults/NAME/run/spec/sp).

==========  ======  ======  ==========  ==========  ==========
Corner      Temp    Supply  S11, Cex    S11, Cex    S11, no
            \(C)    \(V)    30 um (dB)  15 um (dB)  Cex (dB)
==========  ======  ======  ==========  ==========  ==========
tt          0       2.35    -16.27      -10.88      -8.28
tt          0       2.65    -16.56      -10.94      -8.31
tt          70      2.35    -13.72      -11.42      -8.71
tt          70      2.65    -13.49      -11.25      -8.65
slow_cold   0       2.35    -16.03      -12.17      -9.21
slow_cold   0       2.65    -15.98      -12.11      -9.16
slow_cold   70      2.35    -12.87      -12.56      -9.74
slow_cold   70      2.65    -12.85      -12.50      -9.69
fast_hot    0       2.35    -15.54      -9.46       -7.32
fast_hot    0       2.65    -15.48      -9.40       -7.15
fast_hot    70      2.35    -13.76      -9.91       -7.56
fast_hot    70      2.65    -13.74      -9.85       -7.50
==========  ======  ======  ==========  ==========  ==========

As drawn, every point is at -12.85 dB or better. With the quarter Cex the
worst point is -9.40 dB (fast_hot, 0 C, 2.65 V), 0.40 dB inside the row, so
the s11 row does not catch cex_quarter, and it stands in signoff/pending as a
listed miss. Nor does any other row: the two-tone bench at fast_hot on the
same patched copy of commit 9beff32 reads a tone gain of 15.94 dB, IIP3
-0.10 dBm and a VCE2 peak of 1.84 V, inside their rows (``signoff sim
signoff/rolna.toml twotone --corner fast_hot`` after ``make layout``,
extracted). With Cex left out, all eight points of tt and fast_hot miss the
row, the worst by 1.85 dB, and slow_cold holds, so cex_missing is caught by
the s11 row. The fast_hot corner takes the MIMs 10% below typical and
slow_cold 10% above, which fits the order of the three corners, and both
slips make 0 C the worse temperature.

The circuit before the bias repair (commit 34d9fe7) missed the row with the
quarter Cex at fast_hot only, by 0.98 dB (-8.02 dB at 0 C and 2.65 V), with
tt 0.32 dB and slow_cold 1.73 dB inside it (``signoff sim
signoff/rolna.toml sp --corner CORNER`` on a clone of commit 34d9fe7 with the
patch applied and ``make layout`` run again, extracted).

Model records
-------------

The Verilog-A model (models/rolna.va) is the LNA as its small equivalent
circuit, with every voltage and current taken from the operating point. Its
card comes from the model bench (benches/model/model.tcl), which simulates the
extracted leaves at the corner: the whole LNA's operating point from a supply
ramp, Q1 and Q2 as devices (the Gummel slope and emitter resistance from the
small-signal gm at five base voltages, the base-emitter charge at the same
points, Cbc at 16 points from 0 to 1.5 V, M - 1 from the base current with the
emitter current held, and the collector-substrate capacitance), the
admittance matrix of the amp's passives at 100 MHz, the coils, and the mirror
and generator admittances. The bench then runs the model and the transistors
in the two-tone deck of benches/twotone.sp and prints the difference, which
the model_iip3 row holds within 1 dB.

==========  ===========  ===========  ==========  ==========  =============  =================
Corner      Transistors  Model        Lower side  Upper side  Gain, model    Gain, transistors
==========  ===========  ===========  ==========  ==========  =============  =================
tt          1.898 dBm    1.951 dBm    +0.05 dB    -0.48 dB    13.74 dB       13.61 dB
slow_cold   1.010 dBm    1.011 dBm    +0.00 dB    -0.85 dB    13.02 dB       12.93 dB
fast_hot    1.978 dBm    2.120 dBm    +0.14 dB    +0.18 dB    14.05 dB       13.88 dB
==========  ===========  ===========  ==========  ==========  =============  =================

These are the model bench of ``signoff run signoff/rolna.toml`` in ``make
test`` (.ci/run) on a clean clone of commit 8371a34, extracted, on the
repaired circuit. The upper side misses its 0.5 dB row at slow_cold
(doc/failures.rst, "Upper IM3 side of the model"). The model's gain reads
0.09 to 0.17 dB above the transistors'.

The records below are control files in benches/control, run on the model by
``make model_power``, ``make model_vcb``, ``make model_ct`` and
``make model_split`` (tools/model_records.tcl), each with a card made at its
corner and temperature on the extracted core of the repaired circuit. Each
writes doc/records/model_RECORD.csv with the run in its first line, and
``make model_plots`` draws doc/iip3_power.png, doc/iip3_vcb.png and
doc/iip3_ct.png. The cards of these records hold Ic1 of 3.354 mA and VCB of
Q1 of 0.293 V at tt and 27 C.

IIP3 against tone power
~~~~~~~~~~~~~~~~~~~~~~~

At tt and 27 C, from -40 to -10 dBm per tone in 2.5 dB steps, at reltol 1e-7
with a 1 ps step, so that the IM3 at -40 dBm stays well above the numerical
floor (``make model_power`` on commit e2c1d25, 13 points in 5.9 min).

============  ==========  ===========  ==========  ==========
Tone (dBm)    IIP3 (dBm)  Upper side   IM3 below   VCE2 peak
                          (dBm)        (dBm)       (V)
============  ==========  ===========  ==========  ==========
-40           1.90        12.09        -110.0      1.36
-35           1.85        12.63        -95.0       1.42
-30           1.87        12.71        -80.0       1.51
-25           1.96        12.56        -65.2       1.67
-22.5         2.06        12.35        -57.9       1.79
-20           2.25        12.06        -50.8       1.93
-17.5 to -10  failed      failed       failed      failed
============  ==========  ===========  ==========  ==========

The IM3 below the tones rises by 3.0 dB per dB from -40 to -30 dBm, and IIP3
stays between 1.85 and 1.90 dBm there. From -25 dBm up the lower IIP3 rises
and the upper one falls, so the fifth-order terms set in about 5 dB above the
test level. The four top points stopped with "timestep too small" at the
mixer supply (vlv), where rfout swings past 1 V, so they are recorded as
failed. The VCE peak of the model is 1.93 V at -20 dBm, the strongest pair
that ran.

IIP3 against VCB with the terms apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The card's VCB of Q1 is set from 0 to 1.5 V at 0, 27 and 70 C, with the
operating current and Q2 held (``make model_vcb`` on commit 30a4d29, 192
points in 24.7 min). The model therefore holds the bias and the headroom at
every point, which the transistors cannot do above about 0.75 V. Each
temperature runs four variants: the whole model, without avalanche, without
the collector-base charge's nonlinearity (held linear at its operating
point), and the exponential alone. The switches act on Q1 and Q2 together,
and Q2's terms do not move with VCB of Q1.

=======  =======  ============  ==========  ========  ========  =============  ===========  =========  ========  =============  ===========  =========
VCB (V)  0 C all  0 C no aval.  0 C no Cbc  0 C exp.  27 C all  27 C no aval.  27 C no Cbc  27 C exp.  70 C all  70 C no aval.  70 C no Cbc  70 C exp.
=======  =======  ============  ==========  ========  ========  =============  ===========  =========  ========  =============  ===========  =========
0.0      1.85     1.82          2.94        2.89      1.89      1.85           2.74         2.70       1.97      1.94           2.56         2.53
0.3      1.94     1.90          2.99        2.94      1.96      1.91           2.75         2.70       1.97      1.94           2.52         2.49
0.6      1.94     1.89          2.95        2.88      1.94      1.88           2.69         2.64       1.93      1.91           2.45         2.43
0.8      2.20     1.91          3.20        2.88      2.09      1.89           2.81         2.62       1.98      1.89           2.46         2.40
1.0      3.52     1.93          4.37        2.88      3.05      1.89           3.57         2.60       2.54      1.88           2.86         2.37
1.1      3.63     1.94          4.11        2.87      4.21      1.90           4.09         2.59       3.36      1.88           3.31         2.36
1.2      failed   1.94          failed      2.88      failed    1.89           failed       2.58       failed    1.87           failed       2.34
1.4      failed   1.96          failed      2.87      failed    1.90           failed       2.57       failed    1.86           failed       2.32
1.5      failed   1.96          failed      2.86      failed    1.89           failed       2.56       failed    1.85           failed       2.30
=======  =======  ============  ==========  ========  ========  =============  ===========  =========  ========  =============  ===========  =========

All figures are IIP3 in dBm. The whole CSV (doc/records/model_vcb.csv) holds
every 0.1 V step. The 24 failed points are those from 1.2 V up of the whole
model and of the model without the collector-base charge, at every
temperature. At 1.2 V the two-tone reading refused them because IIP3 moved by
0.35 to 0.71 dB from one window to the next, at 1.3 V the transient stopped
before the end of the window, and at 1.4 and 1.5 V ngspice stopped with
"timestep too small".

Without avalanche, the collector-base charge alone moves IIP3 by less than
0.15 dB from 0 to 1.5 V, as its capacitance flattens with reverse bias.
Avalanche adds 0.04 dB at the 0.30 V set point, and from about 0.7 V it
starts to cancel the other terms. IIP3 is still rising at 1.1 V, the last
point before the runs fail, where it lies 1.7, 2.3 and 1.4 dB above the set
point at 0, 27 and 70 C. The collector-base charge costs 1.0, 0.8 and 0.5 dB
at the set point at 0, 27 and 70 C. Most of that is not Q1's own term, which
the no-avalanche column shows to be nearly flat, and it is taken to come from
the cascode Q2, whose collector carries the whole output swing.

So in this kit the balance of avalanche and Cbc lies at 1.1 V or above,
outside the 0.15 to 0.45 V window of the specification and beyond the 0.75 V
where the transistors' bias runs away through the avalanche current of Q1.
The generator holds 0.30 V, where the model sits 1.4 to 2.3 dB below the
best figure it reached and within 0.1 dB of its figure at VCB = 0.

IIP3 against Cex
~~~~~~~~~~~~~~~~

At tt and 27 C the card's b1 to e1 capacitance (Cex with its wiring, 1.42 pF
as drawn) is set from 0.5 to 3 pF, with Lg and Le as they are (``make
model_ct`` on commit 1357848, 9 points in 1.9 min). Ct is that plus about
0.40 pF of Q1's own base-emitter capacitance at its operating point.

=========  ==========  ==========  ========
Cex (pF)   IIP3 (dBm)  Upper side  Gain
                       (dBm)       (dB)
=========  ==========  ==========  ========
0.50       -0.47       3.20        15.60
0.75       0.37        5.54        15.07
1.00       1.08        9.01        14.56
1.25       1.65        17.07       14.07
1.50       2.05        10.60       13.60
1.75       2.38        7.90        13.15
2.00       2.64        6.73        12.72
2.50       3.03        5.63        11.91
3.00       3.32        5.15        11.16
=========  ==========  ==========  ========

IIP3 rises with Ct and the gain falls, as the voltage across the base-emitter
junction falls for a given source power. The transistor sweep of Cex earlier
in this file rises to about 2.8 dBm at the drawn value and then stays flat
within 0.1 dB up to 3 pF, so above the drawn value the model rises about
1.3 dB more than the transistors.

The model bench tracks the slip, because it characterises the patched
extraction. With the patch applied in a clone of commit 38810d9 and
``make layout`` run there, ``signoff sim signoff/rolna.toml model --corner
CORNER`` gave the figures below. The unpatched figures are those of the model
records above (CI on commit 483ea2e).

==========  ==============  ==============  ==============  ==============
Corner      Transistors,    Model, Cex      Difference,     Model, Cex
            Cex 15 um       15 um           Cex 15 um       30 um
==========  ==============  ==============  ==============  ==============
tt          -0.24 dBm       -0.33 dBm       -0.10 dB        2.14 dBm
slow_cold   -1.22 dBm       -1.39 dBm       -0.17 dB        1.18 dBm
fast_hot    0.80 dBm        0.81 dBm        +0.00 dB        2.22 dBm
==========  ==============  ==============  ==============  ==============

The quarter Cex lowers the model's IIP3 by 2.5, 2.6 and 1.4 dB at tt,
slow_cold and fast_hot, and raises its gain by 2.1 dB. The plan's hand
estimate of a 12 dB fall does not hold with this input network. Lg and Le
stay, so the smaller Ct detunes the input resonance, and the voltage across
the base-emitter junction rises by about the 2 dB of the gain rather than
fourfold. The model_iip3 row was still
met under the slip, so on that circuit it was the s11 row that caught it.

Those runs precede the bias repair. The model figures of the repaired circuit
with Cex left out (the fault cex_missing) are in doc/failures.rst ("Planted
faults for the model and the kick row"); the model follows the transistors
there too.
