# benga_ota layout: one transconductor with its adaptive bias and common-mode loop,
# drawn as one half and its mirror about the vertical axis x = 0.
#
# `make layout` runs this in batch in build/layout. The sizes are in the device
# table below; the rows say which devices share a ring and in which order; every
# position, ring, track and trunk follows from those two tables.

set top benga_ota
drc off
crashbackups stop
cellname rename (UNNAMED) $top
load $top
units internal

# ---------------------------------------------------------------------------
# DEVICE TABLE, as in the schematics of benga_ota, benga_adabias (pb is ibias,
# fa/fb are ga/gb, tp/tn are s1/s2, sp/sn are d1/d2) and benga_cmfb.
#   MOS: name P|N  W (total, um)  L  NF (fingers)   -     {drain gate source body}  partner
#   rppd: name R   W  L  B (bends)   SEG (straight segments drawn)  {end end body}   partner
# The partner is the device that the mirror puts where this one is; "-" for a
# device shared by both halves. A MOS is drawn in NF parts of one finger, or in
# two halves of one finger when NF is 1 and W is 7 um or more (narrower fingers
# would move Gm and its flat range through the narrow-width effect: halving every
# one-finger device of 2 um or more took gm_linear at ss_cold from 330 to 269
# mVpp); an rppd in SEG/2 parts of two segments joined at the bottom.

set devices {
    MPB  P 5.6   5.6  1  - {ibias ibias vdd vdd}  -
    MPD  P 1     0.13 1  - {ibias on vdd vdd}     -
    MPN  P 7     5.6  1  - {nb ibias vdd vdd}     -
    MNB  N 3.75  4    1  - {nb nb rnb vss}        -
    RNB  R 0.625 25   7  8 {rnb vss vss}          -
    MNP  N 3.75  4    1  - {pl nb rnp vss}        -
    RNP  R 0.625 25   7  8 {rnp vss vss}          -
    MPL  P 6.2   5.6  1  - {pl pl rpl vdd}        -
    RPL  R 0.625 25  23 24 {vdd rpl vss}          -
    MNQ  N 3.75  4    1  - {pcas nb rnq vss}      -
    RNQ  R 0.625 25   7  8 {rnq vss vss}          -
    MPQ  P 0.625 10   1  - {pcas pcas rpq vdd}    -
    RPQ  R 0.625 25   7  8 {vdd rpq vss}          -
    MPC  P 7     5.6  1  - {ncas ibias vdd vdd}   -
    MNC  N 1.25  1    1  - {ncas ncas rnc vss}    -
    RNC  R 0.625 23.75 19 20 {rnc vss vss}        -
    MCA  P 0.25  10   1  - {ncas ga vdd vdd}     MCB
    MCB  P 0.25  10   1  - {ncas gb vdd vdd}     MCA
    ML1  P 25    5.6  4  - {l1 pl rl1 vdd}        ML2
    ML2  P 25    5.6  4  - {l2 pl rl2 vdd}        ML1
    RL1  R 1.25  25  11 12 {vdd rl1 vss}          RL2
    RL2  R 1.25  25  11 12 {vdd rl2 vss}          RL1
    MQ1  P 20    1    4  - {outn pcas l1 vdd}     MQ2
    MQ2  P 20    1    4  - {outp pcas l2 vdd}     MQ1
    MK1  N 40    1    8  - {outn ncas d1 vss}     MK2
    MK2  N 40    1    8  - {outp ncas d2 vss}     MK1
    MS1  N 15    4    4  - {d1 nb rs1 vss}        MS2
    MS2  N 15    4    4  - {d2 nb rs2 vss}        MS1
    RS1  R 2.52  25   7  8 {rs1 vss vss}          RS2
    RS2  R 2.52  25   7  8 {rs2 vss vss}          RS1
    MF1  N 1.875 2    1  - {d1 cx rf1 vss}        MF2
    MF2  N 1.875 2    1  - {d2 cx rf2 vss}        MF1
    MFS1 N 6     2    1  - {d1 cxs rfs1 vss}      MFS2
    MFS2 N 6     2    1  - {d2 cxs rfs2 vss}      MFS1
    RFS1 R 1.0   25   7  8 {rfs1 vss vss}         RFS2
    RFS2 R 1.0   25   7  8 {rfs2 vss vss}         RFS1
    RLAG R 0.625 25  15 16 {cx cxs vss}           -
    MCL  N 102   17   4  - {vss cxs vss vss}      -
    RF1  R 0.625 25  15 16 {rf1 vss vss}          RF2
    RF2  R 0.625 25  15 16 {rf2 vss vss}          RF1
    MT1  P 14    5.6  2  - {s1 ibias vdd vdd}     MT2
    MT2  P 14    5.6  2  - {s2 ibias vdd vdd}     MT1
    M1   P 28    1.4  4  - {d1 inp s1 s1}         M2
    M2   P 28    1.4  4  - {d2 inn s2 s2}         M1
    RD1  R 0.625 29.4 3  4 {s1 sm vss}            RD2
    RD2  R 0.625 29.4 3  4 {sm s2 vss}            RD1
    MPU1 P 1     1    1  - {outp on vdd vdd}      MPU2
    MPU2 P 1     1    1  - {outn on vdd vdd}      MPU1
    M10A P 5     4    1  - {xa ga vdd vdd}        M10B
    M10B P 5     4    1  - {xb gb vdd vdd}        M10A
    M8A  P 5     1    1  - {ka inp xa xa}         M8B
    M8B  P 5     1    1  - {kb inn xb xb}         M8A
    MP7  P 7     5.6  1  - {n7 ibias vdd vdd}     -
    MN7  N 1.875 4    1  - {n7 n7 vss vss}        -
    M7A  N 3.45  4    1  - {ka n7 vss vss}        M7B
    M7B  N 3.45  4    1  - {kb n7 vss vss}        M7A
    MHA  P 7     5.6  1  - {ga ibias vdd vdd}     MHB
    MHB  P 7     5.6  1  - {gb ibias vdd vdd}     MHA
    MDA  P 3     1    1  - {ka ka ga ga}          MDB
    MDB  P 3     1    1  - {kb kb gb gb}          MDA
    R9A  R 0.625 150  0  6 {xa ya vss}            R9B
    R9B  R 0.625 150  0  6 {xb yb vss}            R9A
    M9A  P 1.25  2    1  - {net1 inn ya ya}       M9B
    M9B  P 1.25  2    1  - {net2 inp yb yb}       M9A
    M11A P 5     8    1  - {s1 ga vdd vdd}        M11D
    M11B P 5     8    1  - {s1 gb vdd vdd}        M11C
    M11C P 5     8    1  - {s2 ga vdd vdd}        M11B
    M11D P 5     8    1  - {s2 gb vdd vdd}        M11A
    M12A P 5     8    1  - {nd ga vdd vdd}        M12B
    M12B P 5     8    1  - {nd gb vdd vdd}        M12A
    M14A N 30    8    1  - {d1 nd rsa vss}        M14B
    M14B N 30    8    1  - {d2 nd rsb vss}        M14A
    M13  N 30    8    1  - {nd nd rd vss}         -
    R14A R 2.5   24   7  8 {rsa vss vss}          R14B
    R14B R 2.5   24   7  8 {rsb vss vss}          R14A
    R13  R 2.5   24   7  8 {rd vss vss}           -
    MS9A N 1     0.13 1  - {net1 on vss vss}      MS9B
    MS9B N 1     0.13 1  - {net2 on vss vss}      MS9A
    MG1  P 1     0.13 1  - {ga on vdd vdd}        MG2
    MG2  P 1     0.13 1  - {gb on vdd vdd}        MG1
    CT1A P 3.5   5.6  1  - {c1a ibias vdd vdd}    CT2A
    CT1B P 3.5   5.6  1  - {c1b ibias vdd vdd}    CT2B
    CT2A P 3.5   5.6  1  - {c2a ibias vdd vdd}    CT1A
    CT2B P 3.5   5.6  1  - {c2b ibias vdd vdd}    CT1B
    RC1  R 0.625 25  31 32 {c1a c1b vss}          RC2
    RC2  R 0.625 25  31 32 {c2a c2b vss}          RC1
    MC1  P 5     1    1  - {cy senp c1a c1a}      MC3
    MC2  P 5     1    1  - {cx vcm c1b c1b}       MC4
    MC3  P 5     1    1  - {cy senn c2a c2a}      MC1
    MC4  P 5     1    1  - {cx vcm c2b c2b}       MC2
    MDY  N 3.75  2    1  - {cy cy ry vss}         -
    MDX  N 3.75  2    1  - {cx cx rx vss}         -
    RDY  R 0.625 25   7  8 {ry vss vss}           -
    RDX  R 0.625 25   7  8 {rx vss vss}           -
}

