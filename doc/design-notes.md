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
- Run: exploratory decks before `analog/ring.sp` was written, not kept; the start-up deck
  (`make startup`) is the kept run that shows the differential start.

### Ring: stacked (twice-length) main devices too slow at ss
- What: with every main device two fins in series, the fastest code reached only 5.2 GHz at ss,
  105 °C, 0.47 V, wire = 2, below the 5.5 GHz budget with no band capacitor at all.
- Cause: stacking halves the drive at 0.47 V, where a fin gives only about 14 µA.
- Fix: single devices in the main inverters (the architecture's "where speed allows" does not hold
  here); flicker is left to the model's jitter estimate.
- Run: an exploratory sweep (not kept), then `analog/ring.sp` measured 6.7 GHz at ss,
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
- Run: a pfd deck with ideal stimuli (errors +20, -60 ps), not kept; bb, early and late then held
  their decision with no glitch. The kept runs of the arbiters are the trim deck's window
  measurements (`make trim`).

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
  the default (held-vctrl speed decks, since replaced by `python3 benches/speed.py`); the bias
  check deck aborted at 38 ns before the floor and ran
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
- Run: held-vctrl speed decks (0.42 V, 10 ns, tt): 1 ps 244 s, 2 ps 175 s; the kept form of this
  study is `python3 benches/speed.py` ("Simulation: where the whole deck's time goes").

### Loop bench: the bias cell needs about a microsecond to settle
- What: the first whole-loop held runs showed a net pump charge of +0.96 fC a cycle that hardly
  changed with vctrl (0.9685 to 0.955 fC over 6 mV), and the lock-vctrl search ran to its clip.
- Cause: the pump had almost no current. The bias cell's switched-capacitor reference settles over
  about a microsecond from its operating point (its regulation loop slews a 1 pF node with a
  1.25 uA tail), while a held run lasts 18 ns. The search also took a clipped root as converged.
- Fix: every whole-loop deck starts the bias cell and pump from the state they reach after 3 us
  from rest with the switched capacitor replaced by its average resistance (deck.bias_start), and
  the transient then runs the real circuit; a root outside 0.30-0.55 V now fails the search.
- Run: `python3 benches/loop.py --corner tt` (first attempt), then bias check decks, not kept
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
- Run: a one-flop deck, not kept; then `python3 benches/dev/counter_tb.py --corner
  ss` shows a worst glitch of 0.43% of vdd (0.87% at ff).
- The counter was first generated by a script (302 devices); it is now written by hand
  (`analog/counter.sp`: the TSPC flop once as a subcircuit, eleven flops and a NOR for tc, 242
  devices), and the generator is gone.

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
- Run: `python3 benches/dev/bias_tb.py --corner tt --temp 105` (operating points from separate
  decks, not kept). The bias bench's own decks needed a 5 ps step (20 ps aborted at the non-overlap clock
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
  0.47 V (0.03 nA off) at tt. The whole bias bench then passed at tt (`python3
  benches/dev/bias_tb.py --corner tt --jobs 1`, 10 min): vc_preset 0.439 and 0.469 V, nb_reg
  4.95 uA, nb_cp 5.77 uA, 32.1 uA in all, vc_preset settled from 0.30 V in 231 ns.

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
at 2.5 GHz, at tt also N = 10..20 at 5 GHz, two runs at a time; every frame counted right and no
check failed. Latency is from clk_int rising to the output's 50% point, the worse edge; glitch is
the largest excursion from the rail between transitions.

| corner | tc latency | fbdiv latency | tc, fbdiv edge (10-90%) | glitch tc, fbdiv | clk_int load | power | wall time |
|---|---|---|---|---|---|---|---|
| tt | 24.5 ps | 22.4 ps | 20.4, 15.3 ps | 1.4, 0.70% | 2.21 fF | 21.9-24.9 uW at 5 GHz | 19 min |
| ss | 35.7 ps | 32.1 ps | 34.9, 25.7 ps | 1.17, 0.58% | 1.95 fF | 23.6-27.1 uW at 6 GHz | 8.4 min |
| ff | 17.2 ps | 16.2 ps | 12.1, 9.3 ps | 1.68, 0.90% | 2.63 fF | 30.5-34.3 uW at 6 GHz | 11.5 min |

The generated counter (the same bench on the commit before this change) read, at ss and 6 GHz
with N = 10 and 20, 32.6 ps (tc) and 32.7 ps (fbdiv), glitches of 0.13% and 0.43%, 1.68 fF on
clk_int and 28.4-33.0 uW; its two runs took 145 s against 120 s for the same two runs of this
counter (one run at a time).

The start-up deck with this counter, `make startup` at tt (transistors), gave startup_ok = 1: in
the four reset cases fbdiv first rose 1.10 ns (band 0, line at 9.02 GHz) and 1.46 ns (band 31,
1.59 GHz) after the line reset's release, with 20 line edges in every fbdiv cycle, and both cases
without the reset ran differentially. The cases took 10.7, 10.9, 17.3 and 11.6 min (10 ns ramps)
and 67.6 and 75.9 min (1 us ramps), 194 min in all with one run at a time on a fully loaded machine,
against 14-15 and 74-87 min recorded with the generated counter.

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
node. The matching amplifier (a pre-amplifier with 64-fin inputs, then a second pair that steers its
tail between a dummy diode and the diode NPB whose gate pb feeds the up cells) compares dump with
vctrl: while both pairs are off, dump integrates I_up - I_dn, so the loop settles with the idle
currents equal and dump at vctrl within the pre-amplifier's offset, and the match is set on the main
cells themselves. dump's 0.5 pF is the loop's one slow pole (pb and the pre-amplifier's outputs are
diode nodes). Each pin drives one inverter in the pump whose output is a switch gate: the up pair's
gates fall fast and rise slowly, the down pair's rise fast and fall slowly, so each pair makes
before it breaks (see "Pump null"). The code and en switch the cells' gates, so that no switch sits
in the up path's headroom. With en low the cells are off while the amplifier keeps running on nb_cp
(about 22 uA at tt), so the pump restarts at once.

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

## Model

### Model bench: the band bank's bits do not add
- What: a band table fitted as a straight line in the code missed the measured periods by up to 4%
  at tt; a polynomial in the bits' own weights still missed them by 2.35% at tt and 4.22% at ss
  (code 0 and code 4 worst), and the line ran at 4.91 GHz where the table put 5 GHz (tt, band 7).
- Cause: the bits do not weigh 1, 2, 4, 8, 16 (an off bit keeps part of its capacitor through its
  switch, the small bits most), and any two bits on together slow the line by 5 to 17 ps more than
  each alone, about the same for every pair, so no function of a summed load fits.
- Fix: the period law carries a term for each bit on beyond the first (measure/blockfit.py), and
  each level other than 0.44 V measures five codes, two of them with two bits on. The fit now misses
  by 1.51% / 3.29% / 0.70% at tt / ss / ff (code 1, at 9 GHz and more), and by 0.60% / 1.80% /
  0.23% over the points at 2.1-6.0 GHz; the line ran at 5.003 GHz where the table put 5 GHz at tt
  (5.083 GHz at ss), and kv measured there agrees with the table's within 0.8%.
- Run: `make model` and `python3 benches/model.py --corner ss` / `--corner ff`; the fit's errors
  are printed.

### Model bench: the regulator's slow tail sets the windows
- What: after a 40 mV step of vctrl the line's frequency kept rising by 0.2% over 2 ns and was
  settled to 0.02% only after about 7 ns.
- Cause: the decap's zero (Rz Cdec = 1.2 ns) leaves a slow tail of about 1.5% of a step at vreg.
- Fix: the band table steps vctrl by 20 mV at most and waits 2.5 ns after each step (5 ns from the
  line's start); the kick run needs no wait, because the tail moves the kicked and the free run
  alike.
- Run: a 25 ns line run at tt (band 5, vctrl 0.40 -> 0.44 V), now the band table of `make model`.

### Model bench: windows sized for tt missed periods at ss
- What: at ss the band table stopped with "1 whole periods found; at least 2 are needed", and some
  windows at tt started inside the period in which the band code switched.
- Cause: the windows were sized from tt's periods with 30% to spare; the line at ss is about 1.37x
  slower, and one estimated period after a code switch can end before the first whole period.
- Fix: the estimate scales with the corner (SPEED in benches/model.py) and each window waits 1.5
  estimated periods after a code switch and spans two.
- Run: `python3 benches/model.py --corner ss`.

### Model bench: the pfd's operating point at ff
- What: the short pfd run that measures its load on the line stopped at ff, -40 C, with
  "Timestep too small" at the first time point, also with rshunt and stepping.
- Cause: the operating point of the whole pfd (latches, the trim bank's floating switch nodes) does
  not converge at ff, -40 C.
- Fix: the run starts from rest (uic); its gates settle long before the first input edge at 100 ps.
  At tt the load reads 0.650 fF either way.
- Run: `python3 benches/model.py --corner ff`.

### Model: vc_preset from power-up takes longer than the sequence waits
- What: vctrl reaches vc_preset within 1 mV 403 ns after en rises at tt and 518 ns at ss (from 0 V,
  the bias cell starting too); the sequence waits 72 cycles (288 ns) before the band search, and the
  step to vc_step took 176 ns at tt and 252 ns at ss against its 60-cycle (240 ns) wait.
- Cause: the 231-264 ns the sequence was sized for were measured from 0.30 V with the bias cell
  already running.
- Fix: none in the model; it hands the measured times to the logic's cold start (Fit.t_preset,
  t_step), which still locked at every N. Longer waits would fit the 4 us limit (lock 3.39 us).
- Run: `make model` (tt) and `python3 benches/model.py --corner ss`, the settling run.

### Model: the gain code puts beta above its target, and peaking over 1 dB at ss
- What: with the logic's own codes (its cold start around the fit) beta lands at 0.26-0.31 instead
  of 0.23: peaking 1.035 dB at ss (N = 15, gain 5, beta 0.306), 0.984 dB at tt (N = 18, count bias
  -1, gain 3, beta 0.291), 0.966 dB at ff; the row's limit is 1 dB. The logic picks one code above
  the model's rendering of its rule at 7 of 11 N at ss and 4 at tt.
- Cause: the kv count is the secant from vc_preset to vc_step, above the lock vctrl, where kv is
  8-10% higher; Icp at tt is 4% above its nominal 41 uA; the gain code's steps are 14% apart; and at
  ss the step to vc_step settles in 252 ns against the sequence's 240 ns wait, so the high count is
  still short (the edge model settles vctrl with a time constant of t_step / 5).
- Fix: none in the model (it reports what the logic does). For the logic: aim the rule at about
  0.21, which puts the secant's bias inside the window, and wait at least the measured t_step at ss
  (about 64 cycles) before the high count.
- Run: `python3 benches/model.py --corner ss`, `make model` (tt), `--corner ff`. Before the logic
  landed, the model's own rendering with the log of the count ratio gave 1.002 dB at tt.

### Model bench: benches/model.py is not importable as `model`
- The bench shares its name with the package model/, so `import model` finds the package. The loop
  bench loads it by path (importlib.util.spec_from_file_location), as `benches/loop.py` does.

### Model bench: run time
- What: the bench took 24-26 minutes a corner in the sign-off run beside the other benches, and
  the sign-off runs it six more times for the two circuit faults, so the faults waited on it. At
  tt it took 15.2 minutes with one ngspice process, alone until its kick run and beside other
  runs from there.
- Cause: every block run ran after the one before on one thread. At tt, from its run folders:
  the band table 4.3 minutes (58 ns of the line at a 2 ps step), the kick run 6.4 (the kicked and
  then the free run, 23 ns each at 1 ps, in one deck), the pump 1.2, the operating point 0.9, the
  frozen points 0.6, the 33 cold starts 2.5, the rest 0.3. Most of these runs need nothing from
  each other.
- Fix: `--jobs` (default 2): every run is a job of a pool of two ngspice processes, started as
  soon as what it needs is in. The band table is cut into two runs of consecutive points, each
  from rest (at tt 32 and 31 ns instead of 58; no vctrl step grows). The free run is its own deck
  of the same circuit and starts beside the operating point: it needs only an end time, sized for
  a period 5% above the band table's, and f0 is read over the kicked run's span. The kicked run
  (its spacing from the operating point's period, as before) runs beside the pump and the
  regulator; the frozen points follow; the cold starts run two at a time. The time steps, the
  settles, the windows and the kicks are as they were; nothing is simulated coarser or shorter.
- What it moves: the band table's periods by up to 116 ppm (rms 36 ppm) at tt against the one-run
  table; the first run's points, whose history is unchanged, moved by up to 64 ppm, which is
  ngspice's own spread between two runs of different length. The free run as its own deck moved
  the edges by at most 9 fs against the second run of one deck (same inputs). Through the lock
  point (vctrl 0.02-0.04 mV apart) the ISF values move by up to 2% and the figures by less than
  their tolerances (table below). At ss, N = 11, the logic's nominal cold start now picks gain 4
  where it picked 3: its kv count sits on the code's boundary (slip -1 gave 4, +1 gives 3 in both
  runs), and the cases already held both codes, so bw_mhz and peaking_db keep their values.
- Tried and not kept: the operating point's middle point in a run of its own beside the two kv
  points (so the kicks start 30 s sooner) moved the incremental resistance from 317.7 to 295.9 ohm
  at tt: the kv points then follow a 10 mV step (the regulator's tail is larger 2.5 ns later) and
  the current's windows are not whole periods, so the run stays one deck of three points. KLU: with
  it ngspice's resource report gives 84% of the operating point deck's time to loading the
  devices and 6% to factoring, and it runs no .noise, so it buys little here.
- Runs (`python3 benches/model.py --corner <c>`; before: the bench at 7737577, one process;
  after: --jobs 2; the machine's load average beside them in brackets, 8 cores):

  | corner | bw_mhz before / after | peaking_db | jitter_ps | lock_us | wall min before / after |
  |---|---|---|---|---|---|
  | tt | 9.888-10.823 / 9.889-10.827 | 0.7986 / 0.7989 | 0.9200 / 0.9179 | 3.5300 / 3.5300 | 15.19 (0.3, then 6-10) / 10.28 (11) |
  | ss | 9.273-10.098 / 9.274-10.103 | 0.8526 / 0.8530 | 0.9744 / 0.9737 | 3.5300 / 3.5300 | 16.38 (10) / 10.84 (12-14) |
  | ff | 9.47-10.47 / 9.475-10.469 | 0.8388 / 0.8389 | 0.8495 / 0.8485 | 3.5300 / 3.5300 | not run alone / 8.95 (7-11) |

  ff before is the last sign-off run's (24-26 minutes a corner there, beside the other benches).
  The user CPU time of a run rose from 15.0 to 16.4-16.8 minutes (the second band run's start,
  the free run's 5% margin, and the load).
  The two circuit faults at tt, each applied to a copy (`patch -p1`) and run there with the new
  bench: the half loop capacitor gives bw_mhz 23.78-26.67 MHz (above 25 at 7 of the 11 N) in 9.5
  minutes (the bench at 7737577: 23.78-26.66 MHz at the same 7 N in 17.5 minutes, one process),
  the short pump base cells 6.77-7.38 MHz (below 8 at every N) in 9.4 minutes.

## Interface changes: the line and the detector (second review)

- **ring gains pre_p, pre_n** (stage 3's outputs) at the end of its ports, as planned. pre_p rises one
  stage before fb_p.
- **pfd gains pre_p, pre_n** after fb_n, and **wide, band0..band4** after en_inj, as planned. band0..4
  switch the reference path's copy of the band bank (R18), not a replica for the slot's opening: the
  slot opening needs no band code (below).
- **mdll gains wide** after cp_en; benches/deck.py drives it low.
- **The band bank moved to stages 2 and 3.** Stage 1 (the mux) and stage 4 (fb_p/fb_n) carry no band
  capacitor; stages 2 and 3 carry the whole bank (unit 3.2 fF on four nodes instead of 1.6 fF on
  eight, the same total). The mux inputs then have one load at every code, the reference path needs a
  copy of stage 3 only, and stage 1's delay (about 15-20 ps) no longer depends on the code, so the
  slot opened from fb_p's falling edge tracks it without a band-loaded replica (R16's equivalent).
  The out_buffer's input (out_p/out_n) now carries twice the bank it did.
- **The slot opens from fb_p's own falling edge, about 55 ps later** (two gate delays more than
  before), and closes on ref_r and the earliest of pre_r, fb_r and the detector's reset. No band
  code reaches the slot logic.
- **The trim is built from NAND units and driven from the arbiters' latched edges.** The delay trim
  takes g_ref and its fb twin g_fb (each set by its edge once the slot has opened, held until the
  clear), so each passes one edge a reference cycle whatever the width of the line's pulse.

### Window bench: the PFD read 9-10 ps off the line error (trim twin at the line rate)
- What: at tt, N = 20, band 5, loop open, the PFD's net pulse was 8.8-10.4 ps more negative than
  the line error at every point from -84 to +15 ps, although the two mux inputs now had the same
  edges (ref_p 10.8 ps, fb_p 11.8 ps 20-80%) and the trim deck balanced code 0 within 0.2 ps.
- Cause: the fb twin of the trim stage toggled with fb_p at 5 GHz. Its inner node carries 127 units
  (48 ps from input to node) and never settled within a half period, so it crossed 9.3 ps earlier
  than the reference's, which toggles once a reference cycle (a debug run with the trim's inner
  nodes saved: ref_r to tr 48.2 ps, fb_r to fr 38.9 ps).
- Fix, first attempt: both trim drivers as NAND2 gates with `opened`, so each passes one edge a
  cycle from the same static state. The whole negative side then read -0.49 to -0.62 ps, but from
  +20 ps (reference early) the net pulse ran 4-100 ps over the error: the twin's slow node (48 ps
  from input to node) cannot pass the line's last pulse, T/2 - e wide, before it ends.
- Fix: the trim and the twin are driven from the arbiters' latched edges g_ref and g_fb (set by
  the edge once the slot has opened, held until the clear at mid-count): one edge a cycle, held.
- Runs: `python3 benches/window.py --corner tt --n 20 --targets=-80,-40,0,40,80`, the same deck at
  vctrl 0.4147 V, then `python3 benches/window.py --corner tt --n 20`.

### Window bench: an early reference stopped the line (stage 3's runt, then a swallowed pulse)
- What: at N = 10, band 20, +67 ps (reference early), the slot never closed: the mux stayed on ref
  and the line stopped until the next reference cycle (1 output edge in that cycle). At N = 20,
  band 5, the same from about +45 ps.
- Cause: with the reference early, the line's own last pulse is T/2 - e wide at every stage. At
  N = 10 stage 3 (which carries the band bank, 64 fF at code 20) turned it into a runt (pre_p rose
  to 0.31 of 0.44 V), so pre_r never rose and the C-element never closed. At N = 20 a reference
  earlier than T/2 minus the slot's opening delay waits for the slot, and the pulse left at stage 1
  (about 45 ps) dies in stages 2 and 3 (about 33 ps each at band 5): no pre or fb edge comes at all.
- Fix: the C-element takes pre_r or fb_r (fb_p is restored by stage 4 where pre_p is a runt), and
  the detector's reset closes the slot as well, so a swallowed pulse costs one line edge (the up
  pulse runs into the 0.25 ns timeout, which then closes the slot) instead of a stopped line. The
  early side's reach at N = 20 stays limited by the ring: a pulse narrower than about 1.4 stage
  delays of a banked stage does not pass stages 2 and 3 (see the window results).
- Runs: `python3 benches/window.py --corner tt --n 10 --scan-bands 18,20 --scan-vctrl 0.44` and
  `python3 benches/window.py --corner tt --n 20 --targets=-80,-40,0,40,80`.

### Delay trim: units that drew their charge from the code lines
- What: the first unit was a p-device whose gate was the trim node and whose source and drain were
  its code line. Bits of 32 and 64 units weighed less than the lower bits (code 0 sat 5.7 ps below
  code -1 at tt), and the operating point needed stepping (singular matrix at the devices' inner
  nodes) and failed at ff, -40 C. Units as inverters powered from the code line had the same sag
  (0.05-0.17 ps a unit, non-monotonic at every carry).
- Cause: each unit takes its channel or output charge from its code line during the edge, so the
  line sags through its driver by an amount that grows with the bit's weight; a device with source
  and drain tied and its channel off leaves inner nodes without a DC path.
- Fix: a unit is a NAND2 of the trim node and the code line, fed from the rails, two fingers of one
  fin a device (single fingers weighed 40% less at ss), with a proportional wire stub. The trim deck
  then reads 0.20-0.25 ps a step at tt, monotonic, reach +14.0 / -13.4 ps.
- Runs: `make trim CORNER=tt` (and ss, ff) over each version.

### Trim deck: code changes inside the previous measurement; ff operating point
- What: at ss the table jumped by several ps between neighbouring codes; at ff (-40 C) no stepping
  found the operating point of the pfd with the kit buffers (rshunt did not help).
- Cause: at ss the reference reaches the trim 0.2 ns after ref_in, after the code had already
  changed for the next period. At ff the latches' operating point is the likely cause; the kit
  buffer alone converges.
- Fix: 0.6 ns a code, the code changed 0.35 ns after each edge, the clear after the trim's output;
  the deck starts with uic and two settling periods before the first measured code.
- Run: `make trim CORNER=ss`, `make trim CORNER=ff`.

