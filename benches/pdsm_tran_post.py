"""Post script of the pdsm_tran bench: reads pdsm_tran.dat from $SIGNOFF_DIR and prints
mu_64, mu_star, err_deg, etf_phase_deg (measurements in benches/pdsm_meas.py).
Exits non-zero when a figure cannot be measured."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdsm_meas as pm  # noqa: E402

N_BITS = 64


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise pm.MeasureError("SIGNOFF_VDD is not set")
    t, (bs, d0, d1, emf0, drive, intrst) = pm.read_wrdata(os.path.join(run_dir, "pdsm_tran.dat"), 6)
    t_start = pm.falling_edge(t, intrst, vdd / 2)
    t_end = t_start + N_BITS * pm.T_PERIOD
    bits = pm.bitstream(t, bs, t_start, vdd, n=N_BITS)
    mu = pm.bitstream_mean(bits)
    mu_star = pm.ideal_mu(t, d0, d1, t_start, t_end)
    phase = pm.fundamental_phase_deg(t, emf0, drive, t_start, N_BITS)
    print("bits: " + "".join(str(b) for b in bits))
    print(f"mu_64 = {mu:.6f}")
    print(f"mu_star = {mu_star:.6f}")
    print(f"err_deg = {pm.err_deg(mu, mu_star):.4f}")
    print(f"etf_phase_deg = {phase:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (pm.MeasureError, KeyError) as exc:
        print(f"pdsm_tran_post: {exc}", file=sys.stderr)
        sys.exit(1)
