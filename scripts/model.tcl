# Sagvane model fit and comparison

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] settle.tcl]
source [file join [file dirname [info script]] thd.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1)}]
    variable vocm 1.65

    # Fit ranges
    variable switchSpan 0.3
    variable switchOrder 10
    variable curvatureSpan 0.1
    variable swingFit 1.2
    variable sweepFrequencies {1e3 3e3 10e3 30e3 100e3 300e3}
    variable steps {0.005 0.01 0.02 0.04 0.06 0.08 0.1 0.15 0.2 0.3 0.5 0.7}

    # Devices of the OTA that the replicas copy
    variable tailDevice XM3
    variable sinkDevice XM8
    variable millerDevice XC1
    variable zeroDevice XR1
    variable loadDevice XCloadp
}

# Solve a linear system by elimination with partial pivoting
# The matrix is a list of rows.
proc model::solve {matrix rhs} {
    set size [llength $rhs]
    if {[llength $matrix] != $size} {
        error "linear system: [llength $matrix] rows for [llength $rhs] values"
    }
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $size} {
            error "linear system: row $i has [llength $row] entries, not $size"
        }
        for {set j 0} {$j < $size} {incr j} {
            set a($i,$j) [expr {double([lindex $row $j])}]
        }
        set a($i,$size) [expr {double([lindex $rhs $i])}]
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {$a($pivot,$k) == 0} {
            error "linear system: singular in column $k"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $a($k,$j)
            set a($k,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $a($i,$j) * $x($j)}]
        }
        set x($i) [expr {$sum / $a($i,$i)}]
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result $x($i)
    }
    return $result
}

# Least-squares polynomial, coefficients from the constant term up
# The abscissae are scaled to their largest magnitude, to keep high orders
# well conditioned.
proc model::polyfit {xs ys order} {
    if {[llength $xs] != [llength $ys]} {
        error "polynomial fit: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] <= $order} {
        error "polynomial fit: [llength $xs] points for order $order"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x)))}]
    }
    if {$scale == 0} {
        error "polynomial fit: every abscissa is zero"
    }

    # Build the normal equations
    set size [expr {$order + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach x $xs y $ys {
        set u [expr {double($x) / $scale}]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $u ** ($i + $j)}]
            }
            set a($i,$size) [expr {$a($i,$size) + $y * $u ** $i}]
        }
    }
    set matrix {}
    set rhs {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row $a($i,$j)
        }
        lappend matrix $row
        lappend rhs $a($i,$size)
    }
    if {[catch {solve $matrix $rhs} scaled]} {
        error "polynomial fit: the points do not fix order $order"
    }
    set coefficients {}
    set k 0
    foreach c $scaled {
        lappend coefficients [expr {$c / $scale ** $k}]
        incr k
    }
    return $coefficients
}

# Evaluate a polynomial, coefficients from the constant term up
proc model::polyval {coefficients x} {
    set value 0.0
    foreach c [lreverse $coefficients] {
        set value [expr {$value * $x + $c}]
    }
    return $value
}

# Minimize a sum of squared residuals by Levenberg-Marquardt
# The command takes a parameter list and returns the residual list. The
# Jacobian is taken by forward differences, so the parameters should be
# of order one (logarithms, for example).
proc model::least_squares {command start {iterations 100}} {
    set parameters $start
    set residuals [{*}$command $parameters]
    set count [llength $parameters]
    if {[llength $residuals] < $count} {
        error "least squares: [llength $residuals] residuals for $count parameters"
    }
    set cost [tcl::mathop::+ 0.0 {*}[lmap r $residuals {expr {$r * $r}}]]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {

        # Take the Jacobian column by column
        set columns {}
        for {set k 0} {$k < $count} {incr k} {
            set delta [expr {1e-6 * max(1.0, abs([lindex $parameters $k]))}]
            set moved [lreplace $parameters $k $k [expr {[lindex $parameters $k] + $delta}]]
            lappend columns [lmap r [{*}$command $moved] r0 $residuals {expr {($r - $r0) / $delta}}]
        }

        # Form the normal equations
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                lappend row [tcl::mathop::+ 0.0 {*}[lmap a [lindex $columns $i] b [lindex $columns $j] {expr {$a * $b}}]]
            }
            lappend normal $row
            lappend gradient [expr {-[tcl::mathop::+ 0.0 {*}[lmap a [lindex $columns $i] r $residuals {expr {$a * $r}}]]}]
        }
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $normal $i $i] == 0} {
                error "least squares: parameter $i does not move the residuals"
            }
        }

        # Raise the damping until a step lowers the cost
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1 + $damping)}]
            }
            set step [solve $damped $gradient]
            set trial [lmap p $parameters d $step {expr {$p + $d}}]
            set trialResiduals [{*}$command $trial]
            set trialCost [tcl::mathop::+ 0.0 {*}[lmap r $trialResiduals {expr {$r * $r}}]]
            if {$trialCost < $cost} {
                set improved 1
                break
            }
            set damping [expr {$damping * 4}]
        }
        if {!$improved} {
            break
        }
        set change [expr {($cost - $trialCost) / max($cost, 1e-300)}]
        set parameters $trial
        set residuals $trialResiduals
        set cost $trialCost
        set damping [expr {max($damping / 3, 1e-9)}]
        if {$change < 1e-10} {
            break
        }
    }
    return [dict create parameters $parameters cost $cost count [llength $residuals]]
}

# Complex arithmetic on {real imaginary} pairs
proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::cadd {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}

proc model::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Open-loop gain, output impedance and first-stage transimpedance of one side
# The side is the model's half circuit: the first stage's transconductance
# into its node, the Miller branch to the output, the output stage and the
# output's load (g_load, c_load). It returns three complex values.
proc model::stages {frequency stage} {
    variable pi
    dict with stage {}
    set s [list 0.0 [expr {2 * $pi * $frequency}]]
    set sc [cmul $s [list $c_miller 0.0]]
    set miller [cdiv $sc [cadd {1.0 0.0} [cmul $sc [list $r_zero 0.0]]]]
    set node [cadd [list $g_first 0.0] [cmul $s [list $c_first 0.0]]]
    set output [cadd [list [expr {$g_output + $g_load}] 0.0] [cmul $s [list [expr {$c_output + $c_load}] 0.0]]]
    set forward [csub [list $gm_output 0.0] $miller]
    set denominator [cadd [cmul [cadd $node $miller] [cadd $output $miller]] [cmul $miller $forward]]
    set transimpedance [cdiv $forward $denominator]
    set gain [cmul [list $gm_first 0.0] $transimpedance]
    set impedance [cdiv {1.0 0.0} [cadd $output $miller [cdiv [cmul $forward $miller] [cadd $node $miller]]]]
    return [list $gain $impedance $transimpedance]
}

# Magnitude and phase of a complex value
proc model::polar {z} {
    lassign $z re im
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
}

# Wrap a phase difference into one turn about zero
proc model::wrap {angle} {
    variable pi
    return [expr {$angle - 2 * $pi * round($angle / (2 * $pi))}]
}

# Find where a falling curve first passes a level, interpolated in log frequency
proc model::crossing {frequencies values level} {
    set previousF {}
    foreach f $frequencies v $values {
        if {$previousF ne "" && $previousV >= $level && $v < $level} {
            set fraction [expr {log($previousV / $level) / log($previousV / $v)}]
            return [expr {$previousF * ($f / $previousF) ** $fraction}]
        }
        set previousF $f
        set previousV $v
    }
    error "response never falls through $level"
}

