"""Datasheet tables and plots"""
import argparse
import datetime
import inspect
import io
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from seaquad import benches, extracted, measure, pin, post, run as bench_run  # noqa: E402
from seaquad.measure import MeasureError  # noqa: E402
from seaquad.trim import search  # noqa: E402

DIGITS = {"dB": 2, "dBm": 1, "ns": 1, "V": 3, "mA": 2, "uA": 2, "MHz": 2, "deg": 2, "mV": 2, "": 3}
BEGIN = {".rst": ".. begin generated: {name}", ".md": "<!-- begin generated: {name} -->"}
END = {".rst": ".. end generated", ".md": "<!-- end generated -->"}
STATISTICS = ("3sigma",)
STATISTIC_PLACE = re.compile(r"(?P<place>[^,]+), (?P<statistic>\S+) of (?P<count>\d+) samples")
DPI = 100
PALETTE = ("#1f5fa8", "#c8501e", "#2f8f3a", "#8a3fa0", "#6b6b6b", "#b8860b")

# macro pins, in the order of .subckt seaquad
PINS = {
    "VDD": ("supply", "Positive supply."),
    "VSS": ("supply", "Ground, and the substrate."),
    "EN": ("input", "Enable. High powers the macro up, low cuts every current path."),
    "T0": ("input", "Gain trim code, least significant bit."),
    "T1": ("input", "Gain trim code."),
    "T2": ("input", "Gain trim code."),
    "T3": ("input", "Gain trim code, most significant bit."),
    "RF": ("input", "RF input, single ended, AC coupled inside by Cblk."),
    "LO0": ("input", "LO, 0 degrees, to the I+ switches."),
    "LO90": ("input", "LO, 90 degrees, to the Q+ switches."),
    "LO180": ("input", "LO, 180 degrees, to the I- switches."),
    "LO270": ("input", "LO, 270 degrees, to the Q- switches."),
    "BBIP": ("output", "Baseband I, positive, source follower."),
    "BBIN": ("output", "Baseband I, negative, source follower."),
    "BBQP": ("output", "Baseband Q, positive, source follower."),
    "BBQN": ("output", "Baseband Q, negative, source follower."),
}


class DatasheetError(Exception):
    """A run, configuration or document that the datasheet can't be written from."""


def progress(text):
    print(f"datasheet: {text}", flush=True)


# Configuration

@dataclass
class Spec:
    name: str
    figure: str
    config: str
    own: bool
    entry: dict

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def unit(self):
        return self.entry.get("unit", "")

    @property
    def samples(self):
        return int(self.entry.get("samples", 0))

    @property
    def statistic(self):
        return self.entry.get("statistic")

    def corners_allowed(self):
        return self.entry.get("corners")


@dataclass
class Config:
    name: str
    path: Path
    kind: str
    corners: list
    cells: dict
    benches: dict
    specs: list


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def load_config(path, root):
    """One configuration with its included file, whose specs come first."""
    path = Path(path)
    own = read_toml(path)
    parts = []
    if "include" in own:
        parts.append((read_toml(root / own["include"]), False))
    parts.append((own, True))

    corners, cells, bench_table, specs, kind = [], {}, {}, [], None
    for table, is_own in parts:
        kind = table.get("kind", kind)
        corners += table.get("corner", [])
        cells.update({cell["name"]: cell for cell in table.get("cell", [])})
        bench_table.update({bench["name"]: bench for bench in table.get("bench", [])})
        for entry in table.get("spec", []):
            if "name" not in entry or "figure" not in entry or "." not in entry["figure"]:
                raise DatasheetError(f"{path}: a [[spec]] without a name or a BENCH.NAME figure")
            if "statistic" in entry and (entry["statistic"] not in STATISTICS or not entry.get("samples")):
                raise DatasheetError(f"{path}: row {entry['name']} has statistic {entry['statistic']!r}, "
                                     f"which the datasheet shows only as {', '.join(STATISTICS)} of samples")
            specs.append(Spec(entry["name"], entry["figure"], path.stem, is_own, entry))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    return Config(path.stem, path, kind, corners, cells, bench_table, specs)


