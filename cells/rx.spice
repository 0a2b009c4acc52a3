.subckt rx vdd vss inp inn outp outn irx rx_on rx_onb

* input pad load
cpad_inp inp vss 50f $ pad + ESD + 100 um of met2, estimate
cpad_inn inn vss 50f $ pad + ESD + 100 um of met2, estimate

* tail bias
xmbias_d irx irx vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the x4 mirror; L=1 for matching, 2.5 uA/sq
xmbias_sw irx rx_on bias_g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the diode voltage (~0.8 V) to the tail gates when on
xmbias_off bias_g rx_onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail gates at vss when off
cw_bias_g bias_g vss 3f $ 15 um of met1

* tail
xmtail_1 tail bias_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units equal to the diode, drawn singly: 4 x 10 uA = 40 uA; L=1 for output resistance; Vdsat ~0.2 V under a ~0.5 V tail node
xmtail_2 tail bias_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmtail_1
xmtail_3 tail bias_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmtail_1
xmtail_4 tail bias_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmtail_1

* input pair
xmin_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drawn singly; W*L=4 um2: sigma Vos ~2.7 mV; gm/Id ~12 at 20 uA
xmin_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmin_p

* resistor loads
xrload_p vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=24 $ ~11.8 kohm: 20 uA drops 0.24 V; gain gm*R ~3; 0.5 % sigma each
xrload_n vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=24 $ as xrload_p

* sampler wire
cw_outp outp vss 10f $ 50 um of met1 to both samplers
cw_outn outn vss 10f $ 50 um of met1 to both samplers
.ends rx
