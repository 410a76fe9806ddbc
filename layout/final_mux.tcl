# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/final_mux.tcl
# coordinates in magic internal units of 5 nm

set out build/layout
file mkdir $out
drc off
units internal
snap internal
cellname create final_mux
load final_mux

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

# one finger each, no guard ring: the cell carries its own tap strips. Returns the
# diffusion edge away from the channel
proc fet {type name w cx edge} {
    if {$type eq "n"} {
        set gen sky130::sky130_fd_pr__nfet_01v8
        set extra {topc 1 botc 0}
    } else {
        set gen sky130::sky130_fd_pr__pfet_01v8
        set extra {topc 0 botc 1}
    }
    set params [dict merge [${gen}_defaults] [list w $w l 0.15 nf 1 guard 0] $extra]
    box values 0 0 0 0
    magic::gencell $gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2

    # nmos row hangs from its diffusion top, pmos row stands on its diffusion bottom; the
    # generator's box ends 0.44 um above an nmos diffusion (gate contact) and 0.5 um
    # below a pmos diffusion (nwell)
    set dx [expr {$cx - ($x1 + $x2) / 2}]
    if {$type eq "n"} {
        set dy [expr {$edge - ($y2 - 88)}]
    } else {
        set dy [expr {$edge - ($y1 + 100)}]
    }
    move $dx $dy
    select clear
    set span [expr {round($w * 200)}]
    return [expr {$type eq "n" ? $edge - $span : $edge + $span}]
}

# columns: clock inverters, a stack, b stack, output inverter
set cx {0 300 600 900 1200 1560 1860}
lassign $cx c1 c2 c3 c4 c5 c6 c7
# the n device under the b branch select sits right of its column so that
# its selb stub passes the p device's sel stub
set c5n 1300

set ytop_n 0
set ybot_p 500

set far(xsb_p) [fet p xsb_p 2 $c1 $ybot_p]
set far(xs_p) [fet p xs_p 2 $c2 $ybot_p]
set far(xa_p1) [fet p xa_p1 3 $c3 $ybot_p]
set far(xa_p2) [fet p xa_p2 3 $c4 $ybot_p]
set far(xb_p2) [fet p xb_p2 3 $c5 $ybot_p]
set far(xb_p1) [fet p xb_p1 3 $c6 $ybot_p]
set far(xo_p) [fet p xo_p 4 $c7 $ybot_p]

set far(xsb_n) [fet n xsb_n 1 $c1 $ytop_n]
set far(xs_n) [fet n xs_n 1 $c2 $ytop_n]
set far(xa_n1) [fet n xa_n1 1.5 $c3 $ytop_n]
set far(xa_n2) [fet n xa_n2 1.5 $c4 $ytop_n]
set far(xb_n2) [fet n xb_n2 1.5 $c5n $ytop_n]
set far(xb_n1) [fet n xb_n1 1.5 $c6 $ytop_n]
set far(xo_n) [fet n xo_n 2 $c7 $ytop_n]

# rails with tap strips under them, 0.3 um past the longest device
set vdd_low [expr {max($far(xsb_p), $far(xs_p), $far(xa_p1), $far(xa_p2), $far(xb_p2), \
                       $far(xb_p1), $far(xo_p)) + 60}]
set vss_high [expr {min($far(xsb_n), $far(xs_n), $far(xa_n1), $far(xa_n2), $far(xb_n2), \
                        $far(xb_n1), $far(xo_n)) - 60}]
set left -200
set right 2080

proc tap_strip {diff cont left right low} {
    rect $diff [expr {$left + 60}] [expr {$low + 13}] [expr {$right - 60}] [expr {$low + 87}]
    rect $cont [expr {$left + 90}] [expr {$low + 33}] [expr {$right - 90}] [expr {$low + 67}]
    rect locali [expr {$left + 80}] [expr {$low + 25}] [expr {$right - 80}] [expr {$low + 75}]
    rect viali [expr {$left + 100}] [expr {$low + 33}] [expr {$right - 100}] [expr {$low + 67}]
}

