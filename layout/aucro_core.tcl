# aucro_core: ring core drawn as four quadrants, each rotated by 90 degrees

# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#            layout/aucro_core.tcl <output.gds>

# slot width along the hole edge, so the hole is 2a square
set a 9.0

# Device bands of one quadrant, top to bottom: kind, W, L, island pitch (or
# island offsets), left edge of the first island, islands. An island is
# {nets gate}: nets run along its source and drain strips, left to right, so
# it has one finger less than nets. Stage nets end in _A or _B, the first or
# second stage of the quadrant, and the second stage's islands sit exactly
# one slot width right of the first's, so both stages get the same wiring.
# The ring nodes of a stage are home (its input, its latch output), out (its
# output) and lin (its latch input). The starving devices of a stage are two
# islands the same distance either side of its centre, alternating A B A B
# with the other stage's, and each has its drain in the middle. A dummy
# island of the same fingers sits between the two stages of the switch
# bands, and a dummy finger closes each band. Gate "-" ties a dummy to its
# strips. A band marked "beside" holds a quarter of a shared reference and
# sits left of the band before it, on the same rows. c_a is the centre of
# the first stage.
set c_a -3.4
proc at {c w} { return [expr {$c - $w / 2.0}] }

# island offsets A B A B for a stage split d either side of its centre
proc split_islands {d} { return [list 0.0 $::a [expr {2 * $d}] [expr {$::a + 2 * $d}]] }
set bands [list \
    [list ntap] \
    [list pfet 2.25 0.15 9.0 [at $c_a 0.73] {{{vdd latchp_A} lin_A} {{vdd latchp_B} lin_B}}] \
    [list pfet 0.42 0.15 9.0 [at $c_a 0.73] {{{vdd home_A} parkp_A} {{vdd home_B} parkp_B}}] \
    [list pfet 3.85 0.15 [split_islands 5.5] [at [expr {$c_a - 5.5}] 1.17] {{{latchp_A home_A latchp_A} vpc}
        {{latchp_B home_B latchp_B} vpc} {{latchp_A home_A latchp_A} vpc} {{latchp_B home_B latchp_B} vpc}}] \
    [list ntap vdd wide] \
    [list pfet 8.0 0.15 [split_islands 6.0] [at [expr {$c_a - 6.0}] 2.05] {{{loopp_A out_A loopp_A out_A loopp_A} vpc}
        {{loopp_B out_B loopp_B out_B loopp_B} vpc} {{loopp_A out_A loopp_A out_A loopp_A} vpc}
        {{loopp_B out_B loopp_B out_B loopp_B} vpc}}] \
    [list beside pfet 1.75 0.15 4.5 -30.0 {{{vdd vpd vdd} vpd}}] \
    [list pfet 7.0 0.15 4.5 [at $c_a 2.05] {{{head_A loopp_A head_A loopp_A head_A} home_A}
        {{vdd vdd vdd vdd vdd} -} {{head_B loopp_B head_B loopp_B head_B} home_B}}] \
    [list ntap] \
    [list ptap] \
    [list nfet 1.5 0.3 9.0 [at $c_a 0.88] {{{vss latchn_A} lin_A} {{vss latchn_B} lin_B}}] \
    [list nfet 3.5 0.5 [split_islands 6.0] [at [expr {$c_a - 6.0}] 1.87] {{{loopn_A out_A loopn_A} icoarse}
        {{loopn_B out_B loopn_B} icoarse} {{loopn_A out_A loopn_A} icoarse} {{loopn_B out_B loopn_B} icoarse}}] \
    [list beside nfet 1.625 3.0 8.0 -28.5 {{{vss icoarse vss} icoarse}}] \
    [list nfet 6.0 0.15 4.5 [at $c_a 1.17] {{{foot_A loopn_A foot_A} home_A} {{vss vss vss} -}
        {{foot_B loopn_B foot_B} home_B}}] \
    [list ptap] \
    [list nfet 2.0 1.0 [split_islands 6.5] [at [expr {$c_a - 6.5}] 2.87] {{{latchn_A home_A latchn_A} ifine}
        {{latchn_B home_B latchn_B} ifine} {{latchn_A home_A latchn_A} ifine} {{latchn_B home_B latchn_B} ifine}}] \
    [list beside nfet 1.0 1.0 4.5 -30.0 {{{vss ifine vss} ifine}}] \
    [list nfet 0.7 0.5 [split_islands 6.0] [at [expr {$c_a - 6.0}] 1.87] {{{latchn_A home_A latchn_A} icoarse}
        {{latchn_B home_B latchn_B} icoarse} {{latchn_A home_A latchn_A} icoarse} {{latchn_B home_B latchn_B} icoarse}}] \
    [list beside nfet 1.85 0.5 4.5 -30.0 {{{vss vpd} icoarse}}] \
    [list nfet 0.42 0.15 9.0 [at $c_a 0.73] {{{vss home_A} parkn_A} {{vss home_B} parkn_B}}] \
    [list ptap] \
    [list nfet 7.5 0.15 4.5 [at [expr {$c_a - 2.25}] 2.05] {{{vss foot_A vss foot_A vss} run}
        {{vss foot_A vss foot_A vss} run} {{vss foot_B vss foot_B vss} run} {{vss foot_B vss foot_B vss} run}}] \
    [list ptap] \
    [list ntap] \
    [list pfet 7.5 0.15 4.5 [at [expr {$c_a - 2.25}] 3.81] {{{vdd head_A vdd head_A vdd head_A vdd head_A vdd} runb}
        {{vdd head_A vdd head_A vdd head_A vdd head_A vdd} runb} {{vdd head_B vdd head_B vdd head_B vdd head_B vdd} runb}
        {{vdd head_B vdd head_B vdd head_B vdd head_B vdd} runb}}] \
    [list ntap] \
]

