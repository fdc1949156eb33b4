* Bench ETF, outside the IP

.subckt bench_etf drive inp inn emf0 params: vdd=1.2 phi=-43.8 vpp=400u vos=0 noise=1 tsn=100n
* Thermal low-pass
* two equal poles, tau = tan(-phi/2)/omega, so the fundamental lags the drive by phi;
* the EMF is scaled to vpp from the closed-form peak of the square-wave response
.param f0 = 42e3
.param w0 = {2*3.141592653589793*f0}
.param tau = {tan(-phi*3.141592653589793/360)/w0}
.param xh = {0.5/f0/tau}
.param ah = {exp(-xh)}
.param zh = {(1-ah)/(1+ah)}
.param y0 = {(-1+ah+(1+zh)*xh*ah)/(1+ah)}
.param sp = {min(max(1+(y0-1)/(1+zh), 0), xh)}
.param ypk = {max(1-(1+zh)*sp*exp(-sp)+(y0-1)*exp(-sp), -y0)}
.param emf_gain = {vpp/2/ypk}
* Noise
* Devices are silent in transient, so the thermopile's 4kTR (at the temperature that the
* phase stands for) and the amplifier's 14 nV/rtHz limit are one seeded trrandom source held
* for steps of tsn: sigma = e / sqrt(2*tsn) keeps the density e below 1/(2*tsn).
* The temperature is read on the long geometry's line; the short geometry's transistor
* runs are noise-free.
.param tk = {273.15 - 40 + (phi + 60)*165/40}
.param en = {sqrt(4*1.380649e-23*tk*20e3 + 14e-9*14e-9)}
.param sig = {noise*en/sqrt(2*tsn)}
* heater and thermal poles
Bheat h 0 V = 2*v(drive)/{vdd} - 1
Rth1 h t1 1k
Cth1 t1 0 {tau/1k}
Bbuf t1b 0 V = v(t1)
Rth2 t1b t2 1k
Cth2 t2 0 {tau/1k}
Bemf emf0 0 V = {emf_gain}*v(t2)
* EMF in series with the 20 kOhm thermopile; vos is a bench input offset
Vnoise nz 0 dc 0 trrandom(2 {tsn} 0 {sig} 0)
Bsrc tp inn V = v(emf0) + v(nz) + {vos}
Rtp tp inp 20k
.ends bench_etf
