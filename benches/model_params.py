"""Model parameters from block simulations"""
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_curves as mc  # noqa: E402
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pdsm_bias", "pdsm_gm_core", "pdsm_gm_aux", "pdsm_integ", "pdsm_ch2", "pdsm_comp"]
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
COMP_STEP_V = 0.1e-3
COMP_STEPS = 41
# C_int's test current: 0.31 V of differential swing in 10 us on 64 pF a side
CINT_CURRENT = 1e-6


class BenchError(Exception):
    pass


# Decks. Each is preceded by its title, the header and netlist (cells.spice) and pdsm_gm.

GM_AC = """\
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias

* thermopile: EMF across the source's two terminals, 20 kOhm in series
Vemf e vcmi dc 0 ac 1
Rtp e inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm

* ammeters into the integrator's virtual grounds
Vmp outp vgp 0
Vmn outn vgn 0
XCW1 vgp 0 cparasitic c=20f
XCW2 vgn 0 cparasitic c=20f
Xint vdd 0 vgp vgn vop von rst ib_int pdsm_integ
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f

* static controls behind 1 kOhm, CH1 in state 0
Vch chs 0 dc 0
Rch chs ch1 1k
Vrst rsts 0 dc 0
Rrst rsts rst 1k
Vc2 c2s 0 dc 0
Rc2 c2s ch2 1k
Vck cks 0 dc 0
Rck cks clk 1k

* DC point of the integrator: a differential feedback low-passed at 1e9 s
Ed d 0 vop von 1
Rd d df 1e9
Cd df 0 1
Gp 0 vgp df 0 1e-7
Gn vgn 0 df 0 1e-7
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
+ v(vop)={vdd/2} v(von)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}
.options method=gear reltol=1e-4

.control
op
let vcm_out = (v(vop) + v(von)) / 2
let vcm_vg = (v(vgp) + v(vgn)) / 2
echo "vcm_out = $&vcm_out"
echo "vcm_vg = $&vcm_vg"
ac lin 3 41e3 43e3

* output current (inn side minus inp side) against the EMF
let emf = v(e) - v(vcmi)
let idiff = i(Vmn) - i(Vmp)
let ph = 180 / pi * cph(idiff / emf)
let g = abs(idiff / emf) * 1e6
meas ac phase_deg find ph at=42e3
meas ac gm_us find g at=42e3
.endc
.end
"""

GM_DC = """\
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLI ib_int ib_int vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* input through the 20 kOhm source, outputs at an ideal virtual ground
Vin vs vcmi dc 0
Rtp vs inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm
Vop outp vx dc 0 ac 0.5 180
Von outn vx dc 0 ac 0.5
Cx vx 0 48p
Vch chs 0 dc 0
Rch chs ch1 1k
.options method=gear reltol=1e-4

.control
* CH1 state 0: offset current, transconductance, output conductance
op
let i0 = i(Von) - i(Vop)
echo "i_state0 = $&i0"
ac lin 1 100 100
let gout = -real(i(Von) - i(Vop)) / real(v(outn) - v(outp)) * 1e6
echo "gout_us = $&gout"
alter Vin dc = 1e-3
op
let i0s = i(Von) - i(Vop)
echo "i_state0_step = $&i0s"

* CH1 state 1: offset current
alter Vin dc = 0
alter Vch dc = $&vddv
op
let i1 = i(Von) - i(Vop)
echo "i_state1 = $&i1"
.endc
.end
"""