# The nets of the two halves, each with its mirror image.
set pairs {
    inp inn  outn outp  senp senn  d1 d2  s1 s2  l1 l2  rl1 rl2  rs1 rs2  rf1 rf2
    xa xb  ka kb  ga gb  ya yb  net1 net2  rsa rsb  c1a c2a  c1b c2b  rfs1 rfs2
}

# ---------------------------------------------------------------------------
# ROWS, bottom to top. Each row is centred on the axis and holds, from its
# outer end to the axis, elements of the left half; the mirror gives the right.
#   pair A B        A and its partner B alternate (A B A B ...), one part each
#   single X        a shared device: half its parts each side, an odd one on the axis
#   wells A B       as pair, but each part in a well and ring of its own body
#   wells A B half  the first half of the parts (the second with "wells B A half")
# A row of pairs and singles has one ring (vdd for PMOS, vss for NMOS and rppd)
# and a dummy at each end; its wells go beyond that ring. Its Metal4 tracks run
# over its devices, bottom to top: "lower", then "centre", then the lower ones
# mirrored (each net swapped for its partner, in reverse order), or "tracks"
# taken as written. A net of a pair runs in the left half of its track and its
# partner in the right half; "vss*" is a shield that ties only to rings and
# trunks and runs as far as the tracks beside it; "RS1~" are the links between
# the parts of RS1 within a half, and "RS1^" the one that crosses the axis.
# Options: dummyl (L of the end dummies, um), shift (the tracks moved up by
# this many half pitches).

set rows {
    {R {pair RS1 RS2} {pair RFS1 RFS2} {pair R9A R9B} {pair RD1 RD2}} {
        lower {{vss} {RS1~} {RFS1~} {R9A~} {RD1~} {rs1} {rfs1} {xa} {ya} {s1}}
        centre {{vss*} {RS1^} {RS2^} {vss*} {RFS1^} {RFS2^} {vss*} {R9A^} {R9B^} {vss*} {RD1^} {RD2^} {vss*} {sm}}
    }
    {R {pair RC1 RC2} {single RLAG}} {
        lower {{vss} {RC1~} {c1a} {c1b}}
        centre {{vss*} {RC1^} {RC2^} {vss*} {RLAG~} {cx} {cxs}}
    }
    {R {pair RL1 RL2} {pair RF1 RF2}} {
        lower {{vss} {RL1~} {RF1~} {vdd} {rl1} {rf1}}
        centre {{vss*} {RL1^} {RL2^} {vss*} {RF1^} {RF2^} {vss*}}
    }
    {R {pair R14A R14B} {single R13}} {
        lower {{vss} {R14A~} {rsa} {rd}}
        centre {{vss*} {R14A^} {R14B^} {vss*} {R13~}}
    }
    {R {single RNB} {single RNP} {single RNQ} {single RPQ} {single RPL} {single RNC} {single RDY} {single RDX}} {
        tracks {{vss} {RNB~} {RNP~} {RNQ~} {RPQ~} {RPL~} {RNC~} {RDY~} {RDX~} {vdd} {rnb} {rnp} {rnq} {rpq} {rpl} {rnc} {ry} {rx} {vss}}
    }
    {N {pair M14A M14B} {single M13}} {
        dummyl 1
        lower {{vss} {d1} {rsa} {nd}}
        centre {{rd}}
    }
    {N {pair MS1 MS2} {pair MF1 MF2} {pair MFS1 MFS2}} {
        lower {{vss} {rs1} {d1} {rf1} {rfs1} {nb}}
        centre {{cx} {cxs}}
    }
    {N {pair MK1 MK2} {pair M7A M7B} {single MN7} {wells M1 M2 half} {wells M8A M8B} {wells M9A M9B}} {
        lower {{vss} {outn} {d1} {ka} {ncas} {s1} {inp} {xa} {ya}}
        centre {{n7} {net1 net2}}
    }
    {N {pair MS9A MS9B} {single MNB} {single MNP} {single MNQ} {single MNC} {single MDY} {single MDX}
        {wells M2 M1 half} {wells MDA MDB} {wells MC2 MC4} {wells MC1 MC3}} {
        dummyl 1
        tracks {{vss} {s1} {d1} {inp} {ka} {ga} {c1a} {c1b} {senp} {vss*} {net1 net2}
            {nb} {rnb} {pl} {rnp} {pcas} {rnq} {ncas} {rnc} {ry} {rx} {vss*} {on} {vss*}
            {cy} {cx} {vss*} {vcm} {vss*} {senn} {c2b} {c2a} {gb} {kb} {inn} {d2} {s2}}
    }
    {N {single MCL}} {
        dummyl 1
        tracks {{vss} {cxs} {vss}}
    }
    {P {single MPC} {single MP7} {pair MCA MCB} {pair M12A M12B} {pair M10A M10B} {single MPL} {single MPQ}} {
        dummyl 1
        lower {{vdd} {xa} {ga} {vss*}}
        centre {{nd} {ncas} {vss*} {ibias} {vss*} {n7} {pl} {rpl} {pcas} {rpq}}
    }
    {P {pair MHA MHB} {pair CT1A CT2A} {pair CT1B CT2B} {single MPB} {single MPN}} {
        lower {{vdd} {ga} {c1a} {c1b} {vss*}}
        centre {{nb} {vss*} {ibias}}
    }
    {P {pair ML1 ML2} {pair MT1 MT2}} {
        lower {{vdd} {l1} {rl1} {s1} {vss*}}
        centre {{ibias} {vss*} {pl}}
    }
    {P {pair MQ1 MQ2} {pair MPU2 MPU1} {pair M11A M11D} {pair M11B M11C} {pair MG1 MG2} {single MPD}} {
        tracks {{vdd} {outn} {l1} {s1} {vss*} {ga} {gb} {vss*} {ibias} {vss*} {pcas} {vss*} {on} {vss*} {s2} {l2} {outp} {vdd*}}
    }
}

