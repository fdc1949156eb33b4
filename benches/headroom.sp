headroom: integrator outputs against the rails, +1.5 mV input offset
.param vdd=1.2 etf_deg=-43.8
* Timing
* bench clock of 32 ticks a period; the integrator reset releases at tstart, and period k
* of the bitstream starts 32 k ticks later
.param tck = {1/(42e3*32)}
.param tstart = {34*tck}
.param tend = {tstart + 32*32*tck}
.param tstop = {tend + tck}
.csparam tstart={tstart}
.csparam tend={tend}
.csparam tstop={tstop}
.csparam vddv={vdd}
.include ../spice/pdsm_gm.spice
.include ../spice/pdsm_top.spice
.include etf.inc

* 3-sigma gm-stage offset in series with the thermopile
.param vos_in=1.5m noise_scale=1
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pdsm_ctrl_cosim.vvp"]
.include whole.inc

.options method=gear reltol=1e-4
.save v(xtop.vop) v(xtop.von) v(bs)

.control
tran 20n $&tstop 0 1u

* cost of the run
let time_points = length(time)
echo "time_points = $&time_points"
rusage time tranpoints

* Smallest distance from a rail
* over 32 periods after reset release, which hold many of the loop's limit cycles
meas tran pmax max v(xtop.vop) from=$&tstart to=$&tend
meas tran pmin min v(xtop.vop) from=$&tstart to=$&tend
meas tran nmax max v(xtop.von) from=$&tstart to=$&tend
meas tran nmin min v(xtop.von) from=$&tstart to=$&tend
let m = pmin
if nmin lt m
  let m = nmin
end
if vddv - pmax lt m
  let m = vddv - pmax
end
if vddv - nmax lt m
  let m = vddv - nmax
end
let margin_mv = m * 1000
let swing_p_mv = (pmax - pmin) * 1000
let swing_n_mv = (nmax - nmin) * 1000
echo "margin_mv = $&margin_mv"
echo "swing_p_mv = $&swing_p_mv"
echo "swing_n_mv = $&swing_n_mv"
.endc
.end
