The model's trim code sits two steps above the circuit's
=========================================================

Seen
  Without mismatch, the model's tester search (``make trip-sigma``) found
  code +2 at tt and ff_hot and +2 at ss_cold, where the trimmed_trip bench on
  the whole circuit (``make trimmed-trip``, extracted array, other blocks
  schematic) found 0, 0 and +1. Untrimmed, the whole circuit's trips at tt lie
  0.075 LSB (POR) and 0.125 LSB (BOR) below the transitions into codes 137
  and 155 (``make trim-drift``, its tt run), while the model's lie 0.203 and
  0.234 LSB below. Before the preamplifier loads were segmented, the two
  agreed within 0.056 LSB at every corner.

Cause
  Not found. What was run: the model carries the comparator offset of the
  segmented loads (-0.127 mV at tt from cmp_offset, against -0.010 mV
  before), which moves its trips by 0.035 LSB, not the 0.15 LSB by which the
  circuit's trips moved. The strobe kick leaves at most 0.035 mV on a
  floating top node after a whole strobe cycle, and only with the
  preamplifier driven to one side (``make strobe-kick``; a copy of the tt
  deck at reltol 1e-6 gave the same 0.035 mV), so it cannot add 0.37 mV at
  the top node near the trip. Not yet run: a whole-circuit trip search with
  the lumped capacitance put back on the pre nodes, and the model's block
  runs of the sampling gain and the top-node offset with the comparator's
  dynamic input load.

Fix
  None yet. The model's trimmed spread is taken about its own nominal
  trips, so its 3-sigma figures stand, but its codes are not the circuit's.
  The miss is listed in ``signoff/pending``.

Seen since
  With a 140 fF capacitor on each pre node and the comparator and bias
  extracted from their layouts, the trimmed_trip bench of the CI run finds
  codes +2, +2 and +1 at tt, ss_cold and ff_hot, where the schematic
  comparator without the capacitors gave 0, +1 and 0. The codes moved
  towards the model's +2 once the pre nodes carried capacitance again, which
  points at the light pre nodes. The model's records and the trip-level
  search have not been made again on this revision.

Resolved
  On the revision that drew the divider and the mux, with every analog block
  but the plate drivers extracted and a 140 fF capacitor on each pre node,
  ``make trip-levels`` put the whole circuit's untrimmed trips 0.22 to
  0.33 LSB below the transitions, within one search step of the revision
  before the trim, and ``make trip-sigma`` put the model's nominal trips
  0.009 to 0.056 LSB above them, inside the 0.05 LSB bracket of the
  transistor search. The model's search without mismatch found +2, +2 and
  +2 at tt, ss_cold and ff_hot, where ``make trimmed-trip`` found +2, +2 and
  +1, so every corner agrees within one code and the pending row is closed.
  The circuit's trips rose by 0.15 LSB when the loads were segmented and
  fell by the same amount when the pre nodes took their capacitors, while
  the model's stayed put, so the light pre nodes were the cause. The path
  from the pre nodes to the code was not isolated further. Of the two cases
  listed above, the first is the drawn comparator itself, whose pre nodes
  carry the capacitance again; the second, the model's block runs with the
  comparator's dynamic input load, was not run, since the gap it was meant
  to explain is gone.

