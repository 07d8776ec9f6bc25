"""Model bench: Verilog-A parameters from block runs of the extracted core, then model against transistors."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP = ROOT / "cells" / "alconvey.spice"
OSDI = ROOT / "build" / "alconvey.osdi"
MODULE = "alconvey_ccii"

# We take the parameters from the extracted core, so C_AB holds every capacitor that Magic found
# at A and B without a device list. The X-XS joint stays shorted for DC through a large inductor,
# so the operating point is the closed loop's, while in AC both sides sit at ground. At 1 MHz,
# ten times below the zx figure, XS is driven for gm and gmo and A is driven for its admittance.
# The Z copy and the Z conductance are read at 10 kHz, above the slow balance servo.
# The Z mirrors' response comes from the same open-joint run: with X held at AC ground, the output
# stage and the mirrors see the same gate voltages at A and B, so the ratio of the Z current to
# the X current over frequency is the mirrors' transfer alone (the follower's own current goes to
# XS). It is fitted to beta*(1 + s*tz)/(1 + s*tp1 + s^2*tp2) at these frequencies.
# C_X comes from the last run of that deck, with A and B held at AC ground and X driven at 1 MHz:
# the output stage then carries no signal current, so the X current only charges the node.
# The share of X's own charging current that still reaches Z, C_XZ, needs the loop closed and is
# read from the Z current with X unloaded and Y driven at 1 MHz. With the joint open the
# follower's XS side draws nothing, while with X and Y moving together it draws current through
# Rd, and the regulation loops move the sense nodes and their compensation capacitors with X.
# The balance servo moves this share below about 2 MHz, so C_XZ holds near 1 MHz only.
AC_FREQUENCY = 1e6
LOW_FREQUENCY = 10e3
COPY_FREQUENCIES = (2e6, 5e6, 10e6, 20e6)
VY = 0.95
VZ = 0.9
IX_STEP = 0.8e-3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SUPPLIES = """* supplies and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 20u
Ven ensrc 0 {vdd}
Ren ensrc EN 1k
Vtm0 tm0src 0 0
Rtm0 tm0src TM0 1k
Vtm1 tm1src 0 0
Rtm1 tm1src TM1 1k
Vtref VTREF 0 0.95
"""

OPEN_LOOP = f"""Alconvey model: follower and output stage with the X-XS joint opened in AC
{SUPPLIES}
* the blocks of alconvey, X and XS apart
Xbias VDD VSS IREF enable enb vbn vbp vbpc vbnc ccii_bias
Xmode VDD VSS EN TM0 TM1 enable enb sw_x sw_xb sw_z sw_zb ccii_mode
Xpulldown VDD VSS TM0 TM1 ccii_pulldown
Xcore VDD VSS Y X XS Z vbn vbp vbpc vbnc enable enb ccii_core
Xtestsw VDD VSS X Z VTREF sw_x sw_xb sw_z sw_zb ccii_testsw

* joint: shorted in DC, each side held at AC ground through a current-reading source
Ljoint X XS 1e9
Cx X xac 1
Vx xac 0 dc 0 ac 0
Cxs XS xsac 1
Vxs xsac 0 dc 0 ac 1

* ngspice names the core's inner nodes A and B xcore.a and xcore.b once flattened, so a source
* can reach them; the holding capacitors stay negligible until the X drive
Ia 0 xcore.a dc 0 ac 0
Cha xcore.a abhold 1e-21
Chb xcore.b abhold 1e-21
Vab abhold 0 dc 0 ac 0

* Y from 50 ohm and Z into 250 ohm, as in the zx bench
Vsig ysrc 0 {VY}
Rsig ysrc Y 50
Rzl Z zref 250
Vz zref 0 {VZ}

.control
set num_threads=1
op

* Z copy of the output-stage current, with Z held as in the zcopy bench
alter rzl = 1m
ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}
let copy = -i(vz)/i(vx)
let beta = real(copy)
echo "raw beta $&beta"

