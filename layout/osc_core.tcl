# Drawing helpers, in um

set straps {}
set vertical {}

proc rounded {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [rounded [expr {min($x1, $x2)}]]um [rounded [expr {min($y1, $y2)}]]um [rounded [expr {max($x1, $x2)}]]um [rounded [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {layer x y half} {
    set x [rounded $x]
    set y [rounded $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc strap {net x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    lappend ::straps [list $net metal2 $x1 $y1 $x2 $y2]
}

proc track {net y x1 x2} {
    rect metal4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    lappend ::straps [list $net metal4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]]
}

# Columns are drawn last, once every strap and track exists. A metal3 column drops a via
# on every strap and track of its own net that lies wholly within its span, so two columns
# of different nets must never overlap: that is checked here rather than left to LVS.
proc column {net x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    foreach other $::vertical {
        lassign $other name ox oy1 oy2
        if {$name ne $net && abs($ox - $x) < 0.7 && $oy1 < $y2 + 0.5 && $oy2 > $y1 - 0.5} {
            error "column $net at $x meets column $name at $ox"
        }
    }
    lappend ::vertical [list $net $x $y1 $y2]
}

proc columns {} {
    foreach column $::vertical {
        lassign $column net x y1 y2
        rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.1}] [expr {$x + 0.2}] [expr {$y2 + 0.1}]
        foreach item $::straps {
            lassign $item name layer sx1 sy1 sx2 sy2
            if {$name ne $net || $sx1 > $x - 0.22 || $sx2 < $x + 0.22 || $sy1 < $y1 - 0.01 || $sy2 > $y2 + 0.01} {
                continue
            }
            if {$layer eq "metal2"} {
                via via2 $x [expr {($sy1 + $sy2) / 2}] 0.14
            } else {
                via via3 $x [expr {($sy1 + $sy2) / 2}] 0.16
            }
        }
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [rounded $x1]um [rounded $y1]um [rounded $x2]um [rounded $y2]um
    label $name c $layer
    port make
}

# Device rows

set generator {
    nfet sky130_fd_pr__nfet_01v8
    lvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
}

proc device {kind w l nf x y} {
    set cell [magic::gencell_makecell sky130::[dict get $::generator $kind] w $w l $l nf $nf guard 0 viasrc 0 viadrn 0]
    box values [rounded $x]um [rounded $y]um [rounded $x]um [rounded $y]um
    getcell $cell child 0 0
}

# One row of generated devices. Each segment is one diffusion, given as its contact nets
# left to right and its finger gates; fingers of different devices share the diffusion.
# A finger whose gate and contacts are all one net is a dummy, tied on metal1 to its outer
# contact. Source and drain nets get metal2 straps across the diffusion; gate nets get
# tracks above and below, where the kit's generator alternates the poly contacts at
# l = 0.15. A contact net that starts with ~ is a node inside a stack and gets no strap.
# The generator draws no metal1 on the contacts: each takes one mcon under its strap, which
# keeps the comb of metal1 strips off the ring. Ring straps and tracks are narrow and end
# at their own contacts and fingers, or at inner from the centre where a column waits, and
# rows with ring gates space their tracks wider.
proc row {kind w l xcentre ytop segments {order {}} {reach 0.6} {inner 0}} {
    # contact pitch and gate pads as the kit's generator draws them
    set pitch [expr {$l < 0.26 ? 0.48 : 0.79}]
    set pmos [string equal $kind pfet]
    set padnear [expr {$w / 2.0 + ($pmos ? 0.205 : 0.16)}]
    set padfar [expr {$padnear + 0.23}]
    set padhalf [expr {$l < 0.26 ? 0.145 : 0.23}]

    set span [expr {-0.7}]
    foreach segment $segments {
        set nf [llength [lindex $segment 1]]
        set span [expr {$span + $nf * ($nf == 1 && $l < 0.26 ? 0.44 : $pitch) + 0.7}]
    }
    set xleft [expr {$xcentre - $span / 2}]

    # fingers and contacts
    set contacts {}
    set fingers {}
    set placements {}
    set cursor $xleft
    foreach segment $segments {
        lassign $segment nets gates
        set nf [llength $gates]
        set step [expr {$nf == 1 && $l < 0.26 ? 0.44 : $pitch}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend contacts [list [lindex $nets $k] [expr {$cursor + $k * $step}]]
        }
        for {set i 0} {$i < $nf} {incr i} {
            set top [expr {$l >= 0.26 || $nf == 1 || $i % 2 == 1}]
            set left [lindex $nets $i]
            set right [lindex $nets [expr {$i + 1}]]
            set gate [lindex $gates $i]
            set dummy [expr {$gate eq $left && $gate eq $right}]
            set outer [expr {$i == 0 ? $cursor : $cursor + $nf * $step}]
            lappend fingers [list $gate [expr {$cursor + ($i + 0.5) * $step}] $top $dummy $outer [expr {$nf == 1}]]
        }
        lappend placements [list $nf [expr {$cursor + $nf * $step / 2}]]
        set cursor [expr {$cursor + $nf * $step + 0.7}]
    }
    set xright [expr {$cursor - 0.7}]
    if {[llength $reach] == 2} {
        lassign $reach x1 x2
    } else {
        set x1 [expr {$xleft - $reach}]
        set x2 [expr {$xright + $reach}]
    }

    # gate tracks
    set above {}
    set below {}
    foreach finger $fingers {
        lassign $finger gate x top dummy
        if {$dummy} continue
        if {$top && $gate ni $above} {lappend above $gate}
        if {!$top && $gate ni $below} {lappend below $gate}
    }
    set stride [expr {[lsearch -glob [concat $above $below] ring*] < 0 ? 0.5 : 0.8}]
    set y [expr {$ytop - $padfar - $stride * [llength $above]}]
    set ybottom [expr {$y - $padfar - $stride * [llength $below]}]

    foreach placement $placements {
        lassign $placement nf x
        device $kind $w $l $nf $x $y
    }

    # source and drain straps
    if {$order eq {}} {
        foreach contact $contacts {
            set net [lindex $contact 0]
            if {$net ni $order && [string index $net 0] ne "~"} {lappend order $net}
        }
    }
    set share [expr {min(1.2, ($w + 0.14) / [llength $order])}]
    if {$share < 0.5} {error "row of width $w cannot hold [llength $order] straps"}
    set top [expr {$y + $w / 2.0 - 0.03}]
    foreach net $order {
        set level($net) [rounded [expr {$top - ($share - 0.2) / 2}]]
        if {[string match ring* $net]} {
            set xs {}
            foreach contact $contacts {
                if {[lindex $contact 0] eq $net} {lappend xs [lindex $contact 1]}
            }
            lassign [ends $xs 0.2 $xcentre $inner] sx1 sx2
            strap $net $sx1 [expr {$level($net) - 0.15}] $sx2 [expr {$level($net) + 0.15}]
        } else {
            strap $net $x1 [expr {$top - $share + 0.2}] $x2 $top
        }
        set top [expr {$top - $share}]
    }
    foreach contact $contacts {
        lassign $contact net x
        if {[string index $net 0] eq "~"} continue
        rect metal1 [expr {$x - 0.13}] [expr {$level($net) - 0.16}] [expr {$x + 0.13}] [expr {$level($net) + 0.16}]
        via mcon $x $level($net) 0.085
        via via1 $x $level($net) 0.13
    }

    foreach finger $fingers {
        lassign $finger gate x top dummy outer single

        # A single finger's bottom pad carries nothing: widen it to metal1's minimum area.
        if {$single && $l < 0.26} {
            rect metal1 [expr {$x - $padhalf}] [expr {$y - $padfar - 0.07}] [expr {$x + $padhalf}] [expr {$y - $padnear}]
        }
        set sign [expr {$top ? 1 : -1}]
        if {$dummy} {
            rect metal1 [expr {$outer - 0.115}] $level($gate) [expr {$outer + 0.115}] [expr {$y + $sign * $padfar}]
            rect metal1 [expr {min($outer - 0.115, $x - $padhalf)}] [expr {$y + $sign * $padnear}] \
                [expr {max($outer + 0.115, $x + $padhalf)}] [expr {$y + $sign * $padfar}]
            continue
        }
        set slot [lsearch [expr {$top ? $above : $below}] $gate]
        set centre [rounded [expr {$y + $sign * ($padfar + 0.35 + $stride * $slot)}]]
        rect metal1 [expr {$x - 0.13}] [expr {$y + $sign * $padnear}] [expr {$x + 0.13}] [expr {$centre + $sign * 0.16}]
        via via1 $x $centre 0.13
    }
    foreach side {1 -1} gates [list $above $below] {
        foreach gate $gates {
            set centre [expr {$y + $side * ($padfar + 0.35 + $stride * [lsearch $gates $gate])}]
            set gx1 $x1
            set gx2 $x2
            if {[string match ring* $gate]} {
                set xs {}
                foreach finger $fingers {
                    if {[lindex $finger 0] eq $gate} {lappend xs [lindex $finger 1]}
                }
                lassign [ends $xs 0.35 $xcentre $inner] gx1 gx2
            }
            strap $gate $gx1 [expr {$centre - 0.15}] $gx2 [expr {$centre + 0.15}]
        }
    }

    return [list $x1 $ybottom $x2 $ytop $y]
}

# Ends of a ring strap or track
proc ends {xs margin xcentre inner} {
    set low [expr {min([tcl::mathfunc::min {*}$xs] - $margin, $xcentre - $inner)}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + $margin, $xcentre + $inner)}]
    return [list $low $high]
}

# Substrate or well tie with a metal2 strap
proc tie {kind net x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 $y $x2 [expr {$y + 0.66}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.54}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.54}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.495}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y + 0.135}] [expr {$x2 - 0.14}] [expr {$y + 0.525}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.39} {set x [expr {$x + 1.0}]} {
        via via1 $x [expr {$y + 0.33}] 0.13
    }
    strap $net [expr {$x1 + 0.2}] [expr {$y + 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.51}]
}

