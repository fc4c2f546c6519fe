#!/usr/bin/env python3
"""Frolt datasheet generator."""

import argparse
import csv
import fnmatch
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from frolt import measure  # noqa: E402

CONFIGURATIONS = ("frolt", "frolt_cap_pair", "frolt_ramp_source", "frolt_zcd")
STAGE = "frolt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRANSFER_COLUMNS = ["k", "vin_v", "D", "vres_v", "error_mv"]
BENCH_SOURCES = {
    "pipeline": "model",
    "model_agreement": "model",
    "sequencer": "Icarus",
    "sequencer_flow": "OpenROAD flow",
}
NETLIST_SOURCES = {"schematic": "schematic", "extracted": "extraction", "layout": "extraction"}
MARKER = re.compile(r"^<!-- datasheet: (.*?) -->\s*$")
PLOT_LINK = re.compile(r"\]\((plots/[^)\s]+)\)")
IMAGE_LINK = re.compile(r"!\[[^\]]*\]\(([^)\s]+)\)")
PLOT_BYTES = 60_000
MINUS = "\u2212"

LABELS = {
    "frolt:function_typical": "Conversion error at tt",
    "frolt:function": "Conversion error",
    "frolt:gain": "Residue gain error",
    "frolt:offset": "Residue offset, VCT at its trim",
    "frolt:offset_mismatch": "Residue offset, mismatch samples",
    "frolt:wakeup": "Wake-up to 0.8 mV",
    "frolt:wakeup_range_ends": "Wake-up to 0.8 mV from a full power-down, VIN 0.36 V and 1.14 V",
    "frolt:power": "Power at 20 MS/s",
    "frolt:powerdown_current": "Power-down current, sum of pins",
    "frolt:noise": "Input-referred noise at 85 C, estimate",
    "frolt:sndr": "9-bit pipeline SNDR",
    "frolt:model_agreement": "Model against transistors, gain error",
    "frolt:sequencer_bench": "Sequencer testbench failures",
    "frolt:sequencer_reset": "Sequencer outputs unknown after reset",
    "frolt:sequencer_setup_slack": "Sequencer setup slack",
    "frolt:sequencer_hold_slack": "Sequencer hold slack",
    "frolt:sequencer_route": "Sequencer routing violations",
    "frolt:gain_40msps": "Residue gain error at 40 MS/s",
    "frolt:powerdown_current_stretch": "Power-down current, sum of pins",
    "frolt_cap_pair:ratio": "Capacitor pair C1/C2 ratio error",
    "frolt_ramp_source:output_resistance": "Ramp source output resistance",
    "frolt_zcd:delay": "Detector delay, VX ramped at 50 mV/ns",
}


class DatasheetError(Exception):
    """An input that is missing, garbled or does not match the specification."""


def progress(message):
    print(f"make_datasheet: {message}", flush=True)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Specification

@dataclass
class Spec:
    configuration: str
    name: str
    figure: str
    unit: str
    about: str
    corners: list
    minimum: float = None
    maximum: float = None
    samples: int = None
    at: dict = field(default_factory=dict)
    stretch: bool = False

    @property
    def key(self):
        return f"{self.configuration}:{self.name}"

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def label(self):
        return LABELS.get(self.key, self.about)

    def runs_per_corner(self):
        count = self.samples or 1
        for values in self.at.values():
            count *= len(values) if isinstance(values, list) else 1
        return count


@dataclass
class Configuration:
    name: str
    corners: dict
    specs: list


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)} cannot be read: {error}") from None


def merged_configuration(path, root):
    """Tables of a configuration with its included files, corners and rows added up."""
    table = read_toml(path)
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = merged_configuration(root / include, root)
        for key in ("corner", "spec"):
            table[key] = included.get(key, []) + table.get(key, [])
    return table


