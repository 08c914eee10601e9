# Preamplifier pair layout

# Device sizes
# MOS: type, total width (um), fingers, length (um). Every finger of a device has w/nf.
set mos_size {
    M1    {n 320  32  0.18}
    M1X   {n 20   2   0.18}
    M2    {n 100  10  0.5}
    MG    {n 40   4   0.18}
    MGL   {p 100  10  1}
    M3    {p 400  40  0.5}
    M4    {p 1200 120 1}
    M5    {n 120  12  0.13}
    M6    {n 210  21  0.18}
    MLS   {p 8    1   1}
    MLSD  {p 2.66 1   1}
    MB0   {p 40   4   1}
    MB1   {p 40   4   1}
    MR    {n 10   2   0.18}
    MF    {n 20   4   0.5}
    MLD   {p 8    1   1}
    MCB   {n 10   1   0.18}
    MCD   {p 3    1   1}
}
# rppd: width, length (um)
set res_size {
    RFS  {1   95}
    RFD  {1   271}
    RB   {0.5 100}
    RLS  {1   215}
    RFLT {0.5 100}
}
# cap_cmim: side (um), units, units per row
set cap_size {
    CFS  {25.8   1  1}
    CFD  {15.3   1  1}
    CD   {29.375 16 4}
    CB   {20     4  2}
    CCP  {20     4  2}
    CLS  {30     1  1}
}
# M4 is drawn in this many rows, each holding a part of every half
set m4_rows 3
# Longer resistors are drawn as series strips of at most this length
set strip_max 110

# Routing pitches
set track_pitch 0.8
set track_width 0.4
set spine_pitch 1.2
set spine_width 0.5
set m5_pitch 1.4
set m5_width 0.6
# Resistor exits below the band are spaced wider, because the input exit runs beside the bias exit
set m5_pitch_bottom 2.8

# Channel order from the core outward, the same on both sides
# Later vss entries are grounded shield spines, and the inputs take the outermost slot.
# The slot left empty (-) between the inputs and their shield keeps the inputs' load to
# ground small, which matters most for the dummy, whose feedback factor moves three times
# as much per femtofarad.
set channel_order {
    vss vdd ib vbp_sig vcp_sig vcpd_sig vls_sig vlsd_sig p1_sig rep_sig vrep_sig out_sig
    vss g2_sig vss st1_sig vss n1_sig vss - in
}
set channel_slots [llength $channel_order]

set tracks {}
set taps {}
set core_half 0

# Geometry helpers
proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Side of the cell where a net's spine runs
proc side {net} {
    if {[string match *_sig $net] || $net eq "in"} {return left}
    if {[string match *_dum $net]} {return right}
    return both
}

# Same net in the other amplifier
proc partner {net} {
    if {$net eq "in"} {return in_dum}
    if {$net eq "in_dum"} {return in}
    if {[regexp {^(.*)_sig$} $net -> base]} {return ${base}_dum}
    if {[regexp {^(.*)_dum$} $net -> base]} {return ${base}_sig}
    return $net
}

proc add_track {net layer y x0 x1} {
    global tracks
    lappend tracks [list $net $layer $y $x0 $x1]
}

