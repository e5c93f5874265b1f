Rolna datasheet
===============

Rolna is a 2.4 GHz low-noise amplifier for the receiver of a body-area-network
radio in a wearable patch. It is an inductively degenerated cascode of npn13G2
HBTs on IHP SG13G2 and runs from 2.5 V over 0 to 70 C. The input HBT Q1 takes
3.4 mA, set by a bias mirror from a 100 uA reference current. A cascode
base-bias generator sets the collector-base voltage of Q1 to 0.30 V, the
middle of the 0.15 to 0.45 V window of the specification.

On the extracted core at the typical corner (tt, 2.5 V, 27 C) Rolna gives
12.4 dB of S21 and an S11 of -15.2 dB at 2.44 GHz, an NF of 1.93 dB, an IIP3
of 1.50 dBm and draws 9.99 mW with the reference included, in high gain. The
S-parameters come from ``make datasheet_plots`` on commit 70c5aaa, and the
other three figures from ``make test`` (.ci/run) on a clean clone of commit
bd0e15e. Both runs are described with their figures below. In low gain S21
falls to about -4 dB, and in off Rolna draws nanoamperes.

Block diagram
-------------

::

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
       vdd_lv

The drawn core is three leaf cells. rolna_amp holds the signal path, with Q1
as 17 units of eight emitters and the cascode Q2 of the same size. It also
holds Rld (33 ohm), which feeds Ld from vcc, and the MIMs that decouple vld.
rolna_mirror mirrors the reference current into the base feed of Q1 (ratio
34) and sinks ig = 100 uA and ip of about 28 uA for the generator. rolna_vcb
sets vcas so that VCB of Q1 equals ig Rset, with Rset a 3 kohm rppd resistor.
Two more blocks, not drawn yet, make the modes: rolna_ctrl takes the control
inputs and holds the off state, and rolna_lowgain is the gain step on c2.

Application
-----------

Rolna sits between the antenna filter and the mixer. The testbenches drive it
the way the application does:

- rfin is fed from a 50 ohm source. The input is DC-blocked on chip by Cin.
- iref takes a 100 uA reference current, which flows into the pin and is
  sunk by the mirror. The testbenches use an ideal source with a 1 Mohm shunt.
- rfout drives a 50 ohm port in parallel with the mixer input
  (benches/loads/rolna_load.sp), which is a 26 um MIM coupling capacitor into
  the gates of two low-voltage NMOS devices biased from vdd_lv. The output is
  DC-blocked on chip by Cs.
- vcc is the 2.5 V supply and gnd the ground and substrate.

The three coils sit outside the drawn core. ip/rolna.sp connects them to the
pins of rolna_amp, and each is modelled by ip/rolna_coil.sp as an inductor with
a series loss that gives Q = 10 at 2.44 GHz.

======  ===========  =============  =========  =====================
Coil    Connects     Inductance     Q          Series loss
======  ===========  =============  =========  =====================
Lg      rfin to gin  1.8 nH         10         2.76 ohm
Le      e1 to gnd    0.9 nH         10         1.38 ohm
Ld      vld to c2    3.8 nH         10         5.83 ohm
======  ===========  =============  =========  =====================

ip/rolna.sp also holds estimated wire loads between the blocks and to the
coils (40 fF on gin, e1, c2 and vld, 30 fF on vcas and 20 fF on vb1, ig and ip),
because the blocks are not yet placed together in one layout.

Ports and pins
--------------

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
rfin      input      RF input from a 50 ohm source, DC-blocked on chip
rfout     output     RF output into 50 ohm and the mixer input, DC-blocked on chip
vcc       supply     2.35 to 2.65 V
gnd       ground     ground and substrate
iref      input      100 uA reference current into the pin
enable    input      1.2 V CMOS, high turns the amplifier on
low_gain  input      1.2 V CMOS, high selects low gain while enable is high
vdd_lv    supply     1.08 to 1.32 V, logic supply of the two inputs
========  =========  ==================================================

The drawn core has four more pins for the coils and shares four nets between
its leaves, which ip/rolna.sp wires together.