rect nwell $left 400 $right [expr {$vdd_low + 140}]
tap_strip nsubdiff nsubdiffcont $left $right $vdd_low
pin vdd metal1 $left $vdd_low $right [expr {$vdd_low + 100}]
tap_strip psubdiff psubdiffcont $left $right [expr {$vss_high - 100}]
pin vss metal1 $left [expr {$vss_high - 100}] $right $vss_high

# sources to the rails
foreach {x p n} [list [expr {$c1 - 67}] xsb_p xsb_n [expr {$c2 - 67}] xs_p xs_n \
                     [expr {$c3 - 67}] xa_p1 xa_n1 [expr {$c6 + 21}] xb_p1 xb_n1 \
                     [expr {$c7 - 67}] xo_p xo_n] {
    rect metal1 $x $far($p) [expr {$x + 46}] $vdd_low
    rect metal1 $x $vss_high [expr {$x + 46}] $far($n)
}

# series nodes and the mux node, at the channel ends of the stripes
rect metal1 [expr {$c3 + 21}] 500 [expr {$c4 - 21}] 558
rect metal1 [expr {$c4 + 21}] 500 [expr {$c5 - 21}] 558
rect metal1 [expr {$c5 + 21}] 500 [expr {$c6 - 21}] 558
rect metal1 [expr {$c3 + 21}] -58 [expr {$c4 - 21}] 0
rect metal1 [expr {$c4 + 21}] -58 [expr {$c5n - 21}] 0
rect metal1 [expr {$c5n + 21}] -58 [expr {$c6 - 21}] 0
set xm [expr {($c4 + $c5) / 2}]
rect metal1 [expr {$xm - 29}] -58 [expr {$xm + 29}] 558

# channel tracks on metal2
set t_m {110 162}
set t_sel {210 262}
set t_selb {310 362}

proc via {x y} {
    box values [expr {$x - 26}] [lindex $y 0] [expr {$x + 26}] [lindex $y 1]
    paint via1
}

# inverter outputs, p drain over n drain
foreach c [list $c1 $c2] {
    rect metal1 [expr {$c + 59}] -40 [expr {$c + 111}] 540
}
pin y metal1 [expr {$c7 + 59}] -40 [expr {$c7 + 111}] 540

# shared gates
foreach {c net} [list $c1 clk $c2 clkb $c3 a $c6 b] {
    pin $net metal1 [expr {$c - 29}] 32 [expr {$c + 29}] 459
}
rect metal1 [expr {$c7 - 29}] 32 [expr {$c7 + 29}] 459

# select gates, each stub ends on its own track
rect metal1 [expr {$c4 - 29}] 304 [expr {$c4 + 29}] 459
rect metal1 [expr {$c4 - 29}] 32 [expr {$c4 + 29}] 268
rect metal1 [expr {$c5 - 29}] 204 [expr {$c5 + 29}] 459
rect metal1 [expr {$c5n - 29}] 32 [expr {$c5n + 29}] 368

via [expr {$c1 + 85}] $t_selb
via $c4 $t_selb
via $c5n $t_selb
rect metal2 [expr {$c1 + 53}] [lindex $t_selb 0] [expr {$c5n + 32}] [lindex $t_selb 1]

via [expr {$c2 + 85}] $t_sel
via $c4 $t_sel
via $c5 $t_sel
rect metal2 [expr {$c2 + 53}] [lindex $t_sel 0] [expr {$c5 + 32}] [lindex $t_sel 1]

via $xm $t_m
via $c7 $t_m
rect metal2 [expr {$xm - 32}] [lindex $t_m 0] [expr {$c7 + 32}] [lindex $t_m 1]

select top cell
gds write $out/final_mux.gds
quit -noprompt
