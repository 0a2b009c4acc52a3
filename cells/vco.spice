.subckt vco vdd vss vctrl bin0 bin1 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ vco_on vco_onb clamp clampb iota icp_ref icp_up clk clkb
+ params: stb_v=0 stb_i=0

* ota
xpiota iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ diode for the 10 uA sunk from iota; four 2 um fingers match the tail finger
xptail tail iota vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ tail 10 uA (1:1 with iota), four times the first cut: pgate carries 2.6 times the gate area for the dac and pump matching, and the UGF must stay near 25 MHz
xpinfb outa fb tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ lvt pair at 5 uA a side, W=4: a low Vsg leaves the tail headroom at high vctrl and 1.62 V; small drains keep the mirror poles high; bulk at source for headroom
xpinref outb vctrl tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ matched to pinfb; W*L = 2 um2: offset moves I_vi, the trim absorbs it
xnloada outa outa vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.244 as=0.365 pd=1.16 ps=2.58  $ diode load 5 uA, four fingers so the output mirror can be 3/4
xnouta pgate outa vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 nf=3 ad=0.244 as=0.244 pd=1.58 ps=1.58  $ 3:4 mirror: Gm = 0.75 gm of the pair, low enough for 60 deg of phase margin; sinks 3.75 uA from the pass gate
xnloadb outb outb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=4 ad=0.244 as=0.365 pd=1.16 ps=2.58  $ diode load matched to nloada
xnoutb pmir outb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 nf=3 ad=0.244 as=0.244 pd=1.58 ps=1.58  $ 3:4 mirror into the PMOS mirror diode
xpmir pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16  $ PMOS mirror diode 3.75 uA; small so its pole (half the signal) stays high
xpout pgate pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16  $ sources 3.75 uA into the pass gate: the OTA's only high-impedance node

* v-to-i pass device, R_vi, stability probe
xpvi pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=67 l=2 nf=134 ad=9.715 as=9.86 pd=38.86 ps=40.44  $ pass device, 134 fingers of 0.5/2 (I_vi/134 a finger), the unit of every array on pgate; L=2 for the dac's matching
xpcas fbr iota pdrain pdrain sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16  $ cascode, gate on the quiet iota node: hides the pass drain (about 140 fF with its Cgd) from R_vi, its pole well above the UGF; holds the pass Vsd near 0.45 V
xrvi fbr vss vss sky130_fd_pr__res_high_po w=0.5 l=67  $ R_vi 45.4 kOhm: I_vi = vctrl/R_vi, 17.6 uA at 0.80 V; w=0.5 halves its capacitance on the feedback node
vstb fb fbr dc 0 ac {stb_v}  $ Tian probe, voltage half (0 V in operation)
istb vss fb dc 0 ac {stb_i}  $ Tian probe, current half (0 A in operation)

* pump units
xpicpt icp_ref_m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62  $ 27 legs of two stacked fingers carry 13.5 fingers' current, I_vi/10; stacking quadruples the area for 1.1 % sigma
xpicpb icp_ref pgate icp_ref_m vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62  $ lower half of the icp_ref stack
xpupt icp_up_m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62  $ up source, the same stack as icp_ref beside it
xpupb icp_up pgate icp_up_m vdd sky130_fd_pr__pfet_01v8 w=13.5 l=2 nf=27 ad=2.03 as=2.03 pd=8.62 ps=8.62  $ lower half of the up stack

* trim dac
xpdacbase dacbase pgate vdd vdd sky130_fd_pr__pfet_01v8 w=26.5 l=2 nf=53 ad=3.915 as=3.915 pd=16.16 ps=16.16  $ base of 53 fingers: code 0 at 53/84 of the mid-code current
xpbin0 bin0_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lsb, one finger: 1/84 of the mid-code current
xpbin1 bin1_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16  $ two fingers
xpseg1 seg1_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg2 seg2_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg3 seg3_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg4 seg4_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg5 seg5_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg6 seg6_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg7 seg7_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg8 seg8_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg9 seg9_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg10 seg10_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg11 seg11_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg12 seg12_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg13 seg13_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg14 seg14_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xpseg15 seg15_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ segment of four fingers, one device a segment
xnswbase dacbase vco_on osc_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ lvt and wide: under 50 mV at 7 uA with its source at osc_n, vdd 1.62 V
xnswbin0 bin0_d bin0 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt: full on at 1.62 V with its source at osc_n
xnswbin1 bin1_d bin1 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch
xnswseg1 seg1_d seg1 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg2 seg2_d seg2 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg3 seg3_d seg3 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg4 seg4_d seg4 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg5 seg5_d seg5 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg6 seg6_d seg6 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg7 seg7_d seg7 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg8 seg8_d seg8 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg9 seg9_d seg9 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg10 seg10_d seg10 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg11 seg11_d seg11 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg12 seg12_d seg12 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg13 seg13_d seg13 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg14 seg14_d seg14 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most
xnswseg15 seg15_d seg15 osc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the lsb switch; 0.75 uA at most

* power-down switches
xpoffiota iota vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: iota to vdd, tail cut
xpoffpg pgate vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: pass gate to vdd, V-to-I, DAC and icp_ref cut
xpoffpm pmir vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: OTA mirror gate to vdd
xnoffna outa vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: OTA load gate to vss
xnoffnb outb vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: OTA load gate to vss
xnoffosc osc_n vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: NMOS starve gate to vss
xpoffosc osc_p vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: PMOS starve gate to vdd

