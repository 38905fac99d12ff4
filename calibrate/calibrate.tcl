# ----------------------------------------------------------------------------
# calibrate.tcl    charge-balance trim search of the stimulator channel
# ----------------------------------------------------------------------------

namespace eval calibrate {
    variable codes        32
    variable middle       16
    variable units        160
    variable probes       5
    variable pipe         ""
    variable deck         ""
    variable attempts     {{trap 2 1u} {trap 2 0.7u} {gear 1 1u} {gear 1 0.7u}}

    # Five searched codes, the two range ends for the reach and code 1 make
    # eight transients at most. Retries are not counted.
    variable transients   0
    variable limit        8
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

# The source charge grows by one unit of its 160-unit array with each trim
# step and the sink charge does not move, so the anodic excess is close to
# linear in the code, with a slope near the anodic charge at code 16 over
# 160. Measure is a command prefix that takes a trim code and returns
# {anodic cathodic}; each code is measured once.
proc calibrate::search {measure} {
    variable codes
    variable middle
    variable units
    variable probes
    set last    [expr {$codes - 1}]
    set charges [dict create]

    # Middle code and the nominal slope
    set code   $middle
    set excess [excess $measure $code charges]
    if {$excess == 0} {
        return [chosen $charges 1]
    }
    set side   [sign $excess]
    set toward [expr {$side > 0 ? 0 : $last}]
    set slope  [expr {[lindex [dict get $charges $code] 0] / double($units)}]

    # Estimate from the nominal slope, then secants through the last two
    # codes measured
    while {true} {
        # Balance past a measured end of the same sign
        if {$slope > 0} {
            set position [expr {$code - $excess / $slope}]
            set end      [expr {$position < 0 ? 0 : ($position > $last ? $last : "")}]
            if {$end ne "" && [dict exists $charges $end] && [sign [excess $measure $end charges]] == $side} {
                return [stranded $charges $end]
            }
        }

        # A code within half a step of balance is final, because no other
        # code can come closer while the charge is linear in the code.
        if {abs($excess) <= abs($slope) / 2} {
            return [chosen $charges 1]
        }

        # A flat or falling trim would send the secant away from balance,
        # so the end toward balance by the nominal slope is measured instead.
        if {$slope <= 0} {
            set known      [dict exists $charges $toward]
            set end_excess [excess $measure $toward charges]
            if {[sign $end_excess] == $side} {
                return [stranded $charges $toward]
            }
            if {$known} {
                break
            }
            set slope  [expr {($end_excess - $excess) / double($toward - $code)}]
            set code   $toward
            set excess $end_excess
            continue
        }

        # Next code, one kept back for the neighbour
        set next [expr {round(min($last, max(0, $position)))}]
        if {[dict exists $charges $next] || [dict size $charges] >= $probes - 1} {
            break
        }
        set next_excess [excess $measure $next charges]
        set slope  [expr {($next_excess - $excess) / double($next - $code)}]
        set code   $next
        set excess $next_excess
    }

    # Neighbour toward the sign change
    set next [expr {$code - [sign $excess]}]
    if {$next >= 0 && $next <= $last && [dict size $charges] < $probes} {
        excess $measure $next charges
    }

    # A search that never saw the sign change has not shown that the trim
    # reaches balance, so it does not count as converged.
    set changed 0
    foreach pair [dict values $charges] {
        lassign $pair anodic cathodic
        if {[sign [expr {$anodic - $cathodic}]] != $side} {
            set changed 1
        }
    }
    return [chosen $charges $changed]
}

proc calibrate::sign {value} {
    return [expr {($value > 0) - ($value < 0)}]
}

# Anodic less cathodic charge at a code, measured once and checked
proc calibrate::excess {measure code charges_name} {
    upvar 1 $charges_name charges
    lassign [measured $measure $code charges] anodic cathodic
    return [expr {$anodic - $cathodic}]
}

proc calibrate::measured {measure code charges_name} {
    upvar 1 $charges_name charges
    if {![dict exists $charges $code]} {
        set pair [{*}$measure $code]
        if {[llength $pair] != 2} {
            error "calibrate: trim code $code gave '$pair', not two charges"
        }
        mismatch {*}$pair
        dict set charges $code $pair
    }
    return [dict get $charges $code]
}

# End code of a balance outside the range, not converged
proc calibrate::stranded {charges end} {
    lassign [dict get $charges $end] anodic cathodic
    return [dict create code $end mismatch [mismatch $anodic $cathodic] converged 0 charges $charges]
}

# Measured code of least mismatch; of two equal ones, the nearer to 16
proc calibrate::chosen {charges converged} {
    variable middle
    set best ""
    foreach code [lsort -integer [dict keys $charges]] {
        lassign [dict get $charges $code] anodic cathodic
        set value    [mismatch $anodic $cathodic]
        set distance [expr {abs($code - $middle)}]
        if {$best eq "" || $value < $least || ($value == $least && $distance < $nearest)} {
            set best    $code
            set least   $value
            set nearest $distance
        }
    }
    return [dict create code $best mismatch $least converged $converged charges $charges]
}

# Reach of the trim in percent of the source charge at code 16.
proc calibrate::reach {measure charges} {
    foreach code {0 16 31} {
        measured $measure $code charges
    }
    set low    [lindex [dict get $charges 0] 0]
    set middle [lindex [dict get $charges 16] 0]
    set high   [lindex [dict get $charges 31] 0]
    return [list [expr {100.0 * ($middle - $low) / $middle}] [expr {100.0 * ($high - $middle) / $middle}] $charges]
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

proc calibrate::deck {path header netlist} {
    set includes {}
    foreach name {hookup.spice pulse_train.spice} {
        set include [file normalize [file join [pwd] benches $name]]
        if {![file readable $include]} {
            error "calibrate: cannot read $include; the routine runs from the project's root"
        }
        lappend includes $include
    }
    set file [open $path w]
    puts $file "calibrate: one biphasic full-scale pulse"
    puts $file ".include \"$header\""
    puts $file ".include \"$netlist\""
    foreach include $includes {
        puts $file ".include \"$include\""
    }

    # SHORT stays released after the anodic phase, so that the anodic
    # window counts the electrode current alone
    puts $file ".param hold = 100u"
    puts $file ".csparam cap = {cap}"
    puts $file ".end"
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
    set text ""

    # An ngspice that has already exited makes the write fail on a broken
    # pipe, which is the same early stop as output that ends too soon.
    if {[catch {puts $pipe $commands; puts $pipe "echo CALIBRATE_END"}]} {
        error "calibrate: ngspice stopped before the end of its commands; the output was\n$text"
    }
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

# One pulse at a DAC code and a trim code; returns {anodic cathodic} in C.
# Each attempt is an integration method, its order and a maximum step. The
# trapezoidal rule takes about a third of backward Euler's time points and
# stopped with "Timestep too small" in none of 16 pulses tried, where
# second-order Gear stopped in 4 of 8. A stopped pulse is run again in a fresh
# ngspice at a nearby step, then by backward Euler. Any other error ends
# the search.
proc calibrate::simulate {dac trim} {
    variable attempts
    variable deck
    variable transients
    variable limit
    if {[incr transients] > $limit} {
        error "calibrate: more than $limit transients asked for"
    }
    foreach attempt $attempts {
        lassign $attempt method order step
        if {![catch {pulse $dac $trim $method $order $step} charges]} {
            return $charges
        }
        if {![string match "*Timestep too small*" $charges] || $attempt eq [lindex $attempts end]} {
            error $charges
        }
        puts "calibrate: trim code $trim, DAC code $dac stopped by $method at order $order and a $step step; run again"
        stop
        start $deck
    }
}

# Reset reads the circuit again at the new parameters and keeps the Monte
# Carlo sample drawn at load. Each phase's charge is the electrode
# capacitor's charge change over the phase, which carries all of the E1
# current. The trapezoidal rule rings in branch currents, and the integral
# of the E1 current came out 0.2 % off at ff_cold_high, where the capacitor
# voltage agreed with a run at a tenth of the step within 1e-5.
proc calibrate::pulse {dac trim method order step} {
    set lines [list \
        "alterparam code = $dac" \
        "alterparam trim = $trim" \
        "reset" \
        "option method=$method maxord=$order" \
        "tran 0.1u 225u 0 $step" \
        "meas tran start_ec find v(ec) at=10u" \
        "meas tran start_e2 find v(e2) at=10u" \
        "meas tran middle_ec find v(ec) at=115u" \
        "meas tran middle_e2 find v(e2) at=115u" \
        "meas tran end_ec find v(ec) at=225u" \
        "meas tran end_e2 find v(e2) at=225u" \
        {let cathodic = cap * ((middle_ec - middle_e2) - (start_ec - start_e2))} \
        {let anodic = cap * ((end_ec - end_e2) - (middle_ec - middle_e2))} \
        {let negative = -cathodic} \
        {echo CALIBRATE anodic $&anodic} \
        {echo CALIBRATE cathodic $&negative} \
        "destroy all"]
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
    set measure [list calibrate::simulate 15]
    set found [search $measure]
    set code [dict get $found code]
    set charges [dict get $found charges]
    if {$sample eq ""} {
        lassign [reach $measure $charges] down up charges
        lassign [simulate 1 $code] anodic cathodic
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
