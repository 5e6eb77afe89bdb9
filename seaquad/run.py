"""Whole-circuit ngspice runs for the command benches"""
import os
import re
import subprocess
from pathlib import Path

from seaquad.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# tester stimulus
TRIM_LO_HZ = 3.96e9
TONE_HZ = 100e6
RF_DBM = -30.0
# 0.1 dB over the 5 dB window centre, since 4.488 GHz converts about 0.3 dB under 3.96 GHz
TARGET_DB = 5.1
UNTRIMMED_CODE = 8
BANDS_HZ = (3.432e9, 3.96e9, 4.488e9)

# settled window of a run from the operating point
# two baseband periods after 10 ns, once the LO buffers and the mixer outputs have settled
SETTLE_S = 10e-9
RUN_S = 30e-9

# trim probes, one baseband period with the LO feedthrough fitted out
PROBE_S = 20e-9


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


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_vecnames"]
    lines += [f"osdi {PDK}/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(corner, name, params, sources, control, vdd=None, temp=None):
    """Write one deck of the whole macro on its board, run it, and return its folder."""
    corner.count += 1
    folder = corner.folder / f"{corner.count:02d}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    param_lines = "\n".join(f".param {key}={value:.9g}" for key, value in params.items())
    deck = "\n".join([
        f"* {name} at {corner.name}",
        corner.header_at(vdd, temp),
        ".option method=gear",
        f".include {corner.netlist}",
        f".include {ROOT}/circuits/seaquad.spice",
        param_lines,
        f".include {ROOT}/benches/board.inc",
        sources,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])
    (folder / "run.sp").write_text(deck)
    print(f"{name}: running ngspice in {folder.name}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|singular matrix", text):
        raise MeasureError(f"{name}: ngspice failed in {folder}")
    return folder
