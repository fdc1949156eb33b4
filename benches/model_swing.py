"""model_swing bench: integrator swing of the model in both geometries"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params as mp  # noqa: E402
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402

INPUT_OFFSET_MV = 1.5
# A build with conversions of 64 periods puts 1024 CH2 toggles at as many loop states
# into 2^16 periods; the product's build gives one toggle and a whole conversion each side.
TOGGLE_CONV_LOG2 = 6
TOGGLE_PERIODS = 2 ** 16
FULL_PERIODS = 2 ** (ms.CONV_LOG2 + 1)


def worst_case(margins):
    """The case with the smallest margin, from a dict of case name to margin (V)."""
    if not margins:
        raise ms.ModelError("no cases")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def main():
    run_dir, vdd, _ = mp.environment()
    params = mp.block_parameters(run_dir, vdd)
    mp.write_parameters(run_dir, params)
    builds = {
        "conversion": (ms.build(os.path.join(run_dir, "model"), "verilator"), FULL_PERIODS),
        "toggles": (ms.build(os.path.join(run_dir, "model_toggles"), "verilator", TOGGLE_CONV_LOG2),
                    TOGGLE_PERIODS),
    }

    # Run each geometry with the 3-sigma offset of each sign added to the gm-stage's own
    for geometry in (pm.LONG, pm.SHORT):
        etf_deg = mp.etf_phase(geometry)
        margins = {}
        for sign in (1, -1):
            case_params = dict(params, vos_mv=params["vos_mv"] + sign * INPUT_OFFSET_MV)
            name = f"model_{geometry.name}_{'pos' if sign > 0 else 'neg'}.params"
            mp.write_parameters(run_dir, case_params, name, show=False)
            plusargs = ms.read_parameters(os.path.join(run_dir, name)) + mp.geometry_plusargs(geometry, etf_deg)
            for build, (run_cmd, periods) in builds.items():
                case = f"{geometry.name}_{'pos' if sign > 0 else 'neg'}_{build}"
                text = ms.run(run_cmd, plusargs + ["+noise=0", f"+periods={periods}"],
                              os.path.join(run_dir, f"model_{case}.log"))
                fig = ms.run_figures(text)
                if fig["periods"] != periods:
                    raise ms.ModelError(f"{case}: the model ran {fig['periods']:.0f} periods, not {periods}")
                margins[case] = ms.headroom(fig["vop_min"], fig["vop_max"], fig["von_min"], fig["von_max"], vdd)
                print(f"{case}: mu {fig['mu']:.6f}, vop {fig['vop_min']:.4f} to {fig['vop_max']:.4f} V, "
                      f"von {fig['von_min']:.4f} to {fig['von_max']:.4f} V, "
                      f"margin {1000 * margins[case]:.2f} mV", flush=True)
        case, margin = worst_case(margins)
        suffix = "" if geometry is pm.LONG else f"_{geometry.name}"
        print(f"worst{suffix}: {case}")
        print(f"headroom{suffix}_mv = {1000 * margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (mp.BenchError, ms.ModelError, OSError) as exc:
        print(f"model_swing: {exc}", file=sys.stderr)
        sys.exit(1)
