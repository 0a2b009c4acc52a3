.subckt vitaclock vdd vss rxp rxn ibias en rst_n test trim0 trim1 trim2 trim3 trim4 trim5 dout rclk

xctrl vdd vss en rst_n test clk vco_on vco_onb rx_on rx_onb hold holdb preset presetb clamp clampb
+ trim0 trim1 trim2 trim3 trim4 trim5 bin0 bin1 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 ctrl
xbias vdd vss ibias vco_on vco_onb rx_on rx_onb iota irx bias
xrx   vdd vss rxp rxn rxop rxon irx rx_on rx_onb rx
xsd   vdd vss rxop rxon sclk_d d db sampler
xse   vdd vss rxop rxon sclk_e e eb sampler
xbb   vdd vss clk clkb rx_on d e sclk_d sclk_e up upb dn dnb dout rclk bbpd
xcp   vdd vss up upb dn dnb rx_on rx_onb vco_on vco_onb icp_ref icp_up vctrl cp_fol cp_fol cp
xlf   vdd vss vctrl hold holdb preset presetb lf
xvco  vdd vss vctrl bin0 bin1 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ vco_on vco_onb clamp clampb iota icp_ref icp_up clk clkb vi_fb vi_fb vco

* Estimated wire loads between blocks, until the macro is drawn.
cw_rxop  rxop  vss 10f $ 50 um of met1, receiver to both samplers
cw_rxon  rxon  vss 10f $ 50 um of met1
cw_d     d     vss 5f $ 25 um of met1, data sampler to the detector
cw_e     e     vss 5f $ 25 um of met1, edge sampler to the detector
cw_vctrl vctrl vss 10f $ 50 um of met1, charge pump to filter and VCO
cw_iota  iota  vss 5f $ 25 um of met1, bias to the OTA
cw_irx   irx   vss 5f $ 25 um of met1, bias to the receiver
cw_icp   icp_ref vss 5f $ 25 um of met1, VCO to the charge pump
cw_icpup icp_up vss 5f $ 25 um of met1, VCO to the charge pump
cw_vi_fb vi_fb vss 1f $ 5 um of met1, the V-to-I loop's two ports joined beside the VCO
cw_bin0 bin0 vss 5f $ 25 um of met1, ctrl to the VCO's DAC switches, as each line below
cw_bin1 bin1 vss 5f
cw_seg1 seg1 vss 5f
cw_seg2 seg2 vss 5f
cw_seg3 seg3 vss 5f
cw_seg4 seg4 vss 5f
cw_seg5 seg5 vss 5f
cw_seg6 seg6 vss 5f
cw_seg7 seg7 vss 5f
cw_seg8 seg8 vss 5f
cw_seg9 seg9 vss 5f
cw_seg10 seg10 vss 5f
cw_seg11 seg11 vss 5f
cw_seg12 seg12 vss 5f
cw_seg13 seg13 vss 5f
cw_seg14 seg14 vss 5f
cw_seg15 seg15 vss 5f
cw_dout  dout  vss 10f $ 50 um of met1 to the macro's pin
cw_rclk  rclk  vss 10f $ 50 um of met1 to the macro's pin
.ends vitaclock