# Dummy length in um added to the track of these nets, in the first band
# that carries them. Interdigitation puts the two stages of a quadrant in
# different surroundings, and this makes up the extracted capacitance that
# the lighter stage's nets lack. Tuned on the present table.
set stage_trim {loopn_B 3.92 loopp_B 8.41 head_B 4.24 foot_B 6.06 latchn_A 3.26 latchp_A 0.89}

# The same for ring nodes, in the last band that carries them, where the
# node track has only supply tracks beside it. The odd nodes come out
# lighter, because the out run of slot A and the home run of slot B are the
# same node and face each other.
set node_trim {home_B 2.96}

# nodes that park high, a snapshot of the running mode
set park_high {1 3 4 6}

# The bands start this far below the hole edge, so that the top bands of
# the next quadrant clear this quadrant's right end with the well spacing.
set band_gap 8.5

# Vertical wires, x in the quadrant frame. Per-slot ones are offsets from
# the left edge of the node devices of the slot, whose stage centre is at
# stage_middle. The bus stubs land on the node pins at the hole edge, and
# the nodes run down on met4, 3 um apart, so that no node wire has a close
# neighbour. The other nets of the slot have met3 straps in pairs between
# the node runs, and nets that never share a band share a strap line.
set stage_middle 4.75
set node_pins {home 0.9 out 1.6 lin 4.4}
set node_runs {home 3.25 lin 6.25 out 9.25}
set slot_straps {parkp 1.4 latchp 2.1 loopp 2.1 loopn 2.1 parkn 2.1 latchn 4.4 head 5.1 foot 7.4 vss 8.1}
set column_straps {vss -24.2 vdd -23.5 icoarse -22.8 ifine -22.1 vpd -21.4 vpc -20.7 run -20.0 runb -19.3}

# Strip tracks of a band are at least this far apart: 0.7 um in the
# quadrants, where the ring nodes have tracks, and 0.5 um in the filter
# block.
set track_step 0.5
set node_track_step 0.7

# The rings are stacked up from here unless the column ends lower. At this
# height the innermost one crosses the column's last n tap, and all of them
# clear the filter resistor in the corner.
set ring_floor -117.5

# met4 rings, outermost first: name and width
set rails {vss 1.2 vdd 1.2 icoarse 0.6 ifine 0.6 vpc 0.6 vpd 0.6 run 0.6 runb 0.6}

# node bus in the hole: track offsets from the hole edge
set track_pitch 0.5
set track_first 0.3
set track_width 0.14
# The node devices of a slot sit this far from its left edge, so that the
# home pin clears the turn of the bus at the corner.
set pin_shift 0.85

# Events along a slot, measured downstream from its upstream edge. The exit,
# out and home stubs land on the slot's pins at 4.4, 1.6 and 0.9 um from the
# left edge of its node devices.
set u_exit [expr {$a - $pin_shift - 4.4}]
set u_jog43 [expr {$u_exit + 0.7}]
set u_bridge [expr {$u_exit + 1.4}]
set u_jog12 [expr {$u_exit + 2.1}]
set u_out [expr {$a - $pin_shift - 1.6}]
set u_home [expr {$a - $pin_shift - 0.9}]
set u_spoke [expr {$a / 2.0}]

# ---------------------------------------------------------------------------
# drawing primitives

set q 0

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

# rotate by q quarter turns about the core centre
proc rot {x y} {
    switch $::q {
        0 { return [list $x $y] }
        1 { return [list [expr {-$y}] $x] }
        2 { return [list [expr {-$x}] [expr {-$y}]] }
        3 { return [list $y [expr {-$x}]] }
    }
}

proc R {layer x1 y1 x2 y2} {
    lassign [rot $x1 $y1] ax ay
    lassign [rot $x2 $y2] bx by
    set lx [on_grid [expr {min($ax, $bx)}]]
    set ly [on_grid [expr {min($ay, $by)}]]
    set ux [on_grid [expr {max($ax, $bx)}]]
    set uy [on_grid [expr {max($ay, $by)}]]
    box values ${lx}um ${ly}um ${ux}um ${uy}um
    paint $layer
}

