# -----------------------------------------------------------------------------------------------------
# fp_colslice.tcl: column slice and replica slice in Magic
# -----------------------------------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     layout/fp_colslice.tcl < /dev/null
# Run from the project root; writes build/layout/{fp_colslice,fp_repslice}.{mag,gds}.

# ----------------------------------------------------------------------------
#  Grid and tracks (um)
# ----------------------------------------------------------------------------
# One column of the array: 2.64 um.  Rows are horizontal diffusion strips with
# vertical gates; S/D straps are Metal1, local links Metal2 bars, vertical
# tracks Metal3, bitlines and SAE Metal4, supplies Metal5.

set pitch      2.64
set diff_left  0.15
set tracks     {0.26 0.68 1.10 1.52 1.94 2.36}
set level_step 0.41
set bar_min    0.73
set row_gap    0.18
set well_gap   0.62

# MIM lengths at the 1.15 um width (um): the replica's offset capacitor and each bitline's
set offset_l   4.50
set bitline_l  26.00

set track_of [dict create \
    Q 1  QB 3  QL 2  SB 1  RB 4  SI 2  RI 3  SN 1  RN 4  SAE 5  X 2  Y 3 \
    TAIL 0  D 1  WDE 4  DB 3  WDEB 2  PCH_N 2  BL 1  BLB 4  VDD 0  VSS 5]
set bitlines {BL BLB}

# SAE rides on Metal4 down the column centre, with a jog across the whole
# column at each tap: run beside RN on Metal3, its edge coupled into RN alone
# and set a systematic offset of -37 mV on the extracted slice.
set upper_nets {BL BLB SAE}

# Bars of the common nets reach as far left as right of the column centre,
# so that they cross the true and complement tracks alike.
set balanced_nets {SAE TAIL}

# True and complement tracks run over the same span, so that each sees the
# same neighbours: RN stopping at its strap left SN 2.5 fF more wire beside X.
set mirror_nets {SN RN X Y SI RI SB RB}

# SAE's taps bottom to top (SN/RN reset, X/Y reset, tail) that also get a
# stub on track 0: one reset row's twin evens SAE-SN with SAE-RN (0.89 and
# 0.92 fF), both overshoot to +16.9 mV; the tail's adds nothing.
set sae_twin {1 2}

# ----------------------------------------------------------------------------
#  Slice floorplan, bottom to top
# ----------------------------------------------------------------------------
# rail NET | row NAME nmos|pmos WIDTH up|down PINS ?left?
# PINS alternate S/D {NET LEVEL} and gate {NET LEVEL ?L?}.  The gate pads sit
# on the side named by up|down, the S/D straps on the other.  Rows are centred
# in the column, so that true and complement nets see mirrored wiring.
# The input pair runs ABBA along each row and alternates ABBA, BAAB down the
# rows, mirrored about the middle, with a dummy row at each end, wholly on VSS
# (on TAIL their junctions cost 27 fJ a firing).  LEVEL: a Metal2
# bar at that level, R into the next rail, J joined by Metal1 to the same pin
# of the facing row, - nothing (uncontacted diffusion or a joined pad).

