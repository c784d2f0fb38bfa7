"""MINDAL product Python: gm/ID tables from ngspice sweeps of the kit's devices."""
