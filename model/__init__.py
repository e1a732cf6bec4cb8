import os

# The loop's matrices are small, so BLAS threads only contend with each other and with the
# benches that share the machine. The limit holds when this package is the first to load numpy.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
