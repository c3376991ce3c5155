================
Crossing corners
================

The locked corners pair slow process with cold and low supply, and fast process
with heat and high supply. The specification's ranges (1.62 to 1.98 V, -20 to
85 C) also allow the crossings of these, in which a block can meet a worse
combination than at either locked extreme. Each block's shortest bench was run
once at three such crossings, outside CI. The corners are added to the sign-off
configuration by ``runs/crossings.toml``, which CI does not run.

1. Corners
==========

The crossing corners are listed below. Each keeps the locked parameters,
``vref`` and ``vcm`` at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 16 20

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_lowvdd
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_lowrc
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_highrc
     - ff
     - 1.98
     - 85
     - high

2. Benches
==========

Each block is exercised by the shortest bench of the sign-off configuration
that drives it, as the table shows. cap_dac also runs hold_droop, because
dac_steps reads each code 26.7 us after it is set and cannot see charge that
the floating nodes lose over a conversion, which heat and fast process stress
most.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Block
     - Bench
     - Circuit and stimulus
   * - divider, input_mux
     - divider
     - divider and mux on the cell channel, DC sweep of the cell from 0.70 to
       1.00 V, then the sampling kick of a 1.1 pF array in both directions
   * - cap_dac, plate_driver
     - dac_steps
     - array with its plate drivers, codes 0, 7, 8, 127, 128 and 255
   * - cap_dac, plate_driver
     - hold_droop
     - array with its plate drivers, code 127 held for one conversion
   * - comparator
     - cmp_offset
     - comparator on its bias, binary search of the trip, no mismatch
   * - bias
     - cmp_noise
     - bias and preamplifier, operating point, gain and ``.noise``

3. Results
==========

The table holds every figure that the benches print as a result, from one run of
``make crossings``, which calls ``signoff sim runs/crossings.toml BENCH --corner
ff_hot_lowvdd,ss_cold_lowrc,ff_hot_highrc -j 3 --samples 0`` for each bench,
on the revision that drew the divider and the mux. The divider, the mux, the
array, the comparator and the bias are their drawn layouts, extracted by
Magic (capacitance only), and the plate drivers and interface cells are
schematics of kit cells with junction areas. Raw node voltages and times that the benches
print on the way to these figures are left out. A limit is a row of the
specification, a row of the project's own sign-off configuration, or, where a
figure has no row, a budget of the ilitrip architecture (section 2, Blocks, or
section 6, Budgets).

.. list-table::
   :header-rows: 1
   :widths: 12 20 22 12 12 12 10

   * - Bench
     - Figure
     - Limit
     - ff_hot_lowvdd
     - ss_cold_lowrc
     - ff_hot_highrc
     - Result
   * - divider
     - gain error, worst over 0.70 to 1.00 V (LSB)
     - at most 0.75, project row divider_gain
     - 0.00037
     - 0.00040
     - 0.00084
     - met
   * - divider
     - gain error at POR 800 mV (LSB)
     - none
     - 0.00031
     - 0.00033
     - 0.00072
     -
   * - divider
     - gain error at BOR 910 mV (LSB)
     - none
     - 0.00023
     - 0.00027
     - 0.00060
     -
   * - divider
     - tap kick (mV)
     - none
     - 173.8
     - 167.8
     - 175.5
     -
   * - divider
     - recovery to 0.01 LSB (us)
     - at most 200, budget
     - 31.7
     - 30.5
     - 42.7
     - met
   * - divider
     - residual at 200 us (LSB)
     - at most 0.01, budget
     - 0
     - 0
     - 0
     - met
   * - dac_steps
     - boundary step error (LSB)
     - at most 0.5, specification row dac_boundary_steps
     - 0.0988
     - 0.1006
     - 0.0758
     - met
   * - dac_steps
     - step 7 to 8 (LSB)
     - none
     - 1.0791
     - 1.0809
     - 1.0615
     -
   * - dac_steps
     - step 127 to 128 (LSB)
     - none
     - 1.0988
     - 1.1006
     - 1.0758
     -
   * - dac_steps
     - endpoint LSB at the top node (mV)
     - none
     - 3.2981
     - 3.2979
     - 3.3295
     -
   * - dac_steps
     - lsb node peak (V)
     - none
     - 1.7385
     - 1.7272
     - 1.7413
     -
   * - dac_steps
     - lsb to fixed nodes, extracted (fF)
     - under 12, budget
     - 3.27
     - 3.27
     - 3.27
     - met
   * - dac_steps
     - lsb to top beside the bridge, extracted (fF)
     - under 1, budget
     - 0.0003
     - 0.0003
     - 0.0003
     - met
   * - hold_droop
     - droop over one conversion (LSB)
     - at most 0.1, project row hold_droop
     - 0.0656
     - 0.0581
     - 0.0469
     - met
   * - hold_droop
     - lsb node share (LSB)
     - none
     - 0.0371
     - 0.0317
     - 0.0276
     -
   * - hold_droop
     - top node share (LSB)
     - none
     - 0.0285
     - 0.0263
     - 0.0194
     -
   * - cmp_offset
     - offset without mismatch (mV)
     - none (the sigma row needs samples)
     - -0.068
     - -0.049
     - -0.107
     -
   * - cmp_offset
     - decision time (ns)
     - at most 1000, budget
     - 0.87
     - 5.02
     - 0.57
     - met
   * - cmp_offset, cmp_noise
     - preamplifier gain
     - at least 10, budget
     - 10.78
     - 12.87
     - 14.05
     - met
   * - cmp_noise
     - input-referred noise, estimate from ``.noise`` (uV)
     - at most 300, specification stretch row cmp_noise
     - 154.3
     - 130.6
     - 131.3
     - met

