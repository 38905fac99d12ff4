DAC linearity of the stimulator channel
=======================================

This note gives the static DNL and INL of the channel's amplitude DAC, measured at the electrode in both polarities.
Sections 2 to 6 give the figures of the channel schematic channel/stim_channel.spice as of commit 7eebb71, which included the bias capacitor XCASC, measured with the operating-point bench of that time.
Section 7 gives those of the schematic with the keep-alive bias and without XCASC.
Section 8 records why the bench moved from operating points to one transient that steps the codes, and compares the two.

1 Method
--------

The deck benches/linearity.sp loads E1 and E2 with 1 kOhm alone: a 1 mOhm bypass shorts the electrode capacitor, which would block the DC current.
EN is high, SHORT is low and TRIM is at code 16.
One transient steps the code inputs through 0 to 15 with ANODIC high, then through 0 to 15 again with CATHODIC high, each code held for 5 us.
The code inputs count in binary, bit k toggling every 2^k intervals, with the hook-up's 1 ns edges; the phase changes at the end of anodic code 15.
Each code's current is the mean of the E1 current over the last 1 us of its interval, which is 4 us after its edge, and goes to linearity_currents.txt in the run's folder.
The deck prints the code 15 currents as fullscale_source_ua and fullscale_sink_ua.
A Monte Carlo sample keeps its mismatch for all 32 codes, as they lie in one transient.

The deck runs through benches/transient.py, which runs a transient that stops with "Timestep too small" again at 0.7, 0.45, 0.3 and 0.2 times its time steps, and fails the run if none of them gets through.
The sign-off command then runs the post script on the file the run wrote.

The post script benches/linearity.py reads the file and turns the cathodic currents round, so that both polarities rise with the code.
For each polarity it takes the end-point LSB and computes DNL and INL as below, with I(k) the current of code k.

.. math::

   \mathrm{LSB} = \frac{I_{15} - I_0}{15}, \qquad
   \mathrm{DNL}_k = \frac{I_k - I_{k-1}}{\mathrm{LSB}} - 1 \;(k = 1 \ldots 15), \qquad
   \mathrm{INL}_k = \frac{I_k - I_0}{\mathrm{LSB}} - k \;(k = 0 \ldots 15)

It prints dnl_lsb and inl_lsb, the largest magnitudes over both polarities.
It exits with an error and prints no figure for a missing file, a line or value it cannot read, a count other than 32, or an LSB that is not positive.

2 Hand calculation
------------------

The test case tests/cases/linearity/hand.txt has an ideal cathodic ramp and the anodic currents of Table 1, in uA.
The end-point LSB is (97.6 - 0.1) / 15 = 6.5 uA, and every code not in the table lies on the line I(k) = 0.1 + 6.5 k.

.. list-table:: Table 1. Anodic currents of hand.txt off the line, with their DNL and INL
   :header-rows: 1
   :widths: 10 20 35 35

   * - Code
     - Current (uA)
     - DNL (LSB)
     - INL (LSB)
   * - 6
     - 41.05
     - (41.05 - 32.6) / 6.5 - 1 = 0.30
     - (41.05 - 0.1) / 6.5 - 6 = 0.30
   * - 7
     - 48.525
     - (48.525 - 41.05) / 6.5 - 1 = 0.15
     - (48.525 - 0.1) / 6.5 - 7 = 0.45
   * - 8
     - 53.4
     - (53.4 - 48.525) / 6.5 - 1 = -0.25
     - (53.4 - 0.1) / 6.5 - 8 = 0.20
   * - 9
     - 58.6
     - (58.6 - 53.4) / 6.5 - 1 = -0.20
     - 0

The largest magnitudes are 0.30 LSB of DNL and 0.45 LSB of INL, and the post script prints dnl_lsb = 0.30000 and inl_lsb = 0.45000.
The test file tests/linearity.test checks this case among others, and runs with the command below.

.. code-block:: sh

   tclsh tests/linearity.test

3 Corner figures
----------------

The corner figures came from this command.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/stim_channel.toml linearity --schematic --samples 0

Table 2 gives the figures at each corner, with the place of the worst value that the post script names.
The limit of both rows is 0.5 LSB.

.. list-table:: Table 2. Largest DNL and INL at each corner (schematic)
   :header-rows: 1
   :widths: 20 15 25 15 25

   * - Corner
     - DNL (LSB)
     - Worst DNL
     - INL (LSB)
     - Worst INL
   * - tt
     - 0.00738
     - cathodic, code 1
     - 0.01533
     - cathodic, code 5
   * - ss_hot_low
     - 0.00517
     - cathodic, code 1
     - 0.01087
     - cathodic, code 5
   * - ff_cold_high
     - 0.01205
     - cathodic, code 1
     - 0.02634
     - cathodic, code 6
   * - sf
     - 0.00724
     - cathodic, code 1
     - 0.01500
     - cathodic, code 5
   * - fs
     - 0.00754
     - cathodic, code 1
     - 0.01572
     - cathodic, code 5

