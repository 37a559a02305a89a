# shaper_core drawn: four Oki quads, C1 and C2 MIM arrays, two cmfb_shaper, by Magic's own device
# generators and straight wires. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/shaper_core.tcl
# Writes build/layout/shaper_core.gds, and gm_cell.gds (gin's sizes) and cmfb_shaper.gds (cm2's) for
# checks of one block alone.

# ---- parameters, read from xschem/shaper_core.sch, gm_cell.sch and cmfb_shaper.sch -----------------
# Each quad: nf fingers a device, finger W and L (um), and its nets: gates (+,-), drains (M1/M3, M2/M4),
# sources (M1/M4, M2/M3):
#   M1: OUTP, INP, X   M3: OUTP, INN, Y   M2: OUTN, INP, Y   M4: OUTN, INN, X
array set QUAD {
  gin {nf 6 w 2.15 l 16 inp TP   inn TN   outp V1P  outn V1N  x X y Y}
  gfb {nf 6 w 2.15 l 16 inp OUTP inn OUTN outp V1N  outn V1P  x X y Y}
  gq  {nf 8 w 2.15 l 16 inp V1P  inn V1N  outp V1N  outn V1P  x X y Y}
  g2  {nf 6 w 2.15 l 16 inp V1P  inn V1N  outp OUTP outn OUTN x X y Y}
}
set QUADS {gin gfb gq g2}
# Each cmfb_shaper: nl fingers in each PMOS load (MPLP, MPLN), nb in each booster (MPBP, MPBN), and the
# node pair it holds.
array set CMFB {
  cm1 {nl 21 nb 1  vp V1P  vn V1N}
  cm2 {nl 6  nb 8  vp OUTP vn OUTN}
}
# cmfb_shaper's devices, as in xschem/cmfb_shaper.sch: finger W and L (um) and fingers a device. The
# drawn patterns need the counts given: tails MNTA/MNTB 5 each (ABBA), sense pairs 2 each (common
# centroid), the loads' diode MPD (on CMG) and the pair MPK, MPK2 (on DK) 1 each, the booster's MPK4 2
# and its diode MPJ 1; proc cmfb refuses others. mnb is MNB, mnk MNK, mnpd the pull-downs MNPDP/N, load
# MPLP/MPLN and the p row's dummies, mnj the booster's threshold MNJ, bst the booster MPBP/MPBN (nb each).
array set CMDEV {
  mnb  {w 1    l 2 nf 5}
  tail {w 1    l 2 nf 5}
  pair {w 1    l 4 nf 2}
  mnk  {w 1    l 2 nf 9}
  mnpd {w 0.42 l 1 nf 1}
  load {w 4    l 4}
  mpd  {w 4    l 4 nf 1}
  mpk  {w 1    l 1 nf 1}
  mpk4 {w 1    l 1 nf 2}
  mnj  {w 1    l 2 nf 7}
  mpj  {w 1    l 1 nf 1}
  bst  {w 1    l 1}
}
# Each integrator's capacitors in W x L um MIM units: nfl floating units (top on pos, bottom on neg),
# ngnd grounded units on each side (top on pos or neg, bottom on gnd).
array set CAPS {
  C1 {w 30 l 30 nfl 10 ngnd 11 pos V1P  neg V1N  gnd M1}
  C2 {w 30 l 30 nfl 6  ngnd 15 pos OUTP neg OUTN gnd VSS}
}
# Resistors (res_high_po, finger width w and length l in um, one straight finger, from net a to net b),
# drawn beside the integrator that names them in `at`: int1's CM-only zero, from the joined bottom plates
# of its grounded units (M1) to VSS (the schematic's RZ1).
array set RES {
  RZ1 {w 1.41 l 24 a M1 b VSS at C1}
}
# Share of each MIM unit's top plate that its contact and metal4 cover (the generator's ccov, %): a
# strip down the middle. Magic counts metal4 over the bottom plate as wiring (84 aF/um2); 5 instead of
# 100 took the drawn core's cutoff shift from its schematic from 6.3 % to 2.4 % (shaper_core_block, tt,
# extracted against schematic; 20 gave 3.0 %).
set CCOV 5
# Pitch of the metal3 buses beside each row of transistors (0.5 um wide): 2 um rather than 1 um cuts
# the integrator nodes' coupling to X, Y and each other (fc_wiring at fast: 2.14 % -> 1.96 %).
set BUSP 2.0
set OUT build/layout

