import argparse
import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.ngspice_text import NgspiceTextError, read_figures, read_text  # noqa: E402

MODES = ("scrambled", "unscrambled")
VALUES = (1, 0)
MARGIN_MV = 100     # the specification's read margin for either stored value


class RecordError(Exception):
    pass


def read_parameters(path):
    """The scalar lines of a column parameter file, as model/column.sv reads them."""
    scalars = {}
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "points":
                break
            if len(words) != 2:
                raise RecordError(f"{path}: unreadable line '{line.strip()}'")
            scalars[words[0]] = float(words[1])
    for name in ("vdd", "c_fixed", "c_row", "v_trip"):
        if name not in scalars:
            raise RecordError(f"{path} gives no {name}")
    return scalars


def bitline(parameters, rows):
    return parameters["c_fixed"] + rows * parameters["c_row"]


def scaled_window(window_64, parameters, rows):
    """The replica's load grows with the rows as the bitline does, so the window scales with C_BL."""
    return window_64 * bitline(parameters, rows) / bitline(parameters, 64)


# MODEL RUNS

def run_margins(parameter_file, rows, window_ns, folder, name=None):
    binary = os.path.join(folder, name or f"margin_{rows}")
    compile_command = ["iverilog", "-g2012", "-o", binary, f"-Pmargin_tb.ROWS={rows}",
                       f'-Pmargin_tb.PARAMETERS="{parameter_file}"', f"-Pmargin_tb.WINDOW_NS={window_ns:.6f}",
                       os.path.join(ROOT, "model", "margin_tb.sv"), os.path.join(ROOT, "model", "column.sv")]
    done = subprocess.run(compile_command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed for {rows} rows: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"the model failed for {rows} rows: {(done.stdout + done.stderr).strip()[-400:]}")
    source = f"the {rows}-row margin run"
    figures = read_figures(done.stdout, source)
    margins = {}
    for mode in MODES:
        for value in VALUES:
            margins[(mode, value)] = figures.number(f"{mode}_{value}_margin_mv")
            margins[(mode, value, "rbl")] = figures.number(f"{mode}_{value}_rbl_v")
    return margins


# VMIN

def vmin(points, margin=MARGIN_MV):
    """Lowest supply from which every supply above it in the sweep reads both values with the margin.

    points maps supply to (margin of a stored 1, margin of a stored 0). None where even the highest fails.
    """
    found = None
    for supply in sorted(points, reverse=True):
        one, zero = points[supply]
        if one >= margin and zero >= margin:
            found = supply
        else:
            break
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margins of the column model against supply and rows, "
                                                 "scrambled against the unscrambled worst case.")
    parser.add_argument("characterised", nargs="+",
                        help="signoff run folders of the model bench, one for each supply, each with "
                             "column_parameters.txt and window.txt")
    parser.add_argument("--rows", default="64,256,1024")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="model runs at once")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    rows_list = [int(rows) for rows in args.rows.split(",")]
    folder = os.path.dirname(os.path.abspath(args.output))
    os.makedirs(folder, exist_ok=True)

    try:
        runs = []
        for run in args.characterised:
            parameter_file = os.path.abspath(os.path.join(run, "column_parameters.txt"))
            parameters = read_parameters(parameter_file)
            window_file = os.path.join(run, "window.txt")
            window_64 = read_figures(read_text(window_file), window_file).number("window_ns")
            for rows in rows_list:
                runs.append((parameters["vdd"], rows, scaled_window(window_64, parameters, rows), parameter_file))
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_margins, parameter_file, rows, window, folder,
                                   f"margin_{rows}_{supply:.3f}")
                       for supply, rows, window, parameter_file in runs]
            table = [(supply, rows, window, future.result())
                     for (supply, rows, window, _), future in zip(runs, futures)]
    except (RecordError, NgspiceTextError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    lines = ["# vdd rows window_ns mode stored margin_mv rbl_v"]
    for supply, rows, window, margins in sorted(table):
        for mode in MODES:
            for value in VALUES:
                lines.append(f"{supply:.3f} {rows} {window:.3f} {mode} {value} "
                             f"{margins[(mode, value)]:.2f} {margins[(mode, value, 'rbl')]:.5f}")
    lines.append(f"# rows mode vmin_v, the lowest supply from which both margins are at least {MARGIN_MV} mV")
    vmin_lines = []
    for rows in rows_list:
        for mode in MODES:
            points = {supply: (margins[(mode, 1)], margins[(mode, 0)])
                      for supply, count, _, margins in table if count == rows}
            found = vmin(points)
            vmin_lines.append(f"{rows} {mode} {'none' if found is None else f'{found:.3f}'}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines + vmin_lines) + "\n")
    print("\n".join(lines + vmin_lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
