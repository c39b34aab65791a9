package require json

if {![info exists json_path]} {
    set json_path [expr {[info exists ::env(KONTRIP_JSON)] ? $::env(KONTRIP_JSON) : "cells/sky130/kontrip_sensor.json"}]
}
if {![info exists gds_path]} {
    set gds_path [expr {[info exists ::env(KONTRIP_GDS)] ? $::env(KONTRIP_GDS) : "build/sky130/kontrip_sensor.gds"}]
}

namespace eval kontrip {
    # Wire widths, via pads and pitches in um
    variable m1_width 0.3
    variable m2_width 0.3
    variable m3_width 0.5
    variable m4_width 0.6
    variable bus_pitch 0.8
    variable track_pitch 0.8
    variable exit_offset 0.65
    variable ring_diff 0.29
    variable ring_clear 0.5
    variable well_edge 0.475
    variable row_gap 0.35
    variable hv_well_gap 2.2
    variable cap_gap 1.6
    variable cap_row_gap 3.0
    variable tap_span 10.0
    variable tap_strip 1.3
}

# GEOMETRY HELPERS

proc kontrip::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc kontrip::area {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc kontrip::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc kontrip::hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc kontrip::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc kontrip::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc kontrip::pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Contacts are painted before their metals, as the kit's own helpers do
proc kontrip::mcon {x y} {
    square mcon $x $y 0.085
    square li $x $y 0.085
    square m1 $x $y 0.145
}

# Substrate tap strip across the array, joined to the ring's sides through its diffusion and li
proc kontrip::tap_strip {x1 x2 y} {
    rect mvpsc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect mvpsd $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc kontrip::via1 {x y {m1_half_y 0.16}} {
    square via1 $x $y 0.13
    pad m1 $x $y 0.16 $m1_half_y
    square m2 $x $y 0.16
}

proc kontrip::via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.185
    square m3 $x $y 0.25
}

proc kontrip::via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.25
}

# Stack of vias from layer from to layer to (1 = met1 ... 4 = met4)
proc kontrip::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

# A sticky label keeps its layer over paint that lies in a placed cell, where Magic would
# otherwise move it to space
proc kontrip::label_net {name layer x y {sticky 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name FreeSans 0.4um 0 0 0 c [expr {$sticky ? "-$layer" : $layer}]
}

# INPUT

proc kontrip::require {dict key where} {
    if {![dict exists $dict $key]} {
        error "$where has no \"$key\""
    }
    return [dict get $dict $key]
}

proc kontrip::read_sizing {path} {
    if {![file readable $path]} {
        error "cannot read the sizing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        error "$path is not valid JSON: $data"
    }
    foreach key {cell ports labels devices} {
        require $data $key $path
    }
    if {[llength [dict get $data ports]] != 4} {
        error "$path must list four ports (supply, reference, output, ground)"
    }
    set devices {}
    foreach device [dict get $data devices] {
        set name [require $device name "a device in $path"]
        foreach key {role model kind w l pins} {
            require $device $key "device $name"
        }
        set kind [dict get $device kind]
        foreach key {w l} {
            if {![string is double -strict [dict get $device $key]] || [dict get $device $key] <= 0} {
                error "device $name has a bad $key"
            }
        }
        switch -- $kind {
            pmos - nmos {
                foreach pin {d g s b} {require [dict get $device pins] $pin "device $name"}
                if {![dict exists $device nf]} {dict set device nf 1}
                if {![string is integer -strict [dict get $device nf]] || [dict get $device nf] < 1} {
                    error "device $name has a bad nf"
                }
            }
            mim {
                foreach pin {top bottom} {require [dict get $device pins] $pin "device $name"}
            }
            default {error "device $name has an unknown kind $kind"}
        }
        lappend devices $device
    }
    dict set data devices $devices
    return $data
}

# DEVICE CELLS

proc kontrip::generator_value {model key} {
    set body [info body sky130::${model}_draw]
    if {[regexp "\\m$key\\s+(\[0-9.\]+)" $body -> value]} {
        return $value
    }
    return [dict get $sky130::ruleset $key]
}

# Finger width as drawn. The generator grows the diffusion evenly about the origin, so a
# width off the 0.01 um grid is drawn 5 nm wider and trimmed back at the bottom edge.
proc kontrip::drawn_finger {w nf} {
    return [expr {ceil(round(double($w) / $nf * 1000.0) / 10.0) / 100.0}]
}

# Finger geometry of a drawn MOS, device centred on the origin
proc kontrip::mos_shape {model w l nf} {
    set finger [expr {double($w) / $nf}]
    set drawn [drawn_finger $w $nf]
    set gate_poly [generator_value $model gate_to_polycont]
    set gate_diff [generator_value $model gate_to_diffcont]
    set pitch [expr {$l + 2.0 * $gate_diff}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {($j - $nf / 2.0) * $pitch}]
    }
    return [dict create finger $finger l $l nf $nf pitch $pitch columns $columns \
        gate_y [expr {$drawn / 2.0 + $gate_poly}] \
        half_x [expr {$nf * $pitch / 2.0 + 0.145}] \
        half_y [expr {$drawn / 2.0 + $gate_poly + 0.165}]]
}

proc kontrip::make_mos {cell model w l nf extra} {
    cellname create $cell
    pushstack $cell
    set finger [expr {double($w) / $nf}]
    set drawn [drawn_finger $w $nf]
    set params [dict merge [sky130::${model}_defaults] \
        [dict create w $drawn l $l nf $nf m 1 topc 1 botc 1] $extra]
    sky130::${model}_draw $params
    if {abs($drawn - $finger) > 0.001} {
        # Erasing the diffusion turns the channel strip back into plain poly
        area -1000 [expr {-$drawn / 2.0}] 1000 [expr {$drawn / 2.0 - $finger}]
        erase mvndiff,mvpdiff
    }
    set ring {}
    if {[dict get $params guard]} {
        set ring [lmap v [property FIXED_BBOX] {magic::i2u $v}]
    }
    popstack
    return $ring
}

proc kontrip::make_cap {cell w l} {
    cellname create $cell
    pushstack $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l nx 1 ny 1]]
    set plate [lmap v [property FIXED_BBOX] {magic::i2u $v}]
    select top cell
    set bounds [lmap v [box values] {magic::i2u $v}]
    popstack
    return [list $plate $bounds]
}

# Cells for devices that each sit in a separate well inside its tie. The result holds the
# cells, their guard rings and their finger shapes.
proc kontrip::well_cells {top devices} {
    set cells {}
    set rings {}
    set shapes {}
    foreach d $devices {
        set cell "${top}_[string tolower [dict get $d name]]"
        lappend rings [make_mos $cell [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d nf] \
            {guard 1 viagl 100 viagr 100}]
        lappend shapes [mos_shape [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d nf]]
        lappend cells $cell
    }
    return [list $cells $rings $shapes]
}

