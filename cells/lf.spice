.subckt lf vdd vss vctrl hold holdb preset presetb

* proportional resistor
xr_lf vctrl lfr vss sky130_fd_pr__res_high_po w=1 l=96.3 $ w=1 as the VCO's R_vi, so k*R_lf/R_vi is a ratio of like resistors; ~31.5 kohm at tt (325 ohm/sq body plus one head); with ~50 fF on vctrl, a 1.6 ns pole in the proportional path

* hold transmission gate
xm_holdn lfr hold ctop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~0.4 kohm at vctrl 0.8 V (under 1 % of R_lf); off leakage ~40 pA at ff_hot
xm_holdp lfr holdb ctop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the upper vctrl range at 1.62 V; L=0.5 because an L=0.15 PMOS leaks 0.4 nA/um at ff_hot, L=0.5 only 2.4 pA/um

* integrating capacitor
xc_lf ctop vss sky130_fd_pr__cap_mim_m3_1 w=105 l=105 $ 105 x 105 um at 2 fF/um2 = 22.05 pF (19.6 pF at cap low); top plate c0 on ctop, bottom plate (m3) on vss so its parasitic loads the ground side

* preset switch
* In power-down vmid floats near vdd because the divider's upper switch leaks most. The NMOS then
* sits at Vgs = -ctop, deeply off, and the PMOS at Vgs = 0.
xm_presn ctop preset vmid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ does the work, as vmid is low in the range: ~0.1 kohm at vmid 0.8 V (0.2 kohm at ss_cold, 1.62 V), gate at vdd; ~0.9 kohm with the divider at tt
xm_presp ctop presetb vmid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ helps at 1.98 V; L=0.5 keeps it to ~25 pA at Vgs=0 in power-down, ff_hot

* switched divider
* The ratio is 0.441 (vmid = 0.794 V at 1.8 V, tt), with 3.1 kohm in all and 0.77 kohm Thevenin.
xm_divp div_top presetb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ upper switch, ~40 ohm at Vsg=vdd (2.5 % of its leg); short L because its off leakage reaches only vdd-vmid (sleep current), never C_lf
xr_divhi div_top vmid vss sky130_fd_pr__res_high_po w=5 l=25.2 $ upper leg, ~1.7 kohm: w=5 for 120 uA/um at 0.6 mA; TC +514 ppm/K (body)
* The lower leg puts res_high_po in series with the diffusion to dilute its bowed TC and split the
* bow between the ends. This keeps vmid/R_vi within -0.9 % at -40 and 85 C against 27 C at each
* process (the diffusion alone gave -1.5 % at -40 C).
xr_divlo vmid div_mid vss sky130_fd_pr__res_generic_nd w=5 l=49 $ lower leg: TC +1422 ppm/K, bowed
xr_divlo2 div_mid div_bot vss sky130_fd_pr__res_high_po w=5 l=2 $ lower leg, in series with xr_divlo
xm_divn div_bot preset vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lower switch, ~30 ohm at Vgs=vdd (2.3 % of its leg)

* estimated wire loads
cw_vctrl vctrl vss 15f $ 80 um of met1 from the CP through the LF to the VCO's OTA gate
cw_ctop ctop vss 10f $ 50 um of met2 across the 105 um capacitor to the switches
cw_vmid vmid vss 5f $ 25 um of met1 from the divider to the preset switch

.ends lf
