# ----------------------------------------------------------------------------
# osa_core.tcl   Magic layout of the OTA, CMFB and OSA network
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Transistors: schematic W (total), L, nf and nets d g s b
# ----------------------------------------------------------------------------
set devices {
    oM0    nfet_01v8      24    1     24  tail  ibias vss   vss
    oMB1   nfet_01v8      5     1     5   ibias ibias vss   vss
    oMB2   nfet_01v8      2     1     2   vbp   ibias vss   vss
    oMB3   nfet_01v8      1     1     1   vbpc  ibias vss   vss
    oMNRT  nfet_01v8      3     1     3   tr    ibias vss   vss
    oM1    nfet_01v8_lvt  50    0.5   10  f1    bn    tail  vss
    oM2    nfet_01v8_lvt  50    0.5   10  f2    bp    tail  vss
    oMNRI  nfet_01v8_lvt  12.5  0.5   2   fr    vcm   tr    vss
    oM7    nfet_01v8      8     1     8   outn  vbnc  s1    vss
    oM8    nfet_01v8      8     1     8   outp  vbnc  s2    vss
    oM9    nfet_01v8      4     2     4   s1    cmfb  vss   vss
    oM10   nfet_01v8      4     2     4   s2    cmfb  vss   vss
    oMNRC  nfet_01v8      2     1     2   vbn   vbnc  sr    vss
    oMNY   nfet_01v8      2     1     2   vbnc  vbnc  ynb   vss
    oMNX   nfet_01v8      0.42  4     1   ynb   vbnc  vss   vss
    oMNRS  nfet_01v8      1     2     1   sr    vbn   vss   vss
    oM3    pfet_01v8      32    2     16  f1    vbp   vdd   vdd
    oM4    pfet_01v8      32    2     16  f2    vbp   vdd   vdd
    oMPB   pfet_01v8      4     2     2   vbp   vbp   vdd   vdd
    oMPB2  pfet_01v8      2     2     1   vbnc  vbp   vdd   vdd
    oMPR   pfet_01v8      8     2     4   fr    vbp   vdd   vdd
    oM5    pfet_01v8_lvt  16    1     8   outn  vbpc  f1    vdd
    oM6    pfet_01v8_lvt  16    1     8   outp  vbpc  f2    vdd
    oMPRC  pfet_01v8_lvt  4     1     2   vbn   vbpc  fr    vdd
    oMPY   pfet_01v8_lvt  4     1     2   vbpc  vbpc  ybp   vdd
    oMPX   pfet_01v8_lvt  0.5   2     1   ybp   vbpc  vdd   vdd

    cS1N   nfet_01v8_lvt  0.42  0.15  1   outp  ph1d  sp    vss
    cS2N   nfet_01v8_lvt  0.42  0.15  1   outn  ph1d  sn    vss
    cS3N   nfet_01v8_lvt  0.42  0.15  1   cmfb  ph1d  sb    vss
    cS4N   nfet_01v8_lvt  0.42  0.15  1   vcm   cph2  sp    vss
    cS5N   nfet_01v8_lvt  0.42  0.15  1   vcm   cph2  sn    vss
    cS6N   nfet_01v8_lvt  0.42  0.15  1   vbn   cph2  sb    vss
    cS7N   nfet_01v8_lvt  0.42  0.15  1   outp  rsel  rp    vss
    cS8N   nfet_01v8_lvt  0.42  0.15  1   outn  rsel  rn    vss
    cS9N   nfet_01v8_lvt  0.42  0.15  1   cmfb  rsel  rb    vss
    cS10N  nfet_01v8_lvt  0.42  0.15  1   vcm   cph1  rp    vss
    cS11N  nfet_01v8_lvt  0.42  0.15  1   vcm   cph1  rn    vss
    cS12N  nfet_01v8_lvt  0.42  0.15  1   vbn   cph1  rb    vss
    cS1P   pfet_01v8_lvt  0.42  0.35  1   outp  ph1bd sp    vdd
    cS2P   pfet_01v8_lvt  0.42  0.35  1   outn  ph1bd sn    vdd
    cS3P   pfet_01v8_lvt  0.42  0.35  1   cmfb  ph1bd sb    vdd
    cS4P   pfet_01v8_lvt  0.42  0.35  1   vcm   cph2b sp    vdd
    cS5P   pfet_01v8_lvt  0.42  0.35  1   vcm   cph2b sn    vdd
    cS6P   pfet_01v8_lvt  0.42  0.35  1   vbn   cph2b sb    vdd
    cS7P   pfet_01v8_lvt  0.42  0.35  1   outp  rselb rp    vdd
    cS8P   pfet_01v8_lvt  0.42  0.35  1   outn  rselb rn    vdd
    cS9P   pfet_01v8_lvt  0.42  0.35  1   cmfb  rselb rb    vdd
    cS10P  pfet_01v8_lvt  0.42  0.35  1   vcm   cph1b rp    vdd
    cS11P  pfet_01v8_lvt  0.42  0.35  1   vcm   cph1b rn    vdd
    cS12P  pfet_01v8_lvt  0.42  0.35  1   vbn   cph1b rb    vdd
    cM1    pfet_01v8      1     0.15  1   rselb rst   vdd   vdd
    cM2    pfet_01v8      1     0.15  1   rselb cph2  vdd   vdd
    cM3    nfet_01v8      1     0.15  1   rselb rst   x1    vss
    cM4    nfet_01v8      1     0.15  1   x1    cph2  vss   vss
    cM5    nfet_01v8      0.42  0.15  1   rsel  rselb vss   vss
    cM6    pfet_01v8      0.84  0.15  1   rsel  rselb vdd   vdd
    cM7    nfet_01v8      0.42  1     1   d1    cph1  vss   vss
    cM8    pfet_01v8      0.42  1     1   d1    cph1  vdd   vdd
    cM9    nfet_01v8      0.42  0.15  1   ph1d  d1    vss   vss
    cM10   pfet_01v8      0.84  0.15  1   ph1d  d1    vdd   vdd
    cM11   nfet_01v8      0.42  1     1   d2    cph1b vss   vss
    cM12   pfet_01v8      0.42  1     1   d2    cph1b vdd   vdd
    cM13   nfet_01v8      0.42  0.15  1   ph1bd d2    vss   vss
    cM14   pfet_01v8      0.84  0.15  1   ph1bd d2    vdd   vdd

    nM1P   nfet_01v8      2     0.15  1   ap    ph3   vss   vss
    nS0PN  nfet_01v8_lvt  12    0.15  4   hp    rst   bp    vss
    nS0PP  pfet_01v8_lvt  24    0.35  4   hp    rstb  bp    vdd
    nS1PN  nfet_01v8_lvt  0.42  0.15  1   hp    ph1   bp    vss
    nS1PP  pfet_01v8_lvt  0.42  0.35  1   hp    ph1b  bp    vdd
    nS2PN  nfet_01v8_lvt  12    0.15  4   outp  rst   hp    vss
    nS2PP  pfet_01v8_lvt  24    0.35  4   outp  rstb  hp    vdd
    nS3PN  nfet_01v8_lvt  4     0.15  2   hp    ph2   vcm   vss
    nS3PP  pfet_01v8_lvt  8     0.35  2   hp    ph2b  vcm   vdd
    nS4PN  nfet_01v8_lvt  2     0.15  1   xp    xon   outn  vss
    nS4PP  pfet_01v8_lvt  4     0.35  1   xp    xonb  outn  vdd
    nS5PN  nfet_01v8_lvt  2     0.15  1   xp    xonb  vcm   vss
    nS5PP  pfet_01v8_lvt  4     0.35  1   xp    xon   vcm   vdd
    nS6PN  nfet_01v8_lvt  2     0.15  1   dp    range outp  vss
    nS6PP  pfet_01v8_lvt  4     0.35  1   dp    rangeb outp vdd
    nS7PN  nfet_01v8_lvt  2     0.15  1   dp    rangeb vcm  vss
    nS7PP  pfet_01v8_lvt  4     0.35  1   dp    range vcm   vdd
    nS8PN  nfet_01v8_lvt  2     0.15  1   xep   range xp    vss
    nS8PP  pfet_01v8_lvt  4     0.35  1   xep   rangeb xp   vdd
    nS9PN  nfet_01v8_lvt  2     0.15  1   xep   rangeb vcm  vss
    nS9PP  pfet_01v8_lvt  4     0.35  1   xep   range vcm   vdd
    nM1N   nfet_01v8      2     0.15  1   an    ph3   vss   vss
    nS0NN  nfet_01v8_lvt  12    0.15  4   hn    rst   bn    vss
    nS0NP  pfet_01v8_lvt  24    0.35  4   hn    rstb  bn    vdd
    nS1NN  nfet_01v8_lvt  0.42  0.15  1   hn    ph1   bn    vss
    nS1NP  pfet_01v8_lvt  0.42  0.35  1   hn    ph1b  bn    vdd
    nS2NN  nfet_01v8_lvt  12    0.15  4   outn  rst   hn    vss
    nS2NP  pfet_01v8_lvt  24    0.35  4   outn  rstb  hn    vdd
    nS3NN  nfet_01v8_lvt  4     0.15  2   hn    ph2   vcm   vss
    nS3NP  pfet_01v8_lvt  8     0.35  2   hn    ph2b  vcm   vdd
    nS4NN  nfet_01v8_lvt  2     0.15  1   xn    xon   outp  vss
    nS4NP  pfet_01v8_lvt  4     0.35  1   xn    xonb  outp  vdd
    nS5NN  nfet_01v8_lvt  2     0.15  1   xn    xonb  vcm   vss
    nS5NP  pfet_01v8_lvt  4     0.35  1   xn    xon   vcm   vdd
    nS6NN  nfet_01v8_lvt  2     0.15  1   dn    range outn  vss
    nS6NP  pfet_01v8_lvt  4     0.35  1   dn    rangeb outn vdd
    nS7NN  nfet_01v8_lvt  2     0.15  1   dn    rangeb vcm  vss
    nS7NP  pfet_01v8_lvt  4     0.35  1   dn    range vcm   vdd
    nS8NN  nfet_01v8_lvt  2     0.15  1   xen   range xn    vss
    nS8NP  pfet_01v8_lvt  4     0.35  1   xen   rangeb xn   vdd
    nS9NN  nfet_01v8_lvt  2     0.15  1   xen   rangeb vcm  vss
    nS9NP  pfet_01v8_lvt  4     0.35  1   xen   range vcm   vdd
    nI1N   nfet_01v8      1     0.15  1   txb   tx_drv vss  vss
    nI1P   pfet_01v8      2     0.15  1   txb   tx_drv vdd  vdd
    nI2N   nfet_01v8      2     0.15  1   tx    txb   vss   vss
    nI2P   pfet_01v8_lvt  4     0.35  1   tx    txb   vr    vr
    nI3N   nfet_01v8      0.42  0.15  1   rangeb range vss  vss
    nI3P   pfet_01v8      0.84  0.15  1   rangeb range vdd  vdd
    nMIP   nfet_01v8      0.84  0.15  1   ap    blankb aip  vss
    nMIN   nfet_01v8      0.84  0.15  1   an    blankb ain  vss
}

