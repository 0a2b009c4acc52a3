vitaclock offset: receiver with the data and edge samplers, slow differential ramp up then down
* The line ramps from -40 mV to +40 mV differential and back, 0.8 mV a clock period; each sampler
* decides once a period (data on the rising clock, edge on the falling clock). The input at which
* q first rises on the way up and first falls on the way down bracket the offset from either side;
* their mean is the input-referred offset (mV, signed: positive means the line must exceed +x mV
* for q = 1). Models, cells, temperature, vdd and the mismatch seed come from signoff.

.param t_start=100n t_ramp=1u vcm=1.2 vswing=0.04

vdd vdd 0 {vdd}

* line: 50 ohm a leg, common mode 1.2 V, differential ramp -40 -> +40 -> -40 mV
vline_p src_p 0 pwl(0 {vcm-vswing/2} {t_start} {vcm-vswing/2} {t_start+t_ramp} {vcm+vswing/2} {t_start+2*t_ramp} {vcm-vswing/2})
vline_n src_n 0 pwl(0 {vcm+vswing/2} {t_start} {vcm+vswing/2} {t_start+t_ramp} {vcm-vswing/2} {t_start+2*t_ramp} {vcm+vswing/2})
rline_p src_p inp 50
rline_n src_n inn 50

* bias block stand-in: 10 uA sourced into irx
iirx 0 irx 10u

* rx_on / rx_onb from kit gates, held on
vrun run_in 0 {vdd}
xbuf_on run_in 0 0 vdd vdd rx_on sky130_fd_sc_hd__buf_1
xinv_on rx_on 0 0 vdd vdd rx_onb sky130_fd_sc_hd__inv_1

* 100 MHz clock through a kit clock buffer (100 ps source edges); edge clock through a kit inverter
vclk_src clk_in 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xbuf_clk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xinv_clk clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_2

* receiver and both samplers as in the macro
xrx vdd 0 inp inn outp outn irx rx_on rx_onb rx
xdata vdd 0 outp outn clk data_q data_qb sampler
xedge vdd 0 outp outn clkb edge_q edge_qb sampler

* sampler loads: the detector's xor and a flop-sized gate on each complement
xload_x data_q edge_q 0 0 vdd vdd ex sky130_fd_sc_hd__xor2_1
xload_dqb data_qb 0 0 vdd vdd data_qb_l sky130_fd_sc_hd__inv_1
xload_eqb edge_qb 0 0 vdd vdd edge_qb_l sky130_fd_sc_hd__inv_1

.save v(inp) v(inn) v(data_q) v(edge_q)
* The step is capped at 0.2 ns: with the simulator's own step (up to 1 ns) the data sampler made single
* wrong decisions on 24 mV of input at ss, -40 C, 1.62 V with low passives (doc/notes/offset-deck-step.md).
.tran 1n 2.1u 0 0.2n

* switching points: q is 0 at -40 mV before the ramp starts (t > 50 ns, five decisions)
.meas tran data_up_p find v(inp) when v(data_q)=0.8 rise=1 td=50n
.meas tran data_up_n find v(inn) when v(data_q)=0.8 rise=1 td=50n
.meas tran data_dn_p find v(inp) when v(data_q)=0.8 fall=1 td={t_start+t_ramp}
.meas tran data_dn_n find v(inn) when v(data_q)=0.8 fall=1 td={t_start+t_ramp}
.meas tran edge_up_p find v(inp) when v(edge_q)=0.8 rise=1 td=50n
.meas tran edge_up_n find v(inn) when v(edge_q)=0.8 rise=1 td=50n
.meas tran edge_dn_p find v(inp) when v(edge_q)=0.8 fall=1 td={t_start+t_ramp}
.meas tran edge_dn_n find v(inn) when v(edge_q)=0.8 fall=1 td={t_start+t_ramp}
* input-referred offset, mV: mean of the up and down switching inputs
.meas tran data_mv param='500*(data_up_p-data_up_n+data_dn_p-data_dn_n)'
.meas tran edge_mv param='500*(edge_up_p-edge_up_n+edge_dn_p-edge_dn_n)'
.end
