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
proc fet_cell {type w gate_side {l 0.15}} {
    global block
    set cell [string map {. p} "comparator_${type}_w${w}"]
    if {$l != 0.15} {
        set cell [string map {. p} "${cell}_l${l}"]
    }
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    set parent $block(cell)
    load $cell -silent
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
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

proc draw_fet {type x y w gate_side {l 0.15}} {
    set cell [fet_cell $type $w $gate_side $l]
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
    set block(links) {}
    set block(local) {}
}

proc add_point {channel net x} {
    global block
    lappend block(points,$channel,$net) $x
    if {$net ni $block(nets)} {
        lappend block(nets) $net
    }
}

# A device is one finger: left strip, gate, right strip
# A longer channel moves the strips out by half the extra length
proc nmos {column w left gate right {l 0.15}} {
    global band block
    set x [column_x $column]
    set y $band(nrow)
    draw_fet nfet_01v8 $x $y $w top $l
    set sd_x [expr {$band(sd_x) + ($l - 0.15) / 2.0}]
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
        set sx [expr {$x + $side * $sd_x}]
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

# A drop runs the net's track up or down to the band edge on metal4, at x
proc drop {channel net x side} {
    global block
    add_point $channel $net $x
    lappend block(drops) [list $channel $net $x $side]
}

# A local net takes no track in the channel. Its terminals there keep their via1 and
# are wired by the caller.
proc local_net {channel net} {
    global block
    lappend block(local) "$channel,$net"
}

# Via2 and via3 stacked on a terminal's via1, for a metal4 line that lands on the device
proc stack_to_metal4 {x y} {
    via2 $x $y
    via3 $x $y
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
        if {"$channel,$net" in $block(local)} continue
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
        if {"$channel,$net" in $block(local)} continue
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

    # Drops
    set top [expr {$band(channel,p) + $band(track) * $band(tracks)}]
    if {[info exists block(drops)]} {
        foreach item $block(drops) {
            lassign $item channel net x side
            set ty [track_y $channel $block(track,$channel,$net)]
            matched_via3 $x $ty
            if {$side eq "top"} {
                vwire metal4 $x $ty $top 0.38
            } else {
                vwire metal4 $x 0.0 $ty 0.38
            }
        }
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

# A track can be run past its last connection, so that two matched nets carry equal lengths
proc reach {channel net x} {
    add_point $channel $net $x
}

# Metal3 on a free track, tied up to the VDD rail at x
proc vdd_shield {channel track x0 x1 x} {
    global band
    set y [track_y $channel $track]
    hwire metal3 $y $x0 $x1
    via2 $x $y
    vwire metal2 $x $y [expr {$band(vdd) + 0.16}]
    via1 $x $band(vdd)
}

# Metal3 on a free track, tied down to the VSS rail at each x of ties
proc vss_shield {channel track x0 x1 ties} {
    global band
    set y [track_y $channel $track]
    hwire metal3 $y $x0 $x1
    foreach x $ties {
        via2 $x $y
        vwire metal2 $x $y [expr {$band(vss) + 0.16}]
        via1 $x $band(vss)
    }
}

# STRONGARM
# The band mirrors about its centre with the two sides swapped. Each half of the input
# pair sits between dummies, in the order A B B A (tail) B A A B, so both inputs share one
# centroid. The reset devices sit over the tail and its dummies, and the cross-coupled PMOS
# over their NMOS, so no column puts two different gate nets on the gate channel and the
# track order is free. LCLK then runs between the inputs over the middle of the band only,
# and leaves by a drop at the centre.
proc draw_comparator_strongarm {} {
    global band block
    band_begin comparator_strongarm 16

    # NMOS row
    nmos 0 1 OUTN OUTP xn
    nmos 1 1 VSS VSS VSS
    nmos 2 1 xn INP tail
    nmos 3 1 xp INN tail
    nmos 4 1 tail INN xp
    nmos 5 1 tail INP xn
    nmos 6 1 VSS VSS VSS
    nmos 7 1 tail LCLK VSS
    nmos 8 1 VSS LCLK tail
    nmos 9 1 VSS VSS VSS
    nmos 10 1 xp INN tail
    nmos 11 1 xn INP tail
    nmos 12 1 tail INP xn
    nmos 13 1 tail INN xp
    nmos 14 1 VSS VSS VSS
    nmos 15 1 xp OUTN OUTP

    # PMOS row
    pmos 0 1 OUTN OUTP VDD
    pmos 6 0.42 OUTN LCLK VDD
    pmos 7 0.42 xn LCLK VDD
    pmos 8 0.42 VDD LCLK xp
    pmos 9 0.42 VDD LCLK OUTP
    pmos 15 1 VDD OUTN OUTP

    link OUTN 0
    link xn 6
    link xp 8
    link OUTP 14

    # Gate tracks
    # Each input lies between its own output and LCLK. The inputs are two tracks apart
    # because the preamplifier outputs meet them with a short jog.
    pin_track g OUTP 0
    pin_track g INP 1
    pin_track g LCLK 2
    pin_track g INN 3
    pin_track g OUTN 4
    edge g INP left
    edge g INN left
    edge g OUTP right
    edge g OUTN right
    reach g OUTN [column_x 0]
    drop g LCLK [expr {8 * $band(pitch)}] top

    # Node tracks
    # xn and xp sit side by side between two VSS shields, with the tail on the top
    # track. Each then sees the tail only where its own stubs cross it, the same count a
    # side, and both face VSS across one track.
    pin_track n tail 5
    pin_track n xp 3
    pin_track n xn 2
    pin_track n OUTN 0
    pin_track n OUTP 0
    band_end

    # Inputs shield, LCLK drop
    # VDD takes the LCLK track on either side of LCLK, so the inputs never face each
    # other. The drop's metal4 reaches down over the lower tracks too, so that it crosses
    # both inputs and both outputs.
    set y [track_y g $block(track,g,LCLK)]
    lassign $block(span,g,LCLK) x0 x1
    vdd_shield g 2 0.3 [expr {$x0 - 0.4}] [gap_x 2]
    vdd_shield g 2 [expr {$x1 + 0.4}] [expr {$block(width) - 0.3}] [gap_x 12]
    set stub_end [expr {$band(nrow) + $band(ndiff_y) + 0.5 + 0.32}]
    foreach gap {2 12} {
        vwire metal2 [gap_x $gap] $stub_end $y
    }
    vwire metal4 [expr {8 * $band(pitch)}] [expr {[track_y g 0] - 0.2}] $y 0.38

    # Node channel shields
    set ties [list [gap_x 1] [gap_x 13]]
    vss_shield n 1 0.3 [expr {$block(width) - 0.3}] $ties
    vss_shield n 4 0.3 [expr {$block(width) - 0.3}] $ties

    # LCLK stubs over the end dummies
    # Four PMOS reset gates reach LCLK across OUTN and INN but only two tail gates cross
    # OUTP and INP. Two open metal2 stubs over the dummies at columns 6 and 9 even the count.
    foreach column {6 9} {
        set x [column_x $column]
        via2 $x $y
        vwire metal2 $x $stub_end $y
    }

    # The extracted core still coupled LCLK about 0.08 fF more into INN than into INP, which
    # shifted each decision by about 4 mV at the latch input. One more open stub under the
    # drop crosses INP alone and ends in a short bar between INP and OUTP, which evens it.
    set x [gap_x 7]
    set low [expr {([track_y g 0] + [track_y g 1]) / 2.0}]
    via2 $x $y
    vwire metal2 $x $low $y
    hwire metal2 $low [expr {[gap_x 6] + 0.27}] [expr {[gap_x 8] - 0.27}] 0.6
    remember_tracks
}

# SR LATCH
# The band mirrors about its middle with the set and reset sides swapped, inverters at the
# ends and the NAND pair in the middle. SB and RB sit on tracks 4 and 0, where the
# StrongARM outputs arrive, and both run the full width, so each input crosses the same
# stubs and meets its own inverter output at the same distance. Q and QB cannot mirror
# because QB leaves on the top track for the buffer.
proc draw_comparator_srlatch {} {
    band_begin comparator_srlatch 8

    # Set side
    nmos 0 0.42 VSS SB set_b1
    pmos 0 0.84 VDD SB set_b1
    nmos 1 0.42 VSS set_b1 set_b2
    pmos 1 0.84 VDD set_b1 set_b2
    nmos 2 0.84 Q set_b2 mid_s
    pmos 2 0.84 VDD set_b2 Q
    nmos 3 0.84 mid_s QB VSS
    pmos 3 0.84 Q QB VDD

    # Reset side
    nmos 4 0.84 VSS Q mid_r
    pmos 4 0.84 VDD Q QB
    nmos 5 0.84 mid_r reset_b2 QB
    pmos 5 0.84 QB reset_b2 VDD
    nmos 6 0.42 reset_b2 reset_b1 VSS
    pmos 6 0.84 reset_b2 reset_b1 VDD
    nmos 7 0.42 reset_b1 RB VSS
    pmos 7 0.84 reset_b1 RB VDD

    link set_b1 0
    link set_b2 1
    link Q 2
    link QB 4
    link reset_b2 5
    link reset_b1 6

    # Gate tracks, mirrored about track 2
    pin_track g RB 0
    pin_track g reset_b2 1
    pin_track g set_b1 2
    pin_track g Q 2
    pin_track g reset_b1 2
    pin_track g set_b2 3
    pin_track g SB 4
    pin_track g QB 5
    edge g SB left
    edge g RB left
    reach g SB [column_x 7]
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

# TRIM DAC SWITCHES
# Two bands, the OUTN switches with the inverters above the preamplifier's midline and
# the OUTP switches in a band turned over below it. Each group's switches share one
# column, and its cascode stands beside them in the lower band. The trim bit drops from
# the top through both bands. The half-step unit goes to OUTN or to VDD, both in the
# upper band, through its cascode in the lower band.
#
# The group nodes take no channel track, and the outputs are the only nets in the
# channels next to the midline. The unit array's group line rises on metal4 straight
# onto its cascode's source, so it never meets an output. A full-scale swing of the
# outputs charged the group line through its wiring, and the line then bled that charge
# back through the cascode into the next decision. Each cascode's source faces the
# switch node of the group beside it, never an output terminal. The switch node is a
# metal4 line from the source of the lower switch to that of the upper one, and it meets
# OUTP and OUTN in mirrored places.
proc trimswitch_node {index} {
    return [expr {$index == 6 ? [gap_x 13] : [column_x [expr {2 * $index + 1}]] + 0.22}]
}

proc trimswitch_source {index} {
    return [expr {[column_x [expr {2 * $index}]] - 0.395}]
}

proc draw_comparator_switch_n {} {
    global band block
    set groups {g32 g16 g8 g4 g2 g1 half}
    set inputs {T5 T4 T3 T2 T1 T0 CAL}
    set row_y [expr {$band(nrow) + $band(ndiff_y)}]
    band_begin comparator_switch_n 16

    foreach group $groups input $inputs {
        set index [lsearch $groups $group]
        set c [expr {2 * $index}]
        nmos $c 0.42 VSS $input tb_$group
        pmos $c 0.84 VDD $input tb_$group
        if {$group eq "half"} {
            nmos 13 0.42 OUTN $input s_$group
            nmos 14 0.42 s_$group tb_$group VDD
        } else {
            nmos [expr {$c + 1}] 0.42 OUTN tb_$group s_$group
        }
        link tb_$group $c
        drop g $input [expr {[column_x $c] + 0.45}] top
        local_net n s_$group
        local_net n tb_$group
    }
    local_net n VDD
    pin_track n OUTN 4
    edge n OUTN left
    edge n OUTN right
    band_end
    remember_tracks

    # Switch nodes
    foreach index {0 1 2 3 4 5 6} {
        stack_to_metal4 [trimswitch_node $index] $row_y
        if {$index < 6} {
            hwire metal3 $row_y [expr {[column_x [expr {2 * $index}]] + 0.395}] [trimswitch_node $index]
        }
    }
    hwire metal2 $row_y [expr {[column_x 13] + 0.22}] [expr {[column_x 14] - 0.22}] 0.26

    # Inverter outputs
    # The NMOS drain joins its link in the device row, so that OUTN is the only net in the
    # lower channel.
    foreach index {0 1 2 3 4 5 6} {
        set c [expr {2 * $index}]
        set group [lindex $groups $index]
        hwire metal2 $row_y [expr {[column_x $c] + 0.22}] [expr {[gap_x $c] + 0.13}] 0.26
        vwire metal2 [gap_x $c] $row_y [track_y g $block(track,g,tb_$group)]
    }

    # The half-step switch drains into VDD beside its column
    set vdd_x [gap_x 14]
    hwire metal2 $row_y [expr {[column_x 14] + 0.22}] [expr {$vdd_x + 0.13}] 0.26
    vwire metal2 $vdd_x $row_y [expr {$band(vdd) + 0.16}]
    via1 $vdd_x $band(vdd)
}

proc draw_comparator_switch_p {} {
    global band
    set groups {g32 g16 g8 g4 g2 g1 half}
    set inputs {T5 T4 T3 T2 T1 T0}
    set row_y [expr {$band(nrow) + $band(ndiff_y)}]
    band_begin comparator_switch_p 16
    foreach group $groups {
        set index [lsearch $groups $group]
        set c [expr {2 * $index}]
        nmos $c 0.84 units_$group VCASC s_$group 0.5
        local_net n units_$group
        local_net n s_$group
        if {$group ne "half"} {
            set input [lindex $inputs $index]
            nmos [expr {$c + 1}] 0.42 OUTP $input s_$group
            add_point g $input [expr {[column_x $c] + 0.45}]
        }
    }
    pin_track n OUTP 4
    edge n OUTP left
    edge n OUTP right
    edge g VCASC left
    band_end
    remember_tracks

    # Group lines and switch nodes
    # The cascode's drain reaches its switch on metal3 over the switch's OUTP terminal, and
    # the upper band repeats that crossing over OUTN.
    foreach index {0 1 2 3 4 5 6} {
        set drain [expr {[column_x [expr {2 * $index}]] + 0.395}]
        stack_to_metal4 [trimswitch_source $index] $row_y
        stack_to_metal4 [trimswitch_node $index] $row_y
        if {$index == 6} {
            hwire metal2 $row_y $drain [trimswitch_node $index] 0.26
        } else {
            via2 $drain $row_y
            hwire metal3 $row_y $drain [trimswitch_node $index]
        }
    }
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
# Origin 0 0, size 20.65 x 25.0 um. Ports, all on metal2 except the rails:
#   INP      left edge, y 7.72 to 7.98
#   INN      left edge, y 4.42 to 4.68
#   NBIAS    left edge, y 2.345 to 2.605
#   SAMPLE   left edge, y 18.87 to 19.13
#   OUTN     right edge, y 6.82 to 7.08
#   OUTP     right edge, y 5.02 to 5.28
#   VDD      metal1 rail along the top, y 24.52 to 25.0
#   VSS      metal1 rail along the bottom, y 0 to 0.48
proc draw_comparator_preamp {} {
    set width 20.65
    set height 25.0
    set center 7.0
    set tail_a 1.7
    set tail_b 3.25
    set pair_x 8.5
    set pair 6.05
    set ring_top 8.35
    set short_x 14.8
    set resistor_x 18.4
    set load_l 10.5
    set resistor_y [expr {7.05 + $load_l / 2.0}]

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
        matched_rect metal2 [expr {$center - 4.0}] [expr {$tail_y - 0.13}] [expr {$center + 4.03}] [expr {$tail_y + 0.13}]
    }
    matched_via1 [expr {$center - 4.515}] $bar_y
    matched_rect metal2 0 [expr {$bar_y - 0.13}] [expr {$center - 4.355}] [expr {$bar_y + 0.13}]

    # INPUT PAIR
    # ABBA on one diffusion: fingers 0, 1, 6 and 7 are INP, 2 to 5 are INN, so both
    # drains have two inner columns. INP gates are joined at the top, INN at the bottom.
    # Only the tail columns keep a short metal1 strip, and each drain column has a single
    # contact where its output line passes, to keep metal1 off the outputs.
    matched_device pair sky130_fd_pr__nfet_01v8_lvt $pair_x $pair \
        [dict create w 2.125 l 0.35 nf 8 guard 0 viasrc 0 viadrn 30]
    foreach side {-1 1} {
        set x [expr {$pair_x + $side * 3.5}]
        matched_device [expr {$side < 0 ? "pair_dummy_left" : "pair_dummy_right"}] \
            sky130_fd_pr__nfet_01v8_lvt $x $pair [dict create w 2.125 l 0.35 nf 1 guard 0]
        matched_rect metal1 [expr {$x - 0.435}] [expr {$pair - 1.455}] [expr {$x + 0.435}] [expr {$pair + 1.455}]
    }
    matched_rect metal1 0.66 [expr {$pair - 0.15}] [expr {$pair_x - 3.0}] [expr {$pair + 0.15}]
    matched_rect metal1 [expr {$pair_x + 3.0}] [expr {$pair - 0.15}] 13.25 [expr {$pair + 0.15}]

    set inp_y [expr {$pair + 1.8}]
    set inn_y [expr {$pair - 1.5}]
    foreach side {-1 1} {
        foreach first {0 6} {
            set x0 [expr {$pair_x + ($first - 3.5) * 0.64}]
            matched_rect metal1 [expr {$x0 - 0.155}] [expr {$pair + $side * 1.21}] [expr {$x0 + 0.795}] [expr {$pair + $side * 1.47}]
        }
        matched_rect metal1 [expr {$pair_x - 1.115}] [expr {$pair + $side * 1.21}] [expr {$pair_x + 1.115}] [expr {$pair + $side * 1.47}]
    }
    foreach x [list [expr {$pair_x - 1.92}] [expr {$pair_x + 1.92}]] {
        matched_rect metal1 [expr {$x - 0.13}] [expr {$pair + 1.3}] [expr {$x + 0.13}] $inp_y
        matched_via1 $x $inp_y x
    }
    matched_via1 $pair_x $inn_y x
    matched_rect metal2 0 [expr {$inp_y - 0.13}] [expr {$pair_x + 2.08}] [expr {$inp_y + 0.13}]
    matched_rect metal2 0 [expr {$inn_y - 0.13}] [expr {$pair_x + 0.16}] [expr {$inn_y + 0.13}]

    # TAIL NODE
    # The tail columns are joined on metal3 over the pair and drop to the tail rows
    # left of the drains, so that no tail wiring runs beside an output line.
    set riser_x [expr {$pair_x - 2.56}]
    for {set k 0} {$k <= 8} {incr k 2} {
        set x [expr {$pair_x + ($k - 4) * 0.64}]
        matched_via1 $x $pair
        matched_via2 $x $pair
    }
    matched_rect metal3 [expr {$riser_x - 0.165}] [expr {$pair - 0.165}] [expr {$pair_x + 2.725}] [expr {$pair + 0.165}]
    matched_rect metal3 [expr {$riser_x - 0.165}] [expr {$bar_y - 0.165}] [expr {$riser_x + 0.165}] [expr {$pair + 0.165}]
    matched_via2 $riser_x $bar_y y
    matched_rect metal2 [expr {$riser_x - 0.13}] [expr {$tail_a + 0.07}] [expr {$riser_x + 0.13}] [expr {$tail_b - 0.07}]

    # OUTPUT LINES
    # OUTN leaves the upper ends of its drain columns and OUTP the lower ends, and both
    # run straight to the right edge past the short and the loads. OUTN must stay above
    # OUTP, because the top level runs OUTN's metal3 across the OUTP column. The 1.8 um
    # between them puts the top level's via2 pads on each column either overlapping or
    # a full spacing apart, never in between.
    set outn_y [expr {$pair + 0.9}]
    set outp_y [expr {$pair - 0.9}]
    foreach k {1 3 5 7} {
        set x [expr {$pair_x + ($k - 4) * 0.64}]
        set y [expr {$k == 1 || $k == 7 ? $outn_y : $outp_y}]
        matched_mcon $x $y
        matched_via1 $x $y
    }
    matched_rect metal2 [expr {$pair_x - 0.8}] [expr {$outp_y - 0.13}] $width [expr {$outp_y + 0.13}]
    matched_rect metal2 [expr {$pair_x - 2.08}] [expr {$outn_y - 0.13}] $width [expr {$outn_y + 0.13}]

    # OUTPUT SHORT
    # Centred on the output lines, source under OUTP and drain under OUTN. The strips are
    # left as li with one contact each, because full metal1 strips 0.21 um apart added
    # 0.26 fF between the outputs. The li adds roughly 40 Ohm a side to the 1 kOhm switch.
    set short_y [expr {$pair + 0.18}]
    matched_device short sky130_fd_pr__pfet_01v8 $short_x $short_y \
        [dict create w 6 l 0.15 nf 1 guard 1 topc 1 botc 0 viasrc 0 viadrn 0]
    foreach x [list [expr {$short_x - 0.22}] [expr {$short_x + 0.22}]] y [list $outp_y $outn_y] {
        matched_mcon $x $y
        matched_via1 $x $y
    }
    set gate_y [expr {$short_y + 3.14}]
    matched_via1 $short_x $gate_y
    set well_x [expr {$short_x + 0.5}]
    matched_mcon $well_x [expr {$short_y + 3.655}]
    matched_rect metal1 [expr {$well_x - 0.145}] [expr {$short_y + 3.655}] [expr {$well_x + 0.145}] [expr {$height - 0.2}]

    # LOADS
    # Four resistors side by side, the outer two dummies with both ends on the guard ring.
    # Extract before a full DRC or a GDS write in the same Magic session, because
    # either one makes a later extraction lose these resistors.
    matched_device loads sky130_fd_pr__res_high_po_0p35 $resistor_x $resistor_y \
        [dict create w 0.35 l $load_l nx 4 guard 1]
    set head [expr {$load_l / 2.0 - 0.055}]
    set ring_low [expr {$resistor_y - $load_l / 2.0 - 2.645}]
    set ring_high [expr {$resistor_y + $load_l / 2.0 + 2.645}]
    foreach offset {-1.245 1.245} {
        set x [expr {$resistor_x + $offset}]
        matched_rect metal1 [expr {$x - 0.125}] [expr {$resistor_y + $head}] [expr {$x + 0.125}] [expr {$ring_high + 0.1}]
        matched_mcon $x $ring_high
        matched_rect metal1 [expr {$x - 0.125}] [expr {$ring_low - 0.1}] [expr {$x + 0.125}] [expr {$resistor_y - $head}]
        matched_mcon $x $ring_low
    }
    foreach offset {-0.415 0.415} {
        set x [expr {$resistor_x + $offset}]
        matched_rect metal1 [expr {$x - 0.125}] [expr {$resistor_y + $head}] [expr {$x + 0.125}] [expr {$height - 0.2}]
    }
    matched_mcon [expr {$resistor_x - 1.9}] $ring_low
    matched_rect metal1 [expr {$resistor_x - 2.045}] 0.2 [expr {$resistor_x - 1.755}] $ring_low
    matched_via1 [expr {$resistor_x - 0.415}] $outp_y
    matched_via1 [expr {$resistor_x + 0.415}] $outn_y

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
    matched_rect metal2 [expr {$drain_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$drain_x + 0.13}] $inverter_n
    matched_rect metal2 [expr {$drain_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$short_x + 0.16}] [expr {$gate_y + 0.13}]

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

# Origin 0 0, size 103.4 x 42.3 um, the array from y 8.1 up. Ports:
#   NTRIM    metal2, left edge, y 12.355 to 12.615
#   VSS      metal1 rail along the top, y 41.82 to 42.3
# Each group's node rises on metal3 to the top edge at the x that columns gives
# it, where the steering switch band above takes it.
proc draw_comparator_trimdac {columns} {
    set width 103.4
    set height 42.3
    set pairs {19.135 52.275 85.415}
    set strap 8.3
    set channel0 10.705
    set pitch 3.56
    set vss_line 1.3
    set ntrim_line 2.0
    set track_end 102.0

    matched_cell comparator_trimdac

    # RAIL AND TAP RING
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
    set group_line_x $columns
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
        # A group track runs from its group column to the farthest unit of that group in the
        # row and no further. Wiring on a group line is charged by each full-scale swing of the
        # outputs and bleeds back through the cascode into the next decision.
        foreach row [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            if {$row == 0 || $row == 17} continue
            set side [expr {$row % 2 ? 1 : -1}]
            set ends [dict create]
            for {set column 1} {$column <= 4} {incr column} {
                set pair_x [lindex $pairs [expr {$column / 2}]]
                dict lappend ends [trimdac_unit_group $column $row] \
                    [expr {$pair_x + ($column % 2 ? 16.29 : -16.29)}]
            }
            dict for {group xs} $ends {
                if {$group eq "g32" || $group eq "g16"} {
                    set track [expr {$group eq "g32" ? 1 : 2}]
                } else {
                    set track 3
                }
                set y [expr {$channel + $side * 0.42 * $track}]
                set line_x [dict get $group_line_x $group]
                lappend xs $line_x
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
                matched_rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
                matched_via2 $line_x $y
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

    # GROUP COLUMNS
    dict for {group x} $group_line_x {
        matched_rect metal3 [expr {$x - 0.165}] [expr {$channel0 - 1.6}] [expr {$x + 0.165}] $height
    }

    # PORTS
    matched_port NTRIM 1 metal2 0 [expr {$ntrim_low - 0.13}] 0.5 [expr {$ntrim_low + 0.13}]
    matched_port VSS 2 metal1 0 [expr {$height - 0.48}] $width $height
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

proc place_turned {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell v child 0 0 parent [um $x] [um $y]
}

# OUTPUT BALANCE
# OUTN picks up about 1 fF more to the rails than OUTP, in the StrongARM, where INN runs
# nearer the PMOS well, and in the upper band, which holds one more switch. A metal2 plate
# on the OUTP jog over a metal1 plate joined to the VSS strap evens them, because the
# StrongARM's common-mode kick at each latch edge turns any difference into offset.
proc balance_outp {x track_y rail_bottom strap_x} {
    set bottom [expr {$rail_bottom - 0.5}]
    vwire metal2 $x $bottom $track_y
    rect metal2 [expr {$x - 0.4}] $bottom [expr {$x + 1.1}] [expr {$track_y - 0.5}]
    rect metal1 [expr {$x - 0.5}] [expr {$bottom - 0.1}] $strap_x [expr {$track_y - 0.3}]
}

proc draw_comparator {} {
    global band tracks

    # CELLS
    if {[catch {draw_comparator_preamp} message]} {
        error "draw_comparator_preamp failed: $message"
    }
    read_pins comparator_preamp {INP INN OUTP OUTN SAMPLE NBIAS VDD VSS}
    draw_comparator_strongarm
    draw_comparator_srlatch
    draw_comparator_buffer
    draw_comparator_switch_n
    draw_comparator_switch_p

    # PLACEMENT
    # The switch bands meet at the midline, which the preamplifier outputs straddle.
    # The trim DAC lies under them all, and its group columns rise between the bands'
    # devices. The StrongARM row sits with its input tracks either side of the midline.
    lassign [bounds comparator_preamp] px0 py0 px1 py1
    set pre_outp [pin comparator_preamp OUTP]
    set pre_outn [pin comparator_preamp OUTN]
    set outp_pin [expr {([lindex $pre_outp 2] + [lindex $pre_outp 4]) / 2.0}]
    set outn_pin [expr {([lindex $pre_outn 2] + [lindex $pre_outn 4]) / 2.0}]
    if {$outp_pin >= $outn_pin} {
        error "preamplifier OUTP must lie below OUTN"
    }
    set pre_dx [expr {-$px0}]
    set pre_right [expr {$px1 + $pre_dx}]
    set band_x [expr {$pre_right + 2.4}]
    set width [expr {16 * $band(pitch)}]

    set columns [dict create]
    set nodes [dict create]
    foreach group {g32 g16 g8 g4 g2 g1 half} index {0 1 2 3 4 5 6} {
        dict set columns $group [expr {$band_x + [trimswitch_source $index]}]
        dict set nodes $group [expr {$band_x + [trimswitch_node $index]}]
    }
    if {[catch {draw_comparator_trimdac $columns} message]} {
        error "draw_comparator_trimdac failed: $message"
    }
    read_pins comparator_trimdac {NTRIM VSS}
    lassign [bounds comparator_trimdac] tx0 ty0 tx1 ty1
    if {abs($tx0) > 0.001} {
        error "trim DAC left edge at $tx0, expected 0"
    }
    set trim_dy [expr {-$ty0}]
    set trim_top [expr {$ty1 + $trim_dy}]
    set lower_depth [expr {$band(channel,g) + $band(track) * $band(tracks)}]
    set midline [expr {$trim_top + $lower_depth + 0.6}]
    set pre_dy [expr {$midline - ($outp_pin + $outn_pin) / 2.0}]
    if {$py0 + $pre_dy < $trim_top + 0.4} {
        error "preamplifier would overlap the trim DAC"
    }
    set inputs_mid [expr {([block_track comparator_strongarm g INP] + [block_track comparator_strongarm g INN]) / 2.0}]
    set row_y [expr {$midline - $inputs_mid}]
    set strongarm_x [expr {$band_x + $width + 2.8}]
    set latch_x [expr {$strongarm_x + 16 * $band(pitch)}]
    set buffer_x [expr {$latch_x + 8 * $band(pitch)}]
    load comparator -silent
    place comparator_trimdac 0 $trim_dy
    place comparator_preamp $pre_dx $pre_dy
    place comparator_switch_n $band_x $midline
    place_turned comparator_switch_p $band_x $midline
    place comparator_strongarm $strongarm_x $row_y
    place comparator_srlatch $latch_x $row_y
    place comparator_buffer $buffer_x $row_y

    # GROUP NODES AND TRIM BITS
    # Group lines end on their cascodes and switch nodes on their switches, through the
    # via stacks of the bands. The trim bits land on each band's gate track.
    set device_row [expr {$band(nrow) + $band(ndiff_y)}]
    foreach {group x} $columns {
        matched_via3 $x [expr {$trim_top - 0.3}]
        vwire metal4 $x [expr {$trim_top - 0.3}] [expr {$midline - $device_row}] 0.38
    }
    foreach {group x} $nodes {
        vwire metal4 $x [expr {$midline - $device_row}] [expr {$midline + $device_row}] 0.38
    }
    foreach input {T5 T4 T3 T2 T1 T0} index {0 1 2 3 4 5} {
        set x [expr {$band_x + [column_x [expr {2 * $index}]] + 0.45}]
        set upper [expr {$midline + [block_track comparator_switch_n g $input]}]
        set lower [expr {$midline - [block_track comparator_switch_p g $input]}]
        vwire metal4 $x $lower $upper 0.38
        matched_via3 $x $lower
    }

    # PREAMPLIFIER OUTPUTS
    # OUTP drops to the lower band's track and OUTN rises to the upper one's. Both tracks
    # then run past the bands and turn to the StrongARM input tracks.
    set outp_track [expr {$midline - [block_track comparator_switch_p n OUTP]}]
    set outn_track [expr {$midline + [block_track comparator_switch_n n OUTN]}]
    set band_end_x [expr {$band_x + $width}]
    foreach net {outp outn} pin [list $pre_outp $pre_outn] track_y [list $outp_track $outn_track] input {INP INN} {
        set x [expr {$pre_right + 0.5}]
        set turn_x [expr {$band_end_x + 0.8}]
        lassign [shifted $pin $pre_dx $pre_dy] layer x0 y0 x1 y1
        if {$layer ne "metal2"} {
            error "preamplifier $net on $layer, expected metal2"
        }
        set y [expr {($y0 + $y1) / 2.0}]
        hwire metal2 $y $x1 [expr {$x + 0.13}] [expr {$y1 - $y0}]
        vwire metal2 $x [expr {min($track_y, $y)}] [expr {max($y, $track_y)}]
        via2 $x $track_y
        hwire metal3 $track_y [expr {$x - 0.165}] $band_x
        hwire metal3 $track_y $band_end_x [expr {$turn_x + 0.165}]
        via2 $turn_x $track_y
        set input_y [expr {$row_y + [block_track comparator_strongarm g $input]}]
        vwire metal2 $turn_x $track_y $input_y
        via2 $turn_x $input_y
        hwire metal3 $input_y [expr {$turn_x - 0.165}] $strongarm_x
        top_label $net metal2 [expr {$x - 0.13}] [expr {min($y, $track_y) + 0.3}] [expr {$x + 0.13}] [expr {min($y, $track_y) + 0.6}]
    }

    # SUPPLIES
    # A metal1 strap beside the bands joins every VSS rail, and another the VDD rails
    set strap_x [expr {$band_x - 0.6}]
    set upper_vss [expr {$midline + $band(vss)}]
    set lower_vss [expr {$midline - $band(vss)}]
    set upper_vdd [expr {$midline + $band(vdd)}]
    set trim_vss [shifted [pin comparator_trimdac VSS] 0 $trim_dy]
    set pre_vss [shifted [pin comparator_preamp VSS] $pre_dx $pre_dy]
    set pre_vdd [shifted [pin comparator_preamp VDD] $pre_dx $pre_dy]
    foreach rail [list $trim_vss $pre_vss $pre_vdd] {
        if {[lindex $rail 0] ne "metal1"} {
            error "supply rail on [lindex $rail 0], expected metal1"
        }
    }
    rect metal1 $pre_right [lindex $pre_vss 2] [expr {$strap_x + 0.4}] [lindex $pre_vss 4]
    balance_outp [expr {$pre_right + 0.5}] $outp_track [lindex $pre_vss 2] [expr {$strap_x - 0.4}]
    vwire metal1 $strap_x [lindex $trim_vss 2] [expr {$upper_vss + 0.24}] 0.8
    hwire metal1 $upper_vss $strap_x $band_x 0.48
    hwire metal1 $lower_vss $strap_x $band_x 0.48
    set pre_vdd_y [expr {([lindex $pre_vdd 2] + [lindex $pre_vdd 4]) / 2.0}]
    set vdd_x [expr {$strap_x - 1.0}]
    hwire metal1 $pre_vdd_y $pre_right [expr {$vdd_x + 0.4}] 0.48
    vwire metal1 $vdd_x [expr {min($pre_vdd_y, $upper_vdd) - 0.24}] [expr {max($pre_vdd_y, $upper_vdd) + 0.24}] 0.8
    hwire metal1 $upper_vdd $vdd_x $band_x 0.48

    # The StrongARM row's rails reach the bands' over the turn
    set row_vss [expr {$row_y + $band(vss)}]
    set row_vdd [expr {$row_y + $band(vdd)}]
    set rail_x [expr {$strongarm_x - 0.4}]
    foreach row_rail [list $row_vss $row_vdd] band_rail [list $upper_vss $upper_vdd] {
        hwire metal1 $band_rail $band_end_x [expr {$rail_x + 0.4}] 0.48
        vwire metal1 $rail_x [expr {min($row_rail, $band_rail) - 0.24}] [expr {max($row_rail, $band_rail) + 0.24}] 0.8
        hwire metal1 $row_rail $rail_x $strongarm_x 0.48
    }

    # INNER NETS BETWEEN BANDS
    foreach net {latch_p latch_n} output {OUTP OUTN} {
        set y [expr {$row_y + [block_track comparator_strongarm g $output]}]
        top_label $net metal3 [expr {$latch_x - 0.3}] [expr {$y - 0.165}] [expr {$latch_x + 0.3}] [expr {$y + 0.165}]
    }
    set y [expr {$row_y + [block_track comparator_srlatch g QB]}]
    hwire metal3 $y [expr {$buffer_x - 0.3}] [expr {$buffer_x + 0.3}]

    # PORTS
    # Labelled in the order of the schematic's subcircuit line
    set ports {INP INN COMP LCLK SAMPLE CAL T5 T4 T3 T2 T1 T0 NBIAS NTRIM VCASC VDD VSS}
    set inputs {T5 T4 T3 T2 T1 T0 CAL}
    set band_top [expr {$midline + $band(channel,p) + $band(track) * $band(tracks)}]
    set index 0
    foreach port $ports {
        incr index
        if {$port in {INP INN SAMPLE NBIAS}} {
            top_label $port {*}[shifted [pin comparator_preamp $port] $pre_dx $pre_dy] $index
        } elseif {$port eq "VCASC"} {
            set y [expr {$midline - [block_track comparator_switch_p g VCASC]}]
            top_label VCASC metal3 $band_x [expr {$y - 0.165}] [expr {$band_x + 0.4}] [expr {$y + 0.165}] $index
        } elseif {$port eq "NTRIM"} {
            top_label $port {*}[shifted [pin comparator_trimdac $port] 0 $trim_dy] $index
        } elseif {$port in $inputs} {
            set x [expr {$band_x + [column_x [expr {2 * [lsearch $inputs $port]}]] + 0.45}]
            top_label $port metal4 [expr {$x - 0.19}] [expr {$band_top - 0.5}] [expr {$x + 0.19}] $band_top $index
        } elseif {$port eq "LCLK"} {
            set x [expr {$strongarm_x + 8 * $band(pitch)}]
            set y [expr {$row_y + $band(channel,p) + $band(track) * $band(tracks)}]
            top_label LCLK metal4 [expr {$x - 0.19}] [expr {$y - 0.4}] [expr {$x + 0.19}] $y $index
        } elseif {$port eq "COMP"} {
            set y [expr {$row_y + [block_track comparator_buffer n COMP]}]
            set x [expr {$buffer_x + 2 * $band(pitch)}]
            top_label COMP metal3 [expr {$x - 0.4}] [expr {$y - 0.165}] $x [expr {$y + 0.165}] $index
        } else {
            set y [expr {$port eq "VSS" ? $upper_vss : $upper_vdd}]
            set x [expr {$port eq "VSS" ? $strap_x : $vdd_x}]
            top_label $port metal1 [expr {$x - 0.4}] [expr {$y - 0.24}] [expr {$x + 0.4}] [expr {$y + 0.24}] $index
        }
    }
}

# MAIN

draw_comparator
load comparator -silent
select top cell
gds write [file join $build comparator.gds]
quit -noprompt
