# JELPA

JELPA is a 135 GHz differential transmit power amplifier on IHP SG13G2, built
from npn13G2 HBTs, whose output 1 dB compression point is meant to lie within
1.5 dB of saturation. Every gain stage is common base and current-clamped: the
base is held at a fixed voltage and the emitter returns to ground through the
DC resistance of an inductor, so the stage's DC current rises with the drive.
Four driver stages (D0 to D3) feed a two-HBT stacked common-base output stage.
The upper HBT's base is held by a cap_cmim (C_b) so that both devices share
the collector swing. Lumped L-match networks carry inductors of Q = 15 at
135 GHz, and an HBT mirror bias sets every stage from one reference current.

```
          match_in   D0         mid0      D1         mid1      D2         mid2      D3        mid3      stack                    match_out
inp/inn ── C, L ──── CB ─────── L-match ─ CB ─────── L-match ─ CB ─────── L-match ─ CB ────── L-match ─ lower CB, upper CB ─────── L, C ──── outp/outn
100 ohm              4 e, tied            10 e, tied           20 e, tied           40 e                30 e each, C_b 43 fF       100 ohm
                     vb_drv0              vb_drv1              vb_drv2              vb_drv3             vb_low, vb_high
bias: iref ── Widlar copy ── PMOS mirror ── reference HBT, follower and 100 uA sink per output; vb_high from a regulated divider of share 0.5
```

| pin of pa | what it takes |
|---|---|
| inp, inn | the 100 ohm differential input |
| outp, outn | the 100 ohm differential output (50 ohm from each side to ground in the benches) |
| vcc_out | the output-stage supply, 2.4 to 2.6 V |
| vcc_drv | the driver supply, 1.45 to 1.55 V |
| vcc_bias | the bias supply, joined to vcc_out |
| iref | 100 uA from a current source into the pin |
| gnd | ground |

Every stage's current scales with the current into iref. The bias must take
the output-stage supply, because vb_high sits above the driver supply.

Emitter counts are per side ("tied": the p and n bases meet on the axis
through a 0.2 pH strap). D1 and D2 run class A at about 0.56 mA per emitter
at tt, so that they carry the stack's drive up to Psat without drooping. D0
runs class AB at about 0.15 mA per emitter: its clamp lifts its current with
the drive, and its gain rises toward Psat by about as much as the rows after
it lose. D3 and the stack run at densities that rise with temperature (stack
0.21 mA per emitter at -20 C, 0.25 at 27 C, 0.30 at 85 C), because the clamp
of the output stage stays flat only then (doc/design_notes.rst, Quiescent
densities).

## Results

Every figure below comes from the schematic (no layout is drawn yet),
simulated by `signoff run signoff/jelpa.toml` in the clean-clone CI run of
commit 7115491 (`make test`), at each of the five corners of the limits
file. The large-signal rows are staircase figures of bench psweep, except
the two cw rows, which are held figures of bench cw at slow_hot. Rows
marked project are the project's own; stretch rows are printed and gate
nothing. Open rows stand in signoff/pending with their reasons, and the
verdict of the run follows them at the end of its output.

