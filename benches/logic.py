"""Mode-logic bench: the self-checking Icarus testbench on the RTL and on the flow's routed netlist."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ccii_mode_tb.sv"
RTL = ROOT / "rtl" / "ccii_mode.sv"
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "ccii_mode" / "base" / "6_final.v"
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")

# checks the testbench makes in one run
CHECKS = 781


class BenchError(Exception):
    pass


def read_counts(text):
    """Failures of one run; the run must have finished and made every check."""
    checks = re.findall(r"^checks = (\d+)\s*$", text, re.M)
    failures = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    if len(checks) != 1 or len(failures) != 1:
        raise BenchError("no single line of checks and failures")
    if int(checks[0]) != CHECKS:
        raise BenchError(f"{checks[0]} checks made, {CHECKS} expected")
    return int(failures[0])


def simulate(name, sources, defines, folder):
    """Compile and run the testbench on sources; returns its failure count."""
    image = folder / f"{name}.vvp"
    compile_log = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(BENCH), *map(str, sources)],
                                 capture_output=True, text=True, timeout=300)
    if compile_log.returncode != 0:
        raise BenchError(f"iverilog failed on the {name}:\n{compile_log.stdout}{compile_log.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the {name}, see {folder / (name + '.log')}")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    return read_counts(log)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing: run make netlist")
    if RTL.stat().st_mtime > NETLIST.stat().st_mtime:
        raise BenchError("the RTL is newer than the routed netlist: run make netlist")

    # the kit's functional models, without power pins or timing
    models = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    rtl = simulate("rtl", [RTL], [], folder)
    netlist = simulate("netlist", [NETLIST, *models], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], folder)

    print(f"rtl_failures = {rtl}")
    print(f"netlist_failures = {netlist}")
    print(f"failures = {rtl + netlist}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic: {error}")
