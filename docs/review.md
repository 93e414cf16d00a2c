# Design review table

The twelve findings of the plan's design review, each with the test or run in this project that
covers it and its latest result, or the part that it comes with. Results are from transistors
(schematic, pre-layout) at the typical corner unless said otherwise; "pending" means the run or part
does not exist yet and is on `signoff/pending`. The second review's cases (issue 4) are in
`doc/design_review.rst`.

| # | finding | test or run | latest result |
|---|---|---|---|
| R1 | slot closed on the injected edge alone | `make window` (benches/window.py): loop open, injection on, line error -80..+80 ps in 10 ps steps, N = 10 and 20 | RESULT_R1 |
| R2 | slot budget as four margins, each >= half a stage delay | loop bench prints `margin_open_after_ps`, `margin_open_before_ps`, `margin_close_after_ps`, `margin_close_before_ps` with `half_stage_ps` (tt, N = 20); the window bench prints them per point | RESULT_R2 |
| R3 | bandwidth from the exact H(z) | comes with the model (model/ and its pytest: beta 0.2, 0.35, 0.55 give 8.9, 17.4, 33.6 MHz) | pending |
| R4 | peaking on the output edges, not the tracking loop | measurement and its pytest exist (tests/test_measure_spectrum.py, tests/test_measure_noise.py: synthetic edge-level loop at beta 0.35, N = 20 reads 1.16 dB); the model's peaking_db comes with the model | pytest passes; model pending |
| R5 | model agreement normalised by the loop's own response | measure/loop.py model_error_pct with pytest (beta 0.35 against 0.175 > 20%, against 0.33 < 20%, both orders; garbled input fails); the loop bench's model_error_pct comes with the model | pytest passes; row pending |
| R6 | headroom at the top of the range at ss | `make regulator` (benches/regulator.py): headroom, rejection at 1 MHz, bandwidth and phase margin at vreg 0.40 and 0.47 V | met at tt, ss and ff over line currents 0.2-1.5 mA (regulator bench, transistors, wire = 1): headroom worst 68 mV at ss, 0.47 V (>= 50); rejection at 1 MHz 48.1-56.5 dB (>= 32, stretch 36); closed-loop bandwidth 341-911 MHz (>= 150); phase margin 73.7-75.5 deg (>= 60); amplifier 143-144 uA (<= 200), plus a 268-275 uA bleeder on vreg; bias from an ideal 5 uA in that bench |
| R7 | kv over the control range, gain code | band bench (kv at both ends of each code) and the model's bw_mhz and peaking_db; logic cases | pending (band bench, model, logic) |
| R8 | PFD paired a ref edge with the wrong slot | the pfd clears while fbdiv is high, takes ref from mid-count and fb only in the slot (analog/pfd.sp); the loop bench closes in two steps (injection, then the pump at a mid-count); the transistor ref-glitch run at ss and ff, the model's closing sweep and the cocotb case | design in place; runs pending (corners, model, logic) |
| R9 | pseudo-differential ring can latch in common mode | `make startup` (benches/startup.py): all nodes from 0, vreg ramps of 10 ns and 1 us, band codes 0 and 31, fbdiv toggles within 32 reference cycles | RESULT_R9 |
| R10 | no way back from a lost reference, a write to N, or loss of lock | `make refloss` (benches/refloss.py): ref held low in lock, ref_ok trips, the line keeps running, the pump is off; the logic's part (lock, lol, restart, N writes) comes with the logic | RESULT_R10 |
| R11 | offset budget left the mux out; trim moved the loop gain | pfdcp bench with the mux, 20 seeds, three corners; the trim is a signed 7-bit delay in the pfd's ref path (analog/pfd.sp) | design in place; pfdcp bench pending |
| R12 | simulation time did not fit CI | each bench prints its wall time; the loop bench finds the lock vctrl by short held runs and runs 5 + 30 cycles; the windowed-DJ pytest (tests/test_measure_cycles.py) | RESULT_R12 |
