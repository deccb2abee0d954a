source layout/draw.tcl
load rdcm_n

# Place a generated device with the centre of its guard ring at (x, y).
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set dx [expr {$x - ($x2 - $x1) / 400.0}]
    set dy [expr {$y - ($y2 - $y1) / 400.0}]
    select cell $name
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# SWITCH ROW
# Every gate in this row is contacted below its channel at y = 1.515, where one met1 strap per
# control line joins its gates. The control lines stay under y = 1.7 and the switched nets
# leave upward from y = 2.0, so no control wire runs beside a wire of vg, md or XNODE.
set nmin {w 0.42 l 0.15 nf 1 topc 0}
set pmin {w 0.42 l 0.35 nf 1 topc 0}
set cascode {w 0.84 l 0.5 nf 1 botc 0}

place XCO  nfet_01v8_lvt  1.6    2.155 {*}$cascode
place XGOD nfet_01v8      3.825  1.845 {*}$nmin
place XGOP pfet_01v8_lvt  6.055  1.865 {*}$pmin
place XGDN2 nfet_01v8_lvt 8.285  1.845 {*}$nmin
place XGON nfet_01v8_lvt  10.335 1.845 {*}$nmin
# The left ring side of XKO is drawn without contacts exactly over the right side of XGON's,
# so the 0.75 um gate fits the row and no port moves.
place XKO  nfet_01v8_lvt  12.215 2.155 w 1.5 l 0.75 nf 1 botc 0 glc 0
place XGDD2 nfet_01v8     14.585 1.845 {*}$nmin
place XGDP2 pfet_01v8_lvt 16.815 1.865 {*}$pmin
place XGDP1 pfet_01v8_lvt 19.065 1.865 {*}$pmin
place XGDD1 nfet_01v8     21.295 1.845 {*}$nmin
place XGXN nfet_01v8_lvt  23.345 1.845 {*}$nmin
place XGXD nfet_01v8      25.395 1.845 {*}$nmin
place XGDN1 nfet_01v8_lvt 27.445 1.845 {*}$nmin
place XGXP pfet_01v8_lvt  29.675 1.865 {*}$pmin
place XCX  nfet_01v8_lvt  32.08  2.155 {*}$cascode

# HOLD SWITCH AND DUMMY
place XSN nfet_01v8 34.305 2.055 w 0.84 l 0.15 nf 1 topc 0
place XDN nfet_01v8 36.355 1.845 {*}$nmin

# VSS RAIL AND RING TIES
# Neighbouring nfet rings are joined on li in the gaps between them and tied down to the rail.
wire metal1 0.3 1.0 0.3 46.0 0.3
foreach x {2.8 9.31 22.32 33.28} {
    vias locali metal1 $x 0.95
    wire metal1 0.3 $x 0.3 $x 0.95
}
foreach {x1 x2} {2.565 3.035  9.075 9.545  13.305 13.795  22.085 22.555
                 24.135 24.605  26.185 26.655  33.045 33.515  35.095 35.565} {
    rect locali [expr {$x1 - 0.085}] 1.1 [expr {$x2 + 0.085}] 1.3
}

# Sources on VSS reach their own ring on li.
rect locali 2.95 1.9 3.69 2.1
rect locali 13.71 1.9 14.45 2.1
rect locali 20.42 1.9 21.16 2.1
rect locali 25.53 1.9 26.27 2.1

# VDDA TIES OF THE SWITCH PFETS
foreach x {5.165 17.94 30.62} {
    vias locali metal2 $x 2.73
}
wire metal2 0.3 4.89 0.8 4.89 7.35
wire metal2 0.3 5.165 2.73 4.89 2.73
wire metal2 0.3 17.94 2.73 17.94 7.35
wire metal2 0.3 30.62 2.73 30.62 7.35

# CONTROL STRAPS
foreach {x1 x2} {3.825 8.285  10.335 16.815  19.065 23.345  25.395 29.675} {
    rect metal1 [expr {$x1 - 0.145}] 1.4 [expr {$x2 + 0.145}] 1.63
}
foreach x {8.285 10.335 21.295 25.395} {
    vias metal1 metal2 $x 1.4
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.4
}
# cal_n and cal_n_b turn off at y = 1.0, well below the strips of XSN and XDN.
foreach x {34.305 36.355} {
    rect metal1 [expr {$x - 0.145}] 1.0 [expr {$x + 0.145}] 1.5
    vias metal1 metal2 $x 1.0
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0
}

