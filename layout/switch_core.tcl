set series_nf [expr {[info exists env(SERIES_NF)] ? $env(SERIES_NF) : 100}]
set shunt_nf [expr {[info exists env(SHUNT_NF)] ? $env(SHUNT_NF) : 60}]
set series_rows 2
set shunt_rows [expr {[info exists env(SHUNT_ROWS)] ? $env(SHUNT_ROWS) : 1}]

file mkdir build/layout
cd build/layout
load switch_core -silent
tech unlock *
snap internal

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# place a generated device with its lower left corner at x y
proc place {name cell x y args} {
    box 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
    select cell $name
    set bb [select bbox]
    set dx [expr {round($x / 0.005) - [lindex $bb 0]}]
    set dy [expr {round($y / 0.005) - [lindex $bb 1]}]
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    set bb [select bbox]
    select clear
    return [lmap v $bb {expr {$v * 0.005}}]
}

# m2 doubled by m3 over a via2 array, for the rf bars and buses
proc double {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {min($x1, $x2) + 0.15}] [expr {min($y1, $y2) + 0.15}] [expr {max($x1, $x2) - 0.15}] [expr {max($y1, $y2) - 0.15}]
}

# via stacks, centred on x y
proc via1 {x y {hx 0.13} {hy 0.13}} {
    rect m1 [expr {$x - $hx - 0.09}] [expr {$y - $hy - 0.09}] [expr {$x + $hx + 0.09}] [expr {$y + $hy + 0.09}]
    rect m2 [expr {$x - $hx - 0.09}] [expr {$y - $hy - 0.09}] [expr {$x + $hx + 0.09}] [expr {$y + $hy + 0.09}]
    rect via1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc via2 {x y {hx 0.15} {hy 0.15}} {
    rect m2 [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    rect m3 [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    rect via2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc via3 {x y {hx 0.16} {hy 0.16}} {
    rect m3 [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    rect m4 [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    rect via3 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# one arm in its own deep n-well
# side is the direction of the drain bus (-1 left, 1 right); returns the nets' exit points
proc arm {tag xc yc nf rows side} {
    set per_row [expr {$nf / $rows}]
    set corex [expr {($per_row - 1) * 0.48 + 0.77}]
    set corey [expr {($rows - 1) * 6.09 + 5.88}]
    set gxh [expr {$corex / 2 + 0.425}]
    set gyh [expr {$corey / 2 + 0.345}]
    set pwx [expr {$gxh + 0.265}]
    set pwy [expr {$gyh + 0.265}]
    place M$tag sky130_fd_pr__nfet_01v8 [expr {$xc - $pwx}] [expr {$yc - $pwy}] \
        w 5 l 0.15 nf $per_row m $rows guard 1 topc 1 botc 1 full_metal 1 viagate 0 viagt 100 viasrc +30 viadrn -30

    # deep n-well and its n-well ring
    set dwx [expr {$pwx + 1.63}]
    set dwy [expr {$pwy + 1.63}]
    box [um [expr {$xc - $dwx}]] [um [expr {$yc - $dwy}]] [um [expr {$xc + $dwx}]] [um [expr {$yc + $dwy}]]
    sky130::deep_nwell_draw
    set ry [expr {$yc + $dwy + 0.03}]
    rect viali [expr {$xc - $dwx + 0.6}] [expr {$ry - 0.085}] [expr {$xc + $dwx - 0.6}] [expr {$ry + 0.085}]
    rect m1 [expr {$xc - $dwx + 0.54}] [expr {$ry - 0.145}] [expr {$xc + $dwx - 0.54}] [expr {$ry + 0.145}]

    # gate bars between the rows of poly contacts, joined by a strap on the drain side
    set x0 [expr {$xc - $corex / 2 + 0.145}]
    set xs [expr {$xc + $side * ($dwx + 0.95)}]
    set bars {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend bars [expr {$yc - $corey / 2 + 2.94 + $r * 6.09}]
    }
    set ylo [expr {[lindex $bars 0] - 2.89}]
    set yhi [expr {[lindex $bars end] + 2.89}]
    # poly contacts on li only, so the bars join them on li, mcon and m1
    set gx1 [expr {$x0 + 0.04}]
    set gx2 [expr {$x0 + 0.48 * $per_row - 0.04}]
    rect li $gx1 [expr {$ylo + 0.03}] $gx2 [expr {$ylo + 0.2}]
    rect viali [expr {$gx1 + 0.08}] [expr {$ylo + 0.03}] [expr {$gx2 - 0.08}] [expr {$ylo + 0.2}]
    rect m1 [expr {$x0 - 0.2}] $ylo [expr {$x0 + $per_row * 0.48 + 0.2}] [expr {$ylo + 0.23}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [lindex $bars $r]
        set ytop [expr {$yr + 2.66}]
        if {$r < $rows - 1} {
            set ybot [expr {[lindex $bars [expr {$r + 1}]] - 2.66}]
        } else {
            set ybot [expr {$yr + 2.89}]
        }
        rect li $gx1 [expr {$ytop + 0.03}] $gx2 [expr {$ybot - 0.03}]
        rect viali [expr {$gx1 + 0.08}] [expr {$ytop + 0.03}] [expr {$gx2 - 0.08}] [expr {$ytop + 0.2}]
        rect m1 [expr {$x0 - 0.2}] $ytop [expr {$x0 + $per_row * 0.48 + 0.2}] $ybot
    }
    # bars run out over both rings to the strap
    set xe [expr {$side < 0 ? $x0 - 0.2 : $x0 + $per_row * 0.48 + 0.2}]
    rect m1 $xe $ylo [expr {$xs + $side * 0.25}] [expr {$ylo + 0.23}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [lindex $bars $r]
        rect m1 $xe [expr {$yr + 2.66}] [expr {$xs + $side * 0.25}] [expr {$yr + 2.89}]
    }
    rect m1 [expr {$xs - 0.25}] $ylo [expr {$xs + 0.25}] $yhi

    # source and drain: via1 on every strip, one m2 bar each for source and drain per row
    set xb [expr {$xc + $side * ($dwx + 0.4 + 1.6)}]
    set xa [expr {$xc - $side * ($dwx + 0.4 + 1.6)}]
    foreach yr $bars {
        for {set j 0} {$j <= $per_row} {incr j} {
            set x [expr {$x0 + $j * 0.48}]
            if {$j % 2 == 0} {
                set y1 [expr {$yr + 1.0}]; set y2 [expr {$yr + 2.4}]
            } else {
                set y1 [expr {$yr - 2.4}]; set y2 [expr {$yr - 1.0}]
            }
            rect m1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        set xend [expr {$x0 + $per_row * 0.48 + 0.2}]
        rect m2 [expr {min($x0 - 0.2, $xa)}] [expr {$yr + 0.94}] [expr {max($xend, $xa)}] [expr {$yr + 2.46}]
        rect m2 [expr {min($x0 - 0.2, $xb)}] [expr {$yr - 2.46}] [expr {max($xend, $xb)}] [expr {$yr - 0.94}]
        double [expr {min($x0 - 0.2, $xa)}] [expr {$yr + 0.94}] [expr {max($xend, $xa)}] [expr {$yr + 2.46}]
        double [expr {min($x0 - 0.2, $xb)}] [expr {$yr - 2.46}] [expr {max($xend, $xb)}] [expr {$yr - 0.94}]
    }

    # body and deep n-well exits, above the rings
    set by [expr {$yc + $gyh}]
    set xbody [expr {$xc - 6 * $side}]
    via1 $xbody $by
    rect m2 [expr {$xbody - 0.22}] $by [expr {$xbody + 0.22}] [expr {$ry + 0.8}]
    via1 $xbody [expr {$ry + 0.6}]
    return [dict create gate $xs gtop $yhi body $xbody btop [expr {$ry + 0.6}] dnw [expr {$xc + 2 * $side}] dtop $ry \
        drain $xb source $xa ylo [expr {$yc - $corey / 2}] yhi [expr {$yc + $corey / 2}] \
        top [expr {$yc + $dwy + 0.4}]]
}

# mim units on a grid below the arms; row 0 is the top row
set cap_px 33.0
set cap_py 32.0
set gap 6.0
proc unit_xy {col row} {
    # col -5..-1 left of the ant axis, 1..3 right of it
    global cap_px cap_py gap
    set k [expr {abs($col) - 1}]
    set x [expr {($gap / 2 + $cap_px / 2 + $k * $cap_px) * ($col < 0 ? -1 : 1)}]
    return [list $x [expr {-$cap_py / 2 - $row * $cap_py}]]
}
# about a unit's centre the top plate's m4 spans x -15.535 to 14.075 and y -14.8 to 14.8,
# the bottom plate's m3 x and y -15.93 to 15.93 and -15.2 to 15.2, and a bottom plate m4 strip x 15.43 to 15.91
proc unit {name x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - 15.93}] [expr {$y - 15.2}] w 30 l 30 nx 1 ny 1
}

# each dc block sits right under the arm terminal it feeds, bottom plate on the inner node,
# so the port's own node carries only the top plate
set groups {
    Cdc_ant {{-1 0} {-1 1} {-1 2} {-1 3} {1 0} {1 1} {1 2} {1 3}}
    Cdc_tx {{-2 0} {-2 1} {-2 2} {-2 3} {-3 0} {-3 1} {-3 2} {-3 3}}
    Cdc_rx {{2 0} {2 1} {2 2} {2 3} {3 0} {3 1} {3 2} {3 3}}
    Csh {{-4 0} {-4 1} {-4 2} {-5 0} {-5 1}}
}
set dc_rows 4
foreach {name slots} $groups {
    set i 0
    foreach slot $slots {
        lassign [unit_xy {*}$slot] x y
        unit ${name}_$i $x $y
        incr i
    }
}

# join plates of a group: tops down a column on m4, bottoms on m3
proc join_group {slots} {
    foreach a $slots {
        lassign [unit_xy {*}$a] xa ya
        foreach b $slots {
            lassign [unit_xy {*}$b] xb yb
            if {[lindex $a 0] == [lindex $b 0] && [lindex $b 1] == [lindex $a 1] + 1} {
                rect m4 [expr {$xa - 15.535}] [expr {$yb + 14.8}] [expr {$xa + 14.075}] [expr {$ya - 14.8}]
                rect m3 [expr {$xa - 15.93}] [expr {$yb + 15.2}] [expr {$xa + 15.93}] [expr {$ya - 15.2}]
            }
            set next [expr {[lindex $a 0] == -1 ? 1 : [lindex $a 0] + 1}]
            if {[lindex $a 1] == [lindex $b 1] && [lindex $b 0] == $next} {
                rect m3 [expr {$xa + 15.93}] [expr {$ya - 15.2}] [expr {$xb - 15.93}] [expr {$ya + 15.2}]
            }
        }
    }
}
foreach {name slots} $groups { join_group $slots }

# port bar under the lowest row of a group, m4 doubled by m5, with each column's top plate run down onto it
proc port_bar {cols row} {
    lassign [unit_xy [lindex $cols 0] $row] x1 y
    lassign [unit_xy [lindex $cols end] $row] x2
    set xl [expr {min($x1, $x2) - 15.535}]
    set xr [expr {max($x1, $x2) + 14.075}]
    set ytop [expr {$y - 15.6}]
    set ybot [expr {$ytop - 6.0}]
    foreach col $cols {
        set x [lindex [unit_xy $col $row] 0]
        rect m4 [expr {$x - 15.535}] $ytop [expr {$x + 14.075}] [expr {$y - 14.8}]
    }
    rect m4 $xl $ybot $xr $ytop
    rect m5 $xl $ybot $xr $ytop
    for {set x [expr {$xl + 1.5}]} {$x < $xr - 3.0} {set x [expr {$x + 4.0}]} {
        rect via4 $x [expr {$ybot + 1.0}] [expr {$x + 2.0}] [expr {$ytop - 1.0}]
    }
    return [list $xl $ybot $xr $ytop]
}
set bar_row [expr {$dc_rows - 1}]
set ant_bar [port_bar {-1 1} $bar_row]
set tx_bar [port_bar {-3 -2} $bar_row]
set rx_bar [port_bar {2 3} $bar_row]

# the ant_i bottom plates also join across the axis
for {set row 0} {$row < $dc_rows} {incr row} {
    set y [lindex [unit_xy 1 $row] 1]
    rect m3 -4.0 [expr {$y - 15.2}] 4.0 [expr {$y + 15.2}]
}

# csh tops join across its two columns in the gaps above rows 0 and 1
proc channel {xc_list yrow x1 x2 {width 0.9}} {
    set y1 [expr {$yrow + 15.55}]
    rect m4 $x1 $y1 $x2 [expr {$y1 + $width}]
    foreach x $xc_list {
        rect m4 [expr {$x - 12}] [expr {$yrow + 14.8}] [expr {$x + 10}] [expr {$y1 + $width / 2}]
    }
    return $y1
}
set xcsh [lmap c {-5 -4} {lindex [unit_xy $c 0] 0}]
foreach row {0 1} {
    set yrow [lindex [unit_xy -4 $row] 1]
    channel $xcsh $yrow [expr {[lindex $xcsh 0] - 12}] [expr {[lindex $xcsh end] + 10}] [expr {$row == 0 ? 2.45 : 0.9}]
}

# arms above the grid, mirrored about the ant axis
set yarm 11.0
proc arm_half {nf rows} { return [expr {(($nf / $rows - 1) * 0.48 + 0.77) / 2 + 2.72}] }
set half_series [arm_half $series_nf $series_rows]
set half_shunt [arm_half $shunt_nf $shunt_rows]
# arm centres stay put over the dc blocks whatever the finger counts
set xs 31.0
set xh 83.2
# offsets of the resistor band's items from their places at 200 and 60 fingers
set dxs [expr {$xs - 31.0}]
set dxh [expr {$xh - 83.2}]
set txs [arm txs [expr {-$xs}] $yarm $series_nf $series_rows -1]
set rxs [arm rxs $xs $yarm $series_nf $series_rows 1]
set txh [arm txh [expr {-$xh}] $yarm $shunt_nf $shunt_rows 1]
set rxh [arm rxh $xh $yarm $shunt_nf $shunt_rows -1]

# vertical bus of m2 and m3 whose via2 stops short of the arm's own doubled bars,
# because overlapping via2 areas come out of Magic as misaligned cut arrays
proc bus {x1 y1 x2 y2 yvia} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$yvia - 0.5}]
}

proc bus_y {args} {
    set lo 1e9; set hi -1e9
    foreach d $args {
        set lo [expr {min($lo, [dict get $d ylo])}]
        set hi [expr {max($hi, [dict get $d yhi])}]
    }
    return [list $lo $hi]
}
set yplate [expr {[lindex [unit_xy 1 0] 1] + 15.2}]

# tx_i: both tx drains, straight down onto the Cdc_tx bottom plates
lassign [bus_y $txs $txh] lo hi
set x1 [dict get $txh drain]
set x2 [dict get $txs drain]
bus $x1 $yplate $x2 $hi $lo
pin tx_i m2 $x1 [expr {$hi - 1}] $x2 $hi

# rx_i: the rx series drain, straight down onto the Cdc_rx bottom plates
lassign [bus_y $rxs] lo hi
set x1 [expr {[dict get $rxs drain] - 1.9}]
set x2 [expr {[dict get $rxs drain] + 2.0}]
bus $x1 $yplate $x2 $hi $lo
pin rx_i m2 $x1 [expr {$hi - 1}] $x2 $hi

# rx: the rx shunt's drains onto the Cdc_rx top plates through via2 and via3 arrays;
# the rx pin sits on that stack, next to the vss pin on the shunt's source strap
lassign [bus_y $rxh] lo hi
set x1 [dict get $rxh drain]
set x2 [expr {$x1 + 2.4}]
bus $x1 1.2 $x2 $hi $lo
via3 [expr {($x1 + $x2) / 2}] 3.4 0.9 1.9
rect m4 $x1 [expr {$yplate - 0.4}] $x2 5.5
rect m5 $x1 1.0 $x2 5.5
rect via4 [expr {$x1 + 0.4}] 2.4 [expr {$x2 - 0.4}] 4.6
pin rx m5 $x1 1.0 $x2 5.5

# ant_i: the series sources meet on the axis and drop onto the Cdc_ant bottom plates
lassign [bus_y $txs $rxs] lo hi
rect m2 [dict get $txs source] $lo [dict get $rxs source] $hi
double [dict get $txs source] $lo [dict get $rxs source] $hi
bus -2.5 $yplate 2.5 $lo $lo
pin ant_i m2 [dict get $txs source] [expr {$hi - 1}] [dict get $rxs source] $hi

# sh_b: tx shunt source, over to the top plate of the Csh column
lassign [bus_y $txh] lo hi
set x2 [dict get $txh source]
set x1 [expr {$x2 - 1.9}]
rect m2 $x1 1.2 $x2 $hi
rect m2 [expr {min($x2, -109.0)}] 1.2 [expr {max($x2, -105.0)}] 3.2
via2 -107.0 2.2 1.7 0.6
via3 -107.0 2.2 1.7 0.6
rect m4 -109.0 -1.5 -105.0 3.0
pin sh_b m2 $x1 [expr {$hi - 1}] $x2 $hi

# ports on the bars
lassign $tx_bar xl yb xr yt
set x [expr {($xl + $xr) / 2}]
pin tx m5 [expr {$x - 2}] $yb [expr {$x + 2}] [expr {$yb + 1.0}]
pin ant m5 -2 [lindex $ant_bar 1] 2 [expr {[lindex $ant_bar 1] + 1.0}]

# poly resistors: segments of one generated array joined in series on m1
# returns the bottom terminal (first segment) and the top terminal (last segment)
proc resistor {name width seglen nseg x0 dir ybot} {
    if {$width == 0.35} {
        set cell sky130_fd_pr__res_high_po_0p35
        set pitch 0.83
    } else {
        set cell sky130_fd_pr__res_high_po_1p41
        set pitch 1.89
    }
    set span [expr {($nseg - 1) * $pitch}]
    set xl [expr {$dir > 0 ? $x0 : $x0 - $span}]
    set bb [place $name $cell [expr {$xl - $width / 2}] $ybot w $width l $seglen nx $nseg guard 0]
    set ytop [lindex $bb 3]
    set hw [expr {$width / 2 - 0.07}]
    set order {}
    for {set k 0} {$k < $nseg} {incr k} { lappend order [expr {$dir > 0 ? $k : $nseg - 1 - $k}] }
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set xa [expr {$xl + [lindex $order $i] * $pitch}]
        set xb [expr {$xl + [lindex $order [expr {$i + 1}]] * $pitch}]
        if {$i % 2 == 0} {
            rect m1 [expr {min($xa, $xb) - $hw}] [expr {$ytop - 2.0}] [expr {max($xa, $xb) + $hw}] [expr {$ytop - 0.2}]
        } else {
            rect m1 [expr {min($xa, $xb) - $hw}] [expr {$ybot + 0.2}] [expr {max($xa, $xb) + $hw}] [expr {$ybot + 2.0}]
        }
    }
    set xe [expr {$xl + [lindex $order end] * $pitch}]
    return [dict create x $x0 y [expr {$ybot + 1.0}] xt $xe yt [expr {$ytop - 1.0}]]
}

# m1 riser from a resistor pad down to y
proc riser {r y} {
    set x [dict get $r x]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [dict get $r y]
}
# m1 riser from a resistor's top pad up to y
proc topriser {r y} {
    set x [dict get $r xt]
    rect m1 [expr {$x - 0.15}] [dict get $r yt] [expr {$x + 0.15}] $y
}

set yres 27.0
set yupper [expr {$yres + 20.0}]

# gate, body and deep n-well resistors straight above each arm
set arms [list txs $txs rxs $rxs txh $txh rxh $rxh]
set sides {txs -1 rxs 1 txh 1 rxh -1}
set rg {txs {1.41 12 3} rxs {1.41 12 3} txh {1.41 14.335 3} rxh {1.41 14.335 3}}
set rtop {}
foreach {tag d} $arms {
    set side [dict get $sides $tag]
    lassign [dict get $rg $tag] w l n
    set r [resistor Rg_$tag $w $l $n [dict get $d gate] $side $yres]
    riser $r [dict get $d gtop]
    pin gate_$tag m1 [expr {[dict get $d gate] - 0.25}] [expr {[dict get $d gtop] - 1}] [expr {[dict get $d gate] + 0.25}] [dict get $d gtop]
    dict set rtop Rg_$tag $r
    # series arms' resistors run away from the axis, shunt arms' towards it
    set dir [expr {$tag in {txs rxs} ? $side : -$side}]
    set r [resistor Rbody_$tag 1.41 14.335 3 [dict get $d body] $dir $yres]
    riser $r [dict get $d btop]
    pin body_$tag m1 [expr {[dict get $d body] - 0.15}] [dict get $d btop] [expr {[dict get $d body] + 0.15}] [expr {[dict get $d btop] + 1}]
    dict set rtop Rbody_$tag $r
    set r [resistor Rdnw_$tag 0.35 14.285 7 [dict get $d dnw] $dir $yres]
    riser $r [dict get $d dtop]
    dict set rtop Rdnw_$tag $r
}

# charge compensation caps and the remaining resistors
# a cap is returned as its centre and side
proc comp_cap {name x y side} {
    set bb [place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side nx 1 ny 1]
    return [list [expr {[lindex $bb 0] + $side / 2.0 + 0.93}] [expr {[lindex $bb 1] + $side / 2.0 + 0.2}] $side]
}
set ccomp_tx [comp_cap Ccomp_tx [expr {-55.5 - $dxs}] $yres 6]
set ccomp_rx [comp_cap Ccomp_rx [expr {39.64 + $dxs}] $yres 15]
set ccomp_txa [comp_cap Ccomp_txa -21.5 $yres 6]
set ccomp_rxa [comp_cap Ccomp_rxa 5.64 $yres 6]

set r_more [dict create \
    Rb_ant    [resistor Rb_ant 1.41 17.6 5 -3.78 1 $yres] \
    Rb_tx     [resistor Rb_tx 1.41 17.6 5 [expr {-78 - $dxh}] 1 $yres] \
    Rb_rx     [resistor Rb_rx 1.41 17.6 5 [expr {78 + $dxh}] -1 $yres] \
    Rb_sh     [resistor Rb_sh 1.41 17.6 5 [expr {-104 - $dxh}] 1 $yres] \
    Rcomp_tx  [resistor Rcomp_tx 1.41 17.4 5 [expr {-126 - $dxh}] 1 $yres] \
    Rcomp_txa [resistor Rcomp_txa 1.41 17.4 5 [expr {-115 - $dxh}] 1 $yres] \
    Rcomp_rx  [resistor Rcomp_rx 1.41 17.4 5 [expr {113 + $dxh}] -1 $yres] \
    Rcomp_rxa [resistor Rcomp_rxa 1.41 17.4 5 [expr {103 + $dxh}] -1 $yres]]
set rtop [dict merge $rtop $r_more]

# lower tracks on m2, risers on m1
proc track {y x1 x2} { rect m2 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}] }
proc tap {r y} {
    riser $r $y
    via1 [dict get $r x] $y
}
proc cap_top_down {c y} {
    # top plate m4 down to a track, through via3 and via2
    lassign $c cx cy side
    rect m4 [expr {$cx - 6}] $y [expr {$cx - 2}] [expr {$cy - $side / 2.0 + 0.2}]
    via3 [expr {$cx - 4}] $y 1.6 0.16
    via2 [expr {$cx - 4}] $y 1.6 0.15
}
proc cap_bottom_down {c y} {
    lassign $c cx cy side
    rect m3 [expr {$cx + 1}] $y [expr {$cx + 5}] [expr {$cy - $side / 2.0 - 0.2}]
    via2 [expr {$cx + 3}] $y 1.6 0.15
}

