"""PSD tables of several runs against the FCC mask"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

EMPTY_DBM = -200.0


def fail(message):
    print(f"plot_psd: {message}")
    sys.exit(1)


# Read the panels and their traces from the command line
arguments = sys.argv[1:]
if not arguments:
    fail("usage: plot_psd.py OUT.png [--title TITLE] --panel TITLE LABEL=TABLE ... [--panel ...]")
target = arguments.pop(0)
title = ""
panels = []
while arguments:
    word = arguments.pop(0)
    if word in ("--title", "--panel"):
        if not arguments:
            fail(f"{word} needs a title")
        if word == "--title":
            title = arguments.pop(0)
        else:
            panels.append((arguments.pop(0), []))
    elif "=" in word and panels:
        label, path = word.split("=", 1)
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            fail(f"cannot read {path}: {error}")
        if table.shape[1] != 3 or len(table) < 2:
            fail(f"{path} is not a table of frequency, PSD and mask")
        panels[-1][1].append((label, table))
    else:
        fail(f"unexpected argument {word}")
if not panels or any(not traces for _, traces in panels):
    fail("every panel needs at least one LABEL=TABLE")

# Draw each panel with the mask
figure, axes_list = plt.subplots(len(panels), 1, figsize=(8, 3.2 * len(panels)), sharex=True, squeeze=False)
for axes, (panel_title, traces) in zip(axes_list[:, 0], panels):
    # Leave out empty bins, such as those between the lines of an unhopped train
    for label, table in traces:
        filled = table[:, 1] > EMPTY_DBM
        axes.plot(table[filled, 0] / 1e3, table[filled, 1], linewidth=0.5, label=label)
    mask = traces[0][1]
    axes.step(mask[:, 0] / 1e3, mask[:, 2], where="mid", color="black", linewidth=1.2, label="FCC indoor mask")
    axes.set_xlim(mask[0, 0] / 1e3, mask[-1, 0] / 1e3)
    axes.set_ylim(-110, -20)
    axes.set_ylabel("dBm/MHz")
    axes.set_title(panel_title, fontsize=10)
    axes.grid(True)
    axes.legend(loc="upper right", fontsize=8)
axes_list[-1, 0].set_xlabel("frequency (GHz)")
if title:
    figure.suptitle(title, fontsize=11)
figure.tight_layout()
figure.savefig(target, dpi=72)
print(f"plot_psd: wrote {target}")
