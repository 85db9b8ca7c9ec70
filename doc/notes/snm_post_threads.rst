CPU time of the snm post step
=============================

The post step of bench snm took 0.87 s of CPU for 0.2 s of wall time, more than the deck itself (0.65 s), because importing numpy starts one OpenBLAS thread for each core and they spin. One snm run then cost 1.5 s against its 1.2 s budget (snm, ff, 1.08 V, 100 C, one sample, schematic).

scripts/snm.py sets OPENBLAS_NUM_THREADS to 1 before it imports numpy, unless the caller has set it. The post step now takes 0.2 s, and one snm run about 0.85 s.
