# Meetrix: a multiplying-DLL clock generator on ASAP7

Meetrix is a clock-generator IP for the general clock tree of a system-on-chip: a multiplying delay-locked
loop (MDLL) that makes 2.5 to 5.0 GHz (N = 10 to 20) from a 250 MHz reference. It is designed at
transistor level on ASAP7 low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V ±5%, -40 to 105 °C,
pre-layout, in hand-written SPICE; its line runs on an op-amp-regulated supply. Once in every N line
cycles the reference edge replaces the line's own edge, so the line's phase is reset every reference
cycle and the tracking loop is first order in the frequency error.

```
 ref_in ──► pfd ────────────────────────── up/dn ──► pump ── vctrl ──► loop_filter (C_lf, preset)
  (kit     ref buffer (last stage on vreg) ─► ref_p/n ──┐              │
   buffer) restorers, select slot, PFD,                  │              ▼
           trim, arbiters, ref_ok     ◄── fb_p/n ──┐     │      regulator: NMOS pair, PMOS-mirror
              ▲ tc, fbdiv        sel_p/n ──────────┼──┐  │      load, PMOS pass device ◄── vdd
              │                                    │  ▼  ▼              │ vreg
           counter (÷N) ◄── clk_int ── out_buffer ◄── ring: mux stage + 3 stages, band bank
                                           │ out        (on vreg)
 bias ─► nb_cp (pump), nb_reg (regulator), vc_preset (loop filter)
 logic (rtl/): sequencer, band search, gain calibration, trim, lock detector, registers
```

The blocks are one subcircuit a file in `analog/` (`bias`, `pfd`, `pump`, `loop_filter`,
`regulator`, `ring`, `counter`, `out_buffer`), joined with their wire loads by `analog/mdll.sp`;
`analog/README.md` holds the block contract and the timing of the select slot.

## Results

Figures on the line with the band bank on stages 2, 3 and 4, on transistors (schematic,
pre-layout, wire loads x1) unless the source says model or RTL, at tt, ss and ff (the band bench
at -40 and 105 °C). Each figure comes from the run its column names: "sign-off" is `make test`
(every bench at every corner, side by side; figures read from its logs in
`build/signoff/meetrix/spec/<bench>/<corner>/command.log`), "alone" is
`python3 benches/<bench>.py --corner <c>`. The model's figures come from the phase-domain model
fitted by the model bench to transistor block runs at its corner; its jitter is an estimate. A
row that is not met is on `signoff/pending` with its reason; "no value" means the bench printed
none, and why is on that list.

