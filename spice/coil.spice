* coil: the tank inductor as a pi model, outside the drawn VCO cell (architecture "Blocks and ports").
* Differential L = 2.0 nH between tank_p and tank_n: the largest of the allowed 1.5 to 2.0 nH, so that a
*   given swing needs the least current (Rp = Q w L = 616 Ohm differential at 4.9 GHz).
* Series R = w L / Q = 2 pi 4.9 GHz 2.0 nH / 10 = 6.16 Ohm: Q = 10 at 4.9 GHz.
* Each end: 40 fF of oxide to the substrate in series with 300 Ohm of substrate resistance to vss.
.subckt coil tank_p tank_n vss
.param lcoil=2.0n rs_coil={2*3.14159265*4.9e9*lcoil/10}
Ls   tank_p nmid {lcoil}
Rs   nmid   tank_n {rs_coil}
Cox1 tank_p nsub1 40f
Rsub1 nsub1 vss 300
Cox2 tank_n nsub2 40f
Rsub2 nsub2 vss 300
.ends coil