### Whole-loop decks: the loop filter's device line is rejected by ngspice
- What: every deck that includes analog/loop_filter.sp stops with "unknown parameter (minimum)".
- Cause: the comment of NPI_N starts with "$" and no space before it (`nf=1$ minimum`), which
  ngspice reads as part of the parameter.
- Fix: a space before the "$" in analog/loop_filter.sp (not changed here); the line and detector's
  runs used the blocks with that space added, through $SIGNOFF_NETLIST.
- Run: any `make window` or `make refloss`.

### Window bench (R1, R13, R16, R18): the new line and detector at tt
- Results (transistors, schematic, wire = 1, tt, loop open, trim 0). N = 20, band 5, 10 ps steps:
  from -80 to +30 ps every point holds 20 edges a cycle, no runt, and a PFD net pulse within
  -0.55 ... +1.99 ps of the line error (-0.55 ... +0.30 ps up to +20 ps). N = 10, band 20, 20 ps
  steps: from -80 to +20 ps, 10 edges, no runt, net pulse within -0.55 ... +0.02 ps. Slot margins
  at zero error: N = 20 open after 40.0, open before 41.4, close after 39.7, close before 44.5 ps
  (T/16 = 12.5 ps); N = 10 40.0, 143.5, 38.5, 144.4 ps (T/16 = 25 ps).
- What failed: the early side. N = 20 from +40 ps: 19 edges in one cycle, up runs into the 0.25 ns
  timeout (net pulse about +400 ps). N = 10: +40 ps reads +4.3 ps off; from +60 ps the net pulse
  is about +590 ps off (10 edges are kept).
- Cause: with the reference early the line's own last pulse is T/2 - e wide at every stage, and at
  N = 20 a reference earlier than about T/2 minus the slot's opening (55 ps) waits for the slot,
  which leaves a pulse of about 45 ps. With the whole bank on stages 2 and 3, those two stages take
  about 33 ps each at N = 20 and about 80 ps at N = 10, and a pulse shorter than about twice their
  delay dies in stage 3 (N = 10, +60 ps: 130 ps wide at stage 1, passed by stage 2, lost in stage
  3). Stage 4 then never sees the line's own edge; the detector's reset closes the slot, so the
  line loses at most one edge, but the PFD reads the timeout.
- Fix: none in this round. The early side needs every stage at about T/8: the bank on all eight
  nodes again, with a copy of stages 3 and 4 and their banks in the reference path (R18's first
  form), and the slot's opening delayed by a copy of stage 1 loaded at the band code (R16's first
  form). That costs about 20 more switches in the pfd and brings back the 20 taken out of the ring.
- Runs: `python3 benches/window.py --corner tt --n 20` and
  `python3 benches/window.py --corner tt --n 10 --targets=-80,-60,-40,-20,0,20,40,60,80`
  (19 minutes). The window runs used a trim driver of 4 n-fins / 6 p-fins; with the final 5 / 8
  two points of the same deck (N = 20, vctrl 0.4149 and 0.41265 V) read -41 and +24 / +16 ps with
  the net pulse within +0.23 and +0.27 ps, 20 edges, no runt.

### Whole-loop decks do not reach an operating point at ff
- What: the window bench at ff (N = 20, band 10, vctrl 0.44 V) and any whole-loop deck at ff,
  -40 C, stop at the operating point ("trouble with node xhi.n_m0_s", a kit buffer), after gmin and
  source stepping fail. The blocks of 19b8897 (before this round) fail the same way; rshunt and
  more source steps do not help.
- Cause: not isolated; the kit buffers alone converge at ff.
- Fix: none yet. The ff window spot check and the reference-loss run at ff could not run. The trim
  deck (pfd alone) starts with uic instead.
- Run: `python3 benches/window.py --corner ff --n 20 --scan-bands 10 --scan-vctrl 0.44`.

### Device count of the line and the detector
- The pfd has 331 devices (236 before this round) and the ring 68 (88): 75 more in the whole-loop
  deck. Most of the pfd's are the reference path's copy of stage 3 with its bank switches, the pre
  restorer and its copy, and the trim's NAND units (four devices a bit, eight in the twin); the ring
  lost the 20 band switches of stages 1 and 4.

### Trim deck at ss: neighbouring steps of 0.07 and 0.38 ps
- What: with one reference period a code, ss read steps of 0.07-0.08 ps and 0.33-0.38 ps side by
  side at both ends of the range (codes -64 ... -61 and +61 ... +63), while the middle steps were
  about 0.2 ps; tt and ff were even (0.18-0.23 ps).
- Cause: the steps that follow a large code change come out wrong, at the bottom after the first
  codes and at the top after the jump from +33 to +61; the units' inner nodes settle over more than
  one period at ss, 105 C. The deck measured too soon after a change; the logic changes the code
  once in 32 reference cycles.
- Fix: two periods a code, read on the second edge.
- Runs: `make trim CORNER=ss` and `make trim CORNER=ss WIRE=2`, before and after.

### Reference loss (R10): the lone dn pulse now ends at the detector's timeout
- Result (transistors, tt, N = 20, band 5, 4 pF, reference stopped low after 8 cycles): ref_ok
  trips 4.81 ns after the last edge, the line runs (19-20 output edges in every 4 ns), the pump
  stays off, and vctrl moves by -2.51 mV over the 100 ns (-0.004 mV after the trip), inside the
  lock window. The output never runs faster than locked: over every run of 20 periods the
  frequency stays between -41.7% (the line waits in the open slot until ref_ok trips, the longest
  gap 3.0 ns) and -1.4% of 5 GHz. The run was not locked when the reference stopped (detector error
  -4 to -13 ps over the last cycles; locked_before = 0), so the figures hold for a loop close to lock.
- The fix for the earlier 57 mV drag: either of up and dn alone for longer than about 0.25 ns (tt)
  sets the detector's reset (a weak charge of 8 fF, emptied at once when both are low), well beyond
  the capture range's pulses; the reset then holds until the clear.
- Not run: ss (time) and ff (no operating point, above).
- Run: `make refloss` (benches/refloss.py, tt, 41.5 minutes).

### Whole loop with the new line and detector: locked, static error now the pump's alone
- Run: `make loop` (benches/loop.py, tt, N = 20, band 5, gain 3, trim 0; 68 minutes): lock vctrl
  414.024 mV after three held rounds, then 37 cycles closed with a 40 ps reference step. The bench
  stopped in its own analysis ("no output edge within T/4 of t_ref + latency"): it hands every
  reference edge to measure.cycles.locate_cycles, and the first one, before injection starts, has
  no injected edge near the final latency (196 ps against 75.5 ps). The same figures from the same
  record without that first edge (measure.loop.locked_run_figures on the edges from the second on):
  locked = 1, spe_ps 17.25 (trim 0), spur_dbc -21.5, power_mw 0.780, slot margins 40.0 / 40.7 /
  39.1 / 45.9 ps (T/16 = 12.5 ps).
- What: the static error grew from 9.0 to 17.3 ps. The detector error settles at -18.3 ps: the
  loop holds a dn pulse of that width to cancel the pump's net charge a cycle (held runs: +0.25 fC
  at 0.4138 V, 0 at 0.41402 V, about -0.011 fC a 10 uV step).
- Cause: the two mux inputs now have the same edges (the window bench reads the PFD within 0.6 ps
  at every error from -80 to +20 ps), so the injected and the natural edges leave stage 1 alike, and
  the pump's offset is no longer partly cancelled by the edge mismatch that the earlier loop had.
  The trim's reach (+12.4 / -12.0 ps at ff, wire = 2) does not cover 18 ps.
- Fix: the pump's null (pump and its bench), after which the trim takes only mismatch; not in
  this part.

### Delay trim and arbiter windows: results (R14, R15)
- Trim (transistors, pfd alone, `make trim CORNER=c WIRE=w`, 4-10 minutes each; two periods a code
  at tt, wire = 2 and at ss, one at the others): monotonic at every corner and wire, every step
  within 0.3 ps, reach beyond +-10 ps. Steps and reach (code 0 against its twin):

  | corner, wire | step min-max (ps) | reach +63 / -64 (ps) | code 0 (ps) |
  |---|---|---|---|
  | tt, 1 | 0.187-0.227 | +13.25 / -12.66 | -0.29 |
  | tt, 2 | 0.178-0.205 | +12.39 / -11.94 | -0.29 |
  | ss, 1 | 0.198-0.239 | +13.99 / -13.37 | -0.40 |
  | ss, 2 | 0.188-0.226 | +13.03 / -12.57 | -0.30 |
  | ff, 1 | 0.182-0.222 | +13.18 / -12.61 | -0.20 |
  | ff, 2 | 0.176-0.205 | +12.38 / -11.96 | -0.22 |

- Windows (delay of each window chain, early and late within 0.3 ps of each other), narrow / wide:
  tt 20.3 / 56.4 ps, ff 14.6 / 34.8 ps, ss 29.2 / 90.4 ps (wire = 1); with wire = 2 tt 27.2 / 60.5,
  ff 18.4 / 37.0, ss 40.9 / 97.5 ps. The switched part is an ideal capacitor, so the wide window
  spreads about 2.6:1 from ff to ss.

## Range and supply benches

### Simulation: no operating point at ss and ff, -40 C
- What: the band deck (bias, regulator, ring, out_buffer, pfd, kit buffers) found no operating
  point at ss and ff, -40 C. Direct Newton, gmin stepping, source stepping and ngspice's transient
  operating point all ended in NaN ("Transient op failed, timestep too small"), run as a plain deck
  under `signoff sim` too. The pfd alone and the bias cell alone failed the same way from about
  -28 C at ss; the ring, the regulator and out_buffer alone converged. A 10 GOhm shunt on every
  node made some of these decks converge and not others. A power-up from zero (uic) runs, but the
  regulator's 100 pF and the bias cell need far longer than a bench can spend (vreg at 157 mV after
  6 ns).
- Cause: not isolated. Each device gives finite currents from -40 to +40 V at -40 C, and the
  transient from any nearby state runs, so the failure lies in the operating-point iteration; a
  DC temperature sweep from 25 C without shunts stopped at -28 C.
- Fix: `benches/coldstart.py` reaches the state by a DC sweep of the temperature from 25 C to the
  run's temperature in 5 C steps, with a 10 GOhm shunt on every node (at most 0.07 nA), and the
  transient starts from it through `.ic` on every node, without the shunt. The band and supply
  benches start this way at every corner and temperature.
- Run: `python3 benches/band.py --corner ss --temp -40 --direct-op` (fails at the operating
  point); without `--direct-op` the bench runs.

### Band bench: the first period after a band change is off
- What: with the codes in binary order, code 16 read 2% high at 0.475 V (tt, -40 C): the first
  whole period after the change from 15 read 267.7 ps, the next ones 304.9 ps. In Gray order,
  where each change switches one bit, the first whole period was still up to 3.5% off (code 12,
  0.395 V) and one period later within 0.05%. A line edge within a kit buffer's delay after the
  code's PWL edge also belonged to the old code (code 24 read 6% high).
- Cause: a bank that has been switched off keeps the charge of its floating bottom plate; when its
  switch closes, that charge goes into the stage node and disturbs the period in which it closes.
  The size depends on the bank's history. The line itself settles within a period.
- Fix: the bench visits the codes in Gray order, starts counting 60 ps after a code's PWL edge and
  drops the first whole period after every change. In the product the band search settles for
  4 cycles after each change (8 when this note was written), far longer than this.
- Run: `python3 benches/band.py --corner tt --temp -40` (its first versions: binary order, then
  Gray order without the dropped period).

### Regulator bench: the bias cell in place of the ideal 5 uA
- What: with the bias cell feeding nb_reg, the regulator deck at ff (-40 C) ran over 8 minutes in
  its operating point without converging (tt and ss converged at once). The figures moved against
  the ideal 5 uA: closed-loop bandwidth at ss 275 MHz (was 354 MHz; nb_reg gives 0.83x at ss), and
  the amplifier at ff 199.96 uA against its 200 uA budget (nb_reg gives 1.25x at ff).
- Cause: the operating point at -40 C, as in the note above; the amplifier's current follows
  nb_reg, which the bias cell sets as vg/RREG and so scales with 1/rscale.
- Fix: a 10 GOhm shunt on every node in the regulator decks (at most 0.07 nA; the tt and ss
  figures did not move in their last digit with it). The budgets are met at every corner, the
  amplifier's with no margin at ff.
- Run: `make regulator` (benches/regulator.py at tt, ss, ff).

### Band bench: the time step collapsed in a static kit buffer
- What: at ff, -40 C the band bench's first transient stopped at 0.9 ns with "Timestep too small"
  in the kit buffer that holds the net hi (4 ps maximum step, trapezoidal rule); at tt, 25 C 8 ps
  had stopped the same way.
- Cause: the buffer's extracted network has time constants of femtoseconds, which the pure
  trapezoidal rule leaves undamped at a step of picoseconds.
- Fix: `option xmu=0.45` (slightly damped trapezoidal rule) in the band decks, with steps of at
  most 4 ps. Against 1 ps steps of the pure rule (tt, 25 C) the line's period moved by -0.06% at
  793 ps with 4 ps steps and by +0.1% at 84 ps with 2 ps steps, where the pure rule had moved it by
  +0.3%. That was not enough: at ff, -40 C a 40 ns transient still stopped at 3.38 ns with 4 ps
  (xmu = 0.4 stopped sooner, 6 ps at once), and ran through with 3 ps. A transient that stops this
  way is run once more at three quarters of its step.
- Run: `python3 benches/band.py --corner ff --temp -40`.

### Band bench: run time
- What: the sign-off run took 23-36 minutes for each corner and temperature (six a sign-off), and
  25.1 minutes at ss, -40 C with one ngspice process beside lighter work (1504 s, commit 7737577).
- Cause: about 212 ns of transient at ss, -40 C, nearly all of it at the 4 ps maximum step (24 ms a
  point: 3.4 Newton iterations, 87% of the time in loading the devices). Each code ran 3.15 planned
  periods with 5% margin, as the count waited up to a period for out's next rising crossing before
  it dropped one period and counted one; each held vctrl's slow codes ran in one transient (85, 64
  and 48 ns) and its fast ones (every code under 200 ps) at a fiftieth of the fastest code's period;
  and every run waited for the one before it, since each held vctrl was planned from the last.
- Fix: (1) two probes side by side, codes 0 and 31 at vctrl 0.395 and 0.475 V, plan every run:
  the period is linear in the code within 0.5% at every corner and temperature of the sign-off
  run, and the geometric mean of the two ends is 2-4% above the period at 0.435 V; code 31's probe
  is its figure at those two vctrl. (2) The period is read on whichever of six phases (rising
  crossings of out, pre and fb and of their inverses, at most 0.18 of a period apart) crosses first
  after the change, with its first whole period dropped as before, so a code needs 2.18 periods and
  is planned 2.3 with 3% margin. At ss, -40 C, 0.395 V, codes 20 and 21, every phase's periods after
  the dropped one agreed within 0.005% (943.93-943.97 and 979.94 ps). (3) At each held vctrl the
  codes are grouped by planned period so that the time steps in all are fewest (each run at a
  fiftieth of its fastest code's period, at most 4 ps); the longest group runs in two halves.
  (4) The runs are independent and run two at a time (`--jobs 2`), longest first. Larger steps do not
  help the slow codes: 8 ps stopped in the kit buffer on hi at 0.98 ns at ss, -40 C too, and the KLU
  solver stopped a run at its last point, so the sparse solver and 4 ps stay.
  At ff, -40 C most runs at 4 ps stopped there and ran again at 3 ps (as the old bench's slowest
  run did), so after the first such stop the later runs start at the smaller step.
- Figures: fmax moved up by 0.12-0.14% at -40 C (0.05-0.07% at 105 C) because code 0 now runs at
  a fiftieth of its own planned period at every held vctrl, where the old bench took the last
  vctrl's period: at tt, -40 C, 0.475 V, code 0's period is 85.539 ps at 1 ps steps, 85.675 ps at the new 1.79 ps and
  85.758 ps at the old 2.14 ps. The other codes' f_lo and f_hi moved by at most 0.09%, kv by at
  most 0.07 (of 3.2-9.6), overlap by at most 0.1 points. Where two pairs' overlaps were within
  0.1 points (ff and ss, 105 C), the pair named can change.
- Runs (`python3 benches/band.py --corner C --temp T` at 797cf30-2ebc991, two ngspice processes,
  beside other work at a load of about 10 on 8 cores), fmin / fmax GHz / overlap % (pair); before:
  the sign-off run (one process each, the six runs side by side with the other benches):
  | corner, temp | wall s after | after | wall s before | before |
  |---|---|---|---|---|
  | ss, -40 C | 607 | 0.76408 / 9.31421 / 74.698 (0) | 2132 | 0.76407 / 9.30147 / 74.705 (0) |
  | ss, 105 C | 619 | 0.96142 / 9.02929 / 64.773 (0) | 1809 | 0.96141 / 9.02405 / 64.773 (1) |
  | tt, -40 C | 579 | 1.16037 / 11.35556 / 77.688 (0) | 1712 | 1.16036 / 11.34115 / 77.646 (0) |
  | tt, 105 C | 533 | 1.44852 / 11.00014 / 67.975 (0) | 1496 | 1.44851 / 10.99293 / 67.908 (0) |
  | ff, -40 C | 621 | 1.77876 / 13.54608 / 81.435 (0) | 1670 | 1.77874 / 13.52957 / 81.475 (0) |
  | ff, 105 C | 521 | 2.19093 / 13.06035 / 72.625 (1) | 1400 | 2.19070 / 13.05425 / 72.533 (0) |

  (ss, 105 C: pairs 0 and 1 were 64.794 and 64.773, now 64.773 and 64.814; ff, 105 C: 72.533 and
  72.623, now 72.634 and 72.625.) Before the shared smaller step, ff, -40 C took 653 s, each 4 ps
  run stopping and running again on its own. ss, -40 C alone at one process took 1504 s before.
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
| settling run | ring and counter behavioural, trim 0, vctrl from vc_preset, at most 48 cycles | lock over the last 10 cycles; the first cycle from which it holds is printed |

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

### Supply bench: the cycle after the aligning stall is not the steady one
- What: the first form of the supply bench counted the cycles [r1, r2) and [r2, r3) of each window
  (tt, band 5, held vctrl 413.27 mV): every edge of the first cycle sat about 3.5 ps later than the
  same edge of the second, so the two cycles did not repeat, and the held vctrl, zeroed on the error
  at r2, carried the same bias.
- Cause: r1 aligns the line by a late-reference stall (the first slot opens before r1 at any line
  phase), and the first period after a stall runs about 3.5 ps longer than after an ordinary
  injection.
- Fix: the windows count [r2, r3) and [r3, r4), and the held vctrl zeroes the mean of the errors at
  r3 and r4 over the crest and trough windows, so the search runs on the windows themselves; each
  window prints how well its two cycles repeat (crest_cycle_repeat_ps, trough_cycle_repeat_ps).
- Run: `python3 benches/supply.py --corner tt` (first form: dj_pp_ps 6.117, psrr_db 63.69).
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

### Loop at ff: no operating point of the whole deck at -40 C
- What: at ff every deck of the loop bench (first the free-running band runs) stopped before its
  transient: gmin stepping, source stepping (also with 200 steps), 100 gmin steps, the sparse
  solver, rshunt 1e11, the deck without its .ic lines or with them as .nodeset all ended with NaN
  in every node ("trouble with node xhi.n_m0_s"). The same deck at ff models and 25 C found its
  operating point by source stepping; at -10 C it failed too. The two kit buffers alone at -40 C
  needed gmin stepping.
- Cause: not isolated; the cold devices make the homotopy fail somewhere in the whole deck.
- Fix: once a deck of the corner has no operating point, the bench starts that deck and every
  later one (uic) from its own state at t = 0 at 25 C, with the deck's .ic values kept (the bias
  cell's settled state, vctrl). Only the nodes inside the devices start at 0; they settle within a
  nanosecond, before the first reference edge at 2 ns and far before anything is read.
- Run: `python3 benches/loop.py --corner ff`.

### Loop at tt: the 40 ps early step loses an edge and the loop has not re-locked 20 cycles later
- Run: `python3 benches/loop.py --corner tt` (47 minutes): band 7, trim-0 lock vctrl 439.70 mV with
  the detector at -17.67 ps (spe_untrim_ps 16.94); the trim search ends at the end code +63
  (net charge at the bb change +0.81 fC at code 0, +0.40 at +38, +0.14 at +63), lock vctrl
  439.073 mV. Transistor run from there: before the early step the detector error settles to
  -0.5 ... -0.8 ps, and the late 40 ps step is corrected with the right sign (first correction
  10.9 ps, model_error_pct 16.8 over the late step). The early step at reference edge 14 leaves 19
  output edges in that cycle; up then runs to the detector's timeout for five cycles (+2.76 mV a
  cycle), the line takes 21 edges in two cycles, and twenty cycles after the step the detector is
  still at -22 ps and falling: tran_locked = 0, so locked = 0, and spe_ps and spur_dbc (printed
  only from a locked run) are not given. The settling run locks (18 cycles). Power 0.831 mW,
  margins 40.1 / 39.2 / 38.2 / 46.8 ps.
