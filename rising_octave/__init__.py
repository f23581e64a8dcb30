import os

# Every post script runs beside ngspice runs on all cores. OpenBLAS would start a thread a
# core in each, which costs about a CPU second a script and speeds up nothing here.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