def configurations(root):
    """Every configuration of the run but the locked limits, the largest first."""
    paths = [path for path in sorted((root / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]
    if not paths:
        raise DatasheetError(f"{root / 'signoff'}: no configuration")
    configs = [load_config(path, root) for path in paths]
    return sorted(configs, key=lambda config: (-len(config.specs), config.name))


def corner_columns(configs):
    """Corner names in order of first appearance, each defined alike wherever it appears."""
    columns = {}
    for config in configs:
        for corner in config.corners:
            known = columns.setdefault(corner["name"], corner)
            if known != corner:
                raise DatasheetError(f"corner {corner['name']} differs between configurations")
    return columns


# Values of the run

@dataclass
class Value:
    row: str
    corner: str
    sample: int | None
    at: dict
    value: float
    unit: str
    where: str
    statistic: tuple | None = None


def parse_where(where):
    """(corner, sample, {key: value}, statistic) from a values.csv place such as 'tt sample 3'.

    A row with a statistic writes two values, mean - 3 sigma and mean + 3 sigma, at a place
    such as 'tt, 3sigma of 20 samples', whose statistic reads ('3sigma', 20).
    """
    statistic = None
    if "," in where:
        match = STATISTIC_PLACE.fullmatch(where)
        if match is None or match.group("statistic") not in STATISTICS:
            raise DatasheetError(f"place {where!r} can't be read")
        statistic = (match.group("statistic"), int(match.group("count")))
        where = match.group("place")
    words = where.split()
    if not words:
        raise DatasheetError("an empty place")
    corner, rest = words[0], words[1:]
    if len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit():
        if statistic:
            raise DatasheetError(f"place {where!r} names one sample and a statistic")
        return corner, int(rest[1]), {}, None
    at = {}
    for word in rest:
        key, sign, number = word.partition("=")
        try:
            at[key] = float(number)
        except ValueError:
            raise DatasheetError(f"place {where!r} can't be read") from None
        if not sign or not key.isidentifier():
            raise DatasheetError(f"place {where!r} can't be read")
    return corner, None, at, statistic


def read_values(path):
    try:
        lines = pin.read_values(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    values = []
    for number, line in lines:
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds {text!r}, which is not a number") from None
        if not math.isfinite(value) or not row:
            raise DatasheetError(f"{path}: line {number} holds no finite value of a named row")
        try:
            corner, sample, at, statistic = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}: line {number}: {error}") from None
        values.append(Value(row, corner, sample, at, value, unit, where, statistic))
    return values


def place(values, config):
    """{row name: [Value]} after checking that every value belongs to a row and corner of config."""
    specs = {spec.name: spec for spec in config.specs}
    corners = {corner["name"] for corner in config.corners}
    placed = {name: [] for name in specs}
    for value in values:
        spec = specs.get(value.row)
        if spec is None:
            raise DatasheetError(f"{config.name}: row {value.row} is in no [[spec]]")
        if value.corner not in corners:
            raise DatasheetError(f"{config.name}: row {value.row} at {value.where}: no corner {value.corner}")
        if spec.corners_allowed() is not None and value.corner not in spec.corners_allowed():
            raise DatasheetError(f"{config.name}: row {value.row} is not run at {value.corner}")
        if value.unit != spec.unit:
            raise DatasheetError(f"{config.name}: row {value.row} in {value.unit!r}, not {spec.unit!r}")
        if spec.statistic:
            if value.statistic != (spec.statistic, spec.samples):
                raise DatasheetError(f"{config.name}: row {value.row} at {value.where} is not "
                                     f"{spec.statistic} of {spec.samples} samples")
        elif value.statistic or (value.sample is None) == bool(spec.samples):
            raise DatasheetError(f"{config.name}: row {value.row} at {value.where} does not match its samples")
        wanted = {key: float(number) for key, number in spec.entry.get("at", {}).items()}
        if value.at != wanted:
            raise DatasheetError(f"{config.name}: row {value.row} at {value.where}, not at {wanted}")
        twice = [other for other in placed[value.row] if (other.corner, other.sample) == (value.corner, value.sample)]
        if len(twice) >= (2 if spec.statistic else 1):
            raise DatasheetError(f"{config.name}: row {value.row} too often at {value.where}")
        placed[value.row].append(value)

    # mean - 3 sigma and mean + 3 sigma at each corner of a statistic row
    for name, values in placed.items():
        if specs[name].statistic:
            for corner in {value.corner for value in values}:
                if sum(value.corner == corner for value in values) != 2:
                    raise DatasheetError(f"{config.name}: row {name} at {corner} has one value, not two")
    return placed


# Row text

def number_text(value, unit):
    digits = DIGITS.get(unit)
    if digits is None:
        return f"{value:.4g}"
    return f"{value:.{digits}f}"


def limit_text(spec, with_unit=True):
    low, high = spec.entry.get("min"), spec.entry.get("max")
    unit = f" {spec.unit}" if with_unit and spec.unit else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        text = "none"
    notes = [] if text != "none" or spec.entry.get("stretch") else ["printed"]
    if spec.entry.get("stretch"):
        notes.append("stretch")
    if spec.own:
        notes.append("own row")
    return text + (f" ({', '.join(notes)})" if notes else "")


def worst_value(spec, numbers):
    """The value nearest its limit: lowest against a min, highest against a max, least margin against both."""
    low, high = spec.entry.get("min"), spec.entry.get("max")
    if low is not None and high is not None:
        measure.worst(numbers, "min")
        return min(numbers, key=lambda number: min(number - low, high - number))
    if low is not None:
        return measure.worst(numbers, "min")
    if high is not None:
        return measure.worst(numbers, "max")
    raise DatasheetError(f"row {spec.name} has samples but no limit, so it has no worst")


def spread(numbers):
    """(mean - 3 sigma, mean, mean + 3 sigma) of samples, with the sample sigma (n - 1), as signoff takes it."""
    if len(numbers) < 2:
        raise DatasheetError(f"{len(numbers)} sample(s) have no sigma")
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers)
    return mean - 3 * sigma, mean, mean + 3 * sigma


def statistic_bounds(numbers):
    """(mean - 3 sigma, mean, mean + 3 sigma) from the two values of a 3sigma row at one corner."""
    if len(numbers) != 2:
        raise DatasheetError(f"a 3sigma figure needs two values, not {len(numbers)}")
    low, high = sorted(numbers)
    return low, (low + high) / 2, high


def judged_side(spec, low, high):
    """The side of mean +/- 3 sigma nearer the limit, with its words: the low side against a min."""
    low_limit, high_limit = spec.entry.get("min"), spec.entry.get("max")
    if low_limit is not None and high_limit is not None:
        return (low, "-") if low - low_limit <= high_limit - high else (high, "+")
    if low_limit is not None:
        return low, "-"
    if high_limit is not None:
        return high, "+"
    raise DatasheetError(f"row {spec.name} has a statistic but no limit")


@dataclass
class Row:
    spec: Spec
    values: list
    source: str
    cells: dict = field(default_factory=dict)

    @property
    def run(self):
        return bool(self.values)


def corner_cells(spec, values):
    """{corner: text} with one value a corner, the worst sample with the mean and 3 sigma, or a 3sigma figure."""
    cells = {}
    for corner in dict.fromkeys(value.corner for value in values):
        numbers = [value.value for value in values if value.corner == corner]
        if spec.statistic:
            low, _, high = statistic_bounds(numbers)
            judged, sign = judged_side(spec, low, high)
            text = f"{number_text(judged, spec.unit)} (mean {sign} 3 sigma of {spec.samples})"
        elif spec.samples:
            low, mean, high = (number_text(number, spec.unit) for number in spread(numbers))
            text = (f"{number_text(worst_value(spec, numbers), spec.unit)} (worst of {len(numbers)}), "
                    f"mean {mean}, 3 sigma {low} to {high}")
        else:
            text = number_text(numbers[0], spec.unit)
        cells[corner] = text
    return cells


def run_text(row, config, main=None):
    if not row.run:
        return "not run" if row.spec.bench in config.benches else f"not run (no {row.spec.bench} bench)"
    corners = list(dict.fromkeys(value.corner for value in row.values))
    text = f"{row.spec.bench}: "
    if row.spec.statistic:
        text += f"mean and 3 sigma of {row.spec.samples} samples at {', '.join(corners)}"
    elif row.spec.samples:
        text += f"{len(row.values)} samples at {', '.join(corners)}"
    else:
        text += ", ".join(corners)
    at = row.spec.entry.get("at")
    if at:
        text += f" at {at_text(at)}"
    if main is not None and row.spec.config != main:
        text += f" ({row.spec.config}.toml)"
    return text


def min_typ_max(row, typical):
    """Texts of the least, typical and greatest values; min and max only where there are several.

    Samples give their mean as typical, and a 3sigma row gives mean - 3 sigma, the mean and
    mean + 3 sigma of its first corner.
    """
    if not row.run:
        return "", "", ""
    numbers = [value.value for value in row.values]
    if row.spec.statistic:
        corner = row.values[0].corner
        bounds = statistic_bounds([value.value for value in row.values if value.corner == corner])
        return tuple(number_text(number, row.spec.unit) for number in bounds)
    if row.spec.samples:
        typ = number_text(statistics.fmean(numbers), row.spec.unit)
    else:
        typ = next((number_text(value.value, row.spec.unit) for value in row.values if value.corner == typical), "")
    if len(numbers) < 2:
        return "", typ or number_text(numbers[0], row.spec.unit), ""
    return number_text(min(numbers), row.spec.unit), typ, number_text(max(numbers), row.spec.unit)


# Source of each row

def deck_instances(path, root, seen=None):
    """Subcircuit names instantiated by a deck and by every file it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None
    names = set()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            included = (root / target) if not Path(target).is_absolute() else Path(target)
            if not included.is_file():
                included = path.parent / target
            names |= deck_instances(included, root, seen)
        elif words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def command_module(command, root):
    """The project file that a command bench runs, from 'python3 -m package.module' or a script path."""
    words = shlex.split(command)
    if "-m" in words and words.index("-m") + 1 < len(words):
        module = words[words.index("-m") + 1]
        path = root / (module.replace(".", "/") + ".py")
    else:
        scripts = [root / word for word in words if (root / word).is_file()]
        if not scripts:
            raise DatasheetError(f"command {command!r} runs no project file")
        path = scripts[0]
    if not path.is_file():
        raise DatasheetError(f"command {command!r}: no {path}")
    return path


def model_names(root):
    """Names by which a bench can load the project's Verilog-A models."""
    names = set()
    for source in root.glob("model/*.va"):
        names |= {f"{source.stem}.osdi", f"model/{source.name}"}
    return names


def bench_source(config, bench_name, root):
    """'model', 'extracted', 'mixed' or 'schematic', from the netlists of the blocks that the bench simulates."""
    bench = config.benches.get(bench_name)
    if bench is None:
        return None
    if "deck" in bench:
        text_path = root / bench["deck"]
        held = deck_instances(text_path, root) & set(config.cells)
    elif "command" in bench:
        text_path = command_module(bench["command"], root)
        held = set(bench.get("cell", [])) & set(config.cells)
    else:
        raise DatasheetError(f"{config.name}: bench {bench_name} has neither a deck nor a command")
    text = text_path.read_text()
    if any(name in text for name in model_names(root)):
        return "model"
    drawn = [cell for cell in held if "extracted" in config.cells[cell]]
    if drawn and len(drawn) == len(held):
        return "extracted"
    return "mixed" if drawn else "schematic"


# The run

@dataclass
class RunInfo:
    root: Path
    commit: str
    date: str
    clean: bool
    command: str
    verdicts: dict

    @property
    def short(self):
        return self.commit[:7]

    def sentence(self):
        clone = "a clean clone" if self.clean else "a clone with uncommitted changes"
        return f"`{self.command}` in {clone} of commit {self.short}, {self.date}"


def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"{root}: git {' '.join(arguments)} failed ({result.stderr.strip()})")
    return result.stdout


