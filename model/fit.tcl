# -----------------------------------------------------------------------------
# fit.tcl    model parameters from block simulations
# -----------------------------------------------------------------------------

namespace eval fit {
    variable t_nom     300.15
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

proc fit::kelvin {temp_c} {
    return [expr {$temp_c + 273.15}]
}

proc fit::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * [kelvin $temp_c] / $charge}]
}

# A finite number, else an error
proc fit::number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value) - double($value)}} zero]
        || $zero != 0.0} {
        error "fit: $what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# -----------------------------------------------------------------------------
# Linear least squares
# -----------------------------------------------------------------------------

# rows: one list {y x1 x2 ...} a point. Returns the coefficients of y on the
# x columns, from the normal equations with partial pivoting.
proc fit::least_squares {rows} {
    if {![llength $rows]} {
        error "fit: no points to fit"
    }
    set width [expr {[llength [lindex $rows 0]] - 1}]
    if {$width < 1 || [llength $rows] < $width} {
        error "fit: [llength $rows] points cannot fix $width coefficients"
    }
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j <= $width} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows {
        if {[llength $row] != $width + 1} {
            error "fit: a point has [llength $row] values, expected [expr {$width + 1}]"
        }
        set y [number [lindex $row 0] value]
        set x {}
        foreach value [lrange $row 1 end] {
            lappend x [number $value value]
        }
        for {set i 0} {$i < $width} {incr i} {
            for {set j 0} {$j < $width} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $x $i] * [lindex $x $j]}]
            }
            set a($i,$width) [expr {$a($i,$width) + [lindex $x $i] * $y}]
        }
    }

    # elimination
    for {set k 0} {$k < $width} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {$a($pivot,$k) == 0.0} {
            error "fit: the points do not fix the coefficients"
        }
        if {$pivot != $k} {
            for {set j 0} {$j <= $width} {incr j} {
                set swap $a($k,$j)
                set a($k,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
        }
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $width} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }

    # back substitution
    set result [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$width)
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $a($i,$j) * [lindex $result $j]}]
        }
        if {abs($a($i,$i)) < 1e-12 * max(abs($sum), 1e-300)} {
            error "fit: the points do not fix the coefficients"
        }
        lset result $i [expr {$sum / $a($i,$i)}]
    }
    return $result
}

proc fit::pairs {temps values what} {
    if {[llength $temps] != [llength $values] || [llength $temps] < 3} {
        error "fit: $what needs one value a temperature and three temperatures at least"
    }
}

# Largest |fitted/measured - 1| in %
proc fit::residual_pct {measured fitted} {
    set worst 0.0
    foreach m $measured f $fitted {
        set worst [expr {max($worst, abs($f / $m - 1.0) * 100.0)}]
    }
    return $worst
}

# -----------------------------------------------------------------------------
# PTAT core
# -----------------------------------------------------------------------------

# vptat = gain (VT (ln_ratio + xti_split ln(T/T0)) + v_offset)
proc fit::core {temps vptat {gain 2.0}} {
    variable t_nom
    pairs $temps $vptat "the core"
    set rows {}
    foreach temp_c $temps value $vptat {
        set ut [thermal_voltage $temp_c]
        set ln_t [expr {log([kelvin $temp_c] / $t_nom)}]
        lappend rows [list [expr {$value / $gain}] $ut [expr {$ut * $ln_t}] 1.0]
    }
    lassign [least_squares $rows] ln_ratio xti_split v_offset
    set core [dict create gain $gain ln_ratio $ln_ratio xti_split $xti_split v_offset $v_offset]
    set fitted {}
    foreach temp_c $temps {
        lappend fitted [expr {$gain * [dvbe $core $temp_c]}]
    }
    dict set core residual_pct [residual_pct $vptat $fitted]
    return $core
}

proc fit::dvbe {core temp_c} {
    variable t_nom
    set ut [thermal_voltage $temp_c]
    return [expr {$ut * ([dict get $core ln_ratio]
                         + [dict get $core xti_split] * log([kelvin $temp_c] / $t_nom))
                  + [dict get $core v_offset]}]
}

# -----------------------------------------------------------------------------
# res_high_po
# -----------------------------------------------------------------------------

