set out [expr {[info exists env(CP_GDS)] ? $env(CP_GDS) : "build/layout/cp.gds"}]

drc off
snap internal
load cp -force
box values 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# One row of devices: the nmos on the left over a ptap strip, the pmos on the right in one nwell
# over an ntap strip. Source and drain go up on met1 to their net's met2 track in the channel above
# the row, gates go down to the channel below; a net used in both channels is joined by a met1
# column in a gap of the row.
set wmax 2.0
set bar_top [expr {$wmax / 2 + 0.39}]
set up0 [expr {$bar_top + 0.75}]
set tap_y [expr {-$bar_top - 0.75}]
set down0 [expr {$tap_y - 0.9}]
set pitch 0.7

# met2 track of each net: above the row (source and drain), below it (gates)
set above {vss icp_ref dn_src nref_g fol_tail fol_d1 fol_out vctrl up_src icp_up vdd}
set below {nref_g vctrl fol_d1 fol_fb vco_on vco_onb dn dnb rx_onb upb up rx_on}
set i 0
foreach n $above { set ytop($n) [expr {$up0 + $i * $pitch}]; incr i }
set i 0
foreach n $below { set ybot($n) [expr {$down0 - $i * $pitch}]; incr i }

# each placed terminal: net, x, channel
set pins {}

proc place {name kind w l x nets} {
    global pins
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    # the generator puts the device's lower left corner on the box; centre it on (x, 0)
    box values 0 0 0 0
    magic::gencell sky130::$kind $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 1
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move to [expr {round($x * 200) - ($x2 - $x1) / 2}] [expr {-($y2 - $y1) / 2}]
    select clear

    # source and drain go up beside the gate contact bar, the gate goes down from its lower bar
    set bar [expr {max($l / 2 - 0.02, 0.145)}]
    set sd [expr {$bar + 0.225}]
    set top [expr {$w / 2 - 0.1}]
    lassign $nets left gate right

    # the upper gate bar is not wired: grown upwards to the least metal area
    rect metal1 [expr {$x - $bar}] [expr {$w / 2 + 0.16}] [expr {$x + $bar}] [expr {$w / 2 + 0.52}]
    foreach side {-1 1} {
        set inner [expr {$x + $side * ($l / 2 + 0.03)}]
        set outer [expr {$x + $side * ($sd + 0.08)}]
        rect metal1 [expr {min($inner, $outer)}] [expr {-$w / 2}] [expr {max($inner, $outer)}] [expr {$w / 2}]
    }
    lappend pins [list $left [expr {$x - $sd}] above $top]
    lappend pins [list $right [expr {$x + $sd}] above $top]
    lappend pins [list $gate $x below [expr {-$w / 2 - 0.3}]]
}

proc extent {l} { return [expr {max($l / 2.0 - 0.02, 0.145) + 0.6}] }

# left to right, one item a line; "gap NET" is a met1 column for a net used in both channels or on
# a tap strip
set row_text {
    {gap vss}

    # down mirror, ABBA between dummies
    {dev xdm1 sky130_fd_pr__nfet_01v8 0.75 6 {vss vss vss}}
    {dev xref1 sky130_fd_pr__nfet_01v8 0.75 6 {vss nref_g icp_ref}}
    {dev xdn1 sky130_fd_pr__nfet_01v8 0.75 6 {dn_src nref_g vss}}
    {dev xdn2 sky130_fd_pr__nfet_01v8 0.75 6 {vss nref_g dn_src}}
    {dev xref2 sky130_fd_pr__nfet_01v8 0.75 6 {icp_ref nref_g vss}}
    {dev xdm2 sky130_fd_pr__nfet_01v8 0.75 6 {vss vss vss}}

    {gap nref_g}
    {dev xtail sky130_fd_pr__nfet_01v8 1.5 3 {vss nref_g fol_tail}}
    {dev xrefsw sky130_fd_pr__nfet_01v8 0.42 0.15 {icp_ref vco_on nref_g}}
    {dev xrefoff sky130_fd_pr__nfet_01v8 0.42 0.15 {nref_g vco_onb vss}}
    {gap vss}

    # follower pair
    {dev xfin sky130_fd_pr__nfet_01v8_lvt 2 0.5 {fol_d1 vctrl fol_tail}}
    {dev xffb sky130_fd_pr__nfet_01v8_lvt 2 0.5 {fol_tail fol_fb fol_out}}

    # down switches side by side
    {gap vctrl}
    {dev xdnsw sky130_fd_pr__nfet_01v8 0.42 0.15 {dn_src dn vctrl}}
    {dev xdnswb sky130_fd_pr__nfet_01v8 0.42 0.15 {dn_src dnb fol_out}}
    {gap vss}

    {well}
    {gap vdd}
    {dev xprefsw sky130_fd_pr__pfet_01v8 0.42 0.15 {icp_ref vco_onb nref_g}}
    {dev xprefpre sky130_fd_pr__pfet_01v8 0.42 0.15 {vdd vco_on icp_ref}}
    {dev xupen sky130_fd_pr__pfet_01v8 1 0.15 {icp_up rx_onb up_src}}

    # up switches side by side
    {dev xupsw sky130_fd_pr__pfet_01v8 0.84 0.15 {vctrl upb up_src}}
    {dev xupswb sky130_fd_pr__pfet_01v8 0.84 0.15 {up_src up fol_out}}

    # follower load
    {gap vdd}
    {dev xfl1 sky130_fd_pr__pfet_01v8 2 1 {fol_d1 fol_d1 vdd}}
    {dev xfl2 sky130_fd_pr__pfet_01v8 2 1 {vdd fol_d1 fol_out}}
    {gap fol_d1}
    {gap vdd}
}