* the mirrors' response over frequency, against the copy at the low frequency
set copies = ""
foreach f {" ".join(f"{f:g}" for f in COPY_FREQUENCIES)}
  ac lin 1 $f $f
  let copy = -i(vz)/i(vx)
  let cr = real(copy)
  let ci = imag(copy)
  set copies = "$copies $&cr $&ci"
end
echo "raw copy_hf $copies"
alter rzl = 250

* XS drive: A and the X short-circuit current
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let ar = real(v(xcore.a))
let ai = imag(v(xcore.a))
let xr = real(i(vx))
let xi = imag(i(vx))
echo "raw a_xs $&ar $&ai"
echo "raw x_xs $&xr $&xi"

* 1 A into A, with XS at AC ground
alter @vxs[acmag] = 0
alter @ia[acmag] = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let ar = real(v(xcore.a))
let ai = imag(v(xcore.a))
echo "raw a_a $&ar $&ai"

* X drive with A, B and XS at AC ground
alter @ia[acmag] = 0
alter cha = 1
alter chb = 1
alter @vx[acmag] = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let xr = real(i(vx))
let xi = imag(i(vx))
echo "raw x_x $&xr $&xi"
.endc
.end
"""

CLOSED_LOOP = f"""Alconvey model: follower gain, offsets and pin admittances, loop closed
.include {TOP}
{SUPPLIES}
Vsig ysrc 0 {VY}
Rsig ysrc Y 50
Cxl X 0 3p
Vz Z 0 {VZ}
Xdut VDD VSS Y X Z IREF EN TM0 TM1 VTREF alconvey

.control
set num_threads=1
dc vsig {VY - 0.05:g} {VY + 0.05:g} 0.05
let vy = v(y)
let vx = v(x)
let iz = i(vz)
let low = vy[0]
let middle = vy[1]
let high = vy[2]
echo "raw vy $&low $&middle $&high"
let low = vx[0]
let middle = vx[1]
let high = vx[2]
echo "raw vx $&low $&middle $&high"
let low = iz[0]
let middle = iz[1]
let high = iz[2]
echo "raw iz $&low $&middle $&high"

* Y admittance
alter @vsig[acmag] = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let yy = -i(vsig)/v(y)
let yr = real(yy)
let yi = imag(yy)
echo "raw y_y $&yr $&yi"

* Z admittance, in and at the low frequency
alter @vsig[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let zr = real(i(vz))
let zi = imag(i(vz))
echo "raw z_z $&zr $&zi"
ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}
let zr = real(i(vz))
let zi = imag(i(vz))
echo "raw z_z_low $&zr $&zi"

* Z current per volt at X, with X unloaded and Y driven
alter @vz[acmag] = 0
alter @vsig[acmag] = 1
alter cxl = 1e-21
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let zx = i(vz)/v(x)
let zr = real(zx)
let zi = imag(zx)
echo "raw z_x $&zr $&zi"
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RAW = {"beta": 1, "copy_hf": 2 * len(COPY_FREQUENCIES), "a_xs": 2, "x_xs": 2, "a_a": 2,
       "x_x": 2, "z_x": 2, "vy": 3, "vx": 3, "iz": 3, "y_y": 2, "z_z": 2, "z_z_low": 2}


