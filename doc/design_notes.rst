Design notes
============

These notes keep the design tables of the amplifier and every design failure
met while it was built: what was seen, why, what was changed, and the run
that showed it. Runs are named by their command. Unless a note says
otherwise, every figure comes from the schematic (no layout is drawn yet) at
the corner named.

Each entry with a symptom, under "First cut" and "Redesign", counts as one
recorded attempt at the rows it names. Figures marked "block bench" come from development benches
of one block, with ideal DC bias voltages behind the cells' own feed
resistors, that are not kept in the project; you cannot repeat them from it,
and the whole-amplifier runs named beside them are the ones that count.

Quiescent densities
-------------------

A clamped common-base stage keeps a flat gain up to its knee only when its
quiescent emitter resistance kT/(qI) is about the same at every corner. At a
fixed 0.30 mA per emitter the output stage alone compressed softly at
slow_cold (gap 2.79 dB, block bench), and with the stack's density scaled
with absolute temperature the gap fell to 0.28 to 0.82 dB at every corner
(block bench). The stack and D3 therefore run at densities that rise with
temperature. The table gives every row's density at rest in place (first
level of ``signoff sim signoff/jelpa.toml psweep``; the fast_cold run of the
same design did not settle, see "Bias supply ringing within a level").

==========  ==========  ==========  ==========  ==========  ==========
corner      stack       D3          D2          D1          D0
            mA/emitter  mA/emitter  mA/emitter  mA/emitter  mA/emitter
==========  ==========  ==========  ==========  ==========  ==========
slow_cold   0.210       0.188       0.446       0.436       0.147
tt          0.250       0.230       0.565       0.556       0.155
slow_hot    0.295       0.287       0.675       0.661       0.154
fast_hot    0.298       0.283       0.723       0.718       0.164
==========  ==========  ==========  ==========  ==========  ==========

The bias cell makes the slope with an rsil reference resistor (tc1 of
3.1e-3 per K against 1.7e-4 for rppd) in the D1, D2, D3 and stack references, so the
reference drop grows faster than kT/q. It cannot give the fast process at
-20 C its extra 25%, because every reference tracks the HBT corner.

D1 and D2 run class A at about 0.56 mA per emitter at tt (5.6 and 11.3 mA a
side), with rsil references too, so that they keep room for the swing that
the stack's saturation asks of them. D0 runs class AB at about 0.15 mA per
emitter (0.62 mA a side): its gain rises toward Psat and makes up the
droop of the rows after it (see "Drivers in class A drooping before the
stack").

Interfaces
----------

Each interstage is a lowpass L-match (shunt capacitance at the driving
collector, mostly the device's own, a 1 pF DC block and a series inductor
toward the next emitter, a shunt inductor at that emitter as its DC return)
designed between the two impedances below. The table gives them in place,
per side at 135 GHz, as the psweep post reads them from the terminal straps
of the p side: the next emitter's resistance with its base network
(r_in_ROW_ohm) and the load line that the driving collector sees, the
parallel resistance of its network with the device's own capacitance taken
back out (load_line_ROW_ohm), at small signal and at the amplifier's oP1dB.
The load lines the plan asks for (R18, R24) are 240, 110, 55 and 30 ohm for
D0 to D3. Figures are schematic, from ``signoff sim signoff/jelpa.toml psweep``
at tt and slow_hot on the final circuits.

=========  ==========  =====================  =====================
corner     interface   next emitter (ohm),    load line seen (ohm),
                       small signal / oP1dB   small signal / oP1dB
=========  ==========  =====================  =====================
tt         pads, D0    47.2 / 36.0            50 source
tt         D0, D1      8.33 / 9.81            427 / 391
tt         D1, D2      4.27 / 4.89            194 / 171
tt         D2, D3      4.84 / 4.45            52.0 / 51.0
tt         D3, stack   5.37 / 4.95            29.0 / 25.1
tt         stack, up   37.8 / 36.1            34.4 / 32.7
tt         up, pads    50 load                82.3 / 82.3
slow_hot   pads, D0    59.5 / 45.5            50 source
slow_hot   D0, D1      13.6 / 15.2            377 / 344
slow_hot   D1, D2      5.76 / 6.63            177 / 155
slow_hot   D2, D3      5.59 / 5.27            48.2 / 46.2
slow_hot   D3, stack   6.51 / 6.12            29.0 / 25.8
slow_hot   stack, up   30.9 / 29.9            32.5 / 30.4
slow_hot   up, pads    50 load                76.5 / 76.5
=========  ==========  =====================  =====================

D0's load line stays high on purpose: D0 is the class-AB stage, and its gain
is the amplifier's margin at slow_hot. D1 sees 155 to 194 ohm against the
110 ohm of the plan; D2 is the row that compresses most at oP1dB at tt
(-1.25 dB against small signal) and at slow_hot (-1.37 dB); a
retune of D1's interstage toward 110 ohm (series inductor 28 or 32 pH with
14 or 19 fF of shunt capacitance), tried with D0 at 5 bias units, widened
the gap by 0.3 to 0.5 dB at tt and slow_hot and was not kept.

The source seen from the stack emitters is 4.78-5.60j ohm at tt and
4.46-3.36j ohm at slow_hot, only one times their input resistance, not the
three times that the plan asks (block bench). The upper collector sees
R_L^II of 82 ohm at tt and 77 ohm at slow_hot: a lower R_L^II than the plan's
115 ohm loses less in the output choke and gave both more gain and more
output power (122 down to 89 ohm at tt raised the stage's gain from 4.26 to
4.83 dB and its oP1dB from 13.78 to 15.46 dBm, block bench).

Base networks and their tolerance
---------------------------------

D0, D1 and D2 tie their p and n bases on the axis through 0.2 pH a side
(cell driver_tied), with a common leg of 40 ohm rsil and two 0.5 pF halves to
the plates. D3 keeps per-side 8 pF decaps whose plates meet on one node and
reach the two leads through a 10 ohm rsil. The stack ties its lower bases on
one node (two 1 pF decaps through 10 ohm each to the plates) and keeps the
upper bases apart, each with its own C_b of 43 fF on a 6 pH strap to the
stack ground.

The terminal K stays high even when a base network is taken far past its
estimate, so each tolerance below is the lead or strap at which a kick at
fast_cold (method=trap, 0.1 ps step, input off) first leaves a ring in the
last nanosecond (block benches).

==========================================  =================  ======================
network                                     estimate           quiet up to
==========================================  =================  ======================
D0 strap, per side                          0.2 pH             25 pH
D1 strap, per side                          0.2 pH             10 pH (rings at 15)
D2 strap, per side                          0.2 pH             4 pH (rings at 6)
D0 to D2 plate leads                        10 pH              400 pH
D3 strap between its plates                 under 1 pH         32 pH
D3 common-leg leads                         10 pH              1 nH
stack lower-base tie, per side              under 0.5 pH       5 pH (rings at 6)
stack lower decap leads (common mode)       10 pH              1 nH
C_b plate straps (tried with 44 fF)         6 pH               320 pH
==========================================  =================  ======================

Every tolerance covers twice its estimate. Inside the whole amplifier the
project's own bench quiet_internal kicks every interstage node in both modes
with every lead at twice its estimate (row quiet_internal).

First cut
---------

Bias start-up slower than the power-up bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After the 20 ns power-up of the quiescent bench, vb_drv1 read
   0.024 V and vb_low 0.216 V, and the output stage drew 2 uA at tt. The
   quiescent power read 6.5 mW, which would have passed its row on an
   amplifier that was off.
:Cause: Each follower loop's 2 pF compensation capacitor at the reference
   collector is charged by its 0.1 mA reference copy, which takes about 35 ns
   to reach two Vbe.
:Fix: The compensation capacitor is 0.1 pF (ccomp in cells/pa.sp). With
   0.2 pF the outputs still moved 3.4 mV (slow_cold) and 6.0 mV (slow_hot)
   over the last 5 ns. The quiescent bench also prints the output-stage
   current and the move of the bias outputs over the last 5 ns, and the
   project rows startup_current and startup_settled hold them, so that a bias
   that has not started fails. The step response of vb_low to a doubled
   reference current in the quiet bench rises without overshoot at tt.
:Run: ``signoff sim signoff/jelpa.toml quiescent --corner tt`` before and
   after (output current 0.002 mA, then 26.7 mA), and ``signoff run
   signoff/jelpa.toml`` with 0.2 pF (startup_settled 6.0 mV at slow_hot).

A pulse kick that never reached the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The quiet bench's post failed with the kick reaching the output at
   0.08 mV.
:Cause: A 3 ps rectangular pulse at the 50 ohm source puts little energy in
   the amplifier's band around 135 GHz.
:Fix: The differential and common-mode kicks are a burst of four periods at
   135 GHz. The reference step cannot reach the outputs at all, because
   match_out couples them through a small series capacitor, so the step is
   shown at vb_low (at least 5 mV within 0.5 ns) and its ring is read at the
   outputs like the others.
:Run: ``signoff sim signoff/jelpa.toml quiet --corner tt``.

Small-signal gain far under its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With first-guess interstage networks the whole amplifier gave
   -1.8 dB of S21 at tt. Tuning match_in and the two interstages before D3
   on S21 at tt and slow_hot together raised it to 10.8 dB at tt but only
   1.4 dB at slow_hot. Doubling D2 to two nx=4 devices a side (6 mA a side)
   and tuning again gave 13.3 dB at tt and 3.7 dB at slow_hot, against 9 dB
   at every corner. The budget of the plan is 25.1 dB at tt and 13.1 dB at
   slow_hot.
:Cause: Each CB stage with its Q = 15 network gives far less than its
   budgeted 7.5 to 8 dB, and every stage loses about 3.7 dB of MAG from tt
   to slow_hot (table below), so four stages lose about 10 dB together. The
   match_mid before the stack loses 1.5 to 2.7 dB against its 1.2 dB budget.
:Fix: None in the first cut. Rows gain and function stand in signoff/pending with their
   best figures. Note that part of the gain at tt and fast_cold comes from
   the lead inductance of the base decaps (next entry).
:Run: ``signoff sim signoff/jelpa.toml sparam --corner tt`` and
   ``--corner slow_hot`` on the first cut (gone with it); the one-stage MAG
   figures are in the MAG section.

Output stage compresses early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: On the output stage alone (D3, its interstage, the stack and
   match_out, ideal bias), oP1dB was 7.0 dBm at slow_hot, 8.7 dBm at
   slow_cold and 10.0 dBm at tt, and Psat minus oP1dB was 3.1 to 3.9 dB at
   every corner, against 10 dBm and 1.5 dB.
:Cause: The gain droops by about 0.05 dB per dB of drive from small signal
   on. The interstage turns D3's current drive into a source of only about
   2.5 ohm at the stack emitters, and the stack's input resistance rises about
   10% with drive because the 1.4 ohm of internal emitter resistance per side
   weakens the DC current clamp. Runs with self-heating off, or with the
   card's ikf four times larger, changed nothing.
:Fix: None in the first cut. Rows op1db, compression_gap and pae_op1db stand in
   signoff/pending.
:Run: the output-stage staircase of the first cut at five corners, in a
   block development bench that is not kept in the project, so its figures
   cannot be repeated from it; then ``signoff sim signoff/jelpa.toml psweep``
   on the whole first-cut amplifier (also gone with the first cut).

One-stage MAG and U
~~~~~~~~~~~~~~~~~~~

``make mag`` runs benches/mag.sp, one side of a stage with its emitter
current forced, its base held by an ideal decap and no lead inductance, at
tt and slow_hot. These are the figures that the gain budget rests on (R5 of
the design review).

.. list-table::
   :header-rows: 1

   * - stage
     - MAG at tt (dB)
     - U at tt (dB)
     - MAG at slow_hot (dB)
     - U at slow_hot (dB)
   * - D2 side, two nx=4 at 3 mA each
     - 9.96
     - 8.44
     - 6.39
     - 5.52
   * - stack lower side, two nx=10 at 6.5 mA each
     - 10.63
     - 8.53
     - 6.78
     - 5.66

Unstable with twice the estimated lead inductance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With every lead and ground-return inductance at twice its
   estimate, the differential K falls to -3.6 and \|Delta\| rises to 1.41 at
   fast_cold, and the output reflection gain reaches +6.3 dB. At the estimate
   K is 15.6 at fast_cold, and with the leads at zero the gain at fast_cold
   falls from 13.1 to 6.8 dB.
