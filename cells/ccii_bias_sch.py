#!/usr/bin/env python3
"""Types out cells/ccii_bias.sch from the device table below; edit the table, not the schematic."""
import pathlib
import sys

PDK = "sky130_fd_pr"
NCW, NCL, PCW, PCL = 40, 0.5, 160, 0.5
BW, BL = 2, 0.5
NBW, NBL = 4, 0.5
TRIPW, HOLDW = 2.5, 1
RW, RFL = 10, 4
RLP, RLN = 25.3, 38
PINS = {  # symbol: {pin: (dx, dy)}
    "nfet_01v8_lvt": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8_lvt": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

# name, symbol, size, pins, note
DEVICES = [
    # reference
    "reference",
    ("M", "nfet_01v8_lvt", dict(W=RW, L=RFL, nf=1), dict(D="iref_cascode", G="IREF", S="VSS", B="VSS"),
     "IREF diode, L=4 lifts V_GS so its cascode fits"),
    ("M", "nfet_01v8_lvt", dict(W=NCW, L=NCL, nf=2), dict(D="IREF", G="IREF", S="iref_cascode", B="VSS"),
     "wide and short, leaves about 0.17 V of V_DS below"),
    ("M", "nfet_01v8", dict(W=1, L=0.15, nf=1), dict(D="IREF", G="enb", S="VSS", B="VSS"),
     "minimum switch, sinks IREF while off"),
    # vbp
    "vbp rail",
    ("M", "nfet_01v8_lvt", dict(W=RW*1.5, L=RFL, nf=1), dict(D="vbp_sink", G="IREF", S="VSS", B="VSS"),
     "30 uA for vbp, slews and settles 30 pF"),
    ("M", "nfet_01v8_lvt", dict(W=NCW*1.5, L=NCL, nf=3), dict(D="vbp", G="IREF", S="vbp_sink", B="VSS"),
     "same cascode as the IREF diode"),
    ("M", "pfet_01v8_lvt", dict(W=60, L=2, nf=3), dict(S="VDD", G="vbp", D="vbp_source", B="VDD"),
     "vbp diode, three W=20 L=2 units"),
    ("M", "pfet_01v8_lvt", dict(W=PCW*1.5, L=PCL, nf=3), dict(S="vbp_source", G="vbp", D="vbp", B="VDD"),
     "wide cascode keeps the diode near the cores' 0.25 V"),
    ("M", "pfet_01v8", dict(W=1, L=0.15, nf=1), dict(S="VDD", G="en", D="vbp", B="VDD"),
     "minimum switch, vbp to VDD while off"),
    # vbp slew boost
    "vbp slew boost",
    ("M", "pfet_01v8_lvt", dict(W=20, L=2, nf=1), dict(S="VDD", G="vbp", D="vbp_sense", B="VDD"),
     "one 10 uA vbp unit against the trip current"),
    ("M", "nfet_01v8_lvt", dict(W=TRIPW, L=RFL, nf=1), dict(D="vbp_sense", G="IREF", S="VSS", B="VSS"),
     "5 uA trip, half a unit, so the boost stops early"),
    ("M", "pfet_01v8", dict(W=1, L=0.5, nf=1), dict(S="VDD", G="vbp_sense", D="vbp_boost", B="VDD"),
     "regular pfet flips the sense node early"),
    ("M", "nfet_01v8_lvt", dict(W=HOLDW, L=RFL, nf=1), dict(D="vbp_boost", G="IREF", S="VSS", B="VSS"),
     "2 uA holds the boost gate low"),
    ("M", "nfet_01v8", dict(W=BW, L=BL, nf=1), dict(D="vbp", G="vbp_boost", S="VSS", B="VSS"),
     "pulls 30 pF down in about 50 ns"),
    ("M", "pfet_01v8", dict(W=1, L=0.15, nf=1), dict(S="VDD", G="en", D="vbp_sense", B="VDD"),
     "minimum switch, sense node to VDD while off"),
    ("M", "nfet_01v8", dict(W=1, L=0.15, nf=1), dict(D="vbp_boost", G="enb", S="VSS", B="VSS"),
     "minimum switch, boost gate to VSS while off"),
    # vbn
    "vbn rail",
    ("M", "pfet_01v8_lvt", dict(W=40, L=2, nf=2), dict(S="VDD", G="vbp", D="vbn_source", B="VDD"),
     "20 uA, its gm settles vbn after the boost"),
    ("M", "pfet_01v8_lvt", dict(W=PCW, L=PCL, nf=2), dict(S="vbn_source", G="vbp", D="vbn", B="VDD"),
     "copy of the vbp diode cascode"),
    ("M", "nfet_01v8_lvt", dict(W=20, L=2, nf=2), dict(D="vbn", G="vbn", S="VSS", B="VSS"),
     "vbn diode, two W=10 L=2 units"),
    ("M", "nfet_01v8", dict(W=1, L=0.15, nf=1), dict(D="vbn", G="enb", S="VSS", B="VSS"),
     "minimum switch, vbn to VSS while off"),
    # vbn slew boost
    "vbn slew boost",
    ("M", "nfet_01v8_lvt", dict(W=10, L=2, nf=1), dict(D="vbn_boost", G="vbn", S="VSS", B="VSS"),
     "one 10 uA vbn unit against the trip current"),
    ("M", "pfet_01v8_lvt", dict(W=16, L=2, nf=1), dict(S="VDD", G="vbp", D="vbn_boost", B="VDD"),
     "8 uA trip"),
    ("M", "nfet_01v8_lvt", dict(W=NBW, L=NBL, nf=1), dict(D="VDD", G="vbn_boost", S="vbn", B="VSS"),
     "follower lifts 20 pF in about 50 ns"),
    ("M", "nfet_01v8", dict(W=1, L=0.15, nf=1), dict(D="vbn_boost", G="enb", S="VSS", B="VSS"),
     "minimum switch, boost gate to VSS while off"),
    # vbpc
    "vbpc rail",
    ("M", "nfet_01v8_lvt", dict(W=RW*1.5, L=RFL, nf=1), dict(D="vbpc_sink", G="IREF", S="VSS", B="VSS"),
     "30 uA charges the 5 pF of vbpc"),
    ("M", "nfet_01v8_lvt", dict(W=NCW*1.5, L=NCL, nf=3), dict(D="vbpc", G="IREF", S="vbpc_sink", B="VSS"),
     "same cascode as the IREF diode"),
    ("M", "pfet_01v8_lvt", dict(W=30, L=0.5, nf=3), dict(S="vbpc_source", G="vbpc", D="vbpc", B="VDD"),
     "density of a W=10k L=0.5 cascode at k=3"),
    ("R", "res_high_po", dict(W=1, L=RLP), dict(P="VDD", M="vbpc_source", B="VSS"),
     "8.3k at 30 uA puts 0.26 V on the source"),
    ("M", "pfet_01v8", dict(W=1, L=0.15, nf=1), dict(S="VDD", G="en", D="vbpc", B="VDD"),
     "minimum switch, vbpc to VDD while off"),
    # vbnc
    "vbnc rail",
    ("M", "pfet_01v8_lvt", dict(W=40, L=2, nf=2), dict(S="VDD", G="vbp", D="vbnc_feed", B="VDD"),
     "20 uA charges the 3 pF of vbnc"),
    ("M", "pfet_01v8_lvt", dict(W=PCW, L=PCL, nf=2), dict(S="vbnc_feed", G="vbp", D="vbnc", B="VDD"),
     "copy of the vbp diode cascode"),
    ("M", "nfet_01v8_lvt", dict(W=10, L=0.5, nf=2), dict(D="vbnc", G="vbnc", S="vbnc_source", B="VSS"),
     "density of a W=5k L=0.5 cascode at k=2"),
    ("R", "res_high_po", dict(W=1, L=RLN), dict(P="vbnc_source", M="VSS", B="VSS"),
     "12.5k at 20 uA puts 0.26 V on the sink"),
    ("M", "nfet_01v8", dict(W=1, L=0.15, nf=1), dict(D="vbnc", G="enb", S="VSS", B="VSS"),
     "minimum switch, vbnc to VSS while off"),
]

WIRES = [("Cw1", "IREF"), ("Cw2", "vbn"), ("Cw3", "vbp"), ("Cw4", "vbpc"), ("Cw5", "vbnc")]

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREF"), ("ipin", "en"), ("ipin", "enb"),
         ("opin", "vbn"), ("opin", "vbp"), ("opin", "vbpc"), ("opin", "vbnc")]

