drc off
snap internal

# coordinates in um, on the 5 nm grid
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {type x y} { rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc device {key type args} {
    global edit kind
    box 0 0 0 0
    magic::gencell sg13g2::$type gen_$key {*}$args topc 1 botc 0 viagate 0 doports 0
    set def [instance list celldef gen_$key]
    select cell gen_$key
    delete

    # contact columns and gate contact, read back from the generated cell
    load $def
    select top cell
    set whole [box values]
    select area [expr {$type eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
    lassign [select bbox] x1 y1 x2 y2
    box values {*}$whole
    select area pc
    lassign [select bbox] g1 h1 g2 h2
    load $edit

    set fingers [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    set kind($key) [list $def [expr {$x1 + 0.08}] [expr {$x2 - 0.08}] $fingers \
        [expr {($y1 + $y2) / 2}] [expr {($y2 - $y1) / 2 + 0.07}] [expr {($g1 + $g2) / 2}] [expr {($h1 + $h2) / 2}]]
}

# y is the diffusion edge on the source and drain side, which is the top edge for the orientations
# v and 180 (gates facing down) and the bottom edge otherwise
proc put {name key x y {orient 0}} {
    global kind term
    lassign $kind($key) def c1 c2 fingers yd half gx gy
    set fx [expr {$orient in {h 180} ? -1 : 1}]
    set fy [expr {$orient in {v 180} ? -1 : 1}]
    set oy [expr {$y - $fy * ($yd - $half)}]
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $oy] $orient
    for {set column 0} {$column <= $fingers} {incr column} {
        set term($name,$column) [expr {$x + $fx * ($c1 + $column * ($c2 - $c1) / $fingers)}]
    }
    set term($name,y) [expr {$oy + $fy * $yd}]
    set term($name,gx) [expr {$x + $fx * $gx}]
    set term($name,gy) [expr {$oy + $fy * $gy}]
    set term($name,up) $fy
}

proc column {name terminal} {
    global term
    return $term($name,[dict get {d 0 s 1} $terminal])
}

# metal1 on the columns of a narrow device, which alone would be under the minimum area
proc widen {name} {
    global term
    set up $term($name,up)
    set y $term($name,y)
    foreach index [array names term $name,\[0-9\]] {
        set x $term($index)
        rect m1 [expr {$x - 0.15}] [expr {$y + 0.05 * $up}] [expr {$x + 0.15}] [expr {$y - 0.3 * $up}]
    }
}

# wires

proc vwire {layer x y1 y2} { rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}] }

proc track {y args} {
    set x1 [expr {[tcl::mathfunc::min {*}$args] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$args] + 0.15}]
    if {$x2 - $x1 < 0.8} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - 0.4}]
        set x2 [expr {$middle + 0.4}]
    }
    rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc link {x args} {
    vwire m4 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args { cut via3 $x $y }
}

# source or drain column down (or up) to a track
proc sd {name terminal y} {
    global term
    set x [expr {[string is integer $terminal] ? $term($name,$terminal) : [column $name $terminal]}]
    vwire m2 $x $term($name,y) $y
    cut via2 $x $y
}

# source or drain column to a tie strip
proc tie {name terminal y} {
    global term
    set x [expr {[string is integer $terminal] ? $term($name,$terminal) : [column $name $terminal]}]
    vwire m2 $x $term($name,y) $y
    cut via1 $x $y
}

# the gate via sits 0.5 um off the contact, because the generator's own gate vias on short
# single-finger devices break the Metal2 spacing and area rules
proc gate {name {y ""}} {
    global term
    set x $term($name,gx)
    set y0 $term($name,gy)
    set y1 [expr {$y0 + 0.5 * $term($name,up)}]
    rect m1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y1 + 0.15 * $term($name,up)}]
    cut via1 $x $y1
    if {$y ne ""} {
        vwire m2 $x $y1 $y
        cut via2 $x $y
    }
}

