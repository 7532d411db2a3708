# =============================================================================
# plots.py  Datasheet plots from simulation raw files
# =============================================================================

import csv
import os
import subprocess
import sys

WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Traces of an ngspice ASCII raw file, by lower-case name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    variables = points = None
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Binary:"):
            raise SystemExit(f"{path}: binary raw file")
        elif line.startswith("Variables:"):
            break
    if not variables or not points:
        raise SystemExit(f"{path}: no variable or point count")
    names = []
    for _ in range(variables):
        names.append(lines[index].split()[1].lower())
        index += 1
    if lines[index].strip() != "Values:":
        raise SystemExit(f"{path}: no Values: section")
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) < points * (variables + 1):
        raise SystemExit(f"{path}: {len(tokens)} numbers for {points} points of {variables}")
    traces = {name: [] for name in names}
    position = 0
    for point in range(points):
        if int(tokens[position]) != point:
            raise SystemExit(f"{path}: point {point} out of order")
        position += 1
        for name in names:
            traces[name].append(float(tokens[position]))
            position += 1
    return traces


def crossing(time, trace, level, rising=True, after=0.0):
    """First crossing of level after a time, interpolated."""
    for k in range(1, len(time)):
        if time[k] < after:
            continue
        a, b = trace[k - 1], trace[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a)
    raise SystemExit(f"no {'rising' if rising else 'falling'} crossing of {level}")


def pyplot():
    # matplotlib is imported only to draw, so the readers can be tested
    # on a machine without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def figure(rows, columns, **options):
    plot, axes = pyplot().subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)
    return plot, axes


def lines(axis, time, traces, signals, start, end, title, xlabel):
    """Signals on one voltage axis, each with its colour and line style."""
    for name, label, colour, style in signals:
        axis.plot(time, traces[name], color=colour, linestyle=style, linewidth=1.2, label=label)
    axis.set_xlim(start, end)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel, fontsize=9)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)


def save(plot, path, footer):
    plot.text(0.01, 0.01, footer, fontsize=7, color="#555555")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(path, dpi=DPI)
    pyplot().close(plot)

    # a 64-colour palette keeps a line plot to a few tens of kB
    from PIL import Image
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)


def nanoseconds(values):
    return [value * 1e9 for value in values]


# -----------------------------------------------------------------------------
# Search race
# -----------------------------------------------------------------------------

RACE = [
    ("v(ml_match)", "ML matched", "tab:blue", "-"),
    ("v(trig_match)", "TRIG matched", "tab:blue", "--"),
    ("v(ml_miss)", "ML one-digit miss", "tab:red", "-"),
    ("v(trig_miss)", "TRIG one-digit miss", "tab:red", "--"),
    ("v(ml_dummy)", "ML dummy", "tab:green", "-"),
    ("v(trig_dummy)", "TRIG dummy", "tab:green", "--"),
    ("v(mloff)", "MLOFF", "black", ":"),
]


def race(raws, png, footer):
    corners = [raw.split("=", 1) for raw in raws]
    plot, axes = figure(1, len(corners), sharey=True)
    for axis, (corner, path) in zip(axes, corners):
        traces = read_raw(path)
        time = nanoseconds(traces["time"])
        lines(axis, time, traces, RACE, 4.8, 8.0, corner, "time (ns), MLEN at 5.0 ns")
    axes[0].set_ylabel("V", fontsize=9)
    axes[0].legend(fontsize=7, loc="center right")
    save(plot, png, footer)


# -----------------------------------------------------------------------------
# Timing diagram
# -----------------------------------------------------------------------------

SEARCH = [
    ("v(mlrst)", "MLRST"),
    ("v(sl1_0)", "SL1[0]"),
    ("v(mlen)", "MLEN"),
    ("v(ml_match)", "ML"),
    ("v(mloff)", "MLOFF"),
    ("v(mlso_match)", "MLSO"),
]

WRITE = [
    ("v(we)", "WE"),
    ("v(wl)", "WL"),
    ("v(bl1_0)", "BL"),
    ("v(blb1_0)", "BLB"),
    ("v(xword.d1_0)", "Q"),
    ("v(xword.xd1_0.qb)", "QB"),
]


