Design review
=============

The plan of JELPA was reviewed before design work by reading and hand
calculation, and reviewed a second time later. No circuit was simulated in
either review. The findings of the second review were then each checked by
the shortest simulation that shows them, named in its row. Each finding below has its failing case, its severity, the fix
taken into the design, and the test or run that covers it. Where the covering
run does not exist yet, the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A stack designed for the 55 nm alpha of 0.71 spreads to 0.60 at
       slow_hot and 0.80 at fast_cold, so the swing ratio reads 0.71 and 1.25
       and no single R_L^II fits both corners.
     - serious
     - The stack is designed for alpha of 0.85 or more at tt (small C_b
       against C_pi, low r_b), and R_L^II is set from the middle of alpha at
       slow_hot and fast_cold.
     - Benches alpha and psweep at every corner; row swing_ratio.
   * - R2
     - The 60 and 170 ohm load line at 2.4 V gives about 9 dBm oP1dB at the
       pads once the knee, the DC drops and the output network's loss are
       counted.
     - serious
     - R_L^II of about 75 ohm per side, about 20 emitters at each stack
       position, emitter inductor DC resistance of 2 ohm or less, Psat
       budgeted at the pads.
     - psweep prints Pout at the collectors and at the pads; rows op1db and
       compression_gap.
   * - R3
     - The stack emitter sits at +I R, not below ground, and a mid-node split
       centred at the quiescent current leaves the lower device 0.14 to
       0.18 V short once clamping doubles the current, which costs 1.1 to
       1.6 dB of Psat.
     - serious
     - The split is centred at the oP1dB current.
     - psweep prints vce_imbalance_v at oP1dB; project row vce_imbalance.
   * - R4
     - match_out must resonate the upper collector capacitance as well as
       transform, so it loses 1.3 to 2 dB rather than 0.6, and each
       interstage into a CB emitter loses 0.9 to 1.6 dB.
     - serious
     - Every network is budgeted as (node Q + network Q) / 15 from its real
       terminations.
     - Rows gain and op1db. A separate loss run of match_out comes later.
   * - R5
     - A CB stage loses about 3 dB of MAG from tt to slow_hot, so two drivers
       and the stack give about 6.6 dB at slow_hot against the 9 dB limit.
     - serious
     - Three CB driver stages, each budgeted 1 dB under its slow_hot MAG.
     - ``make mag`` (one-stage MAG and U of a driver stage and the stack at tt
       and slow_hot, recorded in the design notes); rows gain and
       gain_mismatch.
   * - R6
     - Devices sized for the output current exceed the card's ikf of 2.25 mA
       per emitter, because the lower device carries I_out / alpha and its
       clamped peak is twice that.
     - serious
     - Every device is sized for at most 2.25 mA per emitter at its
       instantaneous peak through Psat.
     - psweep prints peak_current_per_emitter_ma; project row
       peak_current_per_emitter.
   * - R7
     - The last driver at 1.45 V and 7 mA gives about 3.8 mW a side, 0 to
       1 dB short of the stack's drive at oP1dB, so the driver compresses
       first and sets oP1dB and the gap.
     - serious
     - D3 is sized backwards from the stack's input at Psat plus 1 dB at
       slow_hot, with 2 dB to spare.
     - Rows op1db and compression_gap. The model bench's driver-chain run,
       which prints D3's Psat, comes with the model.
   * - R8
     - At fast_hot a driver's avalanche current exceeds its base current, and
       a follower that can only source lets the base rise until the stage
       runs away.
     - serious
     - A sink of about 100 uA on every follower output; corner fast_hot.
     - Bench overdrive at every corner; project row bias_drift.
   * - R9
     - 20 pH in a CB base shows at the emitter as about -7.6 ohm at 135 GHz,
       more than the emitter's +4.7 ohm, and no stability run contained any
       base or ground-return inductance.
     - serious
     - Estimated lead and ground-return inductances from the floorplan sketch
       in pa, outside the drawn cells.
     - sparam with the estimates at every corner; ``make stability-sweep``.
   * - R10
     - Under gear a growing 135 GHz mode is damped numerically once the step
       grows, and an antiphase kick leaves common-mode and bias-loop modes
       unexcited, so the quiet row can pass over an oscillator.
     - serious
     - quiet runs with method=trap and a 0.1 ps step after three kicks
       (a differential and a common-mode burst at 135 GHz, and a doubled
       reference current) and fails when a kick shows under 5 mV. The
       outputs are AC-coupled far above the bias loops' band, so the
       reference step is shown at vb_low.
     - tests/test_quiet_alpha_stability.py (a growing tank must read loud, a
       decaying one quiet, a weak kick must fail); row quiet.
   * - R11
     - The 0.5 nH, 0.5 ohm supply feed rings for 2 ns against an undamped
       on-chip decap, longer than a sweep level, leaving 12 to 15% error on
       the DC current and 0.2 to 0.4 dB on Psat.
     - serious
     - A damping resistor in every on-chip supply decap, DC currents read at
       the chokes, and a settling test on every level.
     - tests/test_tones.py (a drifting record, a ringing supply and a window
       on an edge must fail). An ascending against descending sweep comes
       later.
   * - R12
     - The CI run was about 66 CPU-minutes, over the 30-minute aim on two
       cores.
     - minor
     - 0.5 ns levels, faults aimed at short benches, CI prints its total time.
     - .ci/run prints the total time. A run pinned to two cores comes later.
   * - R13
     - Drawn cells are simulated from their extracted layout, so a patch to a
       drawn cell's schematic never reaches the simulation, and crossed base
       feeds from one net are the same graph, so LVS would match.
     - serious
     - Circuit faults go in undrawn cells, and the layout fault is a strap
       joining the two upper bases.
     - The faults of ``signoff run``. Not built yet, so on the pending list.
   * - R14
     - \|Ic / Ie\| of the upper device reads 0.76 to 0.81 even with r_b = 0,
       because it counts the displacement current through C_b that the
       mid-node inductor resonates, and an R_L^II from it gives a swing ratio
       of 1.6 to 1.8.
     - serious
     - Simulated alpha is the load current over the upper emitter current in
       phase with the mid-node voltage.
     - tests/test_quiet_alpha_stability.py (phasors of known alpha); bench
       alpha.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Estimated inductances placed only on shared nodes (ground, vb_low) are
       virtual grounds for the differential mode, so a lead of about 10 pH
       from each lower base, which adds about -3.4 ohm to an emitter input of
       about 4 ohm, appears in no bench. The amplifier could oscillate while
       K, \|Delta\| and quiet all pass.
     - serious
     - Every base decap and every C_b has its ground plate on its own cell
       port. pa joins each plate to its stage ground through its own lead
       inductance, so each base sees its lead in both modes. The case held:
       at twice the estimate the amplifier is unstable at fast_cold (K -3.6),
       which is still open.
     - Every bench of pa; project rows stability_k_leads_doubled and
       stability_delta_leads_doubled at twice the estimate (on the pending
       list); ``make stability-sweep``.
   * - S2
     - A follower cannot make the 2.2 V that vb_high needs from 2.4 V at
       slow_cold, and a divider over one diode does not track, so the lower
       Vce falls about 0.08 V short at slow_cold and oP1dB drops near
       9.9 dBm. The signed imbalance row passes a large negative imbalance.
     - serious
     - vb_high comes from a divider of 297 and 203 ohm over two series
       diode-connected HBTs, which gives about vcc/2 + Vbe, and the imbalance
       row holds the magnitude. The imbalance is 15 mV at tt and 48 mV at
       fast_hot, which is still open.
     - Project row vce_imbalance on the magnitude at every corner.
   * - S3
     - D3 at 1.45 to 1.55 V swings 0.8 V peak and reaches 2.2 to 2.3 V
       collector-emitter, past the card's valid 2.0 V, and no row limits peak
       Vce, so every row can pass on currents the model does not support.
     - serious
     - D3 is designed for a lower load resistance and more current, with
       about 0.5 V of swing, and a project row holds every HBT's peak Vce
       through Psat. The row still fails at the top of the sweep, which is
       still open.
     - psweep prints peak_vce_v through Psat; project row peak_vce at every
       corner.