:Cause: The lower stack base decap (140 fF) is sized to resonate with the
   10 pH lead at 135 GHz. With 20 pH the base network is inductive and shows
   a negative resistance at the stack emitters. A 3 or 6 ohm damping resistor
   in series with that decap raised K only to -0.6 or 0.4, and a 60 fF decap
   made it stable (K 1.8) but dropped the gain at the estimate to 8.2 dB.
:Fix: None in the first cut. Rows stability_k_leads_doubled and
   stability_delta_leads_doubled stand in signoff/pending. A separate cut of
   the driver chain alone (match_in to D3, D1 two nx=2 and D2 two nx=4 a
   side, base decaps of 68 to 100 fF that stay capacitive) was stable with
   the leads at zero, the estimate and twice the estimate at every corner,
   but gave 8.1 dB up to the D3 emitters at tt against 12.3 dB budgeted, and
   its leads still added about 4 dB of that gain (5.9 dB with no lead). D1
   and D2 there drew 33 mW at tt, which would take the quiescent power past
   its 130 mW limit, so it was not taken in. The drawn stack
   must keep each base lead under its 10 pH estimate, and the base network
   must be designed to stay capacitive past it.
:Run: ``signoff sim signoff/jelpa.toml sparam_leads --corner fast_cold``
   on the first cut. The damping and decap variants and the separate
   driver-chain cut were edited copies of the first cut's deck and cells,
   which are not kept, so those figures cannot be repeated from the
   project.

Driver chain compresses before the output stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The whole amplifier reaches oP1dB of only 3.2 dBm at tt, with
   Psat minus oP1dB of 4.1 dB. Its gain droops from the first levels on, D2
   and D1 clamp to two or three times their quiescent current, and the
   output stage's current rises only from 27 to 38 mA.
:Cause: The interstages were tuned for small-signal gain, so D2 drives D3's
   low emitter impedance almost directly and runs out of current before D3
   drives the stack into its clamp. The first-cut post printed 4.6 mA per
   emitter for D1 at the top of the sweep, but it had counted D2 on half its
   emitters (design review, R19). D1's own peak was 2.76 mA at tt and
   3.64 mA at slow_hot, and D1 reached 2.3 V peak Vce.
:Fix: None in the first cut. D2 and D1 must be sized from the stack's input at Psat
   backwards, as D3 was, and the interstages tuned on large-signal gain.
   Rows op1db, compression_gap, pae_op1db, backoff_current,
   peak_current_per_emitter and peak_vce stand in signoff/pending.
:Run: ``signoff sim signoff/jelpa.toml psweep --corner tt`` (level table
   printed by ``make sweep``).

Mid-node split off at the oP1dB current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With equal 250 ohm divider resistors, vb_high sat at 2.171 V at tt
   and the DC Vce of the upper device was 124 mV under the lower one at
   oP1dB.
:Cause: The divider over two diodes gives vcc/2 + Vbe plus the drop of the
   diodes' base resistors, about 60 mV more than the stack needs once its
   15 mA quiescent current and the 700 ohm upper feed are counted.
:Fix: rtop = 297 ohm and rbottom = 203 ohm, which put vb_high at 2.112 V at
   tt and the imbalance at 15 mV. It is 48 mV at fast_hot, where the
   divider's vcc share of 0.41 tracks the supply less than the stack does,
   so row vce_imbalance stands in signoff/pending.
:Run: ``signoff sim signoff/jelpa.toml psweep --corner tt`` before and
   after, and ``signoff run signoff/jelpa.toml``.

Redesign
--------

Inductor DC resistance in the emitter returns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The inductor cell put its 135 GHz loss resistance in series at DC
   too, 3 to 9 ohm in every emitter return and 17 ohm in a 300 pH choke,
   and its Q was 1.5 at 13.5 GHz.
:Cause: A plain L with the series R that gives Q = 15 at 135 GHz.
:Fix: A skin-effect ladder (cells/inductor.sp) with 8 mohm per pH at DC, a
   loss that rises with the square root of frequency from 10 to 300 GHz and
   Q = 15 at 135 GHz. On the first-cut amplifier the tone gain at tt rose
   from 13.0 to 14.7 dB with the new cell alone.
:Run: ``signoff sim signoff/jelpa.toml inductor --corner tt`` (Q 15.0 at
   135 GHz, 8.0 mohm per pH, loss exponent 0.48 from 10 to 135 GHz and 0.43
   from 135 to 300 GHz) and ``signoff sim signoff/jelpa.toml tone --corner
   tt`` before and after.

Driver collectors loaded by their dropping resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The first redesigned front chain gave 4.2, 3.8 and 4.2 dB per
   stage at tt and about 1 dB at slow_hot (block bench).
:Cause: The dropping resistor sat right behind the choke and loaded each
   collector with about 725 ohm at 135 GHz.
:Fix: A 150 fF bypass at each choke top. The choke and the bypass resonate
   near 25 GHz, where the resistor damps them.
:Run: front-chain block bench, runs r1 and r2.

Common mode of D0 unstable with its leads doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Common-mode K of -3.7 at 117 GHz with D0's plate leads doubled
   (block bench).
:Cause: The tied base's common leg (1 pF with 6 ohm) is inductive above
   40 GHz.
:Fix: 40 ohm in the common leg. Common-mode K is 20 or more at every corner
   with the leads doubled.
:Run: front-chain block bench, sparams at every corner.

D3 gain lost in its base-decap resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: D3 with mid3 gave 3.0 dB at tt and 0.0 dB at slow_hot (block
   bench).
:Cause: With D3's two plates joined, each side's rdec lies in the
   differential base path of 40 emitters, and a 10 um rsil cannot go under
   its 0.9 ohm of contact resistance.
:Fix: The driver cell's wdec parameter. D3 uses 120 um, 0.15 ohm and 8 pF,
   which gave 4.35 dB at tt and 1.55 dB at slow_hot.
:Run: output-stage block bench, runs r26 to r29.

Soft compression of the output stage at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Gap of 2.79 dB at slow_cold for the output stage alone, with the
   stack at 0.30 mA per emitter. D3 and the stack each drooped about 0.5 dB
   before the knee.
:Cause: 0.30 mA per emitter is too dense at -20 C (see Quiescent densities).
:Fix: Densities that rise with temperature, 0.8 times the output stage's
   current at slow_cold gave a gap of 0.68 dB, and the final network 0.28 dB.
   In the bias cell the D3 and stack references use rsil.
:Run: output-stage block bench, runs r31, m01, m02, p01 and c06;
   ``signoff sim signoff/jelpa.toml quiescent`` at tt, slow_hot, slow_cold
   and fast_cold for the bias (stack at 0.253, 0.299, 0.214 and 0.217 mA
   per emitter).

Swing ratio spread by the cap corner of C_b
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Swing ratio of 0.83 at fast_hot and 1.33 at slow_cold with C_b of
   43 fF, and 0.73 at fast_cold at the lower cold density (block bench).
:Cause: C_b is a cap_cmim that the cap corners move by 10%, and the ratio
   moves about 0.05 per fF. At a low density the gain expands before the
   knee, so oP1dB lands past the point where the upper device saturates.
:Fix: C_b of 44 fF and R_L^II of about 80 ohm (series cap 21 fF). The block
   gave 0.88 to 1.15 over the corners with the fast_cold density 25% above
   the temperature rule, which the bias cannot give (see Quiescent
   densities).
:Run: output-stage block bench, runs d01, c01 to c06, p01.

vb_high tracking with a plain divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With a divider of supply share 0.5 over two diodes and a diode
   mimic of the upper feed, the upper minus lower Vce at 1.07 mA per emitter
   ranged from -54 mV (fast_hot) to +302 mV (slow_hot) (block bench).
:Cause: The stack's beta runs from about 230 to 1620 over the corners, so
   the drop on the 700 ohm upper feeds moves from 20 to 139 mV.
:Fix: The divider is the reference of a regulator whose load sense raises
   vb_high with the upper base current. In the amplifier the sense is
   40 ohm and the split is centred at the oP1dB current.
:Run: bias block bench at nine corners; ``signoff sim signoff/jelpa.toml
   psweep`` (row vce_imbalance).

Levels not settled in the power sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The psweep post failed its settling test at tt, slow_hot and
   slow_cold: the output power moved 0.053 to 0.075 dB between the halves of
   levels 14 to 17.
:Cause: Not heat (the same run with self-heating off failed the same way).
   The supply nodes were still recovering from the current step of the
   clamp: vcc_drv moved 2 to 4.5 mV and vcc_out 1.5 to 4.8 mV between the
   halves at slow_cold, through the 0.5 nH supply feed against 2 to 4 pF of
   damped decap.
:Fix: 10 pF behind 5 ohm in every interstage and 20 pF behind 5 ohm in
   match_out, and 10 pF behind 40 ohm on the node that feeds vb_high. A
   10 pF decap on every bias output was tried too, but it slowed the bias
   start-up past the 2 mV of row startup_settled (5.6 mV at tt), and the
   sweep settles without it.
:Run: ``signoff sim signoff/jelpa.toml psweep --corner slow_cold`` with the
   supply and bias nodes saved, then with the larger decaps (passes at tt,
   slow_hot and slow_cold); ``signoff run signoff/jelpa.toml`` with the
   bias decaps (startup_settled 5.6 mV at tt).

Gain drooping from small signal on in the whole amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Integrated, the chain's gain falls slowly from the smallest levels
   on, so the 1 dB point is reached 5.6 to 12.6 dB under Psat: at slow_cold
   oP1dB is 2.8 dBm while Psat is 15.4 dBm. The stage ledger at the 1 dB
   point shows every row some tenths of a dB under its small-signal gain
   (slow_hot: D0 -0.24, D1 -0.31, D2 -0.35, D3 -0.13, stack -0.22 dB), and
   the psweep post names D2 first in every run (-0.34 to -0.98 dB).
:Cause: Not found yet. It is not the interstage matching: every row's
   emitter resistance stays within a few percent up to the 1 dB point (D2
   7.16 ohm at small signal and 7.41 ohm at oP1dB at tt). What falls is each
   row's own collector-to-emitter terminal current ratio: at tt from small signal to oP1dB D0 2.11 to 2.07,
   D1 2.09 to 2.01, D2 1.72 to 1.68, D3 1.60 to 1.53 and the stack 1.60 to
   1.54, 0.2 to 0.4 dB each, while the DC current of each row rises with the
   clamp. Lowering D0 to D2 to 0.7 times their density at tt left the droop
   as it was (D2 -0.36 against -0.38 dB). The output stage alone, fed from
   the 2 x 50 ohm source through an L-match, stayed within 1 dB up to 14 to
   17 dBm (block bench), so the droop of each row adds up only in the
   five-row chain.
:Fix: None in that step; the cause is found in the next entry. This was
   the third recorded attempt at rows op1db, compression_gap and pae_op1db.
:Run: ``signoff sim signoff/jelpa.toml psweep`` at every corner (the post
   prints each row's ledger, current_ratio_ROW and r_in_ROW_ohm at small
   signal and at oP1dB), and the same at tt with the front densities
   lowered.

Drivers in class A drooping before the stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The droop of the entry above, found row by row. In the psweep
   record at tt the clamped rows (D3 and the stack) kept their power gain
   within 0.1 to 0.2 dB up to 14 dBm out while their DC current rose 2.5
   and 3.8 times; D0, D1 and D2 lost 0.64, 0.94 and 0.84 dB by then while
   their DC current rose only 1.5 to 2.2 times, and their input resistance
   rose where D3's and the stack's fell.
:Cause: D1 and D2 ran near class A at 0.32 and 0.26 mA per emitter, so the
   swing that the stack's saturation asks of them took their emitter current
   to a modulation index of one and past it well before Psat. Their clamp
   could not lift their current in time: the emitter returns (120 to 300 pH,
   1 to 2.4 ohm of metal) and the HBT's own emitter resistance (28.5 ohm per
   emitter) held the rectified DC back. Ruled out on variants of the tt
   record: the driver supply at 1.8 V, the base feeds at 20 ohm, the tied
   bases' common leg at 1 to 40 ohm (none moved a row's droop by more than
   0.05 dB), and a common-mode trap at 270 GHz on the driver emitters (0.2 dB
   worse than the same returns without it).