set floorplan {
    {rail VDD}
    {row qp    pmos 0.90 up   {{Q 0} {QB J} {VDD R}}}
    {row qn    nmos 0.30 down {{Q 0} {QB 0} {VSS R}}}
    {rail VSS}
    {row nandn nmos 0.30 up   {{QL 0} {SB J} {- -} {QB J} {VSS R} {QL J} {- -} {RB J} {QB 1}}}
    {row nandp pmos 0.30 down {{VDD R} {SB 0} {QL 0} {QB 1} {VDD R} {QL 2} {QB 1} {RB 0} {VDD R}}}
    {rail VDD}
    {row inv2p pmos 0.30 up   {{SB 0} {SI J} {VDD R} {RI J} {RB 0}}}
    {row inv2n nmos 0.30 down {{SB 0} {SI 0} {VSS R} {RI 1} {RB 0}}}
    {rail VSS}
    {row inv1n nmos 0.30 up   {{SI 0} {SN J} {VSS R} {RN J} {RI 1}}}
    {row inv1p pmos 0.45 down {{SI 0} {SN 0} {VDD R} {RN 1} {RI 1}}}
    {rail VDD}
    {row latp  pmos 1.00 up   {{SN 0} {RN 0 0.40} {VDD R} {SN 1 0.40} {RN 0}}}
    {row rstp1 pmos 0.50 down {{SN 0} {SAE 0} {VDD R} {SAE 0} {RN 0}}}
    {rail VDD}
    {row rstp2 pmos 0.50 up   {{X 0} {SAE 0} {VDD R} {SAE 0} {Y 1}}}
    {row latn1 nmos 2.00 down {{X 0} {RN 0 0.25} {SN 1} {RN 0 0.25} {X 0}}}
    {row latn2 nmos 2.00 up   {{Y 0} {SN 0 0.25} {RN 1} {SN 0 0.25} {Y 0}}}
    {row tailn nmos 0.80 down {{TAIL 0} {SAE 0} {VSS R}}}
    {rail VSS}
    {row dum1  nmos 1.75 down {{VSS 0} {VSS R} {VSS 0} {VSS R} {VSS 0} {VSS R} {VSS 0} {VSS R} {VSS 0}}}
    {row pair1 nmos 1.75 down {{Y 1} {BLB 0} {TAIL 2} {BL 2} {X 0} {BL 2} {TAIL 2} {BLB 0} {Y 1}}}
    {row pair2 nmos 1.75 up   {{X 1} {BL 0} {TAIL J} {BLB 2} {Y 0} {BLB 2} {TAIL J} {BL 0} {X 1}}}
    {row dum2  nmos 1.75 up   {{VSS 0} {VSS R} {VSS 0} {VSS R} {VSS 0} {VSS R} {VSS 0} {VSS R} {VSS 0}}}
    {rail VSS}
    {row wrn2  nmos 1.00 up   {{BLB 0} {WDE J} {- -} {D J} {VSS R} {DB 0} {- -} {WDE 1} {BL 2}}}
    {row wrn1  nmos 0.30 down {{WDEB 0} {WDE 1} {VSS R} {D 0} {DB 1}} left}
    {rail VSS}
    {rail VDD}
    {row wrp1  pmos 0.60 up   {{WDEB 0} {WDE 1} {VDD R} {D 0} {DB 1}}}
    {row wrp2  pmos 0.50 down {{BL 0} {BLB 0} {- -} {WDEB 1} {VDD R} {WDEB 1} {- -} {BL 2} {BLB 0}}}
    {rail VDD}
    {row pch1  pmos 0.30 up   {{BL 0} {PCH_N 0} {VDD R} {PCH_N 0} {BLB 0}}}
    {rail VDD}
}

# ----------------------------------------------------------------------------
#  Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# pin x positions and diffusion end of a row
proc row_geometry {pins start} {
    set x [expr {$start + 0.07}]
    set result {}
    set index 0
    foreach pin $pins {
        if {$index % 2 == 0} {
            if {$index == 0} {
                lappend result [expr {$x + 0.08}]
                set x [expr {$x + 0.27}]
            } else {
                set x [expr {$x + 0.11}]
                lappend result [expr {$x + 0.08}]
                set x [expr {$x + 0.27}]
            }
        } else {
            set length [expr {[llength $pin] > 2 ? [lindex $pin 2] : 0.13}]
            lappend result [expr {$x + $length / 2.0}]
            set x [expr {$x + $length}]
        }
        incr index
    }
    return [list $result [expr {$x - 0.11 + 0.07}]]
}

# extents beyond the diffusion: strap side, pad side
proc row_extents {pins} {
    global level_step
    set strap_level -1
    set pad_level -1
    set index 0
    foreach pin $pins {
        set level [lindex $pin 1]
        if {[string is integer -strict $level]} {
            if {$index % 2 == 0} {
                set strap_level [expr {max($strap_level, $level)}]
            } else {
                set pad_level [expr {max($pad_level, $level)}]
            }
        }
        incr index
    }
    set strap [expr {$strap_level < 0 ? 0.18 : 0.45 + $level_step * $strap_level}]
    set pad [expr {$pad_level < 0 ? 0.41 : 0.60 + $level_step * $pad_level}]
    return [list $strap $pad]
}

# ----------------------------------------------------------------------------
#  Placement
# ----------------------------------------------------------------------------
# Each element gets its diffusion bottom and top; a pmos row or a VDD rail
# lies in NWell.

