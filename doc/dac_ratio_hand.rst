DAC ratio error and its hand calculation
========================================

This note compares the ratio error that the bench dac_ratio prints for the DAC array with a hand calculation of the same mirror.
All figures are for the schematic of dac_array at the typical corner tt (3.3 V, 27 C).

1 Mechanism
-----------

The reference group of 4 units is diode-connected through its cascode, so its drain sits at the mirror gate voltage of about 0.83 V.
The bench holds the outputs of the groups B0 to B3 at 1.0 V.
A unit's output therefore stands about 0.17 V higher than a reference unit's drain.
The cascode passes only a small part of that step to the drain of the mirror device, whose channel-length modulation then raises the unit's current.
The groups thus carry slightly more than their ratio, and the error in LSB grows with the group's number of units.

2 Operating point
-----------------

The deck benches/dac_ratio_hand.sp biases one unit of the reference (mirror device w=2u l=8u ng=2 and cascode w=2u l=1u ng=2) with 0.64 uA from the supply, diode-connected through its cascode.
A second unit of the same devices shares its gate, has its cascode gate at 1.2 V and its output at 1.0 V.
It uses the kit's HV MOS library cornerMOShv.lib, section mos_tt, and reads gm, gmb and gds from the PSP device probes such as ``@n.xcascode.nsg13_hv_nmos[gds]``.
The figures came from this command, run in the project's root.

.. code-block:: sh

   export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b benches/dac_ratio_hand.sp

Table 1 gives the small-signal figures of both units.

.. list-table:: Table 1. Operating point of one output unit and one reference unit (dac_ratio_hand.sp, tt)
   :header-rows: 1
   :widths: 40 20 20 10

   * - Figure
     - Output unit
     - Reference unit
     - Unit
   * - Current
     - 0.640043
     - 0.64 (set)
     - uA
   * - Drain voltage of the cascode
     - 1.0
     - 0.826393
     - V
   * - Source voltage of the cascode (drain of the mirror device)
     - 0.443165
     - 0.441415
     - V
   * - gm of the mirror device
     - 4.65906
     - 4.65874
     - uS
   * - gds of the mirror device
     - 24.7336
     - 24.8795
     - nS
   * - gm of the cascode
     - 12.6409
     - 12.5034
     - uS
   * - gmb of the cascode
     - 3.05959
     - 3.03177
     - uS
   * - gds of the cascode
     - 147.561
     - 174.674
     - nS

The reference unit's drain voltage of 0.826393 V equals the bench's gate_v at tt as its log prints it.

3 Hand calculation
------------------

The output resistance of a cascoded unit is

.. math::

   R_{out} = \frac{1}{g_{ds,m}} + \frac{1}{g_{ds,c}} + \frac{g_{m,c} + g_{mb,c}}{g_{ds,c} \, g_{ds,m}}

where m is the mirror device and c the cascode.
The cascode's source is not at ground, so its body effect adds gmb to gm.
The relative change of the unit current, for the output moving from the reference's drain voltage to the output voltage, is

.. math::

   \delta = \frac{V_{out} - V_{ref}}{R_{out} \, I_{unit}}

and a group of n units is off its ratio by n times delta, in LSB.
The sign is positive because the output stands above the reference's drain, so each group carries more than its ratio.

With the output unit's figures of Table 1, the cascode's gain (gm + gmb) / gds is 106.4, and R_out is 4.349 GOhm.
The step of 0.173607 V then raises the unit current by 39.9 pA, and delta is +6.237e-5.

4 Bench figures
---------------

The bench figures came from the sign-off tool on the schematic, of which the tt line is used.

.. code-block:: sh

   signoff sim signoff/primitives.toml dac_ratio --schematic

The bench prints the magnitudes error_lsb, group1_lsb and group8_lsb, and the signed errors group1_signed_lsb and group8_signed_lsb.
Both signed errors are positive.
The test of section 6 runs the bench's own deck with two lines of its own that print the signed errors.

5 Comparison
------------

Table 2 sets the hand figures beside the bench.

.. list-table:: Table 2. Ratio error at tt on the schematic
   :header-rows: 1
   :widths: 20 25 25 15

   * - Group
     - Hand estimate (LSB)
     - Bench (LSB)
     - Bench / hand
   * - 1 (B0)
     - +6.237e-5
     - +6.7827e-5
     - 1.088
   * - 8 (B3)
     - +4.989e-4
     - +5.4261e-4
     - 1.088

The hand estimate and the bench agree in sign and to within 9 %.
The estimate evaluates R_out at the output's operating point only.
The cascode's gds falls from 174.7 nS to 147.6 nS as its drain-source voltage rises from 0.385 V to 0.557 V over the step, so R_out is lower near the reference's end.
Table 3 shows how the estimate moves with the operating point and with the body effect.

.. list-table:: Table 3. Group-8 estimates from the figures of Table 1
   :header-rows: 1
   :widths: 55 20 15

   * - Estimate
     - Group 8 (LSB)
     - Bench / estimate
   * - R_out at the output unit's point (section 3)
     - +4.989e-4
     - 1.088
   * - R_out at the reference unit's point, 3.621 GOhm
     - +5.994e-4
     - 0.905
   * - Mean of the two conductances 1 / R_out
     - +5.492e-4
     - 0.988
   * - Output unit's point without gmb
     - +6.181e-4
     - 0.878
   * - gds of the mirror device times the 1.750 mV between the two mirror drains
     - +5.410e-4
     - 1.003

The two ends bracket the bench, and their mean lies within 1.2 % of it.
The last row shows that the error comes from the drains of the mirror devices differing by 1.75 mV.
Leaving gmb out would raise the estimate by 24 %, to 14 % above the bench.

6 Test
------

The test tests/dac_ratio_hand.test runs both decks at tt and computes the estimate of section 3 from the printed figures.
It fails unless the bench's group-8 and group-1 errors lie within a factor of 1.5 of the estimate with the same sign.
A missing ngspice, a failed run or a figure that cannot be read also fails it.
It keeps its decks and logs in build/tests/dac_ratio_hand/ when a test fails.

.. code-block:: sh

   tclsh tests/dac_ratio_hand.test
