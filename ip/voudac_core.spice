.include rdcm_p.spice
.include rdcm_n.spice
.include samp_tg.spice
.include dac_cap.spice

.subckt voudac_core VDDA VSS IREF VIN CAP samp samp_b ref ref_b cal_p cal_p_b xfer xfer_b
+ cal_n cal_n_b up up_b dn dn_b en en_b
xp VDDA VSS IREF xnode CAP ref ref_b cal_p cal_p_b xfer xfer_b up up_b en en_b rdcm_p
xn VDDA VSS xnode CAP xfer xfer_b cal_n cal_n_b dn dn_b en en_b rdcm_n
xtg VDDA VSS VIN CAP samp samp_b samp_tg
xcdac CAP VSS dac_cap

.ends voudac_core
