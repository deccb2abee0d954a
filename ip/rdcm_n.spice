.subckt rdcm_n VDDA VSS XNODE OUT xfer xfer_b cal_n cal_n_b dn dn_b en en_b

* MEMORY
XMM md mg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum W and long, so V_GS (XNODE) stays within 0.21 V of VCM and R_out is high
XCH mg VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 0.4 pF, twice P's, because N's hold error goes straight into the P/N slope

* HOLD SWITCH AND DUMMIES
XSN mg cal_n XNODE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the minimum, so a minimum-width dummy takes half its charge
XDN mg cal_n_b mg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of XSN

* CASCODES
XCX XNODE gx md VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; four times the minimum area, as vg must step by the threshold difference of two cascodes at every steering edge; the three alike
XCO OUT go md VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCD VDDA gd md VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CASCODE GATE STEERING
XGXN vg xfer gx VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, as each steering switch only carries the charge of one cascode gate
XGXP vg xfer_b gx VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; shortest pfet_01v8_lvt
XGXD gx xfer_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; standard Vt, as the lvt device leaks ten times more into vg when off at ff hot
XGON vg dn go VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGOP vg dn_b go VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGOD go dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDN1 vg xfer_b gdn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDN2 gdn1 dn_b gd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDP1 vg xfer gdp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDP2 gdp1 dn gd VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDD1 gd xfer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGDD2 gd dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REGULATION REFERENCE AND BIAS
XBM1 sf mg bm1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; XBM1 and XBM2 make one 0.42/32 device, an eighth of XMM (about 85 nA)
XBM2 bm1 mg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBF pbs mg sf VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; wide, so sf sits close above the V_DSAT of XBM1
XBP pb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; XAT mirrors it four times

* REGULATION AMPLIFIER
XAT tail pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four times XBP, so the loop settles the cascode threshold step of a short pulse sooner
XA1 a1 md tail VDDA sky130_fd_pr__pfet_01v8_lvt w=3.36 l=1 ad=0.97 as=0.97 pd=7.3 ps=7.3 ; four times XA2, so md settles about 60 mV above sf for XMM's margin
XA2 a2 sf tail VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; XA2 to XA8 at four times the minimum area, as the offset sets XMM's margin (sigma about 25 mV)
XA3 a1 a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA4 a2 a2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA5 a5 a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA6 vg a2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA7 a5 a5 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA8 vg a5 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCC vg VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; dominant pole at vg, 60 deg or more in every phase with the larger amplifier devices

* KICK COMPENSATION
* The OUT cascode gate joins vg from VSS at each dn edge and pulls vg down by about 0.11 V. This
* gate holds charge on vg while dn is low and gives it back as dn rises. It gives about 15 mV
* more than the kick, since vg must also rise when XCO takes over from XCD, whose drain is at VDDA.
XKO dn vg dn VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.75 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; sized at tt on the extracted core, where the wiring of go doubles the kick; like the kick, its charge grows with vg

* POWER-DOWN
* en low takes vg to VSS, which turns every cascode off, and opens the bias branch and takes pb to
* VDDA, which turns the tail off. No switch touches mg. The cascodes are nfets, whose leakage
* from md stays near 0.1 nA at ff hot, so XMM keeps its source on VSS, and the second stage leaks
* a few nA at ff hot, so it has no switch.
XPV vg en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; standard Vt as XGXD, since in operation it is off with V_GS = 0 on vg
XPB pbs en_b pb VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; at XBF's drain, where a few mV cost nothing; lvt, as its source pb sits a diode below VDDA and a standard pfet was nearly off at ss cold; L 1 to leak less at ff hot
XPU pb en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; left floating, pb rises through XBP for microseconds and the tail leaks meanwhile

.ends rdcm_n