# SWITCHED NETS
# Each switch terminal leaves on met2 from a via set off its strip, outward from the gate.
foreach {x net} {1.995 md  6.485 vg  7.955 gdn1  8.615 gd  10.005 go  10.665 vg  19.495 vg
                 21.625 gd  23.015 vg  27.115 gdn1  30.105 gx  31.685 md} {
    vias metal1 metal2 $x 2.0
}
# links between neighbouring strips on the same net
wire metal1 0.23 4.045 2.0 5.735 2.0
wire metal1 0.23 14.805 2.0 16.495 2.0
wire metal1 0.23 17.135 2.0 18.745 2.0
wire metal1 0.23 23.565 2.0 25.175 2.0
wire metal1 0.23 27.665 2.0 29.355 2.0
wire metal1 0.23 32.475 2.0 34.085 2.0
foreach x {15.65 24.37 28.51 33.28} {
    vias metal1 metal2 $x 2.0
}

# TRACKS
# Lowest first: go and gx, gd, gdn1, vg, md, XNODE, VDDA. vg and md sit 3.9 um and more above
# the control straps.
wire metal1 0.3 1.6 3.75 10.005 3.75
wire metal1 0.3 24.37 3.75 32.08 3.75
wire metal1 0.3 2.6 4.35 21.625 4.35
wire metal1 0.3 7.955 4.95 27.115 4.95
wire metal1 0.3 6.485 5.55 28.51 5.55
wire metal1 0.3 1.995 6.15 32.6 6.15
wire metal1 0.3 0.35 6.75 33.28 6.75
wire metal1 0.3 2.095 7.35 30.62 7.35

wire metal1 0.2 1.6 2.695 1.6 3.75
wire metal1 0.2 32.08 2.695 32.08 3.75
wire metal1 0.2 4.2 2.0 4.2 3.75
foreach {x y} {1.995 6.15  6.485 5.55  7.955 4.95  8.615 4.35  10.005 3.75  10.665 5.55
               12.215 5.55  15.65 4.35  19.495 5.55  21.625 4.35  23.015 5.55  24.37 3.75
               27.115 4.95  28.51 5.55  30.105 3.75  31.685 6.15  33.28 6.75
               4.89 7.35  17.94 7.35  30.62 7.35} {
    vias metal1 metal2 $x $y
}
foreach {x y1 y2} {1.995 2.0 6.15  6.485 2.0 5.55  7.955 2.0 4.95  8.615 2.0 4.35
                   10.005 2.0 3.75  10.665 2.0 5.55  12.215 3.13 5.55  15.65 2.0 4.35
                   19.495 2.0 5.55  21.625 2.0 4.35  23.015 2.0 5.55  24.37 2.0 3.75
                   27.115 2.0 4.95  28.51 2.0 5.55  30.105 2.0 3.75  31.685 2.0 6.15
                   33.28 2.0 6.75} {
    wire metal2 0.2 $x $y1 $x $y2
}
vias metal1 metal2 12.215 3.13

# OUT
vias metal1 metal2 1.205 2.0
rect metal2 0 1.85 1.205 2.15

# XNODE
vias metal1 metal2 0.35 6.75
wire metal2 0.3 0.35 6.75 0.35 8.0
rect metal2 0 7.85 0.5 8.15

# HOLD NODE AT THE SWITCHES
# mg leaves XSN and XDN at the same distance from cal_n and cal_n_b. XDN's outer strip is joined
# above the end of its gate, so no mg metal lies over cal_n_b poly.
vias metal1 metal2 34.635 2.0
vias metal1 metal2 36.025 2.0
rect metal1 36.02 2.1 36.25 2.68
rect metal1 36.46 2.1 36.69 2.68
rect metal1 36.02 2.45 36.69 2.68
wire metal2 0.2 34.635 2.0 34.635 3.6
wire metal2 0.2 36.025 2.0 36.025 3.6
wire metal2 0.2 34.635 3.6 36.025 3.6
# VSS shield between XNODE and mg, from the ring of XSN to the ring of XMM
vias locali metal2 34.0 3.105
vias locali metal2 34.0 7.605
wire metal2 0.2 34.0 3.105 34.0 7.605

