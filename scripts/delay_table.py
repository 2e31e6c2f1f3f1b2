#!/usr/bin/env python3
"""Delay and switch tables for sizing the comparator, retiming and DAC switches, from ngspice."""

import argparse
import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 85),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85),
}

BUFFERS = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4"]
BUFFER_LOADS_FF = [10, 30, 60, 100, 200]
FLOP_LOADS_FF = [5, 20, 50, 100]
SWITCH_WIDTHS_UM = [1, 2, 3, 4, 5, 6, 8]
PAIR_WIDTHS_UM = [2, 4, 6, 8, 12]
OVERDRIVES_MV = [1, 10]


def header(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    models = KIT / "libs.tech/ngspice/models"
    return (f".lib {models}/cornerMOSlv.lib {mos}\n.lib {models}/cornerRES.lib {res}\n"
            f".lib {models}/cornerCAP.lib {cap}\n.include {CELLS}\n.temp {temp}\n"
            f".param vdd={vdd}\n.option num_threads=1 reltol=1e-4 method=gear\n"), vdd


def run(work, name, text):
    """Run one deck and return its 'name = number' lines as a dict."""
    deck = work / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)})
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "Error" in done.stdout:
        raise SystemExit(f"ngspice failed on {deck}, see {name}.log")
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    return values


def write(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)}")


def buffer_delay(work, out, corner):
    text, vdd = header(corner)
    lines = [f"* buffer delay at {corner}", text, "VDD vdd 0 {vdd}",
             "VIN source 0 PULSE(0 {vdd} 1n 100p 100p 5n 10n)", "RIN source in 50"]
    measures = []
    for cell in BUFFERS:
        for load in BUFFER_LOADS_FF:
            tag = f"{cell[7:]}_{load}"
            lines += [f"X{tag} out_{tag} in vdd 0 {cell}", f"C{tag} out_{tag} 0 {load}f"]
            measures += [f"meas tran r_{tag} trig v(in) val={vdd / 2} rise=1 targ v(out_{tag}) val={vdd / 2} rise=1",
                         f"meas tran f_{tag} trig v(in) val={vdd / 2} fall=1 targ v(out_{tag}) val={vdd / 2} fall=1"]
    lines += [".control", "set num_threads=1", "tran 5p 10n", *measures, ".endc", ".end"]
    values = run(work, f"buffer_{corner}", "\n".join(lines))
    rows = [[cell, load, round(values[f"r_{cell[7:]}_{load}"] * 1e12, 1), round(values[f"f_{cell[7:]}_{load}"] * 1e12, 1)]
            for cell in BUFFERS for load in BUFFER_LOADS_FF]
    write(out / f"buffer_delay_{corner}.csv", ["cell", "load_ff", "rise_ps", "fall_ps"], rows)


def flop_delay(work, out, corner):
    text, vdd = header(corner)
    lines = [f"* flip-flop delay at {corner}", text, "VDD vdd 0 {vdd}",
             "VCLK source 0 PULSE(0 {vdd} 2n 100p 100p 5n 10n)", "RCLK source clk 50",
             "VD d 0 PWL(0 0 6n 0 6.1n {vdd})"]
    measures = []
    for load in FLOP_LOADS_FF:
        lines += [f"XF{load} q_{load} qn_{load} clk d vdd vdd 0 sg13g2_dfrbp_1", f"C{load} q_{load} 0 {load}f"]
        measures += [f"meas tran r_{load} trig v(clk) val={vdd / 2} rise=2 targ v(q_{load}) val={vdd / 2} rise=1"]
    # The first edge clocks a 0 whatever the start state, so Q rises once, on the second.
    lines += [".control", "set num_threads=1", "tran 5p 15n", *measures, ".endc", ".end"]
    values = run(work, f"flop_{corner}", "\n".join(lines))
    rows = [["sg13g2_dfrbp_1", load, round(values[f"r_{load}"] * 1e12, 1)] for load in FLOP_LOADS_FF]
    write(out / f"flop_delay_{corner}.csv", ["cell", "load_ff", "clk_to_q_rise_ps"], rows)


