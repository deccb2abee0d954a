source layout/draw.tcl
load samp_tg

# DEVICES
# Drawn in core coordinates. The box sets the lower-left corner of each device's boundary, which
# centres XMN at (62.4, 16.0) and XMP at (65.6, 16.0). Both gates are contacted below only, so
# samp and samp_b leave 1.6 um either side of CAP at x = 64 and couple onto it alike.
box 61.61um 14.215um 61.61um 14.215um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XMN w 2 l 0.15 nf 1 guard 1 topc 0
box 64.71um 13.17um 64.71um 13.17um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt XMP w 4 l 0.35 nf 1 guard 1 topc 0

# CAP
rect metal1 62.6 15.85 65.3 16.15
wire metal1 0.3 64.0 12.0 64.0 16.0

# VIN
rect metal1 61.0 15.85 62.2 16.15
rect metal1 65.9 15.85 67.0 16.15
vias metal1 metal2 61.0 16.0
vias metal1 metal2 67.0 16.0
wire metal2 0.3 61.0 16.0 61.0 19.8
wire metal2 0.3 67.0 16.0 67.0 19.8
wire metal2 0.3 61.0 19.8 67.0 19.8
wire metal1 0.3 61.0 12.0 61.0 16.0

# GATES
wire metal1 0.3 62.4 12.0 62.4 14.7
wire metal1 0.3 65.6 12.0 65.6 13.7

# GUARD RINGS
vias locali metal1 61.75 14.215
wire metal1 0.3 61.75 12.0 61.75 14.215
vias locali metal1 66.49 14.0
rect metal1 66.26 13.77 67.15 14.23
wire metal1 0.3 67.0 12.0 67.0 14.0

# PORTS
pin VIN metal1 61.0 12.3
pin VSS metal1 61.75 12.3
pin samp metal1 62.4 12.3
pin CAP metal1 64.0 12.3
pin samp_b metal1 65.6 12.3
pin VDDA metal1 67.0 12.3

select top cell