The two extracted capacitances come from the layout and are the same at every
corner. Every bench ran to the end at every corner, and no row was missed.
Against the earlier run of this record (the comparator a schematic with
segmented loads and no pre-node capacitors, the divider and the mux
schematics), the noise fell by 18 to 22 %, since each pre-node capacitor
narrows the preamplifier's noise bandwidth, and the decision time grew by
about a third, still three orders of magnitude inside its budget. The
divider, dac_steps and hold_droop figures moved by at most 0.003 LSB, and
the preamplifier gain not at all.

4. Hold droop at ff_hot_lowvdd
==============================

The first ``make crossings`` run, on the drawn array as it stood with a
transmission gate resetting lsb to ``vcm``, missed the hold_droop row at
ff_hot_lowvdd. It read 1.766 LSB against 0.1 LSB, with 0.059 LSB at
ss_cold_lowrc and 0.047 LSB at ff_hot_highrc. The lsb node fell by 194 mV and
the top node by 5.7 mV while code 127 was held. The schematic array with its
estimated wire loads read 1.773 LSB at the same corner, and 0.028 to 0.065 LSB
at the three locked corners.

With the three LSB-side plates at ``vref``, lsb rests near 1.67 V, above the
1.62 V supply. The reset pfet then has its lsb terminal above its gate
(``sample_top_b`` at ``vdd``) and above its n-well, so it conducts in weak
inversion with a forward-biased junction, and at fast process and 85 C this
drains the floating node. At 1.98 V the gate is 0.3 V above lsb and the device
stays off, and at -20 C its leakage is negligible, so neither locked corner
shows the case. Scratch copies of the ff_hot_lowvdd deck on the schematic array
separate the two paths, as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - lsb reset pfet
     - Droop (LSB)
   * - as in the schematic, gate and n-well at ``vdd``
     - 1.773
   * - n-well at 1.98 V, gate at ``vdd``
     - 1.412
   * - gate at 1.98 V, n-well at ``vdd``
     - 0.147
   * - removed, lsb reset by its nfet alone
     - 0.070

The channel carries most of the leakage and the junction the rest. The fix is
the last case, which leaves no device on lsb that a gate at ``vdd`` can turn
on. The nfet keeps 0.72 V of gate drive to ``vcm`` at 1.62 V. In a copy of the
tree with the pfet removed from the schematic, the hold_droop figure was 0.029
to 0.070 LSB and the boundary step error 0.118 to 0.162 LSB over the three
locked and the three crossing corners. The change is now in the
schematic and the drawn array, and the failure note "LSB node leaks through
its reset pfet above vdd" records it. The table of section 3 is the run after
the change. The project's row hold_droop_low_supply (at most 0.1 LSB at ff_hot
with the supply at 1.62 V) keeps the case in CI.

Before the change, the whole circuit still met its rows at ff_hot_lowvdd
(``signoff sim runs/crossings.toml dc_levels --corner ff_hot_lowvdd`` and
``trip``, schematic array). The dc_levels figure was 0.995 LSB against 2 LSB,
but three of the eight code centres read one code high (cell 1151.4 mV as 197,
cell 1397.5 mV as 239, potentiometer 51.0 mV as 15), so the leak cost more than
half an LSB at codes whose last trials lift lsb near the supply. That run found
its operating point by gmin stepping, so the leak of source stepping described
in the failure note "Source stepping leaves a leak on every node" does not
enter it. The trip bench gave no error. After the change, on the extracted array, the
same two runs at ff_hot_lowvdd gave 0.135 LSB with every code centre right, and no trip error.
The trip-level search of the Trip levels document, run at this corner on the
same array, puts POR at 801.12 mV (+0.19 LSB) and BOR at 906.59 mV
(-0.58 LSB).

5. Preamplifier gain at ff_hot_lowvdd
=====================================

The preamplifier gain is lowest at ff_hot_lowvdd, 10.78 against the budget of
10, while the locked corners read 13.2 (ss_cold) to 13.8 (ff_hot). The gain is
gm/ID times the load drop, and the load drop is the bias current through a load
of the same poly as the bias reference, so it follows ``vdd`` less the VGS of
the bias diode. The operating points of the cmp_noise deck give a load drop of
0.703 V at ff_hot and 0.536 V at ff_hot_lowvdd, a ratio of 0.76 against a
gain ratio of 0.78. At ss_cold_lowrc the drop is lower still (0.471 V), but
gm/ID at -20 C is larger. The crossing of low supply and heat is therefore the
gain's worst case, not ss_cold as the budget assumes. The margin is 8 %. It is
not a miss. The project's row preamp_gain (at least 10, at every locked corner
with the supply at 1.62 and 1.98 V) keeps the case in CI.
