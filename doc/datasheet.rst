Rolna datasheet
===============

Rolna is a 2.4 GHz low-noise amplifier for the receiver of a body-area-network
radio in a wearable patch. It is an inductively degenerated cascode of npn13G2
HBTs on IHP SG13G2 and runs from 2.5 V over 0 to 70 C. The input HBT Q1 takes
3.4 mA, set by a bias mirror from a 100 uA reference current. A cascode
base-bias generator holds the collector-base voltage of Q1 at 0.30 V, well
inside the 0.15 to 0.45 V window of the specification.

On the extracted core at the typical corner (tt, 2.5 V, 27 C) Rolna gives
14.5 dB of S21 and an S11 of -14.4 dB at 2.44 GHz, an NF of 1.88 dB, an IIP3
of 2.1 dBm and draws 9.63 mW with the reference included. The S-parameters
come from ``make datasheet_plots`` and the other three figures from the run
that the specification table names. Both runs are described with their
figures below.

Block diagram
-------------

::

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

The drawn core is three leaf cells. rolna_amp holds the signal path, with Q1
as 17 units of eight emitters and the cascode Q2 of the same size. rolna_mirror
mirrors the reference current into the base feed of Q1 (ratio 34) and sinks
ig = 100 uA and ip of about 28 uA for the generator. rolna_vcb sets vcas so that
VCB of Q1 equals ig Rset, with Rset a 3 kohm rppd resistor.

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
Ld      vcc to c2    4.0 nH         10         6.13 ohm
======  ===========  =============  =========  =====================

ip/rolna.sp also holds estimated wire loads between the blocks and to the
coils (40 fF on gin, e1 and c2, 30 fF on vcas and 20 fF on vb1, ig and ip),
because the blocks are not yet placed together in one layout.

Ports and pins
--------------

=======  =========  ==================================================
Port     Direction  Function
=======  =========  ==================================================
rfin     input      RF input from a 50 ohm source, DC-blocked on chip
rfout    output     RF output into 50 ohm and the mixer input, DC-blocked on chip
vcc      supply     2.35 to 2.65 V
gnd      ground     ground and substrate
iref     input      100 uA reference current into the pin
=======  =========  ==================================================

The drawn core has three more pins for the coils and shares four nets between
its leaves, which ip/rolna.sp wires together.

=======  ==============================  ==========================================
Pin      Cells                           Function
=======  ==============================  ==========================================
gin      rolna_amp                       input side of Cin, to Lg
e1       rolna_amp                       emitter of Q1, to Le
c2       rolna_amp                       collector of Q2, to Ld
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
reference current into iref             100               uA
source impedance                        50                ohm
port load at rfout                      50                ohm
mixer supply vdd_lv            1.08     1.2      1.32     V
=============================  =======  =======  =======  ======

The mixer input sits in parallel with the 50 ohm port load. The typical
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

The bias has one operating point. The kick bench (benches/kick.sp) powers the
LNA up, drives 100 uA for 1 us into vbm, vb1, ig and vcas in turn, then dips
the supply to 1.8 V and back, and reads Ic1 after each. The kick row holds
every return within 2% at every corner, and the state that locked the
earlier bias at 28 to 49 mA (doc/failures.rst) is one of its tests.

The off mode is planned on these properties. Q1 is to be turned off through
vb1 alone, which leaves the ig and ip sinks, and so the generator and vcas,
running from their own follower, and a restart has only the one operating
point to return to. No mode is built or run yet.

Specification
-------------

The table is generated by tools/datasheet_table.tcl (``make datasheet_table``)
from the spec/values.csv of both sign-off configurations. The rolna
configuration runs every bench on the extracted leaves (Magic, capacitance
only) with the lumped coils, and rolna_core holds the drawn core to its S21
row. A corner column gives the least and greatest value of the row at that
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

S21, S11 and S22 from 1 to 4 GHz at the three corners, on the extracted core,
from ``make datasheet_plots`` (the sparams_curve bench of tools/datasheet.toml)
on commit 34d9fe7 with uncommitted changes. The data are in
doc/records/sparams.csv. The grey band is 2.40 to 2.48 GHz.

S21 peaks at 14.6 dB near 2.5 GHz at tt and moves by 0.2 dB across the band.
At fast_hot the peak moves up to 2.6 GHz, and S21 rises by 0.5 dB across the
band. The input match is broad, with its minimum near 2.9 GHz
(-16.3 dB at tt), so S11 falls slowly through the band. The output match is
narrower. S22 reads -10.7 dB at 2.44 GHz at tt and -7.1 dB at fast_hot, where
its minimum moves up to 2.62 GHz. No row of the specification bounds S22.

Noise figure
~~~~~~~~~~~~

.. image:: nf.png

NF from 2.0 to 2.9 GHz at the three corners, referred to 290 K, on the
extracted core, from the same ``make datasheet_plots`` run (the nf_curve bench).
The data are in doc/records/nf.csv. NF rises slowly with frequency, from
1.85 dB at 2.40 GHz to 1.91 dB at 2.475 GHz at tt, and it is highest at
fast_hot (1.95 to 2.00 dB over the same points).

