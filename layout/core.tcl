source layout/draw.tcl
source layout/rdcm_p.tcl
source layout/rdcm_n.tcl
source layout/samp_tg.tcl
source layout/dac_cap.tcl

load voudac_core

# BLOCKS
box 0um 0um 0um 0um
getcell rdcm_p child 0 0 parent 0 0
identify xp
getcell rdcm_n child 0 0 parent 68um 0um
identify xn
getcell samp_tg child 0 0 parent 0 0
identify xtg
getcell dac_cap child 0 0 parent 0 0
identify xcdac

# VSS PLATES
# The DAC plate is joined to the bottom plate of N's XCH, also on VSS, because the two plates
# would otherwise lie closer than 1.34 um to each other's capm.
rect metal3 111.1 6.9 112.2 22.7

# A VSS wire on met4 screens the edge of the DAC's top plate (CAP) from the top plate of N's
# XCH (mg). Without it the two couple by 0.76 fF, against 0.07 fF from CAP to P's mg.
rect metal4 111.25 5.2 111.95 21.5
foreach y {8.0 14.0 20.0} {
    vias metal3 metal4 111.6 $y
}

# CAP
# P's and N's OUT wires are 4 um each and mirror images about x = 64, so both mirrors couple
# onto CAP alike. They cross the same lines in the gap: VIN and VDDA, samp and samp_b, VSS.
vias metal1 metal4 64.0 2.0
rect metal2 60.0 1.85 64.0 2.15
rect metal2 64.0 1.85 68.0 2.15
wire metal1 0.3 64.0 2.0 64.0 12.0

# XNODE
# VSS wires on both sides keep the samp lines, which cross under it on met1, off XNODE's length.
rect metal2 60.0 7.85 68.0 8.15
rect metal2 60.3 6.75 67.7 7.05
rect metal2 60.3 8.95 67.7 9.25
foreach x {61.75 66.25} {
    vias metal1 metal2 $x 6.9
    vias metal1 metal2 $x 9.1
}

# GAP LINES
# The TG's lines drop on met1 under OUT, XNODE and its shields, and change to met2 at
# y = 0.9 to cross the rails.
wire metal1 0.3 61.75 -1.5 61.75 12.0
wire metal1 0.3 66.25 -1.5 66.25 9.1
foreach x {61.0 62.4 65.6 67.0} {
    wire metal1 0.3 $x 0.9 $x 12.0
    vias metal1 metal2 $x 0.9
}
foreach x {61.0 62.4 65.6} {
    rect metal2 [expr {$x - 0.15}] -4.0 [expr {$x + 0.15}] 0.9
}
wire metal2 0.3 67.0 -2.5 67.0 0.9
vias metal1 metal2 67.0 -2.5

# RAILS
rect metal1 5.0 -1.6 108.0 -0.6
rect metal1 5.0 -3.0 108.0 -2.0

# VSS taps of the DAC plate
vias metal1 metal2 61.75 -0.9
vias metal1 metal2 66.25 -0.9

# supply pins of the mirrors
rect metal2 5.715 -1.4 6.915 0.5
rect metal2 106.0 -1.4 107.0 0.5
foreach x {6.015 6.615 106.25 106.75} {
    vias metal1 metal2 $x -1.1
}
rect metal2 16.84 -2.8 18.04 0.5
rect metal2 72.39 -2.8 73.39 0.5
foreach x {17.14 17.74 72.64 73.14} {
    vias metal1 metal2 $x -2.5
}

# CONTROL LINES
foreach {name x} {cal_p_b 1.09 cal_p 3.12 IREF 4.45 ref_b 9.51 ref 11.865
                  xfer 20.11 xfer_b 22.465 up_b 30.185 up 32.115} {
    rect metal2 [expr {$x - 0.2}] -4.0 [expr {$x + 0.2}] 0.5
    pin $name metal2 $x -3.9
}
foreach {name x} {dn_b 76.285 dn 78.335 xfer 89.295 xfer_b 93.395 cal_n 102.305 cal_n_b 104.355} {
    rect metal2 [expr {$x - 0.15}] -4.0 [expr {$x + 0.15}] 0.5
    if {$name ni {xfer xfer_b}} {
        pin $name metal2 $x -3.9
    }
}

# xfer and xfer_b of the two mirrors meet on met3 under the rails
vias metal2 metal3 20.11 -3.6
vias metal2 metal3 89.295 -3.6
wire metal3 0.3 20.11 -3.6 89.295 -3.6
vias metal2 metal3 22.465 -2.85
vias metal2 metal3 93.395 -2.85
wire metal3 0.3 22.465 -2.85 93.395 -2.85

# PORTS
pin VDDA metal1 10.0 -2.5
pin VSS metal1 10.0 -1.1
pin VIN metal2 61.0 -3.9
pin samp metal2 62.4 -3.9
pin samp_b metal2 65.6 -3.9
pin CAP metal2 64.0 2.0

# PROBED NETS
# Each label sits on a patch inside the mirror's own wire of that net.
box 64.0um 8.0um 64.0um 8.0um
label xnode c metal2
rect metal4 0.425 10.2 0.925 10.8
box 0.675um 10.5um 0.675um 10.5um
label xp_mg c metal4
rect metal2 50.0 15.17 50.5 15.43
box 50.25um 15.3um 50.25um 15.3um
label xp_md c metal2
rect metal2 108.0 6.8 108.6 7.0
box 108.3um 6.9um 108.3um 6.9um
label xn_mg c metal2

# POWER-DOWN LINES
# en, en_b and VDDA for the switches cross the channel from P to N above the sampling gate, under
# the DAC's bottom plate.
foreach y {29.4 30.0 30.6} {
    wire metal2 0.26 60.0 $y 68.0 $y
}
rect metal2 0.065 29.27 0.6 29.53
rect metal2 0.065 29.87 0.6 30.13
pin en metal2 0.3 29.4
pin en_b metal2 0.3 30.0

select top cell
file mkdir build/layout
gds write build/layout/voudac_core.gds
quit -noprompt