def stack(axis, time, traces, signals, supply, start, end):
    """Signals one above the other, each scaled to its supply."""
    axis.set_xlim(start, end)
    offsets = {}
    for position, (name, label) in enumerate(reversed(signals)):
        offset = 1.5 * position
        offsets[name] = offset
        axis.plot(time, [offset + value / supply for value in traces[name]], color="black", linewidth=1.0)
        axis.text(start - 0.1, offset + 0.35, label, fontsize=8, ha="right", va="center")
    axis.set_yticks([])
    axis.tick_params(labelsize=8)
    axis.grid(axis="x", alpha=0.3)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    return offsets


def mark(axis, start, end, height, text):
    axis.annotate("", xy=(end, height), xytext=(start, height),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 1.0})
    axis.text(end + 0.1, height, text, fontsize=8, color="tab:red", ha="left", va="center")


def timing(search_raw, write_raw, supply, png, footer):
    supply = float(supply)
    half = supply / 2
    plot, (top, bottom) = figure(2, 1)

    traces = read_raw(search_raw)
    time = nanoseconds(traces["time"])
    offsets = stack(top, time, traces, SEARCH, supply, 1.5, 11.0)
    t_mlen = crossing(time, traces["v(mlen)"], half)
    t_mlso = crossing(time, traces["v(mlso_match)"], half)
    t_mloff = crossing(time, traces["v(mloff)"], half)
    t_key = crossing(time, traces["v(sl1_0)"], half)
    mark(top, t_mlen, t_mlso, offsets["v(mlso_match)"] + 0.5, f"t_search {t_mlso - t_mlen:.3f} ns")
    mark(top, t_mlen, t_mloff, offsets["v(mloff)"] + 0.5, f"MLEN to MLOFF {t_mloff - t_mlen:.3f} ns")
    mark(top, t_key, t_mlen, offsets["v(mlen)"] + 0.5, f"key to MLEN {t_mlen - t_key:.2f} ns")
    top.set_title("Search, matched word", fontsize=10)

    traces = read_raw(write_raw)
    time = nanoseconds(traces["time"])
    offsets = stack(bottom, time, traces, WRITE, supply, 0.5, 12.0)
    t_wl = crossing(time, traces["v(wl)"], half)
    t_flip = crossing(time, traces["v(xword.d1_0)"], 0.1 * supply, rising=False, after=t_wl)
    t_we = crossing(time, traces["v(we)"], half)
    mark(bottom, t_wl, t_flip, offsets["v(xword.d1_0)"] + 0.5, f"t_write {t_flip - t_wl:.3f} ns")
    mark(bottom, t_we, t_wl, offsets["v(wl)"] + 0.5, f"WE to WL {t_wl - t_we:.2f} ns")
    bottom.set_xlabel("time (ns)", fontsize=9)
    bottom.set_title("Write of digit 0 against its stored value", fontsize=10)
    save(plot, png, footer)


# -----------------------------------------------------------------------------
# Sleep entry and wake-up
# -----------------------------------------------------------------------------

SLEEP = [
    ("v(sleep)", "SLEEP", "black", "-"),
    ("v(xmacro.vdda)", "VDDA", "tab:red", "-"),
    ("v(xmacro.vssa)", "VSSA", "tab:blue", "-"),
    ("v(xmacro.vddp)", "VDDP", "tab:green", "-"),
    ("v(xmacro.bl1_0)", "BL1[0]", "tab:olive", "--"),
    ("v(mlso_5)", "MLSO[5]", "tab:purple", ":"),
    ("v(mlso_10)", "MLSO[10]", "tab:brown", ":"),
]


def sleep(raw, supply, png, footer):
    """Sleep entry and wake-up of the sleep bench, each on its own panel."""
    supply = float(supply)
    half = supply / 2
    traces = read_raw(raw)
    time = nanoseconds(traces["time"])
    t_sleep = crossing(time, traces["v(sleep)"], half)
    t_wake = crossing(time, traces["v(sleep)"], half, rising=False, after=t_sleep)
    plot, (left, right) = figure(1, 2, sharey=True)
    windows = [(left, t_sleep - 2.0, t_sleep + 14.0, "Sleep entry, rails held to the balance"),
               (right, t_wake - 2.0, t_wake + 26.0, "Wake-up and four searches")]
    for axis, start, end, title in windows:
        lines(axis, time, traces, SLEEP, start, end, title, "time (ns)")
    left.set_ylabel("V", fontsize=9)
    right.legend(fontsize=7, loc="center right")
    save(plot, png, footer)


# -----------------------------------------------------------------------------
# Model against k
# -----------------------------------------------------------------------------

