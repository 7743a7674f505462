# A 0.5 us sine, too short for a 1 MHz bin, which must fail
# expect failure shorter than the 1 us
import sys

import numpy as np

time = np.arange(50001) * 10e-12
np.savetxt(sys.argv[1], np.column_stack((time, 0.5 * np.sin(2 * np.pi * 4e9 * time))), fmt="%.12e")