# MOS device, diffusion bottom at y, left edge at x
proc mos {inst key x y} {
    global mos_size
    lassign [dict get $mos_size $key] type wtot nf l
    set w [expr {double($wtot) / $nf}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${type}mos $inst w $w l $l nf $nf \
        topc 1 botc 0 conn_gates 1 guard 0 viasrc +85 viadrn +85
    lassign [bbox $inst] x0 y0 x1 y1
    set diff_bot [expr {$y1 - 0.37 - $w - $y0}]
    select cell $inst
    move to [snap $x]um [snap [expr {$y - $diff_bot}]]um
    select clear
    lassign [bbox $inst] x0 y0 x1 y1
    set pitch [expr {$l + 0.38}]
    set cx [expr {($x0 + $x1) / 2.0}]
    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set diff_top [expr {$y1 - 0.37}]
    return [dict create x0 $x0 x1 $x1 top $y1 cx $cx w $w contacts $contacts \
        diff_bot [expr {$diff_top - $w}] strap [expr {$diff_top + 0.22}]]
}

proc mos_width {key} {
    global mos_size
    lassign [dict get $mos_size $key] type wtot nf l
    set w [expr {double($wtot) / $nf}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${type}mos probe w $w l $l nf $nf \
        topc 1 botc 0 conn_gates 1 guard 0 viasrc +85 viadrn +85
    lassign [bbox probe] x0 y0 x1 y1
    select cell probe
    delete
    return [expr {$x1 - $x0}]
}

# Row of MOS devices centred on x = 0, bottom at y; returns its top
# Source and drain nets run on metal3 levels below the row, gate nets on levels above, each
# list ordered from the bottom up. A level holds one net, or a net and its partner where
# their tracks stay apart. A net connects on its level nearest the row, and a supply level
# without contacts is a shield.
proc row {y devices sd_levels gate_levels} {
    global track_pitch
    set width 0
    set gap 1.0
    foreach dev $devices {
        lassign $dev inst key
        set width [expr {$width + [mos_width $key] + $gap}]
    }
    set width [expr {$width - $gap}]
    set ::core_half [expr {max($::core_half, $width / 2.0)}]
    set ::row_half [expr {$width / 2.0}]

    # level of each net
    set sd_level {}
    for {set k 0} {$k < [llength $sd_levels]} {incr k} {
        foreach net [lindex $sd_levels $k] {dict set sd_level $net $k}
    }
    set gate_level {}
    for {set k [expr {[llength $gate_levels] - 1}]} {$k >= 0} {incr k -1} {
        foreach net [lindex $gate_levels $k] {dict set gate_level $net $k}
    }
    foreach dev $devices {
        lassign $dev inst key d g s
        foreach net [list $d $s] {
            if {![dict exists $sd_level $net]} {error "row: no source or drain level for $net"}
        }
        if {![dict exists $gate_level $g]} {error "row: no gate level for $g"}
    }
    set sd_y {}
    for {set k 0} {$k < [llength $sd_levels]} {incr k} {
        lappend sd_y [expr {$y + 0.4 + $k * $track_pitch}]
    }
    set diff_bot [expr {[lindex $sd_y end] + 1.0}]

    # place devices
    set x [expr {-$width / 2.0}]
    set placed {}
    set top 0
    foreach dev $devices {
        lassign $dev inst key d g s
        set geo [mos $inst $key $x $diff_bot]
        lappend placed [list $geo $d $g $s]
        set x [expr {[dict get $geo x1] + $gap}]
        set top [expr {max($top, [dict get $geo top])}]
    }
    set gate_y {}
    for {set k 0} {$k < [llength $gate_levels]} {incr k} {
        lappend gate_y [expr {$top + 0.6 + $k * $track_pitch}]
    }

    # stripes down to source and drain levels
    set sd_x {}
    set gate_x {}
    foreach item $placed {
        lassign $item geo d g s
        set mid [expr {[dict get $geo diff_bot] + [dict get $geo w] / 2.0}]
        set i 0
        foreach cx [dict get $geo contacts] {
            set net [expr {$i % 2 == 0 ? $d : $s}]
            set ty [lindex $sd_y [dict get $sd_level $net]]
            rect metal2 [expr {$cx - 0.1}] [expr {$ty - 0.25}] [expr {$cx + 0.1}] $mid
            rect metal2 [expr {$cx - 0.15}] [expr {$ty - 0.25}] [expr {$cx + 0.15}] [expr {$ty + 0.25}]
            square via2 $cx $ty 0.3
            dict lappend sd_x $net $cx
            incr i
        }

        # gate jog up to its level
        # The strap is filled out over the gate via pads to leave no metal2 notches.
        set cx [dict get $geo cx]
        set ty [lindex $gate_y [dict get $gate_level $g]]
        set sy [dict get $geo strap]
        set cs [dict get $geo contacts]
        if {[llength $cs] > 2} {
            rect metal2 [lindex $cs 0] [expr {$sy - 0.145}] [lindex $cs end] [expr {$sy + 0.145}]
        }
        rect metal2 [expr {$cx - 0.15}] [expr {$sy - 0.145}] [expr {$cx + 0.15}] [expr {$ty + 0.25}]
        square via2 $cx $ty 0.3
        dict lappend gate_x $g $cx
    }

    # record tracks
    # A track reaches as far into the row as its partner's mirror image, so that both
    # amplifiers' nets see the same crossings. The inputs keep their own reach, because
    # their load is set by the feedback factor and not by symmetry.
    foreach levels [list $sd_levels $gate_levels] ys [list $sd_y $gate_y] \
            conn [list $sd_level $gate_level] xs [list $sd_x $gate_x] {
        for {set k 0} {$k < [llength $levels]} {incr k} {
            set ty [lindex $ys $k]
            set spans {}
            foreach net [lindex $levels $k] {
                set x0 0
                set x1 0
                if {[dict exists $xs $net] && [dict get $conn $net] == $k} {
                    set nx [dict get $xs $net]
                    set x0 [tcl::mathfunc::min {*}$nx]
                    set x1 [tcl::mathfunc::max {*}$nx]
                    set p [partner $net]
                    if {$p ne $net && [dict exists $xs $p] && $net ni {in in_dum}} {
                        set px [dict get $xs $p]
                        if {[side $net] eq "left"} {
                            set x1 [expr {max($x1, -[tcl::mathfunc::min {*}$px])}]
                        } else {
                            set x0 [expr {min($x0, -[tcl::mathfunc::max {*}$px])}]
                        }
                    }
                } elseif {[side $net] ne "both"} {
                    error "row: $net has no contacts on its level"
                }
                add_track $net metal3 $ty $x0 $x1
                lappend spans [list [side $net] $x0 $x1]
            }
            if {[llength $spans] > 1} {
                lassign [lsort -index 0 $spans] left right
                if {[llength $spans] != 2 || [lindex $left 0] ne "left" || [lindex $right 0] ne "right" ||
                        [lindex $left 2] + 1.0 > [lindex $right 1]} {
                    error "row: tracks [lindex $levels $k] overlap"
                }
            }
        }
    }
    return [expr {[lindex $gate_y end] + 0.5}]
}

# Substrate or well tap strip, 1 um tall, from x0 to x1 at y
proc tap {type net x0 x1 y} {
    global taps
    if {$type eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x0 $y $x1 [expr {$y + 1.0}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y + 0.2}] [expr {$x1 - 0.2}] [expr {$y + 0.8}]
    lappend taps [list $net [expr {$y + 0.5}]]
    return [expr {$y + 1.0}]
}

# Stack of vias from metal2 up to metal5 at x, y
proc stack_m2_m5 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.3
    square metal3 $x $y 0.5
    square via3 $x $y 0.3
    square metal4 $x $y 0.5
    square via4 $x $y 0.3
}

# Resistor band; resistors are placed outward from the channel edge at xe
# Each entry is {instance size net_a net_b}.
proc resistors {where xe y entries} {
    global res_size strip_max m5_pitch m5_pitch_bottom
    set dir [expr {$where eq "left" ? -1 : 1}]
    set exits_top {}
    set exits_bot {}
    set x $xe
    set cells {}
    set height 0
    set k 0
    foreach entry $entries {
        lassign $entry inst key net_a net_b
        lassign [dict get $res_size $key] w l
        set strips [expr {int(ceil(double($l) / $strip_max))}]
        set length [expr {double($l) / $strips}]
        # Magic refuses a second cell of the same size placed on the first, so each starts apart
        box values [expr {-400 - 50 * [incr k]}]um -400um [expr {-400 - 50 * $k}]um -400um
        magic::gencell sg13g2::rppd $inst w $w l [format %.3f $length] nx $strips bar 0
        lassign [bbox $inst] x0 y0 x1 y1
        set cell_w [expr {$x1 - $x0}]
        set height [expr {max($height, $y1 - $y0)}]
        set left [expr {$dir < 0 ? $x - $cell_w : $x}]
        lappend cells [list $inst $left $w $length $strips $net_a $net_b]
        set x [expr {$dir < 0 ? $left - 1.0 : $left + $cell_w + 1.0}]
    }

    # count exits on each end
    set n_top 0
    set n_bot 0
    foreach cell $cells {
        lassign $cell inst left w length strips
        incr n_top
        if {$strips % 2 == 0} {incr n_top} else {incr n_bot}
    }
    set base [expr {$y + 1.0 + $n_bot * $m5_pitch_bottom}]
    set k_top 0
    set k_bot 0
    foreach cell $cells {
        lassign $cell inst left w length strips net_a net_b
        select cell $inst
        move to [snap $left]um [snap $base]um
        select clear
        lassign [bbox $inst] x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        set dx [expr {$w + 0.48}]
        set yt [expr {$cy + $length / 2.0 + 0.28}]
        set yb [expr {$cy - $length / 2.0 - 0.28}]
        set xs {}
        for {set j 0} {$j < $strips} {incr j} {
            lappend xs [expr {$cx + ($j - ($strips - 1) / 2.0) * $dx}]
        }

        # series links between strips
        for {set j 0} {$j < $strips - 1} {incr j} {
            set ly [expr {$j % 2 == 0 ? $yb : $yt}]
            rect metal1 [lindex $xs $j] [expr {$ly - 0.1}] [lindex $xs [expr {$j + 1}]] [expr {$ly + 0.1}]
        }

        # terminal exits to metal5 tracks
        set ends [list [list [lindex $xs 0] top $net_a]]
        set last [lindex $xs end]
        if {$strips % 2 == 0} {
            lappend ends [list $last top $net_b]
        } else {
            lappend ends [list $last bot $net_b]
        }
        foreach end $ends {
            lassign $end ex edge net
            if {$edge eq "top"} {
                set ey [expr {$y1 + 1.0 + $k_top * $m5_pitch}]
                rect metal2 [expr {$ex - 0.15}] $yt [expr {$ex + 0.15}] $ey
                incr k_top
            } else {
                set ey [expr {$y0 - 1.0 - $k_bot * $m5_pitch_bottom}]
                rect metal2 [expr {$ex - 0.15}] $ey [expr {$ex + 0.15}] $yb
                incr k_bot
            }
            stack_m2_m5 $ex $ey
            add_track $net metal5 $ey $ex $ex
        }
    }
    return [expr {$base + $height + 1.0 + $n_top * $m5_pitch}]
}

# Capacitor array; units are placed outward from the channel edge at xe
# The top plate takes net_top, the bottom plate net_bot. The top plate exits beside the
# last row, or beside the first where top_row is 0.
proc caps {where xe y name key net_top net_bot {top_row last}} {
    lassign [dict get $::cap_size $key] a units per_row
    set dir [expr {$where eq "left" ? -1 : 1}]
    set rows [expr {int(ceil(double($units) / $per_row))}]
    set plate [expr {$a + 1.2}]
    set pitch [expr {$plate + 2.0}]
    set exit_room 5.0
    set centres {}
    for {set u 0} {$u < $units} {incr u} {
        set i [expr {$u % $per_row}]
        set j [expr {$u / $per_row}]
        set near [expr {$xe + $dir * ($exit_room + $i * $pitch)}]
        set left [expr {$dir < 0 ? $near - $plate : $near}]
        set bottom [expr {$y + $j * $pitch}]
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim ${name}$u w $a l $a
        select cell ${name}$u
        move to [snap $left]um [snap $bottom]um
        select clear
        dict set centres $i,$j [list [expr {$left + $plate / 2.0}] [expr {$bottom + $plate / 2.0}]]
    }
    set inner [expr {$a / 2.0 - 0.8}]

    # join plates
    dict for {ij c} $centres {
        lassign [split $ij ,] i j
        lassign $c cx cy
        foreach {ni nj} [list [expr {$i + 1}] $j $i [expr {$j + 1}]] {
            if {![dict exists $centres $ni,$nj]} continue
            lassign [dict get $centres $ni,$nj] nx ny
            set off [expr {$plate / 2.0 - 3.0}]
            if {$nj == $j} {
                rect metal5 [expr {min($cx, $nx)}] [expr {$cy - $off - 1.0}] [expr {max($cx, $nx)}] [expr {$cy - $off + 1.0}]
                rect metal6 [expr {min($cx, $nx)}] [expr {$cy - 1.0}] [expr {max($cx, $nx)}] [expr {$cy + 1.0}]
            } else {
                rect metal5 [expr {$cx - $off - 1.0}] $cy [expr {$cx - $off + 1.0}] $ny
                rect metal6 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] $ny
            }
        }
    }

    # bottom plate exit from the unit nearest the channel, first row
    lassign [dict get $centres 0,0] cx cy
    set edge [expr {$cx - $dir * $plate / 2.0}]
    set yb [expr {$cy - $a / 4.0}]
    set edge [expr {$cx - $dir * ($plate / 2.0 - 1.0)}]
    add_track $net_bot metal5 $yb $edge $edge

    # top plate exit through TopVia1 beside the array
    if {$top_row eq "last"} {set top_row [expr {$rows - 1}]}
    lassign [dict get $centres 0,$top_row] cx cy
    set yt [expr {$cy + $a / 4.0}]
    set xv [expr {$cx - $dir * ($plate / 2.0 + 2.8)}]
    rect metal6 [expr {min($cx, $xv)}] [expr {$yt - 1.0}] [expr {max($cx, $xv)}] [expr {$yt + 1.0}]
    square metal6 $xv $yt 2.0
    square via5 $xv $yt 1.0
    square metal5 $xv $yt 1.6
    add_track $net_top metal5 $yt $xv $xv
    return [expr {$y + ($rows - 1) * $pitch + $plate + 3.0}]
}

