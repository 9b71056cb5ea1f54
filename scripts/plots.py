#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from statistics import NormalDist

# FILE FORMATS
THRESHOLDS = "thresholds.csv"
STATISTICS = "statistics.csv"
THRESHOLDS_HEADER = "kind,device,w_um,l_um,fingers,copy,die,vd_v,definition,value,failure"
STATISTICS_HEADER = (
    "kind,device,w_um,l_um,fingers,vd_v,definition,samples,failures,nominal,mean,sigma,sigma_error,root_area_um,sigma_root_area"
)
LOW_VD = 0.05
KINDS = ("grid", "cell")
SLOPES = ("vth_sl(0.4)", "vth_sl(0.2)")
BOTH_VD = ("vth_cw", "vth_clw")
LOW_ONLY = ("vth_gmmax", "gm_max")
HIGH_ONLY = ("vth_beta",)
STATISTICS_LOW_ONLY = LOW_ONLY + ("ln(gm_max)",)
FAILURES = ("never-reaches-s-th", "no-crossing", "peak-at-edge", "current-not-positive")
DECIMAL = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WHOLE = re.compile(r"\d+")

# PLOTTED DEFINITIONS
SLOPE = "vth_sl"  # stands for the one vth_sl(S) of the files
HIGH_SIGMA = (SLOPE, "vth_cw", "vth_clw", "vth_beta")
LOW_SIGMA = (SLOPE, "vth_cw", "vth_clw", "vth_gmmax")
CUMULATIVE = [(SLOPE, False), ("vth_cw", False), ("vth_clw", False), ("vth_beta", False), ("vth_gmmax", True)]
STYLE = {
    SLOPE: ("tab:blue", "o"),
    "vth_cw": ("tab:orange", "s"),
    "vth_clw": ("tab:green", "^"),
    "vth_beta": ("tab:red", "D"),
    "vth_gmmax": ("tab:purple", "v"),
}
PAPER_OFFSETS = (
    "the paper's 65 nm offsets are 0.21 to 0.22 V (gm max, low Vd) and 0.33 to 0.34 V (beta max, high Vd), for context, not limits"
)
PROBABILITIES = (0.001, 0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 0.9, 0.95, 0.99, 0.999)


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


# READING
def read_table(path, header):
    if not os.path.isfile(path):
        fail(f"{path}: file is missing")
    try:
        with open(path, encoding="utf-8", newline="") as file:
            lines = file.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path}: cannot be read ({error})")
    if lines[-1] == "":
        lines.pop()

    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines):
        fail(f"{path}: no header line")
    if lines[start] != header:
        fail(f"{path}:{start + 1}: header is not {header}")

    width = header.count(",") + 1
    rows = []
    for index in range(start + 1, len(lines)):
        fields = lines[index].split(",")
        if len(fields) != width:
            fail(f"{path}:{index + 1}: {len(fields)} fields where the header has {width}")
        rows.append((f"{path}:{index + 1}", fields))
    if not rows:
        fail(f"{path}: no rows below the header")
    return rows


def line_of(where):
    return where.rsplit(":", 1)[1]