# square centred on x y
proc sq {layer x y size} {
    set h [expr {$size / 2.0}]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcon {x y} { sq li $x $y 0.17; sq viali $x $y 0.17; sq m1 $x $y 0.29 }
proc via1 {x y} { sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26 }
proc via2 {x y} { sq m2 $x $y 0.37; sq m3 $x $y 0.37; sq via2 $x $y 0.28 }
proc via3 {x y} { sq m3 $x $y 0.38; sq m4 $x $y 0.38; sq via3 $x $y 0.32 }

# vias onto a 0.3 um met2 track, which gives the met2 surround along itself
proc via1t {x y} { sq m1 $x $y 0.32; sq via1 $x $y 0.26 }
proc via2t {x y} { sq m3 $x $y 0.34; sq via2 $x $y 0.28 }

# via onto a narrow horizontal bus track, with the met2 surround it needs
proc via2b {x y} {
    sq m3 $x $y 0.34; sq via2 $x $y 0.28
    R m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
}

# horizontal and vertical wires of width w
proc hw {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    R $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vw {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    R $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# poly contact with its li pad, centred on x y
proc pcon {x y} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    sq pc $x $y 0.17
    R li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
}

# ---------------------------------------------------------------------------
# device islands and bands

set sd 0.29

# Contact strip of a source or drain at centre x over the diffusion y1..y2:
# licon, li, mcon and a met1 strip from m1lo to m1hi.
proc strip {kind x y1 y2 m1lo m1hi} {
    set c [expr {$kind eq "nfet" ? "ndc" : "pdc"}]
    R $c [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    R li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    R viali [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    R m1 [expr {$x - 0.13}] [expr {min($m1lo, $y1)}] [expr {$x + 0.13}] [expr {max($m1hi, $y2)}]
}

# A ring node's drain strip: contacts and li over the whole width, met1
# only where its via meets the track, so that the neighbouring source strips
# face thin li and not a met1 wall. Drain resistance costs nothing here.
proc drain_strip {kind x y1 y2 ty} {
    set c [expr {$kind eq "nfet" ? "ndc" : "pdc"}]
    R $c [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    R li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    # the li contact as near the track as the diffusion allows
    set yv [expr {min(max($ty, $y1 + 0.145), $y2 - 0.145)}]
    R viali [expr {$x - 0.085}] [expr {$yv - 0.085}] [expr {$x + 0.085}] [expr {$yv + 0.085}]
    R m1 [expr {$x - 0.13}] [expr {min($ty, $yv) - 0.16}] [expr {$x + 0.13}] [expr {max($ty, $yv) + 0.16}]
}

# one island at x (left edge of diffusion), diffusion y..y+w; returns the
# strip centres and the x of its right edge. Nets in drains, with their
# track y, get drain strips.
proc island {kind x y w l nets gate m1lo gy {drains {}}} {
    global sd
    set nf [expr {[llength $nets] - 1}]
    set x2 [expr {$x + $sd + $nf * ($l + $sd)}]
    set top [expr {$y + $w}]
    R [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}] $x $y $x2 $top
    set centres {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x + $sd / 2.0 + $i * ($l + $sd)}]
        lappend centres $xc
        set n [lindex $nets $i]
        if {[dict exists $drains $n]} {
            drain_strip $kind $xc $y $top [dict get $drains $n]
        } else {
            strip $kind $xc $y $top $m1lo $top
        }
    }
    # gates up to a poly bar above the diffusion
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + $sd + $i * ($l + $sd)}]
        R poly $xg [expr {$y - 0.13}] [expr {$xg + $l}] [expr {$top + 0.50}]
    }
    set mid [expr {($x + $x2) / 2.0}]
    set bx1 [expr {min($x + $sd, $mid - 0.135)}]
    set bx2 [expr {max($x2 - $sd, $mid + 0.135)}]
    R poly $bx1 [expr {$top + 0.15}] $bx2 [expr {$top + 0.50}]
    set yp [expr {$top + 0.335}]
    pcon $mid $yp
    if {$gate eq "-"} {
        # dummy: gate to its first strip through li
        set xs [lindex $centres 0]
        R li [expr {$xs - 0.085}] $top [expr {$xs + 0.085}] [expr {$yp + 0.085}]
        R li [expr {$xs - 0.085}] [expr {$yp - 0.085}] $mid [expr {$yp + 0.085}]
    } else {
        R li [expr {$mid - 0.085}] $yp [expr {$mid + 0.085}] [expr {$top + 0.84}]
        mcon $mid [expr {$top + 0.75}]
        R m1 [expr {$mid - 0.13}] [expr {$top + 0.6}] [expr {$mid + 0.13}] [expr {$gy + 0.16}]
        via1t $mid $gy
    }
    return [list $centres $x2]
}