def switch_ron(work, out, corner):
    text, vdd = header(corner)
    lines = [f"* DAC switch on-resistance at {corner}", text, "VDD vdd 0 {vdd}", "VNODE node 0 0.3"]
    for width in SWITCH_WIDTHS_UM:
        lines += [f"XS{width} d{width} vdd node 0 sg13_lv_nmos w={width}u l=0.13u", f"VD{width} d{width} 0 0.301"]
    lines += [".control", "set num_threads=1", "op",
              *(f"let ron_{width} = 0.001 / i(vd{width})" for width in SWITCH_WIDTHS_UM),
              *(f"print ron_{width}" for width in SWITCH_WIDTHS_UM), ".endc", ".end"]
    values = run(work, f"switch_{corner}", "\n".join(lines))
    rows = [[width, round(-values[f"ron_{width}"], 1)] for width in SWITCH_WIDTHS_UM]
    write(out / f"switch_ron_{corner}.csv", ["width_um", "ron_ohm"], rows)


CORE = """.subckt core VDD VSS INP INN CLKB OUTP OUTN win=6u
XMT tail CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u
XM1 sp INP tail VDD sg13_lv_pmos w={win} l=0.25u ng=2
XM2 sn INN tail VDD sg13_lv_pmos w={win} l=0.25u ng=2
XM3 OUTN OUTP sp VDD sg13_lv_pmos w=2u l=0.13u
XM4 OUTP OUTN sn VDD sg13_lv_pmos w=2u l=0.13u
XM5 OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u
XM6 OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u
XR1 sp CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR2 sn CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR3 OUTP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR4 OUTN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSETB set_b OUTP VDD VSS sg13g2_inv_1
XRESETB reset_b OUTN VDD VSS sg13g2_inv_1
XQ q set_b qb VDD VSS sg13g2_nand2_1
XQB qb reset_b q VDD VSS sg13g2_nand2_1
.ends core
"""


def cmp_regen(work, out, corner):
    """Resolve time of the StrongARM core of cmp from the clock edge, and the charge that one input draws."""
    text, vdd = header(corner)
    lines = [f"* comparator regeneration at {corner}", text, CORE, "VDD vdd 0 {vdd}",
             "VCLK source 0 PULSE(0 {vdd} 2n 100p 100p 10n 20n)", "RCLK source clk 50",
             "XINV clkb clk vdd 0 sg13g2_inv_2"]
    measures = []
    for width in PAIR_WIDTHS_UM:
        for overdrive in OVERDRIVES_MV:
            tag = f"{width}_{overdrive}"
            lines += [f"VP{tag} inp_{tag} 0 {0.3 + overdrive / 2000}", f"VN{tag} inn_{tag} 0 {0.3 - overdrive / 2000}",
                      f"X{tag} vdd 0 inp_{tag} inn_{tag} clkb outp_{tag} outn_{tag} core win={width}u"]
            measures += [f"meas tran t_{tag} trig v(clk) val={vdd / 2} rise=1 targ v(outp_{tag}) val={vdd / 2} rise=1"]
        # Input charge over one evaluation, for the kickback into the summing resistor
        measures += [f"meas tran q_{width} integ i(vp{width}_1) from=2n to=12n"]
    lines += [".control", "set num_threads=1", "tran 5p 14n", *measures, ".endc", ".end"]
    values = run(work, f"cmp_{corner}", "\n".join(lines))
    rows = [[width, overdrive, round(values[f"t_{width}_{overdrive}"] * 1e12, 1), round(abs(values[f"q_{width}"]) * 1e15, 2)]
            for width in PAIR_WIDTHS_UM for overdrive in OVERDRIVES_MV]
    write(out / f"cmp_regen_{corner}.csv", ["pair_width_um", "overdrive_mv", "resolve_ps", "input_charge_fc"], rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: tt and ss_cold")
    parser.add_argument("--out", type=Path, default=ROOT / "build/tables")
    args = parser.parse_args()
    work = args.out / "work"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")

    for corner in args.corner or ["tt", "ss_cold"]:
        buffer_delay(work, args.out, corner)
        flop_delay(work, args.out, corner)
        switch_ron(work, args.out, corner)
        cmp_regen(work, args.out, corner)


if __name__ == "__main__":
    main()