# Finger patterns

# Two fingers around each drain, sources shared: map is letter -> {drain gate}.
proc units {source pattern map} {
    set nets [list $source]
    set gates {}
    foreach letter [split $pattern ""] {
        lassign [dict get $map $letter] drain gate
        lappend nets $drain $source
        lappend gates $gate $gate
    }
    return [list $nets $gates]
}

proc dummies {segment net} {
    lassign $segment nets gates
    return [list [list $net {*}$nets $net] [list $net {*}$gates $net]]
}

# CML stage, nets as in cml_stage's ports; inner nets take the prefix
proc stage {x y prefix inp inn outp outn gate gateb tail_en vbn vbp} {
    set pair ${prefix}pair
    set force ${prefix}force
    set steer ${prefix}steer
    set tail ${prefix}tail

    # loads
    tie n VDD [expr {$x - 7.4}] [expr {$x + 7.4}] [expr {$y - 0.66}]
    set main [dummies [units VDD BAABBAABBA [list A [list $outp $vbp] B [list $outn $vbp]]] VDD]
    set loads [row pfet 3 0.15 $x [expr {$y - 0.96}] [list $main] [list $outp VDD $outn]]
    rect nwell [expr {$x - 7.8}] [expr {$y + 0.2}] [expr {$x + 7.8}] [expr {[lindex $loads 4] - 2.1}]

    # input and forcing pairs
    set map [list A [list $outp $inp] B [list $outn $inn]]
    set input [row lvt 2 0.15 $x [expr {[lindex $loads 1] - 0.6}] \
        [list [dummies [units $pair ABBAABBA $map] $pair]] [list $outp $pair $outn]]
    set map [list A [list $outp VDD] B [list $outn VSS]]
    set forcing [row lvt 1.5 0.15 $x [expr {[lindex $input 1] - 0.4}] \
        [list [dummies [units $force AB $map] $force]] [list $outp $force $outn] \
        [list [expr {$x - 5.1}] [expr {$x + 5.6}]] 2.5]
    set top [expr {[lindex $forcing 1] - 0.96}]
    tie p VSS [expr {$x - 7.4}] [expr {$x + 7.4}] $top

    # steering pair, and the tail switch beside it, joined by a steer jog above both
    set jog [expr {$top - 0.5}]
    strap $steer [expr {$x - 2.7}] [expr {$jog - 0.18}] [expr {$x + 3.0}] [expr {$jog + 0.18}]
    set steering [row lvt 6 0.15 [expr {$x - 3.3}] [expr {$jog - 0.5}] \
        [list [list [list $pair $pair $steer $force $steer $pair $pair] [list $pair $gate $gateb $gateb $gate $pair]]] \
        [list $pair $steer $force] 1.2]
    set switch [row lvt 9 0.15 [expr {$x + 3.5}] [expr {$jog - 0.5}] \
        [list [list [list $tail $steer $tail] [list $tail_en $tail_en]]] [list $steer $tail] 0.7]
    set top [expr {min([lindex $steering 1], [lindex $switch 1]) - 0.4}]
    tie p VSS [expr {$x - 7.4}] [expr {$x + 7.4}] [expr {$top - 0.66}]

    # tail, twelve fingers
    set top [expr {$top - 0.96}]
    set first $top
    set units [row nfet 5 0.5 $x $top [list [dummies [units VSS AAAAAA [list A [list $tail $vbn]]] VSS]] [list $tail VSS]]
    set top [expr {[lindex $units 1] - 0.4}]
    puts "stage tail [lindex $units 3] [lindex $units 1]"
    tie p VSS [expr {$x - 7.4}] [expr {$x + 7.4}] [expr {$top - 0.66}]
    set bottom [expr {$top - 0.66}]

    # columns
    column $outp [expr {$x + 1.0}] [lindex $forcing 1] [lindex $loads 3]
    column $outn [expr {$x + 2.2}] [lindex $forcing 1] [lindex $loads 3]
    column $inp [expr {$x - 2.2}] [lindex $input 1] [lindex $input 3]
    column $inn [expr {$x - 1.0}] [lindex $input 1] [lindex $input 3]
    column VDD [expr {$x + 3.4}] [lindex $forcing 1] [expr {$y + 1.0}]
    column $vbp [expr {$x - 3.4}] [lindex $loads 1] [lindex $loads 3]
    column $pair [expr {$x - 3.2}] [lindex $steering 1] [lindex $input 3]
    column $force [expr {$x - 4.8}] [lindex $steering 1] [lindex $forcing 3]
    column $steer [expr {$x - 2.4}] [lindex $steering 1] [expr {$jog + 0.2}]
    column $steer [expr {$x + 2.7}] [lindex $switch 1] [expr {$jog + 0.2}]
    column $gate [expr {$x - 5.6}] [lindex $steering 1] [expr {$gate eq "VDD" ? $y + 1.0 : [lindex $steering 3]}]
    column $gateb [expr {$x - 4.0}] [expr {$gateb eq "VSS" ? $bottom : [lindex $steering 1]}] [lindex $steering 3]
    column $tail_en [expr {$x + 4.3}] [lindex $switch 1] [lindex $switch 3]
    column $tail [expr {$x + 3.5}] $top [lindex $switch 3]
    column VSS [expr {$x + 5.3}] $bottom [lindex $forcing 3]
    column VSS [expr {$x - 6.5}] $bottom [expr {[lindex $forcing 1] - 0.3}]
    column $vbn [expr {$x - 1.0}] $top $first
    return $bottom
}

