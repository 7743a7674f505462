"""Burst and spectrum plot"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

*sources, target = sys.argv[1:]
if not sources:
    sys.exit("usage: plot_burst.py BURST.txt [BURST.txt ...] PLOT.png")

figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6))
frequency = np.arange(2.5e9, 6.0e9 + 1, 1e6)
for source in sources:
    data = np.loadtxt(source)
    time, load = data[:, 0], data[:, 1]

    # resample the burst window on a uniform grid
    step = 1e-12
    grid = np.arange(0.5e-9, 5.5e-9, step)
    wave = np.interp(grid, time, load)

    # rectangular transform from 2.5 to 6 GHz in 1 MHz steps
    power = np.abs(np.exp(-2j * np.pi * np.outer(frequency, grid)) @ wave) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    label = f"peak {frequency[power.argmax()] / 1e9:.3f} GHz"

    upper.plot(time * 1e9, load, label=label)
    lower.plot(frequency / 1e9, power_db, label=label)

upper.set_xlabel("time (ns)")
upper.set_ylabel("load voltage (V)")
upper.grid(True)
lower.set_ylim(-40, 2)
lower.set_xlabel("frequency (GHz)")
lower.set_ylabel("single-burst power (dB)")
lower.grid(True)
if len(sources) > 1:
    upper.legend(fontsize=8)
    lower.legend(fontsize=8)
figure.tight_layout()
figure.savefig(target, dpi=90)
print(f"wrote {target}")