# tx_i and rx_i
set y 21.0
set taps [list tx [expr {([dict get $txh drain] + [dict get $txs drain]) / 2}] rx [expr {[dict get $rxs drain] + 1.0}]]
foreach {tag x} $taps {
    via1 $x 14.0
    rect m1 [expr {$x - 0.15}] 14.0 [expr {$x + 0.15}] $y
    via1 $x $y
    tap [dict get $rtop Rb_$tag] $y
    set cap [set ccomp_$tag]
    cap_top_down $cap $y
    track $y [dict get $rtop Rb_$tag x] [expr {[lindex $cap 0] - 4}]
    track $y $x [dict get $rtop Rb_$tag x]
}

# compensation nodes
foreach {tag y} {tx 22.0 rx 22.0 txa 23.0 rxa 23.0} {
    set cap [set ccomp_$tag]
    cap_bottom_down $cap $y
    tap [dict get $rtop Rcomp_$tag] $y
    track $y [dict get $rtop Rcomp_$tag x] [expr {[lindex $cap 0] + 3}]
}

# sh_b up to its bias resistor
set y 24.0
set xsh [expr {[dict get $txh source] - 0.95}]
via1 $xsh 13.5
rect m1 [expr {$xsh - 0.15}] 13.5 [expr {$xsh + 0.15}] $y
via1 $xsh $y
tap [dict get $rtop Rb_sh] $y
track $y [dict get $rtop Rb_sh x] $xsh