# A band of islands from x0; returns its bottom y. Tracks of the strip nets
# run over the diffusion on met2, the gate track above the poly bar.
proc band {spec x0 ytop straps} {
    global sd stage_centre stage_trim node_trim trimmed band_number last_band track_step
    lassign $spec kind w l pitch first islands
    if {$kind eq "ntap" || $kind eq "ptap"} {
        return [tapband $kind $x0 $ytop $straps [lindex $spec 1] [lindex $spec 2]]
    }
    # Strip nets, the first stage's at the top and the second stage's in
    # reverse order at the bottom, so the two stages' tracks see the same
    # kind of neighbours.
    set first_stage {}
    set shared {}
    foreach isl $islands {
        foreach n [lindex $isl 0] {
            if {[string match *_A $n]} {
                if {$n ni $first_stage} { lappend first_stage $n }
            } elseif {![string match *_B $n] && $n ni $shared} {
                lappend shared $n
            }
        }
    }
    # The home node goes outermost, away from the supply track in the middle.
    set first_stage [concat [lsearch -all -inline $first_stage home_*] [lsearch -all -inline -not $first_stage home_*]]
    set second_stage {}
    foreach n $first_stage { set second_stage [linsert $second_stage 0 [string range $n 0 end-1]B] }
    set rail [expr {$kind eq "nfet" ? "vss" : "vdd"}]
    if {$rail ni $shared} { lappend shared $rail }
    set nets [concat $first_stage $shared $second_stage]
    set ntr [llength $nets]

    # gate nets, one track each above the poly bars
    set gate_first {}
    set gate_shared {}
    foreach isl $islands {
        set g [lindex $isl 1]
        if {$g eq "-"} continue
        if {[string match *_A $g]} {
            if {$g ni $gate_first} { lappend gate_first $g }
        } elseif {![string match *_B $g] && $g ni $gate_shared} {
            lappend gate_shared $g
        }
    }
    set gate_second {}
    foreach g $gate_first { set gate_second [linsert $gate_second 0 [string range $g 0 end-1]B] }
    set gates [concat $gate_shared $gate_first $gate_second]
    set ngt [expr {max(1, [llength $gates])}]
    set top [expr {$ytop - 0.9 - ($ngt - 1) * 0.5}]
    set y [expr {$top - $w}]
    # In the quadrants the strip tracks of the stage bands spread over a wide
    # diffusion. A reference band beside them keeps the plain pitch, because
    # the supply track of the band it sits beside runs through its straps.
    set step $track_step
    if {$track_step > 0.5 && $first_stage ne "" && $ntr > 1} {
        set step [expr {max($track_step, min(1.2, ($w - 0.5) / ($ntr - 1)))}]
    }
    set trk_lo [expr {$top - 0.2 - ($ntr - 1) * $step}]
    set m1lo [expr {$trk_lo - 0.16}]

    # islands on the pitch or at the listed offsets, and a dummy finger at
    # each end, no further out than the closest gap between islands and at
    # most 1 um
    set nf [expr {[llength [lindex $islands 0 0]] - 1}]
    set width [expr {$sd + $nf * ($l + $sd)}]
    if {[llength $pitch] > 1} {
        set offsets $pitch
        set space 1e9
        foreach o1 [lrange $offsets 0 end-1] o2 [lrange $offsets 1 end] { set space [expr {min($space, $o2 - $o1)}] }
    } else {
        set offsets {}
        for {set i 0} {$i < [llength $islands]} {incr i} { lappend offsets [expr {$i * $pitch}] }
        set space $pitch
    }
    set gap [expr {min($space - $width, 1.0)}]
    set single [expr {2 * $sd + $l}]
    set placed [list [list [expr {$first - $gap - $single}] [list $rail $rail] -]]
    foreach isl $islands offset $offsets {
        lappend placed [list [expr {$first + $offset}] {*}$isl]
    }
    set last [lindex $islands end 0]
    set xlast [expr {$first + [lindex $offsets end] + $sd + ([llength $last] - 1) * ($l + $sd) + $gap}]
    lappend placed [list $xlast [list $rail $rail] -]
    set drains {}
    foreach n $nets {
        if {[regexp {^(home|out)_} $n]} { dict set drains $n [expr {$top - 0.2 - [lsearch -exact $nets $n] * $step}] }
    }
    set xs {}
    set gate_xs {}
    foreach item $placed {
        lassign $item x inets igate
        set gy [expr {$top + 0.75 + max(0, [lsearch -exact $gates $igate]) * 0.5}]
        lassign [island $kind $x $y $w $l $inets $igate $m1lo $gy $drains] centres x2
        if {$igate ne "-"} { lappend gate_xs $igate [expr {($x + $x2) / 2.0}] }
        if {$igate eq "-"} {
            # a dummy's strips share one rail via, since its fingers may be too close for two
            set ty [expr {$top - 0.2 - [lsearch -exact $nets $rail] * $step}]
            R m1 [expr {[lindex $centres 0] - 0.13}] [expr {$ty - 0.16}] [expr {[lindex $centres end] + 0.13}] [expr {$ty + 0.16}]
            via1t [lindex $centres 0] $ty
            lappend xs $rail [lindex $centres 0] $rail [lindex $centres end]
            continue
        }
        set prev {}
        foreach xc $centres n $inets {
            set ty [expr {$top - 0.2 - [lsearch -exact $nets $n] * $step}]
            via1t $xc $ty
            lappend xs $n $xc
            # neighbouring strips of one net share a met1 bar at their track
            if {$prev ne "" && [lindex $prev 0] eq $n} {
                R m1 [lindex $prev 1] [expr {$ty - 0.16}] $xc [expr {$ty + 0.16}]
            }
            set prev [list $n $xc]
        }
    }
    set x0 [lindex $placed 0 0]
    set xend $x2

    # Tracks. A stage track is made symmetric about its stage's centre, so
    # that the straps of the other stage cross it as often on one side as on
    # the other, and both stages see the same crossings.
    foreach n $nets {
        set ty [expr {$top - 0.2 - [lsearch -exact $nets $n] * $step}]
        set lo 1e9; set hi -1e9
        foreach {m xc} $xs { if {$m eq $n} { set lo [expr {min($lo, $xc)}]; set hi [expr {max($hi, $xc)}] } }
        if {[regexp {_([AB])$} $n -> stage]} {
            foreach {m xs_} $straps { if {$m eq $n} { set lo [expr {min($lo, $xs_)}]; set hi [expr {max($hi, $xs_)}] } }
            set c $stage_centre($stage)
            set r [expr {max($c - $lo, $hi - $c)}]
            set lo [expr {$c - $r}]; set hi [expr {$c + $r}]
            if {[dict exists $stage_trim $n] && ![info exists trimmed($n)]} {
                set lo [expr {$lo - [dict get $stage_trim $n]}]
                set trimmed($n) 1
            }
            if {[dict exists $node_trim $n] && $last_band($n) == $band_number} {
                set lo [expr {$lo - [dict get $node_trim $n]}]
            }
        }
        foreach {m xs_} $straps { if {$m eq $n} { set lo [expr {min($lo, $xs_)}]; set hi [expr {max($hi, $xs_)}]
            via2t $xs_ $ty } }
        hw m2 [expr {$lo - 0.185}] [expr {$hi + 0.185}] $ty 0.3
        track_seen $n $ty
    }

    # gate tracks
    foreach g $gates {
        set gy [expr {$top + 0.75 + [lsearch -exact $gates $g] * 0.5}]
        set lo 1e9; set hi -1e9
        foreach {m xc} $gate_xs { if {$m eq $g} { set lo [expr {min($lo, $xc)}]; set hi [expr {max($hi, $xc)}] } }
        foreach {m xs_} $straps { if {$m eq $g} { set lo [expr {min($lo, $xs_)}]; set hi [expr {max($hi, $xs_)}] } }
        if {[regexp {_([AB])$} $g -> stage]} {
            set c $stage_centre($stage)
            set r [expr {max($c - $lo, $hi - $c)}]
            set lo [expr {$c - $r}]; set hi [expr {$c + $r}]
        }
        foreach {m xs_} $straps { if {$m eq $g} { via2t $xs_ $gy } }
        hw m2 [expr {$lo - 0.185}] [expr {$hi + 0.185}] $gy 0.3
        track_seen $g $gy
    }
    set bottom [expr {min($y - 0.13, $m1lo)}]
    if {$kind eq "pfet"} {
        R nwell [expr {$x0 - 0.4}] [expr {$bottom - 0.4}] [expr {$xend + 0.4}] [expr {$ytop + 0.2}]
    }
    return [list $bottom $x0 $xend]
}