=======  ==============================  ==========================================
Pin      Cells                           Function
=======  ==============================  ==========================================
gin      rolna_amp                       input side of Cin, to Lg
e1       rolna_amp                       emitter of Q1, to Le
c2       rolna_amp                       collector of Q2, to Ld
vld      rolna_amp                       supply end of Ld, fed by Rld and decoupled
vb1      rolna_amp, rolna_mirror         filtered base feed of Q1, through Rb
vcas     all three                       cascode base, held by rolna_vcb
ig       rolna_mirror, rolna_vcb         100 uA sink that sets VCB across Rset
ip       rolna_mirror, rolna_vcb         sink of the PMOS diode of the generator
=======  ==============================  ==========================================

Operating conditions
--------------------

=============================  =======  =======  =======  ======
Condition                      Minimum  Typical  Maximum  Unit
=============================  =======  =======  =======  ======
supply vcc                     2.35     2.5      2.65     V
temperature                    0        27       70       C
reference current into iref    100      100      100      uA
source impedance                        50                ohm
port load at rfout                      50                ohm
logic supply vdd_lv            1.08     1.2      1.32     V
=============================  =======  =======  =======  ======

Ic1 follows the reference in proportion, so S21 falls with it, and a
reference 10% low fails the S21 row at slow_cold, 2.35 V and 70 C.

The benches feed the IP's vdd_lv pin from its own source, apart from the
mixer load's, and drive enable and low_gain from ideal sources through the
2 kohm output resistance of a 1.2 V gate with 2 ns edges. The mixer input
sits in parallel with the 50 ohm port load. The typical
corner tt runs every device at its typical process. slow_cold runs slow MOS
devices and the worst-case HBT, resistor and capacitor corners (ss, wcs) at
the minimum supply and temperature, and fast_hot the fast and best-case ones
(ff, bcs) at the maximum supply and temperature.
Rows that ask for it are also run over both supplies (2.35 and 2.65 V) and
both temperatures (0 and 70 C) at every corner. The IIP3 rows use two tones of -30 dBm each at 2.436
and 2.444 GHz.

Bias
----

The mirror sets Ic1 from the reference through Q3, which sits at the VCB of
Q1 under its own cascode. The beta helper Q4 drives the base lines of Q3 and
Q1 from vbm, which has a sink of its own (200 uA in a rppd), so the base
current of Q1, which avalanche can reverse, always finds a path to ground. A
separate follower Q5 feeds the ig and ip sinks, so a disturbance on vbm moves
them down and not up. The generator holds vcas at VBE1 + ig Rset + VBE2, and a
clamp row stops vcas about 0.4 V above that. Every HBT whose collector would
sit near the supply has a diode-connected HBT in series, and Ld is fed from
vld, 0.1 V below the supply, so every HBT stays within the kit's 1.6 V at DC.
The largest DC VCE over the box is 1.53 V (fast_hot, 2.65 V, 70 C, in
``make test`` (.ci/run) on a clean clone of commit bd0e15e, extracted leaves
with the mode blocks from their schematics).

The bias has one operating point. The kick bench (benches/kick.sp) powers the
LNA up, drives 100 uA for 1 us into vbm, vb1, ig and vcas in turn, then dips
the supply to 1.8 V and back, and reads Ic1 after each. The kick row holds
every return within 2% at every corner, and the state that locked the
earlier bias at 28 to 49 mA (doc/failures.rst) is one of its tests.

Modes
-----

Two 1.2 V CMOS inputs select the mode, and vdd_lv (1.08 to 1.32 V) supplies
their input inverters. The IP draws only leakage from vdd_lv, and with vdd_lv
at 0 V it is off whatever the inputs.

======  ========  =========  ==================================================
enable  low_gain  Mode       Amplifier
======  ========  =========  ==================================================
0       either    off        vccs cut, bias nets grounded, reference steered
1       0         high gain  as the specification describes
1       1         low gain   Q1 at its normal bias, a shunt of about 30 ohm across Ld
======  ========  =========  ==================================================

In off the supply switch of rolna_ctrl (1200 um of hv PMOS) cuts vccs, which
feeds the amplifier, the mirror and the generator, while the bias still
conducts. Every collector then falls with the supply, so no HBT is left near
vcc. About 0.4 us later the bias nets (vb1, the mirror's input irefm, vcas,
ip and ig) are grounded and the reference is steered to ground through a
12 kohm resistor inside. A detector on the iref pin keeps the amplifier in
this state while no reference flows, so a reference that arrives late starts
it into its one operating point. At wake-up the switch gate is released
slowly and vccs rises over about 0.3 us, which keeps the Q3 cascode under
2 V while the reference lifts its collector ahead of vcas.

