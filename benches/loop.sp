Loop gain of every feedback loop of the two mirrors, schematic with the drawn core's wiring

.include $ROOT/ip/rdcm_p.spice
.include $ROOT/ip/rdcm_n.spice
.include $ROOT/ip/dac_cap.spice

* SUPPLIES AND LOADS
Vdda vdda 0 {vdd}
Biref iref 0 I = 0.64u*tanh(max(v(iref),0)/0.1)
Riref iref 0 100Meg
Ciref iref 0 0.5p
Vout out_src 0 0.85
Rout out_src out 1k
Xcdac out 0 dac_cap

* SWITCH-LEVEL CONTROLS, SET PER PHASE
Vref ref 0 0
Vrefb ref_b 0 {vdd}
Vcal_p cal_p 0 0
Vcal_pb cal_p_b 0 {vdd}
Vxfer xfer 0 0
Vxferb xfer_b 0 {vdd}
Vcal_n cal_n 0 0
Vcal_nb cal_n_b 0 {vdd}
Vup up 0 0
Vupb up_b 0 {vdd}
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0

Xp vdda 0 iref xnode out ref ref_b cal_p cal_p_b xfer xfer_b up up_b en en_b rdcm_p
Xn vdda 0 xnode out xfer xfer_b cal_n cal_n_b dn dn_b en en_b rdcm_n

* WIRING OF THE DRAWN CORE
* The mirrors are simulated from their schematics, since the loops are broken at nodes inside
* them. Each node of the loops gets the wiring capacitance that the extracted core gives it
* (signoff extract signoff/core.toml voudac_core), all of it to ground.
Cwpmd xp.md 0 17.8f
Cwpvg xp.vg 0 24.2f
Cwpmg xp.mg 0 28.5f
Cwnmd xn.md 0 13f
Cwnvg xn.vg 0 26.4f
Cwnmg xn.mg 0 45.9f
Cwxnode xnode 0 18.6f
Cwiref iref 0 10.7f

* HELD GATES AND HIGH-IMPEDANCE NODES
* A memory gate in hold is set through 1 GOhm to the voltage its calibration gave, and IREF
* and XNODE through 10 MOhm to theirs, so that their DC level does not hang on a few pA.
Vmgp mgp_set 0 1
Rmgp mgp_set xp.mg 1e15
Vmgn mgn_set 0 0.7
Rmgn mgn_set xn.mg 1e15
Virefs iref_set 0 1
Rirefs iref_set iref 1e15
Vxnodes xnode_set 0 0.7
Rxnodes xnode_set xnode 1e15

* REGULATION LOOPS
* Measured by Blackman's formula: a test current into the memory drain, once as is and once
* with the loop killed by an AC short (1 uF) on the amplifier output, gives T = Z_killed/Z - 1.
* In a calibration phase the memory gate is also AC-shorted, so the diode loop is held off.
Iinjp 0 xp.md dc 0 ac 0
Iinjn 0 xn.md dc 0 ac 0
Ckvgp xp.vg 0 1e-30
Ckvgn xn.vg 0 1e-30
Ckmgp xp.mg 0 1e-30
Ckmgn xn.mg 0 1e-30

* DIODE LOOPS
* Broken at the hold switch, which is left open: a large L closes the loop for DC and a large C
* drives the memory gate. The pin is loaded by a bench capacitor of the hold capacitance
* (0.3 pF, MIM and gates), which the open switch no longer shows it.
Vinj inj 0 dc 0 ac 1
Rlp iref lp 1e15
Llp lp xp.mg 1e6
Cinjp inj xp.mg 1e-30
Rhp iref chp 1e15
Chp chp vdda 0.3p
Rln xnode ln 1e15
Lln ln xn.mg 1e6
Cinjn inj xn.mg 1e-30
Rhn xnode chn 1e15
Chn chn 0 0.3p

.csparam vddc={vdd}
.control
set num_threads=1
* vectors made before an analysis vanish with its plot, so constants go to the const plot
* and counters are kept as shell variables
setplot const
let vh = vddc
compose c_ref   values 1 1 0 0 0  0 0 0 0  1 0
compose c_cal_p values 1 0 0 0 0  0 0 0 0  0 0
compose c_xfer  values 0 0 1 0 0  1 1 0 0  0 1
compose c_cal_n values 0 0 0 0 0  1 0 0 0  0 0
compose c_up    values 0 0 0 1 0  0 0 0 0  0 0
compose c_dn    values 0 0 0 0 0  0 0 1 0  0 0

