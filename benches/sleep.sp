vitaclock sleep current: power-down at five phases of the ring, worst mean I(vdd)
* The macro runs (rst_n pulsed, en high, line idle at 0 V differential, trim code 32) and is powered
* down five times; its on-times differ by 2 ns, so the ring is stopped at five phases of its 10 ns
* period (vitaclock design review, R3). I(vdd) is averaged from 0.4 to 1.4 us after each power-down. ibias
* comes from its own source and the input buffers from the bench supply: neither counts.
.include cells/vitaclock.spice
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iib 0 ibias 10u
vcmp rxpc 0 1.2
vcmn rxnc 0 1.2
rsp rxpc rxp 50
rsn rxnc rxn 50
xdut vdd 0 rxp rxn ibias en rst_n test trim0 trim1 trim2 trim3 trim4 trim5 dout rclk vitaclock
* dout and rclk each load a kit flop input (dout on its D, rclk on its clock) and 20 fF
xld rclk dout 0 0 vbench vbench ld_q sky130_fd_sc_hd__dfxtp_1
cld_dout dout 0 20f
cld_rclk rclk 0 20f
* en: on 0.35 us (+2 ns a cycle: five phases of the 10 ns ring period), off 1.45 us; five cycles
ven en_src 0 pwl(0 0
+ 0.1000u 0 0.1001u {vdd} 0.4500u {vdd} 0.4501u 0
+ 1.9000u 0 1.9001u {vdd} 2.2520u {vdd} 2.2521u 0
+ 3.7000u 0 3.7001u {vdd} 4.0540u {vdd} 4.0541u 0
+ 5.5000u 0 5.5001u {vdd} 5.8560u {vdd} 5.8561u 0
+ 7.3000u 0 7.3001u {vdd} 7.6580u {vdd} 7.6581u 0)
xb_en en_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
xb_rst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vtest test_src 0 0
xb_test test_src 0 0 vbench vbench test sky130_fd_sc_hd__buf_2
vt0 t0s 0 0
xb_t0 t0s 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
vt1 t1s 0 0
xb_t1 t1s 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
vt2 t2s 0 0
xb_t2 t2s 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
vt3 t3s 0 0
xb_t3 t3s 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
vt4 t4s 0 0
xb_t4 t4s 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
vt5 t5s 0 {vdd}
xb_t5 t5s 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
.ic v(xdut.xlf.ctop)=0
.save i(vdd) rclk
.control
tran 0.1n 9.1u 0 1n
meas tran i1 avg i(vdd) from=0.8500u to=1.8500u
meas tran i2 avg i(vdd) from=2.6520u to=3.6520u
meas tran i3 avg i(vdd) from=4.4540u to=5.4540u
meas tran i4 avg i(vdd) from=6.2560u to=7.2560u
meas tran i5 avg i(vdd) from=8.0580u to=9.0580u
* the ring must have run before the first power-down, or the figure means nothing
meas tran t_ring when v(rclk)=0.9 rise=5 from=0.1u to=0.45u
* worst of the five: the largest current drawn from vdd (i(vdd) is negative when drawn)
let worst = -1e6 * i1 + 0 * t_ring
if -1e6 * i2 > worst
  let worst = -1e6 * i2
end
if -1e6 * i3 > worst
  let worst = -1e6 * i3
end
if -1e6 * i4 > worst
  let worst = -1e6 * i4
end
if -1e6 * i5 > worst
  let worst = -1e6 * i5
end
echo "idd_ua = $&worst"
.endc
.end