# tap strip across the column, tied to its supply track; a wide one also
# reaches the references left of the column
proc tapband {kind x0 ytop straps {net ""} {wide ""}} {
    global device_left device_right shared_left
    set x0 [expr {$kind eq "ptap" || $wide ne "" ? $shared_left : $device_left}]
    set column_right $device_right
    if {$net eq ""} { set net [expr {$kind eq "ntap" ? "vdd" : "vss"}] }
    set diff [expr {$kind eq "ntap" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "ntap" ? "nsc" : "psc"}]
    set yc [expr {$ytop - 0.5}]
    R $diff $x0 [expr {$yc - 0.21}] $column_right [expr {$yc + 0.21}]
    R $cont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$column_right - 0.12}] [expr {$yc + 0.085}]
    R li [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$column_right - 0.04}] [expr {$yc + 0.085}]
    R viali [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$column_right - 0.12}] [expr {$yc + 0.085}]
    R m1 [expr {$x0 + 0.06}] [expr {$yc - 0.16}] [expr {$column_right - 0.06}] [expr {$yc + 0.16}]
    for {set x [expr {$x0 + 0.5}]} {$x < $column_right - 0.4} {set x [expr {$x + 2.0}]} {
        sq via1 $x $yc 0.26
    }
    set lo [expr {$x0 + 0.06}]
    set hi [expr {$column_right - 0.06}]
    foreach {m xs} $straps { if {$m eq $net} { via2t $xs $yc
        set lo [expr {min($lo, $xs - 0.19)}]; set hi [expr {max($hi, $xs + 0.19)}] } }
    hw m2 $lo $hi $yc 0.32
    track_seen $net $yc
    if {$kind eq "ntap"} {
        R nwell [expr {$x0 - 0.4}] [expr {$yc - 1.0}] [expr {$column_right + 0.4}] [expr {$ytop + 0.2}]
    }
    return [list [expr {$yc - 0.4}] $x0 $column_right]
}

# every track of every net in the column, and the highest and lowest
proc track_seen {net y} {
    global track_top track_bottom track_ys
    lappend track_ys($net) $y
    if {![info exists track_top($net)] || $y > $track_top($net)} { set track_top($net) $y }
    if {![info exists track_bottom($net)] || $y < $track_bottom($net)} { set track_bottom($net) $y }
}

# ---------------------------------------------------------------------------
# Node bus: four signal tracks, each between two grounded shields, along the
# hole edge. Physical track 2s - 1 carries signal track s, the even tracks
# are shields.

proc track_y {t} {
    global a track_first track_pitch
    return [expr {-$a + $track_first + $t * $track_pitch}]
}

proc signal_y {s} {
    return [track_y [expr {2 * $s - 1}]]
}

# met3 jump from signal track s1 to s2 over whatever lies between
proc bridge {x s1 s2} {
    via2b $x [signal_y $s1]
    via2b $x [signal_y $s2]
    vw m3 $x [signal_y $s1] [signal_y $s2] 0.34
}

# met3 stub from the hole edge to signal track s
proc stub {x s} {
    global a
    via2b $x [signal_y $s]
    vw m3 $x [expr {-$a}] [signal_y $s] 0.34
}

