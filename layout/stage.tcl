# crest-ladder stage, drawn in Magic: level shifter, gate driver and switch cell
# with its flying capacitor, from the kit's own device generators. Run from an
# empty folder (make layout), where the generators write their device cells.

drc off
snap internal

# A kit device from its generator, centred on (x, y) um
proc dev {name type x y args} {
  box ${x}um ${y}um ${x}um ${y}um
  magic::gencell sky130::$type $name {*}$args
  select cell $name
  set b [box values]
  set cx [expr {([lindex $b 0]+[lindex $b 2])/2}]
  set cy [expr {([lindex $b 1]+[lindex $b 3])/2}]
  move [expr {[magic::u2i $x]-$cx}]i [expr {[magic::u2i $y]-$cy}]i
  select clear
}
proc rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
# A via with both metals, through the kit's own procedure
proc cut {kind x y {w 0.26} {h 0.26}} {
  box [expr {$x-$w/2.0}]um [expr {$y-$h/2.0}]um [expr {$x+$w/2.0}]um [expr {$y+$h/2.0}]um
  sky130::${kind}_draw
}
# A labelled port
proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name center $layer
  port make
}

# Wires and vias of the switch cell
proc hwire {layer y x1 x2 {w 0.3}} { set h [expr {$w/2.0}]; rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}] }
proc vwire {layer x y1 y2 {w 0.3}} { set h [expr {$w/2.0}]; rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}] }
proc v1 {x y} { cut via1 $x $y }
proc v2 {x y} { cut via2 $x $y 0.28 0.28 }
proc v12 {x y} { cut via1 $x $y; cut via2 $x $y 0.28 0.28 }
proc mvtap {x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; sky130::mvsubconn_draw }

# ===========================================================================
# Level shifter
cellname rename (UNNAMED) level_shifter
load level_shifter

# Local drawing origin
set ox 0.0
set oy 0.0
proc at {x y} { global ox oy; set ox $x; set oy $y }
proc r {layer x1 y1 x2 y2} {
  global ox oy
  rect $layer [expr {$ox+$x1}] [expr {$oy+$y1}] [expr {$ox+$x2}] [expr {$oy+$y2}]
}
proc c {kind x y {w 0.26} {h 0.26}} {
  global ox oy
  cut $kind [expr {$ox+$x}] [expr {$oy+$y}] $w $h
}
proc tap {kind x1 y1 x2 y2} {
  global ox oy
  box [expr {$ox+$x1}]um [expr {$oy+$y1}]um [expr {$ox+$x2}]um [expr {$oy+$y2}]um
  sky130::${kind}_draw
}

# Kit device with its own origin at (x, y), orient 0, 90 (clockwise) or 270.
# We place by origin, not by bounding box, because a one-sided gate contact
# moves the channel off the middle of the generated cell.
proc place {name type x y orient args} {
  global ox oy
  box 0 0 0 0
  magic::gencell sky130::$type $name {*}$args
  set def [instance list celldef $name]
  select cell $name
  delete
  set cmd [list getcell $def child 0 0 parent [magic::u2i [expr {$ox+$x}]] [magic::u2i [expr {$oy+$y}]]]
  if {$orient ne "0"} { lappend cmd $orient }
  eval $cmd
  identify $name
  select clear
}

set W 40.0
set thin {nf 1 guard 0 topc 1 botc 0}
set thinp {nf 1 guard 0 topc 0 botc 1}

# ---------------------------------------------------------------------------
# Input lanes and bottom pins

foreach {name x} {SER 0.5 PAR 1.3 VBN 2.1 VDD 2.9 VSS 3.7} {
  pin $name m2 [expr {$x-0.3}] 0 [expr {$x+0.3}] 0.6
  cut via1 $x 0.3
}
rect m1 0.35 0.17 0.65 27.85
rect m1 1.15 0.17 1.45 19.4
rect m1 1.95 0.17 2.25 27.25
rect m1 2.75 0.17 3.05 31.55
rect m1 3.55 0.17 3.85 24.1

# ---------------------------------------------------------------------------
# Edge detector, one per link

