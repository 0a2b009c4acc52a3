* cp: charge pump of vitaclock. Mirrors the VCO's icp_ref current 1:1 into an NMOS down source;
* the up source is a copy of the VCO's icp_ref device on the VCO's pass gate (pgate), so both
* currents are I_vi/10 and start with the V-to-I; each source is steered by a small current switch
* either to vctrl or to a dummy node that a unity-gain follower holds at vctrl, so the sources'
* drains stay put when the decision changes and switching injects little charge.
*
* Ports (in order):
*   vdd      supply   1.62-1.98 V
*   vss      supply   0 V
*   up       in       1.8 V CMOS (kit flop Q): 1 sources I_cp into vctrl
*   upb      in       complement of up (flop Q_N)
*   dn       in       1.8 V CMOS (kit flop Q): 1 sinks I_cp from vctrl
*   dnb      in       complement of dn
*   rx_on    in       1.8 V CMOS: 1 enables the pump
*   rx_onb   in       complement of rx_on
*   icp_ref  in       bias: the VCO sources k*I_vi (k = 1/10), 1.2-2.4 uA (1.8 uA at mid-range), into this pin
*   pgate    in       bias: the VCO's pass gate (vdd-referred); a PMOS of 16 VCO units on it gives I_vi/10
*   vctrl    out      pump output to the loop filter and the VCO's control gate, 0.55-1.10 V
*
* Bias: icp_ref into a diode NMOS; I_cp = icp_ref (mirror ratio 1: the loop is ratio-defined,
* step = k*R_lf/R_vi); the up source is 16 units of the VCO's pass device. Current from vdd about
* 5.4 uA at 1.8 uA: up source and follower tail (2 x I_cp).
* Budget (vitaclock architecture, sections 4 and 5): up/down match +-10 % over vctrl 0.55-1.10 V at every
* corner; off (rx_on=0): no current, vctrl high-impedance (leakage into the filter, with the lf
* and the OTA gate, <= 1.5 nA at ff_hot); current switches small.

.subckt cp vdd vss up upb dn dnb rx_on rx_onb icp_ref pgate vctrl

* --- reference diode, gated ------------------------------------------------------------------
* NMOS mirror devices W=1.5 L=3 (4.5 um2): the gate node must charge from vss within the start of
* the V-to-I at enable (0.2 pF at 1.8 uA: under 0.1 us), so the area is a quarter of a matching-
* only choice (W=3 L=6 gave sigma(up-dn) 2.3 % in a 20-seed tt run; doc/notes/cp-start.md).
* All drawn singly (no m).
xmn_ref icp_ref nref_g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* diode switch: closes drain-gate only while rx_on; minimum size, it carries no DC current
xmn_refsw icp_ref rx_on nref_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate pull-down while off: the mirror gate goes to vss, the down source and the follower tail stop
xmn_refoff nref_g rx_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- down source ----------------------------------------------------------------------------
* same size as xmn_ref: ratio 1
xmn_dn dn_src nref_g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* --- up source on the VCO's pass gate ----------------------------------------------------------
* 16 units of 0.5/1, as the VCO's icp_ref device: I_vi/10, ready as soon as the V-to-I is (a PMOS
* mirror of its own, gated off in power-down, took over 1 us to slew its gate down from vdd)
xmp_up up_pre pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=16 ad=1.16 as=1.3 pd=4.64 ps=6.22
* enable switch: opens the up source while rx_on=0 (in test mode pgate is biased); W=1 keeps its
* drop under 40 mV at 2.4 uA
xmp_upen up_src rx_onb up_pre vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- current switches (small: little charge injection) ----------------------------------------
* down: dn steers dn_src to vctrl, dnb to the dummy; NMOS W=0.42 L=0.15, minimum
xmn_dnsw vctrl dn dn_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_dnsw_b dummy dnb dn_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* up: upb low steers up_src to vctrl, up low to the dummy; PMOS W=0.84 L=0.15 for a similar
* on-resistance; their off leakage is bounded by the off up source (L=4) in power-down
xmp_upsw vctrl upb up_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp_upsw_b dummy up up_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- dummy follower: 5-transistor OTA in unity gain, dummy follows vctrl ----------------------
* tail: W=2 L=1.5 (W/L twice the reference) for about 2 x I_cp = 3.6 uA, so it can source or sink
* the 1.8 uA that the dummy takes while one side pumps; not matching-critical, so small area to
* keep the capacitance on the mirror gate low
xmn_tail fol_tail nref_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: low-Vt NMOS W=2 L=0.5 in weak inversion, Vgs about 0.35 V, so the tail keeps
* headroom at vctrl = 0.55 V; the vctrl side is a gate only, 1 um2, so it adds about 5 fF to vctrl
* (vctrl's capacitance with R_lf sets part of the loop's latency)
xmn_fin fol_d1 vctrl fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ffb dummy dummy fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load: PMOS W=2 L=1, diode on the vctrl side, output on the dummy side
xmp_fl1 fol_d1 fol_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_fl2 dummy fol_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- wire loads (until drawn) -----------------------------------------------------------------
* icp_ref comes from the VCO: about 100 um of met1
cw_icp_ref icp_ref vss 15f
* vctrl inside the pump to its port: about 20 um of met1
cw_vctrl vctrl vss 4f

.ends cp