proc bus {} {
    global a track_width u_exit u_jog43 u_bridge u_jog12 u_out u_home u_spoke
    set corner [expr {[track_y 8] + $a + 0.45}]
    set h [expr {$track_width / 2.0}]
    set xin [expr {$a - $corner}]
    set ytop [expr {-$a + $corner}]

    # shields
    foreach t {0 2 4 6 8} {
        set y [track_y $t]
        hw m2 [expr {$y - $h}] $xin $y $track_width
        vw m2 $y [expr {$y - $h}] $ytop $track_width
    }

    # Where each signal track ends and starts again within a slot. Every
    # piece is drawn from the event where it starts to the one where it ends:
    # from the second slot to the first, or from the first slot round the
    # corner into the second slot of the next quadrant.
    array set u_end [list 3 $u_exit 4 $u_jog43 2 $u_bridge 1 $u_jog12]
    array set u_start [list 3 $u_jog43 4 $u_bridge 2 $u_jog12 1 $u_home]
    foreach s {1 2 3 4} {
        set y [signal_y $s]
        hw m2 [expr {-$u_end($s) - 0.185}] [expr {$a - $u_start($s) + 0.185}] $y $track_width
        hw m2 [expr {$y - $h}] [expr {-$u_start($s) + 0.185}] $y $track_width
        vw m2 $y [expr {$y - $h}] [expr {-$a + $u_end($s) + 0.185}] $track_width
    }

    # events of both slots, and a met1 spoke that ties the shields together
    foreach xr [list $a 0.0] {
        stub [expr {$xr - $u_exit}] 3
        bridge [expr {$xr - $u_jog43}] 4 3
        bridge [expr {$xr - $u_bridge}] 2 4
        bridge [expr {$xr - $u_jog12}] 1 2
        stub [expr {$xr - $u_out}] 2
        stub [expr {$xr - $u_home}] 1
        set x [expr {$xr - $u_spoke}]
        vw m1 $x [track_y 0] [track_y 8] 0.3
        foreach t {0 2 4 6 8} { via1 $x [track_y $t] }
    }
}

# ---------------------------------------------------------------------------
# one quadrant: stages 2q and 2q+1

proc quadrant {} {
    global a q bands slot_straps node_runs stage_middle band_gap column_straps rails park_high column_left
    global device_left device_right pin_shift ring_floor
    global track_top track_bottom track_ys trimmed
    array unset track_top
    array unset track_bottom
    array unset track_ys
    array unset trimmed

    # straps of this quadrant
    set straps {}
    set tops {}
    set runs {}
    foreach {slot x0} [list A [expr {$pin_shift - $a}] B $pin_shift] {
        set ::stage_centre($slot) [expr {$x0 + $stage_middle}]
        foreach {net dx} $node_runs {
            lappend straps ${net}_$slot [expr {$x0 + $dx}]
            lappend runs ${net}_$slot $x0
        }
        # Both supply straps run up to the hole edge, so that both stages'
        # out runs see the same neighbour. The first slot's ties the outer
        # shield there, at the midline where no node stub is near.
        foreach {net dx} $slot_straps {
            set n [expr {$net eq "vss" ? $net : "${net}_$slot"}]
            lappend straps $n [expr {$x0 + $dx}]
            if {$net eq "vss"} {
                lappend tops $n [expr {$x0 + $dx}] [expr {$slot eq "A" ? -$a + 0.3 : -$a - 0.3}]
            } else {
                lappend tops $n [expr {$x0 + $dx}] -
            }
        }
    }
    foreach {net x} $column_straps { lappend straps $net $x }

    # bands, and the last band of each strip net
    array unset ::last_band
    set i 0
    foreach spec $bands {
        foreach island [lindex $spec 5] {
            foreach net [lindex $island 0] { set ::last_band($net) $i }
        }
        incr i
    }
    set y [expr {-$a - $band_gap}]
    set well_top {}
    set shared_straps {}
    foreach {net x} $column_straps { lappend shared_straps $net $x }
    set ::band_number -1
    set ::track_step $::node_track_step
    foreach spec $bands {
        incr ::band_number
        if {[lindex $spec 0] eq "beside"} {
            lassign [band [lrange $spec 1 end] $column_left $row_top $shared_straps] bottom
            set y [expr {min($y, $bottom - 0.5)}]
            continue
        }
        set row_top $y
        lassign [band $spec $column_left $y $straps] bottom
        # one n well over every run of p bands and n taps
        if {[lindex $spec 0] in {pfet ntap}} {
            if {$well_top eq ""} { set well_top [expr {$row_top + 0.2}] }
            set well_bottom [expr {$bottom - 0.6}]
        } elseif {$well_top ne ""} {
            R nwell [expr {$device_left - 0.4}] $well_bottom [expr {$device_right + 0.4}] $well_top
            set well_top {}
        }
        set y [expr {$bottom - 0.5}]
    }
    if {$well_top ne ""} {
        R nwell [expr {$device_left - 0.4}] $well_bottom [expr {$device_right + 0.4}] $well_top
    }
    set ::track_step 0.5
    set column_bottom [expr {min($y, $ring_floor)}]

    # supply rings
    set ry [expr {$column_bottom + 0.5}]
    set rail_y {}
    foreach {net w} $rails {
        set yc [expr {$ry + $w / 2.0}]
        hw m4 [expr {$yc - $w / 2.0}] $a $yc $w
        vw m4 $yc [expr {$yc - $w / 2.0}] [expr {-$a}] $w
        dict set rail_y $net $yc
        set ry [expr {$ry + $w + 0.4}]
    }
    uplevel 0 [list set ::rail_centers $rail_y]

    # park straps end on the rail that sets the parked level
    foreach {slot k} [list A [expr {2 * $q}] B [expr {2 * $q + 1}]] {
        if {$k in $park_high} {
            set park($slot) {parkn vss parkp run}
        } else {
            set park($slot) {parkn runb parkp vdd}
        }
    }

    # straps: slot straps from the node zone, column straps from their top track
    foreach {net x ytop} $tops {
        if {$ytop eq "-"} { set ytop $track_top($net) }
        strap $net $x $ytop $rail_y park
    }
    foreach {net x} $column_straps {
        if {![info exists track_top($net)]} continue
        strap $net $x $track_top($net) $rail_y park
    }
    foreach {net x0} $runs {
        node_run $net $x0
    }

    bus
}

