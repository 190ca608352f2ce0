"""Tables and plots of the datasheet: results from a sign-off values.csv, the overshoot map, and the figures."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import MeasurementError, benches, deck, digital, margins, overshoot, spectrum, wrdata  # noqa: E402
from model import bench  # noqa: E402
from model.modulator import OVERSAMPLING, Modulator, Parameters, sine  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIG = ROOT / "signoff" / "modulator.toml"
PLOT_SIZE = (6, 4)
PLOT_DPI = 100
TESTMODE_DECK = ROOT / "bench" / "testmode.sp"
SWEEP_DBFS = np.arange(-100, 1, 5)
SWEEP_TONE = 67
SUPPLY_TT = 1.8
MAP_OVERSHOOTS = (1, 2, 4, 6, 8, 10, 12, 15, 20, 25, 30)

# rows a user of the block reads first; the rest are the benches' own checks
PERFORMANCE = ("sndr", "dynamic_range", "function_tt", "function", "model_agreement", "power", "offset",
               "ota1_thermal_noise", "ota1_flicker_noise", "settling", "phase_margin_dm", "phase_margin_cm",
               "gain_margin_dm", "gain_margin_cm", "phase_margin_dm_2", "phase_margin_cm_2", "gain_margin_dm_2",
               "gain_margin_cm_2", "test_overshoot", "testmode_step", "bias_startup", "bias_running_current",
               "comparator_decision")


# What each bench simulates. signoff's values.csv says "schematic" for every bench that holds a
# block without layout, which in this design is every bench.
SOURCES = {"stb1": "extracted core", "settle1": "extracted core", "offset1": "extracted core",
           "dc": "extracted core", "sine": "extracted core", "loop": "extracted core", "testmode": "extracted core",
           "noise1": "extracted core", "agreement": "model and extracted core", "model": "model",
           "stb2": "extracted CMFB", "startup": "schematic", "comparator": "schematic",
           "rtl": "RTL and routed netlist", "flow": "routed netlist"}

# What a row's figures hold for beyond the limits file's words. The testmode bench does not set the
# bit that the second DAC holds in the transfer period; copies of its deck that also save the DAC's
# selects read it at each corner (extracted core, 2026-12-27). A change to the deck or the circuit can
# move that bit, so it is read again before the tables are regenerated from another run.
CONDITIONS = {"test_overshoot": "with a 1 in the transfer period at tt and ff_hot and a 0 at ss_cold"}


def spec_rows(path):
    """[[spec]] rows of a configuration and the files it includes, in the order they are read."""
    data = tomllib.loads(Path(path).read_text())
    rows = []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += spec_rows(ROOT / included)
    return rows + data.get("spec", [])


def read_values(paths):
    """{row: {where: (value, unit, netlist)}} from one or more values.csv files; a later file wins."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        text = path.read_text()
        if not text.endswith("\n"):
            raise MeasurementError(f"{path} ends in the middle of a line: truncated")
        reader = csv.DictReader(text.splitlines())
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise MeasurementError(f"{path} does not have the header of a sign-off values.csv")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise MeasurementError(f"{path}: {line['row']} at {line['where']} is not a number") from None
            found.setdefault(line["row"], {})[line["where"]] = (value, line["unit"], line["netlist"])
    if not found:
        raise MeasurementError("the values files hold no rows")
    return found


def read_printed(entries, found):
    """Add rows that a bench printed in a run kept out of sign-off, from ROW=CORNER=LOG entries; the logs read."""
    rows = {row["name"]: row for row in spec_rows(CONFIG)}
    logs = []
    for entry in entries:
        parts = entry.split("=", 2)
        if len(parts) != 3 or parts[0] not in rows or parts[1] not in CORNERS:
            raise MeasurementError(f"--printed {entry}: give ROW=CORNER=LOG with a row of the configuration")
        name, corner, log = parts
        figure = rows[name]["figure"].split(".", 1)[1]
        printed = deck.log_values(log)
        if figure not in printed:
            raise MeasurementError(f"{log} prints no {figure}")
        found.setdefault(name, {})[corner] = (printed[figure], rows[name].get("unit", ""), "schematic")
        logs.append(log)
    return logs


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 5)}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"±{high:g}" if low == -high else f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return "none"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def results_table(values, names):
    rows = []
    for row in spec_rows(CONFIG):
        if row["name"] not in names:
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        measured = values.get(row["name"], {})
        by_corner = {corner: [entry for where, entry in measured.items() if re.split(r"[/ :,]", where)[0] == corner]
                     for corner in CORNERS}
        cells, numbers, netlists = [], [], set()
        for corner in CORNERS:
            entries = by_corner[corner]
            numbers += [entry[0] for entry in entries]
            netlists |= {entry[2] for entry in entries}
            if not entries:
                cells.append("–")
            elif len(entries) == 1:
                cells.append(number(entries[0][0]))
            else:
                cells.append(f"{number(min(e[0] for e in entries))} to {number(max(e[0] for e in entries))}")
        judged = sum(bool(by_corner[corner]) for corner in CORNERS)
        low = number(min(numbers)) if judged > 1 else "–"
        high = number(max(numbers)) if judged > 1 else "–"
        unit = row.get("unit", "") or "–"
        source = SOURCES.get(row["figure"].split(".")[0], ", ".join(sorted(netlists))) if netlists else "not run"
        about = ", ".join(part for part in (row.get("about", ""), CONDITIONS.get(row["name"], "")) if part)
        rows.append([f"``{name}``", about, unit, limit_text(row), *cells, low, high, source])
    header = ["Row", "Figure", "Unit", "Limit", "tt (typ)", "ss_cold", "ff_hot", "Min", "Max", "Source"]
    return list_table(header, rows, widths=[14, 30, 6, 8, 8, 8, 8, 6, 6, 8])