| row | limit | tt | ss | ff | bench (run) | source |
|---|---|---|---|---|---|---|
| range_low: fmin, -40 / 105 °C | <= 2.5 GHz | 1.16 / 1.45 | 0.76 / 0.96 | 1.78 / 2.19 | band (sign-off) | transistors |
| range_high: fmax, -40 / 105 °C | >= 5.0 GHz | 11.36 / 11.00 | 9.31 / 9.03 | 13.55 / 13.06 | band (sign-off) | transistors |
| band_overlap, -40 / 105 °C | >= 10% | 77.7 / 68.0 | 74.7 / 64.8 | 81.4 / 72.6 | band (sign-off) | transistors |
| spe_locked (after trim) | <= 3 ps | 1.92 | **no value** (not locked after the early step) | 0.63 | loop (alone and sign-off; ff sign-off) | transistors |
| spe_untrimmed (stretch: printed, worst of 20 seeds) | none | 123.29 | 122.36 | no-mismatch run only: 8.96 | pfdcp (tt, ff alone; ss sign-off) | transistors |
| static error before trim, no mismatch (printed) | none | 17.72 | 16.46 | 11.46 | loop (alone and sign-off; ff sign-off) | transistors |
| spe_mismatch (20 seeds, after trim) | <= 3 ps | **104.50** | **104.93** | no-mismatch run only: 2.49 | pfdcp (tt, ff alone; ss sign-off) | transistors |
| ref_spur | <= -32 dBc | -60.6 | **no value** | -38.8 | loop (alone and sign-off; ff sign-off) | transistors |
| loop_bandwidth, N = 10 ... 20 | 8-25 MHz | 9.89-10.83 | 9.27-10.10 | 9.48-10.47 | model (sign-off) | model |
| peaking | <= 1 dB | 0.799 | 0.853 | 0.839 | model (sign-off) | model |
| lock_time | <= 4 us | 3.530 | 3.530 | 3.530 | model (sign-off; the logic's own cold start) | model and RTL |
| jitter, integrated (estimate) | <= 4 ps at tt (stretch 3) | 0.918 | 0.974 | 0.849 | model (sign-off) | model |
| supply_jitter, 10 mV pk-pk 1 MHz (psrr_db) | <= 8 ps (stretch 4) | 2.15 (64.9 dB) | 2.10 (82.2 dB) | 2.29 (59.1 dB) | supply (sign-off) | transistors |
| power at 5 GHz | <= 6 mW at tt | 0.828 | 0.733 (not locked) | 1.020 | loop (alone and sign-off; ff sign-off) | transistors |
| lock_typical | 1 at tt | 1 | | | loop (alone; both runs) | transistors, and behavioural ring and counter |
| lock | 1 | 1 | **0** | 1 | loop (alone and sign-off; ff sign-off; both runs) | transistors, and behavioural ring and counter |
| model_agreement | <= 20% | **67.5** | **149.0** | **132.8** | loop (alone and sign-off; ff sign-off) | transistors against model |
| logic_bench: failures | 0 | 0 (17 cases) | | | logic (sign-off) | RTL around the edge-level model |
| logic_reset: unknown_outputs | 0 | 0 | | | logic (sign-off) | RTL |
| flow_violations, setup_slack, hold_slack | 0, >= 0, >= 0 | **not built** | | | flow | |

The loop bench at tt (`make loop`, 52 minutes with the sign-off run beside it for its last 17):
band 6 in one round of three free-running runs, the trim-0 lock at 433.53 mV with the detector at
-17.8 ps in one held round, the trim's end code +63 in the next, then the transistor run from lock:
the 40 ps late and the 40 ps early step each keep 20 edges in every cycle and the loop re-locks
(locked 1: spe_ps 1.92, spur_dbc -60.6, power 0.828 mW); the settling run (ring and counter
behavioural) locks in 18 cycles. The slot's margins at N = 20: 42.8 / 34.6 / 40.9 / 38.0 ps at tt,
57.0 / 20.2 / 52.7 / 26.8 ps at ss (half a stage: 12.5 ps). The sign-off run gives the same
figures at tt (49 minutes beside the other benches) and ss (locked 0: the settling run locks in 17
cycles, the transistor run is not within +-1 ps of lock 20 cycles after the early step;
model_error_pct 149) and ff (locked 1 through both steps: band 11, trim +52, spe_ps 0.63, spur_dbc -38.8, power 1.02 mW, margins 32.7 / 46.5 / 33.0 / 46.2 ps, settling in 16 cycles, 57 minutes). `doc/lock_transient.png` is the tt run's record (`make loop`).

Design-review runs (make targets; each result and its run in `doc/design_review.rst`):

| run | criterion | latest result |
|---|---|---|
| window, loop open, line error -80 ... +80 ps (`make window`) | N edges, no runt, PFD within +-2 ps | **not met** at the early end: tt, N = 20 meets -92.5 ... +58.7 ps (at +73.6 ps the net pulse is 6.9 ps off), N = 10 -79.8 ... +59.9 ps (the +80 ps point has two runts); ss and ff not run |
| start-up from all nodes at 0 (`make startup`, `make startup-ends`) | fbdiv toggles within 32 reference cycles | met at tt with the line before the band bank moved onto stages 2, 3 and 4; the deck had stopped on the ring's new ports since; fixed, not run to the end again; see `doc/design_review.rst` (R9) for the corners |
| reference stopped low in lock (`make refloss`) | ref_ok trips, the line runs, never faster than locked | met at tt (ref_ok 4.81 ns, vctrl -2.5 mV, worst -1.4 ... -41.7%); ss and ff not run |
| regulator (`make regulator`) | headroom >= 50 mV at ss, rejection >= 32 dB, bandwidth >= 150 MHz, phase margin >= 60 deg, amplifier <= 200 uA | met at tt, ss, ff, wire 1 and 2 (make margins: headroom 69.2 mV at ss, 0.47 V; rejection >= 45.3 dB; bandwidth >= 275 MHz; phase margin 72.3-76.8 deg; amplifier 199.96 uA at ff); over its current budget at two crossings (make crossings) |
| delay trim (`make trim CORNER=c WIRE=w`) | monotonic, step <= 0.3 ps, reach >= +-10 ps | met at every corner, wire 1 and 2 (make margins: steps <= 0.251 ps, reach at least +12.9 / -12.3 ps at wire 2) and at the crossings run |
| whole transistor settling run at tt (`make settle`, about an hour) | locks from preset codes | not run with these blocks |
| phase noise by source (`make model`) | budget by source | `doc/phase_noise.png`; line 0.55, pump 0.51, regulator 0.54 ps rms (tt, estimate) |

A whole `.ci/run` on a fresh clone with an empty HOME (commit 4dde1cc) ended SIGNOFF OPEN, every failing item on `signoff/pending`, 322 pytest cases passed, in 98 min 39 s: the benches 83 minutes side by side (loop tt 55, ss 57, ff 66; pfdcp 62-64; model 18-40; supply 19-20; band 17-21 a corner and temperature), then the three faults, all caught, in 15 minutes. The crossings and trim runs of the margins study (`make crossings`, `make margins`) shared the machine for its first 49 and last 18 minutes at a lower priority; the same run of d4c0af2 alone took 86 min 33 s, with the same figures. CI aims at 30 minutes; this is not met: the loop bench's transistor runs at ff (2.5 ps step) and the pfdcp bench's 20 seeds are the longest parts.

### Margins with every wire load doubled

`make margins` runs every sign-off bench (and the regulator and trim benches) at tt, ss and ff
with the wire loads at x1 and x2 and writes `doc/margins.md`: each row's figure, its margin to the
limit and the run that made it (transistors, schematic; the model rows from the model fitted at
that corner and wire factor). The x1 column is the sign-off run of d4c0af2 (`make test`); the x2
runs were made with `--wire 2`, their wall times are in the same file. What holds at wire = 2: the
range and overlap (fmax at ss, 105 C 7.71 GHz, fmin at ff, 105 C 2.16 GHz, overlap >= 68.5%), the
model's rows (bandwidth 9.20-10.47 MHz, peaking <= 0.879 dB, lock 3.53 us, jitter 0.910 ps
estimate), supply jitter (2.44 / 4.50 / 2.22 ps), power (0.876 mW at tt), the regulator's
headroom, phase margin, bandwidth and rejection, and the loop at ff (locked 1, spe 2.84 ps, spur
-46.2 dBc). What does not: at ss the select slot opens 6.3 ps before the line's edge (20.2 ps at
x1, floor 12.5 ps), the early step is corrected the wrong way and the loop is not locked; at tt the
untrimmed error grows to 23.3 ps, beyond the trim's reach (spe 8.73 ps, spur -29.0 dBc) and the
settling run is not settled in 34 cycles. These are rows of `signoff/pending` (margins_wire2_*),
with the analysis in `doc/design-notes.md` ("Wire loads doubled"); no circuit has been re-sized for
them yet. `doc/tuning_curves_wire.png` and `doc/regulator_rejection_wire.png` compare x1 and x2.
`make crossings` runs each block's shortest bench at the crossings that no corner holds
(`doc/crossings.md`): the regulator's amplifier goes over its 200 uA budget at ss with the
passives at -20% (228 uA) and at ff, 105 C, 0.665 V (214 uA), and the bias cell's preset leaves
0.44 V +-10 mV at all four crossings (0.421-0.482 V); the pump, pfd (trim), line (band), counter
and output buffer meet their own budgets at every crossing run.

