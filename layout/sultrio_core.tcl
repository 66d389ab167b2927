# sultrio_core: final inverters, six output stacks and seven sense gates, drawn with the PDK's device generators

# Coordinates are Magic internal units of 5 nm; u converts from um.
set out_dir build/layout
file mkdir $out_dir
drc off
snap internal
load sultrio_core

proc u {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc name_net {name layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name center $layer
}

proc pin {name layer x1 y1 x2 y2} {
    name_net $name $layer $x1 $y1 $x2 $y2
    port make
}

# via stack from met2 up to met4 at one point
proc land {x y} {
    rect via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal3 [expr {$x - 70}] [expr {$y - 70}] [expr {$x + 70}] [expr {$y + 70}]
    rect via3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# met4 pad with a via4 up to met5
proc via4_at {x y} {
    rect metal4 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
    rect via4 [expr {$x - 125}] [expr {$y - 125}] [expr {$x + 125}] [expr {$y + 125}]
}

# One device from the PDK generator, centred at (cx, cy), with its wiring: the gate
# bars joined by a met2 bar on the left, the even source/drain stripes on a met2
# strap and met3 plate over the top half, the odd ones over the bottom half, and
# optionally the guard ring tied on the right to the top plate, the bottom plate
# or a stub of its own. A finger under 1.5 um leaves no room for via2 over its
# halves, so it takes its gate from the top only, its bottom net from a plate under
# the diffusion and its top net from a pad beside the guard ring.
proc device {name model w nf cx cy left_bar body} {
    global dev
    set h [expr {[u $w] / 2}]
    set small [expr {$h < 300}]
    box 0 0 0 0
    set extra {}
    if {$body ne ""} { lappend extra viagr 100 }
    if {$small} { lappend extra botc 0 }
    magic::gencell sky130::$model $name w $w l 0.15 nf $nf guard 1 {*}$extra
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set bw [expr {$bx2 - $bx1}]
    set bh [expr {$by2 - $by1}]
    move to [expr {$cx - $bw / 2}] [expr {$cy - $bh / 2}]
    select clear

    set xs0 [expr {$cx - $nf * 48 - 23}]
    set xs1 [expr {$cx + $nf * 48 + 23}]
    set gx [expr {$cx + $bw / 2 - 53}]

    # gate bars, wider on the long devices to keep their end-to-end resistance down
    set bar [expr {$nf > 50 ? 400 : 200}]
    set sides {1 -1}
    if {$small} { set sides {1} }
    foreach side $sides {
        rect metal1 $xs0 [expr {$cy + $side * ($h + 30)}] $xs1 [expr {$cy + $side * ($h + 100)}]
        rect via1 [expr {$xs0 + 20}] [expr {$cy + $side * ($h + 35)}] [expr {$xs1 - 20}] [expr {$cy + $side * ($h + 95)}]
        rect metal2 $left_bar [expr {$cy + $side * ($h + 30)}] $xs1 [expr {$cy + $side * ($h + $bar)}]
    }
    set lx2 [expr {$cx - $nf * 48 - 90}]
    rect metal2 $left_bar [expr {$cy - $h - $bar}] $lx2 [expr {$cy + $h + $bar}]

    # source and drain straps
    rect metal2 $xs0 [expr {$cy + 15}] $xs1 [expr {$cy + $h - 30}]
    rect metal2 $xs0 [expr {$cy - $h + 30}] $xs1 [expr {$cy - 15}]
    # a short via needs the wider enclosure across the stripe
    set half [expr {$small ? 32 : 26}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i * 2 - $nf) * 48}]
        if {$i % 2 == 0} {
            rect via1 [expr {$x - $half}] [expr {$cy + 15}] [expr {$x + $half}] [expr {$cy + $h - 30}]
        } else {
            rect via1 [expr {$x - $half}] [expr {$cy - $h + 30}] [expr {$x + $half}] [expr {$cy - 15}]
        }
    }
    if {$small} {
        # bottom net under the diffusion, top net beside the guard ring
        rect metal2 $xs0 [expr {$cy - $h - 220}] $xs1 [expr {$cy - 15}]
        rect via2 [expr {$xs0 + 20}] [expr {$cy - $h - 200}] [expr {$xs1 - 20}] [expr {$cy - $h - 60}]
        set bottom [list [expr {$cy - $h - 210}] [expr {$cy - $h - 50}]]
        rect metal3 $xs0 [lindex $bottom 0] $xs1 [lindex $bottom 1]
        rect metal2 $xs0 [expr {$cy + 15}] [expr {$gx + 40}] [expr {$cy + $h - 30}]
        rect metal2 [expr {$gx - 40}] [expr {$cy + 15}] [expr {$gx + 40}] [expr {$cy + $h + 200}]
        rect via2 [expr {$gx - 30}] [expr {$cy + $h + 50}] [expr {$gx + 30}] [expr {$cy + $h + 190}]
        set top [list [expr {$cy + $h + 40}] [expr {$cy + $h + 200}]]
        rect metal3 [expr {$gx - 40}] [lindex $top 0] [expr {$gx + 50}] [lindex $top 1]
        set top_x0 [expr {$gx - 40}]
        set top_x1 [expr {$gx + 50}]
        set bottom_x0 $xs0
    } else {
        rect via2 [expr {$xs0 + 20}] [expr {$cy + 55}] [expr {$xs1 - 20}] [expr {$cy + $h - 40}]
        rect via2 [expr {$xs0 + 20}] [expr {$cy - $h + 40}] [expr {$xs1 - 20}] [expr {$cy - 55}]
        set top [list [expr {$cy + 40}] [expr {$cy + $h - 10}]]
        set bottom [list [expr {$cy - $h + 10}] [expr {$cy - 40}]]
        rect metal3 $xs0 [lindex $top 0] $xs1 [lindex $top 1]
        rect metal3 $xs0 [lindex $bottom 0] $xs1 [lindex $bottom 1]
        set top_x0 $xs0
        set top_x1 $xs1
        set bottom_x0 $xs0
    }

    # body tie
    if {$body eq "top" && $small} {
        rect via1 [expr {$gx - 40}] [expr {$cy + 15}] [expr {$gx + 40}] [expr {$cy + $h - 30}]
    } elseif {$body eq "top" || $body eq "bottom"} {
        lassign [set $body] y1 y2
        rect via1 [expr {$gx - 40}] $y1 [expr {$gx + 40}] $y2
        rect via2 [expr {$gx - 30}] [expr {$y1 + 10}] [expr {$gx + 30}] [expr {$y2 - 10}]
        rect metal3 $xs0 $y1 [expr {$gx + 50}] $y2
        if {$body eq "top"} { set top_x1 [expr {$gx + 50}] }
    } elseif {$body eq "right"} {
        rect via1 [expr {$gx - 20}] [expr {$cy - 50}] [expr {$gx + 60}] [expr {$cy + 50}]
        rect via2 [expr {$gx - 10}] [expr {$cy - 40}] [expr {$gx + 50}] [expr {$cy + 40}]
        rect metal3 [expr {$gx - 20}] [expr {$cy - 50}] [expr {$gx + 60}] [expr {$cy + 50}]
    }
    set dev($name) [dict create cx $cx cy $cy h $h xs0 $xs0 xs1 $xs1 gx $gx \
        top $top bottom $bottom top_x0 $top_x0 top_x1 $top_x1 bottom_x0 $bottom_x0]
}

