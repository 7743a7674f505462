# 1000 bursts of a 4 GHz sine of 0.5 V amplitude, 2 ns long, every 100 ns, 100 us in all
# The mean power is 2.5 mW times the duty of 0.02, -13.010 dBm. The train has lines every
# 10 MHz only, each of (A^2 / 100 ohm) (tau / T)^2 |G(f)|^2, where G is the burst's transform
# scaled to 1 at 4 GHz: 1e-6 W (-30.000 dBm) at 4 GHz, -34.19 dBm at 4250 MHz, halfway to
# the first null, and none at 4500 MHz, where both the burst and its image have a null.
# The negative-frequency image tilts the lobe down, so the 3990 MHz line is the peak
# (-29.995 dBm) and the 4010 MHz line is -30.016 dBm.
# args --bin 4000 --bin 4005 --bin 4010 --bin 4250 --bin 4500
# expect power_dbm -13.010 0.01
# expect spectrum_power_dbm -13.010 0.01
# expect bin_4000_dbm_mhz -30.000 0.01
# expect bin_4005_dbm_mhz -300 60
# expect bin_4250_dbm_mhz -34.19 0.02
# expect bin_4500_dbm_mhz -300 60
# expect bin_4010_dbm_mhz -30.016 0.003
# expect peak_dbm_mhz -29.995 0.003
# expect peak_mhz 3990 0
import sys

import numpy as np

# Write each burst's samples, then 0 V until the next burst
lines = ["0 0"]
burst = 0.5 * np.sin(2 * np.pi * 4e9 * np.arange(200) * 10e-12)
for index in range(1000):
    start = 1e-9 + index * 100e-9
    lines += [f"{start + sample * 10e-12:.12e} {value:.9e}" for sample, value in enumerate(burst)]
    lines.append(f"{start + 2e-9:.12e} 0")
lines.append(f"{100e-6:.12e} 0")
with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(lines) + "\n")
