"""wake bench: common mode and bias 2 us after enable, against the settled operating point."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ngspice_run  # noqa: E402
import resbench as rb  # noqa: E402
import trim_search  # noqa: E402
import whole_circuit as wc  # noqa: E402

CHECK_AFTER_S = 2e-6
SETTLED_RUN_S = 6e-6
RESET_HELD_S = 1e-6
AVERAGE_S = 1e-6

# common modes: the VCM pin and every differential pair of signal nodes
PAIRS = {
    "vcm": ("VCM", None),
    "res1_out": ("y1p", "y1n"),
    "res1_mid": ("m1p", "m1n"),
    "res1_in": ("x1p", "x1n"),
    "res2_out": ("y2p", "y2n"),
    "res2_mid": ("m2p", "m2n"),
    "res2_in": ("x2p", "x2n"),
    "sum": ("sump", "sumn"),
}
# bias currents: the devices that set each block's operating point, by cell and schematic path
BIAS_DEVICES = {
    "ib1": ("bias", "xn1"),
    "ib2": ("bias", "xn2"),
    "ib3": ("bias", "xn3"),
    "vcm_tail": ("bias", "xp2"),
    "eldac": ("eldac", "xmout"),
}
for block in ("res1", "res2"):
    BIAS_DEVICES.update({
        f"{block}_tail": (block, "xota.xmt"),
        f"{block}_out_p": (block, "xota.xm8"),
        f"{block}_out_n": (block, "xota.xm7"),
        f"{block}_cmfb": (block, "xota.xmct"),
    })


def probe(node, prefix):
    return f"v({node})" if node == "VCM" else f"v({prefix}{node})"


def current_parts(cells):
    """Each bias device's parts in the simulated netlist, as paths under the core, found by
    their terminals: a drawn device may be many fingers, whose currents add."""
    found, simulated, references = {}, {}, {}
    for name, (cell, path) in BIAS_DEVICES.items():
        if cell not in simulated:
            simulated[cell], references[cell] = rb.CellNetlist(cells, cell), rb.reference(cell)
        device = next((device for device in references[cell].devices if device.path == path), None)
        if device is None:
            raise ngspice_run.SimulationError(f"{cell} has no device {path}")
        parts = rb.parts_of(simulated[cell], device)
        found[name] = [f"x{cell}.{part.path}.n{part.model}" for part in parts]
    return found


def current_probe(part, prefix):
    return f"@n.{prefix}{part}[ids]"


def probes(prefix, parts):
    voltages = []
    for plus, minus in PAIRS.values():
        voltages.append(probe(plus, prefix))
        if minus:
            voltages.append(probe(minus, prefix))
    currents = [current_probe(part, prefix) for found in parts.values() for part in found]
    return voltages, currents


def bias_current(wave, parts, prefix):
    return sum(wave[current_probe(part, prefix)] for part in parts)


def common_modes(wave, prefix):
    values = {}
    for name, (plus, minus) in PAIRS.items():
        trace = wave[probe(plus, prefix)]
        if minus:
            trace = 0.5 * (trace + wave[probe(minus, prefix)])
        values[name] = trace
    return values


def wake_deck(header, cells, codes, vdd, folder, parts):
    voltages, currents = probes("xdut.xcore.", parts)
    body = wc.includes(header, cells, "cells") + [".options reltol=1e-4 method=gear", rb.KLU]
    body += wc.stimulus(vdd, 6.010e6, None) + wc.code_sources(codes, vdd) + wc.instance("cells")
    body += wc.trim_initial_conditions(header, cells, codes, vdd, "xdut.xcore.", folder)
    stop = wc.edge_time(25)
    names = voltages + currents + ["v(READY)"]
    control = [
        "save " + " ".join(names),
        f"tran 0.2n {stop:.4e} 0 1n uic",
        "wrdata wake_wave.txt " + " ".join(names),
    ]
    return wc.deck("* GLOBAND wake-up from power-down", body, control), names


def settled_deck(header, cells, codes, vdd, folder, parts):
    voltages, currents = probes("xcore.", parts)
    trims, qtrims = wc.pin_names()
    body = wc.includes(header, cells, "cells") + [".options reltol=1e-4 method=gear", rb.KLU]
    body += wc.stimulus(vdd, 6.010e6, None, en=False) + wc.code_sources(codes, vdd)
    # Enabled from the start and out of reset after 1 us, so the sinks' bias feeds start
    # shorted as they do after a wake-up. Released at once, they took longer than the run.
    body += [
        "* enabled from the start, reset released after 1 us",
        f"vpd_n pd_n 0 pwl(0 0 {wc.RAMP_S} {vdd})",
        f"vrst_n rst_n 0 pwl(0 0 {RESET_HELD_S} 0 {RESET_HELD_S + wc.RAMP_S} {vdd})",
        f"vcken cken 0 pwl(0 0 {wc.RAMP_S} {vdd})",
        f"xcore VDD VSS INP INN REFP REFN VCM CLK IBIAS DOUT pd_n rst_n cken {' '.join(trims + qtrims)} globand_core",
    ]
    body += wc.trim_initial_conditions(header, cells, codes, vdd, "xcore.", folder)
    names = voltages + currents
    control = [
        "save " + " ".join(names),
        f"tran 0.5n {SETTLED_RUN_S:.4e} 0 2n uic",
        "wrdata settled_wave.txt " + " ".join(names),
    ]
    return wc.deck("* GLOBAND enabled and settled", body, control), names


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, cells = ngspice_run.header_and_cells()

    # the codes that the radio would load at this corner, since mid codes leave the loop detuned
    codes, found = trim_search.searched_codes(folder / "trim")
    parts = current_parts(cells)
    text, names = settled_deck(header, cells, codes, vdd, folder, parts)
    settled_run = ngspice_run.run(text, folder, "settled")
    settled = wc.read_wrdata(folder / "settled_wave.txt", names)
    text, names = wake_deck(header, cells, codes, vdd, folder, parts)
    wake_run = ngspice_run.run(text, folder, "wake")
    wake = wc.read_wrdata(folder / "wake_wave.txt", names)

    end = settled["time"][-1]
    final_cm = {name: wc.average(settled["time"], trace, end - AVERAGE_S, end)
                for name, trace in common_modes(settled, "xcore.").items()}
    at = wc.EN_AT + CHECK_AFTER_S
    now_cm = {name: float(np.interp(at, wake["time"], trace))
              for name, trace in common_modes(wake, "xdut.xcore.").items()}
    cm_errors = {name: abs(now_cm[name] - final_cm[name]) for name in PAIRS}

    bias_errors = {}
    for name, paths in parts.items():
        final = wc.average(settled["time"], bias_current(settled, paths, "xcore."), end - AVERAGE_S, end)
        now = float(np.interp(at, wake["time"], bias_current(wake, paths, "xdut.xcore.")))
        if abs(final) < 1e-7:
            raise ngspice_run.SimulationError(f"{name} carries no current when settled")
        bias_errors[name] = abs(now - final) / abs(final)

    ready = np.nonzero(wake["v(READY)"] > vdd / 2)[0]
    if ready.size == 0:
        raise ngspice_run.SimulationError("READY never rose")
    ready_clock = wc.clock_of(wake["time"][ready[0]])

    print(f"cm_error_mv = {1e3 * max(cm_errors.values()):.3f}")
    print(f"bias_error_pct = {100 * max(bias_errors.values()):.4f}")
    for name, error in cm_errors.items():
        print(f"{name}_cm_error_mv = {1e3 * error:.3f}")
    for name, error in bias_errors.items():
        print(f"{name}_error_pct = {100 * error:.4f}")
    print(f"vcm_final_v = {final_cm['vcm']:.4f}")
    print(f"ready_clock = {ready_clock}")
    print(f"trim1_code = {codes.trim1}")
    print(f"trim2_code = {codes.trim2}")
    print(f"qtrim1_code = {codes.qtrim1}")
    print(f"qtrim2_code = {codes.qtrim2}")
    search_cpu = found["res1_search_cpu_s"] + found["res2_search_cpu_s"]
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"cpu_s = {search_cpu + wake_run.cpu_s + settled_run.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
