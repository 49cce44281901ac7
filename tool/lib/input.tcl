# ============================================================================
# input.tcl    design dict and specification limits for olax
# ============================================================================

# Sources, reports and tables hold UTF-8 text. Under a C locale Tcl would
# read and write them as Latin-1 and pad table columns by bytes.
encoding system utf-8

namespace eval olax::input {
    # Device rules of the thick-oxide devices (um)
    variable rules {
        sky130_fd_pr__nfet_g5v0d10v5 {polarity n  wmin 0.42  lmin 0.50}
        sky130_fd_pr__pfet_g5v0d10v5 {polarity p  wmin 0.42  lmin 0.50}
    }
    variable grid_nm 5
    variable roles   {pd pu ax}
    variable targets {hold_snm read_snm write_trip retention_voltage leakage
                      sense_offset_sigma sense_resolve}
    variable sense_roles {pair latch tail iso out_n out_p}
    variable column_roles {pre wd inv_n inv_p buf_n buf_p}
    variable pair_step   0.04
}

proc olax::input::slurp {path what {empty_ok 0}} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {!$empty_ok && [string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Limits file (the subset of TOML that the specification uses)
# ----------------------------------------------------------------------------

proc olax::input::toml_value {text path number} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        set inner [string trim $inner]
        if {$inner eq ""} {
            return $items
        }
        foreach item [split $inner ,] {
            if {[string trim $item] eq ""} {
                continue
            }
            lappend items [toml_value $item $path $number]
        }
        return $items
    }
    error "$path line $number: cannot read value '$text'"
}

# Returns {top {key value ...} corner {{...} ...} spec {{...} ...}}.
proc olax::input::read_limits {path} {
    set text [slurp $path "limits file"]
    set top {}
    set arrays {corner {} spec {}}
    set current ""
    set entry {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$current ne ""} {
                dict lappend arrays $current $entry
            }
            if {![dict exists $arrays $name]} {
                error "$path line $number: unexpected table \[\[$name\]\]"
            }
            set current $name
            set entry {}
            continue
        }
        # a value may carry a trailing comment outside quotes
        if {![regexp {^(\w+)\s*=\s*("[^"]*"|[^#]*?)\s*(#.*)?$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        set value [toml_value $value $path $number]
        if {$current eq ""} {
            dict set top $key $value
        } else {
            dict set entry $key $value
        }
    }
    if {$current ne ""} {
        dict lappend arrays $current $entry
    }
    if {![llength [dict get $arrays corner]]} {
        error "$path holds no \[\[corner\]\]"
    }
    foreach corner [dict get $arrays corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    return [dict merge [list top $top] $arrays]
}

proc olax::input::spec_row {limits name} {
    foreach row [dict get $limits spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return $row
        }
    }
    error "the specification has no row $name"
}

# ----------------------------------------------------------------------------
# Design dict
# ----------------------------------------------------------------------------

proc olax::input::require {dictionary path what} {
    if {![dict exists $dictionary {*}$path]} {
        error "design dict: $what has no [join $path { }]"
    }
    return [dict get $dictionary {*}$path]
}

proc olax::input::number {value what {positive 0}} {
    if {![string is double -strict $value]} {
        error "design dict: $what = '$value' is not a number"
    }
    if {$positive && $value <= 0} {
        error "design dict: $what = $value is not positive"
    }
    return $value
}

proc olax::input::count {value what minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "design dict: $what = '$value' is not a whole number of at least $minimum"
    }
    return $value
}

proc olax::input::on_grid {value} {
    variable grid_nm
    set nm [expr {$value * 1000.0}]
    expr {abs($nm - round($nm / $grid_nm) * $grid_nm) < 1e-6}
}

# Full-line comments are dropped, and the rest must be one Tcl dict.
proc olax::input::read_dict {path} {
    set text [slurp $path "design dict"]
    set kept {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend kept $line
        }
    }
    set text [join $kept \n]
    if {[catch {dict size $text}]} {
        error "design dict $path is not a well-formed Tcl dict"
    }
    return $text
}

