"""Tables and figures of doc/datasheet.rst, from the output folder of a sign-off run of saat.toml."""

import argparse
import csv
import itertools
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "saat.toml"
DATASHEET = ROOT / "doc" / "datasheet.rst"
LAYOUT = ROOT / "doc" / "layout_saat_core.png"
ACCURACY_PNG = ROOT / "doc" / "datasheet_accuracy.png"
POWER_PNG = ROOT / "doc" / "datasheet_power.png"

# The sign-off run that the datasheet describes, as its commit and date. The text and every figure
# take it from here, so this is the one line to change before the datasheet is made again.
RUN = "8a4c811 (2026-12-23)"

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}

# rows of the characteristics table, in this order; every other row goes in the sign-off table
CHARACTERISTICS = {
    "inaccuracy": "Error after a one-point trim at 35 °C",
    "inaccuracy_1c": "Error after trim, stretch limit",
    "cal_residual": "Offset left after the start-up calibration",
    "pss": "Shift of the reading from 1.62 to 1.98 V",
    "resolution": "Resolution of one conversion, rms (estimate)",
    "power": "Supply power, controller included",
}

LABELS = {
    "dvbe_slope": "ΔVBE slope from 0 to 70 °C against (k/q)·ln 32",
    "int1_settle": "First integrator settling error in a half-period",
    "ota1_gain": "First OTA DC gain, full load",
    "ota1_pm": "First OTA phase margin, integrate",
    "ota1_pm_min": "First OTA phase margin, smaller of integrate and hold",
    "ota1_cm_pm": "First OTA common-mode loop phase margin",
    "ota2_gain": "Second OTA DC gain, full load",
    "ota2_pm": "Second OTA phase margin",
    "ota2_cm_pm": "Second OTA common-mode loop phase margin",
    "bias_start": "Bias current after a slow supply ramp, share of its operating value",
    "loop_typ": "64-cycle μ less the front-end's μ, typical",
    "loop_corners": "64-cycle μ less the front-end's μ",
    "model_agree": "64-cycle μ, model less transistors",
    "ota1_offset": "First OTA offset",
    "sum1_leak": "Net summing-node leakage",
    "unit_vbe": "A unit's VBE(t) less the mean of four",
    "unit_dvbe": "A unit's ΔVBE less the mean of four",
    "unit_cs": "A unit's Cs against the mean of four",
    "cmp_offset": "Comparator offset",
    "cmp_resolve": "Smallest comparator input resolved",
    "ctrl_bench": "Controller bench around the model, failures",
    "ctrl_reset": "Unknown output bits after reset",
    "ctrl_setup_slow": "Controller setup slack, slow, 5 % derate",
    "ctrl_hold_slow": "Controller hold slack, slow, 5 % derate",
    "ctrl_setup_fast": "Controller setup slack, fast, 5 % derate",
    "ctrl_hold_fast": "Controller hold slack, fast, 5 % derate",
    "ctrl_route": "Controller routing violations",
}

# what a figure comes from: the model, logic, or else transistors
MODEL_BENCHES = ("model_cal", "model_acc", "model_res")
LOGIC_BENCHES = {
    "ctrl_bench": "RTL around the model",
    "ctrl_reset": "RTL in Icarus",
    "ctrl_flow": "routed controller",
}

UNITS = {"C": "°C", "uW": "µW", "uV": "µV", "deg": "°", "pct": "%"}

