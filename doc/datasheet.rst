==================================
ilitrip cell-voltage supervisor IP
==================================

ilitrip watches a zinc-air cell (0.7 to 1.4 V) and a volume potentiometer
with one 8-bit SAR converter on SKY130, and raises the SoC's power-on and
brown-out reset from the cell codes. Each end of conversion toggles the input
mux, so one converter and one comparator serve both channels. The cell enters
through a res_high_po divider of gain 0.6, so its full scale is 1.5 V and
1 LSB is 5.86 mV at the ``vcell`` pin. The potentiometer is biased from
``vref`` on the board and enters directly, so its codes are ratiometric. The
converter is a bridge-split charge-redistribution DAC (16 8 4 2 1 units and a
dummy on the MSB side, a 1-unit bridge, 4 2 1 units on the LSB side) with a
resistively loaded preamplifier and a StrongARM latch. A SystemVerilog
controller runs the conversion, the threshold compare, the debounce and the
test mode.

Every figure below names the run that made it and its source: the schematic,
the extracted layouts of the divider, the mux, the capacitor array (cap_dac),
the comparator and its bias with the plate drivers, the trim decode and the
interface cells as schematics of kit cells, the routed controller, or the
real-number model with block parameters. Unless stated, the three corners are those of the sign-off
configuration: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C). Minimum and maximum are over these
corners, and typical is tt.

1. Operating conditions
=======================

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply ``vdd``
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock ``clk``, high phase 40 to 60 % of the period
     -
     - 15
     -
     - kHz
   * - Reference ``vref`` and common mode ``vcm``, each through 100 Ohm
     -
     - 0.9
     -
     - V
   * - Cell at ``vcell``, through 10 Ohm
     - 0
     -
     - 1.5
     - V
   * - Potentiometer at ``vpot``, 200 kOhm track on ``vref``
     - 0
     -
     - ``vref``
     - V

2. Pins
=======

The IP's pins are listed below. The straps and the trim are read at every end
of conversion, so a change never lands inside a conversion.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``vcell``
     - analog in
     - cell, through the on-chip divider (3 MOhm, 0.47 uA at 1.4 V)
   * - ``vpot``
     - analog in
     - potentiometer wiper, 0 to ``vref``
   * - ``vref``, ``vcm``
     - analog in
     - reference and common mode, 0.9 V each
   * - ``clk``
     - in
     - 15 kHz clock, both edges used
   * - ``rst_n``
     - in
     - power-good of ``vdd``, active low, asserted asynchronously and released
       through a two-stage synchroniser; it also gates ``soft_rst_n`` directly
   * - ``test``, ``test_ch``
     - in
     - test mode, and the channel it holds (0 cell, 1 potentiometer)
   * - ``por_sel[3:0]``
     - in
     - POR threshold, 700 mV + 20 mV x ``por_sel``
   * - ``bor_sel[1:0]``
     - in
     - BOR threshold, 880 mV + 30 mV x ``bor_sel``
   * - ``debounce[4:0]``
     - in
     - N - 1, where N (1 to 32) is the number of consecutive cell codes that
       confirm a change of Soft_rst
   * - ``trim[4:0]``
     - in
     - comparator offset trim from the fuses, sign and magnitude (``trim[4]``
       the sign, 1 negative), -15 to +15 steps; a positive code moves every
       code transition up. Registered at each end of conversion with the
       straps, 0 from reset. Section 6 gives the step and the wafer-sort
       procedure
   * - ``soft_rst_n``
     - out
     - Soft_rst, active low; 0 holds the SoC in reset
   * - ``cnt_en``
     - out
     - 1 while a debounce count runs
   * - ``eoc``
     - out
     - one clock cycle at the end of each conversion
   * - ``vc_bat_mux``
     - out
     - channel of the latest code (0 cell, 1 potentiometer)
   * - ``out[7:0]``
     - out
     - normal mode: latest potentiometer code; test mode: every code
   * - ``data_en``
     - out
     - one-cycle pulse at the seventh rising edge after ``out`` is loaded

3. Operation
============

3.1 Conversion
--------------

A conversion takes twelve clock cycles (800 us at 15 kHz), so the converter
makes 1250 codes per second and each channel is converted every 1.6 ms in
normal mode. The cycle plan is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0 to 2
     - ``sample`` and ``sample_top`` on: MSB-side bottom plates at the input,
       LSB-side plates at ``vss``, both top nodes at ``vcm``
     - cycle 2: ``sample_top`` off, so the top charge is taken first
   * - 2
     - comparator bias (``cmp_en``) on, held through the last bit
     -
   * - 3
     - ``sample`` off, trial code 1000 0000 through break-before-make drivers
     - strobe bit 7
   * - 4 to 10
     - keep or drop the previous trial bit, try the next
     - strobe bits 6 to 0
   * - 11
     - ``eoc`` high, ``out`` and ``vc_bat_mux`` loaded, mux toggled in normal
       mode
     -

