Second review of the plan: the cases that held
==============================================

These are the cases of the plan's second review (issue 4) that hold against the plan as it was
written. Each is restated briefly, with what the project did about it. The project's review table is
``doc/review.md``.

1. **The select slot timed by tc alone cannot suit both ends of the range.** The plan placed the slot
   with the counter's terminal count, a delay on vdd that does not scale with the line's period. A
   delay that suits 5 GHz opens the slot too early at 2.5 GHz, while fb_p is still high, so the mux
   injects early and the static error grows to tens of ps with every row still passing at N = 20.
   The pfd now opens the slot on fb_p's own falling edge, with tc only enabling it, so the slot
   follows the line at any N. A related failure (tc rising inside a low half-period, opening the slot
   late) showed in the first behavioural loop and is recorded in ``doc/design-notes.md``.

2. **A stopped reference stalls the line, and nothing clocked by ref can notice.** With ref stuck low
   the open slot waits for it forever; a detector that counts line cycles stops with the line, and
   ref-clocked logic cannot clear lock or set lol. The pfd's missing-edge detector is now self-timed
   (an RC recharged by every ref edge): when it trips it closes the slot and clears the detector, so
   the line free-runs on its held vctrl. The logic's asynchronous response is a rule in
   ``rtl/README.md``, pending with the logic.

3. **The kv measurement is too coarse for the β window.** A 30 mV step moves the line by under 9%,
   and 64- and 128-cycle counts resolve it only to about ±27%, taken partly on a band the search then
   left; with preset levels off by ±10 mV the gain code can put β outside 0.18-0.28. The rule (both
   counts on the final band, about 200 cycles each, preset difference within ±5%) is in
   ``rtl/README.md`` and pending with the logic and the model.

4. **lol cannot be "clear on read" without a read strobe.** A user who leaves rd_addr on the status
   register would see lol set and cleared within a reference cycle. lol is now cleared by writing 1
   to its bit, and a new loss wins over a clear in the same cycle (``rtl/README.md``, pending).

5. **cal_fail can flag a good part at the range's ends.** The band search runs at 0.44 V, but the
   range is budgeted at the window's ends, so a part that just meets its range can end the search on
   an end code with the count off and still lock inside 0.40-0.47 V. cal_fail now needs the loop to
   fail to lock within 8 µs as well (``rtl/README.md``, pending).
