# 4 GHz at -10 dBm (0.1 V) and 1.5 GHz at -30 dBm (0.01 V) for 2 us
# The peak is the upper tone, and the least margin, -75.3 + 30 dB, is the lower one.
# expect peak_dbm_mhz -10 0.01
# expect peak_mhz 4000 0
# expect margin_db -45.3 0.01
# expect margin_mhz 1500 0
import sys

import numpy as np

time = np.arange(200001) * 10e-12
wave = 0.1 * np.sin(2 * np.pi * 4e9 * time) + 0.01 * np.sin(2 * np.pi * 1.5e9 * time)
np.savetxt(sys.argv[1], np.column_stack((time, wave)), fmt="%.12e")