def read_values(path):
    """Rows of a spec/values.csv at each corner, as {(row, where): value}."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise SystemExit(f"{path}: unexpected header {header}")
        for fields in reader:
            if len(fields) != 5:
                raise SystemExit(f"{path}:{reader.line_num}: unparsed line")
            corner = fields[1].split(",")[0].strip()
            values[(fields[0], corner)] = float(fields[2])
    return values


def read_rows(toml):
    """Row name of each figure in a configuration and the files it includes."""
    rows = {}
    section = name = figure = None
    with open(toml) as handle:
        lines = handle.read().splitlines() + ["[[end]]"]
    for line in lines:
        line = line.strip()
        if line.startswith("["):
            if section == "spec":
                rows.setdefault(figure, []).append(name)
            section = line.strip("[]")
            name = figure = None
        elif section is None and line.startswith("include"):
            for key, names in read_rows(line.split('"')[1]).items():
                rows.setdefault(key, []).extend(names)
        elif section == "spec" and "=" in line:
            key, value = (part.strip() for part in line.split("=", 1))
            if key == "name":
                name = value.strip('"')
            elif key == "figure":
                figure = value.strip('"')
    return rows


def figure_value(rows, values, figure, corner, source):
    names = rows.get(figure, [])
    if len(names) != 1:
        raise SystemExit(f"figure {figure} is read by {len(names)} rows, not one")
    key = (names[0], corner)
    if key not in values:
        raise SystemExit(f"{source}: no row {names[0]} at {corner}")
    return values[key]


MODEL_PARAMETERS = ["i_st_ua", "i_leak_na", "c_ml_ff", "c_dum_ff", "r_leg_kohm", "v_sw_mv",
                    "t_en_ps", "t_out_ps", "t_trig_ps", "tau_t_ps", "t_dum_ps", "t_off_ps"]


def sweep(parameters, directory):
    """V_SW - V_MISS and TRIG at MLOFF (mV) against k from the model testbench."""
    os.makedirs(directory, exist_ok=True)
    image = os.path.join(directory, "model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", image,
                    "rtl/tcam_model.sv", "benches/model/model_tb.sv"], check=True)
    arguments = [f"+{name}={value:.6g}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", image] + arguments, check=True, capture_output=True, text=True)
    printed = {}
    for line in result.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2:
            printed[fields[0].strip()] = float(fields[1])
    headroom, trig = {}, {}
    for k in range(17):
        if k > 0:
            headroom[k] = printed[f"model_headroom_k{k}_mv"]
        trig[k] = printed[f"model_trig_k{k}_mv"]
    return headroom, trig


def model_k(toml, values_csv, corner, vdd_mv, directory, png, footer):
    rows = read_rows(toml)
    values = read_values(values_csv)
    parameters = {name: figure_value(rows, values, f"model.{name}", corner, values_csv)
                  for name in MODEL_PARAMETERS}
    parameters["vdd_mv"] = float(vdd_mv)
    headroom, trig = sweep(parameters, directory)

    plot, (left, right) = figure(1, 2)
    left.plot(list(headroom), list(headroom.values()), "o-", markersize=3, label="model")
    right.plot(list(trig), list(trig.values()), "o-", markersize=3, label="model")
    for k in (1, 2, 16):
        value = figure_value(rows, values, f"model.sense_headroom_k{k}_mv", corner, values_csv)
        left.plot([k], [value], "s", color="tab:red", label="transistors" if k == 1 else None)
    for k in (0, 1, 2, 16):
        value = figure_value(rows, values, f"model.sense_trig_k{k}_mv", corner, values_csv)
        right.plot([k], [value], "s", color="tab:red", label="transistors" if k == 0 else None)
    left.axhline(250, color="grey", linestyle=":", linewidth=1)
    left.set_ylabel("V_SW - V_MISS (mV)", fontsize=9)
    right.set_ylabel("TRIG at MLOFF (mV)", fontsize=9)
    for axis in (left, right):
        axis.set_xlabel("mismatched digits k", fontsize=9)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=8)
    save(plot, png, footer)


COMMANDS = {"race": race, "timing": timing, "sleep": sleep, "model_k": model_k}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in COMMANDS:
        raise SystemExit(f"usage: plots.py {'|'.join(COMMANDS)} ...")
    command = sys.argv[1]
    arguments = sys.argv[2:]
    if command == "race":
        race(arguments[:-2], arguments[-2], arguments[-1])
    else:
        COMMANDS[command](*arguments)
