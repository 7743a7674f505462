# A 2 us sine with one line that holds three numbers, which must fail
# expect failure line 1001 does not hold a time and a voltage
import sys

import numpy as np

time = np.arange(200001) * 10e-12
lines = [f"{moment:.12e} {0.5 * np.sin(2 * np.pi * 4e9 * moment):.6e}" for moment in time]
lines[1000] += " 0.1"
with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(lines) + "\n")
