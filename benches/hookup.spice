* ----------------------------------------------------------------------------
* hookup.spice    channel under test, supply, reference, codes, electrode
* ----------------------------------------------------------------------------

* Defaults
* A bench sets its own values by .param after this file, or by alterparam
* and reset. Codes and trims are whole numbers, decoded to bit levels here.
.param code  = 15
.param trim  = 16
.param load  = 1k
.param cap   = 100n
.param edge  = 1n
.param start = 10u
.param phase = 100u
.param gap   = 10u
.param period = 320u
.param hold   = 0

XDUT VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ANODIC CATHODIC SHORT E1 E2 stim_channel

* Supply and reference
* IREF draws its current from VDD, so the current of VDD holds IREF too.
* CIREF stands for the reference line's wiring and source. With the ideal
* current source alone, 16 of 24 transients of a code edge at ff_cold_high
* stopped with the solution NaN, and none with 0.1 pF or 1 pF there.
VDD   VDD    0    {vdd}
VSS   VSS    0    0
IREF  VDD    IREF 2.56u
CIREF IREF   VSS  1p

* Codes
VC0   CODE0  0    {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
VC1   CODE1  0    {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
VC2   CODE2  0    {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
VC3   CODE3  0    {vdd * (floor(code / 8)  - 2 * floor(code / 16))}

* Trims
VT0   TRIM0  0    {vdd * (floor(trim / 1)  - 2 * floor(trim / 2))}
VT1   TRIM1  0    {vdd * (floor(trim / 2)  - 2 * floor(trim / 4))}
VT2   TRIM2  0    {vdd * (floor(trim / 4)  - 2 * floor(trim / 8))}
VT3   TRIM3  0    {vdd * (floor(trim / 8)  - 2 * floor(trim / 16))}
VT4   TRIM4  0    {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}

* Electrode, current positive out of E1
VE1   E1     EM   0
RE    EM     EC   {load}
CE    EC     E2   {cap}

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------

* The first Newton solve from the all-zero guess turns NaN within a few
* iterations, as the kit's compiled MOS model limits no step, and with every
* switch on E1 off the capacitor leaves the electrode open at DC. noopiter
* goes straight to gmin stepping, which converges.
.option noopiter

* KLU in place of the default sparse solver. On the extracted cells the
* factorisation took two thirds of a transient's time, and KLU cut the
* whole transient to a third; on the schematic the figures are the same.
.option klu