# ----------------------------------------------------------------------------
# MIM capacitors: unit W = L, unit count and nets top bottom
# ----------------------------------------------------------------------------
set capacitors {
    nC1P   20.77  8  aip   bp
    nC1N   20.77  8  ain   bn
    nC2P   20.77  2  outp  hp
    nC2N   20.77  2  outn  hn
    nC3P   9.34   1  aip   outp
    nC3N   9.34   1  ain   outn
    nC4P   9.34   4  aip   dp
    nC4N   9.34   4  ain   dn
    nC5P   9.34   1  ap    xp
    nC5N   9.34   1  an    xn
    nC6P   9.34   4  ap    xep
    nC6N   9.34   4  an    xen
    cC1    6.92   1  outp  cmfb
    cC2    6.92   1  outn  cmfb
    cC3    6.92   2  sp    sb
    cC4    6.92   2  sn    sb
    cC9    6.92   2  rp    rb
    cC10   6.92   2  rn    rb
    cC5    20.77  1  vdd   vcm
    cC6    20.77  1  vcm   vss
    cC11   3      1  d1    vss
    cC12   3      1  d2    vss
}

# ----------------------------------------------------------------------------
# VCM divider: length, snake fingers and nets
# ----------------------------------------------------------------------------
# The 400 um bodies are drawn by the kit generator as 16-finger snakes.
set resistors {
    cR1    400  16  vcm  vdd
    cR2    400  16  vss  vcm
}

