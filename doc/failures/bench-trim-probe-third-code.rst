The trim probe read the third code after the change
===================================================

Seen
  Each probe of the trimmed_trip bench held the cell at the sort level for
  conversions 1 and 2 and read conversion 2, 2.72 ms of whole-circuit
  transient a probe (about 110 s of one thread at tt).

Cause
  The trim pins are set at the start of each run, so conversion 0, made with
  the trim register still at its reset 0, is the first code after the
  change, and conversion 1 is the second, the one the tester reads. The
  bench counted from conversion 1.

Fix
  A probe holds the sort level through conversion 1 alone and reads it,
  1.92 ms a probe. A transient has no noise and the trim and the level are
  the same in conversions 1 and 2, so the code read does not change; the
  trimmed_trip run at tt after the change (``signoff sim
  signoff/ilitrip.toml trimmed_trip --corner tt -j 1``) found the same code
  and probe codes as before. The records of ``make trim-mismatch`` and
  ``make trim-drift`` were started before the change and read conversion 2.