## Set-up

Two commands do all the set-up, from the project's root (ngspice 45, the ASAP7 kit under $PDK_ROOT and
`signoff` on PATH; Python packages pinned in `requirements.txt`):

    make loop     # the main job: the loop bench at tt, N = 20 (the transistor run from the preset
                  # row with both reference steps, and the settling run); writes doc/lock_transient.png
    make test     # the tests: pytest, then `signoff run signoff/meetrix.toml` whole (what CI runs)

Both install the pinned packages first (`make packages`, into `.ci/venv`, as CI does). The loop
bench starts from a committed preset row for its corner (`benches/presets.toml`: band, trim and
lock vctrl found on transistors, with a digest of the netlists, the decks and the corner); it
refuses a row whose digest no longer matches, and `make presets` (tt, ss and ff side by side,
about 25 minutes) writes the rows again after a change to a block or a deck.

`.ci/run` installs the pinned packages and runs `make test` on a clean clone.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It judges the
benches against the specification's rows, which are locked in `signoff/meetrix.limits.toml`; only a
last line of **SIGNOFF PASS** is signed off. Until every row is met, a run ends SIGNOFF OPEN, with each
item that is not met (or not built) listed with its reason in `signoff/pending`.

## Where things are

`analog/` blocks · `benches/` the sign-off benches and review runs (`benches/dev/` development decks,
used by no sign-off bench; `benches/behav/` the settling run's behavioural ring and counter) ·
`measure/` waveform measurements (product code, with pytest cases in `tests/`) · `model/` the
phase-domain model (`doc/model.md`) · `rtl/` the logic (`rtl/README.md`) · `signoff/` configuration,
locked limits, pending list · `doc/` design notes, the review table (`doc/design_review.rst`), plots.
