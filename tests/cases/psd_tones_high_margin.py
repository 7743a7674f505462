# 4 GHz at -10 dBm (0.1 V) and 11 GHz at -15 dBm (0.05623 V) for 2 us
# The peak is the lower tone, and the least margin, -51.3 + 15 dB, is the upper one.
# expect peak_dbm_mhz -10 0.01
# expect peak_mhz 4000 0
# expect margin_db -36.3 0.01
# expect margin_mhz 11000 0
import sys

import numpy as np

time = np.arange(200001) * 10e-12
wave = 0.1 * np.sin(2 * np.pi * 4e9 * time) + 0.056234 * np.sin(2 * np.pi * 11e9 * time)
np.savetxt(sys.argv[1], np.column_stack((time, wave)), fmt="%.12e")
