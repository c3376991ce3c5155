The first conversion after a cell step read one code high
=========================================================

Seen
  In ``make trim-mismatch`` on the drawn divider and mux, the trimmed
  search of sample 5 (trim -2) held the cell at 802.148 mV through
  conversion 1 and at 907.617 mV through conversions 2 and 3. Conversion 2
  read 155 and conversion 3 read 154, so ``python/trimmed_trip.py`` stopped
  the sample, and the record ran nine of its ten samples to the end. The
  same deck run again outside the record, with the start-up file that
  signoff writes (``set ngbehavior=hsa`` among its lines), gave the same
  codes, so the run is repeatable. Without that file the same deck gave
  other codes (137, 155 and 155); every run below uses the file.

Cause
  Runs outside the record on the same netlist and seed, each holding its
  levels through four conversions, read:

  =========================================== ==========================
  Cell levels, conversions 1 to 4             Codes, conversions 1 to 4
  =========================================== ==========================
  907.617 mV throughout                       154 154 154 154
  907.7 mV throughout                         155 155 155 155
  802.148 mV, then 907.617 mV                 136 155 154 154
  802.148 mV, then 907.4 mV                   136 154 154 154
  930 mV, then 907.617 mV                     158 154 154 154
  =========================================== ==========================

  Held, the transition into 155 lies between 907.617 and 907.7 mV. In the
  first conversion after a step up of 105 mV it lies between 907.4 and
  907.617 mV, so that conversion reads up to 0.3 mV (0.05 LSB) high; after
  a step down it reads as when held. The path that carries the step into
  the next conversion was not isolated. The tap settles in about 4 us and
  recovers from the sampling kick to 0.01 LSB in 36 us (divider bench),
  against 590 us from the step to the end of sampling.

Fix
  The circuit is kept: the shift is at most 0.05 LSB, within the searches'
  own resolution and far inside the 3 LSB of the trip row. The record keeps its check that the two conversions at a
  level agree, and sample 5's trimmed figures in the datasheet come from
  the runs above, which say so. A search that reads only conversions after
  a settled one at each level would not meet the check; it costs one more
  conversion a run and was not run.