# Vertical trunks on Metal5 over the rows, from the axis outwards: the first on
# the axis, each other one in the left half with its mirror in the right. A net
# of a pair with pins in both halves is listed under both names. Ports
# run up to the top edge, so that edge reads, left to right,
# inp outn senp ... vdd vss vcm vss ibias vss on vss ibias ... senn outp inn.
set trunks {
    on vss ibias vss vcm vss vdd
    nb pl pcas ncas cx cxs cy nd n7 sm rd rnb rnp rnq rpq rpl rnc ry rx
    ga gb ka xa ya yb net1 c1a c1b c2b rs1 rs2 rsa rsb rf1 rfs1 rl1 rl2 l1 l2 s1 s2 d1 d2
    senp outn outp inp inn
}
set ports {vdd vss inp inn outp outn senp senn vcm ibias on}

# ---------------------------------------------------------------------------
# RULES AND HELPERS. Coordinates are Magic internal units (5 nm).


set TRACK 84           ;# Metal4 track pitch, 0.42 um (tracks 0.2 um wide, 0.21 um apart)
set TRUNK 160          ;# Metal5 trunk pitch, 0.8 um (trunks 0.3 um wide)
set GAP_MOS 84         ;# diffusion to diffusion between parts in one ring
set GAP_RING_MOS 60    ;# device to ring
set GAP_RING_RES 90    ;# rppd to ring (the kit's generator keeps 0.41 um)
set RING 60            ;# ring width, 0.3 um
set WELL 62            ;# NWell beyond an ntap ring
set GAP_WELLS 380      ;# NWell to NWell of another net, 1.9 um (NW.b1 is 1.8)

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

set swap {}
set half1 {}
foreach {a b} $pairs {dict set swap $a $b; dict set swap $b $a; lappend half1 $a}
proc mirror_net {n} {
    global swap
    if {[dict exists $swap $n]} {return [dict get $swap $n]}
    return $n
}

foreach {name kind w l n seg nets partner} $devices {
    set dev($name) [list $kind $w $l $n $seg $nets [expr {$partner eq "-" ? $name : $partner}]]
}

# Parts that the drawing splits a device into, and the finger width of each.
proc parts {name} {
    global dev
    lassign $dev($name) kind w l n seg
    if {$kind eq "R"} {
        if {$seg % 2} {error "$name: SEG must be even"}
        return [expr {$seg/2}]
    }
    if {$n >= 2} {return $n}
    if {$w >= 7.0} {return 2}
    return 1
}
proc finger_w {name} {
    global dev
    lassign $dev($name) kind w l n
    return [expr {round($w/double([parts $name] > $n ? [parts $name] : $n)*200)/200.0}]
}

# Length of one of NSEG straight segments that together equal the kit's rppd of
# width W, segment length L and B bends (leff = (b+1) l + (2 weff/kappa + ps) b,
# plus 35 ohm um at each of its two heads). Magic reports the width rounded to
# 10 nm, which the length follows, so the extracted resistor is the schematic's.
proc seglen {w l b nseg} {
    set rsh 260.0; set kappa 1.85; set ps 0.18; set rz 35.0
    set weff [expr {$w + 0.006}]
    set leff [expr {($b + 1)*$l + (2.0/$kappa*$weff + $ps)*$b}]
    set r [expr {$rsh*$leff/$weff + 2*$rz/$w}]
    set wx [expr {round($w*100)/100.0}]
    set ls [expr {($r/$nseg - 2*$rz/$wx)*($wx + 0.006)/$rsh}]
    return [expr {round($ls*200)/200.0}]
}

# A generator cell, made once for each set of parameters, with what the
# wiring needs of it read back from its saved file: the box of its shapes (wells
# left out), the x of its source/drain strips and their via range, the x of its
# gates and the heights of their top and bottom contacts, or its rppd heads.
proc makecell {type params} {
    global cellcache top
    set key "$type $params"
    if {[info exists cellcache($key)]} {return $cellcache($key)}
    set g [magic::gencell_makecell sg13g2::$type {*}$params]
    load $g; save $g; load $top
    set f [open $g.mag r]; set txt [read $f]; close $f
    set layer ""; set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set labels {}; set v1 {}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer in {nwell pwell checkpaint}} continue
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
            if {$layer eq "via1"} {lappend v1 [list $a $b $c $d]}
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> a b c d name]} {
            dict set labels $name [list [expr {($a+$c)/2}] [expr {($b+$d)/2}]]
        }
    }
    set info [dict create name $g bbox [list $x1 $y1 $x2 $y2] labels $labels]
    if {$type ne "rppd"} {
        set nf [dict get $params nf]
        if {$nf == 1} {
            set strips [list [lindex [dict get $labels D] 0] [lindex [dict get $labels S] 0]]
            set gates [list [dict get $labels G]]
        } else {
            set x0 [lindex [dict get $labels D0] 0]
            set pitch [expr {[lindex [dict get $labels S1] 0] - $x0}]
            set strips {}; set gates {}
            for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x0 + $k*$pitch}]}
            for {set k 0} {$k < $nf} {incr k} {lappend gates [dict get $labels G$k]}
        }
        dict set info strips $strips
        # Via2 centres on a strip stay 0.125 um inside its Via1
        set vhi 0
        set sx [lindex $strips 0]
        foreach v $v1 {
            lassign $v a b c d
            if {$a <= $sx && $c >= $sx} {set vhi [expr {max($vhi, $d)}]}
        }
        dict set info sdy [expr {$vhi - 25}]
        dict set info gates $gates
        dict set info l [dict get $params l]
        dict set info w [dict get $params w]
    }
    set cellcache($key) $info
    return $info
}

# ---------------------------------------------------------------------------
# PLACEMENT

# The items of a row's left half, outer end first; each item is a list of
# devices that sit side by side (in one well for "wells").
proc expand {elements} {
    global dev
    set items {}; set centre {}
    foreach e $elements {
        lassign $e what a b opt
        switch $what {
            pair - wells {
                set n [parts [lindex $a 0]]
                if {$opt eq "half"} {set n [expr {$n/2}]}
                set w [expr {$what eq "wells"}]
                for {set k 0} {$k < $n} {incr k} {lappend items [list $w [expr {$k % 2 ? $b : $a}]]}
            }
            single {
                set n [parts $a]
                for {set k 0} {$k < $n/2} {incr k} {lappend items [list 0 [list $a]]}
                if {$n % 2} {lappend centre $a}
            }
            default {error "unknown element $e"}
        }
    }
    return [list $items $centre]
}