# Fit the two stages of one side to the open-loop gain and output impedance
# Every point is a list of frequency, measured gain and measured impedance,
# both complex. The Miller branch and the load are known, as are the DC
# gain and the output conductance with its load, so the fit leaves the two
# transconductances and the two node capacitances free. The first-stage
# conductance then follows from the DC gain.
proc model::fit_stages {gainPoints impedancePoints known start} {
    if {[llength $gainPoints] < 8 || [llength $impedancePoints] < 8} {
        error "stage fit: [llength $gainPoints] gain and [llength $impedancePoints] impedance points, 8 of each needed"
    }
    set logStart [lmap value $start {
        if {$value <= 0} {
            error "stage fit: start value $value is not positive"
        }
        expr {log($value)}
    }]
    set fit [least_squares [list model::stage_residuals $gainPoints $impedancePoints $known] $logStart]
    set stage [stage_dict $known [dict get $fit parameters]]

    # Report the phase and magnitude misfit of the gain
    set phaseSum 0.0
    set magnitudeSum 0.0
    foreach point $gainPoints {
        lassign $point f measured
        lassign [polar [lindex [stages $f $stage] 0]] magnitude phase
        lassign [polar $measured] measuredMagnitude measuredPhase
        set phaseSum [expr {$phaseSum + [wrap [expr {$phase - $measuredPhase}]] ** 2}]
        set magnitudeSum [expr {$magnitudeSum + log($magnitude / $measuredMagnitude) ** 2}]
    }
    set count [llength $gainPoints]
    dict set stage fit_rms_deg [expr {sqrt($phaseSum / $count) * 180 / acos(-1)}]
    dict set stage fit_rms_pct [expr {100 * sqrt($magnitudeSum / $count)}]
    return $stage
}

# Stage parameters from the fitted logarithms and the known values
proc model::stage_dict {known logs} {
    lassign [lmap value $logs {expr {exp($value)}}] gmFirst gmOutput cFirst cOutput
    set stage [dict merge $known [dict create gm_first $gmFirst gm_output $gmOutput \
        c_first $cFirst c_output $cOutput]]
    set gOutput [dict get $known g_output]
    set gLoad [dict get $known g_load]
    dict set stage g_first [expr {$gmFirst * $gmOutput / ([dict get $known gain] * ($gOutput + $gLoad))}]
    return $stage
}

# Residuals of the stage fit, log magnitude and phase of each point
proc model::stage_residuals {gainPoints impedancePoints known logs} {
    set stage [stage_dict $known $logs]
    set residuals {}
    foreach point $gainPoints {
        lassign $point f measured
        lassign [polar [lindex [stages $f $stage] 0]] magnitude phase
        lassign [polar $measured] measuredMagnitude measuredPhase
        lappend residuals [expr {log($magnitude / $measuredMagnitude)}] [wrap [expr {$phase - $measuredPhase}]]
    }
    foreach point $impedancePoints {
        lassign $point f - measured
        lassign [polar [lindex [stages $f $stage] 1]] magnitude phase
        lassign [polar $measured] measuredMagnitude measuredPhase
        lappend residuals [expr {log($magnitude / $measuredMagnitude)}] [wrap [expr {$phase - $measuredPhase}]]
    }
    return $residuals
}

# Find the common-mode transconductance that puts the closed loop's corner
# at the measured frequency
# The common-mode loop runs through the same first-stage node, Miller branch
# and output stage as the differential one, so its loop gain is the
# transconductance times the side's first-stage transimpedance.
proc model::fit_common {stage corner {reference 1e3}} {
    set low 1e-9
    set high 1e-1
    if {[common_ratio $stage $low $corner $reference] >= sqrt(0.5)
            || [common_ratio $stage $high $corner $reference] <= sqrt(0.5)} {
        error [format "common-mode fit: no transconductance from %g to %g S puts the corner at %.4g Hz" $low $high $corner]
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[common_ratio $stage $middle $corner $reference] < sqrt(0.5)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Closed common-mode response at one frequency over that at the reference
proc model::common_ratio {stage transconductance frequency reference} {
    foreach f [list $frequency $reference] {
        set loop [cmul [list $transconductance 0.0] [lindex [stages $f $stage] 2]]
        lappend values [lindex [polar [cdiv $loop [cadd {1.0 0.0} $loop]]] 0]
    }
    return [expr {[lindex $values 0] / [lindex $values 1]}]
}

# Input of one side for each differential output, at DC
# Each side's PMOS carries the sink, the output conductance and the load's
# current. A square law gives its overdrive, and the first stage must steer
# the difference of the two overdrives through its node conductance.
proc model::dc_transfer {outputs stage} {
    dict with stage {}
    set beta [expr {$gm_output ** 2 / (2 * $i_output)}]
    set inputs {}
    foreach y $outputs {
        set drives {}
        foreach sign {1 -1} {
            set swing [expr {$sign * $y / 2.0}]
            set current [expr {$i_output + $g_output * ($swing + $k_output * $swing ** 3) + $g_load * $swing}]
            if {$current <= 0} {
                error [format "DC transfer: a PMOS is cut off at %.3g V of differential output" $y]
            }
            lappend drives [expr {sqrt(2 * $current / $beta)}]
        }
        lassign $drives driveP driveN
        lappend inputs [expr {$g_first * ($driveN - $driveP) / $gm_first}]
    }
    return $inputs
}

# Third-order term of a DC transfer, the cubic over the linear coefficient
proc model::third_order {outputs inputs} {
    lassign [polyfit $outputs $inputs 3] c0 c1 c2 c3
    if {$c1 == 0} {
        error "third-order term: the transfer has no linear term"
    }
    return [expr {$c3 / $c1}]
}

# Find the output conductance's cubic term that gives the measured third order
# The square law alone gives part of it. The term is found by the secant
# method, since the third order is close to linear in it.
proc model::fit_third {outputs stage target} {
    set k0 0.0
    dict set stage k_output $k0
    set t0 [third_order $outputs [dc_transfer $outputs $stage]]
    set k1 [expr {abs($target) > 0 ? $target : 0.01}]
    for {set i 0} {$i < 20} {incr i} {
        dict set stage k_output $k1
        set t1 [third_order $outputs [dc_transfer $outputs $stage]]
        if {abs($t1 - $target) <= 1e-6 * max(abs($target), 1e-6)} {
            return $k1
        }
        if {$t1 == $t0} {
            error "third-order fit: the output conductance's cubic term does not move the transfer"
        }
        set k2 [expr {$k1 + ($target - $t1) * ($k1 - $k0) / ($t1 - $t0)}]
        set k0 $k1
        set t0 $t1
        set k1 $k2
    }
    error "third-order fit: no cubic term gives $target per V2"
}

# Fit the tanh limit of the first stage to output rates after input steps
# The rate is the slew rate times tanh(x + k x^3), where x is the step
# over the slew rate's own input, rate(0)/step at the smallest step.
proc model::fit_limit {steps rates} {
    if {[llength $steps] != [llength $rates] || [llength $steps] < 6} {
        error "limit fit: [llength $rates] rates for [llength $steps] steps"
    }
    foreach rate $rates {
        if {$rate <= 0} {
            error "limit fit: an input step gave a rate of $rate V/s, not a rising output"
        }
    }
    set slope [expr {[lindex $rates 0] / [lindex $steps 0]}]
    set top [tcl::mathfunc::max {*}$rates]
    set best {}
    set span [list [expr {0.8 * $top}] [expr {1.4 * $top}] 0.0 1.0]
    foreach round {1 2 3} {
        lassign $span low high kLow kHigh
        for {set i 0} {$i <= 40} {incr i} {
            set limit [expr {$low + ($high - $low) * $i / 40.0}]
            for {set j 0} {$j <= 40} {incr j} {
                set knee [expr {$kLow + ($kHigh - $kLow) * $j / 40.0}]
                set cost 0.0
                foreach step $steps rate $rates {
                    set x [expr {$slope * $step / $limit}]
                    set cost [expr {$cost + log($limit * tanh($x + $knee * $x ** 3) / $rate) ** 2}]
                }
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost $limit $knee]
                }
            }
        }
        lassign $best cost limit knee
        set stepLimit [expr {($high - $low) / 40.0}]
        set stepKnee [expr {($kHigh - $kLow) / 40.0}]
        set span [list [expr {$limit - 2 * $stepLimit}] [expr {$limit + 2 * $stepLimit}] \
            [expr {max(0.0, $knee - 2 * $stepKnee)}] [expr {$knee + 2 * $stepKnee}]]
    }
    lassign $best cost limit knee
    if {$knee >= 0.99} {
        error "limit fit: the knee term lies on its search edge"
    }
    return [dict create slew_rate $limit k_knee $knee slope $slope \
        limit_fit_pct [expr {100 * sqrt($cost / [llength $steps])}]]
}

