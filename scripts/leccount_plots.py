"""Datasheet plots

Writes the doc/*.png plots of the datasheet from the build folder of one signoff
run of signoff/leccount.toml. Usage: leccount_plots.py BUILD_FOLDER [OUTPUT_FOLDER]
"""

import io
import math
import os
import re
import statistics
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d3a", "ff_hot": "#c8402a"}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_SCRIPT = os.path.join(ROOT, "scripts", "leccount_fit.tcl")
# Keep equal to the lowest current that the transfer post passes the fit
RESIDUAL_LOWEST_A = 9e-8
CURRENTS = {"1e-07": "100 nA", "2e-06": "2 uA"}
DPI = 100
LARGEST_PNG = 60 * 1024


class PlotError(Exception):
    pass


def report(message):
    print(f"plots: {message}", flush=True)


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: file missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def figure(path, name):
    # Take exactly one printed "name = value" line
    values = re.findall(rf"^\s*{re.escape(name)} = (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{path}: expected one line '{name} = value', found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = '{values[0]}' is not finite")
    return value


def corner_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: run folder missing")
    return folder


def save(figure_handle, path):
    # Store a 64-colour palette to keep every plot small
    buffer = io.BytesIO()
    figure_handle.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure_handle)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, over the {LARGEST_PNG} allowed")
    report(f"wrote {path} ({size} bytes)")


def current_axis(axes):
    # Label the current axis in plain nanoamperes
    axes.set_xscale("log")
    axes.set_xticks([50, 100, 200, 500, 1000, 2000])
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Current (nA)")


# Fit through the project's Tcl
FIT_DRIVER = r"""
source {%s}
namespace import ::leccount::fit::*
if {[catch {
foreach record $records {
    set points [read_record $record]
    lassign [solve $points] charge dead
    lassign [residual $points $charge $dead %s] worst at
    puts "record $record"
    puts "fit $charge $dead $worst"
    foreach point $points {
        lassign $point role current period
        set reading [convert $charge $dead $period]
        puts "point $role $current $period [expr {($reading - $current) / $current * 100.0}]"
    }
}
} message]} {
    puts stderr $message
    exit 1
}
exit 0
"""


def tcl_list(items):
    return "[list " + " ".join("{" + item + "}" for item in items) + "]"


def fit_records(paths):
    for path in paths:
        if re.search(r"[{}\\\s]", path):
            raise PlotError(f"{path}: path holds a brace, backslash or space, which the fit driver can't pass")
        read_text(path)
    script = f"set records {tcl_list(paths)}\n" + FIT_DRIVER % (FIT_SCRIPT, repr(RESIDUAL_LOWEST_A))
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"the two-point fit failed: {result.stderr.strip() or result.stdout.strip()}")

    fits = {}
    record = None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["record"]:
            record = words[1]
            fits[record] = {"points": []}
        elif words[:1] == ["fit"] and record:
            charge, dead, worst = (float(word) for word in words[1:4])
            fits[record].update(charge=charge, dead=dead, worst=worst)
        elif words[:1] == ["point"] and record:
            role = words[1]
            current, period, error = (float(word) for word in words[2:5])
            fits[record]["points"].append((role, current, period, error))
        else:
            raise PlotError(f"the fit driver printed an unexpected line '{line}'")
    missing = [path for path in paths if path not in fits or "worst" not in fits[path]]
    if missing:
        raise PlotError(f"the fit driver gave no result for {', '.join(missing)}")
    return fits


def transfer_records(spec):
    folder = os.path.join(spec, "transfer")
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: run folder missing")
    names = sorted(os.listdir(folder))
    skipped = [name for name in names if name not in CORNERS]
    report(f"transfer: plotting {', '.join(CORNERS)} at their own temperatures; "
           f"skipping {', '.join(skipped) or 'nothing'}")
    paths = {corner: os.path.join(corner_folder(spec, "transfer", corner), "periods.txt")
             for corner in CORNERS}
    fits = fit_records([paths[corner] for corner in CORNERS])
    return {corner: fits[paths[corner]] for corner in CORNERS}


