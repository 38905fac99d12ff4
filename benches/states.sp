states bench: every switch state of Table 3.4, full scale into 1 kOhm
* ----------------------------------------------------------------------------
* states.sp    switch states, interlock and shorting of the channel
* ----------------------------------------------------------------------------

* Backward Euler: trapezoidal steps failed at the phase edges at one corner.
.options method=gear maxord=1

XDUT VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ANODIC CATHODIC SHORT E1 E2 stim_channel

* Supply, reference and codes
VDD   VDD      0 PWL(0 0 1u {vdd})
VSS   VSS      0 0
IREF  VDD      IREF PWL(0 0 1u 0 2u 2.56u)
VC0   CODE0    0 {vdd}
VC1   CODE1    0 {vdd}
VC2   CODE2    0 {vdd}
VC3   CODE3    0 {vdd}
VT0   TRIM0    0 0
VT1   TRIM1    0 0
VT2   TRIM2    0 0
VT3   TRIM3    0 0
VT4   TRIM4    0 {vdd}

* ----------------------------------------------------------------------------
* Control sequence
* ----------------------------------------------------------------------------

* Times in us. The supply ramps up in 1 us from an all-zero start (uic), as
* in the fullscale bench, and IREF follows. Idle with SHORT until 5, idle
* without SHORT until 10, off with SHORT low until 15, then 16 us for the
* bias to settle. The standard pulse follows: cathodic 31 to 131, gap to
* 141, anodic to 241, SHORT to 341. Both phases then rise together from idle
* at 343, SHORT comes and goes at 348 and 353, and each phase in turn falls
* and rises again every 5 us, so that Both is entered from either phase and
* left to either. EN falls at 379 in the last cathodic phase.
*
* The control edges take 1 ns. With 10 ns edges the run stopped in six of
* nine corner and channel-variant runs, a few ns into an edge that opens or
* closes SA or SC, and with 100 ns edges in eight.
VEN   EN       0 PWL(0 {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd}
+                    379u {vdd} 379.001u 0)
VSH   SHORT    0 PWL(0 {vdd} 5u {vdd} 5.001u 0
+                    241.02u 0 241.021u {vdd} 341u {vdd} 341.001u 0
+                    348u 0 348.001u {vdd} 353u {vdd} 353.001u 0)
VCAT  CATHODIC 0 PWL(0 0 31u 0 31.001u {vdd} 131u {vdd} 131.001u 0
+                    343u 0 343.001u {vdd} 364u {vdd} 364.001u 0
+                    369u 0 369.001u {vdd})
VAN   ANODIC   0 PWL(0 0 141u 0 141.001u {vdd} 241u {vdd} 241.001u 0
+                    343u 0 343.001u {vdd} 354u {vdd} 354.001u 0
+                    359u 0 359.001u {vdd} 374u {vdd} 374.001u 0)

* Electrode, current positive out of E1
VE1   E1       EM 0
RE    EM       EC 1k
CE    EC       E2 100n

.control
* ngspice starts two threads by default, and each run must use one.
set num_threads=1

* A 0.1 us maximum step: at 1 us the run stopped in five of nine corner and
* channel-variant runs, 2 to 3 us into a phase where an amplifier comes off
* its rail.
let reached = 0
tran 0.1u 384u 0 0.1u uic
let reached = vecmax(time)
if reached lt 383.9u
  echo "run stopped at $&reached s"
  quit 1
end
let half = mean(v(vdd)) / 2

* Expected states, 1 for closed
*                                  check  SA SC HV HG SS
compose idle_short           values 4u     0  0  0  1  1
compose idle                 values 9u     0  0  0  1  0
compose off                  values 14u    0  0  0  1  1
compose cathodic             values 130u   0  1  1  0  0
compose gap                  values 140u   0  0  0  1  0
compose anodic               values 240u   1  0  0  1  0
compose short                values 340u   0  0  0  1  1
compose both                 values 347u   0  0  0  1  0
compose both_short           values 352u   0  0  0  1  1
compose cathodic_after_both  values 358u   0  1  1  0  0
compose both_after_cathodic  values 363u   0  0  0  1  0
compose anodic_after_both    values 368u   1  0  0  1  0
compose both_after_anodic    values 373u   0  0  0  1  0
compose cathodic_before_off  values 378u   0  1  1  0  0
compose en_low_in_phase      values 383u   0  0  0  1  1

