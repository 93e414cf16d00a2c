# Phase-domain model

The model predicts the loop's bandwidth, peaking, lock time and random jitter at a corner from short
block runs at that corner. `make model` (benches/model.py) runs the blocks, writes the fit
(model/params.py, `Fit`) into its run folder, hands it to the logic's cold start and prints the four
figures. The model never runs a simulation; every number it uses comes from the fit.

## Parts

| part | file | content |
|---|---|---|
| tracking loop | model/zdomain.py | one update a reference cycle with the regulator's lag; step response and the errors through a whole reference sequence, exact -3 dB bandwidth, the jitter transfer to the output edges and its peaking |
| transfer functions | model/transfer.py | the same loop as python-control transfer functions at T = 1/fref (H, the line's correction, vreg's share); the bandwidth and peaking that the bench prints |
| operating point | model/operating.py | line frequency and kv from the band table, lock vctrl, the logic's band search and gain rule, beta at the lock point |
| noise | model/noise.py | output density of each source through the loop, rms jitter, phase noise |
| edge level | model/edge.py | the blocks edge by edge for the logic's bench, the line on the operating point's law, the select slot at its measured margins; a count slip adds or swallows one fbdiv edge |
| fit | model/params.py | the parameters the bench hands over, as JSON |

The tracking loop is e[k] = -beta (1 - beta)^(k-1) e0 after a reference step e0, with
beta = Icp kv / (C_lf fref). The pump's up and down currents differ, so the error sequences take
a pair: in each cycle the pump acts with beta_up = Icp_up kv / (C_lf fref) on a positive error (the
reference first, the up pulse the wider) and with beta_dn on a negative one. A late step (error
-s at the step) is thus first corrected by a down pulse (first correction beta_dn s), and its tail,
now positive, by up pulses; an early step the other way round. The small-signal figures
(bandwidth, peaking, noise) take one beta, the mean of the pair (`LockPoint.beta`). vreg follows vctrl through the regulator's pole, so a cycle's N edges
see only part of a new vctrl, and the rest the next cycle (`lag_constants`). The bandwidth is the
exact -3 dB point of H(z) = beta L(z) / (z - 1 + beta L(z)). The peaking is the largest gain from
the reference's phase to the output edges' time deviation at the same frequency, 10 kHz to fref/2:
the injected edge passes straight through, and the loop's correction builds up over the N - 1 edges
that follow. The bench takes both from the transfer functions in python-control (model/transfer.py),
which agree with the z-domain equations (the bandwidth within 1e-9 of itself, the peaking within
1e-6 dB: tests/test_model_transfer.py). The -3 dB point is
bracketed on a grid and refined by scipy's brentq, because control 0.10.2's own `bandwidth` fails on
a discrete-time system.

Against the transistor run the model is driven through the run's whole reference sequence from
the locked level (`sequence_errors`: the reference's shift in each cycle, and the error the first
cycle shows without a shift). `measure.loop.model_agreement` then scores each step over the ten
cycles after it, about the run's locked level, and only where the three cycles before the step sit
within +-1 ps of that level; a first correction of the wrong sign scores infinity. At beta 0.19 the
late step's tail is still 1.14 ps ten cycles on, so the early step must come at least 13 cycles
after the late one to be compared.

The edge-level model's select slot opens `slot_open` line periods before the line's own N-th edge
and closes `slot_close` line periods before the injected edge returns to the mux. A fit that gives
neither takes the margins that the loop bench prints at its corner (margin_open_before_ps and
margin_close_before_ps, N = 20, wire = 2) over the 200 ps line period:

| corner | open before (ps) | close before (ps) | slot_open | slot_close |
|---|---|---|---|---|
| tt | 28.081 | 32.160 | 0.1404 | 0.1608 |
| ss | 6.316 | 17.783 | 0.0316 | 0.0889 |
| ff | 42.768 | 43.208 | 0.2138 | 0.2160 |

