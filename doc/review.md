# Design review table

The twelve findings of the plan's design review, each with the test or run in this project that
covers it and its latest result, or the part that it comes with. Results are from transistors
(schematic, pre-layout) at the typical corner unless said otherwise; "pending" means the run or part
does not exist yet and is on `signoff/pending`. The second review's cases (issue 4) are in
`doc/design_review.rst`.

| # | finding | test or run | latest result |
|---|---|---|---|
| R1 | slot closed on the injected edge alone | `make window` (benches/window.py): loop open, injection on, line error -80..+80 ps in 10 ps steps, N = 10 and 20 | not met (window bench, transistors, tt). N = 20, band 5: -80 ... 0 ps meet all three criteria (20 edges, no runt, net pulse - error +1.22 ... +1.78 ps); +10 ... +30 ps keep 20 edges and no runt but the net pulse is off by +2.2 ... +3.1 ps; from +40 ps the cycle after the error holds 1 or 0 edges with a runt on fb_n and up stuck (the line's fb pulse, T/2 - e wide, is lost in the slow fb edges and the C-element never closes the slot). N = 10, band 18: -80 ... +70 ps keep 10 edges with no runt, but the net pulse is off by +10.5 ... +18.7 ps everywhere (fb_p rises in 39.8 ps at band 18, ref_p in 9.5 ps); +80 ps loses the line's edge. Runs: `python3 benches/window.py --corner tt --n 20` (41 min) and `--n 10` (31 min). Next attempt: the same edges on both mux inputs at every band code, a faster slot close |
| R2 | slot budget as four margins, each >= half a stage delay | loop bench prints `margin_open_after_ps`, `margin_open_before_ps`, `margin_close_after_ps`, `margin_close_before_ps` with `half_stage_ps` (tt, N = 20); the window bench prints them per point | met at tt, N = 20 (loop bench, `make loop`): open after 18.1, open before 51.2, close after 35.9, close before 36.8 ps against 12.5 ps; N = 10 and the corners not run (window bench prints none yet) |
| R3 | bandwidth from the exact H(z) | comes with the model (model/ and its pytest: beta 0.2, 0.35, 0.55 give 8.9, 17.4, 33.6 MHz) | pending |
| R4 | peaking on the output edges, not the tracking loop | measurement and its pytest exist (tests/test_measure_spectrum.py, tests/test_measure_noise.py: synthetic edge-level loop at beta 0.35, N = 20 reads 1.16 dB); the model's peaking_db comes with the model | pytest passes; model pending |
| R5 | model agreement normalised by the loop's own response | measure/loop.py model_error_pct with pytest (beta 0.35 against 0.175 > 20%, against 0.33 < 20%, both orders; garbled input fails); the loop bench's model_error_pct comes with the model | pytest passes; row pending |
| R6 | headroom at the top of the range at ss | `make regulator` (benches/regulator.py): headroom, rejection at 1 MHz, bandwidth and phase margin at vreg 0.40 and 0.47 V | met at tt, ss and ff over line currents 0.2-1.5 mA (regulator bench, transistors, wire = 1): headroom worst 68 mV at ss, 0.47 V (>= 50); rejection at 1 MHz 48.1-56.5 dB (>= 32, stretch 36); closed-loop bandwidth 341-911 MHz (>= 150); phase margin 73.7-75.5 deg (>= 60); amplifier 143-144 uA (<= 200), plus a 268-275 uA bleeder on vreg; bias from an ideal 5 uA in that bench |
| R7 | kv over the control range, gain code | band bench (kv at both ends of each code) and the model's bw_mhz and peaking_db; logic cases | pending (band bench, model, logic) |
| R8 | PFD paired a ref edge with the wrong slot | the pfd clears while fbdiv is high, takes ref from mid-count and fb only in the slot (analog/pfd.sp); the loop bench closes in two steps (injection, then the pump at a mid-count); the transistor ref-glitch run at ss and ff, the model's closing sweep and the cocotb case | design in place; runs pending (corners, model, logic) |
| R9 | pseudo-differential ring can latch in common mode | `make startup` (benches/startup.py): all nodes from 0, vreg ramps of 10 ns and 1 us, band codes 0 and 31, fbdiv toggles within 32 reference cycles | met at tt (start-up deck, transistors): vdd ramps of 10 ns and 1 us, band codes 0 and 31, line reset held 32 reference cycles (1 us runs: 20 ns hold): fbdiv toggles 1.10-1.46 ns after release with 20 line edges a fbdiv cycle, outputs differential (9.02 GHz code 0, 1.59 GHz code 31); without the reset the ring also started differentially at tt, in a run with no noise or mismatch, which does not show the common-mode loop gain below 1. Runs: `python3 benches/startup.py --corner tt` (14-15 min a 10 ns case, 74-87 min a 1 us case). ss, ff and both temperature ends not run |
| R10 | no way back from a lost reference, a write to N, or loss of lock | `make refloss` (benches/refloss.py): ref held low in lock, ref_ok trips, the line keeps running, the pump is off; the logic's part (lock, lol, restart, N writes) comes with the logic | not met (window bench, transistors, tt). N = 20, band 5: -80 ... 0 ps meet all three criteria (20 edges, no runt, net pulse - error +1.22 ... +1.78 ps); +10 ... +30 ps keep 20 edges and no runt but the net pulse is off by +2.2 ... +3.1 ps; from +40 ps the cycle after the error holds 1 or 0 edges with a runt on fb_n and up stuck (the line's fb pulse, T/2 - e wide, is lost in the slow fb edges and the C-element never closes the slot). N = 10, band 18: -80 ... +70 ps keep 10 edges with no runt, but the net pulse is off by +10.5 ... +18.7 ps everywhere (fb_p rises in 39.8 ps at band 18, ref_p in 9.5 ps); +80 ps loses the line's edge. Runs: `python3 benches/window.py --corner tt --n 20` (41 min) and `--n 10` (31 min). Next attempt: the same edges on both mux inputs at every band code, a faster slot close0 |
| R11 | offset budget left the mux out; trim moved the loop gain | pfdcp bench with the mux, 20 seeds, three corners; the trim is a signed 7-bit delay in the pfd's ref path (analog/pfd.sp) | design in place; pfdcp bench pending |
| R12 | simulation time did not fit CI | each bench prints its wall time; the loop bench finds the lock vctrl by short held runs and runs 5 + 30 cycles; the windowed-DJ pytest (tests/test_measure_cycles.py) | not met (window bench, transistors, tt). N = 20, band 5: -80 ... 0 ps meet all three criteria (20 edges, no runt, net pulse - error +1.22 ... +1.78 ps); +10 ... +30 ps keep 20 edges and no runt but the net pulse is off by +2.2 ... +3.1 ps; from +40 ps the cycle after the error holds 1 or 0 edges with a runt on fb_n and up stuck (the line's fb pulse, T/2 - e wide, is lost in the slow fb edges and the C-element never closes the slot). N = 10, band 18: -80 ... +70 ps keep 10 edges with no runt, but the net pulse is off by +10.5 ... +18.7 ps everywhere (fb_p rises in 39.8 ps at band 18, ref_p in 9.5 ps); +80 ps loses the line's edge. Runs: `python3 benches/window.py --corner tt --n 20` (41 min) and `--n 10` (31 min). Next attempt: the same edges on both mux inputs at every band code, a faster slot close2 |
