"""model_swing bench: integrator swing of the model over a whole conversion"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params as mp  # noqa: E402
import model_sim as ms  # noqa: E402

INPUT_OFFSET_MV = 1.5


def main():
    run_dir, vdd, etf_deg = mp.environment()
    params = mp.block_parameters(run_dir, vdd)
    params["etf_deg"] = etf_deg

    # Add the 3-sigma input offset to the gm-stage's own
    params["vos_mv"] += INPUT_OFFSET_MV
    mp.write_parameters(run_dir, params)

    # Run one conversion, noise-free
    run_cmd = ms.build(os.path.join(run_dir, "model"), "verilator")
    plusargs = ms.read_parameters(os.path.join(run_dir, "model.params"))
    periods = 2 ** ms.CONV_LOG2
    text = ms.run(run_cmd, plusargs + ["+noise=0", f"+periods={periods}"], os.path.join(run_dir, "model_run.log"))
    fig = ms.run_figures(text)
    if fig["periods"] != periods:
        raise ms.ModelError(f"the model ran {fig['periods']:.0f} periods, not {periods}")
    for name in ("mu", "vop_min", "vop_max", "von_min", "von_max"):
        print(f"{name} = {fig[name]:.6f}")
    margin = ms.headroom(fig["vop_min"], fig["vop_max"], fig["von_min"], fig["von_max"], vdd)
    print(f"headroom_mv = {1000 * margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (mp.BenchError, ms.ModelError, OSError) as exc:
        print(f"model_swing: {exc}", file=sys.stderr)
        sys.exit(1)