:Fix: D1 and D2 run class A at about 0.56 mA per emitter at tt (16 and 18
   bias units, see the next entry), with rsil references so that their
   density rises with temperature as their fT falls. The dropping resistors
   that feed D0's and D1's collectors went from 30 and 26 to 20 and 16 ohm,
   which raised Psat at slow_hot by 0.5 dB. Every driver's emitter returns
   to ground through 44 to 56 pH (0.35 to 0.45 ohm). D0 runs class AB at
   about 0.15 mA per emitter (3 units): its clamp lifts its current with
   the drive, so its gain rises by 1 to 1.5 dB toward Psat and makes up the
   droop of the rows after it. The stack's split was recentred for the
   higher oP1dB current (see "Stack split moved by the oP1dB current").
   This is the fourth recorded attempt at rows op1db, compression_gap and
   pae_op1db: the first two now meet at every corner, and pae_op1db at
   every corner but slow_hot (4.79%). A cost: \|Delta\| at 1 GHz rose from
   0.989 to 0.992 up to 0.998 (row stability_delta), because the input port
   is now almost lossless there (\|S11\| 0.998 at 1 GHz behind the 1 pF
   series caps, with D0's return at 0.45 ohm instead of 2.4 ohm; sparam at
   tt).
:Run: ``signoff sim signoff/jelpa.toml psweep --corner tt`` and copies of
   its deck with one change each (the variants above, the driver densities
   1.5 and 2.1 times, D0 at 5, 4 and 3 bias units); then
   the same bench at every corner for each step. Figures are in the table
   below and in the README.

Gain under 9 dB at slow HBTs with fast passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: After D0 moved to class AB, the crossing hbt_slow_passives_fast
   gave 8.27 dB of S21 and 7.93 dB of tone gain, under the specification's
   9 dB (it gave 9.66 and 9.18 dB before).
:Cause: At 0.15 mA per emitter D0's fT is low, and at slow HBTs and 85 C
   D0 gives only 0.5 dB at small signal (1.9 dB at tt).
:Fix: D3 at about 1.2 times its former density (r_drv3 546 ohm, 0.23 mA
   per emitter at tt, +0.66 dB at the crossing) and D1, D2 at 16 and 18 bias units (+0.44 dB): 9.37 dB of S21
   at the crossing, quiescent power 124 mW at tt. A retune of mid0 that
   raised D0's load line (series inductor 100 pH, 2 fF) gave 0.45 dB more
   at the crossing but widened the gap at slow_hot and slow_cold to 1.54
   and 1.64 dB, so it was not kept.
:Run: ``signoff sim sweeps/crossed.toml sparam --corner
   hbt_slow_passives_fast`` and ``tone`` on each variant, mid0 with series
   inductors of 90 to 125 pH and chokes of 200 to 400 pH;
   ``signoff sim signoff/jelpa.toml psweep`` at every corner;
   ``signoff sim signoff/jelpa.toml quiescent --corner tt``.

Bias supply ringing within a level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With D3 at its higher density the psweep at fast_cold failed its
   settling test: the bias supply current moved 1.44% between the halves of
   level 17. The planted mid-inductor fault failed the same test at
   fast_cold (1.09 to 1.18%).
:Cause: The bias supply current rang near 10 GHz for the whole 0.5 ns
   level (2.90 to 3.12 mA in 50 ps bins at level 17): the bias cell had no
   decap on its supply, so its own few hundred fF rang with the 0.5 nH
   supply feed whenever the stages' base currents stepped with the drive.
:Fix: 10 pF behind 5 ohm on the bias cell's supply, as in every
   interstage. Start-up still settles within 0.9 mV (row startup_settled).
:Run: ``signoff sim signoff/jelpa.toml psweep --corner fast_cold``, its
   record of i(vbias) averaged in 50 ps bins; ``signoff sim
   signoff/jelpa.toml quiescent`` at slow_cold and fast_cold with the decap.

PAE at oP1dB under 5% at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With every other large-signal row met, PAE at oP1dB read 4.79%
   at slow_hot (oP1dB 11.98 dBm, Psat 13.1 dBm, 290 mW of DC).
:Cause: At slow_hot the chain runs out of swing before the stack does: the
   12 and 8.4 ohm dropping resistors that feed D2's and D3's collectors
   took 0.25 to 0.3 V of their 1.45 V supply at oP1dB, so their collectors
   reached the knee first.
:Fix: 8 and 5 ohm. At slow_hot oP1dB rose to 12.48 dBm and Psat to
   13.49 dBm, and PAE at oP1dB to 5.20%, with the gap at 1.01 dB. The
   choke resonances that these resistors damp stay quiet (rows stability_k
   with the leads doubled and quiet_internal at fast_cold). This is the
   fifth recorded attempt at row pae_op1db.
:Run: ``signoff sim signoff/jelpa.toml psweep --corner slow_hot`` before
   and after; ``sparam_leads`` and ``quiet_internal`` at fast_cold.

Stack current under 15 mA at -20 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Project row startup_current reads 13.2 mA at slow_cold and
   13.4 mA at fast_cold against its 15 mA.
:Cause: The stack's density rises with temperature by design (see
   Quiescent densities), 0.21 mA per emitter at -20 C; the bias starts at
   every corner (row startup_settled).
:Fix: None kept. Half of the stack reference resistor in rppd instead of
   rsil gave 13.9 mA at slow_cold, 15.9 mA at tt and 16.7 mA at slow_hot
   (17.6 before): a density flat enough to give 15 mA at -20 C takes
   current from slow_hot, where PAE at oP1dB has 0.2% of margin, or adds
   to tt, where quiescent power is at its 125 mW target. Third attempt:
   the stack's rsil reference at 245 ohm instead of 210 ohm (density up
   about 15% at every temperature) gave 15.2 mA at slow_cold, but 18.2 mA
   and 130.6 mW at tt, over the specification's 130 mW (row
   quiescent_power); at 185 ohm the current falls (11.9 mA at slow_cold),
   as the reference's output is its Vbe plus its resistor's drop. With the
   locked quiescent_power row first, the row stands in signoff/pending.
:Run: ``signoff sim signoff/jelpa.toml quiescent`` at slow_cold, tt and
   slow_hot with the split reference; at slow_cold and tt with ``r_low``
   at 185 and 245 ohm in cells/pa.sp.

vb_high moving under overdrive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Project row bias_drift read 23.3 mV at slow_hot and 19.9 mV at
   tt (limit 20 mV): vb_high rose under 30 ns of drive at +10 dBm, while
   every other bias output moved under 2.3 mV.
:Cause: The vb_high regulator raises vb_high by three times the drop of
   rsense (40 ohm) as the upper base current grows; the redesigned drivers
   drive the stack harder at the top of the range, and the slow HBTs at
   85 C have the least beta.
:Fix: rsense at 30 ohm instead of 40 ohm: 16.1 mV at slow_hot. The
   stack's split at oP1dB (row vce_imbalance) moved by under 2 mV at
   slow_hot (97.8 to 99.5 mV) and improved at fast_cold (16.4 to 12.4 mV).
   rsense and the decap's damping resistor on h went to 8 um of width, the
   same resistance, so that their bodies keep the kit's 0.5 um least length.
:Run: ``signoff run signoff/jelpa.toml`` (bench overdrive at every corner);
   ``signoff sim signoff/jelpa.toml overdrive`` at slow_hot and tt and
   ``signoff sim signoff/jelpa.toml psweep`` at slow_hot and fast_cold with
   rsense at 30 ohm.

Stack split moved by the oP1dB current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With oP1dB now within 1 dB of Psat, row vce_imbalance read 47 to
   107 mV over the corners, against 30 mV.
:Cause: From rest to the new oP1dB the stack's current rises about five
   times. The upper Vbe rises about 70 mV (43 mV of kT/q ln 5 and 30 mV on
   its emitter resistance) and the upper base feeds drop 40 mV more, so the
   middle node falls about 110 mV; vb_high itself falls 16 mV, because the
   regulator's sense sees only the base current (tt, a probe copy of the
   psweep deck).
:Fix: vb_high raised by kT/q ln(45/6), 52 mV, with 45 emitters in the
   level shifter qa (was 6): 20 and 21 mV at the fast corners, 57 to 84 mV
   at tt and the slow corners. Upper base feeds of 250 ohm instead of
   700 ohm brought tt, slow_hot and slow_cold to 18, 23 and 38 mV, but the
   faster base-current steps left the vb_high loop unsettled at fast_cold
   (bias supply current moved 1.08% within a level) and cost 0.2 dB of
   gain, so the feeds stay at 700 ohm. The row stands in signoff/pending;
   a vb_high that follows the stack current, not its base current, is the
   next step.
:Run: ``signoff sim signoff/jelpa.toml psweep`` at every corner, with the
   level shifter at 1, 27 and 45 emitters and the feeds at 700, 350 and
   250 ohm.

Bias loops ringing after a load step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The new bench bias_step draws 10 uA from each bias output in
   turn, starting from the DC operating point. At tt the follower loops of
   vb_drv3 and vb_low rang with ring ratios of 0.37 and 0.36 (damping ratio
   about 0.3) at 100 to 150 MHz, 0.42 and 0.41 at fast_hot, and vb_high's
   regulator rang at about 40 MHz for more than 40 ns. A 300 ns copy of the
   quiescent bench at tt showed the same regulator after power-up: vb_high
   overshot to 2.26 V at 15 ns, fell to 2.10 V at 40 ns and settled at
   2.151 V only after about 100 ns, while the 20 ns power-up reads it at
   2.235 V. The stack's current followed, 15.7 mA at 20 ns and 14.97 mA
   settled.
:Cause: Each follower drives its stage's base network: D3's 8 pF base
   decaps behind 30 ohm and the stack's lower base decaps behind its 30 ohm
   feeds. The follower's output impedance, about 160 ohm from its 100 uA
   sink and the stage's base current and inductive above its base node's
   pole, makes with them a pole near 100 MHz inside a loop that crosses
   over higher, with 0.3 pF at the reference's collector. In the vb_high
   regulator the Miller zero (1 pF and 1k) sat far above its crossover.
:Fix: rzero of 10k instead of 1k puts the regulator's zero near 16 MHz:
   vb_high then settles without overshoot after a load step (ring ratio
   under 0.001 at tt and fast_hot). Its power-up is a slew, not the small-
   signal loop, and stays long: in the 300 ns copy vb_high overshoots to
   2.34 V at 10 ns and settles by about 80 ns, and the stack draws 15.8 mA
   at 20 ns against 14.97 mA settled, so row startup_current at tt holds
   only at 20 ns. For the follower loops three attempts,
   none kept: ccomp at 1 to 3 pF (ring ratios 0.03 to 0.06 at 3 pF, 0.10 to
   0.22 at 1 pF with the larger sinks below) slowed the bias's start so
   much that D3's and the stack's references had not started at 20 ns at
   slow_cold (to ground) or D3 had not settled at tt (to vcc, 102 mW);
   4 pF and 50 ohm at each output instead of 1 pF and 100 ohm rang more
   (0.44 for vb_drv3 at tt); follower sinks three times larger on vb_drv3
   and vb_low gave 0.26 and 0.25 at tt for 2.4 mW more at tt, over the
   quiescent-power target, and were not kept. Together, D3's base feed at
   100 ohm instead of 30 (0.42 to 0.23 for vb_drv3 alone at fast_hot),
   ccomp at 0.6 pF and vb_low's sink three times larger met 0.25 at
   fast_hot (0.246 for vb_drv3), but took quiescent power at tt to
   131.9 mW, over the specification's 130 mW, and at slow_cold left the
   stages short of their current at the end of the power-up (78 mW
   against 92.5 mW). Row bias_ring_ratio stands in
   signoff/pending; a start-up path that charges the reference collectors
   at power-up, so that a larger ccomp costs no start time, is the next
   step.
