set out [expr {[info exists env(VCO_GDS)] ? $env(VCO_GDS) : "build/layout/vco.gds"}]

drc off
snap internal
load vco -force
box values 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# tracks are of the least met2 width (most of a channel's capacitance is theirs), with pads at the vias
proc track {y args} {
    set x1 [tcl::mathfunc::min {*}$args]
    set x2 [tcl::mathfunc::max {*}$args]
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.07}] [expr {$x2 + 0.16}] [expr {$y + 0.07}]
}

# tap strip: ntap in the nwell (vdd), ptap outside it (vss)
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${diff}cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# unit arrays on pgate

# Every finger on pgate is an instance of one 0.5/2 cell. A finger's source and drain go up on met1
# to its net's met2 track in the channel above its row; the lower gate bars of a row's active fingers
# are joined by a met1 strip, taken under the end dummies on met2 to the pgate column on the left.
# Dummies have gate, source and drain on vdd (netgen keeps a dummy whose gate is on another net).
set unit_pitch 3.16
set unit_sd 1.205
set track_pitch 0.6
set track0 1.2

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 unit0 w 0.5 l 2 nf 1 m 1 guard 0 topc 1 botc 1
select cell unit0
set unit_cell [lindex [cellname list children vco] 0]
lassign [select bbox] x1 y1 x2 y2
set unit_half_w [expr {($x2 - $x1) / 2}]
set unit_half_h [expr {($y2 - $y1) / 2}]
delete
select clear

# pass device: two rows under the dac of 67 fingers of the unit's 0.5/2 that share their diffusion,
# with a unit dummy at each end. Its drain is a pole of the V-to-I loop: shared strips halve its
# stubs, and a row of its own keeps other nets' tracks off it.
set pass_rows 2
set pass_fingers 67
set pass_pitch 2.29

# the generator's diffusion sits 0.095 um above its box's centre when only the bottom gate contacts
# are drawn
box values 0 0 0 0
set before [cellname list children vco]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 pass0 w 0.5 l 2 nf $pass_fingers m 1 guard 0 topc 0 botc 1
foreach c [cellname list children vco] {
    if {$c ni $before} { set pass_cell $c }
}
select cell pass0
lassign [select bbox] x1 y1 x2 y2
set pass_half_w [expr {($x2 - $x1) / 2}]
set pass_half_h [expr {($y2 - $y1) / 2}]
set pass_dy 19
delete
select clear

# dac: drain net and fingers; segments and binary bits take point-symmetric pairs of slots nearest
# the centre, the base takes the rest
set dac_rows 4
set dac_columns 29
set dac_end_dummies 3
set dac_centre {
    seg1_d 4 seg2_d 4 seg3_d 4 seg4_d 4 seg5_d 4 seg6_d 4 seg7_d 4 seg8_d 4
    seg9_d 4 seg10_d 4 seg11_d 4 seg12_d 4 seg13_d 4 seg14_d 4 seg15_d 4
    bin1_d 2 bin0_d 1
}
set dac_fill {dacbase 53}

# pump: legs of two stacked fingers (vdd to the middle node, middle node to the output), icp_ref and
# icp_up alternating along each row
set pump_rows 2
set pump_end_dummies 1
set pump_legs {
    {icp_ref_m icp_ref 27}
    {icp_up_m icp_up 27}
}

# dac slots and their point-symmetric pairs, nearest the centre first
set pairs {}
for {set r 0} {$r < $dac_rows} {incr r} {
    for {set c 0} {$c < $dac_columns} {incr c} {
        set i [expr {$r * $dac_columns + $c}]
        set j [expr {($dac_rows - 1 - $r) * $dac_columns + $dac_columns - 1 - $c}]
        if {$i > $j} continue
        set dx [expr {($c - ($dac_columns - 1) / 2.0) * $unit_pitch}]
        set dy [expr {($r - ($dac_rows - 1) / 2.0) * 14.0}]
        lappend pairs [list [expr {hypot($dx, $dy)}] $i $j]
    }
}
set pairs [lsort -real -index 0 $pairs]
set slots_total [expr {$dac_rows * $dac_columns}]
set fingers_total 0
foreach {net n} [concat $dac_centre $dac_fill] { incr fingers_total $n }
if {$fingers_total != $slots_total} { error "dac: $fingers_total fingers for $slots_total slots" }

# centre entries take one pair each in turn, the order reversed every round
set next 0
set loose {}
foreach {net n} $dac_centre { set need($net) $n }
set order [dict keys $dac_centre]
set left [tcl::mathop::+ {*}[dict values $dac_centre]]
while {$left > 0} {
    foreach net $order {
        if {$need($net) == 0} continue
        lassign [lindex $pairs $next] d i j
        incr next
        set slot($i) $net
        if {$need($net) >= 2} {
            set slot($j) $net
            incr need($net) -2
            incr left -2
        } else {
            lappend loose $j
            incr need($net) -1
            incr left -1
        }
    }
    set order [lreverse $order]
}

# fill: an odd entry takes a loose slot, then pairs go to whichever entry lags its share most
foreach {net n} $dac_fill {
    set want($net) $n
    if {$n % 2 && [llength $loose]} {
        set slot([lindex $loose 0]) $net
        set loose [lrange $loose 1 end]
        incr want($net) -1
    }
    set got($net) 0
}
set rest [lrange $pairs $next end]
set k 0
foreach p $rest {
    incr k
    set best ""
    foreach {net n} $dac_fill {
        set lag [expr {$want($net) / 2.0 * $k / [llength $rest] - $got($net)}]
        if {$best eq "" || $lag > $best_lag} { set best $net; set best_lag $lag }
    }
    lassign $p d i j
    set slot($i) $best
    set slot($j) $best
    incr got($best)
}
if {[llength $loose]} { error "dac: loose slots $loose" }

# finger rows, bottom up: each finger {left gate right}
set dummy {vdd vdd vdd}
set array_rows {}
for {set r 0} {$r < $pass_rows} {incr r} {
    set row [list $dummy]
    for {set c 0} {$c < $pass_fingers} {incr c} {
        lappend row [expr {$c % 2 ? {pdrain pgate vdd} : {vdd pgate pdrain}}]
    }
    lappend array_rows [concat $row [list $dummy]]
}
for {set r 0} {$r < $dac_rows} {incr r} {
    set row [lrepeat $dac_end_dummies $dummy]
    for {set c 0} {$c < $dac_columns} {incr c} {
        lappend row [list vdd pgate $slot([expr {$r * $dac_columns + $c}])]
    }
    lappend array_rows [concat $row [lrepeat $dac_end_dummies $dummy]]
}
set legs {}
foreach leg $pump_legs { lappend legs [lindex $leg 2] }
set leg_count [expr {[tcl::mathop::+ {*}$legs] / $pump_rows}]
for {set r 0} {$r < $pump_rows} {incr r} {
    set row [lrepeat $pump_end_dummies $dummy]
    for {set c 0} {$c < $leg_count} {incr c} {
        lassign [lindex $pump_legs [expr {($c + $r) % [llength $pump_legs]}]] middle output
        lappend row [list vdd pgate $middle] [list $middle pgate $output]
    }
    lappend array_rows [concat $row [lrepeat $pump_end_dummies $dummy]]
}