- Cause: the window's early side (R1, R13): at N = 20 a reference more than about 30 ps early
  leaves the line's own last pulse too short to pass the banked stages 2 and 3 ("Window bench (R1,
  R13, R16, R18): the new line and detector at tt"), so the cycle loses an edge and the detector
  pairs the wrong edges until the loop walks back. The row lock_typical, met with the earlier
  bench (one late step), is missed with the early step that R13 adds.
- Fix: none in this round; it is the line's: every stage at about T/8 (the bank on all eight
  nodes, copies of stages 3 and 4 with their banks in the reference path) so that the early side
  of the window reaches +80 ps. The trim's end code comes from the pump's offset (R11 row).
### Window's early side: the band bank on stages 2, 3 and 4
- What failed: "Loop at tt: the 40 ps early step loses an edge" above, and the window bench's
  early side from +40 ps (N = 20) and +40 ps (N = 10).
- Cause: with the whole bank on stages 2 and 3, those two stages took about 33 ps each at N = 20
  (stages 1 and 4 about 17 ps), and a last pulse shorter than about twice a stage's delay died in
  stage 3.
- Fix: the bank spread over the outputs of stages 2, 3 and 4 (unit 2.13 fF, the same total), and
  the reference path's copy of stage 4 carries the same bank, so the two mux inputs keep equal
  edges (R18). Stage 1 stays free of it, so the slot timed from fb_p still tracks stage 1 (R16).
  60 more devices (20 switches in the ring, 20 in the pfd, and their capacitors).
- Results (transistors, schematic, wire = 1, tt, loop open, trim 0): N = 20 (band 5, zero error
  at 418.90 mV) keeps 20 edges with no runt and the PFD's net pulse within -1.38 ... +0.75 ps of
  the line error from -92.5 to +58.7 ps; at +73.6 ps the 20 edges stay but the net pulse is 6.9 ps
  off. N = 10 (band 19, zero error at 440.88 mV) meets the three criteria from -79.8 to +59.9 ps;
  at +67.8 ps (the +80 ps point) two runts and the net pulse 106 ps off. Margins at zero error:
  N = 20 43.0 / 33.5 / 41.8 / 36.2 ps, N = 10 46.3 / 122.5 / 43.8 / 123.9 ps. The open-before
  margin at N = 20 fell from 41.4 to 33.5 ps (the banked fb_p is slower at the restorer).
- Runs: `python3 benches/window.py --corner tt --n 20 --scan-bands 4,5,6 --scan-vctrl 0.4134`
  and `--n 10 --scan-bands 19,20,21 --scan-vctrl 0.4416` (the band for each N),
  `python3 benches/window.py --corner tt --n 20 --targets=-40,0,30,40,50,60` and
  `python3 benches/window.py --corner tt --n 10 --targets=-80,0,40,60,80` (12 minutes each).
- The band bench at ff, 105 C on this line: fmin 2.19 GHz (2.27 before), fmax 13.05 GHz, overlap
  72.5% (`python3 benches/band.py --corner ff --temp 105`, 15 minutes); the model at tt: bw_mhz
  9.89-10.82, peaking 0.80 dB, lock 3.53 us, jitter 0.92 ps (estimate)
  (`python3 benches/model.py --corner tt`, 15 minutes).

### Loop bench: a cycle read 19 or 21 edges with none lost
- What: with the bank on stages 2, 3 and 4 the transistor run at tt locked through both steps
  (tran_locked 1), but the bench printed 21 and 19 output edges in the cycles at the late step, 21
  at the early step and 19 at cycle 28, long after both, so neither step was compared with the model.
- Cause: the bench split the cycles at ref + latency, the median time of the injected output edge
  itself; from the run's record the injected edges sat 0.001-0.4 ps either side of that split, so
  an edge a hair early was counted in the cycle before. No edge was lost (the record split half a
  line period earlier holds 20 edges in every cycle). The 19 and 21 edges that the loop at ss
  printed at each step ("Loop at ss and ff with the detector's precharge and the slot's set pulse")
  may have had the same cause; not checked on that record.
- Fix: measure.cycles.edges_per_injection splits each cycle half a line period before its injected
  edge; pytest cases with an injected edge 0.2 ps early and 0.3 ps late, and a lost edge.
- Run: `make loop` (benches/loop.py, tt; 51 minutes), its record re-read with the new split.

### Loop at ff: the held runs disagreed because they ran at two time steps
- What: "Loop at ss and ff with the detector's precharge and the slot's set pulse" below: at ff the
  held runs disagreed, the line's period shorter at the lower vctrl. The same with the bank on
  stages 2, 3 and 4 (band 11): at 437.4005 mV (trim +30) 200.102 ps, at 437.3868 mV (trim +31)
  199.706 ps.
- Cause: at ff about half the held runs collapse their time step at 3 ps and run again at 2 ps
  with xmu = 0.45 ("the time step collapsed" lines of the log). Taken apart, the 2 ps runs
  (437.3868 ... 437.8544 mV) and the 3 ps runs (437.2544 ... 437.5876 mV) each fall monotonically
  at -1.38 ps/mV, and at one vctrl the 2 ps run reads the period 0.42 ps shorter: the search
  compared runs made at two steps.
- Fix, as an option of the bench (`--shared-step`): after the first collapse at a corner, every
  later run starts at the fallback step (benches/loop.py, _COLLAPSED). At ff a free-running band
  run collapses before the held runs start, so they all share the 2 ps step. Runs of one round
  that start together before the first collapse may still differ.
- Result: in a whole `.ci/run` with the option on, the ff search found a lock vctrl after six held
  rounds and started its closed run 50 minutes in, at 2 ps; the run was stopped at 58 minutes. The
  tt loop took 78.3 of its 80 minutes in that run (with one more transistor run beside it) and ss
  reached its 80, so the option is off in
  the sign-off run, where ff keeps the mixed steps and finds no lock vctrl. The loop bench's
  time-out in signoff/meetrix.toml went from 80 to 95 minutes for the tt run's 78.
- Runs: `python3 benches/loop.py --corner ff` (mixed steps) and `python3 benches/loop.py
  --corner ff --shared-step`.

### Loop at ss: the detector's precharge pairs widened
- What: the dn flop never set at ss (note above). In a held run at 444.72 mV (ss, band 5, trim 0)
  dy peaked at 0.26 V in the cycle of r2, dn stayed low, up lasted 135 ps and the net charge was
  +6.69 fC.
- Cause: the precharge is two 2-fin PMOS in series against a 1-fin NMOS keeper that is fully on
  while dy is low. At ss, 105 C the pair only just outdrives the keeper, so dy rises slowly and did
  not reach the sense inverter's threshold inside the precharge window. The up flop has the same
  ratio but a much longer window, so it hid the fault.
- Fix: both precharge pairs (Nuy1, Nuy2, Ndy1, Ndy2) are 4 fins, so the detector stays symmetric.
  Held runs (ss, band 5, trim 0) now show both pulses, and the net charge changes sign:

  | vctrl (mV) | net charge (fC) | detector error (ps) | up / dn (ps) |
  |---|---|---|---|
  | 444.42 | +1.340 | +11.53 | 111 / 99 |
  | 445.02 | +0.675 | -2.26 | 102 / 105 |
  | 445.50 | +0.138 | -13.09 | 102 / 114 |
  | 445.80 | -0.191 | -19.92 | 102 / 123 |

  The zero is near 445.63 mV, where the detector error is about -16 ps. That offset comes from the
  pump's net charge at zero error (about +0.8 fC a cycle at ss), which the loop cancels with a
  longer dn pulse. It is not the detector's.
- Held runs before and after at the other corners (trim 0) move by at most 0.015 fC and 0.001 ps
  in the detector error:

  | corner, band, vctrl (mV) | net charge before / after (fC) | detector error (ps) |
  |---|---|---|
  | tt, 7, 438.65 | +1.124 / +1.130 | +9.116 |
  | tt, 7, 439.25 | +0.471 / +0.477 | -6.403 |
  | ff, 12, 441.10 | +0.387 / +0.398 | -1.336 |
  | ff, 12, 441.40 | -0.293 / -0.278 | -21.063 |

  Both pulses are about 3 ps wider at tt because the reset nets carry the wider gates. The ff decks
  started from the state at 25 C (no operating point at -40 C).
- The delay trim at ss is still monotonic with every step within 0.3 ps. Its steps are
  0.207-0.249 ps (0.198-0.239 before), its reach +14.69 / -13.93 ps (+13.99 / -13.37) and code 0
  -0.40 ps (unchanged). The larger ref_t load raises the step by about 4%.
- With 4 fins the clock edge lifts the floating high dy about 85 mV above vdd at tt and 95 mV at
  ff (about 35 mV with 2 fins), coupled through the wider gates.
- Runs: the held runs of `python3 benches/loop.py --corner ss` (and tt, ff) at the vctrl values
  above, with dy, fb_t and rst_dn saved, about 2-3 minutes each; `make trim CORNER=ss` (9.3
  minutes). The whole loop bench was not run at any corner after the change.
### Logic: the gain rule re-aimed, and waits sized from the measured settling
- What: the gain code put beta at 0.26-0.31 and peaking at 1.035 dB at ss ("the gain code puts
  beta above its target"), and the preset wait (72 cycles, 288 ns) and the step wait (60 cycles,
  240 ns) were shorter than the settling the model bench measures at ss (518 and 252 ns).
- Cause: the rule divided the counted slope by count_low, the line at vc_preset, which lies up to a
  band step above the lock point's frequency, and it aimed at 0.23 with the pump's nominal
  Icp/C_lf, while the pump gives 0.98-1.03 of it at ss, 1.03-1.05 at tt and 1.08-1.10 at ff. The
  edge-level model also drew the line as straight segments between the table's points, while the
  operating point takes kv from its ln f polynomial, so the logic's count and the model's beta came
  from two different lines.
- Fix: the slope is divided by the count at N fref (the window, 176 cycles), so kv is read at the
  lock point's frequency; on the model bench's fits the lock point's kv is 0.97-1.07 of the counted
  one. The aim is 0.2129 (GainScale 447) and the code is one comparison per threshold in a single
  cycle. The waits are 160 cycles at preset and 80 at the step (640 and 320 ns); the band search
  settles 4 cycles after each trial, which still starts its count 1.5 cycles after the change. The
  edge-level model uses the operating point's law. GainScale 457 (the next integer step of the
  thresholds) was run on the same fits: beta 0.200-0.268, with 0.265-0.268 at ff and peaking
  0.901 dB, so 447 (0.191-0.239, peaking 0.820 dB) was kept.
- Run: `make model` (tt), `python3 benches/model.py --corner ss` and `--corner ff`; `make logic`.

### Logic: CountBias removed; the count error is carried by the edge-level model
- The top level's CountBias parameter (a fixed error added to every fbdiv count for the model
  bench's worst-count runs) is gone, so the product has no test knob. The edge-level model's
  `slip_count(+1 / -1)` adds or swallows one fbdiv edge, and the logic's bench applies it in the
  first kv count at the step level after a start. `benches/logic.py`'s `cold_start` takes
  `count_slip` (-1, 0, +1) and the model bench runs all three at every N. The case
  count_slip_reaches_the_kv_count shows that the slip moves that count by exactly one edge.
- Run: `make logic`.

### Model tests: the gain code's known answers were for the old rule
- What: `tests/test_model_operating.py::test_counts_and_gain_code` failed (code 0 where 3 was
  expected for a counted kv of 5/V) once the rule divided by the window.
- Cause: its known answers divided the slope by count_low and aimed at 0.2076.
- Fix: new known answers for the rule as the sequencer makes it: each threshold from both sides,
  a count_low that does not scale the result, and a test that reads GainScale and KvWindow from
  rtl/sequencer.sv so that the model's copy cannot drift from the logic.
- Run: `python3 -m pytest -q tests/test_model_operating.py`.
## Pump null

The null deck (`benches/dev/pump_null_tb.py`) drives the pump from the pfd, with the loop filter on
vctrl and vctrl held at 0.44 V (gain code 3), and steps the line's edge against the reference over
a few cycles. The null is the input offset (fb - ref at the mux input) at which the net charge a
cycle is zero; the deck also splits it into the pump's part (the up-minus-dn pulse width at the
pump's pins for zero charge) and the pfd's part (the rest). fb_p, fb_n, pre_p and pre_n come
through a copy of the pfd's reference buffer (its lines taken from analog/pfd.sp), so the line's
edge has the reference's shape; a 0 V ammeter in each steering switch's drain gives, for every edge
at the pump's pins, the time both switches of that pair carry less than a tenth of a unit (both
off), and the deck prints su's and sd's largest move at each edge. The first four notes below are
about the pump as it was (direct drive, replica match); the rest are the present design.

### Pump: an 18 ps null with the pfd's own edges
- What: main's pump gave zero net charge at an offset of -18.16 ps (tt, band 6, six offsets,
  240 s): +0.79 fC a cycle at zero offset, of which +0.36 fC came while both pulses were on and
  +0.44 fC as they ended. This is the detector error at which the whole loop settles (-17.7 ps).
  The pulse deck of `pump_tb.py` had not shown it, because it drives upb and dnb as exact
  complements.
- Cause: each steering pair was gated straight from up, upb, dn and dnb, and the pfd makes upb and
  dnb one inverter after up and dn. At up's rise both up switches were off for that inverter
  delay, su rose to 0.66 V on its own capacitance and emptied into vctrl when NSU_ON closed; at the
  end NSU_ON (gated by upb) opened an inverter delay after NSD_ON (gated by dn).
- Fix (tried, not taken: see the last note of this part): each pair is driven by its own latch
  (NOR for the p-switches, NAND for the n-switches, with a two-inverter hold-off), so every edge
  hands the current over make-before-break and neither
  switch waits on the pfd's complement outputs. up and dn each see one inverter of the same size.
  With a wire load on every new net this gave -5.1 ps (next note).
- Run: `python3 benches/dev/pump_null_tb.py --corner tt`, with main's analog/pump.sp.

### Pump: with latched drivers up's current ended 4.6 ps after dn's
- What: the latched drivers left a null of -5.1 ps at tt (three offsets: -8, 0, +8 ps, 123 s),
  +0.19 fC a cycle, all of it in the 80 ps after the pulses; both-on and idle charge were below
  0.01 fC.
- Cause: NSU_ON's gate crossed 0.22 V (about su - |Vt|) at 300.3 ps and NSD_ON's crossed 0.61 V
  (about sd + Vt) at 295.7 ps. The p-switch stops only after its gate has risen about a third of
  the swing, the n-switch after its gate has fallen about an eighth, and the two release chains
  were equal.