# Output XOR with its dump pair, cml_xor's nets as in osc_core
proc xor {x y} {
    set span [list [expr {$x - 9.6}] [expr {$x + 9.6}]]

    # loads, dump side on the left
    tie n VDD [expr {$x - 9.6}] [expr {$x + 9.6}] [expr {$y - 0.66}]
    set dump [dummies [units VDD ABBAABBA {A {dumpp VSS} B {dumpn VSS}}] VDD]
    set out [dummies [units VDD ABBAABBA {A {OUTP VSS} B {OUTN VSS}}] VDD]
    set loads [row pfet 3 0.18 $x [expr {$y - 0.96}] [list $dump $out] {dumpp dumpn VDD OUTP OUTN} $span]
    rect nwell [expr {$x - 10.0}] [expr {$y + 0.2}] [expr {$x + 10.0}] [expr {[lindex $loads 4] - 2.1}]

    # quad and dump pair on the data levels, one diffusion for each lower drain
    set left [dummies [units left ABCCBA {A {OUTN data_a} B {OUTP data_b} C {dumpn dump_en}}] left]
    set right [dummies [units right ABCCBA {A {OUTP data_a} B {OUTN data_b} C {dumpp dump_en}}] right]
    set quad [row lvt 7.5 0.15 $x [expr {[lindex $loads 1] - 0.6}] [list $left $right] \
        {dumpp dumpn left right OUTP OUTN} $span]

    set top [expr {[lindex $quad 1] - 0.96}]
    tie p VSS [expr {$x - 9.6}] [expr {$x + 9.6}] $top

    # lower pair on the ring, and the tail switch
    set pair [dummies [units pair ABBAAB {A {left ring1p} B {right ring1n}}] pair]
    set switch [units tail AAAA {A {pair XOR_EN}}]
    set lower [row nfet 5 0.15 $x [expr {$top - 0.3}] [list $pair $switch] \
        {left right pair tail} $span 6.1]
    set top [expr {[lindex $lower 1] - 0.96}]
    tie p VSS [expr {$x - 9.6}] [expr {$x + 9.6}] $top

    # tail, 40 fingers in two rows
    set top [expr {$top - 0.3}]
    set first $top
    for {set i 0} {$i < 2} {incr i} {
        set units [row nfet 5 0.5 $x $top [list [dummies [units VSS AAAAAAAAAA {A {tail VBX_H}}] VSS]] {tail VSS} $span]
        set top [expr {[lindex $units 1] - 0.4}]
    }
    tie p VSS [expr {$x - 9.6}] [expr {$x + 9.6}] [expr {$top - 0.66}]
    set bottom [expr {$top - 0.66}]
    puts "xor rows: loads [lindex $loads 1] quad [lindex $quad 3] [lindex $quad 1] lower [lindex $lower 3] [lindex $lower 1] bottom $bottom"

    # columns
    column OUTP [expr {$x + 1.75}] [lindex $quad 1] [lindex $loads 3]
    column OUTN [expr {$x + 3.75}] [lindex $quad 1] [lindex $loads 3]
    column dumpp [expr {$x - 4.0}] [lindex $quad 1] [lindex $loads 3]
    column dumpn [expr {$x - 3.2}] [lindex $quad 1] [lindex $loads 3]
    column left [expr {$x - 1.3}] [lindex $lower 1] [lindex $quad 3]
    column right [expr {$x + 4.75}] [lindex $lower 1] [lindex $quad 3]
    column ring1p [expr {$x - 0.25}] [lindex $lower 1] 53.6
    column ring1n [expr {$x + 5.75}] [lindex $lower 1] 53.6
    column VDD [expr {$x + 0.0}] [lindex $loads 1] [expr {$y + 1.0}]
    column VSS [expr {$x - 8.3}] $bottom [lindex $loads 3]
    column VSS [expr {$x + 8.3}] $bottom [lindex $loads 3]
    column data_a [expr {$x - 7.0}] 36.6 [lindex $quad 3]
    column data_b [expr {$x - 6.2}] 36.6 [lindex $quad 3]
    column dump_en [expr {$x - 5.4}] 36.6 [lindex $quad 3]
    column tail [expr {$x + 6.7}] $top [lindex $lower 3]
    column XOR_EN [expr {$x + 7.5}] [lindex $lower 1] [lindex $lower 3]
    column VBX_H [expr {$x + 0.6}] $top 33.8
    return $bottom
}

