# shram_ramp: layout of the SHRAM ramp core (SKY130, Magic).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/shram_ramp.tcl
#
# Run from the project's root after `make netlists`.  Devices come from the kit's generators
# (sky130::*_draw through magic::gencell_makecell); every wire, via, guard ring and label is painted
# here.  Sizes are read from the schematic's netlist (build/xschem/shram_ramp.spice), so a device
# drawn here is the one simulated.  Writes build/layout/shram_ramp.mag (its generated device cells
# beside it) and build/layout/shram_ramp.gds.
#
# Floorplan (x right, y up; about 280 x 210 um):
#   left, bottom    M0/leg array: 2 columns x 37 series-pair units (lvt PMOS 2/20 + 2/20), one n-well
#   left, top       aux amp, bias, cascode MC, MODE8 switch, steering/reset switches and the local
#                   drivers: an NMOS row, a channel of routing tracks, a PMOS row, and above them a
#                   band with the poly resistors (RB, RXA, RXB) and the aux amp's CCA
#   middle, bottom  trim array: 255 MIM units 4.95 um square among dummy units (19 x 18 sites): B3..B7
#                   common-centroid in a 16 x 16 block, B0..B2 in the column next to the switches
#   middle, top     Cfix: nine MIM plates 28.5 x 28.1 um in two rows, over one bottom plate
#   right           bit lines B3..B7 from the array to the bottom-plate switches MT0..MT7 and the
#                   TRIM drivers; B0..B2 straight from the array's edge column to their switches
#   VRAMP (m4) runs from the trim array's left edge up to a spine between the trim array and Cfix,
#   and on up to the analog channel; a ptap ring (VSSA) goes round the whole cell.
# Layers: m1 device contacts, short jogs and the trim array's mixed-row tracks; m2 vertical stubs,
# the M0 array's gate and drain lines and the trim array's row tracks; m3 horizontal routing tracks,
# the bit lines and the MIM bottom plates; m4 the MIM top plates and VRAMP.

if {[catch {

set ROOT   [pwd]
set LAYDIR $ROOT/build/layout
set SPICE  $ROOT/build/xschem/shram_ramp.spice
file mkdir $LAYDIR
addpath $LAYDIR
snap internal
drc off
suspendall

# ------------------------------------------------------------------------------------------------
# Geometry procedures (all coordinates in um; Magic's internal unit here is 5 nm)
# ------------------------------------------------------------------------------------------------
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc P {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# A wire of width w from (x1,y1) to (x2,y2); horizontal or vertical.
proc W {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} { P $layer [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}]
    } else          { P $layer [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}] }
}
# Vias with their metal pads (sizes from the kit's Magic rules: via1 0.26, via2 0.28, via3 0.32
# contact squares, plus the one-direction enclosure each needs).
proc V1 {x y} {
    P m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    P m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    P via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    P m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    P m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    P via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    P m3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    P m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    P via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Tap guard ring: a rectangle of tap diffusion (type n: ntap, p: ptap) with a contact row, li
# and, where m1 = 1, a metal-1 strap.  (x1,y1)-(x2,y2) is the centre line of the ring.
proc ring {type x1 y1 x2 y2 {m1 1}} {
    if {$type eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    set hd 0.205; set hc 0.085
    foreach {a b cc dd} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        P $d [expr {$a-$hd}] [expr {$b-$hd}] [expr {$cc+$hd}] [expr {$b+$hd}]
    }
    foreach {a b cc dd} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        P $d [expr {$a-$hd}] [expr {$b-$hd}] [expr {$a+$hd}] [expr {$dd+$hd}]
    }
    # contact rows stop 0.12 short of the corners (tap enclosure of the contact)
    set e 0.25
    P $c [expr {$x1+$e}] [expr {$y1-$hc}] [expr {$x2-$e}] [expr {$y1+$hc}]
    P $c [expr {$x1+$e}] [expr {$y2-$hc}] [expr {$x2-$e}] [expr {$y2+$hc}]
    P $c [expr {$x1-$hc}] [expr {$y1+$e}] [expr {$x1+$hc}] [expr {$y2-$e}]
    P $c [expr {$x2-$hc}] [expr {$y1+$e}] [expr {$x2+$hc}] [expr {$y2-$e}]
    set hl 0.165
    P li [expr {$x1-$hl}] [expr {$y1-$hl}] [expr {$x2+$hl}] [expr {$y1+$hl}]
    P li [expr {$x1-$hl}] [expr {$y2-$hl}] [expr {$x2+$hl}] [expr {$y2+$hl}]
    P li [expr {$x1-$hl}] [expr {$y1-$hl}] [expr {$x1+$hl}] [expr {$y2+$hl}]
    P li [expr {$x2-$hl}] [expr {$y1-$hl}] [expr {$x2+$hl}] [expr {$y2+$hl}]
    if {$m1} {
        foreach side {b t l r} { ringm1 $x1 $y1 $x2 $y2 $side }
    }
}
# metal-1 strap (with a mcon row) on one side of a ring: b t l r
proc ringm1 {x1 y1 x2 y2 side {from {}} {to {}}} {
    set hm 0.17; set hv 0.085
    switch $side {
        b { set ya $y1; set yb $y1; set xa $x1; set xb $x2 }
        t { set ya $y2; set yb $y2; set xa $x1; set xb $x2 }
        l { set xa $x1; set xb $x1; set ya $y1; set yb $y2 }
        r { set xa $x2; set xb $x2; set ya $y1; set yb $y2 }
    }
    if {$from ne ""} { if {$ya == $yb} { set xa $from; set xb $to } else { set ya $from; set yb $to } }
    if {$ya == $yb} {
        P m1 [expr {$xa-$hm}] [expr {$ya-$hm}] [expr {$xb+$hm}] [expr {$ya+$hm}]
        P mcon [expr {$xa+0.45}] [expr {$ya-$hv}] [expr {$xb-0.45}] [expr {$ya+$hv}]
    } else {
        P m1 [expr {$xa-$hm}] [expr {$ya-$hm}] [expr {$xa+$hm}] [expr {$yb+$hm}]
        P mcon [expr {$xa-$hv}] [expr {$ya+0.45}] [expr {$xa+$hv}] [expr {$yb-0.45}]
    }
}

# A straight tap strip (li only) from x1 to x2 at height y, for latch-up distance inside arrays.
proc tapstrip {type x1 x2 y} {
    if {$type eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    P $d $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    P $c [expr {$x1+0.5}] [expr {$y-0.085}] [expr {$x2-0.5}] [expr {$y+0.085}]
    P li $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}]
}

proc label_on {name layer x y {port -1}} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port >= 0} {
        port make $port
        port use [expr {$name eq "VDDA" ? "power" : ($name eq "VSSA" ? "ground" : "signal")}]
    }
}

# ------------------------------------------------------------------------------------------------
# The schematic's devices: name -> {model W L} (X lines of the netlist, continuation lines joined)
# ------------------------------------------------------------------------------------------------
set f [open $SPICE]; set text [read $f]; close $f
regsub -all {\n\+} $text { } text
array set NET {}
foreach line [split $text \n] {
    if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
    # the schematic's vector instances, by the unit names used below: M0A/M0B[15:0] (gate PG) are
    # units M0_00..15, M0C/M0D[47:0] (gate G48) units M0_16..63, upper device A, lower B; MLA/MLB[3:0]
    # legs ML1..6; CF[8:0] plates CF1..9; CUb[k] trim unit CUb_k
    if {[regexp {^M0([AB])\[(\d+)\]$} $name -> ab i]} { set name [format M0_%02d%s $i $ab]
    } elseif {[regexp {^M0([CD])\[(\d+)\]$} $name -> cd i]} {
        set name [format M0_%02d%s [expr {16 + $i}] [expr {$cd eq "C" ? "A" : "B"}]]
    } elseif {[regexp {^ML([AB])\[(\d+)\]$} $name -> ab i]} { set name ML[expr {$i + 1}]$ab
    } elseif {[regexp {^CF\[(\d+)\]$} $name -> i]} { set name CF[expr {$i + 1}]
    } elseif {[regexp {^CU(\d)\[(\d+)\]$} $name -> b i]} { set name [format CU%d_%03d $b $i]
    } elseif {$name eq "CU0"} { set name CU0_000 }
    set toks [regexp -all -inline {\S+} $rest]
    set nets {}; set model {}; set prm [dict create]
    foreach t $toks {
        if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set prm [string tolower $k] $v
        } elseif {[string match sky130_fd_pr__* $t]} { set model $t
        } elseif {$model eq ""} { lappend nets $t }
    }
    set NET($name) [list $model $prm $nets]
}
proc model_of {name} { return [lindex $::NET($name) 0] }
proc prm_of {name key} { return [dict get [lindex $::NET($name) 1] $key] }
proc prm_or {name key def} { set d [lindex $::NET($name) 1]; return [expr {[dict exists $d $key] ? [dict get $d $key] : $def}] }
proc nets_of {name} { return [lindex $::NET($name) 2] }
if {![info exists NET(M0_00A)]} { error "no M0 devices in $SPICE: run make netlists first" }

