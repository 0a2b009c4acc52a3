.subckt vco vdd vss vctrl bin0 bin1 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ vco_on vco_onb clamp clampb iota icp_ref icp_up clk clkb rvi_top ota_fb

* ota
xpiota iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ diode for the 10 uA sunk from iota, reference of the fold sources and xpnb
xpnb nb iota vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ 1:1 copy of iota, 10 uA into the NMOS bias diode; the full 10 uA charges nb in a few ns at enable
xnnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ NMOS bias diode; L=0.5 keeps the gate load on nb small for the start
xntail tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=6 ad=1.16 as=1.5467 pd=1.74 ps=4.9867  $ tail 40 uA (4:1), 20 uA a side: leaves the folded branch about 6 uA, whose mirror node's impedance weights the zero network
xninfb fa ota_fb tail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16  $ native pair: Vgs 0.1-0.26 V leaves the tail 0.3 V at vctrl 0.55 V and needs no headroom above vctrl 1.10 V at 1.62 V; 5 fF on the feedback node
xninref fb2 vctrl tail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16  $ matched to xninfb; offset moves I_vi, the trim absorbs it
xpsrca fa iota vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=4 ad=1.392 as=2.088 pd=1.16 ps=6.54  $ fold source 2.4:1 of iota in W/L, about 27 uA at tt: 4.5 to 7 uA left for the folded branch; L=0.5 keeps iota's load small for the start
xpsrcb fb2 iota vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=4 ad=1.392 as=2.088 pd=1.16 ps=6.54  $ matched to xpsrca
xpfca na gcas fa fa sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16  $ folded cascode, lvt: 1/gm near 20 kOhm on fa keeps the fold pole near 1 GHz
xpfcb pgate gcas fb2 fb2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16  $ output cascode into the pass gate, matched to xpfca
xnma na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16  $ output mirror diode, about 6 uA; small so its pole stays high
xnmb pgate na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16  $ 1:1 output mirror: sinks the folded branch's current from the pass gate
xrx na nx vss sky130_fd_pr__res_high_po w=0.5 l=12  $ about 8.5 kOhm: cancels the pass device's right-half-plane zero (gm/Cdg, 130 to 300 MHz) and the drawn pass drain's lag
xcx nx pdrain sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 290 fF: keeps dc off the pass drain; with xrx it sets the injection near the crossover (tuned in the stability deck with the drawn loads)

* pass-gate slew
xprep rp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=16 ad=1.16 as=1.305 pd=4.64 ps=6.22  $ 16 pass-device fingers as a replica: 1.4 uA at vctrl 0.55 V, so rp stays high in operation; 32 fingers cost 3 MHz of unity-gain frequency
xnsm rp nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 0.7 uA: rp falls while the pass device carries under half of its least I_vi
xpbsten bse vco_onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cuts the boost source in power-down, where rp and st are held at vss
xpbst st rp bse vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the boost mirror while rp is low, from the first ns after enable; L=0.5 settled I_vi 5 to 10 ns sooner than L=1
xnstd st st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode of the boost mirror
xnstpd st nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2.5 uA: pulls st down once xpbst turns off; the diode alone holds st for tens of ns
xnboost pgate st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4:1 sink on the pass gate through its dead swing; stronger boosts overshoot I_vi and settle later
xpbup pgate fa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pulls the pass gate up when fa collapses (I_vi far too high), against the output mirror while C_x discharges through it; off in operation

* cascode bias
xpcb gcas gcas cbs vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.8 nf=2 ad=0.609 as=1.218 pd=0.58 ps=5.36  $ lvt diode at 10 uA: leaves the pass cascode 0.19 V against its 0.15 V Vdsat at vctrl 1.10 V and ss_hot (1.68 um left it in triode)
xpcben cbs vco_onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the diode in power-down, where gcas is held at vss
xncb gcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ 10 uA (1:1 of nb)
xccb gcas vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF: holds gcas against the cascodes' Cgs, which otherwise rings with the pass cascode near 40 MHz

* v-to-i pass device and R_vi
xpvi pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=67 l=2 nf=134 ad=9.715 as=9.86 pd=38.86 ps=40.44  $ pass device, 134 fingers of 0.5/2 (I_vi/134 a finger), the unit of every array on pgate; L=2 for the dac's matching; drawn in two rows of its own with shared drains
xpcas rvi_top gcas pdrain pdrain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32  $ cascode, lvt, wide and short: hides the pass drain from R_vi; its gm over the pass drain's capacitance is a pole of the loop
xrvi rvi_top vss vss sky130_fd_pr__res_high_po w=0.69 l=95.3  $ R_vi 45.4 kOhm: I_vi = vctrl/R_vi, 17.6 uA at 0.80 V; w=0.69 is the kit's least characterised width above 0.5 um, and l=95.3 keeps 45.4 kOhm with that width's sheet and end resistance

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
xpoffiota iota vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: iota to vdd, fold sources cut
xpoffpg pgate vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: pass gate to vdd, V-to-I, DAC and icp_ref cut
xpofftail tail vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: tail to vdd, so the native pair is off with vctrl held on its gate
xnoffnb nb vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: NMOS bias gate to vss
xnoffna na vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: output mirror gate to vss
xnoffst st vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: boost gate to vss
xnoffrp rp vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: replica node to vss, so the boost starts at enable
xnoffcb gcas vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off: cascode gate to vss; at enable the diode pulls it up from below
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
xcr0 ring0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5  $ 3 fF MIM: with the drawn tile's 4.2 to 5.3 fF of wiring a node, 100 MHz at code 32 (extracted, tt)
xcr1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5  $ 3 fF MIM: with the drawn tile's 4.2 to 5.3 fF of wiring a node, 100 MHz at code 32 (extracted, tt)
xcr2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5  $ 3 fF MIM: with the drawn tile's 4.2 to 5.3 fF of wiring a node, 100 MHz at code 32 (extracted, tt)
xcr3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5  $ 3 fF MIM: with the drawn tile's 4.2 to 5.3 fF of wiring a node, 100 MHz at code 32 (extracted, tt)
xcr4 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5  $ 3 fF MIM: with the drawn tile's 4.2 to 5.3 fF of wiring a node, 100 MHz at code 32 (extracted, tt)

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
.ends vco
