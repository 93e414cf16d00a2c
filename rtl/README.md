# rtl/: the logic (not built yet)

The logic (sequencer, band search, loop-gain calibration, offset trim, lock detector, registers) is
SystemVerilog clocked by ref, synthesised for ASAP7 standard cells. It is not written yet; it comes
with the next issue. Until then the transistor benches drive its outputs from PWL sources through kit
cells, and `signoff/pending` lists its rows (logic bench, reset test, flow) and its fault.

The plan is the architecture's (ports, sequence, registers), with these rules added from the second
review of the plan (issue 4); each is also a pending row until the logic and its cocotb bench exist:

- **Reference loss acts without a clock (case 2).** `ref_ok` comes from the pfd's self-timed
  missing-edge detector, which needs no clock. The logic takes `ref_ok` low asynchronously: it clears
  `inj_en`, `cp_en` and `lock` and sets `lol` at once, through asynchronous clear/set of those
  registers, not on a ref edge (ref has stopped). The pfd already closes the slot and clears the
  detector when `ref_ok` falls, so the line free-runs on its held vctrl. When ref returns, the
  sequencer restarts from preset. The cocotb bench stops ref (not only drives `ref_ok` low).
- **kv is measured on the final band, with counts long enough (case 3).** Both levels (vc_preset and
  the stepped 0.47 V) are counted on the band the search ended on, about 200 reference cycles each
  (still within the 4 µs budget); the preset levels' difference is held within ±5% by the bias cell.
  The gain code's worst-case count error is carried into the model's bandwidth and peaking rows.
- **lol is cleared by a write, not by a read (case 4).** The register port has no read strobe, so
  `lol` (status bit 1) is sticky until software writes 1 to it through the write port; a new loss in
  the same cycle as the clear wins.
- **An end code with the count still off is not a failure by itself (case 5).** When the band search
  ends at code 0 or 31 with its count off target, the loop is still closed there; `cal_fail` sets only
  if lock does not follow within the 8 µs limit.
