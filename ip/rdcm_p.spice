.subckt rdcm_p VDDA VSS IREF XNODE OUT ref ref_b cal_p cal_p_b xfer xfer_b up up_b en en_b

* MEMORY
XMM md mg ms VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; W/L 0.5 puts IREF at 0.85 V at ss cold yet leaves XCI saturated at ff hot, long for R_out and matching
XCH mg VDDA sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; about 0.2 pF, near 0.3 pF on mg with the gates, against hold injection and droop

* HOLD SWITCH AND DUMMIES
XSN mg cal_p IREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the minimum, so the minimum-width dummies take half its charge (a TG, as mg runs from 0.85 to 1.37 V)
XSP mg cal_p_b IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN mg cal_p_b mg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of XSN
XDP mg cal_p mg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of XSP

* CASCODES
XCI IREF gi md VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide for a low V_DSAT, since in CAL_P it has only V_SG - V_SD of XMM (67 mV margin at ff hot)
XCX XNODE gx md VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1.4 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; 16 times the minimum area, as vg must step by the threshold difference of two cascodes at every edge, and a 1-clock pulse ends before the loop has taken that step
XCO OUT go md VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1.4 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; same as XCX and XCD, so vg and md do not move between phases
XCD xr gd md VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1.4 ad=0.49 as=0.49 pd=3.94 ps=3.94

* CASCODE GATE STEERING
XGIN vg ref gi VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, as each steering switch only carries the charge of one cascode gate
XGIP vg ref_b gi VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 0.5 because at L 0.15 an off pfet with V_SG = 0 leaks about 1 nA into vg at ff hot
XGIU gi ref VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGXN vg xfer gx VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGXP vg xfer_b gx VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGXU gx xfer VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGON vg up go VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGOP vg up_b go VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGOU go up VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDN1 vg ref_b gdn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDN2 gdn1 xfer_b gdn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDN3 gdn2 up_b gd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDP1 vg ref gdp1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDP2 gdp1 xfer gdp2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDP3 gdp2 up gd VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDU1 gd ref_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDU2 gd xfer_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDU3 gd up_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REGULATION REFERENCE AND BIAS
XBM sf mg ms VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; W/L a tenth of XMM, about 70 nA of bias
XBF nb mg sf sf sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, so sf sits about 0.3 V below VDDA and sets V_SD of XMM
XBN nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; XAT mirrors it four times

* REGULATION AMPLIFIER
XAT tail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four times XBN, about 0.28 uA, so md recovers within CAL_N's first clocks from the kicks at the end of ref and the start of xfer
XA1 a1 md tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; nfet pair, as md and sf sit 0.3 V below VDDA; XA1 to XA8 twice as wide as first drawn, as the offset sets XMM's margin
XA2 a2 sf tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA3 a1 a1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; XA3 to XA6 1:1, so the second stage carries the tail current again
XA4 a2 a2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
XA5 a5 a1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
XA6 vg a2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
XA7 a5 a5 as VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; XA7 mirrors the current of XA5 into XA8, the pull-down of vg
XA8 vg a5 as VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

XCC vg VDDA sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; dominant pole at vg, 62 deg or more in every phase

* KICK COMPENSATION
* The OUT cascode gate joins vg from VDDA at each up edge and kicks vg by about 0.12 V, which
* drives md toward VDDA and costs charge through XMM. This channel is released onto vg as up_b falls.
XKO vg up_b vg VSS sky130_fd_pr__nfet_01v8_lvt w=1.45 l=3.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 ; sized at tt on the extracted core for B_P near B_N, since the larger XCO gate and the wiring of go kick vg harder
* The XNODE cascode gate joins vg from VDDA as xfer rises, a clock after the dump gate did, and
* the kick leaves P's current short through the first clocks of CAL_N, so N's memory gate dips
* and a slow sample has not recovered by the end of CAL_N. This channel is released as xfer_b falls.
XKX vg xfer_b vg VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=3.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; about half the kick, since the full one of XKO's size moved every intercept by -0.02 mV through its channel on vg in the up phase

* IREF PARKING
XRI ri IREF rs VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XMM, so IREF parks at its CAL_P voltage
XRSN ri ref_b IREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; wider, as it carries the whole parking current at ss cold where XRSP stays off
XRSP ri ref IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; L 0.5 because it is off in CAL_P with V_SG = 0 and would leak about 2 nA into IREF at ff hot

* XNODE PARKING
XRX xr XNODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of XMM in rdcm_n, so XNODE parks at N's V_GS on P's dump current
XXN1 xr ref_b xs1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, in series with the 0.42/4 replica
XXN2 xs1 xfer_b xs2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXN3 xs2 up_b XNODE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
* en low takes vg to VDDA, which turns every cascode off, opens the common source of XMM and the
* bias branch, XRI's source and the amplifier's second stage, and takes nb to VSS, which turns the
* tail off. No switch touches mg, so the memory gate floats. Cascodes off with V_SG = 0 still leak
* from md, up to 0.22 uA through XCI at ff hot with IREF released, hence the switch in XMM's source.
XPM ms en_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feeds XMM and XBM alike, so its drop of about 3 mV moves mg but neither the bias nor XMM's margin; L 0.5 to leak a few nA at ff hot
XPR rs en_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; releases IREF; as XPM, so XRI stays a copy of XMM and IREF parks where it did
XPV vg en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L 0.5 as XGIP, since in operation it is off with V_SG = 0 on vg
XPS as en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; opens XA7 and XA8, as XA5 leaks 57 nA at ff hot even with a1 at VDDA; drops under 1 mV of their 0.28 uA
XPN nb en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drawn as XPS; left floating, nb decays through XBN for microseconds and the tail leaks meanwhile

.ends rdcm_p
