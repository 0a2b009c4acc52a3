.subckt bbpd vdd vss clk clkb rx_on d e sclk_d sclk_e up upb dn dnb dout rclk

* sampler clock gates
xgd clk  rx_on vss vss vdd vdd sclk_d sky130_fd_sc_hd__and2_2 $ and2_2 for the StrongARM clock input, about 15 fF with wire
xge clkb rx_on vss vss vdd vdd sclk_e sky130_fd_sc_hd__and2_2 $ as xgd

* retimers
* dp takes the data latch on the falling edge to avoid a same-edge race. dp2 and er take dp and the
* edge latch (itself made on the falling edge) on the rising edge, so from just after clk rising n+1
* they hold D(n) and E(n+1/2) for one whole bit.
xdp  clkb d  vss vss vdd vdd dp  sky130_fd_sc_hd__dfxtp_1
xdp2 clk  dp vss vss vdd vdd dp2 sky130_fd_sc_hd__dfxtp_1
xer  clk  e  vss vss vdd vdd er  sky130_fd_sc_hd__dfxtp_1

* phase decisions
* The transition gate and both decisions use the data latch itself (d = D(n+1) from just after clk
* rising n+1). The pump pulse then lasts one bit from n+1, centred about 1.05 bits after the edge
* sample, within the loop latency budget L <= 1.5 bits (vitaclock architecture, section 4).
xtr d   dp2 vss vss vdd vdd trans sky130_fd_sc_hd__xor2_1 $ idle line (d constant): d^dp2 = 0, no pumping (vitaclock design review, R6)
xlt dp2 er  vss vss vdd vdd late  sky130_fd_sc_hd__xor2_1
xel er  d   vss vss vdd vdd early sky130_fd_sc_hd__xor2_1
xau trans late  vss vss vdd vdd up  sky130_fd_sc_hd__and2_1
xaub trans late vss vss vdd vdd upb sky130_fd_sc_hd__nand2_1 $ nand of the same inputs, not an inverter, so up and upb switch together
xad trans early vss vss vdd vdd dn  sky130_fd_sc_hd__and2_1
xadb trans early vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_1 $ as xaub

* recovered clock and data
xrb clk vss vss vdd vdd rclk sky130_fd_sc_hd__clkbuf_4 $ clkbuf_4 for rclk's load, a kit flop and 20 fF
xfo rclk dp vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1 $ launches dout on rclk rising from dp

* estimated wire loads
cw_clk   clk   vss 6f $ 30 um of met1 from the VCO buffer to the cells
cw_clkb  clkb  vss 6f $ 30 um of met1
cw_sd    sclk_d vss 8f $ 40 um of met1 to the data sampler
cw_se    sclk_e vss 8f $ 40 um of met1 to the edge sampler
cw_up    up    vss 4f $ 20 um of met1 to the charge pump
cw_upb   upb   vss 4f $ 20 um of met1
cw_dn    dn    vss 4f $ 20 um of met1
cw_dnb   dnb   vss 4f $ 20 um of met1
.ends bbpd
