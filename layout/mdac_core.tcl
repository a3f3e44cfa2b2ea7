# MDAC core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.ext mdac_core.gds] {file delete $stale}

# Grid and drawing helpers

# Magic's internal unit here is 5 nm.
proc i {value} {expr {int(round($value * 200.0))}}
proc u {value} {expr {$value / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x0 $x1] x1 x0}
    if {$y1 < $y0} {lassign [list $y0 $y1] y1 y0}
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc tag {layer x0 y0 x1 y1 text {port 0}} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $text c $layer
    if {$port} {port make}
}

# Stack of vias from metal2 up to metal4 at one point
proc stack24 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# SPICE reading

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        if {$suffix eq ""} {return [expr {double($number)}]}
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    return {}
}

proc spice_eval {text params} {
    set text [string trim $text "{}'\""]
    set number [spice_number $text]
    if {$number ne ""} {return $number}
    foreach name [lsort -decreasing [dict keys $params]] {
        regsub -all "\\m$name\\M" $text [dict get $params $name] text
    }
    return [expr $text]
}

# Logical lines of a deck and its includes; the unit block is drawn from the table instead.
proc spice_lines {path} {
    set lines {}
    set skip 0
    set handle [open $path]
    foreach raw [split [read $handle] "\n"] {
        if {[string match "* begin units*" $raw]} {set skip 1}
        if {[string match "* end units*" $raw]} {set skip 0; continue}
        if {$skip} continue
        set raw [string trim [lindex [split $raw "\$"] 0]]
        if {$raw eq "" || [string index $raw 0] eq "*"} continue
        if {[string index $raw 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $raw -> name]} {
            lappend lines {*}[spice_lines [file join [file dirname $path] $name]]
            continue
        }
        lappend lines $raw
    }
    close $handle
    return $lines
}

proc read_subckts {path} {
    set subckts [dict create]
    set current {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports {}
            set defaults [dict create]
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set defaults [string tolower $key] $value
                } else {
                    lappend ports $word
                }
            }
            dict set subckts $current [dict create ports $ports defaults $defaults body {}]
        } elseif {$head eq ".ends"} {
            set current {}
        } elseif {$current ne ""} {
            dict with subckts $current {lappend body $words}
        }
    }
    return $subckts
}

# Flattened devices: name, model, nets, w, l, nf, m and the subcircuit they sit in
proc flatten {subckts name prefix netmap params parent} {
    set devices {}
    foreach words [dict get $subckts $name body] {
        set element [lindex $words 0]
        set kind [string toupper [string index $element 0]]
        if {$kind ne "X"} {
            puts "not drawn: ideal element $prefix$element"
            continue
        }
        set positional {}
        set given [dict create]
        foreach word $words {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set given [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        set model [string tolower [lindex $positional end]]
        set nets {}
        foreach net [lrange $positional 1 end-1] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } else {
                lappend nets "$prefix$net"
            }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict get $subckts $model defaults]
            dict for {key value} $inner {dict set inner $key [spice_eval $value $inner]}
            dict for {key value} $given {dict set inner $key [spice_eval $value $params]}
            set map [dict create]
            foreach port [dict get $subckts $model ports] net $nets {dict set map $port $net}
            lappend devices {*}[flatten $subckts $model "$prefix$element/" $map $inner $model]
        } else {
            set device [dict create name "$prefix$element" model $model nets $nets parent $parent \
                local $element nf 1 m 1]
            foreach key {w l nf m} {
                if {[dict exists $given $key]} {dict set device $key [spice_eval [dict get $given $key] $params]}
            }
            lappend devices $device
        }
    }
    return $devices
}

set subckts [read_subckts [file join $root cells mdac_core.spice]]
set ports [dict get $subckts mdac_core ports]
set portmap [dict create]
foreach port $ports {dict set portmap $port $port}
set devices [flatten $subckts mdac_core "" $portmap [dict create] mdac_core]
puts "read [llength $devices] devices and [llength $ports] ports"

# Unit table
set groups {}
set handle [open [file join $root cells mdac_units.tsv]]
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lassign [split $line "\t"] group count top bottom
    lappend groups [list $group $count $top $bottom]
}
close $handle
puts "read [llength $groups] unit groups"

# Device cells

set cellcache [dict create]

# Box of a layer inside a probe window of the loaded cell, in um
proc probe {layer x0 y0 x1 y1} {
    select clear
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    select area $layer
    set found [select bbox]
    select clear
    set result {}
    foreach value $found {lappend result [u $value]}
    return $result
}

proc cell_bbox {} {
    select top cell
    set result {}
    foreach value [box values] {lappend result [u $value]}
    select clear
    return $result
}

# One finger: drain strip on the left, source on the right, gate contact below
proc mos_cell {model w l} {
    global cellcache
    set key "$model $w $l"
    if {[dict exists $cellcache $key]} {return [dict get $cellcache $key]}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 1]
    load $name
    lassign [cell_bbox] x0 y0 x1 y1
    lassign [probe m1 $x0 $y0 $x1 $y1] mx0 my0 mx1 my1
    set strip [probe m1 $mx0 $my0 [expr {$mx0 + 0.08}] $my1]
    set gate [probe m1 $mx0 $my0 $mx1 [expr {[lindex $strip 1] - 0.01}]]
    set cell [dict create name $name bbox [list $x0 $y0 $x1 $y1] \
        drain [list [expr {$mx0 + 0.115}] [lindex $strip 1] [lindex $strip 3]] \
        source [list [expr {$mx1 - 0.115}] [lindex $strip 1] [lindex $strip 3]] \
        gate $gate]
    dict set cellcache $key $cell
    return $cell
}

# The generic res_high_po of the schematic is drawn by the 0.35 um generator set to its width.
proc res_cell {model w l} {
    global cellcache
    set key "$model $w $l"
    if {[dict exists $cellcache $key]} {return [dict get $cellcache $key]}
    set generator [expr {$model eq "res_high_po" ? "res_high_po_0p35" : $model}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$generator w $w wmin $w wmax $w \
        l $l nx 1 guard 0]
    load $name
    lassign [cell_bbox] x0 y0 x1 y1
    set heads [list [probe xpc $x0 [expr {$y1 - 3.0}] $x1 $y1] [probe xpc $x0 $y0 $x1 [expr {$y0 + 3.0}]]]
    set cell [dict create name $name bbox [list $x0 $y0 $x1 $y1] heads $heads]
    dict set cellcache $key $cell
    return $cell
}

