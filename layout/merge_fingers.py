"""Merge the parallel fingers of each device in an extracted netlist into one instance with m and mult."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")


def lines_of(text):
    """Logical lines, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1], values


def merge(body):
    """The lines of one .subckt body, with its parallel MOSFET fingers merged."""
    groups, order, kept = defaultdict(list), [], []
    for line in body:
        if not line[:1] in "Xx":
            kept.append(line)
            continue
        _, nodes, model, values = parse(line)
        if not MOSFET.match(model) or len(nodes) != 4 or {"m", "mult"} & set(values) \
                or values.get("nf", "1") not in ("1", "1.0"):
            kept.append(line)
            continue
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            order.append(key)
        groups[key].append((line, nodes, values))

    merged = []
    for key in order:
        fingers = groups[key]
        first, (drain, gate, source, bulk), values = fingers[0]
        count = len(fingers)
        if count == 1:
            merged.append(first)
            continue

        # each finger's drain-side area goes with the first finger's drain net
        sums = dict.fromkeys(AREAS, 0.0)
        for _, (own_drain, *_), own in fingers:
            flipped = own_drain != drain
            sums["ad"] += float(own.get("as" if flipped else "ad", 0))
            sums["as"] += float(own.get("ad" if flipped else "as", 0))
            sums["pd"] += float(own.get("ps" if flipped else "pd", 0))
            sums["ps"] += float(own.get("pd" if flipped else "ps", 0))
        areas = [f"{k}={sums[k] / count:.6g}" for k in AREAS]
        merged.append(" ".join([first.split()[0], drain, gate, source, bulk, key[0], *areas, f"w={values['w']}",
                                f"l={values['l']}", f"m={count}", f"mult={count}"]))
    return merged, kept


def convert(text):
    out, body, inside = [], [], False
    for line in lines_of(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside, body = True, []
            out.append(line)
        elif lower.startswith(".ends"):
            merged, kept = merge(body)
            out += merged + kept + [line]
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="flat extracted netlist")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    text = args.source.read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{args.source} holds no .subckt")
    header = f"* Written by layout/merge_fingers.py from {args.source.name}; parallel fingers merged into m and mult\n"
    args.out.write_text(header + convert(text))


if __name__ == "__main__":
    main()