The code is floor(256 x vin / ``vref``), where vin is 0.6 x ``vcell`` on the
cell channel and ``vpot`` on the potentiometer channel. A cell above 1.5 V
reads 255, and 0 V reads 0.

The plot below is the normal-mode run of ``make run`` (function bench, tt),
made before the array was drawn, with the schematic array. The cell steps
through POR and BOR, Soft_rst is released after two cell codes above 800 mV
and asserted after two codes below 910 mV once armed, and the potentiometer
reads code 153 at 0.54 V.

.. image:: function_tt.png

3.2 Reset monitor
-----------------

Only cell codes count. The first end of conversion after ``rst_n`` only loads
the straps. Soft_rst is asserted (``soft_rst_n`` = 0) from ``rst_n`` until N
consecutive cell codes reach the release code, and is asserted again after N
consecutive codes below the assert code of the table. Once released, N consecutive codes at
or above the BOR code set ``armed``, which only ``rst_n`` clears. The
thresholds of each state are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - State
     - Release at or above
     - Assert below
   * - not armed
     - POR code
     - POR code - 1
   * - armed
     - max(POR code, BOR code + 1)
     - BOR code

A code on the other side of the active threshold clears the count. Each edge
has at least one code of hysteresis, so Soft_rst cannot cycle at a steady cell
voltage. The threshold codes are round(V x 256 / 1500 mV), as listed below
with the ideal transition into each code at the pin.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 20 16 16 12 20

   * - ``por_sel``
     - POR (mV)
     - Code
     - Transition (mV)
     - ``por_sel``
     - POR (mV)
     - Code
     - Transition (mV)
   * - 0
     - 700
     - 119
     - 697.27
     - 8
     - 860
     - 147
     - 861.33
   * - 1
     - 720
     - 123
     - 720.70
     - 9
     - 880
     - 150
     - 878.91
   * - 2
     - 740
     - 126
     - 738.28
     - 10
     - 900
     - 154
     - 902.34
   * - 3
     - 760
     - 130
     - 761.72
     - 11
     - 920
     - 157
     - 919.92
   * - 4
     - 780
     - 133
     - 779.30
     - 12
     - 940
     - 160
     - 937.50
   * - 5
     - 800
     - 137
     - 802.73
     - 13
     - 960
     - 164
     - 960.94
   * - 6
     - 820
     - 140
     - 820.31
     - 14
     - 980
     - 167
     - 978.52
   * - 7
     - 840
     - 143
     - 837.89
     - 15
     - 1000
     - 171
     - 1001.95

The BOR settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - ``bor_sel``
     - BOR (mV)
     - Code
     - Transition (mV)
   * - 0
     - 880
     - 150
     - 878.91
   * - 1
     - 910
     - 155
     - 908.20
   * - 2
     - 940
     - 160
     - 937.50
   * - 3
     - 970
     - 166
     - 972.66

In normal mode a change of Soft_rst comes at the end of conversion of the Nth
confirming cell code, so a cell step is answered within N x 1.6 ms plus one
conversion.

3.3 Test mode
-------------

With ``test`` high the mux holds the channel that ``test_ch`` selects, the
debounce count is 2 whatever ``debounce`` holds, and every code appears on
``out`` with its ``data_en`` pulse. Entering or leaving test mode clears the
counts and takes effect at the next end of conversion. While the potentiometer
is held, the monitor keeps its state.

4. Electrical characteristics
=============================

