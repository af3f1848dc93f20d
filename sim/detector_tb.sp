* detector_tb: the peak detector's trip amplitude for the mismatch row pkdet_sigma (Gielo specification,
* pkdet_sigma: sigma of detector.trip_v over 30 mismatch samples at tt).  One short run a sample: tank sines
* at 4.9 GHz around 0.4 vdd, en at 5 ns, the differential peak held at 0.70 V (0.70 x vdd/1.8) while the
* detector settles, then ramped to 0.92 V (scaled alike) over 150 to 590 ns, 0.5 V/us: more than 3 sigma
* of the first cut's estimate either side of the 0.82 V trip and of the lower mean under mismatch models.  trip_v is the amplitude when amp_ok first rises after
* 150 ns (amp_ok may pulse before; the logic does not read it then).  vref_pk is the bias cell's
* 0.30 vdd18 as an ideal fraction of the supply, so the figure is the detector's own spread.  The ramp is
* twice sim/pkdet_tb.sp's, so the comparator's lag raises the mean by a few mV against that bench; the
* sigma is the row.  signoff supplies models, temperature, seed, vdd and the cells, so the deck includes
* nothing: signoff sim signoff/gielo.toml detector --corner tt [--samples 0] runs it while designing.
.param f0=4.9e9
.option method=trap

Vdd vdd18 0 {vdd}
Vref vref_pk 0 {0.30*vdd}
Ven en 0 PWL(0 0 5n 0 5.1n {vdd})
Bamp amp_c 0 V = {vdd/1.8}*(0.70 + 0.22*min(max((time-150n)/440n, 0), 1))
Btp tank_p 0 V = 0.4*{vdd} + 0.5*v(amp_c)*sin(2*3.14159265358979*{f0}*time)
Btn tank_n 0 V = 0.4*{vdd} - 0.5*v(amp_c)*sin(2*3.14159265358979*{f0}*time)
Xdut tank_p tank_n en vref_pk amp_ok vdd18 0 pkdet
Cout amp_ok 0 5f

.control
* the run ends once amp_ok is high after 150 ns: nothing after the trip is read
stop when time > 150n when v(amp_ok) > 1.5
tran 5p 590n 0 5p
meas tran t_trip WHEN v(amp_ok)=0.9 RISE=1 TD=150n
meas tran trip_v FIND v(amp_c) AT=t_trip
.endc
.end