# r = r27 (1 + tc1 (T - 27) + tc2 (T - 27)^2)
proc fit::resistor {temps values} {
    pairs $temps $values "a resistor"
    set rows {}
    foreach temp_c $temps value $values {
        set delta [expr {$temp_c - 27.0}]
        lappend rows [list $value 1.0 $delta [expr {$delta * $delta}]]
    }
    lassign [least_squares $rows] r27 slope bend
    set result [dict create r27 $r27 tc1 [expr {$slope / $r27}] tc2 [expr {$bend / $r27}]]
    set fitted {}
    foreach temp_c $temps {
        lappend fitted [expr {$r27 * [stretch $result $temp_c]}]
    }
    dict set result residual_pct [residual_pct $values $fitted]
    return $result
}

proc fit::stretch {resistor temp_c} {
    set delta [expr {$temp_c - 27.0}]
    return [expr {1.0 + [dict get $resistor tc1] * $delta + [dict get $resistor tc2] * $delta * $delta}]
}

# -----------------------------------------------------------------------------
# Copies of the core current
# -----------------------------------------------------------------------------

# A copy follows dVBE/R1: i = i27 (dVBE(T)/dVBE(27)) / stretch(T).
proc fit::copy_shape {core resistor temp_c} {
    return [expr {[dvbe $core $temp_c] / [dvbe $core 27.0] / [stretch $resistor $temp_c]}]
}

proc fit::copy {temps currents core resistor} {
    pairs $temps $currents "a copy"
    set rows {}
    foreach temp_c $temps current $currents {
        lappend rows [list $current [copy_shape $core $resistor $temp_c]]
    }
    set i27 [lindex [least_squares $rows] 0]
    set fitted {}
    foreach temp_c $temps {
        lappend fitted [expr {$i27 * [copy_shape $core $resistor $temp_c]}]
    }
    return [dict create i27 $i27 residual_pct [residual_pct $currents $fitted]]
}

# -----------------------------------------------------------------------------
# DTMOST
# -----------------------------------------------------------------------------

# Slope factor from V_CT at two currents a ratio apart, one a temperature.
proc fit::slope_factor {temps low high ratio} {
    pairs $temps $low "the slope factor"
    if {!($ratio > 1.0)} {
        error "fit: the currents of the slope factor must differ"
    }
    set values {}
    foreach temp_c $temps v_low $low v_high $high {
        lappend values [expr {($v_high - $v_low) / ([thermal_voltage $temp_c] * log($ratio))}]
    }
    return $values
}

# V_CT = vct_g0 - (vct_g0 - vct_27) T/T0 - vct_eta VT ln(T/T0)
#        + n VT ln(i_dtm / (i_dtm27 T/T0))
proc fit::dtmost {temps vct idtm n_dtm i_dtm27} {
    variable t_nom
    pairs $temps $vct "the DTMOST"
    pairs $temps $idtm "the DTMOST"
    set rows {}
    foreach temp_c $temps value $vct current $idtm {
        set ut [thermal_voltage $temp_c]
        set ratio [expr {[kelvin $temp_c] / $t_nom}]
        if {!($current > 0.0)} {
            error "fit: the DTMOST carries no current at $temp_c C"
        }
        set y [expr {$value - $n_dtm * $ut * log($current / ($i_dtm27 * $ratio))}]
        lappend rows [list $y [expr {1.0 - $ratio}] $ratio [expr {-$ut * log($ratio)}]]
    }
    lassign [least_squares $rows] vct_g0 vct_27 vct_eta
    set result [dict create vct_g0 $vct_g0 vct_27 $vct_27 vct_eta $vct_eta n_dtm $n_dtm i_dtm27 $i_dtm27]
    set fitted {}
    foreach temp_c $temps current $idtm {
        lappend fitted [vct $result $temp_c $current]
    }
    dict set result residual_pct [residual_pct $vct $fitted]
    return $result
}

proc fit::vct {dtmost temp_c current} {
    variable t_nom
    set ut [thermal_voltage $temp_c]
    set ratio [expr {[kelvin $temp_c] / $t_nom}]
    dict with dtmost {
        return [expr {$vct_g0 - ($vct_g0 - $vct_27) * $ratio - $vct_eta * $ut * log($ratio)
                      + $n_dtm * $ut * log($current / ($i_dtm27 * $ratio))}]
    }
}