In low gain an hv PMOS of 480 um with a 19 ohm rppd shunts Ld, so the gain
falls by about 16 dB after Q1. Q1 keeps its bias, and its gm Le / Ct keeps
the input matched. Off, the switch adds about 0.15 pF on c2, and Ld is tuned
to 3.8 nH with it in place.

.. image:: wakeup.png

The timing diagram is the wakeup bench at tt (2.5 V, 27 C), extracted core
with the mode blocks from their schematics, made by ``make wakeup_plot`` on
commit 70c5aaa.
enable rises at 0 with a 2 ns edge through 2 kohm, vccs follows after the
detector and the slow gate, Ic1 settles, and the tone gain of a -40 dBm tone
at 2.44 GHz, read in windows of 25 ns, reaches its final value. Ic1 is the
mean of the Le current over the same windows.

The mode rows are in the specification table below with the others. Their
worst values, from ``make test`` (.ci/run) on a clean clone of commit
bd0e15e:

====================================================  ==============  ==========  ====================
Row                                                   Limit           Worst       Where
====================================================  ==============  ==========  ====================
off: vcc current, reference steered inside            at most 1 uA    8.5 nA      fast_hot, 70 C, 2.65 V
off, vdd_lv at 0 V: vcc current                       at most 1 uA    8.4 nA      fast_hot, 70 C, 2.65 V
vdd_lv pin current, every mode                        at most 1 uA    6.4 nA      fast_hot, 70 C, 2.35 V
off: DC VCE of every HBT                              at most 1.6 V   0.30 V      fast_hot, 0 C, 2.35 V
reference absent, enable high: DC VCE                 at most 1.6 V   38 uV       fast_hot, 70 C, 2.65 V
reference 10 us late: Ic1 against a normal start      within 2%       0%          every box point
wake-up (Ic1 within 2%, tone gain within 1 dB)        within 2 us     0.70 us     slow_cold
gain change, high to low and back (within 1 dB)       within 1 us     0.125 us    slow_cold
low gain: S21 at 2.44 GHz                             -6 to -2 dB     -5.35 dB    fast_hot, 70 C, 2.65 V
low gain: S11, 2.40 to 2.48 GHz                       at most -9 dB   -13.5 dB    slow_cold, 70 C, 2.35 V
low gain: NF at 2.44 GHz                              at most 8 dB    4.30 dB     slow_cold, 70 C, 2.65 V
low gain: gain drop up to -10 dBm                     at most 1 dB    0.33 dB     slow_cold
low gain: VCE peak, two tones at -10 dBm each         at most 2 V     1.55 V      fast_hot
every change of mode, two tones at -30 dBm: VCE peak  at most 2 V     1.84 V      slow_cold, off to low gain
====================================================  ==============  ==========  ====================

The low-gain S21 reads -2.78 dB at its other end (slow_cold, 0 C, 2.35 V).
The gain-drop row stands in for the input 1 dB compression point: a drop of
at most 1 dB at every level up to -10 dBm places that point at or above
-10 dBm. The tones of the gain-change, wake-up and mode-change rows are read
at the corners' own supply and temperature. Inside the drawn leaves the
collectors cf (Q4, Q5), x (Q1, Q2) and s (Qs) have only junctions to hold them
in off, and they settle within 0.31 V of ground at every box point, which
signoff/pending keeps open until the leaves carry a hold of their own.

Specification
-------------

The table is generated by tools/datasheet_table.tcl (``make datasheet_table``)
from the spec/values.csv of both sign-off configurations. The rolna
configuration runs every bench on the extracted leaves (Magic, capacitance
only) with the lumped coils and the two mode blocks from their schematics,
and rolna_core holds the drawn core to its S21 row with the mode blocks in
its deck. Because the mode blocks have no layout yet, the sign-off calls the
rows of both "met on the schematic", and the Netlist column says schematic. A corner column gives the least and greatest value of the row at that
corner, over the supply and temperature box where the row has one, or over
30 mismatch samples. The Netlist column says whether the figures come from
the extracted core, the schematic or the model.