# Points of a sweep that lie within a span about a centre, as offsets
proc model::window {xs ys centre span} {
    set offsets {}
    set values {}
    foreach x $xs y $ys {
        if {abs($x - $centre) <= $span + 1e-9} {
            lappend offsets [expr {$x - $centre}]
            lappend values $y
        }
    }
    return [list $offsets $values]
}

# Fit the switch path about one input common mode
# A polynomial in the pin voltage is fitted over the span about vicm, and
# judged by its residual and by its second- and third-order coefficients
# at vicm against those of a quintic through the data over the narrower
# curvature span.
proc model::fit_switch {voltages resistances vicm {vocm 1.65}} {
    variable switchSpan
    variable switchOrder
    variable curvatureSpan
    if {[llength $voltages] != [llength $resistances]} {
        error "switch fit: [llength $voltages] voltages against [llength $resistances] resistances"
    }
    foreach r $resistances {
        if {![string is double -strict $r] || $r <= 0} {
            error "switch fit: resistance $r is not a positive number"
        }
    }
    set first [tcl::mathfunc::min {*}$voltages]
    set last [tcl::mathfunc::max {*}$voltages]
    if {$first > $vicm - $switchSpan + 1e-9 || $last < $vicm + $switchSpan - 1e-9} {
        error "switch fit: the sweep from $first to $last V does not span vicm $vicm V +/- $switchSpan V"
    }
    if {$first > $vocm || $last < $vocm} {
        error "switch fit: the sweep from $first to $last V does not reach vocm $vocm V"
    }

    lassign [window $voltages $resistances $vicm $switchSpan] xs ys
    if {[llength $xs] < 4 * $switchOrder} {
        error "switch fit: [llength $xs] points within $switchSpan V of $vicm V"
    }
    set coefficients [polyfit $xs $ys $switchOrder]
    set worst 0.0
    foreach x $xs r $ys {
        set worst [expr {max($worst, abs([polyval $coefficients $x] - $r))}]
    }

    # Compare the local curvature with the data's
    lassign [window $voltages $resistances $vicm $curvatureSpan] cx cy
    if {[llength $cx] < 9} {
        error "switch fit: [llength $cx] points within $curvatureSpan V of $vicm V for its curvature"
    }
    lassign [polyfit $cx $cy 5] - - dataSecond dataThird

    set r0 [lindex $coefficients 0]
    set result [dict create r_on $r0 v_mid $vicm v_span $switchSpan \
        r_idle [wave::at $voltages $resistances $vocm] \
        switch_residual_ohm $worst \
        r_on_min [tcl::mathfunc::min {*}$ys] r_on_max [tcl::mathfunc::max {*}$ys] \
        switch_second_ohm [lindex $coefficients 2] switch_second_data_ohm $dataSecond \
        switch_third_ohm [lindex $coefficients 3] switch_third_data_ohm $dataThird]
    for {set k 1} {$k <= $switchOrder} {incr k} {
        dict set result r_on$k [expr {[lindex $coefficients $k] / $r0}]
    }
    return $result
}

# Read one printed figure from a log
proc model::figure {text name} {
    if {![regexp -line "^\\s*[regsub -all {[()]} $name {\\&}]\\s*=\\s*(\\S+)" $text -> value]
            || ![regexp $wave::number $value]} {
        error "no figure $name in the simulation log"
    }
    return [expr {double($value)}]
}

# Read named device lines from a SPICE netlist
# It returns, for each name, the model and its parameters in their order,
# so that a replica can repeat the device exactly.
proc model::devices {path names} {
    if {![file isfile $path]} {
        error "cannot open $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    set result [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set match [lsearch -exact -nocase $names $name]
        if {$match < 0} {
            continue
        }
        set key [lindex $names $match]
        if {[dict exists $result $key]} {
            error "$path: device $name appears twice"
        }
        set parameters {}
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=([^=\s]+)$} $field -> parameter value]} {
                if {$model eq ""} {
                    error "$path: device $name has a parameter before its model"
                }
                lappend parameters [string tolower $parameter] $value
            } elseif {[string first = $field] >= 0} {
                error "$path: device $name has a garbled parameter '$field'"
            } elseif {$parameters eq ""} {
                set model $field
            } else {
                error "$path: device $name has '$field' after its parameters"
            }
        }
        if {$model eq "" || ![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "$path: device $name has no model, w or l"
        }
        dict set result $key [dict create model $model parameters $parameters]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path: no device $name"
        }
    }
    return $result
}

# Write an instance line that repeats a device on other nodes
proc model::replica {instance nodes device} {
    set line "$instance [join $nodes] [dict get $device model]"
    dict for {parameter value} [dict get $device parameters] {
        append line " $parameter=$value"
    }
    return $line
}

# Run one deck in the run folder, with the corner's models and cells
proc model::simulate {name body} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "* Sagvane model testbench $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [string map [list @ROOT@ $model::root @OSDI@ [osdi]] $body]
    puts $channel ".end"
    close $channel

    # Run in the folder, where wrdata writes
    puts "model: simulating $name"
    flush stdout
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "$name: ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)^\s*error} {(?i)timestep too small} {(?i)singular matrix} {(?i)no convergence}} {
        if {[regexp -line $pattern $text line]} {
            error "$name: ngspice reported '[string trim $line]', see $log"
        }
    }
    return $text
}

# Locate the compiled model
proc model::osdi {} {
    variable root
    set compiled [file join $root build model sagvane.osdi]
    set source [file join $root model sagvane.va]
    if {![file isfile $compiled] || [file mtime $compiled] < [file mtime $source]} {
        error "$compiled is missing or older than its source, run make model"
    }
    return $compiled
}

# Channel parameters shared by every deck
proc model::corner {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_DVDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set, run the bench through signoff"
        }
    }
    return [dict create vdd $env(SIGNOFF_VDD) dvdd $env(SIGNOFF_DVDD)]
}