# Tap or dummy buffer: outputs, inputs, inner prefix, and the dummy's gate loads
proc buffer {x y outp outn inp inn prefix {loaded 0}} {
    set span [list [expr {$x - 5.3}] [expr {$x + 5.3}]]
    set pair ${prefix}pair
    set tail ${prefix}tail

    # loads
    tie n VDD [expr {$x - 5.3}] [expr {$x + 5.3}] [expr {$y - 0.66}]
    set loads [dummies [units VDD AB [list A [list $outp VSS] B [list $outn VSS]]] VDD]
    set loads [row pfet 3 0.15 $x [expr {$y - 0.96}] [list $loads] [list $outp VDD $outn] $span]
    rect nwell [expr {$x - 5.7}] [expr {$y + 0.2}] [expr {$x + 5.7}] [expr {[lindex $loads 4] - 2.1}]

    # input pair and tail switch, then gate loads
    set input [list [list $outn $pair $outp] [list $inp $inn]]
    set switch [list [list $tail $pair $tail] {TAIL_EN TAIL_EN}]
    set inputs [row lvt 4 0.15 $x [expr {[lindex $loads 1] - 0.6}] [list $input $switch] [list $outn $pair $outp $tail] $span 2.7]
    set last $inputs
    if {$loaded} {
        set gates [list VSS $outp $outn $outn $outp VSS]
        set last [row nfet 7 0.15 $x [expr {[lindex $inputs 1] - 0.4}] [list [list [lrepeat 7 VSS] $gates]] VSS $span]
    }
    set gates [list VSS {*}[string map [list A $inp B $inn] {A B B A A B B A}] VSS]
    set caps [row nfet 4 0.15 $x [expr {[lindex $last 1] - 0.4}] [list [list [lrepeat 11 VSS] $gates]] VSS $span 2.7]
    set top [expr {[lindex $caps 1] - 0.96}]
    tie p VSS [expr {$x - 5.3}] [expr {$x + 5.3}] $top

    # tail, four fingers
    set top [expr {$top - 0.3}]
    set first $top
    set units [row nfet 5 0.5 $x $top [list [dummies [units VSS AA [list A [list $tail VBX_H]]] VSS]] [list $tail VSS] $span]
    set top [expr {[lindex $units 1] - 0.4}]
    puts "buffer tail [lindex $units 3] [lindex $units 1]"
    tie p VSS [expr {$x - 5.3}] [expr {$x + 5.3}] [expr {$top - 0.66}]
    set bottom [expr {$top - 0.66}]

    # columns
    column $outp [expr {$x - 1.2}] [lindex $last 1] [lindex $loads 3]
    column $outn [expr {$x + 1.2}] [lindex $last 1] [lindex $loads 3]
    column $inp [expr {$x - 2.4}] [lindex $caps 1] [lindex $inputs 3]
    column $inn [expr {$x + 2.4}] [lindex $caps 1] [lindex $inputs 3]
    column VDD [expr {$x + 0.0}] [lindex $loads 1] [expr {$y + 1.0}]
    column VSS [expr {$x - 4.8}] $bottom [lindex $loads 3]
    column VSS [expr {$x + 4.8}] $bottom [lindex $loads 3]
    column $tail [expr {$x + 3.6}] $top [lindex $inputs 3]
    column TAIL_EN [expr {$x - 3.6}] [lindex $inputs 1] [lindex $inputs 3]
    column VBX_H [expr {$x + 0.0}] $top $first
    return $bottom
}

