source_ratio bench: conveyor source mirror groups against MXP
* ----------------------------------------------------------------------------
* source_ratio.sp    ratio error of the source mirror's groups
* ----------------------------------------------------------------------------

* MXP is diode-connected and carries the full-scale DAC current from the
* supply. BAMP stands for the source amplifier: it drives CAS until XMOP sits
* at MXP's drain voltage plus amp_offset, and clamps to the rails so that the
* operating point cannot latch with CAS far outside them. The trim groups
* feed XMOP through zero-volt sources, as at trim code 31, so that each
* group's current is read on its own. MOP stands at 1.3 V, the electrode
* voltage at code 8 into 25 kOhm.

* At the default reltol of 1e-3 the first operating point of the extracted
* sink mirror stopped with its input devices carrying 0.33 % more than IDAC.
.option reltol = 1e-6
.param amp_gain   = 1e6
.param amp_offset = 0
.param cas_hold   = 0

XDUT  VDD MXP CAS MXP MOP XMOP T0 T1 T2 T3 T4 source_mirror
VDD   VDD  0     {vdd}
IDAC  MXP  0     9.6u
BAMP  CAS  0     V = max(0, min({vdd}, {cas_hold} + {amp_gain} * (v(MXP) + {amp_offset} - v(XMOP))))
VMOP  MOP  0     1.3
VT0   T0   XMOP  0
VT1   T1   XMOP  0
VT2   T2   XMOP  0
VT3   T3   XMOP  0
VT4   T4   XMOP  0

.control
let unit = 9.6e-6 / 16

* ----------------------------------------------------------------------------
* Channel condition
* ----------------------------------------------------------------------------

op
let trim_current = i(VT0) + i(VT1) + i(VT2) + i(VT3) + i(VT4)
let mop_current  = i(VMOP) - trim_current
let mop_error    = 100 * (mop_current / (144 * unit) - 1)
let t0_error     = 100 * (i(VT0) / unit - 1)
let t1_error     = 100 * (i(VT1) / (2 * unit) - 1)
let t2_error     = 100 * (i(VT2) / (4 * unit) - 1)
let t3_error     = 100 * (i(VT3) / (8 * unit) - 1)
let t4_error     = 100 * (i(VT4) / (16 * unit) - 1)
let code16_error = 100 * ((mop_current + i(VT4)) / (160 * unit) - 1)
let gate         = v(MXP)
let xmop         = v(XMOP)
let cas          = v(CAS)
let mop          = v(MOP)
echo "gate_v = $&gate"
echo "xmop_v = $&xmop"
echo "cas_v = $&cas"
echo "mop_v = $&mop"
echo "mop_error_pct = $&mop_error"
echo "t0_error_pct = $&t0_error"
echo "t1_error_pct = $&t1_error"
echo "t2_error_pct = $&t2_error"
echo "t3_error_pct = $&t3_error"
echo "t4_error_pct = $&t4_error"
echo "code16_error_pct = $&code16_error"
set cas_held = "$&cas"

* ----------------------------------------------------------------------------
* XMOP 0.1 V below MXP's drain
* ----------------------------------------------------------------------------

* The held errors are too small to compare with a hand estimate, so this run
* gives the amplifier an offset that stands the output devices' drains off
* the input's.
alterparam amp_offset = -0.1
reset
op
let trim_current = i(VT0) + i(VT1) + i(VT2) + i(VT3) + i(VT4)
let mop_current  = i(VMOP) - trim_current
let mop_error    = 100 * (mop_current / (144 * unit) - 1)
let t0_error     = 100 * (i(VT0) / unit - 1)
let t4_error     = 100 * (i(VT4) / (16 * unit) - 1)
let xmop         = v(XMOP)
echo "offset_xmop_v = $&xmop"
echo "offset_mop_error_pct = $&mop_error"
echo "offset_t0_error_pct = $&t0_error"
echo "offset_t4_error_pct = $&t4_error"

* ----------------------------------------------------------------------------
* Cascode alone, MOP at 0.3 V
* ----------------------------------------------------------------------------

* CAS stays where the amplifier put it in the channel condition, and only
* the cascode keeps XMOP in place as MOP falls by 1 V.
alterparam amp_offset = 0
alterparam amp_gain   = 0
alterparam cas_hold   = $cas_held
reset
alter VMOP dc = 0.3
op
let trim_current = i(VT0) + i(VT1) + i(VT2) + i(VT3) + i(VT4)
let mop_current  = i(VMOP) - trim_current
let mop_error    = 100 * (mop_current / (144 * unit) - 1)
let t4_error     = 100 * (i(VT4) / (16 * unit) - 1)
let xmop         = v(XMOP)
let mop          = v(MOP)
echo "cascode_mop_v = $&mop"
echo "cascode_xmop_v = $&xmop"
echo "cascode_mop_error_pct = $&mop_error"
echo "cascode_t4_error_pct = $&t4_error"
.endc
.end
