# ============================================================================
# plots.py            datasheet plots from the make plots runs
# ============================================================================
# build/venv/bin/python doc/plots.py [band] [burst] [loop]
# Reads the run folders that make plots leaves under build/plots and writes
# doc/band_curves.png, doc/burst_acquisition.png and doc/loop_gain.png.
import glob
import io
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

RUNS        = "build/plots"
CONFIG      = "signoff/sikloop.toml"
CORNERS     = ["typ", "slow_cold", "slow_hot", "fast_cold"]
COLOURS     = {"typ": "C0", "slow_cold": "C1", "slow_hot": "C3", "fast_cold": "C2"}
TARGET_MHZ  = (1950.0, 2050.0)
BURST_START = 2e-9          # EN and the first bit, as in benches/burst.tcl
WINDOW      = 760e-9
SIZE        = (8.0, 5.0)    # inches at 100 dpi
DPI         = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def run_folder(bench, corner):
    """The one run folder of a bench at a corner, any at values after its name."""
    pattern = os.path.join(RUNS, bench, "spec", bench, corner + "*")
    found = [path for path in glob.glob(pattern)
             if os.path.isdir(path) and (os.path.basename(path) == corner
                                         or os.path.basename(path).startswith(corner + "_"))]
    if len(found) != 1:
        raise PlotError(f"expected one run folder {pattern}, found {len(found)}: run make plots")
    return found[0]


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing: run make plots")
    with open(path, errors="replace") as handle:
        return handle.read()


def figure(text, name, path):
    """A figure the bench printed as name = value."""
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(values) != 1:
        raise PlotError(f"{path} holds {len(values)} lines of {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{path}: {name} is {values[0]}, not a number") from None


def corner_conditions(deck_path):
    """Process, supply and temperature of a run from its deck or header."""
    text = read_text(deck_path)
    process = re.search(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", text)
    supply = re.search(r"(?m)^\.param vdd=([0-9.]+)", text)
    temperature = re.search(r"(?m)^\.temp\s+(-?[0-9.]+)", text)
    if not (process and supply and temperature):
        raise PlotError(f"{deck_path} does not give the process, vdd and .temp")
    return process.group(1), float(supply.group(1)), float(temperature.group(1))


def corner_label(corner, conditions):
    process, supply, temperature = conditions
    return f"{corner} ({process}, {supply:.2f} V, {temperature:.0f} C)"


def table(path, names):
    """Columns of a wrdata table whose first line names them."""
    text = read_text(path)
    lines = text.splitlines()
    if not lines or lines[0].split() != names:
        heading = lines[0].split() if lines else []
        raise PlotError(f"{path}: columns {heading}, expected {names}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as problem:
        raise PlotError(f"{path} is garbled: {str(problem).split(';')[0]}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {len(names)}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: the first column falls somewhere")
    return {name: data[:, index] for index, name in enumerate(names)}


def save(figure_handle, path, command):
    figure_handle.text(0.01, 0.005, f"make plots: {command}", fontsize=6.5, color="0.35",
                       ha="left", va="bottom")
    buffer = io.BytesIO()
    figure_handle.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure_handle)

    # written again without the alpha channel, a tenth smaller and lossless
    buffer.seek(0)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "doc/plots.py, make plots")
    Image.open(buffer).convert("RGB").save(path, optimize=True, pnginfo=text)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


# ----------------------------------------------------------------------------
# VCO bands
# ----------------------------------------------------------------------------
BAND_LINE = re.compile(r"(?m)^band (\d+) vctrl (\S+) f (\S+)\s*$")


def band_points(log_path):
    """Frequency against control voltage for each band, from the job lines."""
    text = read_text(log_path)
    figure(text, "cover_margin_mhz", log_path)
    bands = {band: {} for band in range(8)}
    for band, control, frequency in BAND_LINE.findall(text):
        try:
            band, control, frequency = int(band), float(control), float(frequency)
        except ValueError:
            raise PlotError(f"{log_path}: garbled job line for band {band}") from None
        if band not in bands:
            raise PlotError(f"{log_path}: band {band} is out of 0 to 7")
        # The deck reads 0 MHz for a run that did not oscillate.
        if frequency <= 0:
            raise PlotError(f"{log_path}: band {band} did not oscillate at {control} V")
        bands[band][round(control, 4)] = frequency
    for band, points in bands.items():
        if len(points) < 2:
            raise PlotError(f"{log_path}: band {band} has {len(points)} control points, expected 2 or more")
    return bands, int(figure(text, "best_band", log_path))


