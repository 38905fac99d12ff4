Conveyor mirrors
================

This note gives the area and the ratio errors of the three mirror arrays of the current conveyor.
It compares each ratio error with a hand calculation of the same mirror.
All bench figures are for the typical corner tt (3.3 V, 27 C).

1 Arrays
--------

The arrays were drawn at channel size with aalvo::mirror_array in cells/build.tcl.
Table 1 lists their groups.

.. list-table:: Table 1. Groups of the conveyor mirror arrays
   :header-rows: 1
   :widths: 20 25 25 30

   * - Cell
     - Unit device
     - Input group
     - Output groups
   * - source_mirror
     - PMOS 1.9/2, two fingers
     - MXP of 16 units
     - MOP of 144 units with a cascode of L = 0.5 um, and T0 to T4 of 1, 2, 4, 8 and 16 units
   * - sink_mirror
     - NMOS 20/4, two fingers
     - MXN of 1 unit
     - MON of 10 units with a cascode of L = 0.5 um
   * - polarity_mirror
     - PMOS 15/2, two fingers
     - IN of 2 units
     - OUT of 2 units

In the channel each input group is diode-connected and carries the DAC current, 9.6 uA at full scale.
The source amplifier holds XMOP, the drain of MOP, at the drain voltage of MXP by driving CAS.
The sink amplifier does the same for XMON and MXN.
The polarity mirror's OUT feeds the diode MXN.

2 Area
------

The areas came from this command, run in the project's root after ``make layout``.
They are the figures CELL.area_um2 of build/signoff/primitives/report.json.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff run signoff/primitives.toml --only drc,lvs

Both checks passed on all three cells.
Section 4.4 of the architecture estimates device area, and the channel's routing is added later at 2.5 times that area.
Table 2 therefore sets each cell against both the estimate and 2.5 times the estimate.

.. list-table:: Table 2. Cell area against the plan
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Cell
     - Area (um2)
     - Plan estimate (um2)
     - Area / estimate
     - Area / (2.5 x estimate)
   * - source_mirror
     - 6,492.8
     - 2,300
     - 2.82
     - 1.13
   * - sink_mirror
     - 2,917.4
     - 2,000
     - 1.46
     - 0.58
   * - polarity_mirror
     - 313.9
     - none
     -
     -

The source mirror takes 13 % more than its share of the channel even with the routing allowance.
The sink mirror stays within its share.

3 Benches
---------

Each bench feeds the input group 9.6 uA from the supply through an ideal current source, or sinks it for the PMOS arrays.
An ideal amplifier, a behavioural source with a gain of 1e6 clamped to the rails, drives CAS of the cascoded arrays.
The source bench ties T0 to T4 to XMOP through zero-volt sources, as at trim code 31, and reads each trim group on its own.
Each deck runs more than one operating point and prints every figure under its own name.
Table 3 gives the conditions.

.. list-table:: Table 3. Bench conditions
   :header-rows: 1
   :widths: 18 27 27 28

   * - Bench
     - Channel condition
     - Second run
     - Third run
   * - source_ratio
     - XMOP held at MXP's drain, MOP at 1.3 V
     - XMOP held 0.1 V below MXP's drain (prefix offset\_)
     - CAS fixed where the first run put it, MOP at 0.3 V (prefix cascode\_)
   * - sink_ratio
     - XMON held at MXN's drain, MON at 2.0 V
     - XMON held 0.1 V above MXN's drain (prefix offset\_)
     - CAS fixed where the first run put it, MON at 3.0 V (prefix cascode\_)
   * - polarity_ratio
     - OUT at 0.78 V, MXN's drain voltage from sink_ratio
     - OUT held at IN's drain (prefix held\_)
     -

MOP at 1.3 V and MON at 2.0 V are the electrode voltages at code 8 into 25 kOhm.
The errors of the channel condition are too small to compare with a hand calculation.
The second run therefore stands the output drains 0.1 V off the input's drain, as an amplifier offset of 100 mV would.
The third run shows what the cascode alone does when the output moves by 1 V.
Each error is the group's current over its nominal share of the input current, less one, in percent.

The decks set reltol to 1e-6.
At the default of 1e-3 the first operating point of the extracted sink mirror stopped with its input devices carrying 0.33 % more than IDAC.

4 Bench figures
---------------

The figures came from these commands.
Without --schematic the sign-off tool simulates the netlist that it extracts from the layout.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/primitives.toml source_ratio --corner tt
   signoff sim signoff/primitives.toml source_ratio --corner tt --schematic

The same two commands with sink_ratio and polarity_ratio gave the other figures.
The tables quote each run's log, build/signoff/primitives.sim.BENCH/spec/BENCH/tt/run.log.
Table 4 gives the source mirror.

