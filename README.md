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
100 ohm              4 e, tied            10 e, tied           20 e, tied           40 e                30 e each, C_b 44 fF       100 ohm
                     vb_drv0              vb_drv1              vb_drv2              vb_drv3             vb_low, vb_high
bias: iref ── Widlar copy ── PMOS mirror ── reference HBT, follower and 100 uA sink per output; vb_high from a regulated divider of share 0.5
```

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
simulated by `signoff run signoff/jelpa.toml` in the run that CI makes
(`make test`), at each of the five corners of the limits file. Rows marked
project are the project's own; stretch rows are printed and gate nothing.
Open rows stand in signoff/pending with their reasons, and the verdict of the
run follows them at the end of its output.

| row (unit) | limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| function_typical (dB) | at least 9 | 19.5 |  |  |  |  | met |
| function (dB) | at least 9 | 19.5 | 10.7 | 16 | 19.2 | 21.1 | met |
| gain (dB) | at least 9 | 19.3 | 11.3 | 16.4 | 18.3 | 20.2 | met |
| gain_mismatch (dB) | at least 9 | 17.1 (least of 10) |  |  |  |  | met |
| stability_k | at least 1 | 5756 | 9929 | 8308 | 3383 | 2261 | met |
| stability_delta | at most 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | met |
| quiet (mV) | at most 1 | 0.0138 | 0.00826 | 0.0111 | 0.0173 | 0.0224 | met |
| op1db (dBm) | at least 10 | 16.5 | 12.5 | 14.8 | 17.6 | 17.6 | met |
| compression_gap (dB) | at most 1.5 | 0.576 | 1.06 | 1.13 | 0.218 | 0.17 | met |
| pae_op1db (%) | at least 5 | 11.3 | 5.19 | 8.95 | 10.7 | 11.8 | met |
| backoff_current | at most 0.85 | 0.388 | 0.529 | 0.446 | 0.374 | 0.321 | met |
| swing_ratio | at least 0.8, at most 1.25 | 1.12 | 1.01 | 1.22 | 0.856 | 0.844 | met |
| quiescent_power (mW) | at most 130 | 124.5 |  |  |  |  | met |
| model_agreement (dB) | at most 0.5 |  |  |  |  |  | not built |
| op1db_stretch (dBm) | stretch, at least 12 | 16.5 | 12.5 | 14.8 | 17.6 | 17.6 | printed |
| compression_gap_stretch (dB) | stretch, at most 0.8 | 0.576 | 1.06 | 1.13 | 0.218 | 0.17 | printed |
| peak_current_per_emitter (mA) | project, at most 2.25 | 7.04 | 6.68 | 6.65 | 7 | 7.52 | open |
| peak_vce (V) | project, at most 2 | 2.51 | 2.35 | 2.29 | 2.87 | 3.08 | open |
| vce_imbalance (V) | project, at most 0.03 | 0.0415 | 0.0949 | 0.0722 | 0.0128 | 0.016 | open |
| quiet_internal (mV) | project, at most 1 | 0.122 | 0.0788 | 0.105 | 0.149 | 0.143 | met |
| startup_current (mA) | project, at least 15 | 15.9 | 18.4 | 13.2 | 19.2 | 13.7 | open |
| startup_settled (mV) | project, at most 2 | 1.07 | 0.842 | 0.927 | 0.845 | 0.979 | met |
| bias_drift (mV) | project, at most 20 | 12.2 | 13.8 | 11.8 | 6.06 | 2.27 | met |
| bias_ring_ratio | project, at most 0.25 | 0.374 | 0.276 | 0.349 | 0.423 | 0.422 | open |
| stability_k_leads_doubled | project, at least 1 | 1208 | 1829 | 1625 | 910.5 | 616.0 | met |
| stability_delta_leads_doubled | project, at most 1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | met |
| alpha_derived | stretch, at least 0.85 | 0.935 | 0.919 | 0.92 | 0.949 | 0.95 | printed |
| alpha_simulated | stretch, at least 0.85 | 0.772 | 0.706 | 0.735 | 0.787 | 0.805 | printed |
| alpha_simulated_op1db | stretch, at least 0.85 | 0.776 | 0.723 | 0.752 | 0.777 | 0.793 | printed |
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
corner on the schematic: the 1 dB point lies 0.2 to 1.1 dB under
saturation, at 12.5 dBm at slow_hot and 14.8 to 17.6 dBm at the other
corners, with 5.2 to 11.8% PAE there. Its gain is thinnest at slow_hot
(11.3 dB of S21, 10.7 dB of tone gain) and at the crossing of slow HBTs
with fast passives, outside the locked corners (9.10 dB of tone gain). It
is stable inside and out: every interstage node rings down after a kick
with every lead at twice its estimate. doc/design_notes.rst gives the
stage ledger, the interface tables
and every failure met on the way. Five of the project's own rows stay open
after three recorded attempts each, with their analysis in signoff/pending.
The peak-current and peak-Vce rows are read through Psat at the terminals,
where each emitter's own collector capacitance carries 2.3 mA per volt of
swing at 135 GHz, and the clamped stack passes them at its knee whatever
its load line (design review, R23). The stack's DC split at oP1dB (row
vce_imbalance) is off by up to 95 mV at the slow corners, because the
stack's current at oP1dB is five times its rest current. The stack's rest
current falls to 13 mA at -20 C by design (row startup_current). The
followers of vb_drv3 and vb_low ring after a small load step with a
damping ratio near 0.3 (row bias_ring_ratio); every damping tried slowed
the bias's start past its 20 ns power-up or took quiescent power over
130 mW.

Two planted faults stand in tests/faults/. An interstage capacitor entered
in pF instead of fF is caught by row gain. The mid-node inductor ten times
too large moves the swing ratio out of its window at tt, slow_hot and
fast_hot, but its faulted sweep at fast_cold does not settle within a level
(its bias supply current moves 1.04%, the product's 0.96%), so `signoff run`
does not count it as caught, and it stands in signoff/pending.

![Power sweep at tt](doc/psweep_tt.png)

The plot is the tt level table of the CI run of commit b0c129d (schematic),
drawn by measure.plot; `make plots` runs the main job and draws it again.

## How the power sweep is measured

The power sweep (bench psweep) is a staircase of 20 input levels at 135 GHz,
from -40 to +12.45 dBm available, each held 0.5 ns and read by DFT over its last
10 periods. Pin is the power delivered into the input port and Pout the power
in the 100 ohm differential load. oP1dB is the output power where the gain
has fallen 1 dB below the gain of the first level, interpolated between
levels. Psat is the highest output power of the sweep, and the sweep fails
unless its last level rises less than 0.1 dB per dB of drive, so Psat is
never read on a curve that still rises. A level fails when its output power
moves more than 0.05 dB, or a DC current more than 1%, between the two halves
of its window. The thermal network of npn13G2 (about 5 ns) does not settle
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
interpolated between the held levels as in the sweep, and PAE, DC power and
each supply's current there come from the held record. The bench fails when
the levels do not bracket that point.

## CI time

The last whole CI run (`.ci/run` in a fresh clone of commit b0c129d with the
specification's files beside it, an empty HOME, 8 cores) took 2,206 s, of
which 2,168 s were sign-off simulation and checks, planted faults included,
and ended SIGNOFF OPEN. The results table above comes from that run's
values.csv; the later commits change documents only. The overdrive bench
(30 ns of drive) is the longest single simulation, about 25 to 30 minutes at
the fast corners, and has 60 minutes before it times out. CI prints its own
total when it passes. A run pinned to two cores has not been made.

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