proc place {floorplan} {
    global row_gap well_gap
    set placed {}
    set cursor 0.0
    set last_top -100.0
    set last_well ""
    foreach element $floorplan {
        if {[lindex $element 0] eq "rail"} {
            set net [lindex $element 1]
            set well [expr {$net eq "VDD"}]
            set below 0.0
            set above 0.0
            set width 0.30
        } else {
            lassign $element kind name type width side pins
            set well [expr {$type eq "pmos"}]
            lassign [row_extents $pins] strap pad
            if {$side eq "up"} {
                set below $strap
                set above $pad
            } else {
                set below $pad
                set above $strap
            }
        }
        set bottom [expr {$cursor + $row_gap + $below}]
        if {$last_well ne "" && $well != $last_well} {
            set bottom [expr {max($bottom, $last_top + $well_gap)}]
        }
        if {$placed eq {}} {set bottom $below}
        set bottom [snap $bottom]
        set top [snap [expr {$bottom + $width}]]
        lappend placed [list $element $bottom $top $well $below $above]
        set cursor [expr {$top + $above}]
        set last_top $top
        set last_well $well
    }
    return [list $placed [snap [expr {$cursor + 0.31}]]]
}

# ----------------------------------------------------------------------------
#  Slice
# ----------------------------------------------------------------------------

