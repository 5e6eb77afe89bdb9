"""Whole-circuit ngspice runs for the command benches"""
import os
import re
import subprocess
from pathlib import Path

from seaquad.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

STIMULUS = ROOT / "benches/stimulus.inc"


def read_params(path, names):
    """Numeric values of the named .param entries of a deck or include file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} can't be read ({error})") from None
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            if name in names:
                if name in found:
                    raise MeasureError(f"{path}: {name} is set twice")
                try:
                    found[name] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: {name}={value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no .param {', '.join(missing)}")
    return found


# tester stimulus
_STIMULUS = read_params(STIMULUS, ("flo_test", "ftone", "prf", "code_untrimmed"))
TRIM_LO_HZ = _STIMULUS["flo_test"]
TONE_HZ = _STIMULUS["ftone"]
RF_DBM = _STIMULUS["prf"]
UNTRIMMED_CODE = int(_STIMULUS["code_untrimmed"])
# 0.1 dB over the 5 dB window centre, since 4.488 GHz converts 0.35 to 0.5 dB under 3.96 GHz
TARGET_DB = 5.1
BANDS_HZ = (3.432e9, 3.96e9, 4.488e9)

# settled window of a run from the operating point
# two baseband periods after 10 ns, once the LO buffers and the mixer outputs have settled
SETTLE_S = 10e-9
RUN_S = 30e-9

# one baseband period with the LO feedthrough fitted out, for the model bench's conversions
PROBE_S = 20e-9

# trim probes, one baseband period from 5 ns with the LO feedthrough fitted out
# The replica of a whole branch settles VBIAS within a few nanoseconds of the LO's start.
TRIM_PROBE_START_S = 5e-9
TRIM_PROBE_S = 15e-9


class Corner:
    """The corner that signoff hands a command bench, from its environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except (KeyError, ValueError, OSError) as error:
            raise MeasureError(f"not run by signoff: {error}") from error
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.count = 0

    def header_at(self, vdd=None, temp=None):
        """The corner's header, moved to another supply or temperature."""
        text = self.header
        if temp is not None:
            text, found = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
            if found != 1:
                raise MeasureError("header has no single .temp line")
        if vdd is not None:
            text, found = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
            if found != 1:
                raise MeasureError("header has no single .param vdd line")
        return text


def write_spiceinit(folder, osdi=()):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_vecnames"]
    lines += [f"osdi {PDK}/osdi/{name}.osdi" for name in OSDI]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_folder(corner, name, osdi=()):
    corner.count += 1
    folder = corner.folder / f"{corner.count:02d}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    return folder


def simulate(corner, name, params, sources, control, vdd=None, temp=None, macro=None, osdi=()):
    """Write one deck of the whole macro on its board, run it, and return its folder.

    macro replaces circuits/seaquad.spice by another file that defines the subcircuit seaquad.
    """
    folder = run_folder(corner, name, osdi)
    param_lines = "\n".join(f".param {key}={value:.9g}" for key, value in params.items())
    body = [f".include {corner.netlist}", f".include {macro or ROOT / 'circuits/seaquad.spice'}", param_lines,
            f".include {ROOT}/benches/board.inc", sources]
    (folder / "run.sp").write_text(deck_text(f"{name} at {corner.name}", corner.header_at(vdd, temp), body, control))
    return ngspice(folder, name)


def run_deck(corner, name, deck, netlist=None):
    """Run a plain deck of benches/ as signoff would, on the corner's netlist or another one."""
    folder = run_folder(corner, name)
    try:
        lines = Path(deck).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{deck} can't be read ({error})") from None
    if not lines:
        raise MeasureError(f"{deck} is empty")

    # keep the deck's own lines, with its includes taken from the project's root
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2 and not words[1].startswith("/"):
            line = f".include {ROOT / words[1].strip(chr(34) + chr(39))}"
        body.append(line)
    text = "\n".join([f"* {lines[0]} at {corner.name}", corner.header_at(), ".option method=gear",
                      f".include {netlist or corner.netlist}", *body, ""])
    (folder / "run.sp").write_text(text)
    return ngspice(folder, name)


def deck_text(title, header, body, control):
    """A deck of the corner's header, the body lines and a control block."""
    return "\n".join([f"* {title}", header, ".option method=gear", *body, ".control", control, ".endc", ".end", ""])


def ngspice(folder, name):
    """Run folder/run.sp and fail on any error in its log."""
    print(f"{name}: running ngspice in {folder.name}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|singular matrix", text):
        raise MeasureError(f"{name}: ngspice failed in {folder}")
    return folder