The table gives each figure at the three corners. The runs are listed under
the table.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Resolution
     -
     - 8
     -
     - bit
     -
   * - Cell full scale (1 LSB = 5.859 mV)
     -
     - 1.5
     -
     - V
     -
   * - Code error at eight DC levels, both channels, before trim
     - 0.135
     - 0.136
     - 0.136
     - LSB
     - extracted analog blocks, [1]
   * - DNL, largest magnitude, cell channel
     - 0.13
     - 0.16
     - 0.16
     - LSB
     - model, [4]
   * - INL after an endpoint fit, largest magnitude
     - 0.08
     - 0.09
     - 0.11
     - LSB
     - model, [4]
   * - Offset, transition into code 1 from 1 LSB
     - -0.09
     - -0.06
     - -0.06
     - LSB
     - model, [4]
   * - Gain error over codes 1 to 255
     - -0.34
     - -0.28
     - -0.25
     - LSB
     - model, [4]
   * - SNDR, 120 Hz, 1.4 V p-p about 0.75 V at the cell pin
     - 49.18
     - 49.33
     - 49.39
     - dB
     - model, [2]
   * - Model against transistors at the eight DC levels, code difference
     - 0
     - 0
     - 0
     - LSB
     - model and extracted blocks, [3]
   * - DAC step error at the bridge and MSB boundaries
     - 0.075
     - 0.087
     - 0.102
     - LSB
     - extracted array, [1]
   * - Hold droop over one conversion at code 127
     - 0.028
     - 0.028
     - 0.063
     - LSB
     - extracted array, [1]
   * - Hold droop at ff, 85 C, 1.62 V
     -
     -
     - 0.066
     - LSB
     - extracted array, [1]
   * - Comparator offset, sigma of 30 fixed-seed samples at tt
     -
     - 0.66
     -
     - mV
     - extracted comparator and bias, [1]
   * - Comparator noise, rms, estimate from ``.noise``
     - 125
     - 129
     - 138
     - uV
     - extracted comparator and bias, [1]
   * - Preamplifier gain at the corner's supply
     - 13.2
     - 13.7
     - 13.8
     -
     - extracted comparator and bias, [1]
   * - Preamplifier gain at 1.62 V
     - 10.8
     - 12.0
     - 13.2
     -
     - extracted comparator and bias, [1]
   * - Trim step at the comparator input, smallest of codes -15 to +15
     - 0.277
     - 0.324
     - 0.381
     - mV
     - extracted comparator and bias, [1]
   * - Trim step at the comparator input, largest of codes -15 to +15
     - 0.326
     - 0.385
     - 0.457
     - mV
     - extracted comparator and bias, [1]
   * - Trim range from code 0 to +15 or -15, smaller way
     - 4.48
     - 5.28
     - 6.27
     - mV
     - extracted comparator and bias, [1]
   * - Pre nodes above ``vdd`` over a strobe cycle, input driven 300 mV
     - 104
     - 148
     - 202
     - mV
     - extracted comparator and bias, [1]
   * - Divider and mux gain error, 700 to 1000 mV
     - 0.0005
     - 0.0006
     - 0.0006
     - LSB
     - extracted divider and mux, [1]
   * - Divider gain sigma over 30 seeds, tt
     -
     - 0.022
     -
     - %
     - extracted divider and mux, [6]
   * - Power at 1.8 V, cell at 1.4 V
     -
     - 1.57
     -
     - uW
     - extracted blocks and routed controller, [1]
   * - Divider area
     -
     - 11656
     -
     - um2
     - layout, [1]
   * - Mux area
     -
     - 37.4
     -
     - um2
     - layout, [1]
   * - Array area
     -
     - 6075
     -
     - um2
     - layout, [5]
   * - Comparator area
     -
     - 21011
     -
     - um2
     - layout, [1]
   * - Bias area
     -
     - 5593
     -
     - um2
     - layout, [1]

The runs are the following.

1. ``signoff run`` on ``signoff/ilitrip.toml``, ``signoff/comparator.toml``,
   ``signoff/divider.toml`` and ``signoff/cap_dac.toml`` in ``.ci/run`` on a
   clean clone, each ending in SIGNOFF PASS. The divider, the mux, the array,
   the comparator and the bias are extracted from their layouts in every
   bench.
2. The model_sndr bench of the same run at each corner: block runs through
   the extracted blocks and the schematics give the model its parameters,
   then 4096 codes.
3. The model_vs_transistor bench of the same run at each corner.
4. ``make transfer``: the model at each corner's parameters on a stepped ramp
   of 32 levels per LSB, comparator noise off, so offset, gain and DNL are
   read to 1/32 LSB, on the revision that drew the divider and the mux, with
   every block run on the extracted blocks.
5. ``signoff run signoff/cap_dac.toml``.
6. ``make mismatch`` (the mismatch record).

Run [1] printed the figures below without a row of their own. The offsets
without mismatch and the decision times come from ``signoff sim
signoff/ilitrip.toml cmp_offset --corner tt,ss_cold,ff_hot --samples 0`` on
the same revision, one run at each corner, on the extracted comparator and
bias.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Preamplifier gain at the corner's supply (cmp_noise bench)
     - 13.7
     - 13.2
     - 13.8
   * - DAC step 7 to 8, in LSB of the endpoint fit (dac_steps, extracted)
     - 1.070
     - 1.060
     - 1.083
   * - DAC step 127 to 128, in LSB of the endpoint fit (dac_steps, extracted)
     - 1.087
     - 1.075
     - 1.102
   * - Comparator offset without mismatch (cmp_offset)
     - -0.088 mV
     - -0.068 mV
     - -0.068 mV
   * - Comparator decision time (cmp_offset, no mismatch)
     - 0.93 ns
     - 5.3 ns
     - 0.56 ns

The circuit has no feedback amplifier, and its only bias is fed from a
resistor, so no stability or start-up run applies.

5. Trip voltages
================

