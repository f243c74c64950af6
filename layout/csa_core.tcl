# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_core.tcl

# devices
# w is per finger. Units of one device (suffix _a, _b, ...) are joined again
# by LVS, which adds the widths of parallel devices.
# name      type w     l     nf  even   odd    gate   body
set devices {
    XMREF_a   n  1     4     4   VSS    IBIAS  IBIAS  VSS
    XMREF_b   n  1     4     4   VSS    IBIAS  IBIAS  VSS
    XMNP_a    n  1     4     4   VSS    VBPR   IBIAS  VSS
    XMNP_b    n  1     4     4   VSS    VBPR   IBIAS  VSS
    XMNA      n  1     4     1   VSS    PNA    IBIAS  VSS
    XMND      n  2     2     1   VSS    VBD    VBD    VSS
    XMNC      n  0.42  8     1   VSS    VCAS   VCAS   VSS
    XMRBP     n  0.42  8     1   VBP    VBPR   VDD    VSS
    XMPREF    p  2     3     1   VDD    VBPR   VBPR   VDD
    XMPD      p  2     3     1   VDD    VBD    VBP    VDD
    XMPC      p  2     3     1   VDD    VCAS   VBP    VDD
    XMPR_a    p  2     3     1   VDD    RG     VBP    VDD
    XMPR_b    p  2     3     1   VDD    RG     VBP    VDD
    XMRC      n  1     0.3   1   RCS    RG     VCAS   VSS
    XMRI      n  1.4   0.5   2   VSS    RCS    RG     VSS
    XMPNA_a   p  1     4     4   VDD    PNA    PNA    VDD
    XMPNA_b   p  1     4     4   VDD    PNA    PNA    VDD
    XMPFB_a   p  1     4     1   VDD    VFB    PNA    VDD
    XMPFB_b   p  1     4     1   VDD    VFB    PNA    VDD
    XMPLN     p  1     4     1   VDD    VLN    PNA    VDD
    XMREP     n  1     1     32  RG     VFB    VFB    VSS
    XMNLN_a   n  1     1     2   VSS    VLN    VLN    VSS
    XMNLN_b   n  1     1     2   VSS    VLN    VLN    VSS
    XMCBP_a   p  10    20    1   VDD    VDD    VBP    VDD
    XMCBP_b   p  10    20    1   VDD    VDD    VBP    VDD
    XMCBP_c   p  10    20    1   VDD    VDD    VBP    VDD
    XMCBP_d   p  10    20    1   VDD    VDD    VBP    VDD
    XMCCAS    n  12    12    1   VSS    VSS    VCAS   VSS
    XMIN      n  2     0.5   10  VSS    CS     IN     VSS
    XMCAS     n  1     0.3   10  CS     AMP    VCAS   VSS
    XMLOAD_a  p  2     3     11  VDD    AMP    VBP    VDD
    XMLOAD_b  p  2     3     11  VDD    AMP    VBP    VDD
    XCC       n  2.5   1     1   VSS    VSS    AMP    VSS
    XMCF      n  4     0.15  1   FB     FB     IN     VSS
    XMFB      n  1     1     1   IN     FB     VFB    VSS
    XMSF_a    n  5     0.15  1   OUT    VDD    AMP    OUT
    XMSF_b    n  5     0.15  1   OUT    VDD    AMP    OUT
    XMSF_c    n  5     0.15  1   OUT    VDD    AMP    OUT
    XMSF_d    n  5     0.15  1   OUT    VDD    AMP    OUT
    XMSF_e    n  5     0.15  1   OUT    VDD    AMP    OUT
    XMSF_f    n  5     0.15  1   OUT    VDD    AMP    OUT
    XMSINK_a  n  1     4     8   VSS    OUT    IBIAS  VSS
    XMSINK_b  n  1     4     8   VSS    OUT    IBIAS  VSS
    XMSRC     p  1     1     2   VDD    IN     VL     VDD
    XMPRE     p  1     1     32  VDD    VPRE   VPRE   VDD
    XMPSINK_a n  0.75  1     4   VSS    VPRE   VLN    VSS
    XMPSINK_b n  0.75  1     4   VSS    VPRE   VLN    VSS
    XMTAIL    n  1     16    1   VSS    TAIL   VLN    VSS
    XMSENSE   n  2     4     2   TAIL   VL     FB     VSS
    XMREFIN   n  2     4     2   TAIL   MIRROR RG     VSS
    XMMIRD    p  1     4     1   VDD    MIRROR MIRROR VDD
    XMMIRO    p  1     4     1   VDD    VL     MIRROR VDD
    XMI0N     n  0.42  0.15  1   VSS    ENX    INJ_EN VSS
    XMI0P     p  0.84  0.15  1   VDD    ENX    INJ_EN VDD
    XMSN      n  0.42  0.15  1   VSS    EN     ENX    VSS
    XMSP      p  0.84  0.15  1   VDD    EN     ENX    VDD
    XMTN      n  0.42  0.15  1   ENX    ENB    VDD    VSS
    XMTP      p  0.42  0.15  1   ENX    ENB    VSS    VDD
    XMHN      n  0.42  0.15  1   INJ_HI BOT    ENB    INJ_LO
    XMHP      p  0.42  0.15  1   INJ_HI BOT    EN     INJ_HI
    XMLN      n  0.42  0.15  1   INJ_LO BOT    EN     INJ_LO
    XMLP      p  0.42  0.15  1   INJ_LO BOT    ENB    INJ_HI
    DN_1      n  1     4     1   VSS    VSS    VSS    VSS
    DN_2      n  1     4     1   VSS    VSS    VSS    VSS
    DN_3      n  1     1     1   VSS    VSS    VSS    VSS
    DN_4      n  1     1     1   VSS    VSS    VSS    VSS
    DP_1      p  2     3     1   VDD    VDD    VDD    VDD
    DP_2      p  2     3     1   VDD    VDD    VDD    VDD
    DP_3      p  1     4     1   VDD    VDD    VDD    VDD
    DP_4      p  1     4     1   VDD    VDD    VDD    VDD
}