# Inner size of a substrate ring around a row of guarded wells, with room for the jogs between them.
# A well reaches well_edge beyond the centre line of its tie.
proc kontrip::well_row {rings} {
    variable hv_well_gap
    variable well_edge
    set width [expr {2 * 0.6 + ([llength $rings] - 1) * $hv_well_gap}]
    set height 0
    foreach ring $rings {
        set width [expr {$width + [lindex $ring 2] - [lindex $ring 0] + 2 * $well_edge}]
        set height [expr {max($height, [lindex $ring 3] - [lindex $ring 1])}]
    }
    return [list $width [expr {$height + 2 * ($well_edge + 0.6)}]]
}

# Guard ring centred on the origin, a substrate tap for kind p and a well tap for kind n.
# A hollow ring keeps its substrate marker off the inside, where it would paint over the wells of
# the devices it encloses once the block is flattened.
proc kontrip::make_ring {cell kind width height {hollow 0}} {
    variable ring_diff
    if {$kind eq "p"} {
        set rules {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    } else {
        set rules {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    }
    cellname create $cell
    pushstack $cell
    box values 0 0 0 0
    sky130::guard_ring [expr {$width + $ring_diff}] [expr {$height + $ring_diff}] \
        [dict merge $sky130::ruleset $rules]
    if {$hollow} {
        area [expr {-$width / 2.0}] [expr {-$height / 2.0}] [expr {$width / 2.0}] [expr {$height / 2.0}]
        erase psub
    }
    popstack
}

# Place a cell with its origin at x y
proc kontrip::place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
}

# PIN ACCESS

# Straps and exits of a logic device centred at x y. Its pins leave on met2 upwards for
# direction 1 and downwards for -1, and the result holds where each pin leaves.
proc kontrip::mos_exits {shape x y direction} {
    variable exit_offset
    set columns [dict get $shape columns]
    set nf [dict get $shape nf]
    set finger [dict get $shape finger]
    set gate_y [expr {$y + $direction * [dict get $shape gate_y]}]

    # Gate bar over every finger's contact on the exit side
    set first [expr {$x + [lindex $columns 0]}]
    set last [expr {$x + [lindex $columns end]}]
    hwire m1 $first $last $gate_y 0.23

    if {$nf == 1} {
        set drain_y $y
        set source_y $y
    } else {
        if {$finger < 0.92} {
            error "fingers of [format %.2f $finger] um are too narrow for two straps"
        }
        set drain_y [expr {$y + $finger / 4.0}]
        set source_y [expr {$y - $finger / 4.0}]
    }
    set drain_exit [expr {$first - $exit_offset}]
    set source_exit [expr {$last + $exit_offset}]
    set drains {}
    set sources {}
    for {set j 0} {$j <= $nf} {incr j} {
        set column [expr {$x + [lindex $columns $j]}]
        if {$j % 2 == 0} {
            via1 $column $drain_y
            lappend drains $column
        } else {
            via1 $column $source_y
            lappend sources $column
        }
    }
    hwire m2 $drain_exit [lindex $drains end] $drain_y 0.3
    hwire m2 [lindex $sources 0] $source_exit $source_y 0.3
    set gate_x [expr {$x + [lindex $columns [expr {$nf / 2}]] + [dict get $shape pitch] / 2.0}]
    via1 $gate_x $gate_y 0.13
    return [dict create d [list $drain_exit $drain_y] s [list $source_exit $source_y] g [list $gate_x $gate_y]]
}

# Width a device takes in a logic row, exits included
proc kontrip::footprint {shape} {
    variable exit_offset
    return [expr {2.0 * ([lindex [dict get $shape columns] end] + $exit_offset + 0.16)}]
}

# Drop onto the supply track right of a plate's strip, clear of other risers, or "" where none fits
proc kontrip::supply_drop {strip_x blockers} {
    for {set offset 0.45} {$offset <= 1.2} {set offset [expr {$offset + 0.05}]} {
        set candidate [expr {$strip_x + $offset}]
        set clear 1
        foreach b $blockers {
            if {abs($candidate - $b) < 0.5} {set clear 0}
        }
        if {$clear} {return $candidate}
    }
    return ""
}

# CIRCUIT ANALYSIS

proc kontrip::pin {device name} {
    return [dict get $device pins $name]
}

proc kontrip::net_users {devices} {
    set users [dict create]
    foreach device $devices {
        foreach name {d s} {
            dict lappend users [pin $device $name] [dict get $device name]
        }
    }
    return $users
}

# Series chains of one role, each ordered from the end away from ground. Each chain keeps its device
# names and, in the same order, the nets between them.
proc kontrip::chains {devices all ground keep} {
    set by_name [dict create]
    foreach d $devices {dict set by_name [dict get $d name] $d}
    set outside [dict create]
    foreach d $all {
        if {[dict exists $by_name [dict get $d name]]} continue
        dict for {_ net} [dict get $d pins] {dict set outside $net 1}
    }
    set inner [dict create]
    dict for {net users} [net_users $devices] {
        if {[llength $users] == 2 && ![dict exists $outside $net] && $net ni $keep} {
            dict set inner $net $users
        }
    }

    # A chain starts at a device with an end net that is not inner
    set result {}
    set used [dict create]
    foreach d $devices {
        set name [dict get $d name]
        if {[dict exists $used $name]} continue
        set ends {}
        foreach net [list [pin $d d] [pin $d s]] {
            if {![dict exists $inner $net]} {lappend ends $net}
        }
        if {[llength $ends] == 0} continue
        set chain [list $name]
        set links {}
        dict set used $name 1
        set start_net [lindex $ends 0]
        if {[llength $ends] == 2 && $start_net eq $ground} {set start_net [lindex $ends 1]}
        set net [expr {[pin $d d] eq $start_net ? [pin $d s] : [pin $d d]}]
        while {[dict exists $inner $net]} {
            lappend links $net
            set next [lsearch -inline -not [dict get $inner $net] [lindex $chain end]]
            lappend chain $next
            dict set used $next 1
            set n [dict get $by_name $next]
            set net [expr {[pin $n d] eq $net ? [pin $n s] : [pin $n d]}]
        }
        set ends [list $start_net $net]
        if {[lindex $ends 0] eq $ground} {
            set chain [lreverse $chain]
            set links [lreverse $links]
            set ends [lreverse $ends]
        }
        set members [lmap n $chain {dict get $by_name $n}]
        set first [lindex $members 0]
        foreach m $members {
            foreach key {model w l nf} {
                if {[dict get $m $key] != [dict get $first $key]} {
                    error "unit $chain mixes sizes; every device of a unit must be equal"
                }
            }
            if {[pin $m g] ne [pin $first g] || [pin $m b] ne $ground} {
                error "unit $chain must share one gate and have its bodies on $ground"
            }
        }
        if {[dict get $first nf] != 1} {
            error "unit $chain has fingered devices; its devices must have nf 1"
        }
        lappend result [dict create names $chain links $links device $first left [lindex $ends 0] \
            right [lindex $ends 1] gate [pin $first g] role [dict get $first role]]
    }
    if {[dict size $used] != [llength $devices]} {
        error "devices of role [dict get [lindex $devices 0] role] do not form open chains"
    }
    return $result
}

# Devices of the stack, ordered from the supply end
proc kontrip::stack_order {devices supply} {
    set order {}
    set net $supply
    while {[llength $order] < [llength $devices]} {
        set found ""
        foreach d $devices {
            if {[pin $d s] eq $net && [dict get $d name] ni [lmap o $order {dict get $o name}]} {set found $d}
        }
        if {$found eq ""} {
            error "the stack does not run from $supply through every device"
        }
        if {[pin $found b] ne [pin $found s] || [pin $found g] ne [pin $found d]} {
            error "stack device [dict get $found name] must be a diode with its body on its source"
        }
        lappend order $found
        set net [pin $found d]
    }
    return $order
}

# MAIN

proc kontrip::build {json_path gds_path} {
    variable m1_width
    variable m2_width
    variable m3_width
    variable m4_width
    variable bus_pitch
    variable track_pitch
    variable ring_diff
    variable ring_clear
    variable well_edge
    variable row_gap
    variable hv_well_gap
    variable cap_gap
    variable cap_row_gap
    variable tap_span
    variable tap_strip

    set data [read_sizing $json_path]
    set top [dict get $data cell]
    lassign [dict get $data ports] supply reference output ground
    set labels [dict get $data labels]
    set devices [dict get $data devices]

    # SORT DEVICES BY ROLE
    set stack {}
    set tap_comp {}
    set matched {}
    set lpf {}
    set logic_p {}
    set logic_n {}
    set caps {}
    foreach d $devices {
        set role [dict get $d role]
        set kind [dict get $d kind]
        if {$kind eq "mim"} {
            lappend caps $d
        } elseif {$role eq "stack"} {
            lappend stack $d
        } elseif {$role eq "tap_comp"} {
            lappend tap_comp $d
        } elseif {$role in {ref div hyst}} {
            dict lappend matched $role $d
        } elseif {$role eq "lpf"} {
            lappend lpf $d
        } elseif {$kind eq "pmos"} {
            lappend logic_p $d
        } else {
            lappend logic_n $d
        }
    }
    foreach role {ref div hyst} {
        if {![dict exists $matched $role]} {error "no devices of role $role"}
    }
    if {[llength $stack] == 0 || [llength $lpf] != 1} {
        error "expected a stack and one lpf transistor"
    }
    set lpf [lindex $lpf 0]
    foreach d $logic_p {
        if {[pin $d b] ne $supply} {error "[dict get $d name] must have its body on $supply"}
    }
    foreach d [concat $logic_n [list $lpf]] {
        if {[pin $d b] ne $ground} {error "[dict get $d name] must have its body on $ground"}
    }

    # A labelled net inside a chain stays there and is labelled on its contact column
    set keep [dict get $data ports]
    set units(ref) [chains [dict get $matched ref] $devices $ground $keep]
    set units(div) [chains [dict get $matched div] $devices $ground $keep]
    set units(hyst) [chains [dict get $matched hyst] $devices $ground $keep]
    set stack [stack_order $stack $supply]
    set tap_net ""
    foreach d [lrange $stack 0 end-1] {
        if {[pin $d d] in $labels} {set tap_net [pin $d d]}
    }
    if {$tap_net eq ""} {error "no labelled node between two stack devices"}
    foreach d $tap_comp {
        if {[dict get $d kind] ne "pmos" || [pin $d g] ne $supply
            || [lsort -unique [list [pin $d d] [pin $d s] [pin $d b]]] ne [list $tap_net]} {
            error "[dict get $d name] must be a pmos with its gate on $supply and its other pins on $tap_net"
        }
    }

    load $top -silent

    # ARRAY ROWS
    # Reference and divider units alternate as ABBA, mirrored about the hysteresis chain
    set first_half {}
    set second_half {}
    set count [expr {max([llength $units(ref)], [llength $units(div)])}]
    for {set i 0} {$i < $count} {incr i} {
        set pair [expr {$i % 2 == 0 ? {ref div} : {div ref}}]
        foreach role $pair {
            if {$i < [llength $units($role)]} {
                set unit [lindex $units($role) $i]
                if {$i < $count / 2} {lappend first_half $unit} else {lappend second_half $unit}
            }
        }
    }
    set rows [concat $first_half $units(hyst) $second_half]

    set shapes [dict create]
    set row_cells {}
    foreach unit $rows {
        set d [dict get $unit device]
        set k [llength [dict get $unit names]]
        set cell "${top}_[string tolower [dict get $d role]]_[format %.3f [dict get $d w]]_${k}"
        set cell [string map {. p} $cell]
        if {![dict exists $shapes $cell]} {
            make_mos $cell [dict get $d model] [expr {[dict get $d w] * $k}] [dict get $d l] $k {guard 0}
            dict set shapes $cell [mos_shape [dict get $d model] [expr {[dict get $d w] * $k}] [dict get $d l] $k]
        }
        lappend row_cells $cell
    }
    set lpf_cell "${top}_[string tolower [dict get $lpf name]]"
    make_mos $lpf_cell [dict get $lpf model] [dict get $lpf w] [dict get $lpf l] [dict get $lpf nf] {guard 0}
    set lpf_shape [mos_shape [dict get $lpf model] [dict get $lpf w] [dict get $lpf l] [dict get $lpf nf]]
    if {[dict get $lpf nf] != 1} {error "the lpf transistor must have one finger"}

    # STACK AND TAP COMPENSATION CELLS
    lassign [well_cells $top $stack] stack_cells stack_rings stack_shapes
    lassign [well_cells $top $tap_comp] comp_cells comp_rings comp_shapes

    # LOGIC CELLS
    # The diode sits in the middle of the devices that share its gate
    set diode {}
    foreach d $logic_p {
        if {[pin $d d] eq [pin $d g]} {set diode $d}
    }
    if {$diode ne ""} {
        set sharing {}
        set rest {}
        foreach d $logic_p {
            if {$d eq $diode} continue
            if {[pin $d g] eq [pin $diode g]} {lappend sharing $d} else {lappend rest $d}
        }
        set half [expr {[llength $sharing] / 2}]
        set logic_p [concat [lrange $sharing 0 [expr {$half - 1}]] [list $diode] [lrange $sharing $half end] $rest]
    }
    set logic_cells [dict create]
    foreach d [concat $logic_p $logic_n] {
        set cell "${top}_[string tolower [dict get $d name]]"
        make_mos $cell [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d nf] {guard 0}
        dict set logic_cells [dict get $d name] [list $cell [mos_shape [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d nf]]]
    }

    # CAP CELLS
    set cap_cells [dict create]
    foreach d $caps {
        set cell "${top}_[string tolower [dict get $d name]]"
        dict set cap_cells [dict get $d name] [list $cell {*}[make_cap $cell [dict get $d w] [dict get $d l]]]
    }

    load $top

    # NET REGIONS
    # Array rows leave on the left for drains and reference gates, on the right for the rest
    set left_nets {}
    foreach unit $rows {
        lappend left_nets [dict get $unit left]
        if {[dict get $unit gate] eq [dict get [lindex $units(ref) 0] gate]} {
            lappend left_nets [dict get $unit gate]
        }
    }
    set p_nets [list $supply]
    foreach d $logic_p {foreach name {d s g} {lappend p_nets [pin $d $name]}}
    set n_nets [list $ground]
    foreach d $logic_n {foreach name {d s g} {lappend n_nets [pin $d $name]}}
    set left_nets [lsort -unique $left_nets]
    set p_nets [lsort -unique $p_nets]
    set n_nets [lsort -unique $n_nets]
    set bus_nets {}
    foreach net [lsort -unique [concat $left_nets $p_nets $n_nets]] {
        set regions [expr {($net in $left_nets) + ($net in $p_nets) + ($net in $n_nets)}]
        if {$regions >= 2 || $net eq $ground || $net in [list $reference $output]} {lappend bus_nets $net}
    }
    # Ground first, then the ports, then the rest
    set ordered [list $ground]
    foreach net [list $reference $output] {if {$net in $bus_nets} {lappend ordered $net}}
    foreach net $bus_nets {if {$net ni $ordered} {lappend ordered $net}}
    set bus_nets $ordered

    # LEFT CHANNEL
    set bus_x [dict create]
    set x 0.5
    foreach net $bus_nets {
        dict set bus_x $net $x
        set x [expr {$x + $bus_pitch}]
    }
    set main_left [expr {$x + 0.6}]

    # NMOS CHANNEL
    # The ground rail is the lowest track and runs under the whole cell
    set rail_y 0.5
    set n_tracks [dict create $ground $rail_y]
    set y $rail_y
    foreach net $n_nets {
        if {$net eq $ground} continue
        set y [expr {$y + $track_pitch}]
        dict set n_tracks $net $y
    }
    set n_channel_top [expr {$y + 0.5}]

    # LOGIC ROWS
    set logic_gap 0.4
    set row_width(p) 0
    set row_width(n) 0
    set row_half(p) 0
    set row_half(n) 0
    foreach side {p n} list [list $logic_p $logic_n] {
        foreach d $list {
            set shape [lindex [dict get $logic_cells [dict get $d name]] 1]
            set row_width($side) [expr {$row_width($side) + [footprint $shape] + $logic_gap}]
            set row_half($side) [expr {max($row_half($side), [dict get $shape half_y])}]
        }
    }
    set logic_inner [expr {max($row_width(p), $row_width(n)) + 2 * $ring_clear}]
    set logic_left [expr {$main_left + 0.2}]

    # NMOS row in its substrate ring
    set n_inner_h [expr {2 * ($row_half(n) + $ring_clear)}]
    set n_ring_y [expr {$n_channel_top + 0.6 + $ring_diff + $n_inner_h / 2.0}]
    set ring_x [expr {$logic_left + $ring_diff + $logic_inner / 2.0}]
    make_ring ${top}_logic_nring p $logic_inner $n_inner_h
    place ${top}_logic_nring $ring_x $n_ring_y

    # PMOS row in its well ring
    set p_inner_h [expr {2 * ($row_half(p) + $ring_clear)}]
    set p_ring_y [expr {$n_ring_y + $n_inner_h / 2.0 + $ring_diff + 1.4 + $ring_diff + $p_inner_h / 2.0}]
    make_ring ${top}_logic_pring n $logic_inner $p_inner_h
    place ${top}_logic_pring $ring_x $p_ring_y
    # The well reaches 0.33 beyond the tap
    set p_ring_top [expr {$p_ring_y + $p_inner_h / 2.0 + $ring_diff + 0.33}]
    set logic_right [expr {$logic_left + $logic_inner + 2 * $ring_diff}]

    # Place the logic devices and collect their exits
    set p_pins {}
    set n_pins {}
    foreach side {p n} list [list $logic_p $logic_n] ring_y [list $p_ring_y $n_ring_y] direction {1 -1} {
        set x [expr {$logic_left + $ring_diff + $ring_clear + $logic_gap / 2.0}]
        foreach d $list {
            lassign [dict get $logic_cells [dict get $d name]] cell shape
            set width [footprint $shape]
            set cx [expr {$x + $width / 2.0}]
            place $cell $cx $ring_y
            set exits [mos_exits $shape $cx $ring_y $direction]
            foreach name {d s g} {
                lappend ${side}_pins [list [pin $d $name] {*}[dict get $exits $name]]
            }
            set x [expr {$x + $width + $logic_gap}]
        }
    }

    # MIDDLE CHANNEL
    set y [expr {$p_ring_top + 0.7}]
    set p_tracks [dict create]
    foreach net $p_nets {
        dict set p_tracks $net $y
        set y [expr {$y + $track_pitch}]
    }
    set middle_top [expr {$y - $track_pitch + 0.5}]

    # STACK
    set stack_left [expr {$logic_right + 1.6}]
    set stack_bottom [expr {$n_channel_top + 0.6}]
    set well_half {}
    foreach ring $stack_rings {
        lappend well_half [expr {([lindex $ring 2] - [lindex $ring 0]) / 2.0}]
    }
    # Outer substrate ring around the wells
    lassign [well_row $stack_rings] stack_inner_w stack_inner_h
    set stack_ring_y [expr {$stack_bottom + $ring_diff + $stack_inner_h / 2.0}]
    set stack_ring_x [expr {$stack_left + $ring_diff + $stack_inner_w / 2.0}]
    set stack_top [expr {$stack_ring_y + $stack_inner_h / 2.0 + $ring_diff}]
    set block_top $stack_top

    # The tap compensation row sits in a second substrate ring on top of the stack's. The rings
    # stand apart by what keeps the wells on either side at the well gap.
    if {[llength $tap_comp] > 0} {
        lassign [well_row $comp_rings] comp_inner_w comp_inner_h
        set comp_bottom [expr {$stack_top + $hv_well_gap - 2 * (0.6 + $ring_diff)}]
        set comp_ring_x [expr {$stack_left + $ring_diff + $comp_inner_w / 2.0}]
        set comp_ring_y [expr {$comp_bottom + $ring_diff + $comp_inner_h / 2.0}]
        set block_top [expr {$comp_ring_y + $comp_inner_h / 2.0 + $ring_diff}]
    }
    if {$block_top + 0.6 > [dict get $p_tracks [lindex $p_nets 0]]} {
        # A tall stack or compensation row pushes the middle channel up
        set shift [expr {$block_top + 0.8 - [dict get $p_tracks [lindex $p_nets 0]]}]
        dict for {net y} $p_tracks {dict set p_tracks $net [expr {$y + $shift}]}
        set middle_top [expr {$middle_top + $shift}]
    }
    make_ring ${top}_stack_ring p $stack_inner_w $stack_inner_h 1
    place ${top}_stack_ring $stack_ring_x $stack_ring_y
    set stack_ring_left [expr {$stack_ring_x - $stack_inner_w / 2.0 - $ring_diff / 2.0}]
    set stack_ring_right [expr {$stack_ring_x + $stack_inner_w / 2.0 + $ring_diff / 2.0}]
    set stack_ring_bottom [expr {$stack_ring_y - $stack_inner_h / 2.0 - $ring_diff / 2.0}]
    set stack_right [expr {$stack_ring_right + $ring_diff / 2.0}]

    set x [expr {$stack_left + $ring_diff + 0.6}]
    set previous {}
    set tap_drop {}
    foreach d $stack cell $stack_cells shape $stack_shapes ring $stack_rings half $well_half {
        set cx [expr {$x + $well_edge + $half}]
        set cy $stack_ring_y
        place $cell $cx $cy
        set columns [dict get $shape columns]
        set finger [dict get $shape finger]
        set gate_y [expr {$cy + [dict get $shape gate_y]}]
        set first [expr {$cx + [lindex $columns 0]}]
        set last [expr {$cx + [lindex $columns end]}]
        set ring_left [expr {$cx + [lindex $ring 0]}]
        set ring_right [expr {$cx + [lindex $ring 2]}]
        set drain_y [expr {$cy + $finger / 4.0}]
        set source_y [expr {$cy - $finger / 4.0}]
        if {$finger < 1.3} {error "stack fingers of $finger um leave no room for the straps"}

        # Every drain column rises into the gate bar
        hwire m1 [expr {$first - 0.115}] [expr {$last + 0.115}] $gate_y 0.23
        set drains {}
        set sources {}
        for {set j 0} {$j < [llength $columns]} {incr j} {
            set column [expr {$cx + [lindex $columns $j]}]
            if {$j % 2 == 0} {
                rect m1 [expr {$column - 0.115}] [expr {$cy + $finger / 2.0 - 0.1}] [expr {$column + 0.115}] $gate_y
                via1 $column $drain_y
                lappend drains $column
            } else {
                via1 $column $source_y
                lappend sources $column
            }
        }

        # Source strap reaches both sides of the well ring, which carries the body
        via1 $ring_left $source_y
        via1 $ring_right $source_y
        hwire m2 $ring_left $ring_right $source_y $m2_width
        hwire m2 [lindex $drains 0] [expr {$ring_right + 0.8}] $drain_y $m2_width
        if {$previous ne ""} {
            lassign $previous jog_x jog_y net
            vwire m2 $jog_x $jog_y $source_y $m2_width
            hwire m2 $jog_x $ring_left $source_y $m2_width
            if {$net eq $tap_net} {
                set tap_drop [list $jog_x [expr {($jog_y + $source_y) / 2.0}]]
            }
        } else {
            # Supply end rises to the middle channel
            set supply_x [expr {$ring_left - 0.9}]
            hwire m2 $supply_x $ring_left $source_y $m2_width
            vwire m2 $supply_x $source_y [dict get $p_tracks $supply] $m2_width
            via1 $supply_x [dict get $p_tracks $supply]
        }
        set jog_x [expr {$ring_right + 0.8}]
        set previous [list $jog_x $drain_y [pin $d d]]
        set x [expr {$cx + $half + $well_edge + $hv_well_gap}]
    }
    # Ground end ties to the outer ring
    lassign $previous jog_x jog_y net
    if {$net ne $ground} {error "the stack must end on $ground"}
    hwire m2 $jog_x $stack_ring_right $jog_y $m2_width
    mcon $stack_ring_right $jog_y
    via1 $stack_ring_right $jog_y
    if {$tap_drop eq ""} {error "the stack has no $tap_net node between two devices"}
    lassign $tap_drop tap_x tap_y

    # Outer ring to the ground rail
    set tie_x [expr {$stack_ring_left + 1.0}]
    mcon $tie_x $stack_ring_bottom
    via1 $tie_x $stack_ring_bottom
    vwire m2 $tie_x $rail_y $stack_ring_bottom $m2_width
    via2 $tie_x $rail_y

    # TAP COMPENSATION
    # Drains, sources and well ties share one strap across the tap riser, and each gate rises
    # to the supply track
    if {[llength $tap_comp] > 0} {
        make_ring ${top}_tap_comp_ring p $comp_inner_w $comp_inner_h 1
        place ${top}_tap_comp_ring $comp_ring_x $comp_ring_y
        set stack_right [expr {max($stack_right, $comp_ring_x + $comp_inner_w / 2.0 + $ring_diff)}]
        set x [expr {$stack_left + $ring_diff + 0.6}]
        set strap_xs [list $tap_x]
        foreach cell $comp_cells shape $comp_shapes ring $comp_rings {
            set half [expr {([lindex $ring 2] - [lindex $ring 0]) / 2.0}]
            set cx [expr {$x + $well_edge + $half}]
            set cy $comp_ring_y
            place $cell $cx $cy
            set columns [dict get $shape columns]
            set first [expr {$cx + [lindex $columns 0]}]
            set last [expr {$cx + [lindex $columns end]}]
            set gate_y [expr {$cy + [dict get $shape gate_y]}]
            foreach column $columns {
                via1 [expr {$cx + $column}] $cy
            }
            foreach side {0 2} {
                via1 [expr {$cx + [lindex $ring $side]}] $cy
                lappend strap_xs [expr {$cx + [lindex $ring $side]}]
            }

            # The gate leaves from whichever end keeps clear of the tap riser
            hwire m1 $first $last $gate_y 0.23
            set rise [expr {abs($first - $tap_x) < 0.8 ? $last : $first}]
            via1 $rise $gate_y 0.13
            vwire m2 $rise $gate_y [dict get $p_tracks $supply] $m2_width
            via1 $rise [dict get $p_tracks $supply]
            set x [expr {$cx + $half + $well_edge + $hv_well_gap}]
        }
        hwire m2 [tcl::mathfunc::min {*}$strap_xs] [tcl::mathfunc::max {*}$strap_xs] $comp_ring_y $m2_width

        # Ring tie to the stack's ring, which holds the ground tie
        set stack_ring_top [expr {$stack_ring_y + ($stack_inner_h + $ring_diff) / 2.0}]
        set comp_ring_bottom [expr {$comp_ring_y - ($comp_inner_h + $ring_diff) / 2.0}]
        mcon $tie_x $stack_ring_top
        mcon $tie_x $comp_ring_bottom
        vwire m1 $tie_x $stack_ring_top $comp_ring_bottom $m1_width
    }

    # ARRAY
    set array_bottom [expr {$middle_top + 0.8}]
    set array_width 0
    foreach cell $row_cells {
        set array_width [expr {max($array_width, 2 * [dict get $shapes $cell half_x])}]
    }
    set array_width [expr {max($array_width, 2 * [dict get $lpf_shape half_x])}]
    set array_inner_w [expr {$array_width + 2 * $ring_clear}]
    set heights [list [expr {2 * [dict get $lpf_shape half_y]}]]
    foreach cell $row_cells {lappend heights [expr {2 * [dict get $shapes $cell half_y]}]}
    # Latch-up rules want every diffusion within 15 um of a substrate tap, so tall arrays get strips
    set strips {}
    set array_inner_h [expr {$ring_clear}]
    set since 0
    foreach h $heights {
        if {$since > 0 && $since + $h > $tap_span} {
            lappend strips 1
            set array_inner_h [expr {$array_inner_h + $tap_strip}]
            set since 0
        } else {
            lappend strips 0
            if {$since > 0} {set array_inner_h [expr {$array_inner_h + $row_gap}]}
        }
        set array_inner_h [expr {$array_inner_h + $h}]
        set since [expr {$since + $h + $row_gap}]
    }
    set array_inner_h [expr {$array_inner_h + $ring_clear}]
    set array_left [expr {max($main_left + 0.8, $logic_left)}]
    set array_ring_x [expr {$array_left + $ring_diff + $array_inner_w / 2.0}]
    set array_ring_y [expr {$array_bottom + $ring_diff + $array_inner_h / 2.0}]
    make_ring ${top}_array_ring p $array_inner_w $array_inner_h
    place ${top}_array_ring $array_ring_x $array_ring_y
    set array_ring_left [expr {$array_ring_x - ($array_inner_w + $ring_diff) / 2.0}]
    set array_ring_right [expr {$array_ring_x + ($array_inner_w + $ring_diff) / 2.0}]
    set device_left [expr {$array_ring_left + $ring_diff / 2.0 + $ring_clear}]

    # Right channel beside whichever block reaches further
    set right_x [expr {max($array_ring_right, $stack_right) + 1.2}]
    set gate_div_net [dict get [lindex $units(div) 0] gate]
    set right_bus [dict create $gate_div_net $right_x $supply [expr {$right_x + $bus_pitch}]]
    set right_span [dict create $gate_div_net {} $supply [list [dict get $p_tracks $supply]]]

    # The lpf transistor takes the bottom row, nearest the stack's tap
    set y [expr {$array_bottom + $ring_diff + $ring_clear}]
    set left_span [dict create]
    foreach net $bus_nets {dict set left_span $net {}}
    set link_spot [dict create]
    set h [expr {2 * [dict get $lpf_shape half_y]}]
    set cy [expr {$y + $h / 2.0}]
    set cx [expr {$device_left + $array_width - [dict get $lpf_shape half_x]}]
    place $lpf_cell $cx $cy
    set columns [dict get $lpf_shape columns]
    set gate_y [expr {$cy + [dict get $lpf_shape gate_y]}]
    hwire m1 [expr {$cx + [lindex $columns 0]}] [expr {$right_x + $bus_pitch}] $gate_y 0.23
    via1 [dict get $right_bus $supply] $gate_y 0.13
    dict lappend right_span $supply $gate_y
    # The tap end climbs to the met4 trunk and the other end goes to the right bus
    set lpf_left [expr {$cx + [lindex $columns 0]}]
    set lpf_right [expr {$cx + [lindex $columns end]}]
    if {[pin $lpf d] eq $tap_net} {set other [pin $lpf s]} else {set other [pin $lpf d]}
    if {$other ne $gate_div_net} {error "the lpf transistor must join $tap_net to $gate_div_net"}
    hwire m1 $lpf_right [dict get $right_bus $gate_div_net] $cy $m1_width
    via1 [dict get $right_bus $gate_div_net] $cy
    dict lappend right_span $gate_div_net $cy
    set lpf_y $cy
    set lpf_tap_x [expr {$lpf_left - 1.2}]
    hwire m1 $lpf_tap_x $lpf_left $cy $m1_width
    via1 $lpf_tap_x $cy
    set y [expr {$y + $h}]

    # Ground tie from the array ring to the left bus, at the lpf row
    mcon $array_ring_left $cy
    hwire m1 [dict get $bus_x $ground] $array_ring_left $cy $m1_width
    via1 [dict get $bus_x $ground] $cy
    dict lappend left_span $ground $cy

    foreach unit $rows cell $row_cells strip [lrange $strips 1 end] {
        if {$strip} {
            tap_strip $array_ring_left $array_ring_right [expr {$y + $tap_strip / 2.0}]
            set y [expr {$y + $tap_strip}]
        } else {
            set y [expr {$y + $row_gap}]
        }
        set shape [dict get $shapes $cell]
        set h [expr {2 * [dict get $shape half_y]}]
        set cy [expr {$y + $h / 2.0}]
        set cx [expr {$device_left + [dict get $shape half_x]}]
        place $cell $cx $cy
        set columns [dict get $shape columns]
        set first [expr {$cx + [lindex $columns 0]}]
        set last [expr {$cx + [lindex $columns end]}]
        set gate_y [expr {$cy + [dict get $shape gate_y]}]

        # The columns between the gates carry the unit's links in order
        set j 1
        foreach net [dict get $unit links] {
            if {$net in $labels && ![dict exists $link_spot $net]} {
                dict set link_spot $net [list [expr {$cx + [lindex $columns $j]}] $cy]
            }
            incr j
        }

        set net [dict get $unit left]
        hwire m1 [dict get $bus_x $net] $first $cy $m1_width
        via1 [dict get $bus_x $net] $cy
        dict lappend left_span $net $cy

        if {[dict get $unit right] ne $ground} {error "unit [dict get $unit names] must end on $ground"}
        hwire m1 $last $array_ring_right $cy $m1_width
        mcon $array_ring_right $cy

        set gate [dict get $unit gate]
        if {[dict exists $right_bus $gate]} {
            hwire m1 $first [dict get $right_bus $gate] $gate_y 0.23
            via1 [dict get $right_bus $gate] $gate_y 0.13
            dict lappend right_span $gate $gate_y
        } else {
            hwire m1 [dict get $bus_x $gate] $last $gate_y 0.23
            via1 [dict get $bus_x $gate] $gate_y 0.13
            dict lappend left_span $gate $gate_y
        }
        set y [expr {$y + $h}]
    }

    # LOGIC TRACKS
    # Channel tracks run on met1 and leave met3 to the capacitor plates above them.
    # Only the ground rail stays on met3.
    foreach side {p n} {
        set tracks [set ${side}_tracks]
        set pins [set ${side}_pins]
        set spans [dict create]
        foreach p $pins {
            lassign $p net px py
            set ty [dict get $tracks $net]
            vwire m2 $px $py $ty $m2_width
            if {$side eq "n" && $net eq $ground} {via2 $px $ty} else {via1 $px $ty}
            dict lappend spans $net $px
        }
        dict for {net xs} $spans {
            set ty [dict get $tracks $net]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {$side eq "n" && $net eq $ground} {continue}
            if {[dict exists $bus_x $net]} {
                set x1 [dict get $bus_x $net]
                via1 $x1 $ty
                dict lappend left_span $net $ty
            }
            if {$side eq "p" && $net eq $supply} {
                set x1 [expr {min($x1, $logic_left + $ring_diff / 2.0)}]
                set x2 [dict get $right_bus $supply]
                via1 $x2 $ty
                set supply_track [list $x1 $x2 $ty]
                continue
            }
            hwire m1 $x1 $x2 $ty $m1_width
        }
    }

    # Well and substrate ties of the logic rings
    set ring_left [expr {$logic_left + $ring_diff / 2.0}]
    set p_ring_top_side [expr {$p_ring_y + ($p_inner_h + $ring_diff) / 2.0}]
    set n_ring_bottom_side [expr {$n_ring_y - ($n_inner_h + $ring_diff) / 2.0}]
    set tie_y [expr {$p_ring_top_side - 0.6}]
    mcon $ring_left $tie_y
    via1 $ring_left $tie_y
    vwire m2 $ring_left $tie_y [dict get $p_tracks $supply] $m2_width
    via1 $ring_left [dict get $p_tracks $supply]
    set tie_y [expr {$n_ring_bottom_side + 0.6}]
    mcon $ring_left $tie_y
    via1 $ring_left $tie_y
    vwire m2 $ring_left $rail_y $tie_y $m2_width
    via2 $ring_left $rail_y

    # CAPACITORS
    # Two rows of plates over the devices, with the tap bus in the gap between them.
    # Tap caps on the supply and the ground plates sit low, the gate_div caps sit high.
    set cap_left [expr {[dict get $bus_x $ground] - 0.25}]
    set upper {}
    set lower {}
    foreach d $caps {
        if {[pin $d bottom] ni [list $ground $supply]} {
            error "capacitor [dict get $d name] has its bottom plate on [pin $d bottom]"
        }
        if {[pin $d top] ne $tap_net && ([pin $d top] ne $gate_div_net || [pin $d bottom] ne $ground)} {
            error "capacitor [dict get $d name] must sit on $tap_net, or between $gate_div_net and $ground"
        }
    }
    set width_of {}
    set row_height 0
    foreach d $caps {
        lassign [dict get $cap_cells [dict get $d name]] cell plate bounds
        dict set width_of [dict get $d name] [expr {[lindex $bounds 2] - [lindex $bounds 0] + $cap_gap}]
        set row_height [expr {max($row_height, [lindex $bounds 3] - [lindex $bounds 1])}]
    }
    set lower_w 0
    set upper_w 0
    foreach d $caps {
        if {[pin $d top] eq $tap_net && [pin $d bottom] eq $supply} {
            lappend lower $d
            set lower_w [expr {$lower_w + [dict get $width_of [dict get $d name]]}]
        } elseif {[pin $d top] ne $tap_net} {
            lappend upper $d
            set upper_w [expr {$upper_w + [dict get $width_of [dict get $d name]]}]
        }
    }
    foreach d $caps {
        if {[pin $d top] eq $tap_net && [pin $d bottom] eq $ground} {
            if {$lower_w <= $upper_w} {
                lappend lower $d
                set lower_w [expr {$lower_w + [dict get $width_of [dict get $d name]]}]
            } else {
                lappend upper $d
                set upper_w [expr {$upper_w + [dict get $width_of [dict get $d name]]}]
            }
        }
    }

    # The tap bus runs level with the lpf transistor unless the lower row needs more height
    set bus_y [expr {max($lpf_y, $rail_y + 1.8 + $row_height + $cap_row_gap / 2.0)}]
    set lower_base [expr {$bus_y - $cap_row_gap / 2.0 - $row_height}]
    set upper_base [expr {$bus_y + $cap_row_gap / 2.0}]
    set gate_line_y [expr {$upper_base + $row_height + $cap_row_gap / 2.0}]

    # Vertical met2 of other nets that a supply drop must keep clear of
    lassign $supply_track supply_x1 supply_x2 supply_y
    set blockers [concat [dict values $bus_x] [list [dict get $right_bus $gate_div_net]]]
    foreach p $p_pins {
        lassign $p net px py
        set ty [dict get $p_tracks $net]
        if {$net ne $supply && $supply_y >= min($py, $ty) - 0.5 && $supply_y <= max($py, $ty) + 0.5} {
            lappend blockers $px
        }
    }
    if {$supply_y >= $tap_y} {lappend blockers $tap_x}

    set cap_right $cap_left
    set tap_xs {}
    set gate_xs {}
    set ground_exit {}
    foreach row [list $lower $upper] base [list $lower_base $upper_base] side {1 -1} {
        set x $cap_left
        set previous ""
        set row_y [expr {$base + $row_height / 2.0}]
        foreach d $row {
            lassign [dict get $cap_cells [dict get $d name]] cell plate bounds
            if {$side > 0 && [pin $d bottom] eq $supply} {
                # Slide the plate right until its supply drop clears every riser
                for {set try 0} {$try < 12} {incr try} {
                    set strip [expr {$x - [lindex $bounds 0] + [lindex $plate 2]}]
                    if {[supply_drop $strip $blockers] ne ""} break
                    set x [expr {$x + 0.25}]
                }
            }
            set ox [expr {$x - [lindex $bounds 0]}]
            set oy [expr {$row_y - ([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
            place $cell $ox $oy
            set plate_left [expr {$ox + [lindex $bounds 0]}]
            set plate_right [expr {$ox + [lindex $bounds 2]}]
            set plate_bottom [expr {$oy + [lindex $plate 1]}]
            set plate_top [expr {$oy + [lindex $plate 3]}]
            set centre_x [expr {$ox + ([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
            # The bottom plate reaches past the dielectric on the right, where vias may land
            set strip_x [expr {$ox + [lindex $plate 2]}]
            set bottom [pin $d bottom]

            if {$side < 0} {
                if {$bottom ne $ground} {error "capacitor [dict get $d name] cannot reach $bottom from the upper row"}
                if {$previous ne ""} {hwire m3 $previous $plate_left $row_y 2.0}
                set previous $plate_right
            } elseif {$bottom eq $ground} {
                vwire m3 [expr {$strip_x + 0.7}] $rail_y [expr {$plate_bottom + 1.0}] 1.0
            } else {
                if {$supply_y < $plate_bottom + 0.5 || $supply_y > $plate_top - 0.5} {
                    error "capacitor [dict get $d name] does not cover the $supply track"
                }
                set drop [supply_drop $strip_x $blockers]
                if {$drop eq ""} {error "no room to join capacitor [dict get $d name] to $supply"}
                via1 $drop $supply_y
                via2 $drop $supply_y
                set supply_x1 [expr {min($supply_x1, $drop)}]
                set supply_x2 [expr {max($supply_x2, $drop)}]
            }

            if {[pin $d top] eq $tap_net} {
                set edge [expr {$side > 0 ? $plate_top - 0.4 : $plate_bottom + 0.4}]
                vwire m4 $centre_x $edge $bus_y 2.0
                lappend tap_xs $centre_x
            } else {
                vwire m4 $centre_x [expr {$plate_top - 0.4}] $gate_line_y 2.0
                lappend gate_xs $centre_x
            }
            set x [expr {$plate_right + $cap_gap}]
            set cap_right [expr {max($cap_right, $plate_right)}]
        }
        if {$side < 0 && $previous ne ""} {set ground_exit [list $previous $row_y]}
    }
    hwire m1 $supply_x1 $supply_x2 $supply_y $m1_width

    # Upper ground plates to a met3 riser at the right edge, down to the rail
    set riser_x [expr {$cap_right + 1.0}]
    set cell_right [expr {$riser_x + 0.5}]
    if {$ground_exit ne ""} {
        lassign $ground_exit ex ey
        hwire m3 $ex $riser_x $ey 2.0
        vwire m3 $riser_x $rail_y [expr {$ey + 1.0}] 1.0
    }

    # Ground rail under everything
    hwire m3 [dict get $bus_x $ground] $cell_right $rail_y 0.6
    via2 [dict get $bus_x $ground] $rail_y
    dict lappend left_span $ground $rail_y

    # GATE_DIV LINE
    # Met4 along the top edge from the right bus to the lpf plates
    if {[llength $gate_xs] > 0} {
        set gx [dict get $right_bus $gate_div_net]
        hwire m4 [tcl::mathfunc::min $gx {*}$gate_xs] [tcl::mathfunc::max $gx {*}$gate_xs] $gate_line_y $m4_width
        stack $gx $gate_line_y 2 4
        dict lappend right_span $gate_div_net $gate_line_y
    }

    # TAP TRUNK
    # The stack node and the lpf transistor rise on met2 into the gap between the rows
    foreach point [list [list $tap_x $tap_y] [list $lpf_tap_x $lpf_y]] {
        lassign $point px py
        vwire m2 $px $py $bus_y $m2_width
        stack $px $bus_y 2 4
        lappend tap_xs $px
    }
    set trunk_left [tcl::mathfunc::min {*}$tap_xs]
    set trunk_right [tcl::mathfunc::max {*}$tap_xs]
    hwire m4 [expr {$trunk_left - 0.3}] [expr {$trunk_right + 0.3}] $bus_y $m4_width

    # BUSES
    # Buses are as wide as a via1 pad, so a supply drop landing on one leaves no thin neck between pads
    dict for {net ys} $left_span {
        if {[llength $ys] == 0} continue
        set x [dict get $bus_x $net]
        vwire m2 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}] 0.32
    }
    dict for {net ys} $right_span {
        set x [dict get $right_bus $net]
        vwire m2 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}] 0.32
    }

    # LABELS
    set port_index 1
    foreach net [dict get $data ports] {
        if {[dict exists $bus_x $net] && [llength [dict get $left_span $net]] > 0} {
            set x [dict get $bus_x $net]
            set y [expr {[tcl::mathfunc::min {*}[dict get $left_span $net]] - 0.145}]
            label_net $net m2 $x $y
        } elseif {$net eq $supply} {
            label_net $net m1 [expr {$logic_left + 0.3}] [dict get $p_tracks $net]
        } else {
            error "no place to label the port $net"
        }
        port $net make $port_index
        incr port_index
    }
    foreach net $labels {
        if {$net eq $tap_net} {
            label_net $net m4 [expr {($trunk_left + $trunk_right) / 2.0}] $bus_y
        } elseif {[dict exists $right_bus $net]} {
            label_net $net m2 [dict get $right_bus $net] [expr {[tcl::mathfunc::min {*}[dict get $right_span $net]] - 0.145}]
        } elseif {[dict exists $bus_x $net]} {
            label_net $net m2 [dict get $bus_x $net] [expr {[tcl::mathfunc::min {*}[dict get $left_span $net]] - 0.145}]
        } elseif {[dict exists $link_spot $net]} {
            label_net $net m1 {*}[dict get $link_spot $net] 1
        } else {
            error "no place to label $net"
        }
    }

    # OUTPUT
    select top cell
    set bounds [lmap v [box values] {magic::i2u $v}]
    puts "$top: [format {%.2f x %.2f um} [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
    # Write one flat cell, so that Magic grows the thick-oxide layer over the whole block at once
    cellname rename $top ${top}_placed
    flatten $top
    load $top
    file mkdir [file dirname $gds_path]
    gds write $gds_path
}

drc off
snap internal
units internal
# Remove the previous layout first, and any partial one after a failure
file delete -force $gds_path
if {[catch {kontrip::build $json_path $gds_path} problem]} {
    file delete -force $gds_path
    puts stderr "kontrip_sensor: $problem"
    exit 1
}
quit -noprompt
