"""Decks of the whole GLOBAND circuit for the loop, wake and pdown benches."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

import ngspice_run
from cell_netlist import CellNetlist

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CLOCK_HZ = 8e6
PERIOD = 1 / CLOCK_HZ
EN_AT = 1.5 * PERIOD          # a falling edge; rising edge k after EN is at (k + 1) T
EDGE_S = 100e-12
RAMP_S = 50e-9                # supply ramp at the start of every transient
FULL_SCALE_V = 0.25           # per side
REF_PEAK_V = 0.2              # per side
VCM_LOAD_F = 20e-12           # the port table's largest load on VCM
VCM_LOAD_A = 2e-6
IBIAS_A = 10e-6
DOUT_LOAD_F = 100e-15


@dataclass
class Codes:
    trim1: int = 256
    trim2: int = 256
    qtrim1: int = 8
    qtrim2: int = 8


def edge_time(k):
    """Time of the k-th rising clock edge after EN rises."""
    return EN_AT + (k - 0.5) * PERIOD


def clock_of(t):
    """The rising edge after EN that an event at t follows, allowing up to 3/4 of a period of delay."""
    return int(round((t - EN_AT) / PERIOD + 0.5 - 0.25))


def pin_names():
    trims = [f"TRIM1_{b}" for b in range(9)] + [f"TRIM2_{b}" for b in range(9)]
    qtrims = [f"QTRIM1_{b}" for b in range(4)] + [f"QTRIM2_{b}" for b in range(4)]
    return trims, qtrims


def code_sources(codes, vdd):
    lines = ["* trim codes"]
    for name, code, bits in (("TRIM1", codes.trim1, 9), ("TRIM2", codes.trim2, 9),
                             ("QTRIM1", codes.qtrim1, 4), ("QTRIM2", codes.qtrim2, 4)):
        for bit in range(bits):
            level = vdd if (code >> bit) & 1 else 0
            lines.append(f"v{name.lower()}_{bit} {name}_{bit} 0 {level}")
    return lines


def midpoint_levels(header, cells, block, vdd, folder):
    """DC level of every trim midpoint of a resonator, on and off, at the corner and supply.

    An off unit's midpoints are held by subthreshold PMOS of gigaohms against their switch's
    junction, so from any other start they crawl for milliseconds and drag the switch junction
    capacitance, hence the centre frequency, through the whole record. Started at VDD they also
    forward-bias the PMOS source junctions at the signal's peaks.
    """
    netlist = CellNetlist(cells, block)
    lines, names = netlist.midpoint_deck(vdd)
    deck = [f"* {block} trim midpoints at DC", header, *lines,
            ".control", "set num_threads=1", "op", "print all", ".endc", ".end", ""]
    run = ngspice_run.run("\n".join(deck), folder, f"{block}_midpoints")
    values = ngspice_run.node_voltages(run.log)
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise ngspice_run.SimulationError(f"{block}: no DC level for {missing[0]} and {len(missing) - 1} more")
    return {key: values[name] for key, name in names.items()}


def midpoint_conditions(cells, block, code, levels, path):
    """.ic lines that start a resonator's trim midpoints at their DC levels."""
    return CellNetlist(cells, block).midpoint_conditions(code, levels, path)


def trim_initial_conditions(header, cells, codes, vdd, prefix, folder):
    """Settled trim midpoints of both resonators in the whole circuit."""
    lines = ["* trim unit midpoints, settled"]
    for block, code in (("res1", codes.trim1), ("res2", codes.trim2)):
        levels = midpoint_levels(header, cells, block, vdd, folder)
        lines += midpoint_conditions(cells, block, code, levels, f"{prefix}x{block}.")
    return lines