proc mim_cell {w l} {
    global cellcache
    set key "mim $w $l"
    if {[dict exists $cellcache $key]} {return [dict get $cellcache $key]}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    load $name
    lassign [cell_bbox] x0 y0 x1 y1
    set cap [probe mimcap $x0 $y0 $x1 $y1]
    set plate [probe m3 $x0 $y0 $x1 $y1]
    set top [probe m4 $x0 $y0 [lindex $cap 2] $y1]
    set bottom [probe m4 [expr {[lindex $cap 2] + 0.1}] $y0 $x1 $y1]
    set cell [dict create name $name bbox [list $x0 $y0 $x1 $y1] cap $cap plate $plate top $top bottom $bottom]
    dict set cellcache $key $cell
    return $cell
}

# Tiles
# A tile is one placed cell with the nets of its terminals.

proc mos_tile {device finger_w {net_override {}}} {
    set nets [dict get $device nets]
    if {$net_override ne ""} {set nets $net_override}
    lassign $nets drain gate source body
    set cell [mos_cell [dict get $device model] $finger_w [dict get $device l]]
    return [dict create kind mos cell $cell device [dict get $device name] \
        drain $drain gate $gate source $source body $body]
}

# Fingers of a device; switches and bias devices are split into fingers of at most 6 um
proc fingers {device} {
    set nf [dict get $device nf]
    set w [expr {[dict get $device w] / $nf}]
    if {[dict get $device parent] ne "ota" && $w > 6.0} {
        set nf [expr {int(ceil([dict get $device w] / 6.0))}]
        set w [expr {[dict get $device w] / $nf}]
    }
    set w [expr {round($w * 200.0) / 200.0}]
    set result {}
    for {set k 0} {$k < $nf * [dict get $device m]} {incr k} {lappend result [mos_tile $device $w]}
    return $result
}

proc polarity {model} {
    if {[string match "nfet*" $model]} {return n}
    if {[string match "pfet*" $model]} {return p}
    return {}
}

# Rail dummy finger like those of a matched row
proc dummy_tile {device} {
    set rail [expr {[polarity [dict get $device model]] eq "n" ? "VSS" : "VDD"}]
    set w [expr {round([dict get $device w] / [dict get $device nf] * 200.0) / 200.0}]
    set tile [mos_tile $device $w [list $rail $rail $rail $rail]]
    dict set tile device dummy
    return $tile
}

# Two devices interdigitated ABBA, with a dummy finger at each end
proc matched_row {first second} {
    set a [fingers $first]
    set b [fingers $second]
    set row [list [dummy_tile $first]]
    set k 0
    while {[llength $a] || [llength $b]} {
        set order [expr {$k % 2 ? {b a} : {a b}}]
        foreach side $order {
            if {[llength [set $side]]} {
                lappend row [lindex [set $side] 0]
                set $side [lrange [set $side] 1 end]
            }
        }
        incr k
    }
    lappend row [dummy_tile $first]
    return $row
}

# Sort the flattened devices

set role [dict create]
set others {n {} p {}}
set trim_switches {P {n {} p {}} N {n {} p {}}}
set resistors {}
set mims {}
foreach device $devices {
    set model [string map {sky130_fd_pr__ ""} [dict get $device model]]
    dict set device model $model
    if {[dict get $device parent] eq "ota"} {
        dict set role [dict get $device local] $device
        continue
    }
    set kind [polarity $model]
    if {$kind ne "" && [regexp {^XT\d+([PN])[OV]/} [dict get $device name] -> side]} {
        dict with trim_switches $side {lappend $kind $device}
    } elseif {$kind ne ""} {
        dict lappend others $kind $device
    } elseif {[string match "res_high_po*" $model]} {
        lappend resistors $device
    } elseif {[string match "cap_mim_m3_1" $model]} {
        lappend mims $device
    } else {
        error "no drawing for [dict get $device name] ($model)"
    }
}
foreach device $devices {
    set kind [polarity [string map {sky130_fd_pr__ ""} [dict get $device model]]]
    set body [lindex [dict get $device nets] 3]
    if {($kind eq "n" && $body ne "VSS") || ($kind eq "p" && $body ne "VDD")} {
        error "[dict get $device name]: body on $body, but wells are tied to the rails"
    }
}

# Rows of tiles: polarity and tile list
# OTA pairs, each interdigitated in its own row, placed last so that the input pair sits
# next to the unit array and the summing nodes stay short
set amplifier_rows {}
foreach {first second} {XM7 XM8 XM9 XM10 XM5 XM6 XM3 XM4} {
    set a [dict get $role $first]
    lappend amplifier_rows [list [polarity [dict get $a model]] [matched_row $a [dict get $role $second]]]
}
set tail [dict get $role XM0]
lappend amplifier_rows [list n [concat [list [dummy_tile $tail]] [fingers $tail] [list [dummy_tile $tail]]]]
lappend amplifier_rows [list n [matched_row [dict get $role XM1] [dict get $role XM2]]]
foreach key [dict keys $role] {
    if {$key ni {XM0 XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8 XM9 XM10}} {
        dict lappend others [polarity [dict get $role $key model]] [dict get $role $key]
    }
}

# Switches and bias, in rows of one model and subcircuit, sorted by width
set row_limit 90.0
set bias_rows {}
set switch_rows {}
foreach kind {n p} {
    set bymodel [dict create]
    foreach device [dict get $others $kind] {
        set key [list [dict get $device model] [dict get $device parent]]
        foreach tile [fingers $device] {dict lappend bymodel $key $tile}
    }
    dict for {key list} $bymodel {
        set target [expr {[lindex $key 1] eq "mdac_core" ? "bias_rows" : "switch_rows"}]
        set list [lsort -command {apply {{a b} {
            set wa [expr {[lindex [dict get $a cell bbox] 3] - [lindex [dict get $a cell bbox] 1]}]
            set wb [expr {[lindex [dict get $b cell bbox] 3] - [lindex [dict get $b cell bbox] 1]}]
            expr {$wa < $wb ? -1 : $wa > $wb ? 1 : 0}
        }}} $list]
        set current {}
        set length 0.0
        foreach tile $list {
            lassign [dict get $tile cell bbox] x0 y0 x1 y1
            if {$length + $x1 - $x0 > $row_limit && [llength $current]} {
                lappend $target [list $kind $current]
                set current {}
                set length 0.0
            }
            lappend current $tile
            set length [expr {$length + $x1 - $x0 + 0.5}]
        }
        if {[llength $current]} {lappend $target [list $kind $current]}
    }
}

# Rows from the bottom: bias, its resistors, CMFB capacitors, the amplifier and the switches,
# so that the switched nets of the array reach their trunks soon
set rows $bias_rows