# ant_i: bias resistor and both ant-side compensation caps onto the series sources
set r [dict get $rtop Rb_ant]
riser $r 16.4
via1 [dict get $r x] 16.4
foreach c [list $ccomp_txa $ccomp_rxa] {
    lassign $c cx cy side
    rect m4 [expr {$cx - 6}] 18.0 [expr {$cx - 2}] [expr {$cy - $side / 2.0 + 0.2}]
}
rect m4 [expr {[lindex $ccomp_txa 0] - 6}] 18.0 [expr {[lindex $ccomp_rxa 0] - 2}] 19.0
rect m4 -0.9 15.9 0.9 19.0
via3 0 16.4 0.6 0.3
via2 0 16.4 0.6 0.3

# upper tracks: one row for each pair of mirrored nets
set rows {
    0 {Rg_txs g_txs Rg_rxs g_rxs}
    1 {Rbody_txs b_txs Rbody_rxs b_rxs}
    2 {Rbody_txh b_txh Rbody_rxh vss}
    3 {Rg_txh g_txh Rcomp_tx g_txh Rcomp_txa g_txh Rg_rxh g_rxh Rcomp_rx g_rxh Rcomp_rxa g_rxh}
    4 {Rdnw_txs vdd Rdnw_rxs vdd Rdnw_txh vdd Rdnw_rxh vdd}
    5 {Rb_ant vb Rb_tx vb Rb_rx vb Rb_sh vb}
}
foreach {row members} $rows {
    set y [expr {$yupper + $row}]
    set span {}
    foreach {rname net} $members {
        set r [dict get $rtop $rname]
        topriser $r $y
        via1 [dict get $r xt] $y
        dict lappend span $net [dict get $r xt]
    }
    dict for {net xs_list} $span {
        set x1 [tcl::mathfunc::min {*}$xs_list]
        set x2 [tcl::mathfunc::max {*}$xs_list]
        track $y $x1 $x2
        set upper($net) [list $y $x1 $x2]
    }
}

