Reset release on a clock edge
=============================

Seen
  A scratch deck, not kept in the repository, ran the controller with hd
  buffers on every pin (schematic transistors for the buffers) and gave its first EOC at
  0.967 ms at tt and ss_cold, but at 1.033 ms at ff_hot, one clock cycle later.

Cause
  The bench released ``rst_n`` at 100 us, on the rising clock edge itself. The
  clock buffer is faster at ff_hot, so the edge reached the synchroniser before
  the release, and the synchroniser counted from the next edge. The controller
  behaved as designed in both cases.

Fix
  The smoke deck releases ``rst_n`` at 110 us, 10 us after the rising edge.
  Benches should move ``rst_n`` away from either clock edge, because both are
  used.
