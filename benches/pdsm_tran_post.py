"""pdsm_tran post script"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdsm_meas as pm  # noqa: E402

N_BITS = 64


def main(run_dir, vdd):
    fig = pm.tran_figures(os.path.join(run_dir, "pdsm_tran.dat"), vdd, n_bits=N_BITS)
    print("bits: " + "".join(str(b) for b in fig["bits"]))
    print(f"mu_64 = {fig['mu']:.6f}")
    print(f"mu_star = {fig['mu_star']:.6f}")
    print(f"err_deg = {fig['err_deg']:.4f}")
    print(f"etf_phase_deg = {fig['phase_deg']:.4f}")


if __name__ == "__main__":
    pm.post_run("pdsm_tran_post", main)
