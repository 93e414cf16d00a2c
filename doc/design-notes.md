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

### PFD: the arbiters changed their minds when fb_p fell again
- What: in the pfd's own check (ideal line and reference stimuli, tt, fb 46 ps early), bb and late
  rose about 130 ps after the decision although fb had come first: bb read "ref first".
- Cause: the arbiters' inputs were the levels ref_r and fb_r gated by the window; fb_r falls half a
  line period after its edge, which released the mutex and handed it to the other side.
- Fix: each input is held once its edge has come (an OAI21 keeps it high until the window clears),
  and the three outputs are gated with the window's hold node so that they clear before their inputs
  do (a 26 ps glitch on late at the clear went with it).
- Run: the pfd check deck in the lead's scratch folder (pfd alone, ideal stimuli), errors +20, -60 ps:
  bb, early and late now hold their decision with no glitch.

### PFD: a dummy load device had no DC path inside
- What: every run with the pfd needed gmin stepping, with "singular matrix" at the internal drain
  node of the dummy load on ref_nr; the runner treats that warning as a failed run.
- Cause: the dummy was a device with drain, source and body tied to one rail, which leaves the
  model's internal nodes without a DC path.
- Fix: the dummy is now an inverter whose output goes nowhere.
- Run: `benches/dev/loop_dev.py --tran ring,pfd` (the run itself locked; its log carried the warning).

### Simulation: the kit cells' extracted networks stall ngspice
- What: runs that drive through kit cells took 10-20 Newton iterations a time point, ran many
  times slower than without them, and several aborted with "timestep too small" at a reference edge
  (once inside the kit buffer, once inside a tie cell).
- Cause: the extraction joins nodes with 10 uOhm and 30 mOhm resistors, and the tie cells hold an
  internal node through a device that is barely on. With ngspice's default 1 pA current tolerance
  the iterations do not settle.
- Fix: abstol = 10 pA in every whole-loop deck (every current of interest is a microamp or more);
  the runner's copy of a kit cell raises extracted resistors below 1 ohm to 1 ohm (a cell's delay
  moves by femtoseconds); the static codes come from two kit buffers (hi, lo) driven by DC sources
  instead of tie cells. The counter's development bench found the abstol effect first.