# ------------------------------------------------------------------------------------------------
# Device cells from the kit's generators.  Each distinct parameter set is drawn once, saved to
# build/layout, and its terminals are read back from the saved cell: the metal-1 (MOS, resistor)
# or metal-3/metal-4 (MIM) shapes, merged where they touch.
# ------------------------------------------------------------------------------------------------
array set CELLTERMS {}
proc shapes {cell layer} {
    set f [open $::LAYDIR/$cell.mag]; set txt [read $f]; close $f
    # Magic saves a cell at the coarsest grid its shapes allow: "magscale 1 2" (5 nm, this
    # script's unit) or none (10 nm, e.g. a 0.63 um wide MOS); coordinates are read in 5 nm
    set k 2.0
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> mn md]} { set k [expr {2.0 * $mn / $md}] }
    set gs {}; set on 0
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l eq $layer}]; continue }
        if {$on && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend gs [list [expr {$a*$k}] [expr {$b*$k}] [expr {$c*$k}] [expr {$d*$k}]]
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        set n [llength $gs]
        for {set i 0} {$i < $n && !$changed} {incr i} {
            for {set j [expr {$i+1}]} {$j < $n && !$changed} {incr j} {
                lassign [lindex $gs $i] a b c d; lassign [lindex $gs $j] e f g h
                if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                    set m [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
                    set gs [lreplace [lreplace $gs $j $j] $i $i $m]; set changed 1
                }
            }
        }
    }
    return [lmap g $gs { lmap v $g { expr {$v / 200.0} } }]
}
proc makecell {gen args} {
    set key [list $gen {*}$args]
    if {[info exists ::CELLOF($key)]} { return $::CELLOF($key) }
    set c [magic::gencell_makecell sky130::$gen {*}$args]
    load $c; cd $::LAYDIR; save $c; cd $::ROOT
    set ::CELLOF($key) $c
    if {[string match *cap_mim* $gen]} {
        set t(top) {}; set t(bot) {}
        foreach g [shapes $c metal4] {
            lassign $g a b cc d
            if {($cc-$a) > 1.0} { set t(top) $g } else { set t(bot) $g }
        }
        set t(plate) [lindex [shapes $c metal3] 0]
        set t(cap) [lindex [shapes $c mimcap] 0]
    } elseif {[string match *res_* $gen]} {
        set gs [lsort -real -index 1 [shapes $c metal1]]
        set t(A) [lindex $gs 0]; set t(B) [lindex $gs end]
    } else {
        # MOS: the gate strips are the highest shapes (gate contacts on top) or the lowest
        # (below); the source/drain contact columns are the others, left to right.
        set gs [shapes $c metal1]
        if {[dict get $args topc]} {
            set ext [tcl::mathfunc::max {*}[lmap g $gs {lindex $g 3}]]; set idx 3
        } else {
            set ext [tcl::mathfunc::min {*}[lmap g $gs {lindex $g 1}]]; set idx 1
        }
        set gates {}; set cols {}
        foreach g $gs {
            if {[lindex $g $idx] == $ext} { lappend gates $g } else { lappend cols $g }
        }
        set gates [lsort -real -index 0 $gates]; set cols [lsort -real -index 0 $cols]
        set t(G) [lindex $gates 0]; set t(G2) [lindex $gates end]
        set t(S) [lindex $cols 0]; set t(M) [lindex $cols 1]; set t(D) [lindex $cols end]
    }
    set ::CELLTERMS($c) [array get t]
    return $c
}
# Place cell c with its origin at (x,y); orientation 0, h (mirrored left-right), 90 (turned
# clockwise: x' = y, y' = -x) or 270.  Records the
# terminals of instance name in TERM(name,T) as absolute boxes.
proc place {name c x y {orient 0}} {
    load shram_ramp
    set i [getcell $c $orient child 0 0 parent [u $x] [u $y]]
    select cell $i
    identify $name
    select clear
    foreach {k g} $::CELLTERMS($c) {
        if {$g eq ""} continue
        lassign $g a b cc d
        switch $orient {
            h   { set ::TERM($name,$k) [list [expr {$x-$cc}] [expr {$y+$b}] [expr {$x-$a}] [expr {$y+$d}]] }
            90  { set ::TERM($name,$k) [list [expr {$x+$b}] [expr {$y-$cc}] [expr {$x+$d}] [expr {$y-$a}]] }
            270 { set ::TERM($name,$k) [list [expr {$x-$d}] [expr {$y+$a}] [expr {$x-$b}] [expr {$y+$cc}]] }
            default { set ::TERM($name,$k) [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$cc}] [expr {$y+$d}]] }
        }
    }
    set ::POS($name) [list $x $y]
}
proc T {name k} { return $::TERM($name,$k) }
proc cx {b} { return [expr {([lindex $b 0]+[lindex $b 2])/2.0}] }
proc cy {b} { return [expr {([lindex $b 1]+[lindex $b 3])/2.0}] }

# A MOS device as the schematic has it: gate contacts on top (default) or below.
# nf > 1 with parallel = 1: the schematic's W split over nf fingers (drains in between).
proc mos {name {nf 1} {topc 1} {parallel 0}} {
    set m [model_of $name]
    set w [prm_of $name w]; set l [prm_of $name l]
    if {$parallel} { set w [expr {$w / double($nf)}] }
    return [makecell $m w $w l $l nf $nf m 1 guard 0 topc $topc botc [expr {1-$topc}]]
}