# Top cell
cellname rename (UNNAMED) preamp_pair
load preamp_pair
drc off

# NMOS rows
# Each row lists its devices, then its source and drain levels and its gate levels from the
# bottom up. Source and drain are swapped on some devices: at the dummy end of a mirrored
# row, so that it is the mirror image of the signal end, and in the matched rows, so that
# the fingers where the two amplifiers meet are supplies or cascode sources (n1, p1) and
# never a stage-1 output.
set rows_n {
    {
        {
            {MRS  MR  rep_sig vrep_sig vss}
            {MFS  MF  vlsd_sig rep_sig  vrep_sig}
            {MCBS MCB vcpd_sig vrep_sig vss}
            {MCBD MCB vss      vrep_dum vcpd_dum}
            {MFD  MF  vlsd_dum rep_dum  vrep_dum}
            {MRD  MR  rep_dum vrep_dum vss}
        }
        {{rep_sig rep_dum} {vlsd_sig vlsd_dum} {vrep_sig vrep_dum} {vcpd_sig vcpd_dum} vss}
        {{vrep_sig vrep_dum} {rep_sig rep_dum}}
    }
    {
        {
            {M6S M6 out_sig vrep_sig vss}
            {M5S M5 vdd     st1_sig  out_sig}
            {M5D M5 vdd     st1_dum  out_dum}
            {M6D M6 vss     vrep_dum out_dum}
        }
        {vdd {out_sig out_dum} vss}
        {{vrep_sig vrep_dum} vss {st1_sig st1_dum} vss}
    }
    {
        {
            {M1XL M1X vss    vss    vss}
            {M1AS M1  vss    in     n1_sig}
            {M1AD M1  vss    in_dum n1_dum}
            {M1BD M1  vss    in_dum n1_dum}
            {M1BS M1  vss    in     n1_sig}
            {M1XR M1X vss    vss    vss}
        }
        {vss n1_sig vss n1_dum vss}
        {vss {} in {} vss {} in_dum {}}
    }
    {
        {
            {MGS  MG vss     n1_sig g2_sig}
            {M2AS M2 n1_sig  g2_sig st1_sig}
            {M2AD M2 n1_dum  g2_dum st1_dum}
            {M2BD M2 n1_dum  g2_dum st1_dum}
            {M2BS M2 n1_sig  g2_sig st1_sig}
            {MGD  MG vss     n1_dum g2_dum}
        }
        {vss n1_sig vss n1_dum vss {g2_sig g2_dum} vss st1_sig vss st1_dum vss}
        {{n1_sig n1_dum} vss g2_sig vss g2_dum vss}
    }
}