# A node from its pin at the hole edge to its met4 run. The out pin jogs
# across the other two on met4 just below the hole, and home and lin jog on
# met3 below that, so no node wire crosses another on its own layer.
proc node_run {net x0} {
    global a node_pins node_runs track_ys
    set kind [lindex [split $net _] 0]
    set xp [expr {$x0 + [dict get $node_pins $kind]}]
    set xr [expr {$x0 + [dict get $node_runs $kind]}]
    set top [expr {-$a + 0.19}]
    if {$kind eq "out"} {
        set yj [expr {-$a - 2.5}]
        vw m3 $xp [expr {$yj - 0.19}] $top 0.38
        via3 $xp $yj
        hw m4 [expr {$xp - 0.19}] [expr {$xr + 0.19}] $yj 0.38
    } else {
        set yj [expr {-$a - 4.0}]
        vw m3 $xp [expr {$yj - 0.19}] $top 0.38
        hw m3 [expr {$xp - 0.19}] [expr {$xr + 0.19}] $yj 0.38
        via3 $xr $yj
    }
    # a via stack onto every track of the node, with enough met3 for its area rule
    set ys [lsort -real $track_ys($net)]
    vw m4 $xr [expr {[lindex $ys 0] - 0.19}] [expr {$yj + 0.19}] 0.38
    foreach y $ys {
        vw m3 $xr [expr {$y - 0.35}] [expr {$y + 0.35}] 0.38
        via3 $xr $y
    }
}

proc strap {net x ytop rail_y parkvar} {
    global track_bottom a
    upvar $parkvar park
    if {[regexp {^(park[np])_([AB])$} $net -> kind slot]} {
        set net [dict get $park($slot) $kind]
    }
    if {$net eq "vss" && $ytop > -$a} {
        # the slot supply strap also ties the outer shield
        via2b $x $ytop
    }
    if {[dict exists $rail_y $net]} {
        set ybot [dict get $rail_y $net]
        via3 $x $ybot
    } else {
        set ybot $track_bottom($net)
    }
    set lo [expr {min($ybot, $ytop) - 0.19}]
    set hi [expr {max($ybot, $ytop) + 0.19}]
    if {[info exists track_bottom($net)]} { set lo [expr {min($lo, $track_bottom($net) - 0.19)}] }
    if {$hi - $lo < 0.7} { set hi [expr {$lo + 0.7}] }
    vw m3 $x $lo $hi 0.38
}

# ---------------------------------------------------------------------------
# PMOS gate-line filter, in the empty corner left of quadrant 0's bands:
# the bypass and the hold-off in a few small bands, the resistor and
# capacitors beside them

set filter_bands [list \
    [list pfet 0.42 8.0 9.0 -62.0 {{{vdd hold} runb}}] \
    [list pfet 1.0 0.15 4.0 -62.0 {{{vdd bypass} hold} {{vdd bypassb} bypass}}] \
    [list pfet 4.0 0.15 4.0 -62.0 {{{vpc vpd vpc vpd vpc} bypassb} {{vpc vpc vpc} bypass}}] \
    [list ntap] \
    [list ptap] \
    [list nfet 0.5 0.15 4.0 -62.0 {{{vss hold vss} runb} {{vss bypass} hold} {{vss bypassb} bypass}}] \
    [list nfet 2.0 0.15 4.0 -62.0 {{{vpc vpd vpc} bypass} {{vpc vpc} bypassb}}] \
    [list ptap] \
]

# local straps, left to right; the ring nets leave upwards to their rings,
# the leftmost lowest so that no strap crosses another net's wire
set filter_straps {vss -40.0 vdd -39.3 vpc -38.6 vpd -37.9 runb -37.2 hold -36.5 bypass -35.8 bypassb -35.1}
set filter_exit {vss -36.0 vdd -35.3 vpc -34.6 vpd -33.9 runb -33.2}

# a generator cell with its origin at x y; llx lly is the lower left corner
# of the cell about its origin, which "move to" places
proc gencell_at {name cell x y llx lly args} {
    box values 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
    select cell $name
    lassign [rot [expr {$x + $llx}] [expr {$y + $lly}]] px py
    move to ${px}um ${py}um
    select clear
}