# MIM: the cell drawn with the kit's generator after the kit's own parameter check (which clamps
# W and L at 30 um and only says so on stderr); the drawn plate is then measured and compared with
# the netlist.  Any difference stops the script.
proc mim {name} {
    set w [prm_of $name w]; set l [prm_of $name l]
    set prm [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
    set prm [sky130::sky130_fd_pr__cap_mim_m3_1_check $prm]
    set c [makecell sky130_fd_pr__cap_mim_m3_1 w [dict get $prm w] l [dict get $prm l]]
    lassign [dict get $::CELLTERMS($c) cap] a b cc d
    set dw [expr {$cc - $a}]; set dl [expr {$d - $b}]
    if {abs($dw - $w) > 0.001 || abs($dl - $l) > 0.001} {
        error "MIM $name: drawn $dw x $dl um, netlist W=$w L=$l"
    }
    set ::MIMCHECKED($name) 1
    return $c
}
array set MIMCHECKED {}

cellname create shram_ramp
load shram_ramp

# ================================================================================================
# 1. M0 / leg array
# ================================================================================================
# One unit is the schematic's series pair (upper PMOS from VDDA to the inner node, lower from the
# inner node to the drain), drawn as one two-finger device: the fingers share the middle diffusion,
# which is the inner node, and their outer diffusions are VDDA (left) and the drain (right).
# 2 columns x 37 units at 3.35 um pitch with an ntap strip between every two rows: every unit sees
# the same taps above and below it, and no diffusion lies more than 15 um from a tap (the fingers
# are 20 um long, so the ring alone would not do).  Column 1 is mirrored so that both columns'
# drains face the channel between them (VR and X lines, m2) and their sources face the n-well ring,
# whose metal 1 is the VDDA strap.  Gates: PG and G48 lines (m2) over each column.
# Rows 0 and 36 are dummies (all terminals VDDA).  Common centroid: every group is point-symmetric
# about the array centre, (col, row) -> (1-col, 36-row):
#   PG  units (M0_00..15):  rows 2 6 10 14 22 26 30 34 in both columns
#   legs (ML1..ML6):        rows 17 18 19 in both columns (the centre block of six)
#   G48 units (M0_16..63):  all other active rows
set cx0 25.6
set cx1 [expr {$cx0 + 46.18}]
set ay0 8.0
set apitch 3.35
set NROWS 37
set PGROWS  {2 6 10 14 22 26 30 34}
set LEGROWS {17 18 19}
set unit [mos M0_00A 2]
set LEGS [lmap i [lsort [array names NET ML*A]] {string range $i 0 end-1}]
if {[llength $LEGS] != 2*[llength $LEGROWS]} { error "M0 array: [llength $LEGS] legs in the schematic, [expr {2*[llength $LEGROWS]}] sites" }
foreach n [concat [lmap i [lrange [lsort [array names NET M0_*A]] 0 end] {string range $i 0 end-1}] $LEGS] {
    foreach s {A B} {
        if {[model_of $n$s] ne "sky130_fd_pr__pfet_01v8_lvt" || [prm_of $n$s w] != 2 || [prm_of $n$s l] != 20} {
            error "$n$s is not an lvt PMOS 2/20: the M0 unit cell no longer fits the schematic"
        }
    }
}
set xVRa [expr {$cx0 + 21.6}]
set xX   [expr {$cx0 + 23.09}]
set xVRb [expr {$cx0 + 24.58}]
set xPG(0)  [expr {$cx0 - 14.0}]; set xG48(0) [expr {$cx0 - 7.0}]
set xPG(1)  [expr {$cx1 + 14.0}]; set xG48(1) [expr {$cx1 + 7.0}]
set ipg 0; set ig48 16; set ileg 1
for {set col 0} {$col < 2} {incr col} {
    set ux [expr {$col ? $cx1 : $cx0}]
    set o  [expr {$col ? "h" : "0"}]
    set sgn [expr {$col ? -1 : 1}]
    for {set j 0} {$j < $NROWS} {incr j} {
        set uy [expr {$ay0 + $apitch * $j}]
        if {$j == 0 || $j == $NROWS-1} {
            set name DUM_M0_${col}_$j; set grp DUM
        } elseif {[lsearch $PGROWS $j] >= 0} {
            set name [format M0_%02d $ipg]; incr ipg; set grp PG
        } elseif {[lsearch $LEGROWS $j] >= 0} {
            set name ML$ileg; incr ileg; set grp LEG
        } else {
            set name [format M0_%02d $ig48]; incr ig48; set grp G48
        }
        if {$grp ne "DUM"} {
            # the unit as the schematic has it: A from VDDA to the inner node, B from there to
            # the drain (VR, or X for a leg), both gates on the group's net
            lassign [nets_of ${name}A] ad ag as; lassign [nets_of ${name}B] bd bg bs
            set gn [expr {$grp eq "G48" ? "G48" : "PG"}]; set dn [expr {$grp eq "LEG" ? "X" : "VR"}]
            if {$as ne "VDDA" || $ad ne $bs || $bd ne $dn || $ag ne $gn || $bg ne $gn} {
                error "M0 array: $name is not a $gn unit to $dn in the schematic"
            }
        }
        place $name $unit $ux $uy $o
        # source (VDDA) to the ring strap, full contact height
        set s [T $name S]
        set xr [expr {$ux - $sgn * 21.3}]
        P m1 $xr [lindex $s 1] [expr {$col ? [lindex $s 0] : [lindex $s 2]}] [lindex $s 3]
        # the two gate strips joined over the shared diffusion
        set g [T $name G]
        P m1 [expr {$ux-0.2}] [lindex $g 1] [expr {$ux+0.2}] [lindex $g 3]
        set gy [cy $g]
        if {$grp eq "DUM"} {
            # dummy: gates, inner node and drain all tied to VDDA
            P m1 [expr {$ux-20.405}] [expr {$uy-1.18}] [expr {$ux+20.405}] [expr {$uy+1.255}]
            continue
        }
        lappend UNITS($grp) [list $ux $uy]
        if {$grp eq "G48"} { V1 $xG48($col) $gy; lappend GV(G48,$col) $gy } else { V1 $xPG($col) $gy; lappend GV(PG,$col) $gy }
        # drain stub into the channel: VR on the line next to the column, legs to X
        set d [T $name D]
        set dy [expr {$uy - 0.18}]
        if {$grp eq "LEG"} { set xt $xX } else { set xt [expr {$col ? $xVRb : $xVRa}] }
        set xd [expr {$col ? [lindex $d 2] : [lindex $d 0]}]
        P m1 $xd [expr {$dy-0.2}] [expr {$xt + $sgn*0.13}] [expr {$dy+0.2}]
        V1 $xt $dy
    }
}
# centroids of the three groups (they must coincide)
foreach grp {PG G48 LEG} {
    set sx 0; set sy 0; set n 0
    foreach p $UNITS($grp) { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}]; incr n }
    set CENT($grp) [list [expr {$sx/$n}] [expr {$sy/$n}] $n]
    puts [format "M0 array centroid %-4s (%2d units): x = %.3f um, y = %.3f um" $grp $n [expr {$sx/$n}] [expr {$sy/$n}]]
}
foreach grp {G48 LEG} {
    if {abs([lindex $CENT($grp) 0]-[lindex $CENT(PG) 0]) > 0.001 || abs([lindex $CENT($grp) 1]-[lindex $CENT(PG) 1]) > 0.001} {
        error "M0 array: centroid of $grp differs from that of PG"
    }
}
# n-well of the whole array and its ntap ring (VDDA): the ring's metal-1 is the source strap
set ayb [expr {$ay0 - 2.0}]
set ayt [expr {$ay0 + ($NROWS-1)*$apitch + 2.0}]
ring n [expr {$cx0-21.3}] $ayb [expr {$cx1+21.3}] $ayt
for {set j 0} {$j < $NROWS-1} {incr j} {
    tapstrip n [expr {$cx0-21.3}] [expr {$cx1+21.3}] [expr {$ay0 + $apitch*$j + 1.63}]
}
P nwell [expr {$cx0-21.8}] [expr {$ayb-0.5}] [expr {$cx1+21.8}] [expr {$ayt+0.5}]
# gate lines (m2) over the columns, drain lines in the channel; the two VR lines meet below row 0.
# They leave the array at the top and run on, as stubs, to their tracks in the analog channel.
set ATOP [expr {$ayt + 0.6}]
foreach col {0 1} {
    W m2 0.4 $xPG($col)  [tcl::mathfunc::min {*}$GV(PG,$col)]  $xPG($col)  $ATOP
    W m2 0.4 $xG48($col) [tcl::mathfunc::min {*}$GV(G48,$col)] $xG48($col) $ATOP
}
W m2 0.5 $xVRa $ay0 $xVRa $ATOP
W m2 0.5 $xVRb $ay0 $xVRb [expr {$ay0 + ($NROWS-2)*$apitch}]
W m2 0.5 $xVRa $ay0 $xVRb $ay0
W m2 0.5 $xX [expr {$ay0 + [lindex $LEGROWS 0]*$apitch - 0.5}] $xX $ATOP

