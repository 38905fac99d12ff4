* ----------------------------------------------------------------------------
* no_switch.spice    flat channel without the anodic switch control
* ----------------------------------------------------------------------------

.subckt stim_channel VDD VSS ANODIC CATHODIC E1 E2
RC CATHODIC SC 1k
RP VDD CASP 1k
RN VSS CASN 1k
RE E1 E1__a_1_2t0 1
.ends