# REGULATION AMPLIFIER AND XCD
# The pfet row sits on the VDDA track; its nets rise on met2 into a channel of met1 tracks under
# the nfet row (tail, a1, a2, sf, vg, pb from y = 13.25 up).
set pmid {nf 1 w 0.84 l 1}
place XCD nfet_01v8_lvt  2.6   8.95  w 0.84 l 0.5 nf 1 topc 0
place XA8 pfet_01v8_lvt  5.33  9.15  {*}$pmid
place XA7 pfet_01v8_lvt  8.23  9.15  {*}$pmid
place XBP pfet_01v8_lvt  11.63 8.98  w 0.5 l 2 nf 1
place XAT pfet_01v8_lvt  15.53 9.73  w 2 l 2 nf 1
place XA1 pfet_01v8_lvt  18.93 10.41 w 3.36 l 1 nf 1
place XA2 pfet_01v8_lvt  21.83 9.15  {*}$pmid
place XA6 nfet_01v8_lvt  5.33  18.005 w 0.84 l 1 nf 1
place XA5 nfet_01v8_lvt  8.23  18.005 w 0.84 l 1 nf 1
place XA3 nfet_01v8_lvt  11.13 18.005 w 0.84 l 1 nf 1
place XA4 nfet_01v8_lvt  14.03 18.005 w 0.84 l 1 nf 1

# XCD
vias metal1 metal2 2.095 9.105
vias metal1 metal2 3.105 9.105
vias metal1 metal2 2.6 8.3
wire metal2 0.2 2.095 7.35 2.095 9.105
wire metal2 0.2 3.105 6.15 3.105 9.105
wire metal2 0.2 2.6 4.35 2.6 8.3
foreach {x y} {2.095 7.35  3.105 6.15  2.6 4.35} {
    vias metal1 metal2 $x $y
}

# VDDA ties and sources of the pfet row
foreach x {4.89 7.515 10.415 14.315 19.6 21.115} {
    vias locali metal1 $x 7.9
    rect metal1 [expr {$x - 0.23}] 7.35 [expr {$x + 0.23}] 7.9
}
rect locali 4.03 9.05 4.77 9.25
rect locali 6.93 9.05 7.67 9.25
rect locali 9.83 8.88 10.57 9.08
rect locali 13.73 9.63 14.47 9.83

# gate links and diodes
wire metal1 0.23 5.33 8.41 8.23 8.41
wire metal1 0.23 11.63 8.41 15.53 8.41
rect metal1 8.5 8.295 8.99 9.0
rect metal1 12.4 8.295 12.89 8.8
wire metal1 0.23 16.675 9.6 18.285 9.6
wire metal1 0.23 8.23 17.31 11.13 17.31
rect metal1 11.5 17.195 11.89 17.85
rect metal1 14.4 18.2 14.79 18.815

# md into XA1
vias metal1 metal2 18.93 8.3
vias metal1 metal2 18.93 6.15
wire metal2 0.2 18.93 6.15 18.93 8.3

# risers into the channel
foreach {x y1 y2} {5.975 9.15 18.005  8.875 9.15 18.005  12.775 8.98 16.25  18.285 11.0 13.25
                   19.575 11.0 13.75  21.185 9.15 13.25  21.83 9.99 14.75  22.475 9.15 14.25
                   11.775 13.75 18.005  14.675 14.25 18.005} {
    vias metal1 metal2 $x $y1
    vias metal1 metal2 $x $y2
    wire metal2 0.2 $x $y1 $x $y2
}
vias metal1 metal2 5.975 15.75
wire metal1 0.2 18.285 13.25 21.185 13.25
wire metal1 0.2 11.775 13.75 19.575 13.75
wire metal1 0.2 14.675 14.25 22.475 14.25
wire metal1 0.2 21.83 14.75 43.33 14.75
wire metal1 0.2 5.975 15.75 24.0 15.75
wire metal1 0.2 12.775 16.25 40.6 16.25

