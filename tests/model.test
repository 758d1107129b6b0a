# Model fit tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

# One side of a driver close to the OTA at tt
set side [dict create gm_first 125e-6 g_first 1.3e-6 c_first 0.6e-12 c_miller 1.25e-12 \
    r_zero 4e3 gm_output 0.8e-3 g_output 2e-6 c_output 0.45e-12 g_load [expr {1 / 120e3}] \
    c_load 4e-12]

# Sample a side's gain and impedance as the driver testbench gives them
proc side_points {side low high} {
    set points {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {10 * 10 ** ($k / 40.0)}]
        if {$f >= $low && $f <= $high} {
            lassign [model::stages $f $side] gain impedance
            lappend points [list $f $gain $impedance]
        }
    }
    return $points
}

# Round each value of a dict to two significant figures
proc rounded {figures names} {
    lmap name $names {format %.2g [dict get $figures $name]}
}

test model-1.1 {cubic through known points} -body {
    lmap c [model::polyfit {-1 0 1 2 3} {1 1 3 13 37} 3] {format %.6f [expr {abs($c) < 1e-9 ? 0.0 : $c}]}
} -result {1.000000 0.000000 1.000000 1.000000}

test model-1.2 {polynomial value} -body {
    model::polyval {1 -2 0.5} 4
} -result 1.0

test model-1.3 {too few points for the order} -body {
    model::polyfit {0 1 2} {1 2 3} 3
} -returnCodes error -match glob -result {*3 points for order 3*}

test model-1.4 {unequal lists} -body {
    model::polyfit {0 1 2 3} {1 2 3} 1
} -returnCodes error -match glob -result {*4 abscissae against 3 values*}

test model-1.5 {tenth order over a narrow span} -body {
    set truth {560 2 -50 300 -400 1000 -2000 3000 -4000 5000 -6000}
    set xs {}
    set ys {}
    for {set k -60} {$k <= 60} {incr k} {
        set x [expr {$k * 0.005}]
        lappend xs $x
        lappend ys [model::polyval $truth $x]
    }
    lmap c [model::polyfit $xs $ys 10] t $truth {expr {abs($c - $t) < 1e-3 * max(1, abs($t))}}
} -result {1 1 1 1 1 1 1 1 1 1 1}

test model-1.6 {linear system} -body {
    lmap x [model::solve {{2 1 0} {1 3 1} {0 1 4}} {3 5 5}] {format %.9f $x}
} -result {1.000000000 1.000000000 1.000000000}

