"""loop bench: the whole GLOBAND circuit on transistors converting a -6 dBFS tone."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import inloop_fit  # noqa: E402
import ngspice_run  # noqa: E402
import spectrum  # noqa: E402
import whole_circuit as wc  # noqa: E402

TONE_HZ = 6.010e6
LEVEL_DBFS = -6.0
WAKE, SETTLE, RECORD = 24, 32, 1024
GAIN_CLOCKS = 128
FIT_CLOCKS = 128
OUTPUTS = ("xcore.y1p", "xcore.y1n", "xcore.y2p", "xcore.y2n")


def fixture_prediction(folder, found, vdd):
    """The trim fixture's centre and Q at the chosen codes and the loop's own supply."""
    import trim_search
    return trim_search.predict(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, found, vdd)


def build(header, cells, codes, vdd, clocks, folder):
    stop = wc.clocks_to_seconds(clocks)
    body = wc.includes(header, cells, "cosim", folder)
    # reltol 1e-3 runs four times faster than 1e-4 here; Gear's damping at 2 ns steps is
    # still far below the resonators' own 1/Q
    body += [".options reltol=1e-3 method=gear"]
    body += wc.stimulus(vdd, TONE_HZ, LEVEL_DBFS) + wc.code_sources(codes, vdd) + wc.instance("cosim")
    body += wc.trim_initial_conditions(header, cells, codes, vdd, "xcore.", folder)
    probes = ["v(DOUT)", "v(READY)", "i(vdd)"] + [f"v({node})" for node in OUTPUTS]
    # The default sparse solver stays: with KLU the deck stopped with "timestep too small" at a
    # clock edge at ff_hot on the extraction (design failures).
    # The co-simulated sequencer makes ngspice force trtol to 1, and we keep it there. With the
    # default of 7 put back (set xtrtol=7) the run took a third fewer time points, but it stopped
    # with "timestep too small" just after a sampling edge now and then (design failures).
    control = [
        "save " + " ".join(probes),
        f"tran 0.5n {stop:.4e} 0 2n uic",
        "rusage all",
        "wrdata loop_wave.txt " + " ".join(probes),
    ]
    return wc.deck("* GLOBAND whole circuit, tone run", body, control), probes


def bits_from(wave, vdd, first_edge, count):
    # DOUT changes after the falling edge; read it just before the next rising edge
    instants = np.array([wc.edge_time(k + 1) - 2e-9 for k in range(first_edge, first_edge + count)])
    levels = wc.sample_at(wave["time"], wave["v(DOUT)"], instants)
    if np.any(np.abs(levels - vdd / 2) < 0.2 * vdd):
        raise ngspice_run.SimulationError("DOUT is mid-rail at a sampling instant")
    return np.where(levels > vdd / 2, 1.0, -1.0)


def resonator_samples(wave, first, count):
    """Differential outputs at the rising edges where the comparator samples them."""
    instants = np.array([wc.edge_time(k) for k in range(first, first + count)])
    return [wc.sample_at(wave["time"], wave[f"v(xcore.y{index}p)"], instants)
            - wc.sample_at(wave["time"], wave[f"v(xcore.y{index}n)"], instants) for index in (1, 2)]


def profile(log, clocks):
    """Accepted time points and Newton iterations a clock, from the rusage lines."""
    figures = {}
    for name, pattern in (("timepoints", r"^Accepted timepoints\s*=\s*(\d+)"),
                          ("iterations", r"^Total iterations\s*=\s*(\d+)")):
        found = re.findall(pattern, log, re.M)
        if not found:
            raise ngspice_run.SimulationError(f"no '{name}' in the rusage lines")
        figures[name] = int(found[-1]) / clocks
    return figures


def report_resonators(wave, vdd, first, count, found, folder):
    """In-loop centre and Q of each resonator, and the trim fixture's figures at the same codes."""
    bits = bits_from(wave, vdd, first, count)
    first_samples, second_samples = resonator_samples(wave, first, count)
    np.savetxt(folder / "loop_samples.txt", np.stack([first_samples, second_samples, bits], axis=1),
               header="y1 y2 decision, at the rising edges of the record")
    fitted = inloop_fit.fit(first_samples, second_samples, bits, TONE_HZ, wc.CLOCK_HZ)
    for cell, resonance in zip(("res1", "res2"), fitted):
        print(f"{cell}_inloop_error_pct = {resonance.error_pct:.4f}")
        print(f"{cell}_inloop_q = {resonance.q:.1f}")
        print(f"{cell}_inloop_inverse_q = {resonance.inverse_q:.5f}")
        print(f"{cell}_inloop_fit_residual = {resonance.residual:.2e}")
    if found is not None:
        for name, value in fixture_prediction(folder / "trim", found, vdd).items():
            print(f"{name.replace('_', '_fixture_', 1)} = {value:.4f}")
        for cell in ("res1", "res2"):
            print(f"{cell}_search_cpu_s = {found[f'{cell}_search_cpu_s']:.1f}")