# mim capacitors
# name   w   l   top  bottom
set capacitors {
    XCL    16  16  VL   VPRE
    XCBOT  12  12  BOT  VSS
    XCINJ  2   2   IN   BOT
}

set ports {IN OUT FB VBD INJ_EN INJ_HI INJ_LO IBIAS VDD VSS}

# track pitch and channel margin, um
set pitch 0.7
set margin 0.8

# named so as not to hide Magic's own snap command, which the generators call
proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# drawing primitives
proc rect {layer net x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via1 {net x y} {
    rect metal1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 $net [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {net x y} {
    rect via2 $net [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 $net [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via3 {net x y} {
    rect via3 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 $net [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect metal4 $net [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc contact {net x y} {
    rect mcon $net [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 $net [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
}

# device geometry from the generator: fingers at a pitch of l + 0.29, tap
# ring 0.655 outside the outer stripes and 0.87 (nfet) or 0.915 (pfet) above
# and below the diffusion, gate pads 0.275 (nfet) or 0.32 (pfet) outside it
proc geometry {name} {
    global device
    set d $device($name)
    set l [dict get $d l]
    set w [dict get $d w]
    set nf [dict get $d nf]
    set p [expr {$l + 0.29}]
    dict set d p $p
    dict set d rx [expr {$nf * $p / 2.0 + 0.655}]
    if {[dict get $d kind] eq "n"} {
        dict set d ry [expr {$w / 2.0 + 0.87}]
        dict set d gy [expr {$w / 2.0 + 0.275}]
    } else {
        dict set d ry [expr {$w / 2.0 + 0.915}]
        dict set d gy [expr {$w / 2.0 + 0.32}]
    }
    set device($name) $d
}

foreach {name kind w l nf even odd gate body} $devices {
    set device($name) [dict create kind $kind w $w l $l nf $nf \
        even $even odd $odd gate $gate body $body estrap top tie 0 \
        layer_even metal2 layer_odd metal2 gates {1 -1} generator {}]
    geometry $name
}
foreach {name w l top bottom} $capacitors {
    set capacitor($name) [dict create w $w l $l top $top bottom $bottom]
}

proc option {name key value} {
    global device
    dict set device($name) $key $value
}

# placement
# A row is a list of devices whose tap rings share one stripe, which joins
# the wells and bodies of a group. "gap X" starts a new group X um further
# on, and "dnw {...}" puts a group in a deep n-well of its own.
set dnw_margin 2.0

proc item_width {item} {
    global device dnw_margin
    if {[lindex $item 0] eq "dnw"} {
        set total 0.0
        foreach name [lindex $item 1] {
            set total [expr {$total + 2.0 * [dict get $device($name) rx] - 0.17}]
        }
        return [expr {$total + 0.17 + 2.0 * $dnw_margin + 0.8}]
    }
    return [expr {2.0 * [dict get $device($item) rx]}]
}

proc item_height {item} {
    global device dnw_margin
    if {[lindex $item 0] eq "dnw"} {
        set height 0.0
        foreach name [lindex $item 1] {
            set height [expr {max($height, [dict get $device($name) ry])}]
        }
        return [expr {$height + $dnw_margin + 0.4}]
    }
    set d $device($item)
    if {[dict get $d kind] eq "p"} {
        return [expr {[dict get $d ry] + 0.18}]
    }
    return [dict get $d ry]
}

# rows and channels, bottom up
proc layout_stack {stack} {
    global device capacitor channel dnw_islands margin pitch
    set y 0.0
    foreach {what name spec} $stack {
        if {$what eq "channel"} {
            lassign $spec count extra_bottom extra_top
            if {$extra_bottom eq ""} {set extra_bottom 0}
            if {$extra_top eq ""} {set extra_top 0}
            set base [expr {$y + $margin + $extra_bottom}]
            set channel($name) $base
            set y [expr {$base + ($count - 1) * $pitch + $margin + $extra_top}]
            continue
        }
        lassign $spec x0 items
        set half 0.0
        foreach item $items {
            if {[lindex $item 0] eq "gap"} continue
            if {[lindex $item 0] eq "mim"} {
                set c $capacitor([lindex $item 1])
                set half [expr {max($half, [dict get $c l] / 2.0 + 0.2)}]
                continue
            }
            set half [expr {max($half, [item_height $item])}]
        }
        set yc [on_grid [expr {$y + $half}]]
        set x $x0
        set previous ""
        foreach item $items {
            set kind [lindex $item 0]
            if {$kind eq "gap"} {
                set x [expr {$x + [lindex $item 1]}]
                set previous ""
                continue
            }
            if {$kind eq "mim"} {
                set cname [lindex $item 1]
                set c $capacitor($cname)
                set cw [dict get $c w]
                set xc [on_grid [expr {$x + $cw / 2.0 + 0.93}]]
                dict set capacitor($cname) x $xc
                dict set capacitor($cname) y $yc
                set x [expr {$xc + $cw / 2.0 + 0.93}]
                set previous ""
                continue
            }
            if {$kind eq "dnw"} {
                set names [lindex $item 1]
                set width [item_width $item]
                set inner [expr {$x + 0.4 + $::dnw_margin}]
                set first 1
                set px $inner
                set top 0.0
                foreach n $names {
                    set rx [dict get $device($n) rx]
                    if {$first} {
                        set xc [expr {$px + $rx}]
                        set first 0
                    } else {
                        set xc [expr {$px + $rx - 0.17}]
                    }
                    dict set device($n) x [on_grid $xc]
                    dict set device($n) y $yc
                    set px [expr {$xc + $rx}]
                    set top [expr {max($top, [dict get $device($n) ry])}]
                }
                set box [list [on_grid [expr {$x + 0.4}]] [on_grid [expr {$yc - $top - $::dnw_margin}]] \
                    [on_grid [expr {$x + $width - 0.4}]] [on_grid [expr {$yc + $top + $::dnw_margin}]]]
                lappend dnw_islands $box
                set x [expr {$x + $width}]
                set previous ""
                continue
            }
            set rx [dict get $device($item) rx]
            if {$previous eq ""} {
                set xc [expr {$x + $rx}]
            } else {
                set xc [expr {$x + $rx - 0.17}]
            }
            dict set device($item) x [on_grid $xc]
            dict set device($item) y $yc
            set x [expr {$xc + $rx}]
            set previous $item
        }
        set y [expr {$yc + $half}]
    }
}

# pins
# Even stripes are reached at stripe 0, odd stripes at stripe 1 or the last
# odd one, on the side away from the even strap. Gate vias sit 0.3 um beyond
# the gate pads, above the stripe given, so that a drop from a neighbouring
# stripe can pass them. The body is reached on the left side of the ring.
proc stripe_x {d k} {
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d p]}]
}

proc band {d side} {
    set w [dict get $d w]
    set y [dict get $d y]
    if {$w < 0.7} {
        return $y
    }
    if {$side eq "top"} {
        return [expr {$y + $w / 2.0 - 0.16}]
    }
    return [expr {$y - $w / 2.0 + 0.16}]
}

proc other {side} {
    if {$side eq "top"} {return bottom}
    return top
}

proc pin {name terminal {where ""}} {
    global device capacitor
    if {[info exists capacitor($name)]} {
        set c $capacitor($name)
        set w [dict get $c w]
        set l [dict get $c l]
        if {$terminal eq "top"} {
            return [list [expr {[dict get $c x] - 0.73}] [expr {[dict get $c y] + $l / 2.0 - 0.4}]]
        }
        return [list [expr {[dict get $c x] + $w / 2.0 + 0.67}] [expr {[dict get $c y] + $l / 2.0 - 0.1}]]
    }
    set d $device($name)
    set nf [dict get $d nf]
    set p [dict get $d p]
    set estrap [dict get $d estrap]
    switch $terminal {
        even {
            set k 0
            if {$where eq "right"} {set k [expr {$nf % 2 ? $nf - 1 : $nf}]}
            return [list [stripe_x $d $k] [band $d $estrap]]
        }
        odd {
            set k 1
            if {$where eq "right"} {set k [expr {$nf % 2 ? $nf : $nf - 1}]}
            return [list [stripe_x $d $k] [band $d [other $estrap]]]
        }
        gate - gatedown {
            set gy [expr {[dict get $d gy] + 0.3}]
            if {$terminal eq "gatedown"} {set gy [expr {-$gy}]}
            if {$where eq ""} {set where $nf}
            return [list [stripe_x $d $where] [expr {[dict get $d y] + $gy}]]
        }
        body {
            return [list [expr {[dict get $d x] - [dict get $d rx] + 0.085}] [band $d $estrap]]
        }
    }
    error "unknown terminal $terminal of $name"
}

# device drawing
proc draw_device {name} {
    global device
    set d $device($name)
    set kind [dict get $d kind]
    set w [dict get $d w]
    set l [dict get $d l]
    set nf [dict get $d nf]
    set p [dict get $d p]
    set x [dict get $d x]
    set y [dict get $d y]
    if {$kind eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8
    }
    set extra {}
    if {[dict get $d tie]} {
        set extra {viagl 100}
    }
    set cell [magic::gencell_makecell $generator w $w l $l nf $nf {*}$extra {*}[dict get $d generator]]
    getcell $cell child 0 0 parent ${x}um ${y}um

    # terminal straps, in metal3 or metal4 where they must stay light
    foreach terminal {even odd} start {0 1} {
        set net [dict get $d $terminal]
        set layer [dict get $d layer_$terminal]
        set side [dict get $d estrap]
        if {$terminal eq "odd"} {set side [other $side]}
        set yb [band $d $side]
        set last $start
        for {set k $start} {$k <= $nf} {incr k 2} {
            via1 $net [stripe_x $d $k] $yb
            if {$layer ne "metal2" && $nf > 1} {
                via2 $net [stripe_x $d $k] $yb
            }
            if {$layer eq "metal4" && $nf > 1} {
                via3 $net [stripe_x $d $k] $yb
                rect metal3 $net [expr {[stripe_x $d $k] - 0.19}] [expr {$yb - 0.33}] \
                    [expr {[stripe_x $d $k] + 0.19}] [expr {$yb + 0.33}]
            }
            set last $k
        }
        if {$last > $start} {
            set half [expr {$layer eq "metal2" ? 0.13 : 0.17}]
            rect $layer $net [expr {[stripe_x $d $start] - 0.2}] [expr {$yb - $half}] \
                [expr {[stripe_x $d $last] + 0.2}] [expr {$yb + $half}]
        }
    }

    # gate straps on the sides in use
    set net [dict get $d gate]
    set gy [dict get $d gy]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    set left [expr {min([stripe_x $d 0] + $p / 2.0 - $pad, [stripe_x $d 0] - 0.16)}]
    set right [expr {max([stripe_x $d $nf] - $p / 2.0 + $pad, [stripe_x $d $nf] + 0.16)}]
    foreach sign {1 -1} {
        set yg [expr {$y + $sign * $gy}]
        if {$sign in [dict get $d gates]} {
            rect metal1 $net $left [expr {$yg - 0.115}] $right [expr {$yg + 0.115}]
        } elseif {$nf == 1} {
            # unused pad of a single finger, grown to the minimum metal1 area
            rect metal1 $net [expr {$x - 0.185}] [expr {$yg - 0.115}] [expr {$x + 0.185}] [expr {$yg + 0.115}]
        }
    }
}

# a pin taken to a track: metal2 drop and via2
proc drop {net name terminal track {where ""}} {
    lassign [pin $name $terminal $where] x y
    set yt [track_y $track]
    if {[string match gate* $terminal]} {
        set yg [expr {$y - 0.3}]
        if {$terminal eq "gatedown"} {set yg [expr {$y + 0.3}]}
        rect metal1 $net [expr {$x - 0.13}] $yg [expr {$x + 0.13}] [expr {$y + ($y > $yg ? 0.16 : -0.16)}]
        via1 $net $x $y
    } elseif {$terminal eq "body"} {
        via1 $net $x $y
    }
    rect metal2 $net [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
    via2 $net $x $yt
    track_extend $track $net $x
}

# capacitor plate to a track in metal4
proc plate {net name terminal track} {
    lassign [pin $name $terminal] x y
    set yt [track_y $track]
    if {$terminal eq "top"} {
        rect metal4 $net [expr {$x - 0.3}] $y [expr {$x + 0.3}] $yt
    } else {
        rect metal4 $net [expr {$x - 0.24}] $y [expr {$x + 0.24}] $yt
    }
    via3 $net $x $yt
    track_extend $track $net $x
}

# tracks, named CHANNEL.INDEX and drawn once every pin is known
proc track_y {track} {
    global channel pitch
    lassign [split $track .] name index
    return [expr {$channel($name) + $index * $pitch}]
}

proc track_extend {track net x} {
    global tracks
    set key "$track $net"
    if {[info exists tracks($key)]} {
        lassign $tracks($key) a b
        set tracks($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set tracks($key) [list $x $x]
    }
}

proc draw_tracks {} {
    global tracks
    foreach key [array names tracks] {
        lassign $key track net
        lassign $tracks($key) a b
        set y [track_y $track]
        rect metal3 $net [expr {$a - 0.3}] [expr {$y - 0.17}] [expr {$b + 0.3}] [expr {$y + 0.17}]
    }
}

# metal4 spine joining tracks of one net
proc spine {net x args} {
    set ys {}
    foreach track $args {
        set yt [track_y $track]
        via3 $net $x $yt
        track_extend $track $net $x
        lappend ys $yt
    }
    rect metal4 $net [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# deep n-well, tied on its top side
proc draw_dnw {box} {
    lassign $box x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::deep_nwell_draw
}

proc dnw_tie {net box x track} {
    lassign $box x1 y1 x2 y2
    contact $net $x $y2
    via1 $net $x $y2
    set yt [track_y $track]
    rect metal2 $net [expr {$x - 0.13}] $y2 [expr {$x + 0.13}] $yt
    via2 $net $x $yt
    track_extend $track $net $x
}

# dummies, stripes and gate shorted in metal1
proc short_dummy {name} {
    global device
    set d $device($name)
    set y [dict get $d y]
    set w [dict get $d w]
    set gy [dict get $d gy]
    set net [dict get $d even]
    set x0 [stripe_x $d 0]
    set x1 [stripe_x $d 1]
    rect metal1 $net [expr {$x0 - 0.115}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x0 + 0.115}] [expr {$y + $gy}]
    rect metal1 $net [expr {$x1 - 0.115}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x1 + 0.115}] [expr {$y + $gy}]
}

# source joined to its own body ring in metal1, on a device drawn with a tie
proc bridge {name} {
    global device
    set d $device($name)
    set y [band $d [dict get $d estrap]]
    set net [dict get $d even]
    rect metal1 $net [expr {[dict get $d x] - [dict get $d rx] + 0.1}] [expr {$y - 0.13}] \
        [expr {[stripe_x $d 0] + 0.115}] [expr {$y + 0.13}]
}

# units of one device joined side by side: gates in metal1, stripes in metal2
proc join_units {first last} {
    global device
    set a $device($first)
    set b $device($last)
    set y [dict get $a y]
    set gy [expr {$y + [dict get $a gy]}]
    rect metal1 [dict get $a gate] [stripe_x $a 0] [expr {$gy - 0.115}] [stripe_x $b 1] [expr {$gy + 0.115}]
    foreach terminal {even odd} k {0 1} {
        set side [dict get $a estrap]
        if {$terminal eq "odd"} {set side [other $side]}
        set yb [band $a $side]
        rect metal2 [dict get $a $terminal] [expr {[stripe_x $a $k] - 0.13}] [expr {$yb - 0.13}] \
            [expr {[stripe_x $b $k] + 0.13}] [expr {$yb + 0.13}]
    }
}

proc port_label {net track index} {
    global tracks
    lassign $tracks([list $track $net]) a b
    set x [on_grid [expr {($a + $b) / 2.0}]]
    set y [on_grid [track_y $track]]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
    port make $index
}

# device options
# estrap: side of the even strap. tie: metal1 on the ring's left side.
# bridged: source joined to its own ring.
foreach name {XMRI XMIN XMREP XMSRC XMFB XMCAS XMSINK_a XMSINK_b XMNLN_a XMNLN_b XMPSINK_a XMPSINK_b
              XMSENSE XMREFIN XMREF_a XMREF_b} {
    option $name estrap bottom
}
foreach name {DN_1 DN_3 DP_1 DP_3 XMRI XMSRC XMPRE XMMIRD XMMIRO XMTAIL XMI0N XMSN XMI0P XMSP
              XMHN XMLN XMHP XMSINK_a XMSINK_b XMSF_a XMND XMNC XCC XMCBP_a XMCCAS} {
    option $name tie 1
}

# Straps that cross gates on AMP or IN are lifted: the load's drain strap to
# metal4, because every 10 fF on AMP costs about 3 ns of rise time at the
# slow corner, the cascode's drain strap to metal3 (metal4 measured no
# better), and both input device straps to metal4.
option XMLOAD_a layer_odd metal4
option XMLOAD_b layer_odd metal4
option XMIN layer_even metal4
option XMIN layer_odd metal4
option XMCAS layer_odd metal3

# Only the gate strap in use is drawn. XMCF gets none, since a strap across
# its stripes couples IN to FB and adds to the feedback capacitance.
option XMIN gates -1
option XMCF gates {}
# The injection switches lose their unused strap, which lies under the
# bottom plate's drop.
option XMHP gates -1
option XMLP gates -1
option XMHN gates 1
option XMLN gates 1
foreach name {XMLOAD_a XMLOAD_b XCC XMSF_a XMSF_b XMSF_c XMSF_d XMSF_e XMSF_f} {
    option $name gates 1
}

set bridged {DN_1 DN_3 DP_1 DP_3 XMRI XMSRC XMPRE XMMIRD XMMIRO XMTAIL XMI0N XMSN XMI0P XMSP
             XMLN XMHP XMSINK_a XMSINK_b XMSF_a XMND XMNC XCC XMCBP_a XMCCAS}

# floorplan, bottom up
# Channel M0 starts 1.6 um clear of the mim row, since tracks there are
# unrelated metal3. Channels 0A and CD are at least 4.7 um, which keeps the
# deep n-wells clear of the pfet wells.
set stack {
    row M   {0 {{mim XCL} {gap 66} {mim XCBOT}}}
    channel M0  {3 1.6 0}
    row R0  {0 {DN_3 XMPSINK_a XMNLN_a XMNLN_b XMPSINK_b DN_4 {gap 1} XMTAIL XMSENSE XMREFIN {gap 18}
               XMI0N XMSN XMTN {gap 2.5} {dnw {XMHN XMLN}}}}
    channel C0A {16}
    row RA  {12.6 {XMSRC XMPRE XMMIRD XMMIRO XMI0P XMSP XMTP {gap 2.5} XMHP XMLP}}
    channel CAB {3 1 1}
    row RB  {0 {XMRI XMIN XMFB XMCF {gap 1.5} XMREP}}
    channel CBC {7}
    row RC  {16 {XMSINK_a XMRC XMCAS XCC {gap 2} {dnw {XMSF_a XMSF_b XMSF_c XMSF_d XMSF_e XMSF_f}}
               {gap 2} XMSINK_b}}
    channel CCD {6}
    row RD  {0 {DP_1 XMPD XMPR_a XMLOAD_a XMPREF XMLOAD_b XMPR_b XMPC DP_2}}
    channel CDE {7}
    row RE  {0 {DN_1 XMNP_a XMREF_a XMNA XMREF_b XMNP_b DN_2 {gap 1} XMND XMNC XMRBP}}
    channel CEF {6}
    row RF  {0 {DP_3 XMPNA_a XMPFB_a XMPLN XMPFB_b XMPNA_b DP_4}}
    channel CFG {4}
    row RG  {0 {XMCBP_a XMCBP_b XMCBP_c XMCBP_d {gap 3} XMCCAS}}
}
layout_stack $stack

# injection capacitor beside the input track, clear of unrelated metal3 by
# more than the mim rules ask
set in_end [expr {[lindex [pin XMSRC odd] 0] + 0.3}]
dict set capacitor(XCINJ) x [on_grid [expr {$in_end + 0.3 + 1.5 + 1.93}]]
dict set capacitor(XCINJ) y [on_grid [expr {[track_y CAB.0] + 0.35}]]

# drawing
cellname create csa_core
load csa_core
foreach name [array names device] {
    draw_device $name
}
foreach name [array names capacitor] {
    set c $capacitor($name)
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [dict get $c w] l [dict get $c l]]
    getcell $cell child 0 0 parent [dict get $c x]um [dict get $c y]um
}
foreach box $dnw_islands {
    draw_dnw $box
}
foreach name $bridged {
    bridge $name
}
foreach name {DN_1 DN_2 DN_3 DN_4 DP_1 DP_2 DP_3 DP_4} {
    short_dummy $name
}
join_units XMSF_a XMSF_f

# loop bias, transconductor and injection logic
drop VSS  DN_3    body  C0A.0
foreach name {XMNLN_a XMNLN_b} {
    drop VSS $name even C0A.0
    drop VLN $name odd  C0A.2
    drop VLN $name gate C0A.2 1
}
foreach name {XMPSINK_a XMPSINK_b} {
    drop VSS  $name even C0A.0
    drop VPRE $name odd  C0A.3
    drop VLN  $name gate C0A.2 4
}
drop VSS  DN_4    even C0A.0
drop VSS  XMTAIL  body C0A.0
drop TAIL XMTAIL  odd  C0A.7
drop VLN  XMTAIL  gate C0A.2 0.5
drop TAIL XMSENSE even C0A.7
drop VL   XMSENSE odd  C0A.5
drop FB   XMSENSE gate C0A.4 2
drop TAIL XMREFIN even C0A.7
drop MIRROR XMREFIN odd C0A.6
drop RG   XMREFIN gate C0A.8 2
# The injection logic puts each inverter's input and output at opposite ends
# of C0A, so that their drops are short beside each other, and keeps EN and
# ENB apart. Its bottom plate runs in CAB, where no enable line goes.
drop VSS  XMI0N   body C0A.0
drop ENX  XMI0N   odd  C0A.2
drop INJ_EN XMI0N gate C0A.15 0
drop EN   XMSN    odd  C0A.14
drop ENX  XMSN    gate C0A.2 0
drop ENX  XMTN    even C0A.2
drop ENB  XMTN    odd  M0.1
drop VDD  XMTN    gate C0A.1 1
drop INJ_LO XMHN  body C0A.13
drop INJ_HI XMHN  even C0A.3
drop BOT  XMHN    odd  M0.0
drop ENB  XMHN    gate C0A.11 1
drop BOT  XMLN    odd  M0.0
drop EN   XMLN    gate C0A.14 0
dnw_tie VDD [lindex $dnw_islands 0] [expr {[lindex [lindex $dnw_islands 0] 0] + 1.0}] C0A.1

drop VDD  XMSRC   body C0A.1
drop IN   XMSRC   odd  CAB.0
drop VL   XMSRC   gatedown C0A.5 2
drop VPRE XMPRE   odd  C0A.3
drop VPRE XMPRE   gatedown C0A.3 6
drop MIRROR XMMIRD odd C0A.6
drop MIRROR XMMIRD gatedown C0A.6 1
drop VL   XMMIRO  odd  C0A.5
drop MIRROR XMMIRO gatedown C0A.6 0.5
drop VDD  XMI0P   body C0A.1
drop ENX  XMI0P   odd  C0A.2
drop INJ_EN XMI0P gatedown C0A.15 0
drop EN   XMSP    odd  C0A.14
drop ENX  XMSP    gatedown C0A.2 0
drop ENX  XMTP    even C0A.2
drop ENB  XMTP    odd  C0A.11
drop VSS  XMTP    gate CAB.1 0
drop INJ_HI XMHP  body C0A.3
drop BOT  XMHP    odd  CAB.2
drop EN   XMHP    gatedown C0A.14 0
drop INJ_LO XMLP  even C0A.13
drop BOT  XMLP    odd  CAB.2
drop ENB  XMLP    gatedown C0A.11 1

plate VL   XCL   top    C0A.5
plate VPRE XCL   bottom C0A.3
plate BOT  XCBOT top    M0.0
plate VSS  XCBOT bottom M0.2

# input node
drop IN   XMIN    gatedown CAB.0 10
drop IN   XMCF    gatedown CAB.0 0.5
drop IN   XMFB    even CAB.0
set c $capacitor(XCINJ)
set yin [track_y CAB.0]
via3 IN $in_end $yin
track_extend CAB.0 IN $in_end
rect metal4 IN [expr {$in_end - 0.17}] [expr {$yin - 0.17}] [expr {[dict get $c x] - 0.9}] [expr {$yin + 0.17}]
set xbot [expr {[dict get $c x] + [dict get $c w] / 2.0 + 0.67}]

# bottom plate to its track
# The via is set off to the right to keep the track's metal3 clear of the
# mim.
set xtrack [expr {$xbot + 1.6}]
set ytrack [track_y CAB.2]
rect metal4 BOT [expr {$xbot - 0.24}] [expr {$ytrack - 0.17}] [expr {$xtrack + 0.17}] [expr {$ytrack + 0.17}]
via3 BOT $xtrack $ytrack
track_extend CAB.2 BOT $xtrack

# input row
drop VSS  XMRI    body CBC.0
drop RCS  XMRI    odd  CBC.4
drop RG   XMRI    gate CBC.5 2
drop VSS  XMIN    even CBC.0
drop CS   XMIN    odd  CBC.1 right
drop FB   XMCF    even CBC.2
drop FB   XMCF    odd  CBC.2
drop FB   XMFB    odd  CBC.2
drop VFB  XMFB    gate CBC.6 0
drop RG   XMREP   even CBC.5
drop VFB  XMREP   odd  CBC.6
drop VFB  XMREP   gate CBC.6 24

# cascode and follower row
drop VSS  XMSINK_a body CBC.0
drop OUT  XMSINK_a odd  CCD.3 right
drop IBIAS XMSINK_a gate CCD.1 8
drop RCS  XMRC    even CBC.4
drop RG   XMRC    odd  CBC.5
drop VCAS XMRC    gate CCD.2 0
drop CS   XMCAS   even CBC.1
drop AMP  XMCAS   odd  CCD.4 right
drop VCAS XMCAS   gate CCD.2 0
drop VSS  XCC     odd  CBC.0
drop AMP  XCC     gate CCD.4 0.5
drop AMP  XMSF_c  gate CCD.4 1
drop OUT  XMSF_f  even CCD.3
drop VDD  XMSF_a  odd  CBC.3
dnw_tie VDD [lindex $dnw_islands 1] [expr {[lindex [lindex $dnw_islands 1] 0] + 1.0}] CCD.0
drop VSS  XMSINK_b body CBC.0
drop OUT  XMSINK_b odd  CCD.3
drop IBIAS XMSINK_b gate CCD.1 0

# load row
drop VDD  DP_1    body CDE.0
foreach name {XMPD XMPR_a XMPREF XMPR_b XMPC XMLOAD_a XMLOAD_b DP_2} {
    drop VDD $name even CDE.0
}
drop VBD  XMPD    odd  CDE.3
drop VBP  XMPD    gate CDE.1 0.5
drop RG   XMPR_a  odd  CDE.4
drop VBP  XMPR_a  gate CDE.1 0.5
drop AMP  XMLOAD_a odd CCD.4 right
drop VBP  XMLOAD_a gate CDE.1 11
drop VBPR XMPREF  odd  CDE.2
drop VBPR XMPREF  gate CDE.2 0.5
drop AMP  XMLOAD_b odd CCD.4
drop VBP  XMLOAD_b gate CDE.1 1
drop RG   XMPR_b  odd  CDE.4
drop VBP  XMPR_b  gate CDE.1 0.5
drop VCAS XMPC    odd  CCD.2
drop VBP  XMPC    gate CDE.1 0.5

# bias row
drop VSS  DN_1    body CDE.5
foreach name {XMNP_a XMNP_b} {
    drop VSS  $name even CDE.5
    drop VBPR $name odd  CDE.2 right
    drop IBIAS $name gate CEF.0 4
}
foreach name {XMREF_a XMREF_b} {
    drop VSS  $name even CDE.5
    drop IBIAS $name odd CEF.0
    drop IBIAS $name gate CEF.0 4
}
drop VSS  XMNA    even CDE.5
drop PNA  XMNA    odd  CEF.1
drop IBIAS XMNA   gate CEF.0 0.5
drop VSS  DN_2    even CDE.5
drop VSS  XMND    body CDE.5
drop VBD  XMND    odd  CDE.3
drop VBD  XMND    gatedown CDE.3 0.5
drop VCAS XMNC    odd  CDE.6
drop VCAS XMNC    gatedown CDE.6 0.5
drop VBP  XMRBP   even CDE.1
drop VBPR XMRBP   odd  CDE.2
drop VDD  XMRBP   gate CEF.2 0.5

# nanoamp row
drop VDD  DP_3    body CEF.2
foreach name {XMPNA_a XMPNA_b} {
    drop VDD $name even CEF.2
    drop PNA $name odd  CEF.1
    drop PNA $name gatedown CEF.1 4
}
foreach name {XMPFB_a XMPFB_b} {
    drop VDD  $name even CEF.2
    drop VFB  $name odd  CEF.4
    drop PNA  $name gatedown CEF.1 0.5
}
drop VDD  XMPLN   even CEF.2
drop VLN  XMPLN   odd  CEF.5
drop PNA  XMPLN   gatedown CEF.1 0.5
drop VDD  DP_4    even CEF.2

# decoupling row
drop VDD  XMCBP_a body CFG.0
foreach name {XMCBP_a XMCBP_b XMCBP_c XMCBP_d} {
    drop VDD $name even CFG.0
    drop VDD $name odd  CFG.0
    drop VBP $name gatedown CFG.1 0.5
}
drop VSS  XMCCAS  body CFG.2
drop VSS  XMCCAS  odd  CFG.2
drop VCAS XMCCAS  gatedown CFG.3 0.5

# spines
spine VSS  -2.0 M0.2 C0A.0 CBC.0 CDE.5 CFG.2
spine VDD  -1.0 C0A.1 CBC.3 CCD.0 CDE.0 CEF.2 CFG.0
spine FB   -7.0 C0A.4 CBC.2
spine RG    2.5 C0A.8 CBC.5 CDE.4
spine VLN  -3.0 C0A.2 CEF.5
spine VFB  -4.0 CBC.6 CEF.4
spine VBP  10.0 CDE.1 CFG.1
spine IBIAS -5.0 CCD.1 CEF.0
spine VCAS [expr {[dict get $device(DP_2) x] + [dict get $device(DP_2) rx] + 1.0}] CCD.2 CDE.6 CFG.3
spine ENB  [expr {[dict get $device(XMTP) x] + 1.5}] M0.1 C0A.11
spine VSS  [expr {[dict get $device(XMTP) x] - 1.5}] C0A.0 CAB.1
spine BOT  [expr {[dict get $device(XMHN) x] + 4.6}] M0.0 CAB.2

draw_tracks

# ports
set index 1
foreach net $ports {
    set track [dict get {IN CAB.0 OUT CCD.3 FB CBC.2 VBD CDE.3 INJ_EN C0A.15 INJ_HI C0A.3
                         INJ_LO C0A.13 IBIAS CEF.0 VDD C0A.1 VSS C0A.0} $net]
    port_label $net $track $index
    incr index
}

file mkdir build/gds
select top cell
gds write build/gds/csa_core.gds
quit -noprompt