A trip lies where the converter steps into the threshold code, so the
threshold rounding of section 3.2 is part of the trip error. The table gives
the trips at POR 800 mV and BOR 910 mV from three sources: the whole circuit
on transistors with every analog block but the plate drivers extracted and no
mismatch (``make trip-levels``, a binary search to 0.025 LSB), the model at
each corner's block parameters, and the model over 200 fixed-seed mismatch
samples (``make trip-sigma``), all on the revision that drew the divider and
the mux. The mismatch draws take each unit capacitor's sigma from the kit's
MIM model (0.11 %), each divider unit's from the kit's res_high_po model
(0.070 %), and the comparator offset sigma from 30 cmp_offset samples of the
extracted comparator at tt (0.661 mV). The model's noise is off in these
searches.

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 14 16 14 20

   * - Corner
     - Trip
     - Transistors (mV)
     - Error (LSB)
     - Model (mV)
     - Error (LSB)
     - Model, mean +- 3 sigma (LSB)
   * - tt
     - POR
     - 801.42
     - +0.24
     - 801.54
     - +0.26
     - +0.27 +- 0.62, 0.89 at worst
   * - tt
     - BOR
     - 906.59
     - -0.58
     - 906.74
     - -0.56
     - -0.54 +- 0.62, 1.15 at worst
   * - ss_cold
     - POR
     - 801.42
     - +0.24
     - 801.64
     - +0.28
     - +0.30 +- 0.62, 0.91 at worst
   * - ss_cold
     - BOR
     - 906.59
     - -0.58
     - 906.92
     - -0.53
     - -0.51 +- 0.62, 1.12 at worst
   * - ff_hot
     - POR
     - 801.12
     - +0.19
     - 801.18
     - +0.20
     - +0.22 +- 0.62, 0.84 at worst
   * - ff_hot
     - BOR
     - 906.30
     - -0.63
     - 906.46
     - -0.60
     - -0.59 +- 0.62, 1.21 at worst

These are untrimmed (trim code 0). The model's nominal trips lie 0.05 to
0.33 mV (0.009 to 0.056 LSB) above the transistor search, whose own bracket
is 0.05 LSB wide, so the two agree within the search's resolution at every
corner. The 3-sigma figures are the model's alone, since the transistor
search has no mismatch. The worst trip error at 3 sigma is 1.21 LSB at BOR
and ff_hot, against the specification's 3 LSB before trim.

The transistor trips lie 0.22 to 0.33 LSB below the ideal transitions, the
model's 0.20 to 0.30 LSB. At code 137 and tt the model's parameters give the
parts: the bit weights of the extracted array stand 0.04 % short of binary
(-0.08 LSB), the potentiometer's 4.5 uA through the 100 Ohm source of
``vref`` drops it by 0.45 mV (-0.07 LSB), and the top node holds -0.29 mV
after its switch opens (-0.09 LSB). The offset trim of section 6 removes what
is left at each die.

On the revision that added the offset trim, whose schematic comparator had
segmented loads and no pre-node capacitors, the whole circuit's trips lay
0.15 LSB higher (0.075 to 0.125 LSB below the transitions) while the model's
did not move, which opened a gap of 0.05 to 0.16 LSB between the two. With a
capacitor on each pre node the circuit's trips are back within one search
step of those before the trim, and the gap is gone (the trip-level record and
the failure note on the model's trim code).

.. image:: trip_error.png

6. Offset trim
==============

The comparator's offset and the converter's systematic shift are trimmed
together, once, at wafer sort. Each preamplifier load is a chain of ten
res_high_po units, each as long as ten segments of 29.1 um (28 kOhm a
segment at tt, 1 % of the load), with four groups of 8, 4, 2 and 1 segments
at its ``vdd`` end, each group shorted by a pfet. At
code 0 every group on both sides is shorted. The sign picks the side and the
magnitude inserts its groups: a positive code inserts them in the load of the
input device on the top node, which moves the comparator's trip and so every
code transition up, to a higher cell voltage. The trim draws no current. The
decode is kit logic in the front end, fed from the registered ``trim`` bits,
so a new code takes effect at the conversion after the end of conversion
that loads it.

6.1 Trim step
-------------

The trim_step bench runs the comparator with its bias and the decode from the
five ``trim`` pins, and ramps the input at every code from -15 to +15 in one
deck, reading only the comparator's ports. The step is the fall of the trip
from one code to the next, in mV at the comparator's input. A first step (0
to +1) of the wrong sign stops the bench there, since the decode or the loads
are then crossed. The switch resistance comes from the trim_switch bench, which sets
the voltage across the weakest closed switch against that of one segment (a
hundredth of the fixed run) at codes 0, 8, 12 and 14 each way. Both benches
run on the extracted comparator and bias. Runs: [1].

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - ss_cold
     - tt
     - ff_hot
     - Row
   * - Smallest step (mV)
     - 0.277
     - 0.324
     - 0.381
     - at least 0.2
   * - Largest step (mV)
     - 0.326
     - 0.385
     - 0.457
     - at most 0.7
   * - Steps that do not lower the trip
     - 0
     - 0
     - 0
     - 0
   * - Range from code 0 to +15 (mV)
     - 4.49
     - 5.28
     - 6.29
     - at least 4
   * - Range from code 0 to -15 (mV)
     - 4.48
     - 5.28
     - 6.27
     - at least 4
   * - Weakest closed switch at 1.62 V (segments)
     - 0.023
     -
     -
     - at most 0.03

