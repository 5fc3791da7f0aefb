"""Datasheet plots"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
LIMITS = ROOT / "signoff/haadelta.limits.toml"
RANGES = {0: "slow range, 64 kHz", 1: "fast range, 1.024 MHz"}
MARKERS = ("o", "s", "^", "v", "D", "P", "X")
WIDTH = 6.4
DPI = 100

# rows whose limits the plots draw
DENSITY_ROW = "function_corners"
GAIN_ROW = "ota_gain"
NOISE_ROW = "noise"
POWER_ROWS = {0: "power_slow", 1: "power_fast"}
SNR_ROW = "snr"

# lines that the benches print
DENSITY_LINE = re.compile(r"^input\s+(\S+)%: (\d+) ones of (\d+), error (\S+)% of span$", re.MULTILINE)
GAIN_LINE = re.compile(r"^gain at zero output (\S+) dB, at ([-+]\S+) V (\S+) dB, at ([-+]\S+) V (\S+) dB$",
                       re.MULTILINE)
NOISE_HEADER = re.compile(r"^share\s+total uV\s+sampled uV\s+baseband uV\s+source$", re.MULTILINE)
NOISE_LINE = re.compile(r"^\s*(\S+)%\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*?)\s*$")
NOISE_TOTAL = re.compile(r"^noise_uv = (\S+)$", re.MULTILINE)
SNR_TOTAL = re.compile(r"^snr_db = (\S+)$", re.MULTILINE)
PARAMETER_LINE = re.compile(r"^  (\w+)\s+(\S+)$")

# the recomputed SNR uses the printed parameters, which keep six digits
SNR_TOLERANCE_DB = 0.1


class InputError(Exception):
    """An input file that is missing or cannot be read."""


class StoppedRun(InputError):
    """A bench whose simulation stopped, so that its run has no figure to draw."""


class Run:
    """One bench run: a folder spec/BENCH/CORNER_KEY_VALUE... of a run folder."""

    def __init__(self, folder, corners):
        self.folder = folder
        self.bench = folder.parent.name
        name = folder.name
        matches = [corner for corner in corners if name.startswith(corner + "_") or name == corner]
        if not matches:
            raise InputError(f"{folder}: the folder name starts with no corner of {LIMITS.name}")
        self.corner = max(matches, key=len)

        # signoff names a run CORNER_KEY_VALUE..., as tt_1p20V_27C_range_0.0_temp_85
        words = name[len(self.corner) + 1:].split("_") if name != self.corner else []
        if len(words) % 2:
            raise InputError(f"{folder}: cannot split {name!r} into a corner and key_value conditions")
        self.conditions = dict(zip(words[0::2], words[1::2]))
        if "range" not in self.conditions:
            raise InputError(f"{folder}: the folder name sets no range")
        self.rate_range = number(self.conditions["range"], folder)
        if self.rate_range not in RANGES:
            raise InputError(f"{folder}: range {self.conditions['range']} is neither 0 nor 1")
        self.temperature = number(self.conditions.get("temp", corners[self.corner]), folder)

    def key(self):
        return self.bench, self.corner, tuple(sorted(self.conditions.items()))

    def text(self, name):
        return read_text(self.folder / name)


def number(text, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{path}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise InputError(f"{path}: {text!r} is not a finite number")
    return int(value) if value == int(value) else value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})") from None


def read_limits():
    """Return the corners' temperatures and each row's limits from the locked limits file."""
    try:
        limits = tomllib.loads(read_text(LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{LIMITS}: {error}") from None
    try:
        corners = {corner["name"]: corner["temp"] for corner in limits.get("corner", [])}
        rows = {row["name"]: row for row in limits.get("spec", [])}
    except KeyError as error:
        raise InputError(f"{LIMITS}: a corner or row without {error}") from None
    if not corners:
        raise InputError(f"{LIMITS}: no [[corner]] entries")
    return corners, rows


def limit(rows, name, side):
    if name not in rows or side not in rows[name]:
        raise InputError(f"{LIMITS}: row {name} has no {side} limit")
    return float(rows[name][side])


def find_runs(folders, bench, corners):
    """Return every run of bench in the run folders; two runs of the same conditions stop the script."""
    runs = {}
    for folder in folders:
        parent = folder / "spec" / bench
        if not parent.is_dir():
            continue
        for path in sorted(child for child in parent.iterdir() if child.is_dir()):
            run = Run(path, corners)
            if run.key() in runs:
                raise InputError(f"{path}: the same run as {runs[run.key()].folder}")
            runs[run.key()] = run
    if not runs:
        places = ", ".join(str(folder / "spec" / bench) for folder in folders)
        raise InputError(f"no {bench} runs: none of {places} holds a run folder")
    return sorted(runs.values(), key=lambda run: (run.rate_range, list(corners).index(run.corner)))


def by_range(runs, bench, folders):
    """Return the runs of each range; a range without runs stops the script."""
    grouped = {rate_range: [run for run in runs if run.rate_range == rate_range] for rate_range in RANGES}
    for rate_range, chosen in grouped.items():
        if not chosen:
            raise InputError(f"no {bench} run of range {rate_range} in {', '.join(map(str, folders))}")
    return grouped


def figure(rows, height):
    return plt.subplots(rows, 1, figsize=(WIDTH, height), dpi=DPI, layout="constrained", squeeze=False)


def range_panels(height=3.4):
    return plt.subplots(1, len(RANGES), figsize=(WIDTH, height), dpi=DPI, layout="constrained", sharey=True)


def shared_legend(fig, axes, columns):
    """Put one legend below the panels with each label once."""
    entries = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            entries.setdefault(label, handle)
    fig.legend(entries.values(), entries.keys(), loc="outside lower center", ncol=columns, fontsize="small")


def save(fig, name):
    # write the picture beside the script
    path = HERE / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    try:
        shown = path.relative_to(ROOT)
    except ValueError:
        shown = path
    print(f"wrote {shown}", flush=True)


# Density error

def read_density(run):
    """Return input and error in % of span, and the clocks, of one density command log."""
    path = run.folder / "command.log"
    text = run.text("command.log")
    lines = DENSITY_LINE.findall(text)
    stopped = [line for line in text.splitlines() if line.startswith("haadelta.fitted: error:")]
    if not lines and stopped:
        raise StoppedRun(f"{path}: {stopped[0]}")
    if not lines:
        raise InputError(f"{path}: no line 'input P%: N ones of M, error E% of span'")

    # reject malformed conversion lines
    for line in text.splitlines():
        if line.startswith("input ") and not DENSITY_LINE.match(line):
            raise InputError(f"{path}: cannot read the conversion line {line!r}")
    inputs = np.array([number(line[0], path) for line in lines], dtype=float)
    errors = np.array([number(line[3], path) for line in lines], dtype=float)
    clocks = {int(line[2]) for line in lines}
    if len(clocks) != 1:
        raise InputError(f"{path}: conversions of {sorted(clocks)} clocks in one log")
    order = np.argsort(inputs)
    return inputs[order], errors[order], clocks.pop()


def density_error(folders, corners, rows):
    runs = by_range(find_runs(folders, "density", corners), "density", folders)
    bound = limit(rows, DENSITY_ROW, "max")
    fig, axes = range_panels()

    # draw one panel per range
    for rate_range, axis in zip(RANGES, axes):
        clocks = set()
        for run in runs[rate_range]:
            try:
                inputs, errors, count = read_density(run)
            except StoppedRun as error:
                print(f"datasheet.py: left out of density_error.png, its bench gave no figure: {error}")
                continue
            clocks.add(count)
            marker = MARKERS[list(corners).index(run.corner) % len(MARKERS)]
            axis.plot(inputs, errors, marker=marker, linestyle="none", fillstyle="none", label=run.corner)
        if len(clocks) > 1:
            raise InputError(f"density runs of range {rate_range} count {sorted(clocks)} clocks")

        # mark one count and the limit
        step = 100 / clocks.pop()
        axis.axhline(step, color="gray", linestyle="--", linewidth=1, label="one count")
        axis.axhline(-step, color="gray", linestyle="--", linewidth=1)
        axis.axhline(bound, color="red", linewidth=1, label="limit")
        axis.axhline(-bound, color="red", linewidth=1)
        axis.set_title(RANGES[rate_range], fontsize="medium")
        axis.set_xlabel("input (% of span)")
        axis.set_xlim(0, 100)
        axis.set_ylim(-1.25 * bound, 1.25 * bound)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("density error (% of span)")
    shared_legend(fig, axes, columns=4)
    save(fig, "density_error.png")


# OTA gain

def read_gain(run):
    """Return the differential outputs in V and the gains in dB of one ota_gain log."""
    # the deck sweeps the output but writes out only these three gains
    path = run.folder / "run.log"
    match = GAIN_LINE.search(run.text("run.log"))
    if not match:
        raise InputError(f"{path}: no line 'gain at zero output G0 dB, at +0.2 V GP dB, at -0.2 V GM dB'")
    zero, plus_output, plus, minus_output, minus = (number(text, path) for text in match.groups())
    return np.array([minus_output, 0.0, plus_output]), np.array([minus, zero, plus])


def ota_gain(folders, corners, rows):
    runs = by_range(find_runs(folders, "ota_gain", corners), "ota_gain", folders)
    bound = limit(rows, GAIN_ROW, "min")
    fig, axes = range_panels()

    # draw three points per corner
    lowest = bound
    for rate_range, axis in zip(RANGES, axes):
        for run in runs[rate_range]:
            outputs, gains = read_gain(run)
            lowest = min(lowest, gains.min())
            marker = MARKERS[list(corners).index(run.corner) % len(MARKERS)]
            axis.plot(outputs, gains, marker=marker, linewidth=0.8, label=run.corner)
        axis.axhline(bound, color="red", linewidth=1, label="limit")
        axis.set_title(RANGES[rate_range], fontsize="medium")
        axis.set_xlabel("differential output (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("OTA DC gain (dB)")
    axes[0].set_ylim(bottom=min(lowest, bound) - 4)
    shared_legend(fig, axes, columns=3)
    save(fig, "ota_gain.png")


# Noise contributions

def read_noise(run):
    """Return the total in uV and the (total uV, source) rows of one noise post log."""
    path = run.folder / "post.log"
    text = run.text("post.log")
    header = NOISE_HEADER.search(text)
    total = NOISE_TOTAL.search(text)
    if not header or not total:
        raise InputError(f"{path}: no 'share total uV ...' table with a 'noise_uv = X' line")

    # read the table rows
    sources = []
    for line in text[header.end():total.start()].strip().splitlines():
        match = NOISE_LINE.match(line)
        if not match:
            raise InputError(f"{path}: cannot read the noise table line {line!r}")
        sources.append((number(match.group(2), path), match.group(5)))
    if not sources:
        raise InputError(f"{path}: the noise table has no rows")
    return number(total.group(1), path), sorted(sources, reverse=True)


def noise(folders, corners, rows, count=10, temperature=85):
    runs = [run for run in find_runs(folders, "noise", corners) if run.temperature == temperature]
    runs = by_range(runs, f"{temperature} C noise", folders)
    bound = limit(rows, NOISE_ROW, "max")
    fig, axes = figure(2, 6.0)

    # take each range's worst corner
    for rate_range, axis in zip(RANGES, axes[:, 0]):
        results = [(read_noise(run), run) for run in runs[rate_range]]
        (total, sources), run = max(results, key=lambda result: result[0][0])

        # draw the largest sources
        shown = sources[:count]
        axis.barh(range(len(shown)), [value for value, _ in shown], color="tab:blue")
        axis.set_yticks(range(len(shown)), [name for _, name in shown], fontsize="small")
        axis.invert_yaxis()
        axis.set_title(f"{RANGES[rate_range]}, {run.corner}: total {total:.1f} uV rms (limit {bound:g})",
                       fontsize="medium")
        axis.grid(True, axis="x", alpha=0.3)
    axes[-1, 0].set_xlabel(f"input-referred noise at {temperature} C (uV rms)")
    save(fig, "noise.png")


# Supply power

def read_values(folders):
    """Return the unique (row, where, value, unit) entries of the power rows in every run folder's values.csv."""
    entries = {}
    read = []
    for folder in folders:
        path = folder / "spec/values.csv"
        if not path.is_file():
            continue
        read.append(path)
        text = read_text(path)
        table = csv.DictReader(text.splitlines())
        if table.fieldnames is None or not {"row", "where", "value", "unit"} <= set(table.fieldnames):
            raise InputError(f"{path}: the header is not row,where,value,unit,netlist")
        for line in table:
            if None in line.values():
                raise InputError(f"{path}: line {table.line_num} has too few columns")

            # skip the other rows, such as offset, which holds two values at one place
            if line["row"] not in POWER_ROWS.values():
                continue
            key = (line["row"], line["where"])
            value = number(line["value"], path)
            if key in entries and entries[key][0] != value:
                raise InputError(f"{path}: {line['row']} at {line['where']} is {value}, but "
                                 f"{entries[key][2]} holds {entries[key][0]}")
            entries[key] = (value, line["unit"], path)
    if not read:
        places = ", ".join(str(folder / "spec/values.csv") for folder in folders)
        raise InputError(f"no values.csv: none of {places} exists")
    return entries, read


