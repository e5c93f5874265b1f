Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. The
table keeps each finding with the fix that went into the design and the run that
covers it. Rows S1 and S2 were found later in the first simulations of the
bias mirror. They change the mirror, so they are kept here with the same fields.
Rows S3 to S5 come from a review of the first circuit, in which its benches
were rerun in scratch copies, and rows L1 to L4 from a review of the layout
plan against the sign-off tool and the kit's generators and decks. Rows D1
to D9 come from a review of the drawn and signed-off core, in which start-up,
supply dips and current kicks were simulated on the extracted cells, and rows
H1 to H4 from measurements of that core made apart from the project's code.
Rows M1 to M5 come from a review of the modes plan, worked by hand with a few
runs on the schematic in which the off switches were emulated, and rows E1 to
E3 and F1 to F6 that bear on the modes from the reviews of the repaired bias
and of the plan's later changes. The other rows of those reviews (E4, E5, P1
to P5 and F5) belong to the drawn mode blocks and the macro and stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - With Cpi + Cex = 0.75 pF the input Q is 0.87 and the collector crest of
       the two tones at -30 dBm exceeds the bias, so the exponential alone gives
       an IIP3 of -13 to -15 dBm against the -10 dBm row.
     - high
     - Ct = Cpi + Cex near 1.7 pF (Cex is a 30 um square MIM, about 1.35 pF),
       with Lg and Le retuned for the new Ct (1.8 nH and 0.9 nH). A 3 pF
       proposal was not taken, because by the plan's estimate its collector
       shot noise alone would take NF to about 4.2 dB.
     - rows iip3 and nf at every corner; ``make cex_sweep`` (doc/records.rst)
   * - R2
     - A 250 ohm collector load gives 25 to 28 dB of gain and a crest that
       drives VCE2 to 2.2 to 2.6 V at fast_hot.
     - high
     - The load is sized from Gm for about 14 dB. The output match is a series
       Cs and a shunt Cp with Ld = 4.0 nH, set so that the gain is nearly flat
       between slow_cold and fast_hot, which keeps the crest at fast_hot low.
     - rows vce_peak and s21 at every corner
   * - R3
     - The beta-helper loop of the mirror has a loop gain near 2000, and with
       vb1 decoupled by 10 to 20 pF its phase margin is 2 to 23 degrees.
     - high
     - The dominant pole is on the iref node (a 1 pF MIM), no large capacitor
       sits inside the loop, and vb1 is filtered behind Rf = 1 kohm outside it.
       The base line of Q3 is bypassed so that its pole stays out of the loop.
     - row mirror_loop at every corner (phase margin of the loop, opened at
       its dominant node)
   * - R4
     - IIP3 against VCB is flat in the window, so a rule that picks the
       sweep's peak can put VCB at an edge, where corners and mismatch carry
       it out of 0.15 to 0.45 V.
     - high
     - VCB = ig Rset = 0.30 V by budget. Q3, the ig sink, Qs and the Q2
       replica are four repeated unit HBTs each.
     - rows vcb and vcb_mismatch (30 samples); ``make vcb_sweep``
   * - R5
     - The drop IB1 Rb lowers Ic1 to 1.9 to 3.1 mA over beta, and no row reads Ic1.
     - medium
     - The base line of Q3 and the ig sink is 34 (Rb + Rf) / 2 and the emitter
       of Q3 sees 34 times the DC loss of Le, so the drops match at any beta.
       The op bench prints ic1_ma.
     - project row ic1 (3.4 mA within 10%) at every corner
   * - R6
     - A planted Rset slip moves the model and the transistors together and
       moves neither IIP3 measurably.
     - medium
     - The first circuit fault doubles the mirror ratio and is caught by the
       power row. The model-moving fault first drew Cex at a quarter in the
       schematic and the layout script, caught by the s11 row at fast_hot
       only (-8.02 dB), with the model's own IIP3 2.5 dB lower at tt, not the
       12 dB of the hand estimate. The repaired circuit keeps S11 inside its
       row with that slip (-9.40 dB at worst), so cex_quarter stands in
       signoff/pending as a listed miss. A second fault leaves Cex out in
       both views: the model's b1 to e1 capacitance falls from 1.42 to
       0.06 pF and the s11 row misses at tt and fast_hot (-7.15 dB at worst).
       Neither model row catches either Cex slip, since the model follows
       the transistors.
     - faults mirror_ratio_doubled, cex_quarter (listed miss) and
       cex_missing; the Cex fault section of
       doc/records.rst and "Planted faults for the model and the kick row" in
       doc/failures.rst
   * - R7
     - An instance temperature on the source resistor may put it at 317 K, an
       error too small for a factor-of-2 test to see.
     - medium
     - The source resistor sits at the circuit temperature and the noise
       post script removes its density, 4 k T Rs, and adds it back at 290 K.
     - the pad tests in tests/test_noise.tcl at 27 and 70 C
   * - R8
     - The s11 row was expected to trip the tool's sign check on a negative
       maximum.
     - checked
     - None needed, because dB figures are exempt from that check.
     - none
   * - S1
     - Q3 sits at VCB = VBE4, about 0.77 V, while Q1 sits at 0.30 V.
       Avalanche there halves the net base current of Q3, so the base line
       drops less than the base feed of Q1 and Ic1 reads 3.02 mA at typical
       (op bench, schematic, doc/failures.rst).
     - medium
     - Q3 is cascoded by four unit HBTs whose bases hang on vcas, which puts
       Q3 at exactly the VCB of Q1 and tracks it over temperature. The mirror
       gains a vcas port.
     - project row ic1 at every corner
   * - S2
     - The ip sink shares the matched base line while its collector sits near
       1 V of VCB. Its avalanche current then flows out of the base line and
       Ic1 moves 8% between 2.35 and 2.65 V
       (op bench at 70 C, schematic).
     - medium
     - The ip sink takes its base from vbm, off the matched line. Its current
       is not critical.
     - project row ic1 over the supply box
   * - S3
     - The two-tone figure was read from 20 to 270 ns, before the response at
       the 8 MHz difference frequency had settled through Cin and Rb, and at
       the default reltol, whose numerical IM3 floor is of the same size. The
       first window read 4.04 dBm at tt where the steady state is near 3.2 dBm.
     - high
     - The deck runs at reltol 1e-5 with a 5 ps step to 770 ns. The post
       script reads the window from 270 to 520 ns and refuses the run when
       the window from 520 to 770 ns gives an IIP3 more than 0.2 dB away.
     - tests twotone-4.1 to 4.5 (an IM3 line that grows or falls between the
       windows); ``make convergence_sweep`` (doc/records.rst)
   * - S4
     - The VCB sweep ran at a fixed supply, so the VCE of the cascode fell one
       for one as VCB rose, and the sweep could not separate Q1 from Q2.
     - medium
     - The sweep holds the headroom from 0.30 V upward. The model splits the
       exponential, avalanche and Cbc terms over 0 to 1.5 V with the bias
       held, and puts the balance near 1.0 to 1.1 V, beyond the runaway of
       the transistors' bias, so 0.30 V stays.
     - ``make vcb_sweep`` and ``make model_vcb`` (doc/records.rst); the
       datasheet's IIP3 against VCB curve
   * - S5
     - At -20 dBm per tone the cascode VCE peaks at 2.23 V at tt, so a strong
       in-band pair drives Q2 past 2 V, the level that the specification
       holds at -30 dBm.
     - medium
     - No circuit change, because the rows hold at -30 dBm. The datasheet
       gives the VCE2 peak against tone power and the largest pair that keeps
       it under 2 V.
     - ``make blocker_sweep`` (doc/records.rst) and the blocker curve of the
       datasheet
   * - L1
     - Once a leaf has a layout key, its extraction is what every bench
       simulates, so a fault or sweep that edits only the schematic changes
       nothing.
     - high
     - The mirror fault patches the layout script with the same slip and
       rebuilds with ``make layout``. The sweeps pass --schematic.
     - the faults check of signoff/rolna.toml; the sweep records
   * - L2
     - MIMs larger than 5,625 um2 break the kit's MIM.g, Magic's generator
       clamps cap_cmim at 30 um a side, and rppd shorter than 0.5 um is
       clamped too, with only a message on stderr.
     - high
     - Cin is 16 units of 29 um, Cvcc 16 units of 20 um, Ccas and Cdamp 4
       units of 26 um each and Cf 4 units of 22.5 um. The short rppd are
       0.5 um long and wider for the same value (Re3 and Reg 4.16 um, Rep
       1.04 um). ``make layout`` fails on any clamp message.
     - DRC and LVS of signoff/rolna_core.toml
   * - L3
     - A layout fault planted without a rebuild runs on the clean GDS, and a
       rebuild on stale .mag files writes empty subcells.
     - medium
     - The layout fault has build = "make layout", which deletes
       build/layout first.
     - the faults check of signoff/rolna_core.toml
   * - L4
     - The kit's LU.b passes an N+ area that touches the 20 um zone of a tie
       at one end only.
     - medium
     - tools/rule_margins.py measures the farthest sampled point of every N+
       area from the nearest contacted tie, and the spacing beside wide lines
       on every metal tier. ``make rules`` runs it on the built cells.
     - tests rules-1.1 to 3.2 in tests/test_rules.tcl
   * - D1
     - The bias had a second stable state inside the box. At fast_hot, 2.65 V
       and 70 C, 50 uA into vbm for 1 us locked Ic1 at 49.3 mA with VCB of Q1
       near 0.95 V and vcas near 2.5 V. The base current of Q1, reversed by
       avalanche, flowed into vbm, which Q4 can only source, and lifted the
       base line that the ig sink shared with Q3.
     - high
     - vbm has a 200 uA sink (rppd 2 um by 28.8 um), the ig and ip sinks take
       their bases from a follower of their own, and a clamp row bounds vcas
       about 0.4 V above its set point (doc/failures.rst, "Second bias state
       at the top of the box").
     - project row kick at every corner, 2.35 and 2.65 V, 0 and 70 C; tests
       kick-3.1 and kick-3.2 (the locking case on the bias before and after
       its repair); fault base_line_sink_missing, planted against the kick
       row and a listed miss there, since the kick bench refuses the
       operating point that it leaves; the vcb row fails with it
   * - D2
     - Q4 (1.94 V), Qp (1.88 V), Qs (1.67 V) and Q2 (1.65 V) ran past the
       card's vce_max of 1.6 V at DC at fast_hot, 2.65 V and 70 C.
     - high
     - Diode-connected HBTs in the collectors of Q4, Q5, Qp and Qs, and Ld fed
       through Rld = 33 ohm from a decoupled vld, which takes 0.1 V off Q2.
     - project row vce_dc (largest DC VCE of every HBT, named by the op bench)
       at every corner over the box
   * - D3
     - The sp, noise and two-tone benches ran from an operating point that
       nothing checked, and the log reader cleared a singular-matrix warning
       once any later analysis completed a stepping.
     - medium
     - The three benches print Ic1 and VCB of their operating point and
       their post scripts refuse a run outside 3.06 to 3.74 mA or 0.15 to
       0.45 V. The reader clears a warning only inside its own analysis and
       resets at each plot. The model bench compares its operating point with
       the op bench's. On the repaired bias the warning came from a start at
       zero supply (doc/failures.rst, "Operating point missed by stepping").
     - tests ngspice_log-2.1 to 2.5 (a warning followed by a stepping of
       another analysis fails), sp-5 and sp-6, noise-4 and twotone-6 (the
       operating-point windows)
   * - D4
     - K and delta were read only to 20 GHz with coils of constant loss and
       no inductance in the ground, supply and e1 straps.
     - medium
     - The locked K row stays. A record gives mu from 0.1 to 60 GHz with
       coils whose loss grows with frequency and which self-resonate, and
       with the strap inductances estimated from their drawn size.
     - ``make stability`` (doc/records.rst)
   * - D5
     - The 17 collectors of Q2 shared a Metal2 line 1 um wide and 343 um long,
       tapped at one end.
     - medium
     - c2 is a plate on Metal5, TopMetal1 and TopMetal2 tapped from its
       middle, as e1 is. The own rule measurement checks the DC current of
       the c2, e1, x, vld, vcc and gnd straps against the kit's current
       density and prints the margin.
     - ``make rules``; tests rules-4.1 to 4.10
   * - D6
     - Records and curves had been made on trees with uncommitted changes.
     - medium
     - Every record is made again on a committed tree by ``make records``,
       and each names the commit it ran on.
     - the first lines of the files in doc/records/
   * - D7
     - The datasheet table judged the rows with its own reader of the limits.
     - medium
     - tools/datasheet_table.tcl takes each row's limit and status from the
       sign-off report and table and makes no judgement of its own.
     - tests datasheet_table-* in tests/test_datasheet_table.tcl
   * - D8
     - The wide S-parameter sweep was not checked for its span, an absent
       metal layer read as n/a, make passed with no configuration, and CI did
       not install tcllib.
     - low
     - Each now fails: the sp post refuses a sweep that does not run from 0.1
       to 20 GHz, the rule measurement refuses an absent or misnumbered metal
       layer, ``make signoff`` stops when signoff/ holds no configuration, and
       .ci/run installs tcllib when ``package require csv`` fails.
     - tests sp-4.1 to 4.5 (span), rules-5.1 and 5.2 (metal layers), make-1.1
       to 1.3 (configurations)
   * - D9
     - Words went beyond the runs in this table, doc/failures.rst, the README
       and the layout pictures.
     - low
     - Each was reworded to what the runs show.
     - reading
   * - H1
     - The model's upper IM3 side (2 f2 - f1) read IIP3 0.64 to 0.92 dB high
       at tt, while the lower side held within 0.04 dB.
     - medium
     - The model bench prints the upper-side difference, held by a project
       row of at most 0.5 dB at every corner. The term is not found: self-
       heating and the bias terminations are ruled out, and the model's
       linear collector-substrate charge of Q2 is one of at least two wrong
       terms.
     - project row model_iip3_upper, met at tt and fast_hot and open at
       slow_cold (-0.85 dB) after three attempts (doc/failures.rst)
   * - H2
     - Compression was not reported.
     - medium
     - A single-tone bench at 2.44 GHz gives the input and output 1 dB
       compression points at each corner, with VCE2 beside them.
     - ``make compression`` on commit 17fa19c (doc/records.rst, datasheet),
       at tt, slow_cold and fast_hot
   * - H3
     - The datasheet quoted S22 at 2.44 GHz only.
     - low
     - The datasheet gives the worst S22 over the band at each corner.
     - the datasheet's S-parameter table, from ``make datasheet_plots``
   * - H4
     - The two-tone post script interpolated ngspice's time points linearly,
       which read the upper side of a model run 0.09 dB low.
     - low
     - The output is resampled with even cubic interpolation.
     - test twotone-5.1, whose time steps follow the beat, so that straight
       pieces between them miss the known IM3 lines
   * - M1
     - An off state that grounds vcas lets x fall to ground, so Q2 carries the
       whole supply (2.65 V at fast_hot), and pulling vcas down kicks c2 to
       2.8 V through the current in Ld.
     - high
     - The amplifier, the mirror and the generator run from vccs, which a
       PMOS switch in rolna_ctrl cuts in off, so every HBT collector falls
       with it instead of being held. The supply is cut first while the bias
       still conducts, and the bias nets (vb1, the mirror's input irefm,
       vcas, ip, ig) are grounded about 0.4 us later, so Q1 pulls x and c2
       down with the supply and Ld's current is not broken.
     - project rows off_vce, off_absent_vce and noref_vce (DC VCE of every
       HBT), mode_*_vce (VCE peak through every change of mode)
   * - M2
     - A low-gain S21 of 0 to 6 dB cannot hold with VCE2 under 2 V at two
       tones of -10 dBm each, because Cs and Cp step the port voltage up to
       c2 whatever the gain step.
     - high
     - The low-gain S21 is -6 to -2 dB, a step of about 15 dB.
     - project rows low_s21 and low_vce
   * - M3
     - A gain step sized from the first-cut load, with a switch of a few
       ohms, adds 0.65 pF on c2 and drops the high-gain S21 to 9.8 dB.
     - medium
     - rolna_lowgain is a 480 um hv PMOS (about 17 ohm at ss, 70 C, 2.35 V)
       with a 9.5 um rppd in series across Ld, drain on c2, about 0.17 pF on
       c2 when off. Ld is tuned to 3.8 nH with the switch in place. Every
       high-gain bench runs with the switch on c2 and its control in place.
     - every row of the specification on the extracted core, and the project
       row s21_peak at tt
   * - M4
     - The vdd_lv row would read the mixer load's 0.3 mA.
     - medium
     - Every bench feeds the IP's vdd_lv pin from its own source, apart from
       the mixer load's, and reads only that current.
     - project rows lv_current_off, lv_current_high and lv_current_low
   * - M5
     - The row on VCE through a change of mode had no tone level, and high
       gain alone passes 2 V above about -27.5 dBm per tone.
     - medium
     - Changes of mode are judged with two tones at -30 dBm each; the strong
       pair belongs to the low-gain row.
     - project rows mode_wake_vce, mode_gain_vce, mode_off_vce,
       mode_wakelow_vce and mode_offlow_vce, and low_vce at -10 dBm
   * - E1
     - The output tank tuned below the band, so the slow_cold S21 sat 0.78 dB
       over its row, and the switch's capacitance would have failed it.
     - high
     - Ld is 3.8 nH with the switch in place, read on the extracted core. The
       sp bench prints the S21 peak from a 1.9 to 3.0 GHz sweep, and the
       extra decoupling on vld that the review suggests waits for the drawn
       mode blocks.
     - project row s21_peak at tt; row s21
   * - E2
     - Grounding vb1 and holding vcas cannot make the off state, because
       vcas is pulled down through several paths and the collector diodes
       hold nothing at zero current.
     - high
     - No HBT collector is held. The supply of every bias and amplifier
       collector is cut (M1), so the paths that sink a hold do not matter.
     - project rows off_current, off_vce and off_absent_vce
   * - E3
     - With the reference absent and enable high, Q2 sits at 2.46 V and Q4
       and Q5 at 2.35 V.
     - medium
     - A detector of the reference current on the iref pin holds the
       amplifier off while no reference flows, with the same switches as
       enable low.
     - project row noref_vce
   * - F1
     - A stiff vcas hold is sunk through the Q3 cascodes' base-collector
       junctions and the clamp string.
     - high
     - Nothing is held up in off, so no path sinks a hold. vcas is grounded
       with the supply cut.
     - project rows off_current and off_vce
   * - F2
     - Holds released by Ic1 lock the amplifier off when the reference comes
       late.
     - high
     - The holds follow enable and the reference detector, which reads the
       pin ahead of the mirror. In off the pin is steered through about
       12 kohm to ground, so it sits near 1.3 V when the reference flows and
       near 0 V without it (2 Mohm to ground), with hysteresis and a 0.3 us
       filter against the pin's dip when the pass switch closes.
     - project row late_reference (Ic1 within 2% after a reference 10 us
       late)
   * - F3
     - A peak read from a sweep of the band alone always lies in the band.
     - medium
     - The peak is read from 1.9 to 3.0 GHz in 2 MHz steps, and a maximum at
       either end is refused.
     - tests sp-* of the peak in tests/test_sp.tcl
   * - F4
     - The rows from RF transients would take far past 30 minutes over the
       box.
     - medium
     - They run at the three corners only, one short deck for each change of
       mode, with tones only from just before the edge.
     - the wall time of .ci/run
   * - F6
     - A 40 ohm shunt gives -0.5 dB, above the low-gain window.
     - low
     - The shunt is about 25 to 30 ohm in all, switch included.
     - project row low_s21

