# ---------------------------------------------------------------------------
# __init__.py  dhatu-drive measurement package
# ---------------------------------------------------------------------------

import os

# Hold BLAS to one thread before numpy loads, because signoff runs many post
# scripts at once and each would otherwise start a thread per core.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")


class MeasurementError(Exception):
    """A figure cannot be taken from the simulation results."""
