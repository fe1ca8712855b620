# slitx_ring layout: three ring stages, the injection device and its dummies, and the band bank of
# each node, drawn as three identical slices side by side.
#
# Run by make (target build/gds/slitx_ring.gds) with Magic and the kit's sky130A technology:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slitx_ring.tcl
# SLITX_GDS names the GDS to write.
#
# Each slice holds, from the bottom: its node's MIM units in two columns (4 of bit 2; 2 of bit 1 and 1 of bit 0), the vss rail on a
# p-tap strip, the NMOS row (stage NMOS, injection device or dummy, three band switches), eight met3
# tracks that run across all three slices, the PMOS row (stage PMOS, three plate ties) and the vring
# rail on an n-tap strip. Every ring node has a track of the same length between two quiet neighbours,
# and each slice taps its own node and the previous one in the same places, so the three nodes carry
# the same wiring and injection does not skew the duty cycle.
# Units are microns. Sizes follow the schematic; the reason for each is in the cell's README.

units microns
drc off
snap internal
load slitx_ring -silent
select top cell
erase

proc r {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Transistor with vertical gates; (x0, y0) is the lower left corner of its diffusion, w the finger
# width, l the length. Source and drain stripes are 0.29 um wide (one licon and its gate spacings),
# each with licon, li, mcon and a met1 stripe over the diffusion only. The gates join in a poly bar on
# side "top" or "bot", with the gate contact at the bar's left end, 0.58 um left of the diffusion.
# Returns the x of stripe 0's centre.
proc mos {kind x0 y0 w l nf side} {
    set sd 0.29
    if {$kind eq "pfetlvt"} {set diff pdiff; set cont pdiffc} else {set diff ndiff; set cont ndiffc}
    set xe [expr {$x0 + $nf*$l + ($nf+1)*$sd}]
    set yt [expr {$y0 + $w}]
    r $diff $x0 $y0 $xe $yt
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + $k*($sd+$l)}]
        r $cont [expr {$xs+0.06}] [expr {$y0+0.06}] [expr {$xs+0.23}] [expr {$yt-0.06}]
        r li [expr {$xs+0.06}] [expr {$y0-0.02}] [expr {$xs+0.23}] [expr {$yt+0.02}]
        r mcon [expr {$xs+0.06}] [expr {$y0+0.06}] [expr {$xs+0.23}] [expr {$yt-0.06}]
        r m1 [expr {$xs+0.03}] $y0 [expr {$xs+0.26}] $yt
    }
    if {$side eq "top"} {
        set yb [expr {$yt+0.2}]; set ye0 [expr {$y0-0.13}]; set ye1 $y0; set yf0 $yt
    } else {
        set yb [expr {$y0-0.53}]; set ye0 $yt; set ye1 [expr {$yt+0.13}]; set yf0 [expr {$y0-0.2}]
    }
    set yb1 [expr {$yb+0.33}]
    for {set g 0} {$g < $nf} {incr g} {
        set xg [expr {$x0 + $sd + $g*($sd+$l)}]
        r $kind $xg $y0 [expr {$xg+$l}] $yt
        r poly $xg $ye0 [expr {$xg+$l}] $ye1
        if {$side eq "top"} {r poly $xg $yt [expr {$xg+$l}] $yb} else {r poly $xg $yb1 [expr {$xg+$l}] $y0}
    }
    r poly [expr {$x0-0.6}] $yb [expr {$x0 + $sd + $nf*($sd+$l) - $sd}] $yb1
    r polycont [expr {$x0-0.55}] [expr {$yb+0.08}] [expr {$x0-0.38}] [expr {$yb+0.25}]
    r li [expr {$x0-0.55}] $yb [expr {$x0-0.38}] $yb1
    r mcon [expr {$x0-0.55}] [expr {$yb+0.08}] [expr {$x0-0.38}] [expr {$yb+0.25}]
    r m1 [expr {$x0-0.58}] [expr {$yb+0.02}] [expr {$x0-0.35}] [expr {$yb+0.31}]
    return [expr {$x0 + 0.145}]
}