The model row (model IIP3 less transistor IIP3) comes from the model bench,
which runs the Verilog-A model and the extracted transistors in the same
two-tone deck at each corner.

.. include:: datasheet_spec.rst

Curves
------

S-parameters
~~~~~~~~~~~~

.. image:: sparams.png

S21, S11 and S22 from 1 to 4 GHz at the three corners, on the extracted core
with the mode blocks from their schematics in high gain, from ``make
datasheet_plots`` (the sparams_curve bench of tools/datasheet.toml) on commit
70c5aaa. Each corner runs at its own supply and temperature (tt at 2.5 V and
27 C, slow_cold at 2.35 V and 0 C, fast_hot at 2.65 V and 70 C). The data are
in doc/records/sparams.csv, in 20 MHz steps. The grey band is 2.40 to
2.48 GHz.

With Ld at 3.8 nH and the gain step's switch on c2, the output tank peaks at
2.44 GHz at tt (12.4 dB), at 2.36 GHz at slow_cold (12.9 dB) and at 2.52 GHz
at fast_hot (12.5 dB), so S21 varies by at most 0.4 dB across the band at any
corner. The input match is broad, with its minimum near 2.8 GHz (-16.8 dB at
tt), so S11 is worst at the lower band edge (-14.9, -15.1 and -13.3 dB at
2.40 GHz). The output match follows the tank and is best at its peak.

==========  ==============  ==================
Corner      S21 at 2.44     Worst S22 from
            GHz (dB)        2.40 to 2.48 GHz
==========  ==============  ==================
tt          12.40           -17.90 dB
slow_cold   12.71           -11.19 dB
fast_hot    12.24           -10.05 dB
==========  ==============  ==================

The worst S22 lies at 2.48 GHz at slow_cold and at 2.40 GHz at tt and
fast_hot. No row of the specification bounds S22.

Noise figure
~~~~~~~~~~~~

.. image:: nf.png

NF from 2.0 to 2.9 GHz at the three corners, referred to 290 K, on the
extracted core, from the same ``make datasheet_plots`` run (the nf_curve bench).
The data are in doc/records/nf.csv. NF rises slowly with frequency, from
1.90 dB at 2.40 GHz to 1.96 dB at 2.475 GHz at tt and from 1.92 to 1.98 dB at
slow_cold, and it is highest at fast_hot (2.02 to 2.08 dB over the same
points).

IIP3 against VCB
~~~~~~~~~~~~~~~~

This curve and the records after it were made before the modes, on the
circuit with Ld at 4.8 nH, no gain step on c2 and no supply switch, and they
are not made again yet.

.. image:: iip3_vcb.png

Left: IIP3 against VCB of Q1 at 0, 27 and 70 C on the schematic, for the
transistors (``make vcb_sweep``, doc/records/vcb_sweep.csv, the headroom held
from 0.30 V up, points that the vcas clamp held below their target left out)
and for the model with its card from
the schematic (``make model_vcb_schematic``). Right: the model with its card
from the extracted core, whole and with avalanche, the collector-base charge or
both switched off (``make model_vcb``). The grey band is the 0.15 to 0.45 V
window. Drawn by ``make model_plots``. The section on the optimum VCB below
reads these curves and names the commit of each record.

IIP3 and IM3 against tone power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: iip3_power.png

The tone and IM3 at the output and the IIP3 against the power of each tone,
at tt and 27 C, from the model with its card from the extracted core
(``make model_power`` on commit e2c1d25, doc/records/model_power.csv, reltol
1e-7 with a 1 ps step, drawn by ``make model_plots``). IM3 rises by 3.0 dB per
dB up to -30 dBm, where IIP3 stays between 1.85 and 1.90 dBm. From about
-27 dBm the fifth-order terms lift the lower IIP3 (2.25 dBm at -20 dBm) and
lower the upper one. The points from -17.5 dBm up stopped with "timestep too
small" at the mixer supply (vlv) and are not drawn.

IIP3 against Ct
~~~~~~~~~~~~~~~

.. image:: iip3_ct.png