GM_DEMOD = """\
.include {etf}
.param tck = {{1/(42e3*32)}}
.param tper = {{32*tck}}
.csparam tper={{tper}}
.csparam tstop={{5*tper}}
* Supply ramp
* The run starts from 0 V (uic). At the zero first guess of an operating point the CH1
* drivers' c and cb are both low, so every chopper switch around the boosters' mirror
* nodes is off, and gmin and source stepping failed at some ETF phases.
Vdd vdd 0 PWL(0 0 {{2*tck}} {{vdd}})
* ETF poles at the drive's low level
.ic v(xetf.t1)=-1 v(xetf.t2)=-1
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias

* the bench ETF, noise-free, driven high in ticks 0 to 15 of every period
Vdrv drive 0 PULSE(0 {{vdd}} 0 2n 2n {{16*tck-2n}} {{tper}})
Xetf drive inp vcmi emf0 bench_etf vdd={{vdd}} phi={etf_deg} vpp={vpp} vos=0 noise=0 tsn={{tck}}
Xgm vdd 0 inp vcmi vgp vgn ch1 ib_gm pdsm_gm
XCW1 vgp 0 cparasitic c=20f
XCW2 vgn 0 cparasitic c=20f
Xint vdd 0 vgp vgn vop von int_rst ib_int pdsm_integ

* one reference held in every period, edges as the logic gives them; reset released
* at a period boundary
Vch chs 0 PULSE(0 {{vdd}} {{{theta}*tck}} 2n 2n {{16*tck-2n}} {{tper}})
Rch chs ch1 500
Vrst rsts 0 PWL(0 {{vdd}} {{tper}} {{vdd}} {{tper+2n}} 0)
Rrst rsts int_rst 500
.options klu
.save v(vop) v(von)

.control
* step capped at 100 ns, as in the whole-circuit decks
tran 20n $&tstop 0 100n uic

* Differential state at the strobes of periods 2 to 4 after the start
let vdiff = v(vop) - v(von)
let k = 2
while k le 4
  let at = (k + 31/32) * tper
  meas tran state find vdiff at=$&at
  echo "state_$&k = $&state"
  let k = k + 1
end
.endc
.end
"""

CINT = """\
.csparam ic={cint_current}
Vdd vdd 0 {{vdd}}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLG ib_gm ib_gm vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* reset released at 1 us, then a known current into vgp and out of vgn, +ic from 2 us and
* -ic from 12 us
Vrst rst 0 PWL(0 {{vdd}} 1u {{vdd}} 1.002u 0)
Xint vdd 0 vgp vgn vop von rst ib_int pdsm_integ
Idm vgn vgp PWL(0 0 2u 0 2.01u {cint_current} 12u {cint_current} 12.01u -{cint_current})
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Vc2 ch2 0 0
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f
Vck clk 0 0

* virtual-ground common mode from 1 GOhm, 0.1 nA at most beside ic
Vcm vcm 0 {{vcm_vg}}
Rcp vgp vcm 1G
Rcn vgn vcm 1G
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={{vdd-0.55}} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
.options method=gear reltol=1e-4
.save v(vop) v(von)

.control
tran 20n 22u 0 100n
let vdiff = v(vop) - v(von)
meas tran d1 find vdiff at=4u
meas tran d2 find vdiff at=12u
meas tran d3 find vdiff at=14u
meas tran d4 find vdiff at=22u

* slope -2 ic / C with +ic, +2 ic / C with -ic
let s1 = (d2 - d1) / 8u
let s2 = (d4 - d3) / 8u
let c = 4 * ic / (s2 - s1) * 1e12
echo "slope_pos = $&s1"
echo "slope_neg = $&s2"
echo "cint_pf = $&c"
.endc
.end
"""

