* Bench ETF (electrothermal filter) of the nunatak-phase benches; bench elements only,
* outside the IP.
*
* drive (0..vdd square wave from the logic's bridge) -> heater (+-1) -> thermal
* low-pass of two equal RC poles, tau = tan(-phi/2)/omega, so the fundamental lags the
* drive by exactly phi (etf_deg) -> EMF scaled to 400 uVpp (closed-form peak of the
* steady-state response of two equal poles to a square wave) -> in series with the
* 20 kOhm thermopile between inp and inn; inn is the bias cell's vcmi.
* Noise: devices are silent in transient, so the thermopile's resistor noise
* (4kTR at the temperature that the phase stands for) and the amplifier's, at its
* 14 nV/rtHz limit, are one seeded trrandom source held for steps of tsn:
* sigma = e / sqrt(2*tsn) keeps the density e below 1/(2*tsn). noise scales it
* (0: noise-free).
* emf0 is the noise-free EMF, for the bench's ideal demodulation; vos is a DC input
* offset that a bench may add (the headroom bench's 3-sigma gm-stage offset).
.subckt bench_etf drive inp inn emf0 params: vdd=1.2 phi=-43.8 vos=0 noise=1 tsn=100n
.param f0 = 42e3
.param w0 = {2*3.141592653589793*f0}
.param tau = {tan(-phi*3.141592653589793/360)/w0}
.param xh = {0.5/f0/tau}
.param ah = {exp(-xh)}
.param zh = {(1-ah)/(1+ah)}
.param y0 = {(-1+ah+(1+zh)*xh*ah)/(1+ah)}
.param sp = {min(max(1+(y0-1)/(1+zh), 0), xh)}
.param ypk = {max(1-(1+zh)*sp*exp(-sp)+(y0-1)*exp(-sp), -y0)}
.param emf_gain = {200e-6/ypk}
* temperature that the phase stands for (-60 deg at -40 C, -20 deg at 125 C)
.param tk = {273.15 - 40 + (phi + 60)*165/40}
.param en = {sqrt(4*1.380649e-23*tk*20e3 + 14e-9*14e-9)}
.param sig = {noise*en/sqrt(2*tsn)}
Bheat h 0 V = 2*v(drive)/{vdd} - 1
Rth1 h t1 1k
Cth1 t1 0 {tau/1k}
Bbuf t1b 0 V = v(t1)
Rth2 t1b t2 1k
Cth2 t2 0 {tau/1k}
Bemf emf0 0 V = {emf_gain}*v(t2)
Vnoise nz 0 dc 0 trrandom(2 {tsn} 0 {sig} 0)
Bsrc tp inn V = v(emf0) + v(nz) + {vos}
Rtp tp inp 20k
.ends bench_etf