# Resistors as straight segments of at most 20 um in series, joined through the channels
set current {}
foreach device $resistors {
    set l [dict get $device l]
    set segments [expr {max(1, int(ceil($l / 20.0)))}]
    set cell [res_cell [dict get $device model] [dict get $device w] [expr {$l / $segments}]]
    lassign [dict get $device nets] a b
    set nets [list $a]
    for {set k 1} {$k < $segments} {incr k} {lappend nets "[dict get $device name]/$k"}
    lappend nets $b
    for {set k 0} {$k < $segments} {incr k} {
        set ends [lrange $nets $k [expr {$k + 1}]]
        if {$k % 2} {set ends [lreverse $ends]}
        lappend current [dict create kind res cell $cell device [dict get $device name] a [lindex $ends 0] b [lindex $ends 1]]
    }
}
if {[llength $current]} {lappend rows [list r $current]}

set current {}
foreach device $mims {
    set cell [mim_cell [dict get $device w] [dict get $device l]]
    lassign [dict get $device nets] top bottom
    lappend current [dict create kind mim cell $cell device [dict get $device name] top $top bottom $bottom]
}
if {[llength $current]} {lappend rows [list m $current]}
lappend rows {*}$amplifier_rows {*}$switch_rows

# Trim switch tiles of each side, n and p
set trim_tiles [dict create]
set trim_gates {}
foreach side {P N} {
    foreach kind {n p} {
        set tiles {}
        foreach device [dict get $trim_switches $side $kind] {
            lappend tiles {*}[fingers $device]
            set gate [lindex [dict get $device nets] 1]
            if {$gate ni $trim_gates} {lappend trim_gates $gate}
        }
        dict set trim_tiles $side $kind $tiles
    }
}

# Start the top cell
load mdac_core
select top cell
puts "[llength $rows] device rows"

# Row placement in local coordinates

set tile_gap {mos 0.4 res 1.0 mim 1.5}
set ring_margin 0.7
set ring_width 0.5
set track_pitch 0.8
set mim_rise 1.9

# Pins of a placed tile: net, x, y where its metal2 stub starts, and up or down
proc tile_pins {tile ox oy} {
    set cell [dict get $tile cell]
    set pins {}
    switch [dict get $tile kind] {
        mos {
            foreach terminal {drain source} {
                lassign [dict get $cell $terminal] x y0 y1
                lappend pins [list [dict get $tile $terminal] [expr {$ox + $x}] [expr {$oy + $y0}] up]
            }
            lassign [dict get $cell gate] x0 y0 x1 y1
            lappend pins [list [dict get $tile gate] [expr {$ox + ($x0 + $x1) / 2.0}] [expr {$oy + $y0 + 0.12}] down]
        }
        res {
            lassign [dict get $cell heads] high low
            foreach head [list $high $low] net [list [dict get $tile a] [dict get $tile b]] side {up down} {
                lassign $head x0 y0 x1 y1
                set y [expr {$oy + ($y0 + $y1) / 2.0 + ($side eq "up" ? -0.3 : 0.3)}]
                lappend pins [list $net [expr {$ox + ($x0 + $x1) / 2.0}] $y $side]
            }
        }
        mim {
            lassign [dict get $cell top] x0 y0 x1 y1
            lassign [dict get $cell plate] px0 py0 px1 py1
            lappend pins [list [dict get $tile top] [expr {$ox + ($x0 + $x1) / 2.0}] [expr {$oy + $py1 + 1.2}] up]
            lassign [dict get $cell bottom] x0 y0 x1 y1
            lappend pins [list [dict get $tile bottom] [expr {$ox + ($x0 + $x1) / 2.0}] [expr {$oy + $y0 + 0.7}] down]
        }
    }
    return $pins
}

# Tile box, with the rise of a MIM top plate contact
proc tile_extent {tile} {
    global mim_rise
    lassign [dict get $tile cell bbox] x0 y0 x1 y1
    if {[dict get $tile kind] eq "mim"} {set y1 [expr {$y1 + $mim_rise}]}
    return [list $x0 $y0 $x1 $y1]
}

# Trim nets of both sides from the unit table: the node and the bit bottom plates with their
# unit counts
set trim_nodes {}
set trim_bits [dict create]
foreach {side other} {P N N P} {
    set map [list "{s}" $side "{o}" $other]
    foreach group $groups {
        lassign $group name count top bottom
        if {$bottom eq "VCM"} {lappend trim_nodes [string map $map $top]}
    }
    foreach group $groups {
        lassign $group name count top bottom
        set top [string map $map $top]
        set bottom [string map $map $bottom]
        if {$top in $trim_nodes && [string match *$side $bottom] && ![string match TOP* $bottom]} {
            dict set trim_bits $bottom $count
        }
    }
}

# Track order in a channel: P side nets, the others, then N side nets, so that the tracks of
# a differential pair never run side by side. Within a side the trim node lies next to the
# others, with its bits outside it in falling weight, and the rest of the side outermost. In
# the middle VCM comes first and the rails last.
proc track_rank {net} {
    global trim_nodes trim_bits
    set tail [string index [lindex [split $net /] end] end]
    set side [expr {$tail in {P p} ? 0 : ($tail in {N n} ? 2 : 1)}]
    if {$side == 1} {
        set role [expr {$net eq "VCM" ? 0 : ($net in {VSS VDD} ? 2 : 1)}]
    } elseif {$net in $trim_nodes} {
        set role 2
    } elseif {[dict exists $trim_bits $net]} {
        set role [expr {1.0 + [dict get $trim_bits $net] / 1000.0}]
    } else {
        set role 0
    }
    if {$side == 2} {set role [expr {2 - $role}]}
    return [expr {$side * 3 + $role}]
}
proc side_order {a b} {
    set difference [expr {[track_rank $a] - [track_rank $b]}]
    expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}
}

# A trim node track may border only a rail, and a trim bit track only a rail, VCM or another
# bit, because anything else beside them changes a bit weight or loads it from an output. A
# trim node beside VCM would add to the shunt units and blur their count. A rail shield track
# goes between any other pair.
proc shielded {nets} {
    global trim_nodes trim_bits
    set result {}
    set previous {}
    foreach net $nets {
        if {$previous ne ""} {
            set guard 0
            foreach {a b} [list $previous $net $net $previous] {
                if {$a in $trim_nodes && $b ni {VSS VDD}} {set guard 1}
                if {[dict exists $trim_bits $a] && $b ni {VCM VSS VDD} && ![dict exists $trim_bits $b]} {
                    set guard 1
                }
            }
            if {$guard} {lappend result shield}
        }
        lappend result $net
        set previous $net
    }
    return $result
}