def stimulus(vdd, tone_hz, dbfs, ibias_on=True, en=True):
    """Supply, clock, enable, IF, reference, bias current and the radio's loads."""
    amplitude = FULL_SCALE_V * 10 ** (dbfs / 20) if dbfs is not None else 0.0
    fall0 = PERIOD / 2 + EDGE_S / 2
    lines = [
        "* supply, ramped from zero because the powered-down circuit has no operating point",
        f"vdd VDD 0 pwl(0 0 {RAMP_S} {vdd})",
        "vss VSS 0 0",
        "* clock and enable from the radio, 50 ohm, 100 ps edges",
        f"vclk clk_src 0 pulse(0 {vdd} 0 {EDGE_S} {EDGE_S} {PERIOD / 2 - EDGE_S} {PERIOD})",
        "rclk clk_src CLK 50",
    ]
    if en:
        lines.append(f"ven en_src 0 pulse(0 {vdd} {EN_AT} {EDGE_S} {EDGE_S} 1 2)")
    else:
        lines.append("ven en_src 0 0")
    lines += [
        "ren en_src EN 50",
        "* IF and reference follow the VCM pin, as the radio's drivers do",
        f"bin_p inp_src 0 v = v(VCM) + {amplitude} * sin(2 * pi * {tone_hz} * time)",
        f"bin_n inn_src 0 v = v(VCM) - {amplitude} * sin(2 * pi * {tone_hz} * time)",
        "rin_p inp_src INP 50",
        "rin_n inn_src INN 50",
        f"bref_p refp_src 0 v = v(VCM) + {REF_PEAK_V} * sin(2 * pi * {CLOCK_HZ} * (time - {fall0}))",
        f"bref_n refn_src 0 v = v(VCM) - {REF_PEAK_V} * sin(2 * pi * {CLOCK_HZ} * (time - {fall0}))",
        "rref_p refp_src REFP 50",
        "rref_n refn_src REFN 50",
        "* bias current sourced by the radio into IBIAS",
        f"ibias 0 IBIAS {IBIAS_A if ibias_on else 0}",
        "* loads, the radio's largest on VCM",
        f"cvcm VCM 0 {VCM_LOAD_F}",
        f"ivcm VCM 0 {VCM_LOAD_A}",
        f"cdout DOUT 0 {DOUT_LOAD_F}",
        f"cready READY 0 {DOUT_LOAD_F}",
    ]
    return lines


def instance(sequencer):
    """The macro itself: with the cell netlist, or the analog core with the sequencer co-simulated."""
    trims, qtrims = pin_names()
    tail = " ".join(trims + qtrims)
    if sequencer == "cells":
        return [f"xdut VDD VSS INP INN REFP REFN VCM CLK IBIAS EN DOUT READY {tail} globand"]
    return [
        "xseq CLK EN pd_n rst_n READY cken VDD VSS seq_cosim",
        f"xcore VDD VSS INP INN REFP REFN VCM CLK IBIAS DOUT pd_n rst_n cken {tail} globand_core",
    ]


def includes(header, cells, sequencer, folder=None):
    lines = [header, cells, f".include {ROOT / 'design/globand.spice'}", f".include {KIT_CELLS}"]
    if sequencer == "cells":
        lines.append(f".include {ROOT / 'build/seq/seq_cells.spice'}")
    else:
        # ngspice lowercases the image path, so it is linked into the run folder under a lowercase name
        image = Path(folder) / "seq_cosim.vvp"
        image.unlink(missing_ok=True)
        image.symlink_to(ROOT / "build/seq/seq_cosim.vvp")
        text = (ROOT / "bench/seq_cosim.inc").read_text()
        lines.append(text.replace("$ROOT/build/seq/seq_cosim.vvp", "./seq_cosim.vvp"))
    return lines


def deck(title, body, control):
    return "\n".join([title, *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def read_wrdata(path, names):
    """wrdata writes a time column before each vector; keep the first time column."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def sample_at(times, values, instants):
    return np.interp(instants, times, values)


def average(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start} and {stop}")
    return np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0])


def clocks_to_seconds(clocks):
    return edge_time(clocks + 1) + PERIOD / 4