# Data steering gates, one row per strap set. The columns keep their places at the left, where
# the DATA and OUT_EN ports and the data tracks meet them, and the rows run right towards the XOR.
proc steering {x y} {
    set left [expr {$x - 4.6}]
    set right [expr {$x + 13.8}]
    set xc [expr {($left + $right) / 2}]
    set span [list $left $right]
    # NAND PMOS, then the buffers' PMOS and the dump enable's pull-up stack
    tie n VDD $left $right [expr {$y - 0.66}]
    set nand [row pfet 2 0.15 $xc [expr {$y - 0.96}] \
        {{{datab VDD data_an VDD data_bn VDD} {DATA DATA OUT_EN datab OUT_EN}}} {datab VDD data_an data_bn} $span]
    set buffers [row pfet 6 0.18 $xc [expr {[lindex $nand 1] - 0.3}] \
        [list [units VDD AAAABBBB {A {data_a data_an} B {data_b data_bn}}] {{VDD ~dump_mid dump_en} {data_a data_b}}] {VDD data_a data_b dump_en} $span]
    rect nwell [expr {$left - 0.4}] [expr {$y + 0.2}] [expr {$right + 0.4}] [expr {[lindex $buffers 4] - 3.6}]

    # NAND stacks, four in parallel for each NAND with their inner nodes joined by a strap, and
    # the dump enable's pull-downs on the data levels
    set top [expr {[lindex $buffers 1] - 0.8}]
    set stacks [row nfet 4 0.15 $xc $top \
        [list {{data_an nanda_mid VSS nanda_mid data_an nanda_mid VSS nanda_mid data_an} {DATA OUT_EN OUT_EN DATA DATA OUT_EN OUT_EN DATA}} \
         {{data_bn nandb_mid VSS nandb_mid data_bn nandb_mid VSS nandb_mid data_bn} {datab OUT_EN OUT_EN datab datab OUT_EN OUT_EN datab}} \
         [units VSS AABB {A {dump_en data_a} B {dump_en data_b}}]] \
        {data_an nanda_mid VSS nandb_mid data_bn dump_en} $span]

    # the buffers' NMOS and the DATA inverter
    set inverters [row nfet 2 0.15 $xc [expr {[lindex $stacks 1] - 0.4}] \
        [list [units VSS AABB {A {data_a data_an} B {data_b data_bn}}] {{datab VSS} DATA}] {VSS data_a data_b datab} $span]
    set top [expr {[lindex $inverters 1] - 0.4}]
    tie p VSS $left $right [expr {$top - 0.66}]
    set bottom [expr {$top - 0.66}]
    puts "steering bottom $bottom"

    # one column a net
    set position [expr {$x - 4.05}]
    foreach net {VDD DATA datab data_an OUT_EN data_bn data_a data_b dump_en VSS} {
        column $net $position $bottom [expr {$y + ($net eq "VDD" ? 1.0 : 0.0)}]
        set position [expr {$position + 0.9}]
    }
    return $bottom
}

