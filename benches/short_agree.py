"""short_agree bench: the short geometry on transistors and in the model"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_agree as ma  # noqa: E402
import pdsm_meas as pm  # noqa: E402

if __name__ == "__main__":
    ma.main(pm.SHORT, "short_agree", noise=False)
