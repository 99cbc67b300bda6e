"""Datasheet plots and their captions from a sign-off run folder.

usage: datasheet_plots.py --run RUN --commit COMMIT [--wake-run RUN --wake-commit COMMIT] [--out doc]
"""
import argparse
import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DPI = 90

# Drift bench points: name, temperature, supply
DRIFT_POINTS = [("cold_low", -40, 1.08), ("cold_high", -40, 1.32), ("hot_low", 105, 1.08), ("hot_high", 105, 1.32)]


class MissingRun(Exception):
    """A bench folder that the run does not have at all."""


def run_label(run):
    # A folder outside this clone is named by its last three parts, so that
    # no other machine's path lands in the datasheet.
    path = os.path.abspath(run)
    if path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    return os.path.join(*path.split(os.sep)[-3:])


def figures(path):
    """The 'name = number' lines of a log."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file")
    found = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)\s*$", line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SystemExit(f"{path}: {match.group(1)} = {match.group(2)} is not a number")
    return found


def figure(path, name):
    found = figures(path)
    if name not in found:
        raise SystemExit(f"{path}: no line '{name} = number'")
    return found[name]


def table(path, columns):
    """Columns of a CSV file, as lists of floats, with its header checked."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != columns:
        raise SystemExit(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 3:
        raise SystemExit(f"{path}: fewer than two rows")
    data = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise SystemExit(f"{path} line {number}: {len(row)} fields where the header has {len(columns)}")
        for name, value in zip(columns, row):
            try:
                data[name].append(float(value))
            except ValueError:
                raise SystemExit(f"{path} line {number}: '{value}' is not a number")
    return data


def corner_folders(run, bench):
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise MissingRun(bench)
    return {corner: os.path.join(folder, corner) for corner in CORNERS}


def interpolate(x, xs, ys):
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else y0
    raise SystemExit(f"{x} lies outside {pairs[0][0]} to {pairs[-1][0]}")


def finish(axis, xlabel, ylabel, xlim):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_xlim(*xlim)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.18))


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, bbox_inches="tight")
    plt.close(fig)
    return name


def temperature_plot(run, out):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    notes = []
    try:
        for corner, folder in corner_folders(run, "model").items():
            data = table(os.path.join(folder, "temperature.csv"), ["temp_c", "freq_mhz", "code"])
            at_27 = interpolate(27.0, data["temp_c"], data["freq_mhz"])
            deviation = [100.0 * (value / at_27 - 1.0) for value in data["freq_mhz"]]
            axis.plot(data["temp_c"], deviation, color=COLOURS[corner],
                      label=f"{corner} model, code {int(data['code'][0])}")
        notes.append("Lines are the model at the code trimmed at 27 C (model bench).")
    except MissingRun:
        notes.append("The model bench is not in this run, so only the transistor points are drawn.")
    for corner, folder in corner_folders(run, "drift").items():
        found = figures(os.path.join(folder, "post.log"))
        names = ["freq_ref_mhz"] + [f"freq_{name}_mhz" for name, _, _ in DRIFT_POINTS]
        if missing := [name for name in names if name not in found]:
            raise SystemExit(f"{folder}/post.log: no line {missing[0]} = number")
        reference = found["freq_ref_mhz"]
        for name, temperature, supply in DRIFT_POINTS:
            axis.plot(temperature, 100.0 * (found[f"freq_{name}_mhz"] / reference - 1.0), linestyle="none",
                      marker="v" if supply < 1.2 else "^", color=COLOURS[corner],
                      label=f"{corner} transistors, code 16" if name == "cold_low" else None)
        axis.plot(27, 0.0, marker="o", color=COLOURS[corner], linestyle="none")
    notes.append("Points are the transistors at code 16, 1.08 V (down) and 1.32 V (up), from the drift bench, "
                 "and the dashed lines are the drift row's limit.")
    for limit in (-4.0, 4.0):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    finish(axis, "temperature (C)", "deviation from 27 C (%)", (-50, 115))
    return save(fig, out, "freq_temperature.png"), " ".join(notes)


def code_plot(run, out):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    notes = []
    axis.axhspan(9.8, 10.2, color="grey", alpha=0.2, linewidth=0)
    folders = corner_folders(run, "trim")
    tables = {corner: os.path.join(folder, "trim_table.csv") for corner, folder in folders.items()}
    written = [corner for corner, path in tables.items() if os.path.isfile(path)]
    if not written:
        notes.append("The trim bench of this run wrote no trim table, so only the transistor points are drawn.")
    elif len(written) < len(tables):
        raise SystemExit(f"{run}: trim_table.csv at {', '.join(written)} alone")
    else:
        for corner, path in tables.items():
            data = table(path, ["code", "model_mhz"])
            axis.plot(data["code"], data["model_mhz"], color=COLOURS[corner], label=f"{corner} model")
        notes.append("Lines are the model's trim table.")
    for corner, folder in folders.items():
        log = os.path.join(folder, "command.log")
        code, frequency = figure(log, "code"), figure(log, "freq_mhz")
        axis.plot(code, frequency, marker="o", color=COLOURS[corner], linestyle="none",
                  label=f"{corner} transistors, code {int(code)}")
    notes.append("Points are the transistors at the code that the model picks. The band is 9.8 to 10.2 MHz.")
    finish(axis, "trim code", "frequency (MHz)", (-1, 32))
    return save(fig, out, "freq_code.png"), " ".join(notes)


