* gielo_pll: the top level of Gielo, the receive-clock PLL (hand-written SPICE above the xschem leaf cells).
* Until the logic exists (next issue) band, tail and the enables are preset inputs of this subcircuit, and
* perr and amp_ok come out to the bench; rst_n, lock and the register port come with the logic.
*
* Chain: refclk -> pfd -> cp -> lf -> vco (coil outside the cell) -> div2q -> I/Q routes -> div2 (on I; an
* identical dummy on Q) -> fbbuf -> tspc8 -> fb -> pfd.  Four outbufs make ph_i, ph_ib, ph_q, ph_qb, each
* driving a lane load.  pkdet watches the tank for the amplitude calibration.
.subckt gielo_pll vdd18 vss refclk ph_i ph_q ph_ib ph_qb perr amp_ok
+ band[3] band[2] band[1] band[0] tail[1] tail[0] bias_en bias_fast ldo_en vco_en cp_en hold
xbias bias_en bias_fast vdd18 vref_ldo vref_pk icp_ref vbv0 vbv1 vbv2 vmid vbn_cml vss bias
xldo ldo_en vref_ldo vdd18 vdd_vco vss ldo
xpfd refclk fb up upb dn dnb perr vdd18 vss pfd
xcp up upb dn dnb cp_en hold vmid icp_ref vctrl vdd18 vss cp
xlf vctrl vss lf
xvco tank_p tank_n vctrl band[3] band[2] band[1] band[0] tail[1] tail[0] vbv0 vbv1 vbv2 vco_en vdd_vco vss vco
xcoil tank_p tank_n vss coil
xpk tank_p tank_n vco_en vref_pk amp_ok vdd18 vss pkdet
xdq tank_p tank_n i_p i_n q_p q_n vbn_cml vdd18 vss div2q
* equal routes on all four wires
xri_p i_p ri_p vss iq_route
xri_n i_n ri_n vss iq_route
xrq_p q_p rq_p vss iq_route
xrq_n q_n rq_n vss iq_route
* feedback divider on I, identical dummy on Q
xd2 ri_p ri_n o_p o_n vbn_cml vdd18 vss div2
xd2q rq_p rq_n od_p od_n vbn_cml vdd18 vss div2
xfbb o_p o_n fbck vbn_cml vdd18 vss fbbuf
xdfb od_p od_n fbck_dummy vbn_cml vdd18 vss fbbuf
xts fbck fb vdd18 vss tspc8
* lane buffers and their loads
xob_i ri_p ri_n ph_i vbn_cml vdd18 vss outbuf
xob_ib ri_n ri_p ph_ib vbn_cml vdd18 vss outbuf
xob_q rq_p rq_n ph_q vbn_cml vdd18 vss outbuf
xob_qb rq_n rq_p ph_qb vbn_cml vdd18 vss outbuf
xll_i ph_i vss lane_load
xll_ib ph_ib vss lane_load
xll_q ph_q vss lane_load
xll_qb ph_qb vss lane_load
.ends gielo_pll