# a2 between the top gates of XA6 and XA4
vias metal1 metal2 5.33 18.8
vias metal1 metal2 14.03 18.8
wire metal2 0.2 5.33 18.8 14.03 18.8

# VSS of the nfet row and XCD, fed from the ring of XCO
vias locali metal2 0.68 2.6
wire metal2 0.2 0.9 2.6 0.9 19.55
vias locali metal2 1.635 9.85
wire metal2 0.2 0.9 9.85 1.635 9.85
foreach x {4.615 7.515 10.415 13.315} {
    vias locali metal1 $x 19.21
}
vias metal1 metal2 0.9 19.55
wire metal1 0.3 0.9 19.55 13.315 19.55
rect locali 4.03 17.905 4.77 18.105
rect locali 6.93 17.905 7.67 18.105
rect locali 9.83 17.905 10.57 18.105
rect locali 12.73 17.905 13.47 18.105

# vg to the switch row and to XCC
vias metal1 metal2 24.0 15.75
vias metal1 metal2 24.0 5.55
wire metal2 0.2 24.0 5.55 24.0 24.6
wire metal2 0.2 24.0 24.6 44.75 24.6

# MEMORY
# XMM has a shorted dummy of its own size on each side, drawn with every terminal tied to its
# ring on li.
set memory {w 0.42 l 4 nf 1}
place XDM1 nfet_01v8_lvt 29.38 8.6 {*}$memory
place XMM  nfet_01v8_lvt 35.28 8.6 {*}$memory
place XDM2 nfet_01v8_lvt 41.18 8.6 {*}$memory
foreach x {29.38 41.18} {
    rect locali [expr {$x - 2.8}] 8.5 [expr {$x - 2.06}] 8.7
    rect locali [expr {$x + 2.06}] 8.5 [expr {$x + 2.8}] 8.7
    rect locali [expr {$x - 0.1}] 9.0 [expr {$x + 0.1}] 9.68
    rect locali [expr {$x - 0.1}] 7.52 [expr {$x + 0.1}] 8.2
}
rect locali 37.34 8.5 38.08 8.7
foreach {x1 x2} {32.095 32.565  37.995 38.465} {
    rect locali [expr {$x1 - 0.085}] 8.9 [expr {$x2 + 0.085}] 9.1
}

# md from XMM
vias metal1 metal2 33.135 8.6
wire metal2 0.2 32.6 8.6 33.135 8.6
wire metal2 0.2 32.6 6.15 32.6 8.6
vias metal1 metal2 32.6 6.15

# BIAS REFERENCE
place XBM2 nfet_01v8_lvt 35.185 11.06 w 0.42 l 16 nf 1
place XBM1 nfet_01v8_lvt 35.185 13.52 w 0.42 l 16 nf 1
place XBF  nfet_01v8_lvt 42.685 18.77 w 6 l 1 nf 1
rect locali 43.245 10.96 43.985 11.16
vias metal1 metal2 27.04 11.06
vias metal1 metal2 27.04 13.52
wire metal2 0.2 27.04 11.06 27.04 13.52
vias metal1 metal2 43.33 13.52
vias metal1 metal2 43.33 14.75
vias metal1 metal2 43.33 16.0
wire metal2 0.2 43.33 13.52 43.33 16.0

# HOLD NODE
# mg climbs from the switches into XMM, then through XBM2 and XBM1 into XBF, and leaves at
# y = 6.9 for the hold capacitor.
wire metal2 0.2 35.33 3.6 35.33 7.9
vias metal1 metal2 35.33 7.9
wire metal1 0.2 35.2 9.085 35.2 10.575
wire metal1 0.2 35.2 11.545 35.2 13.035
vias metal1 metal2 42.5 14.1
vias metal1 metal2 42.5 15.4
wire metal2 0.2 42.5 14.1 42.5 15.4
wire metal2 0.2 35.33 6.9 45.0 6.9

