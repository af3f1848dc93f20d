* gielo_pll: the top level of Gielo, the receive-clock PLL (hand-written SPICE above the xschem leaf cells),
* with the plan's ports (Gielo architecture, Blocks and ports): vdd18 vss refclk rst_n ph_i ph_q ph_ib ph_qb
* lock and the register port.  Two subcircuits:
*   gielo_core  the analog chip, band, tail and the enables as inputs, perr, amp_ok and fb out; the benches that
*               set the codes themselves (the ten all-transistor cycles) instantiate it alone.
*   gielo_pll   one gielo_core and the logic (rtl/, through ngspice's d_cosim; the library gielo_cosim.so is
*               built into the run folder by sim/cosim/build.py before the deck runs).
*
* Chain: refclk -> pfd -> cp -> lf -> vco (coil outside the cell) -> div2q -> I/Q routes -> div2 (on I; an
* identical dummy on Q) -> fbbuf -> tspc8 -> fb -> pfd.  Four outbufs make ph_i, ph_ib, ph_q, ph_qb, each
* driving a lane load.  pkdet watches the tank for the amplitude calibration.
.subckt gielo_core vdd18 vss refclk ph_i ph_q ph_ib ph_qb perr amp_ok fb
+ band[3] band[2] band[1] band[0] tail[1] tail[0] bias_en bias_fast ldo_en vco_en cp_en hold
* each block's supply through a 0 V source, read by the lock run as power by block (the vco is behind the ldo)
vpw_bias vdd18 vdd_bias 0
vpw_ldo vdd18 vdd_ldo 0
vpw_pfd vdd18 vdd_pfd 0
vpw_cp vdd18 vdd_cp 0
vpw_pkdet vdd18 vdd_pkdet 0
vpw_div2q vdd18 vdd_div2q 0
vpw_div2 vdd18 vdd_div2 0
vpw_fbbuf vdd18 vdd_fbbuf 0
vpw_tspc8 vdd18 vdd_tspc8 0
vpw_outbuf_i vdd18 vdd_outbuf_i 0
vpw_outbuf_ib vdd18 vdd_outbuf_ib 0
vpw_outbuf_q vdd18 vdd_outbuf_q 0
vpw_outbuf_qb vdd18 vdd_outbuf_qb 0
xbias bias_en bias_fast vdd_bias vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml vss bias
xldo ldo_en vref_ldo vdd_ldo vdd_vco vss ldo
xpfd refclk fb up upb dn dnb perr vdd_pfd vss pfd
xcp up upb dn dnb cp_en hold vmid icp_ref vctrl vdd_cp vss cp
xlf vctrl hold vss lf
xvco tank_p tank_n vctrl band[3] band[2] band[1] band[0] tail[1] tail[0] vbv0 vbv1 vbv2 vco_en vdd_vco vss vco
xcoil tank_p tank_n vss coil
* pkdet on ldo_en, so that it has settled with the tank at rest before vco_en: enabled with the VCO it first
* read high 243 ns after vco_en at tt, past the sequencer's first verdict read, and code 0 failed
xpk tank_p tank_n ldo_en vref_pk amp_ok vdd_pkdet vss pkdet
xdq tank_p tank_n i_p i_n q_p q_n vbn_cml vdd_div2q vss div2q
* equal routes on all four wires
xri_p i_p ri_p vss iq_route
xri_n i_n ri_n vss iq_route
xrq_p q_p rq_p vss iq_route
xrq_n q_n rq_n vss iq_route
* feedback divider on I, identical dummy on Q
xd2 ri_p ri_n o_p o_n vbn_cml vdd_div2 vss div2
xd2q rq_p rq_n od_p od_n vbn_cml vdd_div2 vss div2
xfbb o_p o_n fbck vbn_cml vdd_fbbuf vss fbbuf
xdfb od_p od_n fbck_dummy vbn_cml vdd_fbbuf vss fbbuf
xts fbck fb vdd_tspc8 vss tspc8
* lane buffers and their loads
xob_i ri_p ri_n ph_i vbn_cml vdd_outbuf_i vss outbuf
xob_ib ri_n ri_p ph_ib vbn_cml vdd_outbuf_ib vss outbuf
xob_q rq_p rq_n ph_q vbn_cml vdd_outbuf_q vss outbuf
xob_qb rq_n rq_p ph_qb vbn_cml vdd_outbuf_qb vss outbuf
xll_i ph_i vss lane_load
xll_ib ph_ib vss lane_load
xll_q ph_q vss lane_load
xll_qb ph_qb vss lane_load
.ends gielo_core
*
* gielo_pll: the chip's ports (Gielo architecture, Blocks and ports).  A bus bit is spelled without brackets
* (reg_addr3 .. reg_addr0 is the plan's reg_addr[3:0]; likewise reg_wdata7..0, reg_rdata7..0 and the inner
* band3..0, tail1..0), since XSPICE reads a bracket in an instance line as a vector.
* The logic: d_cosim loads ./gielo_cosim.so from the run folder (sim/cosim/gielo_cosim.v: one input vector, one
* output vector, top bit first, in the order of the lists below).  Its models sit inside this subcircuit: an
* XSPICE .model local to a .subckt works in ngspice 45 (checked with two instances of a bridged inverter), and
* a deck that includes this file for gielo_core alone never loads the library.
* The bridges are referenced to ground and the corner's supply parameter vdd: the bench ties vss to ground and
* vdd18 to {vdd}.  They load no node; the logic's gate capacitance on refclk and fb (a few fF beside the PFD's
* kit flip-flops) and its 0.5 mW (Gielo architecture, Blocks and ports) are not modelled here.
.subckt gielo_pll vdd18 vss refclk rst_n ph_i ph_q ph_ib ph_qb lock reg_clk reg_we
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
xcore vdd18 vss refclk ph_i ph_q ph_ib ph_qb perr amp_ok fb band3 band2 band1 band0 tail1 tail0
+ bias_en bias_fast ldo_en vco_en cp_en hold gielo_core
* into the logic: refclk, fb, perr and amp_ok are full-swing CMOS outputs (kit cells, tspc8, the detector's
* comparator) and rst_n and the register port are CMOS pins, so one threshold at half the supply, the switching
* point of a CMOS input, with no undefined band between in_low and in_high (the logic is two-state).  1 ps of
* delay: these bridges stand for no gate (the logic's own delay is d_cosim's below), and XSPICE's default of
* 1 ns would move every sampled edge by a nanosecond.
abr_in [refclk fb rst_n amp_ok perr reg_clk reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [d_ref d_fb d_rst_n d_amp_ok d_perr d_regclk d_we d_a3 d_a2 d_a1 d_a0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] gielo_bridge_in
.model gielo_bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* the logic, din = {refclk, fb, rst_n, amp_ok, perr, reg_clk, reg_we, reg_addr[3:0], reg_wdata[7:0]},
* dout = {bias_en, bias_fast, ldo_en, vco_en, cp_en, hold, lock, band[3:0], tail[1:0], reg_rdata[7:0]}.
* 300 ps from an input event to its outputs: a sky130_fd_sc_hd flip-flop's clock-to-output with a light load at
* tt (every output but reg_rdata is a flop; reg_rdata, a mux of flops on reg_addr, is about as slow)
alogic [d_ref d_fb d_rst_n d_amp_ok d_perr d_regclk d_we d_a3 d_a2 d_a1 d_a0
+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [d_bias_en d_bias_fast d_ldo_en d_vco_en d_cp_en d_hold d_lock d_b3 d_b2 d_b1 d_b0 d_t1 d_t0
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] gielo_logic
.model gielo_logic d_cosim (simulation="./gielo_cosim.so" delay=300p)
* out of the logic: 0 to the supply; 100 ps edges, those of a kit buffer into a short route (an ideal edge would
* only cut the analog time step: every output but lock and reg_rdata feeds a bias, an enable or a code switch)
abr_out [d_bias_en d_bias_fast d_ldo_en d_vco_en d_cp_en d_hold d_lock d_b3 d_b2 d_b1 d_b0 d_t1 d_t0
+ d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+ [bias_en bias_fast ldo_en vco_en cp_en hold lock band3 band2 band1 band0 tail1 tail0
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0] gielo_bridge_out
.model gielo_bridge_out dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends gielo_pll