def read_raw(log, counts):
    """Values of the 'raw NAME v1 v2 ...' lines; each name once, with its count of finite numbers."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "raw":
            continue
        name = words[1]
        if name not in counts:
            continue
        if name in values:
            raise ValueError(f"{name} printed twice")
        if len(words) != counts[name] + 2 or not all(re.fullmatch(NUMBER, word) for word in words[2:]):
            raise ValueError(f"garbled line: {line.strip()}")
        numbers = [float(word) for word in words[2:]]
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"not a number: {line.strip()}")
        values[name] = numbers
    missing = sorted(set(counts) - set(values))
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return values


def fit_copy(copies, beta, frequencies=COPY_FREQUENCIES):
    """tz, tp1 and tp2 of H = (1 + s*tz)/(1 + s*tp1 + s^2*tp2), least squares on H = copy/beta.

    H*(1 + s*tp1 + s^2*tp2) = 1 + s*tz is linear in the three: with s = jw and H = a + jb, its
    real part is a - w*b*tp1 - w^2*a*tp2 = 1, and its imaginary part b + w*a*tp1 - w^2*b*tp2 = w*tz.
    """
    rows, rhs = [], []
    for k, frequency in enumerate(frequencies):
        h = complex(copies[2 * k], copies[2 * k + 1]) / beta
        a, b = h.real, h.imag
        # unknowns in ns so that the columns are of one size
        w = 2 * math.pi * frequency * 1e-9
        rows += [[-w * b, -w * w * a, 0.0], [w * a, -w * w * b, -w]]
        rhs += [1 - a, -b]
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(rhs), rcond=None)
    if rank < 3 or not numpy.all(numpy.isfinite(solution)):
        raise ValueError("the Z copy's response cannot be fitted")
    tp1, tp2, tz = (float(value) for value in solution)
    params = {"tp1": tp1 * 1e-9, "tp2": tp2 * 1e-18, "tz": tz * 1e-9}
    if params["tp1"] < 0 or params["tp2"] < 0:
        raise ValueError(f"tp1 = {params['tp1']:.4g}, tp2 = {params['tp2']:.4g}: an unstable Z copy")
    return params


def copy_response(params, frequency):
    """The model's Z-copy transfer H at a frequency, as its Verilog-A source builds it."""
    s = 2j * math.pi * frequency
    return (1 + s * params["tz"]) / (1 + s * params["tp1"] + s * s * params["tp2"])


def x_node(x_current, z_current, copy, frequency=AC_FREQUENCY):
    """cx from the X current per volt with A, B and XS held, cxz from the Z current per volt at
    X with X unloaded.

    The X drive pushes s*cx into X, so I_X = -s*cx. With I_X = 0 the model gives
    I_Z = -beta*H(s)*(s*cxz - s^2*tin*cx)*V_X, whose second term is real, so cxz is the
    imaginary part of -I_Z/(beta*H*V_X) over omega; beta, tz, tp1 and tp2 are in copy.
    """
    omega = 2 * math.pi * frequency
    cx = -complex(*x_current).imag / omega
    if not cx > 0:
        raise ValueError(f"cx = {cx:.4g}: the X drive charged no capacitance")
    response = copy["beta"] * copy_response(copy, frequency)
    cxz = -(complex(*z_current) / response).imag / omega
    return {"cx": cx, "cxz": cxz}


def fit(raw, frequency=AC_FREQUENCY):
    """Model parameters from the raw small-signal and DC values."""
    omega = 2 * math.pi * frequency
    a_xs = complex(*raw["a_xs"])
    x_xs = complex(*raw["x_xs"])
    a_a = complex(*raw["a_a"])

    # A and B together load the follower with Y_ab, which its error current gm/2 drives
    y_ab = 1 / a_a
    error_gm = (a_xs * y_ab).real
    gmo = -(x_xs / a_xs).real
    params = {
        "gm": 2 * error_gm,
        "gmo": gmo,
        "gab": y_ab.real,
        "cab": y_ab.imag / omega,
    }
    for name in ("gm", "gmo", "cab"):
        if not params[name] > 0:
            raise ValueError(f"{name} = {params[name]:.4g}: not a working follower loop")

    vy, vx, iz = raw["vy"], raw["vx"], raw["iz"]
    gain = (vx[2] - vx[0]) / (vy[2] - vy[0])
    params["gain"] = gain
    params["offset"] = vx[1] - gain * vy[1]

    params["beta"] = raw["beta"][0]
    params.update(fit_copy(raw["copy_hf"], params["beta"]))
    params.update(x_node(raw["x_x"], raw["z_x"], params, frequency))
    params["iz_offset"] = iz[1]
    params["vz0"] = VZ
    params["gz"] = -raw["z_z_low"][0]
    params["cz"] = -raw["z_z"][1] / omega
    params["cy"] = raw["y_y"][1] / omega
    if params["gz"] < 0 or params["cz"] < 0 or params["cy"] < 0:
        raise ValueError("a pin admittance with a negative part")
    return params


