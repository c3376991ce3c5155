Wrong events voided a fault run instead of failing it
=====================================================

Seen
  The recorded fault run of the divider slip against trip_3lsb
  (``signoff run runs/divider_fault_trip.toml --only spec,faults -j 1``,
  schematic array) converted with the patched divider at every corner and
  found seven wrong Soft_rst events at each, yet signoff reported
  ``3 of 3 runs gave no value`` and did not count the fault as caught.

Cause
  The post script of the trip and function benches, ``python/bench_post.py``,
  printed each wrong event on a line that began with ``error:``. signoff
  reads such a line from a post as a broken run, so a bench that measured
  its misses correctly gave no figure, and the row was voided instead of
  failed. A clean run prints no such line, which is why the rows passed.

Fix
  Wrong events, too few conversions, a wrong EOC spacing, a mux that did not
  toggle and a wrong volume code are printed as ``miss:`` lines, and each is
  still counted in ``errors``. A waveform file that cannot be read still
  fails the post. The same command from a copy of the tree with this change
  reported ``caught by spec:trip_3lsb: 7 (at most 0)`` (the record of fault
  runs).
