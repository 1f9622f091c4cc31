# Sequencer without its reference

The watchdog's tick is made on clk_ref, so without the reference no step of the hardware sequencer could time out.
MEASURE waited for a window that never landed and LOCK_WAIT for a lock that never came. With rst_n released and
clk_ref held low, status read state 2 with the frequency detector busy and no cal_fail for as long as anyone
looked, while the training code gave up after 8192 polls (262 µs) and blamed the band search's time-out (reason
10). A missing reference is the commonest fault at bring-up.

A lock check left running had a similar effect on a restart. The lock detector stopped only on a time-out, so after
a write of lock_check its windows kept coming and the sequencer's windows queued behind them. Start then failed with
reason 10 at 13 µs, where it leaves the band search at 4.1 µs without the lock check.

The fix has three parts.

- rtl/sequencer.sv counts the words that MEASURE and LOCK_WAIT wait without a landing and ends the run in cal_fail
  with reason 6 after 8192 of them. The longest legitimate wait is a double window behind a double window that
  software started (720 reference cycles and the crossings, 4.63 µs), which is 3470 words at the top band's
  1.342 ns at ff, so the limit has a margin of 2.4.
- training/training.c polls a window for 8192 words and the lock check for twice its watchdog limit at 5 words a
  reference cycle, and ends with reason 6 as well. Past that the watchdog can only have kept still because its
  tick has stopped.
- cdr_logic stops the lock detector on start as on a time-out, and model/logic.py mirrors that wiring.

The logic bench at 97c1ebd (RTL on Icarus with the model's lane, tt) covers all three. With clk_ref held low from
reset the sequencer failed with reason 6 in the band search, seen 8262 words after start. With clk_ref stopping
2 µs into the band search it failed 7782 words after the stop. With a lock check running at start, status read
lock_busy clear at the edge after start, the band search ended 4.17 µs after start against 3.62 µs for lock_tt,
and the run locked. On the RTL of c9143b2 the same three cases fail. tests/test_sequencer.py stops the
reference at reset, in the kvco step, in the frequency pump and at the lock check, and each run gives up after
8192 to 8195 words without a landing. tests/test_training.py holds the training code's two limits, 482 and 490
polls of 17 words at a timeout scale of 8.