:Run: ``signoff sim signoff/jelpa.toml bias_step`` at tt and fast_hot with
   each variant (D3's feed is rfeed of xd3 in cells/pa.sp);
   ``signoff sim signoff/jelpa.toml quiescent`` at tt and slow_cold with
   each variant, and at tt on a copy whose power-up runs 300 ns.

Peak current and Vce through Psat
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: Project rows peak_current_per_emitter (limit 2.25 mA) and
   peak_vce (limit 2.0 V) are missed at every corner: 6.65 to 7.52 mA per
   emitter (slow_cold, fast_cold) and 2.29 to 3.08 V (slow_cold,
   fast_cold), read from the terminal straps up to the end of the Psat
   level (CI run of commit b0c129d). Per row at tt: D0 7.04 mA and 2.51 V,
   D1 5.01 mA and 2.42 V, D2 4.68 mA and 2.19 V, D3 3.63 mA and 1.79 V,
   the stack 4.67 mA and 2.27 V (lower) and 4.45 mA and 2.33 V (upper). At
   slow_hot the stack (2.92 mA, 1.76 V and 1.99 V) and D3 (2.19 mA,
   1.59 V) come closest.
:Cause: Three parts. (1) The collector terminal carries the device's own
   displacement current besides its transport current. An npn13G2 of
   nx=10 has about 27 fF at its collector (npn13G2 at 135 GHz, collector
   impedance table), 2.7 fF per emitter, which takes 2.3 mA per emitter
   for each volt of collector swing at 135 GHz; any swing above about 1 V
   passes 2.25 mA per emitter on that current alone, while the card's ikf
   bounds the transport current. (2) The clamped stack reaches its knee
   near oP1dB and swings to about twice its DC Vce less 0.35 V (design
   review, R23); at fast_cold, where the gain is highest, its lower and
   upper devices peak at 3.06 and 2.45 V. (3) D0,
   the class-AB input stage on 4 emitters a side, passes the input current
   itself; at the Psat level the drive lies 8 to 10 dB past the input
   1 dB point, and at slow_hot D0's own gain has fallen by about 4 dB.
:Fix: Three attempts, none kept beyond the second. The first is the first
   cut's entry "Driver chain compresses before the output stack". The
   second is the redesign to the plan's sizes: D3 on 40 emitters a side
   (R24), drivers sized backwards from the stack's drive with dropping
   resistors that hold their DC Vce down (R31); it brought D3 and the stack
   within the limits at slow_hot only. The third put the stack on 40
   emitters at each position instead of 30 (the networks as they are), at
   fast_cold: the stack's peak fell from 6.43 to 4.76 mA per emitter, in
   proportion to its emitters, but D0 to D3 stayed at 5.3 to 8.1 mA, the
   peak Vce rose to 3.28 V, the gap opened from 0.17 to 0.66 dB, and the
   larger upper base current left the bias supply unsettled within level
   13 (1.53%), so the bench failed; its figures were read from the record
   with the settling test off. Meeting 2.25 mA at the terminal would need
   a collector swing under about 1 V at every device, and the oP1dB rows
   need several volts across the stack; the locked rows come first. Both
   rows stand in signoff/pending with this analysis.
:Run: ``signoff sim signoff/jelpa.toml psweep`` at every corner (product);
   the same at fast_cold on a copy with ``m=4`` in the stack's four device
   lines of cells/stack.sp.

Planted mid-inductor fault not counted as caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the mid-node inductors ten times too large, the swing ratio
   read 0.83 (tt), 0.58 (slow_hot), 0.72 (slow_cold) and 0.74 (fast_hot),
   three corners out of its 0.8 to 1.25 window, but the faults check of
   ``signoff run`` reported that no item of spec:swing_ratio went from pass
   to fail.
:Cause: The faulted sweep at fast_cold failed its settling test (the bias
   supply's DC current moved 1.09% between the halves of level 18), and a
   row with a failed run counts as an error, not as a catch.
:Fix: The damped decap on the bias cell's supply (see "Bias supply ringing
   within a level") let the faulted sweep settle at fast_cold (swing ratio
   0.58), but only before D2's and D3's feeds went to 8 and 5 ohm. With
   them, the faulted runs give 0.76 at tt, 0.61 at fast_hot and 0.83 at
   slow_cold, while at fast_cold the bias supply current moves 1.03% within
   level 16 and at slow_hot the faulted sweep ends at 9.96 dBm of drive,
   short of 6 dB past its input 1 dB point (10.16 dBm). Third attempt: the
   staircase keeps its 20 levels of 2.35 dB but starts its large-signal
   part higher, so that it reaches further. Starting at -23 dBm (top at
   +17 dBm), all five faulted sweeps gave a value with rsense at 40 ohm,
   four of them out of the window (0.76 at tt, 0.72 at slow_hot, 0.83 at
   slow_cold, 0.61 at fast_hot, 0.57 at fast_cold), and the product kept
   every row; but in the whole CI run after the bias changes of "vb_high
   moving under overdrive" and "Bias loops ringing after a load step", the
   faulted sweeps at fast_hot and fast_cold stopped at the +17 dBm level
   (timestep too small in D0 and in the stack's reference). Starting at
   -27.5 dBm (top at +12.45 dBm, 9 dB or more past every corner's input
   1 dB point on the product), the faulted sweeps at slow_hot (0.72) and
   fast_hot (0.61) give a value, but at fast_cold the bias supply current
   moves 1.04% within level 15, as it did with rzero at 1k. The
   product's sweep at fast_cold moves 0.96% within a level there: the
   bias supply current rises for about 0.2 ns after each step of the
   drive and decays over the rest of the level, and a larger damping
   resistor on the bias supply decap (10 and 14 ohm instead of 5) made it
   worse (1.15 to 1.19%). Levels held 0.6 ns instead of 0.5 ns let every
   faulted sweep settle, four of them out of the window (0.75 at tt, 0.72
   at slow_hot, 0.83 at slow_cold, 0.61 at fast_hot, 0.56 at fast_cold),
   but the product's sweep at fast_cold then failed to settle (1.49%
   within level 16): its bias supply current rings near 2 GHz, about the
   resonance of the 0.5 nH supply feed with the bias's 10 pF decap, on top
   of the transient, and decaps of 30 and 100 pF behind 3 and 6 ohm made it
   worse (1.08 to 2.24%). The levels stay at 0.5 ns, and the fault stands in
   signoff/pending; a bias supply and bias loops that settle within a level
   are the next step. At slow_hot and
   fast_cold the product's rows moved by at most 0.03 dB, 0.03% and 0.01
   with the new staircase; peak_current_per_emitter and
   peak_vce are read at the Psat level. The overdrive bench stays at
   +10 dBm.
:Run: ``signoff run signoff/jelpa.toml`` (faults check, fault
   mid_inductor_ten_times); ``signoff sim signoff/jelpa.toml psweep`` at
   every corner on the product and on a copy with the patch applied, and at
   fast_cold with rdamp_vcc at 10 and 14 ohm, rzero at 1k, cdec_vcc
   at 30 and 100 pF, and levels of 0.6 ns.
:Fix (fifth attempt): The fault is aimed at row gain of the sparam bench,
   a short small-signal run that it moves far, in place of the staircase.
   With the patch applied, S21 reads 13.34 dB at tt and 5.74 dB at
   slow_hot (product 19.3 and 11.3 dB), so row gain goes from pass to fail
   at slow_hot. The settling of the product's own staircase at fast_cold
   is unchanged and stays a margin of its own (design review, R39).
:Run: ``signoff sim signoff/jelpa.toml sparam`` at tt and slow_hot on a
   copy with the patch applied; the faults check of ``signoff run``.

Overdrive bench run time
~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The overdrive bench (31.1 ns at a 0.3 ps step) took 20 to 30
   minutes at tt, slow_cold, fast_hot and fast_cold under CI load, against
   6.5 at slow_hot.
:Cause: ngspice's own counts (``rusage all``) on a 2.6 ns copy of the
   bench with the same step and drive, the last 1.5 ns driven at
   +10 dBm, show that the time goes into rejected time points and
   iterations, and that they follow how far D3 and the stack's lower
   device are driven into saturation at the bottom of their swing. At
   slow_hot the drive stays near the knee and the step stays at its
   0.3 ps bound. At the other corners the amplifier's higher gain puts the
   same drive 11 to 13 dB past its input 1 dB point. The collectors of D1,
   D3 and the lower device then fall to or below 0 V with their bases at
   about 0.8 V, and the steps shrink where they do (twice a period, once
   for each side).

   ==========  ========  ========  ==========  ========  ==============================
   corner      accepted  rejected  iterations  CPU (s)   least collector (V):
                                                         D1, D3, stack lower
   ==========  ========  ========  ==========  ========  ==============================
   slow_hot    8736      9         34227       34        0.09, 0.43, 0.32
   slow_cold   9318      651       59630       58        0.05, 0.18, 0.06
   tt          10553     2716      59555       53        -0.05, 0.01, -0.14
   fast_hot    11532     3130      69043       75        -0.14, -0.09, -0.33
   fast_cold   13261     4458      100935      92        -0.09, -0.21, -0.34
   ==========  ========  ========  ==========  ========  ==============================

   Two other causes were ruled out at tt and fast_cold. The 2f common mode
   on vb_low, which swings 0.33 V at tt and 0.76 V at fast_cold, is not it:
   a 10 pF ideal decap on vb_low flattened it and left 4180 rejected points
   at fast_cold (4458 without). Nor is the lower-base damping resistor
   (rlowdamp at 1 ohm: 2724 rejected at tt). Lowering the drive to +4 dBm
   left 2500 rejected points at tt, because the stages already saturate
   there.
:Fix: Not mended yet. The stiffness is the stack's and D3's
   hard saturation through Psat, the same swing that leaves peak_vce open
   (the lower device takes the larger share of the swing at the fast
   corners, where the swing ratio is 0.84 to 0.86). A drive set past each
   corner's own 1 dB point would shorten the runs but ease row bias_drift at
   the fast corners, and a larger step or a shorter record would change the
   figure, so neither was taken. The bench keeps minutes = 60. With C_b on
   its 6 pH strap the overdrive runs took 6 minutes at slow_hot and 10 to
   17 minutes at the other corners in the clean-clone CI run of 40c1a7f
   (9.5 and 17 to 29 before); the step counts were not taken again.
:Run: ``signoff sim`` of a 2.6 ns copy of benches/overdrive.sp with
   ``rusage all`` at every corner, and at tt and fast_cold with the
   variants named above (development copies, not kept in the project).

Crossed corners
---------------

The locked corners move process, supply and temperature together. The
shortest benches of the whole amplifier (quiescent, tone and sparam) were run
once at four crossings that the specification's ranges allow, with
``signoff sim sweeps/crossed.toml BENCH --corner CROSSING``, the runs that
``make crossed`` makes, outside sign-off. Figures are
schematic. The bias and its start-up come from the quiescent bench, and the
stability from sparam in both modes.

========================  ========  =====  =====  =====  ==========  =========  =====  =============
crossing                  process   vdd    vdrv   temp   quiescent   tone       S21    least K,
                                    (V)    (V)    (C)    power (mW)  gain (dB)  (dB)   largest \|D\|
========================  ========  =====  =====  =====  ==========  =========  =====  =============
slow_cold_high            ss        2.6    1.55   -20    102.0       16.8       17.1   8687, 0.998
fast_hot_low              ff        2.4    1.45   85     148.5       18.5       17.6   3796, 0.998
hbt_slow_passives_fast    ss, hbt   2.4    1.45   85     134.2       9.19       9.44   11460, 0.998
                          wcs,
                          res/cap
                          bcs
hbt_fast_passives_slow    ff, hbt   2.6    1.55   -20    111.1       24.4       23.6   1589, 0.998
                          bcs,
                          res/cap
                          wcs
========================  ========  =====  =====  =====  ==========  =========  =====  =============

Every block kept working at every crossing. The table comes from the final
circuits, with C_b of 43 fF on its 6 pH strap (one run of ``make
crossed``). The stack's quiescent current was 13.9 mA at
slow_cold_high, under the 15 mA of project row startup_current, for the
same reason as at slow_cold (the density falls with temperature by design).
The slow HBTs with fast passives at 85 C give the least gain, 9.19 dB of
tone gain and 9.44 dB of S21, only just over the specification's 9 dB: the
slow_hot corner of the limits file is not the worst case for gain. It was
9.24 dB with C_b of 44 fF on its 10 pH lead, 9.10 dB with the former feeds, 9.18 dB before D0 moved to class AB, and
7.93 dB right after (see "Gain under 9 dB at slow HBTs with fast passives").
This crossing is not a locked corner, so no row holds it, and the margin is
listed in signoff/pending. Quiescent power is only bounded at tt; the
crossings with hot, low-resistance references draw up to 149 mW.

Held (CW) bench
---------------

The psweep staircase holds each level for 0.5 ns, about a tenth of the
npn13G2 thermal time constant (about 5 ns), so its figures are staircase
figures. Bench cw judges the amplifier held. It runs the staircase first,
then holds five levels of available power from 1 dB under the staircase's
input 1 dB point to 2 dB over it, in steps of 0.75 dB, the first for 20 ns
and each next one for 5 ns. The held oP1dB is read against the staircase's
small-signal gain, and PAE and the supply currents there come from the held
record. Rows cw_op1db (at least 10 dBm) and cw_pae_op1db (at least 5%) read
it at slow_hot, where the staircase's figures are lowest.

The table gives both at their 1 dB points (schematic). The currents are the
DC of each supply: vout for the output stage, vdrive for the drivers and
vbias for the bias.

=============================  ==========  ==========  ==========  ==========
figure                         slow_hot    slow_hot    tt          tt
                               staircase   held        staircase   held
=============================  ==========  ==========  ==========  ==========
small-signal gain (dB)         10.74       10.74       19.62       19.62
input 1 dB point (dBm)         2.74        3.54        -2.15       -1.96
oP1dB (dBm)                    12.48       13.28       16.47       16.66
PAE at oP1dB (%)               5.19        5.85        11.26       11.48
DC power at oP1dB (mW)         302.8       324.3       385.1       397.5
output-stage supply (mA)       54.7        61.0        81.5        86.0
driver supply (mA)             113.3       117.2       116.5       117.0
bias supply (mA)               2.98        3.26        2.57        2.70
=============================  ==========  ==========  ==========  ==========

Held, the amplifier compresses later than in the staircase and draws more DC,
and its PAE at the 1 dB point is higher. At one held level the output and
the DC rise together and settle within about 15 ns. At slow_hot, from
0.77 dBm available, the output was 10.83 dBm after 1 ns and 11.84 dBm after
20 ns, while the output-stage current rose from 45.0 to 51.5 mA, the driver
supply from 96.7 to 100.8 mA and the bias supply from 2.74 to 3.02 mA. The
output moved 0.01 dB over the last 5 ns of the first level and at most
0.01 dB over the last nanosecond of each next level. A first run whose
levels lay 1 dB lower (from 2 dB under the staircase's point to 1 dB over
it) gave 13.29 dBm and 5.86% at slow_hot and 16.67 dBm and 11.52% at tt.

``make sweep-cw`` holds every level of the staircase at slow_hot, the first
for 20 ns and each next one for 5 ns. It gave an oP1dB of 13.24 dBm with a
PAE of 5.77% there, and a Psat of 13.72 dBm, so the gap is 0.48 dB against
the staircase's 1.06 dB. The held gain rises to 11.36 dB at -1.7 dBm
available, 0.62 dB over small signal, before it compresses. Its levels lie
2.35 dB apart, so read the 1 dB point from bench cw, whose levels lie
0.75 dB apart around it.

The figures of both runs depend on the largest time step of the transient,
which the held deck takes from benches/psweep.sp (0.2 ps on gear, about 37
steps a period, for the runs of this section; trap at 0.1 ps since "Gear
staircase unsettled at fast_cold with a shorter C_b strap"). The first 10 ns of the slow_hot held deck (1.77 dBm available)
gave 11.52, 12.46 and 12.84 dBm of output with a largest step of 0.3, 0.2
and 0.1 ps. The staircase with 0.1 ps gave a small-signal gain of 11.23 dB,
an oP1dB of 12.74 dBm and a PAE there of 5.52% at slow_hot (10.74 dB,
12.48 dBm and 5.19% with 0.2 ps), and 19.45 dB, 16.50 dBm and 11.40% at tt
(19.62 dB, 16.47 dBm and 11.26%), so its small-signal gain lies closer to
S21 (11.3 and 19.3 dB). These runs are the bench's own decks with only the
step changed, run by hand with ngspice. The staircase and the held levels
take the same step, but at slow_hot both read a few tenths of a dB low at
0.2 ps. The staircase takes about twice the CPU
time at 0.1 ps (363 against 186 s at slow_hot).

=========================================================  ============
run                                                        CPU (min)
=========================================================  ============
``signoff sim signoff/jelpa.toml cw --corner slow_hot``    14.4 to 17.6
``make cw-tt``                                             19.1 to 20.6
``make sweep-cw``                                          36.4
=========================================================  ============

The staircase takes 3 to 4 minutes of each run, and the held deck the rest.
Each range is two runs of the same bench on a shared machine under
different loads; they printed the same figures.
The held deck saves the ports, the supplies and the stack's nodes. The slow_hot decks print
"The temperature limiting function received NaN" once; the bench prints no
figure that is not finite. The held deck takes its integration method from
benches/psweep.sp. Gear was chosen first because SG13G2 transients can stop
with "timestep too small"; trap at 0.1 ps ran the staircase at every locked
corner and at the 24 crossings of ``make swing``, and the held deck at four
points, without a stop.

On the final circuit, with the drivers fed through 15, 4, 2 and 1 ohm
(see "Held ledger of the final circuit"), the clean-clone CI run of
f49b4e8 gave at slow_hot a held oP1dB of 14.03 dBm with a PAE of 6.41%
from 354.1 mW (output stage 67.7 mA, drivers 126.4 mA, bias 3.42 mA),
against the staircase's 13.37 dBm and 5.81% from 330.4 mW. The held 1 dB
point lies at 4.09 dBm available, and the held levels run from 2.45 to
5.45 dBm. ``make cw-tt`` on the same commit gave 16.68 dBm with a PAE of
11.46% from 400.6 mW at tt, against the staircase's 16.50 dBm and 11.25%.

Stack straps at the pa level
----------------------------

The stack is to be drawn, and a drawn cell holds no ideal element, so its
10 mohm terminal straps sit in cells/pa.sp on its ports. The stack brings out
every device terminal that a post reads, and pa.sp joins the ports through
the straps as follows (the n side mirrors the p side).

=====================  ==========  ====================  ================
strap                  stack port  pa net, device side   pa net, far side
=====================  ==========  ====================  ================
rstackemitterp         ep          lowep                 e4p
rstackcollectorp       cp          lowcp                 midp
rstackupperemitterp    ump         upep                  midp
rstackuppercollectorp  ucp         upcp                  colp
=====================  ==========  ====================  ================

The lower collectors and the upper emitters meet only at midp and midn, the
nodes that match_out's mid-node inductors see. The posts find a row either
from straps inside its cell (the drivers, which are not drawn) or from straps
in pa.sp that reach a device terminal through the cell's port. Such a strap
is named after its instance (r, the instance name without its x, the row
word, emitter or collector, the side), so the rows keep their names stack
and stack_upper, and the upper row stays last. pa.sp sets no parameter on
xstack. The stack keeps its estimated wire loads until it is drawn, now on
its ports, that is on the device side of the straps (the mid node's 4 fF on
the lower collectors). The straps therefore carry the wire loads' currents
too, as they will carry the extracted wiring's.

The table compares psweep, sparam and alpha at tt on the commit before the
move and after it, with the benches as they are and with psweep at
reltol=1e-4 (a copy of the deck, not kept).

===================================  ======  ======  ===========  ===========
figure (tt)                          before  after   before,      after,
                                                     reltol 1e-4  reltol 1e-4
===================================  ======  ======  ===========  ===========
op1db_dbm                            16.47   16.47   16.39        16.39
gap_db                               0.576   0.575   0.656        0.655
psat_dbm                             17.05   17.04   17.04        17.04
pae_op1db_pct                        11.26   11.27   11.33        11.33
pdc_op1db_mw                         385.1   385.0   374.8        374.9
swing_ratio                          1.123   1.123   1.115        1.115
vce_imbalance_v                      0.0415  0.0405  0.0448       0.0447
peak terminal current (mA/emitter)   7.04    7.44    6.40         6.40
peak transport current (mA/emitter)          6.11    5.11         5.11
current_ratio_stack_ss               1.599   1.676   1.599        1.676
current_ratio_stack_upper_ss         1.870   2.097   1.870        2.097
load_line_stack_upper_op1db_ohm      81.70   81.73   82.29        82.28
S21 (dB)                             19.28   19.28
alpha_simulated                      0.7719  0.7716
alpha_simulated_op1db                0.7758  0.7755
mid_node_load_ohm                    37.53   37.53
===================================  ======  ======  ===========  ===========

At reltol 1e-4 every figure agrees to three or four digits, except those
read from the stack's strap currents alone (its current ratios, its emitter
resistance at small signal, 5.52 against 5.55 ohm, and its terminal peaks).
Those moved because the straps now carry the wire loads' reactive currents,
and they return exactly when the loads are put back on their former nodes in
pa.sp. Powers, stage gains and load lines do not see a reactive current. At
the benches' default reltol of 1e-3 the large-signal figures of one and the
same circuit move with the order of the netlist: the copy with the wire
loads on their former nodes gave a gap of 0.615 dB, a Vce imbalance of 37 mV
and a terminal peak of 7.72 mA per emitter against 0.576 dB, 42 mV and 7.04
mA before the move. The top four levels lie within 0.01 dB of each other at
tt, so Psat fell on level 16, 17, 18 or 20 in these runs, and the class-AB
D0's instantaneous peak through Psat depends on the time points. The same
default tolerance reads op1db 0.08 dB high, the gap 0.08 dB low, the DC
power at oP1dB 10 mW high and D0's peak current 20% high against reltol
1e-4.

After the move the sweep runs and settles at the default tolerance at
slow_hot (op1db 12.48 dBm, gap 1.059 dB, PAE 5.19%, swing ratio 1.014),
slow_cold (14.75 dBm, 1.134 dB, 8.94%, 1.216) and fast_hot (17.59 dBm, 0.217
dB, 10.65%, 0.856), within 0.05 dB and 0.06 points of PAE of the figures as
built (CI run of 7254c2a). At fast_cold the staircase at the default
tolerance sits at the edge of two failures, and the order of the netlist
decides between them. The sweep before the move ran and settled (bias supply
current within 0.96% in every level, against the 1% test). After the move
the transient stopped at 8.6 ns, the start of level 18, with a timestep too
small in D1's p device. The copy with the wire loads on their former nodes
ran to the end but failed the settling test (1.02% within level 13). At
reltol 1e-4 the moved netlist runs and settles at fast_cold (op1db 17.45
dBm, gap 0.27 dB, PAE 11.81%, swing ratio 0.858, against 17.61 dBm, 0.17 dB,
11.85% and 0.844 before the move at the default tolerance). The psweep deck
keeps the default tolerance (see "Integration tolerance of the staircase"),
so its sweep at fast_cold fails on the moved netlist until the staircase's
top levels run robustly.

:Run: ``signoff sim signoff/jelpa.toml psweep --corner tt``, the same with
   ``alpha`` and ``sparam``, on the commit before the move and after it;
   ``signoff sim signoff/jelpa.toml psweep`` at every corner after the move;
   the same at tt and fast_cold on copies with ``reltol=1e-4`` added to the
   deck's ``.option`` line and on a copy with the wire loads on their former
   nodes.

Peak current from the transport current
---------------------------------------

Project row peak_current_per_emitter is held to the card's ikf per emitter
(2.25 mA), which bounds the transport current, so the psweep post reads each
device's transport current and not its collector terminal current. The
terminal current also carries the displacement current of the device's own
collector capacitance, which at 135 GHz is of the order of the transport
current itself. Power, DC current, stage gains and load lines stay on the
terminal straps.

The kit's npn13G2 wraps one VBIC device (level 9), not a HICUM device, and
ngspice reports no separate transfer current for it. Its [ic] is the
collector current of the junction model: the transfer current less the
base-collector junction currents (avalanche adds to it) and the parasitic
currents, with no charge current. For an instance with m copies it gives all
copies together (37.80 mA at m=3 against 12.60 mA for one, the same bias). A
device of nx=10 and m=3 at a fixed Vbe of 0.85 V with its collector swung
from 0.5 to 2.5 V keeps [ic] within 2% of its mean at 1 GHz, while at 135
GHz its terminal current differs from [ic] by up to 45 mA. psweep saves [ic]
of each row side's device (@q.xpa.xd0.xqp.qnpn13g2[ic] and xqn for D0, the
same in xd1 to xd3, @q.xpa.xstack.xlowp.qnpn13g2[ic], xlown, xupp and xupn
for the stack). These probes reach inside the cells, so the stack's vanish
once it is drawn. The post checks that each transport current carries its
row side's DC at rest within 2%, and prints the terminal peak beside the
transport peak (peak_terminal_current_per_emitter_ma and
peak_terminal_ma_per_emitter_ROW_SIDE).