# The cell of one part of a device: MOS of one finger width, or an rppd part.
proc partcell {name {dummy 0} {dl ""}} {
    global dev
    lassign $dev($name) kind w l n seg
    if {$kind eq "R"} {
        set ls [seglen $w $l $n $seg]
        return [makecell rppd [list w $w l $ls nx [expr {$dummy ? 1 : 2}] bar 0 guard 0]]
    }
    set p [parts $name]
    set nf [expr {$n >= $p ? $n/$p : 1}]
    if {$dummy} {set nf 1}
    if {$dl ne ""} {set l $dl}
    set type [expr {$kind eq "P" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    return [makecell $type [list w [finger_w $name] l $l nf $nf guard 0]]
}

set parts_drawn {}    ;# {row device cellinfo xc mirrored dummy}
set rings {}          ;# {row kind bulk x1 y1 x2 y2} inner edges, relative to the row centre

# Room beside a part whose strips need Metal1 and Metal2 flags (below).
proc pad {name} {
    global dev
    if {[lindex $dev($name) 0] ne "R" && [finger_w $name] < 0.5} {return 80}
    return 0
}

proc cellw {info} {lassign [dict get $info bbox] x1 y1 x2 y2; return [expr {$x2 - $x1}]}
proc cellh {info} {lassign [dict get $info bbox] x1 y1 x2 y2; return [expr {max(-$y1, $y2)}]}

# Place the parts of row R in x; return {halfheight of rings}.
proc place_row {r kind elements opts} {
    global parts_drawn rings GAP_MOS GAP_RING_MOS GAP_RING_RES RING WELL GAP_WELLS dev
    lassign [expand $elements] all centre
    # the common ring's items round the axis, own-body wells outside it
    set items {}; set wellitems {}
    foreach it $all {
        lassign $it w devs
        if {$w} {lappend wellitems $devs} else {lappend items $devs}
    }
    set gap $GAP_MOS
    if {$kind eq "R"} {
        # the generator's own space between segments, the widest of the row's
        set gap 0
        foreach item $items {
            set info [partcell [lindex $item 0]]
            set lb [dict get $info labels]
            set pitch [expr {[lindex [dict get $lb R1_1] 0] - [lindex [dict get $lb R1_0] 0]}]
            lassign [dict get $info bbox] x1 y1 x2 y2
            set gap [expr {max($gap, 2*$pitch - ($x2 - $x1))}]
        }
    }
    set ringgap [expr {$kind eq "R" ? $GAP_RING_RES : $GAP_RING_MOS}]
    set dl [expr {[dict exists $opts dummyl] ? [dict get $opts dummyl] : ""}]
    set hh 0
    set placed {}
    set xr [expr {-$GAP_WELLS/2 - $WELL - $RING - $ringgap}]
    if {[llength $items] || [llength $centre]} {
        # centre block, left to right
        set cw 0
        set cinfo {}
        foreach c $centre {
            set info [partcell $c]
            lappend cinfo $c $info
            set cw [expr {$cw + [cellw $info] + $gap}]
        }
        set x [expr {$cw > 0 ? -($cw - $gap)/2 : 0}]
        foreach {c info} $cinfo {
            set w [cellw $info]
            lappend parts_drawn [list $r $c $info [expr {$x + $w/2}] 0 0]
            set hh [expr {max($hh, [cellh $info])}]
            set x [expr {$x + $w + $gap}]
        }
        # left half from the axis outwards
        set xr [expr {$cw > 0 ? -($cw - $gap)/2 - $gap : -$gap/2}]
        foreach item [lreverse $items] {
            foreach d [lreverse $item] {
                set info [partcell $d]
                set w [expr {[cellw $info] + 2*[pad $d]}]
                lappend placed [list $d $info [expr {$xr - $w/2}] 0]
                set hh [expr {max($hh, [cellh $info])}]
                set xr [expr {$xr - $w - $gap}]
            }
        }
        # end dummies, of the outermost part's size
        set d [lindex $items 0 0]
        set info [partcell $d 1 $dl]
        set w [cellw $info]
        lappend placed [list $d $info [expr {$xr - $w/2}] 1]
        set hh [expr {max($hh, [cellh $info])}]
        set xr [expr {$xr - $w}]
        set bulk [expr {$kind eq "P" ? "vdd" : "vss"}]
        lappend rings [list $r $kind $bulk [expr {$xr - $ringgap}] [expr {-$xr + $ringgap}] 0]
        set xr [expr {$xr - $ringgap - $RING - $WELL - $GAP_WELLS - $WELL - $RING - $ringgap}]
    }
    set own {}
    foreach item [lreverse $wellitems] {
        if {[lindex $dev([lindex $item 0]) 0] ne "P"} {error "row $r: wells are for PMOS"}
        set x0 $xr
        foreach d [lreverse $item] {
            set info [partcell $d]
            set w [cellw $info]
            lappend placed [list $d $info [expr {$xr - $w/2}] 0]
            set hh [expr {max($hh, [cellh $info])}]
            set xr [expr {$xr - $w - $gap}]
        }
        set wx1 [expr {$xr + $gap}]
        set bulk [lindex $dev([lindex $item 0]) 5 3]
        lappend own [list $r P $bulk [expr {$wx1 - $ringgap}] [expr {$x0 + $ringgap}] 1]
        set xr [expr {$wx1 - $ringgap - $RING - $WELL - $GAP_WELLS - $WELL - $RING - $ringgap}]
    }
    foreach p $placed {
        lassign $p d info xc dummy
        lappend parts_drawn [list $r $d $info $xc 0 $dummy]
        lappend parts_drawn [list $r [lindex $dev($d) 6] $info [expr {-$xc}] 1 $dummy]
    }
    foreach g $own {
        lassign $g rr k bulk x1 x2
        lappend rings $g [list $r $k [mirror_net $bulk] [expr {-$x2}] [expr {-$x1}] 1]
    }
    return [expr {$hh + $ringgap}]
}

# ---------------------------------------------------------------------------
# PINS of the parts in row R, with the row centre at YC:
#   {net sd x lo hi l}     a source/drain strip, Metal2 from lo to hi
#   {net gate x top bot l} a gate, contacts at top and bot
#   {net head x top bot}   an rppd head at the top of a segment reaching down to bot
#   {net ring x lo hi}     a ring side on Metal1
proc make_pins {r yc} {
    global parts_drawn dev pins top rings RING swap
    set pins($r) {}
    set chains {}
    foreach p [lsearch -all -inline -index 0 $parts_drawn $r] {
        lassign $p rr d info xc mirrored dummy
        lassign $dev($d) kind w l n seg nets
        set g [dict get $info name]
        box values $xc $yc $xc $yc
        getcell $g child 0 0 parent $xc $yc
        if {$kind eq "R"} {
            set lb [dict get $info labels]
            if {$dummy} {
                # tied to the ring beside it on Metal1, both heads
                set ring [lsearch -inline -index 0 $rings $r]
                set side [expr {$xc < 0 ? [lindex $ring 3] : [lindex $ring 4]}]
                foreach e {R1 R2} {
                    lassign [dict get $lb $e] hx hy
                    paint_box metal1 [expr {$xc + $hx}] [expr {$yc + $hy - 28}] $side [expr {$yc + $hy + 28}]
                }
                continue
            }
            lassign [dict get $lb R1_0] xa ya
            lassign [dict get $lb R1_1] xb
            lassign [dict get $lb R2_0] xa2 yb
            paint_box metal2 [expr {$xc + $xa - 49}] [expr {$yc + $yb - 37}] [expr {$xc + $xb + 49}] [expr {$yc + $yb + 37}]
            dict lappend chains $d [list [expr {$xc + $xa}] [expr {$xc + $xb}] [expr {$yc + $ya}] [expr {$yc + $yb + 200}]]
            continue
        }
        if {$dummy} {set nets [lrepeat 4 [lindex $nets 3]]}
        set l [dict get $info l]
        lassign $nets nd ng ns
        set strips [dict get $info strips]
        set sdy [dict get $info sdy]
        set k 0
        set last [expr {[llength $strips] - 1}]
        foreach sx $strips {
            # a strip of a finger under 0.9 um is under the Metal2 area (M2.d): a flag outwards
            if {[dict get $info w] < 0.5} {
                # under 0.5 um the strip's Metal1 is under its area (M1.d) as well,
                # and Via2 needs its Metal2 end cap: both flags run into the pad
                set out [expr {$sx < 0 ? -1 : 1}]
                paint_box metal1 [expr {$xc + $sx - 30*$out}] [expr {$yc - 21}] [expr {$xc + $sx + 110*$out}] [expr {$yc + 21}]
                paint_box metal2 [expr {$xc + $sx - 20*$out}] [expr {$yc - 45}] [expr {$xc + $sx + 110*$out}] [expr {$yc + 45}]
            } elseif {[dict get $info w] < 0.9} {
                set fx [expr {$xc + $sx + ($sx < 0 ? -60 : 60)}]
                paint_box metal2 [expr {$xc + $sx}] [expr {$yc - $sdy - 25}] $fx [expr {$yc + $sdy + 25}]
            }
            set kk [expr {$mirrored ? $last - $k : $k}]
            set net [expr {$kk % 2 ? $ns : $nd}]
            lappend pins($r) [list $net sd [expr {$xc + $sx}] [expr {$yc - $sdy}] [expr {$yc + $sdy}] $l]
            incr k
        }
        foreach gp [dict get $info gates] {
            lassign $gp gx gy
            # a short gate's contacts are under the Metal2 area (M2.d): lengthen them
            if {$l < 0.5} {
                set gx1 [expr {$xc + $gx}]
                paint_box metal2 [expr {$gx1 - 20}] [expr {$yc + $gy - 20}] [expr {$gx1 + 20}] [expr {$yc + $gy + 160}]
                paint_box metal2 [expr {$gx1 - 20}] [expr {$yc - $gy + 20}] [expr {$gx1 + 20}] [expr {$yc - $gy - 160}]
            }
            lappend pins($r) [list $ng gate [expr {$xc + $gx}] [expr {$yc + $gy}] [expr {$yc - $gy}] $l]
        }
    }
    # each rppd: its parts in series from left to right, joined on link tracks
    dict for {d segs} $chains {
        lassign $dev($d) kind w l n seg nets partner
        lassign $nets n1 n2
        set segs [lsort -integer -index 0 $segs]
        # a half's own end at its outer side: a left-half net at the left end,
        # a right-half net at the right end
        global half1
        set reverse [expr {($n2 in $half1 && $n1 ni $half1) || ([dict exists $swap $n1] && $n1 ni $half1)}]
        set m [llength $segs]
        for {set k 0} {$k < $m} {incr k} {
            lassign [lindex $segs $k] xa xb ytop ybot
            set left [expr {$k == 0 ? ($reverse ? $n2 : $n1) : "$d~$k"}]
            set right [expr {$k == $m - 1 ? ($reverse ? $n1 : $n2) : "$d~[expr {$k + 1}]"}]
            lappend pins($r) [list $left head $xa $ytop $ybot] [list $right head $xb $ytop $ybot]
        }
    }
    foreach g [lsearch -all -inline -index 0 $rings $r] {
        lassign $g rr kind bulk x1 x2 own
        global ringy
        lassign $ringy($r) y1 y2
        set lo [expr {$yc + $y1 + 80}]; set hi [expr {$yc + $y2 - 80}]
        lappend pins($r) [list $bulk ring [expr {$x1 - $RING/2}] $lo $hi] [list $bulk ring [expr {$x2 + $RING/2}] $lo $hi]
    }
}

# Rings: diffusion tap, contacts, Metal1, and the NWell of a PMOS ring.
proc draw_rings {r yc eb et} {
    global rings ringy RING WELL
    lassign $ringy($r) ry1 ry2
    foreach g [lsearch -all -inline -index 0 $rings $r] {
        lassign $g rr kind bulk x1 x2 own
        set y1 [expr {$yc + $ry1}]; set y2 [expr {$yc + $ry2}]
        set X1 [expr {$x1 - $RING}]; set X2 [expr {$x2 + $RING}]
        set Y1 [expr {$y1 - $RING}]; set Y2 [expr {$y2 + $RING}]
        if {$kind eq "P"} {
            set diff nsubdiff; set cont nsubdiffcont
            # a vdd well runs to the row's edges, so that it joins the next row's
            if {$own} {
                paint_box nwell [expr {$X1 - $WELL}] [expr {$Y1 - $WELL}] [expr {$X2 + $WELL}] [expr {$Y2 + $WELL}]
            } else {
                paint_box nwell [expr {$X1 - $WELL}] [expr {$yc - $eb - 50}] [expr {$X2 + $WELL}] [expr {$yc + $et + 50}]
            }
        } else {
            set diff psubdiff; set cont psubdiffcont
            paint_box pwell [expr {$X1 - $WELL}] [expr {$Y1 - $WELL}] [expr {$X2 + $WELL}] [expr {$Y2 + $WELL}]
        }
        foreach {a b c d} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $y1 $x1 $y2  $x2 $y1 $X2 $y2] {
            paint_box $diff $a $b $c $d
        }
        set m 14; set e 92
        paint_box $cont [expr {$X1 + $e}] [expr {$Y1 + $m}] [expr {$X2 - $e}] [expr {$Y1 + $m + 32}]
        paint_box $cont [expr {$X1 + $e}] [expr {$Y2 - $m - 32}] [expr {$X2 - $e}] [expr {$Y2 - $m}]
        paint_box $cont [expr {$X1 + $m}] [expr {$Y1 + $e}] [expr {$X1 + $m + 32}] [expr {$Y2 - $e}]
        paint_box $cont [expr {$X2 - $m - 32}] [expr {$Y1 + $e}] [expr {$X2 - $m}] [expr {$Y2 - $e}]
        foreach {a b c d} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $y1 $x1 $y2  $x2 $y1 $X2 $y2] {
            paint_box metal1 $a $b $c $d
        }
    }
}

