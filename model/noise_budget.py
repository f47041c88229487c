#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise_budget.py   random jitter estimate by noise source
# ------------------------------------------------------------------

import json
import math
import os
import sys

GRID_PER_DECADE = 40


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------
# ngspice noise tables
# ------------------------------------------------------------------

def read_noise_raw(path):
    """Columns of an ASCII raw file of one ngspice noise spectrum, by vector name."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}")
    header = {}
    for line in lines:
        if line.startswith(("Variables:", "Values:")):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names_at = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise BudgetError(f"{path}: not an ngspice ASCII raw file")
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise BudgetError(f"{path}: plot '{header.get('Plotname', '')}' is not a noise spectrum")

    names = []
    for line in lines[names_at + 1:names_at + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise BudgetError(f"{path}: bad variable line '{line}'")
        names.append(fields[1].lower())

    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2:
                raise BudgetError(f"{path}: bad point line '{line}'")
            fields = fields[1:]
        try:
            numbers.append(float(fields[0]))
        except ValueError:
            raise BudgetError(f"{path}: '{fields[0]}' is not a number")
    if len(numbers) != count * points or points < 2:
        raise BudgetError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    columns = {name: numbers[index::count] for index, name in enumerate(names)}
    if any(math.isnan(value) or math.isinf(value) for value in numbers):
        raise BudgetError(f"{path}: value not finite")
    if "frequency" not in columns or "onoise_spectrum" not in columns or "inoise_spectrum" not in columns:
        raise BudgetError(f"{path}: frequency, onoise_spectrum or inoise_spectrum missing")
    return columns


def device_noise(columns):
    """Output noise density (V/rtHz) of each device, keyed by its instance path.

    ngspice names a device's total onoise.m.<path>.<model> and its parts
    by that name and a suffix, so a vector whose name extends another's
    is a part and is skipped.
    """
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(name != other and name.startswith((other + ".", other + "_")) for other in names)]
    devices = {}
    for name in totals:
        path = name[len("onoise"):].lstrip("._")
        for kind in ("m.", "r.", "c.", "d."):
            if path.startswith(kind):
                path = path[len(kind):]
        devices[path] = columns[name]

    total = columns["onoise_spectrum"]
    for index in range(len(total)):
        summed = sum(values[index] ** 2 for values in devices.values())
        if abs(summed - total[index] ** 2) > 0.01 * total[index] ** 2:
            raise BudgetError(f"device noise sums to {math.sqrt(summed):.4g} against {total[index]:.4g} V/rtHz")
    return devices


def node_current_psd(columns, chosen):
    """Current noise PSD (A^2/Hz) at the kicked node from the chosen devices.

    The noise input is the kick current source itself, so the ratio of
    input to output noise is the node's transimpedance at each frequency
    and each device's output noise divides by it.
    """
    devices = device_noise(columns)
    picked = [path for path in devices if chosen(path)]
    if not picked:
        raise BudgetError("no device chosen")
    psd = []
    for index, (output, current) in enumerate(zip(columns["onoise_spectrum"], columns["inoise_spectrum"])):
        if output <= 0.0 or current <= 0.0:
            raise BudgetError("noise density not positive")
        transimpedance = output / current
        psd.append(sum(devices[path][index] ** 2 for path in picked) / transimpedance ** 2)
    return list(columns["frequency"]), psd, picked


def node_voltage_psd(columns, chosen):
    """Output voltage noise PSD (V^2/Hz) from the chosen devices."""
    devices = device_noise(columns)
    picked = [path for path in devices if chosen(path)]
    if not picked:
        raise BudgetError("no device chosen")
    psd = [sum(devices[path][index] ** 2 for path in picked) for index in range(len(columns["frequency"]))]
    return list(columns["frequency"]), psd, picked


# ------------------------------------------------------------------
# Band integration
# ------------------------------------------------------------------

def power_law_area(f1, s1, f2, s2):
    """Area under a PSD that runs as a power of f from (f1, s1) to (f2, s2)."""
    if f2 <= f1:
        return 0.0
    if s1 <= 0.0 or s2 <= 0.0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1.0) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1.0) * ((f2 / f1) ** (slope + 1.0) - 1.0)


def power_law_value(frequency, psd, f):
    """PSD at f, interpolated as a power law between grid points."""
    if f < frequency[0] or f > frequency[-1]:
        raise BudgetError(f"{f:.4g} Hz outside the table from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    for index in range(1, len(frequency)):
        if f <= frequency[index]:
            f1, f2 = frequency[index - 1], frequency[index]
            s1, s2 = psd[index - 1], psd[index]
            if s1 <= 0.0 or s2 <= 0.0:
                return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
            return s1 * (s2 / s1) ** (math.log(f / f1) / math.log(f2 / f1))
    return psd[-1]


def integrate_psd(frequency, psd, f_low, f_high):
    """Integral of a PSD from f_low to f_high, power law between grid points."""
    if f_high <= f_low:
        raise BudgetError(f"band {f_low:.4g} to {f_high:.4g} Hz is empty")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BudgetError("frequency does not increase")
    inside = [f for f in frequency if f_low < f < f_high]
    points = [f_low] + inside + [f_high]
    values = [power_law_value(frequency, psd, f) for f in points]
    return sum(power_law_area(points[k], values[k], points[k + 1], values[k + 1]) for k in range(len(points) - 1))


def log_grid(f_low, f_high, per_decade=GRID_PER_DECADE):
    count = max(2, int(math.ceil(math.log10(f_high / f_low) * per_decade)) + 1)
    return [f_low * (f_high / f_low) ** (k / (count - 1)) for k in range(count)]


# ------------------------------------------------------------------
# Loop and lane filters
# ------------------------------------------------------------------

def loop_highpass(f, corner):
    """|1 - H|^2 of a first-order loop: the share of the line's noise left at f."""
    return f * f / (f * f + corner * corner)


