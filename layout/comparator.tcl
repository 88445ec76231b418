set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build

# PRIMITIVES

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Via1 with its metal pads, stretched vertically to meet the one-sided enclosure rule
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal3 is stretched to its minimum area, since a via3 pad alone falls short
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y0 y1 {width 0.26}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc hwire {layer y x0 x1 {width 0.33}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

# BAND GEOMETRY
# Every block of ours is one band: a channel of metal3 tracks under the NMOS row, the NMOS
# row on a VSS tap, a gate channel, the PMOS row under a VDD tap and a channel above it.
# Metal2 stubs drop from each terminal to its track, and metal2 links join a net's
# tracks across channels in the gaps between devices.

set band(pitch) 1.4
set band(track) 0.7
set band(tracks) 6
set band(channel,n) 0.6
set band(vss) 4.9
set band(nrow) 6.25
set band(channel,g) 7.7
set band(prow) 13.0
set band(vdd) 14.7
set band(channel,p) 15.6

# Device offsets from the generator's origin, for one finger at L = 0.15 with the gate
# contact toward the gate channel
set band(sd_x) 0.22
set band(ndiff_y) -0.155
set band(pdiff_y) 0.18

proc column_x {column} {
    global band
    return [expr {$band(pitch) * ($column + 0.5)}]
}

proc gap_x {column} {
    global band
    return [expr {$band(pitch) * ($column + 1)}]
}

proc track_y {channel track} {
    global band
    return [expr {$band(channel,$channel) + $band(track) * $track}]
}

# DEVICES

# One cell a device size, drawn by the kit's generator at its origin and placed by instance
proc fet_cell {type w gate_side} {
    global block
    set cell [string map {. p} "comparator_${type}_w${w}"]
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    set parent $block(cell)
    load $cell -silent
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l 0.15
    dict set params nf 1
    dict set params guard 0
    if {$gate_side eq "top"} {
        dict set params topc 1
        dict set params botc 0
    } else {
        dict set params topc 0
        dict set params botc 1
    }
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $params
    load $parent -silent
    return $cell
}

proc draw_fet {type x y w gate_side} {
    set cell [fet_cell $type $w $gate_side]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc band_begin {cell columns} {
    global band block
    load $cell -silent
    array unset block
    set block(cell) $cell
    set block(width) [expr {$columns * $band(pitch)}]
    set block(nets) {}
}

proc add_point {channel net x} {
    global block
    lappend block(points,$channel,$net) $x
    if {$net ni $block(nets)} {
        lappend block(nets) $net
    }
}

# A device is one finger: left strip, gate, right strip
proc nmos {column w left gate right} {
    global band block
    set x [column_x $column]
    set y $band(nrow)
    draw_fet nfet_01v8 $x $y $w top
    set diff_top [expr {$y + $band(ndiff_y) + $w / 2.0}]
    set diff_mid [expr {$y + $band(ndiff_y)}]
    set pad_bottom [expr {$diff_top + 0.16}]

    if {$left eq "VSS" && $gate eq "VSS" && $right eq "VSS"} {
        # Dummy: gate and both strips strapped to the rail
        rect metal1 [expr {$x - 0.335}] [expr {$diff_top - 0.2}] [expr {$x + 0.335}] [expr {$pad_bottom + 0.23}]
    } else {
        rect metal1 [expr {$x - 0.13}] $pad_bottom [expr {$x + 0.13}] [expr {$pad_bottom + 0.32}]
        via1 $x [expr {$pad_bottom + 0.16}]
        lappend block(stubs) [list g $gate $x [expr {$pad_bottom + 0.16}]]
    }

    foreach net [list $left $right] side {-1 1} {
        set sx [expr {$x + $side * $band(sd_x)}]
        if {$net eq "VSS"} {
            vwire metal1 $sx $band(vss) [expr {$diff_mid + 0.1}] 0.23
        } else {
            via1 $sx $diff_mid
            lappend block(stubs) [list n $net $sx $diff_mid]
        }
    }
    lappend block(ncolumns) $column $gate
}

proc pmos {column w left gate right} {
    global band block
    set x [column_x $column]
    set y $band(prow)
    draw_fet pfet_01v8 $x $y $w bottom
    set diff_bottom [expr {$y + $band(pdiff_y) - $w / 2.0}]
    set diff_mid [expr {$y + $band(pdiff_y)}]
    set pad_top [expr {$diff_bottom - 0.205}]

    rect metal1 [expr {$x - 0.13}] [expr {$pad_top - 0.32}] [expr {$x + 0.13}] $pad_top
    via1 $x [expr {$pad_top - 0.16}]
    lappend block(stubs) [list g $gate $x [expr {$pad_top - 0.16}]]

    foreach net [list $left $right] side {-1 1} {
        set sx [expr {$x + $side * $band(sd_x)}]
        if {$net eq "VDD"} {
            vwire metal1 $sx [expr {$diff_mid - 0.1}] $band(vdd) 0.23
        } else {
            via1 $sx $diff_mid
            lappend block(stubs) [list p $net $sx $diff_mid]
        }
    }
    lappend block(pcolumns) $column $gate
}

# A link joins the tracks of one net in every channel where it has one
proc link {net gap} {
    global block
    set x [gap_x $gap]
    lappend block(links) [list $net $x]
}

# A port runs the net's track in one channel out to the left or right edge
proc edge {channel net side} {
    global block
    if {$side eq "left"} {
        add_point $channel $net 0.0
    } else {
        add_point $channel $net $block(width)
    }
}

proc pin_track {channel net track} {
    global block
    set block(pinned,$channel,$net) $track
}

# TRACK ASSIGNMENT
# Nets in one channel share a track where their spans leave metal3 spacing between them.
# Pinned tracks go first, so that nets crossing a block edge meet their neighbour's track.
proc assign_tracks {channel} {
    global band block
    set spans {}
    foreach net $block(nets) {
        if {![info exists block(points,$channel,$net)]} continue
        set points $block(points,$channel,$net)
        set x0 [expr {max(0.0, [tcl::mathfunc::min {*}$points] - 0.2)}]
        set x1 [expr {min($block(width), [tcl::mathfunc::max {*}$points] + 0.2)}]
        set block(span,$channel,$net) [list $x0 $x1]
        if {[info exists block(pinned,$channel,$net)]} {
            lappend spans [list $net $x0 $x1 $block(pinned,$channel,$net)]
        } else {
            lappend spans [list $net $x0 $x1 -1]
        }
    }
    set pinned [lsearch -all -inline -not -exact -index 3 $spans -1]
    set free [lsort -real -index 1 [lsearch -all -inline -exact -index 3 $spans -1]]
    for {set track 0} {$track < $band(tracks)} {incr track} {
        set used($track) {}
    }
    foreach span [concat $pinned $free] {
        lassign $span net x0 x1 track
        set candidates [expr {$track >= 0 ? [list $track] : [lsort -integer [array names used]]}]
        set chosen -1
        foreach candidate $candidates {
            set clear 1
            foreach other $used($candidate) {
                lassign $other o0 o1
                if {$x0 < $o1 + 0.35 && $o0 < $x1 + 0.35} {
                    set clear 0
                }
            }
            if {$clear} {
                set chosen $candidate
                break
            }
        }
        if {$chosen < 0} {
            error "$block(cell): no free track for $net in channel $channel"
        }
        lappend used($chosen) [list $x0 $x1]
        set block(track,$channel,$net) $chosen
    }
}

# A gate stub of one row must not run into the other row's gate stub in the same column
proc check_gate_columns {} {
    global block
    if {![info exists block(pcolumns)]} return
    foreach {column net} $block(ncolumns) {
        set ngate($column) $net
    }
    foreach {column pnet} $block(pcolumns) {
        if {![info exists ngate($column)] || $ngate($column) eq $pnet} continue
        if {$ngate($column) eq "VSS"} continue
        if {$block(track,g,$ngate($column)) >= $block(track,g,$pnet)} {
            error "$block(cell): gate stubs of $ngate($column) and $pnet cross in column $column"
        }
    }
}

proc band_end {} {
    global band block

    # Channel points from stubs and links
    foreach stub $block(stubs) {
        lassign $stub channel net x
        add_point $channel $net $x
    }
    foreach item $block(links) {
        lassign $item net x
        foreach channel {n g p} {
            if {[info exists block(points,$channel,$net)]} {
                add_point $channel $net $x
            }
        }
    }
    foreach channel {n g p} {
        assign_tracks $channel
    }
    check_gate_columns

    # Stubs
    foreach stub $block(stubs) {
        lassign $stub channel net x y
        set ty [track_y $channel $block(track,$channel,$net)]
        vwire metal2 $x $y $ty
        via2 $x $ty
    }

    # Links
    foreach item $block(links) {
        lassign $item net x
        set ys {}
        foreach channel {n g p} {
            if {[info exists block(track,$channel,$net)]} {
                set ty [track_y $channel $block(track,$channel,$net)]
                lappend ys $ty
                via2 $x $ty
            }
        }
        vwire metal2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # Tracks
    foreach channel {n g p} {
        foreach net $block(nets) {
            if {![info exists block(track,$channel,$net)]} continue
            lassign $block(span,$channel,$net) x0 x1
            hwire metal3 [track_y $channel $block(track,$channel,$net)] $x0 $x1
        }
    }

    # Taps and rails
    set width $block(width)
    rect psubdiff 0.2 [expr {$band(vss) - 0.205}] [expr {$width - 0.2}] [expr {$band(vss) + 0.205}]
    rect psubdiffcont 0.32 [expr {$band(vss) - 0.085}] [expr {$width - 0.32}] [expr {$band(vss) + 0.085}]
    rect locali 0.2 [expr {$band(vss) - 0.165}] [expr {$width - 0.2}] [expr {$band(vss) + 0.165}]
    rect mcon 0.32 [expr {$band(vss) - 0.085}] [expr {$width - 0.32}] [expr {$band(vss) + 0.085}]
    rect metal1 0.0 [expr {$band(vss) - 0.24}] $width [expr {$band(vss) + 0.24}]
    if {[info exists block(pcolumns)]} {
        rect nwell 0.0 [expr {$band(prow) - 1.25}] $width [expr {$band(vdd) + 0.4}]
        rect nsubdiff 0.2 [expr {$band(vdd) - 0.205}] [expr {$width - 0.2}] [expr {$band(vdd) + 0.205}]
        rect nsubdiffcont 0.32 [expr {$band(vdd) - 0.085}] [expr {$width - 0.32}] [expr {$band(vdd) + 0.085}]
        rect locali 0.2 [expr {$band(vdd) - 0.165}] [expr {$width - 0.2}] [expr {$band(vdd) + 0.165}]
        rect mcon 0.32 [expr {$band(vdd) - 0.085}] [expr {$width - 0.32}] [expr {$band(vdd) + 0.085}]
        rect metal1 0.0 [expr {$band(vdd) - 0.24}] $width [expr {$band(vdd) + 0.24}]
    }
}

proc block_track {cell channel net} {
    global tracks
    return [track_y $channel $tracks($cell,$channel,$net)]
}

proc remember_tracks {} {
    global block tracks
    foreach key [array names block track,*] {
        lassign [split $key ,] - channel net
        set tracks($block(cell),$channel,$net) $block($key)
    }
}

# STRONGARM
# The input pair is split into W = 1 fingers in the order A A B B (tail) B B A A, so both
# sides share one centroid, and dummies flank the pair. The two halves mirror about the
# tail, and each side's nodes take the mirror-image gap for their links.
proc draw_comparator_strongarm {} {
    band_begin comparator_strongarm 16

    # NMOS row
    nmos 0 1 VSS VSS VSS
    nmos 1 1 OUTN OUTP xn
    nmos 2 1 VSS VSS VSS
    nmos 3 1 xn INP tail
    nmos 4 1 tail INP xn
    nmos 5 1 xp INN tail
    nmos 6 1 tail INN xp
    nmos 7 1 VSS LCLK tail
    nmos 8 1 tail LCLK VSS
    nmos 9 1 xp INN tail
    nmos 10 1 tail INN xp
    nmos 11 1 xn INP tail
    nmos 12 1 tail INP xn
    nmos 13 1 VSS VSS VSS
    nmos 14 1 xp OUTN OUTP
    nmos 15 1 VSS VSS VSS

    # PMOS row: reset devices outside, cross-coupled pair inside
    pmos 5 0.42 xn LCLK VDD
    pmos 6 0.42 OUTN LCLK VDD
    pmos 7 1 OUTN OUTP VDD
    pmos 8 1 VDD OUTN OUTP
    pmos 9 0.42 VDD LCLK OUTP
    pmos 10 0.42 VDD LCLK xp

    link xn 4
    link OUTN 6
    link OUTP 8
    link xp 10

    # Gate tracks from the bottom: input pair, clock, then the outputs, so that no NMOS gate
    # stub climbs past the PMOS gate stub of its column
    pin_track g INP 0
    pin_track g INN 1
    pin_track g LCLK 2
    pin_track g OUTP 3
    pin_track g OUTN 4
    edge g INP left
    edge g INN left
    edge g LCLK left
    edge g OUTP right
    edge g OUTN right
    band_end
    remember_tracks
}

# SR LATCH
# The set half mirrors the reset half, with the input inverters in the middle so that the
# StrongARM outputs see equal wiring.
proc draw_comparator_srlatch {} {
    band_begin comparator_srlatch 8

    # Set NAND, set buffers
    nmos 0 0.84 VSS QB mid_s
    pmos 0 0.84 VDD QB Q
    nmos 1 0.84 mid_s set_b2 Q
    pmos 1 0.84 Q set_b2 VDD
    nmos 2 0.42 set_b2 set_b1 VSS
    pmos 2 0.84 set_b2 set_b1 VDD
    nmos 3 0.42 set_b1 SB VSS
    pmos 3 0.84 set_b1 SB VDD

    # Reset buffers, reset NAND
    nmos 4 0.42 VSS RB reset_b1
    pmos 4 0.84 VDD RB reset_b1
    nmos 5 0.42 VSS reset_b1 reset_b2
    pmos 5 0.84 VDD reset_b1 reset_b2
    nmos 6 0.84 QB reset_b2 mid_r
    pmos 6 0.84 VDD reset_b2 QB
    nmos 7 0.84 mid_r Q VSS
    pmos 7 0.84 QB Q VDD

    link Q 0
    link set_b2 1
    link set_b1 2
    link reset_b1 4
    link reset_b2 5
    link QB 6

    pin_track g SB 4
    pin_track g RB 3
    pin_track g QB 5
    edge g SB left
    edge g RB left
    edge g QB right
    band_end
    remember_tracks
}

# OUTPUT BUFFER
proc draw_comparator_buffer {} {
    band_begin comparator_buffer 2
    nmos 0 0.84 VSS QB COMP
    pmos 0 1.68 VDD QB COMP
    link COMP 0
    pin_track g QB 5
    edge g QB left
    edge n COMP right
    band_end
    remember_tracks
}

# PREAMPLIFIER AND TRIM DAC HELPERS
# Coordinates in um

proc matched_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The generator's origin, the device centre, goes to x y. Devices of equal
# parameters share one generated cell.
proc matched_device {name type x y params {orient 0}} {
    global matched_cells
    set params [dict merge [sky130::${type}_defaults] $params]
    set key "$type $params"
    if {![info exists matched_cells($key)]} {
        box values 0 0 0 0
        set instance [magic::gencell_create $type sky130 $params]
        set matched_cells($key) [instance list celldef $instance]
        select cell $instance
        delete
        select clear
    }
    getcell $matched_cells($key) $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc matched_mcon {x y} {
    matched_rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    matched_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    matched_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Pads are long in x on metal2 and in y on metal1, unless along is "x"
# (both long in x) or "v" (both long in y).
proc matched_via1 {x y {along y}} {
    if {$along eq "x"} {
        matched_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        matched_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    if {$along eq "v"} {
        matched_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        matched_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    matched_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc matched_via2 {x y {along x}} {
    if {$along eq "y"} {
        matched_rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    } else {
        matched_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    }
    matched_rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    matched_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc matched_via3 {x y} {
    matched_rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    matched_rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    matched_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap ring with its outer psd edge on the given box. Contacts stop short of
# the corners so that no two contact arrays overlap.
proc matched_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        matched_rect psd $a $b $c $d
        matched_rect locali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        matched_rect metal1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
    }
    matched_rect psc [expr {$x1 + 0.6}] [expr {$y1 + 0.12}] [expr {$x2 - 0.6}] [expr {$y1 + 0.29}]
    matched_rect psc [expr {$x1 + 0.6}] [expr {$y2 - 0.29}] [expr {$x2 - 0.6}] [expr {$y2 - 0.12}]
    matched_rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.6}] [expr {$x1 + 0.29}] [expr {$y2 - 0.6}]
    matched_rect psc [expr {$x2 - 0.29}] [expr {$y1 + 0.6}] [expr {$x2 - 0.12}] [expr {$y2 - 0.6}]
    matched_rect mcon [expr {$x1 + 0.6}] [expr {$y1 + 0.12}] [expr {$x2 - 0.6}] [expr {$y1 + 0.29}]
    matched_rect mcon [expr {$x1 + 0.6}] [expr {$y2 - 0.29}] [expr {$x2 - 0.6}] [expr {$y2 - 0.12}]
    matched_rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.6}] [expr {$x1 + 0.29}] [expr {$y2 - 0.6}]
    matched_rect mcon [expr {$x2 - 0.29}] [expr {$y1 + 0.6}] [expr {$x2 - 0.12}] [expr {$y2 - 0.6}]
}

# Opens the cell, empty, so that a second call draws it afresh.
proc matched_cell {name} {
    load $name -silent
    select top cell
    select area
    delete
    select clear
}

proc matched_port {name index layer x1 y1 x2 y2} {
    matched_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    if {$name eq "VDD"} {
        port use power
        port class bidirectional
    } elseif {$name eq "VSS"} {
        port use ground
        port class bidirectional
    }
}

# PREAMPLIFIER
# Origin 0 0, size 18.9 x 25.0 um. Ports, all on metal2 except the rails:
#   INP      left edge, y 7.26 to 7.52
#   INN      left edge, y 4.58 to 4.84
#   NBIAS    left edge, y 2.345 to 2.605
#   SAMPLE   left edge, y 18.87 to 19.13
#   OUTN     right edge, y 6.52 to 6.78
#   OUTP     right edge, y 5.32 to 5.58
#   VDD      metal1 rail along the top, y 24.52 to 25.0
#   VSS      metal1 rail along the bottom, y 0 to 0.48
proc draw_comparator_preamp {} {
    set width 18.9
    set height 25.0
    set center 7.0
    set tail_a 1.7
    set tail_b 3.25
    set pair 6.05
    set ring_top 8.05
    set resistor_x 16.3
    set resistor_y 14.25
    set riser_p 13.3
    set riser_n 14.5
    set tail_riser 12.6

    matched_cell comparator_preamp

    # RAILS AND TAP RING
    matched_rect metal1 0 0 $width 0.48
    matched_rect metal1 0 [expr {$height - 0.48}] $width $height
    matched_ring 0.6 0.035 13.31 [expr {$ring_top + 0.205}]

    # TAIL
    # Two rows of eight fingers share their gate contacts along the NBIAS bar.
    set tail_params [dict create w 1 l 1 nf 8 guard 0]
    matched_device tail_a sky130_fd_pr__nfet_01v8 $center $tail_a $tail_params
    matched_device tail_b sky130_fd_pr__nfet_01v8 $center $tail_b $tail_params
    set bar_y [expr {$tail_a + 0.775}]
    matched_rect metal1 [expr {$center - 5.0}] [expr {$tail_a + 0.66}] [expr {$center + 5.0}] [expr {$tail_a + 0.89}]
    foreach {vss_y tail_y} [list [expr {$tail_a - 0.2}] [expr {$tail_a + 0.2}] \
                             [expr {$tail_b + 0.2}] [expr {$tail_b - 0.2}]] {
        for {set k 0} {$k <= 8} {incr k} {
            set x [expr {$center + ($k - 4) * 1.29}]
            if {$k % 2 == 0} {
                matched_via1 $x $vss_y
            } else {
                matched_via1 $x $tail_y
            }
        }
        matched_rect metal2 0.66 [expr {$vss_y - 0.13}] [expr {$center + 5.32}] [expr {$vss_y + 0.13}]
        matched_via1 0.805 $vss_y
        matched_rect metal2 [expr {$center - 4.0}] [expr {$tail_y - 0.13}] [expr {$tail_riser + 0.185}] [expr {$tail_y + 0.13}]
        matched_via2 $tail_riser $tail_y
    }
    matched_via1 [expr {$center - 4.515}] $bar_y
    matched_rect metal2 0 [expr {$bar_y - 0.13}] [expr {$center - 4.355}] [expr {$bar_y + 0.13}]

    # INPUT PAIR
    # ABBA on one diffusion: fingers 0, 1, 6 and 7 are INP, 2 to 5 are INN, so both
    # drains have two inner columns. INP gates are joined at the top, INN at the bottom.
    matched_device pair sky130_fd_pr__nfet_01v8_lvt $center $pair [dict create w 2.125 l 0.35 nf 8 guard 0]
    foreach side {-1 1} {
        set x [expr {$center + $side * 3.5}]
        matched_device [expr {$side < 0 ? "pair_dummy_left" : "pair_dummy_right"}] \
            sky130_fd_pr__nfet_01v8_lvt $x $pair [dict create w 2.125 l 0.35 nf 1 guard 0]
        matched_rect metal1 [expr {$x - 0.435}] [expr {$pair - 1.455}] [expr {$x + 0.435}] [expr {$pair + 1.455}]
    }
    matched_rect metal1 0.66 [expr {$pair - 0.15}] [expr {$center - 3.0}] [expr {$pair + 0.15}]
    matched_rect metal1 [expr {$center + 3.0}] [expr {$pair - 0.15}] 13.25 [expr {$pair + 0.15}]

    set outn_y [expr {$pair + 0.6}]
    set outp_y [expr {$pair - 0.6}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$center + ($k - 4) * 0.64}]
        switch $k {
            1 - 7 {matched_via1 $x $outn_y}
            3 - 5 {matched_via1 $x $outp_y}
            default {matched_via1 $x $pair}
        }
    }
    matched_rect metal2 [expr {$center - 2.72}] [expr {$pair - 0.13}] [expr {$tail_riser + 0.185}] [expr {$pair + 0.13}]
    matched_via2 $tail_riser $pair
    matched_rect metal3 [expr {$tail_riser - 0.165}] [expr {$tail_a + 0.035}] [expr {$tail_riser + 0.165}] [expr {$pair + 0.165}]

    set inp_y [expr {$pair + 1.34}]
    set inn_y [expr {$pair - 1.34}]
    foreach side {-1 1} {
        foreach first {0 6} {
            set x0 [expr {$center + ($first - 3.5) * 0.64}]
            matched_rect metal1 [expr {$x0 - 0.155}] [expr {$pair + $side * 1.21}] [expr {$x0 + 0.795}] [expr {$pair + $side * 1.47}]
        }
        matched_rect metal1 [expr {$center - 1.115}] [expr {$pair + $side * 1.21}] [expr {$center + 1.115}] [expr {$pair + $side * 1.47}]
    }
    matched_via1 [expr {$center - 1.92}] $inp_y x
    matched_via1 [expr {$center + 1.92}] $inp_y x
    matched_via1 $center $inn_y x
    set input_end [expr {$center + 2.08}]
    matched_rect metal2 0 [expr {$inp_y - 0.13}] $input_end [expr {$inp_y + 0.13}]
    matched_rect metal2 0 [expr {$inn_y - 0.13}] $input_end [expr {$inn_y + 0.13}]

    # LOADS
    # Four resistors side by side, the outer two dummies with both ends on the guard ring.
    # Extract before a full DRC or a GDS write in the same Magic session, because
    # either one makes a later extraction lose these resistors.
    matched_device loads sky130_fd_pr__res_high_po_0p35 $resistor_x $resistor_y \
        [dict create w 0.35 l 14.4 nx 4 guard 1]
    set ring_low [expr {$resistor_y - 9.845}]
    set ring_high [expr {$resistor_y + 9.845}]
    foreach offset {-1.245 1.245} {
        set x [expr {$resistor_x + $offset}]
        matched_rect metal1 [expr {$x - 0.125}] [expr {$resistor_y + 7.145}] [expr {$x + 0.125}] [expr {$ring_high + 0.1}]
        matched_mcon $x $ring_high
        matched_rect metal1 [expr {$x - 0.125}] [expr {$ring_low - 0.1}] [expr {$x + 0.125}] [expr {$resistor_y - 7.145}]
        matched_mcon $x $ring_low
    }
    foreach offset {-0.415 0.415} {
        set x [expr {$resistor_x + $offset}]
        matched_rect metal1 [expr {$x - 0.125}] [expr {$resistor_y + 7.145}] [expr {$x + 0.125}] [expr {$height - 0.2}]
    }
    matched_mcon [expr {$resistor_x - 1.9}] $ring_low
    matched_rect metal1 [expr {$resistor_x - 2.045}] 0.2 [expr {$resistor_x - 1.755}] $ring_low

    # OUTPUTS
    matched_rect metal2 [expr {$center - 2.08}] [expr {$outn_y - 0.13}] $width [expr {$outn_y + 0.13}]
    matched_rect metal2 [expr {$center - 2.08}] [expr {$outp_y - 0.13}] $width [expr {$outp_y + 0.13}]
    matched_via1 [expr {$resistor_x + 0.415}] $outn_y
    matched_via1 [expr {$resistor_x - 0.415}] $outp_y
    matched_via2 $riser_p $outp_y
    matched_via2 $riser_n $outn_y

    # BAND-LIMIT CAPACITORS
    # Turned over so that the top plate leaves towards the risers. Both bottom
    # plates are joined and reach the tap ring through one via stack.
    set cap_x 10.3
    set cap_p 8.65
    set cap_n 10.85
    set cap_params [dict create w 1.25 l 1.25 wmin 1.0 lmin 1.0]
    matched_device band_p sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_p $cap_params 180
    matched_device band_n sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_n $cap_params 180
    matched_rect metal3 [expr {$cap_x - 1.555}] [expr {$cap_p + 0.8}] [expr {$cap_x + 1.555}] [expr {$cap_n - 0.8}]
    matched_via2 [expr {$cap_x - 0.7}] $ring_top
    matched_via1 [expr {$cap_x - 0.7}] $ring_top
    foreach {y riser} [list $cap_p $riser_p $cap_n $riser_n] {
        matched_rect metal4 [expr {$cap_x + 0.73}] [expr {$y - 0.2}] [expr {$riser + 0.19}] [expr {$y + 0.2}]
        matched_via3 $riser $y
    }

    # OUTPUT SHORT
    set short_x 10.5
    set short_y 16.0
    matched_device short sky130_fd_pr__pfet_01v8 $short_x $short_y [dict create w 6 l 0.15 nf 1 guard 1]
    set short_p [expr {$short_y - 1.0}]
    set short_n [expr {$short_y + 1.0}]
    matched_via1 [expr {$short_x - 0.22}] $short_p
    matched_via1 [expr {$short_x + 0.22}] $short_n
    matched_rect metal2 [expr {$short_x - 0.38}] [expr {$short_p - 0.13}] [expr {$riser_p + 0.185}] [expr {$short_p + 0.13}]
    matched_rect metal2 [expr {$short_x + 0.06}] [expr {$short_n - 0.13}] [expr {$riser_n + 0.185}] [expr {$short_n + 0.13}]
    matched_via2 $riser_p $short_p
    matched_via2 $riser_n $short_n
    matched_rect metal3 [expr {$riser_p - 0.165}] [expr {$outp_y - 0.165}] [expr {$riser_p + 0.165}] [expr {$short_p + 0.165}]
    matched_rect metal3 [expr {$riser_n - 0.165}] [expr {$outn_y - 0.165}] [expr {$riser_n + 0.165}] [expr {$short_n + 0.165}]
    matched_rect metal1 [expr {$short_x - 0.145}] [expr {$short_y + 3.205}] [expr {$short_x + 0.145}] [expr {$short_y + 3.53}]
    matched_mcon $short_x [expr {$short_y + 3.83}]
    matched_rect metal1 [expr {$short_x - 0.145}] [expr {$short_y + 3.83}] [expr {$short_x + 0.145}] [expr {$height - 0.2}]

    # SAMPLE INVERTER
    set inverter_x 4.0
    set inverter_n 16.5
    set inverter_p 21.0
    matched_device sample_n sky130_fd_pr__nfet_01v8 $inverter_x $inverter_n [dict create w 0.42 l 0.15 nf 1 guard 1]
    matched_device sample_p sky130_fd_pr__pfet_01v8 $inverter_x $inverter_p [dict create w 0.84 l 0.15 nf 1 guard 1]
    matched_rect locali [expr {$inverter_x + 0.135}] [expr {$inverter_n - 0.085}] [expr {$inverter_x + 0.875}] [expr {$inverter_n + 0.085}]
    matched_rect locali [expr {$inverter_x + 0.135}] [expr {$inverter_p - 0.085}] [expr {$inverter_x + 0.875}] [expr {$inverter_p + 0.085}]
    matched_rect metal1 [expr {$inverter_x - 0.145}] [expr {$inverter_n - 0.66}] [expr {$inverter_x + 0.145}] [expr {$inverter_n - 0.37}]
    matched_rect metal1 [expr {$inverter_x - 0.145}] [expr {$inverter_p + 0.625}] [expr {$inverter_x + 0.145}] [expr {$inverter_p + 0.92}]
    matched_mcon $inverter_x [expr {$inverter_n - 0.995}]
    matched_rect metal1 1.5 [expr {$ring_top - 0.1}] 1.79 [expr {$inverter_n - 0.85}]
    matched_rect metal1 1.5 [expr {$inverter_n - 1.14}] $inverter_x [expr {$inverter_n - 0.85}]
    matched_mcon $inverter_x [expr {$inverter_p + 1.25}]
    matched_rect metal1 [expr {$inverter_x - 0.145}] [expr {$inverter_p + 1.25}] [expr {$inverter_x + 0.145}] [expr {$height - 0.2}]

    set sample_y 19.0
    matched_rect metal1 [expr {$inverter_x - 0.145}] [expr {$inverter_n + 0.37}] [expr {$inverter_x + 0.145}] [expr {$inverter_p - 0.625}]
    matched_rect metal1 2.5 [expr {$sample_y - 0.145}] [expr {$inverter_x + 0.145}] [expr {$sample_y + 0.145}]
    matched_via1 2.66 $sample_y x
    matched_rect metal2 0 [expr {$sample_y - 0.13}] 2.82 [expr {$sample_y + 0.13}]

    set drain_x [expr {$inverter_x - 0.22}]
    matched_via1 $drain_x $inverter_n
    matched_via1 $drain_x $inverter_p
    matched_rect metal2 [expr {$drain_x - 0.13}] $inverter_n [expr {$drain_x + 0.13}] $inverter_p
    set gate_y [expr {$short_y - 3.32}]
    matched_rect metal2 [expr {$drain_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$drain_x + 0.13}] $inverter_n
    matched_rect metal2 [expr {$drain_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$short_x + 0.16}] [expr {$gate_y + 0.13}]
    matched_via1 $short_x $gate_y

    # PORTS
    matched_port INP 1 metal2 0 [expr {$inp_y - 0.13}] 0.5 [expr {$inp_y + 0.13}]
    matched_port INN 2 metal2 0 [expr {$inn_y - 0.13}] 0.5 [expr {$inn_y + 0.13}]
    matched_port OUTP 3 metal2 [expr {$width - 0.5}] [expr {$outp_y - 0.13}] $width [expr {$outp_y + 0.13}]
    matched_port OUTN 4 metal2 [expr {$width - 0.5}] [expr {$outn_y - 0.13}] $width [expr {$outn_y + 0.13}]
    matched_port SAMPLE 5 metal2 0 [expr {$sample_y - 0.13}] 0.5 [expr {$sample_y + 0.13}]
    matched_port NBIAS 6 metal2 0 [expr {$bar_y - 0.13}] 0.5 [expr {$bar_y + 0.13}]
    matched_port VDD 7 metal1 0 [expr {$height - 0.48}] $width $height
    matched_port VSS 8 metal1 0 0 $width 0.48
    select clear
}

# TRIM DAC

# Group of the unit at array column and row, both counted from the lower left
# of the 6 x 18 array. The outer ring is dummies. The core is point symmetric
# about its centre for every group except the single T0 and half-step units,
# which take the two centre places.
proc trimdac_unit_group {column row} {
    if {$column == 0 || $column == 5 || $row == 0 || $row == 17} {
        return vss
    }
    set c [expr {$column - 1}]
    set r [expr {$row - 1}]
    set outer [expr {$r % 4 == 0 || $r % 4 == 3}]
    set low [expr {$r < 8}]
    if {$outer} {
        if {$c == 0 || $c == 3} {return g32}
        set sixteen [expr {$low ? 1 : 2}]
    } else {
        if {$c == 1 || $c == 2} {return g32}
        set sixteen [expr {$low ? 0 : 3}]
    }
    if {$c == $sixteen} {return g16}
    switch [expr {min($r, 15 - $r)}] {
        0 - 2 - 4 - 6 {return g8}
        1 - 5 {return g4}
        3 {return g2}
        default {return [expr {$r == 7 ? "g1" : "half"}]}
    }
}

# Origin 0 0, size 106.1 x 42.3 um. Ports:
#   T5 T4 T3 T2 T1 T0 CAL   metal2, bottom edge, y 0 to 0.5, 0.26 wide centred on
#                           x 38.0 47.2 56.4 65.6 74.8 84.0 93.2
#   NTRIM    metal2, left edge, y 12.355 to 12.615
#   OUTP     metal4, top edge, x 103.45 to 103.75
#   OUTN     metal4, top edge, x 105.45 to 105.75
#   VDD      metal1 rail along the bottom, y 0 to 0.48
#   VSS      metal1 rail along the top, y 41.82 to 42.3
# VSS is on top so that the cell can sit under the preamplifier, VSS facing VSS.
proc draw_comparator_trimdac {} {
    set width 106.1
    set height 42.3
    set pairs {19.135 52.275 85.415}
    set strap 8.3
    set channel0 10.705
    set pitch 3.56
    set vss_line 1.3
    set ntrim_line 2.0
    set track_start 2.5
    set track_end 102.0
    set slices {g32 g16 g8 g4 g2 g1 half}
    set inputs {T5 T4 T3 T2 T1 T0 CAL}
    set pmos_y 2.2
    set nmos_y 5.6
    set gate_y 4.1
    set source_y 7.3
    set outn_y 8.0
    set outp_y 9.9
    set outp_x 103.6
    set outn_x 105.6

    matched_cell comparator_trimdac

    # RAILS AND TAP RING
    matched_rect metal1 0 0 $width 0.48
    matched_rect metal1 0 [expr {$height - 0.48}] $width $height
    # The ring stops below the top rail, so that no contact splits the rail and
    # the VSS label covers all of it.
    matched_ring 0.4 [expr {$strap - 0.205}] 103.01 [expr {$height - 0.42}]
    matched_rect metal3 [expr {$vss_line - 0.165}] $strap [expr {$vss_line + 0.165}] [expr {$height - 0.625}]
    foreach y [list $strap [expr {$height - 0.625}]] {
        matched_via1 $vss_line $y x
        matched_via2 $vss_line $y
    }

    # UNIT ARRAY
    # Pairs of units share their source column. Even rows are turned over so
    # that two rows face each other across a routing channel, and odd rows
    # share their gate contacts with the row above.
    set group_line_x [dict create]
    for {set i 0} {$i < 7} {incr i} {
        dict set group_line_x [lindex $slices $i] [expr {38.0 + 9.2 * $i + 5.75}]
    }
    set unit_params [dict create w 1 l 16 nf 2 guard 0 botc 0]
    for {set row 0} {$row < 18} {incr row} {
        set channel [expr {$channel0 + $pitch * ($row / 2)}]
        set side [expr {$row % 2 ? 1 : -1}]
        set y0 [expr {$channel + $side * 1.16}]
        for {set p 0} {$p < 3} {incr p} {
            set x [lindex $pairs $p]
            matched_device unit_${row}_$p sky130_fd_pr__nfet_01v8 $x $y0 $unit_params \
                [expr {$side > 0 ? 0 : "v"}]
            foreach column [list [expr {2 * $p}] [expr {2 * $p + 1}]] offset {-16.29 16.29} {
                set group [trimdac_unit_group $column $row]
                set drain_x [expr {$x + $offset}]
                if {$group eq "vss"} {
                    # Dummy gate to its drain
                    set inner [expr {$offset < 0 ? $drain_x + 0.225 : $drain_x - 0.225}]
                    matched_rect metal1 [expr {min($drain_x - 0.115, $inner)}] [expr {$y0 + $side * 0.285}] \
                        [expr {max($drain_x + 0.115, $inner)}] [expr {$y0 + $side * 0.735}]
                    if {$row != 0 && $row != 17} {
                        matched_rect metal1 [expr {$drain_x - 0.13}] $channel \
                            [expr {$drain_x + 0.13}] [expr {$channel + $side * 0.505}]
                        matched_via1 $drain_x $channel
                    }
                } else {
                    set track [expr {$group eq "g32" ? 1 : ($group eq "g16" ? 2 : 3)}]
                    matched_via1 $drain_x [expr {$channel + $side * 0.42 * $track}]
                }
            }
        }
    }

    # Dummy rows to VSS
    set left [expr {[lindex $pairs 0] - 16.405}]
    set right [expr {[lindex $pairs 2] + 16.405}]
    matched_rect metal1 $left $strap $right [expr {$channel0 - 1.665}]
    matched_rect metal1 $left [expr {$channel0 + 8 * $pitch + 1.665}] $right [expr {$height - 0.2}]

    # CHANNELS
    # A substrate tap runs along the middle of every channel, under the VSS track.
    for {set k 0} {$k < 9} {incr k} {
        set channel [expr {$channel0 + $pitch * $k}]
        matched_rect psd 0.4 [expr {$channel - 0.205}] 103.01 [expr {$channel + 0.205}]
        matched_rect locali 0.52 [expr {$channel - 0.085}] 102.89 [expr {$channel + 0.085}]
        matched_rect psc 3.0 [expr {$channel - 0.085}] 101.6 [expr {$channel + 0.085}]
        matched_rect metal2 [expr {$vss_line - 0.185}] [expr {$channel - 0.13}] $track_end [expr {$channel + 0.13}]
        matched_via2 $vss_line $channel
        foreach x $pairs {
            matched_rect metal1 [expr {$x - 0.13}] [expr {$channel - 0.505}] [expr {$x + 0.13}] [expr {$channel + 0.505}]
            matched_via1 $x $channel
            matched_rect locali [expr {$x - 0.085}] [expr {$channel - 0.5}] [expr {$x + 0.085}] [expr {$channel + 0.5}]
        }
        foreach row [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            if {$row == 0 || $row == 17} continue
            set side [expr {$row % 2 ? 1 : -1}]
            set groups [list g32 g16 [trimdac_unit_group 1 $row] [trimdac_unit_group 2 $row] \
                            [trimdac_unit_group 3 $row] [trimdac_unit_group 4 $row]]
            foreach group [lsort -unique $groups] {
                if {$group eq "g32" || $group eq "g16"} {
                    set track [expr {$group eq "g32" ? 1 : 2}]
                } else {
                    set track 3
                }
                set y [expr {$channel + $side * 0.42 * $track}]
                matched_rect metal2 $track_start [expr {$y - 0.13}] $track_end [expr {$y + 0.13}]
                matched_via2 [dict get $group_line_x $group] $y
            }
        }
    }

    # GATE BANDS
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$channel0 + $pitch * $k + 1.78}]
        matched_rect metal1 [expr {[lindex $pairs 0] + 0.165}] [expr {$y - 0.13}] \
            [expr {[lindex $pairs 2] - 0.165}] [expr {$y + 0.13}]
        set via_x [expr {[lindex $pairs 0] + 8.0}]
        matched_via1 $via_x $y x
        matched_rect metal2 [expr {$ntrim_line - 0.185}] [expr {$y - 0.13}] [expr {$via_x + 0.16}] [expr {$y + 0.13}]
        matched_via2 $ntrim_line $y
    }
    set ntrim_low [expr {$channel0 + 1.78}]
    matched_rect metal3 [expr {$ntrim_line - 0.165}] [expr {$ntrim_low - 0.165}] [expr {$ntrim_line + 0.165}] \
        [expr {$channel0 + 7 * $pitch + 1.945}]
    matched_rect metal2 0 [expr {$ntrim_low - 0.13}] $ntrim_line [expr {$ntrim_low + 0.13}]

    # STEERING SWITCHES
    # Each slice holds the two inverters and the switch pair of one group, in
    # the order inverter, OUTN switch, inverter, OUTP switch. The half-step
    # slice steers into OUTN or VDD instead.
    set nmos_params [dict create w 0.42 l 0.15 nf 1 guard 1]
    set pmos_params [dict create w 0.84 l 0.15 nf 1 guard 1]
    for {set i 0} {$i < 7} {incr i} {
        set group [lindex $slices $i]
        set x0 [expr {38.0 + 9.2 * $i}]
        set x1 [expr {$x0 + 1.15}]
        set x2 [expr {$x0 + 3.45}]
        set x3 [expr {$x0 + 5.75}]
        set x4 [expr {$x0 + 8.05}]

        foreach x [list $x1 $x3] name {first second} {
            matched_device ${group}_${name}_p sky130_fd_pr__pfet_01v8 $x $pmos_y $pmos_params
            matched_device ${group}_${name}_n sky130_fd_pr__nfet_01v8 $x $nmos_y $nmos_params
            matched_rect locali [expr {$x - 0.875}] [expr {$pmos_y - 0.085}] [expr {$x - 0.135}] [expr {$pmos_y + 0.085}]
            matched_rect locali [expr {$x - 0.875}] [expr {$nmos_y - 0.085}] [expr {$x - 0.135}] [expr {$nmos_y + 0.085}]
            matched_rect metal1 [expr {$x - 0.145}] [expr {$pmos_y + 0.625}] [expr {$x + 0.145}] [expr {$nmos_y - 0.37}]
            matched_rect metal1 [expr {$x - 0.61}] [expr {$gate_y - 0.145}] [expr {$x + 0.145}] [expr {$gate_y + 0.145}]
            matched_via1 [expr {$x - 0.45}] $gate_y x
            matched_via1 [expr {$x + 0.22}] $pmos_y v
            matched_via1 [expr {$x + 0.22}] $nmos_y v
            matched_rect metal2 [expr {$x + 0.09}] $pmos_y [expr {$x + 0.35}] $nmos_y
            matched_rect metal1 [expr {$x - 0.145}] [expr {$pmos_y - 0.855}] [expr {$x + 0.145}] [expr {$pmos_y - 0.56}]
            matched_rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.365}] [expr {$x + 0.145}] [expr {$nmos_y + 0.66}]
            matched_mcon $x [expr {$pmos_y - 1.25}]
            matched_rect metal1 [expr {$x - 0.145}] 0.2 [expr {$x + 0.145}] [expr {$pmos_y - 1.25}]
        }
        foreach x [list $x2 $x4] name {bottom top} {
            matched_device ${group}_${name} sky130_fd_pr__nfet_01v8 $x $nmos_y $nmos_params
            matched_rect metal1 [expr {$x - 0.145}] [expr {$gate_y - 0.145}] [expr {$x + 0.145}] [expr {$nmos_y - 0.37}]
            matched_via1 $x $gate_y x
            matched_rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.365}] [expr {$x + 0.145}] [expr {$nmos_y + 0.66}]
            matched_via1 [expr {$x - 0.22}] $nmos_y v
            matched_via1 [expr {$x + 0.22}] $nmos_y v
            matched_rect metal2 [expr {$x + 0.09}] $nmos_y [expr {$x + 0.35}] $source_y
            matched_via2 [expr {$x + 0.22}] $source_y y
        }
        foreach x [list $x1 $x2 $x3 $x4] {
            matched_mcon $x [expr {$nmos_y + 0.995}]
            matched_rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.995}] [expr {$x + 0.145}] $strap
        }

        # Input, inverter outputs, group node
        matched_rect metal2 [expr {$x0 - 0.13}] 0 [expr {$x0 + 0.13}] [expr {$gate_y + 0.13}]
        matched_rect metal2 [expr {$x0 - 0.13}] [expr {$gate_y - 0.13}] [expr {$x1 - 0.29}] [expr {$gate_y + 0.13}]
        matched_rect metal2 [expr {$x1 + 0.09}] [expr {$gate_y - 0.13}] [expr {$x3 - 0.29}] [expr {$gate_y + 0.13}]
        matched_rect metal2 [expr {$x3 + 0.09}] [expr {$gate_y - 0.13}] [expr {$x4 + 0.16}] [expr {$gate_y + 0.13}]
        matched_rect metal3 [expr {$x2 + 0.055}] [expr {$source_y - 0.165}] [expr {$x4 + 0.385}] [expr {$source_y + 0.165}]
        matched_rect metal3 [expr {$x3 - 0.165}] [expr {$source_y - 0.165}] [expr {$x3 + 0.165}] [expr {$channel0 + 8 * $pitch + 1.3}]

        # Switch drains
        if {$group eq "half"} {
            set top_y $outn_y
            matched_via2 [expr {$x2 - 0.22}] $nmos_y y
            matched_rect metal3 [expr {$x2 - 0.385}] 0.24 [expr {$x2 - 0.055}] $nmos_y
            matched_via2 [expr {$x2 - 0.22}] 0.24
            matched_via1 [expr {$x2 - 0.22}] 0.24
        } else {
            set top_y $outp_y
            matched_rect metal2 [expr {$x2 - 0.35}] $nmos_y [expr {$x2 - 0.09}] $outn_y
            matched_via2 [expr {$x2 - 0.22}] $outn_y y
            matched_via3 [expr {$x2 - 0.22}] $outn_y
            matched_rect metal3 [expr {$x2 - 0.41}] [expr {$outn_y - 0.19}] [expr {$x2 - 0.03}] [expr {$outn_y + 0.46}]
        }
        matched_rect metal2 [expr {$x4 - 0.35}] $nmos_y [expr {$x4 - 0.09}] $top_y
        matched_via2 [expr {$x4 - 0.22}] $top_y y
        matched_via3 [expr {$x4 - 0.22}] $top_y
        matched_rect metal3 [expr {$x4 - 0.41}] [expr {$top_y - 0.19}] [expr {$x4 - 0.03}] [expr {$top_y + 0.46}]

        matched_port [lindex $inputs $i] [expr {$i + 3}] metal2 [expr {$x0 - 0.13}] 0 [expr {$x0 + 0.13}] 0.5
    }

    # OUTPUTS
    # The buses run 1.9 um apart and the rising columns 2 um apart, because the
    # outputs see their mutual coupling twice over. At minimum spacing it was 10 fF.
    matched_rect metal4 [expr {38.0 + 3.45 - 0.41}] [expr {$outn_y - 0.15}] [expr {$outn_x + 0.15}] [expr {$outn_y + 0.15}]
    matched_rect metal4 [expr {38.0 + 8.05 - 0.41}] [expr {$outp_y - 0.15}] [expr {$outp_x + 0.15}] [expr {$outp_y + 0.15}]
    matched_rect metal4 [expr {$outn_x - 0.15}] [expr {$outn_y - 0.15}] [expr {$outn_x + 0.15}] $height
    matched_rect metal4 [expr {$outp_x - 0.15}] [expr {$outp_y - 0.15}] [expr {$outp_x + 0.15}] $height

    # PORTS
    matched_port NTRIM 10 metal2 0 [expr {$ntrim_low - 0.13}] 0.5 [expr {$ntrim_low + 0.13}]
    matched_port OUTP 1 metal4 [expr {$outp_x - 0.15}] [expr {$height - 0.5}] [expr {$outp_x + 0.15}] $height
    matched_port OUTN 2 metal4 [expr {$outn_x - 0.15}] [expr {$height - 0.5}] [expr {$outn_x + 0.15}] $height
    matched_port VDD 11 metal1 0 0 $width 0.48
    matched_port VSS 12 metal1 0 [expr {$height - 0.48}] $width $height
    select clear
}

