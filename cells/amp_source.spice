* ----------------------------------------------------------------------------
* amp_source.spice    source half amplifier, NMOS pair
* ----------------------------------------------------------------------------
* Source half: NMOS input pair, PMOS mirror load, PMOS common-source output
* with Miller compensation. OUT falls when INP rises above INN. The Miller
* capacitor is a MIM of three 10 um plates, 0.45 pF in all: a MOS capacitor
* left inversion at low codes and the loop then oscillated. A long PMOS in
* triode, of the order of 100 kOhm, lies in series with it and moves the
* capacitor's zero from the right half-plane, where it sat near the
* unity-gain frequency, into the left. The output stage runs at 1.28 uA so
* that the cascode gate slews to its full-scale voltage within settling.
* The input pair is the cell pair_nmos_abba, whose schematic the deck that
* reads this one also reads.
.subckt amp_source VDD VSS INP INN OUT G
XPAIR  VSS TAIL INP INN LOAD STAGE pair_nmos_abba
XTAIL  TAIL  G     VSS VSS sg13_hv_nmos w=2u  l=8u  ng=2
XLD    LOAD  LOAD  VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XLS    STAGE LOAD  VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XOUTP  OUT   STAGE VDD VDD sg13_hv_pmos w=8u  l=2u  ng=8
XOUTN  OUT   G     VSS VSS sg13_hv_nmos w=4u  l=8u  ng=4
XZERO  ZERO  VSS   STAGE VDD sg13_hv_pmos w=1u l=10u ng=1
XC1    ZERO  OUT cap_cmim w=10u l=10u
XC2    ZERO  OUT cap_cmim w=10u l=10u
XC3    ZERO  OUT cap_cmim w=10u l=10u
.ends