test model-1.7 {singular linear system} -body {
    model::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test model-1.8 {linear system with a short row} -body {
    model::solve {{1 2} {2}} {1 2}
} -returnCodes error -match glob -result {*row 1 has 1 entries*}

test model-2.1 {falling crossing, interpolated in log frequency} -body {
    format %.4g [model::crossing {1 10 100 1000} {100 10 1 0.1} 3.1622777]
} -result 31.62

test model-2.2 {curve that never falls through the level} -body {
    model::crossing {1 10 100} {5 4 3} 1
} -returnCodes error -match glob -result {*never falls through 1*}

test model-2.3 {phase wrapped about zero} -body {
    lmap a [list [expr {1.5 * $pi}] [expr {-1.5 * $pi}] 0.25] {format %.4f [model::wrap $a]}
} -result {-1.5708 1.5708 0.2500}

# Residuals of an exponential decay against exact samples
proc decay {times values logs} {
    lassign $logs logAmplitude logRate
    lmap t $times v $values {expr {exp($logAmplitude - exp($logRate) * $t) - $v}}
}

test model-3.1 {least squares recovers an exponential decay} -body {
    set times {0 0.5 1 1.5 2 3 4}
    set values [lmap t $times {expr {2.5 * exp(-0.8 * $t)}}]
    set fit [model::least_squares [list decay $times $values] [list 0.0 0.0]]
    lmap p [dict get $fit parameters] {format %.5f [expr {exp($p)}]}
} -result {2.50000 0.80000}

test model-3.2 {fewer residuals than parameters} -body {
    model::least_squares [list decay {0} {1}] [list 0.0 0.0]
} -returnCodes error -match glob -result {*1 residuals for 2 parameters*}

# Residuals that ignore their second parameter
proc blind {logs} {
    list [expr {[lindex $logs 0] - 1}] [expr {[lindex $logs 0] + 1}]
}

test model-3.3 {parameter that moves nothing} -body {
    model::least_squares blind {0.0 0.0}
} -returnCodes error -match glob -result {*parameter 1 does not move*}

test model-4.1 {side's DC gain and output resistance} -body {
    lassign [model::stages 1e-3 $side] gain impedance
    set expected [expr {125e-6 * 0.8e-3 / (1.3e-6 * (2e-6 + 1 / 120e3))}]
    list [format %.5f [expr {[lindex $gain 0] / $expected}]] \
        [format %.5f [expr {[lindex $impedance 0] * (2e-6 + 1 / 120e3)}]]
} -result {1.00000 1.00000}

test model-4.2 {side's gain falls as the Miller integrator near its crossing} -body {
    lassign [model::stages 1e6 $side] gain
    lassign [model::polar $gain] magnitude phase
    list [expr {abs($magnitude * 2 * $pi * 1e6 * 1.25e-12 / 125e-6 - 1) < 0.05}] [expr {$phase < 0}]
} -result {1 1}

test model-4.3 {side's output impedance between the poles, 1/gm raised by the gate node} -body {
    lassign [model::stages 1e6 $side] - impedance
    set expected [expr {(1.25e-12 + 0.6e-12) / (1.25e-12 * 0.8e-3)}]
    expr {abs([lindex [model::polar $impedance] 0] / $expected - 1) < 0.05}
} -result 1

test model-5.1 {stage fit recovers the side} -body {
    set known [dict filter $side key c_miller r_zero g_output g_load c_load]
    dict set known gain [lindex [lindex [model::stages 1e-3 $side] 0] 0]
    set fit [model::fit_stages [side_points $side 1e6 30e6] [side_points $side 15e3 30e6] $known \
        {100e-6 1e-3 0.2e-12 0.3e-12}]
    lmap name {gm_first gm_output c_first c_output g_first} {
        expr {abs([dict get $fit $name] / [dict get $side $name] - 1) < 1e-3}
    }
} -result {1 1 1 1 1}

test model-5.2 {stage fit with too few points} -body {
    model::fit_stages [lrange [side_points $side 1e6 30e6] 0 4] [side_points $side 15e3 30e6] $side {1 1 1 1}
} -returnCodes error -match glob -result {*5 gain and * impedance points*}

test model-5.3 {stage fit from a negative start} -body {
    model::fit_stages [side_points $side 1e6 30e6] [side_points $side 15e3 30e6] $side {1e-4 -1e-3 1e-13 1e-13}
} -returnCodes error -match glob -result {*start value -1e-3 is not positive*}

test model-6.1 {common-mode transconductance from its closed-loop corner} -body {
    # Find the corner of a known transconductance, then fit it back
    set truth 45e-6
    set f 1e5
    while {[model::common_ratio $side $truth $f 1e3] >= sqrt(0.5)} {
        set f [expr {$f * 1.001}]
    }
    format %.2f [expr {[model::fit_common $side $f] / $truth}]
} -result 1.00

test model-6.2 {common-mode corner out of reach} -body {
    model::fit_common $side 1e12
} -returnCodes error -match glob -result {*no transconductance*}

# A side at rest for the DC transfer
set rest [dict merge $side [dict create i_output 80e-6 k_output 0.0]]
set outputs {}
for {set k -24} {$k <= 24} {incr k} {
    lappend outputs [expr {$k * 0.05}]
}

test model-7.1 {DC transfer is inverting with the side's gain} -body {
    set inputs [model::dc_transfer {-0.001 0.001} $rest]
    set slope [expr {([lindex $inputs 1] - [lindex $inputs 0]) / 0.002}]
    format %.4f [expr {-1 / $slope / [lindex [lindex [model::stages 1e-3 $side] 0] 0]}]
} -result 1.0000

test model-7.2 {cubic term of the output conductance recovered} -body {
    set truth [dict merge $rest [dict create k_output 0.3]]
    set target [model::third_order $outputs [model::dc_transfer $outputs $truth]]
    format %.4f [model::fit_third $outputs $rest $target]
} -result 0.3000

test model-7.3 {cubic term of either sign} -body {
    set truth [dict merge $rest [dict create k_output -0.2]]
    set target [model::third_order $outputs [model::dc_transfer $outputs $truth]]
    format %.4f [model::fit_third $outputs $rest $target]
} -result -0.2000

test model-7.4 {PMOS cut off by the swing} -body {
    model::dc_transfer {-40 40} $rest
} -returnCodes error -match glob -result {*PMOS is cut off*}

test model-7.5 {transfer with no linear term} -body {
    model::third_order {-2 -1 0 1 2} {4 1 0 1 4}
} -returnCodes error -match glob -result {*no linear term*}

# Rates of a tanh limit with a knee term
proc rates {steps slope limit knee} {
    lmap step $steps {
        set x [expr {$slope * $step / $limit}]
        expr {$limit * tanh($x + $knee * $x ** 3)}
    }
}

test model-8.1 {limit and knee of the first stage} -body {
    set steps {0.005 0.01 0.02 0.04 0.06 0.08 0.1 0.15 0.2 0.3 0.5 0.7}
    set fit [model::fit_limit $steps [rates $steps 1e8 1.5e7 0.15]]
    list [format %.3g [dict get $fit slew_rate]] [format %.2f [dict get $fit k_knee]]
} -result {1.5e+07 0.15}

test model-8.2 {pure tanh limit} -body {
    set steps {0.005 0.01 0.02 0.04 0.06 0.08 0.1 0.15 0.2 0.3 0.5 0.7}
    set fit [model::fit_limit $steps [rates $steps 1e8 7e6 0]]
    list [format %.3g [dict get $fit slew_rate]] [format %.2f [dict get $fit k_knee]]
} -result {7e+06 0.00}

test model-8.3 {falling output after a rising step} -body {
    model::fit_limit {0.01 0.02 0.04 0.06 0.08 0.1} {1e6 2e6 -4e6 6e6 7e6 8e6}
} -returnCodes error -match glob -result {*not a rising output*}

test model-8.4 {too few steps} -body {
    model::fit_limit {0.01 0.02} {1e6 2e6}
} -returnCodes error -match glob -result {*2 rates for 2 steps*}

test model-8.5 {slew match on the two largest steps} -body {
    lassign [model::slew_match {1e6 5e6 16e6 16.5e6} {1.1e6 5e6 15e6 15.5e6}] ratio worst
    list [format %.4f $ratio] [format %.4f $worst]
} -result {1.0656 0.1000}

test model-8.6 {slew match with a rate missing} -body {
    model::slew_match {1e6 5e6 16e6} {1e6 5e6}
} -returnCodes error -match glob -result {*2 model rates against 3}

test model-8.7 {slew match with a garbled rate} -body {
    model::slew_match {1e6 5e6 16e6} {1e6 -5e6 1.6e7}
} -returnCodes error -match glob -result {*rate -5e6 is not a positive number}

# Sweep a switch path given as a polynomial about 1.65 V
proc switch_sweep {coefficients {bump 0}} {
    set voltages {}
    set resistances {}
    for {set k 0} {$k <= 340} {incr k} {
        set v [expr {0.8 + $k * 0.005}]
        set r [model::polyval $coefficients [expr {$v - 1.65}]]
        if {abs($v - 2.3) < 1e-9} {
            set r [expr {$r + $bump}]
        }
        lappend voltages $v
        lappend resistances $r
    }
    return [list $voltages $resistances]
}

test model-9.1 {switch fit about vicm, with its curvature} -body {
    lassign [switch_sweep {560 -20 40 -30}] voltages resistances
    set fit [model::fit_switch $voltages $resistances 2.15]
    list [format %.3f [dict get $fit r_on]] [format %.5f [dict get $fit r_on1]] \
        [expr {[dict get $fit switch_residual_ohm] < 1e-6}] \
        [format %.2f [dict get $fit switch_second_ohm]] [format %.2f [dict get $fit switch_second_data_ohm]] \
        [format %.2f [dict get $fit switch_third_ohm]] [format %.2f [dict get $fit switch_third_data_ohm]] \
        [format %.3f [dict get $fit r_idle]]
} -result {556.250 -0.00449 1 -5.00 -5.00 -30.00 -30.00 560.000}

test model-9.2 {residual of a bump in the sweep} -body {
    lassign [switch_sweep {560 -20 40 -30} 0.25] voltages resistances
    set fit [model::fit_switch $voltages $resistances 2.15]
    expr {[dict get $fit switch_residual_ohm] > 0.1 && [dict get $fit switch_residual_ohm] < 0.25}
} -result 1

test model-9.3 {sweep that stops short of the span} -body {
    lassign [switch_sweep {560 -20 40 -30}] voltages resistances
    model::fit_switch [lrange $voltages 0 300] [lrange $resistances 0 300] 2.15
} -returnCodes error -match glob -result {*does not span vicm 2.15 V*}

test model-9.4 {garbled resistance} -body {
    lassign [switch_sweep {560 -20 40 -30}] voltages resistances
    model::fit_switch $voltages [lreplace $resistances 10 10 5x0] 2.15
} -returnCodes error -match glob -result {*resistance 5x0 is not a positive number*}

test model-9.5 {unequal sweep lists} -body {
    lassign [switch_sweep {560 -20 40 -30}] voltages resistances
    model::fit_switch $voltages [lrange $resistances 1 end] 2.15
} -returnCodes error -match glob -result {*341 voltages against 340 resistances*}

test model-10.1 {device lines of the OTA netlist} -body {
    set devices [model::devices [file join $cases ota_devices.spice] {XM3 XM8 XR1 XC1}]
    list [dict get $devices XM8 model] [dict get $devices XM8 parameters] [dict get $devices XR1 parameters] \
        [model::replica XreplicaSink {sink nb 0 0} [dict get $devices XM8]]
} -result {sg13_hv_nmos {w 160u l 4u ng 32 m 1} {w 1e-6 l 15.21e-6 m 1 b 0} {XreplicaSink sink nb 0 0 sg13_hv_nmos w=160u l=4u ng=32 m=1}}

test model-10.2 {device missing from the netlist} -body {
    model::devices [file join $cases ota_devices.spice] {XM3 XM11}
} -returnCodes error -match glob -result {*no device XM11}

test model-10.3 {garbled device parameter} -body {
    model::devices [file join $cases ota_garbled.spice] {XM3 XM8}
} -returnCodes error -match glob -result {*device XM8 has a garbled parameter 'l==4u'}

test model-10.4 {device named twice} -body {
    model::devices [file join $cases ota_twice.spice] {XM3}
} -returnCodes error -match glob -result {*device XM3 appears twice}

test model-10.5 {missing netlist} -body {
    model::devices [file join $cases no_such_netlist.spice] {XM3}
} -returnCodes error -match glob -result {cannot open *no_such_netlist.spice: no such file}

test model-11.1 {loop margin of a two-pole loop} -body {
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e4 * 10 ** ($k / 40.0)}]
        set w [expr {$f / 5e6}]
        set second [expr {$f / 10e6}]
        lappend frequencies $f
        lappend magnitudes [expr {1e3 / (hypot(1, 1e3 * $w) * hypot(1, $second))}]
        lappend phases [expr {-(atan(1e3 * $w) + atan($second)) * 180 / $pi}]
    }
    set loop [model::margin $frequencies $magnitudes $phases]
    list [format %.2f [dict get $loop unity_mhz]] [format %.1f [dict get $loop margin_deg]]
} -result {4.55 65.6}