proc detector {x0 y0 t dly in} {
  global thin thinp
  at $x0 $y0
  set dev sky130_fd_pr__nfet_01v8
  set pdev sky130_fd_pr__pfet_01v8

  # columns
  set x1 0.9
  set x2 2.5
  set xi 5.8
  set x3 8.9
  set xd 10.65
  set x4 13.3
  set xk [expr {$x4-0.79}]
  set x5 14.9
  set x6 16.5
  set yn 2.295
  set yp 6.5

  place XM${t}a_n $dev $x1 $yn 0 w 0.42 l 0.5 {*}$thin
  place XM${t}b_n $dev $x2 $yn 0 w 0.42 l 0.5 {*}$thin
  place XM${t}c_n $dev $x3 $yn 0 w 0.42 l 0.5 {*}$thin
  place XM${t}e_n2 $dev $x4 $yn 0 w 0.42 l 0.5 {*}$thin
  place XM${t}e_n1 $dev $x5 $yn 0 w 0.42 l 0.5 {*}$thin
  place XM${t}f_n $dev $x6 $yn 0 w 0.42 l 0.5 {*}$thin
  place XMdly_$dly $dev $xd 1.78 0 w 1 l 1 {*}$thin
  place XMkn_${t} $dev $xk $yn 0 w 0.42 l 0.5 {*}$thin
  place XM${t}c_i sky130_fd_pr__nfet_g5v0d10v5 $xi 1.4 270 w 2 l 1 {*}$thin
  place XM${t}a_p $pdev $x1 $yp 0 w 0.42 l 0.5 {*}$thinp
  place XM${t}b_p $pdev $x2 $yp 0 w 0.42 l 0.5 {*}$thinp
  place XM${t}c_p $pdev $x3 $yp 0 w 0.42 l 0.5 {*}$thinp
  place XM${t}e_p2 $pdev $x4 $yp 0 w 0.42 l 0.5 {*}$thinp
  place XM${t}e_p1 $pdev $x5 $yp 0 w 0.42 l 0.5 {*}$thinp
  place XM${t}f_p $pdev $x6 $yp 0 w 0.84 l 0.5 {*}$thinp

  # rails and taps
  r nwell 0.0 5.65 17.7 8.05
  r m1 -0.65 0.0 17.4 0.5
  r m1 0.0 7.5 17.4 8.0
  # The tap row lies 0.09 um below Msc_i's thick-oxide marker (xi-1.03 to
  # xi+1.34), so the substrate tap stops 0.2 um short of it on both sides: a thin
  # tap needs 0.18 um to the marker (diff/tap.23) and 0.185 um to the thick
  # n-implant (hvntm.6a). The kit's tap procedure draws the tap 0.12 um past each
  # end of its box, and the rail's contacts in the gap are left out.
  set gap [list [expr {$xi-1.35}] [expr {$xi+1.66}]]
  tap subconn 0.3 0.165 [lindex $gap 0] 0.335
  tap subconn [lindex $gap 1] 0.165 17.1 0.335
  box [expr {$x0+0.3}]um [expr {$y0+7.665}]um [expr {$x0+17.1}]um [expr {$y0+7.835}]um
  paint nsc
  box grow e 0.08um; box grow w 0.08um; paint li
  box grow e 0.04um; box grow w 0.04um; paint nsd
  foreach x {0.6 2.2 4.0 6.0 8.0 10.0 12.0 14.0 16.0} {
    if {$x < [lindex $gap 0] || $x > [lindex $gap 1]} { c mcon $x 0.25 0.17 0.17 }
    c mcon $x 7.75 0.17 0.17
  }

  # gate, drain and source strips
  foreach x [list $x1 $x2 $x3 $x4 $x5 $x6] top {6.265 6.265 6.265 6.265 6.265 6.055} {
    r m1 [expr {$x-0.23}] 2.51 [expr {$x+0.23}] $top
    r m1 [expr {$x-0.51}] 6.47 [expr {$x-0.28}] 7.6
    r m1 [expr {$x+0.28}] 6.47 [expr {$x+0.8}] 6.89
  }
  foreach x [list $x1 $x2 $x3 $x5 $x6] {
    r m1 [expr {$x+0.57}] 1.93 [expr {$x+0.8}] 6.89
    r m1 [expr {$x+0.28}] 1.93 [expr {$x+0.8}] 2.35
  }
  r m1 [expr {$x6+0.28}] 6.26 [expr {$x6+0.8}] 7.1
  r m1 [expr {$x4+0.57}] 4.47 [expr {$x4+0.8}] 6.89
  foreach x [list $x1 $x2 $x4 $x6] {
    r m1 [expr {$x-0.51}] 0.4 [expr {$x-0.28}] 2.35
  }

  # Msc_i, Mdly and the NAND's series pair
  r m1 [expr {$xi-0.845}] 0.4 [expr {$xi+1.155}] 0.87
  r m1 [expr {$xi+1.0}] 1.93 [expr {$x3-0.28}] 2.16
  r m1 [expr {$xi-1.235}] 0.92 [expr {$xi-1.005}] 3.58
  r m1 [expr {$xd-0.76}] 0.4 [expr {$xd-0.53}] 1.2
  r m1 [expr {$xd+0.53}] 0.4 [expr {$xd+0.76}] 1.2
  r m1 [expr {$xd-0.23}] 2.285 [expr {$xd+0.23}] 3.6
  r m1 [expr {$x4+0.28}] 1.93 [expr {$x5-0.28}] 2.35

  # stack-node keeper: its source shares Mse_n2's, its drain reaches the stack
  # node under the row on metal2, and its gate takes the inverted input on t4
  r m1 [expr {$xk-0.51}] 1.05 [expr {$xk-0.28}] 1.93
  c via1 [expr {$xk-0.395}] 1.2
  r m2 [expr {$xk-0.55}] 1.07 [expr {$x4+0.93}] 1.33
  c via1 [expr {$x4+0.8}] 1.2
  r m1 [expr {$x4+0.67}] 1.05 [expr {$x4+0.93}] 1.95
  r m1 [expr {$xk-0.23}] 2.51 [expr {$xk+0.23}] 5.4

  # tracks
  set t1 3.45
  set t2 4.05
  set t3 4.65
  set t4 5.25
  foreach {x y} [list [expr {$xi-1.12}] $t1 [expr {$x3+0.685}] $t1 $xd $t1 $x4 $t1 \
      $x1 $t2 [expr {$x2+0.685}] $t2 $x3 $t2 $x5 $t2 \
      [expr {$x1+0.685}] $t3 $x2 $t3 [expr {$x4+0.685}] $t3 [expr {$x5+0.685}] $t3 $x6 $t3 \
      [expr {$x6+0.685}] $t4] {
    c via1 $x $y
  }
  r m2 -2.25 [expr {$t1-0.15}] [expr {$xi-0.94}] [expr {$t1+0.15}]
  r m2 [expr {$x3+0.5}] [expr {$t1-0.15}] [expr {$x4+0.15}] [expr {$t1+0.15}]
  r m2 [expr {$in-0.15}] [expr {$t2-0.15}] [expr {$x1+0.15}] [expr {$t2+0.15}]
  r m2 [expr {$x2+0.5}] [expr {$t2-0.15}] [expr {$x5+0.15}] [expr {$t2+0.15}]
  r m2 [expr {$x1+0.5}] [expr {$t3-0.15}] [expr {$x2+0.15}] [expr {$t3+0.15}]
  r m2 [expr {$x4+0.5}] [expr {$t3-0.15}] [expr {$x6+0.15}] [expr {$t3+0.15}]
  c via1 $x2 $t4
  c via1 $xk $t4
  r m2 [expr {$x2-0.15}] [expr {$t4-0.15}] [expr {$xk+0.15}] [expr {$t4+0.15}]

  # lane taps
  c via1 -2.1 $t1
  c via1 $in $t2
  c via1 0.2 7.75
  c via1 -1.3 7.75
  r m2 -1.45 7.6 0.35 7.9
}

# The upper detector's Msc_i needs 0.825 um to the lower n-well (hvi.5), hence the 8.4 um pitch.
detector 4.2 15.2 p p -2.9
detector 4.2 23.6 s s -3.7

# ---------------------------------------------------------------------------
# Pulse sinks
# Mps sits left of Mss so that the two drain runs to the switches never cross.

set ysk 7.9
foreach {name xs} {XMps 7.6 XMss 13.9} {
  at $xs $ysk
  place $name sky130_fd_pr__nfet_g5v0d10v5 0 0 90 w 5 l 1 nf 10 guard 0 topc 1 botc 0
  r m1 2.505 -6.285 2.735 6.285
  r m1 -3.3 -7.25 -2.95 6.6
  tap mvsubconn -3.2 -6.3 -3.03 6.3
  foreach k {0 2 4 6 8 10} {
    set y [expr {6.45-1.29*$k}]
    r m1 -2.95 [expr {$y-0.115}] -2.655 [expr {$y+0.115}]
    c mcon -3.115 $y 0.17 0.17
  }
  foreach k {1 3 5 7 9} {
    c via1 0.0 [expr {6.45-1.29*$k}]
  }
  c via1 2.62 -6.0
}
at 0 0
r m2 7.42 2.56 7.78 14.75
r m2 7.42 14.45 25.2 14.75
r m2 13.72 2.56 14.08 13.75
r m2 13.72 13.45 21.1 13.75
r m2 1.95 1.75 16.67 2.05
cut via1 2.1 1.9
rect m1 3.55 0.65 16.7 1.0
tap mvsubconn 4.5 0.72 16.5 0.89
foreach x {5.5 7.5 9.5 11.5 13.5 15.5} { cut mcon $x 0.805 0.17 0.17 }

# ---------------------------------------------------------------------------
# Cascode island on VCAS

set xi0 18.2
box ${xi0}um 1um [expr {$xi0+9.44}]um 5.95um
sky130::deep_nwell_draw
rect nwell [expr {$xi0+4.30}] 1.0 [expr {$xi0+5.14}] 5.95

foreach {name sw link xc} {XMcas_s XMsw_s 2.2 21.135 XMcas_p XMsw_p 1.5 25.245} {
  at $xc 3.63
  place $name sky130_fd_pr__nfet_g5v0d10v5 0 0 0 w 1 l 0.5 {*}$thin
  tap mvsubconn -1.08 -0.655 -0.91 0.345
  c mcon -0.995 -0.155 0.17 0.17
  r m1 -1.14 -0.27 -0.28 -0.04
  r m1 -1.14 -0.27 -0.85 5.615
  r m1 -0.23 0.505 0.23 2.47
  c mcon 0.0 2.35 0.17 0.17
  r m1 0.28 [expr {$link-3.76}] 0.51 -0.655
  c via1 0.395 [expr {$link-3.63}]

  # pulse switch
  place $sw sky130_fd_pr__nfet_g5v0d10v5 -0.6 4.77 0 w 2 l 0.5 {*}$thin
  c via1 -0.205 4.37
  c via1 -0.995 2.72
}
at 0 0
rect m2 19.4 6.17 20.3 6.53
rect m2 23.51 6.17 24.41 6.53
rect m2 21.4 2.05 35.13 2.35
rect m2 25.5 1.35 39.13 1.65

