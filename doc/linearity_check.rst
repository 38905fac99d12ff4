DAC linearity of the stimulator channel
=======================================

This note gives the static DNL and INL of the channel's amplitude DAC, measured at the electrode in both polarities.
Section 8 records a bench that stepped the codes through one transient, which was tried and dropped.
Sections 2 to 6 give the figures of the channel schematic channel/stim_channel.spice as of commit 7eebb71, which included the bias capacitor XCASC.
Section 7 gives those of the schematic with the keep-alive bias and without XCASC.

1 Method
--------

The deck benches/linearity.sp loads E1 and E2 with 1 kOhm alone, because the electrode capacitor would block the DC current.
EN is high, SHORT is low and TRIM is at code 16.
One ngspice process solves the DC operating point of every code from 0 to 15, first with ANODIC high and CATHODIC low, then the reverse.
The loop changes the code and phase inputs with ``alter`` between operating points, so a Monte Carlo sample keeps its mismatch for all 32 points.
Each current, positive out of E1, goes to linearity_currents.txt in the run's folder, and the deck prints the code 15 currents as fullscale_source_ua and fullscale_sink_ua.

Without help, the operating points of cathodic codes 2 and 11 fail at tt, because the idle half of the conveyor leaves nodes with no DC path.
The deck therefore sets ``rshunt=1e12``, which puts 1 TOhm from every node to ground.
At tt this moves each current by less than 0.3 nA, and the DNL and INL by about 1e-6 LSB, against a run without the shunt on the codes where both converge.
The deck deletes every earlier result before each operating point, so a failed point writes no current and leaves an error in the log, which voids the run.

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

Once both conveyor loops stayed in regulation between phases, no operating point of the channel converged by a direct Newton solve, and each needed gmin stepping, about 1.9 s of one core at tt.
The deck now solves the four codes of each pair of high bits in one DC sweep of the two low bits, with ``noopiter`` and ``nodedamping``, which took a third fewer iterations than the plain operating points for the same currents.

A bench that stepped the codes through one transient was tried in its place.
ANODIC was high for 16 dwells of 8 us while the code inputs counted from 0 to 15, the channel idled for 16 dwells, and CATHODIC was high for the next 16 while the codes counted again, and each current was the mean of the last microsecond of its dwell.
Table 6 compares it with the operating points at ff_cold_high on the present schematic.

.. list-table:: Table 6. Stepped transient against operating points, ff_cold_high
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Stepped transient
     - Operating points
   * - DNL
     - 0.01183 LSB
     - 0.0121 LSB
   * - INL
     - 0.02695 LSB
     - 0.02713 LSB
   * - Code 0, anodic and cathodic
     - 1.37 nA and -1.77 nA off
     -
   * - Codes 1 to 15, both polarities
     - within 1 nA
     -

The figures agree, but with a charge tolerance of 1 pC, which made it faster than the operating points, the transient stopped with "Timestep too small" at every retried step in 34 of 40 Monte Carlo samples of a sign-off run.
The operating points, which converge at every point, therefore stay the bench.