Review of the first cut
-----------------------

The first cut, working at tt on the schematic, was reviewed by simulation
before the corners were closed: a small-signal and a large-signal ledger of
every stage in place at tt and slow_hot, the output stack driven by an ideal
current, and single-device figures of npn13G2 at 135 GHz. R23 to R27 come from
a further reading of the revised plan by hand, R28 to R30 from simulations
that checked it, and R31 from the budget recomputed with them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The chain gave 13.3 dB at tt and 3.7 dB at slow_hot where its stages
       allow about 30 and 20. The gain was lost between the stages: a bare DC
       block before D3, a 40:1 step before D2, and D3 loaded far from its
       optimum.
     - serious
     - Every interface is an L-match designed from a table of the impedances
       it joins, at tt and slow_hot, at quiescent and at the oP1dB current
       (doc/design_notes.rst, interface tables).
     - psweep's stage ledger (each row's and network's gain at small signal,
       oP1dB and Psat); rows gain and function at every corner.
   * - R16
     - A 2 pF base decap with its 10 pH lead is inductive at 135 GHz, so D2
       had K of 0.01 in place, and an interstage retuned for gain made the
       amplifier ring at 493 mV while the terminal K read 116.
     - serious
     - Each stage is made stable with its own networks and shown stable
       inside the amplifier, not only at its terminals.
     - Bench quiet_internal (kicks at every interstage node in both modes,
       leads doubled), project row quiet_internal; rows
       stability_k_leads_doubled and stability_delta_leads_doubled.
   * - R17
     - Driven by an ideal current, the first-cut stack still compressed
       softly (2.7 dB gap at tt), because its input resistance rose with drive
       and the interstage fed it from about 2.5 ohm.
     - serious
     - Thirty emitters at each stack position a side, an emitter DC return
       under 0.2 ohm, a stiff lower base, a source impedance at the stack
       emitters of three or more times their input resistance, R_L^II about
       115 ohm.
     - psweep's ledger row stack at oP1dB; rows op1db and compression_gap.
   * - R18
     - The driver chain compressed first (D1 at -1 dB at level 11 of 20 at
       tt), and D1 peaked at 2.75 mA per emitter.
     - serious
     - The chain is sized backwards from the stack's drive at slow_hot, each
       stage's own 1 dB point above what it must deliver.
     - psweep names the row that compresses first in every run; rows op1db,
       compression_gap, pae_op1db and peak_current_per_emitter.
   * - R19
     - The psweep post typed the emitter counts again and had D2 wrong, so the
       peak-current row read D2's peak doubled and hid D1's; its collector
       power used @q[ic], which leaves out the charge currents.
     - serious
     - The post reads every row's emitters from the netlist that was
       simulated, and reads power and peaks from 10 mohm emitter and
       collector straps in the cells.
     - tests/test_psweep.py (a netlist with another nx, a reversed strap, a
       missing strap, a doubled current in the ledger).
   * - R20
     - Psat was taken 6 dB past the input 1 dB point while the output still
       rose, so the gap was understated by up to 4 dB.
     - serious
     - The sweep must end on a level that rises less than 0.1 dB per dB, and
       Psat is its highest output.
     - tests/test_psweep.py (a sweep that still rises must fail; Psat at the
       peak of a drooping sweep).
   * - R21
     - A vb_high divider with a supply share of 0.41 tracks the supply less
       than the stack does: 48 mV of Vce imbalance at fast_hot.
     - minor
     - Supply share 0.5, with the offset set by the diodes' density.
     - Project row vce_imbalance at every corner; ``make crossed``.
   * - R22
     - The inductor model used its 135 GHz loss resistance at DC too, which
       put 3 to 9 ohm into the emitter returns and gave a Q of 1.5 at
       13.5 GHz.
     - serious
     - A skin-effect ladder with Q of 15 at 135 GHz and 8 mohm per pH at DC.
     - Bench inductor, project rows inductor_q and inductor_rdc.
   * - R23
     - At its knee the clamped stack swings to about twice its DC Vce less
       0.35 V, 2.0 to 2.2 V, above the project's 2.0 V row whatever the load
       line.
     - serious
     - No regulator is added. The row stays, and the drivers meet it by low
       load lines; where the stack cannot, it stands in pending with this
       analysis after three recorded attempts.
     - Project row peak_vce at every corner.
   * - R24
     - D3 at 25 to 30 mA of fundamental on 20 emitters peaks at 2.35 to
       3.2 mA per emitter.
     - serious
     - D3 on 40 emitters a side.
     - Project row peak_current_per_emitter.
   * - R25
     - D2 and D1 were sized for gain only and reached 3.4 and 3.1 mA per
       emitter at their own 1 dB points.
     - serious
     - D2 and D1 sized backwards like D3, each on a load line set by its
       swing.
     - Rows peak_current_per_emitter and peak_vce; psweep's ledger.
   * - R26
     - With the emitter current-driven the DC current rises as
       I_q + I_1^2 / (4 I_q), so a stack at 13.5 mA a side gives a back-off
       ratio of 0.83 to 0.88.
     - serious
     - Stack quiescent at 0.3 mA per emitter (9 mA a side).
     - Row backoff_current at every corner.
   * - R27
     - A per-side base decap stable with 20 pH at 300 GHz needs 25 to 30 ohm
       of damping, which costs 3.6 dB in the stack at slow_hot.
     - serious
     - A base network whose measured tolerance covers twice its lead, tied
       or per side, and a fourth driver stage.
     - Project row quiet_internal; rows stability_k_leads_doubled and gain.
   * - R28
     - One stage of 30 emitters a side: with an ideal base K is 0.24 to 0.36
       below 80 GHz; a per-side decap with 10 pH is unstable near 170 GHz;
       tied bases hold the differential mode only under 0.5 pH a side, and
       the common mode stays at K 0.6 to 0.8.
     - serious
     - No stage is asked to be stable alone; each is stable with its
       networks, shown by kicks at every interstage node.
     - Project row quiet_internal at every corner, leads doubled.
   * - R29
     - The resized stack alone: 12.1 dBm oP1dB and a 0.70 dB gap at
       slow_hot at 0.3 mA per emitter, but a 2.3 dB gap at 0.45 mA, 2.2 dB of
       gain and 11 dBm of drive needed.
     - serious
     - The bias holds the stack at 0.3 mA per emitter at every corner, four
       driver stages, PAE named the critical row.
     - Rows gain, op1db, compression_gap, pae_op1db and backoff_current.
   * - R30
     - D3 on 40 emitters at a 15 to 20 ohm load line gives 1.4 to 2 dB into
       the stack at slow_hot from 77 to 85 mW, and passes 2.25 mA per emitter
       from about 12.5 dBm of drive.
     - minor
     - D3 sized for the stack's drive at oP1dB; D2 limits the drive past it.
     - Rows pae_op1db and peak_current_per_emitter; psweep's ledger.
   * - R31
     - With the drivers fed straight from vdrv the 2.0 V peak-Vce row holds
       each to a 15 to 20 ohm load line, and the DC at oP1dB gives a PAE of
       about 4.9%.
     - serious
     - Each driver's choke is fed through a kit resistor that drops about
       0.3 V at its oP1dB current, so a 30 ohm load line stays within 2.0 V.
     - Rows pae_op1db and peak_vce; psweep's ledger.

