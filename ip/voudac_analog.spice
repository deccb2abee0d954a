.include voudac_core.spice
.include strongarm.spice
.include srlatch.spice
.include vcm_cap.spice
.include voudac_drivers.spice

.subckt voudac_analog VDDA VDDD VSS IREF VIN VCM samp ref cal_p xfer cal_n up dn clkc comp en
Xdrv VDDD VSS samp ref cal_p xfer cal_n up dn clkc q samp_s samp_sb ref_s ref_sb
+ cal_p_s cal_p_sb xfer_s xfer_sb cal_n_s cal_n_sb up_s up_sb dn_s dn_sb clkc_s comp en en_s en_sb voudac_drivers
Xcore VDDA VSS IREF VIN cap samp_s samp_sb ref_s ref_sb cal_p_s cal_p_sb xfer_s xfer_sb
+ cal_n_s cal_n_sb up_s up_sb dn_s dn_sb en_s en_sb voudac_core
Xcmp VDDA VSS cap VCM clkc_s outp outn strongarm
Xlat VDDA VSS outp outn q qb srlatch
Xcvcm VCM VSS vcm_cap

* ESTIMATED WIRE LOADS
Cw_cap cap VSS 10f
Cw_vcm VCM VSS 8f
.ends voudac_analog