# PMOS rows
dict set mos_size M4P [list p [expr {1200.0 / $m4_rows}] [expr {120 / $m4_rows}] 1]
set rows_p [list {
    {
        {M3AS M3 p1_sig vcp_sig st1_sig}
        {M3AD M3 p1_dum vcp_dum st1_dum}
        {M3BD M3 p1_dum vcp_dum st1_dum}
        {M3BS M3 p1_sig vcp_sig st1_sig}
    }
    {vdd p1_sig vdd p1_dum vdd vss st1_sig vss st1_dum vss}
    {vdd vcp_sig vdd vcp_dum vdd}
}]
for {set k 0} {$k < $m4_rows} {incr k} {
    set as [list M4AS_$k M4P vdd vbp_sig p1_sig]
    set ad [list M4AD_$k M4P vdd vbp_dum p1_dum]
    set bd [list M4BD_$k M4P vdd vbp_dum p1_dum]
    set bs [list M4BS_$k M4P vdd vbp_sig p1_sig]
    if {$k % 2 == 0} {
        lappend rows_p [list [list $as $ad $bd $bs] {vdd p1_sig vdd p1_dum vdd} {vdd vbp_sig vdd vbp_dum vdd}]
    } else {
        lappend rows_p [list [list $ad $as $bs $bd] {vdd p1_dum vdd p1_sig vdd} {vdd vbp_dum vdd vbp_sig vdd}]
    }
}
lappend rows_p {
    {
        {MGLS MGL vdd     vbp_sig g2_sig}
        {MB1S MB1 vdd     vbp_sig rep_sig}
        {MB0  MB0 vdd     ib      ib}
        {MB1D MB1 vdd     vbp_dum rep_dum}
        {MGLD MGL vdd     vbp_dum g2_dum}
    }
    {vss {g2_sig g2_dum} vss {rep_sig rep_dum} ib vdd}
    {{vbp_sig vbp_dum} ib}
} {
    {
        {MLSS MLS  in      vls_sig vdd}
        {MLDS MLD  vlsd_sig vlsd_sig vdd}
        {MCDS MCD  vcpd_sig vcpd_sig vdd}
        {MCDD MCD  vdd      vcpd_dum vcpd_dum}
        {MLDD MLD  vdd      vlsd_dum vlsd_dum}
        {MLSD MLSD vdd     vls_dum in_dum}
    }
    {vdd {vcpd_sig vcpd_dum} {vlsd_sig vlsd_dum} vss {} {in in_dum}}
    {{vls_sig vls_dum} {vlsd_sig vlsd_dum} {vcpd_sig vcpd_dum}}
}