# ---------------------------------------------------------------------------
# WIRING. A pin reaches a track at height Y through Via2 and Via3: strips
# directly where their Metal2 is, else by a Metal3 riser; gates by Metal2 from a
# contact (over the channel only when L is 0.5 um or more, so that it keeps away
# from the strips); rppd heads by Metal2 down over their segment; ring sides
# through Via1.

proc via23 {x y {v2 1}} {
    paint_box metal3 [expr {$x - 20}] [expr {$y - 75}] [expr {$x + 20}] [expr {$y + 75}]
    if {$v2} {paint_box via2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]}
    paint_box via3 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc connect {pin y where} {
    global m3pads
    lassign $pin net type x a b l
    lappend m3pads($where,$x,$net) $y
    switch $type {
        sd {
            if {$y >= $a && $y <= $b} {
                via23 $x $y
            } elseif {$y > $b} {
                if {$l < 0.5} {error "$where: $net on a short device's strip at x $x must run below it"}
                paint_box via2 [expr {$x - 20}] [expr {$b - 20}] [expr {$x + 20}] [expr {$b + 20}]
                paint_box metal3 [expr {$x - 20}] [expr {$b - 30}] [expr {$x + 20}] [expr {$y + 30}]
                via23 $x $y 0
            } else {
                paint_box via2 [expr {$x - 20}] [expr {$a - 20}] [expr {$x + 20}] [expr {$a + 20}]
                paint_box metal3 [expr {$x - 20}] [expr {$y - 30}] [expr {$x + 20}] [expr {$a + 30}]
                via23 $x $y 0
            }
        }
        gate {
            if {$y >= $a} {
                paint_box metal2 [expr {$x - 20}] $a [expr {$x + 20}] [expr {$y + 30}]
            } elseif {$y <= $b} {
                if {$l < 0.5} {error "$where: the gate of $net on a short device at x $x must run up"}
                paint_box metal2 [expr {$x - 20}] [expr {$y - 30}] [expr {$x + 20}] $b
            } else {
                if {$l < 0.5} {error "$where: the gate track of $net crosses a short device at x $x"}
                if {$a - $y < $y - $b} {
                    paint_box metal2 [expr {$x - 20}] [expr {$y - 30}] [expr {$x + 20}] $a
                } else {
                    paint_box metal2 [expr {$x - 20}] $b [expr {$x + 20}] [expr {$y + 30}]
                }
            }
            via23 $x $y
        }
        head {
            if {$y > $a - 100 || $y < $b} {error "$where: track of $net at $y is off the rppd at x $x"}
            paint_box metal2 [expr {$x - 20}] [expr {$y - 30}] [expr {$x + 20}] $a
            via23 $x $y
        }
        ring {
            global ringm2
            set yv [expr {min(max($y, $a), $b)}]
            lappend ringm2($where,$x) [expr {min($y, $yv) - 75}] [expr {max($y, $yv) + 75}]
            paint_box via1 [expr {$x - 20}] [expr {$yv - 20}] [expr {$x + 20}] [expr {$yv + 20}]
            paint_box metal2 [expr {$x - 20}] [expr {min($y, $yv) - 75}] [expr {$x + 20}] [expr {max($y, $yv) + 75}]
            via23 $x $y
        }
    }
}