def run_info(root, configs, command, outputs=()):
    commit = git(root, "rev-parse", "HEAD").strip()
    changed = [line[3:] for line in git(root, "status", "--porcelain", "--untracked-files=no").splitlines()]
    changed = [path for path in changed if path not in outputs]
    verdicts, stamps = {}, []
    for config in configs:
        report = root / "build/signoff" / config.name / "report.json"
        verdict = read_report(report).get("verdict")
        if verdict is None:
            raise DatasheetError(f"{report}: no verdict")
        verdicts[config.name] = verdict
        stamps.append(report.stat().st_mtime)
    date = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).strftime("%Y-%m-%d")
    return RunInfo(root, commit, date, not changed, command, verdicts)


def read_report(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None


def collect_rows(configs, root):
    rows = []
    for config in configs:
        values_path = root / "build/signoff" / config.name / "spec/values.csv"
        progress(f"reading {values_path.relative_to(root)}")
        placed = place(read_values(values_path), config)
        for spec in config.specs:
            source = bench_source(config, spec.bench, root)
            row = Row(spec, placed[spec.name], source or "")
            if row.run and source is None:
                raise DatasheetError(f"{config.name}: row {spec.name} has values but no bench {spec.bench}")
            row.cells = corner_cells(spec, row.values)
            rows.append(row)
    return beside_samples(rows)


def beside_samples(rows):
    """Rows with each statistic row moved to just after the row of the same samples, where there is one."""
    def key(spec):
        return spec.config, spec.figure, spec.samples, str(spec.corners_allowed()), str(spec.entry.get("at"))

    def sampled(row):
        return row.spec.samples and not row.spec.statistic

    twins = {id(row) for row in rows if row.spec.statistic
             and any(sampled(other) and key(other.spec) == key(row.spec) for other in rows)}
    ordered = []
    for row in rows:
        if id(row) in twins:
            continue
        ordered.append(row)
        if sampled(row):
            ordered += [other for other in rows
                        if id(other) in twins and key(other.spec) == key(row.spec) and other not in ordered]
    return ordered


def find_rows(rows, figure):
    found = [row for row in rows if row.spec.figure == figure and not row.spec.samples]
    if not found:
        raise DatasheetError(f"no row of figure {figure}")
    return found[0]


def values_at(row):
    return {value.where: value.value for value in row.values}


# Board and stimulus

def spice_number(text):
    """A SPICE value such as 10k, 3.0n or 1meg, read as the finger merge reads it."""
    try:
        return extracted.spice_number(text)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_board(path, params=None, elements=None):
    """Element values and evaluated parameters of the evaluation board and its includes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None
    params = {} if params is None else params
    elements = {} if elements is None else elements
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".include" and len(words) == 2:
            read_board(Path(path).parent / words[1], params, elements)
        elif words[0] == ".param":
            name, _, expression = " ".join(words[1:]).partition("=")
            params[name.strip()] = _evaluate(expression.strip().strip("'{}"), params)
        elif words[0][0] in "RrCcLl" and len(words) == 4:
            value = words[3].strip("{}")
            elements[words[0].lower()] = params[value] if value in params else spice_number(value)
    return params, elements


def _evaluate(expression, params):
    try:
        return spice_number(expression)
    except DatasheetError:
        pass
    names = {"sqrt": math.sqrt, **params}
    if re.search(r"[^\w\s.*/+()-]", expression):
        raise DatasheetError(f"board parameter {expression!r} can't be evaluated")
    try:
        scaled = re.sub(r"(\d+\.?\d*(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])\b",
                        lambda match: f"{match.group(1)}*{extracted.SCALE[match.group(2).lower()]!r}", expression)
        return float(eval(scaled, {"__builtins__": {}}, names))
    except Exception as error:
        raise DatasheetError(f"board parameter {expression!r} can't be evaluated ({error})") from None


def board_figures(root):
    params, elements = read_board(root / "benches/board.inc")
    needed = {"alo": params, "lcoil": params, "rcoil": params, "rrf": elements, "rlo0": elements,
              "ren": elements, "rt0": elements, "rbip": elements, "cbip": elements}
    for name, table in needed.items():
        if name not in table:
            raise DatasheetError(f"benches/board.inc: no {name}")
    source = elements["rlo0"]
    return {
        "lo_dbm": 10 * math.log10((params["alo"] / 2) ** 2 / (2 * source) / 1e-3),
        "lo_ohm": source,
        "rf_ohm": elements["rrf"],
        "coil_nh": params["lcoil"] * 1e9,
        "coil_q": 2 * math.pi * bench_run.TRIM_LO_HZ * params["lcoil"] / params["rcoil"],
        "driver_ohm": elements["ren"],
        "trim_ohm": elements["rt0"],
        "load_kohm": elements["rbip"] / 1e3,
        "load_pf": elements["cbip"] * 1e12,
    }


def macro_pins(root):
    text = (root / "circuits/seaquad.spice").read_text()
    match = re.search(r"(?im)^\.subckt\s+seaquad\s+(.*)$", text)
    if match is None:
        raise DatasheetError("circuits/seaquad.spice: no .subckt seaquad")
    pins = match.group(1).split()
    if set(pins) != set(PINS):
        raise DatasheetError(f"the macro's pins {pins} are not the datasheet's {list(PINS)}")
    return pins


# Waveforms of the run

def spec_folder(root, config, bench, where):
    folder = root / "build/signoff" / config / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    return folder


def one_folder(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise DatasheetError(f"{folder}: {len(found)} folders match {pattern}, not one")
    return found[0]


def post_options(bench):
    """{option: number} of a deck bench's post, its line read by the post's own parser."""
    line = bench.get("post", "")
    words = shlex.split(line)
    if words[:3] != ["python3", "-m", "seaquad.post"]:
        raise DatasheetError(f"post {line!r} is not seaquad.post")
    parser = post.argument_parser()
    parser.exit_on_error = False
    try:
        arguments = parser.parse_args(words[3:])
    except (argparse.ArgumentError, SystemExit):
        raise DatasheetError(f"post {line!r} can't be read") from None
    return {key: value for key, value in vars(arguments).items() if key != "bench"}


def need(options, name, bench):
    if name not in options:
        raise DatasheetError(f"the {bench} post line gives no --{name}")
    return options[name]


def read_waveform(path, columns):
    try:
        return measure.read_wrdata(path, columns)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def tone_gain_pair(folder, stop, columns, lo_hz, tones=(bench_run.TONE_HZ,), start=bench_run.SETTLE_S):
    """I and Q conversion gains at the first tone of one run from the operating point, as
    benches.converted_tones reads them, with the gains at every tone after them."""
    try:
        gains, data = benches.tone_gains(folder, bench_run.RF_DBM, start, stop, columns, lo_hz=lo_hz,
                                         tones=tones)
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if abs(data[0][-1] - stop) > 1e-12:
        raise DatasheetError(f"{folder}: the run ends at {data[0][-1]:.6g} s, not {stop:.6g} s")
    return gains[0] if len(tones) == 1 else gains


def deck_code(folder):
    match = re.search(r"(?m)^\.param code=(\S+)$", (folder / "run.sp").read_text())
    if match is None:
        raise DatasheetError(f"{folder / 'run.sp'}: no .param code")
    return int(float(match.group(1)))


def dac_gains(folder, options):
    """[(I, Q)] conversion gains of the 16 codes of a dac run."""
    prf, lo_hz = (need(options, name, "dac") for name in ("prf", "lo"))
    tone = post.DAC_TONE_HZ
    gains = []
    for code in range(post.DAC_CODES):
        data = read_waveform(folder / f"dac_code{code}", 2)
        try:
            pair = [benches.detrended_tone(data[0], v, tone, *post.DAC_WINDOW_S, lo_hz=lo_hz) for v in data[1:]]
            gains.append(tuple(measure.conversion_gain_db(abs(phasor), prf) for phasor in pair))
        except MeasureError as error:
            raise DatasheetError(f"{folder}: code {code}: {error}") from None
    return gains


def band_gains(folder, columns, stop=bench_run.RUN_S, tones=(bench_run.TONE_HZ,), start=bench_run.SETTLE_S):
    """{lo_hz: (I, Q)} of the band runs in a command bench's folder, or with several tones
    {lo_hz: ((I, Q) of each tone)}."""
    result = {}
    for lo_hz in bench_run.BANDS_HZ:
        matches = sorted(folder.glob(f"*_band{lo_hz / 1e9:.3f}"))
        if len(matches) > 1:
            raise DatasheetError(f"{folder}: {len(matches)} runs at {lo_hz / 1e9:.3f} GHz")
        if matches:
            gains = tone_gain_pair(matches[0], stop, columns, lo_hz, tones, start=start)
            result[lo_hz] = tuple(gains) if len(tones) == 1 else tuple(tuple(pair) for pair in gains)
    return result


def at_text(at):
    units = {"temp": "C", "vdd": "V"}
    return ", ".join(f"{value:g} {units[key]}" if key in units else f"{key}={value:g}" for key, value in at.items())


def trim_replay(folder):
    """The production trim search replayed on the probes of a trim run: (code, probes, {code: (I, Q)})."""
    gains = {}

    def probe(code):
        matches = sorted(folder.glob(f"*_trim_code{code}"))
        if len(matches) != 1:
            raise DatasheetError(f"{folder}: the search asks for code {code}, which the run did not probe")
        gains[code] = tone_gain_pair(matches[0], bench_run.TRIM_PROBE_S, 2, bench_run.TRIM_LO_HZ,
                                     start=bench_run.TRIM_PROBE_START_S)
        return sum(gains[code]) / 2

    try:
        code, _, probes = search(probe, bench_run.TARGET_DB, start=bench_run.UNTRIMMED_CODE)
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return code, probes, gains


def staircase_gains(path):
    """Input powers and the gain of I and Q at each step of a p1db staircase."""
    data = read_waveform(path, 6)
    t = data[0]
    curves = []
    for channel in (1, 2):
        try:
            curves.append(benches.staircase_gains(t, data[channel]))
        except MeasureError as error:
            raise DatasheetError(f"{path}: {error}") from None
    return list(benches.STAIR_DBM), curves


def s11_points(folder, start):
    """[(frequency, S11 in dB)] of the s11 bench's nine tones, as its post reads them."""
    points = []
    for band, centre in enumerate(post.S11_BANDS_HZ):
        t, port, source = read_waveform(folder / f"s11_band{band}.txt", 2)
        current = (source - port) / 50.0
        for offset in post.S11_OFFSETS_HZ:
            freq = centre + offset
            try:
                voltage = measure.windowed_tone(t, port, freq, start, t[-1])
                into = measure.windowed_tone(t, current, freq, start, t[-1])
                points.append((freq, measure.s11_db(voltage, into, direction="into")))
            except MeasureError as error:
                raise DatasheetError(f"{folder}: {freq / 1e9:.3f} GHz: {error}") from None
    return points


def wake_replay(folder):
    """Time, I and Q of the wake run, and the wake time of each channel as the wake bench judges it."""
    settled_folder = one_folder(folder, "*_settled")
    settled = tone_gain_pair(settled_folder, benches.WAKE_SETTLED_S, 2, benches.WAKE_LO_HZ)
    # the wake run also holds the supply current and WAKE, after I and Q
    t, *columns = read_waveform(one_folder(folder, "*_wake") / "out.txt", 4)
    channels = columns[:2]
    targets = [measure.available_voc(bench_run.RF_DBM) / 2 * 10 ** (gain / 20) for gain in settled]
    try:
        offsets = benches.settled_offsets(read_waveform(settled_folder / "out.txt", 2))
        times = benches.wake_times(t, channels, targets, offsets)
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return t, channels, times


def wake_width(folder):
    """WAKE's width after the first EN edge of the startup run, as its post takes it."""
    data = read_waveform(folder / "start_edge.txt", 5)
    t, wake = data[0], data[4]
    try:
        return measure.falling_edge(t, wake, post.START_FIRST_S, 0.5 * float(wake.max()))
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def agree(name, where, replayed, printed, tolerance):
    """Fail unless the replay of a waveform gives the figure that the run printed."""
    if abs(replayed - printed) > tolerance:
        raise DatasheetError(f"{name} at {where}: the waveforms give {replayed:.4f}, the run printed {printed:.4f}")


# Plots

@dataclass
class Plot:
    name: str
    label: str
    caption: str
    basis: str = "waveforms"
    width: str = "90%"

    def footer(self, run):
        return f"{self.label}, run {run.short} of {run.date}"


def plot_label(bench, corners, source):
    return f"{bench}, {', '.join(corners)}, {source}"


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def save_png(figure, path, footer):
    from PIL import Image
    plt = pyplot()
    figure.text(0.005, 0.005, footer, fontsize=6.5, color="#444444", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Keep a 64-colour palette, which brings a line plot to a few tens of kB
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    progress(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
             f"({path.stat().st_size // 1024} kB)")


class Sheet:
    """Everything the datasheet and README blocks are made from."""

    def __init__(self, root, command, docs):
        self.root = root
        self.docs = docs
        self.configs = configurations(root)
        self.main = self.configs[0]
        self.corners = corner_columns(self.configs)
        self.colours = {name: PALETTE[index % len(PALETTE)] for index, name in enumerate(self.corners)}
        self.rows = collect_rows(self.configs, root)
        self.run = run_info(root, self.configs, command, outputs=self.outputs())
        progress(f"run of commit {self.run.short}, {self.run.date}, "
                 + ", ".join(f"{name} {verdict}" for name, verdict in self.run.verdicts.items()))
        self.board = board_figures(root)
        self.pins = macro_pins(root)
        self.plots = {}

    def outputs(self):
        return {"README.md", "doc/datasheet.rst"} | {f"doc/{name}.png" for name in PLOT_NAMES}

    def row(self, figure):
        return find_rows(self.rows, figure)

    def printed(self, figure):
        """{place: value} of a plotted row, which must have run."""
        row = self.row(figure)
        if not row.run:
            raise DatasheetError(f"row {row.spec.name} did not run, so its plot can't be drawn")
        return values_at(row)

    def config(self, row):
        return next(config for config in self.configs if config.name == row.spec.config)

    def folder(self, bench, where):
        return spec_folder(self.root, self.main.name, bench, where)

    def source(self, bench):
        return bench_source(self.main, bench, self.root)

    def process(self, where):
        return self.corners[where.split()[0]]["process"]

    def ordered(self, wheres):
        order = list(self.corners)
        return sorted(wheres, key=lambda where: order.index(where.split()[0]))

    # Replays

    def replay(self):
        progress("replaying the trim search of each process corner")
        printed = self.printed("trim.gain_trim_db")
        self.trims = {}
        for where in self.ordered(printed):
            folder = self.folder("trim", where)
            code, probes, probe_gains = trim_replay(folder)

            # take the tester band from the search's own probe, as the trim bench does
            bands = band_gains(folder, 2)
            if any(deck_code(one_folder(folder, f"*_band{lo_hz / 1e9:.3f}")) != code for lo_hz in bands):
                raise DatasheetError(f"{folder}: a band ran at another code than the replayed {code}")
            bands[bench_run.TRIM_LO_HZ] = probe_gains[code]
            if set(bands) != set(bench_run.BANDS_HZ):
                raise DatasheetError(f"{folder}: not every band was converted at code {code}")
            agree("gain_trim", where, benches.farthest_from_centre(bands), printed[where], 0.002)
            self.trims[where] = (code, probes, bands)
            progress(f"trim at {where}: code {code} after {len(probes)} probes")

        progress("reading the gain bench's bands")
        self.bands = {}
        trimmed = {self.process(where): entry[0] for where, entry in self.trims.items()}
        edge = self.printed("gain.gain_250_db")
        for where, value in self.printed("gain.gain_db").items():
            folder = self.folder("gain", where)
            both = band_gains(folder, 3, stop=benches.GAIN_STOP_S, tones=benches.GAIN_TONES_HZ,
                              start=benches.GAIN_START_S)
            if set(both) != set(bench_run.BANDS_HZ):
                raise DatasheetError(f"{folder}: not every band was converted")
            bands = {lo_hz: pairs[0] for lo_hz, pairs in both.items()}
            if where not in edge:
                raise DatasheetError(f"{folder}: the gain bench printed no gain_250_db at {where}")
            agree("gain_250", where, min(min(pairs[1]) for pairs in both.values()), edge[where], 0.002)

            # check the code against the trim bench's on the same models
            codes = {deck_code(one_folder(folder, f"*_band{lo_hz / 1e9:.3f}")) for lo_hz in bands}
            if len(codes) != 1 or trimmed.get(self.process(where), min(codes)) not in codes:
                raise DatasheetError(f"{folder}: the bands ran at code {sorted(codes)}, "
                                     f"the trim bench found {trimmed.get(self.process(where))}")
            agree("gain", where, min(min(pair) for pair in bands.values()), value, 0.002)
            self.bands[where] = (codes.pop(), bands, {lo_hz: pairs[1] for lo_hz, pairs in both.items()})

        progress("converting the 16 codes of the dac bench")
        options = post_options(self.main.benches["dac"])
        self.dac = {}
        for where, value in self.printed("dac.span_db").items():
            gains = dac_gains(self.folder("dac", where), options)
            spans, _, _ = post.dac_figures(gains)
            agree("dac_span", where, min(spans), value, 0.002)
            self.dac[where] = gains

        progress("reading the p1db staircases")
        self.stairs = {}
        for where, value in self.printed("p1db.p1db_dbm").items():
            path = one_folder(self.folder("p1db", where), "*_staircase") / "out.txt"
            powers, curves = staircase_gains(path)
            points = [measure.p1db(powers, gains) for gains in curves]
            agree("p1db", where, min(points), value, 0.002)
            self.stairs[where] = (powers, curves, points)

        progress("reading the s11 tones")
        start = need(post_options(self.main.benches["s11"]), "start", "s11")
        self.s11 = {}
        for where, value in self.printed("s11.s11_db").items():
            points = s11_points(self.folder("s11", where), start)
            agree("s11", where, max(figure for _, figure in points), value, 0.002)
            self.s11[where] = points

        progress("judging the wake runs")
        self.wakes = {}
        for where, value in self.printed("wake.wake_ns").items():
            t, channels, times = wake_replay(self.folder("wake", where))
            agree("wake", where, max(times) * 1e9, value, 0.01)
            self.wakes[where] = (t, channels, times)

        progress("reading WAKE in the startup runs")
        self.widths = {where: wake_width(self.folder("startup", where)) for where in self.printed("startup.start_ns")}

    # Plots

    def plot_all(self, folder):
        plt = pyplot()
        self.plot_gain_code(plt, folder)
        self.plot_bands(plt, folder)
        self.plot_p1db(plt, folder)
        self.plot_s11(plt, folder)
        self.plot_wake(plt, folder)
        self.plot_layout(plt, folder)

    def add(self, plot, figure, folder):
        save_png(figure, folder / f"{plot.name}.png", plot.footer(self.run))
        self.plots[plot.name] = plot

    def finish(self, figure, axes, folder, labels, legend, plot):
        """Label a single-panel plot, place it on its page and save it."""
        axes.set_xlabel(labels[0])
        axes.set_ylabel(labels[1])
        axes.legend(fontsize=6.5, **legend)
        figure.subplots_adjust(left=0.09, right=0.98, top=0.96, bottom=0.2)
        self.add(plot, figure, folder)

    def plot_gain_code(self, plt, folder):
        options = post_options(self.main.benches["dac"])
        figure, axes = plt.subplots(figsize=(6.4, 3.3))
        for where in self.ordered(self.dac):
            gains = self.dac[where]
            codes = range(len(gains))
            axes.plot(codes, [pair[0] for pair in gains], "o-", ms=2.5, color=self.colours[where], label=f"{where} I")
            axes.plot(codes, [pair[1] for pair in gains], "--", color=self.colours[where], label=f"{where} Q")
        axes.set_xticks(range(post.DAC_CODES))
        plot = Plot("gain_code", plot_label("dac bench", self.ordered(self.dac), self.source("dac")),
                    f"Conversion gain of I and Q against trim code at each corner, RF "
                    f"{options['prf']:g} dBm at LO + {post.DAC_TONE_HZ / 1e6:g} MHz, LO {options['lo'] / 1e9:g} GHz "
                    f"(dac bench, {self.source('dac')} netlists).")
        self.finish(figure, axes, folder, ("trim code (T3..T0)", "conversion gain (dB)"),
                    {"ncol": 4, "loc": "lower right"}, plot)

    def plot_bands(self, plt, folder):
        gain_spec = self.row("gain.gain_db").spec
        trim_spec = self.row("trim.gain_trim_db").spec
        figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
        bands = [lo_hz / 1e9 for lo_hz in bench_run.BANDS_HZ]
        for where in self.ordered(self.bands):
            code, gains, edge = self.bands[where]
            colour = self.colours[where]
            left.plot(bands, [gains[lo_hz][0] for lo_hz in bench_run.BANDS_HZ], "o-", ms=3, color=colour,
                      label=f"{where} (code {code})")
            left.plot(bands, [gains[lo_hz][1] for lo_hz in bench_run.BANDS_HZ], "--", color=colour)
            left.plot(bands, [min(edge[lo_hz]) for lo_hz in bench_run.BANDS_HZ], "s:", ms=2.5, color=colour)
        left.axhline(gain_spec.entry["min"], color="#aa0000", lw=0.8)
        left.set_title("at each corner, trimmed code", fontsize=8)
        for where in self.ordered(self.trims):
            code, _, gains = self.trims[where]
            colour = self.colours[where.split()[0]]
            right.plot(bands, [gains[lo_hz][0] for lo_hz in bench_run.BANDS_HZ], "o-", ms=3, color=colour,
                       label=f"{self.process(where)} models (code {code})")
            right.plot(bands, [gains[lo_hz][1] for lo_hz in bench_run.BANDS_HZ], "--", color=colour)
        right.axhspan(trim_spec.entry["min"], trim_spec.entry["max"], color="#2f8f3a", alpha=0.08)
        right.set_title(f"after trim, {at_text(trim_spec.entry['at'])}", fontsize=8)
        left.set_ylim(bottom=min(gain_spec.entry["min"] - 0.5, left.get_ylim()[0]))
        for axes in (left, right):
            axes.set_xticks(bands)
            axes.set_xlabel("LO (GHz)")
            axes.legend(fontsize=6.5, loc="lower left", bbox_to_anchor=(0.0, 0.2))
        left.set_ylabel("conversion gain (dB)")
        figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.2, wspace=0.08)
        plot = Plot("gain_bands", plot_label("gain and trim benches", self.ordered(self.bands), self.source("gain")),
                    f"Conversion gain of I (solid) and Q (dashed) at the three band centres, at the code trimmed at "
                    f"{at_text(trim_spec.entry['at'])}. Left, gain bench at each corner with the gain limit, at the "
                    f"{bench_run.TONE_HZ / 1e6:g} MHz tone, and dotted with squares the lower of I and Q at the "
                    f"{benches.EDGE_TONE_HZ / 1e6:g} MHz tone of the same runs (row gain_250). Right, trim bench on each "
                    f"process's models at the trim condition, with the gain_trim window ({self.source('trim')} netlists).")
        self.add(plot, figure, folder)

    def plot_p1db(self, plt, folder):
        figure, axes = plt.subplots(figsize=(6.4, 3.0))
        for where in self.ordered(self.stairs):
            powers, curves, points = self.stairs[where]
            worse = points.index(min(points))
            gains = curves[worse]
            small = sum(gains[:2]) / 2
            axes.plot(powers, gains, "o-", ms=2.5, color=self.colours[where],
                      label=f"{where} {'IQ'[worse]}, P1dB {points[worse]:.1f} dBm")
            axes.plot([points[worse]], [small - 1], "v", ms=6, color=self.colours[where])
        plot = Plot("p1db", plot_label("p1db bench", self.ordered(self.stairs), self.source("p1db")),
                    f"Compression: conversion gain at each step of the p1db staircase, LO "
                    f"{bench_run.TRIM_LO_HZ / 1e9:g} GHz, trimmed code, for the channel of lower P1dB at each corner. "
                    f"A triangle marks P1dB ({self.source('p1db')} netlists).")
        self.finish(figure, axes, folder, ("available RF power (dBm)", "conversion gain (dB)"), {"loc": "lower left"}, plot)

    def plot_s11(self, plt, folder):
        limit = self.row("s11.s11_db").spec.entry["max"]
        figure, axes = plt.subplots(figsize=(6.4, 3.0))
        for where in self.ordered(self.s11):
            points = self.s11[where]
            for band in range(len(post.S11_BANDS_HZ)):
                chunk = points[band * len(post.S11_OFFSETS_HZ):(band + 1) * len(post.S11_OFFSETS_HZ)]
                axes.plot([freq / 1e9 for freq, _ in chunk], [value for _, value in chunk], "o-", ms=3,
                          color=self.colours[where], label=where if band == 0 else None)
        axes.axhline(limit, color="#aa0000", lw=0.8)
        axes.set_ylim(top=limit + 1)
        plot = Plot("s11", plot_label("s11 bench", self.ordered(self.s11), self.source("s11")),
                    f"Input reflection at the RF pin through the board's coil, three tones around each band's LO, "
                    f"with the s11 limit ({self.source('s11')} netlists).")
        self.finish(figure, axes, folder, ("RF (GHz)", "S11 (dB)"), {"loc": "lower right", "ncol": 4}, plot)

    def plot_wake(self, plt, folder):
        typical = next(iter(self.corners))
        slowest = max(self.wakes, key=lambda where: max(self.wakes[where][2]))
        shown = self.ordered(dict.fromkeys([where for where in (typical, slowest) if where in self.wakes]))
        figure, panels = plt.subplots(len(shown), 1, figsize=(6.4, 1.7 + 1.2 * len(shown)), sharex=True)
        panels = panels if len(shown) > 1 else [panels]
        for axes, where in zip(panels, shown):
            t, channels, times = self.wakes[where]
            axes.plot(t * 1e9, channels[1] * 1e3, lw=0.4, color="#aaaaaa", label=f"{where} Q")
            axes.plot(t * 1e9, channels[0] * 1e3, lw=0.5, color=self.colours[where], label=f"{where} I")
            axes.axvline(benches.WAKE_EN_S * 1e9, color="#000000", lw=0.8, ls=":")
            axes.axvline((benches.WAKE_EN_S + max(times)) * 1e9, color="#aa0000", lw=0.8, ls="--")
            axes.set_ylabel("BB (mV)")
            axes.legend(fontsize=6.5, loc="upper right", ncol=2)
            axes.set_title(f"{where}: EN at {benches.WAKE_EN_S * 1e9:g} ns, settled {max(times) * 1e9:.1f} ns later",
                           fontsize=8)
        panels[-1].set_xlabel("time (ns)")
        figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.14, hspace=0.35)
        plot = Plot("wake", plot_label("wake bench", shown, self.source("wake")),
                    f"Wake-up from EN: differential baseband outputs with RF {bench_run.RF_DBM:g} dBm at LO + "
                    f"{bench_run.TONE_HZ / 1e6:g} MHz, LO {benches.WAKE_LO_HZ / 1e9:g} GHz, trimmed code, at {typical} and at "
                    f"the corner of the longest wake-up. The dotted line is EN rising, the dashed line the wake time "
                    f"({self.source('wake')} netlists).")
        self.add(plot, figure, folder)

    def plot_layout(self, plt, folder):
        import klayout.db as db
        from PIL import Image
        drawn = self.drawn_cells()
        images = []
        self.layout_sizes = {}
        with tempfile.TemporaryDirectory() as scratch:
            for cell, _ in drawn:
                gds = self.root / cell["layout"]
                layout = db.Layout()
                layout.read(str(gds))
                box = layout.top_cell().dbbox()
                self.layout_sizes[cell["name"]] = (box.width(), box.height())
                raw = Path(scratch) / f"{cell['name']}.png"
                result = subprocess.run([sys.executable, str(ROOT / "tools/layout_png.py"), str(gds), str(raw),
                                         "360"], capture_output=True, text=True)
                if result.returncode != 0 or not raw.is_file():
                    raise DatasheetError(f"tools/layout_png.py failed on {gds}: {result.stderr.strip()}")
                images.append(Image.open(raw).convert("RGB"))

        # draw the blocks side by side, each on its own axes in um
        widths = [self.layout_sizes[cell["name"]][0] for cell, _ in drawn]
        figure, axes = plt.subplots(1, len(drawn), figsize=(7.2, 3.4), width_ratios=widths, squeeze=False)
        for axis, (cell, _), image in zip(axes[0], drawn, images):
            width, height = self.layout_sizes[cell["name"]]
            axis.imshow(image, extent=(-0.01 * width, 1.01 * width, -0.01 * height, 1.01 * height))
            axis.grid(False)
            axis.set_title(cell["name"], fontsize=8)
            axis.tick_params(labelsize=6)
            axis.set_xlabel("x (um)", fontsize=7)
        axes[0][0].set_ylabel("y (um)", fontsize=7)
        figure.subplots_adjust(left=0.07, right=0.99, top=0.93, bottom=0.12, wspace=0.35)
        sizes = ", ".join(f"{cell['name']} {self.layout_sizes[cell['name']][0]:.1f} x "
                          f"{self.layout_sizes[cell['name']][1]:.1f} um" for cell, _ in drawn)
        plot = Plot("layouts", "drawn blocks, " + ", ".join(cell["layout"] for cell, _ in drawn),
                    f"The drawn blocks, each to its own scale ({sizes}).", basis="layout", width="100%")
        self.add(plot, figure, folder)

    def drawn_cells(self):
        """(cell, configuration) of every drawn cell of the analog configurations, in their order."""
        drawn = [(cell, config) for config in self.configs if config.kind == "analog"
                 for cell in config.cells.values() if cell.get("layout")]
        if not drawn:
            raise DatasheetError("no configuration of kind analog lists a drawn cell")
        return drawn