# the map, one letter a finger (drain net), into the log
set letter {pdrain p dacbase b bin0_d l bin1_d m icp_ref_m R icp_up_m U icp_ref r icp_up u vdd .}
foreach row [lreverse $array_rows] {
    set text ""
    foreach f $row {
        set net [lindex $f 2]
        if {[regexp {^seg([0-9]+)_d$} $net -> k]} {
            append text [format %x $k]
        } else {
            append text [dict get $letter $net]
        }
    }
    puts "map: $text"
}

# columns on the left: vdd (met2), pgate, then one a drain net, joined to the net's track in every row
set array_nets {}
foreach row $array_rows {
    foreach f $row {
        foreach net [list [lindex $f 0] [lindex $f 2]] {
            if {$net ne "vdd" && $net ni $array_nets} { lappend array_nets $net }
        }
    }
}
set x_vdd 0.6
set x_pgate 1.8
set i 0
foreach net $array_nets {
    set column($net) [expr {3.0 + $i * $track_pitch}]
    incr i
}
set x_array [expr {$column([lindex $array_nets end]) + 0.8}]
set pump_tracks {icp_ref_m icp_ref {} icp_up icp_up_m}
set pump_row 0
set y 0.0
set row_y {}
set active {}
set array_rows_done {}
set pass_at {}
foreach row $array_rows {
    # tracks: the pass device's drain first, where its stubs are shortest, with a free track
    # beside it (its capacitance is a pole of the V-to-I loop), the other drain nets, then vdd; the
    # pump outputs apart, their order mirrored in the second row so that both see the same wiring
    set nets {}
    foreach f $row { lappend nets [lindex $f 0] [lindex $f 2] }
    set nets [lsearch -all -inline -not [lsort -unique $nets] vdd]
    if {"pdrain" in $nets} {
        set nets [concat pdrain {{}} [lsearch -all -inline -not $nets pdrain]]
    }
    if {"icp_ref" in $nets} {
        set nets [expr {[incr pump_row] % 2 ? $pump_tracks : [lreverse $pump_tracks]}]
    }
    lappend nets vdd
    set i 0
    foreach net $nets {
        set ty($net) [expr {$y + $track0 + $i * $track_pitch}]
        incr i
    }
    set nets [lsearch -all -inline -not $nets {}]

    set x [expr {$x_array + $unit_pitch / 2}]
    set x_dummies {}
    if {[llength $array_rows_done] < $pass_rows} {
        # shared row: dummy, the multi-finger device, dummy; strip k is on vdd for even k
        set x_pass [expr {$x + $unit_half_w / 200.0 + 0.3 + $pass_half_w / 200.0}]
        lappend pass_at [list $x_pass $y]
        set strip0 [expr {$x_pass - $pass_fingers * $pass_pitch / 2}]
        for {set k 0} {$k <= $pass_fingers} {incr k} {
            set sx [expr {$strip0 + $k * $pass_pitch}]
            set net [expr {$k % 2 ? "pdrain" : "vdd"}]
            vwire $sx [expr {$y + 0.15}] $ty($net)
            via1 $sx $ty($net)
            lappend span($net,$y) $sx
            if {$k < $pass_fingers} { lappend active [expr {$sx + $pass_pitch / 2}] }
        }
        set x_dummies [list $x [expr {$x_pass + $pass_half_w / 200.0 + 0.3 + $unit_half_w / 200.0}]]
        set row [list [lindex $row 0] [lindex $row end]]
    }
    foreach f $row {
        if {[llength $x_dummies]} {
            set x [lindex $x_dummies 0]
            set x_dummies [lrange $x_dummies 1 end]
        }
        box values 0 0 0 0
        set use [getcell $unit_cell]
        select cell $use
        move to [expr {round($x * 200) - $unit_half_w}] [expr {round($y * 200) - $unit_half_h}]
        select clear
        lassign $f left gate right
        if {$gate eq "pgate"} {
            lappend active $x
        } else {
            rect metal1 [expr {$x - 1.285}] [expr {$y + 0.455}] [expr {$x + 1.285}] [expr {$y + 0.685}]
        }
        foreach side {-1 1} net [list $left $right] {
            set sx [expr {$x + $side * $unit_sd}]
            rect metal1 [expr {$x + $side * 1.03}] [expr {$y - 0.25}] [expr {$sx + $side * 0.08}] [expr {$y + 0.25}]
            vwire $sx [expr {$y + 0.15}] $ty($net)
            via1 $sx $ty($net)
            lappend span($net,$y) $sx
        }
        set x [expr {$x + $unit_pitch}]
    }
    set x_end [expr {$x - $unit_pitch / 2}]

    set active [lsort -real $active]
    set x1 [lindex $active 0]
    rect metal1 [expr {$x1 - 0.98}] [expr {$y - 0.685}] [expr {[lindex $active end] + 0.98}] [expr {$y - 0.455}]
    via1 $x1 [expr {$y - 0.57}]
    via1 $x_pgate [expr {$y - 0.57}]
    rect metal2 $x_pgate [expr {$y - 0.72}] $x1 [expr {$y - 0.42}]
    set active {}
    tap n [expr {$x_vdd - 0.25}] [expr {$x_end - 0.3}] [expr {$y - 1.2}]
    mcon $x_vdd [expr {$y - 1.2}]
    via1 $x_vdd [expr {$y - 1.2}]
    lappend span(vdd,$y) $x_vdd

    foreach net $nets {
        lappend row_y [list $net $y $ty($net)]
        track $ty($net) {*}[lsort -real $span($net,$y)]
    }
    set y_top [expr {$ty([lindex $nets end]) + 0.15}]
    set y [expr {$y_top + 0.4 + 1.45}]
    lappend array_rows_done $row
}
set y_array_bottom -1.45
set y_array_top $y_top

foreach item $row_y {
    lassign $item net ry y
    if {$net eq "vdd"} continue
    track $y [lindex [lsort -real $span($net,$ry)] end] $column($net)
    via1 $column($net) $y
    lappend column_y($net) $y
}
foreach net $array_nets {
    set ys [lsort -real $column_y($net)]
    vwire $column($net) [lindex $ys 0] [lindex $ys end]
}

vwire $x_vdd $y_array_bottom $y_array_top 0.3 metal2
vwire $x_pgate $y_array_bottom $y_array_top 0.3
rect nwell [expr {$x_vdd - 0.6}] [expr {$y_array_bottom - 0.3}] [expr {$x_end + 0.3}] [expr {$y_array_top + 0.3}]

# rows below the arrays
unset ty

# Every other device is drawn as NF fingers of W/NF side by side, the pmos in a row above a shared
# channel and the nmos in a row below it. Sources and drains go to their net's met2 track in that
# channel, pmos gates up to a channel above the pmos row, nmos gates down to one below the nmos row.
# A net used in more than one channel is joined by a met1 column through both rows, placed at the
# end of the group, or at a join item, where it first needs one. A device is written as in the
# schematic:
#   {NAME DRAIN GATE SOURCE BULK MODEL W L NF}
#   {mesh PATTERN DEVICE DEVICE}   fingers of two devices in the order of PATTERN (a, b)
#   {resistor NAME TOP BOTTOM}     R_vi, drawn under the rows from the foot of TOP's column
#   {join}                         columns here for the nets that need one

