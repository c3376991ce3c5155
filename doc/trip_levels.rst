===========
Trip levels
===========

The reset monitor decides on cell codes, so Soft_rst trips where the converter
steps into a threshold code. With POR 800 mV and BOR 910 mV the threshold codes
are 137 and 155, whose ideal transitions lie at 802.73 mV and 908.20 mV at the
``vcell`` pin, 0.47 LSB above and 0.31 LSB below the programmed values. The
trip voltages below are those transitions, measured on the whole circuit at
each locked corner, and their errors include this threshold rounding. One LSB
is 5.859 mV at the pin. The specification allows 3 LSB with mismatch. The goal
without mismatch is 1.5 LSB at the worst corner, which leaves the rest for the
mismatch terms (0.95 LSB at 3 sigma in the ilitrip architecture, section 6,
Budgets).

1. Search
=========

The whole circuit runs in test mode on the cell channel with the straps at
POR 5 and BOR 1, and with the bench sources of the whole-circuit benches
(``vref`` and ``vcm`` through 100 Ohm, the cell through 10 Ohm, the clock
through 1 kOhm with 20 ns edges). Each run holds one cell level for the POR
search from the start and reads conversion 1. The cell then steps to a level
for the BOR search 200 us after the sampling of conversion 1, and conversion 3
is read. Conversion 2 must give the same code as conversion 3, and the cell
voltage at the pin during sampling must lie within 0.1 mV of the level asked
for.

A search keeps the highest level read below the threshold code and the lowest
level read at or above it. It starts at the ideal centre of the threshold code.
While the bracket is wider than 1 LSB, the next level is placed from the code
just read, so an offset of several LSB costs one run more. The bracket is then
halved until it is 0.05 LSB wide, and the trip voltage is its midpoint, within
0.025 LSB. The POR and BOR searches share each run. A corner stops after at
most 8 runs of 3.52 ms, which take 56 to 101 s each on one thread, and the
three corners run as three processes. A code that falls as the level rises, a
change of the simulated cells during a search, a run whose operating point was
found by source stepping, or a bracket that is still open after 8 runs fails
the corner. ngspice keeps the gmin of source stepping on every node through the
transient, which drains the floating DAC nodes, as the failure note "Source
stepping leaves a leak on every node" records.

The bracket ends at tt were run again in scratch copies of their decks with
reltol 1e-4 and a 0.5 us maximum step, against 1e-3 and 2 us in the search.
All four codes were unchanged, so the figures do not follow the time step at
this resolution.

The search is run by ``make trip-levels``, which calls ``python3
python/trip_levels.py search --config runs/trip_levels.toml --corners
tt,ss_cold,ff_hot --jobs 3``. Each run is ``signoff sim runs/trip_levels.toml
trip_levels --corner C --at por_level=V --at bor_level=V``, and the records of
every run are written to ``build/trip_levels/``.

2. Results
==========

The table gives the trip voltages at trim code 0 with every analog block but
the plate drivers extracted from its layout by Magic (capacitance only): the
divider, the mux, the array, the comparator with its 140 fF pre-node
capacitors, and the bias. The plate drivers, the trim decode and the interface
cells are schematics of kit cells with junction areas, and no mismatch is
applied. The figures come from one run of ``make trip-levels`` on the
revision that drew the divider and the mux, with the other records of that
revision running beside it on the machine's eight cores.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 14 12 10 12

   * - Corner
     - POR trip (mV)
     - Error (LSB)
     - BOR trip (mV)
     - Error (LSB)
     - Runs
     - Time (s)
   * - tt
     - 801.42
     - +0.242
     - 906.59
     - -0.582
     - 6
     - 840
   * - ss_cold
     - 801.42
     - +0.242
     - 906.59
     - -0.582
     - 6
     - 881
   * - ff_hot
     - 801.12
     - +0.192
     - 906.30
     - -0.632
     - 7
     - 937

The worst error is -0.632 LSB, at the BOR threshold at ff_hot. Against the
ideal transitions the converter trips 0.22 to 0.28 LSB low at tt and ss_cold
and 0.28 to 0.33 LSB low at ff_hot. In every run conversion 2 gave the same
code as conversion 3.

On the revision that added the offset trim, with the comparator a schematic
whose loads were cut into 200 segments and whose pre nodes carried no
capacitor of their own, the same search gave the figures below. That
revision's array was drawn and extracted, and every other block was its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 14 12 10 12

   * - Corner
     - POR trip (mV)
     - Error (LSB)
     - BOR trip (mV)
     - Error (LSB)
     - Runs
     - Time (s)
   * - tt
     - 802.29
     - +0.392
     - 907.47
     - -0.432
     - 6
     - 631
   * - ss_cold
     - 802.00
     - +0.342
     - 907.47
     - -0.432
     - 6
     - 720
   * - ff_hot
     - 802.29
     - +0.392
     - 907.47
     - -0.432
     - 6
     - 660

Those trips lay 0.075 to 0.125 LSB below the ideal transitions, 0.15 LSB
above the other runs of this record. With the pre-node capacitors in place
the trips fall back to within one search step of the revision before the
trim, so the light pre nodes moved the trips and the drawn chain does not.

Before the trim, with each preamplifier load one long resistor, the same
search on the same drawn array gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 14 12 10 12

   * - Corner
     - POR trip (mV)
     - Error (LSB)
     - BOR trip (mV)
     - Error (LSB)
     - Runs
     - Time (s)
   * - tt
     - 801.42
     - +0.242
     - 906.59
     - -0.582
     - 6
     - 376
   * - ss_cold
     - 801.42
     - +0.242
     - 906.88
     - -0.532
     - 6
     - 417
   * - ff_hot
     - 801.42
     - +0.242
     - 906.59
     - -0.582
     - 6
     - 389

The worst error is -0.582 LSB, at the BOR threshold at tt and ff_hot. Against
the ideal transitions the converter trips 0.22 LSB low at POR and 0.23 to
0.28 LSB low at BOR. In every run conversion 2 gave the same code as
conversion 3. The same search at the crossing corner ff_hot_lowvdd (ff, 1.62 V,
85 C, ``python3 python/trip_levels.py search --corners ff_hot_lowvdd --jobs 1``)
gave POR 801.12 mV (+0.192 LSB) and BOR 906.59 mV (-0.582 LSB) on the same
array.

The same command was run once before the drawn array entered the sign-off
configuration, on the schematic of cap_dac with its estimated wire loads and a
transmission gate resetting lsb. Its figures are given below for comparison.
That run came before the check on source stepping, and only the log of its
last run at each corner was kept, which shows none.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 14 12 10 12

   * - Corner
     - POR trip (mV)
     - Error (LSB)
     - BOR trip (mV)
     - Error (LSB)
     - Runs
     - Time (s)
   * - tt
     - 802.29
     - +0.392
     - 907.47
     - -0.432
     - 6
     - 493
   * - ss_cold
     - 802.00
     - +0.342
     - 907.18
     - -0.482
     - 6
     - 524
   * - ff_hot
     - 802.29
     - +0.392
     - 907.47
     - -0.432
     - 6
     - 515

All three runs meet the 1.5 LSB goal at every corner. Mismatch is not
simulated here; the trip error over mismatch comes from the real-number model
(``make trip-sigma``) and, trimmed, from ten whole-circuit samples
(``make trim-mismatch``), both given in the datasheet.