The top node moves 3.30 to 3.33 mV for one LSB at the cell pin (the model's
sampling gain of 0.939 to 0.948 of ``vref`` / 256, model_sndr runs of [1]), so
one step is 0.083 to 0.138 LSB at the pin. The range of at least 4.48 mV each
way (1.35 LSB) covers a 3-sigma offset of about 2.2 mV with room for the
systematic shift. The step follows the input pair's weak inversion, so it
grows with absolute temperature. The bench strobes every 4 us, and the
pre-node capacitors leave part of the reset kick at the next strobe there,
so the ranges read 2 to 3 % below those of the same loads without the
capacitors. A copy of the tt deck on the schematic that strobes every 12 us
read 5.41 and 5.42 mV, as the loads gave without the capacitors; in a
conversion the strobes are a clock cycle apart.

6.2 Wafer-sort procedure
------------------------

The tester trims each die as follows.

1. Hold ``test`` = 1 and ``test_ch`` = 0, so every code of the cell channel
   appears on ``out`` with its ``data_en`` pulse, and set ``bor_sel`` = 1.
2. Force ``vcell`` to 908.2 mV, the ideal transition into the BOR code 155,
   with ``vref`` and ``vcm`` at 0.9 V from the tester.
3. Search the 31 codes by halves for the highest code at which the raw code
   still reads 155 (at or above; 154 below), starting at code 0 and stepping
   by 8, 4, 2 and 1. After each change of ``trim`` read the second code, since
   the first may come from a conversion that started before the change. At the
   last two probes, where the comparator's noise (about a third of a step) can
   flip the reading, take the majority of five codes.
4. Reject the die if the search ends at -15 or +15: its offset lies beyond the
   trim's range, and the search gives no sign of how far.
5. Write the code to the fuses that drive ``trim[4:0]``.

The tester's ``vref`` carries no potentiometer current, so a trim made at sort
does not correct the droop of the board's ``vref`` under the potentiometer's
4.5 uA through its 100 Ohm source. That droop stays in the trimmed trips, up
to 0.07 LSB.

6.3 Trimmed trip
----------------

The trimmed_trip bench runs the search of 6.2 on the whole circuit (every
analog block but the plate drivers extracted), with one code per probe,
since a transient has no noise. It then holds the cell 0.25 LSB below and
above the transitions into the POR code 137 (802.73 mV) and the BOR code 155
(908.20 mV) with the code found. Run [1]; ``make trimmed-trip`` on the same
revision found the same codes. On the earlier schematic comparator without
pre-node capacitors the codes found were +1, 0 and 0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Code found
     - +2
     - +2
     - +1
   * - Search ended at -15 or +15
     - no
     - no
     - no
   * - Wrong codes at the four levels
     - 0
     - 0
     - 0

Over mismatch, ``make trim-mismatch`` ran the same search on 10 fixed-seed
mismatch samples at tt (every analog block but the plate drivers extracted,
the kit's mismatch models in every device), with the trip-level search (to
0.025 LSB) before and after trim on each sample, on the revision that drew
the divider and the mux. Errors are in LSB from the ideal transitions into
codes 137 (POR) and 155 (BOR), so the threshold rounding is left out.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Sample
     - Code
     - Untrimmed POR
     - Untrimmed BOR
     - Trimmed POR
     - Trimmed BOR
   * - 1
     - -1
     - +0.175
     - +0.125
     - +0.025
     - -0.025
   * - 2
     - +2
     - -0.375
     - -0.375
     - -0.075
     - -0.125
   * - 3
     - +2
     - -0.325
     - -0.325
     - -0.075
     - -0.075
   * - 4
     - +5
     - -0.725
     - -0.775
     - -0.075
     - -0.125
   * - 5
     - -2
     - +0.175
     - +0.175
     - -0.10 to +0.10
     - -0.10 to -0.086
   * - 6
     - +3
     - -0.475
     - -0.525
     - -0.075
     - -0.125
   * - 7
     - +3
     - -0.425
     - -0.475
     - -0.025
     - -0.075
   * - 8
     - 0
     - -0.075
     - -0.125
     - -0.075
     - -0.125
   * - 9
     - -2
     - +0.225
     - +0.175
     - -0.025
     - -0.075
   * - 10
     - +1
     - -0.225
     - -0.225
     - -0.075
     - -0.125

The run of sample 5 stopped in its trimmed search, where the cell at
907.617 mV read 155 in the first conversion after a step up from 802.148 mV
and 154 in the next, and the record requires the two to agree. Its trimmed
figures come from runs outside the record on the same sample's netlist and
seed: held through four conversions, the cell read 154 at 907.617 mV and
155 at 907.7 mV, and the POR bracket of the stopped search (802.148 mV read
136, 803.320 mV read 137) gives the POR figure. The failure note on the
first conversion after a step gives the runs. No sample was rejected and no
check level read a wrong code. The worst error falls from 0.775 LSB
untrimmed to 0.125 LSB trimmed, within the goal of 0.25 LSB for every
sample. A trimmed trip lies up to one step below its transition, since the
search keeps the highest code that still reads 155.

