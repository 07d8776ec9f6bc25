"""Writes the flow's routed CDL as a SPICE subcircuit with the ports in the order the circuit uses."""
import argparse
import pathlib
import re
import sys


def reorder(text, cell, ports):
    """The CDL with the header of cell rewritten to ports; the port sets must match exactly."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    found = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()[2:]
    if sorted(found) != sorted(ports) or len(set(found)) != len(found):
        raise ValueError(f"{cell} has ports {' '.join(found)}, the circuit wants {' '.join(ports)}")
    header = f".subckt {cell} {' '.join(ports)}"
    return "\n".join(lines[:start] + [header] + lines[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="port names in order, separated by spaces")
    arguments = parser.parse_args()
    text = reorder(arguments.cdl.read_text(), arguments.cell, arguments.ports.split())
    arguments.output.write_text(f"* {arguments.cell}: routed by the OpenROAD flow, from {arguments.cdl.name}\n" + text)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"routed_spice: {error}")