# MIM capacitor, mirrored so that the bottom plate's metal4 tap faces left
proc mim {x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8.5 l 8.5]
    box values [rounded $x]um [rounded $y]um [rounded $x]um [rounded $y]um
    getcell $cell h child 0 0
}

# Substrate ring post, vertical
proc post {x y1 y2} {
    rect psd $x $y1 [expr {$x + 0.66}] $y2
    rect psc [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.54}] [expr {$y2 - 0.12}]
    rect li [expr {$x + 0.12}] [expr {$y1 + 0.04}] [expr {$x + 0.54}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x + 0.165}] [expr {$y1 + 0.2}] [expr {$x + 0.495}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x + 0.135}] [expr {$y1 + 0.14}] [expr {$x + 0.525}] [expr {$y2 - 0.14}]
}

# Top cell
cellname create osc_core
load osc_core

set top 60
set left -1.2
set right 120.0
set floor 11.0
set ceiling 62.0

# global tracks on metal4, drawn before the columns that drop onto them
track VDD 60.8 [expr {$left + 0.8}] [expr {$right - 0.2}]
track VSS 11.8 [expr {$left + 0.8}] [expr {$right - 0.2}]
track ring1p 51.5 32.85 67.5
track ring1n 53.35 38.85 68.7
track ring2p 51.5 70.1 110.3
track ring2n 53.35 71.3 115.1
track ring3p 47.8 49.9 98.3
track ring3n 49.65 51.1 103.1
track VBP_H 56.0 48.7 83.3
track VBN_H 26.5 51.1 85.7
track VBX_H 33.5 33.1 112.7
track VBX_H 24.3 33.1 100.7
track TAIL_EN 39.8 56.4 109.1
track XOR_EN 37.0 40.1 42.3
track GATE 37.0 43.3 47.1
track data_a 37.0 6.65 26.7
track data_b 37.8 7.55 27.5
track dump_en 43.0 8.45 28.6
track dumpp 46.5 21.2 29.7
track dumpn 47.3 22.2 30.5
track dumpp 29.9 8.0 21.8

