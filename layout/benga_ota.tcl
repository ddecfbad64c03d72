# benga_ota layout: one transconductor with its adaptive bias and common-mode loop.
#
# Run in batch by `make layout` from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc benga_ota.tcl
# It places the kit's own generators (sg13_lv_pmos, sg13_lv_nmos, rppd) in rows and
# draws the wiring itself. Every device sits in its own guard ring, so each PMOS has
# its own well and body net. Wiring layers:
#   Metal2  gates and guard rings, straight up from the device to its channel
#   Metal3  drains, sources and resistor ends, straight up to the channel
#   Metal4  one track a net in the channel above each row, 0.9 um apart
#   Metal5  one spine a net at the right, 1.2 um apart, joining the channels
# so no two nets cross on one layer. The ports are labelled on their spines.

set top benga_ota
drc off
crashbackups stop
cellname rename (UNNAMED) $top
load $top
units internal

# ---------------------------------------------------------------------------
# DRAWING HELPERS. Coordinates are Magic internal units (5 nm).

proc u {um} {return [expr {int(round($um*200.0))}]}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Pin labels and fixed box of a generator cell, read back from its saved file.
proc readcell {g} {
    set f [open $g.mag r]; set txt [read $f]; close $f
    set pins {}; set bb {}
    foreach line [split $txt \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
        }
        regexp {^string FIXED_BBOX (-?\d+ -?\d+ -?\d+ -?\d+)} $line -> bb
    }
    if {$bb eq ""} {error "$g has no fixed box"}
    return [list $pins $bb]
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