The table gives the worse side of each row, transport current against
terminal current, in mA per emitter up to the end of the Psat level. The
default-tolerance figures at fast_cold come from the netlist before the
move of the stack's straps (the same circuit), because the moved netlist
stops there (see "Stack straps at the pa level").

===========  =============  =============  =============  =============
row          tt             tt,            fast_cold      fast_cold,
                            reltol 1e-4                   reltol 1e-4
===========  =============  =============  =============  =============
D0           6.11 / 7.44    5.11 / 6.40    6.51 / 7.52    6.44 / 7.43
D1           4.16 / 5.07    3.96 / 4.91    5.28 / 6.04    5.40 / 6.10
D2           3.91 / 4.71    3.81 / 4.63    5.15 / 5.70    5.10 / 5.68
D3           2.88 / 3.63    2.86 / 3.59    4.48 / 5.00    4.51 / 5.04
stack        3.70 / 4.76    3.75 / 4.90    5.29 / 6.52    5.43 / 6.81
stack_upper  3.42 / 4.73    3.41 / 4.74    4.59 / 5.48    4.59 / 5.77
===========  =============  =============  =============  =============

At the other corners after the move (default tolerance) the worst row is D0
again, at 5.77 mA per emitter at slow_hot (terminal 6.69), 5.27 mA at
slow_cold (6.65) and 5.75 mA at fast_hot (7.00). At slow_hot D3 (1.70 mA)
and the upper stack row (1.94 mA, 2.96 mA at its terminal) lie under the
limit. The transport peak is 10 to 28% under the terminal peak at tt and
fast_cold, and the row is still missed at every corner, by D0 at 5.1 to 6.5
mA per emitter. D0 is the class-AB input stage on 4 emitters a side, and at
the Psat level the drive lies 8 to 10 dB past the input 1 dB point (see
"Peak current and Vce through Psat"), so its transport current alone runs at
two to three times ikf. The row stays in signoff/pending.