A reference that comes before the slot opens is injected when it opens, so an early step larger
than the open margin is cut there: at tt the arbiters read a 40 ps early step as 28.1 ps, and the
next cycle starts 11.9 ps late. `sequence_errors` takes the same cut when it is given the open
margin (`slot_open_ps`): the pump still sees the whole error, and the next cycle carries the part
by which the injection came late. It follows the edge-level model through a 40 ps early step
within 0.2 ps at tt and ff (tests/test_model_edge.py). At ss the margin (6.3 ps) is below the
loop's first correction of a 40 ps step at beta 0.2 (8 ps), so even the late step is cut there.

Noise enters the same loop as three kinds of input: the line's timing rate (the line's own devices,
and the regulator's output noise times kv), accumulated from each injection; the pump's current
noise over Icp, a time error once a cycle; and the reference path's jitter on each injected edge.
The output's density at f adds every input frequency f + l fref that the edges fold onto f.
Random jitter from this model is an estimate: ngspice has no periodic noise analysis and its
devices are silent in a transient.

## Block runs

Every run includes the corner's header and the blocks' netlists ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST under signoff); codes and controls come through kit buffers.

| run | blocks | gives |
|---|---|---|
| pfd load | pfd, its line inputs swung by the bench from rest | charge over swing on fb_p, fb_n, pre_p, pre_n: the ring's load in the line runs |
| band table | bias, regulator, ring, out_buffer (25 fF, counter input), pfd load | line frequency at 13 codes at 0.44 V and 5 codes at 0.40, 0.42, 0.46, 0.48 V; `band_f` for all 32 codes by a fit whose error is printed |
| settling | bias, loop_filter (preset on), pump, regulator, from power-up | `vc_preset`, `vc_step`, `t_preset`, `t_step` (within 1 mV) |
| operating point | as the band table, at the N = 20 band and lock vctrl +- 5 mV | kv measured against the table's, the line's current and incremental resistance |
| pump | pump, loop_filter, regulator input, bias (switched capacitor averaged) | `icp` at each gain code (DC, vctrl 0.35-0.50 V), `c_lf` (AC at 1 MHz), the pump's noise with up and dn on (.noise) |
| clocked bias | bias (its switched capacitor clocked by a 250 MHz reference), pump (off), vctrl held; from the averaged state, 0.6 us | the bias cell's and the pump's settled state, the start of the pulse runs; nb_cp's drift over the last 200 ns (at most 1 mV) |
| pump pulses | the whole deck with vctrl held (benches/loop.py's held run: the pfd drives the pump from the line's and the reference's edges), the N = 20 band, the gain code the rule gives there, from the clocked bias state | `icp_up`, `icp_dn`: the net charge a cycle per second of detector error from the lock run to runs 40 ps of error above and below it (`measure.loop.direction_currents`); the lock, band and trim from the loop bench's preset row when it is current, else the table's lock point at trim 0 and a second round about the lock the first round finds |
| regulator | bias, regulator, the line as its incremental resistance | `reg_pole` (vctrl to vreg, -3 dB), vreg's noise with and without the bias cell's (.noise) |
| kicks | as the band table, at the N = 20 point | 36 charge kicks of 0.5 fC on s1p, out_p and fb_n (12 phases each) against a run without kicks: dphi/dq |
| frozen points | ring, its eight stage nodes held at the free run's values at each kick | each probed node's noise current at that phase (.noise): white and flicker parts |

The line's timing-rate density sums, over the stage nodes, the mean of (dphi/dq)^2 times the node's
white noise and the square of the mean of dphi/dq times the root of its flicker coefficient; s1p
stands for stage 1 (no bank), out_p for stages 2 and 3, fb_n for stage 4 (each banked).

The ISF's mean, which sets how flicker reaches the line's phase, is the small difference of its two
lobes, so the line's flicker term is uncertain (it moved by a factor of 60 between a 2 ps and a 1 ps
step in the kick run at tt, while the white term moved by 1.3%); the line's jitter over 10 kHz to
125 MHz comes from its white part.

The pump pulses are measured at one gain code; the fit's `icp_up` and `icp_dn` at the other codes
are their DC currents times the two ratios measured there. C_lf and the pump's noise still come
from the bias cell with its switched capacitor averaged (AC and .noise need an operating point).