| row (unit) | limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| function_typical (dB) | at least 9 | 19.5 |  |  |  |  | met |
| function (dB) | at least 9 | 19.5 | 11.1 | 16.2 | 18.7 | 20.6 | met |
| gain (dB) | at least 9 | 19.1 | 11.6 | 16.6 | 17.8 | 19.6 | met |
| gain_mismatch (dB) | at least 9 | 16.8 (least of 10) |  |  |  |  | met |
| stability_k | at least 1 | 5977 | 11640 | 8922 | 3483 | 2371 | met |
| stability_delta | at most 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | met |
| quiet (mV) | at most 1 | 0.0138 | 0.00827 | 0.0111 | 0.0174 | 0.0225 | met |
| op1db (dBm) | at least 10 | 16.2 | 13.4 | 14.6 | 17.3 | 17.1 | met |
| compression_gap (dB) | at most 1.5 | 0.542 | 0.860 | 1.30 | 0.113 | 0.103 | met |
| pae_op1db (%) | at least 5 | 10.6 | 6.14 | 9.02 | 9.22 | 9.61 | met |
| backoff_current | at most 0.85 | 0.358 | 0.491 | 0.404 | 0.343 | 0.330 | met |
| swing_ratio | at least 0.8, at most 1.25 | 1.01 | 0.951 | 1.06 | 0.847 | 0.843 | met |
| quiescent_power (mW) | at most 130 | 126.4 |  |  |  |  | met |
| model_agreement (dB) | at most 0.5 |  |  |  |  |  | not built |
| op1db_stretch (dBm) | stretch, at least 12 | 16.2 | 13.4 | 14.6 | 17.3 | 17.1 | printed |
| compression_gap_stretch (dB) | stretch, at most 0.8 | 0.542 | 0.860 | 1.30 | 0.113 | 0.103 | printed |
| cw_op1db (dBm), held | project, at least 10 |  | 14.1 |  |  |  | met |
| cw_pae_op1db (%), held | project, at least 5 |  | 6.66 |  |  |  | met |
| peak_current_per_emitter (mA), transport | project, at most 2.25 | 5.18 | 5.51 | 6.24 | 6.09 | 6.24 | open |
| peak_vce (V) | project, at most 2 | 2.65 | 2.33 | 2.46 | 2.90 | 2.97 | open |
| vce_imbalance (V) | project, at most 0.03 | 0.0248 | 0.140 | 0.0697 | 0.0238 | 0.0263 | open |
| quiet_internal (mV) | project, at most 1 | 0.125 | 0.0876 | 0.108 | 0.146 | 0.139 | met |
| startup_current (mA) | project, at least 15 | 15.9 | 18.4 | 13.1 | 19.2 | 13.7 | open |
| startup_settled (mV) | project, at most 2 | 1.05 | 0.835 | 0.930 | 0.841 | 0.957 | met |
| bias_drift (mV) | project, at most 20 | 15.9 | 16.6 | 13.1 | 14.5 | 11.3 | met |
| bias_ring_ratio | project, at most 0.25 | 0.364 | 0.270 | 0.339 | 0.419 | 0.404 | open |
| stability_k_leads_doubled | project, at least 1 | 1402 | 2609 | 1910 | 1012 | 653.2 | met |
| stability_delta_leads_doubled | project, at most 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | met |
| alpha_derived | stretch, at least 0.85 | 0.931 | 0.912 | 0.913 | 0.947 | 0.948 | printed |
| alpha_simulated | stretch, at least 0.85 | 0.786 | 0.742 | 0.768 | 0.786 | 0.803 | printed |
| alpha_simulated_op1db | stretch, at least 0.85 | 0.799 | 0.761 | 0.787 | 0.798 | 0.817 | printed |
| inductor_q | project, at least 14.9, at most 15.1 | 15 |  |  |  |  | met |
| inductor_rdc (mohm) | project, at most 10 | 8 |  |  |  |  | met |

| corner | process | vdd (output stage) | vdrv (drivers) | temperature |
|---|---|---|---|---|
| tt | tt | 2.5 V | 1.5 V | 27 C |
| slow_hot | ss, wcs | 2.4 V | 1.45 V | 85 C |
| slow_cold | ss, wcs | 2.4 V | 1.45 V | -20 C |
| fast_hot | ff, bcs | 2.6 V | 1.55 V | 85 C |
| fast_cold | ff, bcs | 2.6 V | 1.55 V | -20 C |

The amplifier meets every large-signal row of the specification at every
corner on the schematic. On the staircase (CI run of 7115491) the 1 dB
point lies 0.1 to 1.3 dB under saturation, at 13.45 dBm at slow_hot and
14.6 to 17.3 dBm at the other corners, with 6.1 to 10.6% PAE there. Held at
slow_hot (bench cw, the first level 20 ns, each next 5 ns, schematic, CI
run of 7115491), the 1 dB point is 14.08 dBm with 6.66% PAE. Its gain is
thinnest at slow_hot (11.6 dB of S21, 11.1 dB of tone gain, CI run of
7115491) and at the crossing of slow HBTs with fast passives, outside the
locked corners (9.19 dB of tone gain, schematic, `make crossed` on
40c1a7f). It is stable inside and out: every interstage node rings down
after a kick with every lead at twice its estimate. doc/design_notes.rst
gives the stage ledger, the held ledger at slow_hot, the interface tables
and every failure met on the way.

