* ----------------------------------------------------------------------------
* absent_net.spice    flat channel with one node that hand.txt lacks
* ----------------------------------------------------------------------------

* CASD is the node that hand.txt does not hold
.subckt stim_channel VDD VSS ANODIC CATHODIC E1 E2
RA ANODIC SA 1k
RC CATHODIC SC 1k
RP VDD CASP 1k
RN VSS CASN 1k
RD VDD CASD 1k
RE E1 E1__a_1_2t0 1
.ends