Not measured by the bench: the detector's reset overlap (T_on = 62 ps, the first whole-loop run at
tt), which scales the pump's noise; the reference path's jitter, estimated as six line stage
transitions of the line's own white noise; the untrimmed offset and the trim table, which stay
nominal (0 ps, 0.156 ps a code) for the logic's cold start.

## Results

Model figures, schematic blocks, wire = 1, from `make model` (tt) and
`python3 benches/model.py --corner ss` / `--corner ff`, one ngspice thread.

| corner | bw_mhz, N = 10..20 (8-25) | N = 10 / 20 | beta over N and cases | peaking_db (<= 1) | lock_us (<= 4) | jitter_ps, estimate (<= 4) | band fit error | wall time, one process |
|---|---|---|---|---|---|---|---|---|
| tt | 8.73-10.59 | 10.25 / 10.40 | 0.194-0.239 | 0.816 | 3.538 | 0.948 | 1.51% (0.60% at 2.1-6 GHz) | 11.7 min |
| ss | 8.62-10.40 | 10.24 / 9.20 | 0.191-0.237 | 0.820 | 3.534 | 1.067 | 3.29% (1.80%) | 10.1 min |
| ff | 9.97-10.54 | 10.50 / 10.17 | 0.219-0.230 | 0.769 | 3.530 | 0.868 | 0.70% (0.23%) | 11.4 min |

The bench now runs its block runs two at a time (`--jobs 2`, the default): on the present design
10.3, 10.8 and 9.0 minutes at tt, ss and ff beside other runs on a loaded 8-core machine, against
15.2 (tt) and 16.4 (ss) minutes with the runs one after the other, and the same figures within
0.3% (doc/design-notes.md, "Model bench: run time").

bw_mhz is printed once for each N: of the cases the bench runs, the one nearest an end of the
window. The cases are the logic's cold start around the fit with the kv count at the step level
off by -1, 0 and +1 fbdiv edges (the edge-level model's count slip), and the model's copy of the
gain rule on the band the logic found with the count's difference off by -1 and +1. peaking_db is
the worst over all N and cases, lock_us the slowest cold start. Over these cases beta lands at
0.191-0.239, inside 0.23 +- 20% (0.184-0.276), and the largest (0.239, tt, N = 19) gives the worst
peaking. The lowest (0.191, ss, N = 15 with the count one edge high) sets the lowest bandwidth,
8.62 MHz. At ss the logic chose one code below the model's copy of its rule at N = 13 and 17; the
count slips cover such a difference.

With the loop capacitor at half its value (`tests/faults/loop_filter_half_capacitor.patch` applied
to a copy, then `python3 benches/model.py --corner tt` there), C_lf reads 2.00 pF and bw_mhz
24.6-27.4 MHz, outside 8-25 MHz at every N but 12, with peaking 1.60 dB (9.6 min).
On the present design, with the bench's two processes: C_lf 2.00 pF, bw_mhz 23.78-26.67 MHz,
above 25 MHz at N = 10, 12, 15, 16, 17, 18 and 20, peaking 1.567 dB (9.5 min). With the pump's
base cells short (`tests/faults/pump_base_cells_short.patch`): Icp 26.4 uA at gain 2, bw_mhz
6.77-7.38 MHz, below 8 MHz at every N (9.4 min).

## Jitter budget at 5 GHz (tt, estimate)

10 kHz to 125 MHz, N = 20, the band and gain code of the logic's cold start. The phase noise by
source is in `doc/phase_noise.png` (`make model`).

| source | budget (ps rms) | model (ps rms) |
|---|---|---|
| line (ISF and .noise), accumulated over N cycles | 1.5 | 0.550 |
| pump, S = (T_on/T_ref)(S_P + S_N), with the bias cell's nb_cp | 0.8 | 0.510 |
| regulator output noise through kv | 0.8 | 0.544 |
| bias cell through the regulator's tail | 0.5 (with the next row) | 0.058 |
| reference path, trim and mux (scaled from the line's noise) | | 0.192 |
| root sum of squares (limit 4, stretch 3) | 1.9 | 0.948 |

At ss the total is 1.067 ps and at ff 0.868 ps. The pump's flicker noise sets the phase noise below
about 3 MHz; the line and the regulator set it above.
