startup: pdsm_bias start-up under a supply ramp

.param ramp_us=1
.csparam ramp_us={ramp_us}
.csparam vddv={vdd}

.include ../spice/pdsm_bias.spice
.include ../spice/pdsm_gm_core.spice
.include ../spice/pdsm_gm_aux.spice
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_integ.spice

* Supply ramp after 1 us, 1 Ohm source
Vsup vsrc 0 PWL(0 0 1u 0 {1u+ramp_us*1u} {vdd})
Rsup vsrc vramp 1
* ammeters: the cell's own supply pin, and each bias output into its consumer
Vmc vramp vdd_c 0
Vmg ib_gm_l ib_gm 0
Vmi ib_int_l ib_int 0

Xdut vdd_c 0 ib_gm ib_int vcmi pdsm_bias

* consumers on the ramped supply: the gm-stage on ib_gm, with vcmi on inn and the
* thermopile's 20 kOhm to inp, and the integrator on ib_int
Rtp vcmi inp 20k
Xgm vramp 0 inp vcmi vgp vgn ch1 ib_gm_l pdsm_gm
Xint vramp 0 vgp vgn vop von rst ib_int_l pdsm_integ
XCW1 vgp 0 cparasitic c=20f
XCW2 vgn 0 cparasitic c=20f

* CH1 and int_rst held low behind 1 kOhm
Vch chs 0 dc 0
Rch chs ch1 1k
Vrst rsts 0 dc 0
Rrst rsts rst 1k

.options method=gear reltol=1e-4
.save v(vramp) i(Vmc) i(Vmg) i(Vmi) v(vcmi)
+ @n.xdut.xmpu.nsg13_lv_pmos[ids] @n.xdut.xmsu.nsg13_lv_nmos[ids]

.control
let tstop = (ramp_us + 101) * 1e-6
tran 50n $&tstop 0 200n
let ig = i(Vmg)
let ii = i(Vmi)
let ic = i(Vmc)
let np = length(time)
let last = np - 1
let igf = ig[last]
let iif = ii[last]
let thr = 0.9 * igf
let vth95 = 0.95 * vddv
* Time from 95% supply to 90% of the final ib_gm
* first time the supply reaches 95%
let t95 = -1
let k = 0
while k < np
  if v(vramp)[k] >= vth95
    let t95 = time[k]
    break
  end
  let k = k + 1
end
* last upward crossing of 90% of the final ib_gm current
let tup = -1
let k = 1
while k < np
  if ig[k-1] < thr
    if ig[k] >= thr
      let tup = time[k-1] + (thr - ig[k-1]) * (time[k] - time[k-1]) / (ig[k] - ig[k-1])
    end
  end
  let k = k + 1
end
* a dead cell (final current under 1 uA) or a supply that never reached
* 95% has no on-time: report the whole run after the ramp, which fails
let ton = (tup - t95) * 1e6
if ton < 0
  let ton = 0
end
if tup < 0
  let ton = 0
  if ig[0] < thr
    let ton = (time[last] - t95) * 1e6
  end
end
if igf < 1e-6
  let ton = (time[last] - t95) * 1e6
end
if t95 < 0
  let ton = time[last] * 1e6
end
* Final currents and vcmi
let i_gm_ua = igf * 1e6
let i_int_ua = iif * 1e6
let vcmi_v = v(vcmi)[last]
let i_total_ua = ic[last] * 1e6
let ipu = @n.xdut.xmpu.nsg13_lv_pmos[ids]
let isu = @n.xdut.xmsu.nsg13_lv_nmos[ids]
let i_start_na = (abs(ipu[last]) + abs(isu[last])) * 1e9
echo "t_on_us = $&ton"
echo "i_gm_ua = $&i_gm_ua"
echo "i_int_ua = $&i_int_ua"
echo "vcmi_v = $&vcmi_v"
echo "i_total_ua = $&i_total_ua"
echo "i_start_na = $&i_start_na"
.endc
.end
