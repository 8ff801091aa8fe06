"""A deck's operating point, found once in a run of its own and handed to its transients as their start."""

import math
import re

import linechar

# At ss, -40 C with wcs passives some decks find no operating point from ngspice's own start (every node
# goes NaN, and gmin and source stepping give up). We search it once in a run of its own. If the plain
# search converges, every node goes to the deck as a nodeset, which ngspice drops once Newton has
# converged, so the deck still finds its own operating point. If only the search with ngspice's node
# shunt converges, the deck starts from that point through .ic instead, because the nodes between two off
# devices are then held by the shunt alone and Newton cannot reach them without it. The shunt never
# stays in the deck.
SHUNT = "1e12"

# The search is Newton, gmin and source stepping. ngspice would go on to a pseudo-transient from zero,
# which at ss, -40 C runs for many minutes and ends in a state that is not an operating point, so it is
# cut to 50 steps of 1 ps here and a search that reached it counts as failed.
PSEUDO_TRANSIENT = "optran 1 1 1 1p 50p 0"
PSEUDO_TRANSIENT_MARK = "Transient op started"

NODE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$", re.MULTILINE)


def op_deck(lines, shunt=None):
    """The deck's title, includes, options and circuit with an op run that prints every node."""
    lines = list(lines)
    if not lines or not lines[0].startswith("*"):
        raise ValueError("a deck starts with its title line")
    options = [f".option rshunt={shunt}"] if shunt else []
    return "\n".join([lines[0], *options, *lines[1:], "", ".control", PSEUDO_TRANSIENT, "op", "print all",
                      "echo @done", "quit", ".endc", ".end"]) + "\n"


def read_voltages(text):
    """{node: volts} from `print all` after an op; branch currents are left out."""
    voltages = {}
    for name, value in NODE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"node {name} printed {value!r}, not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"node {name} is {value} at the operating point")
        voltages[name] = number
    if not voltages:
        raise ValueError("the op run printed no node voltages")
    return voltages


def nodeset_lines(voltages):
    return [f".nodeset v({name})={value:.10g}" for name, value in sorted(voltages.items())]


def start_lines(voltages, shunt):
    """Nodesets for a plain operating point, initial conditions for one that needed the shunt."""
    if not shunt:
        return nodeset_lines(voltages)
    return [f".ic v({name})={value:.10g}" for name, value in sorted(voltages.items())]


def find(lines, workdir, error, failed):
    """(voltages, shunt) of the circuit in lines, plain first and then with the shunt."""
    attempts = []
    for shunt in (None, SHUNT):
        name = "op_shunt" if shunt else "op"
        try:
            stdout, log = linechar.run_deck(op_deck(lines, shunt), workdir, name, error, failed)
            with open(log) as handle:
                if PSEUDO_TRANSIENT_MARK in handle.read():
                    raise error(f"Newton, gmin and source stepping failed (log {log})")
            return read_voltages(stdout), shunt
        except error as exc:
            attempts.append(f"{name}: {exc}")
        except ValueError as exc:
            attempts.append(f"{name}: {exc} (log {workdir}/{name}.log)")
    raise error("no operating point, " + "; ".join(attempts))