# Measure replicas of the OTA's tail, sink, Miller capacitor and nulling
# resistor, and of the ADC load, from the bias block at the corner
# The devices are copied from the OTA's netlist and the load bench. The
# tail's drain sits about one input gate-source voltage below the input
# common mode, and the sink's at vocm. Both are 4 um long, so their
# current hardly moves with the drain.
proc model::fit_replicas {vicm} {
    variable root
    variable vocm
    variable tailDevice
    variable sinkDevice
    variable millerDevice
    variable zeroDevice
    variable loadDevice
    set ota [devices [file join $root build netlist ota.spice] [list $tailDevice $sinkDevice $millerDevice $zeroDevice]]
    set load [dict get [devices [file join $root benches loads.spice] [list $loadDevice]] $loadDevice]
    set corner [corner]
    set vxcm [expr {(2 * $vicm + $vocm) / 3.0}]
    set tail [format %.4f [expr {$vxcm - 0.9}]]
    set gate [format %.4f [expr {[dict get $corner vdd] - 0.7}]]
    set lines [list \
        [replica XreplicaTail {tail nb 0 0} [dict get $ota $tailDevice]] \
        [replica XreplicaSink {sink nb 0 0} [dict get $ota $sinkDevice]] \
        [replica XreplicaMiller {miller 0} [dict get $ota $millerDevice]] \
        [replica XreplicaZero {zero_a zero_b 0} [dict get $ota $zeroDevice]] \
        [replica XreplicaLoad {load 0} $load]]
    set replicas [join $lines \n]
    set zeroHigh [expr {$gate + 0.05}]
    set zeroLow [expr {$gate - 0.05}]
    set text [simulate replicas_[string map {. p} $vicm] [subst -nocommands {
.option method=gear reltol=1e-6 rshunt=1e12
Xbias ibias nb pb avdd 0 bias
Vavdd avdd 0 {vdd}
Vibias ibias_src 0 {vdd}
Iibias ibias_src ibias 10u
$replicas
Vtail tail 0 $tail
Vsink sink 0 $vocm
Vmiller miller 0 dc 0 ac 1
Vload load 0 dc 0 ac 1
Vzero_a zero_a 0 $zeroHigh
Vzero_b zero_b 0 $zeroLow

.control
set num_threads=1
op
let tail_current = abs(i(vtail))
let sink_current = abs(i(vsink))
let zero = 0.1/abs(i(vzero_a))
echo "i_tail_replica = \$&tail_current"
echo "i_sink_replica = \$&sink_current"
echo "r_zero = \$&zero"
ac lin 1 1meg 1meg
let miller = abs(imag(i(vmiller)))/(2*pi*frequency)
let load = abs(imag(i(vload)))/(2*pi*frequency)
echo "c_miller = \$&miller"
echo "c_load = \$&load"
.endc
}]]
    set result [dict create]
    foreach name {i_tail_replica i_sink_replica r_zero c_miller c_load} {
        set value [figure $text $name]
        if {$value <= 0} {
            error "replicas at vicm $vicm: $name is $value"
        }
        dict set result $name $value
    }
    dict set result sink_ratio [expr {[dict get $result i_sink_replica] / [dict get $result i_tail_replica]}]
    return $result
}

