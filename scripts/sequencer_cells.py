#!/usr/bin/env python3
"""Wake-up sequencer as a subcircuit of the kit's standard cells

Yosys synthesises rtl/wake_sequencer.sv onto sky130_fd_sc_hd at tt_025C_1v80
and writes its netlist as JSON. This script writes that netlist as SPICE, with
each cell's ports in the order of the kit's own .subckt line and its power
pins on VCCD and VSSD, which Yosys's write_spice can't do without power ports.

This is not the OpenROAD flow's netlist (scripts/flow.sh). The flow also
synthesises with Yosys through slang, but maps with its own ABC script at its
slow and fast Liberty corners and then buffers, resizes and repairs timing, so
its cells differ in number and drive. Neither has fill, tap or decap cells
here: the netlist holds the cells with a function only.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

TOP = "wake_sequencer"
NAME = "wake_sequencer_cells"
KIT = "sky130_fd_sc_hd"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# The RTL's ports on the pins of the digital model's wrapper
# (wake_sequencer_cosim in circuits/wake_sequencer.spice), in its order
PINS = {"clk": "CLK", "rst_n": "RST_N", "en": "EN", "en_a": "EN_A_D", "fc": "FC_D", "ready": "READY"}
SUPPLIES = ["VCCD", "VSSD"]

# The cells' power and well pins
POWER = {"VPWR": "VCCD", "VPB": "VCCD", "VGND": "VSSD", "VNB": "VSSD"}

# Cells that the flow does not use either (DONT_USE_CELLS of its sky130hd
# platform): probes, and the low-power cells with supplies of their own
DONT_USE = ["*probe*", "*lpflow*"]

# Constant bits in Yosys's JSON
CONSTANTS = {"0", "1", "x", "z"}


def fail(message):
    raise SystemExit(f"sequencer cells: {message}")


def yosys_script(rtl, liberty, json_path):
    """Synthesis onto the kit's cells, ties from conb_1, checked before it is written."""
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        "opt",
        f"abc -liberty {liberty} {dont_use}",
        f"hilomap -singleton -hicell {KIT}__conb_1 HI -locell {KIT}__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
        "",
    ])


def subckt_ports(spice):
    """Port lists of every .subckt in the kit's SPICE, continuation lines joined."""
    text = re.sub(r"\n\+", " ", spice.read_text())
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)", text, re.MULTILINE | re.IGNORECASE):
        ports[match.group(1)] = [word for word in match.group(2).split() if "=" not in word]
    return ports


def net_names(module):
    """A SPICE name for each bit of the top module: the wrapper's pin, the RTL's name, or n<bit>."""
    names = {}
    for port, pin in PINS.items():
        names[module["ports"][port]["bits"][0]] = pin
    used = set(name.lower() for name in names.values()) | set(name.lower() for name in SUPPLIES)
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"] or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            continue
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if bit in CONSTANTS or bit in names:
                continue
            spice_name = name if len(bits) == 1 else f"{name}_{index + offset}"
            if spice_name.lower() not in used:
                names[bit] = spice_name
                used.add(spice_name.lower())
    return names


def check_ports(module):
    """The RTL's ports are the wrapper's, one bit each, on nets of their own."""
    if set(module["ports"]) != set(PINS):
        fail(f"{TOP} has ports {sorted(module['ports'])}, the wrapper expects {sorted(PINS)}")
    bits = []
    for port, data in module["ports"].items():
        if len(data["bits"]) != 1:
            fail(f"port {port} has {len(data['bits'])} bits, expected one")
        if data["bits"][0] in CONSTANTS:
            fail(f"port {port} is tied to a constant, which a subcircuit pin can't express")
        bits.append(data["bits"][0])
    if len(set(bits)) != len(bits):
        fail("two ports share a net, which a subcircuit pin list can't express")