# ================================================================================================
# 2. Trim capacitor array: 255 MIM units (top plate VRAMP on m4, bottom plate Bi on m3)
# ================================================================================================
# 19 x 18 sites, 7.1 x 7.0 um for a 4 um unit (8.05 x 7.95 um for the 4.95 um unit drawn: see du
# below): the kit's unit carries its bottom-plate contact on its right, and
# a MIM plate must stay 1.34 um from any other net's metal 3, which sets the pitch across.  Up the
# array the pitch also holds a VSSA shield (metal 3, 0.3 um, 1.35 um from the plates on either
# side) in every gap between two rows: without it neighbouring rows' bottom plates, which are other
# bits, couple sideways (B6-B7 51 fF, B5-B7 23 fF extracted at the 5.7 um pitch without shields),
# and two off bits then float together, so a bit's weight depended on the others' states (1/slope
# bent 0.6-0.8 % from its line through codes 0 and 255).  With the shields that coupling goes to
# ground and the bits add.  The outer ring
# of sites is dummies (both plates VSSA).  Inside it: a 16 x 16 block (site columns 1..16) for
# B3..B7, and one edge column (site column 17), next to the switches, for B0..B2.
# B3..B7 are point-symmetric about the block's centre, so their centroids coincide; inner rows by
# bit (row 0 at the bottom):
#   B7: rows 0 2 4 6 9 11 13 15   B6: rows 1 5 10 14   B5: rows 3 12
#   rows 7 and 8: D D D D 4 4 4 4 4 4 4 4 3 3 3 3 and its mirror image (D: dummy)
# An off bit's bottom plate floats, so its track's parasitic stays in series with its units on
# VRAMP.  A track runs from the bit's leftmost unit in the row to the bit lines at the right; a
# block of k units and its mirror image in the other row need 16 + k sites of track between them
# wherever they stand, of which 16 - k run under other plates, so in rows 7 and 8 each bit stands
# in one block a row (B4 8, B3 4), and their tracks run in metal 1, further from the plates above
# than metal 2.  The dummies at the row ends join the ring of dummies in metal 3: no track.
# B0..B2 (7 units, 0.2 % of the array) give up the common centroid: they stand in the edge column
# beside their switches, B2 in site rows 1..4, B0 in 5, B1 in 6..7, each bit's plates joined in
# metal 3 and taken by one straight metal-2 track at its switch slice's height to the switch, so
# their bit lines are a few um long.  The edge column's other sites are dummies.
# The offsets below are those of the kit's 4 um unit, each moved by du, half of what the
# schematic's unit adds to 4 um (the generator centres its cell): the unit's plate, top-plate
# contact and bottom-plate contact all move out by du.
set du [expr {([prm_of CU7_000 w] - 4.0) / 2.0}]
if {[prm_of CU7_000 l] != [prm_of CU7_000 w]} { error "trim array: the unit is not square" }
set tx0 [expr {$cx1 + 21.8 + 9.0}]
set ty0 8.0
set tpx [expr {7.1 + 2*$du}]
set tpy [expr {7.0 + 2*$du}]
set NC 19
set NR 18
set EDGEC 17
set cu [mim CU7_000]
set MIXA {D D D D 4 4 4 4 4 4 4 4 3 3 3 3}
set MIXB {3 3 3 3 4 4 4 4 4 4 4 4 D D D D}
array set EDGEBIT {1 2 2 2 3 2 4 2 5 0 6 1 7 1}
# track offsets (from the row's centre) and layers in the two mixed rows (extracted, metal 1
# instead of metal 2 took B3's line from 37.7 to 32.9 fF and B4's from 42.6 to 38.3 fF)
array set TOFF {4 -0.8 3 0.8}
array set TLAY {4 m1 3 m1}
# The switch slices (section 5), bottom to top, at the rows' pitch: each slice's Bi track lies at
# yTZ0 + 6.5 + tzp*k, which is where B0..B2 leave the edge column (B2 1.55 um below row 4's track,
# B0 below row 5's, B1 below row 6's), and where no other bit's row track runs.
set SLICEBITS {2 0 1 4 3 7 5 6}
set tzp $tpy
set yTZ0 [expr {$ty0 + 4*$tpy - 1.55 - 6.5}]
for {set k 0} {$k < 8} {incr k} { set YB([lindex $SLICEBITS $k]) [expr {$yTZ0 + 6.5 + $tzp*$k}] }
proc tbit {r c} {
    if {$r == 0 || $r == $::NR-1 || $c == 0 || $c == $::NC-1} { return D }
    if {$c == $::EDGEC} { return [expr {[info exists ::EDGEBIT($r)] ? $::EDGEBIT($r) : "D"}] }
    set ri [expr {$r-1}]; set ci [expr {$c-1}]
    if {[lsearch {0 2 4 6 9 11 13 15} $ri] >= 0} { return 7 }
    if {[lsearch {1 5 10 14} $ri] >= 0} { return 6 }
    if {[lsearch {3 12} $ri] >= 0} { return 5 }
    if {$ri == 7} { return [lindex $::MIXA $ci] }
    return [lindex $::MIXB $ci]
}
proc tux {c} { return [expr {$::tx0 + $::tpx * $c}] }
proc tuy {r} { return [expr {$::ty0 + $::tpy * $r}] }
proc isring {r c} { return [expr {$r == 0 || $r == $::NR-1 || $c == 0 || $c == $::NC-1}] }
# bit lines of B3..B7 (m3), right of the array, B7 nearest
for {set b 0} {$b < 8} {incr b} {
    set CUN($b) 0; set CUS($b) {0 0}
    if {$b >= 3} { set xB($b) [expr {[tux [expr {$NC-1}]] + 3.6 + $du + 1.4*(7-$b)}] }
}
set ndum 0
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        set ux [tux $c]; set uy [tuy $r]
        set b [tbit $r $c]
        set BIT($r,$c) $b
        if {$b eq "D"} {
            place DUM_CU_${r}_$c $cu $ux $uy
            incr ndum
            # dummy: top plate strapped to its own bottom-plate contact (VSSA)
            P m4 [expr {$ux+1.0+$du}] [expr {$uy-0.4}] [expr {$ux+2.5+$du}] [expr {$uy+0.4}]
            continue
        }
        set name [format CU%d_%03d $b $CUN($b)]
        if {![info exists NET($name)]} { error "trim array: $name is not in the schematic" }
        if {[lindex [nets_of $name] 1] ne "B$b"} { error "trim array: $name is not on B$b" }
        mim $name
        place $name $cu $ux $uy
        incr CUN($b)
        set CUS($b) [list [expr {[lindex $CUS($b) 0]+$ux}] [expr {[lindex $CUS($b) 1]+$uy}]]
        if {$c == $EDGEC} { lappend EROWS($b) $r; continue }
        set ri [expr {$r-1}]
        set mixed [expr {$ri == 7 || $ri == 8}]
        set ty [expr {$mixed ? $uy + $TOFF($b) : $uy}]
        set lay [expr {$mixed ? $TLAY($b) : "m2"}]
        V2 [expr {$ux+1.6+$du}] $ty
        if {$lay eq "m1"} { V1 [expr {$ux+1.6+$du}] $ty }
        # track extent: from the leftmost unit of this bit in the row to its bit line
        if {![info exists TRK($r,$b)]} { set TRK($r,$b) [list [expr {$ux+1.6+$du}] $ty $lay] }
    }
}
set bcx [expr {([tux 1]+[tux 16])/2.0}]; set bcy [expr {([tuy 1]+[tuy 16])/2.0}]
for {set b 0} {$b < 8} {incr b} {
    set want [expr {1 << $b}]
    if {$CUN($b) != $want} { error "trim array: B$b has $CUN($b) units, the schematic $want" }
    set TCENT($b) [list [expr {[lindex $CUS($b) 0]/$want}] [expr {[lindex $CUS($b) 1]/$want}]]
    puts [format "trim array centroid B%d (%3d units): x = %.3f um, y = %.3f um" $b $want {*}$TCENT($b)]
    if {$b >= 3 && (abs([lindex $TCENT($b) 0]-$bcx) > 0.001 || abs([lindex $TCENT($b) 1]-$bcy) > 0.001)} {
        error "trim array: B$b's centroid is off the block's centre"
    }
}
puts [format "trim array: B3..B7 block centre x = %.3f um, y = %.3f um; %d dummy units" $bcx $bcy $ndum]
# bottom-plate tracks (m2, or m1) to the bit lines (m3) right of the array
foreach key [array names TRK] {
    lassign [split $key ,] r b
    lassign $TRK($key) x0 ty lay
    W $lay 0.3 $x0 $ty $xB($b) $ty
    if {$lay eq "m1"} { V1 $xB($b) $ty }
    V2 $xB($b) $ty
    lappend BLY($b) $ty
}
for {set b 3} {$b < 8} {incr b} {
    W m3 0.4 $xB($b) [tcl::mathfunc::min {*}$BLY($b)] $xB($b) [tcl::mathfunc::max {*}$BLY($b)]
}
# B0..B2 in the edge column: each bit's plates joined in metal 3 on their right side (in the gaps
# between rows, clear of the plates' own MIM), and one via at its slice's track height, on its
# own metal 3 and clear of the row tracks that pass under the column (at each row's centre).
set ex [tux $EDGEC]
for {set b 0} {$b < 3} {incr b} {
    set rs [lsort -integer $EROWS($b)]
    set r0 [lindex $rs 0]; set r1 [lindex $rs end]
    if {$r1 - $r0 + 1 != [llength $rs]} { error "edge column: B$b's rows are not contiguous" }
    for {set r $r0} {$r < $r1} {incr r} {
        P m3 [expr {$ex+1.4+$du}] [expr {[tuy $r]+2.0+$du}] [expr {$ex+2.93+$du}] [expr {[tuy [expr {$r+1}]]-2.0-$du}]
    }
    set y $YB($b)
    if {$y - 0.17 < [tuy $r0] - 2.2 - $du || $y + 0.17 > [tuy $r1] + 2.2 + $du} { error "edge column: B$b's track at $y misses its plates" }
    for {set r 1} {$r < $NR-1} {incr r} {
        if {abs($y - [tuy $r]) < 0.8} { error "edge column: B$b's track at $y meets row $r's track" }
    }
    V2 [expr {$ex+1.6+$du}] $y
    set EXT($b) [expr {$ex+1.6+$du}]
}
# dummies inside the ring: bottom plates joined in metal 3 to a neighbouring dummy of the same
# row, and so to the ring of dummies (checked: every one reaches it)
for {set r 1} {$r < $NR-1} {incr r} {
    for {set c 1} {$c < $NC-1} {incr c} {
        if {$BIT($r,$c) ne "D"} continue
        foreach c2 [list [expr {$c-1}] [expr {$c+1}]] {
            if {$BIT($r,$c2) ne "D"} continue
            set a [expr {min($c,$c2)}]
            P m3 [expr {[tux $a]+2.8+$du}] [expr {[tuy $r]-1.0}] [expr {[tux [expr {$a+1}]]-2.8-$du}] [expr {[tuy $r]+1.0}]
        }
    }
}
for {set r 1} {$r < $NR-1} {incr r} {
    foreach dir {1 -1} {
        for {set c [expr {$dir > 0 ? 1 : $NC-2}]} {$c >= 1 && $c <= $NC-2} {incr c $dir} {
            if {$BIT($r,$c) ne "D"} break
            set OKD($r,$c) 1
        }
    }
    for {set c 1} {$c < $NC-1} {incr c} {
        if {$BIT($r,$c) eq "D" && ![info exists OKD($r,$c)]} { error "trim array: dummy at row $r, column $c reaches no ring" }
    }
}
# dummy ring: bottom plates joined in metal 3 (one polygon, VSSA)
for {set c 0} {$c < $NC-1} {incr c} {
    foreach r [list 0 [expr {$NR-1}]] {
        P m3 [expr {[tux $c]+2.9+$du}] [expr {[tuy $r]-1.0}] [expr {[tux [expr {$c+1}]]-2.9-$du}] [expr {[tuy $r]+1.0}]
    }
}
for {set r 0} {$r < $NR-1} {incr r} {
    foreach c [list 0 [expr {$NC-1}]] {
        P m3 [expr {[tux $c]-2.0}] [expr {[tuy $r]+2.1+$du}] [expr {[tux $c]+0.5}] [expr {[tuy [expr {$r+1}]]-2.1-$du}]
    }
}
# shields: one VSSA metal-3 line in every gap between two rows, from the ring's left column (where
# it joins the ring's metal 3) to the block's right edge, 1.35 um from every plate above and below
# and from the edge column's plates; under it a metal-2 line, tied to it by a via in the ring's
# column, between the rows' metal-2 tracks (extracted: without it B6's row tracks alone coupled
# 7 fF to B7)
set xSH1 [expr {[tux 16] + 3.0 + $du}]
for {set r 0} {$r < $NR-1} {incr r} {
    set ys [expr {[tuy $r] + $tpy/2.0}]
    P m3 [expr {[tux 0]+0.3}] [expr {$ys-0.15}] $xSH1 [expr {$ys+0.15}]
    W m2 0.3 [expr {[tux 0]-0.75}] $ys $xSH1 $ys
    V2 [expr {[tux 0]-0.75}] $ys
}
# top plates: one m4 stripe per inner column over each run of active sites, joined by three bars
# in the row gaps, which leave the array on the left to the VRAMP bus (between two dummies of the
# left column); a run that ends at a bar's gap reaches into it
set BARS {4 8 12}
for {set c 1} {$c < $NC-1} {incr c} {
    set ux [tux $c]
    set runs {}; set s -1
    for {set r 1} {$r <= $NR-1} {incr r} {
        set act [expr {$r < $NR-1 && $BIT($r,$c) ne "D"}]
        if {$act && $s < 0} { set s $r }
        if {!$act && $s >= 0} { lappend runs [list $s [expr {$r-1}]]; set s -1 }
    }
    foreach run $runs {
        lassign $run s e
        set lo [expr {[tuy $s] - 1.805 - $du}]; set hi [expr {[tuy $e] + 1.805 + $du}]
        set ok 0
        foreach br $BARS {
            if {$s <= $br && $br < $e} { set ok 1 }
        }
        if {!$ok} {
            foreach br $BARS {
                if {$br == $e} { set hi [expr {[tuy $e] + $tpy/2.0 + 0.35}]; set ok 1; break }
                if {$br == $s - 1} { set lo [expr {[tuy $br] + $tpy/2.0 - 0.35}]; set ok 1; break }
            }
        }
        if {!$ok} { error "trim array: column $c, rows $s..$e reach no VRAMP bar" }
        P m4 [expr {$ux-2.3-$du}] $lo [expr {$ux+0.85+$du}] $hi
    }
}
set xVB0 [expr {$tx0 - 5.5 - $du}]; set xVB1 [expr {$tx0 - 3.5 - $du}]
foreach r $BARS {
    set yb [expr {[tuy $r] + $tpy/2.0}]
    P m4 $xVB0 [expr {$yb-0.35}] [expr {[tux [expr {$NC-2}]]+0.85+$du}] [expr {$yb+0.35}]
}