* State checks
let state_errors = 0
foreach state idle_short idle off cathodic gap anodic short both both_short
+ cathodic_after_both both_after_cathodic anodic_after_both both_after_anodic
+ cathodic_before_off en_low_in_phase
  let row = $state
  let moment = row[0]
  let column = 1
  foreach switch sa sc hv hg ss
    meas tran level find v(xdut.$switch) at=$&moment
    let closed = level gt half
    if closed ne row[column]
      let state_errors = state_errors + 1
      echo "mismatch: $state $switch"
    end
    let column = column + 1
  end
end

* Edges once the supply is up
let powered = time gt 2u
let points = length(powered)
let both_powered = powered[1,points-1] * powered[0,points-2]

* HV and HG closed together
let hv_closed = v(xdut.hv) gt half
let hg_closed = v(xdut.hg) gt half
let overlap = hv_closed * hg_closed * powered
let overlap_steps = overlap[1,points-1] - overlap[0,points-2]
let overlap_count = floor(mean(overlap_steps gt 0) * (points - 1) + 0.5)
let lower_control = (v(xdut.hv) + v(xdut.hg) - abs(v(xdut.hv) - v(xdut.hg))) / 2
let overlap_peak_v = vecmax(lower_control * powered)

* SA and SC closed together
let sa_closed = v(xdut.sa) gt half
let sc_closed = v(xdut.sc) gt half
let phase_overlap = sa_closed * sc_closed * powered
let phase_steps = phase_overlap[1,points-1] - phase_overlap[0,points-2]
let phase_overlap_count = floor(mean(phase_steps gt 0) * (points - 1) + 0.5)

* Break-before-make
* After the power-up HG is closed and HV open, so the k-th closing of HV
* follows the k-th opening of HG, and the k-th closing of HG the k-th
* opening of HV. A negative gap is an overlap.
let hv_steps = (hv_closed[1,points-1] - hv_closed[0,points-2]) * both_powered
let hg_steps = (hg_closed[1,points-1] - hg_closed[0,points-2]) * both_powered
let hv_closings = floor(mean(hv_steps gt 0) * (points - 1) + 0.5)
let hv_openings = floor(mean(hv_steps lt 0) * (points - 1) + 0.5)
let hg_closings = floor(mean(hg_steps gt 0) * (points - 1) + 0.5)
let hg_openings = floor(mean(hg_steps lt 0) * (points - 1) + 0.5)
let break_before_make = 1
let handovers = 0
let edge = 1
while edge le hv_closings
  if edge le hg_openings
    meas tran dead trig v(xdut.hg) val=$&half td=2u fall=$&edge
+   targ v(xdut.hv) val=$&half td=2u rise=$&edge
    if dead lt break_before_make
      let break_before_make = dead
    end
    let handovers = handovers + 1
  end
  let edge = edge + 1
end
let edge = 1
while edge le hv_openings
  if edge le hg_closings
    meas tran dead trig v(xdut.hv) val=$&half td=2u fall=$&edge
+   targ v(xdut.hg) val=$&half td=2u rise=$&edge
    if dead lt break_before_make
      let break_before_make = dead
    end
    let handovers = handovers + 1
  end
  let edge = edge + 1
end
let break_before_make_ns = break_before_make * 1e9

* Charge in the gap and on the capacitor
meas tran cathodic_charge integ i(VE1) from=31u      to=131.001u
meas tran gap_charge      integ i(VE1) from=131.001u to=141u
meas tran start_ec        find v(ec)   at=241.021u
meas tran start_e2        find v(e2)   at=241.021u
meas tran end_ec          find v(ec)   at=341u
meas tran end_e2          find v(e2)   at=341u
let cathodic_charge_nc = cathodic_charge * 1e9
let gap_charge_nc      = gap_charge * 1e9
let short_start_mv     = (start_ec - start_e2) * 1e3
let residual_mv        = (end_ec - end_e2) * 1e3

echo "state_errors = $&state_errors"
echo "overlap_count = $&overlap_count"
echo "overlap_peak_v = $&overlap_peak_v"
echo "phase_overlap_count = $&phase_overlap_count"
echo "handovers = $&handovers"
echo "break_before_make_ns = $&break_before_make_ns"
echo "cathodic_charge_nc = $&cathodic_charge_nc"
echo "gap_charge_nc = $&gap_charge_nc"
echo "short_start_mv = $&short_start_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