Both rows are met at every corner, and the worst case is ff_cold_high with 0.01205 LSB of DNL and 0.02634 LSB of INL.

4 Monte Carlo figures
---------------------

The Monte Carlo figures came from 40 fixed-seed mismatch samples at tt.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/stim_channel.toml linearity --schematic --samples 40

Table 3 summarises the 40 samples.

.. list-table:: Table 3. Largest DNL and INL over 40 mismatch samples at tt (schematic)
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Figure
     - Least (LSB)
     - Mean (LSB)
     - Sigma (LSB)
     - Worst (LSB)
     - Worst sample
   * - dnl_lsb
     - 0.01395
     - 0.0518
     - 0.0252
     - 0.12097
     - 11, cathodic, code 8
   * - inl_lsb
     - 0.01977
     - 0.0513
     - 0.0194
     - 0.10687
     - 37, cathodic, code 5

Both rows dnl_mc and inl_mc are met in every sample.

5 Full-scale current
--------------------

The linearity bench's code 15 currents are compared with the fullscale bench, which averages the transient current into 1 kOhm and 100 nF over each settled phase.
The fullscale figures came from this command on the same schematic.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/stim_channel.toml fullscale --schematic --samples 0

Table 4 gives both figures at each corner.
The difference is the linearity figure less the fullscale figure.

.. list-table:: Table 4. Full-scale current, DC into 1 kOhm against the transient mean into 1 kOhm and 100 nF
   :header-rows: 1
   :widths: 18 12 16 16 18 20

   * - Corner
     - Phase
     - Linearity (uA)
     - Fullscale (uA)
     - Difference (uA)
     - Difference (%)
   * - tt
     - source
     - 96.0427
     - 96.0425
     - +0.0002
     - +0.000
   * - tt
     - sink
     - 96.7785
     - 96.7589
     - +0.0196
     - +0.020
   * - ss_hot_low
     - source
     - 96.0292
     - 96.0290
     - +0.0002
     - +0.000
   * - ss_hot_low
     - sink
     - 96.6172
     - 96.6118
     - +0.0054
     - +0.006
   * - ff_cold_high
     - source
     - 96.1015
     - 96.1021
     - -0.0006
     - -0.001
   * - ff_cold_high
     - sink
     - 97.1854
     - 97.1277
     - +0.0577
     - +0.059
   * - sf
     - source
     - 96.0431
     - 96.0430
     - +0.0001
     - +0.000
   * - sf
     - sink
     - 96.7826
     - 96.7648
     - +0.0178
     - +0.018
   * - fs
     - source
     - 96.0425
     - 96.0423
     - +0.0002
     - +0.000
   * - fs
     - sink
     - 96.7766
     - 96.7551
     - +0.0215
     - +0.022

The largest difference is 0.059 %, sink at ff_cold_high, well inside the 1 % that the design review asks for.
The DC sink current is the higher one at every corner.
In the transient the capacitor charges by up to 96 mV during the cathodic phase and pulls E1 down by as much, which is the likely cause.

6 Run time
----------

One ngspice run of the deck takes 14 s to 20 s on one thread, depending on the corner.
The corner command of section 3 took 22 s to 24 s of wall time with the five corners in parallel, and the Monte Carlo command of section 4 took 3 min 29 s for 45 runs on 8 cores.

7 Figures of the present schematic
----------------------------------

The schematic since commit fe702c2 has keep-alive currents of about 80 nA in MXP and in the polarity mirror, and no XCASC.
The keep-alive currents add the same offset to every code, which the end-point line takes out.
Table 5 gives the figures of ``signoff run signoff/stim_channel.toml`` on the commit that last changed the compliance bench, and the full-scale currents of ``signoff sim signoff/stim_channel.toml linearity --schematic --samples 0`` and of the same command for fullscale on that schematic.

.. list-table:: Table 5. Linearity of the present schematic
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Worst
     - Where
   * - DNL at the corners
     - 0.01091 LSB
     - ff_cold_high
   * - INL at the corners
     - 0.02512 LSB
     - ff_cold_high
   * - DNL over 40 samples
     - 0.09957 LSB
     - tt sample 1
   * - INL over 40 samples
     - 0.08825 LSB
     - tt sample 37
   * - Full-scale sink current, linearity against fullscale
     - 97.886 uA against 97.828 uA, 0.06 %
     - ff_cold_high

At every corner the two benches' full-scale currents agree within 0.06 % in both polarities, inside the 1 % that the design review asks for.


8 Stepped codes in one transient
--------------------------------

Once both conveyor loops stayed in regulation between phases, no operating point of the channel converged by a direct Newton solve.
The first Newton step from the all-zero guess turns the solution NaN, because the kit's compiled MOS model limits no step; from a neighbouring code's solution, a change of code flips the bit switches' inverters, and Newton failed there too at most codes.
Each point then took gmin stepping, about 800 Newton iterations or 1.9 s of one core at tt, and the first point of each sweep source stepping.
The bench of that time solved the four codes of each pair of high bits in one DC sweep of the two low bits, with ``noopiter`` and ``nodedamping``, and took 78 s of one core at tt.
Holding every node near a converged solution with ``.nodeset`` brought a direct solve down to 15 to 31 iterations, but only for the same code or one bit away, so it gave no general start.