test model-11.2 {loop gain under one at its first point} -body {
    model::margin {1e4 1e5} {0.5 0.1} {-90 -95}
} -returnCodes error -match glob -result {*under one at 1e4 Hz*}

test model-12.1 {worst of a figure, largest or smallest, either order} -body {
    set a [dict create margin 62.0]
    set b [dict create margin 64.5]
    list [model::worst [list $a $b] margin] [model::worst [list $b $a] margin] \
        [model::worst [list $a $b] margin min] [model::worst [list $b $a] margin min]
} -result {64.5 64.5 62.0 62.0}

test model-12.2 {worst of nothing} -body {
    model::worst {} margin
} -returnCodes error -match glob -result {no values of margin*}

test model-12.3 {gap of the model either side of the channel} -body {
    list [format %.4f [dict get [model::gap_figures settle_ns 200 210 settle_error_pct 1] settle_error_pct]] \
        [format %.4f [dict get [model::gap_figures settle_ns 210 200 settle_error_pct 1] settle_error_pct]] \
        [dict get [model::gap_figures thd_db -88 -91 thd_gap_db] thd_gap_db] \
        [dict get [model::gap_figures thd_db -91 -88 thd_gap_db] thd_gap_db]
} -result {5.0000 4.7619 3.0 3.0}

