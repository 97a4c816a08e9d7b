"""Starved inverter stage: a PMOS and an NMOS starving device around a switching inverter, or the inverter alone."""

from . import mos
from .assemble import assemble
from .tech import nm

PORTS = ["in", "out", "pbias", "nbias", "vdd", "vss"]
DEVICES = ("ps", "pi", "ni", "ns")
PLAIN_PORTS = ["in", "out", "vdd", "vss"]
SWITCHES = ("pi", "ni")


def devices(params):
    """The devices that the stage draws: all four, or the switches of a plain inverter."""
    starving = [name for name in ("ps", "ns") if name in params]
    if len(starving) == 1:
        missing = "ns" if starving == ["ps"] else "ps"
        raise ValueError(f"a stage has both starving devices or neither; {starving[0]} is given without {missing}")
    return DEVICES if starving else SWITCHES


def ports(params):
    return PORTS if devices(params) == DEVICES else PLAIN_PORTS


def sizes(params):
    names = devices(params)
    try:
        return {name: (nm(params[name][0]), nm(params[name][1])) for name in names}
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError(f"a stage needs [W, L] in um for each of {', '.join(names)}") from error


def rows(params):
    size = sizes(params)
    if "ps" in size:
        pmos = [mos.Finger("vdd", "pbias", "a", *size["ps"], "ps"), mos.Finger("a", "in", "out", *size["pi"], "pi")]
        nmos = [mos.Finger("vss", "nbias", "b", *size["ns"], "ns"), mos.Finger("b", "in", "out", *size["ni"], "ni")]
    else:
        pmos = [mos.Finger("vdd", "in", "out", *size["pi"], "pi")]
        nmos = [mos.Finger("vss", "in", "out", *size["ni"], "ni")]
    keep = set(ports(params))
    return mos.arrange("n", nmos, "vss", keep), mos.arrange("p", pmos, "vdd", keep)


def layout(name, params):
    nrow, prow = rows(params)
    return assemble(name, [(nrow, True), (prow, False)], ports(params))


def netlist(name, params):
    size = {name: (params[name][0], params[name][1]) for name in sizes(params)}
    p, n = mos.MODEL["p"], mos.MODEL["n"]

    def device(label, drain, gate, source, rail, model):
        return f"x{label} {drain} {gate} {source} {rail} {model} w={size[label][0]:g} l={size[label][1]:g}"

    if "ps" in size:
        body = [
            device("ps", "a", "pbias", "vdd", "vdd", p),
            device("pi", "out", "in", "a", "vdd", p),
            device("ni", "out", "in", "b", "vss", n),
            device("ns", "b", "nbias", "vss", "vss", n),
        ]
    else:
        body = [device("pi", "out", "in", "vdd", "vdd", p), device("ni", "out", "in", "vss", "vss", n)]
    lines = [f".subckt {name} {' '.join(ports(params))}", *body, f".ends {name}"]
    return "\n".join(lines) + "\n"