def spec_from_table(configuration, row, corners):
    name = row.get("name")
    if not name or "figure" not in row:
        raise DatasheetError(f"{configuration}: a [[spec]] row lacks its name or figure")
    if "min" not in row and "max" not in row:
        raise DatasheetError(f"{configuration}:{name} has no limit")
    samples = row.get("samples")
    if "corners" in row:
        judged = list(row["corners"])
    elif samples:
        judged = [name for name, corner in corners.items() if corner.get("process") == "tt"][:1]
    else:
        judged = list(corners)
    unknown = [corner for corner in judged if corner not in corners]
    if unknown or not judged:
        raise DatasheetError(f"{configuration}:{name} is judged at unknown corners {unknown or 'none'}")
    return Spec(
        configuration=configuration,
        name=name,
        figure=row["figure"],
        unit=row.get("unit", ""),
        about=row.get("about", name),
        corners=judged,
        minimum=row.get("min"),
        maximum=row.get("max"),
        samples=samples,
        at=dict(row.get("at", {})),
        stretch=bool(row.get("stretch", False)),
    )


def read_configuration(path, name=None, root=ROOT):
    """Corners and [[spec]] rows of a configuration, named after its file unless a name is given."""
    path = Path(path)
    name = name or path.name.removesuffix(".toml")
    table = merged_configuration(path, root)
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    if not corners:
        raise DatasheetError(f"{shown(path)} has no corners")
    specs = [spec_from_table(name, row, corners) for row in table.get("spec", [])]
    if not specs:
        raise DatasheetError(f"{shown(path)} has no [[spec]] row")
    return Configuration(name, corners, specs)


# Figures and open items

@dataclass
class Value:
    where: str
    corner: str
    value: float
    netlist: str


def check_where(spec, where, path, line_number):
    """Corner of a values.csv place, checked against the row's corners, samples and conditions."""
    corner, *rest = where.split()
    if corner not in spec.corners:
        raise DatasheetError(f"{path}: line {line_number}: row {spec.name} is not judged at {corner}")
    if spec.samples:
        if len(rest) != 2 or rest[0] != "sample" or not rest[1].isdigit() \
                or not 1 <= int(rest[1]) <= spec.samples:
            raise DatasheetError(f"{path}: line {line_number}: {where!r} is not one of {spec.samples} samples")
        rest = []
    keys = [item.split("=", 1)[0] for item in rest]
    if any("=" not in item for item in rest) or sorted(keys) != sorted(spec.at):
        raise DatasheetError(f"{path}: line {line_number}: {where!r} does not give the conditions {sorted(spec.at)}")
    return corner


def read_values(path, specs):
    """Figures of one configuration by row name, every line checked against its [[spec]] row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise DatasheetError(f"{shown(path)} is not text") from None
    if not lines:
        raise DatasheetError(f"{shown(path)} is empty")
    rows = list(csv.reader(lines))
    if rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}: header is {lines[0]!r}, expected {','.join(VALUES_HEADER)}")

    by_name = {spec.name: spec for spec in specs}
    values = {spec.name: [] for spec in specs}
    for line_number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[1].strip():
            raise DatasheetError(f"{shown(path)}: line {line_number} is garbled: {lines[line_number - 1]!r}")
        name, where, text, unit, netlist = fields
        spec = by_name.get(name)
        if spec is None:
            raise DatasheetError(f"{shown(path)}: line {line_number}: unknown row {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)}: line {line_number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}: line {line_number}: value {text!r} is not finite")
        if unit != spec.unit:
            raise DatasheetError(f"{shown(path)}: line {line_number}: unit {unit!r}, row {name} is in {spec.unit!r}")
        if any(earlier.where == where for earlier in values[name]):
            raise DatasheetError(f"{shown(path)}: line {line_number}: row {name} at {where} is repeated")
        corner = check_where(spec, where, shown(path), line_number)
        values[name].append(Value(where, corner, value, netlist))
    return values


def read_pending(path):
    """(key, reason) for every open item."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    items = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{shown(path)}: line {line_number} has a key but no reason: {line!r}")
        items.append((fields[0], fields[1].strip()))
    return items