def map_tables():
    """The map at each corner, and a sentence for each corner whose step the network cannot reproduce."""
    tables, missing = {}, []
    for corner in CORNERS:
        try:
            tables[corner] = overshoot.table(overshoot.corner_network(corner))
        except MeasurementError as error:
            missing.append(f"No map at {corner}: {error}.")
    if not tables:
        raise MeasurementError("no corner's network gives a map")
    return tables, missing


def map_table(tables, missing):
    rows = []
    for pad in MAP_OVERSHOOTS:
        cells = [str(pad)]
        for corner in CORNERS:
            try:
                cells.append(f"{tables[corner].phase_margin(pad):.1f}" if corner in tables else "none")
            except MeasurementError:
                cells.append("–")
        rows.append(cells)
    text = list_table(["Pad overshoot (%)"] + [f"Phase margin at {corner} (deg)" for corner in CORNERS], rows)
    return text + ("\n" + "\n".join(missing) + "\n" if missing else "")


def write_results(out, values_paths, values, label, map_folder=None):
    tables, missing = map_tables()
    if map_folder:
        Path(map_folder).mkdir(parents=True, exist_ok=True)
        for corner, table in tables.items():
            (Path(map_folder) / f"overshoot_map_{corner}.csv").write_text(table.text())
    checks = [row["name"] for row in spec_rows(CONFIG) if row["name"] not in PERFORMANCE]
    sources = ", ".join(str(Path(path)) for path in values_paths)
    literal = ", ".join(f"``{Path(path)}``" for path in values_paths)
    read = f"From the {label}, read from {literal}."
    text = [f".. Generated by doc/datasheet.py from {sources} and analysis/overshoot.py; do not edit.", "",
            ".. performance-start", "", read, "", results_table(values, PERFORMANCE), ".. performance-end", "",
            ".. checks-start", "", read, "", results_table(values, checks), ".. checks-end", "",
            ".. map-start", "", map_table(tables, missing), ".. map-end", ""]
    (out / "datasheet_results.rst").write_text("\n".join(text))


# plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI)
    pyplot.close(fig)


def plot_sndr(parameters_path, path):
    parameters = Parameters.load(parameters_path)
    sndr = [bench.sndr_at(parameters, dbfs, SWEEP_TONE, bench.SEED + index) for index, dbfs in enumerate(SWEEP_DBFS)]
    pyplot = figure()
    fig, axes = pyplot.subplots(figsize=PLOT_SIZE)
    axes.plot(SWEEP_DBFS, sndr, "o-", markersize=3)
    axes.set_xlabel("input amplitude (dBFS, 0 dBFS = 0.8 V peak differential)")
    axes.set_ylabel("SNDR in 8 kHz (dB)")
    axes.set_title(f"SNDR against amplitude, model at {parameters.corner}, tone in bin {SWEEP_TONE} of {bench.LENGTH}")
    axes.grid(True, alpha=0.3)
    save(pyplot, fig, path)


def bits_from_run(path, deck_path, supply):
    values = deck.params(deck_path)
    nreset, nsettle, nrecord, tone = deck.need(values, "nreset", "nsettle", "nrecord", "tonebin")
    bits = digital.to_bits(wrdata.column(wrdata.read(path), "v(bs)"), supply)
    return benches.record(bits, nreset + nsettle, nrecord), int(tone)


