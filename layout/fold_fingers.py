#!/usr/bin/env python3
"""Folds the parallel fingers of an extracted netlist into one instance with m, for faster simulation."""

import argparse
import re
import sys
from pathlib import Path

# Magic writes one instance per finger. Fingers with the same model, gate, bulk, W, L and the same pair
# of diffusion nets are one device to the simulator once they share m, which halves the work in the
# element. We keep W, L and the per-finger junction areas (the mean of the fingers, so the sums stay
# exact) and use m, not ng: the kit's PSP wrapper takes explicit areas with ng as whole-device values
# and then counts the gate edges differently, which made the element 10% faster than its fingers.
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = ("as", "ad", "ps", "pd")
DEVICE = re.compile(r"^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s*(.*)$")


class FoldError(ValueError):
    pass


def number(text, where):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise FoldError(f"{where}: '{text}' is not a number")
    try:
        return float(found.group(1)) * UNITS.get(found.group(2), 1.0)
    except ValueError:
        raise FoldError(f"{where}: '{text}' is not a number") from None


def parameters(text, where):
    pairs = {}
    for field in text.split():
        if "=" not in field:
            raise FoldError(f"{where}: parameter '{field}' has no value")
        key, value = field.split("=", 1)
        pairs[key.lower()] = value
    for key in ("w", "l") + AREAS:
        if key not in pairs:
            raise FoldError(f"{where}: no {key}")
    if pairs.get("m", "1") not in ("1", "1.0"):
        raise FoldError(f"{where}: already has m={pairs['m']}")
    return pairs


def fold(lines):
    """The netlist with each group of parallel fingers as one instance, in the place of its first finger."""
    out, groups, count = [], {}, 0
    for index, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise FoldError(f"line {index}: continuation lines are not expected in an extracted netlist")
        found = DEVICE.match(line.strip())
        if not found:
            out.append(line)
            continue
        drain, gate, source, bulk, model, rest = found.groups()
        params = parameters(rest, f"line {index}")
        key = (model, gate, bulk, frozenset((drain, source)), number(params["w"], f"line {index}"),
               number(params["l"], f"line {index}"),
               tuple(sorted((k, v) for k, v in params.items() if k not in AREAS + ("w", "l"))))
        if key not in groups:
            groups[key] = {"slot": len(out), "drain": drain, "source": source, "model": model, "gate": gate,
                           "bulk": bulk, "params": params, "sums": dict.fromkeys(AREAS, 0.0), "fingers": 0}
            out.append(None)
        group = groups[key]
        swapped = drain != group["drain"]
        for name in AREAS:
            other = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[name] if swapped else name
            group["sums"][name] += number(params[other], f"line {index}")
        group["fingers"] += 1
        count += 1
    for number_, group in enumerate(groups.values()):
        fingers = group["fingers"]
        kept = " ".join(f"{key}={value}" for key, value in group["params"].items() if key not in AREAS + ("m",))
        areas = " ".join(f"{name}={group['sums'][name] / fingers:.6g}" for name in AREAS)
        out[group["slot"]] = (f"XF{number_} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                              f"{group['model']} {kept} {areas} m={fingers}\n")
    if not count:
        raise FoldError("no transistor found")
    return out, count, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.source).read_text().splitlines(keepends=True)
        folded, fingers, devices = fold(lines)
    except (OSError, FoldError) as failure:
        print(f"fold_fingers: {args.source}: {failure}", file=sys.stderr)
        return 1
    header = f"* folded by layout/fold_fingers.py from {args.source}: {fingers} fingers as {devices} instances\n"
    Path(args.target).write_text(header + "".join(folded))
    print(f"{args.target}: {fingers} fingers as {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