# Measure the driver, the OTA with its CMFB, bias and rnet, open loop
# The input pair is driven directly, so rnet's inner taps float as its
# divider sets them, and the outputs carry the ADC and their wiring. It
# returns the DC transfer, the open-loop gain and output impedance near
# the crossing, the common-mode corner and the output's rate after each
# input step.
proc model::measure_driver {vicm} {
    variable vocm
    variable steps
    variable swingFit
    variable pi
    set tag [string map {. p} $vicm]
    set vxcm [expr {(2 * $vicm + $vocm) / 3.0}]
    set text [simulate driver_$tag [subst -nocommands {
* Skip the first Newton try and halve gmin at each step: Newton's method
* from zero fails in this deck and each of its seventeen operating points
* fell back to gmin stepping; the same data in 20% less CPU (tt)
.option method=gear reltol=1e-5 rshunt=1e12 noopiter gminfactor=2
Xota vxp vxn outp outn cmc nb avdd 0 ota
Xcmfb outp outn vocm cmc nb pb avdd 0 cmfb
Xbias ibias nb pb avdd 0 bias
Xrnet mx mx fbp fbn outp outn 0 rnet
.include @ROOT@/benches/loads.spice
Cw_outp outp 0 30f
Cw_outn outn 0 30f
Cw_vxp vxp 0 5f
Cw_vxn vxn 0 5f
Cw_cmc cmc 0 5f
Vavdd avdd 0 {vdd}
Vibias ibias_src 0 {vdd}
Iibias ibias_src ibias 10u
Vvocm vocm 0 dc $vocm ac 0
Vmx mx 0 $vicm
Vcm cm 0 $vxcm
Vdiff diff 0 dc 0 ac 1 pwl(0 0 10n 0 10.5n 0.01 300n 0.01)
Einp vxp_drive cm diff 0 0.5
Einn vxn_drive cm diff 0 -0.5
Vsensep vxp_drive vxp 0
Vsensen vxn_drive vxn 0
Iprobe outn outp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset = (v(outp) + v(outn))/2 - $vocm
echo "common_offset = \$&offset"
dc vdiff -1m 1m 5u
wrdata driver_dc_$tag.txt v(outp) v(outn)
ac dec 40 10 1g
let h = -(v(outp) - v(outn))
let magnitude = abs(h)
let phase = cph(h)*180/pi
let cin = real(imag(i(vsensep))/(2*pi*frequency*0.5))
wrdata driver_ac_$tag.txt magnitude phase cin
alter @vdiff[acmag] = 0
alter @vvocm[acmag] = 1
ac dec 40 1k 1g
let common = abs((v(outp) + v(outn))/2)
wrdata driver_cm_$tag.txt common
alter @vvocm[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let z = (v(outp) - v(outn))/2
let resistance = real(z)
let reactance = imag(z)
wrdata driver_zout_$tag.txt resistance reactance
foreach step $steps
  alter @vdiff[pwl] = [ 0 0 10n 0 10.5n \$step 300n \$step ]
  tran 0.5n 100n 0 0.5n
  let y = v(outp) - v(outn)
  meas tran early find y at=40n
  meas tran late find y at=60n
  let rate = (late - early)/20n
  echo "rate_\$step = \$&rate"
  destroy all
end
.endc
}]]
    set folder $::env(SIGNOFF_DIR)

    # Take the gain and its third-order term from the DC transfer
    set data [wave::load [file join $folder driver_dc_$tag.txt] v-sweep]
    set outputs {}
    set inputs {}
    foreach vid [dict get $data v-sweep] p [dict get $data v(outp)] n [dict get $data v(outn)] {
        set y [expr {$p - $n}]
        if {abs($y) <= $swingFit} {
            lappend outputs $y
            lappend inputs $vid
        }
    }
    if {[llength $outputs] < 8 || [tcl::mathfunc::min {*}$outputs] > -0.9 * $swingFit
            || [tcl::mathfunc::max {*}$outputs] < 0.9 * $swingFit} {
        error "driver at vicm $vicm: the DC sweep does not span $swingFit V of output"
    }
    lassign [polyfit $outputs $inputs 3] c0 c1 c2 c3
    if {$c1 >= 0} {
        error "driver at vicm $vicm: the DC transfer is not inverting"
    }

    # Read the open-loop gain and the output impedance as complex values
    set data [wave::load [file join $folder driver_ac_$tag.txt] frequency]
    set frequencies [dict get $data frequency]
    set magnitudes [dict get $data magnitude]
    set phases [dict get $data phase]
    set lowPhase [lindex $phases 0]
    if {abs($lowPhase) > 5} {
        error "driver at vicm $vicm: low-frequency phase of $lowPhase deg, not an inverting gain"
    }
    set crossing [crossing $frequencies $magnitudes 1.0]
    set inputCapacitance [wave::at $frequencies [dict get $data cin] [expr {$crossing / 3.0}]]
    set impedance [wave::load [file join $folder driver_zout_$tag.txt] frequency]
    if {[dict get $impedance frequency] ne $frequencies} {
        error "driver at vicm $vicm: the impedance and gain sweeps have different frequencies"
    }
    set gainPoints {}
    set impedancePoints {}
    foreach f $frequencies m $magnitudes p $phases r [dict get $impedance resistance] x [dict get $impedance reactance] {
        set angle [expr {$p * $pi / 180}]
        set point [list $f [list [expr {$m * cos($angle)}] [expr {$m * sin($angle)}]] [list $r $x]]
        if {$f >= $crossing / 16 && $f <= $crossing * 2} {
            lappend gainPoints $point
        }
        if {$f >= $crossing / 1000 && $f <= $crossing * 2} {
            lappend impedancePoints $point
        }
    }
    set middle [lindex [polar [list [wave::at $frequencies [dict get $impedance resistance] [expr {$crossing / 10}]] \
        [wave::at $frequencies [dict get $impedance reactance] [expr {$crossing / 10}]]]] 0]

    # Find the common-mode loop's closed-loop corner
    set data [wave::load [file join $folder driver_cm_$tag.txt] frequency]
    set common [dict get $data common]
    set fCommon [crossing [dict get $data frequency] $common [expr {[lindex $common 0] / sqrt(2)}]]

    return [dict create outputs $outputs gain [expr {-1.0 / $c1}] third [expr {$c3 / $c1}] offset $c0 \
        common_offset [figure $text common_offset] crossing $crossing \
        c_ota $inputCapacitance \
        gain_points $gainPoints impedance_points $impedancePoints \
        output_resistance [lindex [dict get $impedance resistance] 0] middle_impedance $middle \
        f_common $fCommon common_reference [lindex [dict get $data frequency] 0] \
        rates [lmap step $steps {expr {-[figure $text rate_$step]}}]]
}

# Fit the two stages, the common-mode loop and the output's third order to
# the measured driver, with one Miller capacitance
# The PMOS at rest carries the sink less the current that rnet brings into
# the output, which is what leaves the falling side its margin.
proc model::fit_driver {vicm measured rnet replicas cMiller iTail} {
    variable vocm
    variable pi
    set gLoad [expr {1.0 / ([dict get $rnet r_in] + [dict get $rnet r_f])}]
    set gOutput [expr {1.0 / [dict get $measured output_resistance] - $gLoad}]
    if {$gOutput <= 0} {
        error [format "driver at vicm $vicm: DC output resistance of %.4g Ohm is above rnet's" \
            [dict get $measured output_resistance]]
    }
    set known [dict create gain [dict get $measured gain] g_output $gOutput g_load $gLoad \
        c_load [dict get $replicas c_load] c_miller $cMiller r_zero [dict get $replicas r_zero]]

    # Start the transconductances from the crossing and the impedance between the poles
    set start [list [expr {2 * $pi * [dict get $measured crossing] * $cMiller}] \
        [expr {1.0 / [dict get $measured middle_impedance]}] [expr {0.1 * $cMiller}] 0.3e-12]
    set stage [fit_stages [dict get $measured gain_points] [dict get $measured impedance_points] $known $start]
    set gCommon [fit_common $stage [dict get $measured f_common] [dict get $measured common_reference]]

    # Scale the sink to the tail
    set iSink [expr {[dict get $replicas sink_ratio] * $iTail}]
    set offset [dict get $measured common_offset]
    set vOutput [expr {$vocm + $offset}]
    set iOutput [expr {$iSink + ($vOutput - $vicm) * $gLoad}]
    if {$iOutput <= 0} {
        error [format "driver at vicm $vicm: the sink of %.3g A leaves the PMOS no current" $iSink]
    }
    dict set stage i_output $iOutput
    dict set stage k_output 0.0
    set kOutput [fit_third [dict get $measured outputs] $stage [dict get $measured third]]

    return [dict create \
        open_loop_gain [dict get $measured gain] third [dict get $measured third] k_output $kOutput \
        gm_first [dict get $stage gm_first] g_first [dict get $stage g_first] \
        c_first [dict get $stage c_first] c_miller $cMiller r_zero [dict get $stage r_zero] \
        gm_output [dict get $stage gm_output] g_output $gOutput c_output [dict get $stage c_output] \
        c_load [dict get $stage c_load] fit_rms_deg [dict get $stage fit_rms_deg] \
        fit_rms_pct [dict get $stage fit_rms_pct] crossing_mhz [expr {[dict get $measured crossing] / 1e6}] \
        i_tail $iTail i_sink $iSink i_output $iOutput v_output $vOutput \
        drive_rest [expr {2 * $iOutput / [dict get $stage gm_output]}] \
        c_ota [dict get $measured c_ota] f_common [dict get $measured f_common] g_common $gCommon \
        v_common_offset $offset]
}

# Compare the model's open-loop rates with the circuit's
# It returns the circuit's over the model's rate after the two largest
# steps, and the largest relative difference over every step.
proc model::slew_match {circuit model} {
    if {[llength $circuit] != [llength $model] || [llength $circuit] < 2} {
        error "slew match: [llength $model] model rates against [llength $circuit]"
    }
    foreach rate [concat $circuit $model] {
        if {![string is double -strict $rate] || $rate <= 0} {
            error "slew match: rate $rate is not a positive number"
        }
    }
    set ratio [expr {double([lindex $circuit end] + [lindex $circuit end-1])
        / ([lindex $model end] + [lindex $model end-1])}]
    set worst 0.0
    foreach a $model b $circuit {
        set worst [expr {max($worst, abs(double($a) / $b - 1))}]
    }
    return [list $ratio $worst]
}

# Output rates of the fitted model after the driver's input steps, open loop
# The sense lines carry only the outputs' common mode, which opens the
# differential loop and keeps the common-mode one. Each output is loaded as
# in the driver's own testbench, and the pins step so that the divider of
# rin and rf steps the first stage's input as that testbench does.
proc model::model_rates {vicm parameters name} {
    variable steps
    set rin [dict get $parameters r_in]
    set rf [dict get $parameters r_f]
    set gain [expr {$rf / ($rin + $rf + [dict get $parameters r_on])}]
    set load [expr {$rin + $rf}]
    set card [card $parameters]
    set positive [expr {0.5 / $gain}]
    set negative [expr {-0.5 / $gain}]
    set text [simulate $name [subst -nocommands {
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e12
$card
Ndut in0p in0n in1p in1n in2p in2n in3p in3n outp outn senp senn vocm
+ sel0 sel1 sel2 sel3 0 channel
.include @ROOT@/benches/loads.spice
Vvocm vocm 0 1.65
Rloadp outp mx $load
Rloadn outn mx $load
Vmx mx 0 $vicm
Bsenp senp 0 v = 0.5*(v(outp) + v(outn))
Bsenn senn 0 v = 0.5*(v(outp) + v(outn))
Vdiff diff 0 pwl(0 0 10n 0 10.5n 0.01 300n 0.01)
Vcm cm 0 $vicm
Ep in0p cm diff 0 $positive
En in0n cm diff 0 $negative
Vq1p in1p 0 $vicm
Vq1n in1n 0 $vicm
Vq2p in2p 0 $vicm
Vq2n in2n 0 $vicm
Vq3p in3p 0 $vicm
Vq3n in3n 0 $vicm
Vsel0 sel0 0 {dvdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0

.control
pre_osdi @OSDI@
set num_threads=1
foreach step $steps
  alter @vdiff[pwl] = [ 0 0 10n 0 10.5n \$step 300n \$step ]
  tran 0.5n 100n 0 0.5n
  let y = v(outp) - v(outn)
  meas tran early find y at=40n
  meas tran late find y at=60n
  let rate = (late - early)/20n
  echo "rate_\$step = \$&rate"
  destroy all
end
.endc
}]]
    return [lmap step $steps {expr {-[figure $text rate_$step]}}]
}

# Sweep the switch path, esd resistor and on transmission gate, over the pins
# Both sides carry the same pin voltage, and their mean resistance is taken.
proc model::sweep_switch {} {
    simulate switch {
.option method=gear reltol=1e-6
Xesdp pinp corep avdd 0 esd
Xesdn pinn coren avdd 0 esd
Xgate corep coren mxp mxn en enb avdd 0 tgate
Vavdd avdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vpin pinp 0 1.65
Epinn pinn 0 pinp 0 1
Emxp mxp_src 0 pinp 0 1
Vdropp mxp_src mxp 0.01
Emxn mxn_src 0 pinp 0 1
Vdropn mxn_src mxn 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpin 0.8 2.5 0.005
let resistance = 0.02/(abs(i(vdropp)) + abs(i(vdropn)))
wrdata switch.txt resistance
.endc
}
    set data [wave::load [file join $::env(SIGNOFF_DIR) switch.txt] v-sweep]
    return [list [dict get $data v-sweep] [dict get $data resistance]]
}

# Take an open switch's coupling, with the channel's estimated wiring across it
# Until the mux is drawn, the channel and the model carry one estimated
# coupling, so this comparison is an estimate.
proc model::fit_coupling {vicm} {
    variable root
    set channel [open [file join $root spice sagvane.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Cx_1p\s+c1p\s+mxp\s+(\S+)\s*$} $text -> coupling]} {
        error "no switch coupling Cx_1p in the channel netlist"
    }
    set text [simulate coupling_[string map {. p} $vicm] [subst -nocommands {
.option method=gear reltol=1e-5
Xesdp pinp corep avdd 0 esd
Xesdn pinn coren avdd 0 esd
Xgate corep coren mxp mxn en enb avdd 0 tgate
Cx corep mxp $coupling
Vavdd avdd 0 {vdd}
Ven en 0 0
Venb enb 0 {vdd}
Vpinp pinp 0 dc $vicm ac 1
Vpinn pinn 0 $vicm
Vmxp mxp 0 $vicm
Vmxn mxn 0 $vicm

.control
set num_threads=1
ac lin 1 1meg 1meg
let coupling = abs(i(vmxp))/(2*pi*frequency)
echo "c_off = \$&coupling"
.endc
}]]
    return [dict create c_off [figure $text c_off]]
}

# Measure rin and rf of each side at full-scale levels
proc model::fit_rnet {vicm} {
    variable vocm
    set tag [string map {. p} $vicm]
    set vxcm [expr {(2 * $vicm + $vocm) / 3.0}]
    set mxp [expr {$vicm + 0.25}]
    set mxn [expr {$vicm - 0.25}]
    set outp [expr {$vocm - 0.5}]
    set outn [expr {$vocm + 0.5}]
    set text [simulate rnet_$tag [subst -nocommands {
Xrnet mxp mxn vxp vxn outp outn 0 rnet
Vmxp mxp 0 $mxp
Vmxn mxn 0 $mxn
Vvxp vxp 0 $vxcm
Vvxn vxn 0 $vxcm
Voutp outp 0 $outp
Voutn outn 0 $outn

.control
set num_threads=1
op
let rin = 0.5*(abs((v(mxp) - v(vxp))/i(vmxp)) + abs((v(mxn) - v(vxn))/i(vmxn)))
let rf = 0.5*(abs((v(outp) - v(vxp))/i(voutp)) + abs((v(outn) - v(vxn))/i(voutn)))
echo "r_in = \$&rin"
echo "r_f = \$&rf"
.endc
}]]
    return [dict create r_in [figure $text r_in] r_f [figure $text r_f]]
}

# Lump the resistors' spread capacitance into one at the summing node
# The capacitance along rf and rin delays the fed-back signal, so its
# phase at the loop's crossing sets an equivalent capacitance there.
proc model::fit_spread {vicm frequency rnet} {
    variable vocm
    variable pi
    set tag [string map {. p} $vicm]
    set text [simulate rnet_ac_$tag [subst -nocommands {
Xrnet mxp mxn vxp vxn outp outn 0 rnet
Vmxp mxp 0 $vicm
Vmxn mxn 0 $vicm
Voutp outp 0 dc $vocm ac 0.5
Voutn outn 0 dc $vocm ac 0.5 180

.control
set num_threads=1
ac lin 1 $frequency $frequency
let beta = (v(vxp) - v(vxn))/(v(outp) - v(outn))
let lag = -ph(beta)
echo "beta_lag = \$&lag"
.endc
}]]
    set lag [figure $text beta_lag]
    set rin [dict get $rnet r_in]
    set rf [dict get $rnet r_f]
    set parallel [expr {$rin * $rf / ($rin + $rf)}]
    return [dict create c_spread [expr {tan($lag) / (2 * $pi * $frequency * $parallel)}] \
        beta_lag_deg [expr {$lag * 180 / $pi}]]
}

# Fit every block at one input common mode
proc model::fit {vicm sweep} {
    variable steps
    set corner [corner]
    set tag [string map {. p} $vicm]
    lassign $sweep voltages resistances
    set switch [fit_switch $voltages $resistances $vicm]
    set rnet [fit_rnet $vicm]
    set replicas [fit_replicas $vicm]
    set measured [measure_driver $vicm]
    set limit [fit_limit $steps [dict get $measured rates]]

    # Start from the drawn Miller capacitor and the tail replica's current
    set iTail [dict get $replicas i_tail_replica]
    set cMiller [dict get $replicas c_miller]
    set driver [fit_driver $vicm $measured $rnet $replicas $cMiller $iTail]
    set spread [fit_spread $vicm [expr {[dict get $driver crossing_mhz] * 1e6 / 3.0}] $rnet]
    set parameters [dict merge $switch [fit_coupling $vicm] $rnet $spread $replicas $limit $driver]
    dict set parameters c_in [expr {[dict get $driver c_ota] + [dict get $spread c_spread]}]
    dict set parameters v_select [expr {[dict get $corner dvdd] / 2.0}]
    dict set parameters c_miller_replica [dict get $replicas c_miller]

    # Scale the Miller capacitance until the model slews as the circuit does
    # Taken as the tail current over the measured slew rate, it would count
    # twice the drift of the PMOS gates and the current lost to the
    # first-stage node, which the model has as well. The model's own rate
    # after the two largest steps is matched instead.
    set measuredRates [dict get $measured rates]
    set round 0
    while 1 {
        incr round
        set rates [model_rates $vicm $parameters slew_${tag}_$round]
        lassign [slew_match $measuredRates $rates] ratio worst
        if {abs($ratio - 1) < 2e-3} {
            break
        }
        if {$round >= 4} {
            error [format "slew calibration at vicm $vicm: the model's slew is still %.2f%% off after $round rounds" \
                [expr {100 * ($ratio - 1)}]]
        }
        set cMiller [expr {$cMiller / $ratio}]
        set parameters [dict merge $parameters [fit_driver $vicm $measured $rnet $replicas $cMiller $iTail]]
    }
    dict set parameters model_rate_error_pct [expr {100 * $worst}]
    dict set parameters slew_rounds $round
    return $parameters
}

# Write the model card of a fit
proc model::card {parameters} {
    variable switchOrder
    set names r_on
    for {set k 1} {$k <= $switchOrder} {incr k} {
        lappend names r_on$k
    }
    lappend names {*}{v_mid v_span r_idle c_off v_select
        r_in r_f c_in gm_first i_tail k_knee g_first c_first c_miller r_zero
        i_sink i_output gm_output g_output k_output c_output v_output g_common v_common_offset}
    set line ".model channel sagvane_model"
    foreach name $names {
        append line [format " %s=%.10g" $name [dict get $parameters $name]]
    }
    return $line
}

# Deck of the channel or of its model around one stimulus
# Both decks feed the same sources, loads and selects, so that only the
# device under test differs. An open deck splits the outputs from the
# sense lines (senp, senn) for a loop-gain probe.
proc model::channel {kind vicm parameters stimulus control {open 0}} {
    variable vocm
    set sense [expr {$open ? "senp senn" : "outp outn"}]
    switch -- $kind {
        transistors {
            if {$open} {
                set device "Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn senp senn vocm ibias\n+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane_open"
            } else {
                set device "Xdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn vocm ibias\n+ sel0 sel1 sel2 sel3 avdd dvdd 0 sagvane"
            }
            set device ".include @ROOT@/spice/sagvane.spice\n.include @ROOT@/benches/supplies.spice\n$device"
            set load ""
        }
        model {
            set device [card $parameters]
            append device "\nNdut in0p in0n in1p in1n in2p in2n in3p in3n outp outn $sense vocm\n+ sel0 sel1 sel2 sel3 0 channel"
            append device "\nVvocm vocm_src 0 dc $vocm\nRvocm vocm_src vocm 50"
            set load "pre_osdi @OSDI@"
        }
        default {
            error "unknown device $kind"
        }
    }
    return [subst -nocommands {
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e12
.param vicm=$vicm
$device
.include @ROOT@/benches/loads.spice
.include @ROOT@/benches/inputs.spice
$stimulus

.control
$load
set num_threads=1
set wr_singlescale
set wr_vecnames
$control
.endc
}]
}

# Quiet channels and static selects, channel 0 on
proc model::quiet {channels} {
    set lines {}
    foreach k $channels {
        lappend lines "Vs${k}p s${k}p 0 {vicm}" "Vs${k}n s${k}n 0 {vicm}"
    }
    lappend lines "Vsel0 ssel0 0 {dvdd}" "Vsel1 ssel1 0 0" "Vsel2 ssel2 0 0" "Vsel3 ssel3 0 0"
    return [join $lines \n]
}

# Second ADC load on each output, a copy of the bench's own
proc model::extra_load {} {
    variable root
    variable loadDevice
    set load [dict get [devices [file join $root benches loads.spice] [list $loadDevice]] $loadDevice]
    return "[replica XCextrap {outp 0} $load]\n[replica XCextran {outn 0} $load]"
}

# Settle both 2 V steps on the channel and on the model
proc model::compare_settle {vicm parameters {extra ""} {name settle}} {
    set stimulus "Vs0p s0p 0 pwl(0 {vicm+0.25} 1u {vicm+0.25} 1.002u {vicm-0.25} 3u {vicm-0.25} 3.002u {vicm+0.25})"
    append stimulus "\nVs0n s0n 0 pwl(0 {vicm-0.25} 1u {vicm-0.25} 1.002u {vicm+0.25} 3u {vicm+0.25} 3.002u {vicm-0.25})"
    append stimulus \n[quiet {1 2 3}] \n$extra
    set tag [string map {. p} $vicm]
    foreach kind {transistors model} {
        set file ${name}_${kind}_$tag
        set control "save v(outp) v(outn)\ntran 1n 5u 0 1n\nwrdata $file.txt v(outp) v(outn)"
        simulate $file [channel $kind $vicm $parameters $stimulus $control]
        lassign [wave::columns [file join $::env(SIGNOFF_DIR) $file.txt] time v(outp) v(outn)] times outp outn
        set result($kind) [settle::measure $times $outp $outn 1e-6 3e-6 [wave::snap $times 5e-6]]
    }
    return [settle_figures $result(transistors) $result(model)]
}

# Settling figures of the channel against the model
proc model::settle_figures {channel model} {
    return [dict merge \
        [gap_figures settle_ns [dict get $channel settle_ns] [dict get $model settle_ns] settle_error_pct 1] \
        [gap_figures slew_vus [dict get $channel slew_min_vus] [dict get $model slew_min_vus] slew_gap_pct 1]]
}

# Distortion of a sine on channel 0, on the channel or on its model
proc model::distortion {kind vicm parameters frequency amplitude name} {
    set stimulus "Vs0p s0p 0 sin({vicm} $amplitude $frequency)\nVs0n s0n 0 sin({vicm} -$amplitude $frequency)"
    append stimulus \n[quiet {1 2 3}]
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / 2000}]
    # Half a period to settle, then the analysed periods: the THD of the
    # last period of 1.5 agreed with that of the last two of 2.5 within
    # 0.02 dB
    set periods 1
    set stop [expr {(0.5 + $periods) * $period}]
    set control "save v(outp) v(outn)\ntran $step $stop 0 $step\nwrdata $name.txt v(outp) v(outn)"
    simulate $name [channel $kind $vicm $parameters $stimulus $control]
    lassign [wave::columns [file join $::env(SIGNOFF_DIR) $name.txt] time v(outp) v(outn)] times outp outn
    set diff [lmap p $outp n $outn {expr {$p - $n}}]
    return [thd::analyze $times $diff $frequency $periods 9]
}

