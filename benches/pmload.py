"""Load bench: the loop bench's phase margin and the step bench's overshoot against the
capacitance at X, and the load where a straight line between the two runs that bracket 45 deg
crosses it (cmax45_pf, an estimate, not a run at that load). Both benches run at each load, with
their cload parameter set."""
import pathlib
import sys

import model

# pF at X, from the bench's 3 pF to the 50 pF that a probe and a cable can bring
LOADS_PF = (3, 5, 7, 10, 15, 20, 30, 40, 50)
MARGIN_DEG = 45.0


def set_load(deck, bench, load_pf):
    default = ".param cload=3p"
    if deck.count(default) != 1:
        raise ValueError(f"{bench}.sp: no single line '{default}'")
    return deck.replace(default, f".param cload={load_pf:g}p")


def load_deck(includes, load_pf):
    """The loop bench, which places the blocks itself, with the corner's includes after its title
    and its load at X set."""
    title, body = (model.BENCHES / "loop.sp").read_text().split("\n", 1)
    return set_load(f"{title}\n{includes}{body}", "loop", load_pf)


def step_deck(includes, load_pf):
    """The step bench on the whole conveyor, with its load at X set."""
    return set_load(model.bench_deck("step", includes + f".include {model.TOP}\n"), "step", load_pf)


def largest_load(loads, margins, limit=MARGIN_DEG):
    """The load at which the margin first falls to the limit, linear between the two runs that
    bracket it; None when every run keeps the limit. A first run below the limit raises."""
    if margins[0] < limit:
        raise ValueError(f"{margins[0]:.1f} deg at {loads[0]} pF: below {limit} deg at the smallest load")
    for k in range(1, len(loads)):
        if margins[k] < limit:
            c0, c1 = loads[k - 1], loads[k]
            m0, m1 = margins[k - 1], margins[k]
            return c0 + (c1 - c0) * (m0 - limit) / (m0 - m1)
    return None


def main():
    where = model.corner()
    folder = pathlib.Path(where["folder"])
    includes = f".include {where['header']}\n.include {where['netlist']}\n"
    margins = []
    overshoots = []
    for load in LOADS_PF:
        log = model.simulate(load_deck(includes, load), folder, f"loop_{load}p")
        margin = model.read_figure(log, "pm_deg")
        margins.append(margin)
        print(f"pm_{load}p_deg = {margin:.2f}")
        log = model.simulate(step_deck(includes, load), folder, f"step_{load}p")
        overshoot = model.read_figure(log, "overshoot_pct")
        overshoots.append(overshoot)
        print(f"os_{load}p_pct = {overshoot:.2f}")
    (folder / "pmload.dat").write_text("".join(
        f"{load:g} {margin:.4f} {overshoot:.4f}\n" for load, margin, overshoot in zip(LOADS_PF, margins, overshoots)))
    largest = largest_load(LOADS_PF, margins)
    if largest is None:
        print(f"every load up to {LOADS_PF[-1]} pF keeps {MARGIN_DEG:g} deg: no cmax45_pf")
    else:
        print(f"cmax45_pf = {largest:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError, RuntimeError) as error:
        sys.exit(f"pmload: {error}")
