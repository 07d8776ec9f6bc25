"""Writes an extracted netlist with the parallel fingers of each transistor merged into one instance.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice

Magic extracts every finger as its own transistor. Fingers that share gate, body, model, length
and finger width, and whose source and drain nets are the same pair, become one instance with the
total width (split into equal instances past the kit's widest model bin), nf set to the finger
count, and the summed junction areas and perimeters. Every other
line (capacitors, resistors, MIMs, the subcircuit lines) is copied unchanged.
"""
import math
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("ad", "as", "pd", "ps")

# the kit's model bins end near W = 1010 um, so a wider group is split into equal instances
MAX_WIDTH = 1000.0
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse(line):
    """Nodes, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if cut != 6 or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[cut:]:
        key, _, value = word.partition("=")
        params[key.lower()] = number(value)
    for key in SUMMED + ("w", "l"):
        if key not in params:
            raise ValueError(f"{words[0]}: no {key}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise ValueError(f"{words[0]}: already a multi-finger instance")
    drain, gate, source, body = words[1:5]
    return drain, gate, source, body, words[5], params


def merge(lines):
    """The netlist lines with parallel fingers merged, in the order of each group's first finger."""
    out, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's netlist")
        device = parse(line)
        if device is None:
            out.append(line)
            continue
        drain, gate, source, body, model, params = device
        key = (frozenset((drain, source)), gate, body, model, params["l"], params["w"])
        if key in groups:
            groups[key][1].append(params)
        else:
            groups[key] = [(line.split()[0], drain, gate, source, body, model), [params]]
            out.append(key)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        (name, drain, gate, source, body, model), fingers = groups[item]
        parts = math.ceil(sum(finger["w"] for finger in fingers) / MAX_WIDTH)
        for part in range(parts):
            chunk = fingers[part::parts]
            total = {key: sum(finger[key] for finger in chunk) for key in SUMMED}
            width = sum(finger["w"] for finger in chunk)
            values = " ".join(f"{key}={total[key]:.6g}" for key in SUMMED)
            label = name if parts == 1 else f"{name}_{part}"
            text.append(f"{label} {drain} {gate} {source} {body} {model} {values} "
                        f"w={width:.6g} l={chunk[0]['l']:.6g} nf={len(chunk)}")
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse(line))
    after = sum(1 for line in merged if " nf=" in line)
    print(f"{source}: {before} fingers into {after} transistors")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
