# analog/: the eight blocks and their top level

One subcircuit a file, named as the file, ports in the order of the architecture's block table.
`mdll.sp` joins the eight blocks with the stated wire loads and holds no device of its own. Its
ports: vdd vss ref_in en step preset rst_line rst_count inj_en cp_en wide band0..band4 trim0..trim6
gain0..gain2 n0..n4 out vctrl vreg fbdiv bb early late ref_ok.

## Conventions (every block)

- Devices are ASAP7 `nmos_lvt` / `pmos_lvt` (BSIM-CMG through OSDI): instance names start with `N`,
  sized by `nfin` (fins a finger) and `nf` (fingers). Each device has a short comment beside it with
  the reason for its size.
- The deck header defines `vdd`, `cscale`, `rscale`, `wire`, `avt`; blocks use them and never redefine
  them. Every capacitor is ideal and written `{value*cscale}`; every resistor `{value*rscale}`.
- Wire load: each net inside a block (not a port) carries `Cw_<net> <net> <vss> {0.15f*wire*cscale}`.
  Nets between blocks carry 1 fF × wire and the reference route 5 fF × wire; those are in `mdll.sp`.
- No ideal source, switch, delay, behavioural source or amplifier inside or between blocks.
- Control inputs (en, step, preset, rst, codes) are CMOS levels on vdd, active high, driven in the
  benches through kit cells (`*_ASAP7_75t_L`) from PWL sources with 30 ps edges.

## Supplies and levels

| domain | supply | blocks |
|---|---|---|
| core | vdd = 0.70 V (0.665 ss, 0.735 ff) | pfd logic, counter, out_buffer chain, pump, bias, regulator |
| line | vreg = vctrl, lock window 0.40–0.47 V | ring, last stage of pfd's ref buffer, input side of out_buffer's restorer |

## Timing protocol (one reference cycle, line period T = Tref/N)

Times are at the mux input (ring stage 1). fb_p is stage 4's output fed back to the mux; it rises at
k·T. The N-th rising edge is replaced by ref_p's rising edge during the select slot.

- ring `out_p/out_n`: stage 2's outputs, polarity chosen so that `out_p` rises two stage delays
  (≈ T/4) after a rising edge at the mux input: the injected edge is a rising edge of `out_p`.
