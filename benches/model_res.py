"""model_res bench: resolution of the model with the decimator"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params as mp  # noqa: E402
import model_sim as ms  # noqa: E402

READINGS = 8
SEED = 1


def main():
    run_dir, vdd, etf_deg = mp.environment()
    params = mp.block_parameters(run_dir, vdd, noise=True)
    params["etf_deg"] = etf_deg
    mp.write_parameters(run_dir, params)
    print("noise: thermopile (20 kOhm) and gm-stage input noise at 42 kHz from .noise, "
          "an estimate for the clocked circuit; comparator noise not modelled")

    # Run until the decimator has given its valid readings
    run_cmd = ms.build(os.path.join(run_dir, "model"), "verilator")
    plusargs = ms.read_parameters(os.path.join(run_dir, "model.params"))
    text = ms.run(run_cmd, plusargs + [f"+seed={SEED}", f"+readings={READINGS}"],
                  os.path.join(run_dir, "model_run.log"))
    fig = ms.run_figures(text)
    values = [value for _, value, valid in ms.readings(text) if valid]
    if len(values) != READINGS:
        raise ms.ModelError(f"{len(values)} valid readings, not {READINGS}")
    for k, value in enumerate(values):
        print(f"reading {k}: {value} ({ms.reading_temperature(value):.4f} C)")
    print(f"mu = {fig['mu']:.6f}")
    print(f"res_mk = {ms.resolution_mk(values):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (mp.BenchError, ms.ModelError, OSError) as exc:
        print(f"model_res: {exc}", file=sys.stderr)
        sys.exit(1)