:Run: ``signoff sim signoff/jelpa.toml psweep`` at every corner, at
   fast_cold also on the commit before the move with the new post and saves,
   and at tt and fast_cold on copies at reltol 1e-4; the device checks on a
   one-device deck with ``show``.

Integration tolerance of the staircase
--------------------------------------

The benches run at ngspice's default reltol of 1e-3. The staircase's
large-signal figures depend on it by more than some of the design's
margins. The table gives them at the default tolerance (tt and fast_cold
from the runs of "Stack straps at the pa level", the other corners from the
figures as built, CI run of 7254c2a) and at reltol 1e-4 and 1e-5 on copies
of the deck after the move.

==========  =======  ===========  ========  ========  ===========
corner      reltol   op1db (dBm)  gap (dB)  PAE (%)   swing ratio
==========  =======  ===========  ========  ========  ===========
tt          1e-3     16.47        0.575     11.27     1.123
tt          1e-4     16.39        0.655     11.33     1.115
slow_hot    1e-3     12.5         1.06      5.19      1.01
slow_hot    1e-4     12.96        0.835     5.60      1.037
slow_cold   1e-3     14.8         1.13      8.95      1.22
slow_cold   1e-4     15.11        0.864     9.38      1.255
slow_cold   1e-5     14.82        1.152     9.19      1.248
fast_hot    1e-3     17.6         0.218     10.7      0.856
fast_hot    1e-4     17.45        0.306     10.77     0.865
fast_cold   1e-3     17.61        0.170     11.85     0.844
fast_cold   1e-4     17.45        0.268     11.81     0.858
==========  =======  ===========  ========  ========  ===========

The figures do not settle monotonically as the tolerance tightens: at
slow_cold, reltol 1e-5 lies nearer the default than 1e-4 does. The staircase
therefore carries an integration uncertainty of 0.3 to 0.5 dB in op1db and
0.2 to 0.3 dB in the gap at the slow corners, 0.4 points of PAE at slow_hot,
and about 0.035 in the swing ratio at slow_cold, whose 1e-4 run lies outside
the 0.8 to 1.25 window (1.255). The tighter tolerance does not make the
transient robust either: the netlist before the move stopped at slow_cold at
reltol 1e-4 at 9.61 ns, in the last level, with a timestep too small in the
bias's xqt2. The deck keeps the default tolerance. Which tolerance the
staircase is judged at, and its settling and timestep margins at the top
levels, are open.

:Run: ``signoff sim signoff/jelpa.toml psweep`` at every corner on copies
   of the deck with ``reltol=1e-4`` added to its ``.option`` line, and at
   slow_cold with ``reltol=1e-5``.

Held ledger at slow_hot
-----------------------

The ledger below splits the amplifier's DC and RF power by device row at
the held 1 dB point at slow_hot, on the circuit of commit a199663
(schematic, held). It was made with a development held deck that is not
kept in the project: the supplies, reference current, 2 x 50 ohm source and
load of benches/psweep.sp around pa, driven at 1.3 dBm available for 20 ns,
then 2.1 dBm and 2.9 dBm for 7 ns each, with gear and a 0.3 ps largest step.
That step is the one of the former held deck. Bench cw takes the
staircase's 0.2 ps and reads the held figures about 1 dB higher (see "Held
(CW) bench"), so compare the ledger's held figures only with each other.
Each level is read over its last 1 ns (135 periods) from the same terminal
straps and nodes that the psweep post reads, plus each row's base node and
each device's thermal node. Compression is taken against the staircase's
small-signal gain (10.74 dB), and every figure is interpolated at 1 dB of
compression, which falls at 2.17 dBm available. A 7 ns level is 1.25
thermal time constants, so less than 0.2 K of each step's temperature rise
is still to come when a level is read.

The held 1 dB point lies at 11.82 dBm with a PAE of 4.69% from 290.1 mW
(output stage 128.3 mW, drivers 154.3 mW, bias 7.6 mW), against 12.48 dBm
and 5.19% on the staircase. The levels read 11.23 dBm at 4.36% (0.73 dB
compressed), 11.78 dBm at 4.67% (0.97 dB) and 12.22 dBm at 4.88% (1.32 dB).

In the table, supply DC is the row's collector DC current times its supply
at the bench source, so it includes its dropping resistor, choke and share
of the supply feed. Device DC is Vce Ic + Vbe Ib from the means at the
device terminals. RF powers are the fundamental into the emitter and out of
the collector, both sides. Dissipation is the mean of the instantaneous
power into the device's terminals, and the temperature rise is the mean of
the device's thermal node, at rest (the deck's operating point) and at the
held 1 dB point. The rise equals the dissipation per device times the
card's rth (1430 K/W for nx=10) within 5%.

==============  ======  ======  =====  =====  =====  ===========  ===========
row             supply  device  RF in  RF     gain   dissipated   rise (K),
                DC      DC      (mW)   out    (dB)   (mW)         rest /
                (mW)    (mW)           (mW)                       1 dB
==============  ======  ======  =====  =====  =====  ===========  ===========
D0              9.3     8.4     1.51   2.49   2.17   7.3          2.6 / 10.7
D1              24.2    20.0    1.50   5.05   5.27   16.4         11.9 / 11.5
D2              50.8    40.8    3.30   9.84   4.74   34.1         12.0 / 12.1
D3              70.0    57.3    7.73   12.70  2.15   51.3         5.4 / 9.0
stack lower     128.3   62.9    10.60  18.53  2.43   54.7         5.4 / 12.7
stack upper             64.0    15.99  19.93  0.96   57.1         4.7 / 13.3
bias            7.6
total           290.1           1.62   15.21
==============  ======  ======  =====  =====  =====  ===========  ===========

The stack's supply DC covers both of its rows. The networks between the
rows lose the following at the same point.

=====================  =========  ==========
network                lost (mW)  loss (dB)
=====================  =========  ==========
match_in, to D0        0.11       0.30
mid0, D0 to D1         0.99       2.20
mid1, D1 to D2         1.75       1.85
mid2, D2 to D3         2.11       1.05
mid3, D3 to stack      2.10       0.78
mid node, lower to up  2.54       0.64
match_out              4.72       1.17
=====================  =========  ==========

Three things stand out. The rows add RF power at 7 to 15% of their supply
DC: D3 and the output stage turn 70 and 128 mW into 5.0 and 9.3 mW of added
power, because at slow_hot a common-base row passes only about 0.6 of its
emitter's fundamental current to its load. The drivers lose 27.8 mW between
their supply and their terminals, mostly in the dropping resistors, and
those resistors also take the collectors' headroom (D1 reaches 0.41 V of
Vce at the held 1 dB point, D2 0.59 V, D3 0.66 V). The drive heats D0, D3
and the output stage by 3.6 to 8.6 K over their rest, while the class-A D1
and D2 stay at their rest temperature, so the staircase's 0.66 dB advantage
comes from the clamped rows and D0.

Each entry below is one attempt at the PAE margin at slow_hot, judged on
the staircase (``signoff sim signoff/jelpa.toml psweep --corner slow_hot``,
on a copy of the project with the one change) and, where it was run, on
the development held deck of the ledger, with its three levels moved up
with the staircase's input 1 dB point (1.5, 2.3 and 3.1 dBm available for
the first step, 2.1, 2.9 and 3.7 dBm for the later ones). The targets
for the schematic at slow_hot are a staircase PAE at oP1dB of at least 5.8%,
and a held oP1dB of at least 11 dBm with a held PAE there of at least 5.3%.
Before the first attempt the staircase gave 12.48 dBm at 5.19% from
302.8 mW and the held run 11.82 dBm at 4.69% from 290.1 mW.

Class-A current of D1 and D2 cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: D1 and D2 take 75 mW of supply DC at the held 1 dB point for
   10.1 mW of added RF power (ledger above).
:Cause: Both run class A, so their DC does not fall with the drive.
:Fix: None kept. D1 and D2 at 12 and 14 bias units instead of 16 and 18
   saved 18 mW at the staircase's oP1dB, but the small-signal gain at
   slow_hot fell from 10.74 to 9.21 dB, because their gain there rises
   with their density. The staircase gave 12.07 dBm at 4.69% from
   284.7 mW: the lower oP1dB and the larger input power cost more than the
   DC saved. No held run was made.
:Run: the staircase at slow_hot with ``m=12`` and ``m=14`` in the D1 and D2
   reference mirrors of cells/bias.sp.

Higher load line for D3
~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: D3 turns 70 mW of supply DC into 5.0 mW of added RF power at the
   held 1 dB point, with 0.6 V of its 1.19 V of Vce unused by the swing.
:Cause: D3 sees a 25.5 ohm load line, so it delivers its power as current.
:Fix: None kept. The series inductor of mid3 at 16 pH instead of 12.1 pH
   raised D3's load line to 37.6 ohm, but D3's gain at oP1dB fell from
   2.08 to 1.54 dB and the small-signal gain to 9.80 dB. The staircase gave
   11.90 dBm at 4.51% from 296.9 mW. The collector's own output resistance
   at 135 GHz (about 35 ohm for 40 emitters at slow_hot, see npn13G2 at
   135 GHz, "Common-base ports at 135 GHz") lies beside the load, so a
   higher load line sends more of D3's current into the device. No held run
   was made.
:Run: the staircase at slow_hot with ``lseries=16p`` on xmid3 in
   cells/pa.sp.

Driver headroom taken by the dropping resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: At the held 1 dB point D1's Vce reaches 0.41 V, D2's 0.59 V and
   D3's 0.66 V, while the output stage still has room, and the drivers lose
   27.8 mW between their supply and their terminals.
:Cause: The 16, 8 and 5 ohm resistors that feed D1, D2 and D3 drop 0.12 to
   0.14 V of the 1.45 V supply at the held 1 dB point, and D1 and D2, the
   rows that droop first, run out of swing before their current.
:Fix: D1, D2 and D3 fed through 4, 2 and 1 ohm (each drops under 40 mV at
   oP1dB). D0 keeps 20 ohm, because it draws only a few mA and lower values
   raise its peak Vce through Psat (2.34 to 2.51 V with 5 ohm at slow_hot)
   for 0.05 points of PAE. The feed resistors only have to damp the chokes'
   25 GHz resonance with their bypass caps: with every lead doubled the
   least K at fast_cold was 615 and the largest \|Delta\| 0.998 (its 1 GHz
   value, as before), and quiet_internal at fast_cold rang 0.143 mV, the
   same as before the change. The table gives the steps at slow_hot. The
   gap closed from 1.06 to 0.89 dB, and the small-signal gain rose from
   10.74 to 10.96 dB.
:Run: the staircase at slow_hot for each step; the held deck for three of
   them; ``sparam_leads`` and ``quiet_internal`` at fast_cold on the 5, 4,
   2 and 1 ohm step and ``quiet_internal`` at fast_cold before the change.

==============  =========  ========  ========  =========  ========  ========
feeds, D0 to    staircase  PAE (%)   DC (mW)   held       PAE (%)   DC (mW)
D3 (ohm)        oP1dB                          oP1dB
                (dBm)                          (dBm)