# Stacked via1 and via2 from a met1 line at x onto the met3 track at yc
proc tap {x yc} {
    v1 $x $yc
    r via2 [expr {$x-0.14}] [expr {$yc-0.14}] [expr {$x+0.14}] [expr {$yc+0.14}]
}

# via1 at (x, yc), met1 to met2, with its met1 and met2 pads (Magic draws a via with its cut border)
proc v1 {x yc} {
    r m1 [expr {$x-0.16}] [expr {$yc-0.16}] [expr {$x+0.16}] [expr {$yc+0.16}]
    r m2 [expr {$x-0.2}] [expr {$yc-0.2}] [expr {$x+0.2}] [expr {$yc+0.2}]
    r via1 [expr {$x-0.13}] [expr {$yc-0.13}] [expr {$x+0.13}] [expr {$yc+0.13}]
}

# ---- floorplan ----
set SW 14.5            ;# slice pitch: two 5.9 um plate columns, 1.2 um apart so that a top plate keeps 1.34 um from the next plate
set NS 3
set WIDTH [expr {$SW*$NS}]

# MIM plates of a slice: bit, plate column and the rows its units sit in (row 3 is next to the rails).
# Bit 0 sits two rows under bit 1, so that each top plate keeps 1.34 um from the other plate.
set COLS {{2 0.3 {0 1 2 3}} {1 7.4 {2 3}} {0 7.4 {0}}}
set CAPW 5.5           ;# unit MIM of the schematic, 5.5 x 5.5 um
set CAPP 6.5           ;# row pitch: 1.0 um between top plates, above the 0.84 um minimum
set PLTOP 25.7         ;# top of every plate: row 3's capm top plus the 0.2 um met3 margin

# Rails and rows
set YVSS0 27.4; set YVSS1 28.2       ;# vss rail, met1 over the p-tap strip
set YN 28.6                           ;# NMOS diffusions start here
set YP 48.3                           ;# PMOS diffusions start here
set YVR0 [expr {$YP+7.6}]; set YVR1 [expr {$YP+8.4}]   ;# vring rail, met1 over the n-tap strip

# Tracks, met3 0.4 um at a 1.3 um pitch: each ring node between two quiet lines, 0.9 um from each, which
# keeps the side coupling of the thick met3 to about a third of its value at the minimum spacing
set TRK {inj 37.2 band2 38.5 p1 39.8 band1 41.1 p2 42.4 band0 43.7 p3 45.0 shield 46.3}
proc trk {name} {global TRK; return [dict get $TRK $name]}

# Devices of one slice (x of the diffusion's left edge within the slice)
set XSTG 1.2           ;# stage NMOS and PMOS share their gate line at x 0.62 to 0.85
set XINJ 3.2
set XBIT {2 5.0 1 9.6 0 12.2}   ;# band switch and plate tie of each bit, over its MIM column
set XNODE 13.4         ;# met4 from the slice's MIM top plates up to its node track
set XSHIELD 0.1

# ---- rails, taps and well across the whole cell ----
r m1 0 $YVSS0 $WIDTH $YVSS1
r psubdiff 0.2 27.5 [expr {$WIDTH-0.2}] 28.1
r psc 0.4 27.715 [expr {$WIDTH-0.4}] 27.885
r li 0.3 27.5 [expr {$WIDTH-0.3}] 28.1
r mcon 0.4 27.715 [expr {$WIDTH-0.4}] 27.885

r nwell 0 [expr {$YP-0.9}] $WIDTH [expr {$YP+8.5}]
r m1 0 $YVR0 $WIDTH $YVR1
r nsubdiff 0.2 [expr {$YP+7.7}] [expr {$WIDTH-0.2}] [expr {$YP+8.3}]
r nsc 0.4 [expr {$YP+7.915}] [expr {$WIDTH-0.4}] [expr {$YP+8.085}]
r li 0.3 [expr {$YP+7.7}] [expr {$WIDTH-0.3}] [expr {$YP+8.3}]
r mcon 0.4 [expr {$YP+7.915}] [expr {$WIDTH-0.4}] [expr {$YP+8.085}]

