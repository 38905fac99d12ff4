* ----------------------------------------------------------------------------
* amp_sink.spice    sink half amplifier, PMOS pair
* ----------------------------------------------------------------------------
* Sink half: PMOS input pair, NMOS mirror load, NMOS common-source output
* with Miller compensation through a long NMOS in triode, as in the
* source half. OUT falls when INP rises above INN.
* The input pair is the cell pair_pmos_abba, whose schematic the deck that
* reads this one also reads.
.subckt amp_sink VDD VSS INP INN OUT PB
XPAIR  VDD TAIL INP INN LOAD STAGE pair_pmos_abba
XTAIL  TAIL  PB    VDD VDD sg13_hv_pmos w=2u  l=2u  ng=2
XLD    LOAD  LOAD  VSS VSS sg13_hv_nmos w=2u  l=2u  ng=2
XLS    STAGE LOAD  VSS VSS sg13_hv_nmos w=2u  l=2u  ng=2
XOUTN  OUT   STAGE VSS VSS sg13_hv_nmos w=8u  l=2u  ng=8
XOUTP  OUT   PB    VDD VDD sg13_hv_pmos w=4u  l=2u  ng=4
XZERO  ZERO  VDD   STAGE VSS sg13_hv_nmos w=0.5u l=10u ng=1
XC1    ZERO  OUT cap_cmim w=10u l=10u
XC2    ZERO  OUT cap_cmim w=10u l=10u
XC3    ZERO  OUT cap_cmim w=10u l=10u
.ends