# ----------------------------------------------------------------------------
# Floor plan, bottom row first
# ----------------------------------------------------------------------------
# A MOS row is a list of wells, each a bulk net and its devices from left to
# right. NAME/k is a k-finger part of a device, so that split devices sit in
# common centroid; ~NAME is drawn as the mirror image of its twin, which
# exchanges drain and source for an odd finger count only; dummy:NAME is a
# one-finger copy of NAME tied to the bulk.
# The generator staggers the gate contacts of 0.15 um fingers to both sides,
# so such devices are placed one finger at a time.
set floorplan {
    cap 6.92 {D D D D D D D D D D}
    cap 6.92 {D cC3 cC4 cC9 cC10 cC10 cC9 cC4 cC3 D}
    cap 6.92 {D D D D cC1 cC2 D D D D}
    cap 6.92 {D D D D D D D D D D}
    cap 20.77 {cC5 cC6}
    cap 3 {cC11 cC12}
    res {cR1 cR2}
    mos {{vss {cS1N cS4N cS7N cS10N cS3N cS6N cS9N cS12N ~cS11N ~cS8N ~cS5N ~cS2N
               cM3 cM4 cM5 cM7 cM9 cM11 cM13 nI3N nI1N nI2N}}}
    mos {{vdd {cS1P cS4P cS7P cS10P cS3P cS6P cS9P cS12P ~cS11P ~cS8P ~cS5P ~cS2P
               cM1 cM2 cM6 cM8 cM10 cM12 cM14 nI3P nI1P}}
         {vr  {nI2P}}}
    mos {{vss {dummy:oM0 oMNRT oMB2 oMB1 oM0 oMB3 dummy:oM0}}}
    mos {{vss {dummy:oM9 oM9/2 oM10/2 ~oM10/2 ~oM9/2 dummy:oM9 dummy:oM7 oM7/4 oM8/4 ~oM8/4 ~oM7/4 dummy:oM7
               oMNRS oMNRC oMNY oMNX oMNRI}}}
    mos {{vdd {dummy:oM3 oM3/8 oM4/8 ~oM4/8 ~oM3/8 dummy:oM3 oMPB oMPB2 oMPR}}}
    mos {{vdd {dummy:oM5 oM5/4 oM6/4 ~oM6/4 ~oM5/4 dummy:oM5 oMPRC oMPY oMPX}}}
    mos {{vss {dummy:oM1 dummy:oM1 oM1/5 oM2/5 ~oM2/5 ~oM1/5 dummy:oM1 dummy:oM1}}}
    mos {{vss {nM1P nS9PN nS8PN nS7PN nS6PN nS5PN nS4PN nS3PN/1 nS3PN/1
               nS2PN/1 nS2PN/1 nS2PN/1 nS2PN/1 nS0PN/1 nS0PN/1 nS0PN/1 nS0PN/1
               nS1PN nMIP ~nMIN ~nS1NN
               ~nS0NN/1 ~nS0NN/1 ~nS0NN/1 ~nS0NN/1 ~nS2NN/1 ~nS2NN/1 ~nS2NN/1 ~nS2NN/1
               ~nS3NN/1 ~nS3NN/1 ~nS4NN ~nS5NN ~nS6NN ~nS7NN ~nS8NN ~nS9NN ~nM1N}}}
    mos {{vdd {nS9PP nS8PP nS7PP nS6PP nS5PP nS4PP nS3PP nS2PP nS0PP nS1PP
               ~nS1NP ~nS0NP ~nS2NP ~nS3NP ~nS4NP ~nS5NP ~nS6NP ~nS7NP ~nS8NP ~nS9NP}}}
    cap 20.77 {D D D D D D}
    cap 20.77 {D nC1P nC1N nC1N nC1P D}
    cap 20.77 {D nC1N nC1P nC1P nC1N D}
    cap 20.77 {D nC1P nC1N nC1N nC1P D}
    cap 20.77 {D nC1N nC1P nC1P nC1N D}
    cap 20.77 {D nC2P nC2N nC2N nC2P D}
    cap 20.77 {D D D D D D}
    cap 9.34 {D D D D D D D D D D}
    cap 9.34 {D nC4P nC4N nC6P nC6N nC6N nC6P nC4N nC4P D}
    cap 9.34 {D nC4N nC4P nC6N nC6P nC6P nC6N nC4P nC4N D}
    cap 9.34 {D D nC3P nC5P nC5N nC3N D D}
    cap 9.34 {D D D D D D D D D D}
}

# Ports in the order of the schematic
set ports {vdd vss vr ibias tx ap an outp outn range ph1 ph1b ph2 ph2b ph3 ph3b
    xon xonb tx_drv rst rstb cph1 cph1b cph2 cph2b blank blankb}