foreach {name yc} $TRK {
    r m3 0 [expr {$yc-0.2}] $WIDTH [expr {$yc+0.2}]
}

# ---- the three slices ----
for {set n 1} {$n <= $NS} {incr n} {
    set X [expr {($n-1)*$SW}]
    set node p$n
    set prev p[expr {$n == 1 ? 3 : $n-1}]

    # MIM plates: top plates on met4 through mimcc, bottom plate on met3
    foreach col $COLS {
        lassign $col bit px rows
        set cx [expr {$X+$px+0.2}]
        set ylo [expr {0.5 + [lindex $rows 0]*$CAPP}]
        set yhi [expr {0.5 + [lindex $rows end]*$CAPP + $CAPW}]
        r m3 [expr {$X+$px}] [expr {$ylo-0.2}] [expr {$X+$px+$CAPW+0.4}] [expr {$yhi+0.2}]
        foreach i $rows {
            set cy [expr {0.5 + $i*$CAPP}]
            r mimcap $cx $cy [expr {$cx+$CAPW}] [expr {$cy+$CAPW}]
            r mimcc [expr {$cx+0.2}] [expr {$cy+0.2}] [expr {$cx+$CAPW-0.2}] [expr {$cy+$CAPW-0.2}]
        }
    }
    # one met4 sheet over each plate column's units
    foreach px {0.3 7.4} {
        set cx [expr {$X+$px+0.2}]
        r m4 [expr {$cx+0.19}] 0.69 [expr {$cx+$CAPW-0.19}] [expr {3*$CAPP+0.5+$CAPW-0.19}]
    }
    # met4 across row 3 joins the two columns, and rises to the node track
    r m4 [expr {$X+0.69}] [expr {3*$CAPP+0.69}] [expr {$X+$SW-0.69}] [expr {3*$CAPP+0.5+$CAPW-0.19}]
    r m4 [expr {$X+$XNODE}] 25.0 [expr {$X+$XNODE+0.8}] [expr {[trk $node]+0.2}]
    r via3 [expr {$X+$XNODE+0.24}] [expr {[trk $node]-0.16}] [expr {$X+$XNODE+0.56}] [expr {[trk $node]+0.16}]

    # Stage: NMOS 14/0.15 in two fingers and PMOS 28/0.35 in four, gates on one met1 line
    set xs [expr {$X+$XSTG}]
    mos nfetlvt $xs $YN 7 0.15 2 top
    mos pfetlvt $xs $YP 7 0.35 4 bot
    # sources to the rails
    foreach k {0 2} {r m1 [expr {$xs+$k*0.44+0.03}] $YVSS1 [expr {$xs+$k*0.44+0.26}] $YN}
    foreach k {0 2 4} {r m1 [expr {$xs+$k*0.64+0.03}] [expr {$YP+7}] [expr {$xs+$k*0.64+0.26}] $YVR0}
    # gate line from the NMOS gate contact to the PMOS gate contact, tapped on the previous node
    r m1 [expr {$xs-0.58}] [expr {$YN+7.2}] [expr {$xs-0.35}] [expr {$YP-0.51}]
    tap [expr {$xs-0.465}] [trk $prev]
    # PMOS drains joined below the gate bar, down to the NMOS drain, tapped on the node
    foreach k {1 3} {r m1 [expr {$xs+$k*0.64+0.03}] [expr {$YP-0.95}] [expr {$xs+$k*0.64+0.26}] $YP}
    r m1 [expr {$xs+0.47}] [expr {$YP-0.95}] [expr {$xs+3*0.64+0.26}] [expr {$YP-0.65}]
    r m1 [expr {$xs+0.47}] [expr {$YN+7}] [expr {$xs+0.70}] [expr {$YP-0.65}]
    tap [expr {$xs+0.585}] [trk $node]

    # Injection device (slice 1) or its dummy, nfet 1.5/0.15, drain on the node
    set xi [expr {$X+$XINJ}]
    mos nfet $xi $YN 1.5 0.15 1 top
    r m1 [expr {$xi+0.03}] $YVSS1 [expr {$xi+0.26}] $YN
    r m1 [expr {$xi+0.47}] [expr {$YN+1.5}] [expr {$xi+0.70}] [expr {[trk $node]+0.2}]
    tap [expr {$xi+0.585}] [trk $node]
    if {$n == 1} {
        r m1 [expr {$xi-0.58}] [expr {$YN+1.7}] [expr {$xi-0.35}] [expr {[trk inj]+0.2}]
        tap [expr {$xi-0.465}] [trk inj]
    } else {
        r m1 [expr {$xi-0.58}] $YVSS1 [expr {$xi-0.35}] [expr {$YN+2.0}]
    }

    # Band switches (nfet, 4 um fingers) and plate ties (lvt PMOS at 0.35 um), one pair per bit
    foreach {bit xb} $XBIT {
        set nf [expr {1 << $bit}]
        set wt [expr {0.42 * $nf}]
        set xb [expr {$X+$xb}]
        mos nfet $xb $YN 4 0.15 $nf top
        for {set k 0} {$k <= $nf} {incr k 2} {
            r m1 [expr {$xb+$k*0.44+0.03}] $YVSS1 [expr {$xb+$k*0.44+0.26}] $YN
        }
        for {set k 1} {$k <= $nf} {incr k 2} {
            r m1 [expr {$xb+$k*0.44+0.03}] [expr {$YN+4}] [expr {$xb+$k*0.44+0.26}] [expr {$YN+4.95}]
        }
        r m1 [expr {$xb+0.47}] [expr {$YN+4.65}] [expr {max($xb+0.99, $xb+($nf-1)*0.44+0.26)}] [expr {$YN+4.95}]
        mos pfetlvt $xb $YP $wt 0.35 1 bot
        # gates of switch and tie on one line, tapped on the band track
        r m1 [expr {$xb-0.58}] [expr {$YN+4.2}] [expr {$xb-0.35}] [expr {$YP-0.51}]
        tap [expr {$xb-0.465}] [trk band$bit]
        # tie source to the node
        r m1 [expr {$xb+0.03}] [expr {[trk $node]-0.2}] [expr {$xb+0.26}] $YP
        tap [expr {$xb+0.145}] [trk $node]
        # plate: switch drain, tie drain and the bottom plate on one met2 riser; bit 0's passes under bit 1's plate
        set xr [expr {$xb+0.785}]
        set ytab [expr {$bit == 0 ? 0.5 + $CAPW + 0.2 : $PLTOP}]
        r m1 [expr {$xb+0.67}] [expr {$YP-1.3}] [expr {$xb+0.90}] $YP
        r m1 [expr {$xr-0.16}] [expr {$YP-1.3}] [expr {$xr+0.16}] [expr {$YP-0.98}]
        v1 $xr [expr {$YP-1.14}]
        v1 $xr [expr {$YN+4.8}]
        r m2 [expr {$xr-0.2}] [expr {$ytab+0.05}] [expr {$xr+0.2}] [expr {$YP-0.98}]
        r m3 [expr {$xr-0.3}] $ytab [expr {$xr+0.3}] [expr {$ytab+0.7}]
        r via2 [expr {$xr-0.14}] [expr {$ytab+0.21}] [expr {$xr+0.14}] [expr {$ytab+0.49}]
    }

    # shield track tied to vss at the slice's left edge
    set xsh [expr {$X+$XSHIELD}]
    r m1 $xsh $YVSS1 [expr {$xsh+0.23}] [expr {[trk shield]+0.2}]
    tap [expr {$xsh+0.115}] [trk shield]
}

# ---- ports, on metal in the top cell ----
proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
foreach {name yc} $TRK {
    if {$name ne "shield"} {port_label $name met3 0 [expr {$yc-0.2}] 0.4 [expr {$yc+0.2}]}
}
port_label vring met1 0 $YVR0 0.4 $YVR1
port_label vss met1 0 $YVSS0 0.4 $YVSS1

select top cell
if {[info exists env(SLITX_DRC)]} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "magic_drc_count = [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes]) first [lindex $boxes 0]"
    }
}
if {[info exists env(SLITX_GDS)]} {
    gds write $env(SLITX_GDS)
}
quit -noprompt