IIP3 and tone gain against the b1 to e1 capacitance (Cex with its wiring,
1.42 pF as drawn), from the model at tt and 27 C with Lg and Le as they are
(``make model_ct`` on commit 1357848, doc/records/model_ct.csv). Ct adds
about 0.40 pF of Q1's base-emitter capacitance. IIP3 rises with Ct, from
-0.47 dBm at 0.5 pF to 3.32 dBm at 3 pF, and the gain falls from 15.6 to
11.2 dB. NF rises with Ct too (the Cex sweep of doc/records.rst), so the drawn
1.42 pF is the trade of the design.

Blocker record
~~~~~~~~~~~~~~

.. image:: blocker.png

The VCE peak of the cascode Q2 and the tone gain against the power of each of
two in-band tones, at tt (2.5 V, 27 C) and fast_hot (2.65 V, 70 C), on the
extracted core (``make blocker_sweep`` on commit e2c1d25,
doc/records/blocker_sweep.csv, drawn by ``make record_plots``).

==========  ===========  ==========  ===========  ==========
Tone (dBm)  VCE2, tt     Gain, tt    VCE2,        Gain,
                                     fast_hot     fast_hot
==========  ===========  ==========  ===========  ==========
-30         1.51 V       13.61 dB    1.78 V       13.88 dB
-25         1.67 V       13.59 dB    1.95 V       13.88 dB
-20         1.92 V       13.53 dB    2.25 V       13.89 dB
-15         2.30 V       13.26 dB    2.76 V       13.86 dB
-10         3.26 V       12.03 dB    3.87 V       12.89 dB
==========  ===========  ==========  ===========  ==========

The gain holds within 0.4 dB up to -15 dBm per tone. VCE2 stays under 2 V up
to -19.0 dBm per tone at tt and -24.2 dBm per tone at fast_hot (linear
interpolation between the recorded points). Above that the specification's
2 V level for Q2 is exceeded, so a receiver that expects in-band pairs
stronger than about -24 dBm per tone should limit them ahead of Rolna.

Compression
~~~~~~~~~~~

Single-tone compression at 2.44 GHz on the extracted core, from
``make compression`` on commit 17fa19c (doc/records/compression.csv). The
last column is the input level at which the VCE peak of Q2 reaches 2 V.

==========  ==========  ============  ============  ================
Corner      Gain (dB)   Input P1dB    Output P1dB   VCE2 at 2 V from
                        (dBm)         (dBm)         (dBm)
==========  ==========  ============  ============  ================
tt          13.62       -8.2          +4.4          -12.7
slow_cold   12.94       -9.5          +2.4          -6.5
fast_hot    13.88       -6.2          +6.7          -18.1
==========  ==========  ============  ============  ================

At tt and fast_hot Q2 passes 2 V before the amplifier compresses, by 4.5
and 11.9 dB of input level. At slow_cold, 2.35 V and 0 C the amplifier
compresses first, 3.0 dB of input level before Q2 reaches 2 V.

Stability
~~~~~~~~~

Two records give mu from 0.1 to 60 GHz on the extracted core at each corner's
own supply and temperature. ``make stability`` runs the lumped coils of
ip/rolna.sp (on commit d8da1c0, doc/records/stability.csv).
``make stability_wideband`` (on commit d8da1c0,
doc/records/stability_wideband.csv) runs each coil with a loss that rises
about as the root of frequency above 2.44 GHz and a self-resonance (Lg at
25 GHz, Le at 40 GHz, Ld at 12 GHz), and adds the inductance of the drawn
straps (40 pH in e1, 150 pH in the ground strap and 100 pH in the supply
strap).

==========  ===============  ===========  ===============  ===========
Corner      Lumped coils                  Wideband coils and straps
----------  ----------------------------  ----------------------------
\           Least mu         Least K      Least mu         Least K
==========  ===============  ===========  ===============  ===========
tt          1.0018           1.98         1.0017           3.46
                             (14.1 GHz)                    (9.4 GHz)
slow_cold   1.0020           2.12         1.0018           3.51
                             (13.3 GHz)                    (8.9 GHz)
fast_hot    1.0017           1.87         1.0016           3.26
                             (14.1 GHz)                    (10.0 GHz)
==========  ===============  ===========  ===============  ===========

mu stays above 1 at every frequency, so Rolna is unconditionally stable in
both records. The least mu, and the least mu of the source side (1.0006 with
the lumped coils, 1.0023 to 1.0026 with the wideband ones), lies at the last
point of each sweep, 63.1 GHz, where |delta| is also greatest (0.9977 and
0.9957 at most). The wideband coils and straps raise the least K, because
their loss grows with frequency.