# Halves of the differential nets
set halves {{bn bp} {hn hp} {ain aip} {an ap} {outn outp} {dn dp} {xn xp} {xen xep}
    {f1 f2} {s1 s2} {sn sp} {rn rp}}

# The OTA inputs, the C_H plates that join them in ph1 and the inner sense
# nodes float on their capacitors: every fF on them moves the held output.
# Their tracks and lines keep empty room to either side instead of ground
# shields, which would add to their load; ground bounds the group only on
# its two outer sides. Each half sits beside its mirror.
set floating_nets {ain hn bn bp hp aip}

# Supplies, and the switching nets kept apart from the analog ones
set quiet_nets {vss vdd vr ibias}
set switching_nets {ph1 ph1b ph2 ph2b ph3 ph3b xon xonb rst rstb cph1 cph1b cph2
    cph2b ph1d ph1bd rsel rselb d1 d2 x1 range rangeb tx_drv txb tx blank blankb}

# ----------------------------------------------------------------------------
# Drawing rules of this script, in um
# ----------------------------------------------------------------------------
set pitch_track  0.5
set pitch_spine  0.8
set gap_device   1.0
set gap_cap      1.6
set gap_row      0.8
set x_rows       0.0
set cap_dummy_net vss

# Top-plate contact as a narrow strip down the middle of each MIM unit, in
# percent of its width. Metal4 over the whole plate counts in extraction as
# metal4 to metal3 overlap on top of the kit's MIM value (8.3 fF on a
# 9.34 um unit), though the plate lies between them.
set cap_contact_cover 5