# substrate tap ring, the one vss tap
set rx1 [expr {[lindex [unit_xy -5 0] 0] - 19.0}]
set rx2 [expr {117.5 + $dxh}]
set ry1 [expr {[lindex $ant_bar 1] - 12.0}]
set ry2 [expr {$yupper + 7.5}]
proc ring_side {x1 y1 x2 y2} {
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psd $x1 [expr {$cy - 0.35}] $x2 [expr {$cy + 0.35}]
        rect li $x1 [expr {$cy - 0.17}] $x2 [expr {$cy + 0.17}]
        rect psc [expr {$x1 + 0.3}] [expr {$cy - 0.085}] [expr {$x2 - 0.3}] [expr {$cy + 0.085}]
        rect viali [expr {$x1 + 0.3}] [expr {$cy - 0.085}] [expr {$x2 - 0.3}] [expr {$cy + 0.085}]
        rect m1 $x1 [expr {$cy - 0.5}] $x2 [expr {$cy + 0.5}]
    } else {
        rect psd [expr {$cx - 0.35}] $y1 [expr {$cx + 0.35}] $y2
        rect li [expr {$cx - 0.17}] $y1 [expr {$cx + 0.17}] $y2
        rect psc [expr {$cx - 0.085}] [expr {$y1 + 0.3}] [expr {$cx + 0.085}] [expr {$y2 - 0.3}]
        rect viali [expr {$cx - 0.085}] [expr {$y1 + 0.3}] [expr {$cx + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$cx - 0.5}] $y1 [expr {$cx + 0.5}] $y2
    }
}
ring_side [expr {$rx1 - 0.5}] [expr {$ry1 - 0.5}] [expr {$rx2 + 0.5}] [expr {$ry1 + 0.5}]
ring_side [expr {$rx1 - 0.5}] [expr {$ry2 - 0.5}] [expr {$rx2 + 0.5}] [expr {$ry2 + 0.5}]
ring_side [expr {$rx1 - 0.5}] [expr {$ry1 - 0.5}] [expr {$rx1 + 0.5}] [expr {$ry2 + 0.5}]
ring_side [expr {$rx2 - 0.5}] [expr {$ry1 - 0.5}] [expr {$rx2 + 0.5}] [expr {$ry2 + 0.5}]