Changes after the redesign
--------------------------

Four changes to the plan came from block simulations of the redesign (A1 to A4). They
were checked by the runs named in their rows, not by a separate reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - The plan holds the stack at 0.3 mA per emitter at every corner. The
       output stage alone then compresses softly at slow_cold (gap
       2.79 dB), because at -20 C the same current gives a much lower
       quiescent emitter resistance than at 85 C.
     - serious
     - The stack and D3 densities rise with temperature (0.21 mA per
       emitter at -20 C, 0.25 at 27 C, 0.30 at 85 C for the stack), made by
       rsil reference resistors in the bias. The fast process at -20 C
       would want 25% more for the swing ratio, which a tracking bias cannot
       give.
     - Rows compression_gap and swing_ratio at every corner; quiescent bench
       (output-stage current) at every corner.
   * - A2
     - A divider of supply share 0.5 over two diodes cannot hold the stack
       split within 30 mV, because the drop on the 700 ohm upper feeds moves
       from 20 to 139 mV as beta runs from 1620 to 230 over the corners.
     - serious
     - vb_high comes from a regulator whose reference is that divider and
       whose load sense adds part of the feed drop.
     - Project row vce_imbalance at every corner.
   * - A3
     - Drivers D1 and D2 at 0.26 to 0.35 mA per emitter run near class A
       at a modulation index of one well before the stack saturates, and
       their emitter returns (up to 2.4 ohm of metal) hold their clamp back,
       so every row droops a few tenths of a dB and the 1 dB point falls
       5.6 to 12.6 dB under Psat.
     - critical
     - D1 and D2 at about 0.55 mA per emitter with rsil references, emitter
       returns of 44 to 56 pH, and D0 as a class-AB stage at about
       0.15 mA per emitter whose gain rises toward Psat.
     - Rows op1db, compression_gap and pae_op1db at every corner; the
       psweep post's stage ledger, r_in_ROW_ohm and load_line_ROW_ohm.
   * - A4
     - With oP1dB within 1 dB of Psat the stack's current at oP1dB is about
       five times its rest current, so the middle node falls about 110 mV;
       a vb_high regulator that senses the upper base current cannot follow
       it over a beta range of 230 to 1620.
     - moderate
     - vb_high raised by kT/q ln(45/6) to centre the split; a vb_high that
       follows the stack current is not built.
     - Project row vce_imbalance at every corner (open).

