"""Runs ngspice in batch for the command benches, in the bench's own folder."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import cell_netlist

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CODE_MODELS = "/usr/local/lib/ngspice"


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    lines += [f"osdi '{KIT / 'libs.tech/ngspice/osdi' / name}'" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


@dataclass
class Run:
    log: str
    cpu_s: float


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name, timeout_s=None):
    """Writes the deck, runs it, and returns its log and CPU time. Any ngspice error is fatal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    before = child_cpu_s()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    text = log.read_text(errors="replace")
    fatal = re.search(r"^(Error|ERROR)\b.*|doAnalyses: .*|.*[Tt]imestep too small.*|"
                      r".*simulation\(s\) aborted.*|.*Could not find.*", text, re.M)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {reason}")
    return Run(text, child_cpu_s() - before)


def node_voltages(output):
    """Every node voltage that 'print all' lists after an op, by the simulator's name."""
    values = {}
    for name, value in re.findall(r"^([a-z0-9_.]+) = ([-+0-9.eE]+)$", output, re.M):
        values[name] = float(value)
    if not values:
        raise SimulationError("no node voltages in the operating point")
    return values


def header_and_cells():
    """The corner's model header and the cells' netlist that the sign-off command provides.

    A drawn cell's extraction lists every cmim unit and MOS finger group of a parallel array as
    its own instance, which doubles a whole-circuit deck's time a Newton iteration, so equal
    parallel instances are folded into one with m. The whole-circuit decks run at corners
    without mismatch, where the fold is exact.
    """
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
    cells, _, _ = cell_netlist.merge_parallel_units(cells)
    return header, cells


def echoed(log_text, tag):
    """Reads 'tag name=value ...' from an echo line; a missing or unparsed value is an error."""
    lines = [line for line in log_text.splitlines() if line.startswith(tag + " ")]
    if len(lines) != 1:
        raise SimulationError(f"expected one '{tag}' line, found {len(lines)}")
    values = {}
    for item in lines[0].split()[1:]:
        name, _, text = item.partition("=")
        try:
            values[name] = float(text)
        except ValueError:
            raise SimulationError(f"{tag}: {name} has no value ({text!r}); a measure failed") from None
    return values