# Distortion of a full-scale sine on the channel and on the model
proc model::compare_thd {vicm parameters frequency} {
    foreach kind {transistors model} {
        set result($kind) [dict get [distortion $kind $vicm $parameters $frequency 0.25 thd_$kind] thd_db]
    }
    return [gap_figures thd_db $result(transistors) $result(model) thd_gap_db]
}

# A figure of the channel and of the model, and the gap between them
# The gap is the absolute difference, or with a scale the absolute ratio
# less one in percent.
proc model::gap_figures {name channel model gapName {relative 0}} {
    foreach value [list $channel $model] {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
    }
    if {$relative} {
        if {$channel == 0} {
            error "$name: the channel's value is zero"
        }
        set gap [expr {abs(double($model) / $channel - 1) * 100}]
    } else {
        set gap [expr {abs(double($model) - $channel)}]
    }
    return [dict create $name $channel model_$name $model $gapName $gap]
}

# Coupling of a differential tone on channel 1 while channel 0 is on
# Both sides carry the channel's one estimated coupling across each open
# switch until the mux is drawn, so the figures are named as estimates.
proc model::compare_crosstalk {vicm parameters frequency} {
    set stimulus "Vs1p s1p 0 dc {vicm} ac 0.5\nVs1n s1n 0 dc {vicm} ac 0.5 180"
    append stimulus \n[quiet {0 2 3}]
    foreach kind {transistors model} {
        set control "ac lin 1 $frequency $frequency\nlet coupling = db(abs(v(outp) - v(outn)))\necho \"crosstalk_db = \$&coupling\""
        set text [simulate crosstalk_$kind [channel $kind $vicm $parameters $stimulus $control]]
        set result($kind) [figure $text crosstalk_db]
    }
    puts "model: the crosstalk figures are estimates, since the channel and the model share one estimated switch coupling until the mux is drawn"
    return [gap_figures crosstalk_estimate_db $result(transistors) $result(model) crosstalk_estimate_gap_db]
}