# vss strap: Csh bottom plates along the bottom edge and up the right side to the rx shunt source
set ys1 [expr {$ry1 + 2.0}]
set ys2 [expr {$ys1 + 6.0}]
set xv1 104.0
set xv2 [expr {$rx2 - 2.0}]
set xcl [expr {[lindex [unit_xy -5 0] 0] - 15.93}]
rect m2 $xcl $ys1 $xv2 $ys2
double $xcl $ys1 $xv2 $ys2
foreach col {-5 -4} {
    set x [lindex [unit_xy $col 0] 0]
    set row [expr {$col == -5 ? 1 : 2}]
    set y [lindex [unit_xy $col $row] 1]
    rect m3 [expr {$x - 15.93}] $ys2 [expr {$x + 15.93}] [expr {$y - 15.2}]
}
set ysrc [expr {$yarm + 2.46}]
lassign [bus_y $rxh] lo hi
set ysrc [expr {max($ysrc, $hi)}]
rect m2 $xv1 $ys1 $xv2 $ysrc
double $xv1 $ys1 $xv2 $ysrc
rect m4 $xv1 [expr {$ys1 + 0.5}] $xv2 $ysrc
for {set y [expr {$ys1 + 1.0}]} {$y < $ysrc - 1.5} {set y [expr {$y + 3.0}]} {
    via3 [expr {($xv1 + $xv2) / 2}] [expr {$y + 0.6}] [expr {($xv2 - $xv1) / 2 - 0.4}] 0.6
}
lassign [bus_y $rxh] lo hi
rect m2 [dict get $rxh source] $lo $xv1 $hi
rect m3 [dict get $rxh source] $lo $xv1 $hi
pin vss m4 $xv1 [expr {$ysrc - 6.0}] $xv2 $ysrc

