"""Sizing of tapered matrix distributed amplifiers on IHP SG13G2."""

import os

# one thread a run: numpy's BLAS would otherwise start a thread a core in every worker
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