def plot_period(fits, output):
    figure_handle, axes = plt.subplots(figsize=(6.0, 4.0))
    for corner in CORNERS:
        points = sorted(fits[corner]["points"], key=lambda point: point[1])
        currents = [point[1] * 1e9 for point in points]
        periods = [point[2] * 1e9 for point in points]
        axes.loglog(currents, periods, "o-", color=COLOURS[corner], label=corner, markersize=4)
        references = [(point[1] * 1e9, point[2] * 1e9) for point in points if point[0] == "ref"]
        axes.loglog(*zip(*references), "s", color=COLOURS[corner], markersize=8, fillstyle="none")
    current_axis(axes)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_ylabel("Reset period (ns)")
    axes.set_title("Reset period (squares: reference points)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure_handle.tight_layout()
    save(figure_handle, os.path.join(output, "leccount_period.png"))


def plot_residual(fits, output):
    figure_handle, axes = plt.subplots(figsize=(6.0, 4.0))
    for corner in CORNERS:
        fit = fits[corner]
        points = sorted(fit["points"], key=lambda point: point[1])
        currents = [point[1] * 1e9 for point in points]
        errors = [point[3] for point in points]
        label = (f"{corner}: Q {fit['charge'] * 1e15:.1f} fC, td {fit['dead'] * 1e9:.1f} ns, "
                 f"worst {fit['worst']:.2f}%")
        axes.semilogx(currents, errors, "o-", color=COLOURS[corner], label=label, markersize=4)
        report(f"transfer {corner}: residual_pct {fit['worst']:.4f} from 100 nA")
    for limit in (-1.0, 1.0):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(RESIDUAL_LOWEST_A * 1e9, color="grey", linestyle=":", linewidth=0.8)
    current_axis(axes)
    axes.set_ylabel("Reading error after the fit (%)")
    axes.set_title("Residual after the two-point fit (200 nA, 2 uA)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure_handle.tight_layout()
    save(figure_handle, os.path.join(output, "leccount_residual.png"))


def drain_errors(spec):
    folder = os.path.join(spec, "clamp")
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: run folder missing")
    pattern = re.compile(r"^(\w+?)_iin_([0-9.eE+-]+)_sample_(\d+)$")
    samples = {}
    for name in sorted(os.listdir(folder)):
        match = pattern.match(name)
        if not match or match.group(1) not in CORNERS:
            continue
        corner, current, sample = match.group(1), match.group(2), int(match.group(3))
        value = figure(os.path.join(folder, name, "run.log"), "verr_mv")
        samples.setdefault(corner, {}).setdefault(float(current), {})[sample] = value

    # Check the sample sets
    counts = set()
    for corner in CORNERS:
        if corner not in samples:
            raise PlotError(f"{folder}: no mismatch samples at {corner}")
        for current, values in samples[corner].items():
            if sorted(values) != list(range(1, len(values) + 1)) or len(values) < 2:
                raise PlotError(f"{folder}: samples at {corner} and {current:g} A are not 1 to N")
            counts.add(len(values))
    if len(counts) != 1:
        raise PlotError(f"{folder}: sample counts differ between runs ({sorted(counts)})")
    report(f"clamp: {counts.pop()} samples at each corner and current")
    return samples


def plot_drain_error(samples, output):
    figure_handle, axes = plt.subplots(figsize=(6.0, 4.0))
    offsets = {"tt": 0.96, "ss_cold": 1.0, "ff_hot": 1.04}
    for corner in CORNERS:
        currents = sorted(samples[corner])
        means, lows, highs = [], [], []
        for current in currents:
            values = list(samples[corner][current].values())
            mean = statistics.mean(values)
            sigma = statistics.stdev(values)
            means.append(mean)
            lows.append(mean - 3 * sigma)
            highs.append(mean + 3 * sigma)
            report(f"clamp {corner} {current:g} A: mean {mean:.3f} mV, 3 sigma "
                   f"{mean - 3 * sigma:.3f} to {mean + 3 * sigma:.3f} mV")
        shown = [current * 1e9 * offsets[corner] for current in currents]
        axes.errorbar(shown, means, yerr=[[m - lo for m, lo in zip(means, lows)],
                                          [hi - m for m, hi in zip(means, highs)]],
                      fmt="o", color=COLOURS[corner], capsize=4, label=corner, markersize=4)
    for limit in (-15.0, 15.0):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    current_axis(axes)
    axes.set_xlim(80, 2500)
    axes.set_ylabel("Drain error (mV)")
    axes.set_title("Drain error, mean and mean +- 3 sigma")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", ncols=3, fontsize=8)
    figure_handle.tight_layout()
    save(figure_handle, os.path.join(output, "leccount_drain_error.png"))


def read_table(path):
    times, values = [], []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise PlotError(f"{path} line {number}: expected 'time value', got '{line.strip()}'") from None
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return times, values


def wake_records(spec):
    records = {}
    for current in CURRENTS:
        for corner in CORNERS:
            folder = corner_folder(spec, "wakeup", f"{corner}_iin_{current}")
            times, values = read_table(os.path.join(folder, "wake_drain.txt"))
            settle = figure(os.path.join(folder, "run.log"), "t_settle_us")
            records[current, corner] = (times, values, settle)
            report(f"wakeup {corner} {CURRENTS[current]}: {len(times)} rows, t_settle_us {settle:g}")
    return records


def plot_wakeup(records, output):
    figure_handle, grid = plt.subplots(2, 2, figsize=(8.0, 5.6), sharex=True)
    for row, current in enumerate(CURRENTS):
        for corner in CORNERS:
            times, values, settle = records[current, corner]
            microseconds = [time * 1e6 for time in times]
            for column in range(2):
                grid[row][column].plot(microseconds, values, color=COLOURS[corner], linewidth=0.9,
                                       label=f"{corner}, settled at {settle:.1f} us")
            grid[row][1].axvline(settle, color=COLOURS[corner], linestyle=":", linewidth=0.8)
        for column in range(2):
            axes = grid[row][column]
            axes.axhspan(0.495, 0.505, color="grey", alpha=0.25, linewidth=0)
            axes.grid(True, linewidth=0.3)
        grid[row][0].set_ylabel(f"Drain at {CURRENTS[current]} (V)")
        grid[row][1].set_ylim(0.48, 0.52)
        grid[row][1].legend(fontsize=7, loc="upper right")
    grid[0][0].set_title("Whole swing")
    grid[0][1].set_title("Within 20 mV (band: 0.5 V +- 5 mV)")
    for column in range(2):
        grid[1][column].set_xlabel("Time after pd falls (us)")
    figure_handle.tight_layout()
    save(figure_handle, os.path.join(output, "leccount_wakeup.png"))


def supply_figures(spec):
    figures = {}
    for current in CURRENTS:
        folder = corner_folder(spec, "supply", f"tt_iin_{current}")
        figures[f"iactive_ua at {CURRENTS[current]}"] = figure(
            os.path.join(folder, "run.log"), "iactive_ua")
    folder = corner_folder(spec, "powerdown", "ff_hot")
    figures["ipd_ua"] = figure(os.path.join(folder, "run.log"), "ipd_ua")
    # The flow testbench measures the leakage on the routed controller
    folder = corner_folder(spec, "flow", "tt")
    figures["ilogic_ua"] = figure(os.path.join(folder, "command.log"), "ilogic_ua")
    for name, value in figures.items():
        report(f"supply: {name} = {value:g}")
    return figures


def plot_supply(figures, output):
    figure_handle, (active, powerdown) = plt.subplots(1, 2, figsize=(6.4, 3.4))
    names = [name for name in figures if name.startswith("iactive_ua")]
    values = [figures[name] for name in names]
    bars = active.bar([name.replace("iactive_ua at ", "") for name in names], values,
                      color=COLOURS["tt"], width=0.5)
    active.bar_label(bars, fmt="%.1f")
    active.axhline(80.0, color="black", linestyle="--", linewidth=0.8)
    active.set_ylim(0, 90)
    active.set_ylabel("Supply current (uA)")
    active.set_title("Converting, tt")

    names = ["ipd_ua", "ilogic_ua"]
    bars = powerdown.bar(["Analog macro", "Controller\n(cell SPICE)"], [figures[name] for name in names],
                         color=[COLOURS["ff_hot"], "#888888"], width=0.5)
    powerdown.bar_label(bars, fmt="%.3f")

    # Draw the 1 uA limit over the macro alone, which is all that it bounds
    powerdown.hlines(1.0, -0.4, 0.4, color="black", linestyle="--", linewidth=0.8)
    powerdown.set_ylim(0, max(figures["ilogic_ua"], 1.0) * 1.2)
    powerdown.set_ylabel("Supply current (uA)")
    powerdown.set_title("Power-down, ff_hot")
    for axes in (active, powerdown):
        axes.grid(True, axis="y", linewidth=0.3)
    figure_handle.tight_layout()
    save(figure_handle, os.path.join(output, "leccount_supply.png"))


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: leccount_plots.py BUILD_FOLDER [OUTPUT_FOLDER]", file=sys.stderr)
        return 2
    build = arguments[0]
    output = arguments[1] if len(arguments) == 2 else os.path.join(ROOT, "doc")
    spec = os.path.join(build, "spec")
    report(f"reading {os.path.abspath(build)}")

    try:
        if not os.path.isdir(spec):
            raise PlotError(f"{spec}: no spec folder, so {build} is not a signoff build folder;"
                            " make one with 'signoff run signoff/leccount.toml' (about 50 minutes"
                            " on two cores) and give its build folder as RUN")
        os.makedirs(output, exist_ok=True)

        # Read every record first
        fits = transfer_records(spec)
        samples = drain_errors(spec)
        wakes = wake_records(spec)
        supplies = supply_figures(spec)

        # Draw the plots
        plot_period(fits, output)
        plot_residual(fits, output)
        plot_drain_error(samples, output)
        plot_wakeup(wakes, output)
        plot_supply(supplies, output)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