def line_average(f, stages, stage_delay):
    """Share of a bias noise at f left in the line's delay.

    An edge crosses stage k at k stage delays, so the line sums the bias
    at those moments. At low f the stages add coherently, and the sum
    falls to its first null at 1 / (stages x stage delay).
    """
    phase = math.pi * f * stage_delay
    if abs(math.sin(phase)) < 1e-12:
        return 1.0
    return (math.sin(stages * phase) / (stages * math.sin(phase))) ** 2


def band_step(f, low):
    """Noise the lanes' phase picker does not track: all of it above low."""
    return 1.0 if f >= low else 0.0


# ------------------------------------------------------------------
# Noise to timing
# ------------------------------------------------------------------

def isf_transform(times, sensitivity, f):
    """|H(f)|^2 of a piecewise-linear impulse sensitivity h(t) in s/C, zero outside its samples."""
    pairs = sorted(zip(times, sensitivity), key=lambda pair: pair[0])
    real = imaginary = 0.0
    for (t1, h1), (t2, h2) in zip(pairs, pairs[1:]):
        width = t2 - t1
        if width <= 0.0:
            continue
        slope = (h2 - h1) / width
        omega = 2.0 * math.pi * f
        if omega * width < 1e-4:
            real += 0.5 * (h1 + h2) * width * math.cos(omega * 0.5 * (t1 + t2))
            imaginary -= 0.5 * (h1 + h2) * width * math.sin(omega * 0.5 * (t1 + t2))
            continue
        # integral of (h1 + slope (t - t1)) exp(-j omega t) over the segment
        for t, sign in ((t2, 1.0), (t1, -1.0)):
            value = h1 + slope * (t - t1)
            cosine, sine = math.cos(omega * t), math.sin(omega * t)
            real += sign * (value * sine / omega + slope * cosine / omega ** 2)
            imaginary += sign * (value * cosine / omega - slope * sine / omega ** 2)
    return real * real + imaginary * imaginary


def white_isf_variance(white_psd, times, sensitivity):
    """sigma_t^2 = integral of S_i/2 h(t)^2 dt for a one-sided white current PSD."""
    pairs = sorted(zip(times, sensitivity), key=lambda pair: pair[0])
    area = 0.0
    for (t1, h1), (t2, h2) in zip(pairs, pairs[1:]):
        area += (t2 - t1) * (h1 * h1 + h1 * h2 + h2 * h2) / 3.0
    return 0.5 * white_psd * area


def charge_timing_psd(frequency, current_psd, times, sensitivity, f_low, f_high):
    """Timing PSD (s^2/Hz) of a node current noise through its impulse sensitivity, on a fine grid."""
    grid = log_grid(f_low, f_high)
    return grid, [power_law_value(frequency, current_psd, f) * isf_transform(times, sensitivity, f) for f in grid]


def voltage_timing_psd(frequency, voltage_psd, slope, f_low, f_high):
    """Timing PSD (s^2/Hz) of a voltage noise through a slope in V/s or a delay gain in V/s."""
    grid = log_grid(f_low, f_high)
    return grid, [power_law_value(frequency, voltage_psd, f) / slope ** 2 for f in grid]


def filtered(grid, psd, weight):
    return [value * weight(f) for f, value in zip(grid, psd)]


def rms(grid, psd, f_low=None, f_high=None):
    return math.sqrt(integrate_psd(grid, psd, f_low or grid[0], f_high or grid[-1]))


# ------------------------------------------------------------------
# Accumulation by source
# ------------------------------------------------------------------

def accumulate(sigma, count, coherent):
    """Jitter of count equal sources: amplitudes add when coherent, variances when independent."""
    if count < 1:
        raise BudgetError("no sources to accumulate")
    return sigma * count if coherent else sigma * math.sqrt(count)


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# ------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------

def plot(folder, output):
    """Timing PSD and rms jitter by source, from the budget an rj run leaves in folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = os.path.join(folder, "rj_budget.json")
    try:
        with open(path) as handle:
            budget = json.load(handle)
    except (OSError, ValueError) as error:
        raise BudgetError(f"{path}: {error}")
    figure, (psd_axis, bar_axis) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90,
                                                gridspec_kw={"width_ratios": [3, 2]})
    for name, source in budget["sources"].items():
        density = [math.sqrt(value) * 1e15 for value in source["psd"]]
        psd_axis.loglog(source["frequency"], density, label=name)
    psd_axis.set_ylim(1e-4, None)
    psd_axis.set_xlabel("frequency (Hz)")
    psd_axis.set_ylabel("timing noise (fs/rtHz)")
    psd_axis.grid(True, which="major", color="0.85")
    psd_axis.legend(fontsize=7)
    names = list(budget["figures"])
    bar_axis.bar(range(len(names)), [budget["figures"][name] for name in names], color="0.55")
    bar_axis.set_xticks(range(len(names)))
    bar_axis.set_xticklabels([name.replace("rj_", "").replace("_ps", "") for name in names], fontsize=7, rotation=30)
    bar_axis.axhline(budget["limit_ps"], color="0.2", linestyle="--", linewidth=0.8)
    bar_axis.set_ylabel("rms jitter (ps)")
    figure.suptitle(f"Random jitter at the last tap, estimate from .noise and charge kicks ({budget['corner']}, "
                    f"schematic with extracted bias_rep)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        print("usage: noise_budget.py RJ_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        plot(sys.argv[1], sys.argv[2])
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
