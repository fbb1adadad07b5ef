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
  set xd 11.15
  set x4 13.3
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
  place XMdly_$dly $dev $xd 1.78 0 w 2 l 2 {*}$thin
  place XM${t}c_i sky130_fd_pr__nfet_g5v0d10v5 $xi 1.4 270 w 4 l 1 {*}$thin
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
  tap subconn 0.3 0.165 17.1 0.335
  box [expr {$x0+0.3}]um [expr {$y0+7.665}]um [expr {$x0+17.1}]um [expr {$y0+7.835}]um
  paint nsc
  box grow e 0.08um; box grow w 0.08um; paint li
  box grow e 0.04um; box grow w 0.04um; paint nsd
  foreach x {0.6 2.2 4.0 6.0 8.0 10.0 12.0 14.0 16.0} {
    c mcon $x 0.25 0.17 0.17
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
  r m1 [expr {$xi-1.845}] 0.4 [expr {$xi+2.155}] 0.87
  r m1 [expr {$xi+2.0}] 1.93 [expr {$x3-0.28}] 2.16
  r m1 [expr {$xi-2.235}] 0.92 [expr {$xi-2.005}] 3.58
  r m1 [expr {$xd-1.26}] 0.4 [expr {$xd-1.03}] 0.8
  r m1 [expr {$xd+1.03}] 0.4 [expr {$xd+1.26}] 0.8
  r m1 [expr {$xd-0.23}] 2.765 [expr {$xd+0.23}] 3.6
  r m1 [expr {$x4+0.28}] 1.93 [expr {$x5-0.28}] 2.35

  # tracks
  set t1 3.45
  set t2 4.05
  set t3 4.65
  set t4 5.25
  foreach {x y} [list [expr {$xi-2.12}] $t1 [expr {$x3+0.685}] $t1 $xd $t1 $x4 $t1 \
      $x1 $t2 [expr {$x2+0.685}] $t2 $x3 $t2 $x5 $t2 \
      [expr {$x1+0.685}] $t3 $x2 $t3 [expr {$x4+0.685}] $t3 [expr {$x5+0.685}] $t3 $x6 $t3 \
      [expr {$x6+0.685}] $t4] {
    c via1 $x $y
  }
  r m2 -2.25 [expr {$t1-0.15}] [expr {$xi-1.94}] [expr {$t1+0.15}]
  r m2 [expr {$x3+0.5}] [expr {$t1-0.15}] [expr {$x4+0.15}] [expr {$t1+0.15}]
  r m2 [expr {$in-0.15}] [expr {$t2-0.15}] [expr {$x1+0.15}] [expr {$t2+0.15}]
  r m2 [expr {$x2+0.5}] [expr {$t2-0.15}] [expr {$x5+0.15}] [expr {$t2+0.15}]
  r m2 [expr {$x1+0.5}] [expr {$t3-0.15}] [expr {$x2+0.15}] [expr {$t3+0.15}]
  r m2 [expr {$x4+0.5}] [expr {$t3-0.15}] [expr {$x6+0.15}] [expr {$t3+0.15}]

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
foreach {name xm xt} {XCcas_s 19.5 19.6 XCcas_p 26.36 23.71} {
  at 0 0
  place $name sky130_fd_pr__cap_mim_m3_1 $xm 11.0 0 w 5 l 5 nx 1 ny 1
  rect m3 [expr {$xt-0.4}] 6.1 [expr {$xt+0.4}] 7.1
  cut via2 $xt 6.35 0.28 0.28
  cut via3 $xt 6.8 0.32 0.32
  rect m4 [expr {$xt-0.2}] 6.63 [expr {$xt+0.2}] 8.75
}
cut via2 28.66 11.0 0.28 0.28
rect m2 28.5 3.85 28.82 11.15
rect m2 27.55 3.85 28.82 4.15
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
# below puts the channel where we ask.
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
  dev $name sky130_fd_pr__${kind}_01v8 $x [expr {$y+$shift}] \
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
fill nwell 0.5 7.17 [expr {$W-0.5}] 11.2
fill nwell 0.5 20.5 [expr {$W-0.5}] 25.25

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

# Lines between the rows
set xS 1.30
set xSD 11.42
set xSD1 11.83
set xNSB 15.57
set xGS 15.91
set xGN 16.31
set xPOFF 16.71

# First delay stage
mos XMd1_n nfet 2.10 6.34 0.42 0.5 up
mos XMd1_rn nfet 7.20 6.34 0.42 8 up
mos XMdly1 nfet 13.55 5.05 3 3 up
mos XMd1_p pfet 2.10 7.91 0.42 0.5 down
mos XMd1_rp pfet 7.20 8.20 1 8 down

rail XMd1_n left $R0
rail XMdly1 left $R0
rail XMdly1 right $R0
rail XMd1_p left $R1
link XMd1_n XMd1_rn
link XMd1_p XMd1_rp
gatestrap XMd1_n XMd1_p

# S arrives from the buffer above
vline m1 $xS 6.95 17.31
fill m1 1.23 6.95 2.33 7.20

# long gates to the opposite rail
via 3.40 6.825
hline m2 6.825 0.14 3.56
via 0.30 6.825
via 3.40 7.38
hline m2 7.38 0.64 3.56
via 0.80 7.38

# SD1 node and its load
vline m1 11.39 6.13 8.70
fill m1 11.32 6.71 12.07 6.94
fill m1 11.32 8.48 11.90 8.70
vline m1 $xSD1 8.48 11.55

# Second delay stage
mos XMd2_p pfet 2.10 10.49 0.42 0.5 up
mos XMd2_rp pfet 7.20 10.20 1 8 up
mos XMd2_n nfet 2.10 12.305 0.42 0.5 down
mos XMd2_rn nfet 7.20 12.305 0.42 8 down
mos XMdly2 nfet 13.55 13.595 3 3 down

rail XMd2_p left $R1
rail XMd2_n left $R2
strap XMdly2 left $R2
rail XMdly2 right $R2
link XMd2_p XMd2_rp
link XMd2_n XMd2_rn
gatestrap XMd2_p XMd2_n

via 3.40 11.02
hline m2 11.02 0.64 3.56
via 0.80 11.02
via 3.40 11.82
hline m2 11.82 0.14 3.56
via 0.30 11.82

# SD1 into the column
via 2.10 11.42
hline m2 11.42 1.94 $xSD1
cut via1 $xSD1 11.42

# SD up to the logic row
vline m1 $xSD 9.70 19.15
fill m1 11.35 11.705 12.07 11.935

# Buffer and logic row
set yN3 16.21
set yP3 21.0
mos XMb1_n nfet 2.35 $yN3 0.42 1 up
mos XMb1_p pfet 2.35 [expr {$yP3+0.21}] 0.42 1 down
mos XMb2_n nfet 3.95 $yN3 0.42 0.5 up
mos XMb2_p pfet 3.95 [expr {$yP3+0.21}] 0.42 0.5 down
mos XMpo_n1 nfet 5.30 $yN3 0.42 0.5 up
mos XMpo_p1 pfet 5.30 [expr {$yP3+0.42}] 0.84 0.5 down
mos XMpo_n2 nfet 6.65 $yN3 0.42 0.5 up
mos XMpo_p2 pfet 6.65 [expr {$yP3+0.42}] 0.84 0.5 down
mos XMns_n1 nfet 8.00 $yN3 0.42 0.5 up
mos XMns_p1 pfet 8.00 [expr {$yP3+0.21}] 0.42 0.5 down
mos XMns_n2 nfet 9.35 $yN3 0.42 0.5 up
mos XMns_p2 pfet 9.35 [expr {$yP3+0.21}] 0.42 0.5 down
mos XMnn_n2 nfet 10.70 $yN3 0.42 0.5 up
mos XMnn_p2 pfet 10.70 [expr {$yP3+0.42}] 0.84 0.5 down
mos XMnn_n1 nfet 12.14 $yN3 0.42 0.5 up
mos XMnn_p1 pfet 12.14 [expr {$yP3+0.42}] 0.84 0.5 down
mos XMgn1_n nfet 13.49 $yN3 0.42 0.5 up
mos XMgn1_p pfet 13.49 [expr {$yP3+0.42}] 0.84 0.5 down
mos XMgs1_n nfet 14.84 $yN3 0.42 0.5 up
mos XMgs1_p pfet 14.84 [expr {$yP3+0.42}] 0.84 0.5 down

# sources
foreach {name side} {
  XMb1_n left XMb2_n left XMpo_n1 right XMpo_n2 left XMns_n2 right
  XMgn1_n left XMgs1_n left
} { rail $name $side $R2 }

# The two ties beside the SD line sit off their pad centres to keep clear of it,
# and the one on the right also serves the delay load below.
strap XMnn_n2 right $R2
tie 11.05 $R2
strap XMnn_n1 left $R2
tie 11.80 $R2
foreach {name side} {
  XMb1_p left XMb2_p left XMpo_p1 left XMns_p1 right XMns_p2 left
  XMnn_p1 right XMgn1_p left XMgs1_p left
} { rail $name $side $R3 }

link XMpo_p1 XMpo_p2
link XMns_n1 XMns_n2
link XMnn_p2 XMnn_p1
foreach {nmos pmos} {
  XMb1_n XMb1_p XMb2_n XMb2_p XMpo_n1 XMpo_p1 XMpo_n2 XMpo_p2 XMns_n1 XMns_p1
  XMns_n2 XMns_p2 XMnn_n2 XMnn_p2 XMnn_n1 XMnn_p1 XMgn1_n XMgn1_p XMgs1_n XMgs1_p
} { gatestrap $nmos $pmos }

# outputs across the channel
strap XMb1_n right 21.42 narrow
strap XMb2_n right 21.42 narrow
strap XMpo_n2 right 21.84 narrow
strap XMns_n1 left 21.42 narrow
strap XMnn_n2 left 21.84 narrow
strap XMgn1_n right 21.84 narrow
strap XMgs1_n right 21.84 narrow

# stubs into the channel
set T1 17.15
set T2 17.61
set T3 18.07
set T4 18.53
set T5 18.99
set T6 19.45
strap XMpo_n1 left [expr {$T3+0.16}] narrow
strap XMns_p2 right [expr {$T4-0.16}] narrow
strap XMnn_n1 right [expr {$T6+0.16}] narrow

# local jogs
fill m1 2.97 17.45 3.72 17.75
fill m1 10.93 18.83 11.49 19.15
fill m1 12.51 19.32 13.49 19.58
fill m1 15.21 17.45 $xNSB 17.75

# NNB and NSB up to the output stages
vline m1 $xS 17.45 26.15
vline m1 $xNSB 17.45 26.15

# QB drives nothing here. Its metal2 line copies Q's so that the latch sees the
# same wiring on both sides.
via 2.35 20.0
hline m2 20.0 0 2.51
hline m2 23.0 0 2.51

# channel tracks
foreach x [list $xS 4.45 8.00 12.14] { via $x $T1 }
hline m2 $T1 1.14 12.30
via $xS $T2
via 13.99 $T2
hline m2 $T2 1.14 14.15
foreach x [list 4.80 7.15 $xPOFF] { via $x $T3 }
hline m2 $T3 4.64 16.87
foreach x {7.50 9.85 14.84} { via $x $T4 }
hline m2 $T4 7.34 15.00
foreach x {6.65 9.35 10.70} { via $x $T5 }
hline m2 $T5 6.49 10.86
via 3.95 $T6
via 5.30 $T6
hline m2 $T6 3.79 5.46
via 10.20 $T6
via 13.49 $T6
hline m2 $T6 10.04 13.65

# Output stages
mos XMgn2_p pfet 2.10 24.50 0.5 0.5 up
mos XMgn2_r pfet 8.20 24.54 0.42 10 up
mos XMgs2_p pfet 14.30 23.75 2 0.5 up
mos XMgn2_n nfet 2.10 27.685 1 0.5 down
mos XMgs2_r nfet 8.20 27.395 0.42 10 down
mos XMgs2_n nfet 14.30 27.395 0.42 0.5 down

rail XMgn2_p left $R3
rail XMgs2_p left $R3
rail XMgn2_n left $R4
rail XMgs2_n right $R4
link XMgn2_p XMgn2_r
link XMgs2_r XMgs2_n
gatestrap XMgn2_p XMgn2_n
gatestrap XMgs2_p XMgs2_n

via 4.00 25.07
hline m2 25.07 0.64 4.16
via 0.80 25.07
via 4.00 26.91
hline m2 26.91 0.14 4.16
via 0.30 26.91

# GS and GN to the right edge
strap XMgs2_r left 25.37 narrow
via 3.01 25.53
strap XMgs2_p right 25.69 narrow
via 14.80 25.53
hline m2 25.53 2.85 16.07
via $xGS 25.53
strap XMgn2_n right 26.29 narrow
via 2.60 26.45
strap XMgn2_r right 26.61 narrow
via 13.42 26.45
hline m2 26.45 2.44 16.44
via_line $xGN 26.45

# NSB and NNB into the gates
fill m1 14.30 25.85 15.64 26.15
fill m1 1.23 25.85 2.10 26.15

# Gate load capacitors
mos XMgs_slow nfet 13.55 30.10 2 2 up
mos XMgn_slow nfet 10.70 31.10 4 2 up
rail XMgs_slow left $R4
strap XMgs_slow right $R4
rail XMgn_slow left $R4
rail XMgn_slow right $R4
fill m1 14.53 31.26 16.04 31.49
fill m1 11.68 33.26 16.44 33.49

# Right-edge lines and pin stubs
vline m1 $xGS 13.84 31.49 0.26
vline m1 $xGN 16.84 33.49 0.26
vline m1 $xPOFF 17.91 26.16 0.26
via $xGS 14.0
hline m2 14.0 15.75 $W
via $xGN 17.0
hline m2 17.0 16.15 $W
via $xPOFF 26.0
hline m2 26.0 16.55 $W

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

# domain deep n-well on VP, with n-well walls that give CON and COFF p-wells of their own
box 0um 1um ${wd}um 39um
sky130::mvdeep_nwell_draw
rect nwell 12.8 0.6 14.3 39.4
rect nwell 19.2 0.6 20.7 39.4
rect nwell -0.4 19.5 [expr {$wd+0.4}] 39.4

# p-well row: gate contacts on top only
dev XMswoff $nmos  4.0 10 w 2 l 0.5 nf 1 guard 0 botc 0
dev XMswon  $nmos  7.0 10 w 4 l 0.5 nf 1 guard 0 botc 0
dev XMn     $nmos 10.0 10 w 3 l 0.5 nf 1 guard 0 botc 0
dev XMcon   $nmos 16.5 10 w 4 l 0.5 nf 1 guard 0 botc 0
dev XMcoff  $nmos 23.0 10 w 2 l 0.5 nf 1 guard 0 botc 0
mvtap 2.5 3.5 11.5 3.8
mvtap 15.5 3.5 17.5 3.8
mvtap 21.5 3.5 23.5 3.8

# n-well row: gate contacts below only
dev XMholdoff $pmos  3.5 24 w 0.42 l 1 nf 1 guard 0 topc 0
dev XMholdon  $pmos  7.0 24 w 0.42 l 1 nf 1 guard 0 topc 0
dev XMs       $pmos 13.0 30 w 5 l 0.5 nf 6 guard 0 topc 0
rect m1 10.795 27.065 15.205 27.295

# VN: tap strap, sources of the three VN switches
rect m1 -6.8 2.85 11.6 3.85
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
vwire m2 7.0 12.275 23.47
v1 7.0 23.47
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

# GS
rect m2 -7.3 13.85 -5.45 14.15
v2 -5.6 14
vwire m3 -5.6 14 27.18
hwire m3 27.18 -5.6 10.9
v12 10.9 27.18

# VP: bus, hold sources, switch sources, gates of Mcon and Mcoff, ring tap
hwire m2 37 -7.3 23.15 0.6
foreach x {2.855 6.355} { v1 $x 24.0; vwire m2 $x 24.0 37.0 }
foreach x {10.63 12.21 13.79 15.37} { v1 $x 32.2; vwire m2 $x 32.2 37.0 }
v1 16.5 12.275
vwire m2 16.5 12.275 37.0
v1 23.0 11.275
vwire m2 23.0 11.275 37.0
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

# CON
v12 7.395 8.4
vwire m3 7.395 8.4 15.5
hwire m3 15.5 7.395 16.105
v12 16.105 8.4
vwire m3 16.105 8.4 15.5
vwire m3 7.645 15.5 24.0
v12 7.645 24.0
cut mcon 16.1 3.65 0.17 0.17
rect m1 15.99 3.5 16.22 8.0

# COFF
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
rect m1 22.49 3.5 22.72 9.0

# GP and GPB towards MP's island
v1 16.895 8.4
vwire m2 16.895 5.5 8.4
v2 16.895 5.5
v1 23.395 9.4
vwire m2 23.395 4.7 9.4
v2 23.395 4.7


# MP's island: deep n-well on VPU, p-well on VNU for the latch's NMOS
box 33.5um 3um 49.5um 25um
sky130::mvdeep_nwell_draw
rect nwell 33.1 13.0 49.9 25.4
dev XMua_n $nmos 38.0  8.0 w 0.42 l 1 nf 1 guard 0 botc 0
dev XMub_n $nmos 44.0  8.0 w 0.42 l 1 nf 1 guard 0 botc 0
dev XMp    $pmos 38.0 19.0 w 4 l 0.5 nf 4 guard 0 topc 0
dev XMua_p $pmos 41.0 14.5 w 0.5 l 0.5 nf 1 guard 0 topc 0
dev XMub_p $pmos 45.5 20.5 w 0.42 l 4 nf 1 guard 0 topc 0
rect m1 36.585 16.565 39.415 16.795
mvtap 36.0 5.6 46.0 5.9

# VNU: switch drains to the latch sources and the p-well tap
vwire m3 31.0 11.0 21.0
hwire m3 11.0 31.0 42.7
rect m1 36.5 7.85 37.3 8.15
v12 36.7 8.0
vwire m3 36.7 8.0 11.0
foreach x {37 39 41 43 45} { cut mcon $x 5.75 0.17 0.17 }
rect m1 36.55 5.6 45.2 5.9
rect m1 36.55 5.6 36.85 8.0
rect m1 42.5 7.85 43.3 8.15
v12 42.7 8.0
vwire m3 42.7 8.0 11.0
rect m1 42.55 5.6 42.85 8.0

# GP
hwire m3 5.5 16.895 44.0
rect m1 38.7 7.85 39.4 8.15
v12 39.2 8.0
vwire m3 39.2 5.5 8.0
v12 44.0 8.485
vwire m3 44.0 5.5 8.485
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
hwire m3 4.7 23.395 47.645
v2 38.0 4.7
vwire m2 38.0 4.7 8.485
v1 38.0 8.485
rect m1 44.7 7.85 45.3 8.15
v1 45.1 8.0
v2 45.1 4.7
vwire m2 45.1 4.7 8.0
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
