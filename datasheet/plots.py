import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.ngspice_text import NgspiceTextError, read_figures, read_table, read_text  # noqa: E402

READ_VECTORS = ("time", "v(clk)", "v(rwl1)", "v(rbl)", "v(so)", "v(q)")    # as column64_access writes them


class RunError(Exception):
    pass


def read_point(run_folder):
    """Supply, temperature and printed figures of one signoff run folder."""
    deck = os.path.join(run_folder, "run.sp")
    log = os.path.join(run_folder, "run.log")
    for path in (deck, log):
        if not os.path.isfile(path):
            raise RunError(f"{path} is missing")
    vdd = temp = None
    with open(deck) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".temp":
                temp = float(words[1])
            match = re.match(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", line.strip(), re.IGNORECASE)
            if match:
                vdd = float(match.group(1))
    if vdd is None or temp is None:
        raise RunError(f"{deck} gives no supply or temperature")
    return {"vdd": vdd, "temp": temp, "figures": read_figures(read_text(log), log)}


def read_points(runs, bench, names):
    folders = sorted(glob.glob(os.path.join(runs, "spec", bench, "*")))
    folders = [folder for folder in folders if os.path.isdir(folder)]
    if not folders:
        raise RunError(f"no runs of {bench} under {runs}")
    points = []
    for folder in folders:
        point = read_point(folder)
        point["figures"] = {name: point["figures"].number(name) for name in names}
        points.append(point)
    return points


def figure_axes(width=4.2, height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def plain_log_ticks(axes):
    from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter
    axes.yaxis.set_major_locator(LogLocator(base=10, subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.ticklabel_format(axis="y", style="plain")


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png)


# ACCESS AGAINST SUPPLY
def plot_access(runs, png):
    points = read_points(runs, "column64_access", ["t_access_ns"])
    figure, axes = figure_axes()
    for temp in sorted({point["temp"] for point in points}):
        chosen = sorted((point for point in points if point["temp"] == temp), key=lambda point: point["vdd"])
        axes.plot([point["vdd"] for point in chosen], [point["figures"]["t_access_ns"] for point in chosen],
                  marker="o", markersize=3, label=f"{temp:g} C")
    axes.set_yscale("log")
    plain_log_ticks(axes)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("t_access, CLK to Q (ns)")
    axes.set_title("64-row bench, tt, extracted column", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, png)


# STANDBY AGAINST TEMPERATURE
PARTS = (("idd_array_na", "array"), ("idd_periphery_na", "periphery"), ("idd_logic_na", "logic"))


def plot_standby(runs, png):
    points = read_points(runs, "standby_split", [name for name, _ in PARTS] + ["idd_na"])
    points.sort(key=lambda point: point["temp"])
    temps = [point["temp"] for point in points]
    figure, axes = figure_axes()
    for name, label in PARTS + (("idd_na", "macro"),):
        axes.plot(temps, [point["figures"][name] for point in points], marker="o", markersize=3, label=label,
                  linewidth=2 if name == "idd_na" else 1)
    axes.set_yscale("log")
    plain_log_ticks(axes)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby current (nA)")
    axes.set_title(f"tt, {points[0]['vdd']:g} V, clock stopped", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, png)


# READ WAVEFORMS
def rising_crossings(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def plot_read(run, png):
    """The timed read of column64_access, on the clock's second rising edge."""
    signals = ("CLK", "RWL1", "RBL", "SO", "Q")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, rows = pyplot.subplots(2, 1, figsize=(4.6, 4.2), dpi=100, sharex=True)
    for axes, (name, title) in zip(rows, (("read_zero.txt", "stored 0 under 63 ones"),
                                          ("read_one.txt", "stored 1 under 63 zeros"))):
        table = read_table(os.path.join(run, name), READ_VECTORS)
        time = table["time"]
        values = np.column_stack([table[vector] for vector in READ_VECTORS[1:]])
        edges = rising_crossings(time, values[:, 0], 0.5 * values[:, 0].max())
        if len(edges) < 3:
            raise RunError(f"{name} has {len(edges)} rising clock edges, 3 expected")
        period = edges[2] - edges[1]
        shown = (time > edges[1] - 0.05 * period) & (time < edges[1] + 0.4 * period)
        for index, signal in enumerate(signals):
            axes.plot(1e9 * (time[shown] - edges[1]), values[shown, index], linewidth=1, label=signal)
        axes.set_title(title, fontsize=9)
        axes.set_ylabel("V")
        axes.grid(True, linewidth=0.4, alpha=0.6)
    rows[0].legend(fontsize=7, ncol=5, loc="center right")
    rows[-1].set_xlabel("time from CLK rising (ns)")
    save(figure, png)


# VMIN AGAINST ROWS
def read_records(table):
    """Margins and Vmin of model/records.py's output."""
    if not os.path.isfile(table):
        raise RunError(f"{table} is missing")
    margins, vmins, floor = {}, {}, None
    with open(table) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) == 7:
                supply, rows, mode, stored, margin = float(words[0]), int(words[1]), words[3], int(words[4]), float(words[5])
                margins.setdefault((rows, mode, stored), []).append((supply, margin))
                floor = supply if floor is None else min(floor, supply)
            elif len(words) == 3:
                vmins[(int(words[0]), words[1])] = None if words[2] == "none" else float(words[2])
            else:
                raise RunError(f"{table}: unreadable line '{line.strip()}'")
    modes = {mode for _, mode, _ in margins}
    if modes != {"scrambled", "unscrambled"} or not vmins:
        raise RunError(f"{table} must hold margins and Vmin of scrambled and unscrambled columns")
    return margins, vmins, floor


def plot_vmin(table, png, margin_mv=100):
    margins, vmins, floor = read_records(table)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    counts = sorted({rows for rows, _, _ in margins})
    colours = dict(zip(counts, ("tab:blue", "tab:orange", "tab:green", "tab:red")))
    for rows in counts:
        for mode, style in (("scrambled", "-"), ("unscrambled", "--")):
            points = sorted(margins[(rows, mode, 1)])
            left.plot([supply for supply, _ in points], [margin for _, margin in points], style,
                      color=colours[rows], marker="o", markersize=2.5,
                      label=f"{rows} rows" if mode == "scrambled" else None)
    left.axhline(margin_mv, color="black", linewidth=0.8)
    left.set_xlabel("VDD (V)")
    left.set_ylabel("stored-1 margin (mV)")
    left.set_title("solid scrambled, dashed unscrambled", fontsize=8)
    left.legend(fontsize=7)
    left.grid(True, linewidth=0.4, alpha=0.6)
    for mode, marker in (("scrambled", "o"), ("unscrambled", "s")):
        found = [(rows, vmins[(rows, mode)]) for rows in counts if vmins.get((rows, mode)) is not None]
        right.plot([rows for rows, _ in found], [vmin for _, vmin in found], marker=marker, markersize=4, label=mode)
    right.axhline(floor, color="grey", linewidth=0.8, linestyle=":")
    right.set_xscale("log", base=2)
    right.set_xticks(counts)
    right.set_xticklabels([str(rows) for rows in counts])
    right.set_xlabel("rows on the read bitline")
    right.set_ylabel(f"Vmin at {margin_mv} mV margin (V)")
    right.set_title(f"dotted: lowest supply run, {floor:g} V", fontsize=8)
    right.legend(fontsize=7)
    right.grid(True, linewidth=0.4, alpha=0.6)
    figure.suptitle("column model, ff, 85 C, window scaled with the rows", fontsize=9)
    save(figure, png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["access", "standby", "read", "vmin"])
    parser.add_argument("source", help="a signoff --out folder, a run folder (read) or model/records.py's table (vmin)")
    parser.add_argument("png")
    args = parser.parse_args()
    plot = {"access": plot_access, "standby": plot_standby, "read": plot_read, "vmin": plot_vmin}[args.plot]
    try:
        plot(args.source, args.png)
    except (RunError, NgspiceTextError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
