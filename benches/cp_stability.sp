vitaclock cp stability: loop gain of the pump's dummy follower, Tian's method
* The follower's loop leaves the cell at fol_out (the dummy node) and fol_fb (the gate of xmn_ffb);
* the probe joins them here as the top's net does: vstb in series from fol_out to fol_fb, istb into
* fol_fb. One .ac with the voltage half at 1 V and one with the current half at 1 A, at each end of
* the vctrl range (0.55 V and 1.10 V).
* Loads as in use, in the state the switches hold most of the time (up and dn both low, so both
* currents are steered into the dummy node), rx_on and vco_on high. icp_ref and icp_up come from
* stand-ins of the VCO's pump units (two stacked PMOS, 27 legs) on a gate biased from a diode of the
* same shape that carries I_vi/10 for this vctrl (R_vi 45.4 kOhm).
* Prints pm_deg (worst phase margin) and ugf_mhz (lowest unity-gain frequency).

.param sv=0 si=0 vc=0.55

vsup vdd vss {vdd}
vgnd vss 0 0
* vctrl through the loop filter as the macro's lf cell draws it (R_lf, C_lf, hold switch closed);
* its level comes from vc through 1 GH, a short at dc and open above 0.1 Hz (6 Gohm at 1 Hz)
vcsrc vc_src vss {vc}
lfeed vc_src vctrl 1g
xr_lf vctrl lfr vss sky130_fd_pr__res_high_po w=1 l=96.3
xm_holdn lfr hi ctop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_holdp lfr lo ctop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_lf ctop vss sky130_fd_pr__cap_mim_m3_1 w=105 l=105
cw_vctrl vctrl vss 25f
vhi hi vss {vdd}
vlo lo vss 0

* pump units on a stand-in pass gate
ipg pgate vss {vc/45.4k/10}
xpgt pgate_t pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62
xpgb pgate pgate pgate_t vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62
xpicpt icp_ref_m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62
xpicpb icp_ref pgate icp_ref_m vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62
xpupt icp_up_m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62
xpupb icp_up pgate icp_up_m vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62
cw_icp icp_ref vss 15f
cw_icpup icp_up vss 15f

* pump: up=0 upb=1 dn=0 dnb=1, rx_on and vco_on high
xcp vdd vss lo hi lo hi hi lo hi lo icp_ref icp_up vctrl fol_out fol_fb cp

* tian probe
vstb fol_fb fol_out dc 0 ac {sv}
istb vss fol_fb dc 0 ac {si}

.control
set num_threads=1
let pm_worst = 1000
let ugf_low = 1e15
foreach vcv 0.55 1.10
  alterparam vc=$vcv
  alterparam sv=1
  alterparam si=0
  reset
  ac dec 40 0.1 10g
  let vx_v = v(fol_fb)
  let ix_v = i(vstb)
  set p_v = $curplot
  alterparam sv=0
  alterparam si=1
  reset
  ac dec 40 0.1 10g
  let vx_i = v(fol_fb)
  let ix_i = i(vstb)
  let vx_vv = {$p_v}.vx_v
  let ix_vv = {$p_v}.ix_v
  let dd = 2*(ix_vv*vx_i - vx_vv*ix_i) + vx_vv + ix_i
  let tloop = -1/(1 - 1/dd)
  let tmag = mag(tloop)
  let tph = cph(tloop)*180/pi
  let ph_dc = tph[0]
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph when tmag=1 fall=1
  let pm_here = 180 + phu - ph_dc
  while pm_here > 180
    let pm_here = pm_here - 360
  end
  while pm_here <= -180
    let pm_here = pm_here + 360
  end
  let gdc = tmag[0]
  echo "vctrl = $vcv V: dc loop gain $&gdc, unity gain at $&fu Hz, phase margin $&pm_here deg"
  if pm_here < pm_worst
    let pm_worst = pm_here
  end
  if fu < ugf_low
    let ugf_low = fu
  end
end
let ugf_mhz = ugf_low/1e6
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
