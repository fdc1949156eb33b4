comp_tran: CH2 swap quad and comparator, decisions at +-1 mV and +-300 mV

.param vdd=1.2
.param vcm={vdd/2}
.include ../spice/pdsm_ch2.spice
.include ../spice/pdsm_comp.spice

vsup vdd 0 {vdd}

* Integrator-output models, 10 kOhm and 24 pF a side
* periods 1..8 (4 us each): +300, -1, +1, -300 mV with ch2 = 0, then -1, +300, -300,
* +1 mV with ch2 = 1; period 0 sets q = 0 and is not judged
vdif dif 0 pwl(0 -0.3  4u -0.3  4.01u 0.3  8u 0.3  8.01u -1m  12u -1m  12.01u 1m
+ 16u 1m  16.01u -0.3  20u -0.3  20.01u -1m  24u -1m  24.01u 0.3  28u 0.3  28.01u -0.3
+ 32u -0.3  32.01u 1m)
bap sap 0 v = {vcm} + 0.5*v(dif)
ban san 0 v = {vcm} - 0.5*v(dif)
rap sap ap 10k
ran san an 10k
cap ap 0 24p
can an 0 24p

* Bridge outputs, 5 ns edges behind 500 Ohm
* clk rises 3.2 us into each period (13 time constants of settling) and stays high 744 ns
vch2 sch2 0 pwl(0 0 20u 0 20.005u {vdd})
rch2 sch2 ch2 500
vclk sclk 0 pulse(0 {vdd} 3.2u 5n 5n 739n 4u)
rclk sclk clk 500

XCH2 vdd 0 ap an bp bn ch2 pdsm_ch2
XCWP bp 0 cparasitic c=20f
XCWN bn 0 cparasitic c=20f
XCMP vdd 0 bp bn clk q pdsm_comp
* adc_bridge input
cq q 0 5f

.options method=gear reltol=1e-4
.save v(vdd) v(q) v(clk) v(bp) v(bn) v(ap) v(an) i(vsup)
.tran 1n 39.2u

.control
run
meas tran vdd_v find v(vdd) at=100n
let vh = vdd_v/2
* Count wrong decisions
* q 250 ns after the clk edge and at the end of the hold; expected q of periods 1..8
let qexp = vector(8)
let qexp[0] = 1
let qexp[1] = 0
let qexp[2] = 1
let qexp[3] = 0
let qexp[4] = 1
let qexp[5] = 0
let qexp[6] = 1
let qexp[7] = 0
let nerr = 0
let k = 1
while k <= 8
  let trise = k*4u + 3.2u + 2.5n
  let tchk = trise + 250n
  let thold = trise + 4u - 20n
  meas tran qa find v(q) at=$&tchk
  meas tran qb find v(q) at=$&thold
  let da = qa gt vh
  let db = qb gt vh
  if da ne qexp[k-1]
    let nerr = nerr + 1
  end
  if db ne qexp[k-1]
    let nerr = nerr + 1
  end
  let k = k + 1
end
echo "errors = $&nerr"
* Worst decision time
* defined only when every decision is right, so that q has an edge in each evaluation
if nerr = 0
  let tworst = 0
  let nbad = 0
  let k = 1
  while k <= 8
    let trise = k*4u + 3.2u + 2.5n
*   a failed measure would keep the last value: reset it, and count it
    let tq = 0
    if qexp[k-1] = 1
      meas tran tq when v(q)=$&vh rise=1 td=$&trise
    else
      meas tran tq when v(q)=$&vh fall=1 td=$&trise
    end
    let dt = tq - trise
    if dt lt 0
      let nbad = nbad + 1
    end
    if dt gt tworst
      let tworst = dt
    end
    let k = k + 1
  end
  let tdns = tworst*1e9
  if nbad = 0
    echo "t_dec_ns = $&tdns"
  else
    echo "t_dec_ns not measured: q edge missing"
  end
else
  echo "t_dec_ns not measured: wrong decisions"
end
* Static current, clk low and inputs steady
meas tran isup avg i(vsup) from=36.45u to=39.15u
let ina = -isup*1e9
echo "i_static_na = $&ina"
.endc
.end