# ---- helpers: all coordinates in um, rounded to Magic's 5 nm grid ----------------------------------
snap internal
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
  box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
             [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
  paint $layer
}
# Contacts centred at (x, y), drawn by the kit's own via procedures (cut plus metal surround).
proc via {n x y {sx 0} {sy 0}} {
  set s [dict get {1 0.26 2 0.28 3 0.32} $n]
  if {$sx < $s} {set sx $s}
  if {$sy < $s} {set sy $s}
  box values [iu [expr {$x - $sx/2.0}]] [iu [expr {$y - $sy/2.0}]] \
             [iu [expr {$x + $sx/2.0}]] [iu [expr {$y + $sy/2.0}]]
  sky130::via${n}_draw
}
# A straight wire of width wd from (x1, y1) to (x2, y2), horizontal or vertical.
proc wire {layer wd x1 y1 x2 y2} {
  set h [expr {$wd / 2.0}]
  if {$y1 == $y2} { rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}] } \
  else            { rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}] }
}
proc lab {name layer x y} {
  box values [iu $x] [iu $y] [iu $x] [iu $y]
  label $name c $layer
}
proc newcell {name} { load $name; select top cell; catch {delete}; box values 0 0 0 0 }
proc place {child x y} { getcell $child child 0 0 parent [iu $x] [iu $y] }

# ---- one island of fingers in one continuous diffusion ---------------------------------------------
# gates: a net for each finger; nodes: a net for each diffusion node (one more than fingers). The
# generator draws the fingers with no wiring (bottom gate contacts only, no ring); the island is then
# wired in the parent: every diffusion node and every gate through a metal2 stub to the metal3 bus of
# its net (bus: net -> y; diffusion nets above the island, gate nets below it). The first diffusion
# node sits at x = xs; returns the island's geometry.
set ROWN 0
proc island {parent type w l gates nodes xs oy bus} {
  global ROWN
  set nf [llength $gates]
  set cell "[string map {sky130_fd_pr__ {}} $type]_[incr ROWN]"
  load $cell
  box values 0 0 0 0
  set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf guard 0 topc 0 botc 1]]
  sky130::${type}_draw $p
  load $parent
  # finger pitch (diffusion contacts shared), and the gate's centre: the generator centres the drawn
  # box, whose bottom is the gate contact (gtp below the diffusion) and top the poly end (0.13 above)
  set gtp [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
  set dx [expr {$l + 0.29}]
  set ox [expr {$xs + $nf * $dx / 2.0}]
  place $cell $ox $oy
  set yc [expr {$oy + ($gtp + 0.165 - 0.13) / 2.0}]
  set yg [expr {$yc - $w/2.0 - $gtp}]
  for {set j 0} {$j <= $nf} {incr j} {
    set x [expr {$xs + $j * $dx}]
    set y [busy $bus s [lindex $nodes $j]]
    via 1 $x $yc
    wire m2 0.3 $x $yc $x $y
    via 2 $x $y
  }
  for {set k 0} {$k < $nf} {incr k} {
    set x [expr {$xs + ($k + 0.5) * $dx}]
    set y [busy $bus g [lindex $gates $k]]
    via 1 $x $yg
    wire m2 0.3 $x $yg $x $y
    via 2 $x $y
  }
  return [dict create xs $xs xe [expr {$xs + $nf * $dx}] yc $yc yg $yg \
     dtop [expr {$yc + $w/2.0 + 0.13}] dbot [expr {$yg - 0.165}]]
}
# Next island's first node: the diffusions 0.28 um apart.
proc after {isl} { return [expr {[dict get $isl xe] + 0.57}] }
# Buses: names above (first nearest), names below (first nearest), BUSP apart, from the island's
# diffusion top and gate-contact bottom plus gap.
# Keys s:NET (above) and g:NET (below); a node or gate takes its own side's bus of its net if there
# is one, else the other side's.
proc buses {above below ytop ybot {gap 1.5}} {
  set bus [dict create]
  set i 0
  foreach n $above { dict set bus s:$n [expr {$ytop + $gap + $i * $::BUSP}]; incr i }
  set i 0
  foreach n $below { dict set bus g:$n [expr {$ybot - $gap - $i * $::BUSP}]; incr i }
  return $bus
}
proc busy {bus side net} {
  if {[dict exists $bus $side:$net]} { return [dict get $bus $side:$net] }
  return [dict get $bus [expr {$side eq "s" ? "g" : "s"}]:$net]
}
proc drawbus {bus x1 x2} { dict for {n y} $bus { wire m3 0.5 $x1 $y $x2 $y } }