A first transient that stepped the codes, with ANODIC high for 16 dwells of 8 us, 16 idle dwells and CATHODIC high for 16 more, agreed with the operating points within 1 nA at codes 1 to 15 at ff_cold_high.
It stopped with "Timestep too small" at every retried step in 34 of 40 Monte Carlo samples of a sign-off run, with a charge tolerance of 1 pC and backward Euler, and was dropped then.

The present bench (section 1) integrates by backward Euler with the default charge tolerance, and runs through benches/transient.py, which reruns a stopped transient at a smaller step.
By second-order Gear it took about two thirds of the time, but 2 of 9 runs stopped once, against none of the same 9 by backward Euler.
Table 6 compares it with the operating-point bench at the five corners.
The operating-point figures are those of the sign-off run on commit fa73ac1.
The transient figures came from the command below on commit 2fc1812, whose schematic differs from fa73ac1's only in the H-bridge drivers and in the order of the phase decodes' inputs, which carry no current at DC.

.. code-block:: sh

   export PDK=ihp-sg13g2
   signoff sim signoff/stim_channel.toml linearity --schematic --samples 0

.. list-table:: Table 6. Stepped transient against operating points
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - DNL, transient (LSB)
     - DNL, operating points (LSB)
     - INL, transient (LSB)
     - INL, operating points (LSB)
   * - tt
     - 0.00688
     - 0.00729
     - 0.01529
     - 0.01556
   * - ss_hot_low
     - 0.00444
     - 0.00518
     - 0.01048
     - 0.01096
   * - ff_cold_high
     - 0.01195
     - 0.0121
     - 0.02703
     - 0.02713
   * - sf
     - 0.00675
     - 0.00718
     - 0.01500
     - 0.01527
   * - fs
     - 0.00704
     - 0.00743
     - 0.01566
     - 0.01591

The two benches differ by at most 0.0007 LSB, about 4.5 nA, against limits of 0.5 LSB.
Code by code at tt, a run by second-order Gear read every current within 1 nA of the operating points', except cathodic code 0, which it read 1.5 nA, 2e-4 LSB, higher: the small currents still creep 4 us after the change of phase.
The five corners took 41 s of wall time in that command, with the five runs in parallel, against 78 s of one core for the operating-point bench at tt alone.


9 Dropped DAC unit
------------------

The fault dac_unit_dropped, tests/cases/faults/dac_unit_dropped.patch, leaves the first B3 mirror unit in the middle row of dac_array as a dummy and narrows XMB3 in cells/dac_array.spice from 16 um to 14 um.
B3 then keeps 7 of its 8 mirror units, and its cascode keeps all 8.
LVS of the faulted dac_array passes, so only the specification rows can catch the fault.
signoff/stim_channel.toml holds it to dnl and signoff/primitives.toml to dac_ratio.

Codes 7 and 8 both give 7 units under the fault.
With the end-point LSB of 14/15 of a unit, the hand calculation gives a DNL of exactly -1 LSB at code 8, and an INL of +0.5 LSB at code 7 and -0.5 LSB at code 8.
Table 7 compares it with ``signoff sim signoff/primitives.toml dac_ratio --corner tt`` and ``signoff sim signoff/stim_channel.toml linearity --corner tt`` on two copies of the project at commit 3389f7b, one with the patch applied, each after ``make layout netlist``.

.. list-table:: Table 7. Figures at tt with and without the fault
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Clean
     - Faulted
     - Limit
   * - dac_ratio.error_lsb
     - 0.00054 LSB
     - 0.998 LSB
     - 0.05 LSB
   * - linearity.dnl_lsb
     - 0.00729 LSB
     - 0.998 LSB
     - 0.5 LSB
   * - linearity.inl_lsb
     - 0.01556 LSB
     - 0.514 LSB
     - 0.5 LSB

The faulted DNL is worst at code 8 in both polarities, as calculated.
The faulted INL lies only just over its limit, and over the 40 Monte Carlo samples at tt it reads 0.452 LSB to 0.578 LSB, so the fault is held to dnl, which reads 0.892 LSB to 1.073 LSB there.
In ``signoff run signoff/primitives.toml --only faults`` the fault missed dac_ratio at all three corners, 0.9977 LSB to 0.9983 LSB, and the run took 23 s.
In ``signoff run signoff/stim_channel.toml --only faults`` it missed dnl at all five corners, 0.9975 LSB to 0.9984 LSB.
That run took 21 min 22 s of wall time on 8 cores, with the three faults of the channel.
About 20 minutes of it was the clean run of every specification row that signoff makes at ``-j 2`` before it judges the faults, and dac_unit_dropped's own patch, build and dnl runs took 82 s of wall time beside the other two faults.
