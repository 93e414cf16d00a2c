# rtl/: the logic

The logic starts the loop, finds its band and pump gain, closes it, judges lock, trims the static
phase offset and holds the register block. It is synthesisable SystemVerilog for the kit's standard
cells, clocked by the reference (`ref_clk`, 250 MHz), with one asynchronous reset and no latch. The
only other clock is `fbdiv`, whose edges are counted in their own domain and cross to the reference
domain in Gray code.

| file | module | content |
|---|---|---|
| `meetrix_logic.sv` | `meetrix_logic` | top level: resets, arbiter sampling, loss handling, cal_fail |
| `sequencer.sv` | `sequencer` | start-up, band search, kv counts, gain code, two-step closing, lock timeout |
| `lock_detector.sv` | `lock_detector` | lock and loss of lock |
| `offset_trim.sv` | `offset_trim` | sign-LMS trim on bb, convergence and end detection |
| `registers.sv` | `registers` | register block, shadow N, sticky status |
| `fbdiv_counter.sv` | `fbdiv_counter` | 10-bit fbdiv counter with its Gray-code crossing |
| `reset_sync.sv` | `reset_sync` | asynchronous assertion, release on the second clock edge |

## Ports

The reference clock port is `ref_clk`, because `ref` is a SystemVerilog keyword. Every other name is
the architecture's.

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference clock; every register but the fbdiv counter runs on it |
| rst_n | in | 1 | asynchronous reset, active low |
| wr_en, wr_addr, wr_data | in | 1, 4, 8 | register write, taken at a rising edge of ref_clk |
| rd_addr | in | 4 | register read address |
| fbdiv | in | 1 | counter output, clk/N, counted on its rising edges |
| bb, early, late | in | 1 each | arbiter decisions, taken at the falling edge of ref_clk |
| ref_ok | in | 1 | the pfd's missing-edge detector; low acts without a clock |
| band | out | 5 | band code (0 fastest) |
| trim | out | 7 | trim code, two's complement, -64..63; a positive code delays the PFD's reference input |
| gain | out | 3 | pump gain code, Icp = 40 uA (0.6 + code/7) |
| ndiv | out | 5 | N for the counter; changes only while rst_count is high |
| en | out | 1 | bias, regulator and pump enable |
| preset, step | out | 1 each | loop filter preset to vc_preset; step selects 0.47 V |
| rst_line, rst_count | out | 1 each | line reset, counter reset |
| cp_en | out | 1 | pump enable; changes at the falling edge of ref_clk |
| inj_en | out | 1 | injection enable (pfd en_inj) |
| wide | out | 1 | the pfd's wide early/late window (about +-40 ps); low once the trim has converged |
| lock, lol, cal_fail | out | 1 each | status, as in register 4 |
| rd_data | out | 8 | register at rd_addr, registered at each rising edge |

The pfd must hold bb, early and late from its decision, which follows the reference edge by at most
the capture range, until at least the falling edge of ref_clk half a period later. The logic takes
them there and again at the next rising edge.

The pfd as drawn does not hold them: it clears them when fbdiv rises, about 0.3 ns after the
reference (tt, N = 20), so the logic reads all three as 0. The trim then steps up in every window,
runs to +63 and sets cal_fail at every start, `wide` stays high, and lock and loss of lock see no
phase error (lock rests on the fbdiv count alone). The logic bench's cases use a model
(`model/edge.py`) that holds the decisions until the logic samples them (`signoff/pending`
pfd_held_decisions).

## Sequence

After reset release, after a software start, after a valid write to N, when the reference returns
and after a loss of lock with auto-relock set, the sequencer runs the steps below. Their lengths are
in reference cycles of 4 ns.