# Of that strip only the top end stays, this long, where the stub to the
# channel leaves: the extraction counts the strip's edges too (about
# 1.2 fF a unit beside the 181.6 fF of C_D). The contact carries only the
# plate's charge, so its length sets no figure of the channel.
set cap_contact_keep 1.0

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc um {v} { return "[format %.3f [ongrid $v]]um" }

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Reads back the cell that the generator wrote, in um about its own origin.
proc cell_shapes {def} {
    writeall force $def
    set file [open $def.mag]
    set text [read $file]
    close $file
    set unit 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set unit [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set shapes fixed [list [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer eq "checkpaint"} { continue }
            dict lappend shapes $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $shapes
}

proc shapes_bbox {shapes} {
    set box {}
    dict for {layer list} $shapes {
        foreach r $list {
            if {$box eq {}} { set box $r; continue }
            lassign $box a b c d
            lassign $r e f g h
            set box [list [expr {min($a,$e)}] [expr {min($b,$f)}] \
                [expr {max($c,$g)}] [expr {max($d,$h)}]]
        }
    }
    return $box
}

# Shortens the top-plate contact of a generated MIM cell to its top end,
# metal4 with it, keeping the generator's metal4 surround of the contact.
proc trim_cap_contact {def} {
    global cap_contact_keep
    set shapes [cell_shapes $def]
    lassign [lindex [dict get $shapes mimcapcontact] 0] cx1 cy1 cx2 cy2
    set cut [expr {$cy2 - $cap_contact_keep}]
    # a cell that several instances share is trimmed once
    if {$cut <= $cy1 + 0.01} { return }
    # metal4 about the contact, not that of the bottom plate's end contact
    set near {}
    foreach r [dict get $shapes metal4] {
        lassign $r a b c d
        if {$a >= $cx1 - 0.1 && $c <= $cx2 + 0.1} { lappend near $r }
    }
    lassign [shapes_bbox [dict create m $near]] mx1 my1 mx2 my2
    set surround [expr {$cx1 - $mx1}]
    load $def -silent
    # the contact layer holds the plate under it, so the plate goes back
    box [um $cx1] [um $cy1] [um $cx2] [um $cut]
    erase mimcc
    paint mimcap
    box [um $mx1] [um $my1] [um $mx2] [um [expr {$cut - $surround}]]
    erase m4
    # the surround below the shortened contact
    box [um $mx1] [um [expr {$cut - $surround}]] [um $mx2] [um $cut]
    paint m4
    load osa_core -silent
}

# Places one generated device with its lower left corner at x y and returns
# its shapes moved to the top cell, with the key bbox.
proc put_device {model name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    set def [instance list celldef $name]
    if {[string match cap_mim* $model]} { trim_cap_contact $def }
    set shapes [cell_shapes $def]
    select cell $name
    lassign [box values] ax1 ay1 ax2 ay2
    select clear
    set scale 0.005
    # Magic places and reports an instance by its fixed box where it has one
    if {[dict exists $shapes fixed]} {
        set own [lindex [dict get $shapes fixed] 0]
        dict unset shapes fixed
    } else {
        set own [shapes_bbox $shapes]
    }
    set dx [expr {$ax1 * $scale - [lindex $own 0]}]
    set dy [expr {$ay1 * $scale - [lindex $own 1]}]
    set moved [dict create]
    dict for {layer list} $shapes {
        foreach r $list {
            lassign $r a b c d
            dict lappend moved $layer [list [expr {$a + $dx}] [expr {$b + $dy}] \
                [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    dict set moved bbox [list [list [expr {$ax1 * $scale}] [expr {$ay1 * $scale}] \
        [expr {$ax2 * $scale}] [expr {$ay2 * $scale}]]]
    return $moved
}

# Tap strip with its contact row; local interconnect runs 0.08 um past the ends
proc tap_strip {type x1 y x2} {
    paint_rect ${type}subdiff $x1 $y $x2 [expr {$y + 0.41}]
    paint_rect ${type}subdiffcont [expr {$x1 + 0.12}] [expr {$y + 0.12}] \
        [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    paint_rect locali [expr {$x1 + 0.04}] [expr {$y + 0.12}] \
        [expr {$x2 - 0.04}] [expr {$y + 0.29}]
}

proc tap_column {type x y1 y2} {
    paint_rect ${type}subdiff $x $y1 [expr {$x + 0.41}] $y2
    paint_rect ${type}subdiffcont [expr {$x + 0.12}] [expr {$y1 + 0.12}] \
        [expr {$x + 0.29}] [expr {$y2 - 0.12}]
    paint_rect locali [expr {$x + 0.12}] [expr {$y1 + 0.04}] \
        [expr {$x + 0.29}] [expr {$y2 - 0.04}]
}

# Tap ring of a group; the stubs cross its top and bottom on metal1
proc tap_ring {type x1 y1 x2 y2} {
    tap_strip $type $x1 $y1 $x2
    tap_strip $type $x1 [expr {$y2 - 0.41}] $x2
    tap_column $type $x1 $y1 $y2
    tap_column $type [expr {$x2 - 0.41}] $y1 $y2
}

proc layer_rects {shapes pattern} {
    set out {}
    dict for {layer list} $shapes {
        if {[string match $pattern $layer]} { lappend out {*}$list }
    }
    return [lsort -real -index 0 $out]
}

# ----------------------------------------------------------------------------
# Netlist tables
# ----------------------------------------------------------------------------
foreach {name model w l nf d g s b} $devices {
    set mos($name) [list $model $w $l $nf $d $g $s $b]
    set fingers_left($name) $nf
}
foreach {name size units top bottom} $capacitors {
    set cap($name) [list $size $units $top $bottom]
    set units_left($name) $units
}
foreach {name length fingers a b} $resistors {
    set res($name) [list $length $fingers $a $b]
}

# ----------------------------------------------------------------------------
# Terminal bookkeeping
# ----------------------------------------------------------------------------
# A terminal is {x y net kind}; the kind (m1, m1w, m3, m4) names the stub.
set channels {}
proc add_channel {side terminals} {
    global channels
    lappend channels [list $side $terminals]
    return [expr {[llength $channels] - 1}]
}

# Analog nets in groups; the two halves of a pair sit side by side, each
# between ground lines, so that their wiring matches.
proc analog_groups {nets} {
    global quiet_nets switching_nets halves floating_nets
    set groups {}
    set taken {}
    foreach pair $halves {
        set group {}
        foreach net $pair {
            if {[lsearch -exact $nets $net] >= 0 && [lsearch -exact $floating_nets $net] < 0} {
                lappend group $net
            }
        }
        if {$group ne {}} { lappend groups $group; lappend taken {*}$group }
    }
    foreach net [lsort $nets] {
        if {[lsearch -exact [concat $taken $quiet_nets $switching_nets $floating_nets] $net] < 0} {
            lappend groups [list $net]
        }
    }
    return $groups
}

proc channel_nets {terminals} {
    global quiet_nets switching_nets floating_nets
    set nets {}
    foreach t $terminals {
        set net [lindex $t 2]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }

    # supplies first, the floating nets with two empty tracks about each,
    # the analog groups between ground tracks, and the switching nets
    # furthest away
    set ordered {}
    foreach net $quiet_nets {
        if {[lsearch -exact $nets $net] >= 0} { lappend ordered $net }
    }
    set floating {}
    foreach net $floating_nets {
        if {[lsearch -exact $nets $net] >= 0} { lappend floating GAP GAP $net GAP GAP }
    }

    # A ground track on both sides of the floating group, so that the outer
    # halves see the same neighbour.
    if {$floating ne {}} {
        if {[lindex $ordered end] ne "vss"} { lappend ordered vss }
        lappend ordered {*}$floating vss
    }
    foreach group [analog_groups $nets] {
        foreach net $group {
            if {[lindex $ordered end] ne "vss"} { lappend ordered vss }
            lappend ordered $net
        }
    }
    set switching {}
    foreach net [lsort $nets] {
        if {[lsearch -exact $switching_nets $net] >= 0} { lappend switching $net }
    }
    if {$switching ne {} && [lindex $ordered end] ne "vss"} { lappend ordered vss }
    lappend ordered {*}$switching
    return $ordered
}

# ----------------------------------------------------------------------------
# MOS row
# ----------------------------------------------------------------------------
proc mos_part {item} {
    global mos fingers_left
    set mirror [string match ~* $item]
    set item [string trimleft $item ~]
    if {[string match dummy:* $item]} {
        set name [string range $item 6 end]
        lassign $mos($name) model w l nf
        return [list $model [expr {double($w) / $nf}] $l 1 dummy 0]
    }
    set parts [split $item /]
    set name [lindex $parts 0]
    lassign $mos($name) model w l nf
    set k [expr {[llength $parts] > 1 ? [lindex $parts 1] : $nf}]
    incr fingers_left($name) -$k
    return [list $model [expr {double($w) / $nf}] $l $k $name $mirror]
}

proc mos_row {wells y} {
    global mos pitch_track gap_device gap_row x_rows

    # bottom channel: gate and bulk nets
    set bottom_nets {}
    foreach well $wells {
        lassign $well bulk items
        lappend bottom_nets $bulk
        foreach item $items {
            set part [mos_part_peek $item]
            if {[lindex $part 4] ne "dummy"} {
                lappend bottom_nets [lindex $mos([lindex $part 4]) 5]
            }
        }
    }
    set pseudo {}
    foreach net $bottom_nets { lappend pseudo [list 0 0 $net m1] }
    set tracks_bottom [llength [channel_nets $pseudo]]
    set y_chan [expr {$y + $gap_row}]
    set y_tap [expr {$y_chan + $tracks_bottom * $pitch_track + 0.4}]
    set y_dev [expr {$y_tap + 0.41 + 0.7}]

    set bottom {}
    set top {}
    set rings {}
    set x [expr {$x_rows + 1.5}]
    set y_top $y_dev
    foreach well $wells {
        lassign $well bulk items
        set x_well $x
        foreach item $items {
            lassign [mos_part $item] model w l k name mirror
            set inst "[string map {: _ / _ ~ m} $item]_[incr ::instance_count]"
            set shapes [put_device $model $inst $x $y_dev w $w l $l nf $k m 1 \
                guard 0 topc 0 botc 1]
            lassign [lindex [dict get $shapes bbox] 0] bx1 by1 bx2 by2
            set y_top [expr {max($y_top, $by2)}]
            if {$name eq "dummy"} {
                set d $bulk; set g $bulk; set s $bulk
            } elseif {$mirror && $k % 2 == 1} {
                lassign $mos($name) - - - - s g d
            } else {
                lassign $mos($name) - - - - d g s
            }

            # drain and source strips, alternate from the left
            set i 0
            foreach c [layer_rects $shapes *diffc] {
                lassign $c cx1 cy1 cx2 cy2
                set net [expr {$i % 2 == 0 ? $d : $s}]
                lappend top [list [expr {($cx1 + $cx2) / 2}] $cy1 $net m1]
                incr i
            }

            # gate contacts joined on local interconnect
            set gates [layer_rects $shapes polycont]
            set y_diff [lindex [lindex [layer_rects $shapes *diffc] 0] 1]
            foreach c $gates {
                if {[lindex $c 1] > $y_diff} { error "$item: a gate contact above the channel" }
            }
            lassign [lindex $gates 0] gx1 gy1
            lassign [lindex $gates end] - - gx2 gy2
            if {[llength $gates] > 1} {
                paint_rect locali $gx1 $gy1 $gx2 $gy2
                paint_rect metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] \
                    [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
            }
            set mid [lindex $gates [expr {[llength $gates] / 2}]]
            lassign $mid mx1 my1 mx2 my2
            set xg [expr {($mx1 + $mx2) / 2}]
            set covered 0
            foreach v [layer_rects $shapes viali] {
                lassign $v vx1 vy1 vx2 vy2
                if {$vx1 <= $xg && $vx2 >= $xg && $vy1 <= $my1 && $vy2 >= $my2} { set covered 1 }
            }
            if {!$covered} {
                paint_rect viali [expr {$xg - 0.085}] $my1 [expr {$xg + 0.085}] $my2
            }
            lappend bottom [list $xg [expr {$my2 + 0.03}] $g m1w]
            set x [expr {$bx2 + $gap_device}]
        }
        set x_end [expr {$x - $gap_device}]

        # tap strip with its two ties
        set tx1 [expr {$x_well - 1.0}]
        set tx2 [expr {$x_end + 1.0}]
        set model [lindex [mos_part_peek [lindex $items 0]] 0]
        lappend rings [list [expr {[string match pfet* $model] ? "n" : "p"}] $tx1 $tx2]
        foreach xt [list [expr {$tx1 + 0.4}] [expr {$tx2 - 0.4}]] {
            paint_rect viali [expr {$xt - 0.085}] [expr {$y_tap + 0.12}] \
                [expr {$xt + 0.085}] [expr {$y_tap + 0.29}]
            lappend bottom [list $xt [expr {$y_tap + 0.32}] $bulk m1w]
        }
        set x [expr {$x_end + 4.0}]
    }

    # tap rings, and the wells of the PMOS groups
    set y_ring [expr {$y_top + 0.45 + 0.41}]
    foreach ring $rings {
        lassign $ring type tx1 tx2
        tap_ring $type $tx1 $y_tap $tx2 $y_ring
        if {$type eq "n"} {
            paint_rect nwell [expr {$tx1 - 0.3}] [expr {$y_tap - 0.3}] \
                [expr {$tx2 + 0.3}] [expr {$y_ring + 0.3}]
        }
    }

    add_channel down $bottom
    set tracks_top [llength [channel_nets $top]]
    set y_chan_top [expr {$y_ring + 0.8}]
    add_channel up $top
    set_channel_base [expr {[llength $::channels] - 2}] [expr {$y_chan + $pitch_track}]
    set_channel_base [expr {[llength $::channels] - 1}] $y_chan_top
    return [expr {$y_chan_top + $tracks_top * $pitch_track + 0.6}]
}

proc mos_part_peek {item} {
    global mos
    set item [string trimleft $item ~]
    if {[string match dummy:* $item]} {
        set name [string range $item 6 end]
        return [list [lindex $mos($name) 0] 0 0 1 dummy]
    }
    set name [lindex [split $item /] 0]
    return [list [lindex $mos($name) 0] 0 0 0 $name]
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
proc res_row {names y} {
    global res pitch_track gap_row x_rows
    set tracks_bottom 6
    set y_chan [expr {$y + $gap_row}]
    set y_tap [expr {$y_chan + $tracks_bottom * $pitch_track + 0.4}]
    set y_dev [expr {$y_tap + 0.41 + 1.5}]
    set bottom {}
    set x [expr {$x_rows + 1.5}]
    set y_top $y_dev
    foreach name $names {
        lassign $res($name) length fingers a b
        set shapes [put_device res_high_po_0p35 $name $x $y_dev w 0.35 \
            l [expr {double($length) / $fingers}] nx $fingers snake 1 guard 0]
        lassign [lindex [dict get $shapes bbox] 0] bx1 by1 bx2 by2
        set y_top [expr {max($y_top, $by2)}]
        set ends [layer_rects $shapes xpolycontact]
        if {[llength $ends] != 2} { error "resistor $name: [llength $ends] end contacts" }
        foreach e $ends net [list $a $b] {
            lassign $e ex1 ey1 ex2 ey2
            set xe [expr {($ex1 + $ex2) / 2}]
            paint_rect viali [expr {$xe - 0.085}] [expr {$ey1 + 0.1}] [expr {$xe + 0.085}] [expr {$ey1 + 0.27}]
            lappend bottom [list $xe [expr {$ey1 + 0.33}] $net m1w]
        }
        set x [expr {$bx2 + 3.0}]
    }
    set tx1 $x_rows
    set tx2 [expr {$x - 2.0}]
    set y_ring [expr {$y_top + 1.0 + 0.41}]
    tap_ring p $tx1 $y_tap $tx2 $y_ring
    foreach xt [list [expr {$tx1 + 0.4}] [expr {$tx2 - 0.4}]] {
        paint_rect viali [expr {$xt - 0.085}] [expr {$y_tap + 0.12}] \
            [expr {$xt + 0.085}] [expr {$y_tap + 0.29}]
        lappend bottom [list $xt [expr {$y_tap + 0.32}] vss m1w]
    }
    add_channel down $bottom
    set_channel_base [expr {[llength $::channels] - 1}] [expr {$y_chan + $pitch_track}]
    return [expr {$y_ring + 0.8}]
}

# ----------------------------------------------------------------------------
# Capacitor row
# ----------------------------------------------------------------------------
proc cap_row {size units y} {
    global cap units_left gap_cap pitch_track x_rows cap_dummy_net cap_contact_cover
    set top {}
    set x [expr {$x_rows + 1.5}]
    set y_top $y
    foreach unit $units {
        if {$unit eq "D"} {
            set t $cap_dummy_net
            set b $cap_dummy_net
        } else {
            lassign $cap($unit) usize - t b
            if {$usize != $size} { error "capacitor $unit is $usize, row is $size" }
            incr units_left($unit) -1
        }
        set inst "C[incr ::instance_count]"
        set shapes [put_device cap_mim_m3_1 $inst $x $y w $size l $size nx 1 ny 1 \
            ccov $cap_contact_cover]
        lassign [lindex [dict get $shapes bbox] 0] bx1 by1 bx2 by2
        set y_top [expr {max($y_top, $by2)}]
        lassign [lindex [layer_rects $shapes mimcapcontact] 0] px1 py1 px2 py2
        set m3 [shapes_bbox [dict create m [layer_rects $shapes metal3]]]
        lassign $m3 mx1 my1 mx2 my2
        lappend top [list [expr {($px1 + $px2) / 2}] [expr {$py2 - 0.6}] $t m4 \
            [expr {min(0.6, $px2 - $px1)}]]
        lappend top [list [expr {$mx2 - 0.35}] [expr {$my2 - 0.3}] $b m3]
        set x [expr {$bx2 + $gap_cap}]
    }
    set tracks_top [llength [channel_nets $top]]
    # metal3 keeps 1.34 um from an unrelated MIM plate
    set y_chan [expr {$y_top + 1.6}]
    add_channel up $top
    set_channel_base [expr {[llength $::channels] - 1}] $y_chan
    return [expr {$y_chan + $tracks_top * $pitch_track + 1.6}]
}

# ----------------------------------------------------------------------------
# Channels and spine
# ----------------------------------------------------------------------------
proc set_channel_base {index y} {
    set ::channel_base($index) $y
}

proc track_y {index k} {
    global pitch_track channel_base
    return [expr {$channel_base($index) + $k * $pitch_track}]
}

# A stub may run on past its own track to y_reach without a via.
proc draw_stub {t y_track {y_reach ""}} {
    lassign $t x y net kind
    if {$y_reach eq ""} { set y_reach $y_track }
    set y_up [expr {max($y_track, $y_reach)}]
    set y_down [expr {min($y_track, $y_reach)}]
    switch $kind {
        m1 - m1w {
            # stubs that start on an mcon need 0.06 um of metal on both sides
            set h [expr {$kind eq "m1w" ? 0.145 : 0.13}]
            if {$y_track > $y} {
                paint_rect metal1 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y_up + 0.16}]
            } else {
                paint_rect metal1 [expr {$x - $h}] [expr {$y_down - 0.16}] [expr {$x + $h}] $y
            }
            paint_rect via1 [expr {$x - 0.13}] [expr {$y_track - 0.13}] [expr {$x + 0.13}] [expr {$y_track + 0.13}]
        }
        m3 {
            paint_rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y_up + 0.165}]
            paint_rect via2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
        }
        m4 {
            # as narrow as the plate contact over the plate, 0.6 um above it
            set h [expr {[lindex $t 4] / 2}]
            paint_rect metal4 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y + 0.6}]
            paint_rect metal4 [expr {$x - 0.3}] [expr {$y + 0.6}] [expr {$x + 0.3}] [expr {$y_up + 0.7}]
            paint_rect via3 [expr {$x - 0.16}] [expr {$y_track + 0.35}] [expr {$x + 0.16}] [expr {$y_track + 0.67}]
            paint_rect metal3 [expr {$x - 0.2}] [expr {$y_track - 0.165}] [expr {$x + 0.2}] [expr {$y_track + 0.7}]
            paint_rect via2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
        }
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
load osa_core -silent
set instance_count 0

# room for the spine lines, checked once the nets are known
set spine_count 120
set x_rows [expr {$spine_count * $pitch_spine + 3.0}]

set y 0.0
set plan $floorplan
set i 0
while {$i < [llength $plan]} {
    set kind [lindex $plan $i]
    switch $kind {
        mos { set y [mos_row [lindex $plan [expr {$i + 1}]] $y]; incr i 2 }
        res { set y [res_row [lindex $plan [expr {$i + 1}]] $y]; incr i 2 }
        cap {
            set y [cap_row [lindex $plan [expr {$i + 1}]] [lindex $plan [expr {$i + 2}]] $y]
            incr i 3
        }
        default { error "floor plan: unknown row kind $kind" }
    }
}

# every device and unit placed exactly once
foreach name [array names fingers_left] {
    if {$fingers_left($name) != 0} { error "device $name: $fingers_left($name) fingers not placed" }
}
foreach name [array names units_left] {
    if {$units_left($name) != 0} { error "capacitor $name: $units_left($name) units not placed" }
}

# nets that leave their channel, and the ports
set channel_of [dict create]
set index 0
foreach ch $channels {
    foreach net [channel_nets [lindex $ch 1]] {
        if {$net eq "GAP"} { continue }
        dict lappend channel_of $net $index
    }
    incr index
}
set long_nets {}
foreach net [lsort [dict keys $channel_of]] {
    if {[llength [lsort -unique [dict get $channel_of $net]]] > 1 || [lsearch -exact $ports $net] >= 0} {
        lappend long_nets $net
    }
}
# a port that no device takes still gets its labelled line
foreach net $ports {
    if {[lsearch -exact $long_nets $net] < 0} { lappend long_nets $net }
}

# Spine from the left: ground, the analog groups between ground lines, the
# other supplies, the switching nets, then the floating nets with empty room
# about each and a ground line on both sides.
set spine {vss}
foreach group [analog_groups $long_nets] {
    foreach net $group { lappend spine $net SHIELD }
}
foreach net $quiet_nets {
    if {$net ne "vss" && [lsearch -exact $long_nets $net] >= 0} { lappend spine $net }
}
lappend spine SHIELD
foreach net $long_nets {
    if {[lsearch -exact $switching_nets $net] >= 0} { lappend spine $net }
}
lappend spine SHIELD
foreach net $floating_nets {
    if {[lsearch -exact $long_nets $net] >= 0} { lappend spine GAP GAP GAP $net }
}
lappend spine GAP GAP GAP SHIELD
if {[llength $spine] > $spine_count} { error "spine needs [llength $spine] lines" }
puts "spine: $spine"
set spine_x [dict create]
set k 0
set shields {}
foreach net $spine {
    set sx [expr {1.0 + $k * $pitch_spine}]
    if {$net eq "SHIELD"} {
        lappend shields $sx
    } elseif {$net ne "GAP"} {
        dict set spine_x $net $sx
    }
    incr k
}

# The tracks of the floating nets all start at the first floating line, so
# that the halves have the same length and cross the same lines.
set x_floating {}
foreach net $floating_nets {
    if {[dict exists $spine_x $net]} { lappend x_floating [dict get $spine_x $net] }
}
set x_floating [tcl::mathfunc::min {*}$x_floating]

# tracks, stubs and spine crossings
set spine_span [dict create]
set index 0
foreach ch $channels {
    lassign $ch side terminals
    set nets [channel_nets $terminals]

    # track ends; both halves of a pair run to the same length
    set all_x {}
    foreach t $terminals { lappend all_x [lindex $t 0] }
    set reach [dict create]
    foreach t $terminals { dict lappend reach [lindex $t 2] [lindex $t 0] }
    foreach pair $halves {
        lassign $pair first second
        if {[dict exists $reach $first] && [dict exists $reach $second]} {
            set both [concat [dict get $reach $first] [dict get $reach $second]]
            dict set reach $first $both
            dict set reach $second $both
        }
    }

    # The stubs of the floating nets all run across the whole floating group,
    # so that each half crosses the same tracks and runs beside its
    # neighbours for the same length as its mirror.
    set y_float {}
    set k 0
    foreach net $nets {
        if {[lsearch -exact $floating_nets $net] >= 0} { lappend y_float [track_y $index $k] }
        incr k
    }
    if {$y_float ne {}} {
        set y_float [expr {$side eq "up" ? [tcl::mathfunc::max {*}$y_float] : [tcl::mathfunc::min {*}$y_float]}]
    }

    set k 0
    foreach net $nets {
        set ty [track_y $index $k]
        if {$net eq "GAP"} { incr k; continue }
        set xs $all_x
        set y_reach [expr {[lsearch -exact $floating_nets $net] >= 0 ? $y_float : $ty}]
        if {[lsearch -exact $nets $net] == $k && [dict exists $reach $net]} {
            foreach t $terminals {
                if {[lindex $t 2] eq $net} { draw_stub $t $ty $y_reach }
            }
            set xs [dict get $reach $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set x1 [expr {[lsearch -exact $floating_nets $net] >= 0 ? $x_floating - 0.2 : $sx - 0.2}]
            paint_rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
            dict lappend spine_span $net $ty
            if {$net eq "vss"} {
                foreach shx $shields {
                    paint_rect via2 [expr {$shx - 0.14}] [expr {$ty - 0.14}] [expr {$shx + 0.14}] [expr {$ty + 0.14}]
                    dict lappend spine_span "shield$shx" $ty
                }
            }
        }
        paint_rect metal2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        incr k
    }
    incr index
}

# spine lines, ports labelled at the top; the halves of a pair span alike
foreach pair $halves {
    lassign $pair first second
    if {[dict exists $spine_span $first] && [dict exists $spine_span $second]} {
        set both [concat [dict get $spine_span $first] [dict get $spine_span $second]]
        dict set spine_span $first $both
        dict set spine_span $second $both
    }
}
set y_label [expr {$y + 1.0}]
dict for {net sx} $spine_x {
    set ys [expr {[dict exists $spine_span $net] ? [dict get $spine_span $net] : $y_label}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {[lsearch -exact $ports $net] >= 0} { set y2 [expr {$y_label + 1.0}] }
    paint_rect metal3 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
}
foreach shx $shields {
    set ys [dict get $spine_span "shield$shx"]
    paint_rect metal3 [expr {$shx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$shx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
set n 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    box [um [expr {$sx - 0.2}]] [um $y_label] [um [expr {$sx + 0.2}]] [um [expr {$y_label + 1.0}]]
    label $net c metal3
    port make $n
    incr n
}

select top cell
save osa_core
gds write osa_core
quit -noprompt