# From a ring's local interconnect up to metal2 at (x, y).
proc tap {x y} {
  box values [iu [expr {$x - 0.085}]] [iu [expr {$y - 0.085}]] [iu [expr {$x + 0.085}]] [iu [expr {$y + 0.085}]]
  sky130::mcon_draw
  via 1 $x $y
}
# Guard ring (kit procedure) around a box: substrate ties (psd) or n-well ties (nsd, in n-well).
proc ring {kind x1 y1 x2 y2} {
  box values [iu [expr {($x1 + $x2)/2.0}]] [iu [expr {($y1 + $y2)/2.0}]] \
             [iu [expr {($x1 + $x2)/2.0}]] [iu [expr {($y1 + $y2)/2.0}]]
  if {$kind eq "p"} {
    set d [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
  } else {
    set d [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
  }
  sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $d
  # the well under the ring and everything inside it, so the ring ties the devices' body
  rect [expr {$kind eq "p" ? "pwell" : "nwell"}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
}

# ---- the Oki quad ------------------------------------------------------------------------------------
# Common centroid in one row: groups of four fingers A C B D (M1 M3 M2 M4), every other group mirrored
# (D B C A), so the diffusion runs unbroken X OUTP Y OUTN X ... and each group ends on X. For even nf
# every device's centroid is the row's centre; for odd nf the X pair (M1+M4) and the Y pair (M2+M3)
# still share it, and each device alone is off by 1.5/nf or 0.5/nf of a finger pitch (continuity
# forbids better). A dummy finger (gate, source and drain on VSS, in its own diffusion 0.28 um from the
# row, so LVS drops it as shorted) closes each end at nearly the finger pitch.
proc quad {cell pars labels} {
  foreach {k v} $pars { set $k $v }
  newcell $cell
  set gates {}
  set nodes {X}
  for {set g 0} {$g < $nf} {incr g} {
    if {$g % 2 == 0} {
      lappend gates INP INN INP INN; lappend nodes OUTP Y OUTN X
    } else {
      lappend gates INN INP INN INP; lappend nodes OUTN Y OUTP X
    }
  }
  set dx [expr {$l + 0.29}]
  set width [expr {(4 * $nf + 2) * $dx + 2 * 0.57}]
  set xs [expr {-$width / 2.0}]
  # the island's diffusion top and gate-contact bottom for this w (see island)
  set yc [expr {(0.275 + 0.165 - 0.13) / 2.0}]
  set bus [buses {X OUTP Y OUTN} {INP INN VSS} [expr {$yc + $w/2.0 + 0.13}] [expr {$yc - $w/2.0 - 0.44}]]
  set t nfet_01v8_lvt
  set d1 [island $cell sky130_fd_pr__$t $w $l {VSS} {VSS VSS} $xs 0 $bus]
  set m  [island $cell sky130_fd_pr__$t $w $l $gates $nodes [after $d1] 0 $bus]
  set d2 [island $cell sky130_fd_pr__$t $w $l {VSS} {VSS VSS} [after $m] 0 $bus]
  # substrate ring around the row, inside the buses; tied to the VSS bus at both ends
  set xl [expr {$xs - 1.2}]; set xr [expr {-$xs + 1.2}]
  set yb [expr {[dict get $m dbot] - 0.6}]; set yt [expr {[dict get $m dtop] + 0.6}]
  ring p $xl $yb $xr $yt
  drawbus $bus [expr {$xl - 1.5}] [expr {$xr + 1.5}]
  set yv [busy $bus g VSS]
  foreach x [list $xl $xr] {
    tap $x $yc
    wire m2 0.3 $x $yc $x $yv
    via 2 $x $yv
  }
  if {$labels} {
    dict for {n y} $bus { lab [string range $n 2 end] m3 [expr {$xl - 1.0}] $y }
  }
  set ports {}
  dict for {n y} $bus { lappend ports [list [string range $n 2 end] $y] }
  return [dict create ports $ports xl [expr {$xl - 1.75}] xr [expr {$xr + 1.75}] \
     ymin [expr {[busy $bus g VSS] - 0.25}] ymax [expr {[busy $bus s OUTN] + 0.25}]]
}

# ---- rows of islands, their buses and ring -----------------------------------------------------------
# A row: islands {type w l gates nodes}, side by side at height oy, island `mid` centred on x = 0.
# Its diffusion nets' buses go above it, its gate nets' below; a ring (p: substrate ties to VSS, n:
# n-well ties to VDD) goes round the islands, inside the buses. Returns {bus xl xr ybot ytop}.
proc mosrow {cell islands mid oy above below kind} {
  set gtp [expr {$kind eq "n" ? 0.275 : 0.32}]
  set yc [expr {$oy + ($gtp + 0.165 - 0.13) / 2.0}]
  set wmax 0
  set xs 0
  set starts {}
  foreach isl $islands {
    lassign $isl type w l gates nodes
    if {$w > $wmax} {set wmax $w}
    lappend starts $xs
    set xs [expr {$xs + [llength $gates] * ($l + 0.29) + 0.57}]
  }
  set total [expr {$xs - 0.57}]
  lassign [lindex $islands $mid] type w l gates
  set shift [expr {-[lindex $starts $mid] - [llength $gates] * ($l + 0.29) / 2.0}]
  set dtop [expr {$yc + $wmax/2.0 + 0.13}]
  set dbot [expr {$yc - $wmax/2.0 - $gtp - 0.165}]
  set bus [buses $above $below $dtop $dbot]
  foreach isl $islands x $starts {
    lassign $isl type w l gates nodes
    island $cell sky130_fd_pr__$type $w $l $gates $nodes [expr {$x + $shift}] $oy $bus
  }
  set xl [expr {$shift - 1.2}]; set xr [expr {$shift + $total + 1.2}]
  ring [expr {$kind eq "n" ? "p" : "n"}] $xl [expr {$dbot - 0.6}] $xr [expr {$dtop + 0.6}]
  set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
  set yv [busy $bus s $rail]
  foreach x [list $xl $xr] {
    tap $x $yc
    wire m2 0.3 $x $yc $x $yv
    via 2 $x $yv
  }
  return [dict create bus $bus xl [expr {$xl - 1.5}] xr [expr {$xr + 1.5}] \
    ybot [expr {$dbot - 1.5 - ([llength $below] - 1) * $::BUSP}] \
    ytop [expr {$dtop + 1.5 + ([llength $above] - 1) * $::BUSP}]]
}
# Fingers of a plain multi-finger device: drain, source, drain, ...
proc dev {type w l nf d g s} {
  set gates {}; set nodes [list $d]
  for {set k 0} {$k < $nf} {incr k} {
    lappend gates $g
    lappend nodes [expr {$k % 2 ? $d : $s}]
  }
  return [list $type $w $l $gates $nodes]
}

# A device's finger W and L, from its CMDEV entry.
proc sz {d} { return [list [dict get $d w] [dict get $d l]] }

# ---- cmfb_shaper --------------------------------------------------------------------------------------
# Sizes from CMDEV (xschem/cmfb_shaper.sch, finger W = W/nf): tails MNTA, MNTB interleaved ABBA in one
# diffusion; the error pairs MA1, MA2, MB1, MB2 common-centroid in one diffusion (DK TA CMG TB DK TB CMG
# TA DK); the loads MPLP, MPLN (nl fingers each) interdigitated two fingers at a time around shared VDD
# sources, a dummy finger at each end; MNB, MNK and MNJ plain fingers, the pull-downs MNPDP/N one each;
# the booster MPBP, MPBN (nb fingers each) interdigitated like the loads, without dummies.
# Diffusion nodes of two interdigitated devices a and b, n fingers each, drains shared two fingers at a
# time around VDD sources (a b b a ...): the loads' pattern, used for the booster too.
proc abba {n a b} {
  if {$n % 2} {
    set nodes [list $a VDD]
    for {set k 0} {$k < $n - 1} {incr k} { lappend nodes [lindex [list $b $a $a $b] [expr {$k % 4}]] VDD }
    lappend nodes $b
  } else {
    set nodes {VDD}
    for {set k 0} {$k < $n} {incr k} { lappend nodes [lindex [list $a $b $b $a] [expr {$k % 4}]] VDD }
  }
  return $nodes
}
proc cmfb {cell nl nb vp vn labels} {
  global CMDEV
  foreach k [array names CMDEV] { set $k $CMDEV($k) }
  foreach {k n} {tail 5 pair 2 mnpd 1 mpd 1 mpk 1 mpk4 2 mpj 1} {
    if {[dict get [set $k] nf] != $n} { error "cmfb: the drawn pattern needs $n fingers for $k" }
  }
  newcell $cell
  # n row
  set g {}; set n {TA}
  for {set k 0} {$k < 10} {incr k} { lappend g IB; lappend n [lindex {VSS TB VSS TA} [expr {$k % 4}]] }
  set tails [list nfet_01v8 {*}[sz $tail] $g $n]
  set pair [list nfet_01v8_lvt {*}[sz $pair] {VP VCM VCM VN VN VCM VCM VP} {DK TA CMG TB DK TB CMG TA DK}]
  set nisl [list [dev nfet_01v8 {*}[sz $mnb] [dict get $mnb nf] IB IB VSS] $tails $pair \
             [dev nfet_01v8 {*}[sz $mnk] [dict get $mnk nf] K IB VSS] \
             [dev nfet_01v8 {*}[sz $mnj] [dict get $mnj nf] J IB VSS] \
             [dev nfet_01v8 {*}[sz $mnpd] 1 VP K VSS] [dev nfet_01v8 {*}[sz $mnpd] 1 VN K VSS]]
  set nr [mosrow $cell $nisl 2 0 {VSS IB TA TB K DK CMG VP VN J} {IB VP VCM VN K} n]
  # p row: loads interdigitated, VDD between each pair of fingers
  set g {}; set n {}
  set n [abba $nl VP VN]
  for {set k 0} {$k < 2 * $nl} {incr k} { lappend g CMG }
  set gb {}
  for {set k 0} {$k < 2 * $nb} {incr k} { lappend gb J }
  set dum [list pfet_01v8_lvt {*}[sz $load] {VDD} {VDD VDD}]
  # MPK4 beside the pair MPK2, MPK that it copies; MPJ and the booster after MPD
  set pisl [list [dev pfet_01v8_lvt {*}[sz $mpk4] 2 J DK VDD] \
             [dev pfet_01v8_lvt {*}[sz $mpk] 1 K DK VDD] [dev pfet_01v8_lvt {*}[sz $mpk] 1 DK DK VDD] $dum \
             [list pfet_01v8_lvt {*}[sz $load] $g $n] $dum [dev pfet_01v8_lvt {*}[sz $mpd] 1 CMG CMG VDD] \
             [dev pfet_01v8_lvt {*}[sz $mpj] 1 J J VDD] [list pfet_01v8_lvt {*}[sz $bst] $gb [abba $nb VP VN]]]
  # p row's gate buses (pbelow) start 1.5 um above the n row's top bus (its diffusion half as wide as its
  # widest)
  set pbelow {CMG DK VDD J}
  set wp [expr {max([dict get $load w], [dict get $mpd w], [dict get $mpk w]) / 2.0}]
  set oyp [expr {[dict get $nr ytop] + 1.5 + ([llength $pbelow] - 1) * $::BUSP + 1.5 + 0.32 + 0.165 + $wp - (0.32 + 0.165 - 0.13) / 2.0}]
  set pr [mosrow $cell $pisl 4 $oyp {VDD VP VN CMG DK K J} $pbelow p]
  # every bus to the full width; nets on more than one bus joined on metal2 at the right
  set xl [expr {min([dict get $nr xl], [dict get $pr xl])}]
  set xr [expr {max([dict get $nr xr], [dict get $pr xr])}]
  set ys [dict create]
  foreach r [list $nr $pr] { dict for {k y} [dict get $r bus] { dict lappend ys [string range $k 2 end] $y } }
  set xj [expr {$xr + 1.0}]
  dict for {net yl} $ys {
    if {[llength $yl] > 1} {
      set y1 [tcl::mathfunc::min {*}$yl]; set y2 [tcl::mathfunc::max {*}$yl]
      wire m2 0.3 $xj $y1 $xj $y2
      foreach y $yl { via 2 $xj $y }
      set xj [expr {$xj + 1.0}]
    }
  }
  set xr [expr {$xj + 0.5}]
  set ports {}
  set map [dict create VP $vp VN $vn]
  foreach r [list $nr $pr] {
    dict for {k y} [dict get $r bus] {
      set net [string range $k 2 end]
      wire m3 0.5 $xl $y $xr $y
      if {$net in {VP VN VCM IB VDD VSS}} {
        set nm [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
        lappend ports [list $nm $y]
        if {$labels} { lab $nm m3 [expr {$xl + 0.3}] $y }
      }
    }
  }
  return [dict create ports $ports xl [expr {$xl - 0.25}] xr [expr {$xr + 0.25}] \
     ymin [expr {[dict get $nr ybot] - 0.25}] ymax [expr {[dict get $pr ytop] + 0.25}]]
}

# ---- MIM capacitor array ---------------------------------------------------------------------------
# Units from the kit's generator (m3 bottom plate with its m4 contact strip on the right, m4 top
# plate). Inner grid: nfl floating units (top pos, bottom neg), ngnd units pos-VSS (P) and ngnd
# neg-VSS (N), spare cells dummies; each unit's point mirror about the array's centre holds its
# partner (P <-> N, checkerboard), so P and N share a centroid and F sits symmetric; a ring of dummy
# units (top and bottom on VSS) closes it. Wiring in the row gaps: above each row a metal4 line (pos)
# for the tops of F and P; below each row a metal4 line (neg) for the tops of N and, through each
# unit's own bottom-plate contact strip, the bottoms of F, and beyond it a metal3 line (VSS) for the
# bottoms of P, N and dummies. Bars: left metal4 pos (outer) and metal3 VSS, right metal4 neg. Where the
# grounded units' bottoms go to another net (gnd), the metal3 lines and bar carry that net, and the
# dummies (top and bottom shorted) sit on it too.
proc caparray {cell w l nfl ngnd pos neg gnd labels} {
  global CCOV
  set ccov $CCOV
  set ucell "mim_[string map {. p} $w]x[string map {. p} $l]"
  load $ucell
  box values 0 0 0 0
  sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
      [list w $w l $l nx 1 ny 1 ccov $ccov]]
  newcell $cell
  # unit outline (m3) relative to the cap's centre, its m4 strip's centre, and the top plate's edge
  set ux1 [expr {-$w/2.0 - 0.2}]; set ux2 [expr {$w/2.0 + 1.66}]; set uy [expr {$l/2.0 + 0.2}]
  set xstrip [expr {$w/2.0 + 1.4}]
  set ytp [expr {$l/2.0 - 0.195}]
  set px [expr {$ux2 - $ux1 + 1.5}]
  # row gap: each side a metal4 line 0.6 um from the row and a metal3 line 0.6 um beyond it, 1.34 um
  # clear of the row's MiM (capm.11); spaced out from 0.35 and 0.1 um, fc_wiring at fast 1.96 -> 1.77 %
  set bd 2.4
  set b4 1.0
  set py [expr {2 * $uy + 2 * $bd + 1.4}]
  # inner grid: columns near twice the rows with few spare cells (least spare cells plus the columns'
  # distance from twice the rows; a tie goes to fewer spare cells)
  set tot [expr {$nfl + 2 * $ngnd}]
  set best {}
  for {set c 2} {$c <= 24} {incr c} {
    set r [expr {($tot + $c - 1) / $c}]
    set sp [expr {$r * $c - $tot}]
    set key [list [expr {$sp + abs($c - 2 * $r)}] $sp $r $c]
    if {$best eq "" || [lindex $key 0] < [lindex $best 0] || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} { set best $key }
  }
  lassign $best - - R C
  # pairs (cell, mirror) over the first half in row-major order; F spread evenly, then P/N, then spare
  set npair [expr {$R * $C / 2}]
  set nfp [expr {$nfl / 2}]
  array set kind {}
  set i 0; set nfu 0; set ng 0
  for {set r 0} {$r < $R} {incr r} {
    for {set c 0} {$c < $C} {incr c} {
      if {$i >= $npair} break
      set mr [expr {$R - 1 - $r}]; set mc [expr {$C - 1 - $c}]
      if {$nfu < 2 * $nfp && int(($i + 1) * $nfp / double($npair)) > int($i * $nfp / double($npair))} {
        set kind($r,$c) F; set kind($mr,$mc) F; incr nfu 2
      } elseif {$ng < $ngnd} {
        if {($r + $c) % 2 == 0} { set kind($r,$c) P; set kind($mr,$mc) N } else { set kind($r,$c) N; set kind($mr,$mc) P }
        incr ng
      } else {
        set kind($r,$c) D; set kind($mr,$mc) D
      }
      incr i
    }
  }
  # the middle cell of an odd grid, then a unit left over (odd nfl) on the spare cell nearest the
  # centre: the one place where F is not point-symmetric
  for {set r 0} {$r < $R} {incr r} {
    for {set c 0} {$c < $C} {incr c} {
      if {![info exists kind($r,$c)]} {
        if {$nfu < $nfl} { set kind($r,$c) F; incr nfu } else { set kind($r,$c) D }
      }
    }
  }
  if {$nfu < $nfl} {
    set best {}
    for {set r 0} {$r < $R} {incr r} {
      for {set c 0} {$c < $C} {incr c} {
        if {$kind($r,$c) ne "D"} continue
        set d [expr {hypot($r - ($R - 1) / 2.0, $c - ($C - 1) / 2.0)}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $r $c] }
      }
    }
    if {$best ne ""} { set kind([lindex $best 1],[lindex $best 2]) F; incr nfu }
  }
  if {$nfu < $nfl || $ng < $ngnd} { error "caparray $cell: $nfl + 2 x $ngnd units do not fit" }
  # the whole grid with its dummy ring, centred on x = 0; row 0 at the bottom
  set RT [expr {$R + 2}]; set CT [expr {$C + 2}]
  set xc0 [expr {-($CT - 1) * $px / 2.0 - ($ux1 + $ux2) / 2.0}]
  # (x is each cap's centre)
  set tw 1.0
  for {set r 0} {$r < $RT} {incr r} {
    for {set c 0} {$c < $CT} {incr c} {
      set k D
      if {$r > 0 && $c > 0 && $r <= $R && $c <= $C} { set k $kind([expr {$r - 1}],[expr {$c - 1}]) }
      set x [expr {$xc0 + $c * $px}]; set y [expr {$r * $py}]
      # the generator centres the unit's outline on its origin
      place $ucell [expr {$x + ($ux1 + $ux2) / 2.0}] $y
      set yu [expr {$y + $uy + $bd}]; set yd [expr {$y - $uy - $bd}]
      set yu4 [expr {$y + $uy + $b4}]; set yd4 [expr {$y - $uy - $b4}]
      switch $k {
        F { wire m4 0.5 [expr {$x + $xstrip}] $y [expr {$x + $xstrip}] $yd4;  wire m4 $tw $x [expr {$y + $ytp}] $x $yu4 }
        P { wire m3 $tw $x [expr {$y - $uy}] $x $yd;  wire m4 $tw $x [expr {$y + $ytp}] $x $yu4 }
        N { wire m3 $tw $x [expr {$y - $uy}] $x $yd;  wire m4 $tw $x [expr {$y - $ytp}] $x $yd4 }
        D { wire m3 $tw $x [expr {$y - $uy}] $x $yd
            rect m4 $x [expr {$y - 2}] [expr {$x + $xstrip}] [expr {$y + 2}] }
      }
    }
  }
  # bars and lines
  set xu1 [expr {$xc0 + $ux1}]; set xu2 [expr {$xc0 + ($CT - 1) * $px + $ux2}]
  set xL4 [expr {$xu1 - 4.5}]; set xL3 [expr {$xu1 - 2.0}]; set xR [expr {$xu2 + 1.5}]
  set yb [expr {-$uy - $bd}]; set yt [expr {($RT - 1) * $py + $uy + $bd}]
  wire m4 1.5 $xL4 $yb $xL4 $yt
  wire m3 1.5 $xL3 $yb $xL3 $yt
  wire m4 1.5 $xR $yb $xR $yt
  for {set r 0} {$r < $RT} {incr r} {
    set y [expr {$r * $py}]
    set yd [expr {$y - $uy - $bd}]; set yd4 [expr {$y - $uy - $b4}]
    wire m3 0.8 $xL3 $yd $xu2 $yd
    wire m4 0.8 $xu1 $yd4 $xR $yd4
    if {$r < $RT - 1} {
      set yu4 [expr {$y + $uy + $b4}]
      wire m4 0.8 $xL4 $yu4 $xu2 $yu4
    }
  }
  # ports: m3 stubs to the block's edges, half way up
  set ym [expr {($RT - 1) * $py / 2.0}]
  set xl [expr {$xL4 - 1.5}]; set xr [expr {$xR + 1.5}]
  set yp [expr {$ym + 3.0}]; set yv [expr {$ym - 3.0}]
  via 3 $xL4 $yp
  wire m3 0.8 $xl $yp $xL4 $yp
  wire m3 0.8 $xl $yv $xL3 $yv
  via 3 $xR $ym
  wire m3 0.8 $xR $ym $xr $ym
  if {$labels} { lab $pos m3 [expr {$xl + 0.3}] $yp; lab $gnd m3 [expr {$xl + 0.3}] $yv; lab $neg m3 [expr {$xr - 0.3}] $ym }
  return [dict create ports [list [list $pos $yp] [list $gnd $yv] [list $neg $ym]] \
     xl $xl xr $xr ymin [expr {$yb - 0.75}] ymax [expr {$yt + 0.75}] grid "$R x $C"]
}

# ---- resistor ----------------------------------------------------------------------------------------
# One straight res_high_po finger from the kit's generator (its substrate guard ring included), drawn
# along y and centred on the origin: end contacts on metal1 about 1 um beyond each end of the body (l/2),
# the ring's lower edge 2.645 um beyond it. Net a's metal3 bus above, net b's below, and VSS's below that
# unless b is VSS; the ring tied to VSS at its left side.
proc resblock {cell w l a b} {
  set rcell "rhpo_[string map {. p} $w]x[string map {. p} $l]"
  load $rcell
  box values 0 0 0 0
  set dev sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
  sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] [list w $w l $l guard 1]]
  newcell $cell
  place $rcell 0 0
  set yt [expr {$l / 2.0 + 1.0}]
  set yr [expr {-$l / 2.0 - 2.645}]
  set below [list $b]
  if {$b ne "VSS"} { lappend below VSS }
  set bus [buses [list $a] $below [expr {$l / 2.0 + 2.05}] [expr {$yr - 0.085}]]
  via 1 0 $yt
  wire m2 0.3 0 $yt 0 [busy $bus s $a]
  via 2 0 [busy $bus s $a]
  via 1 0 [expr {-$yt}]
  wire m2 0.3 0 [expr {-$yt}] 0 [busy $bus g $b]
  via 2 0 [busy $bus g $b]
  set xg -1.27
  tap $xg 0
  wire m2 0.3 $xg 0 $xg [busy $bus g VSS]
  via 2 $xg [busy $bus g VSS]
  set xl -3.5; set xr 3.5
  drawbus $bus $xl $xr
  set ports {}
  dict for {n y} $bus { lappend ports [list [string range $n 2 end] $y] }
  set ys [dict values $bus]
  return [dict create ports $ports xl $xl xr $xr \
     ymin [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] ymax [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]]
}