proc trunk_x {net} {
    global trunks TRUNK
    set xs {}
    set k 0
    foreach t $trunks {
        if {$k == 0} {
            if {$t eq $net} {lappend xs 0}
        } else {
            if {$t eq $net} {lappend xs [expr {-$k*$TRUNK}]}
            if {[mirror_net $t] eq $net} {lappend xs [expr {$k*$TRUNK}]}
        }
        incr k
    }
    return $xs
}

# The pins of NET in one half: side L (x < 0), R (x > 0) or B (both).
proc side_pins {ps side} {
    set out {}
    foreach p $ps {
        set x [lindex $p 2]
        if {$side eq "B" || ($side eq "L" && $x < 0) || ($side eq "R" && $x > 0)} {lappend out $p}
    }
    return $out
}

# The pieces of one track entry: {net side pins}. A net of a pair runs in the
# left half only, with its partner at the same height in the right half, so that
# the two halves of every track are mirror images; its pins in the other half
# are on its partner's entry. A pair of rppd link entries works the same way,
# except for the one link that joins a device's two halves across the axis.
proc entry_pieces {r entry list} {
    global pins dev swap
    if {[llength $entry] == 2 && [mirror_net [lindex $entry 0]] eq [lindex $entry 1]} {
        set entry [lrange $entry 0 0]
    }
    set out {}
    foreach net $entry {
        set shield [string match {*\*} $net]
        set net [string trimright $net *]
        if {[string match {*[~^]} $net]} {
            set d [string trimright $net ~^]
            set b [lindex $dev($d) 6]
            set middle [expr {[string index $net end] eq "^"}]
            set links {}
            foreach p $pins($r) {
                set nn [lindex $p 0]
                if {[string match "$d~*" $nn] || ($b ne $d && [string match "$b~*" $nn])} {dict lappend links $nn $p}
            }
            if {![dict size $links]} {error "row $r: no links $net"}
            dict for {nn ps} $links {
                set xs {}
                foreach p $ps {lappend xs [lindex $p 2]}
                set lo [tcl::mathfunc::min {*}$xs]
                set hi [tcl::mathfunc::max {*}$xs]
                set mine [string match "$d~*" $nn]
                set across [expr {$lo < 0 && $hi > 0}]
                if {$middle} {
                    if {$mine && $across} {lappend out [list $nn B $ps $shield]}
                } elseif {$b eq $d || ($mine && $hi < 0) || (!$mine && $lo > 0)} {
                    lappend out [list $nn B $ps $shield]
                }
            }
            continue
        }
        set ps [lsearch -all -inline -exact -index 0 $pins($r) $net]
        # a shield ties only to rings and trunks
        if {$shield} {
            lappend out [list $net B [lsearch -all -inline -exact -index 1 $ps ring] 1]
        } elseif {[dict exists $swap $net]} {
            set m [dict get $swap $net]
            lappend out [list $net L [side_pins $ps L] 0]
            lappend out [list $m R [side_pins [lsearch -all -inline -exact -index 0 $pins($r) $m] R] 0]
        } else {
            lappend out [list $net B $ps 0]
        }
    }
    return $out
}