Layout
~~~~~~

.. image:: rolna_amp.png

.. image:: rolna_mirror.png

.. image:: rolna_vcb.png

The three leaf cells as built by ``make layout`` and drawn by ``make plots``
(README.md gives their sizes and matching).

NF split between the core and its bias
--------------------------------------

The output noise of a .noise run at 2.44 GHz is split into groups of devices.
The benches/control/noise_split.sp deck runs the point with a noise summary,
so ngspice reports the output density of every noise generator.
benches/post/noise_split.tcl then sorts the generators into the groups of
benches/post/noise_groups.txt. The extracted cells renumber their devices, so
a group names an instance by its block path and its nodes. Q1 is every HBT in
xdut.xamp whose base is b1, and Rb is the rppd between b1 and vb1. Each coil
loss is the r1 of its coil instance. A generator that no group claims, or
that two groups claim, fails the run.

Each group's share of F - 1 is its output noise over the output noise beyond
the source. "NF alone" is the noise figure that the amplifier would have with
that group as its only noise. The source resistor is at the circuit
temperature, and F is referred to 290 K as in the noise bench. The groups add
up to the NF that benches/noise.sp prints at the same point, and
``make noise_split`` fails if the two differ by more than 0.02 dB. The load
group is the mixer input, because the 50 ohm port is noiseless as the noise
factor defines it. The rest of the amp is the damping resistor of the cascode
decoupling and the series losses of the MIM capacitors.

.. include:: datasheet_noise.rst

The table is the run of ``make noise_split`` on commit 328473a, on the
extracted core (doc/records/noise_split.csv). Q1 makes about 63 % of F - 1 at
tt, and the coil losses together 19.5 % (Lg alone 10.6 %, Ld 5.0 %). The bias
network reaches the input through vb1 and Rb. Rb itself takes 8.6 % and the
mirror and the generator together 2.4 % (4.5 % at slow_cold). Without the
mirror and the generator the NF would be 0.04 dB lower at tt and 0.07 dB lower
at slow_cold, and without Rb as well about 0.17 dB lower at tt and 0.18 dB at
the other corners. Rld sits in the rest of the amp, which takes 1.9 %. The
mixer input is far behind the gain of the amplifier and takes 0.2 %. Note
that the rppd resistors make thermal noise in .noise with this kit, which the
share of Rb shows.

The same split on the schematic at tt (``signoff sim tools/datasheet.toml
noise noise_split --corner tt --at vdd=2.5 --at temp=27 --samples 0
--schematic`` on commit 74c018d) gives 1.70 dB. Of the 0.18 dB that
extraction adds, nearly all is in Q1, whose NF alone rises from 1.05 to
1.27 dB, which fits the wiring capacitance that extraction adds on b1.

IIP3 split between the core and its bias
----------------------------------------

The bias network sets the impedance that the base of Q1 sees at the difference
frequency of the two tones (8 MHz for the tones of the iip3 row) and at their
second harmonic (near 4.9 GHz). Both terminations feed second-order products
back into the IM3 of the core (Kim et al., Analysis of Nonlinear Behavior of
Power HBTs, section V). In Rolna the base sees Rb (1.5 kohm) into vb1, where
the mirror shows about 1 kohm in parallel with its 3.0 pF filter capacitor, and
Cin into the source. At 8 MHz that is close to 1 kohm, far from the short
that the core would like. At 4.9 GHz Rb isolates the mirror, so the second
harmonic is terminated by the input network of the core itself (Lg, Cin, Cex
and the base-emitter capacitance).

The split is taken from the model (models/rolna.va), whose terms can be switched
off one at a time, with its card from the extracted core at each corner. The
card comes from the model bench, which holds the model's IIP3 to the
transistors' in the same two-tone deck (the model_iip3 row). The columns are:
the whole model; the exponential alone, with avalanche off and the
collector-base charge held linear at the operating point (in Q1 and in Q2);
the whole model with Rb, the mirror and the generator replaced by ideal 1 uH
chokes, which short the base and vcas at the difference frequency and leave
them open at the tones; and the exponential alone with those chokes.

==========  ===========  ============  ================  ============  ================
Corner      Transistors  Model         Exponential only  Ideal bias    Ideal bias,
                                                                       exponential only