def series_rl(params):
    """R and L of the model's Z_X, as its Verilog-A source computes them."""
    product = params["gm"] * params["gmo"]
    return 2 * params["gab"] / product, 2 * params["cab"] / product


def model_card(params, name="ccii"):
    words = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return f".model {name} {MODULE} {words}"


def model_top(params):
    """alconvey as the model, with the transistor top's ports, so the bench decks run unchanged."""
    return f"""{model_card(params)}
.subckt alconvey VDD VSS Y X Z IREF EN TM0 TM1 VTREF
Nccii Y X Z VSS ccii
Riref IREF VSS 10k
.ends alconvey
"""


def simulate(deck, folder, name):
    """Run ngspice on a deck in folder and return its log; any failure raises."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=folder, timeout=900)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice timed out") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^\s*Error|simulation\(s\) aborted|failed!\s*$|timestep too small", log, re.M | re.I)
    if result.returncode != 0 or failed:
        raise RuntimeError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def corner():
    env = os.environ
    return {
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "folder": env["SIGNOFF_DIR"],
        "vdd": float(env["SIGNOFF_VDD"]),
    }


def parameters(where=None, with_raw=False):
    """Model parameters for the corner in the environment (signoff's command variables),
    and with_raw the values that the block runs printed too."""
    where = where or corner()
    includes = f".include {where['header']}\n.include {where['netlist']}\n"
    log = ""
    for name, deck in (("open_loop", OPEN_LOOP), ("closed_loop", CLOSED_LOOP)):
        title, body = deck.split("\n", 1)
        log += simulate(f"{title}\n{includes}{body}", where["folder"], name)
    raw = read_raw(log, RAW)
    return (fit(raw), raw) if with_raw else fit(raw)


# the bench decks, each with the figure that it prints
FIGURES = {"zx": "zx_10meg_ohm", "bw": "f3db_mhz", "zcopy": "ierr_ua"}
ZSWING = ("err_100k_pct", "err_800k_pct", "err_1m5_pct")


def bench_deck(bench, includes, params=""):
    """A bench deck with its top include replaced and optional parameters set."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    top = [index for index, line in enumerate(lines) if line.strip() == ".include cells/alconvey.spice"]
    if len(top) != 1:
        raise ValueError(f"{bench}.sp: no single include of cells/alconvey.spice")
    lines[top[0]:top[0] + 1] = includes.rstrip("\n").splitlines()
    if params:
        lines.insert(1, f".param {params}")
    return "\n".join(lines) + "\n"


def read_figure(log, name):
    values = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", log, re.M)
    if len(values) != 1 or not math.isfinite(float(values[0])):
        raise ValueError(f"no single value of {name}")
    return float(values[0])


def bench_figures(includes, folder, prefix):
    """|Z_X| at 10 MHz, Y-to-X bandwidth, the Z copy over frequency, with X swinging, and its
    gain, each in its bench's conditions."""
    figures = {}
    for bench in ("zx", "bw"):
        log = simulate(bench_deck(bench, includes), folder, f"{prefix}_{bench}")
        figures[bench] = read_figure(log, FIGURES[bench])
        # keep each run's curve for the datasheet plots
        curve = pathlib.Path(folder) / f"{bench}_curve.dat"
        if curve.is_file():
            curve.rename(pathlib.Path(folder) / f"{prefix}_{bench}_curve.dat")
    # the Z copy over frequency
    log = simulate(bench_deck("zac", includes), folder, f"{prefix}_zac")
    for name in ("err_1m5_pct", "err_10meg_pct", "phase_10meg_deg"):
        figures[f"zac_{name}"] = read_figure(log, name)
    # the Z copy with X swinging into a filter resistor
    log = simulate(bench_deck("zswing", includes), folder, f"{prefix}_zswing")
    for name in ZSWING:
        figures[f"zswing_{name}"] = read_figure(log, name)
    curve = pathlib.Path(folder) / "zswing"
    if curve.is_file():
        curve.rename(pathlib.Path(folder) / f"{prefix}_zswing_curve.dat")
    errors = []
    for sign in (-1, 1):
        deck = bench_deck("zcopy", includes, f"vy={VY} ix={sign * IX_STEP:g} vz={VZ}")
        log = simulate(deck, folder, f"{prefix}_zcopy_{'up' if sign > 0 else 'down'}")
        errors.append(read_figure(log, FIGURES["zcopy"]) * 1e-6)
    figures["beta"] = copy_gain(errors[0], errors[1], IX_STEP)
    return figures


def copy_gain(error_down, error_up, step):
    """-dI_Z/dI_X from I_Z + I_X at I_X = -step and +step."""
    return 1 - (error_up - error_down) / (2 * step)


def error_pct(model, transistor):
    if transistor == 0:
        raise ValueError("transistor figure is zero")
    return (model / transistor - 1) * 100


def main():
    where = corner()
    folder = pathlib.Path(where["folder"])
    if not OSDI.is_file():
        raise RuntimeError(f"no compiled model {OSDI}: run make model")

    params, raw = parameters(where, with_raw=True)
    raw_copy = raw["copy_hf"]
    (folder / "model_top.spice").write_text(model_top(params))
    transistor = bench_figures(
        f".include {where['header']}\n.include {where['netlist']}\n.include {TOP}\n", folder, "transistor")
    model = bench_figures(
        f".control\npre_osdi {OSDI}\n.endc\n.param vdd={where['vdd']}\n"
        f".include {folder / 'model_top.spice'}\n", folder, "model")

    print(f"zx_err_pct = {error_pct(model['zx'], transistor['zx']):.2f}")
    print(f"model_zx_ohm = {model['zx']:.4g}")
    print(f"transistor_zx_ohm = {transistor['zx']:.4g}")
    print(f"model_f3db_mhz = {model['bw']:.4g}")
    print(f"transistor_f3db_mhz = {transistor['bw']:.4g}")
    print(f"model_beta = {model['beta']:.5f}")
    print(f"transistor_beta = {transistor['beta']:.5f}")
    for name in ("err_1m5_pct", "err_10meg_pct", "phase_10meg_deg"):
        print(f"model_zac_{name} = {model['zac_' + name]:.4g}")
        print(f"transistor_zac_{name} = {transistor['zac_' + name]:.4g}")
    for name in ZSWING:
        print(f"model_zswing_{name} = {model['zswing_' + name]:.4g}")
        print(f"transistor_zswing_{name} = {transistor['zswing_' + name]:.4g}")
    print(f"gm_ms = {params['gm'] * 1e3:.4g}")
    print(f"gmo_ms = {params['gmo'] * 1e3:.4g}")
    print(f"cab_pf = {params['cab'] * 1e12:.4g}")
    print(f"gab_us = {params['gab'] * 1e6:.4g}")
    resistance, inductance = series_rl(params)
    print(f"rx_ohm = {resistance:.4g}")
    print(f"lx_nh = {inductance * 1e9:.4g}")
    print(f"g0 = {params['gain']:.6f}")
    print(f"vos_mv = {params['offset'] * 1e3:.4g}")
    print(f"beta = {params['beta']:.5f}")
    print(f"tz_ns = {params['tz'] * 1e9:.4g}")
    print(f"tp1_ns = {params['tp1'] * 1e9:.4g}")
    print(f"tp2_ns2 = {params['tp2'] * 1e18:.4g}")
    for k, frequency in enumerate(COPY_FREQUENCIES):
        measured = complex(raw_copy[2 * k], raw_copy[2 * k + 1]) / params["beta"]
        fitted = copy_response(params, frequency)
        print(f"copy_{frequency / 1e6:g}meg_fit_err_pct = {100 * abs(fitted - measured):.3g}")
    print(f"ios_ua = {params['iz_offset'] * 1e6:.4g}")
    print(f"gz_us = {params['gz'] * 1e6:.4g}")
    print(f"cy_pf = {params['cy'] * 1e12:.4g}")
    print(f"cz_pf = {params['cz'] * 1e12:.4g}")
    print(f"cx_pf = {params['cx'] * 1e12:.4g}")
    print(f"cxz_pf = {params['cxz'] * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError, RuntimeError) as error:
        sys.exit(f"model: {error}")
