dac_ratio_hand: small-signal figures of one DAC unit
* ----------------------------------------------------------------------------
* dac_ratio_hand.sp    small-signal figures of one DAC unit
* ----------------------------------------------------------------------------

* Run beside the kit's .spiceinit (or with SPICE_USERINIT_DIR pointing at its
* folder), which loads the PSP model and lets the corner library be found by
* name.
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3

* ----------------------------------------------------------------------------
* Reference unit
* ----------------------------------------------------------------------------

* One unit of the reference group, diode-connected through its cascode as in
* benches/dac_ratio.sp, carries the unit current 2.56 uA / 4 and sets the
* mirror gate.
XMIRROR_REF   REF_SOURCE  GATE  VSS         VSS  sg13_hv_nmos w=2u l=8u ng=2
XCASCODE_REF  GATE        CAS   REF_SOURCE  VSS  sg13_hv_nmos w=2u l=1u ng=2

* ----------------------------------------------------------------------------
* Output unit
* ----------------------------------------------------------------------------

XMIRROR       SOURCE      GATE  VSS         VSS  sg13_hv_nmos w=2u l=8u ng=2
XCASCODE      OUT         CAS   SOURCE      VSS  sg13_hv_nmos w=2u l=1u ng=2

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VSS   VSS   0     0
VDD   VDD   0     {vdd}
IREF  VDD   GATE  0.64u
VCAS  CAS   0     1.2
VOUT  OUT   0     1.0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
op

* output unit
let unit_current          = @n.xmirror.nsg13_hv_nmos[ids]
let mirror_gm             = @n.xmirror.nsg13_hv_nmos[gm]
let mirror_gds            = @n.xmirror.nsg13_hv_nmos[gds]
let cascode_gm            = @n.xcascode.nsg13_hv_nmos[gm]
let cascode_gmb           = @n.xcascode.nsg13_hv_nmos[gmb]
let cascode_gds           = @n.xcascode.nsg13_hv_nmos[gds]
let cascode_source_v      = v(SOURCE)
let output_v              = v(OUT)

* reference unit
let reference_drain_v     = v(GATE)
let reference_source_v    = v(REF_SOURCE)
let reference_mirror_gm   = @n.xmirror_ref.nsg13_hv_nmos[gm]
let reference_mirror_gds  = @n.xmirror_ref.nsg13_hv_nmos[gds]
let reference_cascode_gm  = @n.xcascode_ref.nsg13_hv_nmos[gm]
let reference_cascode_gmb = @n.xcascode_ref.nsg13_hv_nmos[gmb]
let reference_cascode_gds = @n.xcascode_ref.nsg13_hv_nmos[gds]

echo "unit_current = $&unit_current"
echo "mirror_gm = $&mirror_gm"
echo "mirror_gds = $&mirror_gds"
echo "cascode_gm = $&cascode_gm"
echo "cascode_gmb = $&cascode_gmb"
echo "cascode_gds = $&cascode_gds"
echo "cascode_source_v = $&cascode_source_v"
echo "output_v = $&output_v"
echo "reference_drain_v = $&reference_drain_v"
echo "reference_source_v = $&reference_source_v"
echo "reference_mirror_gm = $&reference_mirror_gm"
echo "reference_mirror_gds = $&reference_mirror_gds"
echo "reference_cascode_gm = $&reference_cascode_gm"
echo "reference_cascode_gmb = $&reference_cascode_gmb"
echo "reference_cascode_gds = $&reference_cascode_gds"
.endc
.end