proc side_trunks {net side} {
    set out {}
    foreach x [trunk_x $net] {
        if {$side eq "B" || ($side eq "L" && $x < 0) || ($side eq "R" && $x > 0)} {lappend out $x}
    }
    return $out
}

# A port runs to the top edge on the first trunk listed for it or its partner.
proc port_trunk {net xt} {
    global trunks ports TRUNK
    if {$net ni $ports} {return 0}
    set m [mirror_net $net]
    if {$m eq $net} {return 1}
    set k 0
    foreach t $trunks {
        if {$t eq $net} {return [expr {$xt == -$k*$TRUNK}]}
        if {$t eq $m} {return [expr {$xt == $k*$TRUNK}]}
        incr k
    }
    return 0
}

# The tracks of row R: spans first (shields last), then Metal4 and the vias.
proc draw_tracks {r yc list shift} {
    global pins TRACK trunkys pieces
    set n [llength $list]
    set spans {}
    set i 0
    foreach entry $list {
        set y [expr {$yc + ($i*2 - ($n - 1) + $shift)*$TRACK/2}]
        foreach piece [entry_pieces $r $entry $list] {
            lassign $piece nn side ps shield
            if {!$shield && ![llength $ps]} continue
            set xs [side_trunks $nn $side]
            foreach p $ps {lappend xs [lindex $p 2]}
            if {![llength $xs]} {error "row $r: track $nn reaches nothing"}
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            # A shared net's track spans the same length both sides of the axis,
            # even where its pins are on one side only (the ends of a shared
            # resistor), so that the pair trunks above it cross it alike.
            if {$side eq "B" && !$shield && ![string match {*~*} $nn]} {
                set x2 [expr {max(-$x1, $x2)}]
                set x1 [expr {-$x2}]
            }
            lappend spans [list $i $y $nn $x1 $x2 $shield $ps]
        }
        incr i
    }
    # shields run as far as their neighbours
    set out {}
    foreach s $spans {
        lassign $s i y nn x1 x2 shield ps
        if {$shield} {
            foreach t $spans {
                if {abs([lindex $t 0] - $i) == 1} {
                    set x1 [expr {min($x1, [lindex $t 3])}]; set x2 [expr {max($x2, [lindex $t 4])}]
                }
            }
        }
        lappend out [list $i $y $nn $x1 $x2 $ps]
    }
    # Metal4 0.21 um apart where two nets share a height
    foreach s $out {
        lassign $s i y nn x1 x2 ps
        foreach t $out {
            lassign $t j yy mm a b
            if {$j == $i && $mm ne $nn && $a <= $x2 + 104 && $b >= $x1 - 104} {
                error "row $r: tracks $nn and $mm overlap at track $i"
            }
        }
        paint_box metal4 [expr {$x1 - 30}] [expr {$y - 20}] [expr {$x2 + 30}] [expr {$y + 20}]
        foreach p $ps {connect $p $y "row $r"}
        set trunked 0
        foreach xt [trunk_x $nn] {
            if {$xt < $x1 || $xt > $x2} continue
            paint_box via4 [expr {$xt - 20}] [expr {$y - 20}] [expr {$xt + 20}] [expr {$y + 20}]
            lappend trunkys($nn,$xt) $y
            set trunked 1
        }
        if {[llength $ps]} {lappend pieces($nn) [list $r $x1 $trunked]}
    }
    # every pin of the row is on a track
    set have {}
    foreach s $out {lappend have {*}[lindex $s 5]}
    foreach p $pins($r) {
        if {$p ni $have} {error "row $r: net [lindex $p 0] at x [lindex $p 2] has no track"}
    }
    return [list [expr {$yc + (-($n - 1) + $shift)*$TRACK/2 - 75}] [expr {$yc + (($n - 1) + $shift)*$TRACK/2 + 75}]]
}

# ---------------------------------------------------------------------------
# BUILD: rows placed in x, stacked in y, then rings, pins and tracks.

# A row's tracks: "lower" and "centre" as written, then the lower ones again in
# mirror image from the top down, so that each net of a pair has its partner's
# neighbours; or "tracks" as written.
proc mirror_entry {entry} {
    global dev
    set out {}
    foreach n $entry {
        set star [expr {[string match {*\*} $n] ? "*" : ""}]
        set n [string trimright $n *]
        if {[string match {*[~^]} $n]} {
            lappend out "[lindex $dev([string trimright $n ~^]) 6][string index $n end]$star"
        } else {
            lappend out "[mirror_net $n]$star"
        }
    }
    return $out
}
proc track_list {opts} {
    if {[dict exists $opts tracks]} {return [dict get $opts tracks]}
    set lower [dict get $opts lower]
    set upper {}
    foreach e [lreverse $lower] {lappend upper [mirror_entry $e]}
    set centre [expr {[dict exists $opts centre] ? [dict get $opts centre] : {}}]
    return [concat $lower $centre $upper]
}

set r 0
set rowinfo {}
foreach {spec opts} $rows {
    dict set opts tracks [track_list $opts]
    set kind [lindex $spec 0]
    set hh [place_row $r $kind [lrange $spec 1 end] $opts]
    set ringy($r) [list [expr {-$hh}] $hh]
    set wells [expr {[lsearch -index 0 [lrange $spec 1 end] wells] >= 0}]
    set ntr [llength [dict get $opts tracks]]
    set shift [expr {[dict exists $opts shift] ? [dict get $opts shift] : 0}]
    set tb [expr {(-($ntr - 1) + $shift)*$TRACK/2 - 75}]
    set tt [expr {(($ntr - 1) + $shift)*$TRACK/2 + 75}]
    set well [expr {$kind eq "P" || $wells ? $WELL : 0}]
    set eb [expr {max($hh + $RING + $well, -$tb)}]
    set et [expr {max($hh + $RING + $well, $tt)}]
    lappend rowinfo [list $r $kind $wells $eb $et $shift $opts [expr {$hh + $RING}]]
    incr r
}

# Space between rows: NWells of other nets 1.9 um apart, an NWell 0.6 um from
# a substrate ring, vdd rows with their wells joined. Two substrate rings whose
# rows reach no further than them are drawn as one.
set y 0
set prev ""
foreach ri $rowinfo {
    lassign $ri r kind wells eb et shift opts ring
    set nwell [expr {$kind eq "P" || $wells}]
    if {$prev eq ""} {
        set gap 0
    } else {
        lassign $prev pk pw pnwell pet pring
        if {($wells && $pnwell) || ($pw && $nwell)} {
            set gap [expr {$GAP_WELLS + 60}]
        } elseif {$kind eq "P" && $pk eq "P"} {
            set gap 80
        } elseif {$nwell || $pnwell} {
            set gap 120
        } elseif {$pet == $pring && $eb == $ring} {
            set gap -$RING
        } else {
            set gap 80
        }
    }
    set yc($r) [expr {$y + $gap + $eb}]
    set y [expr {$yc($r) + $et}]
    set prev [list $kind $wells $nwell $et $ring]
}
set ytop [expr {$y + 60}]