# Stack rows with a tap strip below and above each
set tap_rows {}
set y 0
foreach spec $rows_n {
    lappend tap_rows [list p vss $y]
    set y [row [expr {$y + 1.3}] {*}$spec]
    set y [expr {$y + 0.3}]
}
lappend tap_rows [list p vss $y]
set y [expr {$y + 3.5}]
set well_bottom [expr {$y - 0.6}]
foreach spec $rows_p {
    set last_tap $y
    lappend tap_rows [list n vdd $y]
    set y [row [expr {$y + 1.3}] {*}$spec]
    set y [expr {$y + 0.3}]
}
set top_half [expr {$row_half + 0.5}]
lappend tap_rows [list n vdd $y $top_half]
set core_top [expr {$y + 1.0}]
set well_top [expr {$core_top + 0.6}]

# Taps and n-well
# Above the tap below the level-shift row the well narrows to that row, so that the input
# tracks run to the channel over the substrate and not over the well.
set tap_half [expr {$core_half + 0.5}]
foreach t $tap_rows {
    lassign $t type net ty half
    if {$half eq ""} {set half $tap_half}
    tap $type $net -$half $half $ty
}
set well_step [expr {$last_tap + 1.6}]
rect nwell [expr {-$tap_half - 0.6}] $well_bottom [expr {$tap_half + 0.6}] $well_step
rect nwell [expr {-$top_half - 0.6}] [expr {$well_step - 0.5}] [expr {$top_half + 0.6}] $well_top

