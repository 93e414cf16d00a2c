Design review table
===================

The findings of the plan's design review (R1 to R12), of the review of the first transistor loop (R13
to R19) and the five cases of the second review of the plan (C1 to C5): for each, the failing case
in short, its severity, the fix or the reason for none, the test or run that covers it, and its
latest result; then the wire study (W1 to W5) and the review of the corners (R20 to R31, R35 to R37). Results
are from transistors (schematic, pre-layout) unless the row says model or RTL. Rows that name
the ``.ci/run`` of 592fcc8 quote that sign-off run, at wire = 2 (every stated wire load doubled, the sign-off's
wire load); a row that names no run there quotes the earlier run it names, at wire = 1. Every run
named here is a make target or bench command of the project. A result that is not met, or a run
that has not been made, is also a row of ``signoff/pending``.

Severity: *high*, the loop fails to lock, locks wrongly or misses a binding row; *medium*, a row's
margin or a recovery path; *low*, a figure's method or the run time.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 20 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - latest result
   * - R1
     - The slot closed on the injected edge alone: a slow line loses fb_p's edge, N + 1 edges, the
       pump runs the wrong way.
     - high
     - The slot closes on the later of ref_p and fb_p (C-element); the PFD takes fb until then.
     - ``make window`` (benches/window.py): loop open, line error -80 ... +80 ps, N = 10 and 20: N
       edges, no runt, PFD net pulse within +-2 ps of the error.
     - Window bench at wire = 2, targets -40 ... +40 ps (``python3 benches/window.py --corner C
       --n N --targets=-40,-20,0,20,40``, on the design of 14a247d): N edges a cycle at every point
       and corner; at N = 10 every corner meets the three criteria (net pulse within 1.13 / 0.61 /
       1.44 ps at tt / ss / ff); at N = 20 every point but +40 ps meets them (within +0.25 ...
       +1.40 ps); not met at +40 ps at N = 20 after three recorded attempts (the restorers at 20 fins,
       the arming latch's disarm doubled): the first cycle after the alignment puts the error at
       43-44.5 ps, the line's shortened fb pulse is read long by +4.18 (tt), +3.66 (ss) and +12.63 ps
       (ff, one runt) (doc/design-notes.md, "Window bench: the +40 ps point at N = 20 and the net
       pulse at ss"; ``signoff/pending`` review_R1_window). The -80 ... +80 ps span is not run at
       wire = 2.
   * - R2
     - The slot's budget as "half a period each side" collides with the injected edge's return.
     - high
     - Four margins (open after / before, close after / before), each at least half a stage delay.
     - Loop bench (``make loop``; ``python3 benches/loop.py --corner ss|ff``) prints the four
       margins at N = 20; the window bench prints them per point at N = 10 and 20.
     - Loop bench, N = 20, worst of every cycle through both steps (the ``.ci/run`` of 592fcc8,
       open-after / open-before / close-after / close-before): tt 19.3 / 57.2 / 39.0 / 8.5 ps, ff
       17.1 / 61.6 / 34.6 / 8.7 ps, close-before under T/16 in the early step's cycle only
       (``signoff/pending`` review_R2_close_before); ss not measured: the bench stopped at the early
       step (R20) (half a stage 12.5 ps;
       open-before at least 52.5 ps at every corner). Window bench at zero error, N = 10 (T/16 = 25
       ps): the least margin 29.4 ps (tt), 31.5 ps (ss), 26.9 ps (ff); N = 20: 19.1, 21.4 and 17.0
       ps.
   * - R3
     - Bandwidth from the small-beta rule understates it (beta 0.55 gives 33.6 MHz, not 22).
     - medium
     - Bandwidth from the exact H(z) with the regulator's lag (model/zdomain.py).
     - pytest (tests/test_model_zdomain.py: beta 0.2, 0.35, 0.55 give 8.9, 17.4, 33.6 MHz, and a
       case with lag); model bench ``bw_mhz`` at N = 10 ... 20, every corner.
     - pytest passes. Model bench (model fitted to transistor block runs, the ``.ci/run`` of 592fcc8):
       bw_mhz 10.53-12.10 (tt), 10.14-11.21 (ss), 10.97-11.81 (ff) over N = 10 ... 20.
   * - R4
     - Peaking measured on the tracking loop alone reads 0 dB where the output peaks 1.16 dB.
     - medium
     - peaking_db from reference phase to the output edges' time deviation, every N.
     - pytest (tests/test_model_zdomain.py, tests/test_measure_spectrum.py: beta 0.35, N = 20 about
       1.16 dB); model bench ``peaking_db``.
     - pytest passes. Model bench (the ``.ci/run`` of 592fcc8): peaking_db 0.942 (tt), 0.907 (ss),
       0.976 (ff).
   * - R5
     - Model agreement normalised by the step let a model with half the true beta pass.
     - low
     - Normalised by the loop's own response (k >= 1).
     - pytest (tests/test_measure_loop.py: beta 0.35 against 0.175 over 20%, against 0.33 under,
       both orders; garbled input fails); loop bench ``model_error_pct`` against the transistor
       steps.
     - pytest passes. Loop bench (the ``.ci/run`` of 592fcc8), scored as R28 sets out, with the
       model's up and down pump currents (R29): tt 6.00 %, ff 11.91 % (met); ss no value (the bench
       stopped at the early step, R20; ``signoff/pending`` meetrix:spec:model_agreement).
   * - R6
     - No headroom at the top of the range at ss: rejection collapses.
     - high
     - Lock window vreg 0.40-0.47 V; pass device with at least 50 mV beyond saturation at ss.
     - ``make regulator`` (benches/regulator.py, tt, ss, ff, bias from the bias cell).
     - Met at tt, ss, ff: headroom worst 68 mV (ss, 0.47 V), rejection at 1 MHz 48-57 dB,
       bandwidth from 275 MHz (ss), phase margin 73.7-75.5 deg; the amplifier at ff 199.96 uA
       against its 200 uA budget (no margin).
   * - R7
     - kv spans 4x over the control range, so beta leaves its window.
     - high
     - Lock window with vc_preset at its kv centre; kv counted after the band search; 3-bit pump
       gain code.
     - Band bench (``make band``; kv at both ends of each code); model ``bw_mhz`` and
       ``peaking_db`` with the gain code the logic finds; logic cases.
     - Band bench: kv at both ends of each code at every corner and temperature (sign-off logs).
       Model: see ``doc/model.md``.
   * - R8
     - The PFD paired a ref edge with the wrong slot after a glitch or a random closing phase.
     - high
     - PFD armed once a counter cycle (cleared at mid-count, fb only in the slot); closing in two
       steps (injection, then the pump at a mid-count).
     - Logic case ``reference_glitch`` (benches/logic.py, RTL around the edge-level model); model
       pytest on the closing (tests/test_model_edge.py). The transistor glitch deck at ss and ff is
       not built.
     - RTL and model cases pass. Transistor glitch deck: not built (``signoff/pending``).
   * - R9
     - The pseudo-differential ring can start latched in common mode.
     - high
     - Differential reset in stage 1, held until vreg settles.
     - ``make startup`` (benches/startup.py): all nodes from 0, vdd ramps of 10 ns and 1 us, band
       codes 0 and 31.
     - Met at tt with the line before the band bank moved onto stages 2, 3 and 4 (commit cc7374b):
       fbdiv toggles 1.10-1.46 ns after the reset's release, outputs differential. From that change
       until the margins study the deck stopped on the ring's new ports (pre_p, pre_n); with them its
       transient runs to the end, and its record's write, which then stopped on a stage-3 node, is
       fixed but not run again (doc/design-notes.md, "Start-up bench: the ring's new ports"). ss and
       ff at both temperature ends (``make startup-ends``): not yet run to the end, see
       ``signoff/pending`` (review_R9_corners).
   * - R10
     - No way back from a lost reference, a write to N, or loss of lock.
     - high
     - Self-timed ref_ok in the pfd (slot closed, detector cleared); the logic clears inj_en, cp_en
       and lock and sets lol on ref_ok low without a clock; restart on a write to N and on ref's
       return.
     - ``make refloss`` (benches/refloss.py); logic cases ``reference_stop``, ``n_write_in_lock``,
       ``bad_n_writes``.
     - refloss, tt: ref_ok 4.81 ns after the last edge, the line runs, vctrl moves -2.5 mV, the
       output never faster than locked (worst -1.4 ... -41.7%). Logic cases pass. refloss at ss
       and ff not run.
   * - R11
     - The offset budget left the mux out; the trim moved the loop gain.
     - high
     - Mux in the mismatch seeds; the trim a signed 7-bit delay in the PFD's reference input.
     - pfdcp bench (``make pfdcp``; 20 fixed mismatch seeds, three corners).
     - Not met (the ``.ci/run`` of 592fcc8): the pfdcp bench, rebuilt from small decks (R27), measures
       every seed; spe_trim_ps 32.67 / 37.37 ps, spe_untrim_ps 17.59 / 17.58 ps at tt / ss, worst of 20
       seeds, no value at ff (seed 3 not bracketed, R27): the trim runs to its end code because bb is cleared before the logic reads it (R37;
       ``signoff/pending`` meetrix:spec:spe_mismatch); the mux term is at most 0.77 ps (tt) and 1.29 ps (ss).
   * - R12
     - Simulation time did not fit CI.
     - low
     - Supply in windows, pfdcp by bisection, loop by held runs then a closed run.
     - Each bench prints its wall time; ``.ci/run`` prints each bench's wall time and its own.
     - See R31: the ``.ci/run`` of 592fcc8 took 82 min 39 s on 8 cores and ended SIGNOFF OPEN (two
       faults not caught, both on ``signoff/pending``), the benches 454.5 core-minutes.
   * - R13
     - The slot's close waited on the last stage, so an early reference step lost fb_p's pulse.
     - high
     - The slot closes after the later of s1p's fall and fb_p's own rise, timed by the line (R20);
       the C-element is gone.
     - Loop bench: 40 ps late step, then 40 ps early step, at least ten cycles after each; window
       bench on the early side.
     - Met at tt and ff (loop bench, the ``.ci/run`` of 592fcc8): every cycle keeps 20 edges through
       both steps, open-before at least 57.2 ps in every cycle, the early errors (42.6 ps at tt,
       42.4 ps at ff) taken whole: first corrections -19.48 and -24.01 ps, the late step's +9.78 and
       +11.55 ps. Not measured at ss: the bench stopped at the early step (R20).
   * - R14
     - The lock detector's +-20 ps window sat on the untrimmed offset, so lock never set at ff.
     - high
     - The logic judges lock with the wide window (``wide`` high) before the trim and the narrow
       one after it.
     - ``make trim`` (early/late window widths); logic case ``offset_15ps_ff_window``.
     - Windows narrow / wide: tt 20.3 / 56.4, ff 14.6 / 34.8, ss 29.2 / 90.4 ps (wire = 1). The
       logic case passes.
   * - R15
     - The trim bank's weights were set by the wire load on its switch nodes.
     - high
     - Equal unit cells (NAND2 loads), code 0 balanced against a twin.
     - ``make trim CORNER=c WIRE=w`` at every corner, wire 1 and 2.
     - Met: monotonic, steps 0.176-0.239 ps, reach +12.4 / -12.0 ps or more at every corner and
       wire.
   * - R16
     - The slot opened while stage 1 was still switching at N = 10 and at ff.
     - high
     - The slot opens a tap and a driver delay on vreg after fb_p's fall, after stage 1's exit; a
       share of the band bank on the select lines moves it later at N = 10 (R20).
     - Loop bench margins at N = 20 every corner; window bench margins at N = 10 and 20.
     - Loop bench, N = 20 (the ``.ci/run`` of 592fcc8): open-after 19.3 ps (tt), 17.1 ps (ff), the
       worst of every cycle (ss not measured, R20). Window bench at zero error, wire = 2: open-after
       19.1 / 29.3 ps (tt, N = 20 / 10), 23.8 / 31.4 (ss), 17.0 / 26.9 (ff) against T/16 12.5 / 25 ps.
   * - R17
     - Start-up no longer fit 4 us with the measured settling times.
     - high
     - The logic's waits from the benches' measured settling; kv counts sized to need.
     - Model bench ``lock_us`` (the logic's own cold start around the fitted model) at every
       corner.
     - Model bench (the ``.ci/run`` of 592fcc8): lock_us 3.530 at tt and ff, 3.526 at ss, with waits of 160
       cycles for vc_preset and 80 for the kv step.
   * - R18
     - The two mux inputs had unequal edges, so the static error moved with the band.
     - high
     - The reference path through copies of stages 3 and 4, each with the band bank switched by
       the same code (the bank now on stages 2, 3 and 4 of the ring).
     - Window bench at N = 10 and 20; pfdcp ``spe_untrim_ps``; loop bench ``spe_untrim_ps``.
     - Window bench, tt: the PFD reads the line error within -1.38 ... +0.75 ps from -92.5 to
       +58.7 ps at N = 20 (band 5) and within -1.79 ... +0.97 ps from -79.8 to +59.9 ps at N = 10
       (band 19). The untrimmed static error is the pump's offset (R11 row and ``README.md``).
   * - R19
     - The whole-loop run took over 30 minutes a corner.
     - low
     - Two runs: a transistor run started in lock (held runs, codes found at the corner, two steps)
       and a settling run with the ring and counter behavioural, fitted at the corner.
     - Loop bench at every corner; ``make settle`` (the whole transistor settling run at tt).
     - Loop bench in the two-run form (the ``.ci/run`` of 592fcc8): 21.7 (tt), 21.5 (ss, stopped at the early step), 20.4 (ff) minutes. The settling run
       locks at tt (17 cycles), ss (22) and ff (13). ``make settle`` has
       not been run with these blocks (``signoff/pending`` review_R19_settle).
   * - C1
     - A slot timed by tc alone cannot suit both 2.5 and 5 GHz; the static error at N = 10 grows to
       40 ps with every row passing at N = 20.
     - high
     - The slot opens on fb_p's own falling edge; tc only enables it.
     - Window bench at N = 10 (margins and PFD error); the closed loop at N = 10 is not built.
     - Window bench, N = 10, wire = 2 (-40 ... +40 ps): met at tt, ss and ff, margins at zero error
       at least 33.4 ps (T/16 = 25 ps). The closed loop at N = 10: not run (``signoff/pending``).
   * - C2
     - With ref stopped low the line stalls and nothing clocked by ref can clear lock or set lol.
     - high
     - Self-timed ref_ok in the pfd; the logic acts on ref_ok low asynchronously.
     - ``make refloss``; logic case ``reference_stop`` and the Icarus reset test.
     - Met at tt (refloss) and in RTL (logic bench: lol set and lock cleared with no ref edge).
   * - C3
     - kv counted too coarsely (+-27%) to hold beta in 0.18-0.28.
     - high
     - Both kv levels counted on the final band, 176 cycles each, the slope read at the lock
       point's count; the model's rows use the gain code the logic finds with the count one edge
       off either way.
     - Model bench (gain code from the logic's rule with the count off by one each way); logic
       cases.
     - Met in the model: beta 0.191-0.239 with the count one edge off either way, bw 8.62-10.59
       MHz, peaking at most 0.820 dB at tt, ss, ff.
   * - C4
     - lol "cleared on read" with no read strobe: a user polling status never sees a loss.
     - medium
     - lol cleared by writing 1 to its status bit; a new loss wins over a clear in the same cycle.
     - Logic case ``lol_write_clear``; fault tests/faults/lol_clear_wins.patch.
     - Met in RTL (logic bench); the fault is caught by the logic bench.
   * - C5
     - cal_fail set on a good part whose search ends on an end code at the range's ends.
     - medium
     - An end code closes the loop; cal_fail only if lock does not follow within 8 us.
     - Logic cases ``end_code_locks`` and ``calibration_fails``.
     - Met in RTL (logic bench).
   * - W1
     - With every wire load doubled the select slot opens too late at ss: its set path is logic on
       vdd, slower by 16 ps at ss with the loads doubled, while the line's period is set by the loop.
     - high
     - The slot timed by the line (R20): its delay follows the line's stage delay at every corner
       and wire load, with no gate on vdd in its timing.
     - Loop bench at tt, ss and ff, wire = 2 (the sign-off's wire); window bench.
     - Met at tt and ff with the slot timed by the line (the ``.ci/run`` of 592fcc8): open-before 57.2 /
       61.6 ps, locked; at ss the loop bench stopped at the early step (R20). The window bench's
       open-before at zero error, ss, N = 20 (band 2): 50.6 ps.
   * - W2
     - The detector's untrimmed error grows with the wire loads and leaves the trim's reach.
     - high
     - The pump's switch drive mended (R24): its own null is within 2 ps at every corner.
     - ``make margins`` (loop bench at wire = 2).
     - Met at tt and ff (the ``.ci/run`` of 592fcc8): untrimmed 0.82 / 1.02 ps (the presets' held runs),
       trim +14 / +12, spe_ps 2.68 / 1.70 ps, spur_dbc -32.88 / -35.39 dBc; ss untrimmed 0.85 ps,
       trim +19, the loop bench's figures not measured (R20).
   * - W3
     - The regulator's amplifier current follows the bias resistor: at the passives' low end it
       passes its budget.
     - medium
     - Not fixed yet (a smaller tail ratio, with the bandwidth's margin at ss, 275 MHz against 150).
     - ``make crossings`` (regulator bench at the four crossings, wire = 2).
     - Not met at two crossings: 228.0 uA at ss with cscale = rscale = 0.8, 213.8 uA at ff, 105 C,
       0.665 V (budget 200 uA); 199.96 uA at ff, wire 1 (``make margins``).
   * - W4
     - A review bench outside the sign-off run can go stale when a block's ports change.
     - low
     - The regulator bench's ring deck took the ring's pre_p and pre_n (it had stopped with "too few
       parameters" since the ring gained them); the margins study runs the regulator and trim benches
       beside the sign-off benches.
     - ``make margins`` (regulator bench at wire 1 and 2).
     - Met: the regulator bench runs to its end at tt, ss and ff, wire 1 and 2.
   * - W5
     - The bias cell's preset and currents follow temperature and the resistors: at a crossing
       vc_preset leaves its +-10 mV.
     - medium
     - Not fixed yet.
     - ``make crossings`` (benches/dev/bias_tb.py at the four crossings, wire = 2).
     - Not met at all four crossings: vc_preset 0.452 V (ss, -40 C), 0.423 V (ff, 105 C, 0.665 V),
       0.482 V (ss, passives 0.8), 0.421 V (ff, passives 1.2) against 0.44 V +-10 mV; nb_reg and
       the total current outside their budgets at two (``signoff/pending`` crossings_bias).
   * - R20
     - The slot is timed by about eight gates on vdd, not by the line: its open spreads two to one
       over the corners while the servoed line holds its stage delay, and at ss, wire = 2 the
       40 ps early step is cut at the slot.
     - high
     - The slot timed by the line (attempt 3, doc/design-notes.md): sel_p = wq and (s1p or not
       fb_p), sel_n its complement, one complex gate each on vreg driven by inverter taps of
       fb_p/fb_n (in the pfd, copied on the reference path) and of stage 1 (ring ports t1p, t1n); a
       band share of 1.5 fF a code unit on the select lines; tc and enok armed through clocked
       inverters on vreg clocked by stage 3 (the line's own edges, so the arming follows the line as
       the slot does), disarmed once the fb window has opened. It opens about 20 ps after stage 1's
       exit at N = 20 and closes after the later of s1p's fall and fb_p's own rise.
     - Loop bench at tt, ss and ff, wire = 2 (per-cycle margins through both steps); window bench
       at tt, ss and ff, N = 10 and 20.
     - Met at tt and ff (the ``.ci/run`` of 592fcc8): open-before at least 57.2 / 61.6 ps in every
       cycle, locked. Not met at ss: at the early step sel_p rose a second time 43 ps after the slot
       had closed, with sel_n high (a partial second open; the arming latch disarms after fb_p's
       early fall), and the loop bench's slot measure stopped the bench (doc/design-notes.md, "Loop
       at ss: a partial second open at the early step stops the bench"; ``signoff/pending``
       meetrix:spec:spe_locked). Before the pump was mended and the latch and restorers resized
       (the ``.ci/run`` of b8af783) ss locked with open-before 53.7 ps. Window bench: see R1.
   * - R21
     - sel_n switches one gate after sel_p, and no bench read sel_n.
     - high
     - The loop bench saves sel_n and reads the open at the later of sel_p rising and sel_n falling,
       the close at the earlier of sel_p falling and sel_n rising (``measure.window.slot_margins``
       through ``benches/loop.py``); sel_p and sel_n from one driver stage of equal depth (R20).
     - pytest ``tests/test_loop_slot_cycles.py``; loop bench at every corner.
     - Done: sel_p and sel_n come from one complex gate each at equal depth, with a cross-coupled
       pair between them; both are read in the loop and window benches (the ``.ci/run`` of 592fcc8,
       R2).
   * - R22
     - Mending only the open moves the ss failure to the close.
     - high
     - The close is timed by the line: after the later of s1p's fall (the injected edge has left
       stage 1) and fb_p's own rise (the line's own edge has reached the mux), through the same taps
       and driver as the open, with the close's stacks as strong as the open's and each fb tap's
       close edge through its larger device. The loop bench prints the four margins in every cycle
       through both steps.
     - Loop bench at every corner (the "# cycle" lines of its log).
     - Not met (the ``.ci/run`` of 592fcc8): close-after 39.0 / 34.6 ps and close-before 8.5 / 8.7 ps at
       tt / ff, the worst of every cycle through both steps, close-before under T/16 in the early
       step's cycle (``signoff/pending`` review_R2_close_before); ss not measured (R20).
   * - R23
     - The margins were read only after recovery, and the window only at tt.
     - medium
     - Per-cycle margins through both steps in the loop bench; band codes for ss and ff in the
       window bench.
     - Loop bench at tt, ss, ff; ``make window`` at tt, ss, ff.
     - Loop bench at tt and ff (the ``.ci/run`` of 592fcc8; ss stopped, R20): the four margins in every cycle (its
       log's "# cycle" lines), all above T/16 but close-before in the early step's cycle (R22). Window bench at tt, ss, ff, N = 10 and 20, wire = 2:
       see R1.
   * - R24
     - The pump's null (about -18 ps, 23 ps at wire = 2) comes from its switch drive and leaves
       the trim's reach.
     - high
     - Each steering pair driven from the flop's own q_b: up and upb (dn and dnb) as an inverter
       after a pass gate against two inverters, of equal delay; the reset gates and keepers take
       the inner nodes, so up and dn carry only the pump's pins; each pin drives one 6-fin inverter
       whose output is a switch gate, the up pair's gates falling fast and rising slowly and the down
       pair's the reverse, so each pair makes before it breaks (R36).
     - The null deck (``python3 benches/dev/pump_null_tb.py --corner C --offsets=-8,0,8``, ff with
       ``--coldstart``; fb through a copy of the reference buffer, su and sd saved); pulse pairs
       (``python3 benches/dev/pump_tb.py --corner C --only tran``); loop ``spe_untrim_ps``.
     - Met: the pump's part of the null -0.62 / -1.53 / -0.45 ps at tt / ss / ff (the pfd's part
       -1.94 / -1.92 / -2.19 ps), both switches of a pair never off together at any edge, pulse
       pairs 65 against 25 ps 1.002-1.107 of (t_up - t_dn) Icp. Loop bench (the ``.ci/run`` of 592fcc8):
       spe_untrim_ps 0.82 (tt), 0.85 (ss), 1.02 (ff) from the presets' held runs (22.19 / 17.48 /
       16.07 before).
   * - R25
     - The pump's up/down match rests on 2- and 4-fin replicas near weak inversion.
     - high
     - The replicas and the follower gone: a matching amplifier (64-fin inputs, a stacked 64-fin
       tail) compares the off branch (dump) with vctrl and sets the up cells' gate, so the idle
       currents balance with dump at vctrl; 0.5 pF on dump is the loop's one slow pole.
     - DC deck over the 20 seeds (``python3 benches/dev/pump_match_tb.py --corner C``, vctrl
       0.35-0.50 V); pfdcp bench over its 20 seeds.
     - Met in the DC deck: worst I_up/I_dn - 1 +1.71 / +3.10 / -2.40 % at tt / ss / ff (budget
       +-5 %), dump - vctrl within -18.1 / +20.0 / -25.8 mV; the pump 78 devices, 598 fins and 0.5 pF
       (was 70, 320 and 1.1 pF), 32.9-61.6 uW at tt over the gain codes (was 22.9-51.6 uW). pfdcp
       bench (the ``.ci/run`` of 592fcc8): spe_untrim_ps 17.59 / 17.58 ps at tt / ss, worst of 20 seeds
       (seed 3 both times; 150.05 / 150.54 ps at tt / ff before, extrapolated); no value at ff (R27).
   * - R26
     - The trim only moves the lock onto the arbiter's threshold; the threshold spreads with
       mismatch.
     - high
     - Not fixed yet.
     - pfdcp bench ``spe_trim_ps`` at every corner.
     - Not met (the ``.ci/run`` of 592fcc8): bb's threshold spreads 2.78 ps (tt) and 2.95 ps (ss) from the nominal over the 20 seeds (pfdcp bench,
       bisection at bb's decision); the trim cannot move the lock onto it while bb is cleared before
       the logic reads it (R37; ``signoff/pending`` pfd_held_decisions, pfd_chop).
   * - R27
     - The mismatch figure is extrapolated past two code-0 cycles, not measured.
     - high
     - The pfdcp bench rebuilt from small decks: per seed a detector deck (bias clocked at 250 MHz,
       pump, loop filter and pfd with the seed's mismatch, the ring opened as the line's driver)
       started from its operating point, the pump null bracketed within 2 ps by measured cycles
       planned by a secant on each side's own slope (a 400 ps line period beyond +-90 ps; a seed not
       bracketed fails), bb's threshold by bisection and as the logic reads it, the trim code the
       logic's sign search reaches, stage 1 alone for the mux term.
     - pfdcp bench at every corner; pytest ``tests/test_measure_pfdcp.py`` (the search on curves
       with unequal slopes, both orders; a curve that never crosses fails).
     - Every seed bracketed at tt and ss (the ``.ci/run`` of 592fcc8); at ff seed 3's charge is not
       monotonic (negative at +11.24 ps, positive at +9.60 ps), the seed fails and the bench gives no
       figure there. The figure is not met where it is measured (meetrix:spec:spe_mismatch, R26).
   * - R28
     - The model's score on the early step carried the late step's tail and the run's start error:
       a record that is exactly the model scored 19.2 % at beta 0.19.
     - high
     - The model is driven through the run's whole reference sequence from the locked level
       (``model.zdomain.sequence_errors``); each step is scored over k = 1..10 about the run's
       level, only when the three cycles before it sit within +-1 ps of it, and a wrong-sign first
       correction scores infinity (``measure.loop.model_agreement``). At beta 0.19 the early step
       must come at least 13 cycles after the late one to be compared.
     - pytest ``tests/test_model_agreement.py``: the model's own two-step record, the model at half
       beta, a wrong-sign record, an unsettled cycle, both orders of the worse step, garbled input.
     - Met in pytest (model): 0 % with both steps compared, over 20 % at half beta. Loop bench
       (the ``.ci/run`` of 592fcc8): see R5.
   * - R29 (slot part)
     - The edge model's slot opened at a fixed 3/8 of a period (75 ps at 5 GHz) against 6-46 ps
       measured.
     - medium
     - The slot's open and close offsets are fit parameters (``Fit.slot_open``, ``Fit.slot_close``),
       by default the loop bench's printed margins at the corner (N = 20, wire = 2);
       ``sequence_errors`` takes the open margin too (``slot_open_ps``). The pump's up and down
       currents from detector-driven pulses are the next row.
     - pytest ``tests/test_model_edge.py``: the defaults at tt, ss and ff; a 40 ps early step taken
       whole at tt and ss and a 60 ps one cut at ss; a slow line reads the open margin; a late close
       holds the line; the z-domain sequence against the edge model (40 ps at tt and ff; the 70 ps case at tt
       an expected failure, ``signoff/pending`` model_edge_cut_cycle); ``make logic``.
     - Met in pytest (model), but for the listed expected failure, with the margins of the slot timed by the line (open-before 57.2 /
       53.7 / 61.5 ps, close-before 30.9 / 19.2 / 22.8 ps at tt / ss / ff, ``model/params.py``). The
       logic bench passes with its typical fit carrying the 3/8 slot its cases were written around;
       its band-too-slow case is not checked with the measured slot (``signoff/pending``
       logic_case_band_too_slow).
   * - R29 (pump part)
     - The fit took one DC pump current, from the bias cell with an ideal averaged resistor in place
       of its switched capacitor.
     - high
     - ``Fit.icp_up`` and ``Fit.icp_dn`` from held runs of the whole deck (the pfd driving the pump,
       vctrl at the lock and 40 ps of error either side, the gain code in use), started from the
       bias cell clocked by the reference (``benches/model.py`` ``pump_pulses``,
       ``measure.loop.direction_currents``); the error sequences and the edge-level pump take
       beta_up on a positive error and beta_dn on a negative one; bandwidth, peaking and noise take
       the mean. C_lf and the pump's noise still come from the averaged bias cell (AC, .noise).
     - pytest: the chord measure's known answers in both orders, a swapped pair, garbled input; a
       two-step record with unequal gains under 1 % with its own pair and over 20 % swapped; loop
       bench prints the model's beta for each direction beside the held runs' own (aim within 5 %).
     - Met in pytest. Loop bench (the ``.ci/run`` of 592fcc8, with the pump's new drive and
       match): the model's beta against the held runs' own, up / down, 0.947 / 1.026 (tt, up 5.3 %
       off against the aim of 5 %) and 0.957 / 1.044 (ff); model_error_pct 6.00 % (tt) and 11.91 %
       (ff); ss no value (R20). On the earlier pump (``python3 benches/loop.py --corner C --jobs 2``,
       doc/design-notes.md "Model agreement: the pump's up and down currents") 13.32 % (tt) and
       21.57 % (ff).
   * - R30
     - Records disagreed, with stale results and no pending rows for CI time and the datasheet.
     - medium
     - The README's results table is generated from one sign-off run's own tables by
       ``doc/results.py`` (committed beside it, with pytest); this table and ``signoff/pending``
       quote the same run; pending has a row for the datasheet, and one for CI time while it misses its aim.
     - ``python3 doc/results.py --spec build/signoff/meetrix/spec --run ... --write README.md``
       after ``.ci/run``; pytest ``tests/test_results.py``.
     - The README's table, this table and ``signoff/pending`` quote the ``.ci/run`` of 592fcc8.
   * - R31
     - CI took 87-99 minutes, the loop bench searching band, trim-0 lock and trim on transistors
       before its run.
     - low
     - The loop bench in the two-run form: the transistor run starts in lock from a committed
       preset row (``make presets``: band, trim and lock vctrl with a digest of the netlists, the
       decks and the corner), checked by a short held run; the settling run's fit beside the
       transistor run. Each bench prints its wall time and core-minutes a corner, and ``.ci/run``
       sums them.
     - pytest ``tests/test_presets.py`` (a netlist copy with one fin changed is refused);
       ``.ci/run``.
     - Not met in the ``.ci/run`` of 592fcc8: 82 min 39 s on 8 cores (aim 60), the benches 454.5
       core-minutes (aim 240); the loop 20.4-21.7 minutes a corner (aim 25) and the pfdcp bench
       53.2-53.6, now that it measures every seed (R35; ``signoff/pending`` ci_time, pfdcp_run_time).
   * - R35
     - Two benches missed 25 minutes a corner, and bracketing every seed on the first stage would
       take about 510 core-minutes.
     - low
     - The pfdcp bench's per-seed terms from small decks without the ring (the detector deck, bb's
       threshold, stage 1 alone), the seeds spread over its ngspice runs; the loop bench's fit beside
       its transistor run.
     - ``.ci/run`` prints each bench's wall time and core-minutes a corner.
     - Not met (the ``.ci/run`` of 592fcc8): the pfdcp bench 53.2-53.6 minutes and 59.4-61.0
       core-minutes a corner with two ngspice runs beside the other benches; each seed's detector decks
       take 16-30 cycles at the 2 ps step (``signoff/pending`` pfdcp_run_time).
   * - R36
     - Equal-delay true and complement drive breaks before it makes: a pair whose 50 % points
       coincide has both switches off at the crossing.
     - high
     - Each pair's crossing set on purpose by the pump's own inverters (R24): the up pair's gates
       cross low, the down pair's high.
     - The null deck at tt, ss and ff, wire = 2, saving su and sd: the time both switches of a pair
       are off at each edge, su's and sd's moves; pulse pairs of 25 and 65 ps.
     - Met (``python3 benches/dev/pump_null_tb.py --corner C``): both switches of a pair off
       together for 0.00 ps at every edge at tt, ss and ff; su moves up to 10 mV and sd up to 50 mV;
       the pump's part of the null within 2 ps; pulse pairs 1.002-1.107.
   * - R37
     - The pfd clears bb, early and late before the logic samples them.
     - high
     - Not fixed (a holding latch).
     - pfdcp bench.
     - The trim reaches +63, cal_fail at every start; spe and spur fail there; lol blind to phase
       error.
