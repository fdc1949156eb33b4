"""pdsm_tran bench: the whole front end on transistors, and the model fed its input"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_agree as ma  # noqa: E402
import pdsm_meas as pm  # noqa: E402

if __name__ == "__main__":
    ma.main(pm.LONG, "pdsm_tran", noise=True)