def pending_reason(pending, spec):
    """Reason of the first item whose NAME:spec or NAME:spec:ROW key covers the row."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(spec.configuration, parts[0]):
            continue
        if len(parts) == 2 or (len(parts) == 3 and fnmatch.fnmatchcase(spec.name, parts[2])):
            return reason
    return None


# Margins

def distances(spec, value):
    """(limit, distance inside it) for each bound of the row, negative where the figure misses it."""
    bounds = []
    if spec.minimum is not None:
        bounds.append((spec.minimum, value - spec.minimum))
    if spec.maximum is not None:
        bounds.append((spec.maximum, spec.maximum - value))
    return bounds


def margin(spec, value):
    """Least distance to a limit as a share of that limit, or None against a limit of 0."""
    shares = [distance / abs(limit) if limit else None for limit, distance in distances(spec, value)]
    return None if None in shares else min(shares)


def standing(spec, value):
    """Sort key, lowest for the figure nearest to or furthest past its limit."""
    share = margin(spec, value)
    return share if share is not None else min(distance for _, distance in distances(spec, value))


def worst(spec, values):
    return min(values, key=lambda item: standing(spec, item.value)) if values else None


def best(spec, values):
    return max(values, key=lambda item: standing(spec, item.value)) if values else None


def within(spec, value):
    return all(distance >= 0 for _, distance in distances(spec, value))


# Rows

@dataclass
class Row:
    spec: Spec
    values: list
    missing: list
    worst: Value
    best: Value
    met: bool
    state: str
    reason: str
    source: str


def source(spec, values, path):
    if spec.bench in BENCH_SOURCES:
        return BENCH_SOURCES[spec.bench]
    netlists = sorted({value.netlist for value in values})
    unknown = [netlist for netlist in netlists if netlist not in NETLIST_SOURCES]
    if unknown:
        raise DatasheetError(f"{shown(path)}: row {spec.name} has netlist {unknown[0]!r}, "
                             f"expected one of {', '.join(NETLIST_SOURCES)}")
    return ", ".join(sorted({NETLIST_SOURCES[netlist] for netlist in netlists})) or "transistors"


def judge(spec, values, pending, path):
    """State of one row from its figures, limits and open items."""
    counts = {corner: sum(value.corner == corner for value in values) for corner in spec.corners}
    missing = [corner for corner, count in counts.items() if count < spec.runs_per_corner()]
    met = not missing and all(within(spec, value.value) for value in values)
    reason = pending_reason(pending, spec)
    measured = "not measured" if not values else "missed"

    if met:
        state = "stretch, met" if spec.stretch else "met"
    elif spec.stretch:
        state = f"stretch, {measured}"
        reason = reason or "a stretch row, which gates nothing"
    elif reason:
        state = "pending"
    else:
        state = measured
        reason = "not on the pending list"
    if missing and values:
        reason = f"not measured at {', '.join(missing)} ({reason})"
    return Row(spec, values, missing, worst(spec, values), best(spec, values), met, state, reason,
               source(spec, values, path))


def read_rows(signoff, pending_path, root=ROOT):
    """Rows of the stage and of each drawn block, read and judged."""
    pending = read_pending(pending_path)
    progress(f"{len(pending)} open items in {shown(pending_path)}")
    configurations, rows = {}, []
    for name in CONFIGURATIONS:
        configuration = read_configuration(root / "signoff" / f"{name}.toml", name, root)
        path = Path(signoff) / name / "spec" / "values.csv"
        values = read_values(path, configuration.specs)
        count = sum(len(items) for items in values.values())
        progress(f"{name}: {len(configuration.specs)} rows, {count} figures in {shown(path)}")
        configurations[name] = configuration
        rows += [judge(spec, values[spec.name], pending, path) for spec in configuration.specs]

    # Put the stretch rows last
    rows.sort(key=lambda row: row.spec.stretch)
    return configurations, rows


# Tables

def formatted(value, signed=False):
    text = f"{value:+.4g}" if signed and value else f"{value:.4g}"
    if "e" in text:
        text = f"{value:+.3e}" if signed else f"{value:.3e}"
    return text.replace("-", MINUS)


def signed(spec):
    return spec.minimum is not None and spec.minimum < 0


def limit_text(spec):
    unit = f" {spec.unit}" if spec.unit else ""
    low, high = spec.minimum, spec.maximum
    if low is not None and high is not None:
        if low == -high:
            return f"±{formatted(high)}{unit}"
        return f"{formatted(low)} to {formatted(high)}{unit}"
    if high is not None:
        return f"≤ {formatted(high)}{unit}"
    return f"≥ {formatted(low)}{unit}"


def share_text(share):
    if share is None:
        return "n/a"
    percent = share * 100
    text = f"{percent:.0f}" if abs(percent) >= 10 else f"{percent:.1f}"
    return f"{text} %".replace("-", MINUS)


def figure_text(spec, value):
    return f"{formatted(value.value, signed(spec))} ({value.where})"


def corner_cell(row, corner):
    if corner not in row.spec.corners:
        return ""
    values = sorted(value.value for value in row.values if value.corner == corner)
    if not values:
        return "not measured"
    low = formatted(values[0], signed(row.spec))
    high = formatted(values[-1], signed(row.spec))
    return low if low == high else f"{low} to {high}"


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(item) for item in line) + " |" for line in lines]
    return "\n".join(out)


def row_label(row):
    label = row.spec.label
    if row.spec.stretch:
        label = f"Stretch: {label[0].lower()}{label[1:]}"
    return f"{label} (`{row.spec.bench}`)"


def specification_table(rows, corners):
    header = ["Row", "Limit", *corners, "Worst", "Margin", "From", "State"]
    lines = []
    for row in rows:
        worst_text = figure_text(row.spec, row.worst) if row.worst else "not measured"
        share = share_text(margin(row.spec, row.worst.value)) if row.worst else ""
        lines.append([row_label(row), limit_text(row.spec), *(corner_cell(row, corner) for corner in corners),
                      worst_text, share, row.source, row.state])
    return table(header, lines)


def not_met_table(rows):
    lines = [[row_label(row), row.state, figure_text(row.spec, row.best) if row.best else "not measured",
              row.reason] for row in rows if not row.met]
    if not lines:
        return "Every row is met."
    return table(["Row", "State", "Best", "Reason"], lines)


def corner_columns(configurations, rows):
    """Corners in the stage's order, then any that only a drawn block has."""
    order = []
    for configuration in configurations.values():
        order += [name for name in configuration.corners if name not in order]
    judged = {corner for row in rows for corner in row.spec.corners}
    return [corner for corner in order if corner in judged]


