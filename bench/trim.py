#!/usr/bin/env python3
"""trim bench: codes searched at 1.2 V, then centre, Q and the trim's reach at the corner's supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ngspice_run  # noqa: E402
import resbench as rb  # noqa: E402
from trim_search import CELLS, NoResonance, Resonator, carry_codes, carry_steps, search_cell  # noqa: E402


def msb_switch_ohm(header, netlist, folder, cell, supply):
    """On-resistance of the widest switch on the MSB trim line, alone, from a DC operating point."""
    widths = {f"{unit.switch_width:.6g}" for unit in rb.CellNetlist.read(netlist, cell).trim_units(rb.TRIM_BITS)
              if unit.bit == rb.TRIM_BITS - 1}
    worst = 0.0
    for index, width in enumerate(sorted(widths, key=float)):
        deck = "\n".join([
            f"{cell} MSB switch {width}", f".include {header}",
            f"XS a g 0 0 sg13_lv_nmos w={width} l=0.13u",
            f"VG g 0 {supply}", "VA a 0 1m",
            ".control", "set num_threads=1", "op",
            "let ron = 1m / abs(i(va))", "print ron", ".endc", ".end"]) + "\n"
        output = ngspice_run.run(deck, folder, f"{cell}_msb{index}").log
        worst = max(worst, rb.read_values(output, ["ron"])["ron"])
    return worst


def main():
    header, netlist, folder, vdd = rb.environment()
    figures = {}
    codes = {}
    # a cell's own configuration gives only that cell
    present = rb.parse_subckts(Path(netlist).read_text())
    for cell in [cell for cell in CELLS if cell in present]:
        code, qcode, searched = search_cell(header, netlist, folder, cell)
        search_cpu, search_runs = searched.cpu, searched.runs
        codes[f"{cell}_code"], codes[f"{cell}_qcode"] = code, qcode
        corner = searched if abs(vdd - rb.SEARCH_VDD) < 1e-9 else Resonator(header, netlist, folder, cell, vdd)
        centre, q = corner.measure(code, qcode)
        figures[f"{cell}_error_pct"] = abs(centre - rb.CENTRE_HZ) / rb.CENTRE_HZ * 100
        figures[f"{cell}_q"] = q
        figures[f"{cell}_code"] = code
        figures[f"{cell}_qcode"] = qcode
        figures[f"{cell}_supply_shift_pct"] = (centre - searched.measure(code, qcode)[0]) / rb.CENTRE_HZ * 100
        figures[f"{cell}_qcode_margin"] = min(qcode, 2 ** rb.Q_BITS - 1 - qcode)
        figures[f"{cell}_search_cpu_s"] = search_cpu
        figures[f"{cell}_search_runs"] = search_runs

        # Codes away from the search may show no resonance, which is counted and leaves their
        # figures out, so that a row on any of them fails as not measured.
        unresolved = set()

        def centre_at(probe):
            if probe in unresolved:
                return None
            try:
                return searched.measure(probe, qcode)[0]
            except NoResonance as error:
                rb.log(str(error))
                unresolved.add(probe)
                return None

        top = 2 ** rb.TRIM_BITS - 1
        neighbour = code + 1 if code < top else code - 1
        if centre_at(neighbour) is not None:
            figures[f"{cell}_step_pct"] = abs(centre_at(neighbour) - centre_at(code)) / rb.CENTRE_HZ * 100
        for name, end in (("low", 0), ("high", top)):
            if centre_at(end) is not None:
                figures[f"{cell}_range_{name}_pct"] = (centre_at(end) / rb.CENTRE_HZ - 1) * 100
        steps, back, back_lsb = carry_steps({probe: centre_at(probe) for probe in carry_codes()})
        for bit, step in steps.items():
            figures[f"{cell}_carry{bit}_step_pct"] = step
        if back is not None:
            figures[f"{cell}_largest_step_back_pct"] = back
        if back_lsb is not None:
            figures[f"{cell}_largest_step_back_lsb"] = back_lsb
        figures[f"{cell}_unresolved_codes"] = len(unresolved)
        ohms = msb_switch_ohm(header, netlist, folder, cell, vdd)
        figures["msb_switch_ohm" if cell == "res1" else f"{cell}_msb_switch_ohm"] = ohms
        rb.log(f"{cell}: {search_runs} runs and {search_cpu:.1f} s of CPU in the search, "
               f"{searched.runs} runs at 1.2 V in all")
    with open(folder / "trim_codes.txt", "w") as handle:
        for name, value in codes.items():
            handle.write(f"{name} = {value}\n")
    rb.print_figures(figures, ".6g")


if __name__ == "__main__":
    rb.run_bench(main)
