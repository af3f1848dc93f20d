* routes: the equal I and Q wires of the top level from div2q's ports to their loads (div2 or its dummy, and two
* outbuf inputs each), outside the drawn block, whose own wiring comes with its extracted netlist.  One instance
* a wire; I and Q use the same model, so the quadrature bench sees no systematic skew from routing outside the
* block (architecture, Blocks and ports, lane_load row; DR-8).
* Each wire: about 300 um of met2, 1 um wide (0.125 ohm/sq: 38 ohm) with about 0.066 fF/um to substrate and
* neighbours (20 fF): two pi sections of 19 ohm, 5 + 10 + 5 fF.
.subckt iq_route a b vss
r1 a m 19
r2 m b 19
c1 a vss 5f
c2 m vss 10f
c3 b vss 5f
.ends iq_route