MOS_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def fmt(value):
    return f"{value:g}"


def main(out):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by cells/ccii_bias_sch.py from its device table: edit the script, not this file} "
             "-200 -260 0 0 0.4 0.4 {}"]
    for index, (kind, name) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 0
    count = {"M": 0, "R": 0}
    column = -1
    for entry in DEVICES:
        if isinstance(entry, str):
            column, row = column + 1, 0
            lines.append(f"T {{{entry}}} {column * 500 - 40} -100 0 0 0.3 0.3 {{}}")
            continue
        prefix, symbol, size, pins, note = entry
        count[prefix] += 1
        name = f"{prefix}{count[prefix]}"
        x, y = column * 500, row * 160
        if symbol == "res_high_po":
            attrs = f"name={name} W={fmt(size['W'])} L={fmt(size['L'])} model=res_high_po spiceprefix=X mult=1"
        else:
            attrs = (f"name={name} L={fmt(size['L'])} W={fmt(size['W'])} nf={size['nf']} {MOS_AREAS} "
                     f"model={symbol} spiceprefix=X mult=1")
        lines.append(f"C {{{PDK}/{symbol}.sym}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in pins.items():
            dx, dy = PINS[symbol][pin]
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx < 0 else 0} {{name=l{label} lab={net}}}")
        lines.append(f"T {{{note}}} {x + 150} {y - 10} 0 0 0.2 0.2 {{}}")
        row += 1
    for index, (name, net) in enumerate(WIRES):
        x, y = (column + 1) * 500, index * 160
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value=5f}}")
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{label} lab={net}}}")
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{label} lab={'VDD' if net in ('vbp', 'vbpc') else 'VSS'}}}")
    lines.append(f"T {{wire load estimates}} {(column + 1) * 500 - 40} -100 0 0 0.3 0.3 {{}}")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("ccii_bias.sch"))
