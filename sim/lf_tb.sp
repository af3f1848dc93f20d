* lf_tb: Gielo loop filter lf alone, its R, C1 and C2 at the corner, for the loop model (model/pll.py and the
* real-number loop take them as r_ohm, c1_f, c2_f).  A 1 A AC current into vctrl; at 1 MHz (where
* w R C1 is about 3, so all three elements show) the node voltages give, with vc = v(vctrl), vz = v(x1.nz):
*   current balance  1 = jw C2 vc + jw C1 vz  (two real equations)  ->  C1 = 1 / (w (re vz im vc / re vc - im vz)),
*                                                                        C2 = -C1 re vz / re vc
*   resistor         R = re((vc - vz) / (jw C1 vz))
* then checks |Z| of the fitted R, C1, C2 against the simulated |Z| at 100 kHz and 10 MHz.
* Figures: lf_r_ohm, lf_c1_f, lf_c2_f, lf_fit_err_100k_pct, lf_fit_err_10m_pct.
.include header.spice
.include cells.spice
.option method=trap
iin 0 vctrl dc 0 ac 1
x1 vctrl 0 0 lf
.ac dec 20 1k 100meg
.control
run
let w = 2*pi*frequency
let vc = v(vctrl)
let vz = v(x1.nz)
let c1v = 1/(w*(real(vz)*imag(vc)/real(vc) - imag(vz)))
let c2v = -c1v*real(vz)/real(vc)
let rv = real((vc - vz)/(j(w)*c1v*vz))
meas ac lf_c1_f find c1v at=1meg
meas ac lf_c2_f find c2v at=1meg
meas ac lf_r_ohm find rv at=1meg
let s = j(w)
let zfit = (1 + s*lf_r_ohm*lf_c1_f)/(s*(lf_c1_f + lf_c2_f)*(1 + s*lf_r_ohm*lf_c1_f*lf_c2_f/(lf_c1_f + lf_c2_f)))
let ferr = 100*abs(mag(zfit)/mag(vc) - 1)
meas ac lf_fit_err_100k_pct find ferr at=100k
meas ac lf_fit_err_10m_pct find ferr at=10meg
.endc
.end
