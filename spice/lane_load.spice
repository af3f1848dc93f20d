* lane_load: the load of one lane phase at the end of its route from outbuf.
* 1 mm of met3 (100 ohm, 150 fF in all) as a three-section RC ladder of 33.3 ohm and 50 fF a section,
* then the four lane inputs (30 fF each) at the far end, node far.
.subckt lane_load in vss
r1 in w1 33.3
c1 w1 vss 50f
r2 w1 w2 33.3
c2 w2 vss 50f
r3 w2 far 33.4
c3 far vss 50f
* four lane sampler inputs, 30 fF each
cl1 far vss 30f
cl2 far vss 30f
cl3 far vss 30f
cl4 far vss 30f
.ends lane_load
