"""Stretch filter bench: fifth-order 1.5 MHz Butterworth ladder from four conveyor models."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model  # noqa: E402

F0 = 1.5e6
OMEGA0 = 2 * math.pi * F0

# doubly terminated pi ladder C1 L2 C3 L4 C5, normalised to 1 ohm and 1 rad/s
PROTOTYPE = (0.618034, 1.618034, 2.0, 1.618034, 0.618034)

# Termination level. It keeps the simulated inductors' floating capacitor far above the
# conveyor's Z and Y capacitance while the ladder capacitors stay below 1 nF.
R_TERM = 200.0

# Simulated inductor, two conveyors: B senses V_a through R_SENSE to b and charges the
# integrating node c, which a floating capacitor ties to b; A follows c and drives R_LOSS into a.
# L = R_LOSS * R_SENSE * C, with R_LOSS across it: no two-conveyor CCII- network gives a lossless
# positive floating inductor, so the loss is kept at Q = 10 and the ladder is prewarped for it.
INDUCTOR_Q = 10.0
R_SENSE = 200.0

VBIAS = 0.95
FREQUENCIES = "dec 100 10k 20meg"


def ladder_values(r_term=R_TERM):
    """Butterworth capacitors and inductance for the termination, at F0."""
    c1, l2, c3, l4, c5 = PROTOTYPE
    return {"c1": c1 / (OMEGA0 * r_term), "c3": c3 / (OMEGA0 * r_term), "c5": c5 / (OMEGA0 * r_term),
            "l": l2 * r_term / OMEGA0}


def shunt(admittance):
    return [[1, 0], [admittance, 1]]


def series(impedance):
    return [[1, impedance], [0, 1]]


def ladder_gain(inductor, capacitors, r_term=R_TERM):
    """Output over source voltage of the ladder: source resistor, C1, inductor, C3, inductor, C5
    and the load, with the inductor's chain matrix and the capacitors' admittances given."""
    def product(a, b):
        return [[a[0][0] * b[0][0] + a[0][1] * b[1][0], a[0][0] * b[0][1] + a[0][1] * b[1][1]],
                [a[1][0] * b[0][0] + a[1][1] * b[1][0], a[1][0] * b[0][1] + a[1][1] * b[1][1]]]

    c1, c3, c5 = capacitors
    chain = series(r_term)
    for matrix in (shunt(c1), inductor, shunt(c3), inductor, shunt(c5 + 1 / r_term)):
        chain = product(chain, matrix)
    return 1 / chain[0][0]


def lossy_ladder_gain(frequency, values, r_loss, r_term=R_TERM):
    """Output over source voltage of the ladder whose inductors have r_loss across them."""
    s = 2j * math.pi * frequency
    inductor = series(1 / (1 / (s * values["l"]) + 1 / r_loss))
    return ladder_gain(inductor, [s * values[name] for name in ("c1", "c3", "c5")], r_term)


def copy_terms(frequency, params):
    """g and y of the model's Z current, I_Z = -g*I_X - y*V_X, as its Verilog-A source builds it."""
    s = 2j * math.pi * frequency
    response = params["beta"] * model.copy_response(params, frequency)
    tin = params["cab"] / params["gmo"]
    return response * (1 - s * tin), response * s * (params["cxz"] - s * tin * params["cx"])


def inductor_matrix(frequency, element, params):
    """Chain matrix from node a to node b of the simulated inductor on two model conveyors."""
    s = 2j * math.pi * frequency
    copy, swing = copy_terms(frequency, params)
    resistance, inductance = model.series_rl(params)
    z_x = resistance + s * inductance
    c_float = element["c_float"]
    c_node = params["cz"] + params["cy"]

    def x_voltage(vy, v_end, r_end):
        # the follower behind Z_X, with cx at X and the resistor to v_end
        return (params["gain"] * vy + z_x * v_end / r_end) / (1 + s * params["cx"] * z_x + z_x / r_end)

    def drawn(va, vb):
        # B copies its X current through R_SENSE into c; A's X current through R_LOSS is copied into b
        xb = x_voltage(va, vb, element["r_sense"])
        ix_b = (xb - vb) / element["r_sense"]
        vc = (-copy * ix_b - swing * xb + s * c_float * vb) / (s * (c_float + c_node) + params["gz"])
        xa = x_voltage(vc, va, element["r_loss"])
        ix_a = (xa - va) / element["r_loss"]
        iz_a = -copy * ix_a - swing * xa
        from_a = -ix_a + s * params["cy"] * va
        from_b = -ix_b + s * c_float * (vb - vc) - iz_a + (s * params["cz"] + params["gz"]) * vb
        return from_a, from_b

    y11, y21 = drawn(1, 0)
    y12, y22 = drawn(0, 1)
    return [[-y22 / y21, -1 / y21], [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]]