IIP3 against VCB
~~~~~~~~~~~~~~~~

.. image:: iip3_vcb.png

Left: IIP3 against VCB of Q1 at 0, 27 and 70 C on the schematic, for the
transistors (``make vcb_sweep``, doc/records/vcb_sweep.csv, the headroom held
from 0.30 V up, runaway points left out) and for the model with its card from
the schematic (``make model_vcb_schematic``). Right: the model with its card
from the extracted core, whole and with avalanche, the collector-base charge or
both switched off (``make model_vcb``). The grey band is the 0.15 to 0.45 V
window. Drawn by ``make model_plots``. The section on the optimum VCB below
reads these curves.

IIP3 and IM3 against tone power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: iip3_power.png

The tone and IM3 at the output and the IIP3 against the power of each tone,
at tt and 27 C, from the model with its card from the extracted core
(``make model_power`` and ``make model_plots``, doc/records/model_power.csv,
reltol 1e-7 with a 1 ps step). IM3 rises by 3.0 dB per dB up to -30 dBm,
where IIP3 holds at 2.05 dBm within 0.05 dB. From about -27 dBm the
fifth-order terms lift the lower IIP3 and lower the upper one. The points
from -15 dBm up stopped with "timestep too small" in the mixer input of the
load and are not drawn.

IIP3 against Ct
~~~~~~~~~~~~~~~

.. image:: iip3_ct.png

IIP3 and tone gain against the b1 to e1 capacitance (Cex with its wiring,
1.42 pF as drawn), from the model at tt and 27 C with Lg and Le as they are
(``make model_ct``, doc/records/model_ct.csv). Ct adds about 0.40 pF of
Q1's base-emitter capacitance. IIP3 rises with Ct and the gain falls, and NF
rises with Ct too (the Cex sweep of doc/records.rst), so the drawn 1.42 pF is
the trade of the design.

Blocker record
~~~~~~~~~~~~~~

.. image:: blocker.png

The VCE peak of the cascode Q2 and the tone gain against the power of each of
two in-band tones, at tt (2.5 V, 27 C) and fast_hot (2.65 V, 70 C), on the
extracted core (``make blocker_sweep`` on commit 342b878 with uncommitted
changes in the sweep script, doc/records/blocker_sweep.csv, drawn by
``make record_plots``).

==========  ===========  ==========  ===========  ==========
Tone (dBm)  VCE2, tt     Gain, tt    VCE2,        Gain,
                                     fast_hot     fast_hot
==========  ===========  ==========  ===========  ==========
-30         1.67 V       14.50 dB    1.90 V       13.86 dB
-25         1.87 V       14.48 dB    2.10 V       13.87 dB
-20         2.22 V       14.44 dB    2.46 V       13.90 dB
-15         2.85 V       14.37 dB    3.15 V       14.01 dB
-10         4.15 V       13.55 dB    4.60 V       13.79 dB
==========  ===========  ==========  ===========  ==========

The gain holds within 0.2 dB up to -15 dBm per tone, so the amplifier itself
does not limit a strong pair. The cascode does: VCE2 stays under 2 V up to
-23.1 dBm per tone at tt and -27.5 dBm per tone at fast_hot (linear
interpolation between the recorded points). Above that the specification's
2 V level for Q2 is exceeded, so a receiver that expects in-band pairs
stronger than about -27 dBm per tone should limit them ahead of Rolna. The
model, which carries VCE2 as an output, reads 1.68, 1.88 and 2.24 V at -30,
-25 and -20 dBm at tt, within 0.03 V of the transistors.

Layout
~~~~~~

.. image:: rolna_amp.png

.. image:: rolna_mirror.png

.. image:: rolna_vcb.png

The three leaf cells as built by ``make layout`` and drawn by ``make plots``
(README.md gives their sizes and matching).

NF split between the core and its bias
--------------------------------------

We split the output noise of a .noise run at 2.44 GHz into groups of devices.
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

Q1 makes about 62 % of F - 1 at tt, and the coil losses together 19 % (Lg
alone 10.5 %). The bias network reaches the input through vb1 and Rb. Rb
itself takes 8.7 % and the mirror and the generator together 3.6 %, so the
bias adds less than 0.1 dB at tt and about 0.15 dB at slow_cold. The mixer
input is far behind the gain of the amplifier and takes under 0.1 %. Note
that the rppd resistors make thermal noise in .noise with this kit, which the
share of Rb shows.

The same split on the schematic at tt (``signoff sim tools/datasheet.toml
noise noise_split --corner tt --at vdd=2.5 --at temp=27 --samples 0
--schematic`` on commit 34d9fe7 with uncommitted changes) gives 1.71 dB. Of
the 0.17 dB that extraction adds, nearly all is in Q1, whose NF alone rises
from 1.05 to 1.26 dB, while that of the mirror falls from 0.12 to 0.07 dB.
This is consistent with the wiring capacitance that extraction adds on b1.