def plot_bands():
    figure_handle, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    for axis, corner in zip(axes.flat, CORNERS):
        folder = run_folder("vco_band", corner)
        bands, best = band_points(os.path.join(folder, "run.log"))
        conditions = corner_conditions(os.path.join(folder, "run.sp"))
        axis.axhspan(TARGET_MHZ[0] / 1e3, TARGET_MHZ[1] / 1e3, color="0.85", zorder=0)
        ends = []
        for band, points in bands.items():
            controls = sorted(points)
            frequencies = [points[control] / 1e3 for control in controls]
            chosen = band == best
            axis.plot(controls, frequencies, marker="o", markersize=2.5,
                      linewidth=1.6 if chosen else 0.9,
                      color=COLOURS[corner] if chosen else "0.45")
            ends.append((frequencies[-1], controls[-1], band))

        # band numbers at the curves' ends, pushed apart where they crowd
        low, high = axis.get_ylim()
        gap = 0.07 * (high - low)
        placed = []
        for frequency, control, band in sorted(ends):
            level = max(frequency, placed[-1] + gap) if placed else frequency
            placed.append(level)
            axis.text(control + 0.015, level, str(band), fontsize=7, va="center",
                      color=COLOURS[corner] if band == best else "0.3")
        axis.set_title(f"{corner_label(corner, conditions)}, band {best} chosen", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("vctrl (V)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("LO frequency (GHz)", fontsize=8)
    axes[0, 0].set_xlim(0.25, 1.08)
    figure_handle.suptitle("VCO bands 0 to 7 over the control range, schematic, "
                           "target 1.95 to 2.05 GHz shaded", fontsize=9)
    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    sweep = re.search(r"_sweep_points_([0-9.]+)$", run_folder("vco_band", "typ"))
    at = f" --at sweep_points={float(sweep.group(1)):g}" if sweep else ""
    save(figure_handle, "doc/band_curves.png",
         f"signoff sim {CONFIG} vco_band{at} -j 2 --out {RUNS}/vco_band")


# ----------------------------------------------------------------------------
# Burst acquisition
# ----------------------------------------------------------------------------
BURST_COLUMNS = ["time", "lo", "carrier", "release", "ready", "arm_i", "arm_q",
                 "data", "bitclk", "control", "supply_current"]


def plot_burst():
    folder = run_folder("burst", "typ")
    columns = table(os.path.join(folder, "burst.txt"), BURST_COLUMNS)
    log_path = os.path.join(folder, "command.log")
    log = read_text(log_path)
    release_ns = figure(log, "release_ns", log_path)
    first_bit_ns = figure(log, "first_bit_ns", log_path)
    offset = re.search(r"offset_mhz_(-?[0-9.]+)", os.path.basename(folder))
    if not offset:
        raise PlotError(f"{folder}: the run folder does not name its offset_mhz")
    offset_mhz = float(offset.group(1))
    conditions = corner_conditions(os.path.join(folder, "header.spice"))

    times = (columns["time"] - BURST_START) * 1e9
    if times[-1] < WINDOW * 1e9 - 0.1:
        raise PlotError(f"{folder}/burst.txt ends at {times[-1]:.1f} ns, before the {WINDOW * 1e9:.0f} ns window")

    figure_handle, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True,
                                       gridspec_kw={"height_ratios": [2, 1.3, 1]})
    axes[0].plot(times, columns["arm_i"] * 1e3, linewidth=0.6, color="C0", label="I arm")
    axes[0].plot(times, columns["arm_q"] * 1e3, linewidth=0.6, color="C1", label="Q arm")
    axes[0].set_ylabel("arm (mV)", fontsize=8)
    axes[1].plot(times, columns["control"] * 1e3, linewidth=0.8, color="C2")
    axes[1].set_ylabel("vctrl - vmid (mV)", fontsize=8)
    axes[2].plot(times, columns["bitclk"], linewidth=0.5, color="0.6", label="BITCLK")
    axes[2].plot(times, columns["data"], linewidth=1.0, color="C3", label="DATA")
    axes[2].set_ylabel("(V)", fontsize=8)
    axes[2].set_xlabel("time from EN and the burst's start (ns)", fontsize=8)
    axes[2].set_xlim(times[0], times[-1])

    for axis in axes:
        axis.axvline(release_ns, color="k", linestyle="--", linewidth=0.7,
                     label=f"RELEASE, {release_ns:.1f} ns")
        axis.axvline(first_bit_ns, color="C3", linestyle=":", linewidth=0.9,
                     label=f"first correct bit, {first_bit_ns:.1f} ns")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    # headroom above the arms for the legend
    swing = 1.1e3 * max(np.max(np.abs(columns["arm_i"])), np.max(np.abs(columns["arm_q"])))
    axes[0].set_ylim(-swing, 1.8 * swing)
    axes[0].legend(fontsize=7, loc="upper center", ncol=4)
    handles, labels = axes[2].get_legend_handles_labels()
    axes[2].legend(handles[:2], labels[:2], fontsize=7, loc="lower right", ncol=2)
    figure_handle.suptitle(f"Burst at {offset_mhz:+.0f} MHz from the band centre, schematic, "
                           f"{corner_label('typ', conditions)}", fontsize=9)
    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure_handle, "doc/burst_acquisition.png",
         f"signoff sim {CONFIG} burst --corner typ --at offset_mhz={offset_mhz:g} "
         f"--samples 0 --out {RUNS}/burst")


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def unity_crossing(frequencies, magnitudes, phases):
    """First fall of |T| through 1, interpolated on log scales."""
    for index in range(1, len(frequencies)):
        m0, m1 = magnitudes[index - 1], magnitudes[index]
        if m0 > 1.0 >= m1:
            fraction = math.log(m0) / (math.log(m0) - math.log(m1))
            f0, f1 = frequencies[index - 1], frequencies[index]
            unity = math.exp(math.log(f0) + fraction * (math.log(f1) - math.log(f0)))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return unity, phase
    raise PlotError("the loop gain never falls through 1")