# Each row: tiles with origins, ring box, rail, pins and the nets of its two channels
proc plan_row {row} {
    global ring_width ring_margin tile_gap
    lassign $row kind list
    set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set cursor [expr {$ring_width + $ring_margin}]
    set height 0.0
    set origins {}
    foreach tile $list {
        lassign [tile_extent $tile] x0 y0 x1 y1
        lappend origins [list [expr {$cursor - $x0}] [expr {-$y0}]]
        set cursor [expr {$cursor + $x1 - $x0 + [dict get $tile_gap [dict get $tile kind]]}]
        set height [expr {max($height, $y1 - $y0)}]
    }
    set right [expr {$cursor - [dict get $tile_gap [dict get [lindex $list end] kind]] + $ring_margin}]
    set inner [list $ring_width [expr {-$ring_margin}] $right [expr {$height + $ring_margin}]]
    set pins {}
    foreach tile $list origin $origins {
        lappend pins {*}[tile_pins $tile {*}$origin]
    }
    set up [list $rail]
    set down {}
    foreach pin $pins {
        lassign $pin net x y side
        if {$side eq "up" && $net ni $up} {lappend up $net}
        if {$side eq "down" && $net ni $down} {lappend down $net}
    }
    set up [lsort -command side_order $up]
    set down [lsort -command side_order $down]
    set names {}
    foreach tile $list {lappend names [string map {XOTA/ ""} [dict get $tile device]]}
    puts "row ($kind): $names"
    return [dict create kind $kind rail $rail tiles $list origins $origins inner $inner \
        pins $pins up $up down $down]
}
set placed {}
foreach row $rows {lappend placed [plan_row $row]}

set trim_rows [dict create]
dict for {side kinds} $trim_tiles {
    dict for {kind tiles} $kinds {dict lappend trim_rows $side [plan_row [list $kind $tiles]]}
}

# Nets that need a vertical trunk: ports, array nets and nets of more than one channel
set uses [dict create]
foreach row $placed {
    foreach net [concat [dict get $row up] [dict get $row down]] {dict incr uses $net}
}
set array_nets {VSS VCM}
foreach group $groups {
    lassign $group name count top bottom
    foreach {side other} {P N N P} {
        foreach net [list $top $bottom] {
            set net [string map [list "{s}" $side "{o}" $other] $net]
            if {$net ni $array_nets} {lappend array_nets $net}
        }
    }
}
# Trunk order from the left: rails, nets of the devices alone, then the array nets, with the
# nets of side P and side N in groups apart and the summing nodes away from the outputs
proc trunk_rank {net} {
    set tail [string index [lindex [split $net /] end] end]
    set side [expr {$tail in {P p} ? 0 : ($tail in {N n} ? 2 : 1)}]
    set role [expr {[string match -nocase TOP* $net] ? 0 : ([string match -nocase OUT* $net] ? 2 : 1)}]
    return [expr {$side * 3 + $role}]
}
set device_nets {}
foreach net $ports {
    if {$net ni {VSS VDD} && $net ni $array_nets && $net ni $trim_gates} {lappend device_nets $net}
}
dict for {net count} $uses {
    if {$count > 1 && $net ni $device_nets && $net ni {VSS VDD} && $net ni $array_nets} {lappend device_nets $net}
}
set trunk_nets {VSS VDD}
foreach net [lsort -command {apply {{a b} {expr {[trunk_rank $a] - [trunk_rank $b]}}}} $device_nets] {
    lappend trunk_nets $net
}

# Array trunks of one side outward from VCM: the summing node, a VSS shield, the trim node,
# then the level shift node and the output. The trim node must not run beside the summing node,
# where it would add to the attenuation capacitor, nor beside VCM or an output. The trim bits get
# trunks of their own on the far side of the array, because a trim bit crossing a summing node
# trunk reaches the gain directly, about 60 times stronger than through the attenuation
# capacitor.
set quiet_nets {}
set bit_nets {}
set shields [dict create]
proc side_trunks {side} {
    global groups quiet_nets bit_nets shields
    set other [expr {$side eq "P" ? "N" : "P"}]
    set map [list "{s}" $side "{o}" $other]
    set summing {}
    set output {}
    set node {}
    foreach group $groups {
        lassign $group name count top bottom
        set top [string map $map $top]
        set bottom [string map $map $bottom]
        if {[string match TOP* $top]} {lassign [list $top $bottom] summing output}
        if {$bottom eq "VCM"} {set node $top}
    }
    set bits {}
    set rest {}
    foreach group $groups {
        lassign $group name count top bottom
        set top [string map $map $top]
        set bottom [string map $map $bottom]
        foreach net [list $top $bottom] {
            if {![string match *$side $net] || $net in [list $summing $output $node]} continue
            if {$top eq $node} {
                lappend bits [list $net $count]
            } elseif {$net ni $rest} {
                lappend rest $net
            }
        }
    }
    foreach bit [lsort -integer -index 1 $bits] {lappend bit_nets [lindex $bit 0]}
    lappend quiet_nets $summing $node
    dict set shields shield$side [list $summing $node]
    return [list $summing shield$side $node {*}$rest $output]
}
lappend trunk_nets {*}[lreverse [side_trunks N]] VCM {*}[side_trunks P]

# Elsewhere a wider space between trunks does the same as a shield for less load. The summing
# node and trim node trunks keep the side halo of the extraction (8 um) clear towards every
# trunk but VCM. Beside the summing node any signal acts on the gain like a unit capacitor.
# Between the summing node and the trim node a space alone is not enough, because two long
# trunks still couple well beyond the halo, where the extraction no longer sees it.
set quiet_gap 8.5
set trunk_x [dict create]
set trunk_w [dict create]
set cursor 0.0
set previous {}
foreach net $trunk_nets {
    set width [expr {$net in {VSS VDD} ? 2.0 : 0.6}]
    set gap 1.0
    foreach {a b} [list $previous $net $net $previous] {
        if {$a in $quiet_nets && $b ne "VCM"} {set gap $quiet_gap}
    }
    set cursor [expr {$cursor + $gap}]
    dict set trunk_x $net [expr {$cursor + $width / 2.0}]
    dict set trunk_w $net $width
    set cursor [expr {$cursor + $width}]
    set previous $net
}
set body_x [expr {$cursor + 2.0}]
puts "[llength $trunk_nets] trunks, devices from x = $body_x um"

# Unit array extent across, about its centre column
set columns 34
set pitch_x 2.84
set pitch_y 3.48
set cap_half 1.0
set contact_half 0.805
set plate_margin 0.14
set end_gap 3.98
set run_half [expr {($columns - 1) / 2.0 * $pitch_x}]
set xlim [expr {$run_half + $end_gap + $cap_half + $plate_margin}]
set frame_x [expr {$xlim + 0.5}]
set array_x [expr {$body_x + 3.0 + $frame_x}]

