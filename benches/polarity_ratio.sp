polarity_ratio bench: polarity mirror OUT against IN
* ----------------------------------------------------------------------------
* polarity_ratio.sp    ratio error of the 1:1 polarity mirror
* ----------------------------------------------------------------------------

* IN is diode-connected and carries the full-scale DAC current from the
* supply. OUT feeds MXN's diode in the channel, so it stands at 0.78 V, about
* MXN's drain voltage at tt in the bench sink_ratio. EOUT lets the second run
* put OUT at IN's drain voltage instead.

* At the default reltol of 1e-3 the first operating point of the extracted
* sink mirror stopped with its input devices carrying 0.33 % more than IDAC.
.option reltol = 1e-6
.param out_follow = 0
.param out_bias   = 0.78

XDUT  VDD IN IN OUT polarity_mirror
VDD   VDD   0     {vdd}
IDAC  IN    0     9.6u
EOUT  BASE  0     IN 0 {out_follow}
VOUT  OUT   BASE  {out_bias}

.control
let unit = 9.6e-6

* ----------------------------------------------------------------------------
* Channel condition
* ----------------------------------------------------------------------------

op
let out_error = 100 * (i(VOUT) / unit - 1)
let gate      = v(IN)
let out       = v(OUT)
echo "gate_v = $&gate"
echo "out_v = $&out"
echo "out_error_pct = $&out_error"

* ----------------------------------------------------------------------------
* OUT at IN's drain voltage
* ----------------------------------------------------------------------------

alterparam out_follow = 1
alterparam out_bias   = 0
reset
op
let out_error = 100 * (i(VOUT) / unit - 1)
let out       = v(OUT)
echo "held_out_v = $&out"
echo "held_out_error_pct = $&out_error"
.endc
.end