def plot_loop():
    figure_handle, (magnitude_axis, phase_axis) = plt.subplots(
        2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1.2, 1]})
    for corner in CORNERS:
        folder = run_folder("loop_gain", corner)
        columns = table(os.path.join(folder, "loop.txt"), ["frequency_hz", "real", "imaginary"])
        log_path = os.path.join(folder, "command.log")
        log = read_text(log_path)
        fc_mhz = figure(log, "fc_mhz", log_path)
        pm_deg = figure(log, "pm_deg", log_path)

        frequencies = columns["frequency_hz"]
        gain = columns["real"] + 1j * columns["imaginary"]
        magnitudes = np.abs(gain)
        # Unwrapped from the two integrators' -180 deg at the lowest frequency,
        # as meas::phase_margin does.
        phases = np.degrees(np.unwrap(np.angle(gain)))
        phases += 360.0 * round((-180.0 - phases[0]) / 360.0)
        try:
            unity, phase = unity_crossing(frequencies, magnitudes, phases)
        except PlotError as problem:
            raise PlotError(f"{folder}/loop.txt: {problem}") from None
        if abs(unity / 1e6 - fc_mhz) > 0.01 * fc_mhz or abs(180.0 + phase - pm_deg) > 0.5:
            raise PlotError(f"{folder}: loop.txt gives {unity / 1e6:.3f} MHz and "
                            f"{180.0 + phase:.2f} deg, command.log {fc_mhz} MHz and {pm_deg} deg")

        colour = COLOURS[corner]
        magnitude_axis.semilogx(frequencies / 1e6, 20 * np.log10(magnitudes), color=colour,
                                linewidth=1.0, label=f"{corner}: {fc_mhz:.1f} MHz, {pm_deg:.1f} deg")
        phase_axis.semilogx(frequencies / 1e6, phases, color=colour, linewidth=1.0)
        magnitude_axis.plot(fc_mhz, 0.0, "o", color=colour, markersize=4)
        phase_axis.vlines(fc_mhz, -180.0, pm_deg - 180.0, color=colour, linewidth=2.0)
        phase_axis.plot(fc_mhz, pm_deg - 180.0, "o", color=colour, markersize=4)

    magnitude_axis.axhline(0.0, color="k", linewidth=0.6)
    phase_axis.axhline(-180.0, color="k", linewidth=0.6)
    magnitude_axis.set_ylabel("|T| (dB)", fontsize=8)
    phase_axis.set_ylabel("phase of T (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (MHz)", fontsize=8)
    magnitude_axis.set_ylim(bottom=-40)
    phase_axis.set_ylim(-270, -60)
    phase_axis.set_yticks([-270, -225, -180, -135, -90])
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    magnitude_axis.legend(title="crossover, phase margin", title_fontsize=7, fontsize=7,
                          loc="upper right")
    magnitude_axis.set_xlim(frequencies[0] / 1e6, frequencies[-1] / 1e6)
    figure_handle.suptitle("Open-loop gain T of the linearised Costas loop, "
                           "schematic block runs at four corners", fontsize=9)
    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure_handle, "doc/loop_gain.png",
         f"signoff sim {CONFIG} loop_gain -j 2 --out {RUNS}/loop_gain")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
PLOTS = {"band": plot_bands, "burst": plot_burst, "loop": plot_loop}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        sys.exit(f"plots.py: no plot named {', '.join(unknown)} (band, burst, loop)")
    failed = False
    for name in names or list(PLOTS):
        try:
            PLOTS[name]()
        except PlotError as problem:
            print(f"plots.py: {name}: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