OPAMP = """\
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLG ib_gm ib_gm vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* whole integrator, int_rst held low behind 1 kOhm, loaded by CH2 and the comparator
Vrst rsts 0 0
Rrst rsts int_rst 1k
Xint vdd 0 vgp vgn vop von int_rst ib_int pdsm_integ
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Xcmp vdd 0 cp cn clk q pdsm_comp
Cq q 0 5f
Vc2 c2s 0 0
Rc2 c2s ch2 1k
Vck cks 0 0
Rck cks clk 1k

* input at the virtual ground's common mode, DC feedback of 1/1000 through 1 GH
Vcm vcm 0 {vcm_vg}
Vacp acp vcm DC 0 AC 0.5
Vacn acn vcm DC 0 AC 0.5 180
Cbp acp vgp 1
Cbn acn vgn 1
Lfp fbp vgp 1G
Lfn fbn vgn 1G
Rfap vop fbp 1G
Rfan von fbn 1G
Rfbp fbp vcm 1Meg
Rfbn fbn vcm 1Meg
.nodeset v(xbias.ng)=0.22 v(xbias.pg)={vdd-0.55} v(xbias.ncas)=0.42 v(xbias.nd2)=0.2 v(xbias.ns)=0.07 v(xbias.nrc)=0.14
.options method=gear reltol=1e-4
.control
op
ac dec 1 0.01 0.1
let a = -(v(vop) - v(von)) / (v(vgp) - v(vgn))
let adb = db(a)
let g0 = adb[0]
echo "gain_db = $&g0"
.endc
.end
"""

LIMITS = """\
.param vstep=20m
.csparam vhi={vcm_vg + 20m}
.csparam vlo={vcm_vg - 20m}
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLG ib_gm ib_gm vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Vrst rsts 0 0
Rrst rsts int_rst 1k

* open loop: the virtual grounds held 40 mV apart drive both outputs to their limits
Vgp vgp 0 dc {vcm_vg + vstep}
Vgn vgn 0 dc {vcm_vg - vstep}
Xint vdd 0 vgp vgn vop von int_rst ib_int pdsm_integ
Xch2 vdd 0 vop von cp cn ch2 pdsm_ch2
Vc2 ch2 0 0
.options method=gear reltol=1e-4
.control
op
let a = v(vop)
let b = v(von)
echo "vop_neg = $&a"
echo "von_neg = $&b"
alter Vgp dc = $&vlo
alter Vgn dc = $&vhi
op
let a = v(vop)
let b = v(von)
echo "vop_pos = $&a"
echo "von_pos = $&b"
.endc
.end
"""

COMP = """\
* the input steps by {step} V at every decision, -{half} V to +{half} V, from two
* integrator-output models at vdd/2; clk of 1 us behind 500 Ohm; CH2 straight
.param vcm={{vdd/2}}
Vsup vdd 0 {{vdd}}
Vdif dif 0 pwl(0 {start} {stop_t} {stop})
Bap sap 0 v = {{vcm}} + 0.5*v(dif)
Ban san 0 v = {{vcm}} - 0.5*v(dif)
Rap sap ap 10k
Ran san an 10k
Cap ap 0 24p
Can an 0 24p
Vch2 ch2 0 0
Vclk sclk 0 pulse(0 {{vdd}} 0.5u 5n 5n 495n 1u)
Rclk sclk clk 500
XCH2 vdd 0 ap an bp bn ch2 pdsm_ch2
XCWP bp 0 cparasitic c=20f
XCWN bn 0 cparasitic c=20f
XCMP vdd 0 bp bn clk q pdsm_comp
Cq q 0 5f
.options method=gear reltol=1e-4
.save v(clk) v(q) v(ap) v(an)
.control
* step held at 2 ns: with 50 ns the run at ff, 1.32 V, -40 C stopped with 'timestep too small'
tran 2n {tstop} 0 2n
linearize v(clk) v(q) v(ap) v(an)
wrdata comp.dat v(clk) v(q) v(ap) v(an)
.endc
.end
"""

NOISE = """\
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm ib_int vcmi pdsm_bias
XMLI ib_int ib_int vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* the 20 kOhm thermopile is counted: the EMF drives inp through it
Vin e vcmi dc 0 ac 1
Rtp e inp 20k
Xgm vdd 0 inp vcmi outp outn ch1 ib_gm pdsm_gm
Vop outp vx 0
Von outn vx 0
Cx vx 0 48p
Vch chs 0 dc 0
Rch chs ch1 1k
Bout o 0 V = 1e4 * (i(Von) - i(Vop))
.control
noise v(o) Vin lin 3 41e3 43e3
setplot noise1
let vn = inoise_spectrum[1] * 1e9
echo "noise_nv = $&vn"
.endc
.end
"""