.. list-table:: Table 4. source_ratio at tt
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Extracted
     - Schematic
   * - gate_v (V)
     - 2.46436
     - 2.46436
   * - xmop_v (V)
     - 2.46436
     - 2.46436
   * - cas_v (V)
     - 1.45685
     - 1.45685
   * - mop_error_pct
     - +1.08973e-6
     - +8.59674e-7
   * - t0_error_pct
     - +8.85927e-7
     - +1.13872e-6
   * - t1_error_pct
     - +8.85928e-7
     - +1.06927e-6
   * - t2_error_pct
     - +8.85930e-7
     - +1.03482e-6
   * - t3_error_pct
     - +8.85929e-7
     - +1.01815e-6
   * - t4_error_pct
     - -3.62659e-6
     - -5.93682e-6
   * - code16_error_pct
     - +6.18094e-7
     - +1.80025e-7
   * - offset_xmop_v (V)
     - 2.36436
     - 2.36436
   * - offset_mop_error_pct
     - +0.0658955
     - +0.0658958
   * - offset_t0_error_pct
     - +0.0658953
     - +0.0658955
   * - offset_t4_error_pct
     - +0.0658982
     - +0.0658945
   * - cascode_xmop_v (V)
     - 2.45782
     - 2.45782
   * - cascode_mop_error_pct
     - +0.00458872
     - +0.00458914
   * - cascode_t4_error_pct
     - +0.00451231
     - +0.00451272

Table 5 gives the sink and polarity mirrors.

.. list-table:: Table 5. sink_ratio and polarity_ratio at tt
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Extracted
     - Schematic
   * - sink gate_v (V)
     - 0.776686
     - 0.776686
   * - sink xmon_v (V)
     - 0.776684
     - 0.776684
   * - sink cas_v (V)
     - 1.58615
     - 1.58615
   * - mon_error_pct
     - -1.32721e-6
     - -1.25067e-6
   * - offset_xmon_v (V)
     - 0.876684
     - 0.876684
   * - offset_mon_error_pct
     - +0.269219
     - +0.269219
   * - cascode_xmon_v (V)
     - 0.794264
     - 0.794266
   * - cascode_mon_error_pct
     - +0.0808271
     - +0.0808316
   * - polarity gate_v (V)
     - 2.45171
     - 2.45171
   * - out_error_pct
     - +0.680042
     - +0.680057
   * - held_out_error_pct
     - -2.77656e-10
     - -4.33098e-11

The extracted netlists hold the drawn devices and the wiring capacitance, but no wiring resistance.
At DC they differ from the schematics only in how the devices are split into fingers, so both columns agree to within 2e-5 % wherever an error is not near zero.

5 Hand calculation
------------------

The test tests/conveyor_hand.test writes a deck of single devices with the kit's models (cornerMOShv.lib, section mos_tt) at the voltages that the benches print.
It reads ids, gm, gmb, gds and the impact-ionisation current iavl from the PSP device probes, and computes the estimates below.
It prints each estimate beside the schematic bench.

.. code-block:: sh

   tclsh tests/conveyor_hand.test

Where an output drain stands a step dV beyond the input's drain, each output device carries more current by

.. math::

   \delta = \int_0^{dV} \frac{g_{ds}}{I_{ds}} \, dv + \frac{\Delta I_{avl}}{I}

The integral is taken by Simpson's rule from one unit device at the input's drain, half a step beyond and a full step beyond.
The step is positive when the output device has the larger drain-source voltage.
Where the cascode alone holds the inner drain, the output resistance of the cascoded stack is

.. math::

   R_{out} = \frac{1}{g_{ds,m}} + \frac{1}{g_{ds,c}} + \frac{g_{m,c} + g_{mb,c}}{g_{ds,c} \, g_{ds,m}}

where m is the mirror device and c the cascode.
The stack's current then changes by the output step over R_out and the stack current, with the mean of 1 / R_out at the two ends.
For the source mirror the stack is MOP with the 31 trim units, all of them under MOP's cascode.
The cascode's impact-ionisation current flows from its drain to the bulk, so it adds to the MOP or MON port but not to the trim groups.

Table 6 gives the figures that the test printed.

.. list-table:: Table 6. One-device figures at tt (tests/conveyor_hand.test)
   :header-rows: 1
   :widths: 30 50 20

   * - Case
     - Figures
     - Estimate (%)
   * - Source, XMOP 0.1 V below
     - gds / ids of 6.9254e-3, 6.5804e-3 and 6.2768e-3 1/V
     - +0.065873
   * - Source, cascode alone
     - R_out of 207.25 and 213.69 MOhm at 105 uA. Impact ionisation rises from 1.6e-6 pA to 65.793 pA, which is +7.6e-5 % of MOP.
     - +0.0045261 for T4, +0.0046022 for MOP
   * - Sink, XMON 0.1 V above
     - gds / ids of 0.028257, 0.026857 and 0.025632 1/V
     - +0.26886
   * - Sink, cascode alone
     - R_out of 20.725 and 21.415 MOhm at 96 uA, giving +0.049452 %. Impact ionisation rises from 3.014 pA to 30,336 pA, which adds +0.031596 %.
     - +0.081048
   * - Polarity, OUT at 0.78 V
     - gds / ids of 6.7723e-3, 3.7424e-3 and 2.8958e-3 1/V over 1.672 V, impact ionisation +0.00127 %
     - +0.68772

