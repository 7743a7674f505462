# 4 GHz sine of 0.5 V amplitude for 2 us on the 10 ps grid
# Its bin holds A^2 / (2 * 50 ohm) = 2.5 mW, 3.979 dBm, and the mask there is -41.3 dBm/MHz.
# args --bin 4000 --bin 3999
# expect bin_4000_dbm_mhz 3.979 0.01
# expect bin_3999_dbm_mhz -300 60
# expect power_dbm 3.979 0.01
# expect spectrum_power_dbm 3.979 0.01
# expect peak_dbm_mhz 3.979 0.01
# expect peak_mhz 4000 0
# expect margin_db -45.279 0.01
# expect margin_mhz 4000 0
import sys

import numpy as np

time = np.arange(200001) * 10e-12
np.savetxt(sys.argv[1], np.column_stack((time, 0.5 * np.sin(2 * np.pi * 4e9 * time))), fmt="%.12e")