def spiceinit():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    return "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" + "".join(
        f"osdi {os.path.join(osdi, name)}.osdi\n" for name in OSDI)


def prepare(run_dir):
    """Write the corner's header and netlist as cells.spice, and the .spiceinit."""
    try:
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set") from exc
    for cell in CELLS:
        if f".subckt {cell} " not in netlist.lower():
            raise BenchError(f"the netlist holds no {cell}")
    with open(os.path.join(run_dir, "cells.spice"), "w") as f:
        f.write(header + "\n" + netlist + "\n")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(spiceinit())


def ngspice(run_dir, name, body, params=None):
    """Run one deck in run_dir; return its output. Fails on a non-zero exit or an error."""
    lines = [f"model_params {name}", ".include cells.spice",
             ".include " + os.path.join(ROOT, "spice", "pdsm_gm.spice")]
    lines += [f".param {key}={value!r}" for key, value in (params or {}).items()]
    deck = "\n".join(lines) + "\n" + body
    with open(os.path.join(run_dir, f"{name}.sp"), "w") as f:
        f.write(deck)
    print(f"model_params: {name}", flush=True)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True)
    text = run.stdout + run.stderr
    with open(os.path.join(run_dir, f"{name}.log"), "w") as f:
        f.write(text)
    if run.returncode != 0 or "rror" in text or "Transient op" in text:
        raise BenchError(f"ngspice {name}: exit {run.returncode} or an error (see {name}.log)")
    return run.stdout


def figures(text, names):
    try:
        return pm.read_figures(text, names)
    except pm.MeasureError as exc:
        raise BenchError(str(exc)) from exc


def step_per_period(states):
    """Mean step of the integrator state from one strobe to the next (V)."""
    if len(states) < 2 or not all(math.isfinite(v) for v in states):
        raise BenchError(f"states {states} are not two or more numbers")
    return (states[-1] - states[0]) / (len(states) - 1)


def balance_mu(step0, step1):
    """The bitstream mean that balances the two references' steps: step0 / (step0 - step1)."""
    if not step0 * step1 < 0:
        raise BenchError(f"steps {step0:.4g} and {step1:.4g} V do not have opposite signs")
    return step0 / (step0 - step1)


def demodulation_lag(run_dir, geometry, etf_deg):
    """The front end's lag as the loop sees it: the integrator's step per period with each
    reference of the geometry held, on the bench ETF, gives the balance mu, and the lag is
    the EMF delay at which the ideal demodulation's mu* equals it (deg)."""
    steps = []
    for theta in (geometry.theta0, geometry.theta1):
        body = GM_DEMOD.format(etf=os.path.join(ROOT, "benches", "etf.inc"), etf_deg=etf_deg,
                               vpp=geometry.vpp, theta=theta)
        text = ngspice(run_dir, f"gm_demod_{theta}", body)
        states = figures(text, [f"state_{k}" for k in range(2, 5)])
        steps.append(step_per_period([states[f"state_{k}"] for k in range(2, 5)]))
    mu = balance_mu(*steps)
    try:
        lag = mc.lag_of_mu(mu, etf_deg, geometry)
    except ms.ModelError as exc:
        raise BenchError(str(exc)) from exc
    print(f"demodulation: steps {1e3 * steps[0]:.4f} and {1e3 * steps[1]:.4f} mV a period with the "
          f"references {geometry.phi0_deg} and {geometry.phi1_deg} deg held, balance mu {mu:.6f}, "
          f"lag {lag:.4f} deg", flush=True)
    return lag


def chopped_offset(i_state0, i_state1, i_state0_step, step=1e-3):
    """The gm-stage's offset from its output current (into outn minus into outp) at zero
    input in both CH1 states and at a step of the input in state 0:
    i = s (gm (v + vos)) + ires with s = +1 in state 0, -1 in state 1.
    Returns gm (S), vos (V, chopped) and ires (A, unchopped)."""
    gm = (i_state0_step - i_state0) / step
    if not gm > 0:
        raise BenchError(f"transconductance {gm:.3g} S is not positive")
    return gm, (i_state0 - i_state1) / (2 * gm), (i_state0 + i_state1) / 2