# blocks
set logic [steering 5.6 $top]
set xor [xor 33.4 $top]
set stage1 [stage 52.4 $top x1_ ring3p ring3n ring1p ring1n GATE GATEB TAIL_EN VBN_H VBP_H]
set stage2 [stage 69.4 $top x2_ ring1p ring1n ring2p ring2n VDD VSS TAIL_EN VBN_H VBP_H]
set stage3 [stage 86.4 $top x3_ ring2p ring2n ring3p ring3n VDD VSS TAIL_EN VBN_H VBP_H]
set dummy [buffer 100.4 $top dump dumn ring3p ring3n dum 1]
set tap [buffer 112.4 $top TAPP TAPN ring2p ring2n tap]

# dump capacitors below the steering gates, bottom plates down to the VSS track
mim 6.0 20.4
mim 17.6 20.4
rect metal4 8.0 24.0 9.0 30.1
column dumpp 21.5 29.6 47.0
column dumpn 22.5 28.8 47.8
via via3 22.5 29.0 0.16
rect metal4 21.6 24.2 22.7 29.2
rect metal4 0.84 11.6 1.32 19.5
rect metal4 12.44 11.6 12.92 19.0

# one well under the top rows
rect nwell 23.4 54.4 118.1 60.2

# links to the global tracks
column TAIL_EN 96.8 39.5 46.9
column TAIL_EN 108.8 39.5 46.9

