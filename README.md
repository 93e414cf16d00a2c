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
 logic (rtl/, not built yet): sequencer, band search, gain calibration, trim, lock detector, registers
```

The blocks are one subcircuit a file in `analog/` (`bias`, `pfd`, `pump`, `loop_filter`,
`regulator`, `ring`, `counter`, `out_buffer`), joined with their wire loads by `analog/mdll.sp`;
`analog/README.md` holds the block contract and the timing of the select slot.

## Results

Every figure below is from transistors (schematic, pre-layout, wire loads x1) at the typical corner
(tt, 0.70 V, 25 C) unless the row says otherwise; none comes from a model, which is not built yet.
The whole-loop figures come from `make loop` (benches/loop.py, tt, N = 20, band code 5, gain code 3,
trim 0: lock vctrl found at 422.149 mV by six held runs, then 37 reference cycles closed with a 40 ps
reference step; 57 minutes). Rows marked "not met" or "not run" are on `signoff/pending`.

| figure | limit | result | run |
|---|---|---|---|
| locked at N = 20 (5 GHz) | 1 | **1** (20 edges in every cycle; detector error within 0.04 ps and vctrl within 0.5 mV over the last 10 cycles) | make loop |
| loop gain beta after a 40 ps step | 0.18-0.28 (plan) | about 0.26 (first correction 10 ps, then 0.74 a cycle) | make loop |
| power at 5 GHz | <= 6 mW | **0.762 mW** (vdd x mean current, last 10 cycles) | make loop |
| static phase error (trim 0) | <= 3 ps | **9.02 ps, not met** (pump offset and unequal mux-input edges: doc/design-notes.md) | make loop |
| reference spur at 5 GHz | <= -32 dBc | **-27.4 dBc, not met** (follows the static error) | make loop |
| select-slot margins: open after / open before / close after / close before | >= 12.5 ps each (half a stage) | 18.1 / 51.2 / 35.9 / 36.8 ps | make loop |
| regulator: headroom, rejection at 1 MHz, bandwidth, phase margin at vreg 0.40 and 0.47 V | >= 50 mV at ss, >= 32 dB, >= 150 MHz, >= 60 deg | met at tt, ss and ff: 68 mV worst (ss), 48.1-56.5 dB, 341-911 MHz, 73.7-75.5 deg (bias from an ideal 5 uA) | make regulator (tt, and --corner ss, ff) |
| window, line error -80 ... +80 ps, loop open | N edges, no runt, PFD within +-2 ps | **not met**: N = 20 meets -80 ... 0 ps, misses from +10 ps; N = 10 misses everywhere (PFD 10-19 ps off) | make window (N = 20, 10) |
| start-up from all nodes at 0 (R9): vdd ramps of 10 ns and 1 us, band codes 0 and 31 | fbdiv toggles within 32 reference cycles | met: 1.10-1.46 ns after the line reset's release, outputs differential | make startup |
| reference stopped low in lock (R10) | ref_ok within 8 ns; line runs on its held vctrl | ref_ok 4.76 ns, line runs, pump off; **vctrl not held** (falls 57 mV, 2 pF filter of that run) | make refloss |
| output range, band overlap, mismatch SPE, supply jitter, bandwidth, peaking, lock time, jitter | specification | not run: their benches and the model are not built yet | signoff/pending |
| ss and ff corners of the loop | specification | not run | signoff/pending |


## Set-up

Two commands do all the set-up, from the project's root (ngspice 45, the ASAP7 kit under $PDK_ROOT and
`signoff` on PATH; Python packages pinned in `requirements.txt`):

    make loop     # the main job: the whole loop on transistors at tt, locked at N = 20;
                  # writes the lock transient to doc/lock_transient.png
    make test     # the tests: pytest, then `signoff run signoff/meetrix.toml` whole (what CI runs)

`.ci/run` installs the pinned packages and runs `make test` on a clean clone.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It judges the
benches against the specification's rows, which are locked in `signoff/meetrix.limits.toml`; only a
last line of **SIGNOFF PASS** is signed off. Until every row is met, a run ends SIGNOFF OPEN, with each
item that is not met (or not built) listed with its reason in `signoff/pending`.

## Where things are

`analog/` blocks · `benches/` the loop bench and review runs (`benches/dev/` development decks and
behavioural stand-ins, used by no sign-off bench) · `measure/` waveform measurements (product code,
with pytest cases in `tests/`) · `signoff/` configuration, locked limits, pending list · `rtl/` the
logic (not built yet) · `doc/` design notes, review table, plots.
