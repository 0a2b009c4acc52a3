.subckt bias vdd vss ibias vco_on vco_onb rx_on rx_onb iota irx

* input diode
xmn_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drawn singly, as are all mirror devices; Vgs ~0.7 V at 10 uA (moderate inversion); L=2 for output resistance over the 0.6-1.2 V the loads leave on the drains

* gated iota sink
xmn_ota_pass ibias vco_on ota_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate at vdd passes the 0.7 V mirror gate; no DC current
xmn_ota_off ota_g vco_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate pull-down while off: minimum
xmn_ota ota_d ota_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size as xmn_in, ratio 1: sinks the VCO's OTA bias
xmn_ota_sw iota vco_on ota_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, ~0.5 kohm: 5 mV drop at 10 uA leaves the mirror saturated

* gated irx source
xmn_rx_pass ibias rx_on rx_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmn_ota_pass
xmn_rx_off rx_g rx_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmn_ota_off
xmn_rx rx_pg rx_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS copy, same size as xmn_in: 10 uA into the PMOS diode
xmp_rx_ref rx_pg rx_pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ internal PMOS mirror diode: Vsg ~0.8 V at 10 uA; L=2 for output resistance
xmp_rx rx_pd rx_pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xmp_rx_ref; sources irx to the receiver
xmp_rx_off rx_pg rx_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate pull-up while off; L=0.5 because an L=0.15 PMOS leaks 0.4 nA/um at ff_hot
xmp_rx_sw irx rx_onb rx_pd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, ~0.5 kohm at 10 uA

* estimated wire loads
cw_iota iota vss 20f $ 150 um of met1 to the VCO's OTA
cw_irx irx vss 20f $ 150 um of met1 to the receiver

.ends bias