# v-to-i cascode and R_vi (drawn under the rows, its rvi_top end on a column here), placed right
# after the dac switches: the pass drain's tracks stay short, and the dac's drain tracks end before
# the ota
set vi {
    {xpcas rvi_top gcas pdrain pdrain pfet_01v8_lvt 24 0.35 6}
    {resistor xrvi rvi_top vss}
}

# ota: the native pair between dummies, fold sources and output mirror interdigitated
set ota {
    {xpiota iota iota vdd vdd pfet_01v8 8 1 4}
    {mesh abbaabba {xpsrca fa iota vdd vdd pfet_01v8 9.6 0.5 4} {xpsrcb fb2 iota vdd vdd pfet_01v8 9.6 0.5 4}}
    {xpnb nb iota vdd vdd pfet_01v8 8 1 4}
    {xpfca na gcas fa fa pfet_01v8_lvt 4 0.5 2}
    {xpfcb pgate gcas fb2 fb2 pfet_01v8_lvt 4 0.5 2}
    {xnnb nb nb vss vss nfet_01v8 2 0.5 2}
    {xntail tail nb vss vss nfet_01v8 8 0.5 6}
    {xdnat vss vss vss vss nfet_03v3_nvt 4 0.6 1}
    {mesh abba {xninfb fa ota_fb tail vss nfet_03v3_nvt 8 0.6 2} {xninref fb2 vctrl tail vss nfet_03v3_nvt 8 0.6 2}}
    {xdnat vss vss vss vss nfet_03v3_nvt 4 0.6 1}
    {mesh abba {xnma na na vss vss nfet_01v8 1 0.5 2} {xnmb pgate na vss vss nfet_01v8 1 0.5 2}}
}

# pass-gate slew
set slew {
    {xpbup pgate fa vdd vdd pfet_01v8 3 0.5 1}
    {xpbsten bse vco_onb vdd vdd pfet_01v8 1 0.15 1}
    {xpbst st rp bse vdd pfet_01v8 0.42 0.5 1}
    {xprep rp pgate vdd vdd pfet_01v8 8 2 16}
    {xnboost pgate st vss vss nfet_01v8 2 0.5 1}
    {xnstd st st vss vss nfet_01v8 0.5 0.5 1}
    {xnstpd st nb vss vss nfet_01v8 0.5 0.5 1}
    {xnsm rp nb vss vss nfet_01v8 0.42 3 1}
}

# cascode bias (its capacitor is drawn at the left, under the arrays' columns)
set cascode_bias {
    {xpcben cbs vco_onb vdd vdd pfet_01v8 1 0.15 1}
    {xpcb gcas gcas cbs vdd pfet_01v8_lvt 4.2 0.8 2}
    {xncb gcas nb vss vss nfet_01v8 2 0.5 2}
}

# dac switches
set dac_switches {
    {xnswbase dacbase vco_on osc_n vss nfet_01v8_lvt 2 0.15 2}
    {xnswbin0 bin0_d bin0 osc_n vss nfet_01v8_lvt 0.42 0.15 1}
    {xnswbin1 bin1_d bin1 osc_n vss nfet_01v8_lvt 0.42 0.15 1}
}
for {set k 1} {$k <= 15} {incr k} {
    lappend dac_switches [list xnswseg$k seg${k}_d seg$k osc_n vss nfet_01v8_lvt 0.42 0.15 1]
}

# power-down switches
set power_down {
    {xpoffiota iota vco_on vdd vdd pfet_01v8 0.42 0.15 1}
    {xpoffpg pgate vco_on vdd vdd pfet_01v8 0.42 0.15 1}
    {xpofftail tail vco_on vdd vdd pfet_01v8 0.42 0.15 1}
    {xpoffosc osc_p vco_on vdd vdd pfet_01v8 0.42 0.15 1}
    {xnoffnb nb vco_onb vss vss nfet_01v8 0.42 0.15 1}
    {xnoffna na vco_onb vss vss nfet_01v8 0.42 0.15 1}
    {xnoffst st vco_onb vss vss nfet_01v8 0.42 0.15 1}
    {xnoffrp rp vco_onb vss vss nfet_01v8 0.42 0.15 1}
    {xnoffcb gcas vco_onb vss vss nfet_01v8 0.42 0.15 1}
    {xnoffosc osc_n vco_onb vss vss nfet_01v8 0.42 0.15 1}
}

# ring tile

# The ring, its bias diodes, clamps, capacitors and clock buffers are drawn as a tile of their own
# right of the rows, which it meets by osc_n, osc_p, vdd and vss alone. The five stage cells are
# identical and stand in a row in the order 0 4 1 3 2, so that no ring net spans more than two cells
# of 4 um. A cell, bottom up: ptap (vss), nmos starve (two stacked devices of two fingers, gates
# joined between them and on the osc_n rail above), clamp rail, nmos switch and nmos clamp, three
# met2 tracks for the ring nets, pmos switch and pmos clamp, clampb rail, pmos starve (gates on the
# osc_p rail below it), ntap (vdd). The starves' sources and drains run on met2 columns through both
# devices, the drain column straight on to its switch. Each node's capacitor lies over its cell's
# nmos starve, its top plate strapped on met4 up to the node's track; 4 um is the least pitch at
# which the capacitors keep capm.11 from their neighbours' plates. Every node's track and strap are
# grown to one length, so the five nodes carry equal wiring. The reference diodes are cells of the
# same starve devices at the left end, matched to the starves; the clock buffers follow stage 2 at
# the right end.
set ring_order {0 4 1 3 2}
set ring_pitch 4.0
set ring_cap_w 1
set ring_cap_l 1.5
array set ring_height {
    vss 0 starve_n 1.4 starve_n2 3.6 n 5.95 a 7.15 b 7.75 c 8.35 p 10.1 starve_p 13.55 starve_p2 16.85
    vdd 18.95
}
set ring_height(osc_n) [expr {$ring_height(starve_n2) + 0.775}]
set ring_height(clamp) [expr {$ring_height(n) - 1.23}]
set ring_height(clampb) [expr {$ring_height(p) + 1.77}]
set ring_height(osc_p) [expr {$ring_height(starve_p) - 1.32}]
# ring nets that are a stage's input and output are never on neighbouring tracks where they overlap
array set ring_track {ring0 a ring1 a ring2 c ring3 b ring4 c buf1 b buf2 a buf1d c clk b clkb b}

