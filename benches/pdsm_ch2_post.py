"""pdsm_ch2 post script"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdsm_meas as pm  # noqa: E402

N_HALF = 32


def main(run_dir, vdd):
    fig = pm.ch2_figures(os.path.join(run_dir, "pdsm_ch2.dat"), vdd, n_half=N_HALF)
    bits = "".join(str(b) for b in fig["bits"])
    print(f"bits: {bits[:N_HALF]} {bits[N_HALF:]}")
    for state in (0, 1):
        print(f"mu_ch2_{state} = {fig[f'mu_ch2_{state}']:.6f}")
        print(f"mu_star_ch2_{state} = {fig[f'mu_star_ch2_{state}']:.6f}")
        print(f"err_deg_ch2_{state} = {fig[f'err_deg_ch2_{state}']:.4f}")
    print(f"mu_avg = {fig['mu_avg']:.6f}")
    print(f"mu_star_avg = {fig['mu_star_avg']:.6f}")
    print(f"err_deg_avg = {fig['err_deg_avg']:.4f}")


if __name__ == "__main__":
    pm.post_run("pdsm_ch2_post", main)