# bands from y down between the given well edges, one n well over every run
# of p bands and n taps; returns the y below the last band
proc filter_rows {specs y well_left well_right straps} {
    set well_top {}
    foreach spec $specs {
        set row_top $y
        lassign [band $spec $well_left $y $straps] bottom
        if {[lindex $spec 0] in {pfet ntap}} {
            if {$well_top eq ""} { set well_top [expr {$row_top + 0.2}] }
            set well_bottom [expr {$bottom - 0.6}]
        } elseif {$well_top ne ""} {
            R nwell $well_left $well_bottom $well_right $well_top
            set well_top {}
        }
        set y [expr {$bottom - 0.5}]
    }
    if {$well_top ne ""} { R nwell $well_left $well_bottom $well_right $well_top }
    return $y
}

# met3 straps of the filter block, each from its lowest track to its highest
# track or its exit, and the exits to the rings
proc filter_straps {straps exits reach} {
    global track_top track_bottom rail_centers
    foreach {net x} $straps {
        set lo $track_bottom($net); set hi $track_top($net)
        if {[dict exists $exits $net]} { set hi [expr {max($hi, [dict get $exits $net])}] }
        if {[dict exists $reach $net]} {
            set lo [expr {min($lo, [dict get $reach $net])}]
            set hi [expr {max($hi, [dict get $reach $net])}]
        }
        vw m3 $x [expr {$lo - 0.19}] [expr {$hi + 0.19}] 0.38
        if {[dict exists $exits $net]} {
            set y [dict get $exits $net]
            set xr [dict get $rail_centers $net]
            hw m3 $xr $x $y 0.38
            via3 $xr $y
        }
    }
}

# resistor end: li, contacts and vias up to a met3 pad
proc res_end {x y} {
    R li [expr {$x - 0.175}] [expr {$y - 0.3}] [expr {$x + 0.175}] [expr {$y + 0.3}]
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc filter_block {} {
    global filter_bands filter_straps filter_exit
    global rail_centers device_left device_right shared_left
    global track_top track_bottom
    set saved [list $device_left $device_right $shared_left]

    # bypass and the hold-off
    array unset track_top
    array unset track_bottom
    set device_left -66.0; set device_right -34.6; set shared_left -66.0
    filter_rows $filter_bands -38.0 -66.4 -34.2 $filter_straps
    filter_straps $filter_straps $filter_exit {vss -72.0 vpd -102.67 hold -63.5}
    lassign $saved device_left device_right shared_left

    # capacitors and the resistor chain, drawn by the PDK generators
    gencell_at filter_cap sky130_fd_pr__cap_mim_m3_1 -84.0 -58.0 -15.93 -15.2 w 30 l 30
    gencell_at hold_cap sky130_fd_pr__cap_mim_m3_1 -52.0 -68.0 -3.93 -3.2 w 6 l 6
    gencell_at filter_res sky130_fd_pr__res_high_po_0p35 -68.0 -90.0 -32.96 -13.75 l 27.5 w 0.35 nx 80 snake 1 guard 0

    # filter capacitor: top plate to the vpc exit, bottom plate strip to the vss exit
    vw m4 -84.0 -44.0 -34.4 1.0
    via3 -84.0 -34.6
    vw m4 -68.33 -50.0 -35.8 0.48
    via3 -68.33 -36.0

    # hold capacitor: top plate to the hold strap, bottom plate strip to vss
    vw m4 -52.0 -66.0 -63.0 1.0
    hw m4 -52.0 -36.5 -63.5 1.0
    via3 -36.5 -63.5
    vw m4 -48.33 -71.8 -66.0 0.48
    hw m4 -48.33 -40.0 -71.5 0.6
    via3 -40.0 -71.5

    # resistor ends: the right end to the vpd strap, the left end to the vpc ring
    res_end -35.215 -102.67
    res_end -100.785 -102.67
    hw m3 -37.9 -35.215 -102.67 0.37
    set xr [dict get $rail_centers vpc]
    hw m3 $xr -100.785 -102.67 0.37
    via3 $xr -102.67
}

# ---------------------------------------------------------------------------
# the core

set column_left -30.5
set column_right 18.5
set device_left -15.3
set device_right 18.5
set shared_left -30.5
set output [lindex $argv end]

drc off
load aucro_core -silent
box values 0 0 0 0

for {set q 0} {$q < 4} {incr q} {
    quadrant
}
set q 0
filter_block

# spokes from the inner shield to a substrate tap at the centre
for {set q 0} {$q < 4} {incr q} {
    vw m2 0.0 [track_y 8] 0.0 0.3
}
set q 0
R psd -0.6 -0.6 0.6 0.6
R psc -0.4 -0.4 0.4 0.4
R li -0.45 -0.45 0.45 0.45
R viali -0.4 -0.4 0.4 0.4
R m1 -0.5 -0.5 0.5 0.5
R via1 -0.4 -0.4 0.4 0.4
R m2 -0.5 -0.5 0.5 0.5

# ports, in the order of the schematic
proc port_label {name layer x y index} {
    lassign [rot $x $y] px py
    box values ${px}um ${py}um ${px}um ${py}um
    label $name center $layer
    port make $index
}
set index 1
foreach net {vdd vss icoarse ifine run runb} {
    port_label $net m4 0.0 [dict get $rail_centers $net] $index
    incr index
}
for {set k 0} {$k < 8} {incr k} {
    set q [expr {$k / 2}]
    set xr [expr {$k % 2 ? $a : 0.0}]
    port_label n$k m3 [expr {$xr - $u_home}] [expr {-$a + 0.2}] $index
    incr index
}
set q 0

# The generator cells are written empty unless they are expanded first.
select top cell
expand
gds write $output
quit -noprompt