set row [lsearch -all -inline -not -regexp [split $row_text "\n"] {^\s*(#|$)}]
set x 0.0
set gaps {}
foreach item $row {
    set item [lindex $item 0]
    set kind [lindex $item 0]
    if {$kind eq "gap"} {
        set x [expr {$x + 0.6}]
        lappend gaps [list [lindex $item 1] $x]
        set x [expr {$x + 0.6}]
    } elseif {$kind eq "well"} {
        set well_x $x
        set x [expr {$x + 2.0}]
    } else {
        lassign $item kind name model w l nets
        set e [extent $l]
        set x [expr {$x + $e}]
        place $name $model $w $l $x $nets
        set x [expr {$x + $e}]
    }
}
set width [expr {$x + 0.6}]

# taps: ptap under the nmos, ntap under the pmos in the well
rect psubdiff 0.3 [expr {$tap_y - 0.25}] [expr {$well_x - 0.3}] [expr {$tap_y + 0.25}]
rect psubdiffcont 0.42 [expr {$tap_y - 0.085}] [expr {$well_x - 0.42}] [expr {$tap_y + 0.085}]
rect locali 0.3 [expr {$tap_y - 0.17}] [expr {$well_x - 0.3}] [expr {$tap_y + 0.17}]
set nw_x [expr {$well_x + 1.0}]
rect nwell $nw_x [expr {$tap_y - 0.7}] [expr {$width + 0.4}] [expr {$bar_top + 0.3}]
rect nsubdiff [expr {$nw_x + 0.4}] [expr {$tap_y - 0.25}] [expr {$width - 0.3}] [expr {$tap_y + 0.25}]
rect nsubdiffcont [expr {$nw_x + 0.52}] [expr {$tap_y - 0.085}] [expr {$width - 0.42}] [expr {$tap_y + 0.085}]
rect locali [expr {$nw_x + 0.4}] [expr {$tap_y - 0.17}] [expr {$width - 0.3}] [expr {$tap_y + 0.17}]

# stubs from the terminals to their tracks; dummy gates go to the ptap strip
foreach p $pins {
    lassign $p net px side py
    if {$side eq "above"} {
        vwire $px $py $ytop($net)
        via1 $px $ytop($net)
        lappend span($net,above) $px
    } elseif {$net eq "vss"} {
        vwire $px $py $tap_y
        mcon $px $tap_y
    } else {
        vwire $px $py $ybot($net)
        via1 $px $ybot($net)
        lappend span($net,below) $px
    }
}

# columns: tap to track, or track to track
foreach g $gaps {
    lassign $g net gx
    if {$net eq "vss" || $net eq "vdd"} {
        vwire $gx $tap_y $ytop($net) 0.3
        mcon $gx $tap_y
    } else {
        vwire $gx $ybot($net) $ytop($net) 0.3
        via1 $gx $ybot($net)
        lappend span($net,below) $gx
    }
    via1 $gx $ytop($net)
    lappend span($net,above) $gx
}

# tracks
foreach key [array names span] {
    lassign [split $key ,] net side
    set y [expr {$side eq "above" ? $ytop($net) : $ybot($net)}]
    set xs [lsort -real $span($key)]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.15}]
}

# ports, labelled on their tracks (rx_on is not used inside: a pin of its own)
set ports {vdd vss up upb dn dnb rx_on rx_onb vco_on vco_onb icp_ref icp_up vctrl fol_out fol_fb}
rect metal2 0.3 [expr {$ybot(rx_on) - 0.15}] 1.3 [expr {$ybot(rx_on) + 0.15}]
set span(rx_on,below) 0.8
set i 0
foreach n $ports {
    if {[info exists span($n,above)]} {
        set y $ytop($n)
        set xs [lsort -real $span($n,above)]
    } else {
        set y $ybot($n)
        set xs [lsort -real $span($n,below)]
    }
    set lx [lindex $xs 0]
    box values [um [expr {$lx - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$lx + 0.15}]] [um [expr {$y + 0.15}]]
    label $n FreeSans 0.2um 0 0 0 c metal2
    port make [incr i]
}

select top cell
drc on
drc check
drc catchup
lassign [select bbox] x1 y1 x2 y2
puts "cp: [format %.2f [expr {($x2 - $x1) * 0.005}]] um wide, [format %.2f [expr {($y2 - $y1) * 0.005}]] um high"
puts "magic drc: [drc list count total] errors"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
