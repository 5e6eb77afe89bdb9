#!/usr/bin/env python3
"""gm/ID tables for the sg13_lv devices."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "tt": ("mos_tt", 27),
    "slow_cold": ("mos_ss", -40),
    "slow_hot": ("mos_ss", 85),
    "fast_hot": ("mos_ff", 85),
}
LENGTHS_UM = [0.13, 0.2, 0.5]
WIDTH_UM = 5.0
VDS = 0.6
GM_ID_POINTS = [6, 8, 10, 12, 14, 16, 18, 20]

DECK = """gm/ID sweep {device} L={length}u {corner}
.lib {models}/models/cornerMOSlv.lib {lib}
.temp {temp}
Vd d 0 {vds}
Vg g 0 0
XM d g 0 0 sg13_lv_{device} w={width}u l={length}u
.control
save @n.xm.nsg13_lv_{device}[ids] @n.xm.nsg13_lv_{device}[gm] @n.xm.nsg13_lv_{device}[gds]
+ @n.xm.nsg13_lv_{device}[cgg] @n.xm.nsg13_lv_{device}[cgsol] @n.xm.nsg13_lv_{device}[cgdol]
dc Vg 0 {vstop} {vstep}
wrdata {out} @n.xm.nsg13_lv_{device}[ids] @n.xm.nsg13_lv_{device}[gm] @n.xm.nsg13_lv_{device}[gds]
+ @n.xm.nsg13_lv_{device}[cgg] @n.xm.nsg13_lv_{device}[cgsol] @n.xm.nsg13_lv_{device}[cgdol]
.endc
.end
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {MODELS}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))


def sweep(device, length, corner, folder):
    lib, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    out = folder / f"{device}_L{length}_{corner}.dat"
    deck = folder / f"{device}_L{length}_{corner}.sp"
    deck.write_text(DECK.format(device=device, length=length, corner=corner, models=MODELS, lib=lib,
                                temp=temp, vds=sign * VDS, width=WIDTH_UM, vstop=sign * 1.2,
                                vstep=sign * 0.005, out=out.name))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not out.exists():
        sys.exit(f"gmid: ngspice failed on {deck.name}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(out)
    vgs = np.abs(data[:, 0])
    ids, gm, gds = np.abs(data[:, 1]), np.abs(data[:, 3]), np.abs(data[:, 5])
    cgg = np.abs(data[:, 7]) + np.abs(data[:, 9]) + np.abs(data[:, 11])
    keep = ids > 1e-10
    vgs, ids, gm, gds, cgg = vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep]
    table = np.column_stack([vgs, gm / ids, ids / WIDTH_UM, gm / (2 * np.pi * cgg), gds / ids])
    np.savetxt(folder / f"{device}_L{length}_{corner}.csv", table, delimiter=",", fmt="%.6g",
               header="vgs_v,gm_id_per_v,id_w_a_per_um,ft_hz,gds_id_per_v", comments="")
    return table


def at_gm_id(table, target):
    """Read each column at one gm/ID, on the strong-inversion side of the peak."""
    peak = int(np.argmax(table[:, 1]))
    branch = table[peak:]
    order = np.argsort(branch[:, 1])
    return [float(np.interp(target, branch[order, 1], branch[order, column])) for column in range(5)]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gmid")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = ["device  L_um  corner     gm/ID  VGS_V  ID/W_uA/um  fT_GHz  gds/ID_1/V"]
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            for corner in CORNERS:
                print(f"gmid: sweeping {device} L={length}u at {corner}", flush=True)
                table = sweep(device, length, corner, folder)
                for target in GM_ID_POINTS:
                    if target > table[:, 1].max():
                        continue
                    vgs, gm_id, id_w, ft, gds_id = at_gm_id(table, target)
                    lines.append(f"{device:6s}  {length:4.2f}  {corner:9s}  {target:5.1f}  {vgs:5.3f}  "
                                 f"{id_w * 1e6:10.3f}  {ft / 1e9:6.1f}  {gds_id:10.3f}")
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print(f"gmid: wrote {folder}/summary.txt")


if __name__ == "__main__":
    main()