def integrator_capacitance(text):
    """C_int a side (pF) from the C_int deck's output; fails unless it is positive."""
    value = figures(text, ["cint_pf"])["cint_pf"]
    if not value > 0:
        raise BenchError(f"C_int {value:.4g} pF is not positive: the state moved against the test current")
    return value


def output_limits(vop_neg, von_neg, vop_pos, von_pos, vcm):
    """Lowest and highest integrator output from both polarities of an open-loop drive;
    each output must swing across the common mode in both."""
    if not (vop_neg < vcm < von_neg and von_pos < vcm < vop_pos):
        raise BenchError(f"the outputs ({vop_neg:.3f}, {von_neg:.3f}) and ({vop_pos:.3f}, "
                         f"{von_pos:.3f}) do not straddle the common mode {vcm:.3f}")
    return min(vop_neg, von_pos), max(von_neg, vop_pos)


def decisions(t, clk, q, vin, vdd, settle=0.4e-6):
    """Each decision of a clocked comparator: the input at the clock's rising edge and
    q settle later. Fails where q is not a clean logic level."""
    above = clk > vdd / 2
    rising = [i for i in range(1, len(t)) if above[i] and not above[i - 1]]
    if not rising:
        raise BenchError("no clock edge")
    out = []
    for i in rising:
        at = t[i] + settle
        if at > t[-1]:
            break
        level = float(np.interp(at, t, q))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"q = {level:.3f} V at {at:.3g} s is not a logic level")
        out.append((float(vin[i]), level > vdd / 2))
    return out


def trip_point(pairs):
    """Input at which the decisions change from 0 to 1, from (input, decision) pairs:
    the middle between the highest 0 and the lowest 1. Fails where the decisions are
    not one step (a 1 below a 0) or one side is missing."""
    zeros = [v for v, d in pairs if not d]
    ones = [v for v, d in pairs if d]
    if not zeros or not ones:
        raise BenchError("the decisions do not change over the ramp")
    if max(zeros) > min(ones):
        raise BenchError(f"a 1 at {min(ones):.3g} V lies below a 0 at {max(zeros):.3g} V")
    return (max(zeros) + min(ones)) / 2


def comparator_offset(run_dir, vdd):
    half = (COMP_STEPS - 1) / 2 * COMP_STEP_V
    # the ramp crosses each step's value at the clock edge (0.5 us + k us)
    start = -half - 0.5 * COMP_STEP_V
    stop_t = COMP_STEPS * 1e-6
    body = COMP.format(step=COMP_STEP_V, half=half, start=start, stop_t=stop_t,
                       stop=start + COMP_STEPS * COMP_STEP_V, tstop=stop_t + 0.2e-6)
    ngspice(run_dir, "comp", body)
    try:
        t, (clk, q, ap, an) = pm.read_wrdata(os.path.join(run_dir, "comp.dat"), 4)
    except pm.MeasureError as exc:
        raise BenchError(str(exc)) from exc
    return trip_point(decisions(t, clk, q, ap - an, vdd))


