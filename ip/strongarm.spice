.subckt strongarm VDDA VSS INP INN clkc OUTP OUTN
* OUTP is the drain side of the INP device, so it falls when INP is above INN

* TAIL AND INPUT PAIR
Xtail tail clkc VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.2 as=0.2 pd=2 ps=2 ; long and narrow, so it limits the integration current to about 40 uA
Xinp xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 nf=4 l=0.5 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; wide for gm/Id near 20 (noise), lvt for headroom with INN at 0.85 V at ss cold
Xinn xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 nf=4 l=0.5 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches Xinp

* CROSS-COUPLED LATCH
Xlnp OUTP OUTN xp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration gm against the 100 fF outputs
Xlnn OUTN OUTP xn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlpp OUTP OUTN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; hvt lets the outputs integrate further before the latch takes over, and leaks less when off at ff_hot
Xlpn OUTN OUTP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
Xrop OUTP clkc VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, reset has 1.1 us, hvt for leakage while clkc is high
Xron OUTN clkc VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrxp xp clkc VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; resets the input drains too, so no decision leaves charge for the next
Xrxn xn clkc VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrt tail clkc VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tail to VDDA too, so every decision starts from one state whatever the idle time before it

* INTEGRATION CAPACITORS
Xcop OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, sets the integration time and so the noise bandwidth
Xcon OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ESTIMATED WIRE LOADS
Cw_outp OUTP VSS 3f
Cw_outn OUTN VSS 3f
Cw_xp xp VSS 1f
Cw_xn xn VSS 1f
.ends strongarm
