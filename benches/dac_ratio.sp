dac_ratio bench: DAC array groups against the 4-unit reference
* ----------------------------------------------------------------------------
* dac_ratio.sp    ratio error of the DAC array's groups
* ----------------------------------------------------------------------------

* The reference group is diode-connected through its cascode, as in the
* channel's bias branch, and its current comes from the supply as IREF does
* on the chip. The cascode gate sits at 1.2 V so that the unit drains stay
* near 0.44 V, about 0.2 V above saturation at tt.
XDUT VSS REF CAS REF B0 B1 B2 B3 dac_array
VSS  VSS 0   0
VDD  VDD 0   {vdd}
IREF VDD REF 2.56u
VCAS CAS 0   1.2
VB0  B0  0   1.0
VB1  B1  0   1.0
VB2  B2  0   1.0
VB3  B3  0   1.0

.control
op
let unit   = 2.56e-6 / 4
let error  = vector(4)
let error[0] = abs(-i(VB0) / unit - 1)
let error[1] = abs(-i(VB1) / unit - 2)
let error[2] = abs(-i(VB2) / unit - 4)
let error[3] = abs(-i(VB3) / unit - 8)
let worst  = vecmax(error)
let group1 = error[0]
let group8 = error[3]
let signed1 = -i(VB0) / unit - 1
let signed8 = -i(VB3) / unit - 8
let gate   = v(REF)
echo "error_lsb = $&worst"
echo "group1_lsb = $&group1"
echo "group8_lsb = $&group8"
echo "group1_signed_lsb = $&signed1"
echo "group8_signed_lsb = $&signed8"
echo "gate_v = $&gate"
.endc
.end