# Channel edges
set chan_left [expr {-$tap_half - 2.0}]
set chan_right [expr {$tap_half + 2.0}]
set outer_left [expr {$chan_left - $channel_slots * $spine_pitch}]
set outer_right [expr {$chan_right + $channel_slots * $spine_pitch}]

# Passives, signal amplifier on the left and dummy on the right
# The dummy column is placed first, and the signal column puts its bias capacitors at the
# same height. The vbp, vcp and vls spines are then mirror images with the same load to
# ground. A few femtofarads of difference on vbp, the gate of M4, move the supply rejection
# by several dB at the slow and fast corners.
foreach where {right left} {
    if {$where eq "left"} {
        set xe [expr {$outer_left - 2.0}]
        set a sig
        set rf RFS
        set cf CFS
        set net_in in
    } else {
        set xe [expr {$outer_right + 2.0}]
        set a dum
        set rf RFD
        set cf CFD
        set net_in in_dum
    }
    set S [string toupper [string index $a 0]]
    set y 0

    # RLS sits between RF and RB to keep the input end of RF away from the bias end of RB
    set y [resistors $where $xe $y [list \
        [list XRF$S $rf out_$a $net_in] \
        [list XRLS$S RLS vrep_$a vss] \
        [list XRB$S RB ib vbp_$a] \
        [list XRCF$S RFLT vcpd_$a vcp_$a] \
        [list XRLF$S RFLT vlsd_$a vls_$a]]]
    set y [caps $where $xe [expr {$y + 2.0}] XCF$S $cf out_$a $net_in]

    # Cd exits its top plate on the first row, so that the dummy input spine is no longer
    # than the signal one. The wide gap above keeps that plate away from CB, whose top plate
    # is vbp_dum.
    if {$a eq "dum"} {
        set y [caps $where $xe [expr {$y + 2.0}] XCD CD in_dum vss 0]
        set y [expr {$y + 12.0}]
        set bias_y $y
    } else {
        set y [expr {max($y, $bias_y)}]
    }
    set y [caps $where $xe [expr {$y + 2.0}] XCB$S CB vbp_$a vdd]
    set y [caps $where $xe [expr {$y + 2.0}] XCCP$S CCP vcp_$a vdd]
    set y [caps $where $xe [expr {$y + 2.0}] XCLS$S CLS vls_$a vdd]
}

