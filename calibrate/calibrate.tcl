# ----------------------------------------------------------------------------
# calibrate.tcl    charge-balance trim search of the stimulator channel
# ----------------------------------------------------------------------------

namespace eval calibrate {
    variable codes        32
    variable pipe         ""
    variable transients   0
    variable limit        30
    variable steps        {1u 0.2u 0.05u 0.01u}
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Tcl takes nan and inf for doubles, so a finite value is checked apart.
proc calibrate::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

# Charge mismatch in percent of the mean of the two phases' charges.
proc calibrate::mismatch {anodic cathodic} {
    foreach value [list $anodic $cathodic] {
        if {![finite $value] || $value <= 0} {
            error "calibrate: phase charge '$value' is not a positive number"
        }
    }
    return [expr {100.0 * abs($anodic - $cathodic) / (($anodic + $cathodic) / 2.0)}]
}

# Value of a figure printed as "CALIBRATE name value" in ngspice's output.
proc calibrate::figure {text name} {
    set found [regexp -all -inline -line "^CALIBRATE $name (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "calibrate: ngspice printed [expr {[llength $found] / 2}] values of $name, not one"
    }
    set value [lindex $found 1]
    if {![finite $value]} {
        error "calibrate: ngspice printed '$value' for $name, not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Successive approximation from the MSB for the largest trim code whose
# anodic charge stays at or under the cathodic one, then the better of that
# code and the next. Measure is a command prefix that takes a trim code and
# returns {anodic cathodic}; each code is measured once.
proc calibrate::search {measure} {
    variable codes
    set charges [dict create]
    set code 0
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set try [expr {$code | $bit}]
        lassign [measured $measure $try charges] anodic cathodic
        if {$anodic <= $cathodic} {
            set code $try
        }
    }

    # Last code against its neighbour above
    set best $code
    lassign [measured $measure $code charges] anodic cathodic
    set best_mismatch [mismatch $anodic $cathodic]
    if {$code + 1 < $codes} {
        lassign [measured $measure [expr {$code + 1}] charges] anodic cathodic
        set next [mismatch $anodic $cathodic]
        if {$next < $best_mismatch} {
            set best [expr {$code + 1}]
            set best_mismatch $next
        }
    }

    # The search has met the balance point unless every sign agreed; an
    # exact balance counts as met
    set signs {}
    dict for {tried pair} $charges {
        lassign $pair anodic cathodic
        lappend signs [expr {($anodic > $cathodic) - ($anodic < $cathodic)}]
    }
    set converged 1
    set unique [lsort -unique $signs]
    if {($best == 0 || $best == $codes - 1) && [llength $unique] == 1 && $unique != 0} {
        set converged 0
    }
    return [dict create code $best mismatch $best_mismatch converged $converged charges $charges]
}

proc calibrate::measured {measure code charges_name} {
    upvar 1 $charges_name charges
    if {![dict exists $charges $code]} {
        dict set charges $code [{*}$measure $code]
    }
    return [dict get $charges $code]
}

# Reach of the trim in percent of the source charge at code 16.
proc calibrate::reach {measure charges} {
    foreach code {0 16 31} {
        if {![dict exists $charges $code]} {
            dict set charges $code [{*}$measure $code]
        }
    }
    set low    [lindex [dict get $charges 0] 0]
    set middle [lindex [dict get $charges 16] 0]
    set high   [lindex [dict get $charges 31] 0]
    return [list [expr {100.0 * ($middle - $low) / $middle}] [expr {100.0 * ($high - $middle) / $middle}] $charges]
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# The standard pulse without its shorting interval, after 9 us of SHORT that
# discharges the electrode, and 5 us after the anodic phase so that its
# falling edge is counted. The supply ramps up from an all-zero start (uic),
# because the channel's operating point with its switches open fails to
# converge at ff_cold_high, and IREF follows once the supply is up.
proc calibrate::deck {path header netlist} {
    set file [open $path w]
    puts $file "calibrate: one biphasic full-scale pulse"
    puts $file ".include \"$header\""
    puts $file ".include \"$netlist\""
    puts $file {XDUT VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ANODIC CATHODIC SHORT E1 E2 stim_channel
VDD   VDD      0 PWL(0 0 1u {vdd})
VSS   VSS      0 0
IREF  VDD      IREF PWL(0 0 1u 0 2u 2.56u)
VEN   EN       0 {vdd}
VC0   CODE0    0 {vdd}
VC1   CODE1    0 {vdd}
VC2   CODE2    0 {vdd}
VC3   CODE3    0 {vdd}
VT0   TRIM0    0 0
VT1   TRIM1    0 0
VT2   TRIM2    0 0
VT3   TRIM3    0 0
VT4   TRIM4    0 {vdd}
VCAT  CATHODIC 0 PWL(0 0 10u 0 10.01u {vdd} 110u {vdd} 110.01u 0)
VAN   ANODIC   0 PWL(0 0 120u 0 120.01u {vdd} 220u {vdd} 220.01u 0)
VSH   SHORT    0 PWL(0 {vdd} 9u {vdd} 9.01u 0)
VE1   E1       EM 0
RE    EM       EC 1k
CE    EC       E2 100n
.end}
    close $file
}

proc calibrate::start {path} {
    variable pipe
    variable deck $path
    set pipe [open "|ngspice -p [list $path] 2>@1" r+]
    fconfigure $pipe -buffering line
    return [command {echo CALIBRATE ready 1}]
}

# Sends commands and returns ngspice's output up to a marker. An ngspice
# error, a failed measure or an early exit fails the calibration.
proc calibrate::command {commands} {
    variable pipe
    puts $pipe $commands
    puts $pipe "echo CALIBRATE_END"
    set text ""
    while {[gets $pipe line] >= 0} {
        if {$line eq "CALIBRATE_END"} {
            if {[regexp -line {^(Error|ERROR).*|.*simulation\(s\) aborted.*|.*Timestep too small.*} $text problem]} {
                error "calibrate: ngspice said '$problem'; the output was\n$text"
            }
            return $text
        }
        append text $line \n
    }
    error "calibrate: ngspice stopped before the end of its commands; the output was\n$text"
}

proc calibrate::stop {} {
    variable pipe
    if {$pipe ne ""} {
        catch {puts $pipe quit}
        catch {close $pipe}
        set pipe ""
    }
}

# One pulse at a trim code and a DAC code; returns {anodic cathodic} in C.
# A transient that stops with too small a time step is run again in a fresh
# ngspice with a smaller maximum step, because the channel's transients fail
# at random phase edges at a 1 us step; any other error ends the search.
proc calibrate::simulate {vdd dac code} {
    variable steps
    variable deck
    foreach step $steps {
        if {![catch {pulse $vdd $dac $code $step} charges]} {
            return $charges
        }
        if {![string match "*Timestep too small*" $charges] || $step eq [lindex $steps end]} {
            error $charges
        }
        puts "calibrate: trim code $code, DAC code $dac stopped at a $step step; run again at a smaller step"
        stop
        start $deck
    }
}

proc calibrate::pulse {vdd dac code step} {
    variable transients
    variable limit
    if {[incr transients] > $limit} {
        error "calibrate: more than $limit transients asked for"
    }
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alter VT$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alter VC$bit dc = [expr {($dac >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines "tran 0.1u 225u 0 $step uic"
    lappend lines "meas tran cathodic integ i(VE1) from=10u to=115u"
    lappend lines "meas tran anodic integ i(VE1) from=115u to=225u"
    lappend lines {let negative = -cathodic}
    lappend lines {echo CALIBRATE anodic $&anodic}
    lappend lines {echo CALIBRATE cathodic $&negative}
    lappend lines "destroy all"
    set text [command [join $lines \n]]
    return [list [figure $text anodic] [figure $text cathodic]]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc calibrate::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "calibrate: $name is not set; the routine runs as a signoff command bench"
    }
    return $env($name)
}

proc calibrate::main {} {
    set header  [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder  [environment SIGNOFF_DIR]
    set vdd     [environment SIGNOFF_VDD]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "calibrate: cannot read $path"
        }
    }
    if {![string is double -strict $vdd]} {
        error "calibrate: SIGNOFF_VDD is '$vdd', not a number"
    }
    set deck [file join $folder calibrate.sp]
    deck $deck $header $netlist
    start $deck

    global env
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
    set sample [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]

    # Search at full scale, then the reach and code 1 at the corners only,
    # since no Monte Carlo row reads them
    set measure [list calibrate::simulate $vdd 15]
    set found [search $measure]
    set code [dict get $found code]
    set charges [dict get $found charges]
    if {$sample eq ""} {
        lassign [reach $measure $charges] down up charges
        lassign [simulate $vdd 1 $code] anodic cathodic
        set code1 [mismatch $anodic $cathodic]
    }
    lassign [dict get $charges 16] anodic cathodic
    set untrimmed [mismatch $anodic $cathodic]
    stop

    if {![dict get $found converged]} {
        puts "calibrate: the search did not converge; the trim cannot reach balance, the mismatch reached is printed"
    }
    puts "mismatch_pct = [format %.4f [dict get $found mismatch]]"
    puts "trim_code = $code"
    if {$sample eq ""} {
        puts "trim_down_pct = [format %.4f $down]"
        puts "trim_up_pct = [format %.4f $up]"
        puts "mismatch_code1_pct = [format %.4f $code1]"
    }
    puts "untrimmed_pct = [format %.4f $untrimmed]"
    puts "converged = [dict get $found converged]"

    if {$sample eq ""} {
        set sample none
    }
    set file [open [file join $folder trim_code.txt] w]
    puts $file "corner $corner sample $sample trim_code $code"
    close $file
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {calibrate::main} message]} {
        calibrate::stop
        puts stderr $message
        exit 1
    }
    exit 0
}