# Closed-loop gain at plus and minus 0.4 V on channel 0, as the gain testbench takes it
proc model::closed_gain {kind vicm parameters} {
    set stimulus "Vcm0 cm0 0 {vicm}\nVdiff diff 0 0.4\nE0p s0p cm0 diff 0 0.5\nE0n s0n cm0 diff 0 -0.5"
    append stimulus \n[quiet {1 2 3}]
    set control "set numdgt=12\ndc vdiff 0.4 -0.4 -0.8\nlet vin = v(s0p) - v(s0n)\nlet vout = v(outp) - v(outn)\nlet closed_gain = (vout\[1\] - vout\[0\])/(vin\[1\] - vin\[0\])\nprint closed_gain"
    set tag [string map {. p} $vicm]
    set text [simulate gain_${kind}_$tag [channel $kind $vicm $parameters $stimulus $control]]
    return [figure $text closed_gain]
}

# Gain of the model against -2 and against the channel's
proc model::compare_gain {vicm parameters} {
    set figures [gap_figures gain [closed_gain transistors $vicm $parameters] \
        [closed_gain model $vicm $parameters] gain_gap_pct 1]
    dict set figures model_gain_error_pct [expr {abs([dict get $figures model_gain] / -2.0 - 1) * 100}]
    return $figures
}

# Differential loop gain by Tian's method, broken between outputs and sense lines
# The voltage and current injections follow the stability testbench, with
# channel 0 on.
proc model::loop_gain {kind vicm parameters {extra ""} {name loop}} {
    set stimulus "Vprobep senp outp dc 0 ac 0\nVproben senn outn dc 0 ac 0\nIprobep 0 outp dc 0 ac 0\nIproben 0 outn dc 0 ac 0"
    append stimulus \n[quiet {0 1 2 3}] \n$extra
    set tag [string map {. p} $vicm]
    set file ${name}_${kind}_$tag
    set control [string map [list @FILE@ $file] {
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 10k 1g
let tv = -(v(outp) - v(outn))/(v(senp) - v(senn))
set vplot = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 10k 1g
let iamp = 2 + i(vprobep) - i(vproben)
let inet = -(i(vprobep) - i(vproben))
let ti = iamp/inet
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let magnitude = abs(loop)
let phase = cph(loop)*180/pi
wrdata @FILE@.txt magnitude phase
}]
    simulate $file [channel $kind $vicm $parameters $stimulus $control 1]
    set data [wave::load [file join $::env(SIGNOFF_DIR) $file.txt] frequency]
    return [margin [dict get $data frequency] [dict get $data magnitude] [dict get $data phase]]
}