# VCAS pin
pin VCAS m2 18.7 0 19.3 0.6
cut via1 19.0 0.3
rect m1 18.85 0.17 19.15 1.06
cut mcon 19.0 0.97 0.17 0.17

# ---------------------------------------------------------------------------
# Cascode source capacitors

# Each top plate drops through its own metal3 island, 1.4 um below the MIM to clear capm.11.
foreach {name xm xt} {XCcas_s 19.5 19.6 XCcas_p 25.61 23.71} {
  at 0 0
  place $name sky130_fd_pr__cap_mim_m3_1 $xm 11.0 0 w 3.5 l 3.5 nx 1 ny 1
  rect m3 [expr {$xt-0.4}] 6.1 [expr {$xt+0.4}] 7.1
  cut via2 $xt 6.35 0.28 0.28
  cut via3 $xt 6.8 0.32 0.32
  rect m4 [expr {$xt-0.2}] 6.63 [expr {$xt+0.2}] 9.75
}
# the two bottom plates no longer abut, so metal3 joins them
rect m3 21.9 9.05 23.2 12.95
cut via2 27.16 11.0 0.28 0.28
rect m2 27.0 3.85 27.32 11.15
rect m2 27.0 3.85 27.82 4.15
cut via1 27.67 4.0
cut mcon 27.67 4.0 0.17 0.17

# ---------------------------------------------------------------------------
# Pulses and sink drains

cut via1 22.3 28.85
rect m2 21.2 28.7 22.45 29.0
rect m1 22.15 10.05 22.45 29.0
rect m1 20.305 10.05 22.45 10.35
rect m1 20.305 9.405 20.765 10.35
cut via1 23.0 20.45
rect m2 21.2 20.3 23.15 20.6
rect m1 22.85 10.05 23.15 20.6
rect m1 22.85 10.05 24.875 10.35
rect m1 24.415 9.405 24.875 10.35
rect m2 20.78 7.87 21.1 13.75
rect m2 24.88 7.87 25.2 14.75

# ---------------------------------------------------------------------------
# Floating domain on VP and VN

set fx [expr {$W - 6.0}]
at $fx 0
box ${fx}um 1um ${W}um 39um
sky130::deep_nwell_draw
r nwell 0 13.83 6 39

place XMld_s sky130_fd_pr__nfet_01v8 1.845 5.2 270 w 1.25 l 2 nf 2 guard 0 topc 1 botc 0
place XMld_r sky130_fd_pr__nfet_01v8 4.155 5.2 90 w 1.25 l 2 nf 2 guard 0 topc 1 botc 0
place XMcl_s sky130_fd_pr__nfet_01v8 2.0 8.3 0 w 0.42 l 0.5 {*}$thin
place XMcl_r sky130_fd_pr__nfet_01v8 4.0 8.3 0 w 0.42 l 0.5 {*}$thin
place XMl_nq sky130_fd_pr__nfet_01v8 2.155 12.2 90 w 0.42 l 2 {*}$thin
place XMl_nb sky130_fd_pr__nfet_01v8 3.845 11.2 270 w 0.42 l 4 {*}$thin
place XMl_pq sky130_fd_pr__pfet_01v8 2.18 16.34 90 w 0.42 l 4 {*}$thin
place XMl_pb sky130_fd_pr__pfet_01v8 3.82 15.34 270 w 0.42 l 2 {*}$thin
place XMset sky130_fd_pr__pfet_01v8 2.0 20.4 0 w 2 l 0.5 {*}$thin
place XMrst sky130_fd_pr__pfet_01v8 4.0 20.4 0 w 2 l 0.5 {*}$thin
place XMpu_s sky130_fd_pr__pfet_01v8 1.82 26.2 270 w 0.42 l 8 {*}$thin
place XMpu_r sky130_fd_pr__pfet_01v8 4.18 26.2 90 w 0.42 l 8 {*}$thin
place XMxs sky130_fd_pr__pfet_01v8 1.8 33.0 0 w 0.42 l 0.5 {*}$thin
place XMxr sky130_fd_pr__pfet_01v8 4.9 33.0 0 w 0.42 l 0.5 {*}$thin

# VN tap and spine
tap subconn 1.4 2.3 4.6 2.47
r m1 2.75 2.2 3.25 8.745
c mcon 3.0 2.385 0.17 0.17
foreach y {2.795 5.085 7.375} {
  r m1 2.625 $y 2.75 [expr {$y+0.23}]
  r m1 3.25 $y 3.375 [expr {$y+0.23}]
}
r m1 2.23 7.935 2.75 8.745
r m1 3.25 7.935 3.77 8.745
r m1 1.79 8.515 2.21 11.17
r m1 3.79 8.515 4.21 9.17

# SETB and RSTB lanes
r m1 0.885 2.07 1.115 21.655
r m1 1.115 7.935 1.49 8.355
r m1 1.115 21.425 1.77 21.655
r m1 1.79 21.6 2.21 22.0
r m1 4.885 1.37 5.115 21.655
r m1 4.51 7.935 4.885 8.355
r m1 4.23 21.425 4.885 21.655
r m1 3.79 21.6 4.21 22.0
c via1 1.0 2.2
c via1 5.0 1.5

# latch drains, gates and cross-coupling
r m1 1.79 13.23 2.21 14.31
r m1 3.79 13.23 4.21 14.31
r m1 2.37 11.22 2.645 18.32
r m1 3.355 9.22 3.63 16.32
r m1 1.385 13.5 1.79 14.0
r m1 4.21 13.5 4.615 14.0
r m1 1.385 13.5 1.615 21.22
r m1 4.385 13.5 4.615 21.22
c via1 1.5 14.8
c via1 3.47 14.8
r m2 1.37 14.65 3.6 14.95
c via1 4.5 15.6
c via1 2.5 15.6
r m2 2.37 15.45 4.63 15.75

# VP spine
r m1 2.885 16.75 3.115 39.1
c mcon 3.0 39.03 0.17 0.17
r m1 3.79 16.37 4.21 17.0
r m1 3.115 16.75 4.21 17.0
r m1 1.79 18.37 2.21 19.0
r m1 1.79 18.75 2.885 19.0
r m1 2.28 18.75 2.51 19.3
r m1 2.51 20.0 2.885 20.5
r m1 3.115 20.0 3.49 20.5
r m1 2.21 30.23 2.885 30.46
r m1 3.115 30.23 3.79 30.46

# VN to the pull-up gates
r m1 0.335 2.8 0.565 26.2
r m1 0.565 25.9 1.355 26.2
c via1 0.45 3.0
c via1 3.0 3.0
r m2 0.32 2.85 6.0 3.15
c via1 1.47 26.6
c via1 4.53 26.6
r m2 1.34 26.45 4.66 26.75