# each device is a generated kit cell centred on (x, y), gate contacts at both ends
set ring_cells {}
proc ring_device {model w l nf x y} {
    global ring_cells
    set key "$model $w $l $nf"
    if {![dict exists $ring_cells $key]} {
        box values 0 0 0 0
        set name ring_gen[dict size $ring_cells]
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 1
        dict set ring_cells $key [instance list celldef $name]
        select cell $name
        delete
        select clear
    }
    box values 0 0 0 0
    getcell [dict get $ring_cells $key] child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

proc ring_via {net x} {
    global ringy ring_track ring_x
    via1 $x $ringy($ring_track($net))
    lappend ring_x($net) $x
}

# a starve or reference device of four fingers (W/4 by 1 um) as two stacked devices of two, at near
# (next to the switches) and far (next to the rail): sources on met2 columns to the rail, the drain
# on a met2 column from the far device to the near one
proc ring_starve {model w xc near far} {
    global ringy
    ring_device $model $w 1 2 $xc $near
    ring_device $model $w 1 2 $xc $far
    set pad [expr {$w > 1 ? 1.205 : 0.66}]
    set y1 [expr {min($near, $far) + $pad}]
    set y2 [expr {max($near, $far) - $pad}]
    rect metal1 [expr {$xc - 1.125}] $y1 [expr {$xc + 1.125}] $y2
    set rail [expr {$far > $near ? $ringy(vdd) : $ringy(vss)}]
    foreach x [list [expr {$xc - 1.29}] [expr {$xc + 1.29}]] {
        via1 $x $near
        via1 $x $far
        vwire $x $near $rail 0.14 metal2
        via1 $x $rail
    }
    via1 $xc $near
    via1 $xc $far
    vwire $xc $near $far 0.14 metal2
}

proc ring_drain_to_gate {xc y dx rail} {
    set x [expr {$xc + $dx}]
    rect metal2 [expr {min($xc, $x) - 0.07}] [expr {$y - 0.07}] [expr {max($xc, $x) + 0.07}] [expr {$y + 0.07}]
    vwire $x [expr {$y + ($rail > $y ? -0.07 : 0.07)}] $rail 0.14 metal2
    via1 $x $rail
}

# a pmos over an nmos at x (L = 0.15): gates joined at x, drains on a met1 column at x + drain, the
# outer gate contacts grown to the least metal area; sources either jogged out to met1 columns to
# the rails, or left on their strips
proc ring_pair {x pmodel wp nmodel wn {sources rails} {drain 0.5}} {
    global ringy
    ring_device $pmodel $wp 0.15 1 $x $ringy(p)
    ring_device $nmodel $wn 0.15 1 $x $ringy(n)
    set ptop [expr {$ringy(p) + $wp / 2.0}]
    set pbot [expr {$ringy(p) - $wp / 2.0}]
    set ntop [expr {$ringy(n) + $wn / 2.0}]
    set nbot [expr {$ringy(n) - $wn / 2.0}]
    set xd [expr {$x + $drain}]
    rect metal1 [expr {$x - 0.07}] [expr {$ntop + 0.16}] [expr {$x + 0.07}] [expr {$pbot - 0.16}]
    rect metal1 [expr {$x + 0.105}] $pbot [expr {$xd + 0.07}] [expr {$pbot + 0.15}]
    rect metal1 [expr {$x + 0.105}] [expr {$ntop - 0.15}] [expr {$xd + 0.07}] $ntop
    rect metal1 [expr {$xd - 0.07}] [expr {$ntop - 0.15}] [expr {$xd + 0.07}] [expr {$pbot + 0.15}]
    rect metal1 [expr {$x - 0.145}] [expr {$ptop + 0.16}] [expr {$x + 0.145}] [expr {$ptop + 0.48}]
    rect metal1 [expr {$x - 0.145}] [expr {$nbot - 0.48}] [expr {$x + 0.145}] [expr {$nbot - 0.16}]
    if {$sources eq "rails"} {
        rect metal1 [expr {$x - 0.67}] [expr {$ptop - 0.15}] [expr {$x - 0.105}] $ptop
        rect metal1 [expr {$x - 0.67}] [expr {$ptop - 0.15}] [expr {$x - 0.53}] $ringy(vdd)
        rect metal1 [expr {$x - 0.67}] $nbot [expr {$x - 0.105}] [expr {$nbot + 0.15}]
        rect metal1 [expr {$x - 0.67}] $ringy(vss) [expr {$x - 0.53}] [expr {$nbot + 0.15}]
    }
}

proc ring_inverter {x wp wn in out} {
    ring_pair $x pfet_01v8 $wp nfet_01v8 $wn
    ring_via $in $x
    ring_via $out [expr {$x + 0.5}]
}

# one stage cell at xc: switches at xc + 0.22 (their sources on the starves' drain columns), their
# drains 0.85 um from the gate column to keep the stage's input off its output, the clamp 1.49 um
# right of the switches on the stage's output
proc ring_stage {k xc} {
    global ringy
    set out ring$k
    set in ring[expr {($k + 4) % 5}]
    ring_starve nfet_01v8 1 $xc $ringy(starve_n2) $ringy(starve_n)
    ring_starve pfet_01v8_lvt 2 $xc $ringy(starve_p) $ringy(starve_p2)
    set x [expr {$xc + 0.22}]
    ring_pair $x pfet_01v8 2 nfet_01v8 1 none 0.85
    via1 $xc [expr {$ringy(p) + 0.6}]
    vwire $xc [expr {$ringy(p) + 0.6}] $ringy(starve_p) 0.14 metal2
    via1 $xc [expr {$ringy(n) - 0.3}]
    vwire $xc $ringy(starve_n2) [expr {$ringy(n) - 0.3}] 0.14 metal2
    ring_via $in $x
    ring_via $out [expr {$x + 0.85}]

    # clamp: drain on the switches' drain, gate to its rail, source on met2 to its supply
    set xk [expr {$x + 1.49}]
    if {$k % 2 == 0} {
        set row n
        set rail vss
        ring_device nfet_01v8 0.42 0.15 1 $xk $ringy(n)
        rect metal1 [expr {$xk - 0.145}] $ringy(clamp) [expr {$xk + 0.145}] [expr {$ringy(n) - 0.37}]
        rect metal1 [expr {$xk - 0.145}] [expr {$ringy(n) + 0.37}] [expr {$xk + 0.145}] [expr {$ringy(n) + 0.69}]
    } else {
        set row p
        set rail vdd
        ring_device pfet_01v8 0.42 0.15 1 $xk $ringy(p)
        rect metal1 [expr {$xk - 0.145}] [expr {$ringy(p) + 0.37}] [expr {$xk + 0.145}] $ringy(clampb)
        rect metal1 [expr {$xk - 0.145}] [expr {$ringy(p) - 0.69}] [expr {$xk + 0.145}] [expr {$ringy(p) - 0.37}]
    }
    rect metal1 [expr {$x + 0.105}] [expr {$ringy($row) - 0.07}] [expr {$xk - 0.105}] [expr {$ringy($row) + 0.07}]
    via1 [expr {$xk + 0.22}] $ringy($row)
    vwire [expr {$xk + 0.22}] $ringy($row) $ringy($rail) 0.14 metal2
    via1 [expr {$xk + 0.22}] $ringy($rail)
    return $xk
}

# the node's capacitor over the nmos starves, its top plate as high as the via stack on the node's
# track at xt allows (1.34 um from the stack's met3), strapped on met4 to it; its bottom plate on
# met2 down to the vss rail on the next cell's source column; returns the strap's length
proc ring_capacitor {net xt xc} {
    global ringy ring_track ring_x ring_cap_w ring_cap_l ring_cap_cell
    set ty $ringy($ring_track($net))
    via2 $xt $ty
    lappend ring_x($net) $xt
    rect metal3 [expr {$xt - 0.2}] [expr {$ty - 0.92}] [expr {$xt + 0.2}] [expr {$ty + 0.2}]
    rect via3 [expr {$xt - 0.16}] [expr {$ty - 0.86}] [expr {$xt + 0.16}] [expr {$ty - 0.54}]
    set top [expr {$ringy(a) - 2.28}]
    set cy [expr {$top - $ring_cap_l / 2.0}]
    set strap [expr {$top - 0.595}]
    rect metal4 [expr {$xt - 0.2}] $strap [expr {$xt + 0.2}] [expr {$ty - 0.5}]
    set cx [expr {$xt + 0.73}]
    if {![info exists ring_cap_cell]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ring_cap w $ring_cap_w l $ring_cap_l lmin 1.0 wmin 1.0
        set ring_cap_cell [instance list celldef ring_cap]
        select cell ring_cap
        delete
        select clear
    }
    box values 0 0 0 0
    getcell $ring_cap_cell child 0 0 parent [expr {round($cx * 200)}] [expr {round($cy * 200)}]
    set bx [expr {$xc + 2.71}]
    set by [expr {$ringy(starve_n2) + 0.6}]
    via2 $bx $by
    vwire $bx $by $ringy(vss) 0.14 metal2
    via1 $bx $ringy(vss)
    return [expr {$ty - 0.5 - $strap}]
}

# the tile with its vss rail at y0 and the first reference cell at x0
proc ring_tile {x0 y0} {
    global ring_height ringy ring_order ring_pitch ring_x ring_label ring_columns ring_track
    foreach {name h} [array get ring_height] { set ringy($name) [expr {$y0 + $h}] }

    # reference diodes: xpref over xnpref, xnref left of them; each drain column jogs aside to its
    # gate rail
    set xc [expr {$x0 + $ring_pitch}]
    ring_starve pfet_01v8_lvt 2 $xc $ringy(starve_p) $ringy(starve_p2)
    ring_drain_to_gate $xc $ringy(starve_p) 0.645 $ringy(osc_p)
    ring_starve nfet_01v8 1 $xc $ringy(starve_n2) $ringy(starve_n)
    ring_drain_to_gate $xc $ringy(starve_n2) -0.645 $ringy(osc_p)
    ring_starve nfet_01v8 1 $x0 $ringy(starve_n2) $ringy(starve_n)
    ring_drain_to_gate $x0 $ringy(starve_n2) 0.645 $ringy(osc_n)

    # stages
    set clamps {}
    set clampbs {}
    for {set j 0} {$j < 5} {incr j} {
        set k [lindex $ring_order $j]
        set xc [expr {$x0 + ($j + 2) * $ring_pitch}]
        set xk [ring_stage $k $xc]
        if {$k % 2 == 0} { lappend clamps $xk } else { lappend clampbs $xk }
        set strap($k) [ring_capacitor ring$k [expr {$xc + 1.57}] $xc]
    }
    set x_stages_end [expr {$xc + 1.125}]

    # each node's track and strap grown to the longest, away from the other net of its stage that it
    # would run beside (ring2 into its run to the buffer)
    set longest 0
    foreach k {0 1 2 3 4} {
        set xs [lsort -real $ring_x(ring$k)]
        set length($k) [expr {[lindex $xs end] - [lindex $xs 0] + $strap($k)}]
        set longest [expr {max($longest, $length($k))}]
    }
    puts "ring wiring before growing: [lmap k {0 1 2 3 4} { format "ring%d %.2f" $k $length($k) }]"
    foreach k {0 1 2 3 4} side {-1 1 1 1 -1} {
        set xs [lsort -real $ring_x(ring$k)]
        set end [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs end]}]
        lappend ring_x(ring$k) [expr {$end + $side * ($longest - $length($k))}]
    }

    # clock buffers: ring2 to buf1 to buf2 and, through the always-on pass gate, to buf1d; the
    # keepers between buf2 and buf1d; two fingers each for the clk and clkb drivers
    set x [expr {$xc + 3.4}]
    ring_inverter $x 2 0.42 ring2 buf1
    set x [expr {$x + 1.6}]
    ring_inverter $x 1 0.42 buf1 buf2
    set xt [expr {$x + 1.8}]
    set xp [expr {$xt + 1.9}]
    ring_device nfet_01v8 0.42 0.15 1 $xt $ringy(n)
    ring_device pfet_01v8 0.42 0.15 1 $xp $ringy(p)
    set nbot [expr {$ringy(n) - 0.21}]
    set ntop [expr {$ringy(n) + 0.21}]
    set pbot [expr {$ringy(p) - 0.21}]
    set ptop [expr {$ringy(p) + 0.21}]
    foreach side {-1 1} net {buf1 buf1d} {
        set cx [expr {$xt + $side * 0.6}]
        rect metal1 [expr {$xt + $side * 0.105}] $nbot [expr {$xt + $side * 0.67}] [expr {$nbot + 0.15}]
        vwire $cx $nbot $ringy($ring_track($net)) 0.14
        ring_via $net $cx
        set cx [expr {$xp + $side * 0.6}]
        rect metal1 [expr {$xp + $side * 0.105}] [expr {$ptop - 0.15}] [expr {$xp + $side * 0.67}] $ptop
        vwire $cx $ptop $ringy($ring_track($net)) 0.14
        ring_via $net $cx
    }
    vwire $xt [expr {$ntop + 0.16}] $ringy(vdd) 0.14
    rect metal1 [expr {$xt - 0.145}] [expr {$nbot - 0.48}] [expr {$xt + 0.145}] [expr {$nbot - 0.16}]
    vwire $xp $ringy(vss) [expr {$pbot - 0.16}] 0.14
    rect metal1 [expr {$xp - 0.145}] [expr {$ptop + 0.16}] [expr {$xp + 0.145}] [expr {$ptop + 0.48}]
    set x [expr {$xt + 3.5}]
    foreach {wp wn in out} {0.42 0.42 buf2 buf1d 0.42 0.42 buf1d buf2 1.2 1 buf2 clk 1.2 1 buf2 clk
            1.2 1 buf1d clkb 1.2 1 buf1d clkb} {
        ring_inverter $x $wp $wn $in $out
        set x [expr {$x + 1.6}]
    }
    set x1 [expr {$x0 - 2.2}]
    set x2 [expr {$x - 1.6 + 1.2}]

    # tracks; nets sharing a height stay 0.5 um apart, and all stay clear of xnpref's drain column,
    # which rises through their heights
    foreach net [array names ring_x] {
        set xs [lsort -real $ring_x($net)]
        set span($net) [list [lindex $xs 0] [lindex $xs end]]
        track $ringy($ring_track($net)) {*}$xs
    }
    set x_column [expr {$x0 + $ring_pitch - 0.645}]
    foreach net [array names span] {
        lassign $span($net) a1 a2
        if {$a1 < $x_column + 0.5 && $x_column < $a2 + 0.5} { error "ring track $net crosses xnpref's drain column" }
    }
    foreach a [array names span] {
        foreach b [array names span] {
            if {$a ne $b && $ring_track($a) eq $ring_track($b)} {
                lassign $span($a) a1 a2
                lassign $span($b) b1 b2
                if {$a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} { error "ring tracks $a and $b overlap" }
            }
        }
    }

    # rails: gates of the starves and reference diodes, clamp gates, supplies
    set left [dict create {*}$ring_columns]
    rect metal1 [dict get $left osc_n] [expr {$ringy(osc_n) - 0.115}] $x_stages_end [expr {$ringy(osc_n) + 0.115}]
    rect metal1 [dict get $left osc_p] [expr {$ringy(osc_p) - 0.115}] $x_stages_end [expr {$ringy(osc_p) + 0.115}]
    set clamps [lsort -real $clamps]
    set clampbs [lsort -real $clampbs]
    rect metal1 [expr {[lindex $clamps 0] - 0.3}] [expr {$ringy(clamp) - 0.07}] \
        [expr {[lindex $clamps end] + 0.3}] [expr {$ringy(clamp) + 0.07}]
    rect metal1 [expr {[lindex $clampbs 0] - 0.3}] [expr {$ringy(clampb) - 0.07}] \
        [expr {[lindex $clampbs end] + 0.3}] [expr {$ringy(clampb) + 0.07}]
    set ring_label(clamp) [list [lindex $clamps 0] $ringy(clamp) metal1]
    set ring_label(clampb) [list [lindex $clampbs 0] $ringy(clampb) metal1]
    set ring_label(clk) [list [lindex [lsort -real $ring_x(clk)] 0] $ringy(b) metal2]
    set ring_label(clkb) [list [lindex [lsort -real $ring_x(clkb)] 0] $ringy(b) metal2]
    tap p $x1 $x2 $ringy(vss)
    rect metal1 [dict get $left vss] [expr {$ringy(vss) - 0.17}] $x2 [expr {$ringy(vss) + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$ringy(vss) - 0.085}] [expr {$x2 - 0.2}] [expr {$ringy(vss) + 0.085}]
    tap n $x1 $x2 $ringy(vdd)
    rect metal1 [dict get $left vdd] [expr {$ringy(vdd) - 0.2}] $x2 [expr {$ringy(vdd) + 0.2}]
    rect viali [expr {$x1 + 0.2}] [expr {$ringy(vdd) - 0.085}] [expr {$x2 - 0.2}] [expr {$ringy(vdd) + 0.085}]
    rect nwell [expr {$x1 - 0.3}] [expr {$ringy(p) - 1.6}] [expr {$x2 + 0.3}] [expr {$ringy(vdd) + 0.55}]
    puts "ring tile: [format %.2f [expr {$x2 - $x1}]] um wide, [format %.2f [expr {$ringy(vdd) - $ringy(vss) + 0.8}]] um high, at [format %.2f $x1] [format %.2f [expr {$ringy(vss) - 0.25}]]"
}

