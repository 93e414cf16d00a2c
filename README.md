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

Figures from `make test` (the sign-off run: every bench at tt, ss and ff; the band bench at -40 and
105 °C), on transistors (schematic, pre-layout, wire loads x1) unless the source says model or RTL.
The model's figures come from the phase-domain model fitted by the model bench to transistor block
runs at its corner; its jitter is an estimate. Each bench also runs alone at one corner:
`python3 benches/<bench>.py --corner <c>`. A row that is not met is on `signoff/pending` with its
reason; "no value" means the bench printed none, and why is on that list.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| range_low: fmin, -40 / 105 °C | <= 2.5 GHz | 1.19 / 1.52 | 0.78 / 1.01 | 1.81 / 2.27 | band | transistors |
| range_high: fmax, -40 / 105 °C | >= 5.0 GHz | 11.76 / 11.36 | 9.69 / 9.37 | 13.95 / 13.43 | band | transistors |
| band_overlap, -40 / 105 °C | >= 10% | 78.5 / 70.7 | 76.4 / 69.0 | 81.7 / 74.0 | band | transistors |
| spe_locked (after trim) | <= 3 ps | **no value** (not locked after the early step) | 0.62 | **no value** (no lock vctrl) | loop | transistors |
| spe_untrimmed (stretch: printed, worst of 20 seeds) | none | no value | 130.2 | 197.2 | pfdcp | transistors |
| static error before trim, no mismatch (printed) | none | 17.07 | 16.98 | no value | loop (held runs) | transistors |
| spe_mismatch (20 seeds, after trim) | <= 3 ps | **no value** (nominal run stops) | **112.5** | **186.4** | pfdcp | transistors |
| ref_spur | <= -32 dBc | **no value** | -37.4 | **no value** | loop | transistors |
| loop_bandwidth, N = 10 ... 20 | 8-25 MHz | 8.73-10.59 | 8.62-10.40 | 9.97-10.54 | model | model |
| peaking | <= 1 dB | 0.816 | 0.820 | 0.769 | model | model |
| lock_time | <= 4 us | 3.538 | 3.534 | 3.530 | model (the logic's own cold start) | model and RTL |
| jitter, integrated (estimate) | <= 4 ps at tt (stretch 3) | 0.948 | 1.067 | 0.868 | model | model |
| supply_jitter, 10 mV pk-pk 1 MHz (psrr_db) | <= 8 ps (stretch 4) | 1.73 (65.1 dB) | 1.87 (79.3 dB) | 1.92 (59.1 dB) | supply, alone (see below) | transistors |
| power at 5 GHz | <= 6 mW at tt | 0.832 | 0.747 | no value | loop | transistors |
| lock_typical | 1 at tt | **0** | | | loop (both runs) | transistors, and behavioural ring and counter |
| lock | 1 | **0** | 1 | **no value** | loop (both runs) | transistors, and behavioural ring and counter |
| model_agreement | <= 20% | 17.3 | **no value** | **no value** | loop | transistors against model |
| logic_bench: failures | 0 | 0 (17 cases) | | | logic | RTL around the edge-level model |
| logic_reset: unknown_outputs | 0 | 0 | | | logic | RTL |
| flow_violations, setup_slack, hold_slack | 0, >= 0, >= 0 | **not built** | | | flow | |

The loop bench at tt (`make loop`, 51 minutes alone): band 6, the trim-0 lock at 433.53 mV with the
detector at -17.8 ps, the trim search at its end code +63, then the transistor run from lock: the
40 ps late and the 40 ps early step each keep 20 edges in every cycle and the loop re-locks
(locked 1: spe_ps 1.92, spur_dbc -60.6, power 0.828 mW); the settling run (ring and counter
behavioural) locks in 18 cycles. The slot's margins at N = 20: 42.8 / 34.6 / 40.9 / 38.0 ps at tt,
57.0 / 20.2 / 52.7 / 26.8 ps at ss (half a stage: 12.5 ps). `doc/lock_transient.png` is that run's
record (`make loop`).

The supply figures come from `python3 benches/supply.py --corner tt`, `--corner ss` and `--corner ff`
run alone on this design (24, 27 and 37 minutes): the last sign-off run timed that bench out at 25
minutes, which is now 60.

Design-review runs (make targets; each result and its run in `doc/design_review.rst`):

| run | criterion | latest result |
|---|---|---|
| window, loop open, line error -80 ... +80 ps (`make window`) | N edges, no runt, PFD within +-2 ps | **not met** on the early side: tt, N = 20 meets -80 ... +30 ps, N = 10 -80 ... +20 ps; ss and ff not run |
| start-up from all nodes at 0 (`make startup`) | fbdiv toggles within 32 reference cycles | met at tt; ss, ff and the temperature ends not run |
| reference stopped low in lock (`make refloss`) | ref_ok trips, the line runs, never faster than locked | met at tt (ref_ok 4.81 ns, vctrl -2.5 mV, worst -1.4 ... -41.7%); ss and ff not run |
| regulator (`make regulator`) | headroom >= 50 mV at ss, rejection >= 32 dB, bandwidth >= 150 MHz, phase margin >= 60 deg | met at tt, ss, ff (68 mV, 48-57 dB, from 275 MHz, 73.7-75.5 deg) |
| delay trim (`make trim CORNER=c WIRE=w`) | monotonic, step <= 0.3 ps, reach >= +-10 ps | met at every corner, wire 1 and 2 (steps 0.176-0.249 ps) |
| whole transistor settling run at tt (`make settle`, about an hour) | locks from preset codes | not run with these blocks |
| phase noise by source (`make model`) | budget by source | `doc/phase_noise.png`; line 0.55, pump 0.51, regulator 0.54 ps rms (tt, estimate) |

The last whole `.ci/run` on a fresh clone took 111 minutes on 8 cores (each bench's wall time is
printed) and ended SIGNOFF FAIL, on a commit before three changes made after it from its logs: the
supply bench's time-out (25 to 60 minutes), the logic bench's import order in the fault copy
(the logic fault crashed the bench instead of failing its case), and the second circuit fault moved
from the band bench (about 55 minutes of the run) to the model bench (about 15 minutes a corner).
The loop bench takes 52-54 minutes a corner beside the other benches, the longest of them.

## Set-up

Two commands do all the set-up, from the project's root (ngspice 45, the ASAP7 kit under $PDK_ROOT and
`signoff` on PATH; Python packages pinned in `requirements.txt`):

    make loop     # the main job: the loop bench at tt, N = 20 (the transistor run from lock with
                  # both reference steps, and the settling run); writes doc/lock_transient.png
    make test     # the tests: pytest, then `signoff run signoff/meetrix.toml` whole (what CI runs)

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