# Right of the array: short trim bit trunks, side N nearest, so that no bottom plate exit of one
# side crosses a trunk of the other, then the trim switches and their other trunks. A trim bit
# net is kept to a few um, because a set bit hangs all of its wiring on the output and every
# bit then weighs about the same amount more.
set cursor [expr {$array_x + $frame_x + 1.5}]
foreach net [lsort -command {apply {{a b} {expr {[trunk_rank $b] - [trunk_rank $a]}}}} $bit_nets] {
    dict set trunk_x $net [expr {$cursor + 0.3}]
    dict set trunk_w $net 0.6
    lappend trunk_nets $net
    set cursor [expr {$cursor + 2.6}]
}
set trim_x [expr {$cursor + 1.0}]
set width 0.0
dict for {side rows} $trim_rows {
    foreach row $rows {set width [expr {max($width, [lindex [dict get $row inner] 2])}]}
}
set cursor [expr {$trim_x + $width + $ring_width + 3.0}]
puts "trim switches from x = $trim_x um"

# Local trunks of the shared nets, joined below the array to their own trunks on the left
set local_nets {VSS OUTN VCM OUTP VDD}
set local_x [dict create]
foreach net $local_nets {
    set width [expr {$net in {VSS VDD} ? 1.0 : 0.6}]
    set cursor [expr {$cursor + 1.0}]
    dict set local_x $net [expr {$cursor + $width / 2.0}]
    dict set trunk_w "local $net" $width
    set cursor [expr {$cursor + $width}]
}
foreach net $trim_gates {
    set cursor [expr {$cursor + 1.0}]
    dict set trunk_x $net [expr {$cursor + 0.3}]
    dict set trunk_w $net 0.6
    lappend trunk_nets $net
    set cursor [expr {$cursor + 0.6}]
}

# Drawing of the device rows