def wake_plot(run, out):
    path = os.path.join(run, "spec", "wake", "tt", "wake_wave.txt")
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file")
    names = ["v(pd)", "v(bias_ready)", "v(clk_out)", "v(clk_valid)"]
    with open(path) as source:
        header = source.readline().split()
        if header[:1] != ["time"] or any(name not in header for name in names):
            raise SystemExit(f"{path}: header is not time {' '.join(names)}")
        rows = []
        for number, line in enumerate(source, 2):
            fields = line.split()
            if len(fields) != len(header):
                raise SystemExit(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise SystemExit(f"{path}: fewer than two rows")
    columns = {name: [row[header.index(name)] for row in rows] for name in header}
    time_us = [value * 1e6 for value in columns["time"]]
    vdd = round(max(columns["v(pd)"]), 1)
    release = next((t for t, v in zip(time_us, columns["v(pd)"]) if v < vdd / 2), None)
    valid = next((t for t, v in zip(time_us, columns["v(clk_valid)"]) if v > vdd / 2), None)
    if release is None or valid is None or valid < release:
        raise SystemExit(f"{path}: no PD release followed by a CLK_VALID rise")
    stop = math.ceil((valid + 0.4) * 5) / 5
    fig, axes = plt.subplots(len(names), 1, sharex=True, figsize=(6.4, 4.0))
    for axis, name in zip(axes, names):
        shown = [(t, v) for t, v in zip(time_us, columns[name]) if t <= stop]
        axis.plot([t for t, _ in shown], [v for _, v in shown], linewidth=0.8)
        axis.set_ylabel(name[2:-1].upper(), rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.15 * vdd, 1.15 * vdd)
        axis.set_yticks([0, vdd], ["0", f"{vdd:g} V"])
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[-1].set_xlim(0, stop)
    return save(fig, out, "wake_waveform.png"), (f"PD is released at {release:.2f} us "
                                                   f"and CLK_VALID rises at {valid:.2f} us.")


def mismatch_plot(run, out):
    folders = sorted(glob.glob(os.path.join(run, "spec", "mc", "tt_sample_*")),
                     key=lambda path: int(path.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"{run}: no mc samples")
    logs = [os.path.join(folder, "post.log") for folder in folders]
    frequency = [figure(log, "freq_mhz") for log in logs]
    duty = [figure(log, "duty_pct") for log in logs]
    mean = sum(frequency) / len(frequency)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in frequency) / (len(frequency) - 1))
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    left.hist(frequency, bins=10, color="tab:blue")
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("samples")
    right.hist(duty, bins=10, color="tab:orange")
    right.set_xlabel("duty cycle (%)")
    for axis in (left, right):
        axis.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(5))
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    note = (f"{len(frequency)} samples at tt, mean {mean:.3f} MHz and sigma/mean {100 * sigma / mean:.3f} %, "
            f"duty cycle {min(duty):.2f} to {max(duty):.2f} %.")
    return save(fig, out, "mc_histogram.png"), note


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--wake-run")
    parser.add_argument("--wake-commit")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    if not arguments.commit:
        raise SystemExit("--commit is empty")
    wake_run = arguments.wake_run or arguments.run
    wake_commit = arguments.wake_commit or arguments.commit
    source = f"From {run_label(arguments.run)} of commit {arguments.commit}, drawn by scripts/datasheet_plots.py."

    plots = [
        ("Frequency against temperature, as deviation from each corner's own 27 C value",
         *temperature_plot(arguments.run, arguments.out), source),
        ("Frequency against trim code", *code_plot(arguments.run, arguments.out), source),
        ("Wake-up at tt", *wake_plot(wake_run, arguments.out),
         f"From {run_label(wake_run)} (wake bench) of commit {wake_commit}, drawn by scripts/datasheet_plots.py."),
        ("Mismatch at tt", *mismatch_plot(arguments.run, arguments.out), source),
    ]
    text = [f".. Generated by scripts/datasheet_plots.py from {run_label(arguments.run)} of commit "
            f"{arguments.commit}. Do not edit.", ""]
    for title, name, note, origin in plots:
        text += [f".. figure:: {name}", f"   :alt: {title}", "", f"   {title}. {note} {origin}", ""]
    with open(os.path.join(arguments.out, "datasheet_plots.rst"), "w") as output:
        output.write("\n".join(text))


if __name__ == "__main__":
    sys.exit(main())