proc dget {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# Floorplan
# Three slices side by side, slice k holding PU k, PD k and the final inverter of phase k.
# Rows from the top: PU supply-side, PU drain-side, drain channel, PD drain-side,
# PD supply-side, final inverter n and p, sense gates, rails. The gate trunks lie
# between the inverters and the stacks, so every path from an inverter up to a stack
# gate has the same vertical length whichever trunk it takes.
set pitch [u 168]
set finger [u 5]
set y_pu_supply [u 72]
set y_pu_drain [u 62]
set y_pd_drain [u 44]
set y_pd_supply [u 34]
set y_inv_n [u 14]
set y_inv_p [u 4]
set trunk_y [list [u 29.2] [u 19.6] [u 10]]
set x_left [u -4]
set x_right [expr {2 * $pitch + [u 186]}]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# bus names, A to C
set phases {ab bb cb}
proc phase {k} { return [expr {($k % 3 + 3) % 3}] }

# left margin: four riser slots, then the devices
proc slot_x {sx j} { return [expr {$sx + [u 1.2] + $j * [u 2.2]}] }
proc dev_cx {sx nf} { return [expr {$sx + [u 9.8] + $nf * 48}] }

for {set k 0} {$k < 3} {incr k} {
    set sx [expr {$k * $pitch}]
    set n [expr {$k + 1}]
    set lb [expr {$sx + [u 0.2]}]
    device pu${n}s $pfet 5 300 [dev_cx $sx 300] $y_pu_supply $lb top
    device pu${n}d $pfet 5 300 [dev_cx $sx 300] $y_pu_drain $lb ""
    device pd${n}d $nfet 5 100 [dev_cx $sx 100] $y_pd_drain $lb ""
    device pd${n}s $nfet 5 100 [dev_cx $sx 100] $y_pd_supply $lb bottom
    device inv${n}n $nfet 5 88 [dev_cx $sx 88] $y_inv_n $lb top
    device inv${n}p $pfet 5 176 [dev_cx $sx 176] $y_inv_p $lb bottom

    # middle nodes, reaching right to the sense risers
    set right_end [expr {[dget pu${n}s gx] + [u 6]}]
    rect metal3 [dget pu${n}s xs0] [expr {$y_pu_drain + 40}] $right_end [expr {$y_pu_supply - 40}]
    rect metal3 [dget pd${n}s xs0] [expr {$y_pd_supply + 40}] [expr {$sx + [u 101]}] [expr {$y_pd_drain - 40}]
    # inverter output
    rect metal3 [dget inv${n}p xs0] [expr {$y_inv_p + 40}] [dget inv${n}p xs1] [expr {$y_inv_n - 40}]
    # inputs: the inverter's two gate bars joined on the left
    rect metal2 $lb [expr {$y_inv_p - $finger / 2 - 400}] [expr {$sx + [u 9.3]}] [expr {$y_inv_n + $finger / 2 + 400}]
    set input [lindex {a b c} $k]
    pin $input metal2 $lb [expr {$y_inv_n}] [expr {$lb + 200}] [expr {$y_inv_n + 200}]
}

# Supply and drain bands, full width on met3
set top_band [expr {$y_pu_supply + $finger / 2 + [u 4]}]
set bottom_band [expr {$y_inv_p - $finger / 2 - [u 3]}]
rect metal3 $x_left [expr {$y_pu_supply + 40}] $x_right $top_band
rect metal3 $x_left [expr {$y_pd_drain + 40}] $x_right [expr {$y_pu_drain - 40}]
rect metal3 $x_left [expr {$y_inv_n + 40}] $x_right [expr {$y_pd_supply - 40}]
rect metal3 $x_left $bottom_band $x_right [expr {$y_inv_p - 40}]
pin vddpa metal3 $x_left [expr {$top_band - 400}] [expr {$x_left + 400}] $top_band
pin drn metal3 $x_left [expr {$y_pu_drain - 440}] [expr {$x_left + 400}] [expr {$y_pu_drain - 40}]
pin vss metal3 $x_left [expr {$y_pd_supply - 440}] [expr {$x_left + 400}] [expr {$y_pd_supply - 40}]
pin vddd metal3 $x_left $bottom_band [expr {$x_left + 400}] [expr {$bottom_band + 400}]

# one well over every stack pfet, so the drain-side devices take vddpa through it
rect nwell [expr {[dget pu1s xs0] - [u 1]}] [expr {$y_pu_drain - $finger / 2 - [u 0.9]}] \
    [expr {[dget pu3s gx] + [u 0.3]}] [expr {$y_pu_supply + $finger / 2 + [u 0.9]}]

# Gate buses
# One procedure draws every bus: a met5 trunk over the whole width, a met4 riser up
# from its inverter and four met4 risers down from the stack gates. The trunks have
# one length and width, and every inverter-to-gate path has the same vertical length,
# so the buses differ only in where along the trunk each riser lands.
proc gate_bus {k} {
    global pitch trunk_y x_left x_right phases y_pu_supply y_pu_drain y_pd_drain y_pd_supply y_inv_p
    set ty [lindex $trunk_y $k]
    set width [u 8]
    rect metal5 $x_left [expr {$ty - $width / 2}] [expr {$x_right - [u 6]}] [expr {$ty + $width / 2}]
    name_net [lindex $phases $k] metal5 $x_left [expr {$ty - 200}] [expr {$x_left + 400}] [expr {$ty + 200}]

    # drain-side PU of slice k, supply-side PU and drain-side PD of slice k+1,
    # supply-side PD of slice k+2; the landing is on the half away from the full-width bands
    set taps [list \
        [list $k 1 [expr {$y_pu_drain + [u 1.5]}]] \
        [list [phase [expr {$k + 1}]] 0 [expr {$y_pu_supply - [u 1.5]}]] \
        [list [phase [expr {$k + 1}]] 2 [expr {$y_pd_drain - [u 1.5]}]] \
        [list [phase [expr {$k + 2}]] 3 [expr {$y_pd_supply + [u 1.5]}]]]
    foreach tap $taps {
        lassign $tap slice slot y
        set x [slot_x [expr {$slice * $pitch}] $slot]
        land $x $y
        rect metal4 [expr {$x - [u 0.8]}] $y [expr {$x + [u 0.8]}] $ty
        via4_at $x $ty
    }

    # final inverter output of slice k
    set x [expr {$k * $pitch + [u 30]}]
    set y [expr {$y_inv_p + [u 1]}]
    via3_at $x $y
    rect metal4 [expr {$x - [u 0.8]}] $y [expr {$x + [u 0.8]}] $ty
    via4_at $x $ty
}
for {set k 0} {$k < 3} {incr k} { gate_bus $k }

# Sense gates
# A column of four devices per tap with met4 slots: tap, sns, sel, sel_b on the left,
# vddd, vss, vddpa on the right. The tap slot continues up to its middle node.
set y_rail_vss [u -34]
set y_rail_vddpa [u -38]
set y_rail_mid [u -42]
set y_rail_drn [u -46]
set rail_half [u 1.1]

proc slot {x y1 y2} { rect metal4 [expr {$x - 80}] $y1 [expr {$x + 80}] $y2 }

proc stub {x1 x2 y1 y2 slot_x} {
    rect metal3 [expr {min($x1, $slot_x - 70)}] $y1 [expr {max($x2, $slot_x + 70)}] $y2
    via3_at $slot_x [expr {($y1 + $y2) / 2}]
}

proc sense_gate {index x tap_y rail_y} {
    global nfet pfet bottom_band y_rail_vss y_rail_vddpa finger
    set tap $x
    set sns [expr {$x + [u 2.2]}]
    set sel [expr {$x + [u 4.4]}]
    set selb [expr {$x + [u 6.6]}]
    set vddd [expr {$x + [u 14]}]
    set vss [expr {$x + [u 16.2]}]
    set vddpa [expr {$x + [u 18.4]}]
    set cx [expr {$x + [u 10.4]}]
    set lb [expr {$x + [u 7.6]}]
    set top [expr {$bottom_band - [u 5]}]

    set ypp [expr {$top - [u 3.5]}]
    set ynp [expr {$ypp - [u 7.5]}]
    set yni [expr {$ynp - [u 6]}]
    set ypi [expr {$yni - [u 5]}]
    device sp$index $pfet 4 2 $cx $ypp $lb right
    device sn$index $nfet 4 1 $cx $ynp $lb ""
    device si$index $nfet 1 1 $cx $yni $lb top
    device sq$index $pfet 2 1 $cx $ypi $lb top

    # plates to slots: tap on top of both pass devices, sns below them
    foreach name [list sp$index sn$index] {
        lassign [dget $name top] y1 y2
        stub $tap [dget $name top_x0] $y1 $y2 $tap
        lassign [dget $name bottom] y1 y2
        stub $sns [dget $name bottom_x0] $y1 $y2 $sns
    }
    foreach name [list si$index sq$index] {
        lassign [dget $name bottom] y1 y2
        stub $selb [dget $name bottom_x0] $y1 $y2 $selb
    }
    lassign [dget sq$index top] y1 y2
    stub [dget sq$index top_x1] $vddd $y1 $y2 $vddd
    lassign [dget si$index top] y1 y2
    stub [dget si$index top_x1] $vss $y1 $y2 $vss
    set yb [dget sp$index cy]
    stub [expr {[dget sp$index gx] + 60}] $vddpa [expr {$yb - 50}] [expr {$yb + 50}] $vddpa

    # gates: sel on the pass nfet and the local inverter, sel_b on the pass pfet
    foreach name [list sp$index sn$index si$index sq$index] {
        set y [expr {[dget $name cy] + [dget $name h] + 60}]
        set x_gate [expr {$lb + 60}]
        rect via2 [expr {$x_gate - 40}] $y [expr {$x_gate + 40}] [expr {$y + 100}]
        stub $x_gate [expr {$x_gate + 70}] $y [expr {$y + 100}] [expr {$name eq "sp$index" ? $selb : $sel}]
    }

    # slots
    set low [expr {$ypi - [u 2]}]
    slot $tap [expr {[dget sn$index cy] + 30}] $tap_y
    via3_at $tap [expr {$tap_y - 40}]
    slot $sns [expr {$rail_y - [u 1]}] [expr {$ypp - 30}]
    slot $sel $low [expr {$ypp + [u 3.2]}]
    slot $selb $low [expr {$ypp + [u 3.2]}]
    slot $vddd [expr {$ypi + 30}] [expr {$bottom_band + [u 1]}]
    via3_at $vddd [expr {$bottom_band + [u 0.5]}]
    slot $vss [expr {$y_rail_vss - [u 1]}] [expr {$yni + $finger / 2}]
    slot $vddpa [expr {$y_rail_vddpa - [u 1]}] [expr {$ypp + 40}]
    via4_at $sns $rail_y
    via4_at $vss $y_rail_vss
    via4_at $vddpa $y_rail_vddpa
    pin sel$index metal4 [expr {$sel - 80}] $low [expr {$sel + 80}] [expr {$low + 200}]
}
# the taps in schematic order: middle nodes of PU1, PD1, PU2, PD2, PU3, PD3, then drn
for {set k 0} {$k < 3} {incr k} {
    set sx [expr {$k * $pitch}]
    set n [expr {$k + 1}]
    set x_pu [expr {[dget pu${n}s gx] + [u 3]}]
    set x_pd [expr {$sx + [u 100]}]
    sense_gate [expr {2 * $k}] $x_pu [expr {$y_pu_supply - [u 1]}] $y_rail_mid
    sense_gate [expr {2 * $k + 1}] $x_pd [expr {$y_pd_drain - [u 1]}] $y_rail_mid
}
set x_drn [expr {2 * $pitch + [u 125]}]
sense_gate 6 $x_drn [expr {$y_pu_drain - [u 1]}] $y_rail_drn

# rails under the sense gates, and the straps that bring vddpa and vss down to them
foreach y [list $y_rail_vss $y_rail_vddpa $y_rail_mid $y_rail_drn] {
    rect metal5 $x_left [expr {$y - $rail_half}] $x_right [expr {$y + $rail_half}]
}
pin sns_mid metal5 $x_left [expr {$y_rail_mid - 200}] [expr {$x_left + 400}] [expr {$y_rail_mid + 200}]
pin sns_drn metal5 $x_left [expr {$y_rail_drn - 200}] [expr {$x_left + 400}] [expr {$y_rail_drn + 200}]
set x_strap [expr {$x_left + [u 1.5]}]
rect metal4 [expr {$x_strap - [u 1]}] $y_rail_vddpa [expr {$x_strap + [u 1]}] [expr {$top_band - [u 1]}]
via3_at $x_strap [expr {$top_band - [u 2]}]
via4_at $x_strap $y_rail_vddpa
set x_strap [expr {$x_right - [u 1.5]}]
rect metal4 [expr {$x_strap - [u 1]}] $y_rail_vss [expr {$x_strap + [u 1]}] [expr {$y_pd_supply - [u 1]}]
via3_at $x_strap [expr {$y_pd_supply - [u 1.5]}]
via4_at $x_strap $y_rail_vss

# inner nets named as in the schematic, for the benches that probe them
for {set k 0} {$k < 3} {incr k} {
    set n [expr {$k + 1}]
    set x [expr {[dget pu${n}s cx]}]
    name_net mid_pu$n metal3 $x [expr {$y_pu_supply - 240}] [expr {$x + 200}] [expr {$y_pu_supply - 60}]
    set x [expr {[dget pd${n}s cx]}]
    name_net mid_pd$n metal3 $x [expr {$y_pd_supply + 60}] [expr {$x + 200}] [expr {$y_pd_supply + 240}]
}

select top cell
gds write $out_dir/sultrio_core.gds
puts "wrote $out_dir/sultrio_core.gds"
quit -noprompt