# TOP CELL

# Label layers and rectangles of a sub-cell, in microns. Magic loses the box of a cell
# once it has an instance, so every pin is read before placement.
proc read_pins {cell names} {
    global pins
    load $cell -silent
    select top cell
    set pins($cell,bounds) [lmap value [box values] {expr {$value * 0.005}}]
    foreach name $names {
        select clear
        box values 0 0 0 0
        if {[catch {findlabel $name}] || [box values] eq "0 0 0 0"} {
            error "$cell has no label $name"
        }
        set rectangle [lmap value [box values] {expr {$value * 0.005}}]
        select area labels
        set layer [lindex [setlabel layer] 0]
        set pins($cell,$name) [list $layer {*}$rectangle]
    }
    select clear
}

proc pin {cell name} {
    global pins
    return $pins($cell,$name)
}

proc bounds {cell} {
    global pins
    return $pins($cell,bounds)
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc shifted {pin dx dy} {
    lassign $pin layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Via stack from a pin's layer up to metal3
proc up_to_metal3 {layer x y} {
    switch $layer {
        metal1 {
            via1 $x $y
            via2 $x $y
        }
        metal2 {
            via2 $x $y
        }
        metal3 {}
        default {
            error "pin on $layer, expected metal1 to metal3"
        }
    }
}

proc top_label {name layer x0 y0 x1 y1 {index 0}} {
    if {$x1 > $x0 && $y1 > $y0} {
        rect $layer $x0 $y0 $x1 $y1
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc draw_comparator {} {
    global band tracks

    # Preamplifier and trim DAC cells
    foreach block {preamp trimdac} {
        if {[catch {draw_comparator_$block} message]} {
            error "draw_comparator_$block failed: $message"
        }
    }
    read_pins comparator_preamp {INP INN OUTP OUTN SAMPLE NBIAS VDD VSS}
    read_pins comparator_trimdac {OUTP OUTN T5 T4 T3 T2 T1 T0 CAL NTRIM VDD VSS}

    draw_comparator_strongarm
    draw_comparator_srlatch
    draw_comparator_buffer

    load comparator -silent

    # PLACEMENT
    # The preamplifier sits 0.4 um above the trim DAC, whose tap ring would otherwise
    # overlap its own with contacts out of step. Its right edge stops
    # short of the trim DAC outputs by a via stack and the VSS strap, so that the output
    # columns rise straight from those outputs. The VDD strap passes the trim DAC's right
    # end, and the latch band follows with the StrongARM input tracks centred on the
    # preamplifier outputs, so that both outputs jog by the same step.
    lassign [bounds comparator_trimdac] tx0 ty0 tx1 ty1
    lassign [bounds comparator_preamp] px0 py0 px1 py1
    set trim_dx [expr {-$tx0}]
    set trim_dy [expr {-$ty0}]
    set trim_outp [shifted [pin comparator_trimdac OUTP] $trim_dx $trim_dy]
    set trim_outn [shifted [pin comparator_trimdac OUTN] $trim_dx $trim_dy]
    set outp_x [expr {([lindex $trim_outp 1] + [lindex $trim_outp 3]) / 2.0}]
    set outn_x [expr {([lindex $trim_outn 1] + [lindex $trim_outn 3]) / 2.0}]
    if {$outn_x - $outp_x < 0.7} {
        error "trim DAC OUTN must lie at least 0.7 um right of OUTP"
    }
    set trim_right [expr {$tx1 + $trim_dx}]
    set trim_top [expr {$ty1 + $trim_dy}]

    set pre_dx [expr {$outp_x - 2.6 - $px1}]
    set pre_dy [expr {$trim_top + 0.4 - $py0}]
    set pre_right [expr {$outp_x - 2.6}]
    place comparator_trimdac $trim_dx $trim_dy
    place comparator_preamp $pre_dx $pre_dy

    set stack_x [expr {$pre_right + 0.4}]
    set vss_x [expr {$pre_right + 1.4}]
    set vdd_x [expr {max($trim_right, $outn_x) + 1.2}]
    set band_x [expr {$vdd_x + 1.4}]

    set pre_outp [shifted [pin comparator_preamp OUTP] $pre_dx $pre_dy]
    set pre_outn [shifted [pin comparator_preamp OUTN] $pre_dx $pre_dy]
    set outp_y [expr {([lindex $pre_outp 2] + [lindex $pre_outp 4]) / 2.0}]
    set outn_y [expr {([lindex $pre_outn 2] + [lindex $pre_outn 4]) / 2.0}]
    set band_y [expr {($outp_y + $outn_y - [block_track comparator_strongarm g INP] \
        - [block_track comparator_strongarm g INN]) / 2.0}]
    set strongarm_width [expr {16 * $band(pitch)}]
    set latch_x [expr {$band_x + $strongarm_width}]
    set buffer_x [expr {$latch_x + 8 * $band(pitch)}]
    place comparator_strongarm $band_x $band_y
    place comparator_srlatch $latch_x $band_y
    place comparator_buffer $buffer_x $band_y

    # PREAMPLIFIER OUTPUTS
    # Each output leaves the preamplifier on metal3 and meets its own metal2 column, which
    # stands on the trim DAC output and feeds the StrongARM input track.
    set foot_y [expr {$trim_top + 0.6}]
    foreach net {outp outn} pre [list $pre_outp $pre_outn] trim [list $trim_outp $trim_outn] \
            x [list $outp_x $outn_x] input {INP INN} {
        lassign $pre layer x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        hwire $layer $y $x1 $stack_x [expr {min(0.33, $y1 - $y0)}]
        up_to_metal3 $layer $stack_x $y
        hwire metal3 $y $stack_x $x
        via2 $x $y

        lassign $trim layer x0 y0 x1 y1
        if {$layer ne "metal4"} {
            error "trim DAC $net output on $layer, expected metal4"
        }
        vwire metal4 $x $y0 [expr {$foot_y + 0.19}] [expr {$x1 - $x0}]
        via3 $x $foot_y
        via2 $x $foot_y

        set track_y [expr {$band_y + [block_track comparator_strongarm g $input]}]
        hwire metal3 $track_y $x [expr {$band_x + 0.4}]
        via2 $x $track_y
        if {abs($y - $track_y) < 0.7} {
            rect metal3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] $track_y
        }
        vwire metal2 $x $foot_y [expr {max($y, $track_y)}]
        top_label $net metal2 [expr {$x - 0.13}] [expr {$foot_y + 0.3}] [expr {$x + 0.13}] [expr {$foot_y + 0.6}]
    }

    # SUPPLIES
    # The VSS rails of the trim DAC top and the preamplifier bottom are joined beside the
    # preamplifier and reach the band by a short strap. The VDD strap joins the
    # preamplifier's top rail, the band and the trim DAC's bottom rail past its right end.
    set band_vss [expr {$band_y + $band(vss)}]
    set band_vdd [expr {$band_y + $band(vdd)}]
    set trim_vss [shifted [pin comparator_trimdac VSS] $trim_dx $trim_dy]
    set pre_vss [shifted [pin comparator_preamp VSS] $pre_dx $pre_dy]
    foreach rail [list $trim_vss $pre_vss] {
        if {[lindex $rail 0] ne "metal1"} {
            error "VSS rail on [lindex $rail 0], expected metal1"
        }
    }
    set rail_low [lindex $trim_vss 2]
    set rail_high [lindex $pre_vss 4]
    rect metal1 $pre_right $rail_low [expr {$vss_x + 0.4}] $rail_high
    hwire metal1 $band_vss [expr {$vss_x - 0.4}] $band_x 0.48
    vwire metal2 $vss_x $rail_low [expr {$band_vss + 0.24}] 0.8
    foreach y [list [expr {($rail_low + $rail_high) / 2.0}] $band_vss] {
        rect via1 [expr {$vss_x - 0.3}] [expr {$y - 0.13}] [expr {$vss_x + 0.3}] [expr {$y + 0.13}]
    }

    set ys {}
    foreach cell {comparator_trimdac comparator_preamp} dx [list $trim_dx $pre_dx] dy [list $trim_dy $pre_dy] {
        lassign [shifted [pin $cell VDD] $dx $dy] layer x0 y0 x1 y1
        if {$layer ne "metal1"} {
            error "$cell VDD rail on $layer, expected metal1"
        }
        set y [expr {($y0 + $y1) / 2.0}]
        hwire metal1 $y $x1 [expr {$vdd_x + 0.4}] 0.48
        lappend ys $y
    }
    hwire metal1 $band_vdd [expr {$vdd_x - 0.4}] $band_x 0.48
    lappend ys $band_vdd
    vwire metal2 $vdd_x [expr {[tcl::mathfunc::min {*}$ys] - 0.24}] [expr {[tcl::mathfunc::max {*}$ys] + 0.24}] 0.8
    foreach y $ys {
        rect via1 [expr {$vdd_x - 0.3}] [expr {$y - 0.13}] [expr {$vdd_x + 0.3}] [expr {$y + 0.13}]
    }

    # INNER NETS BETWEEN BANDS
    foreach net {latch_p latch_n} output {OUTP OUTN} {
        set y [expr {$band_y + [block_track comparator_strongarm g $output]}]
        top_label $net metal3 [expr {$latch_x - 0.3}] [expr {$y - 0.165}] [expr {$latch_x + 0.3}] [expr {$y + 0.165}]
    }
    set y [expr {$band_y + [block_track comparator_srlatch g QB]}]
    hwire metal3 $y [expr {$buffer_x - 0.3}] [expr {$buffer_x + 0.3}]

    # PORTS
    # Labelled in the order of the schematic's subcircuit line
    set ports {INP INN COMP LCLK SAMPLE CAL T5 T4 T3 T2 T1 T0 NBIAS NTRIM VDD VSS}
    set owner [dict create INP comparator_preamp INN comparator_preamp SAMPLE comparator_preamp \
        NBIAS comparator_preamp CAL comparator_trimdac NTRIM comparator_trimdac \
        T5 comparator_trimdac T4 comparator_trimdac T3 comparator_trimdac \
        T2 comparator_trimdac T1 comparator_trimdac T0 comparator_trimdac]
    set index 0
    foreach port $ports {
        incr index
        if {[dict exists $owner $port]} {
            set cell [dict get $owner $port]
            set dx [expr {$cell eq "comparator_preamp" ? $pre_dx : $trim_dx}]
            set dy [expr {$cell eq "comparator_preamp" ? $pre_dy : $trim_dy}]
            top_label $port {*}[shifted [pin $cell $port] $dx $dy] $index
        } elseif {$port eq "LCLK"} {
            set y [expr {$band_y + [block_track comparator_strongarm g LCLK]}]
            top_label LCLK metal3 $band_x [expr {$y - 0.165}] [expr {$band_x + 0.4}] [expr {$y + 0.165}] $index
        } elseif {$port eq "COMP"} {
            set y [expr {$band_y + [block_track comparator_buffer n COMP]}]
            set x [expr {$buffer_x + 2 * $band(pitch)}]
            top_label COMP metal3 [expr {$x - 0.4}] [expr {$y - 0.165}] $x [expr {$y + 0.165}] $index
        } else {
            set x [expr {$port eq "VSS" ? $vss_x : $vdd_x}]
            set y [expr {$band_y + $band([string tolower $port])}]
            top_label $port metal2 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] $index
        }
    }
}

# MAIN

draw_comparator
load comparator -silent
select top cell
gds write [file join $build comparator.gds]
quit -noprompt