# strap to the ring at the bottom and on the right
rect m2 $xv2 [expr {$yarm - 1.0}] [expr {$rx2 + 0.4}] [expr {$yarm + 2.46}]
via1 $rx2 [expr {$yarm + 0.7}] 0.2 1.2
for {set x [expr {$xcl + 2.0}]} {$x < $xv2 - 4.0} {set x [expr {$x + 20.0}]} {
    rect m2 $x $ry1 [expr {$x + 2.0}] $ys1
    via1 [expr {$x + 1.0}] $ry1 0.6 0.2
}
lassign $upper(vss) y x1 x2
track $y $x1 $rx2
via1 $rx2 $y

# control ports on the upper tracks
foreach net {g_txs g_rxs b_txs b_rxs b_txh g_txh g_rxh vdd vb} {
    lassign $upper($net) y x1 x2
    pin $net m2 $x1 [expr {$y - 0.25}] [expr {$x1 + 0.5}] [expr {$y + 0.25}]
}

select top cell
property FIXED_BBOX "[expr {round(($rx1 - 1) / 0.005)}] [expr {round(($ry1 - 1) / 0.005)}] [expr {round(($rx2 + 1) / 0.005)}] [expr {round(($ry2 + 1) / 0.005)}]"
save switch_core
catch {cellname delete (UNNAMED)}
writeall force

# GDS for the picture in doc
gds write switch_core
quit -noprompt