# cross pull-downs above the pull-ups
# Q, QB and RSTB cross the latch on metal3, one track each, so that nothing
# in the column below has to move.
r m1 0.335 26.0 0.565 33.0
r m1 0.335 32.65 1.52 32.9
r m1 2.08 31.9 2.31 33.0
c via1 2.195 32.05
c via2 2.195 32.05 0.28 0.28
r m3 2.0 31.9 3.65 32.2
r m3 3.35 21.85 3.65 32.2
c via2 3.5 22.0 0.28 0.28
r m2 3.35 21.85 4.65 22.15
c via1 1.0 21.5
r m2 0.85 21.37 1.15 33.98
r m2 0.85 33.72 1.96 33.98
r m1 1.57 33.235 2.03 34.0
c via1 1.8 33.85
r m2 4.35 26.45 4.65 33.1
c via1 4.5 32.85
r m1 5.18 31.9 5.41 33.0
c via1 5.295 32.05
c via2 5.295 32.05 0.28 0.28
r m3 5.15 19.85 5.45 32.2
c via2 5.3 20.0 0.28 0.28
c via1 5.0 18.0
r m2 4.15 17.87 5.15 18.13
c via2 4.3 18.0 0.28 0.28
r m3 4.15 17.85 4.45 34.25
r m3 4.15 33.75 5.15 34.25
c via2 4.9 34.0 0.28 0.28
c via1 4.9 34.0
r m1 4.67 33.235 5.13 34.15

# right edge pins
# QB leaves its lane below the RSTB crossing and climbs on metal2, which also keeps
# its wire within half a micron of Q's.
c via1 1.5 20.0
r m2 1.37 19.7 6.0 20.3
c via1 4.5 20.8
r m2 4.35 20.62 4.65 23.15
r m2 4.35 22.85 6.0 23.15
c via1 3.0 37.0
r m2 2.87 36.85 6.0 37.15
at 0 0
pin VN m2 [expr {$W-0.6}] 2.7 $W 3.3
pin Q m2 [expr {$W-0.6}] 19.7 $W 20.3
pin QB m2 [expr {$W-0.6}] 22.7 $W 23.3
pin VP m2 [expr {$W-0.6}] 36.7 $W 37.3

# ===========================================================================
# Gate driver
load gate_driver

# Drawing helpers
proc fill {layer x1 y1 x2 y2} {
  box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
  paint $layer
}

proc hline {layer y x1 x2 {width 0.26}} {
  fill $layer $x1 [expr {$y-$width/2}] $x2 [expr {$y+$width/2}]
}

proc vline {layer x y1 y2 {width 0.14}} {
  fill $layer [expr {$x-$width/2}] $y1 [expr {$x+$width/2}] $y2
}

# Via1 onto a metal2 track
proc via {x y} {
  fill via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  fill m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  fill m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}