def decimal(where, column, text):
    if not DECIMAL.fullmatch(text):
        fail(f"{where}: {column} '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        fail(f"{where}: {column} '{text}' is not finite")
    return value


def positive(where, column, text):
    value = decimal(where, column, text)
    if value <= 0:
        fail(f"{where}: {column} {text} is not positive")
    return value


def whole(where, column, text, least):
    if not WHOLE.fullmatch(text) or int(text) < least:
        fail(f"{where}: {column} '{text}' is not a whole number of {least} or more")
    return int(text)


def size(where, fields):
    """Kind, device and (W, L, fingers) of the first five columns."""
    kind, device = fields[0], fields[1]
    if kind not in KINDS:
        fail(f"{where}: kind '{kind}' is not grid or cell")
    if not device:
        fail(f"{where}: device is empty")
    w = positive(where, "w_um", fields[2])
    l = positive(where, "l_um", fields[3])
    fingers = whole(where, "fingers", fields[4], 1)
    return kind, device, (w, l, fingers)


def bias(where, vd_text, definition, state, low_only):
    """True at low Vd. state keeps the high Vd and the S_th of the file."""
    vd = decimal(where, "vd_v", vd_text)
    low = vd == LOW_VD
    if not low:
        if state["high"] is None:
            state["high"] = (vd, vd_text, where)
        elif state["high"][0] != vd:
            fail(f"{where}: vd_v {vd_text} is a third drain voltage besides {LOW_VD} and {state['high'][1]}")

    if definition in SLOPES:
        if state["slope"] is None:
            state["slope"] = (definition, where)
        elif state["slope"][0] != definition:
            fail(f"{where}: {definition} where line {line_of(state['slope'][1])} has {state['slope'][0]}, a file holds one S_th")
    elif definition not in BOTH_VD + low_only + HIGH_ONLY:
        fail(f"{where}: unknown definition '{definition}'")

    if low and definition in HIGH_ONLY:
        fail(f"{where}: {definition} is not allowed at low Vd {vd_text} V")
    if not low and definition in low_only:
        fail(f"{where}: {definition} is not allowed at high Vd {vd_text} V")
    return low


def read_thresholds(path):
    state = {"high": None, "slope": None}
    curves = {}  # (kind, device, size, copy, die, low) -> {definition: value, None where it failed}
    seen = {}
    for where, fields in read_table(path, THRESHOLDS_HEADER):
        kind, device, dimensions = size(where, fields)
        copy = whole(where, "copy", fields[5], 0)
        die = whole(where, "die", fields[6], 0)
        definition = fields[8]
        low = bias(where, fields[7], definition, state, LOW_ONLY)
        value, failure = fields[9], fields[10]
        if value and failure:
            fail(f"{where}: both value and failure are set")
        if not value and not failure:
            fail(f"{where}: neither value nor failure is set")
        if failure and failure not in FAILURES:
            fail(f"{where}: unknown failure '{failure}'")

        key = (kind, device, dimensions, copy, die, low)
        if (key, definition) in seen:
            fail(f"{where}: repeats the row of line {line_of(seen[key, definition])}")
        seen[key, definition] = where
        curves.setdefault(key, {})[definition] = decimal(where, "value", value) if value else None

    if state["high"] is None:
        fail(f"{path}: no row at high Vd, the plots would be empty")
    if state["slope"] is None:
        fail(f"{path}: no vth_sl row, the plots would be empty")
    return {"path": path, "curves": curves, "high": state["high"], "slope": state["slope"][0]}


def read_statistics(path):
    state = {"high": None, "slope": None}
    rows = []
    seen = {}
    for where, fields in read_table(path, STATISTICS_HEADER):
        kind, device, dimensions = size(where, fields)
        definition = fields[6]
        low = bias(where, fields[5], definition, state, STATISTICS_LOW_ONLY)
        samples = whole(where, "samples", fields[7], 0)
        failures = whole(where, "failures", fields[8], 0)
        if fields[9]:
            decimal(where, "nominal", fields[9])
        if samples > 0:
            decimal(where, "mean", fields[10])
        elif fields[10]:
            fail(f"{where}: mean is set with no samples")

        # sigma, sigma_error and sigma_root_area
        spread = fields[11], fields[12], fields[14]
        if samples < 2 and any(spread):
            fail(f"{where}: sigma, sigma_error or sigma_root_area is set with {samples} samples")
        if samples >= 2:
            sigma = positive_or_zero(where, "sigma", fields[11])
            sigma_error = positive_or_zero(where, "sigma_error", fields[12])
            sigma_root_area = positive_or_zero(where, "sigma_root_area", fields[14])
        else:
            sigma = sigma_error = sigma_root_area = None
        root_area = positive(where, "root_area_um", fields[13])

        key = (kind, device, dimensions, low, definition)
        if key in seen:
            fail(f"{where}: repeats the row of line {line_of(seen[key])}")
        seen[key] = where
        rows.append(
            {
                "where": where,
                "kind": kind,
                "device": device,
                "size": dimensions,
                "low": low,
                "definition": SLOPE if definition in SLOPES else definition,
                "name": definition,
                "samples": samples,
                "failures": failures,
                "sigma": sigma,
                "sigma_error": sigma_error,
                "root_area": root_area,
                "sigma_root_area": sigma_root_area,
            }
        )
    return {"path": path, "rows": rows, "high": state["high"], "slope": state["slope"]}


def positive_or_zero(where, column, text):
    if not text:
        fail(f"{where}: {column} is empty with 2 or more samples")
    value = decimal(where, column, text)
    if value < 0:
        fail(f"{where}: {column} {text} is negative")
    return value


# PLOT DATA
def root_area(dimensions):
    return math.sqrt(dimensions[0] * dimensions[1])


def size_label(dimensions):
    w, l, fingers = dimensions
    text = f"W/L = {w:g}/{l:g}"
    return text + (f", {fingers} fingers" if fingers > 1 else "")


def match_files(thresholds, statistics):
    """Both files must come from one extraction: one high Vd, one S_th, the same devices."""
    if statistics["high"] is not None and statistics["high"][0] != thresholds["high"][0]:
        fail(f"{statistics['high'][2]}: high Vd {statistics['high'][1]} V is not the {thresholds['high'][1]} V of {thresholds['path']}")
    if statistics["slope"] is not None and statistics["slope"][0] != thresholds["slope"]:
        fail(f"{statistics['slope'][1]}: {statistics['slope'][0]} is not the {thresholds['slope']} of {thresholds['path']}")
    devices = {key[1] for key in thresholds["curves"]}
    for row in statistics["rows"]:
        if row["device"] not in devices:
            fail(f"{row['where']}: device {row['device']} is not in {thresholds['path']}")


def sigma_data(thresholds, statistics, devices):
    """Points of sigma x sqrt(LW) per (device, low) and definition, with the counts to print."""
    panels = {}
    counts = {"samples": 0, "failures": 0, "notes": []}
    wanted = {False: HIGH_SIGMA, True: LOW_SIGMA}
    for row in statistics["rows"]:
        if row["definition"] not in wanted[row["low"]]:
            continue
        if row["sigma"] is None:
            counts["notes"].append(
                f"note: {row['where']}: {row['device']} {row['kind']} {size_label(row['size'])} {row['name']}"
                f" has {row['samples']} samples, left out of the sigma plot"
            )
            counts["failures"] += row["failures"]
            continue
        counts["samples"] += row["samples"]
        counts["failures"] += row["failures"]
        panel = panels.setdefault((row["device"], row["low"]), {})
        panel.setdefault((row["definition"], row["kind"]), []).append(
            (row["root_area"], 1000 * row["sigma_root_area"], 1000 * row["sigma_error"] * row["root_area"])
        )

    for device in devices:
        for low in (False, True):
            if (device, low) not in panels:
                vd = LOW_VD if low else thresholds["high"][1]
                fail(f"{statistics['path']}: no sigma of {device} at Vd {vd} V, the sigma plot would be empty")
    return panels, counts


def grid_sizes(thresholds, device):
    return sorted({key[2] for key in thresholds["curves"] if key[0] == "grid" and key[1] == device})


def offset_data(thresholds, devices):
    """(x, y) pairs of Vth_gmmax or Vth_beta and Vth_sl per (device, low) and grid size."""
    panels = {}
    counts = {"samples": 0, "failures": 0}
    partner = {True: "vth_gmmax", False: "vth_beta"}
    for (kind, device, dimensions, copy, die, low), values in thresholds["curves"].items():
        if kind != "grid" or die == 0:
            continue
        x, y = values.get(partner[low]), values.get(thresholds["slope"])
        if x is None or y is None:
            counts["failures"] += 1
            continue
        counts["samples"] += 1
        panels.setdefault((device, low), {}).setdefault(dimensions, []).append((x, y))

    for device in devices:
        for low in (True, False):
            if (device, low) not in panels:
                pair = f"{thresholds['slope']} and {partner[low]} pair"
                fail(f"{thresholds['path']}: no {pair} of a mismatch die for {device} grid sizes, the offsets plot would be empty")
    return panels, counts


def cumulative_data(thresholds, devices):
    """Deviation from its own mean in mV of every definition at the smallest and largest grid size."""
    curves = {}
    for (kind, device, dimensions, copy, die, low), curve in thresholds["curves"].items():
        if kind == "grid" and die > 0:
            curves.setdefault((device, dimensions, low), []).append(curve)

    panels = {}
    counts = {"samples": 0, "failures": 0, "chosen": []}
    for device in devices:
        ordered = sorted(grid_sizes(thresholds, device), key=lambda dimensions: (root_area(dimensions), dimensions))
        for row, dimensions in enumerate((ordered[0], ordered[-1])):
            counts["chosen"].append(f"{device} {'smallest' if row == 0 else 'largest'} {size_label(dimensions)}")
            series = {}
            for definition, low in CUMULATIVE:
                name = thresholds["slope"] if definition == SLOPE else definition
                values = []
                for curve in curves.get((device, dimensions, low), []):
                    if name not in curve:
                        continue
                    if curve[name] is None:
                        counts["failures"] += 1
                    else:
                        values.append(curve[name])
                if values:
                    counts["samples"] += len(values)
                    mean = sum(values) / len(values)
                    series[definition, low] = sorted(1000 * (value - mean) for value in values)
            if not series:
                place = f"{device} {size_label(dimensions)}"
                fail(f"{thresholds['path']}: no value of a mismatch die for {place}, the cumulative plot would be empty")
            panels[device, row] = (dimensions, series)
    return panels, counts


def load(folder):
    if not os.path.isdir(folder):
        fail(f"{folder}: folder is missing")
    thresholds = read_thresholds(os.path.join(folder, THRESHOLDS))
    statistics = read_statistics(os.path.join(folder, STATISTICS))
    match_files(thresholds, statistics)

    dies = {key[4] for key in thresholds["curves"] if key[4] > 0}
    if not dies:
        fail(f"{thresholds['path']}: no mismatch die (die 1 or above), the plots would be empty")
    devices = sorted({key[1] for key in thresholds["curves"]})
    grid_devices = [device for device in devices if grid_sizes(thresholds, device)]
    if not grid_devices:
        fail(f"{thresholds['path']}: no grid size, the offsets and cumulative plots would be empty")
    return {
        "folder": folder,
        "thresholds": thresholds,
        "dies": len(dies),
        "devices": devices,
        "sigma": sigma_data(thresholds, statistics, devices),
        "offsets": offset_data(thresholds, grid_devices),
        "cumulative": cumulative_data(thresholds, grid_devices),
        "grid_devices": grid_devices,
    }


# DRAWING
def label(definition, slope):
    if definition == SLOPE:
        return rf"$V_{{th,sl}}$({slope[len('vth_sl(') : -1]})"
    return {
        "vth_cw": r"$V_{th,cW}$",
        "vth_clw": r"$V_{th,cLW}$",
        "vth_beta": r"$V_{th,\beta\max}$",
        "vth_gmmax": r"$V_{th,g_m\max}$",
    }[definition]


def title(data, text):
    folder = os.path.abspath(data["folder"])
    kit, corner = os.path.basename(os.path.dirname(folder)), os.path.basename(folder)
    return kit, f"{kit} {corner}: {text}, {data['dies']} mismatch dies"


def save(plt, figure, out, name, counts):
    path = os.path.join(out, name)
    partial = os.path.join(out, f".{name}.partial")
    figure.savefig(partial, format="png", dpi=110)
    plt.close(figure)
    os.replace(partial, path)
    print(f"{path}: {counts['samples']} samples used, {counts['failures']} failures skipped")


def grid_figure(plt, devices):
    """One row of two panels per device."""
    return plt.subplots(devices, 2, figsize=(11, 1.2 + 3.6 * devices), squeeze=False, layout="constrained")


def log_axis(axis):
    from matplotlib import ticker

    # plain tick labels, because the default minor labels of a log axis under a decade overlap
    axis.set_xscale("log")
    axis.xaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 3, 5)))
    axis.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.xaxis.set_minor_formatter(ticker.NullFormatter())