# Run folders

def read_transfer_log(path):
    """(vin, digit, vres, error_mv) of each measured conversion in a transfer post.log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    header, conversions = False, []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("#"):
            continue
        fields = line[1:].split()
        if fields == TRANSFER_COLUMNS:
            header = True
            continue
        garbled = DatasheetError(f"{shown(path)}: line {line_number} is garbled: {line!r}")
        if not header or len(fields) != len(TRANSFER_COLUMNS):
            raise garbled
        try:
            int(fields[0])
            vin, vres, error = float(fields[1]), float(fields[3]), float(fields[4])
            digit = int(fields[2])
        except ValueError:
            raise garbled from None
        if digit not in (-1, 0, 1) or not all(map(math.isfinite, (vin, vres, error))):
            raise garbled
        conversions.append((vin, digit, vres, error))
    if not header:
        raise DatasheetError(f"{shown(path)} has no conversion table (# {' '.join(TRANSFER_COLUMNS)})")
    if len(conversions) < 2:
        raise DatasheetError(f"{shown(path)} lists {len(conversions)} conversions")
    return conversions


def read_wakeup(path, vdd):
    """Per release: VIN, then (time after release, residue) of each conversion before the next power-down."""
    path = Path(path)
    try:
        trace = measure.Trace(path, measure.STAGE_COLUMNS + ("pd",))
        releases = []
        for release, end in measure.release_windows(trace, vdd):
            conversions = measure.residues_at_edges(trace, vdd, after=release, before=end)
            measure.check_conversions(conversions, vdd)
            releases.append((conversions[-1].vin,
                             [(item.residue_time - release, item.vres) for item in conversions]))
    except measure.MeasureError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    return releases


def read_spectrum(path):
    """Frequency and power columns after one header line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    lines = path.read_text().splitlines()
    frequency, power = [], []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            pair = float(fields[0]), float(fields[1])
        except ValueError:
            raise DatasheetError(f"{shown(path)}: line {line_number} is garbled: {line!r}") from None
        if not all(map(math.isfinite, pair)) or pair[0] < 0 or (frequency and pair[0] <= frequency[-1]):
            raise DatasheetError(f"{shown(path)}: line {line_number} is garbled: {line!r}")
        frequency.append(pair[0])
        power.append(pair[1])
    if len(frequency) < 8:
        raise DatasheetError(f"{shown(path)} holds {len(frequency)} bins")
    return frequency, power