# Checks the dict against the limits file and the device rules, and
# returns the dict with each target's limit and guard band added.
proc olax::input::check {design limits} {
    variable roles
    variable sense_roles
    variable column_roles
    variable targets

    # kit and models
    require $design kit "the dict"
    require $design models "the dict"
    model_library $design
    set vdd [number [require $design vdd "the dict"] vdd 1]

    # corners against the specification
    set corners [require $design corners "the dict"]
    if {[catch {dict size $corners}] || ![dict size $corners]} {
        error "design dict: corners is not a dict of corners"
    }
    set locked {}
    foreach corner [dict get $limits corner] {
        dict set locked [dict get $corner name] $corner
    }
    if {[lsort [dict keys $corners]] ne [lsort [dict keys $locked]]} {
        error "design dict: corners [lsort [dict keys $corners]] differ from the specification's [lsort [dict keys $locked]]"
    }
    dict for {name corner} $corners {
        set spec [dict get $locked $name]
        foreach key {process temp} {
            set have [require $corner $key "corner $name"]
            if {$have ne [dict get $spec $key]} {
                error "design dict: corner $name has $key $have, the specification [dict get $spec $key]"
            }
        }
        if {abs([dict get $spec vdd] - $vdd) > 1e-9} {
            error "design dict: vdd $vdd differs from [dict get $spec vdd] of corner $name"
        }
    }

    # targets: limit plus guard band, never looser than the limit
    foreach target $targets {
        set entry [require $design [list targets $target] "the dict"]
        set value [number [require $entry value "target $target"] "target $target"]
        set row [spec_row $limits [require $entry row "target $target"]]
        if {[dict exists $row min]} {
            set limit [dict get $row min]
            set sense min
            set guard [expr {$value - $limit}]
        } elseif {[dict exists $row max]} {
            set limit [dict get $row max]
            set sense max
            set guard [expr {$limit - $value}]
        } else {
            error "specification row [dict get $row name] has no min or max"
        }
        if {$guard < -1e-12} {
            error "design dict: target $target $value is looser than the specification's $sense $limit"
        }
        dict set design targets $target sense $sense
        dict set design targets $target limit $limit
        dict set design targets $target guard $guard
        dict set design targets $target corners \
            [expr {[dict exists $row corners] ? [dict get $row corners] : [dict keys $corners]}]
    }

    # device grids
    check_roles $design grid $roles
    check_roles $design sense_grid $sense_roles
    check_roles $design column_grid $column_roles
    foreach role {pu ax} {
        if {[dict get $design grid $role l] ne [dict get $design grid pd l]} {
            error "design dict: grid $role lengths differ from grid pd, and the cell shares one length"
        }
    }

    # point counts
    count [require $design {sweep points} "the dict"] "sweep points" 3
    if {$vdd / ([dict get $design sweep points] - 1) > 0.025 + 1e-12} {
        error "design dict: sweep points give a step over 25 mV"
    }
    number [require $design {sweep gmin} "the dict"] "sweep gmin" 1
    set lengths [require $design {sweep lengths} "the dict"]
    if {[catch {llength $lengths} size] || !$size} {
        error "design dict: sweep lengths names no length"
    }
    foreach l $lengths {
        number $l "sweep lengths"
        set found 0
        foreach grid [dict get $design grid pd l] {
            if {abs($grid - $l) < 1e-9} {
                set found 1
            }
        }
        if {!$found} {
            error "design dict: sweep length $l um is not a length of the grid"
        }
    }
    set biases [require $design {sweep caps} "the dict"]
    if {![llength $biases]} {
        error "design dict: sweep caps is empty"
    }
    set last ""
    foreach bias $biases {
        number $bias "sweep caps"
        if {!($bias >= 0 && $bias <= $vdd)} {
            error "design dict: sweep caps $bias V is outside 0 to vdd $vdd V"
        }
        if {$last ne "" && $bias <= $last} {
            error "design dict: sweep caps must rise strictly ($bias after $last)"
        }
        set last $bias
    }
    foreach key {inputs abscissa node_steps write_steps} minimum {10 50 10 4} {
        count [require $design [list engine $key] "the dict"] "engine $key" $minimum
    }
    foreach key {extend retention_step retention_lobe} {
        number [require $design [list engine $key] "the dict"] "engine $key" 1
    }

    # mismatch prediction
    set shift [number [require $design {mismatch shift} "the dict"] "mismatch shift" 1]
    if {$shift > 0.1} {
        error "design dict: mismatch shift = $shift V is over 0.1 V, too far for a first-order slope"
    }
    set corners [require $design {mismatch corners} "the dict"]
    if {[catch {llength $corners} size] || !$size} {
        error "design dict: mismatch corners names no corner"
    }
    foreach corner $corners {
        if {![dict exists $design corners $corner]} {
            error "design dict: mismatch corner '$corner' is not a corner of the dict"
        }
    }

    # search settings
    set tolerance [number [require $design {size tolerance} "the dict"] "size tolerance"]
    if {!($tolerance >= 0 && $tolerance < 1)} {
        error "design dict: size tolerance = $tolerance V is outside 0 to 1 V"
    }
    count [require $design {size predictions} "the dict"] "size predictions" 1
    set screen [require $design {size screen} "the dict"]
    foreach name {hold_snm read_snm write_trip} {
        set corners [require $screen $name "size screen"]
        if {[catch {llength $corners} size] || !$size} {
            error "design dict: size screen $name names no corner"
        }
        foreach corner $corners {
            if {$corner ni [dict get $design targets $name corners]} {
                error "design dict: size screen $name corner '$corner' is not a corner of its row"
            }
        }
    }
    return $design
}

