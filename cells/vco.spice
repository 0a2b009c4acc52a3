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
xnref nref_d osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ I_osc diode, four 0.5/0.5 fingers: L = 0.5 keeps osc_n light and the cascode gives the supply rejection; lvt leaves the DAC switches their headroom at ss, 1.62 V, -40 C, code 63
xncref osc_n vcn nref_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide-swing cascode: the diode's drain sits where the copies' drains sit
xnpref npref_d osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=4 ad=0.29 as=0.435 pd=1.16 ps=2.74  $ copies I_osc into the PMOS reference, matched to nref
xncpref osc_p vcn npref_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode, as ncref
xpref pref_d osc_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74  $ PMOS reference diode, four 1/0.5 fingers, the charge copies' finger
xpcref osc_p vcp pref_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide-swing cascode, as ncref
* The cascode gates take the bias cell's current, not I_osc: fed from osc_n they moved with every
* trim step through their own slow diodes, and the ring's period wandered at the macro's step.
xpvcn vcn iota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=4.58  $ half of the iota diode: 5 uA into the vcn diode whatever the trim code
xnvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ Vgs at 5 uA about 0.35 V over a cascode's at tt: the copies' drain voltage
xnvcp vcp nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a quarter of the nb diode: 2.5 uA out of the vcp diode
xpvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ Vsg at 2.5 uA about 0.2 V over a cascode's at tt
xcvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF: holds vcn against the cells' kicks through the cascode gates
xcvcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, as xcvcn
xnoffvcn vcn vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: vcn to vss
xpoffvcp vcp vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: vcp to vdd

* five-stage current-starved ring
xps0 ring0_ps osc_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=2.74 ps=2.74  $ five fingers against the reference's four: 1.25 I_osc into the ramp; L = 0.5 for a light osc_p
xpcas0 ring0_pc vcp ring0_ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode: holds the copy's drain while the ramp swings
xpcharge0 ring0 ring4_out ring0_pc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charge switch, L = 0.15 for a small drain on the ramp node
xns0 ring0_ns osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=2.24 ps=2.24  $ five fingers against the reference's four: 1.25 I_osc out of the ramp; L = 0.5 for a light osc_n
xncas0 ring0_nc vcn ring0_ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode: holds the copy's drain while the ramp swings
xndischarge0 ring0 ring4_out ring0_nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ discharge switch, L = 0.15 for a small drain on the ramp node; lvt so that it conducts above the cascode at 1.62 V
xcr0 ring0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.3  $ 2.6 fF MIM: with the tile's 4.2 to 5.3 fF of wiring the ramp keeps the 7.2 fF of 6.2 fF MIM and 1 fF wire it was sized with; 104 MHz at tt, code 32
xptrip0 ring0_trip ring0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ trip inverter, lvt at its least length; half the attempt-2 gate, whose charge over a swing goes as vdd - Vt and slowed the ring at 1.98 V
xntrip0 ring0_trip ring0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ trip inverter, lvt, half the PMOS width for a trip near mid-rail
xpout0 ring0_out ring0_trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output inverter, small: its slower edge into the next cell lets the frequency converge at a 50 ps step
xnout0 ring0_out ring0_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter, half the PMOS width
xpen0 ring0_up ring4_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enables the snap-up only while charging, so the snap adds no hysteresis
xnsnap0 ring0_up ring0_out ring0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ snap-up follower from the cell output: takes the ramp to the rail after the trip; at half this size the ring ran 17 % fast
xpsnap0 ring0_dn ring0_out ring0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ snap-down follower, twice the NMOS
xnen0 ring0_dn ring4_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ enables the snap-down only while discharging

xps1 ring1_ps osc_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=2.74 ps=2.74  $ five fingers against the reference's four: 1.25 I_osc into the ramp; L = 0.5 for a light osc_p
xpcas1 ring1_pc vcp ring1_ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode: holds the copy's drain while the ramp swings
xpcharge1 ring1 ring0_out ring1_pc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charge switch, L = 0.15 for a small drain on the ramp node
xns1 ring1_ns osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=2.24 ps=2.24  $ five fingers against the reference's four: 1.25 I_osc out of the ramp; L = 0.5 for a light osc_n
xncas1 ring1_nc vcn ring1_ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode: holds the copy's drain while the ramp swings
xndischarge1 ring1 ring0_out ring1_nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ discharge switch, L = 0.15 for a small drain on the ramp node; lvt so that it conducts above the cascode at 1.62 V
xcr1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.3  $ 2.6 fF MIM: with the tile's 4.2 to 5.3 fF of wiring the ramp keeps the 7.2 fF of 6.2 fF MIM and 1 fF wire it was sized with; 104 MHz at tt, code 32
xptrip1 ring1_trip ring1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ trip inverter, lvt at its least length; half the attempt-2 gate, whose charge over a swing goes as vdd - Vt and slowed the ring at 1.98 V
xntrip1 ring1_trip ring1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ trip inverter, lvt, half the PMOS width for a trip near mid-rail
xpout1 ring1_out ring1_trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output inverter, small: its slower edge into the next cell lets the frequency converge at a 50 ps step
xnout1 ring1_out ring1_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter, half the PMOS width
xpen1 ring1_up ring0_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enables the snap-up only while charging, so the snap adds no hysteresis
xnsnap1 ring1_up ring1_out ring1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ snap-up follower from the cell output: takes the ramp to the rail after the trip; at half this size the ring ran 17 % fast
xpsnap1 ring1_dn ring1_out ring1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ snap-down follower, twice the NMOS
xnen1 ring1_dn ring0_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ enables the snap-down only while discharging