def where_conditions(where, path):
    """Return the corner and the conditions of a 'where' entry such as 'tt_1p20V_27C range=1.0'."""
    words = where.split()
    if not words or not all("=" in word for word in words[1:]):
        raise InputError(f"{path}: cannot read where {where!r}")
    return words[0], dict(word.split("=", 1) for word in words[1:])


def power(folders, corners, rows, corner="tt_1p20V_27C"):
    entries, read = read_values(folders)

    # take the typical power
    powers = {}
    for (row, where), (value, unit, path) in entries.items():
        if row not in POWER_ROWS.values():
            continue
        name, conditions = where_conditions(where, path)
        if name != corner or "range" not in conditions:
            continue
        if unit != "uW":
            raise InputError(f"{path}: {row} is in {unit!r}, not uW")
        rate_range = number(conditions["range"], path)
        if rate_range in powers and powers[rate_range][0] != value:
            raise InputError(f"{path}: power at {where} is {value} uW, but {powers[rate_range][1]} holds "
                             f"{powers[rate_range][0]} uW")
        powers[rate_range] = (value, path)
    missing = [str(rate_range) for rate_range in RANGES if rate_range not in powers]
    if missing:
        raise InputError(f"no {' or '.join(POWER_ROWS.values())} value at {corner} for range "
                         f"{' and '.join(missing)} in {', '.join(map(str, read))}")

    # draw bars and limits
    fig, axes = figure(1, 3.2)
    axis = axes[0, 0]
    positions = np.arange(len(RANGES))
    values = [powers[rate_range][0] for rate_range in RANGES]
    bounds = [limit(rows, POWER_ROWS[rate_range], "max") for rate_range in RANGES]
    axis.bar(positions, values, width=0.5, color="tab:blue", label=f"{corner}")
    axis.hlines(bounds, positions - 0.35, positions + 0.35, color="red", linewidth=2, label="limit")
    for position, value, bound in zip(positions, values, bounds):
        axis.annotate(f"{value:.2f} uW", (position, value), textcoords="offset points", xytext=(0, 3),
                      ha="center", fontsize="small")
        axis.annotate(f"{bound:g}", (position + 0.35, bound), textcoords="offset points", xytext=(4, -4),
                      fontsize="small", color="red")
    axis.set_xticks(positions, [RANGES[rate_range] for rate_range in RANGES])
    axis.set_xlim(-0.6, len(RANGES) - 0.4)
    axis.set_ylim(0, 1.15 * max(values + bounds))
    axis.set_ylabel("supply power (uW)")
    axis.set_title("modulator supply power", fontsize="medium")
    axis.legend(fontsize="small", loc="upper left")
    axis.grid(True, axis="y", alpha=0.3)
    save(fig, "power.png")


