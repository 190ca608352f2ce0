#!/usr/bin/env python3
"""Gate delay tables for the sky130_fd_sc_hd cells of the clock generator.

Every cell is driven from a kit inverter (so the input edge is a real one) and
loaded with a capacitor to vss. One ngspice run a corner measures the 50%
propagation delay and the 20-80% output slew, rising and falling, and writes
sizing/delay_<corner>.csv.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.71, -40),
    "ff_hot": ("ff", 1.89, 85),
}

LOADS_FF = [2, 10, 25, 50, 100, 250]

# cell, switching input, other inputs held at their non-controlling level
CELL_LIST = [
    ("inv_1", "A", {}),
    ("inv_2", "A", {}),
    ("nor2_1", "A", {"B": 0}),
    ("nand2_1", "A", {"B": 1}),
    ("nand3_1", "A", {"B": 1, "C": 1}),
    ("dlxtp_1", "D", {"GATE": 1}),
]

INVERTING = {"inv", "nand2", "nand3", "nor2"}
PERIOD_NS = 40
EDGE_NS = 0.05


def kit_files():
    """The kit's model library and standard-cell netlist, under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("delay.py: PDK_ROOT is not set; point it at the folder that holds sky130A")
    models = os.path.join(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    cells = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for path in (models, cells):
        if not os.path.isfile(path):
            sys.exit(f"delay.py: no sky130A file at {path}")
    return models, cells


def cell_ports(cells):
    """Port list of every cell in the kit's SPICE file."""
    ports = {}
    with open(cells) as handle:
        for line in handle:
            if line.startswith(".subckt sky130_fd_sc_hd__"):
                fields = line.split()
                ports[fields[1][len("sky130_fd_sc_hd__"):]] = fields[2:]
    return ports


def output_pin(pins):
    for name in ("Y", "X", "Q"):
        if name in pins:
            return name
    raise ValueError("no output pin in %s" % pins)


def is_inverting(cell):
    return cell.rsplit("_", 1)[0] in INVERTING


def build_deck(corner, ports, models, cells):
    process, vdd, temp = CORNERS[corner]
    lines = [
        "* gate delay tables, corner %s" % corner,
        ".lib %s %s" % (models, process),
        ".include %s" % cells,
        ".temp %g" % temp,
        "vdd vdd 0 %g" % vdd,
        "vss vss 0 0",
        "vin in 0 pulse(0 %g 1n %gn %gn %gn %gn)"
        % (vdd, EDGE_NS, EDGE_NS, PERIOD_NS / 2 - EDGE_NS, PERIOD_NS),
    ]
    measures = []
    for cell, pin, others in CELL_LIST:
        pins = ports[cell]
        out = output_pin(pins)
        for load in LOADS_FF:
            tag = "%s_%d" % (cell, load)

            # two kit inverters give a real input edge at the cell pin
            lines.append("xpre_%s in vss vss vdd vdd pre_%s sky130_fd_sc_hd__inv_1" % (tag, tag))
            lines.append("xdrv_%s pre_%s vss vss vdd vdd a_%s sky130_fd_sc_hd__inv_2" % (tag, tag, tag))
            nets = []
            for name in pins:
                if name == pin:
                    nets.append("a_%s" % tag)
                elif name == out:
                    nets.append("y_%s" % tag)
                elif name in ("VGND", "VNB"):
                    nets.append("vss")
                elif name in ("VPB", "VPWR"):
                    nets.append("vdd")
                elif name in others:
                    nets.append("vdd" if others[name] else "vss")
                else:
                    nets.append("nc_%s_%s" % (tag, name))
            lines.append("x_%s %s sky130_fd_sc_hd__%s" % (tag, " ".join(nets), cell))
            lines.append("cl_%s y_%s vss %gf" % (tag, tag, load))

            # input rises at the first crossing and falls at the second
            rise_cross, fall_cross = (2, 1) if is_inverting(cell) else (1, 2)
            half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
            measures += [
                "meas tran %s_tr trig v(a_%s) val=%g cross=%d targ v(y_%s) val=%g rise=1"
                % (tag, tag, half, rise_cross, tag, half),
                "meas tran %s_tf trig v(a_%s) val=%g cross=%d targ v(y_%s) val=%g fall=1"
                % (tag, tag, half, fall_cross, tag, half),
                "meas tran %s_sr trig v(y_%s) val=%g rise=1 targ v(y_%s) val=%g rise=1"
                % (tag, tag, low, tag, high),
                "meas tran %s_sf trig v(y_%s) val=%g fall=1 targ v(y_%s) val=%g fall=1"
                % (tag, tag, high, tag, low),
            ]
    lines += [
        ".control",
        "set num_threads=1",
        "tran 5p %gn" % (PERIOD_NS + 1),
    ]
    lines += measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(corner, ports, workdir, models, cells):
    deck = os.path.join(workdir, "delay_%s.cir" % corner)
    with open(deck, "w") as handle:
        handle.write(build_deck(corner, ports, models, cells))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True
    )
    values = {}
    for match in re.finditer(r"^(\S+_t[rf]|\S+_s[rf])\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def write_table(corner, values, folder):
    path = os.path.join(folder, "delay_%s.csv" % corner)
    process, vdd, temp = CORNERS[corner]
    rows = [
        "# generated by sizing/delay.py: %s, %g V, %g C; delay at 50%%, slew 20-80%%, input from a kit inv_2"
        % (process, vdd, temp),
        "cell,load_ff,tpd_rise_ps,tpd_fall_ps,slew_rise_ps,slew_fall_ps",
    ]
    missing = []
    for cell, _, _ in CELL_LIST:
        for load in LOADS_FF:
            tag = ("%s_%d" % (cell, load)).lower()
            figures = []
            for suffix in ("tr", "tf", "sr", "sf"):
                key = "%s_%s" % (tag, suffix)
                if key not in values:
                    missing.append(key)
                    figures.append("")
                else:
                    figures.append("%.1f" % (values[key] * 1e12))
            rows.append("%s,%d,%s" % (cell, load, ",".join(figures)))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return path, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--out", default=HERE, help="folder for the tables")
    args = parser.parse_args()

    models, cells = kit_files()
    ports = cell_ports(cells)
    failed = False
    with tempfile.TemporaryDirectory(prefix="delay_") as workdir:
        for corner in args.corner or list(CORNERS):
            values = run_corner(corner, ports, workdir, models, cells)
            path, missing = write_table(corner, values, args.out)
            print("%s: %d figures, %d missing" % (path, len(values), len(missing)))
            if missing:
                failed = True
                print("  missing: %s" % " ".join(missing[:8]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