# W and L lists, device rules and diffusions of each role of a grid
proc olax::input::check_roles {design section roles} {
    variable rules
    require $design $section "the dict"
    foreach role $roles {
        set entry [require $design [list $section $role] "the dict"]
        set model [require $entry model "$section $role"]
        if {![dict exists $rules $model]} {
            error "design dict: $section $role uses $model, which has no device rules here"
        }
        foreach key {w l} minimum [list [dict get $rules $model wmin] [dict get $rules $model lmin]] {
            set values [require $entry $key "$section $role"]
            if {![llength $values]} {
                error "design dict: $section $role $key is empty"
            }
            set last 0
            foreach value $values {
                number $value "$section $role $key" 1
                if {![on_grid $value]} {
                    error "design dict: $section $role $key $value um is off the 5 nm grid"
                }
                if {$value < $minimum - 1e-9} {
                    error "design dict: $section $role $key $value um is under the device rule of $minimum um"
                }
                if {$value <= $last} {
                    error "design dict: $section $role $key must rise strictly ($value after $last)"
                }
                set last $value
            }
        }
        foreach terminal {drain source} {
            set diffusion [require $entry $terminal "$section $role"]
            if {[llength $diffusion] != 2} {
                error "design dict: $section $role $terminal = '$diffusion' is not a length and a share"
            }
            lassign $diffusion length share
            number $length "$section $role $terminal length" 1
            number $share "$section $role $terminal share" 1
        }
    }
    if {$section eq "sense_grid"} {
        check_pair_steps [dict get $design sense_grid pair w]
    }
}

# Each width step of the input pair is at least pair_step of the larger
# width, so a one-step mismatch of the pair is far coarser than the 5 nm
# grid.
proc olax::input::check_pair_steps {widths} {
    variable pair_step
    foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
        if {$high - $low < $pair_step * $high - 1e-9} {
            error [format "design dict: sense_grid pair w steps from %s to %s um, under %g %% of %s um" \
                $low $high [expr {100 * $pair_step}] $high]
        }
    }
}

# n or p, from the device rules
proc olax::input::polarity {model} {
    variable rules
    if {![dict exists $rules $model]} {
        error "no device rules for $model"
    }
    dict get $rules $model polarity
}

proc olax::input::model_library {design} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) [dict get $design kit] [dict get $design models]]
    if {![file exists $path]} {
        error "kit [dict get $design kit]: no model library at $path"
    }
    return $path
}