- Fix: up's release chain faster (NFU3 two fins, NFU4 three). The null is then -1.60 ps, of which
  the pump's part is 0.00 ps and the pfd's -1.60 ps (at zero offset up is 1.76 ps wider than dn at
  the pump's pins, dn rising 2.1 ps after up). A first try fed uoff from ua (one inverter less):
  +7.8 ps, up's current then ending 4.7 ps early and starting 1.7 ps late.
- Run: `python3 benches/dev/pump_null_tb.py --corner tt --tstep 1.5p --offsets=-8,0,8 --save
  xpump.uon,xpump.uoff,xpump.don,xpump.doff` (104 s). The 2 ps step stops in ngspice in this deck
  at tt, and the deck reruns at 1.5 ps by itself.

### Pump null deck: ss and ff do not run with the pfd in place
- What: at ss the pfd's dn never fires in this deck (0 dn edges in every cycle, with a 200 ps and a
  300 ps line period; up ends at the detector's timeout), as in the loop bench at ss. At ff, -40 C
  the deck finds no operating point ("trouble with node xhi.n_m0_d"), as the whole-loop decks.
- Cause: the pfd's dn flop at ss (see "Loop at ss: the detector's dn side never fires"); the ff
  operating point as in "Simulation: no operating point at ss and ff, -40 C".
- Fix: `--coldstart` starts the deck from the DC continuation in temperature of
  `benches/coldstart.py`, which runs at ff. For ss, `--kit` drives the pump from kit cells instead
  of the pfd: dn 190 ps after the reference, up offset from it, both 68 ps wide at the overlap and
  upb and dnb one kit inverter after up and dn, as the pfd makes them; it gives the pump's part of
  the null alone. The pfd-driven null at ss stays unmeasured until the pfd's dn flop is mended.
- Run: `python3 benches/dev/pump_null_tb.py --corner ss --period 300` (fails),
  `python3 benches/dev/pump_null_tb.py --corner ff --coldstart --tstep 1.5p --offsets=-8,0,8`,
  `python3 benches/dev/pump_null_tb.py --corner ss --kit --tstep 1.5p --offsets=-8,0,8`.

### Pump: latched drivers null the pump but lose its short-pulse charge
- What: with the latched drivers and up's faster release chain, the null moved as below (gain 3,
  vctrl 0.44 V, three offsets -8, 0, +8 ps unless noted), and the pump still matches its currents
  (0.59-0.83% over 0.35-0.50 V at every code, Icp 43.2 uA at code 3, 51.6 uW at code 7). But
  its pulse-pair check fails: 65 ps against 25 ps pulses give 1.24-1.39 times (t_up - t_dn) Icp at
  every code and vctrl (limit 0.8-1.2; main's pump 1.10 and 1.00 at code 3, 0.44 V), and 25 ps
  against 25 ps leaves 0.21 fC (main's 0.04 fC). With the pfd's 68 ps pulses the charge is linear
  in the offset, with a slope of 38.1-38.4 uA against main's 43.9 uA (tt).

  | corner, drive | main's pump, null ps | latched drivers, null ps |
  |---|---|---|
  | tt, pfd | -18.16 (six offsets) | -1.60 (pump 0.00, pfd -1.60) |
  | ff, pfd, coldstart | -12.08 (pump -11.40) | -0.55 (pump +0.83, pfd -1.38) |
  | tt, kit cells (pump's part alone) | -13.39 | -0.12 |
  | ss, kit cells (pump's part alone) | -11.65 | +1.29 |

- Cause: not isolated. A pulse shorter than a latch's handover (the hold-off inverters and the
  release chain, 15-20 ps at tt) leaves the current split between the pair for most of its
  width. Faster hold-off inverters (two and three fins) brought the 25 ps up pulse to 0.97 but left
  the 25 ps dn pulse at 1.32 and the 25 ps pair at 0.52 fC.
- Fix: none yet; the pump stays as it was, because the pfd's overlap may be as short as 25 ps and
  the loop's gain is set from Icp. Whatever replaces the direct drive must start and end up's and
  dn's currents together from the pfd's true edges, not from upb and dnb, and pass the pulse pairs.
- Run: `python3 benches/dev/pump_tb.py --corner tt` (869 s); the nulls from
  `python3 benches/dev/pump_null_tb.py` at each corner as in the notes above (104-173 s each).
### Pump match: the first matching amplifier ran out of range (R25)
- What: with the match set on the main cells (the off branch dump against vctrl, one nmos pair
  steering a 4-unit tail into the pb diode beside two fixed 2-unit sinks), I_up/I_dn - 1 over the 20
  seeds reached -31.3% at tt and -20.6% at ss (seed 12), with dump 392 mV below vctrl; at ff seed 2
  found no operating point.
- Cause: the pair could move NPB's current by only +-50%, and the 2- and 4-fin sinks and tail
  (sigma(dVth) 12.5-17.7 mV, about 25-35% in current near weak inversion) asked for more: seed 12
  drew its tail 1.9 sigma weak and NPB 1.7 sigma off. Past its range the loop balanced dump by the
  cells' output conductance instead.
- Fix: no fixed sinks (the pair's tail alone feeds NPB, range 0-2x), the tail two 32-fin devices in
  series, NPB 16 fins. Then -4.4% at tt and -6.4% at ss (seed 12, code 7, vctrl 0.50 V, dump -56 mV):
  one pair turns a 10% correction into about 8 mV at dump (12.5/V), and at 0.50 V the up cells
  keep only about 0.15 V at ss, so each 10 mV at dump costs about 1.2%. A pre-amplifier (64-fin
  inputs, diode loads with a cross-coupled pair) in front of the pair gave -1.7% at tt and -3.0% at
  ss. With the cross-coupled pair at half the diode, ff (-40 C) found no operating point in the
  continuation at seed 3; at a quarter (NXA, NXB one fin) it does. That left ff at -9.5% (seed 12,
  codes 4-7, vctrl 0.50 V, dump 98 mV below vctrl) with -2.2, -3.6 and -3.0% for the other seeds at
  tt, ss and ff: seed 12 draws its up gain cell NU1 +2.4 sigma, NSU_ON +3.5 sigma and the second
  tail's two devices 1.9 and 1.7 sigma weak, and at ff, -40 C it asked for more than twice NPB's
  current (the pre-amplifier's one side was off, qa at 0.73 V). NPB at 12 fins (6 units, from 8)
  takes 3/4 of half the tail at balance, so the range is -100 to +167%: seed 12 at ff then reads
  -1.7% (`--seed-list 12`), and that is the design.
- Run: `python3 benches/dev/pump_match_tb.py --corner tt` (and ss, ff), with each netlist form in
  turn.

### Pump null: the new pfd output stage and the pump's drivers
- What: with up and upb (dn and dnb) as an inverter against a pass gate and a 5-fin inverter per
  pin in the pump, the pump's part of the null was +4.16 ps at tt (the pfd's -4.93 ps, null
  -0.76 ps); upb and dnb came 2.5-3.2 ps after up and dn at both edges.
- Cause: the pass gate (2 n-fins, 3 p-fins) hands q_b's edge on to ut sooner than ua's 2:3
  inverter switches under its load (the reset gates, the keepers and upb's inverter, 16 fins; ut
  carries 15 with its dummy).
- Fix: first the pump's drivers, the up pair's fast fall 5 fins and the down pair's slow fall 2
  fins: +5.15 ps. Then ua's and da's inverters 3:4 (from 2:3): +1.37 ps (the pfd's part -4.83 ps,
  with the deck's kit-driven fb); with fb through the reference-buffer copy (next note) +1.87 ps at
  tt and +2.05 ps at ff. The down pair at 5 p-fins against 1 n-fin cut sd's dip at the edges from
  113 to 43 mV (tt) but left the pump's part at +1.94 and +2.17 ps; two 1-fin p in series on the up
  pair's slow rise gave +2.16 and +2.80 ps. The design: the up pair's inverters 4 n-fins against 2
  p-fins, the down pair's 5 p-fins against 1 n-fin, 6 fins on every pin (the table below).
- Run: `python3 benches/dev/pump_null_tb.py --corner tt --offsets=-8,0,8` (ff with `--coldstart`),
  with each netlist form in turn; the first three with the deck's earlier kit-driven fb.

### Pump null deck: the reference-buffer copy on fb
- What: with fb through the copy of the reference buffer the deck found no operating point at tt
  (the transient's operating point stopped at source stepping; an op run alone converged), and
  `--coldstart` and the op's node voltages as .nodeset both stopped with "out of memory". Once
  running, cycle 2 took the line's edge a period early (dn rose 120 ps after fb_p's edge at
  -400 ps) and up never fired.
- Cause: KLU does not take .nodeset or .ic lines in this deck; and the line stopped high after the
  compared edge, so the arming latch (transparent only while pre_p is low) held the armed state to
  the next cycle and its window opened on the next cycle's first falling edge of fb_p.
- Fix: the deck runs an op first and starts the transient from it through .nodeset, without KLU;
  the line runs on for three periods after the compared edge, as it does in the loop, until the
  detector is cleared.
- Run: `python3 benches/dev/pump_null_tb.py --corner tt --offsets=-8,0,8`.

### Pump: the present design, figures
Transistors (schematic), gain code 3, vctrl 0.44 V, wire = 2:

| corner | null ps | pump's part ps | pfd's part ps | both off ps | su, sd largest move mV | slope uA |
|---|---|---|---|---|---|---|
| tt | -2.56 | -0.62 | -1.94 | 0.00 | 9.9, 42.7 | 44.6 |
| ss | -3.45 | -1.53 | -1.92 | 0.00 | 9.1, 49.7 | 52.3 |
| ff (`--coldstart`) | -2.64 | -0.45 | -2.19 | 0.00 | 10.1, 25.4 | 36.8 |

Run: `python3 benches/dev/pump_null_tb.py --corner tt --offsets=-8,0,8` (ss the same, ff with
`--coldstart`), 50-61 s each. Both switches of a pair are never off together at any edge. ss now
runs with the pfd in place (dn fires; see "Pump null deck: ss and ff do not run with the pfd in
place" for the old deck). The pump's part moved by about -2 ps when NPB went from 16 to 12 fins
(+1.52, +1.33, +1.67 ps before): seed 0's I_up/I_dn - 1 went from -0.5 to +0.6%, and 1% over the
pulses' 90-135 ps overlap is about 1 ps. The pfd's part (-1.9 to -2.2 ps) is now the larger.

Up/down match over the 20 seeds of `benches/pfdcp.py` (its `with_mismatch`), every gain code, vctrl
0.35-0.50 V (`python3 benches/dev/pump_match_tb.py --corner tt`, and ss, ff):

| corner | worst I_up/I_dn - 1 | worst dump - vctrl | all seeds | Icp at code 0 / 3 / 7, seed 0 | largest power |
|---|---|---|---|---|---|
| tt | +1.71% (seed 9, code 3) | -18.1 mV | -1.57 ... +1.71% | 25.5 / 43.2 / 66.3 uA | 61.6 uW |
| ss | +3.10% (seed 9, code 7) | +20.0 mV | -2.30 ... +3.10% | 25.2 / 42.5 / 65.2 uA | 58.1 uW |
| ff | -2.40% (seed 4, code 0) | -25.8 mV | -2.40 ... +2.16% | 25.9 / 44.0 / 67.7 uA | 65.5 uW |

The limit of +-5% is met at every corner (seed 0: +0.5 to +0.7%, dump 5-9 mV above vctrl). With
the base cells at 4 of 7 fingers (the fault patch tests/faults/pump_base_cells_short.patch, applied
to a copy) Icp at tt, seed 0 falls to 14.7 / 32.6 / 56.0 uA at codes 0 / 3 / 7 (-42 / -25 / -16%)
and the match stays at +0.6%.

Pulse pairs (`python3 benches/dev/pump_tb.py --corner tt --only tran`, kit inverters giving exact
complements, and ss, ff the same): 65 ps against 25 ps and 25 against 65 ps give (t_up - t_dn) Icp
times 1.017-1.076 at tt, 1.002-1.088 at ss and 1.003-1.107 at ff, at codes 0, 3 and 7 and vctrl
0.35, 0.44 and 0.50 V (limit 0.8-1.2; at code 3, 0.44 V 1.058 and 1.054, 1.056 and 1.025, 1.085 and
1.077), and 25 ps against 25 ps leaves -0.001 to +0.025, +0.020 to +0.038 and -0.005 to +0.044 fC
(286-292 s each).

Area and power (tt, seed 0), before (the replica design, main's pump, `python3
benches/dev/pump_tb.py --corner tt --only dc` at that netlist) and now:

| | devices | fins | capacitors | power, code 0 ... 7 |
|---|---|---|---|---|
| before | 70 | 320 (cells 168, switches 56, replica, A1 and A2 52, gates 44) | 1.1 pF (CC2 1 pF, CDUMP 0.1 pF) | 22.9 ... 51.6 uW |
| now | 78 | 598 (cells 168, switches 56, drivers 24, matching amplifier 306, gates 44) | 0.5 pF (CDUMP) | 32.9 ... 61.6 uW |

The amplifier draws about 22 uA (7 uA before); the largest power over the corners is 65.5 uW at
ff, code 7 (limit 100 uW).

### Supply bench at ss and ff: the held-vctrl search started on the wrong band
- What: at ss the supply bench ran band 4 from a held vctrl of 447.8 mV, a preset taken from the
  band bench. The free-running line's error was -472.94 ps a reference cycle (about 5.67 GHz), and
  the bench exited 1 after round 0 of the held-vctrl search. ff failed the same way at band 11.
- Cause: the presets were tt's own search and the band bench's 5 GHz points, not the whole deck's
  line at the corner. In the whole deck at ss band 4 runs at 5.43 GHz at vc_preset (440.70 mV) and
  band 5 at 4.89 GHz.
- Fix: the bench runs the loop bench's band search at its corner (free-running line at vc_preset,
  the code nearest 5 GHz) and starts the held vctrl at vc_preset moved by that code's
  free-running error over the first slope guess. It found band 7 at tt (4.997 GHz at 438.86 mV),
  band 5 at ss (4.891 GHz at 440.70 mV, first vctrl 444.28 mV) and band 12 at ff (4.970 GHz at
  441.46 mV, first vctrl 442.44 mV). `--band` and `--vctrl` still set both by hand.
- Run: `python3 benches/supply.py --corner ss`.

### Supply bench at ff: no select slot, so the line ran free
- What: with the band search in place, ff (band 12, vctrl held at 442.44 mV) printed dj_pp_ps
  45.548 and psrr_db 58.84. sel_p never rose in either window. The line ran free at 198.9 ps a
  period, the detector error walked by -21 ps a cycle (+54.9, +34.0, +13.1, -8.4 ps at r1 to r4),
  and the search stopped where that walk crossed zero.
- Cause: at ff and -40 C the pfd's slot latch does not hold. tc rises at 5.79 ns, set_b dips to
  0.18 V for about 11 ps at 5.945 ns, slot reaches 0.54 V and hold_b falls only to 0.49 V, so the
  slot closes again at 5.96 ns and the mux never passes the reference.
- Fix: the bench checks that a slot opens in the half cycle before each reference edge it
  counts and fails with that reason when one does not. The set pulse's width against the latch
  is the pfd's to mend.
- Run: `python3 benches/supply.py --corner ff`. The node times are from a copy of the crest
  window's deck (round 0) run to 9 ns with tc, set_b, slot and hold_b saved (not kept).

### Supply bench at ss: the windows came before the line error had settled
- What: at ss (band 5, vctrl held at 444.16 mV) the windows [r2, r3) and [r3, r4) gave dj_pp_ps
  4.521 and psrr_db 79.40, but each window's two cycles sat about 3 ps apart
  (crest_cycle_repeat_ps 3.111, trough 2.903) while the ripple's own share was 0.678 ps.
- Cause: after r1's aligning stall the injected line error decays by a factor of about -0.35 a
  cycle (+7.34, -2.27, +0.89 ps at r2, r3, r4 in the crest window), so the cycles counted were
  still part of the start and not the quasi-static line the bench assumes.
- Fix: each window runs six reference cycles and counts [r4, r5) and [r5, r6). At ss the error
  at r4, r5 and r6 was then -1.43, -1.96 and -1.72 ps. With vctrl held at 444.20 mV the windows
  repeat within 0.28 ps and give dj_pp_ps 1.872 (ripple share 0.636 ps) and psrr_db 79.28, in 30
  minutes. tt, now on band 7 at 438.52 mV, gives dj_pp_ps 1.725 and psrr_db 65.08 in 29 minutes.
  Both are above the 12-minute aim: each window run took about 6 minutes on a shared machine,
  and the band search about 5.
- Run: `python3 benches/supply.py --corner ss` (before and after the change) and
  `python3 benches/supply.py --corner tt`.

### Select slot at ff, -40 C: the set pulse too short for the slot latch
- What: at ff the supply bench found no select slot open before any reference edge, so the line ran
  free (`python3 benches/supply.py --corner ff`: "no select slot opened before reference edge r1");
  the loop bench's held runs at ff read detector errors of -64 and +97 ps with the static error
  near +0.6 ps whatever vctrl was, the same cause. In the supply bench's crest deck at ff (9 ns,
  extra nodes saved, not kept) set_b dipped for about 11 ps, slot reached only 0.54 V and hold_b fell only to
  0.49 V, so the latch fell back and sel_p never rose.
- Cause: the set pulse is three minimum inverters with 0.3 fF on the middle node: about 20 ps at
  tt and 11 ps at ff, -40 C, less than the slot latch (NAND2 into the NAND3, with the sel taper on
  slot) needs to flip.
- Fix: 1 fF on the middle node (Cfd2): set_b low for 18 ps at ff, -40 C, and the slot opens and
  holds (sel_p high from 5.963 ns in the same deck; 1.6 fF gave the same). The opening edge is not
  moved, only the pulse's end. Held runs at tt (band 7, trim 0) did not move: +1.129 fC / +9.109 ps
  at 438.65 mV and +0.477 fC / -6.407 ps at 439.25 mV, against +1.130 / +9.116 and +0.477 / -6.403
  before. At ff (band 12) the held runs now read a detector error that follows vctrl: +1.390 fC /
  +26.99 ps at 441.10 mV, +0.748 fC / +8.90 ps at 441.70 mV.
- Runs: `python3 benches/supply.py --corner ff` (before); the held runs of `python3 benches/loop.py
  --corner ff` and `--corner tt` (after).

### Loop at ss and ff with the detector's precharge and the slot's set pulse
- Runs: `make test` (the sign-off run: loop bench at tt, ss, ff), and `python3 benches/loop.py
  --corner ff` alone.
- ss (band 5): trim-0 lock 445.63 mV with the detector at -15.97 ps (spe_untrim_ps 16.98); the
  trim search ends at +63 (net charge at the bb change +0.87 fC at code 0, +0.012 fC at +63);
  the transistor run locks: spe_ps 0.62, spur_dbc -37.4, power 0.747 mW, margins 55.7 / 26.5 /
  51.6 / 33.4 ps. Each step costs one cycle of 19 or 21 edges and the loop re-locks within ten
  cycles, so locked = 1, but neither step is compared with the model (no model_error_pct).
  53 minutes beside the other benches.
- tt: as "Loop at tt" above (trim +63, locked 0 after the early step; model_error_pct 17.3 over
  the late step; 54 minutes).
- ff (band 12): the held runs disagree with each other: at 442.06 and 442.66 mV +0.381 and
  -0.186 fC, then at 442.40 and 442.54 mV -0.317 and -0.067 fC, with the line's period shorter at
  the lower vctrl (198.98 against 199.34 ps). The bench stops: "the net charge does not fall with
  vctrl". The settling run at ff locks (16 cycles). Cause not isolated; every ff deck starts from
  its own state at 25 C (no operating point at -40 C), and a state that has not settled when the
  held run is read would give such scatter. An earlier version of the bench stopped sooner at ff,
  in a free-running band run whose time step collapsed after the 25 C start; such a run now runs
  again at 2 ps with xmu = 0.45.

### pfdcp bench: the nominal run stops at tt; seed nulls far off at ss and ff
- What: at tt the bench's nominal run stops ("every decision is the same: the threshold is not
  bracketed"): in the wide-window run the late bisection sees no late decision at +45 ps and every
  decision after it reads the same value. The same happens with the pfd as it was before the
  detector's precharge change (4 fins) and with the earlier set pulse, so neither change caused
  it. At ss and ff the bench runs every seed but gives spe_trim_ps 112.5 and 186.4, with 16 of 20
  seeds at the trim's end code and pump nulls at code 0 of -50 to -87 ps at some seeds, against
  -12 to -18 ps in the pump null deck without mismatch (benches/dev/pump_null_tb.py).
- Cause: not isolated.
- Fix: none yet; the row spe_mismatch stays on the pending list with these figures.
- Runs: `make test` (pfdcp at tt, ss, ff); `python3 benches/pfdcp.py --corner tt --seeds 0` with
  the pfd of each version.

### pfdcp bench: the late window in wide mode read before it was decided (the stop at tt)
- What: at tt the nominal run stopped ("every decision is the same: the threshold is not
  bracketed"): the wide-window pass read no late decision from +45 ps on. At ss the same pass read
  no early decision down to -74.5 ps and the bench printed no wide window figures, without a word.
- Cause: two limits of the bench, not of the circuit. (1) The drive offset was clamped at 80 ps,
  and the drive is the target less the latency difference (-26 ps at tt, -45 ps at ss), so no
  cycle ran beyond +54.3 ps at tt (+35.8 ps at ss): the six late cycles after +45 ps all ran at
  +54.3 ps. (2) The decisions were read 0.22 ns after the reference edge, and in wide mode the late
  arbiter decides 0.220-0.222 ns after it at tt (0.235 ns with the line 90 ps late); the detector
  holds the decision until fbdiv clears it at 0.30 ns (0.32 ns at ss). At ss the narrow late
  decision came at 0.215-0.217 ns, 3 ps before the read.
- Fix: targets (the offset at the mux inputs) are clamped at +-90 ps and drives at -80 ... +200 ps
  (at the pause the line's and tc's sources are flat for any delay up to 0.42 ns); the decisions
  are read as fbdiv rises through half the supply; a window bracket whose decisions are all the
  same moves by its width (from the last offset run) and is bisected again in a pass of its own, at
  most twice and never past +-90 ps; a window beyond that is printed as not measured, with why.
- Also seen: at ss the narrow late decisions were read on their rising edge too (0.33-0.38 V of
  0.665 V at 0.22 ns in the last four late cycles), so window_late_ps there moves from 35.250 to
  34.718 ps; at ss the wide windows lie beyond +-90 ps (no early decision down to -89.8 ps, no late
  up to +89.9 ps) and are printed as not measured. nominal_branch_ps averages every nominal cycle,
  the late window's included, where the branch is 12-17 ps (at +30 ... +36 ps, ss) against -0.6 ...
  +0.2 ps near the null and the threshold; with the late cycles moved it reads 4.985 in place of
  4.700 ps at ss. It would better be taken from the null and bb cycles alone (-0.46 ps at ss).
- Runs: `python3 benches/pfdcp.py --corner tt --seed-list 1` before (stop; the wide pass's late
  cycles at 54.34 ps) and after (window_late_wide_ps 64.993, early 65.598; the narrow windows and
  the nominal figures as before within the bisection's 0.4 ps); `--corner ss` before and after.

### pfdcp bench: a seed's pump slope from two cycles 1.5 ps apart
- What: at tt seed 1 was counted as a detector fault ("the charge does not rise with the offset
  (slope -1.731e-06)"), so the corner would give no static phase error.
- Cause: its two code-0 cycles landed 1.5 ps apart (-14.37 and -15.86 ps, 0.079 and 0.077 fC),
  one of them the first cycle, whose edges are up to 1.5 ps off; the straight line through them
  was taken for the pump's slope.
- Fix: a fitted slope is used only within a factor of two of the nominal one (the deck's own rule
  for its Newton step), else the nominal slope: seed 1 then reads a null of -16.22 ps. No ss seed
  changes (their fitted slopes are 36.7 and 45.6 uA, the others have none).
- Run: `python3 benches/pfdcp.py --corner tt --seed-list 1`, analysed again.

### pfdcp bench run time
- What: 55 minutes at ss and about as long at ff in the sign-off run, beside the other benches
  (38.8 minutes here for the nominal passes and 18 seeds, one run at a time, the machine's load
  near 10): seed 0 in two serial passes of 24 and 17 cycles, then 20 seeds of 7 cycles, one
  ngspice run at a time.
- Why: every 0.8 ns cycle costs 11-14 s at ss (470 time points, 77% of them at the 2 ps step
  limit), so the time is the count of cycles run one after the other. The wide pass repeated the
  pump null's three cycles and found the operating point again.
- Changed: seed 0 runs in three passes from one operating point: the pump null and the bb
  threshold with the single-bit trim codes (10 cycles), the windows (15), the wide windows (15,
  one settling cycle in place of three null cycles); the passes and the seeds run two at a time
  (--jobs), the seeds once the first two passes are measured. The nominal figures take the same
  cycles as before (the pump null from the cycles aimed at it). Not changed: the step limit. With
  4 ps a seed pass took 51 s instead of 81 s, but its charges moved by up to 0.03 fC (0.7 ps of
  pump null) against 0.002 fC between 2 ps and 1 ps, so 2 ps stays.
- Result at ss: 23.7 minutes with two runs at a time, the machine's load 11-12 (195 cycles, 45
  minutes of ngspice: the wide windows' second pass, 15 cycles, finds nothing within +-90 ps);
  about 19 minutes at the 11.5 s a cycle of a quieter machine. Every row figure and every seed's
  line within 0.03 ps of the run before; the nominal figures as in the notes above. The 12-minute
  aim is not met: the 140 seed cycles alone take 13-16 minutes two at a time.
- Result at tt: 25.2 minutes with two runs at a time, the load 7-8 (180 cycles, 45 minutes of
  ngspice); before, the nominal run stopped after about 9 minutes. spe_trim_ps 104.495,
  spe_untrim_ps 123.291, thr_spread_ps 4.524, no failed seed, 17 seeds at the trim's end code.
- Result at ff, seed 0 only (`--seeds 0`, 5.7 minutes): as before within 0.2 ps but the pump null
  -8.862 ps (was -9.567), nominal_spe_untrim_ps 8.958 (9.662) and trim_step_mean_ps 0.249 (0.199):
  the slope is now fitted through the three cycles aimed at the null (49.4 uA), where the window
  cycles at code 0 up to 15 ps from it (-17.4 ... -29.9 ps) flattened it to 29.0 uA (the same
  cycles in one pass give -9.556 ps again); the null lies 0.03 fC beyond the last cycle either way.
- Runs: `python3 benches/pfdcp.py --corner ss` before (18 seeds, 38.8 minutes) and after (23.7);
  `--corner tt` before and after; `--corner ff --seeds 0` after.

### Supply bench: the sign-off run timed it out
- What: in the sign-off run the supply bench had not finished any corner after its 25 minutes
  (about 30 minutes alone since it finds its own band and reads six-cycle windows, 40 beside the
  other benches), so supply_jitter had no value.
- Fix: the bench's time-out is 60 minutes; the model, pfdcp and band benches, which ran within 1-6
  minutes of theirs beside the others, have 40, 75 and 45.
- Run: `make test`.

### Supply bench: run time
- What: the bench took 37 minutes at tt (2206 s, one ngspice run at a time; band 6, dj_pp_ps
  2.148, psrr_db 64.86). In the sign-off run of commit b86cafe, beside the other benches, it had
  ended only its first round's two windows at tt after 30 minutes, and only the first crest
  window at ss and ff after 18 and 23 minutes, when CI's time ran out.
- Cause: each window is a 26.6 ns run of the whole deck at the 2 ps step (13 404 points, 6 to 11
  minutes), and the bench ran four of them one after the other: the held-vctrl search started
  from vc_preset moved by the free-running error, 16.7 ps off at tt, so it needed a second round
  (-0.15 ps). The band search ran three codes one after the other from BAND_GUESS, and the crest
  and trough windows of a round, which do not depend on each other, ran in turn.
- Fix: the bench starts at the band code and the held vctrl where its last runs ended
  (BAND_FOUND, VCTRL_FOUND in benches/supply.py, each naming its run) and checks both. The band
  check runs the found code and its neighbour on 5 GHz's side (the bank is binary weighted, so the
  frequency falls with the code and the other neighbour is farther); another nearest code, or
  frequencies that do not fall with the code, run the loop bench's whole band search. The vctrl
  search runs as before from the found vctrl, to the same ERROR_TOL. Two ngspice runs at a time
  (`--jobs`, default 2): the bias start beside the start states, the band check's two codes
  together, each round's crest and trough windows together, each window in its own folder. The
  windows' decks, step, length and cycles are as before.
- Runs (`python3 benches/supply.py --corner C`, 2 ngspice runs at a time, on a machine shared with
  other runs at a load of 8 to 13 on 8 cores, so the times are upper bounds):
  tt 618 s (bias start and start states 40 s, band check 71 s, one round 507 s): dj_pp_ps 2.148,
  psrr_db 64.86, the same figures and held vctrl (432.4657 mV) as before; the crest window's edge
  errors moved by at most 0.001 ps, from the start states now solved at that vctrl.
  ff with `--vctrl 0.43712` (now VCTRL_FOUND, so the same run as at the defaults) 844 s (39 s; band check 238 s, of which
  about 36 s on the operating point that each code fails at -40 C and 92 s on code 11's collapsed
  3 ps step before its 2 ps run; one round 566 s): line error +0.18 ps, dj_pp_ps 2.287 and psrr_db
  59.12, against 2.266 and 59.12 in the sign-off run (the search ends anywhere within ERROR_TOL,
  and dj_pp_ps moves with the line error it ends at).
  ss with `--vctrl 0.440125` (a guess from the sign-off run's first crest window, -8.18 ps at
  440.477 mV) 1254 s in two rounds (-2.17 ps, then -0.53 ps at 440.0383 mV, 543 and 563 s):
  dj_pp_ps 1.987, psrr_db 82.10, against 2.105 and 82.19 in the sign-off run. VCTRL_FOUND at
  ss is the secant's zero of those two rounds, 440.0103 mV; at the bench's defaults ss then took
  722 s (38 s; band check 90 s; one round 594 s): line error +0.01 ps, dj_pp_ps 2.103, psrr_db
  82.19, the sign-off run's figures. Where the search stops within ERROR_TOL moves dj_pp_ps by
  about a fifth of the line error left there, so VCTRL_FOUND holds each corner's vctrl nearest
  zero error.

### Loop bench: run time
- What: in the sign-off run of commit b86cafe the loop bench took 78 minutes at tt, and at ss and
  ff it had not ended when CI's two hours ran out (ff had started 24 minutes late, beside six band
  runs, and was in its seventh held round after an hour). Nothing of ss's and ff's output reached
  the log, which Python had buffered.
- Cause: the held runs (12.15 ns of the whole deck each, two at a time) took 5 rounds at tt and 7
  or more at ss and ff: the first round always spanned +-0.3 mV about a guess from the band fit;
  the first bb trial was placed where the arbiter's inputs cross, about 2.4 ps before where bb
  turns; and the trim search narrowed the bb bracket to 0.6 ps of detector error even when the
  code ended at an end of the range wherever in the bracket bb turned (tt: +63). At ff every run
  first ran at 3 ps until its step collapsed 4-10 ns in, at the static code buffer's gate node
  (xhi.n_m0_g), then ran again at 2 ps; each first tried a cold operating point that -40 C never
  has. The band search ran 5 codes from BAND_GUESS, and the settling run was bounded at 48
  cycles where it settles in 16-18.
- Fix: the band search starts at BAND_PRESET and its two neighbours (one round while the preset
  holds); the first held round brackets the corner's recorded trim-0 lock (VCTRL_GUESS) at
  +-0.07 mV; the first bb trial sits BB_OFFSET_PS = 2.4 ps past the inputs' crossing (tt's bb
  turned 2.34-2.64 ps past it, ff's 1.48-2.50 ps); the trim search ends as soon as an end code
  holds at both ends of the bb bracket (the net charge falls with vctrl, so it holds in between);
  at ff every deck starts from its state at 25 C (NO_COLD_OP_CORNERS) and every run at 2.5 ps with
  xmu = 0.45 (CORNER_STEP; a collapse there runs again at 2 ps); the settling run is bounded at 34
  cycles; the bench prints line by line. The supply bench's band check takes ff's start the same
  way (loop.corner_setup).
- Runs: one held run at ff, band 11, 437.26 mV (`benches/loop.py`'s held deck): at 3 ps it
  collapsed at 5.7 ns (trap), 9.8 ns (rshunt = 1e12; gmin = 1e-10), 4.1 ns (gear), at the initial
  point (itl4 = 40), also with xmu = 0.45; at 2.5 ps with xmu = 0.45 it passed with 4931 points
  against 6146 at 2 ps, net charge +0.463 fC at 437.06 mV where the 2 ps runs give +0.463 fC,
  detector error within 0.2 ps. `python3 benches/loop.py --corner ff` at 2 ps, before the bb
  offset and the 2.5 ps step: band 11 in one round, the trim-0 lock 437.543 mV in one held round,
  then trim +51 (bb turned between +0.73 and +1.75 ps of detector error) and the lock vctrl
  437.089 mV in four more; its transistor run was stopped after 13 minutes for the sign-off run
  (the ff figures are that run's). `python3 benches/loop.py --corner tt`: band 6 in one round,
  the trim-0 lock 433.529 mV (as before) in one held round, the end code +63 in the next
  (bb turned between +1.59 and +2.22 ps), lock vctrl 432.874 mV (432.870 before): two rounds
  where five ran before.

### Sign-off run: the benches' time side by side
- What: with every bench shortened (band, model, supply, pfdcp and loop notes above), a sign-off
  run of commit 018682e on a fresh clone still ran 8 benches at a time with two or three ngspice
  runs each, at a load of 16-18 on 8 cores: the band benches took 16-20 minutes (9-11 on a load
  of 10), the model 20.5, and the loop at ff, which the sign-off starts only when the first band
  run ends (16 minutes in), was still in its fifth held round 55 minutes in, with its 138 ns
  transistor run at 2.5 ps still to come. The run was stopped there.
- Cause: the loop bench's runs are the sign-off run's longest chain, and beside the others each
  of them got about half a core.
- Fix: the pfdcp, supply and model benches lower their priority by 10 (`--nice`, their ngspice
  runs inherit it), so the loop bench's runs get whole cores and the others fill what is left;
  their time-outs allow for the wait (60, 100 and 80 minutes). The band bench keeps its priority:
  the loop at ff waits for its first run to end.
- Runs: `.ci/run` on a fresh clone with an empty HOME: commit 018682e, stopped as above; commit
  d4c0af2, with the priorities: SIGNOFF OPEN in 86 min 33 s, the benches 72 minutes (the loop at
  ff 57 minutes from its start 15 minutes in, tt and ss 49, pfdcp 53-55, model 16-32, supply
  18-19, band 15-18), the three faults caught in 14 minutes.

### Sign-off: the band-bank fault took most of CI's time
- What: the sign-off run's faults reran the band bench at every corner and temperature for the
  band-bank wiring fault (six runs of 13-22 minutes, two at a time beside the other faults): about
  55 minutes after the benches' own 61, which with the supply bench running to its end would pass
  CI's two hours.
- Fix: the second circuit fault is now a pump slip aimed at the model bench
  (tests/faults/pump_base_cells_short.patch: base current cells of 4 fingers instead of 7, Icp
  about 30% low, bw_mhz below 8 MHz), whose three runs take about 15 minutes. The band-bank fault
  was caught when it ran (overlap_pct -89.7 to -224.4 at the corners it reached) and is dropped.
- Run: `make test`; the pump fault alone: apply the patch to a copy and run
  `python3 benches/model.py --corner tt` there.

### Logic fault: the logic bench crashed in the sign-off copy instead of failing a case
- What: in the sign-off run the fault lol_clear_wins was not caught: the logic bench in the
  patched copy stopped before any case ("cannot import name 'noise' from partially initialized
  module 'model'"), and a crash is no catch.
- Cause: with PYTHONPATH holding the project's root behind benches/ (as in the copy's run), the
  bench left sys.path as it was, and the simulator's Python found benches/model.py as `model`.
- Fix: the bench puts the project's root first in sys.path whatever PYTHONPATH holds.
- Runs: `PYTHONPATH=$PWD python3 benches/logic.py --rundir build/logic` (before: no results;
  after: failures = 0), and the same in a copy with tests/faults/lol_clear_wins.patch applied
  (failures = 1, lol_write_clear).

## Wire loads doubled (the margins study)

`make margins` runs every sign-off bench, and the regulator and trim benches, at tt, ss and ff with
the wire loads at x1 and x2 (`--wire`, an override of the corner's parameter, standalone only) and
writes `doc/margins.md`; `make crossings` runs each block's shortest bench at the crossings that no
corner holds (`doc/crossings.md`). The notes below are what those runs showed.

### Select slot at ss, wire = 2: the slot opens about 6 ps before the reference
- What: the pfdcp bench at ss with the wire loads doubled stops in its nominal run ("no mux output
  edge after the reference in cycle 3 between 3.4490 and 3.5490 ns"): in that cycle sel_p rises
  at 3.4425 ns and the reference at the mux (ref_p) at 3.4490 ns, 6.5 ps later, with the
  reference placed 0.4 ps after the line's own edge; the mux has not switched when the edge
  comes. At x1 the loop bench reads the slot's open-before margin at ss as 20.2 ps (half a stage,
  R2's floor: 12.5 ps at N = 20).
- Cause: the slot's set path is logic on vdd: the fb restorer, two open-delay inverters (the first a
  minimum inverter with 0.3 fF), the set NAND3, the slot latch's NAND2 and the two-stage taper to
  the 8 mux enables. Its delay from fb_p's fall grows by a quarter at ss when every wire load
  doubles, while the line's period stays 200 ps (the loop sets it). The slot deck
  (`python3 benches/dev/slot_open_tb.py --corner C --wire W`: the pfd alone, its fb inputs from
  its own reference copy of ring stages 3 and 4) reads fb_p's fall to sel_p's rise as 50.9 /
  60.9 ps at tt, 67.8 / 83.8 ps at ss and 38.9 / 44.9 ps at ff (wire 1 / 2): +16.0 ps at ss, so
  the 20.2 ps margin at x1 becomes about 4 ps, as the pfdcp run shows.
- Attempt 1 (analysis with the slot deck, not yet a design change): the set path without its two
  open-delay inverters (`--variant no_open_delay`: fb_nr drives the set NAND3 and the pulse chain)
  reads 38.5 / 45.6 ps at tt, 49.7 / 60.7 ps at ss and 30.4 / 34.8 ps at ff. At N = 20 that gives
  back 18 ps at ss (x1) and 23 ps (x2): open-before near 38 and 27 ps. But the inverters are there
  for N = 10 at ff (the comment beside them in analog/pfd.sp): stage 1 carries no band load, so its
  exit time after fb_p's fall does not grow with the period (at N = 10 vreg is lower, so if anything
  it comes later), while half a stage at N = 10 is 25 ps; the loop's open-after margin at ff,
  N = 20 (32.7 ps at x1) less the 8.5 ps the variant saves there is about 24 ps, below 25 ps. This
  is an estimate from these figures; the window bench at ff, N = 10 has not been run with the
  variant. A fixed logic delay can't serve both ends: at ss, N = 20 the slot must open
  as early as the logic allows, at ff, N = 10 no earlier than 25 ps after stage 1's exit.
- Fix: not made yet. The next step is an open delay chosen by N (the two inverters switched in
  for the low-frequency half of the range, which the logic knows from N), or one that scales with
  the line's period. The row stands in `signoff/pending` (margins_wire2_slot).
- Runs: `python3 benches/pfdcp.py --corner ss --wire 2` (the margins run); the slot deck at tt,
  ss and ff, wire 1 and 2, with and without `--variant no_open_delay` (benches/dev/slot_open_tb.py,
  removed with the vdd-timed slot it measured in attempt 3: these figures are no longer repeated).

### Regulator bench: the real-ring check ran the ring with its old ports
- What: `python3 benches/regulator.py --corner tt --wire 1` (the margins run) stopped in its
  last deck: "Too few parameters for subcircuit type ring"; its headroom, rejection, bandwidth
  and phase margin had been printed before it.
- Cause: the ring's subcircuit gained pre_p and pre_n (stage 3's outputs, for the pfd's close)
  after the regulator bench was written; the bench's ring deck still instanced the old port list.
  The bench is not a sign-off bench, so no run had met it since.
- Fix: the ring deck instances the ring with pre_p and pre_n (left to their own load).
- Run: the same command after the fix: exit 0 at tt, ss and ff.

### Margins run: the lower priority of the other benches did not weigh
- What: in the first margins run the loop bench's ngspice runs got about 45% of a core each,
  the same as the pfdcp, band and supply runs started at nice 10 beside them.
- Cause: each bench was started in a session of its own, and the kernel's scheduler shares the
  processor between sessions (autogroups) before it looks at a process's nice step.
- Fix: benches/margins.py starts each bench in a process group of its own within the scheduler's session,
  so the nice steps weigh; the runs already going were lowered through their autogroups.
- Run: `python3 benches/margins.py run --wire 2` (top: the loop bench's ngspice runs at 100% after
  the change).

### Loop bench at wire = 2: the first held round at the corner's recorded lock point
- What: at tt and ss with the wire loads doubled the loop bench stopped in its first held round:
  tt "reference cycle 0 holds 19 output edges, not N = 20", ss "the averaging window reaches
  outside the record".
- Cause: tt: the first held round brackets VCTRL_GUESS, the corner's trim-0 lock at x1 (433.53
  mV), while the lock at x2 lies near 444 mV; 10 mV off lock the line's error over a reference cycle
  passes the slot and the cycle loses an edge. ss: the held run ends 0.15 ns after the last charge
  window's nominal end, and with the wire loads doubled the reference reaches the mux 0.18 ns after
  its grid time at ss, so the window ran past the record.
- Fix: the recorded starting points (the loop bench's VCTRL_GUESS, the supply bench's BAND_FOUND
  and VCTRL_FOUND) are used only at the corner as signoff runs it, with no override; elsewhere the
  search starts from the line's fitted kv as before those records. The held run goes on 0.3 ns past
  the last window (HELD_TSTOP).
- Runs: `python3 benches/loop.py --corner tt --wire 2` and `--corner ss --wire 2` (the margins
  run), before and after.

### Crossings: the bias cell's preset and currents, and the regulator's amplifier
- What (`make crossings`, every wire load doubled): the bias cell's bench at ss, -40 C
  (`MEETRIX_OVERRIDE=temp=-40,wire=2 python3 benches/dev/bias_tb.py --corner ss`, through
  benches/crossings.py) reads vc_preset 0.452 V with the reference running (budget 0.44 V +-10 mV),
  0.482 V at the high preset without it (0.47 V +-10 mV), nb_reg 3.41 uA without the reference
  (5 uA +-30%) and nb_cp drifting 2.8% over the last 100 ns (budget 1%); at ff, 105 C, 0.665 V it
  reads vc_preset 0.423 V and 0.451 V and 42.0 uA in all (budget 40 uA); with the passives at -20%
  on ss devices 0.482 V and 0.512 V, nb_reg 6.76 uA and 43.4 uA in all; with the passives at +20%
  on ff devices 0.421 V and 0.449 V. The regulator bench reads
  the amplifier at 228.0 uA at ss with cscale = rscale = 0.8 and 213.8 uA at ff, 105 C, 0.665 V
  (budget 200 uA); at ff, wire 1 it is 199.96 uA (`make margins`).
- Cause: not isolated. The regulator's tail current comes from the bias cell's nb_reg, whose
  current is set by a resistor, so rscale = 0.8 raises it; at ff, 105 C the same current sees
  lower thresholds. The bias cell's preset moves about -0.2 mV/C (0.452 V at ss, -40 C; 0.423 V
  at ff, 105 C) and with the resistors (0.482 V at rscale 0.8, 0.421 V at 1.2), more than its
  +-10 mV allows once temperature or the passives run against the devices.
- Fix: not made in this study; both are rows of `signoff/pending` (crossings_regulator_amp,
  crossings_bias).

### Margins run: run times beside each other
- What: in the margins run at wire 2 the trim bench ran past 60 minutes at tt, ss and ff beside
  the other benches and was stopped (and at 20 minutes at wire 1 in the first schedule); the
  regulator bench ran past 30 minutes at wire 2. Run again with the machine less loaded they took
  15-31 minutes (trim) and 22 minutes (regulator); doc/margins.md holds those runs. The loop
  bench at wire 2 took 42 (tt), 32 (ss, not locked) and 49 minutes (ff); pfdcp 68-71 and supply
  70-81 minutes at the lowest priority beside them.
- The records of the band runs at ff, the pfdcp runs at tt and ff and the supply runs at wire 2
  carry no exit code: their scheduler was stopped (to lift the loop bench's time-out while its
  held search started 10 mV off, see "Loop bench at wire = 2") while they ran on to their end;
  doc/margins.md says so beside each.

### Start-up bench: the ring's new ports
- What: `make startup-ends` stopped in every case at once: "Too few parameters for subcircuit type
  ring".
- Cause: as in the regulator bench, the start-up deck instanced the ring with its port list from
  before pre_p and pre_n; the deck had not run since the line's change that added them (the R9
  result at tt, commit cc7374b, is from the line before it).
- Fix: the deck takes pre_p and pre_n, loaded like fb_p and fb_n (3 fF for the pfd's pre restorer,
  the fb restorer's twin, and 1 fF x wire of route).
- Then: with the ports in place the four conditions ran their 10 ns ramp cases to the end of the
  transient (14-16 minutes each, side by side) and stopped at the raw file's write: "vector
  xring.s3p is not available". Stage 3's outputs left the ring's inside with the same change (they
  are its ports pre_p and pre_n); the deck now saves those. Not run again yet.
- Run: `make startup-ends CASES=ramp10ns_code0,ramp10ns_code31` (before and between the fixes).

### Loop at tt, wire = 2: static error past the trim's reach, and the settling run not settled
- What: `python3 benches/loop.py --corner tt --wire 2` (the margins run): the transistor run locks
  through both steps, but spe_ps is 8.73 ps and spur_dbc -29.0 dBc: the untrimmed error is 23.3 ps
  (17.7 ps at wire 1) and the trim ends at its end code +63. The settling run (ring and counter
  behavioural) is not settled in its 34 cycles: vctrl from 438.6 mV overshoots to 451 mV with 19-
  and 21-edge cycles through the 16th, and the detector error is still moving about 1 ps a cycle
  at the end (20.9 ps off its mean over the last ten), so locked = 0.
- Cause: the static error: the pump's null (about -18 ps at wire 1, R11) grows with the wire loads
  past the trim's reach (+12.9 / -12.3 ps at tt, wire 2). The settling run: not isolated (the
  lock point lies 5.5 mV above vc_preset at wire 2, and the slot's open-before margin falls from
  34.6 to 28.1 ps).
- Fix: none yet; rows margins_wire2_spe and margins_wire2_settle of `signoff/pending`.

### Window bench at wire = 2: tt, ss and ff
- Results (transistors, schematic, pre-layout; wire = 2, loop open, pump off, trim 0, targets
  -40, -20, 0, +20, +40 ps; net = the PFD's net pulse less the line error; margins at zero error
  open-after / open-before / close-after / close-before):

  | corner, N | band | zero error at | edges, runts | worst net (ps) | errors reached (ps) | margins at 0 (ps) | T/16 (ps) | wall (min) |
  |---|---|---|---|---|---|---|---|---|
  | tt, 20 | 6 | 443.8 mV | 20 each cycle, 0 | -0.42 | -41.4 ... +43.4 | 63.5 / 14.6 / 36.7 / 42.3 | 12.5 | 9.6 |
  | tt, 10 | 18 | 439.8 mV | 10 each cycle, 0 | -1.47 | -40.7 ... +40.4 | 68.0 / 100.5 / 40.6 / 126.6 | 25.0 | 9.4 |
  | ss, 20 | 3 | 436.7 mV | 20 each cycle, 0 | -2.72 (+40 ps point) | -42.5 ... +46.8 | 87.6 / -11.4 / 50.7 / 32.5 | 12.5 | 8.7 |
  | ss, 10 | 12 | 442.5 mV | 10 each cycle, 0 | -1.24 | -40.3 ... +39.7 | 91.1 / 77.1 / 51.4 / 117.3 | 25.0 | 8.4 |
  | ff, 20 | 11 | 442.8 mV | 20 each cycle, 0 | +4.02 (+40 ps point) | -41.4 ... +39.9 | 47.6 / 31.7 / 28.7 / 50.4 | 12.5 | 10.0 |
  | ff, 10 | 30 | 440.2 mV | 10 each cycle, 0 | -1.02 | -41.0 ... +40.5 | 52.6 / 116.7 / 33.4 / 132.6 | 25.0 | 9.4 |

  At N = 10 every corner meets every criterion; tt at N = 20 meets them with open-before 2.1 ps
  above T/16. The band codes at N = 20 are the loop presets' (tt 6, ss 3, ff 11); at N = 10 the
  band is 18, 12 and 30 (of 0 ... 31: ff at N = 10 has one code left above it).
- What failed: (1) ss, N = 20: open-before at zero error is -11.4 ps (T/16 = 12.5 ps): the slot
  opens 7.0 ps after the reference and 11.3 ps after the line's own fb_p edge. (2) ss, N = 20, the
  +40 ps point: the net pulse 2.72 ps under the error at r3 (limit 2.0). (3) ff, N = 20, the +40 ps
  point: the net pulse 4.02 ps over the error at r2. (4) ff: with a plain start the three runs of the first ff
  scan stopped at the operating point ("trouble with node xhi.n_m0_s"), as in "Whole-loop decks do not reach an
  operating point at ff". (5) ss, N = 20: the first run stopped in the bias start (deck.bias_start
  at the held zero-error value 436.4 mV: "Timestep too small ... trouble with node xbias.rgn");
  the bench printed a traceback.
- Cause, as far as read from the runs: (1) the slot of "Select slot at ss, wire = 2": at ss, e = 0
  (r2), fb_p falls 103.4 ps before the reference, sel_p rises 92.6 ps after that fall and sel_n
  falls 17.8 ps after sel_p (13.7 ps at tt), so the slot, which opens at the later of the two,
  opens at +7.0 ps, after the line's own edge at -4.3 ps. Read from sel_p alone the margin would be
  +6.5 ps, still under T/16. The line still keeps 20 edges and the net pulse agrees (the line's edge
  and the reference coincide at e = 0). (2) From +20 ps the reference reaches the mux before the
  slot opens (sel_n falls 24.0 ps after it at +20 ps, 42.2 ps at +40 ps) and the injected edge
  waits for it: at the +40 ps point stage 1's exit after the reference grows from 19 ps (e = 0)
  to 35 ps at r2 and 63 ps at r3, the latency from 89 to 116 ps, and the held line's error grows
  from 32.7 ps (r2) to 60.9 ps (r3) (14.0 to 24.7 ps at +20 ps); the PFD reads 58.2 ps at r3. The slow side at ss
  does not hold a steady +40 ps error with the loop open. (3) At ff, +40 ps, r2: fb_p rises 43.2 ps
  after ref_p but dn rises 47.3 ps after up; at r3 (36.6 ps) the two agree within 0.3 ps, and at
  +20 ps within 0.6 ps. The slot opened 9.5 ps after the reference at r2 and 3.4 ps after it at
  r3; the cause of the 4 ps is not isolated. (4) As in that note. (5) The bias cell's transient
  at ss collapsed its step at that held vctrl; at 0.44 V (the scans) it ran.
- Fix: the bench, not the circuit: the slot from both select lines (the later of sel_p's rise and
  sel_n's fall opens it, the earlier of sel_p's fall and sel_n's rise closes it; benches/loop.py
  slot_cycle_margins, judged at r2 and r3; pytest tests/test_window_margins.py); the runs through
  the loop bench's starts (at ff every deck from its own state at 25 C with uic, 2.5 ps step and
  xmu = 0.45; every ff run then completed, with no collapsed step); the bias start at the loop
  bench's VC_PRESET (0.44 V) for every held value (the pump is off; at tt the runs with the start
  at the held guess, 443.4 and 439.8 mV, read the same figures to 0.01 ps), and a failed bias start printed as a
  simulation failure; the band and vctrl guesses for every corner and N at wire 2. No circuit
  change: (1), and (2) through the late opening, are the slot of the open row
  margins_wire2_slot; (3) is not fixed.
- Also read: at +20 and +40 ps the close-after margin reads -163 to -185 ps (tt and ss, N = 20):
  the injected edge leaves stage 1 (20.5 ps after the reference at tt, +40 ps) before sel_n has
  fallen to half its swing (23.2 ps), so the measure takes the next s1p fall. Margins are judged
  at zero error only.
- Runs: the band scans `python3 benches/window.py --corner C --n N --scan-bands CODES
  --scan-vctrl 0.44` (tt 20: 5,6,7; tt 10: 19,20,21 and 17,18; ss 20: 2,3,4; ss 10: 14,15,16 and
  10,11,12; ff 20: 10,11,12; ff 10: 22,24,26 and 29,30,31), then
  `python3 benches/window.py --corner C --n N --targets=-40,-20,0,20,40` for C in tt, ss, ff and N
  in 20, 10 (`--jobs 2`, two benches side by side).

### Loop at ff: the start from the state at 25 C moved vctrl
- What: in the `.ci/run` of 162c1f4 the loop bench at ff read window_locked 0: the detector error
  came down from -17.6 ps in the first cycle the pump acted on (-2.4 ps in the preset's held check)
  and was still 0.5 ps off its end 12 cycles later, so the lock window (within 1 ps of its mean over
  ten cycles) failed, and neither step was compared with the model.
- Cause: every ff deck starts with uic from the same deck's state at 25 C (no operating point at
  -40 C). In the closed run vctrl read 443.24 mV at the first time point against the row's
  442.61 mV in its .ic: charge shared at t = 0 from device nodes at their 25 C values. Nothing
  drives vctrl before the pump turns on, so the 0.64 mV (about 15 ps at the line) stayed. tt and ss
  start from their own operating point and read the .ic value.
- Fix: at a corner whose decks start from the state at 25 C, the closed run holds vctrl at the
  row's value through a bench conductance (1 S, falling to zero over 30 ps) until 0.5 ns before
  the pump turns on (benches/loop.py `with_vctrl_hold`); tt and ss are unchanged. A three-cycle
  check of the deck read 442.6075 mV at 7.4 and 7.9 ns and 442.6039 mV after the first pump pulse.
- Run: `python3 benches/loop.py --corner ff`, before (the `.ci/run` of 162c1f4: -17.6 ps in the
  first cycle the pump acted on, window_locked 0, locked 0) and after (-2.42 ps, the cycles before
  the late step within 0.06 ps of the level, window_locked 1, both steps with 20 edges and the right
  sign, locked 1: spe_ps 2.51, spur_dbc -49.0, model_error_pct 25.7 from the early step).

### `.ci/run` stopped at a bench log without core_min
- What: the `.ci/run` of 162c1f4 ended its sign-off SIGNOFF OPEN, printed the wall times and then
  stopped with status 1 without the core-minute sum, the pending list or its wall time.
- Cause: the pfdcp bench at ss stops at its nominal run (the slot, margins_wire2_slot) before it
  printed wall_min and core_min; in the core-minute sum `grep` found no line, and under `set -o
  pipefail` and `set -e` the failed pipeline ended the script.
- Fix: the sum names the logs with no core_min line instead of failing on them; the pfdcp bench
  prints its wall time and core-minutes on that path too.
- Run: `.ci/run` on a fresh clone of 162c1f4 (and of the commit that holds the fix).

### pytest: `model` taken from benches/ after a new test of the loop bench
- What: the `.ci/run` of e9e7c51 stopped in pytest's collection: tests/test_loop_model_compare.py
  and tests/test_model_agreement.py imported benches/model.py as `model` ("cannot import name
  'noise' from partially initialized module 'model'").
- Cause: tests/test_loop_hold.py, collected before them, imported the loop bench first; the loop
  bench puts the project root ahead of benches/ only when it is first imported, and the next test
  put benches/ ahead again, so `model` resolved to the model bench.
- Fix: the tests that import the loop bench put the project root ahead of benches/ themselves.
- Run: `make pytest` (the `.ci/run` of bd43655 passes it).

## Run records
Run times and the runs they come from, moved here from the sign-off configuration's comments
(`signoff/meetrix.toml` keeps each bench's process count and time-out only).
- Sign-off run of d4c0af2 (make test, wire = 1, every bench side by side on 8 cores): loop 49
  minutes at tt and ss, 57 at ff (2.5 ps step); model 16-32 minutes a corner; pfdcp 53-55; band
  15-18 a corner and temperature; CI 87-99 minutes in all.
- Alone on a shared machine (load 7-12): model 9-11 minutes a corner with two ngspice processes;
  pfdcp 24-25 with its two runs; band 9-11 a corner and temperature; supply 10-14 (band check,
  then one round of crest and trough windows side by side; a second round adds about 10); logic
  under a minute.
- Sign-off run of d88fb37: loop 31.4 / 31.5 / 37.8 minutes and pfdcp 34-36 minutes a corner.
- Every bench now prints `core_min` (its own processor time and that of the ngspice runs it waited
  for) beside its wall time, and `.ci/run` sums them.
- `.ci/run` of 162c1f4 on a fresh clone (wire = 2; the window bench and one loop run shared the
  machine for part of it): 76 minutes; spec checks 64 minutes, faults 11.6; loop 25-27 minutes a
  corner, pfdcp 35-36, supply 28-32, model 11-19, band 11-13; it then stopped on the core-minute
  sum ("`.ci/run` stopped at a bench log without core_min").
- `.ci/run` of bd43655 on a fresh clone, the machine to itself: 51 min 39 s, SIGNOFF OPEN; spec
  checks 43.7 minutes, faults 7.5; loop 20.1-23.3 minutes a corner (core 27.9-43.3), pfdcp 25.0
  (tt), 24.9 (ff), 10.2 (ss, stopped at its nominal run), supply 17.5-19.8, model 8.8-15.5, band
  7.5-8.8 a corner and temperature, logic 0.2; the benches 305.3 core-minutes in all.
- The `.ci/run` of b417c0b, on another machine: 113.6 minutes (loop 42-53 minutes a corner, pfdcp
  54-55, supply 37-46, model 18-32, band 14-17).
- With the select slot timed by the line, alone or with the window runs beside: `make presets`
  (each corner with two ngspice runs, side by side) 8.1 (tt), 6.4 (ss) and 8.8 (ff, its second run)
  minutes; the loop bench alone at each corner 15.2 / 14.3 / 18.7 minutes (core 26.2 / 24.5 / 34.2);
  the window bench with one ngspice run, six side by side, 13.2-24.4 minutes a corner and N. The
  sign-off run of 504bf5b (`make signoff`, 33 minutes for the specification's checks): loop
  20.3-21.5 minutes a corner (core 27.8-36.4), pfdcp 9.3-9.5 (its nominal run stops), supply
  10.3-13.6, model 7.3-14.8, band 7.3-8.8 a corner and temperature; the benches 228.6
  core-minutes.
- `.ci/run` of b8af783 on a fresh clone, the machine to itself: 42 min 32 s, SIGNOFF OPEN; pytest
  444; spec checks 34.3 minutes, faults 7.8 (3 of 3 caught); loop 19.4-20.5 minutes a corner (core
  26.8-35.2), supply 10.9-13.8, model 6.9-16.8, pfdcp 10.1-10.5 (its nominal run stops at every
  corner), band 6.7-8.0 a corner and temperature, logic 0.2; the benches 223.4 core-minutes. Its
  figures equal those of the sign-off run of 504bf5b bench by bench.
- `.ci/run` of 14a247d on a fresh clone, the machine to itself: 90 min 30 s, SIGNOFF FAIL; pytest 494
  (one expected failure); spec checks 67.5 minutes, faults 22.5 (one of three caught: the model bench stopped at ss on the patched copies of the two model faults); loop 22.4-23.7
  minutes a corner (core 36.2-47.9), pfdcp 58.8-59.7 (core 65.5-67.8; it now measures every seed),
  model 18.2-26.0, supply (core 22.8-29.6), band (core 6.2-8.9 a corner and temperature), logic 0.2;
  the benches 499.0 core-minutes. Its loop, model and band figures equal those of the sign-off run
  of the same tree (`make signoff`, stopped after those benches) bench by bench.

## The model against the transistors

### Model agreement: the early step was scored on the late step's tail
- What: model_error_pct 67-165% at the three corners (`make margins`, wire 1 and 2), mostly from
  the early step. A record that is exactly the model scored 19.2% at beta 0.19, and a 5 ps error at
  the start scored 29.5% for a perfect model (design review R28).
- Cause: the model was started from rest at each step (`step_errors`), while the run still carried
  the late step's tail and its own start error when the early step came.
- Fix: `model.zdomain.sequence_errors` drives the model through the run's whole reference sequence
  from the locked level, with the start error given; `measure.loop.model_agreement` scores each step
  over k = 1..10 about the run's locked level, compares a step only when the three cycles before it
  sit within +-1 ps of that level, and scores a first correction of the wrong sign as infinite. A
  step whose ten cycles run into the next step or past the record raises.
- Found with it: at beta 0.19 the late step's tail is 1.74, 1.41 and 1.14 ps at k = 8, 9 and 10, so
  an early step ten cycles after the late one is never compared. It must come at least 13 cycles
  after the late step (12 at beta 0.23) for the +-1 ps gate to admit it.
- Run: `python -m pytest -q tests/test_model_agreement.py tests/test_model_zdomain.py` (the model's
  own two-step record scores 0% with both steps compared, the model at half beta over 20%). The
  loop bench has not yet run with the new comparison.

### python-control: `bandwidth` fails on a discrete-time system
- What: `control.bandwidth(H)` for H(z) = beta / (z - 1 + beta) at T = 4 ns stopped with "f(a) and
  f(b) must have different signs".
- Cause: control 0.10.2 brackets the -3 dB point on the frequency response but refines it by
  evaluating the system at z = j omega, which is the continuous-time rule.
- Fix: model/transfer.py brackets |H| = 1/sqrt(2) on a grid of the transfer function's own response
  at z = exp(j omega T) and refines it with scipy's brentq.
- Run: a direct call with beta 0.2 and 0.35; `python -m pytest -q tests/test_model_transfer.py`
  (34 cases against model.zdomain).

### Edge model: the logic's manual_band_too_slow case with the measured slot
- What: with the slot at the measured margins (tt: open 28.1 ps, close 32.2 ps before the line's
  edges, in place of 3/8 of a period, 75 ps), the logic bench reports one failure:
  manual_band_too_slow locks (band 31, the line at 1.002 of N fref, lock at 2.77 us, no cal_fail).
  Every other case passes, and half_rate_is_no_lock still ends in cal_fail (the line at 0.787 of
  N fref instead of 0.500).
- Cause: the case's premise, that band 31 at N = 20 lies beyond what the slow side pulls in, held
  only for the 3/8 slot. With the slot opening at 0.30 or 0.20 of a period the loop pulls the line
  in too, driving vctrl past the band table to where the table's straight extension reaches 5 GHz
  (about 0.585 V in the typical fit, below the pump's 0.6 V limit). A simple bench of the edge model alone (band 31 from 0.47 V,
  pump on, 1,500 cycles) does not pull in at either slot, so the outcome rests on the logic's own
  sequence.
- Fix: none in the model, which now follows the measured slot. The case needs a band and N that
  cannot reach N fref even at the pump's limit; until then it is a listed miss of the logic bench.
- Runs: `python3 benches/logic.py --rundir RUN` on the working tree of 2a8c9a5: failures = 1; the
  same with the typical fit's slot_open set to 0.375, 0.3 and 0.2 (close 0.1608): 0, 1 and 1
  failures; before the change (3ef65c7): failures = 0.

### Model bench at tt with the transfer functions and the measured slot
- Run: `python3 benches/model.py --corner tt` (the corner as signed off, wire = 2, two ngspice
  processes) at 2a8c9a5: 7.42 minutes. bw_mhz 9.669-10.474 over N = 10..20, peaking_db 0.7742
  (N = 20, beta 0.225, 22.9 MHz), jitter_ps 0.9102 (estimate), lock_us 3.5300 (the slowest of 33
  cold starts around the fit, the edge model's slot at tt's measured margins). C_lf 4.0045 pF,
  regulator pole 867.7 MHz, Icp 36.98 uA at gain 2. The bandwidth and peaking from the transfer
  functions agree with the z-domain equations on this fit to 1e-14 and 1e-10 dB. The same command
  at 8810d68 (the z-domain sequence with the slot's margin added) printed the same lines in
  8.27 minutes.

### The logic's band-too-slow case and the measured slot
- What: with the edge model's slot at the loop bench's measured tt margins (open 28.1 ps, close
  32.2 ps before, wire = 2) in place of the fixed 3/8 of a period, the logic bench's case
  manual_band_too_slow fails: band 31 is pulled in (the line ends at 1.002 of N fref and locks at
  2.78 us), so no cal_fail. With the open at 0.375, 0.3 and 0.2 of a period the case gives 0, 1
  and 1 failures (`python3 benches/logic.py`).
- Cause: the typical fit's band 31 reaches 5 GHz at about 0.585 V on the straight extension of the
  band table, below the pump's 0.6 V limit; the case passed only because the 3/8 slot let the slow
  line's own edge reach the detector first. The case's premise (a band that cannot reach N fref)
  does not hold on this fit.
- Fix so far: the typical fit (tests/cases/logic_fit_typical.py) carries its slot as the cases were
  written around (open 3/8, close at the measured tt margin) so the logic bench runs as before;
  the case is to be rebuilt on a band that cannot reach N fref even at the pump's limit, with the
  measured slot (signoff/pending: logic_case_band_too_slow).

### Select slot timed by the line: attempt 2, withdrawn unfinished (R20, R21, R22, R32)
Attempt 1 is "Select slot at ss, wire = 2" above. This attempt was built, measured in the slot deck
and withdrawn before it reached the loop: the design as committed keeps the vdd-timed slot, and
the row margins_wire2_slot stays open. The circuit it measured is not in the design, so its figures
cannot be repeated from this tree; they are kept for the next attempt.
- What was built: the slot moved from vdd logic to one differential stage on vreg (sel_p and sel_n
  switching together), driven by buffered taps of ring stages 1 and 2 (18 n / 24 p-fin inverters
  on vreg), opening on stage 1's tap and closing on stage 2's, armed by tc through a latch
  transparent while clk_int is low; the detector's reset and timeout kept as the fallback close.
- Measured (slot deck with the ring, pfd, counter and output buffer on transistors and vreg held,
  N = 10 with the line near 5 GHz, T about 200 ps, wire 2; margins open-after / open-before /
  close-after / close-before): tt (vreg 0.455 V) 21.6 / 56.2 / 53.9 / 23.9 ps; ff (0.45 V) 17.8 /
  61.5 / 49.1 / 29.5 ps; ss (0.45 V) 28.5 / 49.2 / 61.9 / 16.3 ps. Every margin is above T/16, but
  open-before at ss misses 40 ps + T/16 = 52.5 ps by 3.4 ps; at 2.5 GHz (tt, band 19, an earlier
  sizing) open-after was 23.5 ps against T/16 = 26.5 ps.
- Failures met: (1) arming by a flop on clk_int's fall armed after the opening edge (19 edges a
  cycle in the window bench at tt): clk_int falls T/4 after the mux edge plus the output buffer,
  and the flop adds about 40 ps; a latch transparent while clk_int is low replaced it. Arming a
  whole line cycle ahead, as R20 asks, needs tc a cycle earlier from the counter. (2) A second slot
  after the close at ss with a 96-fin arm device (the latch took 74 ps to drop arm); a faster latch
  and a 72-fin arm device removed it, with only 10-20 ps of slack left at ss. (3) Stage 1 still
  carries 28 gate fins more than before (the taps), and stage 2 gains 42 a node, so the tuning
  curves move and the band bench must run again.
- Still to do before it can enter the design: the open driver's band share (needed at N = 10,
  costing open-before at ss at N = 20), tc a cycle earlier from the counter, the window and band
  benches at tt, ss and ff, the pfdcp deck driving clk_int (it ties it low, so the slot would never
  arm there), and the sel threshold at vreg/2 in the loop bench's reading (sel would swing on vreg).

### Select slot timed by the line: attempt 3, in the design (R20, R21, R22, R32)
Attempts 1 and 2 are "Select slot at ss, wire = 2" and "Select slot timed by the line: attempt 2"
above. This attempt replaced the vdd-timed slot in `analog/pfd.sp` and is in the design.
- What was built: sel_p = wq and (s1p or not fb_p), sel_n its complement, each one complex gate on
  vreg whose switching inputs are inverter taps of the line: fa_p/fa_n on fb_p/fb_n in the pfd (with
  copies on ref_p/ref_n, their output gate loads copied too) and t1p/t1n on stage 1's outputs in the
  ring (new ring and pfd ports). The slot opens a tap and a driver delay after fb_p falls and closes
  after the later of s1p's fall and fb_p's own rise; each fb tap takes its close edge through the
  larger device. The select lines carry a band share of 1.5 fF a code unit and swing on vreg. The
  arming latch is two clocked inverters on vreg, passing tc and enok while stage 3's pre_p is low;
  od (opened taken while pre_p is high) disarms it once the slot has opened. The fb window's set is
  the select lines restored to vdd. The vdd set path (open-delay inverters, pulse, NAND latch,
  tapers), the C-element close, the pre restorer and its copy on rep, and fb_nr/ref_nr are gone.
- Where it departs from the plan's slot (architecture, "Select slot"): the open is timed from
  fb_p's fall through a tap, not from stage 1's own output edge (failure 1: two vreg stages after
  stage 1 came too late at N = 20); it lands after stage 1's exit by the taps' and driver's delay,
  measured in every cycle (open-after). The close comes after the later of s1p's fall and fb_p's
  own rise through the same driver, not on stage 2's edge through a full-share driver. tc is
  taken through a latch clocked by stage 3, not a flop a line cycle ahead from an earlier tc. The
  detector's reset and timeout no longer close the slot: the close needs only the reference's own
  edge through stage 1 and the line's own edge, and a slot whose injected pulse died closes when
  the latch disarms (or when enok falls, for a lost reference). `analog/pfd.sp` is still one flat
  subcircuit, not organised into subcircuits within the file (`signoff/pending` pfd_subcircuits).
  The block decks that tie the ring's select inputs (the model bench's line runs, the regulator's
  real-ring check, the start-up deck) still tie them at vdd levels, where the pfd now drives them
  on vreg levels (`signoff/pending` select_levels_in_block_decks).
- Failures met on the way (window-bench runs at the held point of zero error unless stated; these
  circuits are not in the tree, their figures are kept as found):
  1. Open on stage 1's own edge (taps of s1p and s1n, a driver of two stacks): the open came 38 to
     46 ps after stage 1's exit at N = 20 (two vreg stages into the mux's 168 enable-gate fins), so
     open-before was 16 to 48 ps. The open's edge was moved one stage earlier, to fb_p's fall
     (taps in the pfd), so the same two stages land it 15 to 25 ps after stage 1's exit.
  2. Arming latch on vdd, opened by the slot shape restored to vdd: the restorer and latch took 60
     to 90 ps at ss, longer than the 75 ps between the previous shape's close and the open at
     N = 20, so the slot opened late or a cycle late. Clocked by clk_int instead, wq still rose 59
     ps after clk_int fell at ss, after the open's tap. The latch moved to vreg and to stage 3.
  3. With the vreg latch, a reference more than the open-before margin early injected at the open;
     the shortened pulse brought the next pre_p low phase forward, before tc had fallen, and a
     second slot opened; od was added.
  4. od's keeper (one fin) held od_b against the first clocked inverter (two 2-fin p devices in
     series): no slot opened; the clocked inverter went to 8 p-fins.
  5. The disarming devices on the select lines (2 fins) took 50 to 60 ps to close a slot whose
     injected pulse had died; 12 and 16 fins.
  6. The close waited on fb_p's own rise through the tap and a driver stack as weak as half the
     open's: with the reference 40 ps early the slot closed as the injected edge came back
     (close-before 1.5 to 2.4 ps), the next edge lost about 20 ps and the following cycle injected
     at the open. The close stacks were made as strong as the open's, and each fb tap's close edge
     goes through its larger device.
  7. Stage 3's own edge taken into the close (a tap of pre_p in series with fa_p, then a gate
     ap = wq and stage 3, then the same from pre_n directly): each slowed the open by 8 to 25 ps
     (open-before 31 to 46 ps); withdrawn. A device name of the gate clashed with the arbiter's
     (ngspice stopped: "device already exists").
  8. The taps and the latch load the line: at 0.44 V its free-running period at band 6 (tt) grew
     about 2.5%, and the band codes at N = 20 moved (tt 6 to 5, ff 11 to 10).
  9. The fb window set by the restored select lines came after a reference 40 ps early had reached
     the arbiters (the +40 ps point's net pulse 6.7 ps off at tt); set by the arming alone, it
     opened at N = 10 on fb_p's high level (the arming comes before fb_p's fall there) and the fb
     arbiter fired at once (net pulse 222 ps off at tt). It is now set by the arming and fb_p low
     (fb_nr, restored again for it). The +40 ps point's net pulse still reads 5.9 ps off at tt.
- Results (transistors, schematic, pre-layout, wire = 2; the sign-off corners): the loop bench
  (`python3 benches/loop.py --corner C`, from the rows of `make presets`, which found the bands tt
  5, ss 3, ff 10 with the taps' load):

  | corner | locked | spe (ps) | spur (dBc) | slot margins, worst cycle: open-after / open-before / close-after / close-before (ps) | first corrections, late / early step (ps) | model_error_pct | settling run |
  |---|---|---|---|---|---|---|---|
  | tt | 1 | 7.17 | -30.96 | 19.1 / 57.2 / 40.2 / 30.9 | +7.90 / -11.28 | 20.59 (late step) | locks in 16 cycles |
  | ss | 1 | 1.20 | -52.01 | 21.6 / 53.7 / 43.5 / 19.2 | +6.44 / -11.30 | 10.30 (late step) | locks in 23 cycles |
  | ff | 1 | 1.46 | -56.67 | 17.1 / 61.5 / 34.9 / 22.8 | +10.33 / -15.60 | 26.37 (early step) | locks in 12 cycles |

  Every margin is at least T/16 = 12.5 ps in every cycle through both steps, open-before is at
  least 40 ps + T/16 = 52.5 ps, and each step's first correction has the right sign, at every
  corner. The window bench (`python3 benches/window.py --corner C --n N
  --targets=-40,-20,0,20,40`): every point keeps N edges a cycle; margins at zero error at least
  17.0 ps (N = 20) and 26.9 ps (N = 10). Not met: at N = 20 the +40 ps point at every corner (the
  line, loop open, is not held at +40 ps: its error moves from +43 ps at r2 to +33 ps (tt, ff) or
  +50 ps (ss) at r3, the PFD's net pulse reads +5.9 ps (tt) and +74 ps (ff) off the error, and at
  ss the r3 reference comes before the open and the shortened pulse leaves two runts); at ss the
  PFD's net pulse sits 1.4 to 2.1 ps under the line error at every point (2.08, 2.05 and 2.00 ps
  at -20 and +20 ps, against 2 ps).
- Runs: `make presets`; `python3 benches/loop.py --corner C` for C in tt, ss, ff; the window
  scans and points above; `make band CORNER=tt` (doc/tuning_curves.png); the development deck
  `python3 benches/dev/slot_line_tb.py --corner C --n N` for failures 1 to 5 (its earlier slot deck,
  `benches/dev/slot_open_tb.py`, measured the vdd-timed slot and went with it).

### pfdcp bench: the slot stays armed across the stopped line between cycles
- What: with the select slot timed by the line, the pfdcp bench's nominal run stops at tt, ss and
  ff ("no mux output edge after the reference in cycle 1"): the first cycle's slot opens and takes
  the reference, and the second cycle has none.
- Cause: the bench's line runs one lead period before each slot and is held high between cycles
  (stage 3's pre_p high), so the arming latch, which changes only while pre_p is low, keeps the
  first cycle's armed state until the second cycle's first lead pulse. There wq falls only as
  that pulse's fb_p falls, the fb window (armed and fb_p low) opens on it, and od then disarms the
  latch before the armed pulse. The bench saves sel_p, fb_p and fbdiv, which show the first
  slot and no second; the latch's nodes were read once from a copy of the nominal deck with them
  added to its saves, which no bench repeats, so this reading is an analysis, not a bench's. In the ring
  the line never stops: the latch disarms a stage after the injected edge has passed stage 3,
  before the next fb_p fall, and the loop bench shows one slot a reference cycle at every corner.
- Fix: not made yet. Either the bench's line keeps running between cycles as the ring's does, or
  the latch clears on clr (fbdiv high or enok low), which the ring would also use for a faster
  disarm when the reference is lost; the mismatch bench is to be rebuilt from small decks without
  the ring (with the pump's re-design), and spe_mismatch stays on `signoff/pending`.
- Later: the rebuilt bench runs its line a period past each discarded edge, so the latch disarms
  on that period's low phase as in the ring ("pfdcp bench: rebuilt from small decks", below).
- Runs: the sign-off run (`make signoff`) of 8601fa0 and the `.ci/run` of b8af783 (pfdcp at tt,
  ss and ff).

### Edge model: the cycle after a cut step, with the new slot margins
- What: with the slot's measured margins of the slot timed by the line in model/params.py, no 40 ps
  step is cut at the slot any more, so the test of the z-domain sequence against the edge model
  took steps beyond the open margin for its cut case; the cycle after the cut one then differs by
  0.26-0.36 ps (steps of 60-80 ps at tt, ss and ff) against the test's 0.2 ps bound, where the old
  margins (a 40 ps step cut by 11.9 ps at tt) stayed within it.
- Cause: not checked; the edge model's pump acts from the later edge (the open) in the cut cycle,
  which the sequence does not have, and a larger cut margin may carry more of it.
- Fix: none yet; the 70 ps case at tt is an expected failure (xfail, strict) with the 0.2 ps bound
  kept (`signoff/pending` model_edge_cut_cycle).
- Run: pytest tests/test_model_edge.py.

### Presets at ff: a fit deck with no operating point at 25 C
- What: `python3 benches/presets.py --corner ff` stopped in the ring's fit ("ngspice exited 1",
  build/presets_ff/fit_+30mv/start/op.log): the deck held at vctrl 471.5 mV had no operating point
  at 25 C (gmin stepping, source stepping and the transient op all stopped at the kit tie cell's
  node xhi.n_m0_s), the state the ff decks start from (start_state).
- Cause: a convergence failure of that one deck at that one temperature, with the select slot timed
  by the line in the netlist; the same deck found its operating point at 24 C. The other fit and
  band decks at ff found theirs at 25 C.
- Fix: start_state tries 25, 24, 26 and 20 C in turn and prints the temperature it took when it
  is not 25 C (benches/loop.py START_TEMPS); the run at the corner's temperature settles from it
  as from the 25 C state.
- Run: `python3 benches/presets.py --corner ff` again ("fit_+30mv: no operating point at 25 C; the
  start state is taken at 24 C"; row ff written).

### Loop bench: the model compared off its level
- What: the loop bench's model comparison added the run's locked level to the model's sequence,
  while measure.loop.model_agreement takes the model about its own lock and the run about the
  level: the model stood the level (-8.3 ps at tt, wire 2) away from the run in every cycle, so
  model_error_pct read the level, not the loop.
- Cause: the two sides of the comparison were written apart, each taking the level on one side.
- Fix: the bench passes the model's errors about its own lock (the plot adds the level back);
  pytest tests/test_loop_model_compare.py: the model's own record about a level of -8.3 ps scores
  under 1%, the half-beta model over 20%, and the level does not move the score (the first and
  third fail with the old line).
- Run: the sign-off run of cf03e9b (`.ci/run`) ran with the old line; the `.ci/run` of 162c1f4
  ran with the fixed one: model_error_pct 3.60 at tt (the late step; the early step not compared,
  its cycles 1.35 ps off the level), no value at ss and ff (neither step's cycles within 1 ps).

### Model agreement: the pump's up and down currents (R29's pump part)
- What: with one pump current, the DC Icp of the bias cell with its switched capacitor averaged
  (42.80 uA at gain 3, tt), model_error_pct read 20.59 % at tt (the late step) and 26.37 % at ff
  (the early step) in the `.ci/run` of b8af783, against 20 %.
- Cause, in part: the pump's charge a cycle per ps of detector error differs between the up and the
  down pulses, and both differ from the DC current. Held runs of the whole deck (the pfd driving the
  pump, vctrl held at the preset row's lock and 40 ps of detector error either side of it, gain 3,
  from the bias cell clocked by the reference) give, per second of error from the lock run,
  Icp_up 41.92 uA and Icp_dn 40.22 uA at tt (DC 42.80 uA), and 37.94 and 32.74 uA at ff (DC
  35.87 uA).
- Fix: the model takes the pair (model/zdomain.py, model/edge.py, `Fit.icp_up`, `Fit.icp_dn`): in
  each cycle the pump acts with beta_up on a positive error and beta_dn on a negative one, so a late
  step's first correction is beta_dn times the step and its tail is corrected with beta_up; the
  bandwidth, peaking and noise take the mean. The model bench measures the pair (`pump_pulses`,
  `measure.loop.direction_currents`) at the gain code its rule gives at N = 20, from the bias cell
  and pump clocked for 0.6 us from the averaged state (nb_cp 264.225 mV against 264.028 mV averaged
  at tt, 265.599 against 265.407 mV at ff, drift within 0.001 mV over the last 200 ns); the
  loop bench's model takes it at gain 3 and prints the model's beta for each direction beside the
  held runs' own, (dQ/de) |de/dV| / C_lf, and the transistor run's own step beta (vctrl's move
  across each step's pulse over the step's error, times the row's |de/dV|).
- Results (transistors for the runs, the model fitted to transistor block runs; wire = 2):

  | corner | model beta up / down | held runs' beta up / down | ratio up / down | transistor run's step beta up / down | model_error_pct: late / early step |
  |---|---|---|---|---|---|
  | tt | 0.2437 / 0.2338 | 0.2491 / 0.2250 | 0.978 / 1.039 | 0.2446 / 0.2310 | 13.32 (compared) / 21.10 (not compared: the cycle before it 1.12 ps off the level) |
  | ff | 0.3178 / 0.2743 | 0.3254 / 0.2623 | 0.977 / 1.046 | 0.3131 / 0.2712 | 4.03 / 21.57 (both compared) |

  model_error_pct is 13.32 % at tt (was 20.59) and 21.57 % at ff (was 26.37): ff still misses 20 %
  by 1.57 points. The ratios lie within 5 % at both corners. ss was not run.
- Model bench at tt (the model fitted to transistor block runs): the pulse runs at gain 2 (the
  rule's code at N = 20) give Icp_up 36.30 uA and Icp_dn 34.74 uA against 36.98 uA DC (0.981 and
  0.939 of it, as at gain 3: 0.979 and 0.940), so beta at N = 20 is 0.206 (up 0.210, down 0.201);
  bw_mhz 9.09-9.90 over N = 10..20 (the `.ci/run` of b8af783: 9.52-10.37), peaking_db 0.8157
  (0.848), jitter_ps 0.8815 (estimate; 0.877), lock_us 3.534 (3.53); 15.5 minutes with one ngspice
  run at a time beside the loop bench.
- Still open: the model's beta for each direction now matches the pump's own charge at each step
  in the transistor run within 1.5 % at ff (0.3178 against 0.3131 up, 0.2743 against 0.2712 down),
  but the cycle after a step does not follow it: at ff the early step's first correction is
  -15.60 ps, 0.382 of the 40.88 ps step, against the model's 0.318 less its lag, and at tt the late
  step's is 0.197 of the step and the early step's 0.276, with the pump's step betas 0.2310 and
  0.2446 (model 0.2338 and 0.2437). So the line's shift in the cycle after the step, per mV of vctrl, differs with the
  direction of the step. The regulator is not the cause as far as its mean goes: over the cycle
  after each step at tt, mean vreg moved by 1.02 (down) and 0.97 (up) of vctrl's move (an analysis
  of the closed run's saved vctrl and vreg, not a bench figure); the injection's delay from ref_p
  to stage 1's output moved by less than 0.2 ps. Not isolated further.
- Runs: `python3 benches/loop.py --corner tt --jobs 2` and `python3 benches/loop.py --corner ff
  --jobs 2` (two ngspice runs at a time: the model's block runs after the transistor run; the
  default, 3, runs them beside it; 25.7 and 27.1 minutes); `python3 benches/model.py --corner tt
  --jobs 1`;
  pytest tests/test_measure_loop.py, tests/test_model_agreement.py,
  tests/test_loop_model_compare.py, tests/test_model_operating.py, tests/test_model_edge.py.
- Failures on the way: the clocked bias deck stopped at its first reference edge ("timestep too
  small" at a kit buffer's gate node, then at the bias cell's enable node, with 20 ps and 10 ps
  steps, trap and gear); the reference now comes straight from a source and the step is 5 ps, as in
  the bias cell's own deck. A first model bench run took its pulse runs at the loop bench's gain 3
  (the held deck had no gain argument) and divided them by the DC current at gain 2, which put the
  pulses 13 % and 9 % above DC; the held deck now takes the gain code.

### Window bench: the +40 ps point at N = 20 and the net pulse at ss (attempts 1 to 3)
- What failed (the window bench at wire = 2 with the slot timed by the line,
  `python3 benches/window.py --corner C --n N --targets=-40,-20,0,20,40`): at N = 20 the +40 ps
  point at every corner (the PFD's net pulse +5.88 ps off the line error at tt and +73.9 ps at ff
  in the cycle of r2; at ss two runts and the line lost); at ss the net pulse 2.00 to 2.08 ps
  under the error at three points, against 2 ps.
- Attempt 1 (analysis): `python3 benches/dev/slot_line_tb.py --corner tt --n 20 --vctrl 0.43658`
  (the bench's +40 ps point at tt, with the detector's edge times). At r2 the reference comes
  43.4 ps before fb_p's rise, so the injected edge reaches fb_p 48 ps after that rise: fb_p's high
  pulse is 48 ps long and peaks at 0.366 V of 0.438 V. Its half-swing crossing is at +43.4 ps, but
  the fb restorer's output rose 30.5 ps after it against 22.9 ps for the reference's (23.2 ps at
  r3, where the error is 32.6 ps): the PFD read the error 6 ps long. At ss the same deck at zero
  error (`--corner ss --n 20 --vctrl 0.4497`) gave ref_t to up 38.4 ps and fb_t to dn 36.4 ps: up
  rose 2.0 ps later than dn and both fell together, so the net pulse sat 1.4 to 2 ps under the
  error; up carried the pump's 16-fin p switch gate and dn a 12-fin n gate. At ss, +40 ps, the slot
  opened a second time in r2's cycle (sel_p rose again 30 ps after it closed): the short fb_p pulse
  fell at +85.4 ps while the arming latch's wq fell at +119.7 ps (the latch is clocked by stage 3,
  which falls about one stage before fb_p), so the open condition (armed, fb_p low, s1p low) held
  again and the line lost its edges.
- Attempt 2: the ref and fb restorers' n-pairs from 12 to 20 fins (the same on both inputs). The
  +40 ps point at tt then read +0.98 ps (r2, error 42.6 ps) and -1.07 ps (r3); at ff -1.2 ps
  (errors 38.9 and 32.4 ps); at ss the second open stayed.
- Attempt 3: the arming latch's disarm side doubled (wq pull-down 6 to 12 fins, wq_b pull-up 8 to
  16 fins, their gate loads on pre_p and pre_n copied on rep_p and rep_n). At ss, +40 ps
  (`--corner ss --n 20 --vctrl 0.44967`, errors 41.3 and 31.3 ps) wq fell at +99.3 ps against
  fb_p's fall at +91.3 ps, with no second open and the net pulse +0.92 ps off. The disarm still
  lands after fb_p's fall; what holds the slot shut is the tap's and the driver's delay.
- With the pump's new switch drive (up and dn now each drive one 6-fin inverter) the net pulse at
  ss sits +0.25 to +1.03 ps off the error from -40 to +20 ps (N = 20), so the ss net-pulse miss is
  gone. The +40 ps point still misses at N = 20 at every corner, in r2's cycle, where the bench's
  first cycle after the alignment puts the error 3 to 4.5 ps beyond the target: tt 43.9 ps read
  48.1 (+4.18 ps), ss 43.1 ps read 46.7 (+3.66 ps), ff 44.5 ps read 57.1 (+12.63 ps, and one runt
  on fb_p); in r3 (31.0, 36.7, 30.6 ps) the reading is within 0.5, 2.14 and 0.3 ps. The detector's
  over-read grows steeply beyond about 42 ps: fb_p's high pulse is then 100 - e - a stage delay
  long and its peak falls short of vreg, until it is a runt near 45 ps. This is the line's own
  shape at a reference 40 ps early at N = 20, not a slot failure (the slot's margins at every point
  hold at least T/16); the row stays open after these three attempts (signoff/pending review_R1_window).
- The window bench on the design as it stands (the pump's new drive, the 20-fin restorers, the
  doubled disarm; transistors, schematic, wire = 2, loop open, pump off, trim 0):

  | corner, N | band | errors reached (ps) | edges, runts | worst net minus error (ps) | margins at 0 (ps) | T/16 (ps) | wall / core (min) |
  |---|---|---|---|---|---|---|---|
  | tt, 20 | 5 | -41.0 ... +37.5 | 20 each cycle, 0 | +4.18 (+40 ps point; others +0.55 ... +0.96) | 19.1 / 57.8 / 39.7 / 36.1 | 12.5 | 16.1 / 15.9 |
  | ss, 20 | 2 | -40.4 ... +39.9 | 20 each cycle, 0 | +3.66 (+40 ps point; others +0.25 ... +1.03) | 23.8 / 50.6 / 45.9 / 28.4 | 12.5 | 15.4 / 14.9 |
  | ff, 20 | 10 | -41.2 ... +37.6 | 20 each cycle, 1 runt (+40 ps) | +12.63 (+40 ps point; others +0.80 ... +1.40) | 17.0 / 62.2 / 35.0 / 41.7 | 12.5 | 16.9 / 16.7 |
  | tt, 10 | 18 | -40.5 ... +40.6 | 10 each cycle, 0 | within 1.13 | 29.3 / 139.8 / 54.0 / 111.1 | 25.0 | 13.3 / 14.3 |
  | ss, 10 | 12 | -40.2 ... +40.0 | 10 each cycle, 0 | within 0.61 | 31.4 / 136.8 / 56.2 / 110.1 | 25.0 | 12.7 / 13.4 |
  | ff, 10 | 30 | -40.8 ... +40.8 | 10 each cycle, 0 | within 1.44 | 26.9 / 143.2 / 51.3 / 113.1 | 25.0 | 13.7 / 14.6 |

  At N = 10 every corner meets the three criteria from -40 to +40 ps; at N = 20 every point but
  +40 ps does. At ss, N = 20 the bench runs on band 2, the presets' new code (the heavier loads
  moved the line), where open-before at zero error is 50.6 ps (53.7 ps on band 3 before).
- Runs: `python3 benches/window.py --corner C --n N --targets=-40,-20,0,20,40` for C in tt, ss,
  ff and N in 20, 10 (two ngspice runs each, three benches side by side); the slot development
  deck's points named above.

### Loop at ss: a partial second open at the early step stops the bench
- What: in the sign-off run of the pump's new drive and match (`make signoff`; the loop bench alone
  repeats it: `python3 benches/loop.py --corner ss`) the loop bench at ss stopped after its
  transistor run: "no sel_n falling edge within 50.0 ps of 1.023031e-07 s". The settling run
  locked in 22 cycles; no figure of the transistor run was printed, so spe_locked, lock, ref_spur
  and model_agreement have no value at ss.
- Cause, as read from the run's record: at the 40 ps early step (reference edge 25, 102 ns) the
  reference came 44.7 ps before fb_p's rise; the slot opened 7.7 ps before the reference and
  closed 82.4 ps after it, fb_p fell again at +90.5 ps (the injected edge's return, 46 ps after
  its rise) and sel_p rose a second time above half its swing at +125.2 ps, falling at +142.9 ps,
  while sel_n stayed high: a partial second open, with both mux inputs enabled for about 18 ps
  (s1p's edge at +118.9 ps came before it and was not moved). The arming latch, clocked by stage 3,
  had not disarmed the slot by then (the window bench's +40 ps point shows its wq falling 8 ps
  after fb_p at ss). The bench's slot measure pairs every sel_p rise with a sel_n fall and
  stops on one without. The step came on a level of +2.6 ps (the trim now sets the lock on the
  arbiter's threshold, +2.57 ps at ss in the presets' run), so the early error at the mux was
  larger than the step.
- Fix: none yet. The disarm must land a stage earlier than fb_p's early fall (a latch clocked
  from stage 2, or the close itself clearing the arming), or the open condition must not hold a
  second time while s1p is low; a bench that reads a lone sel_p edge as a glitch rather than
  stopping is the measure's part. Listed in signoff/pending (meetrix:spec:spe_locked and the rows
  after it).

### Loop at tt and ff: close-before under T/16 in the early step's cycle
- What: the same run: close-before 8.51 ps (tt) and 8.67 ps (ff) in the early step's cycle against
  T/16 = 12.5 ps (36.1-37.2 ps in the other cycles at tt); every other margin in every cycle at
  least T/16, locked = 1, both steps' first corrections of the right sign.
- Cause: as at the window bench's +40 ps point: the step came on a level of +2.8 ps (tt) and the
  detector read +44.6 ps; the injected edge's return shortens the line's last high pulse, so the
  slot's close (after fb_p's own rise) comes close to fb_p's early fall. Before the pump was
  mended the level was negative (the untrimmed null near -20 ps at the trim's end code) and the
  early step's error smaller.
- Fix: none yet (signoff/pending review_R2_close_before).

### pfdcp bench on the mended pump: seed 3 at ff not bracketed
- What: in the `.ci/run` of 14a247d (`python3 benches/pfdcp.py --corner C`, two ngspice runs, beside
  the other benches) every seed is bracketed at tt and ss, but at ff seed 3 fails: "the charge is
  not monotonic: negative at 11.24 ps, positive at 9.60 ps"; the bench then gives no figure at ff.
  Over the 20 seeds: spe_untrim_ps 17.59 (tt) and 17.58 ps (ss), seed 3 both times (its pump null
  +18.10 ps at tt, with side slopes of 15.3 and 57.1 uA); spe_trim_ps 32.67 and 37.37 ps, because
  the trim runs to its end code +63 at every seed (bb is read as 0 where the logic samples it: R37);
  bb's threshold spreads 2.78 / 2.95 ps from the nominal; the mux term at most 0.77 / 1.29 ps. At
  ff the other 19 seeds give 26.67 ps after trim and 10.87 ps untrimmed (seed 20). Run time 58.8 /
  59.7 / 59.7 minutes a corner, 65.5-67.8 core-minutes.
- Cause: not isolated. At tt seed 3's charge curve has one side's slope about a quarter of the
  nominal (15.3 uA), where two cycles about 1.6 ps apart differ by little more than a cycle's
  repeatability (about 0.05 fC, "pfdcp bench: rebuilt from small decks"); that ff's failure comes
  from the same is a reading, not checked.
- Fix: none yet; the bench fails the seed as it should.

### Faults: the model bench stops on the two patched copies
- What: the `.ci/run` of 14a247d ended SIGNOFF FAIL: the faults pump_base_cells_short and
  loop_filter_half_capacitor were not caught ("no item of spec:loop_bandwidth went from pass to
  fail"). On both patched copies the model bench stopped at ss ("model bench: held run: 0 rising
  edges of v(xdut.xpfd.g_fb) at r2"), so the row read as an error; at tt the pump fault's copy gave
  bw_mhz 6.76-7.24 MHz, under the 8 MHz limit.
- Cause, as far as read: the model bench's held pulse runs (the pump's up and down currents, R29)
  start from the preset row when its digest is current and otherwise from the band table at trim
  0; on a patched netlist the digest differs, and at ss that start puts fb's edge outside the held
  run's window. Not checked further.
- Fix: none yet; the model bench must give its figures on a netlist off its presets (pending rows
  under meetrix:faults).
- The `.ci/run` of 592fcc8 (no bench changed) gave the same stop at ss on both copies; on the pump
  fault's copy the model bench also stopped at ff, where its settling run found no operating point
  ("timestep too small", node xhi.n_m0_g, in the settling run's log). Cause not checked. At tt
  the pump copy gave 6.76-7.70 MHz (every value under 8 MHz) and the half-capacitor copy
  25.55-32.51 MHz (every value over 25 MHz; ff 24.29-31.75 MHz).

### Presets for the pump's new drive and match
- `make presets` (each corner with two ngspice runs, side by side, 11.9 / 15.8 / 16.0 minutes):
  tt band 5, trim +14, lock 439.82 mV, lock error +2.25 ps, untrimmed 0.82 ps; ss band 2 (was 3:
  the heavier restorers and latch moved the line about 40 ps at N = 20), trim +19, lock 433.13 mV,
  lock error +2.57 ps, untrimmed 0.85 ps; ff band 10, trim +12, lock 441.92 mV, lock error
  +1.52 ps, untrimmed 1.02 ps. With the pump's own null within 2 ps the trim-0 lock sits within
  about 2.3 ps of zero at every corner (it was 16-22 ps); the trim then moves the lock onto the
  arbiter's threshold (+1.5 to +2.6 ps, the presets' held runs).

### The trim, lock and loss of lock with the pfd as drawn (R37)
- What: the README and `signoff/pending` gave spe_locked and ref_spur as met at tt and ff, and
  `rtl/README.md` said only that the pfd must hold bb, early and late. On the chip the logic reads
  all three as 0: the trim steps up in every 32-cycle window to its end code +63, sets cal_fail at
  every start and leaves `wide` high; at that code the static phase error after trim and the spur
  fail at every corner, because the end code moves the lock by the trim's whole reach (at least
  12.9 ps at wire = 2, the trim bench); lock rests on the fbdiv count alone, and lol sees no phase
  error in lock (only ref_ok low sets it).
- Cause: the pfd clears its decisions when fbdiv rises, 0.30 ns after the reference at tt, and the
  logic samples them at ref_clk's falling edge, 2.0 ns after it. Two benches did not show it: the
  presets take the trim from a sign search on bb in held-vctrl runs, not from the logic, and the
  loop bench starts from those presets; the logic bench's edge model holds each decision until the
  next one, so its trim converges.
- Fix: none in the circuit yet (the holding latch, `signoff/pending` pfd_held_decisions). The
  README's loop paragraph and table, `rtl/README.md` and `signoff/pending` now state these
  consequences, and write spe_locked and ref_spur as failing with the code the logic reaches.
- Runs: the pfdcp bench (`python3 benches/pfdcp.py --corner C`, in the `.ci/run` of 592fcc8) reads
  bb as 0 where the logic samples it, and its trim ends at +63 with cal_fail in every seed at tt and
  ss; the trim bench (`make trim CORNER=c WIRE=2`, through `make margins`) gives the reach. The
  whole loop on transistors at the end code is not run by a bench of the project.

## Mismatch bench from small decks (R27, R35)

### pfdcp bench: rebuilt from small decks
- What: `benches/pfdcp.py` no longer runs the pfd with the ring's mux stage in long passes. Per
  seed (20 fixed seeds, `with_mismatch`, avt from the corner) it runs small decks:
  - the detector deck: bias, pump, loop_filter and pfd with the seed's mismatch, vctrl and vreg
    held at 0.44 V, gain code 3, the bias cell clocked at 250 MHz as in the design; the pfd's line
    inputs from the ring opened between stages 2 and 3 (no mismatch; stage 3 driven by kit
    inverters), the line running a period before the slot-opening edge and a period after its
    discarded edge in every cycle (so the slot's arming latch disarms as in the ring; "pfdcp
    bench: the slot stays armed across the stopped line between cycles"). Each run starts from
    the deck's operating point with the bias cell's switched capacitor averaged by a resistor for
    that point only (no time switch in the transient; the earlier Rstart is gone). A cycle is one
    pulse pair; its charge is the current into the held vctrl over the cycle plus the leakage at
    the operating point over the rest of a reference period.
  - the pump null at code 0 and at the codes where the trim ends, each bracketed within 2 ps by
    two measured cycles, the runs planned from the cycles so far by a secant on each side's own
    slope (`measure.pfdcp.null_search`); a null beyond +-90 ps moves the line to a 400 ps period,
    one beyond +-180 ps fails the seed, and a failed seed fails the bench (no figure printed).
  - bb's threshold by bisection (5 cycles within +-6 ps of seed 0's) and bb read as the logic
    reads it, at ref_clk's falling edge 2.0 ns after the reference (two long cycles, 2 ps below
    and above the threshold). The arbiter is not chopped yet: one phase, said in the output.
  - the trim code that the logic's sign search (rtl/offset_trim.sv) reaches from those readings,
    with the trim's step from the trim deck (`python3 benches/trim.py --corner C`, reach at
    wire = 2: tt +12.86 / -12.32, ss +13.48 / -12.91, ff +12.93 / -12.39 ps) scaled to the nulls
    measured; the nulls at the end codes are measured, not predicted.
  - stage 1 alone (the ring's mux stage, stage 2 as its load) with the seed's mismatch, every
    input from kit inverters on the line's level: the mux term (delay from the ref input less
    that from the fb input) with the line's discarded edge at the seed's null.
  spe_untrim_ps is the worst of the seeds' mux term less their null at code 0, spe_trim_ps the
  worst of the mux term less the null at the codes where the trim ends. Every seed's terms are
  printed on their own lines.
- Results (transistors, schematic, wire = 2 from the corner table):

  | corner, run | seeds | failed | null at code 0, seeds (ps) | bb threshold (ps) | mux term (ps) | trim | after trim / untrimmed, worst of those measured (ps) | wall / core min |
  |---|---|---|---|---|---|---|---|---|
  | tt, bench of 324857d (clear at 0.25 ns), --jobs 2 | 0-20 | 3, 17, 19 (null beyond +-180 ps), 8, 10 (stage-1 deck) | -76.43 ... +56.73 (seed 0: -19.62) | +0.48 ... +7.26 (seed 0: +3.23) | -0.53 ... +1.63 (seed 0: +0.41) | +63, cal_fail, every seed | +58.81 / +77.37 (seed 11) | 27.84 / 52.58 |
  | tt, this bench, --jobs 1, stopped after seed 6 | 0-6 | 3 (beyond +-180 ps) | -62.91 ... +1.30 (seed 0: -19.97) | +2.40 ... +5.41 (seed 0: +3.23) | -0.15 ... +0.52 (seed 0: +0.41) | +63, cal_fail | +50.40 / +62.76 (seed 2); seed 0 +5.47 / +20.38 | about 3.3 minutes a seed |
  | ss, this bench, --jobs 1, --seeds 5 | 0-5 | 3 (beyond +-180 ps) | -57.77 ... +0.13 (seed 0: -15.16) | +1.80 ... +6.68 (seed 0: +3.66) | -0.51 ... +0.27 (seed 0: +0.07) | +63, cal_fail | +43.99 / +57.26 (seed 2); seed 0 +0.11 / +15.23 | 16.87 / 16.87 |
  | ff, this bench, --jobs 1, --seeds 5 | 0-5 | 3 (beyond +-180 ps), 5 (next note's last entry) | -74.56 ... -15.96 (seed 0: -13.88) | +3.05 ... +5.30 (seed 0: +3.19) | -0.04 ... +0.56 (seed 0: +0.47) | +63, cal_fail | +62.43 / +74.52 (seed 2); seed 0 -0.49 / +14.35 | 15.64 / 15.64 |

  No corner prints spe_trim_ps or spe_untrim_ps: at every corner run some seed's null lies beyond
  +-180 ps (next note), and the bench fails there. Every seed's terms are in the bench's output,
  one comment line and six `name_sNN = value` lines a seed (null_ps, bb_thr_ps, mux_ps, trim_code,
  spe_trim_ps, spe_untrim_ps). All figures are from transistors (schematic, pre-layout).
- The logic never sees bb (R37, now measured per seed): in every seed at every corner run the
  arbiter decides 1 at 2 ps above its threshold, but bb reads 0 where the logic takes it (ref_clk's
  falling edge, 2.0 ns after the reference), because the pfd forces its decisions low when fbdiv
  rises. The logic's sign search then steps up in every window and ends at +63 with cal_fail, so
  the trimmed error is the one at +63, not the arbiter's threshold. With the decision held until
  the logic's read (R37's fix), the bench takes the threshold as the logic reads it, with no change.
- The mux term stays within +-1.63 ps over the seeds measured at tt (R11's 1.2 ps budget is for
  the worst of 20 seeds); bb's threshold spreads +0.48 ... +7.26 ps (R26: sigma 0.5 ps wanted).
- Run time: tt with two ngspice runs at a time (bench of 324857d) 27.8 minutes, 52.6 core
  minutes, beside other benches: above the 25-minute bench limit and the 20 core-minute
  aim. A detector cycle costs 5-7 s (0.8-1.05 ns at the 2 ps step limit, about 450 time points of
  pfd, pump, bias and the opened ring), and a seed takes 20-30 cycles: its first run (2 planned
  cycles at code 0, 5 bisecting, 2 long ones of 2.5 ns for the logic's read, 2 at the end code,
  2 settling), then one or two runs of 3-8 cycles to bracket the two nulls. The step limit stays
  at 2 ps, as in the earlier bench ("pfdcp bench run time").
- Runs: `python3 benches/pfdcp.py --corner tt` (and `--corner ss --seeds 5`, `--corner ff
  --seeds 5`); `--seed-list` repeats single seeds after seed 0.

### pfdcp bench: no operating point with the switched capacitor taken out
- What: the first detector deck's operating point failed at tt, 25 C ("singular matrix: check node
  xbias.cbt", then every stepping failed).
- Cause: the bias cell's copy for the operating point had NS1, NS2 and CB taken out (as the loop
  bench's starting deck does for a transient), which left CB's wire load alone on cbt.
- Fix: the copy keeps the whole cell and adds the average resistor beside it; with the reference
  low NS1 is off, so the switched capacitor carries nothing at the operating point. nb_cp there
  is 0.264 V at tt, the settled value of "Loop bench: the bias cell needs about a microsecond to
  settle".
- Run: `python3 benches/pfdcp.py --corner tt` (its seed 0).

### pfdcp bench: a side's slope from two cycles 0.2 ps apart
- What: seed 0 at tt stopped at code +63 ("the charge does not rise with the offset below the
  null"): the two cycles below the null nearest it, -6.91 ps (-0.070 fC) and -6.75 ps (-0.118 fC),
  gave a falling slope.
- Cause: a cycle's charge repeats to about 0.05 fC (about 1 ps of offset) from run to run: the
  cycle before it and the run's start leave the pump's inner nodes a little apart. Two cycles
  0.16 ps apart measure that, not the slope.
- Fix: a side's slope is the secant through its cycle nearest the other side and the next one at
  least 1 ps (half the bracket) from it; a side slope that does not rise is not used (the slope
  across the bracket is), and only a curve seen on one side that falls fails.
- Run: `python3 benches/pfdcp.py --corner tt` (seed 0, before and after).

### pfdcp bench: the two sides' secants crossed on a curve steeper at its null
- What: at tt seed 2's null was not bracketed in four runs: every run landed one cycle each side
  2.2 ps apart (-64.05 and -61.88 ps), and seed 1 stopped on a side slope of -0.5 uA.
- Cause: near the null the charge rises at about 70 uA (seed 2) against 25-37 uA on its sides,
  so each side's secant through its outer cycles overshoots to the other side; the planner then
  ran both estimates, 2.2 ps apart. Seed 1's charge is flat from -26.1 to -24.0 ps (+0.026 to
  +0.044 fC) and crosses near -27 ps.
- Fix: where the two sides' estimates differ by more than 1 ps the next two cycles go 1.6 ps
  apart about the secant across the bracket (regula falsi), and a contradiction of up to 1 ps
  between two cycles (the repeatability above) is taken as their bracket. pytest: a kinked curve
  with 20 and 60 uA sides in both orders, one side first from either side, a flat stretch across
  the null, a contradiction within 1 ps, a curve that never crosses (fails), a falling or
  contradicting charge (fails), garbled input (fails).
- Run: `python3 benches/pfdcp.py --corner tt` with the bench of 324857d (seeds 1 and 2), then the
  run below.

### pfdcp bench: the detector's clear came during the pulses
- What: at ss seed 0 stopped ("up pulsed 0 times in cycle 1", cycles 1, 3, 5, 7, 9 of 11); at tt
  up and dn ended together 0.33 ns after the reference's source, 60 ps after fbdiv rose.
- Cause: the bench raised fbdiv 0.25 ns after the reference's source, as the earlier bench did;
  the reference now reaches the mux input 0.12 ns (tt) to 0.15 ns (ss) after its source and up
  rises 0.12-0.15 ns after that, so the clear cut the pulses at tt and came before up at ss.
- Fix: fbdiv rises 0.5 ns after the source (0.75 ns at the 400 ps line period), after the pulses
  at every corner; short cycles are 0.8 ns where the drives are planned and 1.05 ns where the deck
  sets them (its pause comes after the clear). Seed 0 at tt moved from -19.62 to -19.97 ps
  (null) and from 5.18 to 5.47 ps (after trim). The review's R37 reads fbdiv 0.30 ns (tt) and
  0.32 ns (ss) after the reference in the loop; whether the loop's own clear cuts its pulses is
  not checked here.
- Runs: `python3 benches/pfdcp.py --corner ss` (seed 0 stopped) and `--corner tt`, before and
  after.

### pfdcp bench: a trim code line still moving at the reference edge (ss)
- What: at ss seeds 1 and 2 stopped ("undecided level 0.79 of high at 4.1000 ns").
- Cause: the bench read each cycle's trim code at its reference edge; a code changes 0.1 ns
  before the settling cycle that follows it, and at ss the code line had not reached its level.
- Fix: each cycle's code is read at the end of the cycle.
- Run: `python3 benches/pfdcp.py --corner ss`, before and after.

### pfdcp bench: a flat stretch beside the null, seen from one side (ff seed 5)
- What: at ff seed 5 stopped after its first run ("the charge does not rise with the offset
  (slope -1.610e-05 A) and does not cross zero"): every cycle at code 0 lay below zero, and the
  five from +0.2 to +3.2 ps read -0.079 to -0.015 fC, not in order.
- Cause: the side's slope came from its two innermost cycles 1.1 ps apart, inside that stretch.
- Fix: with one side seen and a local slope that does not rise, the side's slope comes from its
  farthest cycle (-18.7 ps, -0.491 fC: 21 uA); only a side that falls over its whole span fails.
  pytest with that run's charges. Seed 5 then brackets its null at +9.10 ps (+21.32 ps at +63;
  mux term +0.20 ps; after trim -21.52 ps, untrimmed -8.89 ps).
- Runs: `python3 benches/pfdcp.py --corner ff --seeds 5`, then `python3 benches/pfdcp.py --corner ff
  --seed-list 5` (5.7 minutes with one ngspice run).

### pfdcp bench: the stage-1 deck stopped at its last time point
- What: at tt seeds 8 and 10 stopped in the stage-1 deck ("Timestep too small; time = 4.9e-09",
  the deck's end), both with a null at +63 beyond 90 ps, so with the 400 ps line period.
- Cause: not isolated; ngspice stops on the breakpoint at the deck's end.
- Fix: a stage-1 deck that stops at its very end runs once more with its end 13 ps later. Seeds 8
  and 10 then run through: nulls +113.37 ps (at the 400 ps line period) and -145.38 ps at code 0,
  +127.49 and -130.08 ps at +63; mux terms -0.27 and -0.01 ps; after trim -128.54 and +129.71 ps.
- Runs: `python3 benches/pfdcp.py --corner tt` with the bench of 324857d, then
  `python3 benches/pfdcp.py --corner tt --seed-list 8,10` (12.6 minutes with one ngspice run).

### pfdcp bench: seeds whose null lies beyond +-180 ps
- What: at tt seeds 3, 17 and 19 are not bracketed: their code-0 charges extrapolate to -254,
  -219 and +2882 ps, beyond the 400 ps line period's +-180 ps; seed 3 also at ss (-196 ps) and ff
  (-341 ps). The bench fails at each corner and prints no spe_trim_ps or spe_untrim_ps.
- Cause: the pump's up/down mismatch (R25): with this pump the seeds' nulls spread from -77 to
  +57 ps among the seeds bracketed (tt), against the +-2 ps and +-3.5 ps of the budget.
- Fix: none in the bench (a null it cannot bracket fails it, as R27 asks); the pump's re-design
  (R24, R25) is to bring the nulls within the trim's reach.
- Run: `python3 benches/pfdcp.py --corner tt`.