# ================================================================================================
# 3. Cfix: nine MIM plates 28.5 x 28.1 um (top VRAMP, bottom VSSA) above the trim array
# ================================================================================================
# The plates share one metal-3 bottom plate (VSSA), in two rows over the trim array's width: five
# below, four above.  Their top plates join the VRAMP spine (m4) that runs between the trim array
# and Cfix, which the trim array's bus also reaches; each upper plate by a strap from the one below.
set NCF [llength [array names NET {CF[0-9]*}]]
set NFX 5
if {$NCF > 2*$NFX || $NCF <= $NFX} { error "Cfix: $NCF plates do not fit two rows of $NFX" }
set cf [mim CF1]
set fx0 [expr {$tx0 + 12.6}]
set fy0 [expr {[tuy 17] + 19.1 + $du}]
set fpx 31.2
set fpy 30.2
for {set k 1} {$k <= $NCF} {incr k} {
    set m [expr {($k-1) / $NFX}]; set i [expr {($k-1) % $NFX}]
    set name CF$k
    mim $name
    place $name $cf [expr {$fx0 + $fpx*$i}] [expr {$fy0 + $fpy*$m}]
}
P m3 [expr {$fx0-15.53}] [expr {$fy0-14.8}] [expr {$fx0+($NFX-1)*$fpx+15.53}] [expr {$fy0+$fpy+14.8}]
set ySP0 [expr {[tuy 17] + 2.7 + $du}]; set ySP1 [expr {[tuy 17] + 3.9 + $du}]
P m4 $xVB0 [expr {[tuy 4]+$tpy/2.0-0.35}] $xVB1 $ySP1
P m4 $xVB0 $ySP0 [expr {$fx0+($NFX-1)*$fpx+13.0}] $ySP1
# straps from the spine to the lower plates' top plates and from them to the upper ones, reaching
# 0.25 um into each plate's MIM (L up the page)
set fh [expr {[prm_of CF1 l]/2.0 - 0.25}]
for {set i 0} {$i < $NFX} {incr i} {
    set x [expr {$fx0 + $fpx*$i}]
    P m4 [expr {$x-14.0}] $ySP0 [expr {$x+12.0}] [expr {$fy0-$fh}]
    if {$NFX + $i < $NCF} { P m4 [expr {$x-14.0}] [expr {$fy0+$fh}] [expr {$x+12.0}] [expr {$fy0+$fpy-$fh}] }
}

# ================================================================================================
# 4. Aux amp, bias, cascode, switches and local drivers (above the M0 array)
# ================================================================================================
# Rows, bottom to top: NMOS row (gates on top) in a ptap ring; channel CB of m3 tracks, one net
# each; PMOS row (gates below) in n-wells with ntap rings: the VDDA groups, the cascode MC in its
# own well tied to X and MPBD in its own well tied to NRB; above them a band with the poly
# resistors in a ptap ring and the aux amp's CCA.  Every device terminal reaches its net's track
# by a vertical m2 stub (NMOS from below, PMOS and resistors from above); sources on a supply go
# to their ring by metal 1.  Each inverter's NMOS and PMOS stand on one vertical line, so its
# input and output stubs meet on their tracks.
set STUBS {}
array set TRX {}
# CB tracks, bottom to top (a net per track): the supplies on the outside, next to the rings
set CBNETS {VSSA IB_AUX ATAIL VBP VBPC F1 F2 D1 VC VR XS X Y VRAMP VZ PG G48 M8B M8D ENB EN RST RSTB RSTD MODE8 NRB VDDA}
set yNr0 [expr {$ayt + 1.75}]
set yNb  [expr {$yNr0 + 0.9}]
set yNr1 [expr {$yNb + 5.35}]
set yCB0 [expr {$yNr1 + 0.9}]
set i 0
foreach n $CBNETS {
    set TRACKY($n) [expr {$yCB0 + 0.7*$i + ($i > 0 ? 0.25 : 0) + ($n eq "VDDA" ? 0.25 : 0)}]
    incr i
}
set yPr0 [expr {$TRACKY(VDDA) + 0.9}]
set yPt  [expr {$yPr0 + 5.6}]
set yPr1 [expr {$yPt + 0.9}]