IIP3 split between the core and its bias
----------------------------------------

The bias network sets the impedance that the base of Q1 sees at the difference
frequency of the two tones (8 MHz for the tones of the iip3 row) and at their
second harmonic (near 4.9 GHz). Both terminations feed second-order products
back into the IM3 of the core (Kim et al., Analysis of Nonlinear Behavior of
Power HBTs, section V). In Rolna the base sees Rb (1.5 kohm) into vb1, where
the mirror shows about 1 kohm in parallel with its 2.8 pF filter capacitor, and
Cin into the source. At 8 MHz that is close to 1 kohm, far from the short
that the core would like. At 4.9 GHz Rb isolates the mirror, so the second
harmonic is terminated by the input network of the core itself (Lg, Cin, Cex
and the base-emitter capacitance).

We take the split from the model (models/rolna.va), whose terms can be switched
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
tt          2.10 dBm     2.14 dBm      3.00 dBm          3.59 dBm      4.00 dBm
slow_cold   1.28 dBm     1.18 dBm      2.25 dBm          4.01 dBm      5.33 dBm
fast_hot    2.03 dBm     2.22 dBm      2.86 dBm          2.04 dBm      2.41 dBm
==========  ===========  ============  ================  ============  ================

The model columns are the run of ``make model_split`` on commit 38810d9 with
uncommitted changes in the docs and the record runner
(doc/records/model_split.csv). The
transistor column is the extracted core in the run of the specification table.
The model's figure at each corner agrees with the transistors within 0.2 dB.

At tt and slow_cold the bias terminations cost more than the charges do. With
ideal chokes IIP3 rises by 1.5 dB at tt and 2.8 dB at slow_cold, and the two
IM3 sides come within 0.6 to 1.3 dB of each other, while the lumped
termination leaves the lower side 5.9 dB and 6.5 dB worse than the upper
side. That asymmetry is the mark of a reactive termination at the difference
frequency, whose second-order product adds to the third-order one at one IM3
frequency and subtracts at the other. At fast_hot the terminations and the
charge terms of the hotter, faster devices come out nearly in balance, and the
ideal chokes read 0.2 dB lower. The charges (avalanche and the collector-base
charge of Q1 and Q2 together) cost 0.6 to 1.1 dB. The exponential of Q1 with
ideal terminations, 4.0 dBm at tt, is the core's own limit in this build.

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

On the transistors (``make vcb_sweep``, schematic, process tt, the supply
raised from the 0.30 V point up so that the headroom vcc - vcas stays at its
value there), IIP3 stays within 0.1 dB from 0 to 0.5 V at every temperature
(3.15 to 3.22 dBm at 27 C), then rises to 3.65 dBm at 0.67 V and 27 C and
5.26 dBm at 0.75 V and 0 C. At 0.76 V and 27 C the cascode collapses, and from
about 0.9 V the bias runs away (Ic1 above 200 mA in the op bench). The rise
comes with Ic1 creeping up with the avalanche current of Q1 (3.52 mA at
0.67 V, 27 C), so the transistors cannot show the balance itself.

The model holds the bias and the headroom by construction, and with its terms
switched off in turn (``make model_vcb``, card from the extracted core) it
shows that avalanche costs only 0.04 dB at 0.30 V and that the collector-base
charge alone lifts IIP3 by 0.1 dB from 0 to 1.5 V. From about 0.6 V avalanche
starts to cancel the other terms, and IIP3 peaks near 1.0 V at 0 C and 1.1 V
at 27 and 70 C, 1.3 to 1.8 dB above the set point, before it collapses past
1.2 V. With its card from the schematic (``make model_vcb_schematic``) the
model reads within 0.03 dB of the transistors near 0.30 V at all three
temperatures, and rises later than they do, because it holds Ic1.

So in this kit the balance lies near 1.0 to 1.1 V, outside the 0.15 to
0.45 V window of the specification and beyond the 0.75 V at which the
transistors' bias is lost. Between 0.15 and 0.45 V IIP3 is flat to within
0.1 dB, so the generator holds 0.30 V, the middle of the window, which keeps
the corners (0.268 to 0.358 V) and 30 mismatch samples (0.275 to 0.354 V)
inside it with the most margin.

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

The model's IIP3 on the lower IM3 side agrees with the extracted transistors
within 0.15 dB at every corner, its upper side within 0.5 dB at tt and
fast_hot but 0.85 dB low at slow_cold (doc/failures.rst), and its gain reads
0.09 to 0.17 dB high. It makes no noise, holds the
operating point fixed (so it cannot show the runaway of the bias at high VCB),
and sees the bias blocks only through their admittances.

References
----------

- Niu et al., RF Linearity Characteristics of SiGe HBTs, section V (V.C and
  V.D for avalanche and the collector-base capacitance).
- Kim et al., Analysis of Nonlinear Behavior of Power HBTs, section V (the
  terminations of the base at the difference frequency and the second
  harmonic).