def run_folders(configuration, bench, signoff):
    """Corner and run folder of a stage bench, for every corner that a row of it is judged at."""
    corners = []
    for spec in configuration.specs:
        corners += [corner for corner in spec.corners if spec.bench == bench and corner not in corners]
    if not corners:
        raise DatasheetError(f"no row of {configuration.name} uses the bench {bench}")
    folders = {corner: Path(signoff) / configuration.name / "spec" / bench / corner for corner in corners}
    for corner, folder in folders.items():
        if not folder.is_dir():
            raise DatasheetError(f"run folder {shown(folder)} is missing")
    return folders


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6, "lines.linewidth": 0.8,
                         "figure.dpi": 100, "savefig.dpi": 100, "axes.grid": True, "grid.linewidth": 0.4,
                         "grid.alpha": 0.5})
    return plt


def colour(corners, corner):
    return f"C{list(corners).index(corner) % 10}"


def png(plt, figure, name):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > PLOT_BYTES:
        raise DatasheetError(f"plot {name} is {len(data)} bytes, more than {PLOT_BYTES}")
    return data


def transfer_plot(plt, folders):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[2, 1])

    # Draw the ideal residue, broken at each threshold
    edges = (measure.VREFN, measure.THRESHOLD_LOW, measure.THRESHOLD_HIGH, measure.VREFP)
    for digit, low, high in zip((-1, 0, 1), edges, edges[1:]):
        ideal = [2 * (vin - measure.VCM) - digit * measure.VREF + measure.VCM for vin in (low, high)]
        top.plot((low, high), ideal, color="0.6", linewidth=1.5, label="ideal" if digit == -1 else None)

    for corner, folder in folders.items():
        conversions = read_transfer_log(folder / "post.log")
        vin = [item[0] for item in conversions]
        top.plot(vin, [item[2] for item in conversions], "o", markersize=2.5, color=colour(folders, corner),
                 label=corner, fillstyle="none")
        bottom.plot(vin, [item[3] for item in conversions], "o-", markersize=2, color=colour(folders, corner))
    top.set_ylabel("VRES (V)")
    top.legend(loc="upper left", ncols=5)
    top.set_title("Residue transfer, 20 MS/s")
    bottom.set_xlabel("VIN (V)")
    bottom.set_ylabel("Input error (mV)")
    figure.tight_layout()
    return figure


def gain_offset_plot(plt, configuration, values):
    specs = {spec.name: spec for spec in configuration.specs}
    for name in ("gain", "offset", "offset_mismatch"):
        if name not in specs:
            raise DatasheetError(f"signoff/{configuration.name}.toml has no row {name}")
    corners = list(configuration.corners)
    figure, axes = plt.subplots(1, 2, figsize=(6, 4))

    for axis, name, title in ((axes[0], "gain", "Residue gain error"), (axes[1], "offset", "Residue offset")):
        spec = specs[name]
        for position, corner in enumerate(corners):
            found = [value.value for value in values[name] if value.corner == corner]
            if found:
                axis.plot([position] * len(found), found, "o", markersize=4, color=colour(corners, corner))
            elif corner in spec.corners:
                axis.annotate("not measured", (position, 0), ha="center", fontsize=6, rotation=90)
        limits = [limit for limit in (spec.minimum, spec.maximum) if limit is not None]
        for limit in limits:
            axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
        # Keep both limit lines inside the frame
        shown_values = limits + [value.value for value in values[name]]
        if name == "offset":
            shown_values += [value.value for value in values["offset_mismatch"]]
        low, high = min(shown_values), max(shown_values)
        pad = 0.08 * (high - low or 1.0)
        axis.set_ylim(low - pad, high + pad)
        axis.set_xticks(range(len(corners)), corners)
        axis.set_xlim(-0.6, len(corners) - 0.4)
        axis.set_ylabel(f"{title} ({spec.unit})")
        axis.set_title(f"{title}, limit {limit_text(spec)}")

    # Spread the mismatch samples beside the corner they ran at
    samples = values["offset_mismatch"]
    for corner in sorted({value.corner for value in samples}):
        found = [value.value for value in samples if value.corner == corner]
        position = corners.index(corner) + 0.25
        axes[1].plot([position] * len(found), found, "_", markersize=6, color="0.4",
                     label=f"{len(found)} mismatch samples")
    if samples:
        axes[1].legend(loc="lower right")
    figure.tight_layout()
    return figure


