# Comparator layout

# Generator options for every device
# The larger gate extension and poly contact distance keep the rings and the
# gate contacts of the short devices clear of the implant and metal spacing rules.
set generator_options {nf 1 guard 1 topc 1 botc 0 gate_extension 0.45 gate_to_polycont 0.36}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place one device with its centre at x y
# The ring's tap label B sits at the bottom centre of the generator's frame.
proc device {name type x y args} {
    global generator_options
    box values 0 0 0 0
    set flip 0
    if {[lindex $args 0] eq "flip"} {
        set flip 1
        set args [lrange $args 1 end]
    }
    magic::gencell sg13g2::sg13_lv_$type $name {*}$generator_options {*}$args
    if {$flip} {
        select cell $name
        sideways
    }
    set frame [cellname list property [instance list celldef $name] FIXED_BBOX]
    goto $name/B
    set tap [box values]
    set dx [expr {$x - [lindex $tap 0]}]
    set dy [expr {$y - [lindex $tap 1] - [lindex $frame 3]}]
    select cell $name
    set extent [box values]
    move to [expr {[lindex $extent 0] + $dx}]um [expr {[lindex $extent 1] + $dy}]um
    select clear
    puts "placed $name ($type [dict get $args w]/[dict get $args l]) at $x $y"
}

proc pin {name terminal} {
    goto $name/$terminal
    return [lrange [box values] 0 1]
}

proc pin_x {name terminal} { return [lindex [pin $name $terminal] 0] }
proc pin_y {name terminal} { return [lindex [pin $name $terminal] 1] }

# Vias, with the metal above and below drawn long in the direction of travel
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y {reach 0}} {
    if {$reach != 0} {
        stub $x $y [expr {$y + $reach}]
    }
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.1}] [expr {$x2 + 0.15}] [expr {$y + 0.1}]
}