PLOT_NAMES = ("gain_code", "gain_bands", "p1db", "s11", "wake", "layouts")


# Blocks

def rst_text(text):
    """Plain text with the characters that reStructuredText would read as markup escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?=\W|$)", r"\\_", text)


def table_rst(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return lines


def table_md(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def generated_note(sheet, markdown=False):
    text = f"Generated by tools/datasheet.py from {sheet.run.sentence()}."
    return f"_{text}_" if markdown else f"*{text}*"


def block_pins(sheet):
    corners = sheet.corners.values()
    vdd = sorted(float(corner["vdd"]) for corner in corners)
    board = sheet.board
    cmos = f"CMOS, VSS or VDD through {board['driver_ohm']:g} ohm"
    levels = {
        "VDD": f"{vdd[0]:g} to {vdd[-1]:g} V",
        "VSS": "0 V",
        "EN": cmos,
        "RF": f"from {board['rf_ohm']:g} ohm through a {board['coil_nh']:g} nH off-core coil",
        "BBIP": f"into {board['load_kohm']:g} kohm and {board['load_pf']:g} pF",
    }
    for pin in ("T0", "T1", "T2", "T3"):
        levels[pin] = f"CMOS, static, through {board['trim_ohm']:g} ohm"
    for pin in ("LO0", "LO90", "LO180", "LO270"):
        levels[pin] = f"{board['lo_dbm']:.0f} dBm sine from {board['lo_ohm']:g} ohm, AC coupled"
    for pin in ("BBIN", "BBQP", "BBQN"):
        levels[pin] = levels["BBIP"]
    rows = [[f"``{pin}``", PINS[pin][0], levels[pin], PINS[pin][1]] for pin in sheet.pins]
    return [generated_note(sheet), ""] + table_rst(["Pin", "Direction", "Level", "Description"], rows,
                                                   [10, 10, 35, 45])


def block_conditions(sheet):
    board = sheet.board
    rows = []
    for corner in sheet.corners.values():
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        rows.append([f"``{corner['name']}``", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     passives])
    lines = [generated_note(sheet), ""]
    lines += table_rst(["Corner", "MOS models", "VDD (V)", "Temperature (C)", "Passives"], rows, [18, 14, 12, 16, 30])
    lines += ["", "Unless a row states otherwise, every figure is taken on the evaluation board with these "
              "stimuli:", ""]
    stimulus = [
        ["RF", f"{bench_run.RF_DBM:g} dBm available from {board['rf_ohm']:g} ohm at LO + "
               f"{bench_run.TONE_HZ / 1e6:g} MHz, through a {board['coil_nh']:g} nH coil of Q "
               f"{board['coil_q']:.0f} at {bench_run.TRIM_LO_HZ / 1e9:g} GHz"],
        ["LO", f"{board['lo_dbm']:.0f} dBm available from {board['lo_ohm']:g} ohm on each phase, at a band centre ("
               + ", ".join(f"{lo_hz / 1e9:g}" for lo_hz in bench_run.BANDS_HZ) + " GHz)"],
        ["EN and T3..T0", f"VDD or VSS through {board['driver_ohm']:g} ohm"],
        ["Trim code", f"trimmed at {benches.TRIM_TEMP:g} C and {benches.TRIM_VDD:g} V on the corner's MOS models, "
                      f"unless the row names a code"],
        ["BB pins", f"{board['load_kohm']:g} kohm and {board['load_pf']:g} pF each to VSS"],
        ["Gain", "differential baseband amplitude over half the RF source's open-circuit amplitude"],
    ]
    return lines + table_rst(["Input", "Condition"], stimulus, [18, 82])


def characteristics_rows(sheet):
    typical = next(iter(sheet.corners))
    table = []
    for row in sheet.rows:
        low, typ, high = min_typ_max(row, typical)
        if not row.run:
            typ = "not run"
        table.append([f"``{row.spec.name}``", rst_text(row.spec.entry.get("about", row.spec.name)), low, typ, high,
                      limit_text(row.spec, with_unit=False), row.spec.unit, row.source or "",
                      run_text(row, sheet.config(row), sheet.main.name)])
    return table


def block_characteristics(sheet):
    lines = [generated_note(sheet), ""]
    return lines + table_rst(["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Run"],
                             characteristics_rows(sheet), [14, 30, 7, 7, 7, 12, 5, 9, 16])


def block_results(sheet):
    """The README's table, one column a corner."""
    corners = list(sheet.corners)
    rows = []
    for row in sheet.rows:
        cells = [row.cells.get(corner, "") for corner in corners]
        if not row.run:
            cells[0] = "not run"
        rows.append([row.spec.name, limit_text(row.spec), *cells, row.source, run_bench(row, sheet.main.name)])
    described = join_words([corner_sentence(corner) for corner in sheet.corners.values()])
    lines = [generated_note(sheet, markdown=True), "",
             f"The corners are {described}. " + trim_sentence(sheet), ""]
    return lines + table_md(["Row", "Limit", *corners, "Source", "Bench"], rows)