# Child point (x, y) of an instance placed at offset (ox, oy).
proc at {ox oy x y} {
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

proc addpin {inst name lay xy} {
    global pin
    lappend pin($inst,$name) [list {*}$xy $lay]
}

# Place one device with the lower left of its fixed box at (X, Y); return its right edge.
#   {NAME P|N W_FINGER L NF}           a MOS; dummies are devices like any other
#   {NAME R W L B NSEG [PART]}         an rppd of B bends drawn as NSEG straight
#                                      segments (PART of them here), a dummy each end
proc place {x y spec} {
    global top ext
    lassign $spec inst kind
    if {$kind eq "R"} {
        lassign $spec inst kind w l b nseg part
        if {$part eq ""} {set part $nseg}
        set params [list w $w l [seglen $w $l $b $nseg] nx [expr {$part + 2}] bar 0 guard 1 viagl 1]
        set type rppd
    } else {
        lassign $spec inst kind w l nf
        # a finger under 0.9 um has drain and source strips below the Metal2 area
        # (M2.d): they get flags to the sides, and the ring its via at a corner
        set narrow [expr {$w < 0.9}]
        set params [list w $w l $l nf $nf guard 1 viagl [expr {!$narrow}]]
        set type [expr {$kind eq "P" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    }
    set g [magic::gencell_makecell sg13g2::$type {*}$params]
    load $g; save $g; load $top
    lassign [readcell $g] d bb
    lassign $bb bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]; set oy [expr {$y - $by1}]
    box values 0 0 0 0
    getcell $g child 0 0 parent $ox $oy
    identify $inst
    set ext($inst) [list $x $y [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
    if {$kind eq "R"} {
        # segments in series, joined by Metal2 at the bottom and top in turn, so
        # that both ends are at the top; the end segments are dummies tied to the ring
        for {set k 1} {$k < $part} {incr k} {
            set e [expr {$k % 2 ? "R2" : "R1"}]
            lassign [dict get $d ${e}_$k] xa ya
            lassign [dict get $d ${e}_[expr {$k + 1}]] xb
            paint_box metal2 {*}[at $ox $oy [expr {$xa - 49}] [expr {$ya - 37}]] {*}[at $ox $oy [expr {$xb + 49}] [expr {$ya + 37}]]
        }
        addpin $inst R1 m3 [at $ox $oy {*}[dict get $d R1_1]]
        addpin $inst R2 m3 [at $ox $oy {*}[dict get $d R1_$part]]
        foreach k [list 0 [expr {$part + 1}]] side [list $bx1 $bx2] {
            foreach e {R1 R2} {
                lassign [dict get $d ${e}_$k] xa ya
                paint_box metal1 {*}[at $ox $oy $xa [expr {$ya - 28}]] {*}[at $ox $oy $side [expr {$ya + 28}]]
            }
        }
    } else {
        if {$nf == 1} {
            set sd [list D [dict get $d D] S [dict get $d S]]
            set gates [list [dict get $d G]]
        } else {
            # the last strip carries no label: it follows at the finger pitch
            lassign [dict get $d D0] x0 y0
            set pitch [expr {[lindex [dict get $d S1] 0] - $x0}]
            set sd {}; set gates {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend sd [expr {$k % 2 ? "S" : "D"}] [list [expr {$x0 + $k*$pitch}] $y0]
            }
            for {set k 0} {$k < $nf} {incr k} {lappend gates [dict get $d G$k]}
        }
        foreach {n p} $sd {addpin $inst $n m3 [at $ox $oy {*}$p]}
        if {$narrow} {
            foreach {n p} $sd side {-1 1} {
                lassign $p sx sy
                paint_box metal2 {*}[at $ox $oy $sx [expr {$sy - 50}]] {*}[at $ox $oy [expr {$sx + $side*120}] [expr {$sy + 50}]]
            }
            paint_box metal1 {*}[at $ox $oy [expr {$bx1 - 50}] [expr {$by2 - 50}]] {*}[at $ox $oy [expr {$bx1 + 16}] [expr {$by2 + 16}]]
            paint_box via1 {*}[at $ox $oy [expr {$bx1 - 40}] [expr {$by2 - 40}]] {*}[at $ox $oy [expr {$bx1}] [expr {$by2}]]
            paint_box metal2 {*}[at $ox $oy [expr {$bx1 - 40}] [expr {$by2 - 50}]] {*}[at $ox $oy [expr {$bx1}] [expr {$by2}]]
            addpin $inst B m2 [at $ox $oy [expr {$bx1 - 20}] [expr {$by2 - 20}]]
        }
        foreach p $gates {
            addpin $inst G m2 [at $ox $oy {*}$p]
            # a short gate's unused bottom contact is below the Metal2 area (M2.d): lengthen it
            if {$l < 0.5} {
                lassign $p gx gy
                paint_box metal2 {*}[at $ox $oy [expr {$gx - 20}] [expr {-$gy + 20}]] {*}[at $ox $oy [expr {$gx + 20}] [expr {-$gy - 160}]]
            }
        }
    }
    if {$kind eq "R" || !$narrow} {addpin $inst B m2 [at $ox $oy $bx1 [expr {($by1 + $by2)/2}]]}
    return [lindex $ext($inst) 2]
}

# A row of devices left to right from x = 0 at Y, GAP um apart; {space UM} adds room.
proc row {r y gap specs} {
    global rowof
    set x 0
    foreach s $specs {
        if {[lindex $s 0] eq "space"} {set x [expr {$x + [u [lindex $s 1]]}]; continue}
        set x [expr {[place $x $y $s] + [u $gap]}]
        set rowof([lindex $s 0]) $r
    }
}

# The channel above row R: a Metal4 track for each net with pins in the row, the
# nets in LAST on top (the gates of 0.13 um devices, whose Metal3 landing would
# touch their own drain and source risers below it). Returns the next row's y.
proc channel {r last} {
    global conn rowof pin ext tracks
    set top [expr {-1 << 40}]
    foreach i [array names rowof] {
        if {$rowof($i) == $r} {set top [expr {max($top, [lindex $ext($i) 3])}]}
    }
    set here {}
    foreach n [dict keys $conn] {
        foreach p [dict get $conn $n] {
            lassign [split $p .] i
            if {[info exists rowof($i)] && $rowof($i) == $r} {lappend here $n; break}
        }
    }
    set order {}
    foreach n [sides $here] {if {$n ni $last} {lappend order $n}}
    foreach n $here {if {$n in $last} {lappend order $n}}
    set yt [expr {$top + [u 1.0]}]
    foreach n $order {
        set xs {}
        foreach p [dict get $conn $n] {
            lassign [split $p .] i pn
            if {![info exists rowof($i)] || $rowof($i) != $r} continue
            if {![info exists pin($i,$pn)]} {error "$i has no pin $pn"}
            foreach q $pin($i,$pn) {
                lassign $q x y lay
                lappend xs $x
                if {$lay eq "m3"} {
                    paint_box metal3 [expr {$x - 20}] [expr {$y - 30}] [expr {$x + 20}] [expr {$yt + 30}]
                    paint_box via2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
                } else {
                    paint_box metal2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$yt + 30}]
                    paint_box metal3 [expr {$x - 20}] [expr {$yt - 80}] [expr {$x + 20}] [expr {$yt + 80}]
                    paint_box via2 [expr {$x - 20}] [expr {$yt - 20}] [expr {$x + 20}] [expr {$yt + 20}]
                }
                paint_box via3 [expr {$x - 20}] [expr {$yt - 20}] [expr {$x + 20}] [expr {$yt + 20}]
            }
        }
        lappend tracks($n) [list $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set yt [expr {$yt + [u 0.9]}]
    }
    # 4 um at least between rows keeps wells of different nets 1.8 um apart (NW.b1)
    return [expr {max($yt + [u 0.6], $top + [u 4.0])}]
}

# Nets of the two halves of the differential circuit, in the order that keeps
# the two members of a pair apart: half 1, the rest (supplies among them), half 2.
# Side by side, a pair's tracks or spines would add tens of fF between them.
set half1 {inp s1 rd1 d1 rs1 rf1 l1 rl1 outn xa ka ga ya net1 rsa c1 senp}
set half2 {inn s2 rd2 d2 rs2 rf2 l2 rl2 outp xb kb gb yb net2 rsb c2 senn}
proc sides {nets} {
    global half1 half2
    set a {}; set m {}; set b {}
    foreach n $nets {
        if {$n in $half1} {lappend a $n} elseif {$n in $half2} {lappend b $n} else {lappend m $n}
    }
    return [concat $a $m $b]
}

# Tracks end at the net's spine; a net on one track only and no port needs none.
proc spines {xs ports} {
    global tracks
    foreach n [sides [lsort [array names tracks]]] {
        set ts $tracks($n)
        if {[llength $ts] == 1 && $n ni $ports} {
            lassign [lindex $ts 0] yt x1 x2
            paint_box metal4 [expr {$x1 - 30}] [expr {$yt - 30}] [expr {$x2 + 30}] [expr {$yt + 30}]
            continue
        }
        set ys {}
        foreach t $ts {
            lassign $t yt x1 x2
            paint_box metal4 [expr {$x1 - 30}] [expr {$yt - 30}] [expr {$xs + 30}] [expr {$yt + 30}]
            paint_box via4 [expr {$xs - 20}] [expr {$yt - 20}] [expr {$xs + 20}] [expr {$yt + 20}]
            lappend ys $yt
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + [u 0.5])}]
        paint_box metal5 [expr {$xs - 30}] [expr {$y1 - 30}] [expr {$xs + 30}] [expr {$y2 + 30}]
        if {$n in $ports} {
            box values [expr {$xs - 30}] [expr {$y2 - 30}] [expr {$xs + 30}] [expr {$y2 + 30}]
            label $n c metal5
            port make
        }
        set xs [expr {$xs + [u 1.2]}]
    }
}

# ---------------------------------------------------------------------------
# CONNECTIONS, from the schematics of benga_ota, benga_adabias (inside it: pb is
# ibias, fa/fb are ga/gb, tp/tn are s1/s2, sp/sn are d1/d2) and benga_cmfb.
# A MOS is "drain gate source body", an rppd "end end body". Split devices and
# dummies are listed with their parts.

set devices {
    MPB    {ibias ibias vdd vdd}
    MPD    {ibias on vdd vdd}
    MPN    {nb ibias vdd vdd}
    MNB    {nb nb rnb vss}          RNB  {rnb vss vss}
    MNP    {pl nb rnp vss}          RNP  {rnp vss vss}
    MPL    {pl pl rpl vdd}          RPL  {vdd rpl vss}
    MNQ    {pcas nb rnq vss}        RNQ  {rnq vss vss}
    MPQ    {pcas pcas rpq vdd}      RPQ  {vdd rpq vss}
    MPC    {ncas ibias vdd vdd}
    MNC    {ncas ncas rnc vss}      RNC  {rnc vss vss}
    ML1a   {l1 pl rl1 vdd}          ML1b {l1 pl rl1 vdd}      RL1 {vdd rl1 vss}
    ML2a   {l2 pl rl2 vdd}          ML2b {l2 pl rl2 vdd}      RL2 {vdd rl2 vss}
    MQ1a   {outn pcas l1 vdd}       MQ1b {outn pcas l1 vdd}
    MQ2a   {outp pcas l2 vdd}       MQ2b {outp pcas l2 vdd}
    MK1a   {outn ncas d1 vss}       MK1b {outn ncas d1 vss}
    MK2a   {outp ncas d2 vss}       MK2b {outp ncas d2 vss}
    MS1a   {d1 nb rs1 vss}          MS1b {d1 nb rs1 vss}      RS1 {rs1 vss vss}
    MS2a   {d2 nb rs2 vss}          MS2b {d2 nb rs2 vss}      RS2 {rs2 vss vss}
    MF1    {d1 cx rf1 vss}          RF1  {rf1 vss vss}
    MF2    {d2 cx rf2 vss}          RF2  {rf2 vss vss}
    MT1a   {s1 ibias vdd vdd}       MT1b {s1 ibias vdd vdd}
    MT2a   {s2 ibias vdd vdd}       MT2b {s2 ibias vdd vdd}
    M1a    {d1 inp s1 s1}           M1b  {d1 inp s1 s1}
    M2a    {d2 inn s2 s2}           M2b  {d2 inn s2 s2}
    RD1a   {s1 rd1 vss}             RD1b {rd1 sm vss}
    RD2a   {sm rd2 vss}             RD2b {rd2 s2 vss}
    MPU1   {outp on vdd vdd}        MPU2 {outn on vdd vdd}
    M10A   {xa ga vdd vdd}          M10B {xb gb vdd vdd}
    M8A    {ka inp xa xa}           M8B  {kb inn xb xb}
    MP7    {n7 ibias vdd vdd}       MN7  {n7 n7 vss vss}
    M7A    {ka n7 vss vss}          M7B  {kb n7 vss vss}
    MHA    {ga ibias vdd vdd}       MHB  {gb ibias vdd vdd}
    MDA    {ka ka ga ga}            MDB  {kb kb gb gb}
    R9A    {xa ya vss}              R9B  {xb yb vss}
    M9A    {net1 inn ya ya}         M9B  {net2 inp yb yb}
    M11A   {s1 ga vdd vdd}          M11B {s1 gb vdd vdd}
    M11C   {s2 ga vdd vdd}          M11D {s2 gb vdd vdd}
    M12A   {nd ga vdd vdd}          M12B {nd gb vdd vdd}
    M14A   {d1 nd rsa vss}          M13  {nd nd rd vss}       M14B {d2 nd rsb vss}
    R14A   {rsa vss vss}            R13  {rd vss vss}         R14B {rsb vss vss}
    MS9A   {net1 on vss vss}        MS9B {net2 on vss vss}
    MG1    {ga on vdd vdd}          MG2  {gb on vdd vdd}
    CT1    {c1 ibias vdd vdd}       CT2  {c2 ibias vdd vdd}
    MC1    {cy senp c1 c1}          MC2  {cx vcm c1 c1}
    MC4    {cx vcm c2 c2}           MC3  {cy senn c2 c2}
    MDY    {cy cy ry vss}           MDX  {cx cx rx vss}
    RDY    {ry vss vss}             RDX  {rx vss vss}
}
foreach i {DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12} {lappend devices $i {vdd vdd vdd vdd}}
foreach i {DN1 DN2 DN3 DN4 DN5 DN6} {lappend devices $i {vss vss vss vss}}

set conn [dict create]
foreach {i nets} $devices {
    set names [expr {[string index $i 0] eq "R" ? {R1 R2 B} : {D G S B}}]
    foreach n $nets p $names {dict lappend conn $n $i.$p}
}

# ---------------------------------------------------------------------------
# PLACEMENT, bottom to top; each row is wired into the channel above it.
# Rows of PMOS keep 3.2 um between rings, so that wells of different bodies
# are 1.8 um apart (NW.b1).

set y 0

# All resistors but the input pair's, in segments of about 100 um (75 um for the
# followers' R9A/R9B), a dummy segment at each end of every array. Matched
# resistors sit side by side: RS1/RS2 (fold sinks), RF1/RF2 (CMFB shares),
# RL1/RL2 (loads), R14A/R13/R14B in the order of their devices, RDY/RDX, R9A/R9B;
# then the bias branches' RNC, RPL, RNB, RNP, RNQ and RPQ.
row 0 $y 1.5 {
    {RS1 R 3.75 25 7 2} {RS2 R 3.75 25 7 2}
    {RF1 R 0.625 25 15 4} {RF2 R 0.625 25 15 4}
    {RL1 R 1.22 25 7 2} {RL2 R 1.22 25 7 2}
    {R14A R 1.25 24 7 2} {R13 R 1.25 24 7 2} {R14B R 1.25 24 7 2}
    {RDY R 0.625 25 7 2} {RDX R 0.625 25 7 2}
    {R9A R 0.625 150 0 2} {R9B R 0.625 150 0 2}
    {RNC R 0.625 25 23 6} {RPL R 0.625 25 15 4}
    {RNB R 0.625 25 7 2} {RNP R 0.625 25 7 2} {RNQ R 0.625 25 7 2} {RPQ R 0.625 25 7 2}
}
set y [channel 0 {}]

# Fold sinks MS1/MS2 common-centroid (A B B A, three fingers a half) with their
# CMFB shares MF1/MF2 side by side at the centre; cascodes MK1/MK2 A B B A.
row 1 $y 1.5 {
    {DN1 N 1.875 4 1} {MS1a N 1.875 4 3} {MS2a N 1.875 4 3} {MF1 N 0.94 2 1} {MF2 N 0.94 2 1}
    {MS2b N 1.875 4 3} {MS1b N 1.875 4 3} {DN2 N 1.875 4 1}
    {space 1.5}
    {DN3 N 5 1 1} {MK1a N 5 1 1} {MK2a N 5 1 1} {MK2b N 5 1 1} {MK1b N 5 1 1} {DN4 N 5 1 1}
}
set y [channel 1 {}]

# Bias sinks; adaptive sinks M14A, M13, M14B between dummies; CMFB diodes; the
# follower sinks M7A/M7B beside their diode MN7; the power-down switches.
row 2 $y 1.5 {
    {MNB N 1.875 4 1} {MNP N 1.875 4 1} {MNQ N 1.875 4 1} {MNC N 1.25 1 1}
    {space 1.5}
    {DN5 N 7.5 16 1} {M14A N 7.5 16 1} {M13 N 7.5 16 1} {M14B N 7.5 16 1} {DN6 N 7.5 16 1}
    {space 1.5}
    {MDY N 0.94 2 1} {MDX N 0.94 2 1}
    {M7A N 3.45 4 1} {MN7 N 1.875 4 1} {M7B N 3.45 4 1}
    {MS9A N 1 0.13 1} {MS9B N 1 0.13 1}
}
set y [channel 2 {on}]

# Input pair M1/M2 common-centroid (two fingers a half) inside their tails
# MT1/MT2, mirrored about the centre, with the degeneration halves RD1/RD2
# interleaved around them: RD1 RD2 | MT1 M1 M2 MT2 | MT2 M2 M1 MT1 | RD2 RD1.
row 3 $y 3.2 {
    {RD1a R 0.625 29.4 3 4 2} {RD2a R 0.625 29.4 3 4 2}
    {DP1 P 7 5.6 1} {MT1a P 7 5.6 1} {M1a P 7 1.4 2} {M2a P 7 1.4 2} {MT2a P 7 5.6 1}
    {MT2b P 7 5.6 1} {M2b P 7 1.4 2} {M1b P 7 1.4 2} {MT1b P 7 5.6 1} {DP2 P 7 5.6 1}
    {RD2b R 0.625 29.4 3 4 2} {RD1b R 0.625 29.4 3 4 2}
}
set y [channel 3 {}]

# Loads ML1/ML2 and their cascodes MQ1/MQ2, each A B B A with two fingers a half.
row 4 $y 3.2 {
    {DP3 P 6.25 5.6 1} {ML1a P 6.25 5.6 2} {ML2a P 6.25 5.6 2} {ML2b P 6.25 5.6 2} {ML1b P 6.25 5.6 2} {DP4 P 6.25 5.6 1}
    {DP5 P 5 1 1} {MQ1a P 5 1 2} {MQ2a P 5 1 2} {MQ2b P 5 1 2} {MQ1b P 5 1 2} {DP6 P 5 1 1}
}
set y [channel 4 {}]

# Bias mirrors and the output pull-ups; the differential-difference pairs
# MC1 MC2 MC4 MC3 mirrored about their centre (sense pair MC1/MC3 outside,
# vcm pair MC2/MC4 inside) with their tails CT1/CT2.
row 5 $y 3.2 {
    {MPB P 5.6 5.6 1} {MPD P 1 0.13 1} {MPN P 7 5.6 1} {MPL P 6.2 5.6 1} {MPQ P 0.625 10 1} {MPC P 7 5.6 1}
    {MPU1 P 1 1 1} {MPU2 P 1 1 1}
    {CT1 P 7 5.6 1} {DP7 P 5 1 1} {MC1 P 5 1 1} {MC2 P 5 1 1} {MC4 P 5 1 1} {MC3 P 5 1 1} {DP8 P 5 1 1} {CT2 P 7 5.6 1}
}
set y [channel 5 {on}]

# Followers M8A/M8B inside their sources M10A/M10B, mirrored; level shifts;
# replica pairs M9A/M9B.
row 6 $y 3.2 {
    {DP9 P 5 4 1} {M10A P 5 4 1} {M8A P 5 1 1} {M8B P 5 1 1} {M10B P 5 4 1} {DP10 P 5 4 1}
    {MHA P 7 5.6 1} {MDA P 3 1 1} {MP7 P 7 5.6 1} {MDB P 3 1 1} {MHB P 7 5.6 1}
    {M9A P 1.25 2 1} {M9B P 1.25 2 1}
}
set y [channel 6 {}]

# Adaptive mirrors: tail copies M11A M11C M11D M11B (s1 at the ends, s2 inside)
# between the sink reference halves M12A/M12B; gate pull-ups.
row 7 $y 3.2 {
    {DP11 P 2.5 4 1} {M12A P 2.5 4 1} {M11A P 2.5 4 1} {M11C P 2.5 4 1} {M11D P 2.5 4 1} {M11B P 2.5 4 1} {M12B P 2.5 4 1} {DP12 P 2.5 4 1}
    {MG1 P 1 0.13 1} {MG2 P 1 0.13 1}
}
set y [channel 7 {on}]

# ---------------------------------------------------------------------------
# SPINES AND PORTS

set right 0
foreach i [array names ext] {set right [expr {max($right, [lindex $ext($i) 2])}]}
spines [expr {$right + [u 3.0]}] {vdd vss inp inn outp outn senp senn vcm ibias on}

save $top
gds write ${top}_magic.gds
quit -noprompt