xps2 ring2_ps osc_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=2.74 ps=2.74  $ five fingers against the reference's four: 1.25 I_osc into the ramp; L = 0.5 for a light osc_p
xpcas2 ring2_pc vcp ring2_ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode: holds the copy's drain while the ramp swings
xpcharge2 ring2 ring1_out ring2_pc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charge switch, L = 0.15 for a small drain on the ramp node
xns2 ring2_ns osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=2.24 ps=2.24  $ five fingers against the reference's four: 1.25 I_osc out of the ramp; L = 0.5 for a light osc_n
xncas2 ring2_nc vcn ring2_ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode: holds the copy's drain while the ramp swings
xndischarge2 ring2 ring1_out ring2_nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ discharge switch, L = 0.15 for a small drain on the ramp node; lvt so that it conducts above the cascode at 1.62 V
xcr2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.3  $ 2.6 fF MIM: with the tile's 4.2 to 5.3 fF of wiring the ramp keeps the 7.2 fF of 6.2 fF MIM and 1 fF wire it was sized with; 104 MHz at tt, code 32
xptrip2 ring2_trip ring2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ trip inverter, lvt at its least length; half the attempt-2 gate, whose charge over a swing goes as vdd - Vt and slowed the ring at 1.98 V
xntrip2 ring2_trip ring2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ trip inverter, lvt, half the PMOS width for a trip near mid-rail
xpout2 ring2_out ring2_trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output inverter, small: its slower edge into the next cell lets the frequency converge at a 50 ps step
xnout2 ring2_out ring2_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter, half the PMOS width
xpen2 ring2_up ring1_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enables the snap-up only while charging, so the snap adds no hysteresis
xnsnap2 ring2_up ring2_out ring2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ snap-up follower from the cell output: takes the ramp to the rail after the trip; at half this size the ring ran 17 % fast
xpsnap2 ring2_dn ring2_out ring2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ snap-down follower, twice the NMOS
xnen2 ring2_dn ring1_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ enables the snap-down only while discharging

xps3 ring3_ps osc_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=2.74 ps=2.74  $ five fingers against the reference's four: 1.25 I_osc into the ramp; L = 0.5 for a light osc_p
xpcas3 ring3_pc vcp ring3_ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode: holds the copy's drain while the ramp swings
xpcharge3 ring3 ring2_out ring3_pc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charge switch, L = 0.15 for a small drain on the ramp node
xns3 ring3_ns osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=2.24 ps=2.24  $ five fingers against the reference's four: 1.25 I_osc out of the ramp; L = 0.5 for a light osc_n
xncas3 ring3_nc vcn ring3_ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode: holds the copy's drain while the ramp swings
xndischarge3 ring3 ring2_out ring3_nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ discharge switch, L = 0.15 for a small drain on the ramp node; lvt so that it conducts above the cascode at 1.62 V
xcr3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.3  $ 2.6 fF MIM: with the tile's 4.2 to 5.3 fF of wiring the ramp keeps the 7.2 fF of 6.2 fF MIM and 1 fF wire it was sized with; 104 MHz at tt, code 32
xptrip3 ring3_trip ring3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ trip inverter, lvt at its least length; half the attempt-2 gate, whose charge over a swing goes as vdd - Vt and slowed the ring at 1.98 V
xntrip3 ring3_trip ring3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ trip inverter, lvt, half the PMOS width for a trip near mid-rail
xpout3 ring3_out ring3_trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output inverter, small: its slower edge into the next cell lets the frequency converge at a 50 ps step
xnout3 ring3_out ring3_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter, half the PMOS width
xpen3 ring3_up ring2_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enables the snap-up only while charging, so the snap adds no hysteresis
xnsnap3 ring3_up ring3_out ring3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ snap-up follower from the cell output: takes the ramp to the rail after the trip; at half this size the ring ran 17 % fast
xpsnap3 ring3_dn ring3_out ring3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ snap-down follower, twice the NMOS
xnen3 ring3_dn ring2_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ enables the snap-down only while discharging

