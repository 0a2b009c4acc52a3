.subckt lf vdd vss vctrl hold holdb preset presetb

* proportional resistor
* R_lf: w=1 um, the width of the VCO's R_vi, so k*R_lf/R_vi is a ratio of like resistors;
* l=96.3 um gives about 31.5 kOhm at tt (325 ohm/sq body plus one head); with vctrl's capacitance
* (about 50 fF) it sets a 1.6 ns pole in the proportional path
xr_lf vctrl lfr vss sky130_fd_pr__res_high_po w=1 l=96.3

* hold switch (transmission gate lfr-ctop)
* NMOS W=2 L=0.15: about 0.4 kOhm at vctrl 0.8 V (under 1 % of R_lf); off leakage about 40 pA at ff_hot
xm_holdn lfr hold ctop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS W=8 L=0.5: carries the upper vctrl range at 1.62 V; L=0.5 because L=0.15 PMOS leaks
* 0.4 nA/um at ff_hot, L=0.5 only 2.4 pA/um
xm_holdp lfr holdb ctop vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrating capacitor
* C_lf: 105 x 105 um at 2 fF/um2 = 22.05 pF (19.6 pF at cap low); top plate c0 on ctop, the
* bottom plate (m3) on vss so its parasitic loads the ground side
xc_lf ctop vss sky130_fd_pr__cap_mim_m3_1 w=105 l=105

* preset switch
* NMOS W=40 L=0.15: about 0.1 kOhm at vmid 0.8 V (0.2 kOhm at ss_cold, 1.62 V), gate at vdd; it
* does the work (vmid is low in the range): path with the divider about 0.9 kOhm at tt. In power-down vmid floats near vdd (the divider's upper switch leaks most), so the
* NMOS sits at Vgs = -ctop: deeply off
xm_presn ctop preset vmid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* PMOS W=10 L=0.5: helps at 1.98 V; in power-down it sits at Vgs=0, so L=0.5 keeps it to about
* 25 pA at ff_hot
xm_presp ctop presetb vmid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switched divider
* x = R_lower/(R_upper+R_lower) = 0.441 -> vmid = 0.794 V at 1.8 V, tt. R_upper+R_lower = 3.1 kOhm:
* Thevenin 0.77 kOhm.
* upper switch: PMOS W=40 L=0.15, about 40 ohm at Vsg=vdd (2.5 % of its leg); short L because its
* off leakage only reaches vdd-vmid (sleep current), never C_lf
xm_divp div_top presetb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* upper leg: res_high_po w=5 (120 uA/um at 0.6 mA), l=25.2 -> 1.7 kOhm, TC +514 ppm/K (body)
xr_divhi div_top vmid vss sky130_fd_pr__res_high_po w=5 l=25.2
* lower leg: res_generic_nd w=5 l=49 (TC +1422 ppm/K, bowed) in series with res_high_po w=5 l=2,
* which dilutes the leg's TC so the bow splits between the ends: vmid/R_vi within -0.9 % at -40
* and 85 C against 27 C at each process (the diffusion alone gave -1.5 % at -40 C)
xr_divlo vmid div_mid vss sky130_fd_pr__res_generic_nd w=5 l=49
xr_divlo2 div_mid div_bot vss sky130_fd_pr__res_high_po w=5 l=2
* lower switch: NMOS W=20 L=0.15, about 30 ohm at Vgs=vdd (2.3 % of its leg)
xm_divn div_bot preset vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads (until drawn)
* vctrl runs from the CP through the LF to the VCO's OTA gate: about 80 um of met1
cw_vctrl vctrl vss 15f
* ctop spans the 105 um capacitor to the switches: about 50 um of met2
cw_ctop ctop vss 10f
* vmid runs from the divider to the preset switch: about 25 um of met1
cw_vmid vmid vss 5f

.ends lf