set groups {dac_switches vi ota slew cascode_bias power_down}

# first pass: x of every finger and column, the channels each net uses
proc extent {l} { return [expr {max($l / 2.0 - 0.02, 0.145) + 0.6}] }

set rx(p) $x_array
set rx(n) $x_array
set fingers {}
set columns {}
set wells {}
set width(p) 0.42
set width(n) 0.42

# room in a row
proc take {row room} {
    global rx
    set at $rx($row)
    set rx($row) [expr {$rx($row) + $room}]
    return $at
}

proc use {net channel} {
    global channels
    if {![info exists channels($net)] || $channel ni $channels($net)} { lappend channels($net) $channel }
}

# a column for a net through both rows, or from a tap strip to the channel (from the ntap it
# crosses the nmos row's stubs in the channel, so it takes room in both rows)
proc column {net kind} {
    global rx columns last_column
    if {$kind ne "n"} {
        set at [expr {max($rx(p), $rx(n))}]
        set rx(p) $at
        set rx(n) $at
        set at [take p 1.2]
        set rx(n) $rx(p)
    } else {
        set at [take $kind 1.2]
    }
    lappend columns [list $net $kind [expr {$at + 0.6}]]
    set last_column($net) [expr {$at + 0.6}]
}

proc finger {name model w l nets} {
    global fingers wells width rx
    regexp {__([np])fet} $model -> row
    lassign $nets drain gate source bulk
    if {$row eq "p" && ([llength $wells] == 0 || [lindex $wells end 0] ne $bulk)} {
        if {[llength $wells]} {
            lset wells end 2 $rx(p)
            take p 2.0
        }
        set x1 $rx(p)
        column $bulk p
        lappend wells [list $bulk $x1 0]
    }
    set e [extent $l]
    set at [expr {[take $row [expr {2 * $e}]] + $e}]
    lappend fingers [list $name $model $w $l $at $source $gate $drain]
    set width($row) [expr {max($width($row), $w)}]
    use $source m
    use $drain m
    use $gate [expr {$row eq "p" ? "t" : "b"}]
}