==============  =========  ========  ========  =========  ========  ========
20, 16, 8, 5    12.48      5.19      302.8     11.82      4.69      290.1
20, 16, 5, 3    12.74      5.42      309.9     12.14      4.91      298.3
20, 16, 3, 1.5  12.89      5.54      314.0
20, 8, 5, 3     13.02      5.59      319.5
10, 8, 3, 1.5   13.24      5.73      326.1
5, 4, 2, 1      13.44      5.85      333.4     13.08      5.57      328.2
20, 4, 2, 1     13.34      5.81      329.1     12.94      5.48      322.9
==============  =========  ========  ========  =========  ========  ========

With 20, 4, 2 and 1 ohm the held 1 dB point lies at 2.98 dBm delivered. D1,
D2 and D3 now lose 2.2, 5.9 and 7.9 mW between supply and terminals (4.2,
10.0 and 12.7 mW before), the output stage delivers 25.8 mW at the upper
collectors (19.9 mW before), and every row but D0 runs 1 to 2 K warmer.

Stack split centred at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the drivers' new feeds the stack's DC split at oP1dB is
   133 mV off centre at slow_hot (row vce_imbalance), the upper device
   having the larger Vce.
:Cause: See "Stack split moved by the oP1dB current": the stack's current
   at oP1dB is now higher still.
:Fix: None kept. vb_high raised about 32 mV by 15 copies of the level
   shifter's nx=9 device instead of 5, and about 32 mV more by a divider of
   4.07k over 4.73k instead of 4.4k over 4.4k, centred the split at slow_hot
   (68 mV, then 3 mV). The staircase gave 13.47 dBm at 5.95% from
   331.1 mW, and the held run 13.04 dBm at 5.59% from 324.6 mW, 0.11
   points over the same feeds without it. At fast_hot the same change put
   the split 108 mV off centre (10 mV without it) and the swing ratio at
   0.806 against its 0.8 limit, and the sweep at fast_cold failed its
   settling test (1.03%), so it was not kept. A vb_high that follows
   the stack current, not its base current, remains the lever for this
   split.
:Run: the staircase at slow_hot with ``m_offset=15`` and with the divider
   as well, and at fast_hot and fast_cold with both; the held deck with
   both.

Bias supply unsettled at fast_cold after the feed change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With the drivers' new feeds the psweep post at fast_cold failed
   its settling test: the bias supply current moved 1.00% within level 13
   (0.96% before the change).
:Cause: At every step of the drive the bias supply current rises by up to
   20% within 0.2 ns and falls back over the rest of the 0.5 ns level (read
   in bins of three periods from the record), and it is still falling at
   the end of the level. The bias cell's supply decap, 10 pF behind 5 ohm
   against the 0.5 nH feed, sets how fast it falls.
:Fix: 3 ohm instead of 5 ohm behind the bias cell's 10 pF supply decap.
   The largest move within a level at fast_cold is then 0.91% (level 18),
   and 0.88% at level 13. 7 ohm gave 1.09%.
:Run: ``signoff sim signoff/jelpa.toml psweep --corner fast_cold`` with
   rdamp_vcc of 3, 5 and 7 ohm, each record's bias supply current read per
   level and in bins of three periods.

vb_drv3 ringing more with D3's new feed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With D3 fed through 1 ohm, project row bias_ring_ratio read
   0.432 at fast_hot (vb_drv3) against 0.423 before, and 0.375 at tt
   against 0.374.
:Cause: The ring ratio of vb_drv3 rises steadily as D3's feed falls: 0.423,
   0.427, 0.429 and 0.432 at fast_hot with 5, 3, 2 and 1 ohm. The bias
   supply's 3 ohm damping leaves it at 0.423.
:Fix: D3's base feeds (rfeed of xd3) at 34 ohm instead of 30 ohm, the
   lever of "Bias loops ringing after a load step": 0.419 at fast_hot
   (0.407 with 38 ohm). The feed's RC with D3's 8 pF decap grows, so the
   psweep at fast_cold was run again: its largest move within a level is
   0.90% with 34 ohm and 0.95% with 38 ohm, so 34 ohm is kept.
:Run: ``signoff sim signoff/jelpa.toml bias_step --corner fast_hot`` on the
   circuit before the feed change, with only the bias supply's damping
   changed, and with D3 fed through 1, 2 and 3 ohm and based through 30,
   34 and 38 ohm; ``psweep --corner fast_cold`` with 34 and 38 ohm.

PAE at its target's edge after D3's base feed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With D3 based through 34 ohm the staircase at slow_hot read
   5.799% at oP1dB (5.807% with 30 ohm), under the 5.8% target.
:Cause: D0 still drops 70 mV in its 20 ohm feed at oP1dB and reaches
   0.47 V of Vce at the held 1 dB point.
:Fix: D0 fed through 15 ohm: 13.37 dBm at 5.81% from 330.3 mW on the
   staircase. With 10 ohm the staircase gave 5.83% at slow_hot and the
   held run 13.02 dBm at 5.53%, but the sweep at fast_hot stopped at
   8.1 ns with timestep too small in D1, overdriven at the top of the
   sweep, so 10 ohm was not kept. D0's peak Vce through Psat at slow_hot
   rose from 2.34 to 2.40 V with 15 ohm (project row peak_vce, open).
:Run: the staircase at slow_hot and fast_hot with ``rdrop=15`` on xmid0,
   and at slow_hot, fast_cold, fast_hot, tt and slow_cold with
   ``rdrop=10``; the held deck at slow_hot with 10 ohm.

