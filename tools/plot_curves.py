"""Model carrier against the fine code at several corners"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CHANNELS_MHZ = (3494.4, 3993.6, 4492.8)


def fail(message):
    print(f"plot_curves: {message}")
    sys.exit(1)


if len(sys.argv) < 3:
    fail("usage: plot_curves.py OUT.png CORNER=TABLE=C,F:C,F:C,F ...")
target = sys.argv[1]
corners = []
for word in sys.argv[2:]:
    parts = word.split("=")
    if len(parts) != 3:
        fail(f"unexpected argument {word}")
    corner, path, codes = parts
    try:
        table = np.loadtxt(path, ndmin=2)
        chosen = [tuple(int(value) for value in code.split(",")) for code in codes.split(":")]
    except (OSError, ValueError) as error:
        fail(f"cannot read {word}: {error}")
    if table.shape[1] != 3:
        fail(f"{path} is not a table of coarse code, fine code and carrier")
    corners.append((corner, table, chosen))

# Draw one panel for each corner
figure, axes_list = plt.subplots(1, len(corners), figsize=(3.4 * len(corners), 3.8), sharey=True, squeeze=False)
for axes, (corner, table, chosen) in zip(axes_list[0], corners):
    for coarse in range(5):
        rows = table[table[:, 0] == coarse]
        if len(rows) == 0:
            fail(f"{corner} has no curve for C = {coarse}")
        line, = axes.plot(rows[:, 1], rows[:, 2] / 1e9, linewidth=1.0, label=f"C = {coarse}")
        for code_coarse, code_fine in chosen:
            if code_coarse == coarse:
                point = rows[rows[:, 1] == code_fine]
                axes.plot(point[:, 1], point[:, 2] / 1e9, "o", color=line.get_color(), markersize=4)
    for channel in CHANNELS_MHZ:
        axes.axhline(channel / 1e3, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 255)
    axes.set_title(corner, fontsize=10)
    axes.set_xlabel("fine code F")
    axes.grid(True, linewidth=0.4)
axes_list[0, 0].set_ylabel("model carrier (GHz)")
axes_list[0, -1].legend(loc="lower right", fontsize=7)
figure.suptitle("make tuning-curves: model carrier on the parameters of the block runs, channels dashed, nearest codes marked", fontsize=9)
figure.tight_layout()
figure.savefig(target, dpi=72)
print(f"plot_curves: wrote {target}")
