import os

# Hold numpy and scipy to one thread before they load: post scripts run beside the
# simulations, and OpenBLAS would otherwise start a spinning thread on every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("MKL_NUM_THREADS", "1")