def conveyor_ladder_gain(frequency, element, params):
    s = 2j * math.pi * frequency
    inductor = inductor_matrix(frequency, element, params)
    return ladder_gain(inductor, [s * element[name] for name in ("c1", "c3", "c5")], element["r_term"])


def corner_frequency(gain, low=1e4, high=2e7):
    """-3 dB frequency of a low-pass gain function, by bisection on a log scale."""
    reference = abs(gain(low))
    target = reference / math.sqrt(2)
    if abs(gain(high)) >= target:
        raise ValueError("no -3 dB point below the top of the range")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def prewarp(corner, low=0.5, high=2.0):
    """Scale k for every L and C (divided by k) that puts corner(k), a -3 dB frequency, at F0."""
    for _ in range(50):
        k = math.sqrt(low * high)
        if corner(k) < F0:
            low = k
        else:
            high = k
    return math.sqrt(low * high)


def scaled_elements(k, params):
    """The ladder's elements for a scale k; the integrating node also carries B's Z and A's Y
    capacitance to ground, so they come off the floating capacitor."""
    values = ladder_values()
    r_loss = INDUCTOR_Q * OMEGA0 * values["l"]
    return {"prewarp": k, "r_term": R_TERM, "r_loss": r_loss, "r_sense": R_SENSE,
            "c_float": values["l"] / k / (r_loss * R_SENSE) - params["cz"] - params["cy"],
            "c1": values["c1"] / k, "c3": values["c3"] / k, "c5": values["c5"] / k}


def design(params):
    """Element values of the conveyor ladder for the model parameters.

    The scale k is found on the ladder of model conveyors, not on the ideal one, because each
    copy's share of X's own swing (cxz) and A's and B's pin capacitance draw part of the
    inductor current from the integrating node's swing, about Q times the inductor voltage,
    and so lower F0 by a few percent.
    """
    def corner(k):
        element = scaled_elements(k, params)
        if element["c_float"] <= 0:
            raise ValueError("the conveyor's Z and Y capacitance exceed the integrating capacitor")
        return corner_frequency(lambda f: conveyor_ladder_gain(f, element, params))

    return scaled_elements(prewarp(corner), params)


# Kit devices. A calibration run at the corner gives the kit's resistance per square and the
# MIM capacitance per area and perimeter, so each element's size is solved for its value.
RES_WIDTH = 5.73
CALIBRATION = """Kit resistor and MIM capacitor calibration
{includes}
Va a 0 dc 1 ac 1
Xr1 a r1 0 sky130_fd_pr__res_high_po W={w} L=10
Vr1 r1 0 0
Xr2 a r2 0 sky130_fd_pr__res_high_po W={w} L=40
Vr2 r2 0 0
Xc1 a c1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Vc1 c1 0 0
Xc2 a c2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Vc2 c2 0 0
.control
op
let r10 = 1/i(vr1)
let r40 = 1/i(vr2)
echo "r10 = $&r10"
echo "r40 = $&r40"
ac lin 1 1meg 1meg
let c10 = imag(i(vc1))/(2*pi*1e6)
let c30 = imag(i(vc2))/(2*pi*1e6)
echo "c10 = $&c10"
echo "c30 = $&c30"
.endc
.end
"""


def calibrate(folder, includes):
    log = model.simulate(CALIBRATION.format(includes=includes, w=RES_WIDTH), folder, "filter_kit")
    r10, r40, c10, c30 = (abs(model.read_figure(log, name)) for name in ("r10", "r40", "c10", "c30"))
    # R = r_end + r_length * L ; C = area * W^2 + perimeter * 4 W
    r_length = (r40 - r10) / 30
    r_end = r10 - 10 * r_length
    perimeter = (c30 - c10 * 9) / (4 * 30 - 9 * 4 * 10)
    area = (c10 - perimeter * 40) / 100
    if not (r_length > 0 and area > 0):
        raise ValueError("calibration: kit values out of range")
    return {"r_end": r_end, "r_length": r_length, "c_area": area, "c_perimeter": perimeter}


