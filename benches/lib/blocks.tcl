# -----------------------------------------------------------------------------
# blocks.tcl    block simulations behind the V_REF model
# -----------------------------------------------------------------------------

namespace eval blocks {
    variable sweep "dc temp -40 85 1"

    # Operating points at the default reltol of 1e-3 stood up to 0.09 % off
    # their neighbours, as much as half the model agreement row.
    variable precision ".option reltol=1e-5 vntol=1e-9"
}

# Rows of a swept table at the given temperatures, one list a column.
proc blocks::at_temperatures {table temps columns} {
    set scale [measure::column $table temp-sweep]
    set result [dict create]
    foreach column $columns {
        set values [measure::column $table $column]
        set picked {}
        foreach temp_c $temps {
            set index -1
            set position 0
            foreach point $scale {
                if {abs($point - $temp_c) < 1e-6} {
                    set index $position
                    break
                }
                incr position
            }
            if {$index < 0} {
                error "blocks: the sweep has no point at $temp_c C"
            }
            lappend picked [lindex $values $index]
        }
        dict set result $column $picked
    }
    return $result
}

proc blocks::sweep_deck {folder name body vectors} {
    variable sweep
    variable precision

    set deck "* $name\n$body\n$precision\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    append deck "$sweep\nwrdata $name.dat [join $vectors { }]\n.endc\n.end\n"
    file delete -force [file join $folder $name.dat]
    macro::simulate $folder $name $deck
    return [measure::read_table [file join $folder $name.dat]]
}

proc blocks::pwl_of {temps values} {
    set points {}
    foreach temp_c $temps value $values {
        lappend points $temp_c $value
    }
    return [join $points ", "]
}

# -----------------------------------------------------------------------------
# DTMOST
# -----------------------------------------------------------------------------

# V_CT of dtmost_cell fed with ratio^-1/2 and ratio^1/2 times the current it
# carries in the macro at each temperature, for the slope factor.
proc blocks::dtmost {folder temps currents ratio} {
    set feed [pwl_of $temps $currents]
    set body "[macro::header_at]\n[macro::read_text [measure::env SIGNOFF_NETLIST]]\n"
    append body "blow  0 idtm_low  i = [expr {1.0 / sqrt($ratio)}] * pwl(temper, $feed)\n"
    append body "bhigh 0 idtm_high i = [expr {sqrt($ratio)}] * pwl(temper, $feed)\n"
    append body "xlow  0 idtm_low  vct_low  dtmost_cell\n"
    append body "xhigh 0 idtm_high vct_high dtmost_cell\n"
    macro::spiceinit $folder
    set table [sweep_deck $folder dtmost $body {v(vct_low) v(vct_high)}]
    return [at_temperatures $table $temps {v(vct_low) v(vct_high)}]
}

# -----------------------------------------------------------------------------
# Summing network
# -----------------------------------------------------------------------------

# Sixteen copies of sum_network, each with one switch closed and vct held at
# test_v: the tap's own voltage over I_div is its height, and test_v over
# I_div less the height is R_top with its switch. A seventeenth copy with
# every switch open carries a test current in each chain.
proc blocks::network {folder temps} {
    set test_v  0.4
    set test_i  100e-9
    set body "[macro::header_at]\n[macro::read_text [measure::env SIGNOFF_NETLIST]]\n"
    append body "von on 0 dc {vdd}\n"
    set vectors {}
    for {set code 0} {$code < 17} {incr code} {
        set steer {}
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend steer [expr {$bit == $code ? "on" : "0"}]
        }
        if {$code < 16} {
            append body "vtest$code vct$code 0 dc $test_v\n"
            append body "x$code 0 vct$code cp$code cn$code $steer vrefp$code vrefn$code sum_network\n"
            lappend vectors i(vtest$code) [expr {$code < 8 ? "v(vrefp$code)" : "v(vrefn$code)"}]
        } else {
            append body "vtest$code vct$code 0 dc 0\n"
            append body "ip 0 cp$code dc $test_i\nin 0 cn$code dc $test_i\n"
            append body "x$code 0 vct$code cp$code cn$code $steer vrefp$code vrefn$code sum_network\n"
            lappend vectors v(vrefp$code) v(vrefn$code)
        }
    }
    macro::spiceinit $folder
    set table [at_temperatures [sweep_deck $folder network $body $vectors] $temps $vectors]

    set result [dict create]
    dict set result r_p_side [lmap value [dict get $table v(vrefp16)] {expr {$value / $test_i}}]
    dict set result r_n_side [lmap value [dict get $table v(vrefn16)] {expr {$value / $test_i}}]
    for {set code 0} {$code < 16} {incr code} {
        set node [expr {$code < 8 ? "v(vrefp$code)" : "v(vrefn$code)"}]
        set taps {}
        set tops {}
        foreach current [dict get $table i(vtest$code)] tap_v [dict get $table $node] {
            set divided [expr {-$current}]
            if {!($divided > 0.0)} {
                error "blocks: no current through R_top at code $code"
            }
            lappend taps [expr {$tap_v / $divided}]
            lappend tops [expr {$test_v / $divided - $tap_v / $divided}]
        }
        dict set result tap$code $taps
        dict set result top$code $tops
    }
    return $result
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

# The Verilog-A model of every code, and a 20 mohm shunt of 0.30 %/C
# carrying 1 A, over the sweep. The model comes in through the sign-off's
# own start-up file, so this folder must have none.
proc blocks::model {folder parameters codes} {
    set body "[macro::header_at]\n"
    foreach code $codes {
        append body ".model vref_code$code gamutbias_vref [dict get $parameters $code]\n"
        append body "nvref$code vrefp$code vrefn$code vptat$code 0 vref_code$code\n"
    }
    append body "ishunt 0 shunt dc 1\nrshunt shunt 0 20m tc1=0.003\n"
    set vectors {v(shunt)}
    foreach code $codes {
        lappend vectors "v(vrefp$code)" "v(vrefn$code)"
    }
    file mkdir $folder
    file delete -force [file join $folder .spiceinit]
    return [sweep_deck $folder model $body $vectors]
}