test model-12.4 {gap against a zero channel value} -body {
    model::gap_figures gain 0 -2 gain_gap_pct 1
} -returnCodes error -match glob -result {*value is zero}

test model-12.5 {gap of a garbled figure} -body {
    model::gap_figures gain -2.0 -2.0x gain_gap_pct 1
} -returnCodes error -match glob -result {gain: '-2.0x' is not a number}

test model-13.1 {figure from a log, echoed or printed} -body {
    list [model::figure "x\nr_in = 3.9e4\nc_off = 7.2E-15\n" c_off] \
        [model::figure "closed_gain = -1.999440000000e+00\n" closed_gain]
} -result {7.2e-15 -1.99944}

test model-13.2 {missing figure} -body {
    model::figure "r_in = 3.9e4\n" r_f
} -returnCodes error -match glob -result {*no figure r_f*}

test model-13.3 {garbled figure} -body {
    model::figure "r_in = 3.9e4x\n" r_in
} -returnCodes error -match glob -result {*no figure r_in*}

test model-13.4 {model card names every switch coefficient} -body {
    set parameters [dict create]
    foreach name {r_on r_on1 r_on2 r_on3 r_on4 r_on5 r_on6 r_on7 r_on8 r_on9 r_on10 v_mid v_span r_idle
            c_off v_select r_in r_f c_in gm_first i_tail k_knee g_first c_first c_miller r_zero
            i_sink i_output gm_output g_output k_output c_output v_output g_common v_common_offset} {
        dict set parameters $name 1
    }
    set card [model::card $parameters]
    list [llength $card] [string match {*r_on10=1 v_mid=1*} $card]
} -result {38 1}

test model-13.5 {model card with a parameter missing} -body {
    model::card [dict create r_on 560]
} -returnCodes error -match glob -result {*key "r_on1" not known*}

test model-14.1 {frequency table with a garbled number} -body {
    wave::load [file join $cases garbled.txt] frequency
} -returnCodes error -match glob -result {*does not name frequency*}

test model-14.2 {run outside signoff} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set code [catch {model::corner} message]
    array set env $saved
    list $code [string match {*is not set*} $message]
} -result {1 1}

cleanupTests
