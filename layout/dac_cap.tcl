source layout/draw.tcl
load dac_cap

# UNITS
# Each generator unit carries its bottom-plate contact strip (m3 and m4 on VSS) on one side.
# The strips of a column face each other between the rows, 1.845 um apart from capm to capm
# for the wide-metal4 spacing, so the array is 46.665 um tall and starts at y = -0.665.
proc dac_unit {name x y turn} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22.21 l 22.21
    select cell $name
    clockwise $turn
}

# Each group sits 0.6 um in from x = 16 and 112, so its capm is 1.34 um or more from foreign
# metal3 (P's capacitor plate ends at x = 15.6, the CAP pad in the channel starts at x = 63.65).

# lower row: strip to the north, capm at (x + 0.2, -0.465)
dac_unit XC1 16.80 -0.665 270
dac_unit XC2 39.85 -0.665 270
dac_unit XC5 65.54 -0.665 270
dac_unit XC6 88.59 -0.665 270

# upper row: strip to the south, capm at (x + 0.2, 23.59)
dac_unit XC3 16.80 21.93 90
dac_unit XC4 39.85 21.93 90
dac_unit XC7 65.54 21.93 90
dac_unit XC8 88.59 21.93 90

# BOTTOM PLATES
# The channel keeps clear of metal3 up to y = 12 for the CAP via stack.
rect metal3 16.80 -1.20 62.46 46.00
rect metal3 65.54 -1.20 111.20 46.00
rect metal3 62.46 12.00 65.54 46.00

# VSS TAPS
vias metal2 metal3 61.75 -0.90
vias metal2 metal3 66.25 -0.90

# TOP PLATES
rect metal4 38.90 1.00 40.36 20.00
rect metal4 38.90 25.50 40.36 44.00
rect metal4 87.64 1.00 89.10 20.00
rect metal4 87.64 25.50 89.10 44.00

rect metal4 61.90 1.00 62.90 20.00
rect metal4 61.90 25.50 62.90 44.00
rect metal4 65.10 1.00 66.10 20.00
rect metal4 65.10 25.50 66.10 44.00

# channel spine, reached from met2 at (64, 2)
rect metal4 62.80 1.00 65.20 44.00

# PORTS
pin CAP metal4 64.00 30.00
pin VSS metal3 30.00 -0.80

select top cell
