#!/usr/bin/env bash
# Synthesis of the wake-up sequencer to the SG13G2 standard cells
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/seq}
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$out"

# Gate netlist
# The clock gate and output buffers are instantiated in the RTL and stay as
# they are, because read_liberty -lib makes every kit cell a black box.
yosys -q -l "$out/synth.log" -p "
read_liberty -lib $liberty
read_slang $root/rtl/seq.sv
hierarchy -check -top seq
synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/seq_cells.stat stat -liberty $liberty
write_verilog -noattr $out/seq_cells.v
write_json $out/seq_cells.json
"

# SPICE netlist
# Yosys can't parse the kit's Verilog models and takes port order from the
# Liberty file, so the instances are written here in the order of the kit's
# own subcircuits, each with VDD and VSS last.
python3 - "$out/seq_cells.json" "$cells/spice/sg13g2_stdcell.spice" "$out/seq_cells.spice" <<'PYTHON'
import json, re, sys

design = json.load(open(sys.argv[1]))["modules"]["seq"]
kit = open(sys.argv[2]).read().replace("\n+", " ")
pins = {name: ports.split() for name, ports in re.findall(r"(?m)^\.subckt (\S+) (.*)$", kit)}

names = {}
for name, net in design["netnames"].items():
    for index, bit in enumerate(net["bits"]):
        if isinstance(bit, int) and not net["hide_name"]:
            names[bit] = name if len(net["bits"]) == 1 else f"{name}_{index}"

def node(bit):
    if not isinstance(bit, int):
        sys.exit(f"constant {bit} left in the netlist; hilomap should have tied it")
    return names.get(bit, f"n{bit}")

ports = ["CLK", "EN", "PD_N", "RST_N", "READY", "CKEN"]
assert set(design["ports"]) == set(ports), design["ports"]
lines = [f".subckt seq_cells {' '.join(ports)} VDD VSS"]
for number, (name, cell) in enumerate(sorted(design["cells"].items())):
    order = pins[cell["type"]]
    nodes = [node(cell["connections"][pin][0]) if pin in cell["connections"] else f"open_{number}_{pin}" for pin in order[:-2]]
    lines.append(f"x{number} {' '.join(nodes)} VDD VSS {cell['type']}")
lines += [".ends seq_cells", ""]
open(sys.argv[3], "w").write("\n".join(lines))
PYTHON

grep -E "cells$|Chip area" "$out/seq_cells.stat" | head -2
