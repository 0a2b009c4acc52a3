* cp: charge pump of vitaclock. Mirrors the VCO's icp_ref current 1:1 into an NMOS down source
* and, through a PMOS mirror, an up source; each source is steered by a small current switch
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
*   icp_ref  in       bias: the VCO sources k*I_vi, 0.6-1.2 uA (0.9 uA at mid-range), into this pin
*   vctrl    out      pump output to the loop filter and the VCO's control gate, 0.55-1.10 V
*
* Bias: icp_ref into a diode NMOS; I_cp = icp_ref (mirror ratio 1: the loop is ratio-defined,
* step = k*R_lf/R_vi). Current from vdd about 3.6 uA at 0.9 uA: PMOS reference branch, up source,
* follower tail (2 x I_cp).
* Budget (architecture.md sections 4, 5): up/down match +-10 % over vctrl 0.55-1.10 V at every
* corner; off (rx_on=0): no current, vctrl high-impedance (leakage into the filter, with the lf
* and the OTA gate, <= 1.5 nA at ff_hot); current switches small.

.subckt cp vdd vss up upb dn dnb rx_on rx_onb icp_ref vctrl

* --- reference diode, gated ------------------------------------------------------------------
* NMOS mirror devices W=3 L=6: W*L=18 um2 for matching (L=4, 8 um2 gave sigma(up-dn) 4.1 % in a
* 20-seed tt run), long L for output resistance over the vctrl range; moderate inversion at 0.9 uA,
* Vgs about 0.6 V at tt. All drawn singly (no m).
xmn_ref icp_ref nref_g vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
* diode switch: closes drain-gate only while rx_on; minimum size, it carries no DC current
xmn_refsw icp_ref rx_on nref_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate pull-down while off: the mirror gate goes to vss, every source and the follower tail stop
xmn_refoff nref_g rx_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- down source ----------------------------------------------------------------------------
* same size as xmn_ref: ratio 1
xmn_dn dn_src nref_g vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- up source through a PMOS mirror ---------------------------------------------------------
* NMOS copy into the PMOS diode: same size as xmn_ref
xmn_pref pref_g nref_g vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS diode and up source: W=8 L=8, W*L=64 um2 for matching (off the icp_ref node, so their gate
* capacitance does not slow the start-up); long L for output resistance
xmp_ref pref_g pref_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_up up_src pref_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate pull-up while off; L=0.5 as PMOS at L=0.15 leaks 0.4 nA/um at ff_hot
xmp_refoff pref_g rx_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- current switches (small: little charge injection) ----------------------------------------
* down: dn steers dn_src to vctrl, dnb to the dummy; NMOS W=0.42 L=0.15, minimum
xmn_dnsw vctrl dn dn_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_dnsw_b dummy dnb dn_src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* up: upb low steers up_src to vctrl, up low to the dummy; PMOS W=0.84 L=0.15 for a similar
* on-resistance; their off leakage is bounded by the off up source (L=4) in power-down
xmp_upsw vctrl upb up_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp_upsw_b dummy up up_src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- dummy follower: 5-transistor OTA in unity gain, dummy follows vctrl ----------------------
* tail: W=4 L=4 (W/L twice the reference) for about 2 x I_cp = 1.8 uA, so it can source or sink
* the 0.9 uA that the dummy takes while one side pumps; not matching-critical, so small area to
* keep the capacitance on icp_ref low
xmn_tail fol_tail nref_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: low-Vt NMOS W=4 L=1 in weak inversion, Vgs about 0.35 V, so the tail keeps
* headroom at vctrl = 0.55 V; the vctrl side is a gate only (no load on the filter)
xmn_fin fol_d1 vctrl fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ffb dummy dummy fol_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load: PMOS W=2 L=1, diode on the vctrl side, output on the dummy side
xmp_fl1 fol_d1 fol_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_fl2 dummy fol_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- wire loads (until drawn) -----------------------------------------------------------------
* icp_ref comes from the VCO: about 100 um of met1
cw_icp_ref icp_ref vss 15f
* vctrl inside the pump to its port: about 20 um of met1
cw_vctrl vctrl vss 4f

.ends cp