Over temperature, ``make trim-drift`` found the code at tt and 27 C on the
whole circuit without mismatch (code +2) and ran the trip-level search with
that code at tt, -20 C and 85 C (``runs/trim_drift.toml``), on the revision
that drew the divider and the mux, with every analog block but the plate
drivers extracted. The table gives the trips from the transitions into 137
and 155 in LSB.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Temperature
     - Untrimmed POR
     - Untrimmed BOR
     - Trimmed POR
     - Trimmed BOR
   * - -20 C
     - -0.275
     - -0.275
     - -0.025
     - -0.075
   * - 27 C
     - -0.225
     - -0.275
     - +0.025
     - -0.025
   * - 85 C
     - -0.275
     - -0.275
     - +0.025
     - +0.025

The trimmed trip moves by at most 0.050 LSB from its place at 27 C, against a
goal of 0.2 LSB. Code +2 inserts two segments, so this run carries the
step's temperature dependence, which the earlier run at code 0 could not
show. The model's samples below carry it over the whole code range.

6.4 Trimmed trip over mismatch, from the model
----------------------------------------------

``make trip-sigma`` applies the tester's search, with the comparator's noise
on and the majority of five codes at the last two probes, to each of 200
fixed-seed mismatch samples of the model at each corner's block parameters
(capacitor and divider sigmas from the kit's models, comparator offset sigma
0.661 mV from 30 cmp_offset samples of the extracted comparator at tt), and
then searches the trips with the noise off. The trim step of each code is
the trim_step block run at the same corner, made by the ``model_records``
bench of ``runs/model_records.toml``; the CI benches of the model run at
code 0 without it. Over temperature, each sample's code found at tt and
27 C is applied at -20 and 85 C with that corner's block parameters, with
the comparator's mismatch offset held constant. The record was made on the
revision that drew the divider and the mux, with every block run on the
extracted blocks. The table gives the trimmed error as mean and 3 sigma in
LSB, from the ideal transition (rounding left out) and from the programmed
800 and 910 mV (rounding included).

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 24 26

   * - Corner
     - Trip
     - From the transition, mean
     - From the transition, at 3 sigma
     - From the programmed level, at 3 sigma
   * - ss_cold
     - POR
     - -0.020
     - 0.133
     - 0.561
   * - ss_cold
     - BOR
     - -0.049
     - 0.150
     - 0.457
   * - tt
     - POR
     - -0.029
     - 0.154
     - 0.563
   * - tt
     - BOR
     - -0.061
     - 0.181
     - 0.488
   * - ff_hot
     - POR
     - -0.036
     - 0.183
     - 0.577
   * - ff_hot
     - BOR
     - -0.070
     - 0.213
     - 0.519
   * - tt, -20 C
     - BOR
     - -0.096
     - 0.231
     - 0.538
   * - tt, 85 C
     - POR
     - +0.001
     - 0.180
     - 0.647

The 3-sigma figure is the mean's size plus three sigmas. Without the rounding
the worst is 0.213 LSB at ff_hot (goal 0.25 LSB), and 0.231 LSB over
temperature, at -20 C (goal 0.4 LSB). With the rounding it is 0.577 LSB at
the corners and 0.647 LSB over temperature, against 1.21 LSB for the same
samples untrimmed (BOR, ff_hot) and the specification's 3 LSB. The searches
found codes -5 to +7 and rejected no sample.