==========  ===========  ============  ================  ============  ================
tt          1.90 dBm     1.95 dBm      2.70 dBm          3.73 dBm      3.85 dBm
slow_cold   1.01 dBm     1.01 dBm      1.93 dBm          3.92 dBm      4.72 dBm
fast_hot    1.98 dBm     2.12 dBm      2.79 dBm          2.42 dBm      2.69 dBm
==========  ===========  ============  ================  ============  ================

The model columns are the run of ``make model_split`` on commit e2c1d25
(doc/records/model_split.csv, reltol 1e-5 with a 5 ps step). The transistor
column is the extracted core in ``make test`` (.ci/run) on a clean clone of
commit 8371a34. The model's figure at each corner agrees with the transistors
within 0.15 dB.

At tt and slow_cold the bias terminations cost more than the charges do. With
ideal chokes IIP3 rises by 1.8 dB at tt and 2.9 dB at slow_cold, and the two
IM3 sides come within 0.8 and 1.6 dB of each other, while the lumped
termination leaves the lower side 10.0 dB and 5.7 dB worse than the upper
side. That asymmetry is the mark of a reactive termination at the difference
frequency, whose second-order product adds to the third-order one at one IM3
frequency and subtracts at the other. At fast_hot the terminations cost less,
and the ideal chokes raise IIP3 by only 0.3 dB. The charges (avalanche and the
collector-base charge of Q1 and Q2 together) cost 0.7 to 0.9 dB. The
exponential of Q1 with ideal terminations, 3.85 dBm at tt, is the core's own
limit in this build.

The ideal-choke and term-off cases are not run on transistors. The kit's HBT
has no switch for its avalanche or charge terms, and the project keeps ideal
elements out of the testbenches of the IP, so only the whole-model figure is
checked against the transistors, at every corner.

Where the optimum VCB lies
--------------------------

The technique expects an IIP3 peak where avalanche multiplication at high VCB
balances the nonlinearity of the collector-base capacitance at low VCB (Niu
et al., RF Linearity Characteristics of SiGe HBTs, section V.C). Two records
of doc/records.rst place that balance for this kit's npn13G2, and both are in
the IIP3 against VCB curve above.

On the transistors (``make vcb_sweep`` on commit ed963f3, schematic, process
tt, the supply raised from the 0.30 V point up so that the headroom
vcc - vcas stays at its value there), IIP3 moves by at most 0.015 dB from
0.30 to 0.45 V at every temperature (2.80 to 2.81 dBm at 27 C), and by at
most 0.11 dB up to about 0.68 V (3.34 dBm at 0 C, against 3.23 dBm at the set
point). From a target of 0.9 V the vcas clamp holds VCB at 0.69 to 0.77 V and
Ic1 at its value, so the transistors cannot be taken further. Below 0.30 V,
where the sweep keeps the 2.5 V supply and the cascode gains headroom, IIP3
rises by up to 0.72 dB at 0 C, which belongs to Q2.

The model holds the bias and the headroom by construction. With its card from
the schematic of the repaired circuit (``make model_vcb_schematic`` on commit
1357848), IIP3 moves by less than 0.1 dB from 0.2 to 0.4 V at every
temperature (3.01 dBm at 0.3 V and 27 C) and peaks at 1.0 V, 0.89, 0.46 and
0.11 dB above its 0.3 V figure at 0, 27 and 70 C. From 1.2 V the two-tone
reading refuses every point. With its card from the extracted
core (``make model_vcb`` on commit 30a4d29) and its terms switched off in
turn, avalanche moves IIP3 by less than 0.05 dB at 0.30 V, and the
collector-base charge alone moves it by at most 0.14 dB from 0 to 1.5 V. From
about 0.7 V avalanche starts to cancel the other terms, and IIP3 peaks at
1.1 V at every temperature, 1.7, 2.3 and 1.4 dB above the set point at 0, 27
and 70 C, before the reading fails from 1.2 V.

So in this kit the balance lies near 1.0 to 1.1 V, outside the 0.15 to
0.45 V window of the specification. Between 0.15 and 0.45 V IIP3 is flat to
within 0.1 dB, so the generator holds 0.30 V, the middle of the window, which
keeps the corners (0.249 to 0.349 V over the box) and 30 mismatch samples
(0.246 to 0.345 V) inside it with the most margin (``make test`` (.ci/run) on
a clean clone of commit bd0e15e, extracted leaves with the mode blocks from
their schematics).

