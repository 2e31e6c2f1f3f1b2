#!/usr/bin/env python3
"""Two-tone intermodulation of res1 at its trimmed centre code, and supply current of the resonators in the netlist.

The tones sit at 6.100 and 6.125 MHz and each is set through the input to 200 mVpp
differential at the output, from an AC run at the same codes. We run the Q code at 15,
so Q is about 100 and the resonator's own ringing has died by e^-14 before the record
starts. Every frequency of interest is a multiple of 25 kHz, and the record is a whole
number of 40 us periods, so a rectangular window leaves the bins clean.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ngspice_run  # noqa: E402
import resbench as rb  # noqa: E402
import trim_search  # noqa: E402
import whole_circuit as wc  # noqa: E402

TONES_HZ = (6.100e6, 6.125e6)
PRODUCTS_HZ = (6.075e6, 6.150e6)
OUTPUT_VPP = 0.2
TONE_TOLERANCE = 0.2
Q_CODE = 15
SETTLE_S = 80e-6
RECORD_S = 80e-6
STEP_S = 1e-9


def gains(header, netlist, folder, code, qcode, supply):
    lines = ["res1 gain at the tones", f".include {header}", f".include {netlist}"]
    lines += rb.fixture("res1", code, qcode, supply, cells=rb.CellNetlist.read(netlist, "res1"))
    lines += [rb.OPTIONS, ".control", "set num_threads=1",
              f"ac lin 11 {TONES_HZ[0]} {TONES_HZ[1]}", "let g = abs(v(outp, outn))",
              f"meas ac g1 find g at={TONES_HZ[0]}", f"meas ac g2 find g at={TONES_HZ[1]}", ".endc", ".end"]
    output = ngspice_run.run("\n".join(lines) + "\n", folder, "gain").log
    values = rb.read_values(output, ["g1", "g2"])
    return values["g1"], values["g2"]


def two_tone_deck(header, netlist, folder, code, qcode, supply, amplitudes):
    lines = ["res1 two-tone", f".include {header}", f".include {netlist}"]
    fixture = rb.fixture("res1", code, qcode, supply, drive=False, cells=rb.CellNetlist.read(netlist, "res1"))
    fixture = [line for line in fixture if not line.startswith(("VIP ", "VIN "))]
    # each side carries half of the differential amplitude, N in antiphase
    first, second = (amplitude / 2 for amplitude in amplitudes)
    fixture += [f"VIP1 INP ip 0 sin(0 {first:.6e} {TONES_HZ[0]})",
                f"VIP2 ip VCM 0 sin(0 {second:.6e} {TONES_HZ[1]})",
                f"VIN1 INN in 0 sin(0 {-first:.6e} {TONES_HZ[0]})",
                f"VIN2 in VCM 0 sin(0 {-second:.6e} {TONES_HZ[1]})"]
    stop = SETTLE_S + RECORD_S
    lines += fixture
    # the run finds no DC operating point, and the transient one leaves the trim midpoints far
    # from where the macro holds them; their bias devices then add IM3 of their own
    cells = Path(netlist).read_text()
    levels = wc.midpoint_levels(Path(header).read_text(), cells, "res1", supply, folder)
    lines += wc.midpoint_conditions(cells, "res1", code, levels, "xdut.")
    lines += [rb.OPTIONS, rb.KLU, ".control", "set num_threads=1",
              "save v(outp) v(outn) i(vdd)",
              f"tran {STEP_S} {stop} 0 {STEP_S}",
              f"meas tran idd avg i(vdd) from={SETTLE_S} to={stop}",
              f"linearize v(outp) v(outn)",
              "let vd = v(outp) - v(outn)",
              "wrdata record.txt vd",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def idle_current(header, netlist, folder, cell, code, qcode, supply):
    lines = [f"{cell} idle current", f".include {header}", f".include {netlist}"]
    lines += rb.fixture(cell, code, qcode, supply, drive=False, cells=rb.CellNetlist.read(netlist, cell))
    lines += [rb.OPTIONS, rb.KLU, ".control", "set num_threads=1",
              "save i(vdd)", "tran 1n 4u", "meas tran idd avg i(vdd) from=2u to=4u",
              "rusage all", ".endc", ".end"]
    output = ngspice_run.run("\n".join(lines) + "\n", folder, f"{cell}_idle").log
    return -rb.read_values(output, ["idd"])["idd"], rb.cpu_seconds(output)


def tone_level(time, signal, frequency):
    phase = np.exp(-2j * np.pi * frequency * time)
    return 2 * abs(np.mean(signal * phase))


def main():
    header, netlist, folder, vdd = rb.environment()
    code, _, searched = trim_search.search_cell(header, netlist, folder, "res1")
    cpu = searched.cpu
    # an extraction runs with its parallel devices folded, as in the search
    if searched.start is not None:
        netlist = searched.start.netlist
    gain = gains(header, netlist, folder, code, Q_CODE, vdd)
    amplitudes = [OUTPUT_VPP / 2 / value for value in gain]
    output = ngspice_run.run(two_tone_deck(header, netlist, folder, code, Q_CODE, vdd, amplitudes), folder, "twotone").log
    cpu += rb.cpu_seconds(output)
    idd = -rb.read_values(output, ["idd"])["idd"]
    data = np.loadtxt(folder / "record.txt")
    keep = data[:, 0] >= SETTLE_S - 1e-12
    time, signal = data[keep, 0], data[keep, 1]
    periods = int(round((time[-1] - time[0]) * 25e3))
    end = time[0] + periods / 25e3
    inside = time < end - STEP_S / 2
    time, signal = time[inside], signal[inside]
    tones = [tone_level(time, signal, frequency) for frequency in TONES_HZ]
    products = [tone_level(time, signal, frequency) for frequency in PRODUCTS_HZ]
    rb.log(f"res1 code {code}, Q code {Q_CODE}: tones {tones[0] * 1e3:.1f} and {tones[1] * 1e3:.1f} mV peak, "
           f"products {products[0] * 1e6:.2f} and {products[1] * 1e6:.2f} uV peak")
    # a tone far from its level means the resonator was not where the AC run found it
    if any(abs(2 * tone / OUTPUT_VPP - 1) > TONE_TOLERANCE for tone in tones):
        raise rb.SimulationError(f"tones of {2 * tones[0] * 1e3:.1f} and {2 * tones[1] * 1e3:.1f} mVpp, "
                                 f"where {OUTPUT_VPP * 1e3:g} mVpp was set (res1 draws {idd * 1e6:.0f} uA)")
    im3 = 20 * np.log10(max(products) / min(tones))
    idle_idd, seconds = idle_current(header, netlist, folder, "res2", 256, 8, vdd)
    cpu += seconds
    rb.log(f"ngspice time {cpu:.1f} s")
    print(f"im3_dbc = {im3:.2f}")
    print(f"res1_tone_mvpp = {2 * min(tones) * 1e3:.1f}")
    print(f"res1_idd_ua = {idd * 1e6:.1f}")
    print(f"res2_idd_ua = {idle_idd * 1e6:.1f}")


if __name__ == "__main__":
    rb.run_bench(main)
