# ------------------------------------------------------------------------------
# __init__.py   bit-by-bit model of the guelder-dq byte
# ------------------------------------------------------------------------------
import os

# One BLAS thread: the model's matrix products are small, and threads that
# compete for shared cores made them several times slower. This takes effect
# only where the model is imported before numpy.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