def wakeup_plot(plt, folders, configuration, limit):
    columns = 2
    rows = math.ceil(len(folders) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(6, 4), sharex=True, sharey=True, squeeze=False)
    for axis, (corner, folder) in zip(axes.flat, folders.items()):
        vdd = configuration.corners[corner]["vdd"]
        releases = read_wakeup(folder / "stage.dat", vdd)
        progress(f"wakeup {corner}: {len(releases)} releases in {shown(folder / 'stage.dat')}")

        # Show each residue against the last of its release, on the settling band
        axis.axhspan(-measure.SETTLE_BAND * 1e3, measure.SETTLE_BAND * 1e3, color="0.9")
        for index, (vin, residues) in enumerate(releases):
            last = residues[-1][1]
            axis.plot([time * 1e9 for time, _ in residues], [(vres - last) * 1e3 for _, vres in residues],
                      "o-", markersize=2.5, color=f"C{index}", label=f"VIN {vin:.3f} V")
        axis.axvline(limit, color="0.3", linestyle="--", linewidth=0.8)
        axis.set_xlim(0, None)
        axis.set_title(corner)
    axes.flat[0].legend(loc="upper right")
    return finished_grid(figure, axes, len(folders), "Time after release (ns)", "VRES \u2212 settled (mV)")


def spectrum_plot(plt, folders, values):
    columns = 2
    rows = math.ceil(len(folders) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(6, 4), sharex=True, sharey=True, squeeze=False)
    for axis, (corner, folder) in zip(axes.flat, folders.items()):
        frequency, power = read_spectrum(folder / "spectrum.dat")
        progress(f"pipeline {corner}: {len(frequency)} bins in {shown(folder / 'spectrum.dat')}")
        # Draw without antialiasing, because a noise floor of blended pixels more than doubles the PNG
        axis.plot([item / 1e6 for item in frequency], power, color=colour(folders, corner), linewidth=0.5,
                  antialiased=False)
        figures = [value.value for value in values if value.corner == corner]
        axis.set_title(f"{corner}, SNDR {formatted(min(figures))} dB" if figures else f"{corner}, SNDR not measured")
    return finished_grid(figure, axes, len(folders), "Frequency (MHz)", "Power (dBFS)")


def finished_grid(figure, axes, used, xlabel, ylabel):
    """Hide the unused panels of a corner grid and label its outer axes."""
    for axis in axes.flat[used:]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel(xlabel)
    for axis in axes[:, 0]:
        axis.set_ylabel(ylabel)
    figure.tight_layout()
    return figure


def draw_plots(signoff, configurations, values):
    plt = pyplot()
    stage = configurations[STAGE]
    specs = {spec.name: spec for spec in stage.specs}
    if "wakeup" not in specs or specs["wakeup"].maximum is None:
        raise DatasheetError(f"signoff/{STAGE}.toml has no wakeup row with a maximum")

    plots = {}
    progress("plot transfer")
    plots["plots/transfer.png"] = png(plt, transfer_plot(plt, run_folders(stage, "transfer", signoff)), "transfer")
    progress("plot gain and offset")
    plots["plots/gain_offset.png"] = png(plt, gain_offset_plot(plt, stage, values[STAGE]), "gain_offset")
    progress("plot wake-up")
    figure = wakeup_plot(plt, run_folders(stage, "wakeup", signoff), stage, specs["wakeup"].maximum)
    plots["plots/wakeup.png"] = png(plt, figure, "wakeup")
    progress("plot pipeline spectrum")
    sndr = [value for spec in stage.specs if spec.bench == "pipeline" for value in values[STAGE][spec.name]]
    figure = spectrum_plot(plt, run_folders(stage, "pipeline", signoff), sndr)
    plots["plots/spectrum.png"] = png(plt, figure, "spectrum")
    return plots