| step | outputs | cycles | ends |
|---|---|---|---|
| preset | en, preset, rst_line, rst_count; N loaded into ndiv | 160 (vc_preset settles in up to 518 ns from power-up) | line and counter reset off |
| band search | preset; trial band | 3 x (4 + 16) + 2 x (4 + 64) = 196 | band found |
| kv, low level | preset; final band | 4 + 176 | count_low |
| kv, high level | preset, step | 80 + 176 (the step settles in up to 252 ns) | count_high |
| gain code | preset, step | 1 | gain |
| injection | inj_en; pump off | 5 (inj_en follows by one cycle) | pump on at the next falling edge |
| closed | inj_en, cp_en | until lock, about 12 + 64 | lock |

The search is binary from code 16 down to code 0. Each trial sets one bit and counts fbdiv against
the window length (the count at N fref); the bit stays set, which gives the slower band, when the
count reaches the window length. The search therefore ends on the slowest band that still reaches
the target at vc_preset, so the loop closes from the fast side. A search that ends at code 0 or 31
with its count off closes the loop there all the same; cal_fail follows only if lock does not.

Each settling wait starts the count about 1.5 cycles after the change it waits for, because the
fbdiv count reaches the reference domain through a synchroniser of about 2.5 cycles. The preset and
step waits are the settling times measured by the model bench at ss (518 and 252 ns) with about 25%
to spare.

Both kv levels are counted on the final band over 176 cycles. The difference of the two counts,
divided by the count at N fref (176) and by the 30 mV step, is the line's slope over its frequency at
the lock point. With Icp/C_lf at its nominal 40 uA / 4 pF, the gain code is the one whose counted
loop gain Icp kv / (C_lf fref) lies nearest 0.2129, taken as the number of codes k in 0..6 for which

    delta <= 447 x 176 / (400 (4.7 + k))    (integer division)

holds, so delta of 18 or less gives code 7 and 42 or more code 0. A count_high not above count_low
gives code 7. The aim lies below the loop's 0.23 because the pump gives 0.98 to 1.10 of its nominal
Icp/C_lf over the corners. With it, beta lands at 0.19 to 0.24 for N = 10 to 20 at tt, ss and ff,
with the step's count one fbdiv edge off either way (doc/model.md).

The loop closes in two steps: injection first with the pump off for four cycles, then the pump at a
falling edge of ref_clk, near mid-count, where the detector is held clear. The loop is closed from
the 0.47 V level of the kv count, on the fast side of the target, where the line stalls for the
reference and the pump pulls it in from any error. A line more than about 25% slow is not pulled
in (the edge-level model settles at 0.77 or half the rate), so the sequence never closes there.

From reset release, lock takes the reset synchroniser's 3 cycles and the steps above: 3.514 us in
the logic bench (model, typical fit, N = 20), and at most 3.54 us in the model bench's cold starts
at tt, ss and ff, 0.46 us inside the 4 us limit. Every wait is a fixed count sized for the slowest
corner, so only the closing varies with the corner.

## Lock, loss and trim

Lock is set after 64 consecutive cycles with early and late both clear and with 63 +- 1 fbdiv edges
counted over those cycles. The count rejects a loop that has settled with one injection every two
reference cycles, where the arbiters see no error. Until the trim has converged, early and late are
judged in the wide window (`wide` high, R14).

Lock is lost when 4 of the last 16 cycles were outside the window, or at once when ref_ok falls.
lol is sticky until software writes 1 to its status bit; a new loss in the same cycle wins over the
clear. A deliberate restart (a write to N, a software start) clears lock without setting lol.

The trim runs while lock is set. Over each 32-cycle window it counts bb: more than 16 ones (the
reference first) step the code down, fewer step it up, 16 leave it. The first reversal of the step,
or an even window, marks convergence; `wide` then falls. With background trim set the trim goes on
in the background, otherwise the code is frozen. The code is kept through every restart but a reset.

cal_fail is set when lock has not followed within 2000 cycles (8 us) of a start, or when the trim
has pushed against an end code for 4 windows in a row. A software start or a valid write to N
clears it. After a timeout the loop stays closed and lock is still judged.

## Reference loss