set spans [dict create]
proc reach {net y} {
    global spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

set labelled {}
proc name_net {net layer x0 y0 x1 y1} {
    global labelled ports
    if {$net in $labelled || [string first "/" $net] >= 0} return
    lappend labelled $net
    tag $layer $x0 $y0 $x1 $y1 $net [expr {$net in $ports}]
}

proc ring {kind x0 y0 x1 y1} {
    global ring_width
    set half [expr {$ring_width / 2.0}]
    set cx0 [expr {$x0 - $half}]
    set cy0 [expr {$y0 - $half}]
    set cx1 [expr {$x1 + $half}]
    set cy1 [expr {$y1 + $half}]
    set tap [expr {$kind eq "p" ? "ntap" : "ptap"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    foreach {layer h} [list $tap $half $contact 0.085 li 0.165 mcon 0.085 m1 0.145] {
        rect $layer [expr {$cx0 - $h}] [expr {$cy0 - $h}] [expr {$cx0 + $h}] [expr {$cy1 + $h}]
        rect $layer [expr {$cx1 - $h}] [expr {$cy0 - $h}] [expr {$cx1 + $h}] [expr {$cy1 + $h}]
        rect $layer [expr {$cx0 - $h}] [expr {$cy0 - $h}] [expr {$cx1 + $h}] [expr {$cy0 + $h}]
        rect $layer [expr {$cx0 - $h}] [expr {$cy1 - $h}] [expr {$cx1 + $h}] [expr {$cy1 + $h}]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$cx0 - $half - 0.4}] [expr {$cy0 - $half - 0.4}] \
            [expr {$cx1 + $half + 0.4}] [expr {$cy1 + $half + 0.4}]
    }
}

# Contacts from a placed tile up to metal2 at its pins
proc tile_contacts {tile ox oy} {
    set cell [dict get $tile cell]
    switch [dict get $tile kind] {
        mos {
            foreach terminal {drain source} {
                lassign [dict get $cell $terminal] x y0 y1
                set x [expr {$ox + $x}]
                rect m1 [expr {$x - 0.13}] [expr {$oy + $y0}] [expr {$x + 0.13}] [expr {$oy + $y1}]
                rect via1 [expr {$x - 0.13}] [expr {$oy + $y0 + 0.03}] [expr {$x + 0.13}] [expr {$oy + $y1 - 0.03}]
            }
            lassign [dict get $cell gate] x0 y0 x1 y1
            set x [expr {$ox + ($x0 + $x1) / 2.0}]
            rect m1 [expr {$x - 0.16}] [expr {$oy + $y0 - 0.27}] [expr {$x + 0.16}] [expr {$oy + $y1}]
            rect via1 [expr {$x - 0.13}] [expr {$oy + $y0 - 0.24}] [expr {$x + 0.13}] [expr {$oy + $y0 + 0.02}]
        }
        res {
            foreach head [dict get $cell heads] {
                lassign $head x0 y0 x1 y1
                set x [expr {$ox + ($x0 + $x1) / 2.0}]
                set y [expr {$oy + ($y0 + $y1) / 2.0}]
                rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
        mim {
            lassign [dict get $cell top] x0 y0 x1 y1
            lassign [dict get $cell plate] px0 py0 px1 py1
            set x [expr {$ox + ($x0 + $x1) / 2.0}]
            rect m4 [expr {$x - 0.3}] [expr {$oy + $y1 - 0.1}] [expr {$x + 0.3}] [expr {$oy + $py1 + 1.8}]
            stack24 $x [expr {$oy + $py1 + 1.5}]
            lassign [dict get $cell bottom] x0 y0 x1 y1
            set x [expr {$ox + ($x0 + $x1) / 2.0}]
            rect via2 [expr {$x - 0.2}] [expr {$oy + $y0 + 0.2}] [expr {$x + 0.2}] [expr {$oy + $y0 + 0.6}]
        }
    }
}

# Metal1 to metal2 at a point of a tap ring
proc ring_via {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tracks of one channel; trunk nets run to their trunk on either side
proc channel {nets pins side first_y rail} {
    global track_pitch trunk_x
    set y $first_y
    set step [expr {$side eq "up" ? $track_pitch : -$track_pitch}]
    set far {}
    foreach pin $pins {
        if {[lindex $pin 3] eq $side} {lappend far [lindex $pin 1]}
    }
    set far [expr {[tcl::mathfunc::max {*}$far] + 0.3}]
    foreach net $nets {
        # Shield on the rail over the whole channel
        if {$net eq "shield"} {
            set tx [dict get $trunk_x $rail]
            rect via3 [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}]
            set end [expr {$tx > $far ? $tx + 0.35 : $tx - 0.35}]
            rect m3 $end [expr {$y - 0.23}] $far [expr {$y + 0.23}]
            reach $rail $y
            set y [expr {$y + $step}]
            continue
        }
        set xs {}
        foreach pin $pins {
            lassign $pin pin_net x start pin_side
            if {$pin_net ne $net || $pin_side ne $side} continue
            lappend xs $x
            set end [expr {$side eq "up" ? $y + 0.3 : $y - 0.3}]
            rect m2 [expr {$x - 0.14}] $start [expr {$x + 0.14}] $end
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - 0.3}]
        set right [expr {[lindex $xs end] + 0.3}]
        if {[dict exists $trunk_x $net]} {
            set tx [dict get $trunk_x $net]
            if {$tx > $right} {
                set right [expr {$tx + 0.35}]
            } else {
                set left [expr {$tx - 0.35}]
            }
            rect via3 [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}]
            reach $net $y
        }
        if {[llength $xs] > 1 || [dict exists $trunk_x $net]} {
            rect m3 $left [expr {$y - 0.23}] $right [expr {$y + 0.23}]
            name_net $net m3 [expr {$right - 0.3}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        }
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

# Draw one planned row with its lower channel from y_base, and return the next free y
proc draw_row {row body_x y_base} {
    global ring_width track_pitch
    lassign [dict get $row inner] ix0 iy0 ix1 iy1
    set down [shielded [dict get $row down]]
    set up [shielded [dict get $row up]]
    set ring_bottom [expr {$iy0 - $ring_width}]
    set ring_top [expr {$iy1 + $ring_width}]
    set local_bottom [expr {$ring_bottom - 0.8 - max(0, [llength $down] - 1) * $track_pitch - 0.5}]
    set dx $body_x
    set dy [expr {$y_base - $local_bottom}]

    # Place the tiles
    set pins {}
    foreach tile [dict get $row tiles] origin [dict get $row origins] {
        lassign $origin ox oy
        set ox [expr {$ox + $dx}]
        set oy [expr {$oy + $dy}]
        getcell [dict get $tile cell name] child 0 0 parent [i $ox] [i $oy]
        tile_contacts $tile $ox $oy
        lappend pins {*}[tile_pins $tile $ox $oy]
    }

    # Guard ring, tied by a stub from its top left corner
    set kind [dict get $row kind]
    ring $kind [expr {$ix0 + $dx}] [expr {$iy0 + $dy}] [expr {$ix1 + $dx}] [expr {$iy1 + $dy}]
    set x [expr {$ix0 + $dx - $ring_width / 2.0}]
    set y [expr {$iy1 + $dy + $ring_width / 2.0}]
    ring_via $x $y
    lappend pins [list [dict get $row rail] $x [expr {$y - 0.2}] up]

    # Channels above and below
    set top [channel $up $pins up [expr {$ring_top + $dy + 0.8}] [dict get $row rail]]
    channel $down $pins down [expr {$ring_bottom + $dy - 0.8}] [dict get $row rail]
    return [expr {$top + 0.5 + 1.5}]
}

set y_base 0.0
foreach row $placed {set y_base [draw_row $row $body_x $y_base]}
puts "device rows end at y = $y_base um"

# Unit array
# Side P fills the upper half and side N mirrors it below the seam. Within a half, each group
# is split into two halves at equal distances above and below the centre row of that half, so
# all centroids of a side coincide; a group of one unit sits in the centre row. Rows of one
# top plate net form contiguous bands: the T rows in the middle, then feedback, then level shift,
# with dummy rows between bands where a P net must stay clear of another.

# Draw one MIM unit centred at x y with its metal4 top contact
proc mim_unit {x y} {
    global cap_half contact_half
    rect mimcap [expr {$x - $cap_half}] [expr {$y - $cap_half}] [expr {$x + $cap_half}] [expr {$y + $cap_half}]
    rect mimcc [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m4 [expr {$x - $contact_half}] [expr {$y - $contact_half}] [expr {$x + $contact_half}] [expr {$y + $contact_half}]
}

# Tie a dummy's top plate to its own bottom plate through a via beside it
proc dummy_unit {x y direction} {
    global cap_half contact_half
    mim_unit $x $y
    set vx [expr {$x + $direction * ($cap_half + 0.42)}]
    rect via3 [expr {$vx - 0.16}] [expr {$y - 0.16}] [expr {$vx + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x + $direction * $contact_half}] [expr {$y - 0.23}] [expr {$vx + $direction * 0.23}] [expr {$y + 0.23}]
}

# Sort the groups into bands
set centre {}
set shunt {}
set opposite {}
set trims {}
set attenuation {}
set feedback {}
set level_shift {}
foreach group $groups {
    lassign $group name count top bottom
    if {$count == 1} {
        lappend centre $group
    } elseif {$top eq "TOP{s}"} {
        lappend feedback $group
    } elseif {$top eq "OUT{s}"} {
        lappend level_shift $group
    } elseif {$bottom eq "VCM"} {
        lappend shunt $group
    } elseif {$bottom eq "OUT{o}"} {
        lappend opposite $group
    } elseif {$bottom eq "TOP{s}"} {
        lappend attenuation $group
    } else {
        set trims [linsert $trims 0 $group]
    }
}
if {[llength $centre] > 1} {error "more than one group of a single unit"}

# Rows of one half of a group, each entry: top, bottom, units, band
proc group_rows {group half} {
    global columns
    lassign $group name count top bottom
    set units [expr {$half eq "upper" ? ($count + 1) / 2 : $count / 2}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [list $top $bottom [expr {$units / $rows + ($r < $units % $rows)}] $top $name]
    }
    return $result
}

# One half-side from the centre row outward: T band (trims, then the opposite units inside the
# shunt, then attenuation), a dummy row, feedback, a dummy row, level shift. The attenuation row
# must border a shunt row, because a trim bit slab beside its summing node slab would act on the
# gain directly and no longer through the attenuation capacitor.
proc outward {half} {
    global shunt opposite trims attenuation feedback level_shift
    set rows {}
    foreach group $trims {lappend rows {*}[group_rows $group $half]}
    set shunt_rows {}
    foreach group $shunt {lappend shunt_rows {*}[group_rows $group $half]}
    set split [expr {[llength $shunt_rows] / 2}]
    lappend rows {*}[lrange $shunt_rows 0 [expr {$split - 1}]]
    foreach group $opposite {lappend rows {*}[group_rows $group $half]}
    lappend rows {*}[lrange $shunt_rows $split end]
    foreach group $attenuation {lappend rows {*}[group_rows $group $half]}
    lappend rows dummy
    foreach group $feedback {lappend rows {*}[group_rows $group $half]}
    lappend rows dummy
    foreach group $level_shift {lappend rows {*}[group_rows $group $half]}
    return $rows
}

set half_rows [lreverse [outward lower]]
if {[llength $centre]} {
    lassign [lindex $centre 0] name count top bottom
    lappend half_rows [list $top $bottom 1 $top $name]
}
lappend half_rows {*}[outward upper]

# Whole array from the bottom: edge dummies, side N mirrored, seam dummies, side P, edge dummies
proc sided {entry side} {
    if {$entry eq "dummy"} {return dummy}
    set other [expr {$side eq "P" ? "N" : "P"}]
    set result {}
    foreach value $entry {lappend result [string map [list "{s}" $side "{o}" $other] $value]}
    return $result
}
set array_rows [list dummy]
foreach entry [lreverse $half_rows] {lappend array_rows [sided $entry N]}
lappend array_rows dummy
foreach entry $half_rows {lappend array_rows [sided $entry P]}
lappend array_rows dummy
set seam [expr {[llength $half_rows] + 1}]
puts "unit array: [llength $array_rows] rows of up to $columns units"

# Array extent, local: x about the centre column, y about the seam row
set join_y [expr {$y_base + 0.8}]
set array_y [expr {$join_y + [llength $local_nets] * $track_pitch + 2.2 + $seam * $pitch_y + $cap_half + $plate_margin + 0.5}]
proc row_y {row} {
    global array_y seam pitch_y
    return [expr {$array_y + ($row - $seam) * $pitch_y}]
}
set exit_x [expr {$array_x - $frame_x - 1.5}]

# Metal4 at x y down to metal2, which runs to its trunk
proc exit_m4 {net x y} {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    exit_m2 $net $x $y
}
proc exit_m2 {net x y} {
    global trunk_x
    set tx [dict get $trunk_x $net]
    set overhang [expr {$tx > $x ? 0.3 : -0.3}]
    rect m2 [expr {$tx + $overhang}] [expr {$y - 0.2}] [expr {$x - $overhang * 2.0 / 3.0}] [expr {$y + 0.2}]
    stack24 $tx $y
    reach $net $y
}

# Units, slabs, dummies and bottom plate exits, row by row
set bands {}
set band_count 0
for {set row 0} {$row < [llength $array_rows]} {incr row} {
    set entry [lindex $array_rows $row]
    set y [row_y $row]
    set x0 [expr {$array_x - $xlim}]
    set x1 [expr {$array_x + $xlim}]
    if {$entry eq "dummy"} {
        rect m3 [expr {$x0 - 0.5}] [expr {$y - $cap_half - $plate_margin}] [expr {$x1 + 0.5}] [expr {$y + $cap_half + $plate_margin}]
        set k [expr {int(floor(($xlim - $cap_half - $plate_margin) / $pitch_x))}]
        for {set c [expr {-$k}]} {$c <= $k} {incr c} {
            dummy_unit [expr {$array_x + $c * $pitch_x}] $y [expr {$c < 0 ? -1 : 1}]
        }
        continue
    }
    lassign $entry top bottom units band name
    set first [expr {$array_x - ($units - 1) / 2.0 * $pitch_x}]
    set last [expr {$array_x + ($units - 1) / 2.0 * $pitch_x}]
    for {set c 0} {$c < $units} {incr c} {mim_unit [expr {$first + $c * $pitch_x}] $y}
    set slab0 [expr {$first - $cap_half - $plate_margin - 0.5}]
    set slab1 [expr {$last + $cap_half + $plate_margin + 0.5}]
    rect m3 $slab0 [expr {$y - $cap_half - $plate_margin}] $slab1 [expr {$y + $cap_half + $plate_margin}]
    if {$units > 1} {rect m4 $first [expr {$y - 0.2}] $last [expr {$y + 0.2}]}

    # Dummies at both ends on their own grounded plates, which reach the frame
    foreach direction {-1 1} start [list $first $last] edge [list $x0 $x1] {
        set x [expr {$start + $direction * $end_gap}]
        set inner {}
        while {abs($x - $array_x) + $cap_half + $plate_margin <= $xlim + 1e-6} {
            dummy_unit $x $y $direction
            if {$inner eq ""} {set inner $x}
            set x [expr {$x + $direction * $pitch_x}]
        }
        if {$inner ne ""} {
            set near [expr {$inner - $direction * ($cap_half + $plate_margin)}]
            rect m3 $near [expr {$y - $cap_half - $plate_margin}] [expr {$edge + $direction * 0.5}] [expr {$y + $cap_half + $plate_margin}]
        }
    }

    # Bottom plate exit on metal2 under the dummies, towards its trunk
    set vx [expr {$first - $cap_half - 0.39}]
    if {[dict get $trunk_x $bottom] > $array_x} {set vx [expr {$last + $cap_half + 0.39}]}
    rect via2 [expr {$vx - 0.14}] [expr {$y - 0.14}] [expr {$vx + 0.14}] [expr {$y + 0.14}]
    exit_m2 $bottom $vx $y

    set previous [lindex $array_rows [expr {$row - 1}]]
    if {$previous eq "dummy" || [lindex $previous 0] ne $top} {incr band_count}
    dict lappend bands "$top [expr {$row < $seam ? "N" : "P"}] $band_count" [list $row $y $first]
}

# Top plates: a strap along each row, a jumper at the centre column through a band's rows,
# and one exit on metal4 in the gap on the seam side of the band's row nearest the seam
dict for {key members} $bands {
    set net [lindex $key 0]
    set ys {}
    foreach member $members {lappend ys [lindex $member 1]}
    set ys [lsort -real $ys]
    if {[llength $ys] > 1} {
        rect m4 [expr {$array_x - 0.2}] [lindex $ys 0] [expr {$array_x + 0.2}] [lindex $ys end]
    }
    set side [lindex $key 1]
    set member [lindex [lsort -real -index 1 $members] [expr {$side eq "P" ? 0 : "end"}]]
    lassign $member row y first
    if {[llength $ys] > 1} {set first $array_x}
    set gap [expr {$y + ($side eq "P" ? -0.5 : 0.5) * $pitch_y}]
    rect m4 [expr {$first - 0.2}] [expr {min($y, $gap) - 0.2}] [expr {$first + 0.2}] [expr {max($y, $gap) + 0.2}]
    rect m4 [expr {$exit_x - 0.3}] [expr {$gap - 0.2}] [expr {$first + 0.2}] [expr {$gap + 0.2}]
    exit_m4 $net $exit_x $gap
}

# Trim switch rows
# The n row sits just below a side's trim bit rows and the p row just above, with their upper
# channels clear of the bit rows. A trim bit track must not pass another bit's exit pad on its
# way to its trunk. Their channels use local trunks of the shared nets, whose spans are kept
# apart from those of the left trunks.

# Heights above the row's base of its first and last upper track
proc upper_tracks {row} {
    global ring_width track_pitch
    lassign [dict get $row inner] ix0 iy0 ix1 iy1
    set down [llength [shielded [dict get $row down]]]
    set up [llength [shielded [dict get $row up]]]
    set bottom [expr {$iy0 - $ring_width - 0.8 - max(0, $down - 1) * $track_pitch - 0.5}]
    set first [expr {$iy1 + $ring_width + 0.8 - $bottom}]
    return [list $first [expr {$first + ($up - 1) * $track_pitch}]]
}

set left_x [dict create]
set left_spans [dict create]
foreach net $local_nets {
    dict set left_x $net [dict get $trunk_x $net]
    dict set trunk_x $net [dict get $local_x $net]
    if {[dict exists $spans $net]} {
        dict set left_spans $net [dict get $spans $net]
        dict unset spans $net
    }
}
foreach side {P N} {
    set ys {}
    for {set row 0} {$row < [llength $array_rows]} {incr row} {
        set entry [lindex $array_rows $row]
        if {$entry ne "dummy" && [lindex $entry 1] in $bit_nets && [string match *$side [lindex $entry 1]]} {
            lappend ys [row_y $row]
        }
    }
    set clear [expr {$cap_half + $plate_margin + 0.5}]
    lassign [dict get $trim_rows $side] lower upper
    draw_row $lower $trim_x [expr {[tcl::mathfunc::min {*}$ys] - $clear - [lindex [upper_tracks $lower] 1]}]
    draw_row $upper $trim_x [expr {[tcl::mathfunc::max {*}$ys] + $clear - [lindex [upper_tracks $upper] 0]}]
}
set local_spans [dict create]
foreach net $local_nets {
    dict set trunk_x $net [dict get $left_x $net]
    dict set local_spans $net [dict get $spans $net]
    dict unset spans $net
    if {[dict exists $left_spans $net]} {dict set spans $net [dict get $left_spans $net]}
}

# Joins below the array from the left trunks to the local ones
set y $join_y
foreach net $local_nets {
    if {$net eq "VSS"} continue
    set x0 [dict get $left_x $net]
    set x1 [dict get $local_x $net]
    rect m3 [expr {$x0 - 0.35}] [expr {$y - 0.23}] [expr {$x1 + 0.35}] [expr {$y + 0.23}]
    foreach x [list $x0 $x1] {
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    reach $net $y
    lassign [dict get $local_spans $net] low high
    dict set local_spans $net [list [expr {min($low, $y)}] $high]
    set y [expr {$y + $track_pitch}]
}

set fx0 [expr {$array_x - $frame_x}]
set fx1 [expr {$array_x + $frame_x}]
set fy0 [expr {[row_y 0] - $cap_half - $plate_margin - 0.5}]
set fy1 [expr {[row_y [expr {[llength $array_rows] - 1}]] + $cap_half + $plate_margin + 0.5}]
foreach {x0 y0 x1 y1} [list $fx0 $fy0 $fx0 $fy1 $fx1 $fy0 $fx1 $fy1 $fx0 $fy0 $fx1 $fy0 $fx0 $fy1 $fx1 $fy1] {
    rect m3 [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
}
ring n [expr {$fx0 + 0.25}] [expr {$fy0 + 0.25}] [expr {$fx1 - 0.25}] [expr {$fy1 - 0.25}]
for {set x [expr {$fx0 + 2.0}]} {$x < $fx1 - 1.0} {set x [expr {$x + 8.0}]} {
    foreach y [list $fy0 $fy1] {
        ring_via $x $y
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}
set tx [dict get $trunk_x VSS]
rect m3 [expr {$tx - 0.5}] [expr {$fy0 - 0.5}] $fx0 [expr {$fy0 + 0.5}]
rect via3 [expr {$tx - 0.6}] [expr {$fy0 - 0.3}] [expr {$tx + 0.6}] [expr {$fy0 + 0.3}]
reach VSS $fy0

# Local VSS trunk tied to the frame
set tx [dict get $local_x VSS]
rect m3 $fx1 [expr {$fy0 - 0.5}] [expr {$tx + 0.5}] [expr {$fy0 + 0.5}]
rect via3 [expr {$tx - 0.3}] [expr {$fy0 - 0.3}] [expr {$tx + 0.3}] [expr {$fy0 + 0.3}]
lassign [dict get $local_spans VSS] low high
dict set local_spans VSS [list [expr {min($low, $fy0)}] $high]

# Shield trunks over the whole run of the two trunks they part, tied to the frame strap
dict for {shield guarded} $shields {
    set low $fy0
    set high $fy0
    foreach net $guarded {
        lassign [dict get $spans $net] bottom top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    dict set spans $shield [list $low $high]
    set x [dict get $trunk_x $shield]
    rect via3 [expr {$x - 0.2}] [expr {$fy0 - 0.2}] [expr {$x + 0.2}] [expr {$fy0 + 0.2}]
}

# Trunks, labelled with their nets
set y_top 0.0
foreach net $trunk_nets {
    if {![dict exists $spans $net]} {
        puts "no connection to $net"
        continue
    }
    lassign [dict get $spans $net] low high
    set y_top [expr {max($y_top, $high + 0.8)}]
    if {$net eq "VSS"} {set low -2.0}
    set x [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_w $net] / 2.0}]
    rect m4 [expr {$x - $half}] [expr {$low - 0.8}] [expr {$x + $half}] [expr {$high + 0.8}]
    if {[dict exists $shields $net]} continue
    name_net $net m4 [expr {$x - $half}] [expr {$low - 0.8}] [expr {$x + $half}] [expr {$low - 0.2}]
}

# Local trunks
dict for {net span} $local_spans {
    lassign $span low high
    set x [dict get $local_x $net]
    set half [expr {[dict get $trunk_w "local $net"] / 2.0}]
    rect m4 [expr {$x - $half}] [expr {$low - 0.8}] [expr {$x + $half}] [expr {$high + 0.8}]
}

# Write the layout
select top cell
puts "mdac_core: [expr {[u [lindex [box values] 2]] - [u [lindex [box values] 0]]}] x [expr {[u [lindex [box values] 3]] - [u [lindex [box values] 1]]}] um"
save mdac_core
gds write mdac_core.gds
puts "wrote [file join $out mdac_core.gds]"
quit -noprompt