# Document

def header_lines(template, run):
    return [
        f"<!-- Generated by doc/make_datasheet.py from {shown(template)}. Edit the template, not this file. -->",
        f"<!-- Run: {run} -->",
        "",
    ]


def fill_template(template, blocks):
    """Template text with each marker line replaced by its block."""
    path = Path(template)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    lines, seen = [], []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        match = MARKER.match(line)
        if not match:
            lines.append(line)
            continue
        name = match[1]
        if name not in blocks:
            raise DatasheetError(f"{shown(path)}: line {line_number}: unknown marker {name!r}")
        if name in seen:
            raise DatasheetError(f"{shown(path)}: line {line_number}: marker {name!r} is repeated")
        seen.append(name)
        lines.append(blocks[name])
    absent = [name for name in blocks if name not in seen]
    if absent:
        raise DatasheetError(f"{shown(path)} lacks the markers {', '.join(absent)}")
    return "\n".join(lines) + "\n"


def check_links(text, template, plots):
    """Every plot drawn is linked, and every other picture exists beside the template."""
    linked = set(PLOT_LINK.findall(text))
    if linked != set(plots):
        unknown = sorted(linked - set(plots))
        unlinked = sorted(set(plots) - linked)
        raise DatasheetError(f"{shown(template)}: links plots that are not drawn {unknown}, "
                             f"and leaves out {unlinked}")
    for target in IMAGE_LINK.findall(text):
        if not target.startswith("plots/") and not (Path(template).parent / target).is_file():
            raise DatasheetError(f"{shown(template)}: picture {target} is missing")


def write_outputs(out, text, plots):
    """Write the plots, then the datasheet, each through a temporary name."""
    out = Path(out)
    (out / "plots").mkdir(parents=True, exist_ok=True)
    for name, data in {**plots, "datasheet.md": text.encode()}.items():
        target = out / name
        partial = target.with_name(target.name + ".partial")
        partial.write_bytes(data)
        partial.replace(target)
        progress(f"wrote {shown(target)} ({len(data)} bytes)")


def make(signoff, run, out, template, pending):
    signoff = Path(signoff)
    if not signoff.is_dir():
        raise DatasheetError(f"sign-off folder {shown(signoff)} is missing")
    configurations, rows = read_rows(signoff, pending)
    values = {}
    for name in CONFIGURATIONS:
        values[name] = {row.spec.name: row.values for row in rows if row.spec.configuration == name}

    corners = corner_columns(configurations, rows)
    missed = sum(not row.met for row in rows)
    progress(f"{len(rows)} rows, {len(rows) - missed} met, {missed} not met")
    blocks = {
        "run": f"The figures and plots below come from one sign-off run ({run}).",
        "specification": specification_table(rows, corners),
        "not met": not_met_table(rows),
    }
    text = "\n".join(header_lines(template, run)) + "\n" + fill_template(template, blocks)
    plots = draw_plots(signoff, configurations, values)
    check_links(text, template, plots)
    write_outputs(out, text, plots)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/make_datasheet.py", description="Write the Frolt datasheet.")
    parser.add_argument("--signoff", required=True, type=Path, help="folder of the sign-off run (build/signoff)")
    parser.add_argument("--run", required=True, help="label of the run that made the figures")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.md and plots/")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet_template.md")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args(argv)
    run = args.run.strip()
    if not run or "\n" in run or "-->" in run:
        parser.error("--run must be a one-line label")

    try:
        make(args.signoff, run, args.out, args.template, args.pending)
    except DatasheetError as error:
        print(f"make_datasheet: FAIL: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