def cell_lines(design, kit_ports):
    """One SPICE instance for each cell, ports in the kit's order."""
    module = design["modules"][TOP]
    check_ports(module)
    names = net_names(module)
    cells = module["cells"]
    if not cells:
        fail(f"Yosys left no cells in {TOP}")

    instances = []
    for yosys_name, cell in cells.items():
        kind = cell["type"]
        if not kind.startswith(f"{KIT}__"):
            fail(f"cell {yosys_name} is a {kind}, not a {KIT} cell")
        if kind not in kit_ports:
            fail(f"{kind} has no .subckt in the kit's SPICE")
        if kind not in design["modules"]:
            fail(f"{kind} has no Liberty view in Yosys's netlist")
        liberty_ports = design["modules"][kind]["ports"]
        signal_ports = [port for port in kit_ports[kind] if port not in POWER]
        if set(signal_ports) != set(liberty_ports):
            fail(f"{kind} has ports {sorted(signal_ports)} in SPICE but {sorted(liberty_ports)} in Liberty")
        unknown = set(cell["connections"]) - set(signal_ports)
        if unknown:
            fail(f"cell {yosys_name} connects {sorted(unknown)}, which {kind} does not have")

        # The instance is named after the net that it drives
        outputs = [port for port in signal_ports
                   if liberty_ports[port]["direction"] == "output" and cell["connections"].get(port)]
        if not outputs:
            fail(f"cell {yosys_name} ({kind}) drives nothing")
        driven = cell["connections"][outputs[0]][0]
        instance = f"x{names.get(driven, f'n{driven}')}"

        nets = []
        for port in kit_ports[kind]:
            if port in POWER:
                nets.append(POWER[port])
                continue
            bits = cell["connections"].get(port)
            if not bits:
                if liberty_ports[port]["direction"] != "output":
                    fail(f"input {port} of cell {yosys_name} ({kind}) is not connected")
                nets.append(f"{instance}_{port.lower()}_open")
                continue
            if len(bits) != 1 or bits[0] in CONSTANTS:
                fail(f"port {port} of cell {yosys_name} ({kind}) is on {bits}, not one net")
            nets.append(names.get(bits[0], f"n{bits[0]}"))
        instances.append((kind, instance, nets))

    if len(set(instance for _, instance, _ in instances)) != len(instances):
        fail("two cells got the same instance name")
    return [f"{instance} {' '.join(nets)} {kind}" for kind, instance, nets in sorted(instances)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True, help="the SPICE file to write")
    parser.add_argument("--rtl", type=Path, default=Path("rtl/wake_sequencer.sv"))
    options = parser.parse_args(arguments)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / KIT
    liberty = kit / "lib" / LIBERTY
    spice = kit / "spice" / f"{KIT}.spice"
    for path in (options.rtl, liberty, spice):
        if not path.is_file():
            fail(f"{path} is missing")

    # Synthesise, with the script, log and JSON beside the netlist
    work = options.out.with_suffix("")
    work.mkdir(parents=True, exist_ok=True)
    json_path = work / f"{TOP}.json"
    script = work / f"{TOP}.ys"
    log = work / "yosys.log"
    json_path.unlink(missing_ok=True)
    script.write_text(yosys_script(options.rtl.resolve(), liberty, json_path.resolve()))
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], capture_output=True, text=True)
    except FileNotFoundError:
        fail("yosys is not installed")
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"yosys exited with {result.returncode}, log in {log}")
    if not json_path.is_file():
        fail(f"yosys wrote no {json_path}")
    design = json.loads(json_path.read_text())
    if TOP not in design.get("modules", {}):
        fail(f"yosys's netlist has no module {TOP}")

    lines = cell_lines(design, subckt_ports(spice))
    version = subprocess.run(["yosys", "-V"], capture_output=True, text=True).stdout.strip()
    header = [
        f"* {TOP} on {KIT} cells, power pins on VCCD and VSSD",
        f"* Generated by scripts/sequencer_cells.py from {options.rtl} with {version}, do not edit.",
        f"* Synthesised at {LIBERTY}; the cells' netlists come from the kit.",
        "",
        f".subckt {NAME} {' '.join(list(PINS.values()) + SUPPLIES)}",
    ]
    text = "\n".join(header + lines + [f".ends {NAME}", ""])

    # Replace the netlist only once it is whole
    partial = options.out.with_name(options.out.name + ".partial")
    partial.write_text(text)
    partial.replace(options.out)
    print(f"sequencer cells: {len(lines)} cells in {options.out}")


if __name__ == "__main__":
    main()
