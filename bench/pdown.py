"""pdown bench: the macro powered down, clock running, bias current off."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ngspice_run  # noqa: E402
import whole_circuit as wc  # noqa: E402

SETTLE_S = 1e-6
WINDOW_S = 2e-6


def build(header, cells, vdd, folder):
    trims, qtrims = wc.pin_names()
    body = wc.includes(header, cells, "cells")
    body += [".options reltol=1e-4 method=gear"]
    body += wc.stimulus(vdd, 6.010e6, None, ibias_on=False, en=False)
    body += wc.code_sources(wc.Codes(), vdd)
    # the logic and the analog core on their own supply sources, so each current is seen
    body += [
        "* the macro's two halves, as in the globand subcircuit, supplied apart",
        f"vdd_logic vdd_l 0 {vdd}",
        "xseq CLK EN pd_n rst_n READY cken vdd_l VSS seq_cells",
        f"xcore VDD VSS INP INN REFP REFN VCM CLK IBIAS DOUT pd_n rst_n cken {' '.join(trims + qtrims)} globand_core",
        "cw_pd_n pd_n VSS 40f",
        "cw_rst_n rst_n VSS 40f",
        "cw_cken cken VSS 40f",
    ]
    body += wc.trim_initial_conditions(header, cells, wc.Codes(), vdd, "xcore.", folder)
    start, stop = SETTLE_S, SETTLE_S + WINDOW_S
    control = [
        "save i(vdd) i(vdd_logic) v(pd_n) v(cken)",
        f"tran 0.2n {stop:.4e} 0 1n uic",
                f"meas tran analog_a avg i(vdd) from={start:.4e} to={stop:.4e}",
        f"meas tran logic_a avg i(vdd_logic) from={start:.4e} to={stop:.4e}",
        f"meas tran pd_n_max max v(pd_n) from={start:.4e} to={stop:.4e}",
        f"meas tran cken_max max v(cken) from={start:.4e} to={stop:.4e}",
        "echo pdown_results analog_a=$&analog_a logic_a=$&logic_a pd_n_max=$&pd_n_max cken_max=$&cken_max",
    ]
    return wc.deck("* GLOBAND powered down", body, control)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, cells = ngspice_run.header_and_cells()
    run = ngspice_run.run(build(header, cells, vdd, folder), folder, "pdown")
    results = ngspice_run.echoed(run.log, "pdown_results")
    if results["pd_n_max"] > 0.1 * vdd or results["cken_max"] > 0.1 * vdd:
        raise ngspice_run.SimulationError("PD_N or CKEN rose while EN was low")
    analog_ua = -results["analog_a"] * 1e6
    logic_ua = -results["logic_a"] * 1e6
    print(f"idd_ua = {analog_ua + logic_ua:.4f}")
    print(f"analog_ua = {analog_ua:.4f}")
    print(f"logic_ua = {logic_ua:.4f}")
    print(f"cpu_s = {run.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationError, OSError, KeyError) as error:
        print(f"pdown: {error}", file=sys.stderr)
        sys.exit(1)