- out_buffer `out`: rises with `in_p` (the user's clock; the injected edge is a rising edge of out).
  `clk_int` is the opposite polarity: it rises when `in_p` falls, i.e. ≈ T/4 *before* each rising edge
  at the mux input, plus the restorer's latency.
- counter counts `clk_int` rising edges. Cycle 0 is the injected cycle. `tc` is high for exactly the
  clk_int cycle N−1 (it rises after the clk_int edge that starts cycle N−1, falls after the next one).
  `fbdiv` rises after the clk_int edge that starts cycle 1 and falls after the one that starts cycle
  ⌈N/2⌉+1: its falling edge is mid-count. Latency clk_int↑ → tc, fbdiv ≤ 60 ps at ss.
- ring stages: stage 1 (the mux) carries no band capacitor, so its delay does not depend on the
  code; the bank sits on stage 2 (`out_p/out_n`), stage 3 (`pre_p/pre_n`) and stage 4
  (`fb_p/fb_n`), a third of it on each, so no stage is much slower than T/8 and a short last pulse
  (a reference that comes early) passes.
- reference path in pfd: ref_in (vdd) → a level stage on vreg → a copy of stage 3 with the same
  band bank, switched by the same code → a copy of stage 4 with the same bank and loads →
  `ref_p/ref_n`. Both mux inputs therefore have the same edge at every code (window bench: the
  PFD's net pulse within 2 ps of the line error at tt and ff; at ss 1.4 to 2.1 ps under it).
- select slot (pfd, timed by the line): `sel_p` = wq and (s1p or not fb_p), `sel_n` its
  complement, each one complex gate on vreg driven by inverter taps of fb_p/fb_n (in pfd, with
  copies on the reference path's ref_p/ref_n) and of stage 1's outputs (`t1p` = not s1p, `t1n` =
  not s1n, in the ring), with a share of the band bank on both select lines (1.5 fF a code unit).
  In the armed cycle the slot opens a tap and a driver delay after fb_p falls (about 20 ps after
  that edge has left stage 1 at N = 20, 27-32 ps at N = 10) and closes after the later of s1p's
  fall (the injected edge has left stage 1) and fb_p's own rise (the line's own edge has reached
  the mux), so a reference 40 ps early is taken whole and one that comes late stalls the line in
  the slot. A reference earlier than the opening injects at the opening. wq arms one slot: tc and
  enok through clocked inverters on vreg that pass while stage 3's `pre_p` is low (after the
  previous slot's shape has closed, until after this one has opened); once the fb window has
  opened (`opened`, taken while pre_p is high) the latch is disarmed, so tc still high when an
  early injection brings pre_p low again cannot arm a second slot. The fb window opens on the
  arming and fb_p low, half a line period before the line's own edge. sel_p and sel_n swing on
  vreg. ref_ok low or en_inj low drop wq at the next pre_p low phase: the slot closes within a
  line cycle.
- PFD: cleared while fbdiv is high and while en_inj is low; ref accepted from mid-count (fbdiv low),
  fb only inside the slot. up = ref leads fb (the line is slow): the pump raises vctrl, vreg rises,
  the line speeds up. Either output alone for longer than about 0.25 ns (tt) resets both until the
  next clear; this ends the lone dn pulse of a lost reference.
- trim: a signed 7-bit delay (two's complement, trim6 the sign) in the PFD's ref input after the
  arbiters' taps; +1 delays the reference as the detector sees it by one step. Code 0 matches the
  fb twin. Trim and twin are driven from the arbiters' latched edges, so each passes one edge a
  cycle.
- arbiters: bb = 1 when ref comes first; early = 1 when fb leads ref by more than w, late = 1 when ref
  leads fb by more than w; w is about 20 ps, about 40 ps while `wide` is high (trim deck: 20.2 / 56.2
  ps at tt, 18.5 / 37.1 ps at ff with wire = 2).
- capture (window bench, wire = 2, loop open): every point from -40 to +40 ps keeps N edges a
  cycle at N = 10 and 20 at tt, ss and ff; a reference earlier than the slot's open-before margin
  (50.6-62.2 ps at zero error at N = 20) is injected at the open; at the +40 ps point at N = 20
  the injected edge's return cuts fb_p's high pulse to under 50 ps and the PFD reads the error
  3.7-12.6 ps long (doc/design-notes.md, "Window bench: the +40 ps point at N = 20 and the net pulse
  at ss"). At ss the loop's 40 ps early step makes the slot open a second time, in part (the
  arming latch disarms after fb_p's early fall; "Loop at ss: a partial second open at the early
  step stops the bench").

## Block ports and budgets

| block | ports | notes |
|---|---|---|
| bias | vdd vss ref en step nb_cp nb_reg vc_preset | nb_cp, nb_reg: gate voltages of diode-connected nmos_lvt mirrors (the pump and regulator mirror them); vc_preset 0.44 V, 0.47 V with step, ±10 mV over corners; ≤ 40 µA |
| pfd | vdd vss vreg ref_in tc clk_int fbdiv fb_p fb_n pre_p pre_n t1p t1n en_inj wide band0..band4 trim0..trim6 ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok | see the timing protocol; band0..4 switch the reference path's copy of the bank; wide (vdd level, from the logic) doubles the arbiters' window; up and upb (dn and dnb) are complements of equal delay from the flop's own q_b (an inverter after a pass gate against two inverters), and carry only the pump's pins |
| pump | vdd vss vctrl up upb dn dnb nb_cp en gain0..gain2 | Icp = Iunit × (0.6 + code/7), up sources into vctrl; each pin drives one 6-fin inverter whose output is a switch gate (the up pair's gates cross low, the down pair's high: each pair makes before it breaks); a matching amplifier compares the off branch (dump) with vctrl and sets the up cells' gate, so the match is set on the main cells |
| loop_filter | vdd vss vctrl vc_preset preset | C_lf, preset switch |
| regulator | vdd vss vctrl vreg nb_reg en | vreg follows vctrl; PMOS pass device carries the line current |
| ring | vreg vss ref_p ref_n sel_p sel_n band0..band4 rst out_p out_n fb_p fb_n pre_p pre_n t1p t1n | band code 0 = fastest; pre_p/pre_n are stage 3's outputs (pre_p rises one stage before fb_p); t1p/t1n are inverter taps of stage 1's outputs for the select slot |
| counter | vdd vss clk_int n0..n4 rst tc fbdiv | N = n4..n0, 10..20 |
| out_buffer | vdd vss vreg in_p in_n out clk_int | out drives 25 fF |
