Debounce restart that could never act
=====================================

Seen
  The testbench around the model (logic_bench) and the directed testbench
  both passed with the line that restarted the debounce count on a change of
  ``armed`` removed, so no check reached it.

Cause
  ``armed`` is set only while Soft_rst is released, by a cell code at or above
  the BOR code. Armed, the assert threshold is the BOR code, so that code
  never counts toward an assert and the count is cleared on it anyway. The
  restart added logic that could not change an output.

Fix
  The restart was removed from ``rtl/ilitrip_ctrl.sv``, with a comment beside
  the count that says why none is needed. Both testbenches and the reset test
  pass, and the planted fault ``debounce_early`` is still caught by
  logic_bench.