The swing split (row swing_ratio) is also read at every crossing of both
supply ranges and both ends of the temperature range with the slow, typical
and fast process (`make swing` on 40c1a7f, 24 staircases, schematic). It
lies between 0.840 and 1.060 at 23 of them. At the fast process, -20 C,
2.4 V and 1.55 V the sweep fails its settling test at a level past Psat, so
that crossing has no figure and the swing ratio is not shown to hold there.
Held (schematic), it reads 1.098 at the slow process, -20 C and 2.4 V and
1.101 at 2.6 V (`make swing-held` on 40c1a7f), and 0.825 at fast_cold
(`signoff sim sweeps/swing.toml cw` at that corner on 40c1a7f). On the staircase with each supply
fed through 0.1 ohm instead of 0.5 ohm (schematic, a copy of the psweep
deck) it reads 0.016 higher at the slow process, -20 C and 2.6 V. The
staircase's gap reaches 1.47 dB at the slow process, -20 C, 2.6 V and
1.55 V (`make swing`), against the specification's 1.5 dB.

Five of the project's own rows stay open after three recorded attempts
each, with their analysis in signoff/pending (staircase figures of the CI
run of 7115491, schematic). The peak current, read from each device's
transport current, which the card's ikf bounds, reaches 5.2 to 6.2 mA per
emitter through Psat, in the class-AB D0, which passes the input current
of a level 8 to 10 dB past its 1 dB point, or in the stack at the fast
corners. The clamped stack swings past 2 V of Vce at its knee whatever its
load line (design review, R23). The stack's DC split at oP1dB (row
vce_imbalance) is off by up to 140 mV at slow_hot, because the stack's
current at oP1dB is five times its rest current. The stack's rest current
falls to 13 mA at -20 C by design (row startup_current). The followers of
vb_drv3 and vb_low ring after a small load step with a damping ratio near
0.3 (row bias_ring_ratio).

The power sweep and the held bench integrate with trap at a 0.1 ps largest
step. Halving it left the swing ratio at slow_cold at 1.057 and moved the
gap by 0.012 dB (schematic, the psweep deck with only the step changed).
The other large-signal benches (tone and alpha at 0.2 ps, overdrive at
0.3 ps) keep gear, which read the figures a few tenths of a dB low at
slow_hot; this stands in signoff/pending as transient_step.

Two planted faults stand in tests/faults/. An interstage capacitor entered
in pF instead of fF, and the mid-node inductor entered ten times too large,
are both caught by row gain of the short sparam bench (the second takes S21
to 5.8 dB at slow_hot, CI run of 7115491).

![Power sweep at tt](doc/psweep_tt.png)

The plot is the tt level table of the CI run of commit 7115491 (schematic),
drawn by measure.plot; `make plots` runs the main job and draws it again.

## How the power sweep is measured

The power sweep (bench psweep) is a staircase of 20 input levels at 135 GHz,
from -40 to +12.45 dBm available, each held 0.5 ns and read by DFT over its last
10 periods. Pin is the power delivered into the input port and Pout the power
in the 100 ohm differential load. oP1dB is the output power where the gain
has fallen 1 dB below the gain of the first level, interpolated between
levels. Psat is the highest output power of the sweep, and the sweep fails
unless its last level rises less than 0.1 dB per dB of drive, so Psat is
never read on a curve that still rises. The swing ratio is half the
peak-to-peak Vce of the upper stack device at its terminals over that of the
lower, over the level's window, at oP1dB, on the side farther from 1. A
level fails when its output power moves more than 0.05 dB, or a DC current
more than 1%, between the two halves of its window. The thermal network of npn13G2 (about 5 ns) does not settle
within a level, so these are staircase figures. Every device row's power
and DC current come from 10 mohm straps at its emitter and collector (the
drivers' straps sit in their cells, the stack's in pa.sp on its ports,
because the stack is to be drawn), and the post reads each row's emitter
count from the netlist that was simulated. The peak current per emitter is
each device's transport current ([ic] of the kit's VBIC device), which the
card's ikf bounds. The terminal current's peak, which also carries the
displacement current of the device's own collector capacitance, is printed
beside it as peak_terminal_current_per_emitter_ma. The post also prints each row's gain at small signal, at
oP1dB and at Psat (its stage ledger), each row's emitter resistance and the
parallel resistance of its collector's network (its load line) at small
signal and at oP1dB, and names the row that compresses first.

## How the held bench is measured