# Spines: every track runs to the spine of its net in the channel on its side
set spines {}
set reach {}
foreach t $tracks {
    lassign $t net layer ty x0 x1
    if {$layer eq "metal5"} {
        set sides [expr {$x0 < 0 ? "left" : "right"}]
    } else {
        set sides [side $net]
        if {$sides eq "both"} {set sides {left right}}
    }
    foreach s $sides {dict lappend reach $s,$net $ty}
}
foreach t $taps {
    lassign $t net ty
    foreach s {left right} {dict lappend reach $s,$net $ty}
}
# Spine slots in channel order
# A shield spine covers both its neighbours and every vss tap and metal3 track, which all
# run out to the outermost shields and ground them.
set shields {left {} right {}}
set vss_ys {}
foreach t $taps {
    lassign $t net ty
    if {$net eq "vss"} {lappend vss_ys $ty}
}
foreach t $tracks {
    lassign $t net layer ty
    if {$net eq "vss" && $layer eq "metal3"} {lappend vss_ys $ty}
}
set h [expr {$spine_width / 2.0}]
foreach s {left right} {
    set order [lmap net $channel_order {expr {$s eq "left" ? $net : [partner $net]}}]
    dict for {key ys} $reach {
        lassign [split $key ,] ks net
        if {$ks eq $s && [lsearch -exact $order $net] < 0} {error "no channel slot for $net on the $s"}
    }
    for {set k 0} {$k < [llength $order]} {incr k} {
        set net [lindex $order $k]
        if {$net eq "-"} continue
        if {$s eq "left"} {
            set sx [expr {$chan_left - 0.6 - $k * $spine_pitch}]
        } else {
            set sx [expr {$chan_right + 0.6 + $k * $spine_pitch}]
        }
        if {![dict exists $spines $s,$net]} {
            if {![dict exists $reach $s,$net]} {error "no tracks for $net on the $s"}
            dict set spines $s,$net $sx
            set ys [dict get $reach $s,$net]
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
        } elseif {$net eq "vss"} {
            dict lappend shields $s $sx
            set y0 [tcl::mathfunc::min {*}$vss_ys]
            set y1 [tcl::mathfunc::max {*}$vss_ys]
            foreach n [list [lindex $order [expr {$k - 1}]] [lindex $order [expr {$k + 1}]]] {
                if {[dict exists $reach $s,$n]} {
                    set y1 [tcl::mathfunc::max $y1 {*}[dict get $reach $s,$n]]
                }
            }
        } else {
            error "$net has two slots on the $s"
        }
        rect metal4 [expr {$sx - $h}] [expr {$y0 - 0.3}] [expr {$sx + $h}] [expr {$y1 + 0.3}]
    }
}

