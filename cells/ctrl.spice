.subckt ctrl vdd vss en rst_n test clk vco_on vco_onb rx_on rx_onb hold holdb preset presetb clamp clampb
+ trim0 trim1 trim2 trim3 trim4 trim5 bin0 bin1 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11
+ seg12 seg13 seg14 seg15

* mode decode
xrun en test vss vss vdd vdd run sky130_fd_sc_hd__or2_1
xrxo test en vss vss vdd vdd rx_on sky130_fd_sc_hd__and2b_1
xrxi rx_on vss vss vdd vdd rx_onb sky130_fd_sc_hd__inv_1

* clamp and bias sequencing
* The clamp is applied before the bias turns off and released only after the bias is on. run_dly
* trails run by two delay gates (about 1.5 ns at tt), with vco_on = run | run_dly and
* clamp = !(run & run_dly).
xd1 run  vss vss vdd vdd run_d1  sky130_fd_sc_hd__dlygate4sd3_1
xd2 run_d1 vss vss vdd vdd run_dly sky130_fd_sc_hd__dlygate4sd3_1
xvon run run_dly vss vss vdd vdd vco_on sky130_fd_sc_hd__or2_1
xvoi vco_on vss vss vdd vdd vco_onb sky130_fd_sc_hd__inv_1
xclb run run_dly vss vss vdd vdd clampb sky130_fd_sc_hd__and2_1
xcli clampb vss vss vdd vdd clamp sky130_fd_sc_hd__inv_1

* hold switch drive
xhld run vss vss vdd vdd hold sky130_fd_sc_hd__buf_1 $ closed whenever the loop runs or the test forces vmid
xhli run vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1

* warm flag
xwrb test rst_n vss vss vdd vdd warm_rb sky130_fd_sc_hd__and2b_1 $ clears warm asynchronously on rst_n=0 or test=1
xfst warm rx_on vss vss vdd vdd first sky130_fd_sc_hd__and2b_1
xwd  warm tc vss vss vdd vdd warm_d sky130_fd_sc_hd__or2_1
xwf  ck_cnt warm_d warm_rb vss vss vdd vdd warm sky130_fd_sc_hd__dfrtp_1 $ set after 16 VCO cycles of FIRST

* counter clock gate
* The counter and warm flop are clocked only in FIRST, on clk falling edges (ck_cnt = !clk & first),
* and the clamped clock, high at enable, makes no edge. In RUN, TEST and OFF their clocks stand
* still and draw no clock power.
xck clk first vss vss vdd vdd ck_cnt sky130_fd_sc_hd__and2b_1

* 4-bit preset counter
xc0 ck_cnt q0n first vss vss vdd vdd q0 q0n sky130_fd_sc_hd__dfrbp_1 $ held at 0 outside FIRST, as are xc1-xc3
xx1 q1 q0 vss vss vdd vdd d1 sky130_fd_sc_hd__xor2_1
xc1 ck_cnt d1 first vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xa2 q1 q0 vss vss vdd vdd c2 sky130_fd_sc_hd__and2_1
xx2 q2 c2 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1
xc2 ck_cnt d2 first vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xa3 q2 q1 q0 vss vss vdd vdd c3 sky130_fd_sc_hd__and3_1
xx3 q3 c3 vss vss vdd vdd d3 sky130_fd_sc_hd__xor2_1
xc3 ck_cnt d3 first vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xtc q3 q2 q1 q0 vss vss vdd vdd tc sky130_fd_sc_hd__and4_1 $ tc = count 15, so warm rises on the 16th edge

* preset
xpre test first vss vss vdd vdd preset sky130_fd_sc_hd__or2_1 $ test, or FIRST before the count ends
xpri preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1

* trim decode
xbin0 trim0 vss vss vdd vdd bin0 sky130_fd_sc_hd__buf_1 $ lower two bits buffered
xbin1 trim1 vss vss vdd vdd bin1 sky130_fd_sc_hd__buf_1
xseg1 trim5 trim4 trim3 trim2 vss vss vdd vdd seg1 sky130_fd_sc_hd__or4_1 $ upper four bits to a thermometer
xseg2 trim5 trim4 trim3 vss vss vdd vdd seg2 sky130_fd_sc_hd__or3_1
xseg3 trim3 trim2 trim4 trim5 vss vss vdd vdd seg3 sky130_fd_sc_hd__a211o_1
xseg4 trim5 trim4 vss vss vdd vdd seg4 sky130_fd_sc_hd__or2_1
xseg5a trim3 trim2 trim4 vss vss vdd vdd seg5_low sky130_fd_sc_hd__o21a_1
xseg5 seg5_low trim5 vss vss vdd vdd seg5 sky130_fd_sc_hd__or2_1
xseg6 trim4 trim3 trim5 vss vss vdd vdd seg6 sky130_fd_sc_hd__a21o_1
xseg7 trim4 trim3 trim2 trim5 vss vss vdd vdd seg7 sky130_fd_sc_hd__a31o_1
xseg8 trim5 vss vss vdd vdd seg8 sky130_fd_sc_hd__buf_1
xseg9 trim4 trim3 trim2 trim5 vss vss vdd vdd seg9 sky130_fd_sc_hd__o31a_1
xseg10 trim4 trim3 trim5 vss vss vdd vdd seg10 sky130_fd_sc_hd__o21a_1
xseg11a trim3 trim2 trim4 vss vss vdd vdd seg11_low sky130_fd_sc_hd__a21o_1
xseg11 seg11_low trim5 vss vss vdd vdd seg11 sky130_fd_sc_hd__and2_1
xseg12 trim5 trim4 vss vss vdd vdd seg12 sky130_fd_sc_hd__and2_1
xseg13 trim3 trim2 trim4 trim5 vss vss vdd vdd seg13 sky130_fd_sc_hd__o211a_1
xseg14 trim5 trim4 trim3 vss vss vdd vdd seg14 sky130_fd_sc_hd__and3_1
xseg15 trim5 trim4 trim3 trim2 vss vss vdd vdd seg15 sky130_fd_sc_hd__and4_1

* estimated wire loads
cw_vco_on vco_on vss 10f $ 50 um of met1 to bias and VCO
cw_vco_onb vco_onb vss 10f $ 50 um of met1
cw_rx_on  rx_on  vss 10f $ 50 um of met1 to bias, RX, CP, bbpd
cw_rx_onb rx_onb vss 10f $ 50 um of met1
cw_clamp  clamp  vss 8f $ 40 um of met1 to the ring
cw_clampb clampb vss 8f $ 40 um of met1
cw_hold   hold   vss 6f $ 30 um of met1 to the loop filter
cw_holdb  holdb  vss 6f $ 30 um of met1
cw_pre    preset vss 6f $ 30 um of met1 to the loop filter
cw_preb   presetb vss 6f $ 30 um of met1
.ends ctrl