# The steering gates' VSS joins the ring on metal1: a column down to the VSS track
# would pass too near the capacitors.
rect metal1 [expr {$left + 0.2}] [expr {$logic + 0.135}] 1.3 [expr {$logic + 0.525}]
foreach {x bottom} [list 25.1 $xor 41.7 $xor \
        45.9 $stage1 57.7 $stage1 \
        62.9 $stage2 74.7 $stage2 65.4 $stage2 \
        79.9 $stage3 91.7 $stage3 82.4 $stage3 \
        95.6 $dummy 105.2 $dummy 107.6 $tap 117.2 $tap] {
    column VSS $x [expr {$floor + 0.1}] $bottom
}

# substrate ring
tie p VSS $left $right $floor
tie p VSS $left $right $ceiling
post $left $floor [expr {$ceiling + 0.66}]
post [expr {$right - 0.66}] $floor [expr {$ceiling + 0.66}]

columns

# ports
port_label OUTP metal3 35.0 56.0 35.3 56.4
port_label OUTN metal3 37.0 56.0 37.3 56.4
port_label TAPP metal3 111.05 56.0 111.35 56.4
port_label TAPN metal3 113.45 56.0 113.75 56.4
port_label DATA metal3 2.3 40.0 2.6 40.4
port_label OUT_EN metal3 5.0 40.0 5.3 40.4
port_label GATEB metal3 48.25 38.0 48.55 38.4
port_label GATE metal4 44.0 36.8 44.4 37.2
port_label XOR_EN metal4 41.0 36.8 41.4 37.2
port_label TAIL_EN metal4 60.0 39.6 60.4 40.0
port_label VBN_H metal4 60.0 26.3 60.4 26.7
port_label VBP_H metal4 60.0 55.8 60.4 56.2
port_label VBX_H metal4 60.0 33.3 60.4 33.7
port_label VDD metal4 60.0 60.6 60.4 61.0
port_label VSS metal4 60.0 11.6 60.4 12.0

file mkdir build/layout
gds write build/layout/osc_core.gds
quit -noprompt
