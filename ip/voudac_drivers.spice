.subckt voudac_drivers VDDD VSS samp ref cal_p xfer cal_n up dn clkc q samp_s samp_sb ref_s ref_sb
+ cal_p_s cal_p_sb xfer_s xfer_sb cal_n_s cal_n_sb up_s up_sb dn_s dn_sb clkc_s comp en en_s en_sb

* SWITCH DRIVES
* Clock inverters have balanced rise and fall, so a pulse keeps its length through them.
* The true side takes two clkinv_2 and the complement one clkinv_1, whose weaker drive
* makes up for the missing stage. With the core as load at tt, true and complement cross
* within 25 ps of each other.

Xsamp_n samp VSS VSS VDDD VDDD samp_n sky130_fd_sc_hd__clkinv_2
Xsamp_t samp_n VSS VSS VDDD VDDD samp_s sky130_fd_sc_hd__clkinv_2
Xsamp_c samp VSS VSS VDDD VDDD samp_sb sky130_fd_sc_hd__clkinv_1

Xref_n ref VSS VSS VDDD VDDD ref_n sky130_fd_sc_hd__clkinv_2
Xref_t ref_n VSS VSS VDDD VDDD ref_s sky130_fd_sc_hd__clkinv_2
Xref_c ref VSS VSS VDDD VDDD ref_sb sky130_fd_sc_hd__clkinv_1

Xcal_p_n cal_p VSS VSS VDDD VDDD cal_p_n sky130_fd_sc_hd__clkinv_2
Xcal_p_t cal_p_n VSS VSS VDDD VDDD cal_p_s sky130_fd_sc_hd__clkinv_2
Xcal_p_c cal_p VSS VSS VDDD VDDD cal_p_sb sky130_fd_sc_hd__clkinv_1

Xxfer_n xfer VSS VSS VDDD VDDD xfer_n sky130_fd_sc_hd__clkinv_2
Xxfer_t xfer_n VSS VSS VDDD VDDD xfer_s sky130_fd_sc_hd__clkinv_2
Xxfer_c xfer VSS VSS VDDD VDDD xfer_sb sky130_fd_sc_hd__clkinv_1

Xcal_n_n cal_n VSS VSS VDDD VDDD cal_n_n sky130_fd_sc_hd__clkinv_2
Xcal_n_t cal_n_n VSS VSS VDDD VDDD cal_n_s sky130_fd_sc_hd__clkinv_2
Xcal_n_c cal_n VSS VSS VDDD VDDD cal_n_sb sky130_fd_sc_hd__clkinv_1

Xup_n up VSS VSS VDDD VDDD up_n sky130_fd_sc_hd__clkinv_2
Xup_t up_n VSS VSS VDDD VDDD up_s sky130_fd_sc_hd__clkinv_2
Xup_c up VSS VSS VDDD VDDD up_sb sky130_fd_sc_hd__clkinv_1

Xdn_n dn VSS VSS VDDD VDDD dn_n sky130_fd_sc_hd__clkinv_2
Xdn_t dn_n VSS VSS VDDD VDDD dn_s sky130_fd_sc_hd__clkinv_2
Xdn_c dn VSS VSS VDDD VDDD dn_sb sky130_fd_sc_hd__clkinv_1

Xen_n en VSS VSS VDDD VDDD en_n sky130_fd_sc_hd__clkinv_2
Xen_t en_n VSS VSS VDDD VDDD en_s sky130_fd_sc_hd__clkinv_2
Xen_c en VSS VSS VDDD VDDD en_sb sky130_fd_sc_hd__clkinv_1

* COMPARATOR CLOCK AND RESULT
Xclkc clkc VSS VSS VDDD VDDD clkc_s sky130_fd_sc_hd__buf_2 ; the StrongARM tail and four reset gates
Xcomp q VSS VSS VDDD VDDD comp sky130_fd_sc_hd__buf_1 ; one flip-flop input of the sequencer

* ESTIMATED WIRE LOADS
Cw_samp samp_s VSS 4f
Cw_samp_b samp_sb VSS 4f
Cw_ref ref_s VSS 6f
Cw_ref_b ref_sb VSS 6f
Cw_cal_p cal_p_s VSS 6f
Cw_cal_p_b cal_p_sb VSS 6f
Cw_xfer xfer_s VSS 6f
Cw_xfer_b xfer_sb VSS 6f
Cw_cal_n cal_n_s VSS 6f
Cw_cal_n_b cal_n_sb VSS 6f
Cw_up up_s VSS 6f
Cw_up_b up_sb VSS 6f
Cw_dn dn_s VSS 6f
Cw_dn_b dn_sb VSS 6f
Cw_en en_s VSS 20f ; en and en_b run the width of the core to both mirrors
Cw_en_b en_sb VSS 20f
Cw_clkc clkc_s VSS 4f
Cw_comp comp VSS 4f
.ends voudac_drivers