proc device {d} {
    lassign $d name drain gate source bulk model w l nf
    for {set f 0} {$f < $nf} {incr f} {
        finger $name$f sky130_fd_pr__$model [expr {double($w) / $nf}] $l [list $drain $gate $source $bulk]
    }
}

# a column for each net that has come to use more than one channel; it runs through both rows, so
# a channel that the net uses later gets a via on the same column
set joined {}
proc join_channels {} {
    global channels joined
    foreach net [lsort [array names channels]] {
        if {[llength $channels($net)] > 1 && ![dict exists $joined $net]} {
            column $net both
            dict set joined $net $channels($net)
        }
    }
}

foreach group $groups {
    set rx(p) [set rx(n) [expr {max($rx(p), $rx(n))}]]
    column vss n
    foreach item [set $group] {
        if {$item eq "join"} {
            join_channels
        } elseif {[lindex $item 0] eq "resistor"} {
            use [lindex $item 2] r
        } elseif {[lindex $item 0] eq "mesh"} {
            lassign $item mesh pattern a b
            set count(a) 0
            set count(b) 0
            foreach letter [split $pattern ""] {
                set d [set $letter]
                lassign $d name drain gate source bulk model w l nf
                finger $name[incr count($letter)] sky130_fd_pr__$model [expr {double($w) / $nf}] $l [list $drain $gate $source $bulk]
            }
            if {$count(a) != [lindex $a 8] || $count(b) != [lindex $b 8]} { error "mesh $pattern does not match $a $b" }
        } else {
            device $item
        }
    }
    join_channels
}
lset wells end 2 $rx(p)
set x_rows_end [expr {max($rx(p), $rx(n))}]

# every via's x in each channel, known before the tracks get their heights
proc pin {net c x} {
    global reach
    lappend reach($net,$c) $x
}
foreach f $fingers {
    lassign $f name model w l fx source gate drain
    regexp {__([np])fet} $model -> row
    set sd [expr {max($l / 2.0 - 0.02, 0.145) + 0.225}]
    pin $source m [expr {$fx - $sd}]
    pin $drain m [expr {$fx + $sd}]
    pin $gate [expr {$row eq "p" ? "t" : "b"}] $fx
}
foreach c $columns {
    lassign $c net kind cx
    if {$kind eq "both"} {
        foreach ch $channels($net) { pin $net $ch $cx }
    } else {
        pin $net m $cx
    }
}
pin pgate m $x_pgate
pin vdd m $x_vdd
foreach net $array_nets {
    if {[info exists channels($net)]} { pin $net m $column($net) }
}
set x_riser [expr {$x_rows_end + 1.5}]
pin vss b $x_riser
# the ring tile right of the rows, osc_n, osc_p, vdd and vss taken up to it on met1 columns
set ring_columns {}
foreach net {vdd osc_p osc_n vss} dx {3.0 3.6 4.2 4.8} {
    lappend ring_columns $net [expr {$x_rows_end + $dx}]
    pin $net m [expr {$x_rows_end + $dx}]
}