The polarity mirror's gds / ids falls by a factor of 2.3 over its 1.67 V step, so the midpoint matters there.
The two ends alone would give +0.809 %, 19 % above the bench.

6 Comparison
------------

Table 7 sets the hand estimates beside the bench figures of section 4.

.. list-table:: Table 7. Ratio error at tt, bench against hand
   :header-rows: 1
   :widths: 28 16 16 16 12 12

   * - Figure
     - Hand (%)
     - Extracted (%)
     - Schematic (%)
     - Extracted / hand
     - Schematic / hand
   * - offset_mop_error_pct
     - +0.065873
     - +0.0658955
     - +0.0658958
     - 1.000
     - 1.000
   * - offset_t4_error_pct
     - +0.065873
     - +0.0658982
     - +0.0658945
     - 1.000
     - 1.000
   * - cascode_mop_error_pct
     - +0.0046022
     - +0.00458872
     - +0.00458914
     - 0.997
     - 0.997
   * - cascode_t4_error_pct
     - +0.0045261
     - +0.00451231
     - +0.00451272
     - 0.997
     - 0.997
   * - offset_mon_error_pct
     - +0.26886
     - +0.269219
     - +0.269219
     - 1.001
     - 1.001
   * - cascode_mon_error_pct
     - +0.081048
     - +0.0808271
     - +0.0808316
     - 0.997
     - 0.997
   * - out_error_pct
     - +0.68772
     - +0.680042
     - +0.680057
     - 0.989
     - 0.989

Every bench figure has the sign of its estimate and lies within 1.2 % of it.
Without the impact-ionisation term the sink's cascode estimate would be +0.0495 %, and the bench would stand 1.63 times above it.

In the channel condition each output drain stands at the input's drain, so the hand estimate of every error there is zero.
The only step left is the ideal amplifier's residual, CAS over its gain of 1e6.
Table 8 compares the errors of the channel condition with that residual.

.. list-table:: Table 8. Errors with the outputs held at the input's drain (tt)
   :header-rows: 1
   :widths: 28 36 36

   * - Group
     - Hand (%)
     - Bench, extracted and schematic (%)
   * - MOP and T0 to T3
     - +1.01e-6, XMOP 1.46 uV below MXP's drain
     - +8.6e-7 to +1.14e-6
   * - T4
     - +1.01e-6
     - -3.6e-6 and -5.9e-6
   * - MON
     - -1.34e-6, XMON 1.59 uV below MXN's drain (-4.48e-6) and impact ionisation of 3.0 pA at 2.0 V (+3.14e-6)
     - -1.33e-6 and -1.25e-6
   * - OUT held at IN's drain
     - 0
     - -2.8e-10 and -4.3e-11

All of them lie below 1e-5 %, which is under the solver's tolerance of 1e-6 of each current, or 1e-4 %.
T4 differs from its estimate by 5e-6 % to 7e-6 %, or 0.4 pA to 0.7 pA, which lies within that tolerance.

7 Consequences for the channel
------------------------------

At tt the source and sink ratios carry no systematic error of their own while the amplifiers hold the inner drains.
An amplifier offset moves MOP by 0.00069 % per mV and MON by 0.0028 % per mV, from the gds / ids of Table 6.
An offset of 5 mV thus costs at most 0.014 %, against a trim step of 0.625 %.

The polarity mirror gives the sink half 0.680 % more than I_dac, because OUT stands 1.67 V below IN.
That lies within the +0.5 % to +0.8 % of section 4.3 of the architecture, and takes about one trim step.

The sink cascode's impact-ionisation current adds 0.032 % to the cathodic current with MON at 3.0 V, against 3 pA at 2.0 V.
It rises steeply with the cascode's drain voltage, and the bench goes no higher than 3.0 V.
With light loads E1 stands near VDD in the cathodic phase, where this error has not been simulated.

8 Test
------

The test tests/conveyor_hand.test runs the three bench decks on the schematics at tt and the single-device deck of section 5.
It fails unless every compared figure of Table 7 lies within a factor of 1.5 of its hand estimate with the same sign.
It also fails when an error of the channel condition exceeds 1e-4 % or the two decks bias an input differently.
A missing ngspice or PDK_ROOT, a failed run or a figure that cannot be read fails it too.
It keeps its decks and logs in build/tests/conveyor_hand/ when a test fails.

.. code-block:: sh

   tclsh tests/conveyor_hand.test