def join_words(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def run_bench(row, main):
    bench = row.spec.bench
    return bench if row.spec.config == main else f"{bench} (`signoff/{row.spec.config}.toml`)"


def corner_sentence(corner):
    passives = corner.get("res")
    text = f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    return text + (f", {passives} passives)" if passives else ")")


def trim_sentence(sheet):
    parts = [f"{sheet.trims[where][0]} on the {sheet.process(where)} models" for where in sheet.ordered(sheet.trims)]
    at = at_text(sheet.row("trim.gain_trim_db").spec.entry.get("at", {}))
    return f"The production trim at {at} lands on code {join_words(parts)}."


def periods_text(span):
    count = span * bench_run.TONE_HZ
    return "one baseband period" if abs(count - 1) < 1e-9 else f"{count:g} baseband periods"


def block_trim(sheet):
    spec = sheet.row("trim.gain_trim_db").spec
    conditions = [
        ["LO", f"{bench_run.TRIM_LO_HZ / 1e9:g} GHz"],
        ["RF", f"{bench_run.RF_DBM:g} dBm at LO + {bench_run.TONE_HZ / 1e6:g} MHz"],
        ["Temperature, supply", f"{benches.TRIM_TEMP:g} C, {benches.TRIM_VDD:g} V"],
        ["Tone measurement", f"fit over {periods_text(bench_run.TRIM_PROBE_S - bench_run.TRIM_PROBE_START_S)} from "
                             f"{bench_run.TRIM_PROBE_START_S * 1e9:g} ns with the LO feedthrough fitted out, mean of I and Q"],
        ["First code", f"{bench_run.UNTRIMMED_CODE}"],
        ["Target", f"{bench_run.TARGET_DB:g} dB"],
        ["Window after trim (gain_trim)", f"{limit_text(spec)}, every band, I and Q"],
    ]
    rows = []
    for where in sheet.ordered(sheet.trims):
        code, probes, bands = sheet.trims[where]
        rows.append([f"{sheet.process(where)}", ", ".join(str(probe) for probe, _ in probes), f"{code}",
                     *[f"{bands[lo_hz][0]:.2f}, {bands[lo_hz][1]:.2f}" for lo_hz in bench_run.BANDS_HZ]])
    lines = [generated_note(sheet), ""] + table_rst(["Setting", "Value"], conditions, [35, 65]) + [""]
    header = ["Process", "Codes probed", "Code"] + [f"{lo_hz / 1e9:g} GHz, I and Q (dB)" for lo_hz in bench_run.BANDS_HZ]
    return lines + table_rst(header, rows, [14, 16, 8, 20, 20, 20])


def block_timing(sheet):
    signature = inspect.signature(measure.wake_time).parameters
    window_db = signature["gain_window_db"].default
    window_mv = signature["offset_window"].default * 1e3
    start_row, lo_row = sheet.row("startup.start_ns"), sheet.row("lostart.start_ns")
    wake_row, rearm_row = sheet.row("wake.wake_ns"), sheet.row("startup.rearm_ratio")
    rows = []
    for corner in sheet.corners:
        width = sheet.widths.get(corner)
        rows.append([f"``{corner}``", start_row.cells.get(corner, "not run"), lo_row.cells.get(corner, "not run"),
                     f"{width * 1e9:.1f}" if width is not None else "not run",
                     rearm_row.cells.get(corner, "not run"), wake_row.cells.get(corner, "not run")])
    lines = [generated_note(sheet), ""]
    lines += table_rst(["Corner", "Bias settled (ns)", "LO buffers (ns)", "WAKE high (ns)", "WAKE re-armed / first",
                        "Wake-up (ns)"], rows, [16, 16, 16, 16, 18, 18])
    lines += ["", f"Bias settled is the time until VBIAS, VCM and VSF stay within "
              f"{post.START_TOLERANCE * 100:g} % of their settled values, the worst of an EN edge at full supply "
              f"and a second edge after a short EN-low gap, each timed from EN and judged while WAKE is high "
              f"(up to {post.START_GUARD_S * 1e9:g} ns before it starts to fall), and of EN rising during a "
              f"{post.START_RAMP_S * 1e6:g} us supply ramp, timed from the end of the ramp "
              f"(row ``{start_row.spec.name}``, {limit_text(start_row.spec)}). The release of WAKE then moves "
              f"them briefly outside that band, and the wake-up time is read at the baseband outputs "
              f"through that release. "
              f"The LO buffers are started when every switch gate swings within "
              f"{post.LO_TOLERANCE * 100:g} % of its final swing (row ``{lo_row.spec.name}``). Wake-up ends when "
              f"the baseband tone stays within {window_db:g} dB of its settled amplitude and the differential "
              f"offset within {window_mv:g} mV of its settled value (row ``{wake_row.spec.name}``, "
              f"{limit_text(wake_row.spec)})."]
    return lines


def block_layout(sheet):
    rows = []
    for cell, config in sheet.drawn_cells():
        report = read_report(sheet.root / "build/signoff" / config.name / "report.json")
        checks = report.get("checks", {})
        area = report.get("figures", {}).get(f"{cell['name']}.area_um2")
        if area is None:
            raise DatasheetError(f"{config.name} report: no figure {cell['name']}.area_um2")
        width, height = sheet.layout_sizes[cell["name"]]
        rows.append([f"``{cell['name']}``", "Size", f"{width:.1f} x {height:.1f} um ({area:,.0f} um2)", ""])
        for name, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
            check = checks.get(name)
            if check is None:
                raise DatasheetError(f"{config.name} report: no {name} section")
            texts = [item.get("text", "") for item in check.get("items", [])] + check.get("notes", [])
            rows.append(["", label, check.get("status", ""), rst_text(" ".join(sentence(text) for text in texts))])
        rows += [[""] + row for row in fault_rows(report)]
    lines = [generated_note(sheet), ""]
    return lines + table_rst(["Block", "Check", "Result", "Detail"], rows, [14, 18, 22, 46])


def sentence(text):
    text = text.strip()
    return text[:1].upper() + text[1:] + ("" if text.endswith(".") else ".")


def fault_rows(report):
    """One row a planted fault, with the first clause of signoff's text."""
    rows = []
    for item in report.get("checks", {}).get("faults", {}).get("items", []):
        rows.append([f"Planted fault ``{item['name']}``", item.get("status", ""),
                     rst_text(sentence(item.get("text", "").split("; ")[0]))])
    return rows


def block_model(sheet):
    rows = [row for row in sheet.rows if row.source == "model" or row.spec.bench in ("model", "twotone")]
    sources = sorted(str(path.relative_to(sheet.root)) for path in sheet.root.glob("model/*.va"))
    lines = [generated_note(sheet), ""]
    if not sources:
        lines.append("The run holds no Verilog-A model, so the model's rows below are not run.")
    else:
        lines.append("The model's source in the run is " + ", ".join(f"``{path}``" for path in sources) + ".")
    lines.append("")
    table = []
    for row in rows:
        low, typ, high = min_typ_max(row, next(iter(sheet.corners)))
        table.append([f"``{row.spec.name}``", rst_text(row.spec.entry.get("about", "")),
                      low, typ if row.run else "not run", high, limit_text(row.spec, with_unit=False),
                      row.spec.unit, run_text(row, sheet.config(row), sheet.main.name)])
    return lines + table_rst(["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Run"], table,
                             [16, 34, 8, 8, 8, 12, 6, 16])


def block_run(sheet):
    run = sheet.run
    lines = [generated_note(sheet), ""]
    rows = [["Commit", run.commit], ["Clone", "clean" if run.clean else "with uncommitted changes"],
            ["Command", f"``{run.command}``"], ["Date of the reports", run.date]]
    rows += [[f"``signoff/{name}.toml``", verdict] for name, verdict in run.verdicts.items()]
    for config in sheet.configs:
        if config.kind != "analog":
            rows += [[name, f"{status}: {text}"] for name, status, text in
                     fault_rows(read_report(sheet.root / "build/signoff" / config.name / "report.json"))]
    lines += table_rst(["Item", "Value"], rows, [30, 70]) + [""]
    pending = sheet.root / "signoff/pending"
    items = []
    for line in pending.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key:
            items.append([f"``{key}``", rst_text(reason.strip())])
    lines += ["Open items of the run (``signoff/pending``):", ""]
    return lines + table_rst(["Item", "Reason"], items, [25, 75])


def block_plot(sheet, name):
    plot = sheet.plots[name]
    return [f".. figure:: {name}.png", f"   :width: {plot.width}", "",
            f"   {plot.caption} Plotted by tools/datasheet.py from the {plot.basis} of {sheet.run.sentence()}."]


BLOCKS = {
    ".rst": {
        "pins": block_pins,
        "conditions": block_conditions,
        "timing": block_timing,
        "wake-plot": lambda sheet: block_plot(sheet, "wake"),
        "trim": block_trim,
        "trim-plot": lambda sheet: block_plot(sheet, "gain_code"),
        "characteristics": block_characteristics,
        "bands-plot": lambda sheet: block_plot(sheet, "gain_bands"),
        "p1db-plot": lambda sheet: block_plot(sheet, "p1db"),
        "s11-plot": lambda sheet: block_plot(sheet, "s11"),
        "layout": block_layout,
        "layout-plot": lambda sheet: block_plot(sheet, "layouts"),
        "model": block_model,
        "run": block_run,
    },
    ".md": {
        "results": block_results,
    },
}


def replace_blocks(text, suffix, makers):
    """Text with every marked block rewritten; each maker's block must appear exactly once."""
    begin, end = BEGIN[suffix], END[suffix]
    lines = text.split("\n")
    for name, maker in makers.items():
        opening = begin.format(name=name)
        starts = [index for index, line in enumerate(lines) if line.rstrip() == opening]
        if len(starts) != 1:
            raise DatasheetError(f"the marker {opening!r} appears {len(starts)} times, not once")
        first = starts[0]
        closing = next((index for index in range(first + 1, len(lines)) if lines[index].rstrip() == end), None)
        if closing is None:
            raise DatasheetError(f"the block {name} has no {end!r}")
        if any(line.startswith(begin.split("{")[0]) for line in lines[first + 1:closing]):
            raise DatasheetError(f"the block {name} holds another block's marker")
        lines[first:closing + 1] = [opening, "", *maker(), "", end]

    # Refuse a marked block that no maker writes
    pattern = re.compile(re.escape(begin.format(name="@")).replace("@", r"([\w-]+)"))
    unknown = {match.group(1) for line in lines for match in [pattern.fullmatch(line.rstrip())] if match} - set(makers)
    if unknown:
        raise DatasheetError(f"no maker for the block(s) {sorted(unknown)}")
    return "\n".join(lines)


def write_document(path, sheet):
    makers = {name: (lambda maker=maker: maker(sheet)) for name, maker in BLOCKS[path.suffix].items()}
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: can't be read ({error})") from None
    path.write_text(replace_blocks(text, path.suffix, makers))
    progress(f"wrote the blocks of {path.relative_to(sheet.docs)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py",
                                     description="Write the datasheet's and README's results from a signoff run.")
    parser.add_argument("run", nargs="?", default=str(ROOT), help="root of the clone that the run was made in")
    parser.add_argument("--command", default=".ci/run", help="command that made the run")
    parser.add_argument("--docs", default=str(ROOT), help="checkout whose README and doc/ are written")
    options = parser.parse_args(arguments)
    started = time.monotonic()
    try:
        root, docs = Path(options.run).resolve(), Path(options.docs).resolve()
        progress(f"run at {root}")
        sheet = Sheet(root, options.command, docs)
        sheet.replay()
        sheet.plot_all(docs / "doc")
        write_document(docs / "doc/datasheet.rst", sheet)
        write_document(docs / "README.md", sheet)
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    progress(f"done in {time.monotonic() - started:.0f} s, {time.process_time():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
