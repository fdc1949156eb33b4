"""model_res bench: resolution of the model with the decimator, both geometries"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params as mp  # noqa: E402
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402

READINGS = 16
SEED = 1
# the short geometry runs at a third of the heater power
SHORT_VPP = 330e-6


def main():
    run_dir, vdd, _ = mp.environment()
    params = mp.block_parameters(run_dir, vdd, noise=True)
    mp.write_parameters(run_dir, params)
    print("noise: thermopile (20 kOhm) and gm-stage input noise at 42 kHz from .noise, "
          "an estimate for the clocked circuit; comparator noise not modelled")
    print(f"bandwidth: the readings' spread is taken in the sinc-squared filter's noise bandwidth "
          f"({ms.FILTER_BANDWIDTH_HZ:.4f} Hz) and scaled to {ms.BANDWIDTH_HZ} Hz")

    # Run each geometry until the decimator has given its valid readings
    run_cmd = ms.build(os.path.join(run_dir, "model"), "verilator")
    plusargs = ms.read_parameters(os.path.join(run_dir, "model.params"))
    for geometry, vpp in ((pm.LONG, pm.LONG.vpp), (pm.SHORT, SHORT_VPP)):
        etf_deg = mp.etf_phase(geometry)
        text = ms.run(run_cmd, plusargs + mp.geometry_plusargs(geometry, etf_deg, vpp)
                      + [f"+seed={SEED}", f"+readings={READINGS}"],
                      os.path.join(run_dir, f"model_run_{geometry.name}.log"))
        fig = ms.run_figures(text)
        values = [value for _, value, valid in ms.readings(text) if valid]
        if len(values) != READINGS:
            raise ms.ModelError(f"{geometry.name}: {len(values)} valid readings, not {READINGS}")
        for k, value in enumerate(values):
            print(f"{geometry.name} reading {k}: {value} ({ms.reading_temperature(value, geometry):.4f} C)")
        spread = ms.resolution_mk(values, geometry)
        suffix = "" if geometry is pm.LONG else f"_{geometry.name}"
        print(f"{geometry.name}: etf {etf_deg} deg, {vpp * 1e6:.0f} uVpp, mu {fig['mu']:.6f}, "
              f"spread {spread:.2f} mK rms in {ms.FILTER_BANDWIDTH_HZ:.4f} Hz")
        print(f"res{suffix}_mk = {ms.in_bandwidth(spread):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (mp.BenchError, ms.ModelError, OSError) as exc:
        print(f"model_res: {exc}", file=sys.stderr)
        sys.exit(1)
