#!/usr/bin/env python3
"""gm/ID tables of the kit's low-voltage devices, one CSV per device, corner and length."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 5.0
FIELDS = ("ids", "gm", "gds", "vdss", "vth", "cgg")

CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ss_hot": ("mos_ss", 85),
    "ff_hot": ("mos_ff", 85),
}


def spiceinit(folder):
    lines = (PDK / "libs.tech/ngspice/.spiceinit").read_text().splitlines()
    osdi = [line.replace("$PDK_ROOT/$PDK", str(PDK)) for line in lines if line.startswith("osdi")]
    (folder / ".spiceinit").write_text("\n".join(osdi) + "\n")


def deck(kind, length_um, vds, corner):
    lib, temp = CORNERS[corner]
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    sign = 1 if kind == "nmos" else -1
    probe = f"@n.xm1.n{model}"
    saves = " ".join(f"{probe}[{field}]" for field in FIELDS)
    return f"""gm/ID sweep {kind} L={length_um}u
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
XM1 d g 0 0 {model} w={WIDTH_UM}u l={length_um}u
vd d 0 {sign * vds}
vg g 0 0
.control
set num_threads=1
save {saves}
dc vg 0 {sign * 1.1} {sign * 0.005}
wrdata table.txt {saves}
.endc
.end
"""


def sweep(kind, length_um, vds, corner, folder):
    (folder / "sweep.sp").write_text(deck(kind, length_um, vds, corner))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not (folder / "table.txt").exists():
        sys.stderr.write(run.stdout + run.stderr)
        raise RuntimeError(f"ngspice failed for {kind} L={length_um}u")
    rows = []
    for line in (folder / "table.txt").read_text().split("\n"):
        values = line.split()
        if len(values) < 2 * len(FIELDS):
            continue
        vgs = abs(float(values[0]))
        data = dict(zip(FIELDS, (abs(float(values[2 * k + 1])) for k in range(len(FIELDS)))))
        if data["ids"] < 1e-12:
            continue
        rows.append((vgs, data))
    return rows


def write_table(kind, length_um, vds, corner, rows, out):
    name = out / f"{kind}_{corner}_l{length_um:g}.csv"
    with open(name, "w") as handle:
        handle.write("vgs_v,id_a,id_per_w_a_um,gm_s,gds_s,gm_id,gm_gds,ft_hz,vdsat_v,vth_v\n")
        for vgs, data in rows:
            ft = data["gm"] / (2 * 3.141592653589793 * data["cgg"]) if data["cgg"] > 0 else 0
            handle.write(f"{vgs:.3f},{data['ids']:.5e},{data['ids'] / WIDTH_UM:.5e},{data['gm']:.5e},"
                         f"{data['gds']:.5e},{data['gm'] / data['ids']:.4f},{data['gm'] / data['gds']:.2f},"
                         f"{ft:.4e},{data['vdss']:.4f},{data['vth']:.4f}\n")
    return name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vds", type=float, default=0.3, help="|Vds| of the sweep in V")
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        folder = Path(scratch)
        spiceinit(folder)
        for kind in ("nmos", "pmos"):
            for length_um in LENGTHS_UM:
                rows = sweep(kind, length_um, args.vds, args.corner, folder)
                print(write_table(kind, length_um, args.vds, args.corner, rows, out))


if __name__ == "__main__":
    main()