# gate contact led aside in Metal1 to a via clear of the device's own drain and source lines
proc side {name x} {
    global term
    set gx $term($name,gx)
    set y $term($name,gy)
    rect m1 [expr {min($x, $gx) - 0.15}] [expr {$y - 0.1}] [expr {max($x, $gx) + 0.15}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y
}

# tie strip up to metal4
proc stack {x y} {
    cut via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via3 $x $y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# substrate and well tie strips
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc pin {name layer x y {port 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# one comparator, drawn as hi and placed again mirrored as lo
# every wire of outa, b and dhi_b mirrors one of outb, a and dhi about x=12, and where a pair
# cannot mirror, both members get the same length, crossings and shields, because the trip
# follows even a small difference in coupling to latd or the tail nodes

load cmp_half
set edit cmp_half

device pair sg13_lv_nmos w 4 l 1
device ref sg13_lv_nmos w 2 l 1
device reset_n sg13_lv_nmos w 0.5 l 0.13
device reset_p sg13_lv_pmos w 2 l 0.13
device latch_n sg13_lv_nmos w 3 l 0.4
device buffer_n sg13_lv_nmos w 0.5 l 0.13
device latch_p sg13_lv_pmos w 1 l 0.13
device output_reset_p sg13_lv_pmos w 0.5 l 0.13

# the generator takes w per finger, unlike the netlist
device tail_in sg13_lv_nmos w 5.25 l 0.7 nf 4 conn_gates 1
device tail_ref sg13_lv_nmos w 7.25 l 2 nf 2 conn_gates 1
device switch_in sg13_lv_nmos w 4 l 0.13
device switch_ref sg13_lv_nmos w 3 l 0.13

box 0 0 0 0
magic::gencell sg13g2::cap_cmim gen_cap w 8 l 8 doports 0
set capacitor [instance list celldef gen_cap]
select cell gen_cap
delete

# pair row, both pairs ABBA about x=12 with dummies at the ends and on the axis
# M1 and M2 are drawn as two w=4 pieces each and M3 and M4 as two w=2 pieces each, which LVS merges.
# each quarter mirrors about its own centre (x=7, x=17) with a and b exchanged, and every
# device has one piece with its drain to the left and one with its drain to the right
foreach {name key x orient} {
    dummy_l ref 2 0    m3_l ref 4 h    m1_l pair 6 0    m2_l pair 8 h    m4_l ref 10 0
    dummy_c ref 12 0
    m4_r ref 14 h      m2_r pair 16 0  m1_r pair 18 h   m3_r ref 20 0    dummy_r ref 22 0
} { put $name $key $x 25.6 $orient }

# reset switches of the coupled gates
put m21 reset_n 7.4 33.3
put m23 reset_p 10 33.3
put m24 reset_p 14 33.3 h
put m22 reset_n 16.6 33.3 h

# latch row, mirrored about x=12
put m18 buffer_n 8.5 21.82 v
put m8 latch_n 10.8 21.82 v
put m7 latch_n 13.2 21.82 180
put m20 buffer_n 15.5 21.82 180

# M13 and M14 sit under the sources of M8 and M7, so that a and b each run as one straight line,
# and M10 and M11 face their sources outward, so that the cross-coupled gate lines run between
# two vdda columns and not beside the other latch node's drains
put m17 latch_p 6.4 14.72 v
put m10 latch_p 8 14.72 180
put m9 output_reset_p 9.6 14.72 v
put m13 latch_p 11.445 14.72 v
put m14 latch_p 12.555 14.72 180
put m12 output_reset_p 14.4 14.72 180
put m11 latch_p 16 14.72 v
put m19 latch_p 17.6 14.72 180

# tail row
put m15 switch_in 5.5 9.25 v
put m5 tail_in 8.7 9.25 v
put m6 tail_ref 15.3 9.25 v
put m16 switch_ref 18.73 9.25 180

# C1 and C2
foreach x {2.0 12.8} {
    box [um $x] [um 39.1] [um $x] [um 39.1]
    getcell $capacitor child ll
}

# wells and ties
rect nwell 4.3 13.35 24 16.05
ntap 4.7 24 15.55
rect nwell 9.25 32.95 14.75 35.65
rect nsd 11.6 33.3 12.4 35.3
rect nsc 11.92 33.45 12.08 35.15
rect m1 11.85 33.35 12.15 35.25
ptap 2 24 9.8
ptap 0 24 22.4

# bottom channel, with lat kept 1.2 um from vtail to limit the kick of lat edges on vtail
gate m15 -0.4
gate m16 -0.4
track -0.4 5.5 18.73 24
gate m5 0.8
gate m6 0.8
track 0.8 8.7 15.3 24

# tail channel, with the tail drains on the shared inner columns as the model assumes
foreach column {0 2 4} { tie m5 $column 9.8 }
foreach column {0 2} { tie m6 $column 9.8 }
sd m15 s 10.35
foreach column {1 3} { sd m5 $column 10.35 }
track 10.35 [column m15 s] $term(m5,3)
sd m6 1 10.35
sd m16 s 10.35
track 10.35 $term(m6,1) [column m16 s]
sd m15 d 10.85
track 10.85 [column m15 d] 2
sd m16 d 9.8
track 9.8 1 [column m16 d]

# latd under the latch row, as far to the left as its feed runs to the right
foreach name {m9 m13 m14 m12} { gate $name 12.45 }
track 12.45 0 24

# latch channel, top to bottom: shield, outa, shield, outb, shield
# every drain line reaches both crossing tracks, so that outa and outb carry the same Metal2 and
# cross each other's track equally
foreach name {m17 m10 m9 m13 m14 m12 m11 m19} { tie $name s 15.55 }
foreach name {m18 m20} { tie $name s 22.4 }
foreach {name x} {m17 5.6 m10 7.2 m11 16.8 m19 18.4 m8 7.2 m7 16.8 m18 9.345 m20 14.655} { side $name $x }
foreach {x top y} {5.6 18.0 18.0 7.2 18.6 16.8 16.8 18.6 18.0 18.4 18.0 16.8} {
    vwire m2 $x 13.5 $top
    cut via2 $x $y
}
foreach {name top y} {m10 18.0 18.0 m9 21.1 18.0 m12 21.1 16.8 m11 18.0 16.8} {
    vwire m2 [column $name d] $term($name,y) $top
    cut via2 [column $name d] $y
}
foreach {name y} {m8 18.0 m7 16.8} {
    vwire m2 [column $name d] $term($name,y) 16.8
    cut via2 [column $name d] $y
}
track 18.0 5.6 16.8
track 16.8 7.2 18.4
foreach y {18.9 17.4 15.9} { track $y 5 19 }
foreach x {5 19} {
    vwire m2 $x 15.55 18.9
    cut via1 $x 15.55
    foreach y {18.9 17.4 15.9} { cut via2 $x $y }
}

# dhi and dhi_b up the outer edges, clear of the latch nodes' gate lines
foreach name {m18 m20} { sd $name d 19.5 }
foreach {name x} {m17 4.4 m19 19.6} {
    cut via2 [column $name d] $term($name,y)
    track $term($name,y) [column $name d] $x
    vwire m2 $x $term($name,y) 19.5
    cut via2 $x $term($name,y)
    cut via2 $x 19.5
}
track 19.5 4.4 [column m18 d]
track 19.5 [column m20 d] 19.6

# a and b, each one line from its trunk through the source of M8 or M7 to the drain of M13 or M14
foreach {x y} {11.19 24.4 12.81 23.4} {
    vwire m2 $x 24.4 14.22
    cut via2 $x $y
}

# pair channel, top to bottom: sref, shield, a, b, shield
# the a columns run on to the b trunk, so that every column of a and b has the same line and
# crossings
foreach name {dummy_l dummy_c dummy_r} {
    foreach terminal {d s} { sd $name $terminal 24.95 }
}
foreach x {0.3 23.7} {
    vwire m2 $x 24.95 21.85
    foreach y {24.95 22.85} { cut via2 $x $y }
    rect m1 [expr {$x - 0.15}] 21.7 [expr {$x + 0.15}] 22.4
    cut via1 $x 21.85
}
foreach y {24.95 22.85} { track $y 0.3 23.7 }
foreach {name y} {m3_l 24.4 m1_l 24.4 m2_l 23.4 m4_l 23.4 m4_r 23.4 m2_r 23.4 m1_r 24.4 m3_r 24.4} {
    vwire m2 [column $name d] $term($name,y) 23.4
    cut via2 [column $name d] $y
}
track 24.4 [column m3_l d] [column m3_r d]
# b's trunk runs 0.18 um past a's at each end, because the substrate tie below it takes part of
# its field, and without the stub signoff's extraction gave b 0.08 fF less than a
track 23.4 [expr {[column m3_l d] - 0.18}] [expr {[column m3_r d] + 0.18}]
foreach name {m3_l m4_l m4_r m3_r} { sd $name s 25.4 }
track 25.4 1 [column m3_r s]

# sin over the pair row, where only the w=4 pieces reach, clear of sref
foreach name {m1_l m2_l m2_r m1_r} { cut via2 [column $name s] 28 }
track 28 2 21

# dummy gates strapped to both of their columns
foreach name {dummy_l dummy_c dummy_r} {
    set y $term($name,gy)
    set d [column $name d]
    set s [column $name s]
    rect m1 [expr {$d - 0.15}] [expr {$y - 0.08}] [expr {$s + 0.15}] [expr {$y + 0.12}]
    foreach x [list $d $s] { rect m1 [expr {$x - 0.15}] $term($name,y) [expr {$x + 0.15}] [expr {$y + 0.12}] }
}

# reference gates over the pair row, rising to the centre's tracks past the input gates
# the refp gate lines run on to the refn track, so that a and b sit beside equal lengths of both
foreach name {m4_l m4_r} {
    gate $name 28.8
    vwire m2 $term($name,gx) 28.8 29.3
}
track 28.8 10 22.5
link 22.5 28.8 30.8
track 30.8 22.5 24
foreach name {m3_l m3_r} { gate $name 29.3 }
track 29.3 4 23
link 23 29.3 31.3
track 31.3 23 24

# input gates 1 um apart, with no other track beside either
foreach name {m2_l m2_r} { gate $name 30.8 }
foreach name {m24 m22} { sd $name d 30.8 }
track 30.8 8 17.4
foreach name {m1_l m1_r} { gate $name 31.8 }
foreach name {m21 m23} { sd $name d 31.8 }
track 31.8 6 18
foreach name {m21 m23 m24 m22} { sd $name s 32.8 }
track 32.8 [column m21 s] 24

# reset gates
foreach name {m23 m24} { gate $name 36.5 }
track 36.5 10 24
foreach name {m21 m22} { gate $name 38.3 }
track 38.3 2.6 24

# C1 and C2 top plates down to gp and gn through a metal5 island
foreach {x y} {6.6 31.8 17.4 30.8} {
    rect m6 [expr {$x - 0.82}] 36.97 [expr {$x + 0.82}] 40.5
    rect m5 [expr {$x - 0.31}] 36.95 [expr {$x + 0.31}] 38.52
    rect via5 [expr {$x - 0.31}] 37.9 [expr {$x + 0.31}] 38.52
    cut via4 $x 37.15
    link $x $y
    vwire m4 $x $y 37.15
}

# bottom plates
rect m5 6 48.3 7.2 49.4
rect m5 6 48.8 24 49.4
rect m5 22 42.7 24 44.7

# sin and sref down the outer edge, clear of the latch, of a and b and of the centre's latm
link 2 28 10.85
link 1 25.4 9.8

# vdda from the latch well tie to the reset well tie
# the latch well tie carries the sources of M13 and M14 on either side of the axis, so the
# stack starts at Metal2 bridged to both
rect m2 11.6 15.3 12.4 15.8
cut via2 12 15.55
rect m3 11.85 15.3 12.15 15.8
cut via3 12 15.55
rect m4 11.85 15.3 12.15 15.8
stack 12 34.3
vwire m4 12 15.55 34.3

# whole macro

load cmp_pair
set edit cmp_pair

box 0 0 0 0
getcell cmp_half child 0 0 parent 0 0
box 0 0 0 0
getcell cmp_half child 0 0 parent [um 60] 0 h

device lat_slow sg13_lv_nmos w 0.3 l 2
device inverter_n sg13_lv_nmos w 1 l 0.13
device driver_n sg13_lv_nmos w 0.5 l 0.13
device inverter_p sg13_lv_pmos w 1 l 0.13
device p1_slow sg13_lv_pmos w 0.3 l 3

# centre column from x=24 to 36, with M34 drawn as two w=1 pieces
put m31 lat_slow 25.8 9.25 v
put m33 inverter_n 28.4 9.25 v
put m35 inverter_n 30.4 9.25 v
put m37 driver_n 32.4 9.25 v
put m32 inverter_p 25 14.72 v
put m34_a inverter_p 26.4 14.72 v
put m34_b inverter_p 27.6 14.72 180
put m36 p1_slow 30.8 14.72 v
put m38 inverter_p 34.8 14.72 180
widen m31
widen m36

# shared lines across the centre
rect nwell 24 13.35 36 16.05
ntap 24 36 15.55
ptap 24 36 9.8
ptap 24 36 22.4
track -0.4 24 36
track 0.8 24 36
track 12.45 24 36
track 32.8 24 36
track 36.5 24 36
track 38.3 24 36
rect m5 24 48.8 36 49.4
rect m5 24 42.7 36 44.7

# crossed reference gates, refn on M3 of hi and on M4 of lo
track 30.8 24 25
link 25 30.8 32.8
track 31.3 24 30
track 30.8 30 36
link 30 30.8 31.3
track 31.3 35 36
link 35 31.3 32.8

# buffer gates below the centre nmos
gate m31 -0.4
gate m33 6.0
track 6.0 28.4 28.9
gate m35 6.0
track 6.0 30.4 29.9
gate m37 6.0
track 6.0 32.4 32.9

# centre tail channel
foreach name {m31 m33 m35 m37} { tie $name s 9.8 }
sd m31 d 10.35
gate m34_a 10.35
gate m34_b 10.35
track 10.35 24.3 [column m31 d] 27.6 28.9
link 28.9 6.0 10.35
sd m33 d 12.45
sd m35 d 10.85
gate m38 10.85
track 10.85 [column m35 d] 34.8 32.9
sd m37 d 11.45
track 11.45 [column m37 d] 35.9
gate m36 11.45
track 11.45 29.9 30.8
link 29.9 6.0 11.45
gate m32 11.45
track 11.45 25 25.5
link 25.5 -0.4 11.45

# centre latch channel
foreach name {m32 m34_a m34_b m36 m38} { tie $name s 15.55 }
sd m32 d 16.15
track 16.15 24.3 [column m32 d]
link 24.3 10.35 16.15
sd m38 d 16.15
track 16.15 [column m38 d] 35.9
foreach name {m34_a m34_b} { sd $name d 16.65 }
track 16.65 [column m34_a d] [column m34_b d] 26.9
link 26.9 12.45 16.65
sd m36 d 17.15
track 17.15 [column m36 d] 32.9
link 32.9 6.0 10.85 17.15 36.5
link 35.9 11.45 16.15 38.3

# vss between the two substrate tie strips
stack 31.5 9.8
stack 31.5 22.4
vwire m4 31.5 9.8 22.4

# pins
pin vdda m1 30 15.55 1
pin vss m1 30 9.8 1
pin inp m5 30 49.1 1
pin inn m5 30 43.7 1
pin refp m3 30 32.8 1
pin refn m3 27 31.3 1
pin lat m3 30 -0.4 1
pin vtail m3 30 0.8 1
pin p1 m3 30.35 11.45 1
rect m3 29.5 45.5 30.5 46.5
pin p1b m3 30 46 1
pin dhi m3 6 19.5 1
pin dlo m3 54 19.5 1

# internal nets for the benches and the extracted netlist
foreach {name x y} {
    dhi_b 18 19.5      dlo_b 42 19.5
    tin_hi 8 10.35     tin_lo 52 10.35
    tref_hi 17 10.35   tref_lo 43 10.35
    outa_hi 12 18      outa_lo 48 18
    outb_hi 12 16.8    outb_lo 48 16.8
    a_hi 6 24.4        a_lo 54 24.4
    b_hi 6 23.4        b_lo 54 23.4
    sin_hi 5 28        sin_lo 55 28
    sref_hi 6 25.4     sref_lo 54 25.4
    gp_hi 8.5 31.8     gp_lo 51.5 31.8
    gn_hi 12 30.8      gn_lo 48 30.8
    latd 30 12.45      latm 26 10.35
    p1d 30 38.3        p1db 30 36.5
} { pin $name m3 $x $y }

select top cell
gds write cmp_pair.gds
quit -noprompt
