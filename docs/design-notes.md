# Design notes

Each design failure: what failed, its cause, its fix, and the run that showed it. Changes to a port, a
budget or a figure's definition are recorded here too, with their reason. Figures are from
transistors (schematic, pre-layout) unless a note says behavioural or model.

## Interface changes

- **pfd takes fbdiv.** The architecture's pfd port list has no mid-count signal, yet the PFD must be
  cleared at mid-count and take ref from mid-count (design review R8). `fbdiv` (the counter's output,
  falling at mid-count) is added to pfd's ports after clk_int. `clk_int` stays in the list but is not
  used: the slot is timed from the line's own fb edge and ref_ok is self-timed (review cases 1 and 2).
- **Loop filter C_lf = 4 pF, not about 2 pF.** The ring's kv at 0.44 V is about 5.8/V at tt
  (measured by the ring's tuning sweep, `benches/dev/ring_tb.py`), against the 2.9/V the plan assumed;
  with Icp = 40 µA × gain, β = Icp·kv/(C_lf·fref) = 0.23 needs C_lf ≈ 4 pF at gain 1.0.
- **out_buffer leaves vreg unconnected.** Its restorer works from vdd alone; the port stays for the
  architecture's list.

## Failures

### Ring: first sizes fell into the common-mode latch (exploration)
- What: a 4-stage ring with main inverters of 4 fins and cross-coupled pairs of 2 fins, started from
  a differential initial condition, settled into a static state with each stage's sides equal and
  drew 53 µA with no oscillation.
- Cause: four inverting stages are non-inverting in common mode (design review R9); a weak
  cross-coupled pair cannot hold the sides apart from a start that is not clean.
- Fix: the differential reset in stage 1 (rst pulls s1p down and s1n up), released after vreg settles;
  the ring then starts differentially. The start-up deck (R9) is the run that must show it.
- Run: exploratory ngspice decks in the lead's scratch folder, before `analog/ring.sp` was written.

### Ring: stacked (twice-length) main devices too slow at ss
- What: with every main device two fins in series, the fastest code reached only 5.2 GHz at ss,
  105 °C, 0.47 V, wire = 2, below the 5.5 GHz budget with no band capacitor at all.
- Cause: stacking halves the drive at 0.47 V, where a fin gives only about 14 µA.
- Fix: single devices in the main inverters (the architecture's "where speed allows" does not hold
  here); flicker is left to the model's jitter estimate.
- Run: exploratory ring sweep (lead's scratch), then `analog/ring.sp` measured 6.7 GHz at ss,
  wire = 2, code 0 (first-cut band sweep).

### PFD: the slot opened on a level, not an edge
- What: in the first closed loop (all blocks behavioural, `benches/dev/loop_dev.py --tag behav`),
  the slot opened 17 ps before fb_p's natural rising edge, the mux passed ref too early, the slot
  re-opened after it closed, and the line stalled every other cycle while the pump drove vctrl up.
- Cause: the set condition was the level "fb_p low and tc high". tc rises about T/4 + latency after
  the counter's clock edge, which can fall inside a low half-period of fb_p; the slot then opened at
  once, late in that half-period, and caught the wrong edge. This is review case 1 in another form.
- Fix: the slot opens on fb_p's falling edge (a 20 ps pulse from fb_n rising) while tc is high; tc
  only enables. Both the transistor pfd and its behavioural stand-in changed.
- Run: `benches/dev/loop_dev.py --tag behav` then locked with 20 edges a cycle and vctrl settling to
  451.15 mV (behavioural).

### Development deck: behavioural stand-ins
- The behavioural ring first latched in common mode (its two sides had no coupling); the stand-in now
  derives each n node from its p node.
- The behavioural PFD's NOR latches were read from the wrong gate (the slot opened at reset).
- XSPICE flip-flops default to 1 ns output delays; set to 1 ps.
- With the XSPICE stand-ins in the deck, ngspice tightens its truncation tolerance, and the kit
  cells' extracted RC networks then collapse the time step (over 5 minutes for 1 ns); the development
  deck drives its controls straight from PWL sources while an XSPICE stand-in is present.