# Draw tracks and their vias at the spines
foreach t $tracks {
    lassign $t net layer ty x0 x1
    if {$layer eq "metal5"} {
        set sides [expr {$x0 < 0 ? "left" : "right"}]
        set width $m5_width
        set via via4
    } else {
        set sides [side $net]
        if {$sides eq "both"} {set sides {left right}}
        set width $track_width
        set via via3
    }
    set xs [list $x0 $x1]
    set stops {}
    foreach s $sides {lappend stops [dict get $spines $s,$net]}
    if {$net eq "vss" && $layer eq "metal3"} {
        lappend stops {*}[dict get $shields left] {*}[dict get $shields right]
    }
    foreach sx $stops {
        lappend xs $sx
        square $via $sx $ty 0.3
    }
    set h [expr {$width / 2.0}]
    rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $h}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $h}]
}

# Tap strips run on metal1 out to both supply spines, vss ones on to the outermost shields
foreach t $taps {
    lassign $t net ty
    set xs [list [dict get $spines left,$net] [dict get $spines right,$net]]
    if {$net eq "vss"} {lappend xs {*}[dict get $shields left] {*}[dict get $shields right]}
    set xl [tcl::mathfunc::min {*}$xs]
    set xr [tcl::mathfunc::max {*}$xs]
    rect metal1 [expr {$xl - 0.25}] [expr {$ty - 0.3}] [expr {$xr + 0.25}] [expr {$ty + 0.3}]
    foreach sx $xs {
        square via1 $sx $ty 0.3
        square metal2 $sx $ty 0.5
        square via2 $sx $ty 0.3
        square metal3 $sx $ty 0.5
        square via3 $sx $ty 0.3
    }
}

# Port labels on the spines
set index 1
foreach {net s} {in left out_sig left out_dum right ib left vdd left vss left} {
    set sx [dict get $spines $s,$net]
    set ys [dict get $reach $s,$net]
    set ly [tcl::mathfunc::min {*}$ys]
    box values [snap [expr {$sx - 0.2}]]um [snap [expr {$ly - 0.2}]]um [snap [expr {$sx + 0.2}]]um [snap [expr {$ly + 0.2}]]um
    label $net c metal4
    select area label
    port make $index
    select clear
    incr index
}

# Write
select top cell
puts "preamp_pair: [box values]"
gds write preamp_pair
quit -noprompt
