.subckt cp vdd vss up upb dn dnb rx_on rx_onb vco_on vco_onb icp_ref icp_up vctrl fol_out fol_fb

* down mirror
xmn_ref1 icp_ref nref_g vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ two 0.75/6 fingers a side, 9 um2 for the match; W/L 1/4 keeps its Vgs, the up reference stack's drain, low enough for that stack at 1.62 V
xmn_ref2 icp_ref nref_g vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ second finger of the reference, drawn as a device of its own (ABBA)
xmn_dn1 dn_src nref_g vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ matched to xmn_ref1, interleaved ABBA between dummies
xmn_dn2 dn_src nref_g vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ matched to xmn_ref2
xmn_refsw icp_ref vco_on nref_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ diode switch, no dc current: minimum
xmp_refsw icp_ref vco_onb nref_g vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ PMOS half: the diode sits near 1 V at ss, 1.62 V, where the NMOS half barely conducts
xmn_refoff nref_g vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ gate to vss while off: minimum
xmp_refpre icp_ref vco_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ icp_ref to vdd while off: minimum

* The mirror runs whenever the VCO does, test mode included, so it is settled when rx_on rises and
* only the switches change; in power-down its gate is at vss and icp_ref at vdd.

* up source: the vco's icp_up, opened while rx_on is low (in test mode pgate is biased)
xmp_upen up_src rx_onb icp_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drop under 40 mV at 2.4 uA

* current switches
xmn_dnsw vctrl dn dn_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: little charge injection
xmn_dnsw_b fol_out dnb dn_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmn_dnsw
xmp_upsw vctrl upb up_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ on-resistance near the NMOS switch's
xmp_upsw_b fol_out up up_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xmp_upsw

* dummy follower
xmn_tail fol_tail nref_g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ W/L twice the reference: 3.5 uA, so it can source or sink the 1.76 uA the dummy takes
xmn_fin fol_d1 vctrl fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak inversion, Vgs about 0.35 V: tail headroom at vctrl 0.55 V; 1 um2 of gate on vctrl
xmn_ffb fol_out fol_fb fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xmn_fin
xmp_fl1 fol_d1 fol_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load, diode on the vctrl side
xmp_fl2 fol_out fol_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xmp_fl1

.ends cp