def ready_edge(wave, vdd):
    crossing = np.nonzero(wave["v(READY)"] > vdd / 2)[0]
    if crossing.size == 0:
        raise ngspice_run.SimulationError("READY never rose")
    return wc.clock_of(wave["time"][crossing[0]])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=WAKE + SETTLE + RECORD,
                        help="clocks after enable; fewer than the full record runs a pilot")
    parser.add_argument("--mid-codes", action="store_true", help="skip the trim search")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, cells = ngspice_run.header_and_cells()

    if args.mid_codes:
        codes, found = wc.Codes(), None
    else:
        import trim_search
        codes, found = trim_search.searched_codes(folder / "trim")
    text, probes = build(header, cells, codes, vdd, args.clocks, folder)
    run = ngspice_run.run(text, folder, "loop")
    wave = wc.read_wrdata(folder / "loop_wave.txt", probes)
    load = profile(run.log, wc.clocks_to_seconds(args.clocks) * wc.CLOCK_HZ)

    first = WAKE + SETTLE + 1
    if args.clocks < WAKE + SETTLE + RECORD:
        print(f"pilot_clocks = {args.clocks}")
        print(f"pilot_cpu_s = {run.cpu_s:.1f}")
        print(f"timepoints_per_clock = {load['timepoints']:.1f}")
        print(f"iterations_per_clock = {load['iterations']:.1f}")
        if args.clocks - first >= FIT_CLOCKS:
            report_resonators(wave, vdd, first, args.clocks - first, found, folder)
        return 0

    bits = bits_from(wave, vdd, first, RECORD)
    np.savetxt(folder / "loop_bits.txt", (bits > 0).astype(int), fmt="%d")
    bits = spectrum.read_bits(folder / "loop_bits.txt", RECORD)
    sndr, _ = spectrum.sndr_db(bits, TONE_HZ)
    gain = spectrum.tone_gain_db(bits[:GAIN_CLOCKS], TONE_HZ, LEVEL_DBFS)

    start = wc.edge_time(first)
    inside = wave["time"] >= start
    margin = min(min(np.min(wave[f"v({n})"][inside]), vdd - np.max(wave[f"v({n})"][inside]))
                 for n in OUTPUTS)
    power = -wc.average(wave["time"], wave["i(vdd)"], start, wave["time"][-1]) * vdd

    print(f"sndr_db = {sndr:.3f}")
    print(f"tone_gain_db = {gain:.4f}")
    print(f"rail_margin_v = {margin:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"ready_clock = {ready_edge(wave, vdd)}")
    print(f"trim1_code = {codes.trim1}")
    print(f"trim2_code = {codes.trim2}")
    print(f"qtrim1_code = {codes.qtrim1}")
    print(f"qtrim2_code = {codes.qtrim2}")
    report_resonators(wave, vdd, first, RECORD, found, folder)
    print(f"timepoints_per_clock = {load['timepoints']:.1f}")
    print(f"iterations_per_clock = {load['iterations']:.1f}")
    print(f"cpu_s = {run.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationError, spectrum.BitstreamError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