# ---- shaper_core: the blocks stacked on the differential axis x = 0, joined by metal4 trunks ---------
# Each block's metal3 buses run on to the trunk of their net: the positive side's nets on the left,
# the negative side's on the right, mirrored, each pair at the same distance from the axis.
# Inner nets that join blocks (no port, no label) take trunks outside these on the left, and run only
# over the blocks they join.
set LEFT  {V1P OUTP X TP VCM VSS}
set RIGHT {V1N OUTN Y TN IB VDD}
set INNER {M1}
proc core {} {
  global QUAD QUADS CMFB CAPS RES LEFT RIGHT INNER PORTS
  set blocks {}
  dict with CMFB(cm1) { lappend blocks [list sc_cm1 [cmfb sc_cm1 $nl $nb $vp $vn 0] {}] }
  dict with CAPS(C1) { lappend blocks [list sc_c1 [caparray sc_c1 $w $l $nfl $ngnd $pos $neg $gnd 0] {}] }
  foreach r [lsort [array names RES]] {
    dict with RES($r) { if {$at eq "C1"} { lappend blocks [list sc_[string tolower $r] [resblock sc_[string tolower $r] $w $l $a $b] {}] } }
  }
  foreach q $QUADS {
    dict with QUAD($q) { set map [dict create INP $inp INN $inn OUTP $outp OUTN $outn X $x Y $y VSS VSS] }
    lappend blocks [list sc_$q [quad sc_$q $QUAD($q) 0] $map]
  }
  dict with CAPS(C2) { lappend blocks [list sc_c2 [caparray sc_c2 $w $l $nfl $ngnd $pos $neg $gnd 0] {}] }
  foreach r [lsort [array names RES]] {
    dict with RES($r) { if {$at eq "C2"} { lappend blocks [list sc_[string tolower $r] [resblock sc_[string tolower $r] $w $l $a $b] {}] } }
  }
  dict with CMFB(cm2) { lappend blocks [list sc_cm2 [cmfb sc_cm2 $nl $nb $vp $vn 0] {}] }
  newcell shaper_core
  set y 0
  set half 0
  set runs {}
  foreach b $blocks {
    lassign $b cell g map
    set dy [expr {$y - [dict get $g ymin]}]
    place $cell 0 $dy
    set half [expr {max($half, -[dict get $g xl], [dict get $g xr])}]
    foreach pt [dict get $g ports] {
      lassign $pt net py
      if {[dict exists $map $net]} { set net [dict get $map $net] }
      lappend runs [list $net [expr {$py + $dy}] [dict get $g xl] [dict get $g xr]]
    }
    set y [expr {$y + [dict get $g ymax] - [dict get $g ymin] + 3.0}]
  }
  set ytop [expr {$y - 3.0 + 2.0}]
  # trunks: 4 um pitch from 3 um outside the widest block
  set i 0
  foreach net $LEFT { set tx($net) [expr {-$half - 3.0 - 4.0 * $i}]; incr i }
  set j 0
  foreach net $RIGHT { set tx($net) [expr {$half + 3.0 + 4.0 * $j}]; incr j }
  # inner nets on the left: the capacitor arrays bring their gnd net out on their left edge
  set k 0
  foreach net $INNER {
    set tx($net) [expr {-$half - 3.0 - 4.0 * ($i + $k)}]
    incr k
  }
  foreach net [concat $LEFT $RIGHT $INNER] { set tlo($net) $ytop; set thi($net) 0 }
  foreach r $runs {
    lassign $r net py xl xr
    set x $tx($net)
    if {$x < 0} { wire m3 0.5 $x $py $xl $py } else { wire m3 0.5 $xr $py $x $py }
    via 3 $x $py 0.5 0.5
    set tlo($net) [expr {min($tlo($net), $py)}]
    set thi($net) [expr {max($thi($net), $py)}]
  }
  foreach net [concat $LEFT $RIGHT] {
    set wd [expr {$net in {VSS VDD} ? 3.0 : 1.5}]
    wire m4 $wd $tx($net) [expr {$tlo($net) - 0.5}] $tx($net) $ytop
    lab $net m4 $tx($net) [expr {$ytop - 1.0}]
  }
  foreach net $INNER {
    wire m4 1.5 $tx($net) [expr {$tlo($net) - 0.5}] $tx($net) [expr {$thi($net) + 0.5}]
  }
}

# ---- the views -----------------------------------------------------------------------------------------
file mkdir $OUT
quad gm_cell $QUAD(gin) 1
gds write $OUT/gm_cell.gds
dict with CMFB(cm2) { cmfb cmfb_shaper $nl $nb VP VN 1 }
gds write $OUT/cmfb_shaper.gds
core
gds write $OUT/shaper_core.gds
quit -noprompt