proc stub {net x y1 y2 {w 0.26}} {
    W m2 $w $x $y1 $x $y2
    lappend ::STUBS [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}] $w]
}
# a pin at (x,y) on m2 (its via1 already there) joined to its net's CB track
proc pin {net x y} {
    if {![info exists ::TRACKY($net)]} { error "net $net has no track" }
    set ty $::TRACKY($net)
    stub $net $x $y $ty
    V2 $x $ty
    # a via2 of the same net close by: make them one via
    if {[info exists ::V2AT($net)]} {
        foreach x2 $::V2AT($net) {
            if {abs($x2 - $x) < 0.7 && $x2 != $x} {
                P via2 [expr {min($x,$x2)-0.14}] [expr {$ty-0.14}] [expr {max($x,$x2)+0.14}] [expr {$ty+0.14}]
                P m2 [expr {min($x,$x2)-0.14}] [expr {$ty-0.185}] [expr {max($x,$x2)+0.14}] [expr {$ty+0.185}]
            }
        }
    }
    lappend ::V2AT($net) $x
    if {[info exists ::TRX($net)]} {
        lassign $::TRX($net) a b
        set ::TRX($net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { set ::TRX($net) [list $x $x] }
}
# Connect a placed MOS: type n (gate on top, ring below at yring) or p (gate below, ring above).
# ringnet: the net of the ring (sources on it go there by metal 1).
proc hookup {name type yring ringnet {nf 1}} {
    lassign [nets_of $name] nd ng ns nb
    # type n: gate on top, ring below; p: gate below, ring above
    set sgn [expr {$type eq "n" ? 1 : -1}]
    set l [prm_of $name l]
    set g [T $name G]
    if {$nf == 2} {
        set g2 [T $name G2]
        P m1 [lindex $g 2] [lindex $g 1] [lindex $g2 0] [lindex $g 3]
    }
    lassign $g gx1 gy1 gx2 gy2
    set gout [expr {$type eq "n" ? $gy2 : $gy1}]
    if {$l >= 0.9} {
        set vx [cx $g]; set vy [expr {$gout + $sgn*0.16}]
        P m1 [expr {$vx-0.13}] $gout [expr {$vx+0.13}] $vy
    } else {
        set s [T $name S]
        set vx [expr {[lindex $s 0] - 0.42}]; set vy [expr {[cy $g] + $sgn*0.05}]
        P m1 [expr {$vx-0.13}] $gy1 $gx1 $gy2
    }
    V1 $vx $vy
    pin $ng $vx $vy
    if {$nf == 2} { set cols [list S $ns M $nd D $ns] } else { set cols [list S $ns D $nd] }
    foreach {k net} $cols {
        set c [T $name $k]
        lassign $c x1 y1 x2 y2
        if {$net eq $ringnet} {
            set xm [cx $c]
            if {$type eq "n"} { P m1 [expr {$xm-0.13}] $yring [expr {$xm+0.13}] $y1
            } else            { P m1 [expr {$xm-0.13}] $y2 [expr {$xm+0.13}] $yring }
        } else {
            # the via near the column's end towards the channel
            if {$type eq "p"} { set y [expr {max([cy $c], $y2 - 0.2)}] } else { set y [expr {min([cy $c], $y1 + 0.2)}] }
            V1 [cx $c] $y
            pin $net [cx $c] $y
        }
    }
}
# extents of a device cell relative to its origin: {left right bottom top} of its m1
proc cellext {c} {
    set xs {}; set ys {}
    foreach {k g} $::CELLTERMS($c) { if {$g ne ""} { lappend xs [lindex $g 0] [lindex $g 2]; lappend ys [lindex $g 1] [lindex $g 3] } }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
# The stubs a device at origin x would draw: {x net ylo yhi} (type n: up from the row, p: down)
proc devstubs {name c x type ringnet} {
    array set t $::CELLTERMS($c)
    lassign [nets_of $name] nd ng ns nb
    set l [prm_of $name l]
    if {$l >= 0.9} { set gx [expr {$x + [cx $t(G)]}] } else { set gx [expr {$x + [lindex $t(S) 0] - 0.42}] }
    set pins [list $gx $ng]
    if {$t(M) ne "" && $t(M) ne $t(D)} {
        lappend pins [expr {$x + [cx $t(S)]}] $ns [expr {$x + [cx $t(M)]}] $nd [expr {$x + [cx $t(D)]}] $ns
    } else {
        lappend pins [expr {$x + [cx $t(S)]}] $ns [expr {$x + [cx $t(D)]}] $nd
    }
    set out {}
    foreach {px net} $pins {
        if {$net eq $ringnet} continue
        if {$type eq "n"} { lappend out [list $px $net $::yNb $::TRACKY($net)]
        } else            { lappend out [list $px $net $::TRACKY($net) $::yPt] }
    }
    return $out
}
# does a stub {x net ylo yhi} (width 0.3) clash with one already drawn?
proc clash {x net ylo yhi} {
    foreach s $::STUBS {
        lassign $s n2 x2 a b w2
        if {$n2 eq $net} continue
        if {abs($x - $x2) < (0.28 + max($w2,0.28))/2.0 + 0.16 && $ylo <= $b && $a <= $yhi} { return 1 }
    }
    return 0
}
# Next origin at or right of cursor where none of the device's stubs clashes.
proc fit {name c cursor type ringnet} {
    lassign [cellext $c] l r
    set x [expr {$cursor - $l + ([prm_of $name l] < 0.9 ? 0.6 : 0.0)}]
    while 1 {
        set ok 1
        foreach st [devstubs $name $c $x $type $ringnet] { if {[clash {*}$st]} { set ok 0; break } }
        if {$ok} { return $x }
        set x [expr {$x + 0.25}]
    }
}

# ---- NMOS row ---------------------------------------------------------------------------------
# bias mirror (MAB diode, MAT tail, MNB1/MNB2 cascode-bias legs) side by side; the input pair and
# the folded-cascode mirror each side by side as pairs; then the MODE8 switch, the drivers, and
# the ramp's steering and reset switches at the right end, next to the VRAMP bus.
foreach {x net} [list $xPG(0) PG $xG48(0) G48 $xVRa VR $xX X $xG48(1) G48 $xPG(1) PG] {
    pin $net $x $ATOP
}
set NROW {MAOFF MAB MNB1 MAT MNB2 MN1 MN2 MA1 MA2 MSWN IEN_N IR1_N IR2_N IM1_N IM2_N MS2 MS1 MRST}
set cursor 6.0
foreach n $NROW {
    set c [mos $n 1 1]
    lassign [cellext $c] l r b t
    set x [fit $n $c $cursor n VSSA]
    set sb [lindex [dict get $CELLTERMS($c) S] 1]
    place $n $c $x [expr {$yNb - $sb}]
    set DEVX($n) $x
    hookup $n n $yNr0 VSSA
    set cursor [expr {$x + $r + 1.3}]
}
set xN1 [expr {$cursor + 0.5}]
ring p 3.6 $yNr0 $xN1 $yNr1

# ---- PMOS row ---------------------------------------------------------------------------------
# well groups left to right: MPBD (own well, NRB) | MPB MP1 MP2 MPC1 MPC2 MPUC (VDDA) | MC (own
# well, X) | MSWP MPU48 and the drivers' PMOS (VDDA), each inverter's PMOS over its NMOS.
proc prow {names cursor ringnet} {
    set first 1
    foreach n $names {
        set nf [expr {$n eq "MPBD" ? 2 : 1}]
        set c [mos $n $nf 0 1]
        lassign [cellext $c] l r b t
        if {[string match I*_P $n]} {
            set x $::DEVX([string range $n 0 end-1]N)
        } else {
            set x [fit $n $c $cursor p $ringnet]
        }
        if {$first} { set x0 [expr {$x + $l - ([prm_of $n l] < 0.9 ? 0.6 : 0.0)}]; set first 0 }
        set st [lindex [dict get $::CELLTERMS($c) S] 3]
        place $n $c $x [expr {$::yPt - $st}]
        set ::DEVX($n) $x
        hookup $n p $::yPr1 $ringnet $nf
        set cursor [expr {$x + $r + 1.3}]
    }
    return [list $x0 [expr {$cursor - 1.3}]]
}
# MPBD: its gate/drain width 8 um as two 4 um fingers (parallel, drains in the middle)
lassign [prow {MPBD} 6.0 NRB] a b
set WELL(MPBD) [list [expr {$a-1.2}] [expr {$b+1.2}]]
lassign [prow {MPB MP1 MP2 MPC1 MPC2 MPUC} [expr {$b+5.0}] VDDA] a b
set WELL(A) [list [expr {$a-1.2}] [expr {$b+1.2}]]
lassign [prow {MC} [expr {$b+5.0}] X] a b
set WELL(MC) [list [expr {$a-1.2}] [expr {$b+1.2}]]
lassign [prow {IEN_P IR1_P IR2_P IM1_P IM2_P MSWP MPU48} [expr {$b+5.0}] VDDA] a b
set WELL(B) [list [expr {$a-1.2}] [expr {$b+1.2}]]
foreach w {MPBD A MC B} {
    lassign $WELL($w) a b
    ring n $a $yPr0 $b $yPr1
    P nwell [expr {$a-0.5}] [expr {$yPr0-0.5}] [expr {$b+0.5}] [expr {$yPr1+0.5}]
}
# first x in [x0, x1] (0.1 um steps) where a stub of net from ylo to yhi clashes with none
proc freex {net x0 x1 ylo yhi} {
    for {set x $x0} {$x <= $x1} {set x [expr {$x + 0.1}]} {
        if {![clash $x $net $ylo $yhi]} { return $x }
    }
    error "no free column for $net in $x0 .. $x1"
}

# ---- poly resistors and CCA (top band) ----------------------------------------------------------
# RB (124 um of res_high_po 0.35) as four 31 um segments in series, snaking over four rows (LVS
# merges series resistors back into the schematic's one); RXA and RXB (X - XM - XS) on a fifth
# row.  All lie along x (cells turned by 90 degrees) in one ptap ring.  Their end stubs come down
# through the PMOS row to the channel.
set yRr0 [expr {$yPr1 + 1.3}]
set ry {}
for {set k 0} {$k < 5} {incr k} { lappend ry [expr {$yRr0 + 1.5 + 2.0*$k}] }
set yRr1 [expr {[lindex $ry end] + 1.5}]
set rl [expr {[prm_of RB l] / 4.0}]
set rcell [makecell sky130_fd_pr__res_high_po_0p35 w [prm_or RB w 0.35] l $rl m 1 guard 0]
set rxcell [makecell sky130_fd_pr__res_high_po_0p35 w [prm_or RXA w 0.35] l [prm_of RXA l] m 1 guard 0]
if {[prm_of RXB l] != [prm_of RXA l]} { error "RXA and RXB differ: one cell no longer serves both" }
# (turned by 90 degrees a cell's lower end A comes to the left; its origin sits at the middle)
lassign [dict get $CELLTERMS($rcell) B] a b c d
set rx0 [expr {5.0 + $d}]
# rows from the top: RB segment 1 (its left end on VDDA) .. segment 4 (its left end on NRB)
foreach k {1 2 3 4} {
    place RB_$k $rcell $rx0 [lindex $ry [expr {5-$k}]] 90
}
# series joints: 1-2 on the right, 2-3 on the left, 3-4 on the right
foreach {p q side} {1 2 B 2 3 A 3 4 B} {
    set bp [T RB_$p $side]; set bq [T RB_$q $side]
    set xm [cx $bp]
    P m1 [expr {$xm-0.3}] [lindex $bq 1] [expr {$xm+0.3}] [lindex $bp 3]
}
proc respin {name side net {at 0.0}} {
    set b [T $name $side]
    set y [cy $b]
    set x [freex $net [expr {[lindex $b 0]+0.2+$at}] [expr {[lindex $b 2]-0.2}] $::TRACKY($net) $y]
    V1 $x $y
    pin $net $x $y
}
respin RB_1 A VDDA
respin RB_4 A NRB 1.0
lassign [dict get $CELLTERMS($rxcell) B] a b c d
set x [expr {[lindex [T RB_1 B] 2] + 2.0 + $d}]
place RXA $rxcell $x [lindex $ry 0] 90
set x [expr {[lindex [T RXA B] 2] + 1.5 + $d}]
place RXB $rxcell $x [lindex $ry 0] 90
set bA [T RXA B]; set bB [T RXB A]
P m1 [lindex $bA 0] [lindex $bA 1] [lindex $bB 2] [lindex $bB 3]
set XMAT [list [expr {([lindex $bA 2]+[lindex $bB 0])/2.0}] [cy $bA]]
respin RXA A X
respin RXB B XS
set xRr1 [expr {[lindex [T RXB B] 2] + 1.5}]
ring p 3.6 $yRr0 $xRr1 $yRr1

# CCA (VC to VSSA) stands over the PMOS row's right end, just above the channel (whose metal-3
# tracks keep 1.34 um from its plate) and next to Cfix: its bottom plate joins Cfix's (one metal-3
# polygon, VSSA); its top plate goes down to the VC track through a via stack left of it, again
# 1.34 um from the plate.
set cca [mim CCA]
lassign [dict get $CELLTERMS($cca) cap] ca cb cc cd
set xcca [expr {$fx0 - 15.53 - 0.3 - [lindex [dict get $CELLTERMS($cca) plate] 2]}]
set ycca [expr {$TRACKY(VDDA) + 0.4 + 1.5 - $cb}]
place CCA $cca $xcca $ycca
P m3 [lindex [T CCA plate] 2] [lindex [T CCA plate] 1] [expr {$fx0-15.53}] [expr {min([lindex [T CCA plate] 3], $fy0+$fpy+14.8)}]
set yv [expr {$ycca - 6.0}]
set xv [freex VC [expr {[lindex [T CCA cap] 0] - 6.0}] [expr {[lindex [T CCA cap] 0] - 1.6}] $TRACKY(VC) $yv]
P m4 $xv [expr {$yv-0.5}] [expr {[lindex [T CCA top] 0] + 1.0}] [expr {$yv+0.5}]
V3 $xv $yv
V2 $xv $yv
P m3 [expr {$xv-0.3}] [expr {$yv-0.3}] [expr {$xv+0.3}] [expr {$yv+0.3}]
pin VC $xv $yv

# ---- channel tracks and ring taps ---------------------------------------------------------------
# the NMOS ring (VSSA) and the VDDA wells' rings reach their supply tracks at both ends; the
# cascode's ring is X, MPBD's ring NRB.
foreach {net yr x0 x1} [list VSSA $yNr1 4.0 12.0  VSSA $yNr1 [expr {$xN1-8.0}] [expr {$xN1-0.5}]] {
    set x [freex $net $x0 $x1 $yr $TRACKY($net)]; V1 $x $yr; pin $net $x $yr
}
foreach {w net} {A VDDA B VDDA MC X MPBD NRB} {
    lassign $WELL($w) a b
    set x [freex $net [expr {$a+0.5}] [expr {$b-0.5}] $TRACKY($net) $yPr0]
    V1 $x $yPr0; pin $net $x $yPr0
    if {$net eq "VDDA"} {
        set x [freex $net [expr {($a+$b)/2.0}] [expr {$b-0.5}] $TRACKY($net) $yPr0]
        V1 $x $yPr0; pin $net $x $yPr0
    }
}
# the M0 array's ring (VDDA) from its top side
set x [freex VDDA [expr {$cx1+15.0}] [expr {$cx1+21.0}] $ayt $TRACKY(VDDA)]
V1 $x $ayt; pin VDDA $x $ayt
# VRAMP: the track meets the VRAMP bus (m4) coming up beside the M0 array
P m4 $xVB0 $ySP1 $xVB1 [expr {$TRACKY(VRAMP)+0.5}]
set x [expr {($xVB0+$xVB1)/2.0}]
V3 $x $TRACKY(VRAMP)
lassign $TRX(VRAMP) a b; set TRX(VRAMP) [list $a $x]

# check: no two m2 stubs of different nets touch
proc check_stubs {} {
    set n [llength $::STUBS]; set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::STUBS $i] n1 x1 a1 b1 w1
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $::STUBS $j] n2 x2 a2 b2 w2
            if {$n1 ne $n2 && abs($x1-$x2) < (max($w1,0.28)+max($w2,0.28))/2.0 + 0.14 && $a1 <= $b2 && $a2 <= $b1} {
                puts "STUB CLASH $n1 x=$x1 ($a1..$b1) / $n2 x=$x2 ($a2..$b2)"; incr bad
            }
        }
    }
    if {$bad} { error "$bad m2 stub clashes" }
}
proc paint_tracks {} {
    foreach net [array names ::TRX] {
        lassign $::TRX($net) a b
        set w [expr {$net eq "VDDA" || $net eq "VSSA" ? 0.8 : 0.34}]
        W m3 $w [expr {$a-0.6}] $::TRACKY($net) [expr {$b+0.2}] $::TRACKY($net)
    }
}