ref_ok falls when ref has stopped, so ref_clk has stopped too. It clears lock, inj_en and cp_en
through their asynchronous resets and shows on lol at once. Every other output holds, so the line
runs on with its held vctrl. When ref returns, ref_ok rises, the reset synchroniser releases on the
second edge, lol is made sticky and the sequence starts again from preset.

## Registers

Register writes are taken from the second rising edge of ref_clk after reset release.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | control | 0 start, 1 auto-relock, 2 manual band, 3 manual trim, 4 background trim | 0x12 | start: write 1 to restart, reads 0 |
| 1 | N | 4..0 | 20 | writes outside 10..20 are refused and set the error bit; a valid write restarts |
| 2 | band set | 4..0 | 0 | used at the search step when manual band is set |
| 3 | trim set | 6..0, two's complement | 0 | the trim code while manual trim is set |
| 4 | status | 0 lock, 1 lol, 2 cal_fail, 3 search done, 4 error | 0 | lol and error: write 1 to clear |
| 5 | band found | 4..0 | 16 | read only: the band in use |
| 6 | trim code | 7..0, two's complement | 0 | read only |
| 7 | gain code | 2..0 | 3 | read only |
| 8 | last count | 7..0 | 0 | read only: the last fbdiv count, held at 255 |

## Verification

`make logic` runs `benches/logic.py`: the cocotb cases in `tests/logic/cases.py`, which close the
logic's loops around the edge-level model (`model/edge.py`) with the typical fit in
`tests/cases/logic_fit_typical.json` (written by `tests/cases/logic_fit_typical.py`, which names
each figure's source), and the Icarus reset test `tests/logic/reset_test.sv`. It prints
`failures` and `unknown_outputs`. `make rtl-lint` runs Verilator's lint (-Wall) and a Yosys
synthesis (read_slang) that fails on a latch or a warning.

The model bench (doc/model.md) runs the same cases' `cold_start` through `benches/logic.py` around
the fit it has just made, at every N, with the kv count at the step level one fbdiv edge off either
way (the edge-level model's count slip). The logic itself has no test parameter.

| case | what it shows | result (make logic, model, typical fit) |
|---|---|---|
| lock_n20, lock_n10 | lock from reset, band, beta, trim, registers | lock 3.514 / 3.526 us; beta 0.216 / 0.236; static error +1.13 ps after trim |
| lock_n20_slow_settling | the same with the settling times (518 and 252 ns) and arbiter windows of ss | lock 3.506 us |
| lock_n20_late_offset | fb 8 ps late untrimmed: the trim goes negative | trim -35, static error +0.90 ps |
| count_slip_reaches_the_kv_count | the model's count slip moves the step level's count by one edge | 205, and 206 / 204 with +1 / -1 |
| n_write_in_lock | N 20 -> 10 in lock; ndiv changes only in counter reset | relock 3.516 us after the write |
| bad_n_writes | 9, 21, 0, 255 refused, error bit set, lock and N held | pass |
| reference_stop | ref stopped 2 us: cleared without a clock, line held; relock | cleared 6.81 ns after the last edge; relock 3.516 us |
| lol_write_clear | lol cleared by a write; a clear in the cycle of a new loss loses | pass (800 ps step) |
| end_code_locks | search ends at code 0 with 59.1 of 64 counts; the loop locks | lock 3.498 us, vreg 0.4533 V |
| calibration_fails | no band reaches 5 GHz: cal_fail | cal_fail 8.014 us after release |
| manual_band_too_slow, half_rate_is_no_lock | loops settled off the target rate are no lock | cal_fail 8.014 us |
| manual_band_and_trim | manual codes and a software start | lock 2.724 us after the start |
| offset_15ps_ff_window | R14: 15 ps untrimmed against ff's 14.6 ps window (wide 34.8 ps) | lock in the wide window; static error +1.17 ps after trim |
| trim_out_of_reach | 15 ps with ff's trim, which reaches 13.18 ps | cal_fail, lock held in the wide window |
| reference_glitch | R8: a 100 ps extra pulse 1 ns before an edge; one before mid-count | lol, lock again 3.524 us after it; the early one ignored |
