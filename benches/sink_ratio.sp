sink_ratio bench: conveyor sink mirror MON against MXN
* ----------------------------------------------------------------------------
* sink_ratio.sp    ratio error of the sink mirror's output group
* ----------------------------------------------------------------------------

* MXN is diode-connected and takes the full-scale DAC current from the
* supply, as the polarity mirror delivers it. BAMP stands for the sink
* amplifier: it drives CAS until XMON sits at MXN's drain voltage plus
* amp_offset, and clamps to the rails so that the operating point cannot
* latch with CAS far outside them. MON stands at 2.0 V, where E1 sits with
* E2 at VDD and code 8 into 25 kOhm.

* At the default reltol of 1e-3 the first operating point of the extracted
* sink mirror stopped with its input devices carrying 0.33 % more than IDAC.
.option reltol = 1e-6
.param amp_gain   = 1e6
.param amp_offset = 0
.param cas_hold   = 0

XDUT  VSS MXN CAS MXN MON XMON sink_mirror
VSS   VSS  0     0
VDD   VDD  0     {vdd}
IDAC  VDD  MXN   9.6u
BAMP  CAS  0     V = max(0, min({vdd}, {cas_hold} + {amp_gain} * (v(MXN) + {amp_offset} - v(XMON))))
VMON  MON  0     2.0

.control
let unit = 9.6e-6

* ----------------------------------------------------------------------------
* Channel condition
* ----------------------------------------------------------------------------

op
let mon_error = 100 * (-i(VMON) / (10 * unit) - 1)
let gate      = v(MXN)
let xmon      = v(XMON)
let cas       = v(CAS)
let mon       = v(MON)
echo "gate_v = $&gate"
echo "xmon_v = $&xmon"
echo "cas_v = $&cas"
echo "mon_v = $&mon"
echo "mon_error_pct = $&mon_error"
set cas_held = "$&cas"

* ----------------------------------------------------------------------------
* XMON 0.1 V above MXN's drain
* ----------------------------------------------------------------------------

* The held error is too small to compare with a hand estimate, so this run
* gives the amplifier an offset that stands MON's drain off MXN's.
alterparam amp_offset = 0.1
reset
op
let mon_error = 100 * (-i(VMON) / (10 * unit) - 1)
let xmon      = v(XMON)
echo "offset_xmon_v = $&xmon"
echo "offset_mon_error_pct = $&mon_error"

* ----------------------------------------------------------------------------
* Cascode alone, MON at 3.0 V
* ----------------------------------------------------------------------------

* CAS stays where the amplifier put it in the channel condition, and only
* the cascode keeps XMON in place as MON rises by 1 V.
alterparam amp_offset = 0
alterparam amp_gain   = 0
alterparam cas_hold   = $cas_held
reset
alter VMON dc = 3.0
op
let mon_error = 100 * (-i(VMON) / (10 * unit) - 1)
let xmon      = v(XMON)
let mon       = v(MON)
echo "cascode_mon_v = $&mon"
echo "cascode_xmon_v = $&xmon"
echo "cascode_mon_error_pct = $&mon_error"
.endc
.end
