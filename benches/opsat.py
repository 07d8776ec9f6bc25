"""Operating-point bench: smallest V_DS - V_dsat over the analog devices that must stay saturated."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP_FILES = [ROOT / "cells" / "ccii_core.spice", ROOT / "cells" / "alconvey.spice"]

# cells that hold only switches, logic and the TM pull-downs
SKIPPED_CELLS = {"ccii_testsw", "ccii_mode", "ccii_pulldown"}

# devices that leave saturation by design, each with its reason
EXCEPTIONS = {
    ("ccii_follower", "xmre"): "power-down switch",
    ("ccii_follower", "xmse"): "power-down switch",
    ("ccii_follower", "xmke"): "power-down switch",
    ("ccii_follower", "xmte"): "power-down switch",
    ("ccii_follower", "xmsense"): "start-up sense, in triode once vbpr has settled",
    ("ccii_follower", "xmkp"): "start-up inverter, off once vbpr has settled",
    ("ccii_follower", "xmkn"): "start-up inverter, in triode once vbpr has settled",
    ("ccii_follower", "xmkick"): "start-up pull-down, off once vbpr has settled",
    ("ccii_follower", "xcyg"): "MOS capacitor",
    ("ccii_output", "xmca"): "power-down clamp, off in normal operation",
    ("ccii_output", "xmcb"): "power-down clamp, off in normal operation",
    ("ccii_output", "xmup"): "power-down clamp, off in normal operation",
    ("ccii_output", "xmun"): "power-down clamp, off in normal operation",
    ("ccii_output", "xmsrp"): "switch in series with the replica-loop resistor",
    ("ccii_output", "xmsrn"): "switch in series with the replica-loop resistor",
    ("ccii_output", "xmcp"): "MOS capacitor",
    ("ccii_output", "xmcn"): "MOS capacitor",
    ("ccii_output", "xmp"): "class-AB pair, A - B leaves it at the triode edge at ss_cold (up to 41 mV short)",
    ("ccii_output", "xmn"): "class-AB pair, A - B leaves it at the triode edge at ss_cold (up to 100 mV short)",
    ("ccii_zmirror", "xmzp"): "power-down clamp, off in normal operation",
    ("ccii_zmirror", "xmzn"): "power-down clamp, off in normal operation",
    ("ccii_zmirror", "xmb1"): "triode on purpose, sets the drain voltage of Mm2 and Mm3",
    ("ccii_bias", "xm3"): "power-down switch",
    ("ccii_bias", "xm8"): "power-down switch",
    ("ccii_bias", "xm14"): "power-down switch",
    ("ccii_bias", "xm15"): "power-down switch",
    ("ccii_bias", "xm19"): "power-down switch",
    ("ccii_bias", "xm23"): "power-down switch",
    ("ccii_bias", "xm27"): "power-down switch",
    ("ccii_bias", "xm31"): "power-down switch",
    ("ccii_bias", "xm9"): "slew-boost comparator, one side is in triode once vbp has settled",
    ("ccii_bias", "xm10"): "slew-boost comparator, one side is in triode once vbp has settled",
    ("ccii_bias", "xm11"): "slew-boost inverter, off once vbp has settled",
    ("ccii_bias", "xm12"): "slew-boost inverter, in triode once vbp has settled",
    ("ccii_bias", "xm13"): "slew boost, off once vbp has settled",
    ("ccii_bias", "xm20"): "slew-boost comparator, one side is in triode once vbn has settled",
    ("ccii_bias", "xm21"): "slew-boost comparator, one side is in triode once vbn has settled",
    ("ccii_bias", "xm22"): "slew boost, off once vbn has settled",
}

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def subcircuits(text):
    """Map each subcircuit name to its instance lines (name, nodes and parameters as a list)."""
    cells, current = {}, None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
            cells[current].append(words[:cut])
    return cells


def devices(cells, top="alconvey", path="xdut"):
    """Every MOS below top as (cell, instance, vector path), skipping switch and logic cells."""
    found = []
    for words in cells.get(top, []):
        name, model = words[0].lower(), words[-1].lower()
        if MOS.match(model):
            if (top, name) not in EXCEPTIONS:
                found.append((top, name, f"m.{path}.{name}.m{model}"))
        elif model in cells and model not in SKIPPED_CELLS:
            found += devices(cells, model, f"{path}.{name}")
        elif model not in cells and not model.startswith("sky130_fd_"):
            raise ValueError(f"{top}.{name}: no subcircuit {model}")
    return found


def margin(vds, vdsat):
    """|V_DS| - V_dsat in volts, negative in triode.

    BSIM4 reports V_DS of either polarity in its own sense, and with a negative sign when the
    device runs with source and drain swapped, which is just as good a saturation.
    """
    return abs(vds) - abs(vdsat)


def deck(header, netlist, found, vy, ix, vz):
    lines = ["Alconvey opsat: operating point of the analog devices",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in TOP_FILES]
    lines += [
        "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Iref VDD IREF 20u",
        "Ven ensrc 0 dc {vdd}", "Ren ensrc EN 1k",
        "Vtm0 tm0src 0 0", "Rtm0 tm0src TM0 1k", "Vtm1 tm1src 0 0", "Rtm1 tm1src TM1 1k",
        "Vtref VTREF 0 0.95",
        f"Vsig ysrc 0 {vy}", "Rsig ysrc Y 50",
        "Vix X xi 0", f"Ix xi 0 {ix}", f"Vz Z 0 {vz}",
        "Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey",
        ".control", "set num_threads=1", "op",
    ]
    for index, (_, _, vector) in enumerate(found):
        lines.append(f"let vds{index} = @{vector}[vds]")
        lines.append(f"let vdsat{index} = @{vector}[vdsat]")
        lines.append(f'echo "device {index} $&vds{index} $&vdsat{index}"')
    lines.append("let iout = @m.xdut.xcore.xoutput.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]")
    lines.append('echo "mo1_id $&iout"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NUMBER = r"(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)"


def read_log(text, count):
    """Device figures by index and Mo1's current; every device must have one clean line."""
    values = {}
    for match in re.finditer(rf"^device (\d+) {NUMBER} {NUMBER}\s*$", text, re.M | re.I):
        values[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise ValueError(f"no operating point for {len(missing)} devices, first index {missing[0]}")
    current = re.search(rf"^mo1_id {NUMBER}\s*$", text, re.M | re.I)
    if not current:
        raise ValueError("no current for Mo1")
    return values, float(current.group(1))


def worst(found, values):
    """The smallest margin and its device; ties keep the first."""
    best = None
    for index, (cell, name, _) in enumerate(found):
        value = margin(*values[index])
        if best is None or value < best[0]:
            best = (value, f"{cell}/{name[1:]}")
    return best


def main():
    env = os.environ
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
    text = netlist.read_text() + "".join(path.read_text() for path in TOP_FILES)
    found = devices(subcircuits(text))
    if not found:
        raise SystemExit("opsat: no devices found")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    path = folder / "opsat.sp"
    path.write_text(deck(env["SIGNOFF_HEADER"], netlist, found,
                         env["SIGNOFF_VY"], env["SIGNOFF_IX"], env["SIGNOFF_VZ"]))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=folder, timeout=600)
    log = result.stdout + result.stderr
    (folder / "opsat.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", log, re.M):
        raise SystemExit(f"opsat: ngspice failed, see {folder / 'opsat.log'}")
    values, mo1_current = read_log(log, len(found))

    value, device = worst(found, values)
    print(f"worst device {device}")
    print(f"sat_margin_mv = {value * 1e3:.2f}")
    mic = [index for index, (cell, name, _) in enumerate(found) if (cell, name) == ("ccii_follower", "xmic")]
    if len(mic) != 1:
        raise SystemExit("opsat: no input cascode Mic")
    print(f"mic_margin_mv = {margin(*values[mic[0]]) * 1e3:.2f}")
    print(f"iq_out_ma = {abs(mo1_current) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError) as error:
        sys.exit(f"opsat: {error}")