def draw_sigma(plt, data, out):
    panels, counts = data["sigma"]
    thresholds = data["thresholds"]
    devices = data["devices"]
    kit, text = title(data, r"$\sigma(V_{th})\sqrt{LW}$ against $\sqrt{LW}$")
    figure, axes = grid_figure(plt, len(devices))
    for row, device in enumerate(devices):
        for column, low in enumerate((False, True)):
            axis = axes[row][column]
            vd = LOW_VD if low else thresholds["high"][1]
            for definition in LOW_SIGMA if low else HIGH_SIGMA:
                colour, marker = STYLE[definition]
                for kind in KINDS:
                    points = sorted(panels[device, low].get((definition, kind), []))
                    if not points:
                        continue
                    x, y, error = zip(*points)
                    if kind == "grid":
                        axis.errorbar(x, y, yerr=error, color=colour, marker=marker, markersize=5, capsize=2, linewidth=1)
                    else:
                        axis.errorbar(
                            x, y, yerr=error, color=colour, marker=marker, markersize=8, markerfacecolor="none", capsize=2, linestyle="none"
                        )
            log_axis(axis)
            axis.set_title(f"{device}\nVd = {vd} V", fontsize=9)
            axis.set_xlabel(r"$\sqrt{LW}$ (µm)")
            axis.set_ylabel(r"$\sigma(V_{th})\sqrt{LW}$ (mV µm)")
            axis.grid(True, which="both", alpha=0.3)

    handles = []
    for definition in HIGH_SIGMA + ("vth_gmmax",):
        colour, marker = STYLE[definition]
        (handle,) = axes[0][0].plot([], [], color=colour, marker=marker, label=label(definition, thresholds["slope"]))
        handles.append(handle)
    (cells,) = axes[0][0].plot([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none", markersize=8, label="cell sizes")
    handles.append(cells)
    figure.legend(handles=handles, loc="outside lower center", ncols=len(handles), title="grid sizes connected, error bars one sigma error")
    figure.suptitle(text)
    save(plt, figure, out, f"{kit}-sigma.png", counts)


def draw_offsets(plt, data, out):
    panels, counts = data["offsets"]
    thresholds = data["thresholds"]
    devices = data["grid_devices"]
    slope = label(SLOPE, thresholds["slope"])
    kit, text = title(data, f"{slope} against the extrapolated thresholds")
    figure, axes = grid_figure(plt, len(devices))
    colours = plt.colormaps["viridis"]
    for row, device in enumerate(devices):
        sizes = sorted(grid_sizes(thresholds, device), key=lambda dimensions: (root_area(dimensions), dimensions))
        for column, low in enumerate((True, False)):
            axis = axes[row][column]
            partner = "vth_gmmax" if low else "vth_beta"
            vd = LOW_VD if low else thresholds["high"][1]
            pairs = []
            for rank, dimensions in enumerate(sizes):
                points = panels[device, low].get(dimensions, [])
                pairs += points
                if points:
                    x, y = zip(*points)
                    shade = colours(rank / max(1, len(sizes) - 1) * 0.9)
                    axis.scatter(x, y, s=9, color=shade, label=size_label(dimensions), alpha=0.8, linewidths=0)
            offset = sum(y - x for x, y in pairs) / len(pairs)
            least, greatest = min(x for x, _ in pairs), max(x for x, _ in pairs)
            margin = 0.05 * (greatest - least) or 0.01
            line = [least - margin, greatest + margin]
            axis.plot(line, [x + offset for x in line], color="black", linewidth=1, label=f"mean offset {offset:.3f} V")
            print(f"offset {device} Vd = {vd} V: {thresholds['slope']} - {partner} = {offset:.4f} V over {len(pairs)} samples")

            axis.set_title(f"{device}\nVd = {vd} V", fontsize=9)
            axis.set_xlabel(f"{label(partner, thresholds['slope'])} (V)")
            axis.set_ylabel(f"{slope} (V)")
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=7, markerscale=2, loc="upper left")
    figure.suptitle(f"{text}\n{PAPER_OFFSETS}", fontsize=11)
    save(plt, figure, out, f"{kit}-offsets.png", counts)


def draw_cumulative(plt, data, out):
    panels, counts = data["cumulative"]
    thresholds = data["thresholds"]
    devices = data["grid_devices"]
    for line in counts["chosen"]:
        print(f"cumulative {line}")
    kit, text = title(data, "cumulative probability of every definition about its own mean")
    figure, axes = grid_figure(plt, len(devices))
    normal = NormalDist()
    for row, device in enumerate(devices):
        for column in (0, 1):
            axis = axes[row][column]
            dimensions, series = panels[device, column]
            for (definition, low), deviations in series.items():
                colour, marker = STYLE[definition]
                count = len(deviations)
                quantiles = [normal.inv_cdf((rank + 0.5) / count) for rank in range(count)]
                axis.plot(deviations, quantiles, color=colour, marker=marker, markersize=3, linewidth=0.8)
            positions = [normal.inv_cdf(probability) for probability in PROBABILITIES]
            axis.set_yticks(positions, [f"{100 * probability:g}" for probability in PROBABILITIES])
            axis.set_ylim(normal.inv_cdf(0.0005), normal.inv_cdf(0.9995))
            which = "smallest" if column == 0 else "largest"
            root = rf"$\sqrt{{LW}}$ = {root_area(dimensions):.3g} µm"
            axis.set_title(f"{device}, {which} grid size\n{size_label(dimensions)} µm, {root}", fontsize=9)
            axis.set_xlabel(r"$V_{th}$ minus its mean (mV)")
            axis.set_ylabel("cumulative probability (%)")
            axis.grid(True, alpha=0.3)

    handles = []
    for definition, low in CUMULATIVE:
        colour, marker = STYLE[definition]
        vd = LOW_VD if low else thresholds["high"][1]
        name = f"{label(definition, thresholds['slope'])} at {vd} V"
        (handle,) = axes[0][0].plot([], [], color=colour, marker=marker, markersize=3, linewidth=0.8, label=name)
        handles.append(handle)
    figure.legend(handles=handles, loc="outside lower center", ncols=len(handles))
    figure.suptitle(text)
    save(plt, figure, out, f"{kit}-cumulative.png", counts)


def devices_mode(folder, out):
    data = load(folder)

    # matplotlib only after every input check, so a missing package is not read as a bad file
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        fail(f"matplotlib cannot be imported ({error}), install it with python3 -m pip install matplotlib==3.11.2")

    try:
        os.makedirs(out, exist_ok=True)
    except OSError as error:
        fail(f"{out}: output folder cannot be made ({error})")
    for note in data["sigma"][1]["notes"]:
        print(note)
    draw_sigma(plt, data, out)
    draw_offsets(plt, data, out)
    draw_cumulative(plt, data, out)


def main():
    parser = argparse.ArgumentParser(description="Mismatch plots of ceslope from its CSV files.")
    modes = parser.add_subparsers(dest="mode", required=True)
    devices = modes.add_parser("devices", help="sigma, offset and cumulative plots of one kit and corner")
    devices.add_argument("folder", help="folder with statistics.csv and thresholds.csv, such as build/devices/sky130/tt_025C_1v80")
    devices.add_argument("out", help="folder for the PNG files, made when missing")
    arguments = parser.parse_args()
    if arguments.mode == "devices":
        devices_mode(arguments.folder, arguments.out)


if __name__ == "__main__":
    main()