* ring bias
xnref osc_n osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ ring NMOS reference diode, I_osc 7.1 to 15.4 uA over the trim code at vctrl 0.80 V; Vov about 0.2 V
xnpref osc_p osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ copies I_osc into the PMOS reference
xpref osc_p osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ ring PMOS reference diode, lvt: Vsg about 0.65 V leaves headroom at 1.62 V

* five-stage current-starved ring
xps0 sp0 osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ lvt PMOS starve, 1:1 copy of pref: saturated up to vdd-0.3 V at 1.62 V
xpi0 ring0 ring4 sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xni0 ring0 ring4 sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xns0 sn0 osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ NMOS starve of stage 0, 1:1 copy of nref
xps1 sp1 osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ lvt PMOS starve, 1:1 copy of pref: saturated up to vdd-0.3 V at 1.62 V
xpi1 ring1 ring0 sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xni1 ring1 ring0 sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xns1 sn1 osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ NMOS starve of stage 1, 1:1 copy of nref
xps2 sp2 osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ lvt PMOS starve, 1:1 copy of pref: saturated up to vdd-0.3 V at 1.62 V
xpi2 ring2 ring1 sp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xni2 ring2 ring1 sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xns2 sn2 osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ NMOS starve of stage 2, 1:1 copy of nref
xps3 sp3 osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ lvt PMOS starve, 1:1 copy of pref: saturated up to vdd-0.3 V at 1.62 V
xpi3 ring3 ring2 sp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xni3 ring3 ring2 sn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xns3 sn3 osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ NMOS starve of stage 3, 1:1 copy of nref
xps4 sp4 osc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ lvt PMOS starve, 1:1 copy of pref: saturated up to vdd-0.3 V at 1.62 V
xpi4 ring4 ring3 sp4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xni4 ring4 ring3 sn4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS switch: L=0.15 for least gate load on the ring, W for 15 uA at half swing
xns4 sn4 osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ NMOS starve of stage 4, 1:1 copy of nref
xcr0 ring0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.45  $ 5.8 fF MIM: most of the node's charge, so f follows I_osc/C
xcr1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.45  $ 5.8 fF MIM: most of the node's charge, so f follows I_osc/C
xcr2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.45  $ 5.8 fF MIM: most of the node's charge, so f follows I_osc/C
xcr3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.45  $ 5.8 fF MIM: most of the node's charge, so f follows I_osc/C
xcr4 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.45  $ 5.8 fF MIM: most of the node's charge, so f follows I_osc/C

* clamps
xnclamp0 ring0 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp ring0 to vss: its stage fights it, so it restarts with a full rising edge
xpclamp1 ring1 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp ring1 to vdd, overpowers 15 uA of starve current
xnclamp2 ring2 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp ring2 (the buffer input) to vss
xpclamp3 ring3 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp ring3 to vdd
xnclamp4 ring4 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp ring4 to vss

* clock buffers
xnbuf1 buf1 ring2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ first buffer: minimum size, least load and crowbar on the slow ring edge
xpbuf1 buf1 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4.8x the NMOS: trip point set for 50 % duty on the ring's edges (simulated at tt)
xnbuf2 buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ second buffer, restores the edge
xpbuf2 buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.4x the NMOS for equal edges
xntgn buf1d vdd buf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ always-on pass gate: matches the delay of buf2 on the clkb side
xptgn buf1d vss buf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ always-on pass gate, PMOS half
xnkeepa buf1d buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak cross-coupled pair aligns buf2 and buf1d
xpkeepa buf1d buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak cross-coupled pair
xnkeepb buf2 buf1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak cross-coupled pair
xpkeepb buf2 buf1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak cross-coupled pair
xnclk clk buf2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ clk driver: 40 fF load in about 100 ps
xpclk clk buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=0.58 ps=3.56  $ 2.4x the NMOS for equal edges
xnclkb clkb buf1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ clkb driver, matched to the clk driver
xpclkb clkb buf1d vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=0.58 ps=3.56  $ matched to pclk

* estimated wire loads
cw_pgate pgate vss 20f  $ 100 um of met1 across the pass device, dac and pump units
cw_fb fb vss 2f  $ 10 um of met1, R_vi to the OTA input
cw_oscn osc_n vss 6f  $ 30 um of met1 along the ring
cw_oscp osc_p vss 6f  $ 30 um of met1 along the ring
cw_ring0 ring0 vss 1f  $ 5 um of met1 between stages
cw_ring1 ring1 vss 1f  $ 5 um of met1
cw_ring2 ring2 vss 1f  $ 5 um of met1
cw_ring3 ring3 vss 1f  $ 5 um of met1
cw_ring4 ring4 vss 1f  $ 5 um of met1
cw_icp icp_ref vss 10f  $ 50 um of met1 to the charge pump
cw_icpup icp_up vss 10f  $ 50 um of met1 to the charge pump
cw_clk clk vss 4f  $ 20 um of met1 to the macro's clock net
cw_clkb clkb vss 4f  $ 20 um of met1
.ends vco
