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

RESULTS_TABLE

## Set-up

Two commands do all the set-up, from the project's root (ngspice 45, the ASAP7 kit under $PDK_ROOT and
`signoff` on PATH; Python packages pinned in `requirements.txt`):

    make loop     # the main job: the whole loop on transistors at tt, locked at N = 20;
                  # writes the lock transient to docs/lock_transient.png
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
logic (not built yet) · `docs/` design notes, review table, plots.