def resistor(name, a, b, value, kit):
    length = (value - kit["r_end"]) / kit["r_length"]
    if length < 1:
        raise ValueError(f"{name}: {value:.4g} ohm is too short a resistor")
    return f"X{name} {a} {b} 0 sky130_fd_pr__res_high_po W={RES_WIDTH} L={length:.4f}"


def capacitor(name, a, b, value, kit):
    side = (-4 * kit["c_perimeter"] + math.sqrt((4 * kit["c_perimeter"]) ** 2 + 4 * kit["c_area"] * value)) \
        / (2 * kit["c_area"])
    return f"X{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 W={side:.4f} L={side:.4f}"


def filter_deck(element, kit, includes, osdi, card):
    """The conveyor ladder and, beside it, the ideal Butterworth ladder of the same terminations."""
    ideal = ladder_values()
    lines = [
        "Alconvey stretch filter: fifth-order Butterworth ladder from four conveyors",
        ".control", f"pre_osdi {osdi}", ".endc",
        includes.rstrip("\n"),
        card,
        f"Vin in 0 dc {VBIAS} ac 1",
        f"Vref ref 0 {VBIAS}",
        resistor("rs", "in", "n1", element["r_term"], kit),
        capacitor("c1", "n1", "0", element["c1"], kit),
        capacitor("c3", "n3", "0", element["c3"], kit),
        capacitor("c5", "n5", "0", element["c5"], kit),
        resistor("rl", "n5", "ref", element["r_term"], kit),
    ]
    for label, a, b in (("l2", "n1", "n3"), ("l4", "n3", "n5")):
        lines += [
            f"N{label}b {a} {label}_xb {label}_c 0 ccii",
            resistor(f"{label}_sense", f"{label}_xb", b, element["r_sense"], kit),
            capacitor(f"{label}_float", f"{label}_c", b, element["c_float"], kit),
            f"N{label}a {label}_c {label}_xa {b} 0 ccii",
            resistor(f"{label}_loss", f"{label}_xa", a, element["r_loss"], kit),
        ]
    lines += [
        "* ideal ladder",
        f"Rsi in i1 {R_TERM}",
        f"C1i i1 0 {ideal['c1']:.6g}", f"L2i i1 i3 {ideal['l']:.6g}", f"C3i i3 0 {ideal['c3']:.6g}",
        f"L4i i3 i5 {ideal['l']:.6g}", f"C5i i5 0 {ideal['c5']:.6g}", f"Rli i5 ref {R_TERM}",
        ".control",
        f"ac {FREQUENCIES}",
        "let gain = mag(v(n5))",
        "let ideal = mag(v(i5))",
        "meas ac gain_lf find gain at=10k",
        "meas ac ideal_lf find ideal at=10k",
        "let gain_3db = gain_lf/sqrt(2)",
        "let ideal_3db = ideal_lf/sqrt(2)",
        "meas ac f3db when gain=gain_3db fall=1",
        "meas ac f3db_ideal when ideal=ideal_3db fall=1",
        "wrdata filter_response.dat gain ideal",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    where = model.corner()
    folder = pathlib.Path(where["folder"])
    if not model.OSDI.is_file():
        raise RuntimeError(f"no compiled model {model.OSDI}: run make model")
    includes = f".include {where['header']}\n"

    params = model.parameters(where)
    element = design(params)
    kit = calibrate(folder, includes)
    log = model.simulate(filter_deck(element, kit, includes, model.OSDI, model.model_card(params)),
                         folder, "filter")
    found = {name: model.read_figure(log, name) for name in ("f3db", "f3db_ideal", "gain_lf")}

    print(f"f0_mhz = {found['f3db'] / 1e6:.4f}")
    print(f"ideal_f0_mhz = {found['f3db_ideal'] / 1e6:.4f}")
    print(f"passband_gain = {found['gain_lf']:.4f}")
    print(f"prewarp = {element['prewarp']:.4f}")
    print(f"r_loss_kohm = {element['r_loss'] / 1e3:.4g}")
    print(f"c_float_pf = {element['c_float'] * 1e12:.4g}")
    print(f"c3_pf = {element['c3'] * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError, RuntimeError) as error:
        sys.exit(f"filter: {error}")