xps4 ring4_ps osc_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=2.74 ps=2.74  $ five fingers against the reference's four: 1.25 I_osc into the ramp; L = 0.5 for a light osc_p
xpcas4 ring4_pc vcp ring4_ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode: holds the copy's drain while the ramp swings
xpcharge4 ring4 ring3_out ring4_pc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charge switch, L = 0.15 for a small drain on the ramp node
xns4 ring4_ns osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=5 ad=0.435 as=0.435 pd=2.24 ps=2.24  $ five fingers against the reference's four: 1.25 I_osc out of the ramp; L = 0.5 for a light osc_n
xncas4 ring4_nc vcn ring4_ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode: holds the copy's drain while the ramp swings
xndischarge4 ring4 ring3_out ring4_nc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ discharge switch, L = 0.15 for a small drain on the ramp node; lvt so that it conducts above the cascode at 1.62 V
xcr4 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.3  $ 2.6 fF MIM: with the tile's 4.2 to 5.3 fF of wiring the ramp keeps the 7.2 fF of 6.2 fF MIM and 1 fF wire it was sized with; 104 MHz at tt, code 32
xptrip4 ring4_trip ring4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ trip inverter, lvt at its least length; half the attempt-2 gate, whose charge over a swing goes as vdd - Vt and slowed the ring at 1.98 V
xntrip4 ring4_trip ring4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ trip inverter, lvt, half the PMOS width for a trip near mid-rail
xpout4 ring4_out ring4_trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output inverter, small: its slower edge into the next cell lets the frequency converge at a 50 ps step
xnout4 ring4_out ring4_trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output inverter, half the PMOS width
xpen4 ring4_up ring3_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enables the snap-up only while charging, so the snap adds no hysteresis
xnsnap4 ring4_up ring4_out ring4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ snap-up follower from the cell output: takes the ramp to the rail after the trip; at half this size the ring ran 17 % fast
xpsnap4 ring4_dn ring4_out ring4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ snap-down follower, twice the NMOS
xnen4 ring4_dn ring3_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ enables the snap-down only while discharging

* clamps
xnclamp0 ring0 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ring0 to vss against its own charge current, so it restarts with a full rising edge
xpclamp1 ring1 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ring1 to vdd
xnclamp2 ring2 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ring2 to vss
xpclamp3 ring3 clampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ring3 to vdd
xnclamp4 ring4 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ring4 to vss

* clock buffers
xnclka clka ring2_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small: a light load on the cell output
xpclka clka ring2_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2x the NMOS for equal edges
xnclk clk clka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ clk driver: 40 fF load in about 100 ps
xpclk clk clka vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=4.58  $ 2x the NMOS for equal edges
xnclkb1 clkb1 ring2_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matched to nclka
xpclkb1 clkb1 ring2_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to pclka
xnclkb2 clkb2 clkb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ the third inversion of the clkb path
xpclkb2 clkb2 clkb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2x the NMOS for equal edges
xnclkb clkb clkb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ clkb driver, matched to the clk driver
xpclkb clkb clkb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=4.58  $ matched to pclk

* ring wire loads
* The ring is drawn only for the first cut. Each ramp node and each cell output takes the extracted
* wiring of the first-cut tile's ring node of its stage, which joins the same two cells in the
* same placement; osc_n and osc_p take their own extracted wiring.
cw_ring0 ring0 vss 4.33f  $ first-cut ring0 as extracted
cw_ring1 ring1 vss 4.43f  $ first-cut ring1 as extracted
cw_ring2 ring2 vss 5.31f  $ first-cut ring2 as extracted, with the clock buffer's input
cw_ring3 ring3 vss 4.70f  $ first-cut ring3 as extracted
cw_ring4 ring4 vss 4.22f  $ first-cut ring4 as extracted
cw_ring0_out ring0_out vss 4.33f  $ link to cell 1, as cw_ring0
cw_ring1_out ring1_out vss 4.43f  $ link to cell 2, as cw_ring1
cw_ring2_out ring2_out vss 5.31f  $ link to cell 3 and the clock buffers, as cw_ring2
cw_ring3_out ring3_out vss 4.70f  $ link to cell 4, as cw_ring3
cw_ring4_out ring4_out vss 4.22f  $ link to cell 0, as cw_ring4
cw_ring0_trip ring0_trip vss 1f  $ 5 um of met1 inside the cell
cw_ring1_trip ring1_trip vss 1f  $ 5 um of met1 inside the cell
cw_ring2_trip ring2_trip vss 1f  $ 5 um of met1 inside the cell
cw_ring3_trip ring3_trip vss 1f  $ 5 um of met1 inside the cell
cw_ring4_trip ring4_trip vss 1f  $ 5 um of met1 inside the cell
cw_oscn osc_n vss 60.0f  $ as extracted: the DAC switches' sources across the array and the ring
cw_oscp osc_p vss 26.4f  $ as extracted
cw_vcn vcn vss 12f  $ 60 um of met1 from the OTA's bias to the ring
cw_vcp vcp vss 12f  $ as cw_vcn
cw_clk clk vss 2.6f  $ as extracted
cw_clkb clkb vss 2.4f  $ as extracted
.ends vco
