.subckt sampler vdd vss inp inn clk q qb

* clocked tail
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum L: starts the integration fast; 2 um keeps clk-to-q < 1 ns at ss_cold

* input pair
xmin_p dip inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drawn singly; W*L=2 um2: sigma Vos ~4.4 mV
xmin_n din inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmin_p

* cross-coupled latch
xmlat_na outn outp dip vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drawn singly; W*L=0.9 um2, offset referred to the input divided by the pair's gain: with the pair, sampler sigma ~7.9 mV
xmlat_nb outp outn din vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmlat_na
xmlat_pa outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drawn singly; W*L=0.9 um2 (2 um gave 9 mV sampler sigma)
xmlat_pb outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmlat_pa

* precharge while clk low
xmrst_op outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: 5 ns to precharge ~10 fF
xmrst_on outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmrst_op
xmrst_dp dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears dip so no memory of the last decision
xmrst_dn din clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmrst_dp

* output buffers
* Two inverters a side give each StrongARM output the same load every cycle, because a NAND input
* loads its driver by a state-dependent gate capacitance, which gave ~14 mV hysteresis. The buffered
* outputs keep the active-low sense (outp_b2 = outp, outn_b2 = outn).
xmbp1_p outp_b1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: light, symmetric load on outp
xmbp1_n outp_b1 outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xmbn1_p outn_b1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmbp1_p
xmbn1_n outn_b1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmbp1_n
xmbp2_p outp_b2 outp_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x: drives the NAND input
xmbp2_n outp_b2 outp_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xmbn2_p outn_b2 outn_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xmbp2_p
xmbn2_n outn_b2 outn_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmbp2_n

* SR latch
xmq_pa q outn_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ q = nand(outn_b2, qb); drives ~15 fF in ~0.1 ns
xmq_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmq_pa
xmq_na q outn_b2 q_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, 2x minimum
xmq_nb q_mid qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmq_na
xmqb_pa qb outp_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ qb = nand(outp_b2, q), mirror of the q gate
xmqb_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmqb_pa
xmqb_na qb outp_b2 qb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmq_na
xmqb_nb qb_mid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmq_na

* detector wire
cw_q q vss 10f $ 50 um of met1 to the detector's standard cells
cw_qb qb vss 10f $ 50 um of met1 to the detector's standard cells
.ends sampler