WHERE = re.compile(r"^(?P<corner>[\w-]+)(?P<at>(?: [\w.]+=[^ ,]+)*)"
                   r"(?:, (?P<statistic>\w+) of (?P<samples>\d+) samples)?$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
EXTRACTED = re.compile(r"^\* (\S+), extracted by ")
ACC_RUN = re.compile(r"^(?P<corner>[\w-]+)_temp_(?P<temp>[-\d.]+)_sample_(?P<sample>\d+)$")


class Missing(Exception):
    """A file, figure or line that the datasheet needs and the run does not have."""


# configuration rows

def config_rows(path=CONFIG):
    """Every [[spec]] row of the configuration by name, those of the files that it includes first."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include", [])
    rows = {}
    for name in [include] if isinstance(include, str) else include:
        rows |= config_rows(ROOT / name)
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def row_corners(row):
    """The corners of a row; a mismatch row that names none runs at typical alone."""
    if "corners" in row:
        return tuple(row["corners"])
    return ("tt",) if "samples" in row else CORNERS


def row_points(row):
    """The `at` settings of a row as tuples of (key, value), one for each combination."""
    at = row.get("at", {})
    keys = sorted(at)
    lists = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [tuple(zip(keys, map(point_value, values))) for values in itertools.product(*lists)]


def point_value(value):
    try:
        return float(value)
    except ValueError:
        return str(value)


def bench_of(row):
    return row["figure"].split(".")[0]


def about(row):
    """the description that table.md gives a row"""
    return row.get("about") or row["name"]


# sign-off output

def read_values(folder):
    """values.csv: each figure as a dict of row, corner, point, statistic, samples, value and unit."""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise Missing(f"{path} is missing")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise Missing(f"{path}: unexpected columns {reader.fieldnames}")
        for line, record in enumerate(reader, start=2):
            match = WHERE.match(record["where"])
            if match is None:
                raise Missing(f"{path}:{line}: unreadable place {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise Missing(f"{path}:{line}: unreadable value {record['value']!r}") from None
            if not math.isfinite(value):
                raise Missing(f"{path}:{line}: the value is {record['value']}")
            point = []
            for setting in match["at"].split():
                key, text = setting.split("=", 1)
                point.append((key, point_value(text)))
            entries.append({
                "row": record["row"],
                "corner": match["corner"],
                "point": tuple(sorted(point)),
                "statistic": match["statistic"],
                "samples": int(match["samples"]) if match["samples"] else 0,
                "value": value,
                "unit": record["unit"],
                "netlist": record["netlist"],
            })
    return entries


def read_status(folder):
    """table.md: the columns of each row, keyed by the row's description."""
    path = folder / "spec" / "table.md"
    if not path.exists():
        raise Missing(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if not lines or table_cells(lines[0]) != header:
        raise Missing(f"{path}: unexpected header")
    table = {}
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(header):
            raise Missing(f"{path}: unreadable line {line!r}")
        table[cells[0]] = dict(zip(header, cells))
    return table


def table_cells(line):
    """cells of a Markdown table line, where a description may hold an escaped bar"""
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def extracted_cells(folder, bench):
    """Cells that a bench's runs took from their extracted layouts, as signoff's netlists name them."""
    paths = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not paths:
        raise Missing(f"{folder / 'spec' / bench} holds no run with its cells.spice")
    found = set()
    for path in paths:
        with open(path, errors="replace") as handle:
            for line in handle:
                match = EXTRACTED.match(line)
                if match:
                    found.add(match[1])
    return sorted(found)


def printed(path, names):
    """The figures that a run printed as "name = value", for the names asked for."""
    if not path.exists():
        raise Missing(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            found.setdefault(match[1], []).append(float(match[2]))
    values = {}
    for name in names:
        if name not in found:
            raise Missing(f"{path} prints no {name}")
        if len(set(found[name])) != 1:
            raise Missing(f"{path} prints {name} {len(found[name])} times with different values")
        values[name] = found[name][0]
    return values


def check_rows(rows, entries, status):
    """Every row has its figure at each of its corners and points, and a status line."""
    problems = []
    for name, row in rows.items():
        if about(row) not in status:
            problems.append(f"table.md has no line for {name}")
        for corner in row_corners(row):
            for point in row_points(row):
                found = [entry for entry in entries
                         if entry["row"] == name and entry["corner"] == corner and entry["point"] == point]
                place = " ".join([corner] + [f"{key}={value}" for key, value in point])
                if not found:
                    problems.append(f"values.csv has no figure of {name} at {place}")
                elif "samples" in row:
                    if len(found) != 2 or any(entry["samples"] != row["samples"] for entry in found):
                        problems.append(f"values.csv has no 3σ band of {row['samples']} samples "
                                        f"for {name} at {place}")
    for entry in entries:
        if entry["row"] not in rows:
            problems.append(f"values.csv has a row that the configuration does not define: {entry['row']}")
    return problems


# the bench runs behind the figures

def accuracy_runs(folder, row):
    """mu, err_c and trim_word of every model_acc run, as arrays by corner and temperature."""
    base = folder / "spec" / "model_acc"
    if not base.is_dir():
        raise Missing(f"{base} is missing")
    temps = sorted(value for point in row_points(row) for key, value in point if key == "temp")
    runs = {}
    for path in base.iterdir():
        match = ACC_RUN.match(path.name)
        if match:
            runs[(match["corner"], float(match["temp"]), int(match["sample"]))] = path
    data = {}
    for corner in row_corners(row):
        for temp in temps:
            values = []
            for sample in range(1, row["samples"] + 1):
                if (corner, temp, sample) not in runs:
                    raise Missing(f"{base} has no run of {corner} at {temp:g} C, sample {sample}")
                log = runs[(corner, temp, sample)] / "command.log"
                values.append(printed(log, ("mu", "err_c", "trim_word")))
            data[(corner, temp)] = {name: np.array([value[name] for value in values])
                                    for name in ("mu", "err_c", "trim_word")}
    return temps, data


def band(values):
    """mean less and plus three sample standard deviations"""
    mean = values.mean()
    spread = 3 * values.std(ddof=1)
    return mean - spread, mean + spread


def check_band(entries, name, corner, temp, values):
    """The runs give the band that values.csv holds, so both come from the same run."""
    point = (("temp", temp),)
    found = sorted(entry["value"] for entry in entries
                   if entry["row"] == name and entry["corner"] == corner and entry["point"] == point)
    low, high = band(values)
    if len(found) != 2 or abs(found[0] - low) > 1e-6 or abs(found[1] - high) > 1e-6:
        return [f"the model_acc runs at {corner}, {temp:g} C give {low:.5f} to {high:.5f}, "
                f"and values.csv {found} for {name}"]
    return []


# text

def number(value):
    """three significant digits, with a true minus sign"""
    if value == 0:
        return "0"
    # the digits follow the value once rounded, so that 0.99996 and 1.0 both read 1.00
    rounded = float(f"{value:.3g}")
    decimals = max(0, 2 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{decimals}f}".replace("-", "−")


def plain(value):
    """a limit or a setting as written in the configuration"""
    return f"{value:g}".replace("-", "−")


def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(text, unit):
    unit = unit_text(unit)
    if not unit:
        return text
    return f"{text}{unit}" if unit == "°" else f"{text} {unit}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"±{plain(high)}" if low == -high else f"{plain(low)} to {plain(high)}"
    elif high is not None:
        text = f"≤ {plain(high)}"
    else:
        text = f"≥ {plain(low)}"
    return with_unit(text, row.get("unit", ""))


def condition_text(row):
    if bench_of(row) in LOGIC_BENCHES:
        return "one run, no corner"
    parts = []
    for key, values in sorted(row.get("at", {}).items()):
        values = values if isinstance(values, list) else [values]
        listed = [plain(value) if isinstance(value, (int, float)) else str(value) for value in values]
        joined = listed[0] if len(listed) == 1 else ", ".join(listed[:-1]) + " and " + listed[-1]
        parts.append({"temp": f"at {joined} °C", "vdd": f"at {joined} V"}.get(key, f"{key} {joined}"))
    if "samples" in row:
        parts.append(f"3σ of {row['samples']} seeds")
    if row.get("stretch"):
        parts.append("stretch row")
    return ", ".join(parts)


def corner_text(row, entries, corner):
    if corner not in row_corners(row):
        return "–"
    values = [entry["value"] for entry in entries
              if entry["row"] == row["name"] and entry["corner"] == corner]
    low, high = min(values), max(values)
    text = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    return with_unit(text, row.get("unit", ""))


def netlist_word(drawn, bench):
    return "extracted" if drawn[bench] else "schematic"


def source_text(row, drawn):
    bench = bench_of(row)
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if row["name"] == "model_agree":
        return f"model against transistors, {netlist_word(drawn, bench)}"
    if bench in MODEL_BENCHES:
        return f"model, {netlist_word(drawn, bench)} blocks"
    return f"transistors, {netlist_word(drawn, bench)}"


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def rows_table(names, rows, entries, status, drawn):
    header = ["Characteristic", "Conditions", "tt", "slow", "fast", "Limit", "From", "Status"]
    lines = []
    for name in names:
        row = rows[name]
        label = CHARACTERISTICS.get(name) or LABELS.get(name) or about(row)
        lines.append([label, condition_text(row) or "at the corner",
                      *(corner_text(row, entries, corner) for corner in CORNERS),
                      limit_text(row), source_text(row, drawn), status[about(row)]["Status"]])
    return list_table(header, lines, [24, 14, 9, 9, 9, 9, 13, 13])


def missed_text(rows, status):
    lines = []
    for name, row in rows.items():
        line = status[about(row)]
        if not line["Status"].startswith("met"):
            label = CHARACTERISTICS.get(name) or LABELS.get(name) or about(row)
            worst = with_unit(line["Worst"], line["Unit"])
            text = (f"* {label} (``{name}``): worst {worst} at {line['Where']}, "
                    f"against {line['Limit']} ({line['Status']}).")
            lines.append(textwrap.fill(text, 100, subsequent_indent="  "))
    if not lines:
        return ["Every row of the run meets its limit."]
    return ["These rows are not met in the run, each with its worst figure as signoff printed it:", ""] + lines


def trim_table(row, data):
    header = ["Corner", "Trim searches", "Least word", "Greatest word", "Mean word"]
    lines = []
    for corner in row_corners(row):
        words = np.concatenate([values["trim_word"] for (name, _), values in data.items()
                                if name == corner])
        lines.append([corner, str(len(words)), f"{int(words.min()):d}".replace("-", "−"),
                      f"{int(words.max()):d}".replace("-", "−"), number(float(words.mean()))])
    return list_table(header, lines, [10, 12, 12, 12, 12])


def replace_block(text, name, lines):
    begin, end = f".. generated {name}\n", f".. end generated {name}\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise Missing(f"{DATASHEET} has no single block {name!r}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n\n" + end + tail


# figures

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)


def accuracy_figure(rows, temps, data, fe_mu, drawn, path):
    row = rows["inaccuracy"]
    stretch = rows.get("inaccuracy_1c")
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    for corner in row_corners(row):
        colour = COLOURS.get(corner)
        for axis, name in ((left, "mu"), (right, "err_c")):
            values = [data[(corner, temp)][name] for temp in temps]
            means = np.array([value.mean() for value in values])
            bands = np.array([band(value) for value in values])
            axis.plot(temps, means, "o-", color=colour, markersize=3, linewidth=1, label=corner)
            axis.fill_between(temps, bands[:, 0], bands[:, 1], color=colour, alpha=0.15, linewidth=0)
        left.plot(sorted(fe_mu[corner]), [fe_mu[corner][temp] for temp in sorted(fe_mu[corner])], "s",
                  color=colour, markerfacecolor="none", markersize=5)
    for limit, style in ((row, "-"), (stretch, "--")):
        if limit is not None:
            for key in ("min", "max"):
                right.axhline(limit[key], color="0.5", linestyle=style, linewidth=0.8)
    left.plot([], [], "s", color="0.3", markerfacecolor="none", markersize=5, label="front-end alone")
    left.set_xlabel("temperature (°C)")
    left.set_ylabel("μ, loop offset included")
    right.set_xlabel("temperature (°C)")
    right.set_ylabel("error after trim (°C)")
    left.legend(fontsize=7, frameon=False)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.xaxis.label.set_size(8)
        axis.yaxis.label.set_size(8)
    footer(figure, f"Model with block parameters from transistor benches, {netlist_word(drawn, 'model_acc')} "
                   f"(model_acc), mean and 3σ of {row['samples']} seeds. Squares: the front-end alone in "
                   f"transistors, {netlist_word(drawn, 'fe_slope')} (fe_slope). Right: the limits of "
                   f"{limit_text(row)} and, dashed, the stretch {limit_text(stretch)}. "
                   f"Sign-off run {RUN}.")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def power_figure(rows, power, drawn, path):
    row = rows["power"]
    figure, axis = plt.subplots(figsize=(6.0, 1.9), dpi=100)
    parts = (("analog blocks", power["analog_uw"], "tab:blue"),
             ("controller", power["ctrl_uw"], "tab:orange"))
    start = 0.0
    for label, value, colour in parts:
        axis.barh([0], [value], left=start, color=colour, height=0.5, label=f"{label}, {value:.2f} µW")
        start += value
    axis.legend(fontsize=7, frameon=False, loc="upper left", ncol=2)
    axis.axvline(row["max"], color="0.3", linestyle="--", linewidth=0.8)
    axis.text(row["max"], -0.45, f" limit {plain(row['max'])} µW", fontsize=7, va="center")
    axis.text(start, 0, f" total {power['total_uw']:.2f} µW", fontsize=7, va="center")
    axis.set_xlim(0, 1.2 * max(row["max"], start))
    axis.set_ylim(-0.6, 0.9)
    axis.set_yticks([])
    axis.set_xlabel("supply power at 1.8 V, 35 °C, tt (µW)", fontsize=8)
    axis.tick_params(labelsize=7)
    footer(figure, f"Transistors, {netlist_word(drawn, 'power')}: the analog blocks with the controller "
                   f"in d_cosim, and the controller's kit-cell netlist alone (power). Sign-off run {RUN}.")
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/saat",
                        help="output folder of the sign-off run (default build/signoff/saat)")
    folder = Path(parser.parse_args().folder)
    if not RUN:
        sys.exit("datasheet: set RUN in doc/datasheet.py to the commit and date of the sign-off run")

    problems = []
    try:
        rows = config_rows()
        for name, row in rows.items():
            row["name"] = name
        entries = read_values(folder)
        status = read_status(folder)
        problems += check_rows(rows, entries, status)

        temps, data = accuracy_runs(folder, rows["inaccuracy"])
        for name in ("inaccuracy", "inaccuracy_1c"):
            for corner in row_corners(rows[name]):
                for temp in temps:
                    problems += check_band(entries, name, corner, temp, data[(corner, temp)]["err_c"])

        fe_mu = {}
        for corner in row_corners(rows["inaccuracy"]):
            figures = printed(folder / "spec" / "fe_slope" / corner / "run.log", ("mu_0", "mu_70"))
            fe_mu[corner] = {0.0: figures["mu_0"], 70.0: figures["mu_70"]}

        power = printed(folder / "spec" / "power" / "tt" / "command.log",
                        ("analog_uw", "ctrl_uw", "total_uw"))
        total = [entry["value"] for entry in entries if entry["row"] == "power"]
        if len(total) != 1 or not math.isclose(total[0], power["total_uw"], rel_tol=1e-9):
            problems.append(f"power printed total_uw = {power['total_uw']}, and values.csv holds {total}")

        benches = {bench_of(row) for row in rows.values()} | {"fe_slope", "power"}
        drawn = {bench: extracted_cells(folder, bench) for bench in sorted(benches - set(LOGIC_BENCHES))}

        if not LAYOUT.exists():
            problems.append(f"{LAYOUT} is missing: run 'make plots'")
    except Missing as missing:
        problems.append(str(missing))
    if problems:
        sys.exit("datasheet: the run cannot make the datasheet\n  " + "\n  ".join(problems))

    # tables into the text
    others = [name for name in rows if name not in CHARACTERISTICS]
    text = DATASHEET.read_text()
    try:
        text = replace_block(text, "run", [textwrap.fill(
            "Every table and figure below comes from one run of ``signoff run signoff/saat.toml`` on "
            f"commit {RUN}, unless it says otherwise.", 100)])
        text = replace_block(text, "characteristics",
                             rows_table(list(CHARACTERISTICS), rows, entries, status, drawn))
        text = replace_block(text, "missed", missed_text(rows, status))
        text = replace_block(text, "trim", trim_table(rows["inaccuracy"], data))
        text = replace_block(text, "signoff", rows_table(others, rows, entries, status, drawn))
    except Missing as missing:
        sys.exit(f"datasheet: {missing}")

    accuracy_figure(rows, temps, data, fe_mu, drawn, ACCURACY_PNG)
    power_figure(rows, power, drawn, POWER_PNG)
    DATASHEET.write_text(text)
    for path in (DATASHEET, ACCURACY_PNG, POWER_PNG):
        print(f"datasheet: wrote {path}")


if __name__ == "__main__":
    main()