# Unity-gain frequency and phase margin of a loop gain
proc model::margin {frequencies magnitudes phases} {
    if {[lindex $magnitudes 0] <= 1} {
        error "loop gain is under one at [lindex $frequencies 0] Hz"
    }
    set unity [crossing $frequencies $magnitudes 1.0]
    set phase [wave::at $frequencies $phases $unity]
    return [dict create unity_mhz [expr {$unity / 1e6}] margin_deg [expr {180 + $phase}]]
}

# Loop margin of the model against the channel's
proc model::compare_loop {vicm parameters {extra ""} {name loop}} {
    set channel [loop_gain transistors $vicm $parameters $extra $name]
    set model [loop_gain model $vicm $parameters $extra $name]
    return [dict merge \
        [gap_figures phase_margin_deg [dict get $channel margin_deg] [dict get $model margin_deg] phase_margin_gap_deg] \
        [gap_figures loop_unity_mhz [dict get $channel unity_mhz] [dict get $model unity_mhz] loop_unity_gap_pct 1]]
}

# Print a dict of figures with a suffix
proc model::report {figures {suffix ""}} {
    dict for {name value} $figures {
        puts [format "%s%s = %.6g" $name $suffix $value]
    }
}

# Largest of one figure over several dicts
proc model::worst {dicts name {pick max}} {
    if {[llength $dicts] == 0} {
        error "no values of $name to take the worst of"
    }
    return [tcl::mathfunc::$pick {*}[lmap figures $dicts {dict get $figures $name}]]
}

# Fit figures printed for each vicm
proc model::fit_figures {parameters} {
    return [dict filter $parameters key r_on r_idle r_on_min r_on_max switch_residual_ohm \
        switch_second_ohm switch_second_data_ohm switch_third_ohm switch_third_data_ohm \
        c_off r_in r_f c_spread beta_lag_deg c_ota c_in \
        open_loop_gain third gm_first g_first c_first c_miller c_miller_replica r_zero \
        gm_output g_output k_output c_output c_load fit_rms_deg fit_rms_pct crossing_mhz \
        slew_rate k_knee limit_fit_pct model_rate_error_pct slew_rounds i_tail i_tail_replica i_sink i_sink_replica sink_ratio \
        i_output v_output drive_rest f_common g_common v_common_offset]
}

# Fit, compare with the channel and print the model's figures
proc model::check {} {
    set sweep [sweep_switch]
    set settles {}
    set loops {}
    set gains {}
    set residuals {}
    foreach vicm {1.15 2.15} {
        set suffix _[string map {. p} $vicm]
        set parameters($vicm) [fit $vicm $sweep]
        puts "model: [card $parameters($vicm)]"
        report [fit_figures $parameters($vicm)] $suffix
        lappend residuals $parameters($vicm)

        set settle [compare_settle $vicm $parameters($vicm)]
        report $settle $suffix
        lappend settles $settle

        set loop [compare_loop $vicm $parameters($vicm)]
        report $loop $suffix
        lappend loops $loop

        set gain [compare_gain $vicm $parameters($vicm)]
        report $gain $suffix
        lappend gains $gain
    }
    report [compare_thd 2.15 $parameters(2.15) 100e3]
    report [compare_crosstalk 2.15 $parameters(2.15) 1e6]
    report [dict create \
        settle_error_pct [worst $settles settle_error_pct] \
        model_phase_margin_deg [worst $loops model_phase_margin_deg min] \
        phase_margin_gap_deg [worst $loops phase_margin_gap_deg] \
        model_loop_unity_min_mhz [worst $loops model_loop_unity_mhz min] \
        model_loop_unity_max_mhz [worst $loops model_loop_unity_mhz] \
        model_gain_error_pct [worst $gains model_gain_error_pct] \
        gain_gap_pct [worst $gains gain_gap_pct] \
        switch_residual_ohm [worst $residuals switch_residual_ohm]]
}

# Compare the model with the channel at twice the ADC load
# The model is fitted with the ADC's 4 pF as in the check, and both then
# drive a second 4 pF on each output, so the load enters the model only
# through its output impedance.
proc model::second_load {} {
    set sweep [sweep_switch]
    set extra [extra_load]
    set settles {}
    set loops {}
    foreach vicm {1.15 2.15} {
        set suffix _[string map {. p} $vicm]
        set parameters [fit $vicm $sweep]
        puts "model: [card $parameters]"
        set settle [compare_settle $vicm $parameters $extra settle_8p]
        report $settle ${suffix}_8p
        lappend settles $settle
        set loop [compare_loop $vicm $parameters $extra loop_8p]
        report $loop ${suffix}_8p
        lappend loops $loop
    }
    report [dict create \
        settle_error_8p_pct [worst $settles settle_error_pct] \
        phase_margin_gap_8p_deg [worst $loops phase_margin_gap_deg]]
}

# Sweep the model's distortion and crosstalk over frequency
# Each vicm gets its own fit. The tables go to the run folder for the
# datasheet's plots.
proc model::sweep {} {
    variable sweepFrequencies
    set folder $::env(SIGNOFF_DIR)
    set thdTable [open [file join $folder thd_sweep.txt] w]
    puts $thdTable "frequency vicm scale thd_db h3_db"
    set crosstalkTable [open [file join $folder crosstalk_sweep.txt] w]
    puts $crosstalkTable "frequency vicm crosstalk_db"
    set sweep [sweep_switch]
    foreach vicm {1.15 1.65 2.15} {
        set tag [string map {. p} $vicm]
        set parameters [fit $vicm $sweep]
        puts "model: [card $parameters]"

        # Distortion at full and half scale
        foreach scale {full half} amplitude {0.25 0.125} {
            set worst -1000.0
            foreach frequency $sweepFrequencies {
                set name thd_${scale}_${tag}_[expr {round($frequency)}]
                set result [distortion model $vicm $parameters $frequency $amplitude $name]
                set value [dict get $result thd_db]
                puts $thdTable [format "%g %g %s %.3f %.3f" $frequency $vicm $scale $value [dict get $result h3_db]]
                puts [format "thd_%s_%s_%dk_db = %.4g" $scale $tag [expr {round($frequency / 1e3)}] $value]
                set worst [expr {max($worst, $value)}]
            }
            puts [format "thd_%s_%s_worst_db = %.4g" $scale $tag $worst]
        }

        # Crosstalk from a differential tone on channel 1
        set stimulus "Vs1p s1p 0 dc {vicm} ac 0.5\nVs1n s1n 0 dc {vicm} ac 0.5 180"
        append stimulus \n[quiet {0 2 3}]
        set control "ac dec 10 10k 100meg\nlet coupling = db(abs(v(outp) - v(outn)))\nwrdata crosstalk_$tag.txt coupling"
        simulate crosstalk_$tag [channel model $vicm $parameters $stimulus $control]
        set data [wave::load [file join $folder crosstalk_$tag.txt] frequency]
        foreach frequency [dict get $data frequency] value [dict get $data coupling] {
            puts $crosstalkTable [format "%g %g %.3f" $frequency $vicm $value]
        }
        foreach frequency {1e5 1e6 1e7 1e8} {
            set value [wave::at [dict get $data frequency] [dict get $data coupling] $frequency]
            puts [format "crosstalk_%s_%s_db = %.4g" $tag [expr {$frequency >= 1e6 ? "[expr {round($frequency / 1e6)}]meg" : "[expr {round($frequency / 1e3)}]k"}] $value]
        }
    }
    close $thdTable
    close $crosstalkTable
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            check {model::check}
            load {model::second_load}
            sweep {model::sweep}
            default {error "usage: tclsh scripts/model.tcl check|load|sweep"}
        }
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}