# left block, under the arrays' columns: C_x with its bottom plate on the pass drain's column, R_x
# from C_x's top plate to na's track, and the cascode bias capacitor below on the vdd column. The kit's
# generator allows only its fixed widths of high-po poly; wmax is raised to draw R_x's 0.5 um.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrx w 0.5 l 9 wmin 0.35 wmax 0.5 nx 1 guard 0
select cell xrx
rotate 90
lassign [select bbox] x1 y1 x2 y2
set rx_length [expr {($x2 - $x1) * 0.005}]
select clear
set cx_side 13
set x_cx [expr {$column(pdrain) + 0.6}]
set x_nx [expr {$x_cx + $cx_side + 3.6}]
set x_na [expr {$x_nx - 2.1 + $rx_length + 0.6}]
set x_gcas [expr {($x_pgate + $column(pdrain)) / 2}]
pin na b $x_na
pin gcas m $x_gcas

# tracks: nets whose spans do not overlap share a height (left-edge packing); two nets of the
# V-to-I loop are not put on neighbouring heights where their spans overlap
set loop_nets {fa fb2 na tail nb iota gcas pgate pdrain rvi_top ota_fb}
proc pack {c} {
    global reach loop_nets
    set spans {}
    foreach key [array names reach *,$c] {
        set net [lindex [split $key ,] 0]
        set xs [lsort -real $reach($key)]
        lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
    }
    set levels {}
    set slot {}
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net lo hi
        for {set i 0} {1} {incr i} {
            if {$i == [llength $levels]} { lappend levels {} }
            set free 1
            foreach j [list [expr {$i - 1}] $i [expr {$i + 1}]] {
                if {$j < 0 || $j >= [llength $levels]} continue
                foreach other [lindex $levels $j] {
                    lassign $other o olo ohi
                    set near [expr {$lo < $ohi + 0.8 && $olo < $hi + 0.8}]
                    if {$near && ($j == $i || ($net in $loop_nets && $o in $loop_nets))} { set free 0 }
                }
            }
            if {$free} break
        }
        lset levels $i [concat [lindex $levels $i] [list $span]]
        dict set slot $net $i
    }
    return [list $slot [llength $levels]]
}

# channels in y, from the top: pmos gates, ntap, pmos, sources and drains, nmos, ptap, nmos gates
set top_t -3.0
lassign [pack t] level levels
dict for {net i} $level { set yt($net) [expr {$top_t - $i * $track_pitch}] }
set tap_p [expr {$top_t - ($levels - 1) * $track_pitch - 0.9}]
set y_p [expr {$tap_p - $width(p) / 2 - 1.14}]
set y_via1 [expr {$y_p - $width(p) / 2 - 0.98}]
set y_via2 [expr {$y_via1 - 0.5}]
set top_m [expr {$y_via2 - 0.6}]
lassign [pack m] level levels
dict for {net i} $level { set ym($net) [expr {$top_m - $i * $track_pitch}] }
set y_n [expr {$top_m - ($levels - 1) * $track_pitch - $width(n) / 2 - 1.14}]
set tap_n [expr {$y_n - $width(n) / 2 - 1.14}]
lassign [pack b] level levels
dict for {net i} $level { set yb($net) [expr {$tap_n - 0.9 - $i * $track_pitch}] }
set y_bottom [expr {$tap_n - 0.9 - ($levels - 1) * $track_pitch - 0.16}]
puts "rows: t $top_t tap_p $tap_p p $y_p m $top_m n $y_n tap_n $tap_n bottom $y_bottom"

proc track_y {net channel} {
    global yt ym yb yr
    return [set y${channel}($net)]
}

# second pass: devices, stubs to the tracks
set cells {}
foreach f $fingers {
    lassign $f name model w l fx source gate drain
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set key "$model $w $l"
    regexp {__([np])fet} $model -> row
    set fy [expr {$row eq "p" ? $y_p : $y_n}]
    set dir [expr {$row eq "p" ? -1 : 1}]
    box values 0 0 0 0
    if {[dict exists $cells $key]} {
        select cell [getcell [dict get $cells $key]]
    } else {
        set before [cellname list children vco]
        magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 1
        foreach c [cellname list children vco] {
            if {$c ni $before} { dict set cells $key $c }
        }
        select cell $name
    }
    lassign [select bbox] x1 y1 x2 y2
    move to [expr {round($fx * 200) - ($x2 - $x1) / 2}] [expr {round($fy * 200) - ($y2 - $y1) / 2}]
    select clear

    set bar [expr {max($l / 2 - 0.02, 0.145)}]
    set sd [expr {$bar + 0.225}]
    # the gate is taken from the bar on the gate channel's side; the other bar grows to the least
    # metal area, away from the device
    set far [expr {$fy + $dir * ($w / 2 + 0.16)}]
    rect metal1 [expr {$fx - $bar}] $far [expr {$fx + $bar}] [expr {$far + $dir * 0.36}]
    foreach side {-1 1} net [list $source $drain] {
        set inner [expr {$fx + $side * ($l / 2 + 0.03)}]
        set outer [expr {$fx + $side * ($sd + 0.08)}]
        rect metal1 $inner [expr {$fy - $w / 2}] $outer [expr {$fy + $w / 2}]
        set sx [expr {$fx + $side * $sd}]
        set ty $ym($net)
        if {$row eq "n"} {
            vwire $sx [expr {$fy + $w / 2 - 0.1}] $ty
            via1 $sx $ty
        } else {
            vwire $sx [expr {$fy - $w / 2 + 0.1}] $y_via1
            via1 $sx $y_via1
            vwire $sx $y_via1 $y_via2 0.3 metal2
            via2 $sx $y_via2
            vwire $sx $y_via2 $ty 0.36 metal3
            via2 $sx $ty
        }
        lappend spread($net,m) $sx
    }
    set gc [expr {$row eq "p" ? "t" : "b"}]
    set ty [track_y $gate $gc]
    vwire $fx [expr {$fy - $dir * ($w / 2 + 0.3)}] $ty
    via1 $fx $ty
    lappend spread($gate,$gc) $fx
}

# R_vi lying under the rows, from the foot of rvi_top's column to the right; its far end returns on
# met2 under it to a riser onto the nmos gates' vss track beside the rows.
set y_res [expr {$y_bottom - 7.0}]
set yr(rvi_top) $y_res
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrvi w 0.69 l 95.3 nx 1 guard 0
select cell xrvi
rotate 90
lassign [select bbox] x1 y1 x2 y2
set res_length [expr {($x2 - $x1) * 0.005}]
set x_res $last_column(rvi_top)
move to [expr {round(($x_res - 1.05) * 200)}] [expr {round($y_res * 200) - ($y2 - $y1) / 2}]
select clear
set x_return [expr {$x_res - 2.1 + $res_length}]
vwire $x_return $y_res [expr {$y_res - 1.5}]
via1 $x_return [expr {$y_res - 1.5}]
rect metal2 $x_return [expr {$y_res - 1.65}] $x_riser [expr {$y_res - 1.35}]
via1 $x_riser [expr {$y_res - 1.5}]
vwire $x_riser [expr {$y_res - 1.5}] $yb(vss)
via1 $x_riser $yb(vss)
lappend spread(vss,b) $x_riser