Held ledger of the final circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the feeds at 15, 4, 2 and 1 ohm, D3 based through 34 ohm and the bias
supply damped with 3 ohm, the same held deck (2.1, 2.9 and 3.7 dBm
available, compression against the staircase's 10.95 dB) puts the held
1 dB point at 12.97 dBm with a PAE of 5.49% from 323.9 mW (output stage
146.6 mW, drivers 169.4 mW, bias 7.9 mW), at 3.12 dBm available. The
staircase gives 13.37 dBm at 5.81% from 330.3 mW. The ledger at the held
1 dB point, in the columns of the first table (the temperatures at rest
come from the operating point of the step with D0 fed through 10 ohm):

==============  ======  ======  =====  =====  =====  ===========  ===========
row             supply  device  RF in  RF     gain   dissipated   rise (K),
                DC      DC      (mW)   out    (dB)   (mW)         rest /
                (mW)    (mW)           (mW)                       1 dB
==============  ======  ======  =====  =====  =====  ===========  ===========
D0              10.5    9.5     1.88   3.11   2.19   8.2          2.6 / 11.9
D1              25.9    23.7    1.87   6.47   5.40   19.0         13.1 / 13.3
D2              54.8    48.9    4.24   12.56  4.72   40.4         13.3 / 14.2
D3              78.1    70.2    9.86   16.75  2.30   61.8         5.7 / 10.9
stack lower     146.6   70.7    13.99  23.89  2.32   60.4         5.4 / 13.9
stack upper             74.1    20.64  25.95  0.99   65.0         4.7 / 15.2
bias            7.9
total           323.9           2.01   19.81
==============  ======  ======  =====  =====  =====  ===========  ===========

The networks lose what they lost before in dB (mid0 2.22, mid1 1.84, mid2
1.06, mid3 0.78, mid node 0.64, match_out 1.17 dB). The PAE came from the
drivers' headroom: the held 1 dB point lies 1.15 dB higher for 12% more
DC.

Figures after the drivers' feed change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drivers are fed through 15, 4, 2 and 1 ohm, D3 is based through 34 ohm
and the bias supply decap is damped with 3 ohm. The table gives the locked
rows of the benches that these changes can move, from ``signoff sim
signoff/jelpa.toml BENCH --corner CORNER`` on that circuit (schematic, C_b
of 44 fF on its 10 pH lead, the staircase on gear at 0.2 ps). The figures of
the final circuit are under "Swing split over the supply and temperature
ranges".

=========================  ======  ========  =========  ========  =========  ===============
row                        tt      slow_hot  slow_cold  fast_hot  fast_cold  limit
=========================  ======  ========  =========  ========  =========  ===============
S21 (dB)                   19.36   11.49     16.52      18.36     20.27      at least 9
least K                    5760    9847      8273       3378      2263       over 1
largest \|Delta\|          0.998   0.998     0.998      0.998     0.998      under 1
tone gain (dB)             19.60   10.91     16.08      19.20     21.16      at least 9
oP1dB (dBm)                16.50   13.37     14.97      17.59     17.60      at least 10
gap (dB)                   0.62    0.90      1.10       0.24      0.14       at most 1.5
PAE at oP1dB (%)           11.25   5.81      9.13       10.59     11.85      at least 5
back-off current ratio     0.364   0.505     0.421      0.343     0.340      at most 0.85
swing ratio                1.121   1.038     1.222      0.853     0.848      0.8 to 1.25
=========================  ======  ========  =========  ========  =========  ===============

Quiescent power is 126.4 mW at tt (124.5 mW before), and the start-up
rows read as before (15.9 mA at tt, 13.1 mA at slow_cold and 13.7 mA at
fast_cold, settled within 1.05 mV). The quiet ring is 0.0083 to 0.022 mV at
tt, slow_hot, slow_cold and fast_cold (at fast_hot 0.017 mV with D0 fed
through 20 ohm, the only step not run again), quiet_internal rings
0.139 mV at fast_cold, and with every lead doubled the least K is 1819 at
slow_hot and 611 at fast_cold. bias_ring_ratio reads 0.364 at tt and 0.419
at fast_hot (0.374 and 0.423 before). The psweep at fast_cold settles, but only
just: its bias supply current moves at most 0.97% within a level
(level 18), against the test's 1% and 0.96% before these changes. At slow_hot
the held 1 dB point lies at 12.97 dBm with a PAE of 5.49% from 323.9 mW.

The changes cost some of the project's open rows, which stay in
signoff/pending:

- vce_imbalance: 135 mV at slow_hot (95 mV before), 81 mV at slow_cold,
  41 mV at tt, met at the fast corners. The stack's current at oP1dB is
  higher again, see "Stack split centred at slow_hot".
- peak_current_per_emitter and peak_vce through Psat: 5.96 to 7.94 mA per
  emitter and 2.40 to 3.02 V (6.65 to 7.52 mA and 2.29 to 3.08 V before),
  because the drivers now swing further at the Psat level.
- bias_drift: 17.1 mV at slow_hot with D0 fed through 10 ohm (limit 20 mV,
  about 14 mV before), because the drivers drive the stack harder at
  +10 dBm and the upper base current lifts vb_high.

Swing split over the supply and temperature ranges
--------------------------------------------------

The locked corners move process, supply and temperature together, so the
swing split is also read at every crossing of the output-stage supply (2.4
and 2.6 V), the driver supply (1.45 and 1.55 V) and the temperature range
(-20 and 85 C) with the slow, typical and fast process (``make swing``,
configuration sweeps/swing.toml, 24 staircases), and held at the slow
process and -20 C at both ends of the output-stage supply (``make
swing-held``). The held bench reads the ratio from the stack's nodes at its
held 1 dB point.

=======  ========  ===========  ===========  ===========  ===========  ========  =======  ==============
process  temp (C)  vcc_out (V)  vcc_drv (V)  swing ratio  oP1dB (dBm)  gap (dB)  PAE (%)  imbalance (mV)
=======  ========  ===========  ===========  ===========  ===========  ========  =======  ==============
slow     -20       2.4          1.45         1.057        14.59        1.30      9.02     70
slow     -20       2.4          1.55         1.060        14.62        1.31      8.81     71
slow     -20       2.6          1.45         1.057        15.16        1.42      9.48     63
slow     -20       2.6          1.55         1.057        15.22        1.47      9.28     64
slow     85        2.4          1.45         0.951        13.45        0.86      6.14     140
slow     85        2.4          1.55         0.964        13.70        0.87      6.10     155
slow     85        2.6          1.45         0.963        13.98        0.96      6.58     130
slow     85        2.6          1.55         0.985        14.33        0.90      6.64     149
typical  -20       2.4          1.45         1.015        15.87        0.61      11.21    18
typical  -20       2.4          1.55         1.015        15.88        0.60      10.89    16
typical  -20       2.6          1.45         1.009        16.64        0.57      11.71    13
typical  -20       2.6          1.55         1.010        16.63        0.56      11.38    15
typical  85        2.4          1.45         1.000        15.57        0.54      9.15     63
typical  85        2.4          1.55         1.001        15.59        0.59      8.83     68
typical  85        2.6          1.45         0.998        16.36        0.46      9.86     45
typical  85        2.6          1.55         0.997        16.41        0.50      9.56     46
fast     -20       2.4          1.45         0.855        16.43        0.10      9.67     15
fast     -20       2.4          1.55         unsettled
fast     -20       2.6          1.45         0.840        17.13        0.11      9.90     28
fast     -20       2.6          1.55         0.843        17.14        0.10      9.61     26
fast     85        2.4          1.45         0.865        16.50        0.16      9.02     11
fast     85        2.4          1.55         0.865        16.49        0.17      8.73     5
fast     85        2.6          1.45         0.851        17.28        0.10      9.48     9
fast     85        2.6          1.55         0.847        17.28        0.11      9.22     24
=======  ========  ===========  ===========  ===========  ===========  ========  =======  ==============

At 23 of the 24 crossings the ratio lies within 0.840 and 1.060. At the
fast process, -20 C, 2.4 V and 1.55 V the staircase fails its settling
test at level 16, past Psat (D3's DC current moves 1.01% between the halves
of the window), so the sweep gives no figure there; read from the same
record with the settling test left out, its ratio is 0.858 and its oP1dB
16.40 dBm (a diagnostic reading, not a sweep figure). The circuit before
the C_b strap failed the same test at three of the four fast -20 C
crossings on the same deck (the bias supply current moved 1.00 to 1.01% at
levels 13 to 18), and settled only at fast_cold. The gap reaches 1.47 dB
at the slow process, -20 C, 2.6 V and 1.55 V.

The held bench (``make swing-held``) reads the ratio at the held 1 dB point
at the slow process and -20 C with 1.45 V on the drivers. The same bench was
also run once at fast_cold, where the ratio is lowest
(``signoff sim sweeps/swing.toml cw --corner fast --at temp=-20 --at
vdd=2.6 --at vdrv=1.55``):

=============  =============  =========  ==========  =========  ==========  ===========
process,       vcc_out (V)    held       staircase   held       held PAE    circuit
temp                          ratio      ratio       oP1dB      (%)
                                                     (dBm)
=============  =============  =========  ==========  =========  ==========  ===========
slow, -20 C    2.4            1.098      1.057       15.26      9.82        final
slow, -20 C    2.6            1.101      1.057       15.98      10.48       final
fast, -20 C    2.6            0.825      0.843       17.26      10.12       final
slow, -20 C    2.4            1.227      1.244       15.59      10.12       before
slow, -20 C    2.6            1.251      1.266       16.30      10.82       before
=============  =============  =========  ==========  =========  ==========  ===========

"Before" is the circuit with C_b of 44 fF on its 10 pH lead, on the same
decks. Held, the final circuit's ratio rises from 1.01 at the first level
to 1.10 at the 1 dB point. Bench cw at slow_hot reads a held oP1dB of
14.08 dBm with a PAE of 6.66% and a held ratio of 0.945.

Figures of the final circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

C_b is 43 fF on its 6 pH strap and the staircase runs on trap at a 0.1 ps
largest step. The table gives the locked rows of the benches that the strap
can move, from ``signoff sim signoff/jelpa.toml BENCH --corner CORNER`` on
that circuit (schematic). The staircase rows in brackets are the circuit
before the strap (C_b of 44 fF on its 10 pH lead) on the same deck.

=====================  ===============  ===============  ===============  ===============  ===============  ===========
row                    tt               slow_hot         slow_cold        fast_hot         fast_cold        limit
=====================  ===============  ===============  ===============  ===============  ===============  ===========
S21 (dB)               19.11            11.59            16.59            17.78            19.64            at least 9
least K                5977             11640            8922             3483             2371             over 1
largest \|Delta\|      0.998            0.998            0.998            0.998            0.998            under 1
tone gain (dB)         19.46            11.08            16.23            18.69            20.59            at least 9
oP1dB (dBm)            16.21 (16.56)    13.45 (13.63)    14.59 (14.89)    17.28 (17.62)    17.14 (17.57)    at least 10
gap (dB)               0.54 (0.56)      0.86 (0.91)      1.30 (1.26)      0.11 (0.18)      0.10 (0.15)      at most 1.5
PAE at oP1dB (%)       10.59 (11.41)    6.14 (6.26)      9.02 (9.27)      9.22 (10.30)     9.61 (11.22)     at least 5
back-off current       0.358 (0.363)    0.492 (0.498)    0.404 (0.410)    0.343 (0.348)    0.330 (0.353)    at most 0.85
swing ratio            1.013 (1.088)    0.951 (1.073)    1.057 (1.244)    0.847 (0.820)    0.843 (0.793)    0.8 to 1.25
vce_imbalance (mV)     25 (22)          140 (141)        70 (72)          24 (13)          26 (28)          at most 30
=====================  ===============  ===============  ===============  ===============  ===============  ===========

The strap costs 0.18 to 0.43 dB of oP1dB and 0.1 to 1.6 points of PAE at
oP1dB, most at the fast corners. Its smaller effective C_b (about 53 fF
against 64 fF) raises R_L^I from 32 to 38 ohm at tt, so the lower device
takes a larger share of the swing. With every lead doubled the least
K is 653 at fast_cold, quiet_internal rings at most 0.146 mV (fast_hot), and
alpha_simulated reads 0.74 to 0.80. Row bias_drift reads 11.3 to 16.6 mV
against its 20 mV, up from 2.0 and 6.7 mV at fast_cold and fast_hot
(clean-clone CI runs of 40c1a7f and f49b4e8), and the quiescent and
start-up rows read as before.

Swing ratio over 1.25 at the slow process and -20 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The staircase integrated with trap at a 0.1 ps largest step read
   a swing ratio of 1.266 at the slow process, -20 C, 2.6 V and 1.45 V, and
   0.793 at fast_cold (0.5 ohm supply feeds). With every supply fed through
   0.1 ohm the slow process at -20 C read 1.260 to 1.289 at all four supply
   ends. The held bench read 1.251 at the slow process,
   -20 C, 2.6 V and 1.45 V. The gear staircase at 0.2 ps had read 1.222 at
   slow_cold and 0.848 at fast_cold.
:Cause: C_b and its 10 pH lead resonate near 240 GHz, so the lead magnifies
   C_b's 10% cap corner in the effective base capacitance by
   1 / (1 - w^2 L C_b), 1.46 at 135 GHz. The split follows C_b: with the
   output-stage and driver supplies fed through 0.1 ohm, 10% more C_b alone
   took the ratio at typical from 1.099 to 1.248, and at the slow process,
   -20 C, 2.6 V and 1.45 V, C_b of 40 fF (the wcs corner taken back out)
   read 1.11 against 1.289. The cap corner is therefore nearly all of the
   spread, 0.79 to 1.29 against a window of 0.8 to 1.25. At the slow
   process and -20 C the lower device then reaches its knee before oP1dB
   and its swing stops growing.
:Fix: Each C_b plate reaches the stack ground through its own strap of
   about 12 um (6 pH, magnification 1.23), and C_b is 43 fF. The staircase
   reads 0.843 (fast_cold) to 1.057 (slow_cold) at the locked corners, and
   0.840 to 1.060 at the 23 crossings whose sweep settles. The psweep deck,
   and the held deck made from it, integrate with trap at a 0.1 ps largest
   step (see "Gear staircase unsettled at fast_cold with a shorter C_b
   strap").
:Run: the staircase deck with trap at 0.1 ps at the slow process and -20 C
   at the four supply ends and at fast_cold, with ``cb=40f`` and
   ``cb=48.4f`` on copies; the held bench at the slow process, -20 C, 2.6 V
   and 1.45 V; ``make swing`` and ``make swing-held`` on the final circuit.

Feedback capacitor from each upper collector to its base
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: The spread of the split over the cap corner (above).
:Cause: C_b, a cap_cmim, weighs the upper base against the device's own
   junction capacitances, which do not follow the MIM corner.
:Fix: None kept. A cap_cmim C_f from each upper collector to its base, in
   parallel with C_mu, was meant to make the split a ratio of two MIMs. With
   C_f of 30 fF and C_b of 60 fF (output-stage and driver supplies through
   0.1 ohm), both scaled by 1.1 moved the ratio at typical by only 0.016 (1.010 to 1.026), but the output was detuned: gain
   17.53 dB and PAE at oP1dB 8.7% against 19.45 dB and 11.5%. With the
   output choke retuned for the added capacitance (19 pH instead of 26 pH)
   the gain came back to 18.62 dB, and the sensitivity with it: 1.193 to
   1.374. C_f of 15 fF with C_b of 52 fF and a 21.5 pH choke moved from
   1.109 to 1.277.
:Run: the staircase with trap at 0.1 ps at typical on copies with xcfp and
   xcfn added to cells/stack.sp, each pair of caps at its value and at 1.1
   times it.

C_b strap of 2 to 4 pH
~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With each C_b plate on a 2 to 3 pH strap the split met its
   window with room (0.881 at fast_cold to 1.071 at slow_cold with 3 pH and
   50 fF, 0.904 to 1.141 at the fast and slow process at -20 C with 2 pH and
   56 fF), but row vce_imbalance read 84 mV at fast_cold and 61 mV at
   fast_hot, where the circuit before held 28 mV at fast_cold on the same
   deck.
:Cause: The middle node sits higher at oP1dB. At fast_cold with 2 pH and
   56 fF the lower device kept 1.304 V of DC Vce at the level past the 1 dB
   point against 1.280 V before, and the upper 1.224 V against 1.251 V. The
   fast corners' 1 dB point lies within 0.1 dB of Psat, where the split
   moves fastest with the drive.
:Fix: None kept. A 6 pH strap with C_b of 43 fF keeps the fast corners'
   swing ratio near 0.85 and the imbalance there at 24 to 26 mV.
:Run: the staircase with trap at 0.1 ps at every locked corner with 3 pH
   and 50 fF, and at fast_cold and at the slow process, -20 C, 2.6 V and
   1.45 V with 2 pH (56 and 58.9 fF) and 6 pH (43 and 46 fF).

Gear staircase unsettled at fast_cold with a shorter C_b strap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With any C_b strap of 2 to 6 pH, the gear staircase at 0.2 ps
   failed its settling test at fast_cold at level 13, the level past the
   1 dB point: the bias supply current moved 1.01 to 1.23% between the
   halves of the window, and in some runs the stack's current 1.00 to
   1.06%. The circuit before passed at 0.97%.
:Cause: The supply current rings with the 0.5 nH bench feed after every
   level's edge, and the stack's current still creeps up through the level
   as its clamp lifts it. Both sit at the 1% edge at fast_cold, and gear at
   0.2 ps is not converged in the step (signoff/pending, transient_step).
   The same circuits settle on trap at 0.1 ps. A larger or smaller bias
   supply decap (20 or 30 pF behind 2 or 3 ohm, 5 pF behind 5 ohm) rang
   more, 1.7 to 4.9%, and 4 to 12 ohm of damping on the 10 pF left 1.04 to
   1.31%.
:Fix: benches/psweep.sp integrates with trap at a 0.1 ps largest step, as
   the swing split needs, and the held bench takes the same from it. At
   slow_cold, halving the step to 0.05 ps left the ratio at 1.057 and
   moved the gap by 0.012 dB.
:Run: ``signoff sim signoff/jelpa.toml psweep --corner fast_cold`` on copies
   with each strap, C_b and bias supply decap above; the same deck with a
   0.05 ps step at slow_cold.

Stiff supplies and the settling test at fast -20 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Symptom: With every supply fed through 0.1 ohm instead of 0.5 ohm, the
   staircase on trap at 0.1 ps failed its settling test at the fast process
   and -20 C at all four supply ends (bias supply up to 1.30%, D3 up to
   1.08%, at levels 16 to 18), on the circuit before the C_b strap. With the
   bias feed back at 0.5 ohm it still failed (bias supply 1.01 to 1.13%, D3
   1.04 to 1.06%).
:Cause: The 0.5 ohm feeds add damping to the ringing of the supplies after
   each level's edge (see "Bias supply ringing within a level").
:Fix: None. The decks keep 0.5 ohm feeds. At the slow process, where the
   ratio is highest, the stiff supplies settle and read the final circuit's
   ratio 0.016 higher: 1.073 and 1.072 at -20 C and 2.6 V with 1.45 and
   1.55 V on the drivers (1.057 through 0.5 ohm), with gaps of 1.41 and
   1.44 dB.
:Run: the staircase deck on trap at 0.1 ps with 0.1 ohm feeds at the slow
   and fast process and -20 C at the four supply ends (circuit before the
   strap), and at the slow process, -20 C and 2.6 V (final circuit).