Without mismatch the model's search finds code +2 at each corner, where the
trimmed_trip bench finds +2, +2 and +1 at tt, ss_cold and ff_hot, so the two
agree within one code at every corner. On the revision that added the trim,
with a schematic comparator whose pre nodes carried no capacitor, the model
found +2 where the circuit found 0, +1 and 0 (section 5 and the failure note
on the model's trim code).

7. Converter curves
===================

The plots below come from the model at each corner's block parameters. The
DNL spikes every eight codes are the LSB-side weights, which stand 1 % short of
binary from the lsb node's parasitic and give the bridge step of the dac_steps
bench. No code is missing at any corner.

.. image:: model_linearity.png

At 1250 codes per second a 120 Hz tone repeats every 125 codes, so the record
is not coherent with its 4096 codes and the 4-term Blackman-Harris window is
used. An ideal 8-bit quantizer reads 48.61 dB in this test, and 48.61 to
49.78 dB with an input offset of a fraction of an LSB, because the
quantization error repeats with the tone. The model reads 49.18 to 49.39 dB
(model_sndr of run [1]), within that range. The spectrum below is the worst corner, ss_cold.

.. image:: model_spectrum.png

8. Power
========

The power at tt, 1.8 V, with the cell at 1.4 V and the mux alternating, is
broken down below. It is taken over two conversions after settling, by the
power bench of run [1].

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Part
     - Power (uW)
     - Source
   * - ``vdd``: bias, comparator, drivers and interface cells
     - 0.818
     - extracted analog blocks, kit cells schematic
   * - ``vcell``: divider
     - 0.652
     - extracted divider
   * - ``vref`` and ``vcm``: array charge
     - 0.001
     - extracted array
   * - analog total
     - 1.471
     - power bench
   * - controller: internal 0.070, switching 0.026, leakage 0.002
     - 0.098
     - routed netlist, OpenSTA at tt_025C_1v80 with the activity of a
       gate-level run of the same two conversions
   * - total
     - 1.569
     - limit 12 uW, stretch 6 uW

The potentiometer's own 4.5 uA from ``vref`` is the board's and is not
counted.

The controller's part comes from OpenSTA's ``report_power`` on the routed
netlist, with the switching activity of an Icarus gate-level run of the same
two conversions around the model, made by ``make flow`` before ``signoff
run``. The power bench adds it to the analog part, since the co-simulated
controller draws no supply current in ngspice.

9. Controller
=============

The controller is synthesised and routed by the stock OpenROAD flow on
sky130hd (``make flow``), with the slow corner ss, -40 C, 1.60 V and the fast
corner ff, -40 C, 1.95 V, each the nearest library view outside the IP's
range, and a 5 % derate. The routed figures below come from the logic_flow
bench of run [1], on the routed netlist with its extracted RC.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells, taps and fillers left out
     - 584
   * - Cell area
     - 4644.5 um2
   * - Routing and antenna violations
     - 0
   * - Setup slack, slow and fast corner
     - 997.39 ns, 998.99 ns
   * - Hold slack, slow and fast corner
     - 0.522 ns, 0.194 ns

Each corner is timed alone with its own extracted RC (max at slow, min at
fast). The setup slack is large because the 15 kHz clock gives each phase
33 us.

10. Layout
==========

The divider, the mux, the capacitor array, the comparator and its bias are
drawn, each by a short gdstk script in ``layout/`` that places devices made
by Magic's generator and draws only the wires, vias and labels between them.
Each passes DRC in Magic and KLayout and LVS in netgen, and its extraction
(capacitance only) replaces the schematic in every bench. The plate drivers,
the trim decode and the interface cells stay schematics of kit cells. The
areas below are the ``area_um2`` figures of ``signoff run`` on each block's
configuration in run [1].

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Area (um2)
     - Drawn as
   * - divider
     - 11656
     - 20 segments of 318.25 um and two ``vss`` dummies in one interdigitated
       row, four decoupling nfets in a column beside it
   * - input_mux
     - 37.4
     - two transmission gates mirrored about the output, select inverter on
       the centre line
   * - cap_dac
     - 6075
     - MSB-side units in a common-centroid grid inside a ring of
       ``vss``-tied dummies, the LSB side and the bridge as one group at the
       centre, switch rows above
   * - comparator
     - 21011
     - one interdigitated array of 26 load columns, input quad, pre-node
       capacitors beside the pair, StrongARM symmetric about its centre line,
       set-reset latch of kit cells
   * - bias
     - 5593
     - 21 reference columns in the loads' orientation, with the switch, the
       diode, the clamp and the enable inverter below them

The divider's 22 columns are drawn by the generator in one call, 1.17 um
apart inside one guard ring that taps the substrate. From the left the
columns are ``x b a b a b b a b a b b a b a b b a b a b x``, where ``a`` is
a segment above the tap, ``b`` one below it and ``x`` a dummy with both ends
on ``vss``. The order is mirror-symmetric, so both runs have their centroid
at the middle of the row. Each run starts beside the middle, runs out to one
edge, jumps to the far edge and comes back in, so both ends of every run lie
near the middle and the dummies sit beside segments inside a run. The series
joins alternate between the two ends of the columns, as met2 straps beyond
the heads. The four decoupling nfets stand in a column to the right, and
``tap`` runs down a met2 spine over their gate contacts. The extraction
(``signoff extract signoff/divider.toml`` on the same revision) puts 38.5 fF
on ``tap``, 37.0 fF of it to ``vss``, beside the nfets' 5 pF. netgen
merges each run, so one segment too many is 12.5 % of the run above the tap
and 8.3 % of the run below. In a scratch copy of the script, outside CI, a
dummy joined at the end of either run failed LVS (2546 against 2864.2 um
above, 3819 against 4137.2 um below).

.. image:: divider_layout.png

Each channel of the mux is one column of a pfet above an nfet, and the two
columns are mirror images about the centre line, on which ``vin`` joins their
inner strips. The select inverter and its tap cell sit upside down on the
centre line above the pfets and share their n-well. ``sel`` and ``sel_b``
cross on met3 above the inverter, and each carries a short stub over its own
half, so that both put the same met3 above the channels. The same extraction
puts 0.69 fF from ``vin`` to fixed nodes, 0.477 fF from ``vin`` to each of
``in0`` and ``in1``, and 0.082 and 0.083 fF to ``sel`` and ``sel_b``.

.. image:: input_mux_layout.png

The array's extraction puts 3.27 fF from the lsb node to fixed nodes, against
a budget of 12 fF, and 1.96 fF from lsb to the top node. Of the latter,
1.96 fF is the plate-edge coupling that every LSB-side unit carries to its
own bottom plate in equal measure, so it scales all LSB-side weights alike.
What remains beyond it, 0.0003 fF against a budget of 1 fF, is the coupling
that moves the boundary steps. The dac_steps bench prints all three figures
(``lsb_fixed_ff``, ``lsb_top_total_ff``, ``lsb_top_ff``).

.. image:: cap_dac_layout.png

The comparator's loads stand as 26 columns of equal height: a ``vss`` dummy
at each end, the twenty fixed units in a mirror-symmetric order, so that
both loads share a centroid, and the trim segments stacked in four columns
at the centre. Each chain starts and ends near the middle, so the dummies
sit beside units that end no chain. The input pair is one row of six
devices (dummy, ``inp``, ``inn``, ``inn``, ``inp``, dummy), each half of a
side one device of 12.5 um by 2 um. The pre nodes rise from the array on
metal 3 and reach the pair and the latch on metal 4, clear of the strobe,
which stays in the top rows. The latch nodes cross over each other between
two strobe lines at equal distances, so the strobe couples 0.446 fF into
each, where one line above them alone gave a 0.37 mV offset
(``doc/failures/comparator-strobe-coupling.rst``). The extraction puts about
20 fF of wiring on each pre node beside its MIM capacitor. Every port and
every net that a bench probes (``pre_p``, ``pre_n``, ``group3_p`` to
``group0_n``, ``set``, ``reset``) is labelled on metal in the top cell. Over
200 fixed-seed samples at tt (``make offset-compare``, outside CI, on the
revision that drew the comparator) the extracted comparator's offset sigma
is 0.746 mV against the schematic's 0.832 mV, 10.4 % lower, within the 15 %
goal.

.. image:: comparator_layout.png

.. image:: bias_layout.png

11. Sign-off
============

``.ci/run`` builds everything from source on a clean clone with an empty
HOME and runs ``make test``: pytest, the controller's testbench, and
``signoff run`` on each configuration in ``signoff/``. Each configuration
ended in SIGNOFF PASS in run [1], with the results below.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Configuration
     - Checks
     - Planted fault, caught by
   * - ``cap_dac.toml``
     - DRC clean in Magic and KLayout, LVS matched by netgen (72 devices
       and 38 ports), the boundary step row at every corner on the
       extracted array
     - ``bottom_plate``, a bit-7 unit joined to the bit-6 plate in the
       layout: LVS
   * - ``comparator.toml``
     - DRC clean for the comparator and the bias, LVS matched (93 devices
       and 15 ports, 26 devices and 4 ports), the offset row on 30 samples
       of the extracted pair (0.659 mV at tt)
     - ``comparator_load_unit``, a dummy unit joined in series at the
       ``pre_p`` end of its load, in the layout alone: LVS (2997 um in the
       schematic against 3296.7 um in the layout)
   * - ``divider.toml``
     - DRC clean for the divider and the mux, LVS matched (26 devices and
       3 ports, 6 devices and 6 ports), the divider_gain row at every
       corner on the extracted divider and mux
     - ``divider_ratio``, four units below the tap in the layout script and
       the schematic alike: divider_gain (18.96 LSB at every corner)
   * - ``ilitrip.toml``
     - every row of the results table but the two above, at every corner,
       on the extracted blocks
     - ``msb_swap``, bits 7 and 6 exchange their unit counts in the layout
       and the schematic alike: model_sndr (9.97 dB at ss_cold);
       ``debounce_early``, the debounce confirms one code early:
       logic_bench (21 failed checks); ``trim_sign``, the decode drives
       each magnitude bit to the other side's load: trim_step_min
       (-0.44 mV at ff_hot, read at the extracted comparator's ports)

The last such run, on a clean clone of the revision that drew the divider
and the mux, took 18 min 20 s on this machine's 8 cores with an empty HOME,
within the 30-minute limit, of which ``make test`` took 1096 s. The
configurations took 18 s (``cap_dac.toml``), 50 s (``comparator.toml``),
7 s (``divider.toml``) and 885 s (``ilitrip.toml``, whose spec check took
805 s and its faults 79 s). ``signoff/pending`` held no row. On the revision
that drew the comparator, callgrind counted the function bench's first
0.8 ms at tt at 92.0 G instructions with each comparator load's fixed part
as ten units of 299.7 um, against 100.0 G with 100 segments, and 91.9 G
with the comparator and the bias extracted.

The records outside CI are listed in the README's commands section and kept
in ``doc/``: the trip levels, the crossing corners, the mismatch and
clock-duty runs, the kick records and the whole-circuit fault run. At the
crossing corners every block met its row, the closest being hold droop at
0.066 LSB and preamplifier gain at 10.78, both at ff, 85 C and 1.62 V.
