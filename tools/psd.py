"""Power spectral density against the FCC indoor UWB mask"""
import argparse
import math
import sys

import numpy as np

LOAD_OHM = 50.0
BIN_HZ = 1e6
SMOOTH_BINS = 51

# FCC indoor UWB limits of average EIRP in dBm/MHz, 47 CFR Part 15, Subpart F, section 15.517(c)
MASK = [
    (960.0, 1610.0, -75.3),
    (1610.0, 1990.0, -53.3),
    (1990.0, 3100.0, -51.3),
    (3100.0, 10600.0, -41.3),
    (10600.0, math.inf, -51.3),
]


def fail(message):
    print(f"psd: {message}")
    sys.exit(1)


def mask_at(frequency_mhz):
    """Limit at each bin centre, the lower one on a band edge"""
    limit = np.full(np.shape(frequency_mhz), np.nan)
    for low, high, level in MASK:
        inside = (frequency_mhz >= low) & (frequency_mhz <= high)
        limit[inside] = np.fmin(limit[inside], level)
    return limit


def read_wave(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        fail(f"{path} is not a text file")
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not numbered:
        fail(f"{path} is empty")
    for number, row in numbered:
        if len(row) != 2:
            fail(f"{path}: line {number} does not hold a time and a voltage")
    try:
        data = np.array([row for _, row in numbered], dtype=float)
    except ValueError as error:
        fail(f"{path}: unreadable number ({error})")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not finite")
    times, values = data[:, 0], data[:, 1]
    if np.any(np.diff(times) < 0):
        fail(f"{path}: the times go backwards")
    return times, values


def on_grid(times, values, step):
    """Sample the record every step, holding each value until the next line"""
    # The model writes a line only when its output changes, so a value holds until the
    # next line. Interpolating instead would ramp across the quiet time before a burst.
    cells = (times[-1] - times[0]) / step
    count = int(round(cells)) if abs(cells - round(cells)) < 1e-6 else int(math.floor(cells))
    grid = times[0] + step * np.arange(count)

    # Look a little past each grid point, so a line written at that instant is taken
    # despite the rounding of its time stamp.
    index = np.searchsorted(times, grid + 1e-3 * step, side="right") - 1
    return values[index], count


def binned_power(wave, step, count):
    """Power into the load in 1 MHz bins centred on whole MHz, in W"""
    per_bin = int(round(1.0 / (step * BIN_HZ)))
    length = per_bin * math.ceil(count / per_bin)
    duration = count * step

    # Pad to whole microseconds, so every 1 MHz bin holds the same number of FFT bins,
    # and scale by the true length, which keeps the mean power of the record.
    spectrum = np.abs(np.fft.rfft(wave, n=length)) ** 2 * step**2 / duration
    spectrum[1:] *= 2.0
    if length % 2 == 0:
        spectrum[-1] /= 2.0
    power = spectrum / (length * step) / LOAD_OHM

    fft_bins = length // per_bin
    start = fft_bins - fft_bins // 2
    rest = power[start:]
    bins = len(rest) // fft_bins
    binned = np.concatenate(([power[:start].sum()], rest[: bins * fft_bins].reshape(bins, fft_bins).sum(axis=1)))
    return binned, power.sum()


def dbm(watts):
    return 10.0 * np.log10(np.asarray(watts) / 1e-3 + 1e-30)


def plot(path, frequency_mhz, level, limit, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.plot(frequency_mhz / 1e3, level, linewidth=0.6, label="PSD into 50 ohm as EIRP, 0 dBi")
    axes.step(frequency_mhz / 1e3, limit, where="mid", color="red", label="FCC indoor UWB mask")
    axes.set_xlim(frequency_mhz[0] / 1e3, frequency_mhz[-1] / 1e3)
    axes.set_ylim(max(-140.0, min(-100.0, np.nanmin(limit) - 40.0)), max(-30.0, level.max() + 10.0))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("average PSD (dBm/MHz)")
    axes.set_title(title)
    axes.grid(True)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="PSD of a load voltage record in dBm/MHz against the FCC indoor UWB mask")
    parser.add_argument("wave", help="lines of time (s) and load voltage (V), one line at each change")
    parser.add_argument("--png", help="plot of the PSD and the mask")
    parser.add_argument("--table", help="file of bin centre (MHz), PSD (dBm/MHz) and mask (dBm/MHz)")
    parser.add_argument("--title", default="", help="title of the plot")
    parser.add_argument("--bin", type=int, action="append", default=[], help="also print the bin at this MHz")
    parser.add_argument("--step", type=float, default=10e-12, help="grid step (s)")
    parser.add_argument("--low", type=int, default=960, help="first bin (MHz)")
    parser.add_argument("--high", type=int, default=12000, help="last bin (MHz)")
    options = parser.parse_args()

    # Check the grid and the band
    per_bin = 1.0 / (options.step * BIN_HZ) if options.step > 0 else 0.5
    if abs(per_bin - round(per_bin)) > 1e-6 or round(per_bin) < 1:
        fail(f"a grid step of {options.step} s does not divide 1 us")
    if options.high * 1e6 >= 0.5 / options.step or options.low < 960 or options.high <= options.low:
        fail(f"bins from {options.low} to {options.high} MHz lie outside the mask or above the grid's Nyquist frequency")

    # Read the record and put it on the grid
    times, values = read_wave(options.wave)
    if len(times) < 2:
        fail(f"{options.wave} holds a single line, so it has no length")
    wave, count = on_grid(times, values, options.step)
    duration = count * options.step
    if duration < 1.0 / BIN_HZ:
        fail(f"the record lasts {duration * 1e9:.1f} ns, shorter than the 1 us that a 1 MHz bin needs")
    print(f"psd: {options.wave}, {count} points of {options.step * 1e12:g} ps, {duration * 1e6:.3f} us")
    print("psd: the power into 50 ohm is taken as EIRP with a 0 dBi antenna, "
          "against the FCC indoor UWB mask of 47 CFR Part 15, Subpart F, section 15.517(c)")

    # Compute the spectrum in 1 MHz bins
    binned, total = binned_power(wave, options.step, count)
    if options.high >= len(binned):
        fail(f"the spectrum ends below {options.high} MHz")
    frequency_mhz = np.arange(options.low, options.high + 1, dtype=float)
    level = dbm(binned[options.low: options.high + 1])
    limit = mask_at(frequency_mhz)
    margin = limit - level

    # Report the figures
    peak = int(np.argmax(level))
    least = int(np.argmin(margin))
    print(f"power_dbm = {dbm(np.mean(wave**2) / LOAD_OHM):.3f}")
    print(f"spectrum_power_dbm = {dbm(total):.3f}")
    print(f"peak_dbm_mhz = {level[peak]:.3f}")
    print(f"peak_mhz = {frequency_mhz[peak]:.0f}")
    smooth = dbm(np.convolve(binned[options.low: options.high + 1], np.ones(SMOOTH_BINS) / SMOOTH_BINS, mode="same"))
    print(f"smooth_peak_dbm_mhz = {smooth.max():.3f}")
    print(f"smooth_peak_mhz = {frequency_mhz[int(np.argmax(smooth))]:.0f}")
    print(f"margin_db = {margin[least]:.3f}")
    print(f"margin_mhz = {frequency_mhz[least]:.0f}")
    for centre in options.bin:
        if not options.low <= centre <= options.high:
            fail(f"bin {centre} MHz lies outside {options.low} to {options.high} MHz")
        print(f"bin_{centre}_dbm_mhz = {level[centre - options.low]:.3f}")
    if margin[least] < 0:
        print(f"psd: over the mask by {-margin[least]:.2f} dB at {frequency_mhz[least]:.0f} MHz")

    # Write the table and the plot
    if options.table:
        np.savetxt(options.table, np.column_stack((frequency_mhz, level, limit)), fmt=["%.0f", "%.3f", "%.1f"],
                   header="frequency_mhz psd_dbm_mhz mask_dbm_mhz")
        print(f"psd: wrote {options.table}")
    if options.png:
        plot(options.png, frequency_mhz, level, limit, options.title or options.wave)
        print(f"psd: wrote {options.png}")


if __name__ == "__main__":
    main()
