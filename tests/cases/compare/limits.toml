# ----------------------------------------------------------------------------
# limits.toml    rows of the comparison cases
# ----------------------------------------------------------------------------

kind = "analog"

[[spec]]
name   = "supply"
figure = "supply.idle_ua"
max    = 10
unit   = "uA"
about  = "idle supply current"

[[spec]]
name   = "trim"
figure = "calibrate.trim_up_pct"
min    = 8.0
unit   = "%"
about  = "trim reach upwards"

[[spec]]
name   = "fullscale"
figure = "fullscale.source_ua"
min    = 91.2
max    = 100.8
unit   = "uA"
about  = "full-scale source current"

[[spec]]
name    = "dnl_mc"
figure  = "linearity.dnl_lsb"
max     = 0.5
samples = 4
unit    = "LSB"
about   = "largest |DNL| of every sample"

[[spec]]
name   = "area"
figure = "stim_channel.area_um2"
max    = 43000
unit   = "um2"
about  = "bounding box"

[[spec]]
name   = "gap"
figure = "states.gap_charge_nc"
max    = 0.05
unit   = "nC"
about  = "interphase gap charge"

[[spec]]
name   = "residual"
figure = "states.residual_mv"
max    = 10
unit   = "mV"
about  = "electrode voltage after shorting"

[[spec]]
name    = "states"
figure  = "states.state_errors"
max     = 0
stretch = true
unit    = ""
about   = "switches in a wrong state"