# Model error

def read_snr(run):
    """Return the printed SNR in dB and the fitted parameters of one snr command log."""
    path = run.folder / "command.log"
    text = run.text("command.log")
    total = SNR_TOTAL.search(text)
    start = text.find("\nmodel fitted at")
    if start < 0 and text.startswith("model fitted at"):
        start = 0
    if not total or start < 0:
        raise InputError(f"{path}: no 'model fitted at' block with a final 'snr_db = X' line")

    # read the fitted parameters
    parameters = {}
    for line in text[start:].strip().splitlines()[1:]:
        match = PARAMETER_LINE.match(line)
        if match:
            parameters[match.group(1)] = number(match.group(2), path)
        elif parameters:
            break
    if not parameters:
        raise InputError(f"{path}: no '  NAME VALUE' parameter lines after 'model fitted at'")
    return number(total.group(1), path), parameters


def model_error(folders, corners, rows):
    # import the project's model
    sys.path.insert(0, str(ROOT))
    try:
        from haadelta import model
        from haadelta.fitted import VREFN, VREFP
    except ImportError as error:
        raise InputError(f"{ROOT / 'haadelta'}: cannot import the model ({error})") from None
    runs = by_range(find_runs(folders, "snr", corners), "snr", folders)
    bound = limit(rows, SNR_ROW, "min")
    fig, axes = figure(1, 3.6)
    axis = axes[0, 0]

    # rerun each range's worst corner
    for rate_range in RANGES:
        results = [(read_snr(run), run) for run in runs[rate_range]]
        (printed, values), run = min(results, key=lambda result: result[0][0])
        path = run.folder / "command.log"
        try:
            parameters = model.Parameters(**values)
        except (TypeError, ValueError) as error:
            raise InputError(f"{path}: the parameters do not make a model ({error})") from None
        levels, errors, snr = model.line_errors(parameters, VREFP, VREFN)
        inputs = 100 * (levels - VREFN) / (VREFP - VREFN)

        # check the rerun against the printed SNR
        if abs(snr - printed) > SNR_TOLERANCE_DB:
            raise InputError(f"{path}: the printed parameters give {snr:.3f} dB, the log {printed:.3f} dB")
        axis.plot(inputs, 1e6 * errors, marker=MARKERS[rate_range], markersize=4, linestyle="none",
                  fillstyle="full" if rate_range == 0 else "none",
                  label=f"{RANGES[rate_range]}, {run.corner}: SNR {printed:.1f} dB")

    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("input (% of span)")
    axis.set_ylabel("error after line fit (uV)")
    axis.set_xlim(0, 100)
    axis.set_title(f"model error of one frame, worst corner (SNR limit {bound:g} dB)", fontsize="medium")
    axis.legend(fontsize="small")
    axis.grid(True, alpha=0.3)
    save(fig, "model_error.png")


PLOTS = {
    "density_error": density_error,
    "ota_gain": ota_gain,
    "noise": noise,
    "power": power,
    "model_error": model_error,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from signoff run folders.")
    parser.add_argument("folders", nargs="+", type=Path, metavar="RUN_FOLDER",
                        help="folder left by signoff run or signoff sim --out; several are merged")
    parser.add_argument("--only", nargs="+", choices=PLOTS, metavar="PLOT",
                        help=f"draw only these plots ({', '.join(PLOTS)})")
    options = parser.parse_args(arguments)

    # check the run folders
    for folder in options.folders:
        if not (folder / "spec").is_dir():
            print(f"datasheet.py: error: {folder}: no spec folder; is it a signoff run folder?", file=sys.stderr)
            return 1

    # draw each plot
    try:
        corners, rows = read_limits()
        for name in options.only or PLOTS:
            PLOTS[name](options.folders, corners, rows)
    except InputError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