Third review
------------

The redesign was reviewed once it met every locked transistor row at every
corner on the schematic in the staircase sweep. The review read the netlists
and the CI records, ran two held runs at slow_hot, and drew one npn13G2 of
Nx=10, a cmim and an rppd with klayout.db through the kit's DRC and
signoff's LVS and extraction. A further reading by hand calculation gave
R40 to R44, each checked against the netlists before it was taken. Rows
whose cover comes with the drawn core or the model say so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R32
     - At slow_hot the staircase reads oP1dB 12.48 dBm at 5.19% PAE, but
       held for 30 ns the amplifier's 1 dB point is about 11.8 dBm at about
       4.7%, under the 5% limit. Each 0.5 ns level is a tenth of the HBT's
       5 ns thermal constant.
     - serious
     - A held bench joins CI at slow_hot, and the PAE margin is found on the
       schematic before the core is drawn, against targets on the held
       figures.
     - Bench cw, rows cw_op1db and cw_pae_op1db at slow_hot (14.03 dBm and
       6.41% in the CI run of f49b4e8); ``make cw-tt`` and ``make sweep-cw``.
       Held at the staircase's 0.2 ps step, the amplifier reads higher than
       the staircase, not lower: the review's held runs took 0.3 ps, which
       alone reads about 1 dB low (design notes, "Held (CW) bench").
   * - R33
     - Row peak_current_per_emitter read the collector terminal current,
       which carries the displacement current of the device's own collector
       capacitance (2.3 mA per emitter per volt of swing at 135 GHz), while
       its limit is the card's ikf, a bound on the transport current.
     - serious
     - The row reads each device's transport current. Power, stage gains
       and load lines stay on terminal currents.
     - A psweep post test on a record whose terminal current carries a known
       displacement current; row peak_current_per_emitter.
   * - R34
     - The mid-inductor fault reran the 10 ns staircase at every corner. One
       clean-clone run stopped at tt (timestep too small) and another failed
       the settling test at fast_cold, so the fault counted as no catch.
     - serious
     - The fault is caught by row gain of the short sparam bench: the
       unresonated mid node takes S21 to 5.74 dB at slow_hot.
     - The faults check of ``signoff run``.
   * - R35
     - Three Nx=10 devices side by side put the farthest lower base about
       25 um from the tie on the axis, about 10 pH, twice the strap at which
       the tied stack rings at fast_cold. Capacitance extraction cannot see
       it.
     - serious
     - Base rails along the axis, tied by short straps, each within half its
       tolerance; every strap that a stage's stability depends on is
       estimated from its drawn geometry.
     - With the drawn core: the layout note's strap table and quiet_internal
       with the leads doubled.
   * - R36
     - The 15.5 pH mid-node inductor resonates about 90 fF, so 10 fF of
       wiring moves the resonance about 5% and the swing ratio with it.
     - minor
     - Upper devices drawn directly over the lower ones; match_out retuned
       for the extracted capacitance.
     - With the drawn core: rows swing_ratio and gain, extracted.
   * - R37
     - The overdrive bench ran 20 to 30 minutes at four corners against 6.5
       at slow_hot, and CI took 1,659 s in a clean clone.
     - minor
     - The cause is found from ngspice's step and iteration counts and
       mended in the bench or the circuit, never by a larger step or a
       shorter record.
     - CI's printed time; design notes, "Overdrive bench run time". The
       cause is found (the stages' hard saturation at the high-gain
       corners makes ngspice reject steps), but not mended.
   * - R38
     - A model whose AM-AM law only compresses (Rapp's) cannot fit the
       class-AB D0, which gains 1.6 dB from small signal to oP1dB at
       slow_hot.
     - serious
     - An AM-AM law that can expand before it compresses.
     - With the model: a fit test on a block that expands then compresses;
       row model_agreement.
   * - R39
     - The product's own staircase at fast_cold moves its bias supply
       current 0.96% within a level against the 1% settling test, because
       the bias followers ring at 100 to 150 MHz.
     - minor
     - If the extracted core tips it over, the loops are damped first,
       never the test.
     - With the drawn core: psweep at fast_cold, extracted.
   * - R40
     - The stack's 10 mohm straps are ideal elements that LVS refuses, the
       posts and the alpha bench read probes inside the stack, and the bias
       values set on its instance in pa.sp vanish with a drawn cell, which
       takes no parameters.
     - serious
     - Straps at the pa level on the stack's ports, with the lower
       collectors and upper emitters as their own ports; every bias value
       in cells/bias.sp.
     - One psweep and one alpha run at tt before and after the move (design
       notes, "Stack straps at the pa level"); with the drawn core, LVS of
       stack and bias.
   * - R41
     - C_b with its 10 pH return acts as about 64 fF, and the swing ratio
       moves about 0.07 per pH of the loop, which leaves about +0.4 pH of
       room in the 0.8 to 1.25 window.
     - serious
     - The whole C_b loop is carried as an inductor in pa.sp from the drawn
       geometry, with one C_b beside each upper device.
     - With the drawn core: swing_ratio at 0.4 and 0.5 pH per um at
       slow_cold and fast_cold.
   * - R42
     - The 0.6 points of held PAE missing at slow_hot cannot come from
       match_out (about 0.86 of its 1.15 dB is the upper collector's own
       capacitance) or from the class-A drivers, which droop first.
     - serious
     - A ledger at the held 1 dB point at slow_hot, with the clamped rows
       and the self-heating as levers.
     - Design notes, "Held ledger at slow_hot"; rows cw_op1db and
       cw_pae_op1db.
   * - R43
     - A drawn copy is evaluated on its own where an m-copy is evaluated
       once, so every amplifier bench may cost up to twice as much with the
       extracted core.
     - serious
     - One extracted psweep and one held run are timed before they join CI;
       copies that share a mismatch draw are drawn as one multi-finger
       device where no row needs their mismatch.
     - With the drawn core: CI's printed time.
   * - R44
     - A model fitted and compared on 0.5 ns staircases stands in for held
       records, where the staircase is 0.7 dB optimistic at slow_hot.
     - serious
     - The model carries a first-order thermal lag of about 5 ns on its
       dissipated power, fitted from the held bench.
     - With the model: rows against the staircase at every corner and
       against the held bench at slow_hot.
   * - R45
     - The swing ratio spans 0.79 to 1.29 across supplies and temperatures,
       as C_b's 10 pH lead magnifies its cap corner 1.46 times.
     - serious
     - C_b of 43 fF on a 6 pH strap, staircase on trap at 0.1 ps.
     - make swing, make swing-held.