# ================================================================================================
# 5. Bottom-plate switches MT0..MT7 and the TRIM drivers (right of the bit lines)
# ================================================================================================
# A bit whose switch is off leaves its bottom plate floating, so its bit line's parasitic stays in
# series with its units on VRAMP: the small bits' lines must be short.  Eight slices 7 um apart,
# bottom to top B2 B1 B0 B4 B3 B7 B5 B6 (SLICEBITS, section 2): B0..B2's slices stand at the
# heights where their tracks leave the edge column, B3 and B4 beside the mixed rows.  A slice: the
# switch MTi and the drivers' NMOS (IT_i2, IT_i1) in one substrate column next to the bit lines,
# so that Bi's own track is short, and the drivers' PMOS in one n-well column right of it; gates
# on top, every stub goes up to the slice's four tracks (TRIMi, TiB, TiD, Bi).  A tap strip under
# each slice (VSSA in the substrate, VDDA in the well) takes the sources by metal 1.  B3..B7 leave
# their tracks at the left and cross the other bit lines in metal 2 to their own; B0..B2 come
# straight from the edge column in metal 2.  MT7 (4 um) is drawn as two 2 um fingers.
set xjog [expr {$xB(3) + 1.4}]
set xTN0 [expr {$xjog + 0.8}]
set xTN1 [expr {$xTN0 + 10.4}]
set xTP0 [expr {$xTN1 + 2.1}]
set xTP1 [expr {$xTP0 + 6.9}]
for {set k 0} {$k < 8} {incr k} {
    set i [lindex $SLICEBITS $k]
    set ys [expr {$yTZ0 + $tzp*$k}]
    set TRACKY(TRIM$i) [expr {$ys + 4.0}]
    set TRACKY(T${i}B) [expr {$ys + 4.7}]
    set TRACKY(T${i}D) [expr {$ys + 5.4}]
    set TRACKY(B$i)    [expr {$ys + 6.5}]
    if {abs($TRACKY(B$i) - $YB($i)) > 0.001} { error "slice B$i: track height differs from section 2" }
    set ydev [expr {$ys + 0.75}]
    set x [expr {$xTN0 + 2.2}]
    foreach n [list MT$i IT${i}2_N IT${i}1_N] {
        set nf [expr {[prm_of $n w] > 2.0 ? 2 : 1}]
        set c [mos $n $nf 1 1]
        set sb [lindex [dict get $CELLTERMS($c) S] 1]
        place $n $c $x [expr {$ydev - $sb}]
        hookup $n n $ys VSSA $nf
        set x [expr {$x + 3.2}]
    }
    # drivers' PMOS (gates on top, sources down to the VDDA strip)
    set x [expr {$xTP0 + 2.2}]
    foreach n [list IT${i}2_P IT${i}1_P] {
        set c [mos $n 1 1]
        set sb [lindex [dict get $CELLTERMS($c) S] 1]
        place $n $c $x [expr {$ydev - $sb}]
        hookup $n n $ys VDDA
        set x [expr {$x + 3.2}]
    }
}
set yTZ1 [expr {$yTZ0 + 8*$tzp}]
ring p $xTN0 $yTZ0 $xTN1 $yTZ1
ring n $xTP0 $yTZ0 $xTP1 $yTZ1
P nwell [expr {$xTP0-0.5}] [expr {$yTZ0-0.5}] [expr {$xTP1+0.5}] [expr {$yTZ1+0.5}]
for {set k 1} {$k < 8} {incr k} {
    set ys [expr {$yTZ0 + $tzp*$k}]
    foreach {t a b} [list p $xTN0 $xTN1 n $xTP0 $xTP1] {
        tapstrip $t $a $b $ys
        ringm1 $a $ys $b $ys b
    }
}
# bit lines: B3..B7's slice tracks end left of the slices in a via down to metal 2, which runs to
# the bit line (m3) from the array; B0..B2's metal-2 tracks run from the edge column to that via.
# No jog or track may meet a row track of another bit (also m2).
for {set b 0} {$b < 8} {incr b} {
    set ty $TRACKY(B$b)
    lassign $TRX(B$b) a c; set TRX(B$b) [list $xjog $c]
    foreach key [array names TRK] {
        lassign [split $key ,] r b2
        set y2 [lindex $TRK($key) 1]
        if {$b2 != $b && ($b < 3 || $xB($b2) > $xB($b) - 0.5) && abs($y2 - $ty) < 0.7} {
            error "bit line B$b: its track at y $ty meets row $r's B$b2 track"
        }
    }
    V2 $xjog $ty
    if {$b < 3} {
        W m2 0.3 $EXT($b) $ty $xjog $ty
        continue
    }
    W m2 0.3 $xjog $ty $xB($b) $ty
    V2 $xB($b) $ty
    set BLY($b) [concat $BLY($b) $ty]
    W m3 0.4 $xB($b) [tcl::mathfunc::min {*}$BLY($b)] $xB($b) [tcl::mathfunc::max {*}$BLY($b)]
}
# shields between neighbouring bit lines (VSSA, metal 3, 0.35 um from each line), from the shield
# under row 1, which runs on under the edge column to here, up past the highest line's end: an off
# bit's line then sees ground beside it, not another bit's line
set ytopB 0
for {set b 3} {$b < 8} {incr b} { set ytopB [expr {max($ytopB, [tcl::mathfunc::max {*}$BLY($b)])}] }
set ys0 [expr {[tuy 0] + $tpy/2.0}]
P m3 $xSH1 [expr {$ys0-0.15}] [expr {$xB(4)+0.85}] [expr {$ys0+0.15}]
for {set b 4} {$b < 8} {incr b} {
    W m3 0.3 [expr {$xB($b)+0.7}] $ys0 [expr {$xB($b)+0.7}] [expr {$ytopB+0.5}]
}

