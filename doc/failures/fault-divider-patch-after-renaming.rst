The divider fault's patch no longer applied after the renaming
==============================================================

Seen
  In the clean-clone CI run of the trimmed revision, ``signoff run
  signoff/ilitrip.toml`` stopped its faults check with an error: the patch of
  ``fault.divider_ratio`` failed on ``spice/divider.spice`` (one hunk
  rejected).

Cause
  The divider's units were renamed from the generic
  ``sky130_fd_pr__res_high_po w=0.69`` to ``sky130_fd_pr__res_high_po_0p69``
  for the drawn blocks, and the patch still carried the old lines as context.
  The block runs that checked the renaming (every figure unchanged) do not
  apply the fault patches.

Fix
  The patch names the fixed-width device, as the divider does. A change to a
  netlist that a planted fault patches is now followed by ``git apply
  --check`` of each patch under ``tests/faults/``.
