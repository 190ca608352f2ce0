"""Command benches of the behavioural model: model (SNDR and dynamic range) and agreement (bit density)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from analysis import MeasurementError, deck, digital, spectrum
from analysis.benches import period_bits, record

from . import characterise, decks
from .modulator import OVERSAMPLING, Modulator, ParameterError, Parameters, sine

LENGTH = 65536
# four tones across the band of 256 bins; odd bins, so each is coprime with the record
TONES = (13, 67, 131, 211)
AMPLITUDE_DBFS = -6.0
# small inputs for the noise floor, above the region of idle tones
FLOOR_DBFS = (-60.0, -50.0, -40.0)
FLOOR_TONE = 67
SEED = 1

AGREEMENT_DECK = decks.ROOT / "bench" / "agreement.spice"
# the whole circuit's 521 periods, with room for a loaded machine
CIRCUIT_MINUTES = 45


def show(name, value):
    print(f"{name} = {value:.6g}")


def full_scale(parameters):
    return parameters.vref_v


def sndr_at(parameters, dbfs, tone, seed):
    amplitude = full_scale(parameters) * 10 ** (dbfs / 20)
    bits = Modulator(parameters, seed=seed).run(sine(amplitude, tone, LENGTH))
    return spectrum.sndr_db(spectrum.bits_to_levels(bits), tone, OVERSAMPLING)


def model_figures(parameters):
    """Lowest SNDR of the four tones at -6 dBFS, and the dynamic range from the floor at small inputs."""
    figures = {}
    for index, tone in enumerate(TONES):
        figures[f"sndr_tone{tone}_db"] = sndr_at(parameters, AMPLITUDE_DBFS, tone, SEED + index)
    figures["sndr_db"] = min(figures[f"sndr_tone{tone}_db"] for tone in TONES)
    floors = []
    for index, dbfs in enumerate(FLOOR_DBFS):
        value = sndr_at(parameters, dbfs, FLOOR_TONE, SEED + 10 + index)
        figures[f"sndr_{abs(dbfs):.0f}dbfs_db"] = value
        floors.append(value - dbfs)
    figures["dr_db"] = min(floors)
    return figures


def agreement_deck(folder):
    text = decks.head("* agreement: whole modulator at 0.25 full scale from reset") + decks.inline(
        f".include {AGREEMENT_DECK}\n.end\n")
    return characterise.simulate(folder, "circuit", text, minutes=CIRCUIT_MINUTES)


def model_density(parameters, volts, periods):
    return digital.density(Modulator(parameters, seed=SEED).run(np.full(periods, volts)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agreement"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--parameters", help="a parameter file to use in place of the block simulations")
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    try:
        if options.parameters:
            parameters = Parameters.load(options.parameters)
        else:
            parameters = characterise.characterise(folder)
            parameters.save(folder / "parameters.json")
        for name in ("a1", "a2", "b2", "offset_v", "hysteresis_v", "settle_s"):
            print(f"{name} {getattr(parameters, name):.6g}", file=sys.stderr)
        for name in ("ota1", "ota2"):
            amplifier = getattr(parameters, name)
            print(f"{name}: gain {amplifier.gain:.4g}, swing {amplifier.swing_v:.3f} V, crossover "
                  f"{amplifier.crossover_hz / 1e6:.2f} MHz, phase margin {amplifier.phase_margin_deg:.1f} deg, "
                  f"feedback {amplifier.feedback:.3f}, slew {amplifier.slew_v_per_s / 1e6:.1f} V/us", file=sys.stderr)

        if options.bench == "model":
            for name, value in model_figures(parameters).items():
                show(name, value)
        else:
            nreset, nrecord, volts = deck.need(deck.params(AGREEMENT_DECK), "nreset", "nrecord", "udiff")
            circuit = agreement_deck(folder)
            bits = record(period_bits(circuit, float(characterise.environment("SIGNOFF_VDD"))), nreset, nrecord)
            circuit_density = digital.density(bits)
            density = model_density(parameters, volts, int(nrecord))
            show("circuit_density", circuit_density)
            show("model_density", density)
            show("density_error", abs(density - circuit_density))
    except (MeasurementError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
