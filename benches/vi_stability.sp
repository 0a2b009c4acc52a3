vitaclock vco stability: loop gain of the VCO's V-to-I amplifier (OTA + PMOS pass + R_vi), Tian's method
* The V-to-I loop leaves the vco cell through two ports, rvi_top (R_vi's top) and ota_fb (the OTA's
* feedback input), which the top joins by a net. Here the Tian probe joins them: vstb in series from
* rvi_top to ota_fb, istb into ota_fb. One .ac with the voltage half at 1 V, one with the current half
* at 1 A, at each end of the vctrl range (0.55 V and 1.10 V).
* Bias as in use: 10 uA sunk from iota (the bench's stand-in for the bias block, whose input is a bias
* current), vco_on high, trim code 31 (the mid code), icp_ref and icp_up into NMOS diodes drawn as the
* pump's down reference, clk/clkb loaded by 40 fF. The ring is held clamped (clamp=1), its defined
* power-up state: the V-to-I loop does not pass through the ring, and a clamped ring has a
* well-defined operating point.
* Prints pm_deg (worst phase margin of the four) and ugf_mhz (lowest unity-gain frequency).
* Corner, temperature, vdd and the models come from the sign-off tool.

* ibias_scale moves the bias current for the record of the bias spread (make stability_mismatch)
.param sv=0 si=0 vc=0.55 ibias_scale=1

vsup vdd vss {vdd}
vgnd vss 0 0
* vctrl through the loop filter as the macro's lf cell draws it (R_lf, C_lf, hold switch closed);
* its level comes from vc through 1 GH, a short at dc and open above 0.1 Hz (6 Gohm at 1 Hz)
vcsrc vc_src vss {vc}
lfeed vc_src vctrl 1g
xr_lf vctrl lfr vss sky130_fd_pr__res_high_po w=1 l=96.3
xm_holdn lfr dac_on ctop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_holdp lfr dac_off ctop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_lf ctop vss sky130_fd_pr__cap_mim_m3_1 w=105 l=105
cw_vctrl vctrl vss 25f
* trim code 31 as ctrl decodes it (bin0, bin1, seg1 to seg7 high), vco_on high, clamp high
vdac_on dac_on vss {vdd}
vdac_off dac_off vss 0
von vco_on vss {vdd}
vonb vco_onb vss 0
vcl clamp vss {vdd}
vclb clampb vss 0
iiota iota vss {10u*ibias_scale}
xcpdiode icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupdiode icp_up icp_up vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
cclk clk vss 40f
cclkb clkb vss 40f

* both pump units are in the cell, on the pass gate beside the dac
xvco vdd vss vctrl dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on
+ dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off
+ vco_on vco_onb clamp clampb iota icp_ref icp_up clk clkb rvi_top ota_fb vco

* tian probe between the loop ports
vstb ota_fb rvi_top dc 0 ac {sv}
istb vss ota_fb dc 0 ac {si}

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
  let vx_v = v(ota_fb)
  let ix_v = i(vstb)
  set p_v = $curplot
  alterparam sv=0
  alterparam si=1
  reset
  ac dec 40 0.1 10g
  let vx_i = v(ota_fb)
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