# HOLD CAPACITOR AND XCC
place XCH cap_mim_m3_1 51.27 14.8 w 14 l 14
wire metal2 0.2 45.0 6.0 45.0 6.9
vias metal2 metal4 45.0 6.0
rect metal4 44.6 5.65 45.4 8.2
place XCC cap_mim_m3_1 48.0 24.6 w 2.4 l 2.4
vias metal2 metal4 44.75 24.6
rect metal4 44.6 24.3 47.2 24.9

# VSS OF THE RIGHT BLOCK AND THE CAPACITORS
vias metal1 metal2 46.0 0.3
wire metal2 0.2 46.0 0.3 46.0 24.6
foreach y {9.0 11.5 13.0 19.5} {
    vias locali metal2 44.07 $y
    wire metal2 0.2 44.07 $y 46.0 $y
}
wire metal2 0.2 46.0 8.2 58.9 8.2
vias metal2 metal3 58.9 8.2
wire metal2 0.2 46.0 24.6 49.85 24.6
vias metal2 metal3 49.85 24.6

# PORTS
rect metal2 4.39 0 5.39 0.8
rect metal2 38.0 0 39.0 0.8
vias metal1 metal2 38.8 0.3
pin OUT metal2 0.1 2.0
pin XNODE metal2 0.1 8.0
pin VDDA metal2 4.89 0.5
pin VSS metal2 38.5 0.5
pin dn_b metal2 8.285 0.5
pin dn metal2 10.335 0.5
pin xfer metal2 21.295 0.5
pin xfer_b metal2 25.395 0.5
pin cal_n metal2 34.305 0.5
pin cal_n_b metal2 36.355 0.5

# POWER-DOWN
# The switches sit above the block, at the height of P's. pb leaves its track before XBF, and
# XBF's drain rises to XPB; vg comes up from its line to XCC, VSS from the capacitors' line.
set pd_en 29.4
set pd_en_b 30.0
set pd_vdda 30.6
foreach y [list $pd_en $pd_en_b $pd_vdda] {
    wire metal2 0.26 0 $y 46.5 $y
}
pin en metal2 0.1 $pd_en
pin en_b metal2 0.1 $pd_en_b

place XPU pfet_01v8 39.345 27.34 w 0.42 l 0.15 nf 1
place XPB pfet_01v8_lvt 41.35 27.34 w 0.42 l 1 nf 1
place XPV nfet_01v8 44.415 27.295 w 0.42 l 0.15 nf 1

# pb, pbs and vg
wire metal1 0.26 40.6 16.25 40.6 27.34
wire metal1 0.23 39.565 27.34 40.705 27.34
wire metal1 0.26 41.935 18.77 41.935 25.8
wire metal1 0.26 41.935 25.8 42.1 25.8
wire metal1 0.26 42.1 25.8 42.1 27.34
vias metal1 metal2 44.0 24.6
wire metal1 0.26 44.0 24.6 44.0 27.295

# VDDA to XPU and the well, VSS to XPV and its ring
# The narrow via and ring contact keep 0.14 um of met1 beside the 0.15 um gates.
proc pd_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc pd_tie {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
wire metal1 0.23 38.555 27.34 39.125 27.34
pd_tie 38.555 27.34
wire metal1 0.26 38.555 27.34 38.555 $pd_vdda
pd_via 38.555 $pd_vdda
wire metal2 0.2 46.0 24.6 46.0 27.295
vias metal1 metal2 46.0 27.295
wire metal1 0.23 44.635 27.295 46.0 27.295
pd_tie 45.205 27.295

# gates, each contacted at the top and padded at the bottom
foreach {x y gate} {39.345 27.34 29.4  41.35 27.34 30.0  44.415 27.295 30.0} {
    set offset [expr {0.21 + ($y == 27.34 ? 0.32 : 0.275)}]
    wire metal1 0.26 $x [expr {$y + $offset}] $x $gate
    pd_via $x $gate
}
foreach {x y} {39.345 27.34  44.415 27.295} {
    set bottom [expr {$y - 0.21 - ($y == 27.34 ? 0.32 : 0.275)}]
    rect metal1 [expr {$x - 0.145}] [expr {$bottom - 0.235}] [expr {$x + 0.145}] $bottom
}
select top cell