proc draw_slice {cell replica} {
    global floorplan tracks track_of bitlines upper_nets balanced_nets mirror_nets pitch level_step bar_min
    global offset_l bitline_l
    set left_edge $::diff_left
    load $cell -force
    select top cell
    erase *

    lassign [place $floorplan] placed height
    set count [llength $placed]
    set bars [dict create]
    set points [dict create]
    set errors {}

    # rails, rows, straps and pads
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $placed $i] element bottom top well
        if {[lindex $element 0] eq "rail"} {
            set net [lindex $element 1]
            set diffusion [expr {$net eq "VDD" ? "nsd" : "psd"}]
            set contact [expr {$net eq "VDD" ? "nsc" : "psc"}]
            rect $diffusion $left_edge $bottom [expr {$pitch - $left_edge}] $top
            for {set x [expr {$left_edge + 0.10}]} {$x + 0.23 < $pitch - $left_edge} {set x [expr {$x + 0.34}]} {
                rect $contact $x [expr {$bottom + 0.07}] [expr {$x + 0.16}] [expr {$top - 0.07}]
            }
            rect m1 0 $bottom $pitch $top
            set track [dict get $track_of $net]
            set x [lindex $tracks $track]
            set y [expr {($bottom + $top) / 2.0}]
            dict lappend points $net [list $track $y rail]
            continue
        }
        lassign $element kind name type width side pins
        set sign [expr {$side eq "up" ? 1 : -1}]
        set pad_edge [expr {$side eq "up" ? $top : $bottom}]
        set strap_edge [expr {$side eq "up" ? $bottom : $top}]
        lassign [row_geometry $pins 0.0] xs diff_right
        if {[lindex $element 6] ne "left"} {
            set diff_left [snap [expr {($pitch - $diff_right) / 2.0}]]
        } else {
            set diff_left $left_edge
        }
        lassign [row_geometry $pins $diff_left] xs diff_right
        set dtype [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
        set ftype [expr {$type eq "nmos" ? "nfet" : "pfet"}]
        set ctype [expr {$type eq "nmos" ? "ndc" : "pdc"}]
        rect $dtype $diff_left $bottom $diff_right $top

        set index 0
        foreach pin $pins x $xs {
            set net [lindex $pin 0]
            set level [lindex $pin 1]
            if {$index % 2 == 0} {
                # S/D strap
                if {$net ne "-"} {
                    set n [expr {int(($width - 0.30) / 0.34 + 1e-6) + 1}]
                    set span [expr {($n - 1) * 0.34 + 0.16}]
                    set start [snap [expr {$bottom + ($width - $span) / 2.0}]]
                    for {set k 0} {$k < $n} {incr k} {
                        set y [expr {$start + $k * 0.34}]
                        rect $ctype [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
                    }
                    rect m1 [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
                    set far $strap_edge
                    if {[string is integer -strict $level]} {
                        set yc [expr {$strap_edge - $sign * (0.30 + $level_step * $level)}]
                        rect m1 [expr {$x - 0.105}] [expr {$yc - 0.15}] [expr {$x + 0.105}] [expr {$yc + 0.15}]
                        rect m1 [expr {$x - 0.08}] $strap_edge [expr {$x + 0.08}] $yc
                        rect via1 [expr {$x - 0.10}] [expr {$yc - 0.10}] [expr {$x + 0.10}] [expr {$yc + 0.10}]
                        dict lappend bars [list $i strap $level] [list $net $x $yc]
                    } elseif {$level eq "R" || $level eq "J"} {
                        set j [expr {$i - $sign}]
                        lassign [lindex $placed $j] other obottom otop
                        set oedge [expr {$sign > 0 ? $otop : $obottom}]
                        if {$level eq "J"} {
                            set oedge [expr {$sign > 0 ? $otop - 0.02 : $obottom + 0.02}]
                        }
                        rect m1 [expr {$x - 0.08}] $strap_edge [expr {$x + 0.08}] $oedge
                    }
                }
            } else {
                # gate with its pad
                set length [expr {[llength $pin] > 2 ? [lindex $pin 2] : 0.13}]
                set x1 [expr {$x - $length / 2.0}]
                set x2 [expr {$x + $length / 2.0}]
                rect $ftype $x1 $bottom $x2 $top
                rect poly $x1 [expr {$strap_edge - $sign * 0.18}] $x2 $strap_edge
                rect poly $x1 $pad_edge $x2 [expr {$pad_edge + $sign * 0.11}]
                set half [expr {max($length, 0.30) / 2.0}]
                rect poly [expr {$x - $half}] [expr {$pad_edge + $sign * 0.11}] [expr {$x + $half}] [expr {$pad_edge + $sign * 0.41}]
                rect pc [expr {$x - 0.08}] [expr {$pad_edge + $sign * 0.18}] [expr {$x + 0.08}] [expr {$pad_edge + $sign * 0.34}]
                rect m1 [expr {$x - 0.13}] [expr {$pad_edge + $sign * 0.18}] [expr {$x + 0.13}] [expr {$pad_edge + $sign * 0.34}]
                if {[string is integer -strict $level]} {
                    set yc [expr {$pad_edge + $sign * (0.45 + $level_step * $level)}]
                    rect m1 [expr {$x - 0.13}] [expr {$pad_edge + $sign * 0.18}] [expr {$x + 0.13}] [expr {$yc + $sign * 0.15}]
                    rect via1 [expr {$x - 0.10}] [expr {$yc - 0.10}] [expr {$x + 0.10}] [expr {$yc + 0.10}]
                    dict lappend bars [list $i pad $level] [list $net $x $yc]
                } elseif {$level eq "R" || $level eq "J"} {
                    set j [expr {$i + $sign}]
                    lassign [lindex $placed $j] other obottom otop
                    set oedge [expr {$sign > 0 ? $obottom : $otop}]
                    if {$level eq "J"} {
                        set oedge [expr {$oedge - $sign * 0.18}]
                    }
                    rect m1 [expr {$x - 0.13}] [expr {$pad_edge + $sign * 0.18}] [expr {$x + 0.13}] $oedge
                }
            }
            incr index
        }
    }

    # Metal2 bars to the tracks
    dict for {key members} $bars {
        set nets [dict create]
        foreach member $members {
            lassign $member net x yc
            dict lappend nets $net $x
            set y $yc
        }
        set spans {}
        dict for {net xs} $nets {
            set track [dict get $track_of $net]
            set tx [lindex $tracks $track]
            set x1 [expr {min([tcl::mathfunc::min {*}$xs], $tx) - 0.15}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs], $tx) + 0.15}]
            if {$net eq "SAE"} {set x1 [expr {min($x1, [lindex $tracks 0] - 0.15)}]}
            if {$net in $balanced_nets} {
                set x1 [expr {min($x1, $pitch - $x2)}]
                set x2 [expr {$pitch - $x1}]
            }
            if {$x2 - $x1 < $bar_min} {
                set grow [expr {($bar_min - ($x2 - $x1)) / 2.0}]
                set x1 [expr {$x1 - $grow}]
                set x2 [expr {$x2 + $grow}]
                if {$x1 < 0.105} {set x2 [expr {$x2 + 0.105 - $x1}]; set x1 0.105}
                if {$x2 > $pitch - 0.105} {set x1 [expr {$x1 - ($x2 - $pitch + 0.105)}]; set x2 [expr {$pitch - 0.105}]}
            }
            set x1 [snap $x1]
            set x2 [snap $x2]
            rect m2 $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
            rect via2 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
            dict lappend points $net [list $track $y bar]
            if {$net eq "SAE" && [lindex $placed [lindex $key 0] 0 1] eq "rstp1"} {
                set capacitor_tap $y
            }
            foreach span $spans {
                lassign $span other o1 o2
                if {$x1 < $o2 + 0.21 && $o1 < $x2 + 0.21} {
                    lappend errors "bar clash $net/$other at $key"
                }
            }
            lappend spans [list $net $x1 $x2]
        }
    }

    # Metal3 tracks; bitlines also on Metal4, rails stacked to Metal5
    set spans [dict create]
    foreach {true complement} $mirror_nets {
        set ys {}
        foreach net [list $true $complement] {
            foreach point [dict get $points $net] {
                if {[lindex $point 2] ne "rail"} {lappend ys [lindex $point 1]}
            }
        }
        set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        dict set spans $true $span
        dict set spans $complement $span
    }
    set segments {}
    set rails {}
    dict for {net list} $points {
        set track [dict get $track_of $net]
        set tx [lindex $tracks $track]
        set ys {}
        set rail_ys {}
        foreach point $list {
            lassign $point track y kind
            if {$kind eq "rail"} {
                set x1 [expr {$track == 0 ? $tx - 0.15 : $tx - 0.57}]
                rect m2 $x1 [expr {$y - 0.10}] [expr {$x1 + 0.72}] [expr {$y + 0.10}]
                rect via1 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
                rect via2 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
                rect via3 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
                rect m4 [expr {$tx - 0.10}] [expr {$y - 0.36}] [expr {$tx + 0.10}] [expr {$y + 0.36}]
                rect via4 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
                lappend segments [list $track $net [expr {$y - 0.36}] [expr {$y + 0.36}]]
                rect m3 [expr {$tx - 0.10}] [expr {$y - 0.36}] [expr {$tx + 0.10}] [expr {$y + 0.36}]
                lappend rail_ys $y

                lappend rails [list $track $y]
            } else {
                lappend ys $y
            }
        }
        if {$ys eq {}} continue
        if {[dict exists $spans $net]} {lappend ys {*}[dict get $spans $net]}
        set ys [lsort -real $ys]
        if {$net in $upper_nets} {
            set groups {}
            set group [list [lindex $ys 0]]
            foreach y [lrange $ys 1 end] {
                if {$y - [lindex $group end] > 1.2} {
                    lappend groups $group
                    set group {}
                }
                lappend group $y
            }
            lappend groups $group
            foreach y $ys {
                rect via3 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
            }
        } else {
            set groups [list $ys]
        }
        # each bar of a supply (the pair's dummy rows) reaches its nearest rail down the track, so the
        # track between the dummy rows stays free for TAIL's twin
        if {$rail_ys ne {}} {
            set groups {}
            foreach y $ys {
                set best [lindex $rail_ys 0]
                foreach r $rail_ys {
                    if {abs($r - $y) < abs($best - $y)} {set best $r}
                }
                lappend groups [lsort -real [list $y $best]]
            }
        }
        foreach group $groups {
            set y1 [expr {[lindex $group 0] - 0.15}]
            set y2 [expr {[lindex $group end] + 0.15}]
            if {$y2 - $y1 < $bar_min} {
                set grow [expr {($bar_min - ($y2 - $y1)) / 2.0}]
                set y1 [expr {$y1 - $grow}]
                set y2 [expr {$y2 + $grow}]
            }
            rect m3 [expr {$tx - 0.10}] [snap $y1] [expr {$tx + 0.10}] [snap $y2]
            lappend segments [list $track $net $y1 $y2]

            # SAE's stub on track 5 faces RN, so a twin on track 0 faces SN
            if {$net eq "SAE" && [lsearch $groups $group] in $::sae_twin} {
                set mx [lindex $tracks 0]
                rect m3 [expr {$mx - 0.10}] [snap $y1] [expr {$mx + 0.10}] [snap $y2]
                foreach y $group {
                    rect via2 [expr {$mx - 0.10}] [expr {$y - 0.10}] [expr {$mx + 0.10}] [expr {$y + 0.10}]
                    rect via3 [expr {$mx - 0.10}] [expr {$y - 0.10}] [expr {$mx + 0.10}] [expr {$y + 0.10}]
                }
                lappend segments [list 0 $net $y1 $y2]
            }
        }
    }
    # Each rail also gets a stub up to Metal4 on the far edge track where that is free, so that the
    # true and complement tracks pass the same supply stubs: VDD rails on track 0 alone put SN 0.5 fF
    # and BL 1 fF more on the supplies than RN and BLB.
    foreach rail $rails {
        lassign $rail track y
        set mirror [expr {5 - $track}]
        set free 1
        foreach segment $segments {
            lassign $segment other net y1 y2
            if {$other == $mirror && $y - 0.36 < $y2 + 0.21 && $y1 < $y + 0.36 + 0.21} {set free 0}
        }
        if {!$free} continue
        set mx [lindex $tracks $mirror]
        set x1 [expr {$track == 0 ? $mx - 0.57 : $mx - 0.15}]
        rect m2 $x1 [expr {$y - 0.10}] [expr {$x1 + 0.72}] [expr {$y + 0.10}]
        foreach via {via1 via2 via3} {
            rect $via [expr {$mx - 0.10}] [expr {$y - 0.10}] [expr {$mx + 0.10}] [expr {$y + 0.10}]
        }
        rect m3 [expr {$mx - 0.10}] [expr {$y - 0.36}] [expr {$mx + 0.10}] [expr {$y + 0.36}]
        rect m4 [expr {$mx - 0.10}] [expr {$y - 0.36}] [expr {$mx + 0.10}] [expr {$y + 0.36}]
        lappend segments [list $mirror twin [expr {$y - 0.36}] [expr {$y + 0.36}]]
    }

    # TAIL's track 0 faces X and BL, so a twin on track 5 faces Y and BLB where that is free
    set tail_ys {}
    foreach point [dict get $points TAIL] {lappend tail_ys [lindex $point 1]}
    set top [tcl::mathfunc::max {*}$tail_ys]
    set low [expr {[tcl::mathfunc::min {*}$tail_ys] - 0.15}]
    set high [expr {$top + 0.15}]
    foreach segment $segments {
        lassign $segment track net y1 y2
        if {$track == 5 && $y2 < $top} {set low [expr {max($low, $y2 + 0.21)}]}
    }
    set tx [lindex $tracks 5]
    rect m3 [expr {$tx - 0.10}] [snap $low] [expr {$tx + 0.10}] [snap $high]
    foreach y $tail_ys {
        if {$y > $low} {rect via2 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]}
    }
    lappend segments [list 5 TAIL $low $high]

    # VSS shields on tracks 1 and 4 from the latch to the pair, off the VSS rail under the dummy row:
    # without them Y saw the dummies' VSS track and X saw TAIL (Y 0.5 fF more to VSS, -6 mV)
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $placed [expr {$i - 1}] 0 1] eq "tailn"} {
            set y [expr {([lindex $placed $i 1] + [lindex $placed $i 2]) / 2.0}]
        }
    }
    set low 0.0
    set high $height
    foreach segment $segments {
        lassign $segment track net y1 y2
        if {$track != 1 && $track != 4} continue
        if {$y2 < $y} {set low [expr {max($low, $y2 + 0.21)}]}
        if {$y1 > $y} {set high [expr {min($high, $y1 - 0.21)}]}
    }
    foreach track {1 4} x1 {0.13 1.79} {
        set tx [lindex $tracks $track]
        rect m3 [expr {$tx - 0.10}] [snap $low] [expr {$tx + 0.10}] [snap $high]
        rect m2 $x1 [expr {$y - 0.10}] [expr {$x1 + 0.72}] [expr {$y + 0.10}]
        rect via1 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
        rect via2 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]
        lappend segments [list $track VSS $low $high]
    }

    foreach a $segments {
        foreach b $segments {
            lassign $a ta na a1 a2
            lassign $b tb nb b1 b2
            if {$ta == $tb && $na ne $nb && $a1 < $b2 + 0.21 && $b1 < $a2 + 0.21 && $na < $nb} {
                lappend errors "track $ta clash $na [format %.2f $a1]-[format %.2f $a2] / $nb [format %.2f $b1]-[format %.2f $b2]"
            }
        }
    }

    # bitlines on Metal4, supplies on Metal5
    foreach net $upper_nets {
        set tx [lindex $tracks [dict get $track_of $net]]
        set ys {}
        foreach point [dict get $points $net] {lappend ys [lindex $point 1]}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        if {$net ni $bitlines} {
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            set cx [expr {$pitch / 2.0}]
            rect m4 [expr {$cx - 0.10}] [snap $y1] [expr {$cx + 0.10}] [snap $y2]
            foreach y $ys {
                rect m4 [expr {[lindex $tracks 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $tracks 5] + 0.15}] [expr {$y + 0.15}]
            }
            continue
        }
        rect m4 [expr {$tx - 0.10}] [snap $y1] [expr {$tx + 0.10}] $height
        set ports($net) [list m4 [expr {$tx - 0.10}] [expr {$height - 0.20}] [expr {$tx + 0.10}] $height]
    }
    if {!$replica} {
        rect m5 0.10 0 1.20 $height
        rect m5 1.44 0 2.50 $height
    }

    # replica offset capacitor, BL on the top plate and SAE on the bottom one
    # SAE reaches the plate on TopMetal1 above the supply straps, which shield
    # it from the bitlines; on Metal4 beside them it coupled 4.3 fF into each
    # and cut D by 13 mV.
    if {$replica} {
        set tap $capacitor_tap
        set cx [expr {$pitch / 2.0}]
        rect m5 0.10 0 1.20 [expr {$tap - 0.55}]
        rect m5 0.10 [expr {$tap - 0.55}] 0.76 [expr {$tap + 0.55}]
        rect m5 0.10 [expr {$tap + 0.55}] 1.20 $height
        rect m5 1.44 0 2.50 [expr {$tap - 0.55}]
        rect m5 1.86 [expr {$tap - 0.55}] 2.50 [expr {$tap + 0.55}]
        rect m5 1.44 [expr {$tap + 0.55}] 2.50 $height
        rect via4 [expr {$cx - 0.10}] [expr {$tap - 0.10}] [expr {$cx + 0.10}] [expr {$tap + 0.10}]
        rect m5 1.00 [expr {$tap - 0.31}] 1.62 [expr {$tap + 0.31}]
        rect via5 1.00 [expr {$tap - 0.31}] 1.62 [expr {$tap + 0.31}]

        # 1.15 um wide, as wide as the column allows; its length sets D
        set base [expr {$height + 3.60}]
        set grow [expr {$offset_l - 1.15}]
        set bx [lindex $tracks 1]
        rect m6 0.49 [expr {$tap - 0.63}] 2.13 [expr {$base - 1.36}]
        rect m5 0.145 [expr {$base - 2.60}] 2.495 [expr {$base + 2.35 + $grow}]
        rect m5 1.00 [expr {$base - 2.30}] 1.62 [expr {$base - 1.68}]
        rect via5 1.00 [expr {$base - 2.30}] 1.62 [expr {$base - 1.68}]
        rect mimcap 0.745 [expr {$base + 0.60}] 1.895 [expr {$base + 1.75 + $grow}]
        rect mimcc 0.745 [expr {$base + 0.60}] 1.895 [expr {$base + 1.75 + $grow}]
        rect m6 0.23 [expr {$base + 0.355}] 2.14 [expr {$base + 3.81 + $grow}]
        rect via4 [expr {$bx - 0.10}] [expr {$base + 3.08 + $grow}] [expr {$bx + 0.10}] [expr {$base + 3.28 + $grow}]
        rect m5 0.55 [expr {$base + 2.87 + $grow}] 1.17 [expr {$base + 3.49 + $grow}]
        rect via5 0.55 [expr {$base + 2.87 + $grow}] 1.17 [expr {$base + 3.49 + $grow}]
        set y0 [expr {$base + 3.81 + $grow + 1.14}]
    } else {
        set y0 [expr {$height + 1.01}]
    }

    # bitline capacitors (R5): a MIM from each line to a VSS plane on TopMetal1, above the slice and
    # the replica's offset capacitor, BLB's plate first. VSS rises on Metal4 down the column centre,
    # 0.44 um from either line, from a tab on its strap to an island under the plane's far end.
    rect m5 1.44 $height 2.50 [expr {$height + 0.71}]
    rect m5 1.22 [expr {$height + 0.21}] 2.50 [expr {$height + 0.71}]
    set cx [expr {$pitch / 2.0}]
    rect via4 [expr {$cx - 0.10}] [expr {$height + 0.36}] [expr {$cx + 0.10}] [expr {$height + 0.56}]
    # Both lines run on Metal4 to BL's plate, the far one, so that each passes under the other's
    # plate as far: BLB stopping at its own plate left BL with 5 fF more wiring.
    set plate_l [expr {$bitline_l + 1.70}]
    set plates {}
    set line_top [expr {$y0 + $plate_l + 0.30 + 0.60}]
    foreach net {BLB BL} {
        set tx [lindex $tracks [dict get $track_of $net]]
        rect m5 0.145 $y0 2.495 [expr {$y0 + $plate_l}]
        rect m4 [expr {$tx - 0.10}] [expr {$height - 1.0}] [expr {$tx + 0.10}] $line_top
        rect via4 [expr {$tx - 0.10}] [expr {$y0 + 0.30}] [expr {$tx + 0.10}] [expr {$y0 + 0.50}]
        rect mimcap 0.745 [expr {$y0 + 1.10}] 1.895 [expr {$y0 + 1.10 + $bitline_l}]
        rect mimcc 0.745 [expr {$y0 + 1.10}] 1.895 [expr {$y0 + 1.10 + $bitline_l}]
        lappend plates $y0
        set y0 [expr {$y0 + $plate_l + 0.30}]
    }
    rect m4 [expr {$cx - 0.10}] [expr {$height + 0.26}] [expr {$cx + 0.10}] [expr {$y0 + 0.60}]
    rect m5 [expr {$cx - 0.32}] $y0 [expr {$cx + 0.32}] [expr {$y0 + 0.70}]
    rect via4 [expr {$cx - 0.10}] [expr {$y0 + 0.25}] [expr {$cx + 0.10}] [expr {$y0 + 0.45}]
    rect via5 [expr {$cx - 0.31}] [expr {$y0 + 0.04}] [expr {$cx + 0.31}] [expr {$y0 + 0.66}]
    rect m6 0.0 [expr {[lindex $plates 0] + 0.60}] $pitch [expr {$y0 + 1.05}]
    set outline [expr {$y0 + 1.05}]

    # wells
    set start ""
    for {set i 0} {$i <= $count} {incr i} {
        set well [expr {$i < $count ? [lindex $placed $i 3] : 0}]
        if {$well && $start eq ""} {
            set start $i
        }
        if {!$well && $start ne ""} {
            set lower [expr {$start == 0 ? 0.0 : ([lindex $placed [expr {$start - 1}] 2] + [lindex $placed $start 1]) / 2.0}]
            set upper [expr {$i == $count ? $height : ([lindex $placed [expr {$i - 1}] 2] + [lindex $placed $i 1]) / 2.0}]
            if {$start == 0} {set lower [expr {min(0.0, [lindex $placed 0 1] - 0.31)}]}
            rect nwell -0.17 [snap $lower] [expr {$pitch + 0.17}] [snap $upper]
            set start ""
        }
    }

    # port labels
    set ports(VDD) [list m5 0.50 [expr {$height - 0.20}] 0.70 $height]
    set ports(VSS) [list m5 1.90 [expr {$height - 0.20}] 2.10 $height]
    foreach net {PCH_N WDE D SAE Q} {
        set tx [lindex $tracks [dict get $track_of $net]]
        set y [lindex [dict get $points $net] 0 1]
        set ports($net) [list m3 [expr {$tx - 0.10}] [expr {$y - 0.10}] [expr {$tx + 0.10}] [expr {$y + 0.10}]]
    }
    set order 1
    foreach net {BL BLB PCH_N WDE D SAE Q VDD VSS} {
        lassign $ports($net) layer x1 y1 x2 y2
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $net c $layer
        port make $order
        incr order
    }

    # row places for the layout plot
    set rows [open $cell.rows w]
    foreach entry $placed {
        lassign $entry element bottom top
        if {[lindex $element 0] eq "row"} {puts $rows "[lindex $element 1] $bottom $top"}
    }
    puts $rows "bitline_capacitors $height $outline"
    close $rows

    foreach message $errors {puts "fp_colslice.tcl: $message"}
    puts "fp_colslice.tcl: $cell [format %.2f $pitch] x [format %.2f $outline] um (devices [format %.2f $height] um)"
    return $errors
}

# ----------------------------------------------------------------------------
#  Both cells
# ----------------------------------------------------------------------------

# A drawing error or a clash ends Magic with status 1, so make stops.
file mkdir build/layout
cd build/layout
set status [catch {
    set failed 0
    foreach {cell replica} {fp_colslice 0 fp_repslice 1} {
        if {[draw_slice $cell $replica] ne {}} {set failed 1}
        select top cell
        save $cell
        gds write $cell.gds
    }
    set failed
} result]
if {$status} {
    puts stderr "fp_colslice.tcl: $result"
    exit 1
}
if {$result} {exit 1}
quit -noprompt
