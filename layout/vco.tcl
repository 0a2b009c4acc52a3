set out [expr {[info exists env(VCO_GDS)] ? $env(VCO_GDS) : "build/layout/vco.gds"}]

drc off
snap internal
load vco -force
box values 0 0 0 0

proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 pad with both metals around it
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# li1 to met1 on a tap strip
proc mcon {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc vwire {x y1 y2 {w 0.16} {layer metal1}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc track {y args} {
    set x1 [tcl::mathfunc::min {*}$args]
    set x2 [tcl::mathfunc::max {*}$args]
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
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
# to its net's met2 track in the channel above its row; the lower gate bars of a row are joined by a
# met1 strip that runs out to the pgate column on the left. Dummies have source and drain on vdd and
# their gate on the strip.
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

# dac: drain net and fingers; segments and binary bits take point-symmetric pairs of slots nearest
# the centre, the base and the pass device share the rest evenly
set dac_rows 5
set dac_columns 50
set dac_end_dummies 3
set dac_centre {
    seg1_d 4 seg2_d 4 seg3_d 4 seg4_d 4 seg5_d 4 seg6_d 4 seg7_d 4 seg8_d 4
    seg9_d 4 seg10_d 4 seg11_d 4 seg12_d 4 seg13_d 4 seg14_d 4 seg15_d 4
    bin1_d 2 bin0_d 1
}
set dac_fill {dacbase 53 pdrain 134}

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
set dummy {vdd pgate vdd}
set array_rows {}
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

set x_vdd 0.6
set x_pgate 1.8
set x_array 2.6
set y 0.0
set row_y {}
set array_nets {}
foreach row $array_rows {
    # tracks: the row's drain nets, then vdd on top beside the next row's tap
    set nets {}
    foreach f $row { lappend nets [lindex $f 0] [lindex $f 2] }
    set nets [lsearch -all -inline -not [lsort -unique $nets] vdd]
    lappend nets vdd
    set i 0
    foreach net $nets {
        set ty($net) [expr {$y + $track0 + $i * $track_pitch}]
        incr i
        if {$net ne "vdd" && $net ni $array_nets} { lappend array_nets $net }
    }

    set x [expr {$x_array + $unit_pitch / 2}]
    foreach f $row {
        box values 0 0 0 0
        set use [getcell $unit_cell]
        select cell $use
        move to [expr {round($x * 200) - $unit_half_w}] [expr {round($y * 200) - $unit_half_h}]
        select clear
        lassign $f left gate right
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

    rect metal1 $x_pgate [expr {$y - 0.685}] [expr {$x_end - $unit_pitch / 2 + 0.98}] [expr {$y - 0.455}]
    tap n [expr {$x_vdd - 0.25}] [expr {$x_end - 0.3}] [expr {$y - 1.2}]
    mcon $x_vdd [expr {$y - 1.2}]
    via1 $x_vdd [expr {$y - 1.2}]
    lappend span(vdd,$y) $x_vdd

    foreach net $nets {
        lappend row_y [list $net $y $ty($net)]
        track $ty($net) {*}[lsort -real $span($net,$y)]
    }
    set y_top [expr {$ty(vdd) + 0.15}]
    set y [expr {$y_top + 0.4 + 1.45}]
}
set y_array_bottom -1.45
set y_array_top $y_top

# columns on the right, one a drain net, joined to the net's track in every row
set x_columns [expr {$x_end + 0.8}]
set i 0
foreach net $array_nets {
    set column($net) [expr {$x_columns + $i * $track_pitch}]
    incr i
}
foreach item $row_y {
    lassign $item net ry y
    if {$net eq "vdd"} continue
    track $y [lindex [lsort -real $span($net,$ry)] 0] $column($net)
    via1 $column($net) $y
    lappend column_y($net) $y
}
foreach net $array_nets {
    set ys [lsort -real $column_y($net)]
    vwire $column($net) [lindex $ys 0] [lindex $ys end]
}

# pgate and vdd columns on the left
vwire $x_vdd $y_array_bottom $y_array_top 0.3 metal2
vwire $x_pgate $y_array_bottom $y_array_top 0.3
rect nwell [expr {$x_vdd - 0.6}] [expr {$y_array_bottom - 0.3}] [expr {$x_end + 0.3}] [expr {$y_array_top + 0.3}]

select top cell
drc on
drc check
drc catchup
lassign [select bbox] x1 y1 x2 y2
puts "vco: [format %.2f [expr {($x2 - $x1) * 0.005}]] um wide, [format %.2f [expr {($y2 - $y1) * 0.005}]] um high"
puts "magic drc: [drc list count total] errors"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