def plot_spectrum(bits, tone, title, path):
    levels = spectrum.bits_to_levels(bits)
    length = len(levels)
    sndr = spectrum.sndr_db(levels, tone, OVERSAMPLING)
    window = spectrum.hann(length)
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    # full scale is a sine of amplitude 1 on the +-1 levels
    full_scale = (window.sum() / 2) ** 2
    frequency = np.arange(len(power)) * 2.048e6 / length
    pyplot = figure()
    fig, axes = pyplot.subplots(figsize=PLOT_SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.axvline(8e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], 1.024e6)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin, Hann)")
    axes.set_title(f"{title}, SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(True, alpha=0.3)
    save(pyplot, fig, path)


def plot_loop_gain(folder, title, path):
    frequency, gain = benches.loop_response(Path(folder), "dm", "main")
    found = margins.margins(frequency, gain, fstop=benches.BREAK_FSTOP)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    pyplot = figure()
    fig, (upper, lower) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    upper.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    upper.set_title(f"{title}: {found.crossover_hz / 1e6:.1f} MHz, {found.phase_margin_deg:.1f} deg, "
                    f"{found.gain_margin_db:.1f} dB", fontsize=9)
    lower.semilogx(frequency, phase)
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_xlim(1e3, 1e9)
    lower.set_ylim(-360, 10)
    for axes in (upper, lower):
        axes.axvline(found.crossover_hz, color="grey", linestyle="--", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    save(pyplot, fig, path)


def plot_step(folder, title, path):
    values = deck.params(TESTMODE_DECK)
    period, nframe = deck.need(values, "period", "nframe")
    waves = wrdata.read(Path(folder) / "frame.txt")
    time = wrdata.column(waves, "time")
    pad = wrdata.column(waves, "v(tp)") - wrdata.column(waves, "v(tn)")
    integrator = wrdata.column(waves, "v(xdut.y1p)") - wrdata.column(waves, "v(xdut.y1n)")
    start = (nframe + 8.6) * period
    inside = (time >= start - 20e-9) & (time <= start + 200e-9)
    pad_start, integrator_start = np.interp(start, time, pad), np.interp(start, time, integrator)
    pyplot = figure()
    fig, axes = pyplot.subplots(figsize=PLOT_SIZE)
    axes.plot(1e9 * (time[inside] - start), 1e3 * (integrator[inside] - integrator_start), label="y1p - y1n")
    axes.plot(1e9 * (time[inside] - start), 1e3 * (pad[inside] - pad_start), label="tp - tn")
    axes.set_xlabel("time from clk falling in frame period 8 (ns)")
    axes.set_ylabel("change from the start (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend()
    axes.grid(True, alpha=0.3)
    save(pyplot, fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", nargs="+", required=True, help="values.csv of a signoff run or sim")
    parser.add_argument("--printed", nargs="*", default=[], metavar="ROW=CORNER=LOG",
                        help="a row's figure as its bench printed it in a run outside sign-off (make sine, make agreement)")
    parser.add_argument("--parameters", required=True, help="the model's parameters.json at tt")
    bits = parser.add_mutually_exclusive_group(required=True)
    bits.add_argument("--bits", help="bits.txt of a sine run, with --deck")
    bits.add_argument("--model-spectrum", action="store_true", help="the model's bits in place of a transistor run")
    parser.add_argument("--deck", default=str(ROOT / "bench" / "sine16k.sp"), help="the deck that wrote --bits")
    parser.add_argument("--bits-label", default="sine16k at tt, schematic", help="the run that wrote --bits")
    parser.add_argument("--stb1", required=True, help="run folder of stb1 at tt (dm_v_main.txt, dm_i_main.txt)")
    parser.add_argument("--testmode", required=True, help="run folder of testmode at tt (frame.txt)")
    parser.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"],
                        help="how the first integrator was simulated in the stb1 and testmode runs")
    parser.add_argument("--label", required=True, help="the run that wrote --values, as the tables name it")
    parser.add_argument("--date", required=True, help="the date of the stb1 and testmode runs, for the plots")
    parser.add_argument("--map-csv", help="a folder for the map at each corner as CSV, for a tester's program")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        values = read_values(options.values)
        logs = read_printed(options.printed, values)
        write_results(out, options.values + logs, values, options.label, options.map_csv)
        plot_sndr(options.parameters, out / "datasheet_sndr.png")
        if options.bits:
            found, tone = bits_from_run(options.bits, options.deck, SUPPLY_TT)
            title = f"{options.bits_label}, {len(found)} samples"
        else:
            parameters = Parameters.load(options.parameters)
            length, tone = 16384, 21
            amplitude = bench.full_scale(parameters) * 10 ** (bench.AMPLITUDE_DBFS / 20)
            found = Modulator(parameters, seed=bench.SEED).run(sine(amplitude, tone, length))
            title = f"model at {parameters.corner}, -6 dBFS, {length} samples (stand-in for the transistor run)"
        plot_spectrum(found, tone, title, out / "datasheet_spectrum.png")
        plot_loop_gain(options.stb1, f"stb1 at tt, {options.netlist}, {options.date}", out / "datasheet_loop_gain.png")
        plot_step(options.testmode, f"testmode at tt, {options.netlist}, {options.date}", out / "datasheet_step.png")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