- Run: a 10 ns whole-deck run took 244 s with abstol 10 pA and had not finished after 20 minutes at
  the default (lead's speed decks); the bias check deck aborted at 38 ns before the floor and ran
  after it.

### Simulation: time step of the whole-loop decks
- What: with a 1 ps maximum step the whole deck (about 800 devices) simulates about 2.4 ns a minute,
  so the loop bench's 150 ns closed run would take over an hour.
- Cause: device evaluation is 92% of the time (about 6 us a device and Newton iteration), and the
  1 ps cap sets the number of time points.
- Fix: a 2 ps maximum step (100 points a 5 GHz period) for the whole-loop decks. Against 1 ps, a
  held-vctrl run at tt moved the line's period by 0.045% (202.07 to 202.16 ps) and the detector
  error by 2.4 ps after 20 periods; in the closed loop that offset is taken up by vctrl (about
  0.1 mV), and the loop bench finds the lock vctrl at the same step as its closed run. The 2 ps
  step aborted one ideal-stimulus pfd deck at a PWL corner; the 1 ps step is kept there.
- Run: lead's speed decks (held vctrl 0.42 V, 10 ns, tt): 1 ps 244 s, 2 ps 175 s.

### Loop bench: the bias cell needs about a microsecond to settle
- What: the first whole-loop held runs showed a net pump charge of +0.96 fC a cycle that hardly
  changed with vctrl (0.9685 to 0.955 fC over 6 mV), and the lock-vctrl search ran to its clip.
- Cause: the pump had almost no current. The bias cell's switched-capacitor reference settles over
  about a microsecond from its operating point (its regulation loop slews a 1 pF node with a
  1.25 uA tail), while a held run lasts 18 ns. The search also took a clipped root as converged.
- Fix: every whole-loop deck starts the bias cell and pump from the state they reach after 3 us
  from rest with the switched capacitor replaced by its average resistance (deck.bias_start), and
  the transient then runs the real circuit; a root outside 0.30-0.55 V now fails the search.
- Run: `python3 benches/loop.py --corner tt` (first attempt), then the lead's bias check decks
  (bias alone from its operating point: nb_cp 0.04 V at 1 ns, 0.24 V at 238 ns and still rising;
  the averaged start: nb_cp 0.264 V).

### Regulator: a light line at ss lost the amplifier's gain
- What: the first full regulator (2400-fin pass device, 48-fin mirror, no bleeder) gave a closed-loop
  bandwidth of 40.6 / 38.6 MHz and 33.0 dB rejection at 0.47 V with a 0.2 mA line at ss.
- Cause: at 0.2 mA the pass device's source-gate voltage (0.128 V) was below the mirror output
  device's saturation voltage, so that device left saturation (gm/gds about 5).
- Fix: mirror widened to 128 fins and a 250 uA bleeder from nb_reg on vreg; a 150 uA bleeder fell off
  the same edge (163 MHz), so 250 uA stays. The series resistor of the decap is 12 ohm (15 ohm left
  68.4 deg of phase margin; 10 ohm cut the light-line bandwidth to 262 MHz). The tail switch went
  from 32 to 64 fins (it dropped 27-50 mV and left the tail 25 mV from the edge at ss, 0.40 V).
- Run: `python3 benches/regulator.py --corner ss` (regulator bench), then its variant sweeps; after
  the fix 354 MHz and 48.1 dB at ss.
- Bench: the phase-margin deck needed .nodeset to reach its operating point, and BSIM-CMG's ids
  leaves out the m multiplier (the pass current read 1/30), so every block sizes by nf, never m.

### Output buffer: duty and clk_int latency
- What: a restorer without a latch gave 45.2% duty at ss, 0.40 V, 5.5 GHz; the first sizes gave a
  clk_int latency of 40.19 ps (over the 40 ps budget) with slow 46 ps input edges at ss.
- Cause: with only vreg on its gate the input n-device pulls down much more slowly than the fully
  driven p-device pulls up, and the single-ended chain switched at its own threshold; on slow edges
  the input device turned on late.
- Fix: a cross-coupled latch across the restorer's outputs (duty 49.73% in the same case) and input
  devices of 12 n-fins / 4 p-fins (35.1 ps with slow edges, 25.6 ps nominal at ss).
- Run: `python3 benches/dev/out_buffer_tb.py --corner ss` (and its --drv-nf 8 variant).

### Counter: the plain TSPC flip-flop glitched its output
- What: in a one-flop check deck (ss, 6 GHz, 3 fF) qb dropped from 0.665 V to about 0.35 V after
  every clock edge where d and q were both low: a glitch on tc in N-1 cycles of every N.
- Cause: stage 3's pull-down conducts at the clock edge while its precharged node is still falling.
- Fix: a third series device in stage 3's pull-down, driven by the inverse of stage 1's output.
- Run: the counter helper's scratch one-flop deck; then `python3 benches/dev/counter_tb.py --corner
  ss` shows a worst glitch of 0.43% of vdd (0.87% at ff).
- The counter's netlist is generated (analog/gen/counter_gen.py); its 302 devices make it the
  largest block in the whole-loop transient.

### First whole loop on transistors: locked, but beta and the static error are off
- Run: `python3 benches/loop.py --corner tt` (tt, N = 20, band 5, gain 3, trim 0; all eight blocks
  transistors): locked = 1, lock vctrl 422.149 mV, spe_ps 9.05, spur_dbc -27.3, power_mw 0.762,
  slot margins 18.1 / 51.2 / 35.9 / 36.8 ps against half a stage delay of 12.5 ps, 49 minutes.
- Loop gain: after the 40 ps reference step the detector error's deviation fell by 0.43-0.55 a
  cycle, so beta was about 0.5, twice the 0.23 target: the loop filter still had its first 2 pF and
  kv at 0.42 V is about 6.1/V. Fix: C_lf = 4 pF (beta about 0.25).
- Static error, first attempt (the 3 ps row, pending): the detector error settled at -18.5 ps
  (the line's own edge 18.5 ps before ref at the mux input) and the output's static phase error was
  9.05 ps. Two causes, measured in the same run: (1) the pump delivers a static +0.5 fC or so a cycle
  (held run at 0.4225 V: +0.20 fC of up-over-down current during the 62 ps reset overlap, +0.17 fC
  after the pulses, +0.05 fC of leakage), which the loop balances with a dn pulse; (2) the injected
  edge crosses stage 1 in 17.1 ps and a natural edge in 23.9 ps, because ref_p rises in 9.7 ps
  (20-80%) and fb_p in 18.8 ps: the band bank loads fb_p and the reference buffer's last stage is
  driven at vdd. The two partly cancel at the output. Planned fix (next attempt): no band bank on the
  fb nodes and a vreg replica stage before the reference buffer's last stage (so both mux inputs
  have the same edges at every band code), a shorter reset overlap and a balanced pump null, then
  the trim code as the logic would find it.

### Bias: nb_reg drifted with temperature; the current budget at 105 C
- What: nb_reg as a copy of the beta-multiplier current read 7.21 uA (+44%) at tt, 105 C (first bias
  bench version); the first draft's current was estimated at about 43 uA at tt, 105 C (limit 40).
- Cause: that current goes as T/R; and a 10 uA preset branch, the switched-capacitor current through
  a 1:1 mirror and a 2.5 uA op-amp tail all grow with temperature.
- Fix: nb_reg = vg/RREG through an op-amp loop (4.19-6.14 uA over tt/ss/ff in the bias bench); a
  7.5 uA preset branch, Iunit/14 with a 2x mirror, a 1.25 uA tail: 37.0 uA at tt, 105 C.
- Run: `python3 benches/dev/bias_tb.py --corner tt --temp 105`, and the helper's scratch operating
  points. The bias bench's own decks needed a 5 ps step (20 ps aborted at the non-overlap clock
  loop), rshunt at -40 C, and 1.2 us to let nb_cp settle from x = 0 at -40 C.
- Still open (for the logic): vc_preset settles from 0.30 V in 129 ns at tt and 183 ns at ss with
  2 pF (231 / 264 ns with 4 pF), longer than the sequencer's 32-cycle wait, and the 0.44 -> 0.47 V
  step takes 58-220 ns against the kv count's 8-cycle settle.

### Pump: the pulse deck was too slow
- What: 5 ns of the pump's pulse deck took 546 s.
- Cause: the default 1 pA abstol costs about 11 Newton iterations a point with BSIM-CMG.
- Fix: abstol 1e-10 in that deck (2 iterations a point). Run: `python3 benches/dev/pump_tb.py
  --corner tt --only tran`. The pump meets its match (0.54-2.17% worst over 0.35-0.50 V and all
  codes) and its null residual is +0.065 fC (1.57 ps) at tt, code 3, 0.44 V.

### Window bench (R1): the slow side and the band-dependent PFD zero
- What: at tt, N = 20 (band 5) with the loop open, line errors from +40 ps leave 1 or 0 edges in the
  cycle after the error, a runt on fb_n and up stuck high; +10 ... +30 ps keep 20 edges but the PFD's
  net pulse is 2.2-3.1 ps off the error (limit 2). At N = 10 (band 18) the net pulse is 10.5-18.7 ps
  off the error at every point, and +80 ps loses the line's own edge.
- Cause: the injected edge returns to fb_p T/2 - e after the line's own N-th edge, so fb_p's last
  high pulse is only T/2 - e wide (35.6 ps at +40 ps, after the slow edges); the restorer misses it
  and the C-element never sees fb high, so the slot never closes. The band bank on the fb nodes
  slows fb_p's edges (20-80% rise 18.3 ps at band 5, 39.8 ps at band 18) while ref_p, from the
  reference buffer, rises in 9.2-9.5 ps: the fb path's latency to dn exceeds the ref path's to up by
  an amount that grows with the band code. The slot also opens 48.8 ps after fb_p falls, after the
  reference edge from about +51 ps on.
- Fix: none yet (first attempt). Next: no band bank on the fb nodes (the bank's total kept on the
  other six nodes), a vreg replica stage before the reference buffer's last stage so both mux inputs
  have the same edges at every code, and a shorter slot-open and slot-close path.
- Runs: `python3 benches/window.py --corner tt --n 20` and `--n 10` (window bench). The bench's own
  first form also failed "output pulse narrower than T/4"; that criterion was the bench's and wrong
  (an injected error e shortens the injected period by e, a whole short pulse is the correct
  response), and the bench now judges R1's runt, a partial swing, and prints the narrowest pulse.
- The bench found two more things: the first slot can open at any line phase (the bench delays the
  reference from r1 on so the first slot opens before r1); and starting the bias cell settled raised
  the net pulse by about 0.9 ps against starting it from its operating point, even with the pump off.

### Reference loss (R10): dn drags vctrl down before ref_ok trips
- What: with ref stopped low in lock at tt, vctrl fell from 422.2 to 365.7 mV (out of the lock
  window) and the line free-ran at 3.33 GHz instead of on its held vctrl; ref_ok tripped 4.76 ns after
  the last reference edge, the line kept running and the pump stayed off after the trip.
- Cause: the slot after the last edge waits for ref; fb's own edge arrives in it, so dn sets
  (50.14 ns) and stays on until ref_ok clears the detector (52.87 ns): 2.73 ns x about 41 uA over
  2 pF, about 56 mV (half of it with the 4 pF filter now). ref_ok can't trip sooner than ref's 2 ns
  half-period.
- Fix: none yet (first attempt). Planned: clear the detector when up or dn stays on alone for longer
  than about half the slowest line period (200-250 ps), which keeps the capture range and limits the
  step to a few mV.
- Run: `python3 benches/refloss.py --corner tt` (reference-loss run, 2 pF loop filter).

### Start-up (R9): a 20 ns line-reset hold was too short after a 10 ns vdd ramp
- What: the line was released with vreg at 0.31 V (the check "vreg settled" read 0).
- Cause (likely, not isolated): vreg overshoots vctrl by 13-19 mV around 50 ns and settles within
  2 mV by about 100 ns; the bias cell's op-amp-regulated nb_reg slews its 0.5 pF node with a 1.25 uA
  tail, so the regulator's tail comes up slowly.
- Fix: the bench holds the line reset for 32 reference cycles, the sequencer's hold; all cases pass.
- Runs: `python3 benches/startup.py --corner tt` with a 20 ns hold, then with 128 ns.

## Logic

### Interface changes

- **The reference clock port is `ref_clk`.** `ref` is a SystemVerilog keyword, so no tool reads a
  port of that name; every other port keeps the architecture's name.
- **The logic gains the output `wide`.** It selects the pfd's wide early/late window until the trim
  has converged (R14).
- **bb, early and late are taken at the falling edge of ref.** The logic samples them half a period
  after the reference edge and again at the next rising edge, so the pfd must hold each decision
  until at least that falling edge. Today's pfd clears them when fbdiv rises, one line period after
  the edge (analog/pfd.sp, "bb = NOR(a1, opened_h)"); the edge-level model assumes the hold.
- **Lock also needs the count.** Lock is set after 64 clear cycles only if fbdiv gave 63 +- 1 edges
  over them (see the half-rate failure below); the 64-cycle rule is otherwise unchanged.
- **The pump is switched at the falling edge of ref.** That is near mid-count, where the detector
  is held clear, so the pump never takes part of a pulse when it turns on.
- **CountBias.** The top level's parameter (default 0) adds a fixed error to every fbdiv count, for
  the model bench's worst-count runs through `benches/logic.py`'s `cold_start`.

### Logic: a loop settled at half the rate was called locked
- What: with a band table whose fastest band reaches only 0.6 of 5 GHz at 0.47 V, the loop closed
  from 0.47 V settled with the line at exactly half the rate, one injection every two reference
  cycles, and lock was set at 3.36 us; cal_fail never came.
- Cause: the detector takes ref only after mid-count, so at half the rate it ignores every other
  reference edge and pairs the line's edge with the next one, with no error. The arbiters see the
  same pairs, and the lock rule (early and late clear for 64 cycles) holds.
- Fix: lock also needs 63 +- 1 fbdiv edges over the 64 clear cycles (lock_detector.sv). The case
  now ends in cal_fail at 8.014 us.
- Run: `make logic`, case half_rate_is_no_lock (model, edge level). The model's pytest
  (`tests/test_model_edge.py`) keeps the half-rate settling from 0.30 V as a known answer.

### Model: the slow side pulls in only from about 25%
- What: in the edge-level model, a loop closed with the line more than about 25% slow does not pull
  in: it settles at 0.77 of the rate (13 fbdiv edges in 20 reference cycles, early and late
  alternating) or, further out, at half the rate. From the fast side it always pulls in.
- Cause: a slow line lets the reference edge come before mid-count or before the slot opens; the
  detector then ignores it, and its pulses alternate in sign.
- Fix: none needed in the sequence, which closes the loop from the 0.47 V level on the searched band,
  on the fast side; a line so far off is reported as cal_fail. A disturbance that slows the line by
  over 25% would need auto-relock.
- Run: `make logic`, case manual_band_too_slow (band 31 at N = 20, 36% slow at 0.47 V), and
  `python3 -m pytest tests/test_model_edge.py` (24% slow pulls in, 28% and 32% do not, beta 0.26).

### Logic: the trim's step literal was minus one
- What: Yosys (read_slang) warned "vector literal too large for the given number of bits" at the
  trim update.
- Cause: `code + 1'sd1`: a one-bit signed literal holding 1 is -1, so the trim would have stepped
  down for either sign of bb.
- Fix: `7'sd1`. `make rtl-lint` now fails on any Yosys warning.
- Run: `make rtl-lint`, before the first cocotb run.

### Logic bench: a write to N just after reset was lost
- What: the first run of case lock_n10 locked at N = 20.
- Cause: the bench wrote N on the first rising edge after reset release, while the register block
  was still held by the reset synchroniser, which releases on the second edge.
- Fix: none in the logic (a synchronised reset release is intended); rtl/README.md states that
  writes are taken from the second rising edge after release, and the bench writes then.
- Run: `make logic`, case lock_n10.

### Reset test: the first form left every output unknown
- What: with ref never started, every output read x, in reset and after it.
- Cause: the test started rst_n at 0 with no event, and the registers' asynchronous resets act on
  rst_n's falling edge in simulation.
- Fix: the test drives rst_n from x to 0 just after time zero, as a reset pin does at power-up;
  with that every output is known in all seven samples, ref stopped or running.
- Run: `make logic` (the Icarus reset test).
### Counter: a shared keeper enable let the latches fight
- What: the first hand-written counter counted 12 at N = 10 at ss (N = 11 and 20 were right). While
  rst was high the latch of t6 sat at 0.19 V against its decode gate.
- Cause: the six latches' keepers shared one enable pair (six devices a latch). With rst high the
  keepers were cut from the rails but still joined to one another through the shared nodes, so a
  latch whose new value differed from its starting value was held by the other latches' keepers,
  against a minimum decode gate.
- Fix: each latch has its own keeper enable (eight devices a latch).
- Run: `python3 benches/dev/counter_tb.py --corner ss --n 10 11 20 --slow-ghz`.

### Loop filter: a device comment broke every deck that includes it
- What: ngspice stopped on `analog/loop_filter.sp` with "unknown parameter (minimum)" at NPI_N, so
  every deck that includes the loop filter (the bias bench, the window and reference-loss runs, the
  loop bench) failed while reading the netlist.
- Cause: the comment on NPI_N began with `$` right after `nf=1`. ngspice starts an inline comment at
  `$` only after whitespace, so it read the comment's words as device parameters.
- Fix: a space before the `$`. The parsed netlists of the bias cell, pump, loop filter, regulator
  and output buffer are otherwise the same as before their comments were rewritten.
- Run: `python3 benches/dev/bias_tb.py --corner tt --only ron` stopped with that error on the old
  text; with the fix it reads C_lf 4 pF and a preset switch of 1.24 kOhm at 0.44 V and 1.28 kOhm at
  0.47 V (0.03 nA off) at tt.

## Counter written by hand

`analog/counter.sp` is written by hand. The TSPC flip-flop is one subcircuit (`counter_tspc`, 10
devices), which the counter instantiates eleven times, and the generator (`analog/gen/`) is gone.
Function and timing are those of `analog/README.md`. The count fell from 302 devices to 242: flops
110, resets 16, decode 24, latches 48, entry muxes 20, feedback 12, outputs 6, reset and clock
buffers 6.

- Where the devices went. Each stage's output node s drives the next flip-flop directly, and the
  stages are stored in alternate polarity (odd stages take fb, even stages fbp), so the ring needs
  no output inverters. The device that stops the stage-3 dip is gated by d itself, not by an
  inverter of stage 1's node. tc is nor(s7, s8), the two stages that mark cycle N-1, in place of a
  decode gate and a twelfth flop. With rst high every flop except s9 already has d at the value
  that keeps its reset state, so one device (s held high) or two (p held high, s held low) reset it
  with nothing to fight; s9, whose d differs, keeps the cut precharge and the held p. The entry
  decode works from the pins and its six selects are latched, so the latches give both polarities
  and no select inverters are needed.
- Clocks: s1..s6 run on ck (two inverters, 11-19 ps after clk_int), s7..s11 on clk_int for the
  outputs' latency. The only path from clk_int into ck is the feedback, which passes q10 and a NAND
  before the entry flops: two gates that cover ck's delay.
- Limits that stay: TSPC holds its state on node charge, so clk_int must run while rst is low
  (the count is right at 1 GHz at ss, 105 C, N = 10, by `python3 benches/dev/counter_tb.py --corner
  ss --n 10 --freq-ghz 1.0 --slow-ghz`; slower was not run). The ring does not correct itself: an
  illegal state stays until rst, which the logic's restart gives.

Results of the counter bench (transistors, schematic, pre-layout, wire = 1), `python3
benches/dev/counter_tb.py --corner CORNER`: at every corner N = 10..20 at 6 GHz and N = 10, 15, 20
at 2.5 GHz, at tt also N = 10..20 at 5 GHz; every frame counted right and no check failed. Latency
is from clk_int rising to the output's 50% point, the worse edge; glitch is the largest excursion
from the rail between transitions.

| corner | tc latency | fbdiv latency | tc, fbdiv edge (10-90%) | glitch tc, fbdiv | clk_int load | power | wall time |
|---|---|---|---|---|---|---|---|
| tt | 24.5 ps | 22.4 ps | 20.4, 15.3 ps | 1.4, 0.70% | 2.21 fF | 21.9-24.9 uW at 5 GHz | 19 min |
| ss | 35.7 ps | 32.1 ps | 34.9, 25.7 ps | 1.17, 0.58% | 1.95 fF | 23.6-27.1 uW at 6 GHz | 8.4 min |
| ff | 17.2 ps | 16.2 ps | 12.1, 9.3 ps | 1.68, 0.90% | 2.63 fF | 30.5-34.3 uW at 6 GHz | 11.5 min |

The generated counter (the same bench on the commit before this change) read, at ss and 6 GHz
with N = 10 and 20, 32.6 ps (tc) and 32.7 ps (fbdiv), glitches of 0.13% and 0.43%, 1.68 fF on
clk_int and 28.4-33.0 uW; its two runs took 145 s against 120 s for the same two runs of this
counter (one run at a time).

## Block circuits

The block files keep only the reason beside each device; how each circuit works is kept here.

**Bias.** A weak-inversion beta multiplier (N1, N2 of eight times N1's fins, R1, the PMOS mirror
N3 and N4) makes I0 = n VT ln 8 / R1, about 2.5 uA, with no reference clock. Its rise with
temperature and the resistor spread cancel at the three corners (ss is hot with R x 1.2, ff cold
with R x 0.8). A resistor start-up (Rsu, NST1, NST2) acts only while nbm is low. nb_reg is a diode
fed 5 uA = 2 vg/RREG by an OTA loop, so it moves only with rscale. vc_preset is a gate-voltage
multiplier: NVM runs at the fin density where the nmos_lvt gate-source voltage is about 0.30 V at
tt and 25 C, ss and 105 C, and ff and -40 C, and its gate sits on a tap of RT1..RT3, so vc_preset
is Vgs(NVM) times the chain over the part below the tap (0.44 V on tap ta, 0.47 V on tb with step
high). Only resistor ratios enter, so rscale cancels. The pump's reference needs ref: CB, switched
by non-overlapping phases made from ref, is held at vb = Vgs(NVM) by an OTA that drives NPSC, so
I_sc = vb CB fref = iunit/14, and NPCP copies twice that into the pump's diode NCPD. CB is x cscale
like C_lf, so Icp/C_lf holds over the passive spread; RF and CF filter the 250 MHz ripple. If ref
stops, I_sc decays to zero and the pump has no current, while nb_reg and vc_preset keep running.
From en rising with ref running, nb_cp settled in about 0.5 us at tt in the bias bench; a restart
after ref returns was not simulated. The estimate at tt is about 32 uA: 5 for the multiplier, 2.5
for the two OTA tails, 7.5 for nb_reg, 7.5 for vc_preset and 8.6 for the switched capacitor and its
copy. iunit, the pump's unit current, is a parameter of the cell, and CB scales with it.

**Pump.** Icp = iunit x (0.6 + code/7). A unit is one nmos_lvt fin at the density of the bias
cell's nb_cp diode (iunit/35, 1.14 uA at 40 uA) or two pmos_lvt fins; the base cell is 21 units and
the gain cells 5, 10 and 20. Both sources stay on, and up and dn steer them between vctrl and a dump
node that the follower A1 holds at vctrl, so su and sd see the same voltage either way. A replica
(an up and a down cell, each with an always-on copy of its switch) meets at rep, and A2 sets the up
cells' gate line pb so that rep = vctrl; this matches up and down at the actual vctrl. The code and
en switch the cells' gates, so that no switch sits in the up path's headroom. With en low the cells
are off while the replica, A1 and A2 keep running on nb_cp (about 7 uA), so the pump restarts at
once.

**Loop filter.** C_LF from vctrl to vss is the whole loop filter: injection resets the phase every
reference cycle, so the tracking loop is first order. It is x cscale like the capacitor that sets
Icp. A transmission gate ties vctrl to vc_preset while preset is high.

**Regulator.** An NMOS pair with a PMOS mirror load, its tail mirrored from nb_reg. vctrl drives the
device on the mirror's output side (the inverting input) and vreg the one on the diode side. The
output is the gate of the PMOS pass device, which carries the whole line current; the mirror load
makes the pass gate follow vdd, so ripple on vdd barely changes the pass device's source-gate
voltage. The pass gate (about 100 fF against the amplifier's output resistance) is the second
pole. Rz in series with Cdec puts a zero near it, so that above both the loop gain falls as an
integrator times gm_pass Rz and crosses unity at 0.4-1.9 GHz over load and corner. Chf takes the
line's current pulses; its pole with Rz lies above the highest crossover. The 250 uA bleeder is the
least load. en low cuts the tail and pulls the pass gate to vdd, and vreg then decays through its
load and the bleeder.

**Output buffer.** in_p and in_n swing from 0 to vreg. Each drives an inverter on vdd, and a
cross-coupled latch across their outputs a and b makes them switch together at the differential
crossing. The input NMOS, with only vreg on its gate, is wider than the PMOS, and the input PMOS
stays weakly on (about 2 uA a fin) until the latch pulls that side low. clk_int is taken one
inverter later for a short latency, out after a tapered chain into 25 fF. vreg is not used.

## Loop bench at every corner

The loop bench (`benches/loop.py`) runs the specification's two-run form at each corner, N = 20.
It finds its own preset codes at the corner, with the whole deck on transistors:

| step | runs | how |
|---|---|---|
| band code | free-running line at vc_preset (preset switch on, injection and pump off), 5.2 ns each | the code whose line is nearest 5 GHz, with both neighbours run; 1/f is close to linear in the code, which picks the next codes |
| ring fit | the same at vctrl held 30 mV either side of vc_preset | frequency and ring current (0 V probe on the ring's supply) as quadratics in vreg; the counter's latencies from the vc_preset run |
| trim-0 lock | held vctrl, injection and pump on, read in the cycle of the third reference edge | the zero of the pump's net charge, bracketed 0.14 mV wide; spe_untrim_ps is the held runs' static phase error there |
| trim code | held runs at other codes | see below |
| transistor run | closed from the lock vctrl at the found codes, 34 cycles | late 40 ps step at cycle 4, early step at cycle 14, lock judged over the last 10 |
| settling run | ring and counter behavioural, trim 0, vctrl from vc_preset, 64 cycles | lock over the last 10 cycles; the first cycle from which it holds is printed |

The trim is found as the logic's sign search on bb would end. bb is decided on the restored mux-input
edges before the trim, so it depends on vctrl alone, and the trim only moves the vctrl at which the
pump's net charge is zero. The search therefore ends at the code whose lock vctrl is where bb changes
sign. The bench predicts that vctrl from the arbiter's own inputs (where g_fb and g_ref rise
together), brackets bb's change of sign with held runs to 0.6 ps of detector error, and finds the
two neighbouring codes between which the net charge at that vctrl changes sign. The net charge is
taken as the trim-0 charge (interpolated between held runs) plus a part that depends on the code
alone, so every held run serves both the bracket and the codes. Of the two codes, the one with the
smaller net charge is the preset; the search dithers between them. The lock vctrl at that code
follows from the charge slope.

The settling run closes the loop as the sequencer does, before the offset trim (trim 0). It runs
beside the held runs and the transistor run, so the bench needs three ngspice processes.

### Simulation: where the whole deck's time goes
- What: the whole deck (803 devices with the hand-written counter) ran about 4.5 ns a minute at
  the 2 ps maximum step, so the two-run form did not fit 55 minutes a corner.
- Cause: ngspice's resource report (`rusage all`) gives 91% of the transient time to loading the
  devices, about 3.7 Newton iterations a point and no rejected points: the time follows the
  number of points and iterations. The sparse solver spent 60 s on each operating point.
- Fix: trap with a 3 ps maximum step and the KLU solver for every run of the loop bench. The
  table is one held-vctrl run of the loop bench each (12.15 ns, tt, band 7, vctrl held at
  439.150 mV, read at the third reference edge); the last two columns are at the vctrl where that
  setting's net pump charge is zero, from the 1 ps slopes (ref and ref_up, 0.2 mV apart), which is
  where the closed loop settles:

  | setting | points | iterations/point | transient s | line period ps | lock vctrl mV | detector error ps | static phase error ps |
  |---|---|---|---|---|---|---|---|
  | trap 1 ps (reference) | 12212 | 3.15 | 276 | 199.512 | 439.059 | -8.040 | +7.432 |
  | trap 2 ps, sparse | 6137 | 3.68 | 175 | 199.630 | 439.154 | -8.049 | +7.489 |
  | trap 2 ps, KLU | 6137 | 3.68 | 162 | 199.630 | 439.154 | -8.049 | +7.489 |
  | trap 3 ps, KLU | 4114 | 4.08 | 82 | 199.818 | 439.307 | -7.952 | +7.434 |
  | gear 2 ps, KLU | 6137 | 3.76 | 127 | 199.998 | 439.449 | -8.018 | +7.391 |
  | gear 3 ps, KLU | 4114 | 4.18 | 100 | 200.545 | 439.925 | -8.335 | +8.123 |
  | trap 2 ps, reltol 2e-3 | 6137 | 3.62 | 144 | 199.630 | 439.154 | -8.050 | +7.490 |
  | trap 2 ps, every node saved | 6137 | 3.68 | 156 | 199.630 | 439.154 | -8.049 | +7.489 |

  Wall times moved by 20-30% with the machine's load (other runs shared it), so points and
  iterations are the firmer measure: 3 ps takes 26% fewer iterations than 2 ps. The step moves
  the held line's period (0.3 ps at 3 ps), which the loop takes up in vctrl (0.25 mV), while the
  detector error and static phase error at the lock point move by 0.09 ps and 0.002 ps. Gear
  shifts the period more and moves the static error by 0.7 ps at 3 ps. KLU gives the same
  waveforms (same points and iterations) and takes 21 s on the operating point against 60 s.
  reltol 2e-3 and saving fewer nodes buy nothing measurable. The other benches keep deck.py's
  2 ps default; KLU is deck.py's default for all.
- Run: `python3 benches/speed.py --corner tt --band 7 --vctrl 0.43915`.

### Simulation: 3 and 4 ps steps stopped ngspice after the counter's release
- What: with the generated counter (302 devices), the held run stopped with "timestep too small"
  (trouble at the static code buffer's input, xhi.n_m0_g) at 8.1 ns with a 3 ps maximum step and
  at 2.47 ns with 4 ps, trap or gear, sparse or KLU; a behavioural settling run at 2 ps stopped
  the same way at 38 ns (trap) and 76 ns (gear).
- Cause: not isolated. With rst_count held high the 4 ps run passed the same point, so the
  counter's first edges after its release start it; the saved waveforms hold no NaN up to the stop.
- Fix: with the hand-written counter the 3 ps runs pass (speed study above). The loop bench runs a
  deck that still stops at 3 ps once more at 2 ps and says so in its output.
- Run: `python3 benches/speed.py --corner tt --band 5 --vctrl 0.4222` at commit 44ecc81 (the
  generated counter, before the merge of the hand-written one).

### Settling run: no operating point once the transistor ring was out of the deck
- What: the settling run's deck (the ring and counter behavioural) found no operating point: gmin
  stepping, source stepping and the transient operating point all failed, with NaN in every node.
  The same deck with a ring of plain resistors, or with the transistor counter and the behavioural
  ring, failed too; with the transistor ring in place it passed, and `.nodeset` at the transistor
  deck's operating point did not help. Separately, the stand-ins' expressions could overflow (tanh
  of a large argument, a division by vreg near 0) while the solver searched.
- Cause: not isolated beyond "the transistor ring's absence"; the singular-matrix warnings at
  BSIM-CMG's internal nodes that the whole deck also shows are a likely part of it.
- Fix: the deck with the stand-ins starts with uic from the state at t = 0 of the same deck on
  transistors (deck.operating_point: that deck run for 2 ps, about 20 s with KLU), the stand-ins'
  nodes from their reset state; the internal device nodes start at 0 and settle within 1 ns, before the first reference
  edge (vreg dips 11 mV and is back by 1 ns). The stand-ins clamp vreg to 0.1-1 V and tanh's
  argument to +-20 inside their expressions.
- Run: `python3 benches/loop.py --corner tt` (the settling run's deck).

### Settling run: the first start state had the bias cell unsettled
- What: the first settling run with the stand-ins (tt, band 7, trim 0, 64 cycles) never settled.
  vctrl rose from 438.45 to 441.30 mV over 32 cycles while the detector error went from +29 to
  -45 ps, then fell, overshot, and the line dropped to 19 edges a cycle from cycle 47.
- Cause: the start state came from ngspice's `op`, which ignores `.ic`. The bias cell then sat in
  its unsettled state (nb_cp 0.034 V against 0.264 V settled), the pump had almost no current, and
  vctrl followed its leakage until nb_cp recovered, about a microsecond later.
- Fix: the start state is the first point of the transistor deck's own transient, whose operating
  point holds the `.ic` nodes (deck.operating_point).
- Run: `python3 benches/loop.py --corner tt` (its settling run, then the fixed one).

### Loop at ss: the detector's dn side never fires
- What: at ss (band 5, N = 20) every held run gave a net charge of about +7 fC a cycle whatever
  vctrl was (+6.98 fC at 444.42 mV with a detector error of +11.2 ps, +7.15 fC at 445.02 mV with
  -2.4 ps), so no lock vctrl exists and the loop bench stops there. The settling run at ss shows
  the same detector.
- Cause: in the pfd's dn flip-flop, y is precharged only while fb_t is low and rst_dn is off. At ss
  the fb window opens (opened rises, rst_dn falls) 115 ps after the reference-cycle's mark and
  fb_t, the restored fb edge through the trim's twin, is low only from 137.5 to 211.9 ps: 74 ps, in
  which the two series 2-fin PMOS do not lift dy past vdd/2 against its keeper. The dn flop takes
  no edge; up (143 ps) is ended by the mid-count clear instead of the detector's reset.
- Fix: none in the loop bench; the dn flop's precharge (or the window's timing) belongs to the pfd.
  The held runs now print each run's up and dn pulse widths.
- Run: `python3 benches/loop.py --corner ss` (held round 0); the node times are from one held run
  of the same deck (vctrl 444.72 mV) with rst_dn, fb_t and dy saved.
