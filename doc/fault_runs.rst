===================
Recorded fault runs
===================

The whole-circuit benches co-simulate the controller, which ngspice loads from
``$ROOT/build/cosim/ilitrip_cosim.so``. In a fault run, signoff applies the
patch to a copy of the tree, sets ``$ROOT`` to that copy and simulates in run
folders outside it, so the library comes from the copy's own build folder. A
fault aimed at a whole-circuit row takes minutes at each corner, so in CI the
planted faults are aimed at short benches, and the run below is made outside CI.

1. Divider ratio against trip_3lsb
==================================

1.1 Configuration
-----------------

``runs/divider_fault_trip.toml`` includes the locked rows and lists the trip
bench alone, with one fault that applies ``tests/faults/divider_ratio.patch``
(two units above the tap and four below, a gain of 0.667) and must fail
``spec:trip_3lsb``. Before it judges a fault, signoff runs the fault's check on
the clean tree, and with every bench of ``signoff/ilitrip.toml`` that would be
the whole specification at every corner. Here the other locked rows fail for
want of a bench in the clean and the planted run alike, and only trip_3lsb is
judged. Every block is simulated from its schematic, cap_dac included. The
command, from the root of the tree, is::

    signoff run runs/divider_fault_trip.toml --only spec,faults -j 1

The clean trip runs took 937 s and the planted ones 847 s, one corner at a
time on one thread.

1.2 Result
----------

The verdict lines were these:

.. code-block:: text

    FAIL  spec         1 of 13 items passed, 937 s
    FAIL  faults       0 of 1 items passed, 847 s
            fail divider_ratio_trip: no item of spec:trip_3lsb went from pass to fail
            (error trip_3lsb: 3 of 3 runs gave no value: at tt, the post of bench trip
            printed: error: soft_rst_n 1 at 2.633 ms, expected 0 (cell 782.4 mV); ...)
    SIGNOFF FAIL divider_fault_trip (not signed off): 0 passed; failed: spec, faults; ...

The spec line counts trip_3lsb as its one passed item. The patched copy loaded
the controller and converted at every corner. The table gives the codes at each
cell level, which were the same at tt, ss_cold and ff_hot.

========== ========== ============
Cell level Clean code Patched code
========== ========== ============
782.4 mV   133        148
817.6 mV   139        155
927.6 mV   158        175
892.4 mV   152        169
========== ========== ============

The trip post found no wrong Soft_rst event in the clean runs and seven in each
planted run, where Soft_rst was released with the cell at 782.4 mV and never
asserted again.

The fault is nonetheless not counted as caught. The trip post prints each wrong
event on a line that begins with ``error:``, and signoff reads such a line from
a post as a broken run, so the three planted runs gave no value and the row was
voided instead of failed. The same holds for the function bench, whose post
writes its wrong events in the same form.

1.3 With the wrong events printed as misses
-------------------------------------------

The same command was run once more from a copy of the tree in which the
post's lines for wrong events begin with ``miss:`` in place of ``error:``. The
copy was taken after the reset pfet of the lsb node had left the schematic of
cap_dac, so the circuit also differs from the first run in that switch. Its
verdict lines were these:

.. code-block:: text

    FAIL  spec         1 of 13 items passed, 924 s
    PASS  faults       1 of 1 items passed, 849 s
    SIGNOFF FAIL divider_fault_trip (not signed off): 1 passed; failed: spec; ...

The fault was caught by trip_3lsb with 7 wrong events at each corner, against
at most 0. ``python/bench_post.py`` now prints its wrong events as ``miss:``
lines in the trip, function and volume checks, so this is the result that the
tree gives. The run of section 1.3 was not repeated after that change.