def block_parameters(run_dir, vdd, geometry=pm.LONG, etf_deg=None, noise=False):
    """Simulate the blocks at the corner; return the model's plusargs. The lag is taken
    in the geometry at its ETF phase (by default the corner's)."""
    etf_deg = etf_phase(geometry) if etf_deg is None else etf_deg
    prepare(run_dir)
    ac = figures(ngspice(run_dir, "gm_ac", GM_AC), ["vcm_out", "vcm_vg", "phase_deg", "gm_us"])
    dc = figures(ngspice(run_dir, "gm_dc", GM_DC), ["i_state0", "i_state0_step", "i_state1", "gout_us"])
    cint_pf = integrator_capacitance(ngspice(run_dir, "cint", CINT.format(cint_current=CINT_CURRENT),
                                             {"vcm_vg": ac["vcm_vg"]}))
    amp = figures(ngspice(run_dir, "opamp", OPAMP, {"vcm_vg": ac["vcm_vg"]}), ["gain_db"])
    lim = figures(ngspice(run_dir, "limits", LIMITS, {"vcm_vg": ac["vcm_vg"]}),
                  ["vop_neg", "von_neg", "vop_pos", "von_pos"])
    if not -90 < ac["phase_deg"] <= 0:
        raise BenchError(f"front-end phase {ac['phase_deg']} deg is not a lag near 0")
    _, vos, ires = chopped_offset(dc["i_state0"], dc["i_state1"], dc["i_state0_step"])
    lag = demodulation_lag(run_dir, geometry, etf_deg)
    print(f"front-end phase: {ac['phase_deg']:.4f} deg at 42 kHz (ac, CH1 held); the model takes "
          f"{-lag:.4f} deg, the lag of the demodulation")
    vout_min, vout_max = output_limits(lim["vop_neg"], lim["von_neg"], lim["vop_pos"],
                                       lim["von_pos"], ac["vcm_out"])
    params = {
        "gm_us": ac["gm_us"],
        "phase_deg": -lag,
        "vos_mv": vos * 1e3,
        "ires_na": ires * 1e9,
        "gout_us": dc["gout_us"],
        "cint_pf": cint_pf,
        "gain_db": amp["gain_db"],
        "vout_min": vout_min,
        "vout_max": vout_max,
        "vcm": ac["vcm_out"],
        "cmp_vos_mv": comparator_offset(run_dir, vdd) * 1e3,
    }
    if noise:
        params["noise_nv"] = figures(ngspice(run_dir, "noise", NOISE), ["noise_nv"])["noise_nv"]
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value} is not finite")
    return params


def write_parameters(run_dir, params, name="model.params", show=True):
    """Write the plusargs, one a line, and print them as figures unless show is false."""
    with open(os.path.join(run_dir, name), "w") as f:
        for key, value in params.items():
            f.write(f"+{key}={value:.9g}\n")
    if show:
        for key, value in params.items():
            print(f"{key} = {value:.6g}")


def environment():
    """Run folder, supply and ETF phase of the corner, from signoff's environment."""
    try:
        return (os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_ETF_DEG"]))
    except KeyError as exc:
        raise BenchError(f"{exc.args[0]} is not set") from exc
    except ValueError as exc:
        raise BenchError(f"signoff's environment: {exc}") from exc


def etf_phase(geometry):
    """The corner's ETF phase of a geometry (deg), from signoff's environment."""
    name = "SIGNOFF_ETF_DEG" if geometry.name == "long" else f"SIGNOFF_ETF_{geometry.name.upper()}_DEG"
    try:
        value = float(os.environ[name])
    except KeyError as exc:
        raise BenchError(f"{name} is not set") from exc
    except ValueError as exc:
        raise BenchError(f"{name}: {exc}") from exc
    if not geometry.etf_cold_deg <= value <= geometry.etf_hot_deg:
        raise BenchError(f"{name} = {value} lies outside the {geometry.name} geometry's line")
    return value


def geometry_plusargs(geometry, etf_deg, vpp=None):
    """The model's plusargs of a geometry: the logic's reference pair, the ETF phase and EMF."""
    vpp = geometry.vpp if vpp is None else vpp
    return [f"+etf_short={int(geometry.name == 'short')}", f"+etf_deg={etf_deg:.9g}",
            f"+etf_vpp_uv={vpp * 1e6:.9g}"]


if __name__ == "__main__":
    try:
        run_dir, vdd, _ = environment()
        write_parameters(run_dir, block_parameters(run_dir, vdd, noise=True))
    except (BenchError, OSError) as exc:
        print(f"model_params: {exc}", file=sys.stderr)
        sys.exit(1)