# left block: R_x under R_vi's row, C_x's top plate on met4 from R_x's far end, its bottom plate on
# met2 from the pass drain's column; the cascode bias capacitor below, its top plate on met4 up to
# gcas's track left of the rows, its bottom plate on met2 from the vdd column. C_x is turned so that
# the strap to its top plate does not cross the bottom plate's contact strip, which the generator
# brings up to met4.
set y_rx [expr {$y_res - 3.5}]
select cell xrx
lassign [select bbox] x1 y1 x2 y2
move to [expr {round(($x_nx - 1.05) * 200)}] [expr {round($y_rx * 200) - ($y2 - $y1) / 2}]
select clear
set y_cx [expr {$y_rx - 1.4}]
via1 $x_nx $y_rx
vwire $x_nx $y_rx [expr {$y_rx - 0.7}] 0.3 metal2
via2 $x_nx [expr {$y_rx - 0.7}]
vwire $x_nx [expr {$y_rx - 0.7}] $y_cx 0.36 metal3
via3 $x_nx $y_cx
set x_na_end [expr {$x_na - 0.6}]
via1 $x_na_end $y_rx
rect metal2 [expr {$x_na_end - 0.15}] [expr {$y_rx - 0.15}] $x_na [expr {$y_rx + 0.15}]
via2 $x_na $y_rx
vwire $x_na $y_rx $yb(na) 0.36 metal3
via2 $x_na $yb(na)
lappend spread(na,b) $x_na

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcx w $cx_side l $cx_side
select cell xcx
rotate 180
move to [expr {round($x_cx * 200)}] [expr {round(($y_cx - $cx_side / 2.0 - 0.2) * 200)}]
select clear
rect metal4 [expr {$x_cx + $cx_side / 2.0 + 1.66}] [expr {$y_cx - 0.2}] [expr {$x_nx + 0.2}] [expr {$y_cx + 0.2}]
set y_pd [expr {$y_cx - 3.0}]
vwire $column(pdrain) $ym(pdrain) $y_pd
via1 $column(pdrain) $y_pd
rect metal2 [expr {$column(pdrain) - 0.15}] [expr {$y_pd - 0.15}] [expr {$x_cx + 0.93}] [expr {$y_pd + 0.15}]
via2 [expr {$x_cx + 0.93}] $y_pd

set y_ccb [expr {$y_cx - $cx_side / 2.0 - 4.4}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccb w 5 l 5
select cell xccb
move to [expr {round($x_cx * 200)}] [expr {round(($y_ccb - 2.7) * 200)}]
select clear
set y_vdd [expr {$y_ccb - 1.5}]
vwire $x_vdd $ym(vdd) $y_vdd
via1 $x_vdd $y_vdd
rect metal2 [expr {$x_vdd - 0.15}] [expr {$y_vdd - 0.15}] [expr {$x_cx + 5.93}] [expr {$y_vdd + 0.15}]
via2 [expr {$x_cx + 5.93}] $y_vdd
rect metal4 [expr {$x_gcas - 0.2}] [expr {$y_ccb - 0.2}] [expr {$x_cx + 2.7}] [expr {$y_ccb + 0.2}]
set y_gcas_via [expr {$ym(gcas) - 1.3}]
vwire $x_gcas $y_ccb $y_gcas_via 0.4 metal4
via3 $x_gcas $y_gcas_via
vwire $x_gcas $y_gcas_via $ym(gcas) 0.36 metal3
via2 $x_gcas $ym(gcas)
lappend spread(gcas,m) $x_gcas

# ring tile
ring_tile [expr {$x_rows_end + 8.0}] [expr {$top_m + 1.2}]
foreach {net x} $ring_columns {
    via1 $x $ym($net)
    lappend spread($net,m) $x
    vwire $x $ym($net) $ringy($net)
}

# columns
foreach c $columns {
    lassign $c net kind cx
    set ys {}
    if {$kind eq "both"} {
        foreach ch $channels($net) {
            set ty [track_y $net $ch]
            via1 $cx $ty
            lappend spread($net,$ch) $cx
            lappend ys $ty
        }
    } else {
        if {"m" ni $channels($net)} { error "$net has no track for its tap" }
        set ty $ym($net)
        via1 $cx $ty
        lappend spread($net,m) $cx
        set tap_y [expr {$kind eq "p" ? $tap_p : $tap_n}]
        mcon $cx $tap_y
        set ys [list $ty $tap_y]
    }
    vwire $cx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

# the arrays' pgate, vdd and drain columns down to the channel
vwire $x_pgate $y_array_bottom $ym(pgate)
via1 $x_pgate $ym(pgate)
lappend spread(pgate,m) $x_pgate
via1 $x_vdd $y_array_bottom
vwire $x_vdd $y_array_bottom $ym(vdd)
via1 $x_vdd $ym(vdd)
lappend spread(vdd,m) $x_vdd
foreach net $array_nets {
    if {![info exists ym($net)]} continue
    vwire $column($net) [lindex [lsort -real $column_y($net)] 0] $ym($net)
    via1 $column($net) $ym($net)
    lappend spread($net,m) $column($net)
}

# tracks, checked against every via placed
foreach key [array names spread] {
    set xs [lsort -real $reach($key)]
    foreach v $spread($key) {
        if {$v < [lindex $xs 0] - 0.01 || $v > [lindex $xs end] + 0.01} { error "$key: via at $v off its track" }
    }
}
foreach key [array names reach] {
    lassign [split $key ,] net c
    track [track_y $net $c] {*}$reach($key)
}

# wells and taps
foreach w $wells {
    lassign $w bulk x1 x2
    rect nwell $x1 [expr {$y_p - $width(p) / 2 - 0.6}] $x2 [expr {$tap_p + 0.5}]
    tap n [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $tap_p
}
tap p [expr {$x_array + 0.2}] [expr {$x_rows_end - 0.2}] $tap_n


# the pass device's rows, placed after every other generated device: placed earlier, the next
# generated cell's instance went missing in Magic 8.3.629
foreach at $pass_at {
    lassign $at x_pass y
    box values 0 0 0 0
    select cell [getcell $pass_cell]
    move to [expr {round($x_pass * 200) - $pass_half_w}] [expr {round($y * 200) - $pass_half_h - $pass_dy}]
    select clear
}

# ports, labelled on a track of theirs (the pump outputs on their columns)
set ports {vdd vss vctrl bin0 bin1 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13
    seg14 seg15 vco_on vco_onb clamp clampb iota icp_ref icp_up clk clkb rvi_top ota_fb}
set i 0
foreach net $ports {
    if {[info exists ring_label($net)]} {
        lassign $ring_label($net) lx ly layer
    } elseif {[info exists column($net)]} {
        set lx $column($net)
        set ly [lindex [lsort -real $column_y($net)] end]
        set layer metal1
    } else {
        foreach c {m t b} {
            if {[info exists reach($net,$c)]} break
        }
        set lx [lindex [lsort -real $reach($net,$c)] 0]
        set ly [track_y $net $c]
        set layer metal2
    }
    box values [um [expr {$lx - 0.15}]] [um [expr {$ly - 0.15}]] [um [expr {$lx + 0.15}]] [um [expr {$ly + 0.15}]]
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make [incr i]
}

select top cell
drc on
drc check
drc catchup
lassign [select bbox] x1 y1 x2 y2
puts "vco: [format %.2f [expr {($x2 - $x1) * 0.005}]] um wide, [format %.2f [expr {($y2 - $y1) * 0.005}]] um high"
puts "magic drc: [drc list count total] errors"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "  $why at [lmap v $b { format %.2f [expr {$v * 0.005}] }]"
    }
}
file mkdir [file dirname $out]
gds write $out
quit -noprompt