proc trunk {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect metal4 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

proc stub {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect metal2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

# Metal2 from a device terminal to a track, with the via onto the track
proc drop {name terminal y} {
    lassign [pin $name $terminal] x y0
    stub $x $y0 $y
    via2 $x $y
    return $x
}

# Metal1 from a terminal to its own guard ring
proc tie {name terminal side} {
    lassign [pin $name $terminal] x y
    lassign [pin $name B] cx by
    set frame [cellname list property [instance list celldef $name] FIXED_BBOX]
    set half [lindex $frame 2]
    set top [expr {$by + 2 * [lindex $frame 3]}]
    switch $side {
        right { rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$cx + $half}] [expr {$y + 0.1}] }
        left  { rect metal1 [expr {$cx - $half}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
        top   { rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top }
    }
}

# Metal1 below a small drain contact, for the minimum area
proc pad {name terminal dy} {
    lassign [pin $name $terminal] x y
    rect metal1 [expr {$x - 0.13}] [expr {$y + $dy}] [expr {$x + 0.13}] $y
}

# Label a port on a metal rectangle of the top cell
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc build {} {
    global generator_options

    # Start a fresh top cell
    load comparator
    select top cell
    box values 0 0 0 0

    # Preamplifier mirror loads, 1u/24u, stacked with a dummy at each end
    # M3 and M4 sit in the middle and M5 and M6 outside them, so both
    # mirrors share one centre. M5 and M6 are flipped to put their drains on the right.
    puts "== mirror loads"
    set xs 16.2
    set rows {DM1 M5 M3 M4 M6 DM2}
    for {set k 0} {$k < 6} {incr k} {
        set name [lindex $rows $k]
        set y [expr {1.2 + 2.4 * $k}]
        switch $name {
            DM1 - DM2 { device $name nmos $xs $y w 1 l 24 viasrc 0 viadrn 0 viagate 0 }
            M5 - M6   { device $name nmos $xs $y flip w 1 l 24 viasrc 0 }
            default   { device $name nmos $xs $y w 1 l 24 viasrc 0 }
        }
    }

    # Input pair, 3u/0.5u fingers in the order A B B A between dummies, in a well on the tail
    puts "== input pair"
    set yp 19.2
    set pair {DP1 M1a M2a M2b M1b DP2}
    for {set k 0} {$k < 6} {incr k} {
        set name [lindex $pair $k]
        set x [expr {5.45 + 1.9 * $k}]
        if {[string match DP* $name]} {
            device $name pmos $x $yp w 3 l 0.5 viasrc 0 viadrn 0 viagate 0
        } else {
            device $name pmos $x $yp w 3 l 0.5 viasrc 0
        }
    }

    # Bias mirror with the tail between its two halves, and the enable switch
    puts "== bias"
    set yb 27.0
    device MBTa pmos 6.2 $yb w 4 l 2 viasrc 0
    device MB0 pmos 9.6 $yb w 4 l 2 viasrc 0
    device MBTb pmos 13.0 $yb w 4 l 2 viasrc 0
    device MBE pmos 3.135 27.4 w 0.3 l 0.13 viasrc 0

    # Output inverters, NMOS below PMOS, gates facing each other
    puts "== output stage"
    set x0 19.6
    set yn 17.25
    set ypo 22.5
    set columns {MOA MOB MOC MON2 MON1 MQ1}
    set column_x {}
    for {set k 0} {$k < 6} {incr k} {
        lappend column_x [expr {$x0 + 1.53 * $k}]
    }
    set xq2 [expr {$x0 + 9.78}]
    lappend column_x $xq2
    for {set k 0} {$k < 6} {incr k} {
        set column [lindex $columns $k]
        set x [lindex $column_x $k]
        device ${column}N nmos $x $yn w 0.3 l 0.13 viasrc 0
        if {$column eq "MON2"} {
            device ${column}P pmos $x $ypo w 0.6 l 0.13 topc 0 botc 1
        } else {
            device ${column}P pmos $x $ypo w 0.6 l 0.13 topc 0 botc 1 viasrc 0
        }
    }
    device MQ2N nmos $xq2 $yn w 0.6 l 0.13 viasrc 0
    device MQ2P pmos $xq2 $ypo w 1.2 l 0.13 topc 0 botc 1 viasrc 0
    lappend columns MQ2

    # Latch reset switches
    puts "== latch"
    set yr 26.55
    set reset {M11 M9 M10 M12}
    for {set k 0} {$k < 4} {incr k} {
        device [lindex $reset $k] pmos [expr {$x0 + 1.53 * $k}] $yr w 0.5 l 0.13 viasrc 0
    }

    # Latch pair between dummies
    set yl 30.5
    set latch {DL1 M7 M8 DL2}
    for {set k 0} {$k < 4} {incr k} {
        set name [lindex $latch $k]
        set x [expr {$x0 - 0.765 + 1.2 + 2.4 * $k}]
        if {[string match DL* $name]} {
            device $name pmos $x $yl w 1 l 1 viasrc 0 viadrn 0 viagate 0
        } else {
            device $name pmos $x $yl w 1 l 1 viasrc 0
        }
    }

    # Sources and dummies to their rings
    puts "== ties"
    foreach name {DM1 DM2 DP1 DP2 DL1 DL2} {
        tie $name D left
        tie $name G top
    }
    foreach name {DM1 M3 M4 DM2 DP1 M1a M2a M2b M1b DP2 MBTa MB0 MBTb MBE M11 M9 M10 M12 DL1 M7 M8 DL2} {
        tie $name S right
    }
    foreach name {M5 M6} {
        tie $name S left
    }
    foreach column $columns {
        tie ${column}N S right
        if {$column ne "MON2"} {
            tie ${column}P S right
        }
    }
    foreach name {MOAN MOBN MOCN MON2N MON1N MQ1N MBE} {
        pad $name D -0.35
    }

    # Metal4 trunks: da, db and ib on the left, la and lb on the right
    set x_da 0.5
    set x_db 1.0
    set x_la 31.0
    set x_lb 31.5
    set x_ib 1.9

    # Mirror loads to their trunks
    puts "== preamplifier wiring"
    set gate_x [expr {$xs - 11.3}]
    foreach {name net} {M3 da M4 db M5 da M6 db} {
        set x_net [set x_$net]
        set y [pin_y $name G]
        via2 $gate_x $y
        track $y $gate_x $x_net
        via3 $x_net $y
    }
    foreach {name net} {M3 da M4 db M5 la M6 lb} {
        set x_net [set x_$net]
        lassign [pin $name D] x y
        via2 $x $y
        track $y $x $x_net
        via3 $x_net $y
    }

    # Input pair drains to da and db
    set y_da 15.3
    set y_db 16.0
    foreach {name net} {M1a da M1b da M2a db M2b db} {
        drop $name D [set y_$net]
    }
    track $y_da [pin_x M1b D] $x_da
    via3 $x_da $y_da
    track $y_db [pin_x M2b D] $x_db
    via3 $x_db $y_db
    trunk $x_da [pin_y M5 G] $y_da
    trunk $x_db [pin_y M4 D] $y_db

    # Input pair gates
    set y_inp 22.0
    set y_inn 22.5
    foreach {name net} {M1a inp M1b inp M2a inn M2b inn} {
        drop $name G [set y_$net]
    }
    track $y_inp 4.2 [pin_x M1b G]
    track $y_inn 4.2 [pin_x M2b G]
    port_label inp metal3 3.9 [expr {$y_inp - 0.1}] 4.3 [expr {$y_inp + 0.1}]
    port_label inn metal3 3.9 [expr {$y_inn - 0.1}] 4.3 [expr {$y_inn + 0.1}]

    # Tail current into the pair's ring
    set y_tail 23.2
    drop MBTa D $y_tail
    drop MBTb D $y_tail
    track $y_tail 4.5 [pin_x MBTb D]
    via2 4.5 $y_tail
    stub 4.5 $y_tail [expr {$yp + 2.2}]
    via1 4.5 [expr {$yp + 2.2}]

    # Bias current ib
    puts "== bias wiring"
    set y_ib 30.4
    foreach name {MBTa MB0 MBTb} {
        drop $name G $y_ib
    }
    track $y_ib $x_ib [pin_x MBTb G]
    via3 $x_ib $y_ib
    set y_mb0 [expr {$yb - 0.8}]
    via2 [pin_x MB0 D] $y_mb0
    track $y_mb0 [pin_x MB0 D] $x_ib
    via3 $x_ib $y_mb0
    lassign [pin MBE D] x y
    via2 $x $y -0.5
    track $y $x $x_ib
    via3 $x_ib $y
    trunk $x_ib $y_mb0 $y_ib
    port_label ib metal3 [expr {$x_ib - 0.15}] [expr {$y_ib - 0.1}] [expr {$x_ib + 0.3}] [expr {$y_ib + 0.1}]

    # Output stage: gate links, drains on Metal4 and tracks between the rows
    puts "== output wiring"
    foreach column $columns {
        lassign [pin ${column}N G] x y1
        stub $x $y1 [pin_y ${column}P G]
        if {$column eq "MON1"} {
            continue
        }
        lassign [pin ${column}N D] xd yd
        set xo [expr {$x - 0.7}]
        via2 $xd $yd -0.6
        track $yd $xd $xo
        via3 $xo $yd
        lassign [pin ${column}P D] xd yd2
        via2 $xd $yd2 0.6
        track $yd2 $xd $xo
        via3 $xo $yd2
        trunk $xo $yd $yd2
    }

    # MON1 drives y too, and ny joins the two series PMOS
    lassign [pin MON1N D] x y
    via2 $x $y -0.6
    track $y $x [expr {[pin_x MON2N G] - 0.7}]
    set y_ny [expr {$ypo + 0.45}]
    foreach {name terminal} {MON2P S MON1P D} {
        lassign [pin $name $terminal] x y
        stub $x $y $y_ny
        via2 $x $y_ny
    }
    track $y_ny [pin_x MON2P S] [pin_x MON1P D]

    # Tracks between the inverter rows
    set rail {18.7 19.2 19.7 20.2 20.7}
    set links {
        la   0 trunk MOA
        lb   1 trunk MOB
        lan  2 MOA MON2
        yb   2 MQ1 MQ2
        lbn  3 MOB MOC
        y    3 MON2 MQ1
        lbb  4 MOC MON1
    }
    foreach {net index from to} $links {
        set y [lindex $rail $index]
        set x2 [pin_x ${to}N G]
        via2 $x2 $y
        if {$from eq "trunk"} {
            set x1 [set x_$net]
        } else {
            set x1 [expr {[pin_x ${from}N G] - 0.7}]
        }
        via3 $x1 $y
        track $y $x1 $x2
    }
    set xo [expr {[pin_x MQ2N G] - 0.7}]
    port_label out metal4 [expr {$xo - 0.1}] [expr {[pin_y MQ2N D] + 0.2}] [expr {$xo + 0.1}] [expr {[pin_y MQ2N D] + 0.6}]

    # Reset switches
    puts "== latch wiring"
    set y_rla 24.4
    set y_rlb 24.9
    foreach {name net} {M11 la M9 la M10 lb M12 lb} {
        drop $name D [set y_r$net]
    }
    track $y_rla [pin_x M11 D] $x_la
    via3 $x_la $y_rla
    track $y_rlb [pin_x M10 D] $x_lb
    via3 $x_lb $y_rlb
    set y_strobe 28.1
    set y_cmp_en 28.6
    foreach {name net} {M9 strobe M10 strobe M11 cmp_en M12 cmp_en MBE cmp_en} {
        drop $name G [set y_$net]
    }
    track $y_strobe [pin_x M9 G] 30.6
    track $y_cmp_en [pin_x MBE G] [pin_x M12 G]
    port_label strobe metal3 30.3 [expr {$y_strobe - 0.1}] 30.75 [expr {$y_strobe + 0.1}]
    port_label cmp_en metal3 [expr {[pin_x MBE G] - 0.15}] [expr {$y_cmp_en - 0.1}] [expr {[pin_x MBE G] + 0.3}] [expr {$y_cmp_en + 0.1}]

    # Latch drains and cross-coupled gates
    lassign [pin M7 D] x y
    set y [expr {$y - 0.25}]
    via2 $x $y
    track $y $x $x_la
    via3 $x_la $y
    lassign [pin M8 D] x y
    set y [expr {$y + 0.2}]
    via2 $x $y
    track $y $x $x_lb
    via3 $x_lb $y
    set y_gla 32.3
    set y_glb 32.8
    drop M8 G $y_gla
    drop M7 G $y_glb
    track $y_gla [pin_x M8 G] $x_la
    via3 $x_la $y_gla
    track $y_glb [pin_x M7 G] $x_lb
    via3 $x_lb $y_glb
    trunk $x_la [pin_y M5 D] $y_gla
    trunk $x_lb [pin_y M6 D] $y_glb

    # Supplies: straps between the rings
    puts "== supplies"
    set left [expr {$x0 - 0.765}]
    rect metal1 18.7 14.3 19.2 [expr {$yn - 0.9}]
    rect metal1 [expr {$xq2 - 1.4}] [expr {$yn - 0.15}] [expr {$xq2 - 0.7}] [expr {$yn + 0.15}]
    rect metal1 [expr {$xq2 - 1.4}] [expr {$ypo - 0.15}] [expr {$xq2 - 0.7}] [expr {$ypo + 0.15}]
    rect metal1 [expr {$left - 0.15}] [expr {$ypo + 0.85}] [expr {$left + 0.15}] [expr {$yr - 0.8}]
    rect metal1 [expr {$left - 0.15}] [expr {$yr + 0.8}] [expr {$left + 0.15}] [expr {$yl - 1.05}]
    rect metal1 14.6 26.0 [expr {$left + 0.1}] 26.3
    rect metal1 3.8 27.25 4.6 27.55
    port_label vdd metal1 16.0 26.0 16.6 26.3
    port_label vss metal1 18.7 14.6 19.2 15.2

    puts "== writing comparator.gds"
    select top cell
    gds write comparator.gds
}

if {[catch build message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
