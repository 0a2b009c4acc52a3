vitaclock stability: every feedback amplifier's loop in the macro, Tian's method
* Two loops leave their cells through two ports each, which the top joins by a net: the V-to-I's
* (rvi_top to ota_fb of the vco) and the pump follower's (fol_out to fol_fb of cp). Here a Tian probe
* joins each pair, the VCO's pump units feed the pump as in the macro, and each loop is measured in
* turn with the other closed (its probe at zero): one .ac with the voltage half at 1 V, one with the
* current half at 1 A, at each end of the vctrl range (0.55 V and 1.10 V).
* Bias as in use: 10 uA sunk from iota, vco_on and rx_on high, trim code 31 (the mid code), up and dn
* low (both pump currents steered into the dummy node), clk/clkb loaded by 40 fF, the ring clamped
* (its defined state; neither loop passes through the ring).
* Prints pm_deg (worst phase margin of the eight), pm_vi_deg and pm_fol_deg (each loop's worst),
* and ugf_mhz (the V-to-I's lowest unity-gain frequency).

.param vv=0 vii=0 fv=0 fi=0 vc=0.55

vsup vdd vss {vdd}
vgnd vss 0 0
* vctrl through the loop filter as in the macro (hold closed, no preset); its level comes from vc
* through 1 GH, a short at dc and open above 0.1 Hz (6 Gohm at 1 Hz)
vcsrc vc_src vss {vc}
lfeed vc_src vctrl 1g
xlf vdd vss vctrl hi lo lo hi lf
vhi hi vss {vdd}
vlo lo vss 0
iiota iota vss 10u
cclk clk vss 40f
cclkb clkb vss 40f

* trim code 31 as ctrl decodes it (bin0, bin1, seg1 to seg7 high), clamp high
xvco vdd vss vctrl hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo
+ hi lo hi lo iota icp_ref icp_up clk clkb rvi_top ota_fb vco
xcp vdd vss lo hi lo hi hi lo hi lo icp_ref icp_up vctrl fol_out fol_fb cp

* tian probes
vstb_vi ota_fb rvi_top dc 0 ac {vv}
istb_vi vss ota_fb dc 0 ac {vii}
vstb_fol fol_fb fol_out dc 0 ac {fv}
istb_fol vss fol_fb dc 0 ac {fi}

.control
set num_threads=1
let pm_vi = 1000
let pm_fol = 1000
let ugf_low = 1e15
foreach k 1 2
  foreach vcv 0.55 1.10
    alterparam vc=$vcv
    alterparam vv=0
    alterparam vii=0
    alterparam fv=0
    alterparam fi=0
    if $k = 1
      alterparam vv=1
    else
      alterparam fv=1
    end
    reset
    ac dec 40 0.1 10g
    if $k = 1
      let vx_v = v(ota_fb)
      let ix_v = i(vstb_vi)
    else
      let vx_v = v(fol_fb)
      let ix_v = i(vstb_fol)
    end
    set p_v = $curplot
    alterparam vv=0
    alterparam fv=0
    if $k = 1
      alterparam vii=1
    else
      alterparam fi=1
    end
    reset
    ac dec 40 0.1 10g
    if $k = 1
      let vx_i = v(ota_fb)
      let ix_i = i(vstb_vi)
    else
      let vx_i = v(fol_fb)
      let ix_i = i(vstb_fol)
    end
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
    set loop = fol
    if $k = 1
      set loop = vi
    end
    echo "$loop loop, vctrl = $vcv V: dc loop gain $&gdc, unity gain at $&fu Hz, phase margin $&pm_here deg"
    if $k = 1
      if pm_here < pm_vi
        let pm_vi = pm_here
      end
      if fu < ugf_low
        let ugf_low = fu
      end
    else
      if pm_here < pm_fol
        let pm_fol = pm_here
      end
    end
  end
end
let pm_worst = pm_vi
if pm_fol < pm_worst
  let pm_worst = pm_fol
end
let ugf_mhz = ugf_low/1e6
echo "pm_deg = $&pm_worst"
echo "pm_vi_deg = $&pm_vi"
echo "pm_fol_deg = $&pm_fol"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
