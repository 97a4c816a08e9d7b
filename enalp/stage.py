"""Starved inverter stage: a PMOS and an NMOS starving device around a switching inverter."""

from . import mos
from .assemble import assemble
from .tech import nm

PORTS = ["in", "out", "pbias", "nbias", "vdd", "vss"]
DEVICES = ("ps", "pi", "ni", "ns")


def sizes(params):
    try:
        return {name: (nm(params[name][0]), nm(params[name][1])) for name in DEVICES}
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError(f"a stage needs [W, L] in um for each of {', '.join(DEVICES)}") from error


def rows(params):
    size = sizes(params)
    pmos = [mos.Finger("vdd", "pbias", "a", *size["ps"], "ps"), mos.Finger("a", "in", "out", *size["pi"], "pi")]
    nmos = [mos.Finger("vss", "nbias", "b", *size["ns"], "ns"), mos.Finger("b", "in", "out", *size["ni"], "ni")]
    keep = set(PORTS)
    return mos.arrange("n", nmos, "vss", keep), mos.arrange("p", pmos, "vdd", keep)


def layout(name, params):
    nrow, prow = rows(params)
    return assemble(name, [(nrow, True), (prow, False)], PORTS)


def netlist(name, params):
    size = {name: (params[name][0], params[name][1]) for name in DEVICES}
    p, n = mos.MODEL["p"], mos.MODEL["n"]
    lines = [
        f".subckt {name} {' '.join(PORTS)}",
        f"xps a pbias vdd vdd {p} w={size['ps'][0]:g} l={size['ps'][1]:g}",
        f"xpi out in a vdd {p} w={size['pi'][0]:g} l={size['pi'][1]:g}",
        f"xni out in b vss {n} w={size['ni'][0]:g} l={size['ni'][1]:g}",
        f"xns b nbias vss vss {n} w={size['ns'][0]:g} l={size['ns'][1]:g}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"