# Via1 onto a vertical line
proc via_line {x y} {
  fill via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  fill m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  fill m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

# Via2 between a metal2 track and a metal3 spine
proc drop {x y} {
  cut via2 $x $y 0.28 0.28
}

# Metal3 spine between bands
proc spine {x y1 y2} {
  vline m3 $x $y1 $y2 0.3
}

# Tap strip to the rail above it
proc tie {x y} {
  box [expr {$x-0.085}]um [expr {$y-0.085}]um [expr {$x+0.085}]um [expr {$y+0.085}]um
  sky130::mcon_draw vert
  via $x $y
}

# Tap strips
proc ntap {x1 x2 y} {
  box ${x1}um [expr {$y-0.085}]um ${x2}um [expr {$y+0.085}]um
  paint nsc
  box grow e 0.08um
  box grow w 0.08um
  paint li
  box grow e 0.04um
  box grow w 0.04um
  paint nsd
}

proc ptap {x1 x2 y} {
  box ${x1}um [expr {$y-0.085}]um ${x2}um [expr {$y+0.085}]um
  sky130::subconn_draw
}

# Devices are placed by channel centre. Only the gate contact facing the routing
# channel is drawn, so the generator's bounding box is off-centre and the shift
# below puts the channel where we ask. The LVT PMOS has the same geometry as
# the standard one.
proc mos {name kind x y w l face} {
  global device
  set device($name) [list $x $y $w $l $face $kind]
  set shift [expr {$kind eq "nfet" ? 0.155 : 0.095}]
  if {$face eq "up"} {
    set top 1
    set bottom 0
  } else {
    set top 0
    set bottom 1
    set shift [expr {-$shift}]
  }
  if {$kind eq "pfet_lvt"} {
    set type sky130_fd_pr__pfet_01v8_lvt
  } else {
    set type sky130_fd_pr__${kind}_01v8
  }
  dev $name $type $x [expr {$y+$shift}] \
    w $w l $l nf 1 guard 0 topc $top botc $bottom
}

# Metal1 pads of a placed device
proc pad {name which} {
  global device
  lassign $device($name) x y w l face kind
  set w [expr {double($w)}]
  set l [expr {double($l)}]
  switch $which {
    left {
      return [list [expr {$x-$l/2-0.26}] [expr {$y-$w/2}] [expr {$x-$l/2-0.03}] [expr {$y+$w/2}]]
    }
    right {
      return [list [expr {$x+$l/2+0.03}] [expr {$y-$w/2}] [expr {$x+$l/2+0.26}] [expr {$y+$w/2}]]
    }
    gate {
      set near [expr {$kind eq "nfet" ? 0.16 : 0.205}]
      set sign [expr {$face eq "up" ? 1 : -1}]
      set y1 [expr {$y+$sign*($w/2+$near)}]
      set y2 [expr {$y+$sign*($w/2+$near+0.23)}]
      return [list [expr {$x-$l/2+0.02}] [expr {min($y1,$y2)}] [expr {$x+$l/2-0.02}] [expr {max($y1,$y2)}]]
    }
  }
}

proc pad_centre {name which} {
  lassign [pad $name $which] x1 y1 x2 y2
  return [expr {($x1+$x2)/2}]
}

# Metal1 from a diffusion pad to height y. A narrow strap keeps to the outer
# 0.14 um of the pad so that it clears the gate pad beside it.
proc strap {name side y {width full}} {
  lassign [pad $name $side] x1 y1 x2 y2
  if {$width eq "narrow"} {
    if {$side eq "left"} {set x2 [expr {$x1+0.14}]} else {set x1 [expr {$x2-0.14}]}
  }
  fill m1 $x1 [expr {min($y,$y1)}] $x2 [expr {max($y,$y2)}]
}

# Narrow strap into the channel with its via on track y, kept to the outer side
proc pad_to_track {name side y} {
  global device
  lassign $device($name) x yc w l
  set half [expr {double($l)/2}]
  set xv [expr {$side eq "left" ? $x-$half-0.25 : $x+$half+0.25}]
  lassign [pad $name $side] x1 y1 x2 y2
  if {$y > $y2} {
    strap $name $side [expr {$y+0.16}] narrow
  } else {
    strap $name $side [expr {$y-0.16}] narrow
  }
  via $xv $y
}

# Source to rail
proc rail {name side y} {
  strap $name $side $y
  tie [pad_centre $name $side] $y
}

# Shared gate of a column
proc gatestrap {a b} {
  lassign [pad $a gate] ax1 ay1 ax2 ay2
  lassign [pad $b gate] bx1 by1 bx2 by2
  fill m1 [expr {max($ax1,$bx1)}] [expr {min($ay1,$by1)}] [expr {min($ax2,$bx2)}] [expr {max($ay2,$by2)}]
}

# Gate of a device alone in its column, out to track y
proc gatestub {name y} {
  lassign [pad $name gate] x1 y1 x2 y2
  if {$y > $y2} {
    fill m1 $x1 $y1 $x2 [expr {$y+0.16}]
  } else {
    fill m1 $x1 [expr {$y-0.16}] $x2 $y2
  }
}

# Diffusion link between neighbours
proc link {a b} {
  lassign [pad $a right] ax1 ay1 ax2 ay2
  lassign [pad $b left] bx1 by1 bx2 by2
  fill m1 $ax1 [expr {max($ay1,$by1)}] $bx2 [expr {min($ay2,$by2)}]
}

# Cell outline and rails
set W 17.2
set R0 3.0
set R1 9.3
set R2 15.55
set R3 22.30
set R4 28.65
set RT 37.0
set tap_left 1.30
set tap_right 15.70

box 0um 1um ${W}um 39um
sky130::deep_nwell_draw

# VP and VN straps on the left edge
vline m1 0.30 0.80 39.12 0.30
vline m1 0.80 2.84 28.81 0.30
cut mcon 0.30 0.97 0.17 0.17
cut mcon 0.30 39.03 0.17 0.17

hline m2 $R0 0 $W 0.48
hline m2 $R1 0.15 $tap_right 0.48
hline m2 $R2 0.65 $tap_right 0.48
hline m2 $R3 0.15 $tap_right 0.48
hline m2 $R4 0.65 $tap_right 0.48
hline m2 $RT 0 $W 0.48
foreach y [list $R0 $R2 $R4] { via 0.80 $y }
foreach y [list $R1 $R3 $RT] { via 0.30 $y }

ptap $tap_left $tap_right $R0
ntap $tap_left $tap_right $R1
ptap $tap_left $tap_right $R2
ntap $tap_left $tap_right $R3
ptap $tap_left $tap_right $R4

# N-well bands, merged with the ring
fill nwell 0.5 7.17 [expr {$W-0.5}] 12.2
fill nwell 0.5 20.5 [expr {$W-0.5}] 24.5
fill nwell 0.5 32.7 [expr {$W-0.5}] 38.0

# Pins
pin VN m2 0 2.7 0.6 3.3
pin VN m2 [expr {$W-0.6}] 2.7 $W 3.3
pin VP m2 0 36.7 0.6 37.3
pin VP m2 [expr {$W-0.6}] 36.7 $W 37.3
pin Q m2 0 19.7 0.6 20.3
pin QB m2 0 22.7 0.6 23.3
pin GS m2 [expr {$W-0.6}] 13.7 $W 14.3
pin GN m2 [expr {$W-0.6}] 16.7 $W 17.3
pin POFF m2 [expr {$W-0.6}] 25.7 $W 26.3

# Right-edge lines. GN and POFF share the outer column at different heights,
# which keeps GN clear of GS.
set xGS 15.91
set xGN 16.71
set xPOFF 16.71

# ---------------------------------------------------------------------------
# Long pull-up and pull-down chains, and the GN output stage
mos XMgn_slow nfet 2.60 4.45 2 1 up
mos XMgs2_r2 nfet 9.85 3.66 0.42 10 up
mos XMgn2_r3 pfet 9.40 8.64 0.42 10 down
mos XMgn2_r2 pfet 9.40 9.96 0.42 10 up
mos XMgn2_r pfet 9.40 11.02 0.42 10 down
mos XMgn2_p pfet 3.20 11.02 0.5 0.5 up
mos XMgn2_n nfet 3.20 14.60 1 0.5 down
mos XMgs2_r nfet 9.85 14.89 0.42 10 down

rail XMgn_slow left $R0
rail XMgn_slow right $R0
rail XMgs2_r2 left $R0
rail XMgn2_r3 right $R1
strap XMgn2_n right $R2

# Mgn2_r2 and Mgn2_r share one gate contact. Their rows are placed so that the
# two generated contacts coincide exactly, because contacts that only overlap
# break the licon spacing.
link XMgn2_p XMgn2_r
strap XMgn2_r3 left [lindex [pad XMgn2_r2 left] 1] narrow
strap XMgn2_r2 right [lindex [pad XMgn2_r right] 1] narrow
gatestrap XMgn2_p XMgn2_n

# long gates to the opposite rail
via 6.0 4.145
hline m2 4.145 0.14 6.16
via 0.30 4.145
via 6.0 8.11
hline m2 8.11 0.64 6.16
via 0.80 8.11
via 6.0 10.49
hline m2 10.49 0.64 6.16
via 0.80 10.49
via 6.0 14.405
hline m2 14.405 0.14 6.16
via 0.30 14.405

# GSR1 up the right side of the chains
vline m1 15.04 3.45 15.10

# GN from both output devices, the slow load and out to the right edge
vline m1 2.76 5.61 14.10
via 2.70 13.10
hline m2 13.10 2.54 [expr {$xGN+0.13}]
via_line $xGN 13.10

# NNB comes down on metal3
via 3.20 12.0
drop 3.20 12.0
spine 3.20 12.0 17.15

# GSN climbs on metal3 to the GS stage
via 4.705 14.89
hline m2 14.89 4.55 14.16
drop 14.0 14.89
spine 14.0 14.89 24.55

# ---------------------------------------------------------------------------
# Buffer, NNB and POFF logic
set yN 16.0
set yP 21.0
proc nmos_up {name x w l} { global yN; mos $name nfet $x [expr {$yN+$w/2.0}] $w $l up }
proc pmos_down {name kind x w l} { global yP; mos $name $kind $x [expr {$yP+$w/2.0}] $w $l down }

nmos_up XMb1_n 2.35 0.42 1
pmos_down XMb1_p pfet 2.35 0.42 1
nmos_up XMb2_n 3.95 0.42 0.5
pmos_down XMb2_p pfet 3.95 0.42 0.5
nmos_up XMb3_n 5.30 0.84 0.5
pmos_down XMb3_p pfet 5.30 0.84 0.5
nmos_up XMnn_n1 6.65 0.42 0.5
pmos_down XMnn_p1 pfet 6.65 0.42 0.5
nmos_up XMnn_n2 8.00 0.42 0.5
pmos_down XMnn_l pfet_lvt 8.00 0.84 0.5
nmos_up XMnn_kx 9.35 0.42 0.5
pmos_down XMnn_q pfet 9.35 0.42 0.5
nmos_up XMpo_n2 12.05 0.84 0.5
pmos_down XMpo_p1 pfet 12.05 0.84 0.5
nmos_up XMpo_n1 13.40 0.42 0.5
pmos_down XMpo_p2 pfet 13.40 0.84 0.5

foreach {name side} {
  XMb1_n left XMb2_n left XMb3_n left XMnn_n2 right XMnn_kx right
  XMpo_n2 left XMpo_n1 right
} { rail $name $side $R2 }
foreach {name side} {
  XMb1_p left XMb2_p left XMb3_p left XMnn_p1 left XMnn_q right XMpo_p1 left
} { rail $name $side $R3 }

link XMnn_p1 XMnn_l
link XMnn_l XMnn_q
link XMpo_p1 XMpo_p2
link XMnn_n1 XMnn_n2
link XMpo_n2 XMpo_n1
foreach {nmos pmos} {
  XMb2_n XMb2_p XMb3_n XMb3_p XMnn_n1 XMnn_p1 XMnn_n2 XMnn_l
  XMnn_kx XMnn_q XMpo_n2 XMpo_p1 XMpo_n1 XMpo_p2
} { gatestrap $nmos $pmos }

# outputs across the channel
strap XMb1_n right $yP narrow
strap XMb2_n right $yP narrow
strap XMb3_n right $yP narrow
strap XMnn_kx left $yP narrow

# QN, S and SB into the next gate
fill m1 2.97 17.45 3.72 17.75
fill m1 4.32 18.25 5.07 18.55
fill m1 5.67 18.85 6.42 19.15

# Q drives only Mb1, through a strap narrower than its long gate to keep Q
# light. QB drives nothing here, and its metal2 line copies Q's so that the
# latch sees the same wiring on both sides.
fill m1 2.20 [lindex [pad XMb1_n gate] 1] 2.50 [lindex [pad XMb1_p gate] 3]
via 2.35 20.0
hline m2 20.0 0 2.51
hline m2 23.0 0 2.51

# channel tracks
set T1 17.15
set T2 17.61
set T3 18.07
set T4 18.53
set T5 18.99
set T6 19.45
set T7 19.91

# NNB
drop 3.20 $T1
pad_to_track XMnn_n1 left $T1
pad_to_track XMnn_p1 right $T1
hline m2 $T1 3.06 7.31

# NNY under the row, and up to its keeper beside the GS stage
via 7.33 16.21
hline m2 16.21 7.17 13.46
drop 13.30 16.21
spine 13.30 16.21 27.99

# GS, GN, SB
via 8.00 $T2
hline m2 $T2 7.84 [expr {$xGS+0.13}]
via_line $xGS $T2
via 9.35 $T3
hline m2 $T3 9.19 [expr {$xGN+0.13}]
via_line $xGN $T3
drop 15.30 $T3
via 6.65 $T4
via 13.40 $T4
hline m2 $T4 6.49 13.56
drop 11.40 $T4

# POFF
pad_to_track XMpo_n1 left $T5
pad_to_track XMpo_p2 right $T5
hline m2 $T5 12.74 [expr {$xPOFF+0.13}]
via_line $xPOFF $T5

# GSD from above
drop 7.20 $T6
via 12.05 $T6
hline m2 $T6 7.06 12.21

# ---------------------------------------------------------------------------
# NSB, PB and the GS output stage
set yP 22.75
set yN 28.20
proc pmos_up {name kind x w l} { global yP; mos $name $kind $x [expr {$yP+$w/2.0}] $w $l up }
proc nmos_down {name x w l} { global yN; mos $name nfet $x [expr {$yN-$w/2.0}] $w $l down }

pmos_up XMpb_p1 pfet 2.10 0.84 0.5
nmos_down XMpb_k 2.10 0.42 0.5
pmos_up XMpb_p2 pfet 3.45 0.84 0.5
nmos_down XMpb_n1 3.45 0.42 0.5
nmos_down XMpb_n2 4.80 0.42 0.5
pmos_up XMns_p1 pfet 6.15 0.84 0.5
nmos_down XMns_k 6.15 0.42 0.5
pmos_up XMns_p2 pfet 7.50 0.84 0.5
nmos_down XMns_ky 7.50 0.42 0.5
pmos_up XMns_p3 pfet 8.85 0.84 0.5
nmos_down XMns_n3 8.85 0.42 0.5
nmos_down XMns_n1 10.20 0.42 0.5
nmos_down XMns_n2 11.55 0.42 0.5
pmos_up XMgs2_p pfet 12.90 1 0.5
nmos_down XMgs2_n 12.90 0.42 0.5
nmos_down XMnn_ky 14.25 0.42 0.5

foreach {name side} {
  XMpb_p1 left XMns_p1 left XMgs2_p left
} { rail $name $side $R3 }
foreach {name side} {
  XMpb_k left XMpb_n1 right XMpb_n2 left XMns_k left XMns_ky left XMns_n3 left
  XMns_n1 right XMns_n2 left XMnn_ky left
} { rail $name $side $R4 }

link XMpb_p1 XMpb_p2
link XMns_p1 XMns_p2
link XMns_p2 XMns_p3
link XMns_n3 XMns_n1
foreach {nmos pmos} {
  XMpb_k XMpb_p1 XMpb_n1 XMpb_p2 XMns_k XMns_p1 XMns_ky XMns_p2 XMns_n3 XMns_p3
  XMgs2_n XMgs2_p
} { gatestrap $nmos $pmos }

# PBX, NSX, NSY, NSB and GS across the channel
strap XMpb_k right $yP narrow
strap XMns_k right $yP narrow
strap XMns_ky right $yP narrow
strap XMns_n3 right $yP narrow
strap XMgs2_n right $yP narrow
fill m1 13.27 25.10 [expr {$xGS+0.13}] 25.40
via 14.60 25.25
drop 14.60 25.25

set U1 24.55
set U2 25.01
set U3 25.47
set U4 26.00
set U5 26.46
set U6 26.92

# PB and GSN
pad_to_track XMpb_p2 right $U1
pad_to_track XMpb_n1 left $U1
pad_to_track XMpb_n2 right $U1
via 8.85 $U1
hline m2 $U1 2.79 9.01
pad_to_track XMgs2_n left $U1
hline m2 $U1 12.24 14.16
drop 14.0 $U1

# GSD
via 2.10 $U2
gatestub XMpb_n2 $U2
via 4.80 $U2
drop 7.20 $U2
hline m2 $U2 1.94 7.34

# SB
via 6.15 $U3
gatestub XMns_n1 $U3
via 10.20 $U3
drop 11.40 $U3
hline m2 $U3 5.99 11.54

# POFF
via 3.45 $U4
hline m2 $U4 3.29 $W
via_line $xPOFF $U4

# GN
via 7.50 $U5
gatestub XMns_n2 $U5
via 11.55 $U5
drop 15.30 $U5
hline m2 $U5 7.34 15.46
spine 15.30 $T3 $U5

# NSB
via 9.35 $U6
pad_to_track XMns_n2 right $U6
via 12.90 $U6
gatestub XMnn_ky $U6
via 14.25 $U6
hline m2 $U6 9.19 14.41

# NNY from band C
via 14.645 27.99
hline m2 27.99 13.14 14.80
drop 13.30 27.99

# ---------------------------------------------------------------------------
# GS sense and its delay to GSD
set yN 29.10
set yP 34.35

nmos_up XMfs_k 2.10 0.42 0.5
mos XMfs_q pfet 2.10 [expr {$yP-0.42}] 0.84 0.5 down
nmos_up XMfs_n 3.45 0.42 0.15
mos XMfs_p pfet_lvt 3.45 [expr {$yP-0.5}] 1 0.5 down
nmos_up XMfd1_n 4.80 0.42 0.5
mos XMfd1_p pfet 4.80 [expr {$yP-0.21}] 0.42 0.5 down
nmos_up XMfd2_n 6.15 0.42 0.5
mos XMfd2_p pfet 6.15 [expr {$yP-0.21}] 0.42 0.5 down

foreach name {XMfs_k XMfs_n XMfd1_n XMfd2_n} { rail $name left $R4 }
# This row has no tap strip of its own. Its n-well joins the deep n-well's ring,
# whose tap holds it at VP, and the sources reach the VP line through via1 only.
foreach name {XMfs_q XMfd1_p XMfd2_p} {
  strap $name left $RT
  via [pad_centre $name left] $RT
}

link XMfs_q XMfs_p
foreach {nmos pmos} {XMfs_k XMfs_q XMfd1_n XMfd1_p XMfd2_n XMfd2_p} { gatestrap $nmos $pmos }

# FSP, GSBN and GSD across the channel
strap XMfs_k right $yP narrow
strap XMfd1_n right $yP narrow
strap XMfd2_n right $yP narrow
fill m1 5.17 32.30 5.92 32.60

set V1 30.25
set V2 30.75
set V3 31.35
set V4 31.85

# GSB: the short Mfs_n has a wide gate contact, so its drain leaves on a via
# beside the pad instead of a strap past the contact.
via 3.67 29.31
fill m2 3.54 29.18 3.80 [expr {$V1+0.13}]
pad_to_track XMfs_p right $V1
via 4.80 $V1
hline m2 $V1 3.54 4.96

# SB
via 2.10 $V2
fill m1 3.305 29.68 3.595 [expr {$V2+0.16}]
via 3.45 $V2
drop 11.40 $V2
hline m2 $V2 1.94 11.54
spine 11.40 $T4 $V2

# GS
gatestub XMfs_p $V3
via 3.45 $V3
drop 14.60 $V3
hline m2 $V3 3.29 14.76
spine 14.60 25.25 $V3

# GSD
pad_to_track XMfd2_n right $V4
drop 7.20 $V4
hline m2 $V4 6.49 7.34
spine 7.20 $T6 $V4

# ---------------------------------------------------------------------------
# Right-edge lines and pin stubs
vline m1 $xGS 13.84 25.40 0.26
vline m1 $xGN 12.94 [expr {$T3+0.16}] 0.26
vline m1 $xPOFF [expr {$T5-0.16}] [expr {$U4+0.16}] 0.26
via $xGS 14.0
hline m2 14.0 15.75 $W
via $xGN 17.0
hline m2 17.0 16.55 $W

# ===========================================================================
# Switch cell, with the flying capacitor drawn over the whole strip. Its origin
# is the left edge of its domain's deep n-well, 7 um right of the gate driver,
# which keeps the two deep n-wells apart: thick devices need an n-well of their own.
set ls_width 40.0
set gd_x 41.2
set gd_width 17.2
set xs [expr {$gd_x + $gd_width + 7.0}]
load switch_cell
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
set wd 27.0

# domain deep n-well on VP, one p-well on VN below the n-well
box 0um 1um ${wd}um 39um
sky130::mvdeep_nwell_draw
rect nwell -0.4 19.5 [expr {$wd+0.4}] 39.4

# p-well row: gate contacts on top only
dev XMswoff $nmos  4.0 10 w 2 l 0.5 nf 1 guard 0 botc 0
dev XMswon  $nmos  7.0 10 w 4 l 0.5 nf 1 guard 0 botc 0
dev XMn     $nmos 10.0 10 w 3 l 0.5 nf 1 guard 0 botc 0
dev XMcoff  $nmos 23.0 10 w 2 l 0.5 nf 1 guard 0 botc 0
mvtap 2.5 3.5 11.5 3.8
mvtap 21.5 3.5 23.5 3.8

# n-well row: gate contacts below only
dev XMholdoff $pmos  3.5 24 w 0.42 l 1 nf 1 guard 0 topc 0
dev XMholdon  $pmos  7.0 24 w 1 l 0.5 nf 1 guard 0 topc 0
dev XMpon     $pmos 21.5 24 w 0.5 l 0.5 nf 1 guard 0 topc 0
dev XMs       $pmos 13.0 30 w 5 l 0.5 nf 6 guard 0 topc 0
rect m1 10.795 27.065 15.205 27.295

# VN: tap strap to both p-well taps, sources of the three VN switches
rect m1 -6.8 2.85 23.6 3.85
foreach x {3 5 7 9 11} { cut mcon $x 3.65 0.17 0.17 }
rect m1 3.49 3.85 3.72 9.0
rect m1 6.49 3.85 6.72 8.0
rect m1 9.49 3.85 9.72 8.5
rect m2 -7.3 2.85 -6.45 3.15
v12 -6.6 3.0
vwire m3 -6.6 3.0 43.5

# GN
hwire m2 17 -7.3 10.15
v1 7.0 12.275
vwire m2 7.0 12.275 23.275
v1 7.0 23.275
v1 10.0 11.775
vwire m2 10.0 11.775 17.0

# POFF
hwire m2 26 -7.3 1.65
v2 1.5 26
vwire m3 1.5 11.275 26
hwire m3 11.275 1.5 4.0
v12 4.0 11.275
hwire m3 23.47 1.5 3.3
v12 3.3 23.47
hwire m3 26 1.5 23.6
v2 23.6 26
vwire m2 23.6 11.275 26
hwire m2 11.275 23.0 23.6
v1 23.0 11.275

# GS
rect m2 -7.3 13.85 -5.45 14.15
v2 -5.6 14
vwire m3 -5.6 14 27.18
hwire m3 27.18 -5.6 10.9
v12 10.9 27.18

# VP: bus, hold and pull-up sources, switch sources, ring tap
hwire m2 37 -7.3 23.15 0.6
v1 2.855 24.0
vwire m2 2.855 24.0 37.0
foreach x {6.605 21.895} { v1 $x 24.2; vwire m2 $x 24.2 37.0 }
foreach x {10.63 12.21 13.79 15.37} { v1 $x 32.2; vwire m2 $x 32.2 37.0 }
foreach x {5.0 18.0} { cut mcon $x 39.03 0.17 0.17; v1 $x 39.03; vwire m2 $x 37.0 41.2; v2 $x 41.2; rect m3 [expr {$x-0.3}] 40.9 [expr {$x+0.3}] 41.5; cut via3 $x 41.2 0.32 0.32 }

# VNU: switch drains
v1 11.42 27.8
vwire m2 11.42 21.0 27.8
v2 11.42 21.0
v1 13.0 27.8
vwire m2 13.0 21.0 27.8
v2 13.0 21.0
v1 14.58 27.8
vwire m2 14.58 21.0 27.8
v2 14.58 21.0
rect m1 10.28 7.15 12.15 8.5
v1 12.0 7.3
vwire m2 12.0 7.3 21.0
hwire m2 21.0 11.42 14.58
hwire m3 21.0 11.42 31.0

# CON: inverter drains up the left, across to Mpon's gate above the VNU run
v12 7.395 8.4
vwire m3 7.395 8.4 24.1
v12 7.395 24.1
hwire m3 23.0 7.395 21.5
rect m3 21.25 22.85 21.75 23.75
v12 21.5 23.525

# COFF: the stack's middle node, held at VP between pulses
v12 4.395 9.4
vwire m3 4.395 6.5 9.4
hwire m3 6.5 4.395 22.605
v12 22.605 9.4
vwire m3 22.605 6.5 9.4
v12 4.145 24.0
vwire m3 4.145 24.0 25.0
hwire m3 25.0 4.145 20.0
v2 20.0 25.0
vwire m2 20.0 6.5 25.0
v2 20.0 6.5
cut mcon 22.6 3.65 0.17 0.17

# GPB from Mcoff and Mpon towards MP's island
rect m1 20.4 23.95 21.2 24.25
v1 20.5 24.1
vwire m2 20.5 4.7 24.1
v2 20.5 4.7
v1 23.395 9.4
vwire m2 23.395 4.7 9.4
v2 23.395 4.7


# MP's island: deep n-well on VPU, p-well on VNU for the latch's NMOS
box 33.5um 3um 49.5um 25um
sky130::mvdeep_nwell_draw
rect nwell 33.1 13.0 49.9 25.4
dev XMua_n $nmos 38.0  8.0 w 1 l 0.5 nf 1 guard 0 botc 0
dev XMub_n $nmos 44.0  8.0 w 0.42 l 4 nf 1 guard 0 botc 0
dev XMp    $pmos 38.0 19.0 w 4 l 0.5 nf 4 guard 0 topc 0
dev XMua_p $pmos 41.0 14.5 w 0.5 l 0.5 nf 1 guard 0 topc 0
dev XMub_p $pmos 45.5 20.5 w 0.42 l 4 nf 1 guard 0 topc 0
rect m1 36.585 16.565 39.415 16.795
mvtap 36.0 5.6 46.0 5.9

# VNU: switch drains to the latch sources and the p-well tap
vwire m3 31.0 11.0 21.0
hwire m3 11.0 31.0 42.7
rect m1 36.5 7.85 37.7 8.15
v12 36.7 8.0
vwire m3 36.7 8.0 11.0
foreach x {37 39 41 43 45} { cut mcon $x 5.75 0.17 0.17 }
rect m1 36.55 5.6 45.2 5.9
rect m1 36.55 5.6 36.85 8.0
rect m1 41.78 5.6 41.93 7.75

# GP
hwire m3 5.5 39.2 44.0
rect m1 38.3 7.85 39.4 8.15
v12 39.2 8.0
vwire m3 39.2 5.5 8.0
v12 44.0 8.33
vwire m3 44.0 5.5 8.33
v2 41.7 5.5
rect m1 41.28 14.3 41.9 14.7
v1 41.7 14.5
vwire m2 41.7 5.5 15.5
hwire m2 15.5 39.3 44.0
vwire m2 39.3 15.5 16.68
v1 39.3 16.68
vwire m2 44.0 15.5 19.97
v1 44.0 19.97

# GPB
hwire m3 4.7 20.5 47.645
v2 38.0 4.7
vwire m2 38.0 4.7 8.62
v1 38.0 8.62
v1 46.145 7.845
v2 46.145 4.7
vwire m2 46.145 4.7 7.845
v2 41.0 4.7
vwire m2 41.0 4.7 13.93
v1 41.0 13.93
v2 47.645 4.7
vwire m2 47.645 4.7 20.5
v1 47.645 20.5

# VPU: sources of MP and its latch, island tap
hwire m2 22.5 36.42 50.0
foreach x {36.42 38.0 39.58} { v1 $x 20.6; vwire m2 $x 20.6 22.5 }
v1 43.355 20.5
vwire m2 43.355 20.5 22.5
rect m1 40.2 14.3 40.72 14.7
v12 40.3 14.5
vwire m3 40.3 14.5 22.5
v2 40.3 22.5
cut mcon 45.0 25.03 0.17 0.17
v1 45.0 25.03
vwire m2 45.0 22.5 25.03

# GPB coupled to VNU by a MIM above the island: bottom plate down the VNU riser,
# top plate through its own metal3 island, 1.4 um clear of the MIM, onto GPB's riser
dev XCgpb sky130_fd_pr__cap_mim_m3_1 46.0 32.3 w 7 l 7 nx 1 ny 1
rect m3 42.2 10.85 43.0 11.6
vwire m3 42.7 11.0 29.0 0.5
rect m4 45.8 26.8 46.2 29.3
rect m3 45.6 26.6 46.4 27.4
cut via3 46.0 27.0 0.32 0.32
vwire m3 46.0 17.0 27.0
cut via2 46.0 17.0 0.28 0.28
hwire m2 17.0 46.0 47.645

# VP: MP's drains straight up to the plate bus
foreach x {37.21 38.79} { v12 $x 17.4; vwire m3 $x 17.4 41.2; cut via3 $x 41.2 0.32 0.32 }

# flying capacitor: 9 x 9 units above the strip and one in it, plates joined
# top plates (VP) through metal4 column bridges to a bus under the array,
# bottom plates (VN) into one metal3 plane
set px 31.86
set py 30.84
set ax [expr {-$xs + 15.93}]
set ay 58.1
dev C0 sky130_fd_pr__cap_mim_m3_1 $ax $ay w 30 l 30 nx 1 ny 1
set unit [instance list celldef C0]
proc place_unit {name def x y} {
  box ${x}um ${y}um ${x}um ${y}um
  getcell $def
  identify $name
  select cell $name
  set b [box values]
  set cx [expr {([lindex $b 0]+[lindex $b 2])/2}]
  set cy [expr {([lindex $b 1]+[lindex $b 3])/2}]
  move [expr {[magic::u2i $x]-$cx}]i [expr {[magic::u2i $y]-$cy}]i
  select clear
}
for {set j 0} {$j < 9} {incr j} {
  for {set i 0} {$i < 9} {incr i} {
    if {$i == 0 && $j == 0} continue
    place_unit C[expr {$j*9+$i}] $unit [expr {$ax+$i*$px}] [expr {$ay+$j*$py}]
  }
}
set cx82 67.5
set cy82 20.0
place_unit C81 $unit $cx82 $cy82
set xr [expr {$ax - 15.93 + 9*$px}]
rect m4 [expr {-$xs}] 40.5 [expr {max($xr, $cx82+16)}] 42.5
for {set i 0} {$i < 9} {incr i} {
  set x [expr {$ax+$i*$px}]
  rect m4 [expr {$x-2}] 42.4 [expr {$x+2}] [expr {$ay-14.7}]
  for {set j 0} {$j < 8} {incr j} {
    set y [expr {$ay+$j*$py}]
    rect m4 [expr {$x-2}] [expr {$y+14.7}] [expr {$x+2}] [expr {$y+$py-14.7}]
  }
}
for {set j 0} {$j < 8} {incr j} {
  set y [expr {$ay+$j*$py}]
  rect m3 [expr {-$xs}] [expr {$y+15.1}] $xr [expr {$y+$py-15.1}]
}
rect m4 [expr {$cx82-2}] [expr {$cy82+14.7}] [expr {$cx82+2}] 40.6
rect m3 [expr {$cx82-8}] [expr {$cy82+15.1}] [expr {$cx82+8}] [expr {$ay-15.1}]

# substrate tap beside the islands
mvtap 31.0 30.0 32.0 30.3
cut mcon 31.5 30.15 0.17 0.17

# ports
pin GS m2 -7.6 13.7 -7.0 14.3
pin GN m2 -7.6 16.7 -7.0 17.3
pin POFF m2 -7.6 25.7 -7.0 26.3
pin VN m2 -7.6 2.7 -7.0 3.3
pin VP m2 -7.6 36.7 -7.0 37.3
pin VNU m3 30.7 15.0 31.3 15.6
pin VPU m2 49.4 22.35 50.0 22.65
pin VSS m1 31.2 30.0 31.8 30.3

# ===========================================================================
set ls_bottom_pins {SER 0.2 PAR 1.0 VBN 1.8 VDD 2.6 VSS 3.4 VCAS 18.7}
# stage: level shifter, gate driver and switch cell side by side under the array
load stage
box 0um 0um 0um 0um
getcell level_shifter child 0 0 parent 0um 0um
identify xshift
getcell gate_driver child 0 0 parent ${gd_x}um 0um
identify xdrive

# The shifter's and the driver's deep n-wells are both on VP. Their ring taps
# must not meet, so the driver sits 1.2 um off and the gap is bridged with
# deep n-well, and metal2 carries VN, Q, QB and VP across.
rect dnwell [expr {$ls_width-0.1}] 1.0 [expr {$gd_x+0.1}] 39.0
rect nwell [expr {$ls_width-0.1}] 0.6 [expr {$gd_x+0.1}] 39.4
foreach y {3.0 20.0 23.0 37.0} {
  rect m2 [expr {$ls_width-0.3}] [expr {$y-0.3}] [expr {$gd_x+0.3}] [expr {$y+0.3}]
}
getcell switch_cell child 0 0 parent ${xs}um 0um
identify xcell

# ports on the top cell's own metal
foreach {name x} $ls_bottom_pins {
  pin $name m2 $x 0 [expr {$x+0.6}] 0.6
}
pin VN m3 [expr {$xs-6.9}] 30.0 [expr {$xs-6.3}] 30.6
pin VP m4 2.0 41.0 3.0 42.0
pin VNU m3 [expr {$xs+30.7}] 15.0 [expr {$xs+31.3}] 15.6
pin VPU m2 [expr {$xs+49.4}] 22.35 [expr {$xs+50.0}] 22.65

writeall force
gds write stage.gds
quit -noprompt
