.subckt bbpd vdd vss clk clkb rx_on d e sclk_d sclk_e up upb dn dnb dout rclk

* Sampler clock gates: and2_2 drives the StrongARM clock input (about 15 fF with wire).
xgd clk  rx_on vss vss vdd vdd sclk_d sky130_fd_sc_hd__and2_2
xge clkb rx_on vss vss vdd vdd sclk_e sky130_fd_sc_hd__and2_2

* Retimers. dp takes the data latch on the falling edge (the opposite edge, no same-edge race);
* dp2 and er are on the rising edge, from dp and from the edge latch (itself made on the falling
* edge), so from just after clk rising n+1 they hold D(n) and E(n+1/2) for one whole bit.
xdp  clkb d  vss vss vdd vdd dp  sky130_fd_sc_hd__dfxtp_1
xdp2 clk  dp vss vss vdd vdd dp2 sky130_fd_sc_hd__dfxtp_1
xer  clk  e  vss vss vdd vdd er  sky130_fd_sc_hd__dfxtp_1

* Transition gate and the two phase decisions, from the data latch itself (d = D(n+1) from just
* after clk rising n+1): the pump pulse lasts one bit from n+1, centred about 1.05 bits after the
* edge sample (loop latency budget L <= 1.5 bits, vitaclock architecture, section 4). An idle line
* (d constant) gives d^dp2 = 0: no pumping (vitaclock design review, R6).
xtr d   dp2 vss vss vdd vdd trans sky130_fd_sc_hd__xor2_1
xlt dp2 er  vss vss vdd vdd late  sky130_fd_sc_hd__xor2_1
xel er  d   vss vss vdd vdd early sky130_fd_sc_hd__xor2_1
* up and dn with their complements from and/nand of the same inputs, so both switch together
xau trans late  vss vss vdd vdd up  sky130_fd_sc_hd__and2_1
xaub trans late vss vss vdd vdd upb sky130_fd_sc_hd__nand2_1
xad trans early vss vss vdd vdd dn  sky130_fd_sc_hd__and2_1
xadb trans early vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_1

* Recovered clock and retimed data: clkbuf_4 drives rclk's load (a kit flop and 20 fF); dout
* is launched on rclk rising from dp.
xrb clk vss vss vdd vdd rclk sky130_fd_sc_hd__clkbuf_4
xfo rclk dp vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1

* Estimated wire loads, until the block is drawn.
cw_clk   clk   vss 6f $ 30 um of met1 from the VCO buffer to the cells
cw_clkb  clkb  vss 6f $ 30 um of met1
cw_sd    sclk_d vss 8f $ 40 um of met1 to the data sampler
cw_se    sclk_e vss 8f $ 40 um of met1 to the edge sampler
cw_up    up    vss 4f $ 20 um of met1 to the charge pump
cw_upb   upb   vss 4f $ 20 um of met1
cw_dn    dn    vss 4f $ 20 um of met1
cw_dnb   dnb   vss 4f $ 20 um of met1
.ends bbpd