The held bench (cw) runs the power sweep's staircase first, to find its
small-signal gain and the available power at its input 1 dB point. It then
holds the amplifier at five levels of available power, from 1 dB under that
point to 2 dB over it in steps of 0.75 dB, the first for 20 ns (four
thermal time constants of npn13G2) and each next one for 5 ns. Its deck is
generated from benches/psweep.sp with only the envelope, the length of the
transient and the saved vectors changed, so the circuit, supplies, source and
load stay those of the sweep. Each level is read by DFT over its last
134 periods (about 1 ns), and the same settling test as the sweep's applies
between the halves of that window. The held oP1dB is the output power where
the held gain falls 1 dB below the staircase's small-signal gain,
interpolated between the held levels as in the sweep, and PAE, DC power,
each supply's current and the swing ratio there come from the held record. The bench fails when
the levels do not bracket that point.

## CI time

A CI run in a fresh clone of commit 7115491 (`.ci/run` with an empty HOME,
in a temporary folder with nothing beside the clone, so that `signoff run`
printed the lock check as not applicable, 8 cores) took 1,550 s, of which
1,514 s were sign-off simulation and checks, planted faults included, and
ended SIGNOFF OPEN. Its processes used 108.9 CPU-minutes, within the
project's budget of 150, which a machine of two cores needs to finish
within CI's 120 minutes. The overdrive bench (30 ns of drive at a 0.3 ps
step) is the longest: its runs took 5 minutes at slow_hot and 9 to 17 at
the other corners (doc/design_notes.rst, "Overdrive bench run time"). The
held bench took 19 minutes at slow_hot and the power sweep about 3 minutes
a corner. CI prints its wall time and its CPU total at the end. A run
pinned to two cores has not been made.

## Quick start

You need the machine's `signoff` command (the project's sign-off tool, which
the project never edits or wraps), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3 with its venv module. Only a last line of
SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every
check that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make sweep` | builds the project's Python environment (build/venv, pinned in requirements.txt) and runs the main job, the power sweep at tt, printed as a table of Pin, Pout, gain, PAE and the DC current of every device row |
| `make test` | runs the measurement tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make sweep` runs `signoff sim`, which checks every row that the bench
feeds and exits non-zero when one is missed. The target goes on to print the
table because a missed row still leaves a complete sweep; a sweep that
failed leaves no table, and then the target fails.

Other targets:

| target | what it does |
|---|---|
| `make sweep-full` | the power sweep at all five corners |
| `make stability-sweep` | sparam with the lead and ground-return inductances at zero, at the estimate and at twice the estimate (tt); fails when a run prints no K |
| `make crossed` | quiescent, tone and sparam at the four crossed corners of sweeps/crossed.toml |
| `make mag` | one-stage MAG and U of a driver side and a stack side at tt and slow_hot |
| `make cw-tt` | the held bench at tt: five levels about the 1 dB point, the first held 20 ns and each next 5 ns, printed as a table |
| `make sweep-cw` | every staircase level held at slow_hot, the first 20 ns and each next 5 ns, printed as a table (about 40 minutes) |
| `make swing` | the power sweep at the slow, typical and fast process, each crossed with both ends of the output-stage supply, the driver supply and the temperature range (24 runs of sweeps/swing.toml), judged by the specification's psweep rows |
| `make swing-held` | the held bench at the slow process and -20 C at 2.4 and 2.6 V, with the swing ratio read at the held 1 dB point (row cw_swing_ratio) |
| `make plots` | the main job, then doc/psweep_tt.png from its level table |

CI runs `.ci/run`, which checks for ngspice 45, the kit and `signoff`,
installs what is missing, and calls `make test`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, driver (per-side base decaps, D3), driver_tied (tied bases, D0 to D2), stack, match_in, match_mid, match_out, inductor, and pa, the whole amplifier with its estimated lead and ground-return inductances |
| benches/ | plain ngspice decks, one a bench |
| measure/ | the measurement code (numpy, scikit-rf) that turns the decks' records into figures |
| tests/ | pytest tests of the measurement code; tests/cases/ holds the inputs they write, tests/faults/ the planted faults |
| signoff/ | jelpa.toml (the sign-off configuration), jelpa.limits.toml (the specification's limits, an exact copy) and pending |
| sweeps/ | configurations of the make targets outside sign-off |
| doc/ | the design review, the design notes and the plot |

The stack and bias layouts, the SystemVerilog model, the datasheet and the
layout fault are not built yet and stand in signoff/pending.