foreach ri $rowinfo {
    lassign $ri r kind wells eb et shift opts
    draw_rings $r $yc($r) $eb $et
    set xs {}
    foreach g [lsearch -all -inline -index 0 $rings $r] {lappend xs [lindex $g 3]}
    puts "row $r: $kind at y [expr {$yc($r)/200.0}] um, [expr {-2*[tcl::mathfunc::min {*}$xs]/200.0}] um wide inside its rings, [expr {($eb + $et)/200.0}] um tall"
    make_pins $r $yc($r)
}
foreach ri $rowinfo {
    lassign $ri r kind wells eb et shift opts
    draw_tracks $r $yc($r) [dict get $opts tracks] $shift
}

# Joiners above the rows. A net of a pair with pins in both halves has a trunk
# in each, joined here on a Metal4 track of its own with its partner's next to
# it and vss on either side, so that the two joiners see the same neighbours.
set joined {}
foreach {a b} $pairs {
    set xs [trunk_x $a]
    if {[llength $xs] && [tcl::mathfunc::min {*}$xs] < 0 && [tcl::mathfunc::max {*}$xs] > 0} {lappend joined $a $b}
}
if {[llength $joined]} {
    set channel {vss}
    foreach {a b} $joined {lappend channel $a $b vss}
    set jx {}
    foreach net $joined {lappend jx {*}[trunk_x $net]}
    set cx1 [tcl::mathfunc::min {*}$jx]
    set cx2 [tcl::mathfunc::max {*}$jx]
    set t 0
    foreach net $channel {
        set jy [expr {$ytop + 60 + $t*$TRACK}]
        if {$net eq "vss"} {
            set x1 $cx1; set x2 $cx2
        } else {
            set x1 [tcl::mathfunc::min {*}[trunk_x $net]]; set x2 [tcl::mathfunc::max {*}[trunk_x $net]]
        }
        paint_box metal4 [expr {$x1 - 30}] [expr {$jy - 20}] [expr {$x2 + 30}] [expr {$jy + 20}]
        foreach xt [trunk_x $net] {
            if {$xt < $x1 || $xt > $x2} continue
            paint_box via4 [expr {$xt - 20}] [expr {$jy - 20}] [expr {$xt + 20}] [expr {$jy + 20}]
            lappend trunkys($net,$xt) $jy
        }
        incr t
    }
    set ytop [expr {$jy + 80}]
}

# A net drawn in pieces needs a trunk at each.
set missing {}
foreach net [lsort [array names pieces]] {
    if {[llength $pieces($net)] < 2} continue
    foreach pc $pieces($net) {
        lassign $pc r x1 trunked
        if {!$trunked} {lappend missing "$net (row $r, x [expr {$x1/200.0}] um)"}
    }
}
if {[llength $missing]} {error "pieces with no trunk: [join $missing {, }]"}

# A pin on two or more tracks has its Via3 pads joined on Metal3: at a 0.42 um
# pitch the gap between two pads is a notch (M3.b).
foreach key [array names m3pads] {
    set ys $m3pads($key)
    if {[llength $ys] < 2} continue
    set x [lindex [split $key ,] 1]
    paint_box metal3 [expr {$x - 20}] [expr {[tcl::mathfunc::min {*}$ys] - 75}] [expr {$x + 20}] [expr {[tcl::mathfunc::max {*}$ys] + 75}]
}

# Each ring side's connections joined on Metal2 along it.
foreach key [array names ringm2] {
    set x [lindex [split $key ,] 1]
    paint_box metal2 [expr {$x - 20}] [tcl::mathfunc::min {*}$ringm2($key)] [expr {$x + 20}] [tcl::mathfunc::max {*}$ringm2($key)]
}

# Trunks: from the lowest track of the net to its highest, ports to the top edge.
# A pair's two trunks span the same heights, the union of theirs.
foreach key [array names trunkys] {
    lassign [split $key ,] net xt
    set ys $trunkys($key)
    set mk "[mirror_net $net],[expr {-$xt}]"
    if {[info exists trunkys($mk)]} {lappend ys {*}$trunkys($mk)}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set port [port_trunk $net $xt]
    if {$port} {set y2 $ytop}
    set y2 [expr {max($y2, $y1 + 120)}]
    paint_box metal5 [expr {$xt - 30}] [expr {$y1 - 30}] [expr {$xt + 30}] [expr {$y2 + ($port ? 0 : 30)}]
    if {$port} {
        box values [expr {$xt - 30}] [expr {$ytop - 60}] [expr {$xt + 30}] $ytop
        label $net n metal5
        port make
        if {$net eq "vdd"} {port use power; port class bidirectional}
        if {$net eq "vss"} {port use ground; port class bidirectional}
    }
}
foreach net $ports {
    if {![llength [trunk_x $net]]} {error "port $net has no trunk"}
}

# A net on tracks of more than one row needs a trunk.
foreach ri $rowinfo {
    lassign $ri r
    foreach p $pins($r) {set inrow([lindex $p 0],$r) 1}
}
foreach key [array names inrow] {
    lassign [split $key ,] net r
    lappend rowsof($net) $r
}
set missing {}
foreach net [lsort [array names rowsof]] {
    if {[llength $rowsof($net)] > 1 && ![llength [trunk_x $net]]} {lappend missing $net}
}
if {[llength $missing]} {error "nets in more than one row with no trunk: $missing"}

# Boundary: the box of all shapes, 0.3 um out, its top at the ports' ends.
select top cell
lassign [box values] bx1 by1 bx2 by2
set bx [expr {max(-$bx1, $bx2) + 60}]
property FIXED_BBOX "[expr {-$bx}] [expr {$by1 - 60}] $bx $ytop"
puts "benga_ota: [expr {2*$bx/200.0}] x [expr {($ytop - $by1 + 60)/200.0}] um"

# Centroid of each device's parts and the distance between partners, for the
# layout notes (build/layout/benga_ota_centroids.txt).
proc mean {xs} {
    set t 0
    foreach x $xs {set t [expr {$t + $x}]}
    return [expr {$t/double([llength $xs])/200.0}]
}
foreach p $parts_drawn {
    lassign $p r d info xc mirrored dummy
    if {$dummy} continue
    lappend cx($d) $xc
    lappend cy($d) $yc($r)
}
set f [open ${top}_centroids.txt w]
puts $f "# device partner parts x_um y_um distance_um"
foreach {name kind w l n seg nets partner} $devices {
    set n [llength $cx($name)]
    set x [mean $cx($name)]
    set y [mean $cy($name)]
    set dist ""
    if {$partner ne "-"} {
        set px [mean $cx($partner)]
        set py [mean $cy($partner)]
        set dist [format %.2f [expr {hypot($x - $px, $y - $py)}]]
    }
    puts $f [format "%-5s %-5s %2d %8.2f %8.2f %s" $name $partner $n $x $y $dist]
}
close $f

save $top
gds write ${top}_magic.gds
lef write ${top}.lef -hide
quit -noprompt