# ================================================================================================
# 6. Supplies, the ring round the cell, labels
# ================================================================================================
# VDDA: the channel's VDDA track (the VDDA wells, the M0 array's ring, RB) and, for the drivers'
# well, a metal-3 line along the top of the cell, entered from the analog PMOS well B, which comes
# down the right edge in metal 2.
set ytop [expr {max($yRr1 + 1.5, [lindex [T CCA cap] 3] + 1.34 + 0.6, $fy0 + $fpy + 16.0)}]
lassign $WELL(B) a b
set x [freex VDDA [expr {$xRr1 + 0.8}] [expr {$b - 0.5}] $yPr1 $ytop]
V1 $x $yPr1; stub VDDA $x $yPr1 $ytop; V2 $x $ytop
set xt [expr {$xTP0 + 1.0}]
W m3 0.8 $x $ytop $xt $ytop
V2 $xt $ytop; W m2 0.8 $xt $yTZ1 $xt $ytop; V1 $xt $yTZ1
# VSSA: the ring round the cell (ptap, metal 1), tied to the substrate rings beside it and to
# the one metal-3 polygon of the MIM bottom plates (trim dummies, Cfix, CCA)
set ox0 1.5; set oy0 1.5
set ox1 [expr {$xTP1 + 2.0}]
set oy1 [expr {$ytop + 1.5}]
ring p $ox0 $oy0 $ox1 $oy1
foreach {yy} [list [expr {($yNr0+$yNr1)/2.0}] [expr {($yRr0+$yRr1)/2.0}]] {
    P m1 $ox0 [expr {$yy-0.3}] 3.6 [expr {$yy+0.3}]
}
# the switches' substrate ring down to the cell's ring (the drivers' well lies right of it)
foreach xx [list [expr {$xTN0 + 1.0}] [expr {$xTN1 - 1.0}]] {
    P m1 [expr {$xx-0.3}] $oy0 [expr {$xx+0.3}] $yTZ0
}
# trim dummies' top row to Cfix (under the VRAMP spine), bottom row down to the ring
foreach c {2 8 14} {
    P m3 [expr {[tux $c]-1.0}] [expr {[tuy 17]+2.0+$du}] [expr {[tux $c]+1.0}] [expr {$fy0-14.6}]
}
foreach c {0 4 8 12 16} {
    set x [tux $c]
    P m3 [expr {$x-1.0}] [expr {$oy0-0.2}] [expr {$x+1.0}] [expr {[tuy 0]-2.0-$du}]
    foreach dx {-0.5 0.5} { V2 [expr {$x+$dx}] $oy0; V1 [expr {$x+$dx}] $oy0 }
}

check_stubs
paint_tracks

# ---- labels: ports in the schematic's order, then the inner nets the benches probe ----------
set PORTS {VDDA VSSA EN PG VR VZ IB_AUX RST MODE8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VRAMP}
set k 1
foreach p $PORTS {
    if {$p eq "VSSA"} {
        label_on VSSA m1 [expr {$ox0 + 5.0}] [expr {$oy0 + 0.14}] $k
    } else {
        lassign $TRX($p) a b
        label_on $p m3 [expr {$a - 0.45}] $TRACKY($p) $k
    }
    incr k
}
foreach n {X XS VC Y G48 ATAIL F1 F2 D1} {
    lassign $TRX($n) a b
    label_on $n m3 [expr {$a - 0.45}] $TRACKY($n)
}
label_on XM m1 {*}$XMAT
for {set b 0} {$b < 8} {incr b} {
    if {$b < 3} { label_on B$b m3 [expr {$xjog - 0.45}] $TRACKY(B$b); continue }
    label_on B$b m3 $xB($b) [expr {[tcl::mathfunc::min {*}$BLY($b)] + 0.5}]
}

# ================================================================================================
# 7. Checks and output
# ================================================================================================
load shram_ramp
resumeall
select top cell
set bb [box values]
set cw [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}]
set ch [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}]
puts [format "shram_ramp: %.2f x %.2f um; %d MIM plates checked against the netlist" $cw $ch [array size MIMCHECKED]]
cd $LAYDIR
save shram_ramp
gds write shram_ramp.gds
cd $ROOT
puts "wrote $LAYDIR/shram_ramp.mag and shram_ramp.gds"

} msg]} {
    puts stderr "layout/shram_ramp.tcl: $msg"
    exit 1
}
exit 0