* CALIBRATIONS
* P copies IREF, then N copies P through XNODE; each held gate keeps the voltage found
alter vref dc=$&vh
alter vrefb dc=0
alter vcal_p dc=$&vh
alter vcal_pb dc=0
op
set mgp_cal = "$&v(xp.mg)"
* diode path in CAL_P, V_SD less V_DSAT of the memory (from its source, past XPM) and of the
* IREF cascode
let sat_m = (v(xp.ms) - v(xp.md) - @m.xp.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let sat_c = (v(xp.md) - v(iref) - @m.xp.xci.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let sat_diode = sat_m
if sat_c < sat_m
  let sat_diode = sat_c
end
echo "iref_sat_mv = $&sat_diode"
set iref_cal = "$&v(iref)"
alter vmgp dc=$mgp_cal
alter rmgp 1e9
alter virefs dc=$iref_cal
alter rirefs 1e7
alter vref dc=0
alter vrefb dc=$&vh
alter vcal_p dc=0
alter vcal_pb dc=$&vh
alter vxfer dc=$&vh
alter vxferb dc=0
alter vcal_n dc=$&vh
alter vcal_nb dc=0
op
set mgn_cal = "$&v(xn.mg)"
set xnode_cal = "$&v(xnode)"
let sat_p = (v(xp.ms) - v(xp.md) - @m.xp.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let sat_n = (v(xn.md) - @m.xn.xmm.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
echo "mem_sat_p_mv = $&sat_p"
echo "mem_sat_n_mv = $&sat_n"
alter vmgn dc=$mgn_cal
alter rmgn 1e9
alter vxnodes dc=$xnode_cal
alter rxnodes 1e7
echo "vmg_p = $mgp_cal"
echo "vmg_n = $mgn_cal"
echo "viref_cal = $iref_cal"
echo "vxnode_cal = $xnode_cal"

* PHASES
* columns of c_*: P in CAL_P, ref held, xfer, up, dump; N in CAL_N, xfer held, dn, dump;
* then the P diode loop in CAL_P and the N diode loop in CAL_N
set pm_all = 180
set idx = 0
foreach loopname p_cal p_ref p_xfer p_up p_dump n_cal n_xfer n_dn n_dump diode_p diode_n
  foreach ctl ref cal_p xfer cal_n up dn
    let von = c_{$ctl}[$idx]*vh
    let voff = vh - von
    alter v{$ctl} dc=$&von
    alter v{$ctl}b dc=$&voff
  end
  set probe = xp.md
  if $idx > 4
    set probe = xn.md
  end

  if $idx < 5
    alter iinjp ac=1
    alter ckvgp c=1u
  end
  if $idx > 4 and $idx < 9
    alter iinjn ac=1
    alter ckvgn c=1u
  end
  if $idx = 0
    alter ckmgp c=1u
  end
  if $idx = 5
    alter ckmgn c=1u
  end
  if $idx = 9
    alter rmgp 1e15
    alter rirefs 1e15
    alter rlp 1e-3
    alter rhp 1e-3
    alter cinjp c=1u
  end
  if $idx = 10
    alter rmgn 1e15
    alter rxnodes 1e15
    alter rln 1e-3
    alter rhn 1e-3
    alter cinjn c=1u
  end
  if $idx < 9
    ac dec 40 1k 10g
    let vprobe = v($probe)
    set killplot = $curplot
    alter ckvgp c=1e-30
    alter ckvgn c=1e-30
    ac dec 40 1k 10g
    let vprobe = v($probe)
    let tloop = {$killplot}.vprobe/vprobe - 1
  else
    ac dec 40 1k 10g
    if $idx = 9
      let tloop = -v(iref)/v(xp.mg)
    else
      let tloop = -v(xnode)/v(xn.mg)
    end
  end
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf when tdb=0 fall=1
  meas ac phase find tph at=$&ugf
  let pm = 180 + phase
  if pm < $pm_all
    set pm_all = "$&pm"
  end
  echo "pm_$loopname = $&pm"
  echo "ugf_$loopname = $&ugf"

  * back to rest
  alter iinjp ac=0
  alter iinjn ac=0
  alter rlp 1e15
  alter rhp 1e15
  alter cinjp c=1e-30
  alter rln 1e15
  alter rhn 1e15
  alter cinjn c=1e-30
  alter ckmgp c=1e-30
  alter ckmgn c=1e-30
  alter rmgp 1e9
  alter rmgn 1e9
  alter rirefs 1e7
  alter rxnodes 1e7
  let next = $idx + 1
  set idx = "$&next"
end
echo "pm_deg = $pm_all"
.endc
.end