Verilog-A model
---------------

models/rolna.va describes the whole LNA as its small equivalent circuit, for
the long records that the transistors would take hours to run. ``make model``
compiles it with OpenVAF into build/rolna.osdi. A deck loads it with
``pre_osdi build/rolna.osdi`` in its .control block and instantiates it as
``nlna rfin rfout vce 0 rolna_card``, with the card that the model bench
writes at the corner (rolna_card.lib in the bench's run folder, or
``signoff sim tools/datasheet.toml model_card --corner CORNER``).

=======  =========  ==================================================
Port     Direction  Function
=======  =========  ==================================================
rfin     input      RF input, to the 50 ohm source as on the chip
rfout    output     RF output, to the 50 ohm port and the mixer input
vce      output     VCE of the cascode Q2, in volts, for its peak
gnd      ground     ground and the AC ground of vcc
=======  =========  ==================================================

Every node voltage of the model is its deviation from the operating point, so
rfin and rfout sit at 0 V, and the supply and the reference current are not
ports. The card holds these groups, each from a short simulation of the
extracted leaves at the corner:

==========================  ==================================================
Group                       Parameters
==========================  ==================================================
coils                       lg, rlg, le, rle, ld, rld
amp passives and wiring     c_NODE and c_NODE_NODE, r_b1_vb1 (Rb), r_nd (Rdamp),
                            r_vld (Rld, the Ld feed from vcc)
mirror at vb1               g_mirror, c_mirror (at 8 MHz)
generator at vcas           g_generator, c_generator (at the tones),
                            r_loop, l_loop (the regulating loop)
HBT terms                   nf, re, cje, kje, tf, cbc_fixed, cbc_junction,
                            phi_c, m_c, avl_a, avl_b, ccs1, ccs2
self-heating                thermal_gain, thermal_time
operating point             ic1, beta1, vcb1, ic2, beta2, vcb2, vce2
switches                    exponential, avalanche, cbc_charge, self_heating,
                            bias_network
==========================  ==================================================

The transfer current of each HBT is ic (exp(vbe / (nf vt)) - 1) behind an
emitter resistance re, its base-emitter charge cje (vbe + kje vbe^2 / 2) plus
tf times that current, its collector-base charge the integral of
cbc_fixed + cbc_junction / (1 + VCB / phi_c)^m_c, and its avalanche current
(M - 1) times the collector current, with
M - 1 = avl_a (VCB + phi_c) exp(-avl_b (VCB + phi_c)^(m_c - 1)) (the terms of
Niu et al., RF Linearity Characteristics of SiGe HBTs, section II). Each
HBT's own heating shifts ln(Ic) by thermal_gain per watt dissipated above the
operating point, through one thermal pole of thermal_time, both fitted to a
step of Q1's collector voltage. A switch
at 0 holds its term linear at the operating point, and bias_network = 0
replaces Rb, the mirror and the generator by ideal chokes.

In the model bench of ``make test`` (.ci/run) on a clean clone of commit
bd0e15e the model's IIP3 on the lower IM3 side reads +0.38, +0.05 and
+0.51 dB from the extracted transistors at tt, slow_cold and fast_hot. Its
upper side reads +0.32, -1.83 and +0.30 dB, so it misses its 0.5 dB row at
slow_cold, which stays open (doc/failures.rst). The model's gain reads 13.39,
13.15 and 12.93 dB against 12.79, 12.69 and 12.25 dB, 0.46 to 0.68 dB high,
against 0.09 to 0.17 dB before the tank was retuned with the gain step on c2.
The model's network takes the switch off as a load on c2 and vld, so the
larger gap points at the retuned tank's losses, which are not traced yet.
It makes no noise, holds the
operating point fixed (so it cannot show the runaway of the bias at high VCB),
and sees the bias blocks only through their admittances.

References
----------

- Niu et al., RF Linearity Characteristics of SiGe HBTs, section V (V.C and
  V.D for avalanche and the collector-base capacitance).
- Kim et al., Analysis of Nonlinear Behavior of Power HBTs, section V (the
  terminations of the base at the difference frequency and the second
  harmonic).
