"""Figures from the waveforms of the plain decks"""
import argparse
import math
import os
import sys
from pathlib import Path

from seaquad import measure
from seaquad.measure import MeasureError
from seaquad.benches import detrended_tone

BOLTZMANN = 1.380649e-23
T0 = 290.0
S11_BANDS_HZ = (3.432e9, 3.96e9, 4.488e9)
S11_OFFSETS_HZ = (-240e6, 100e6, 240e6)


def run_folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set") from None


def convert(arguments):
    data = measure.read_wrdata(run_folder() / "out.txt", 2)
    t = data[0]
    gains = [measure.conversion_gain_db(abs(detrended_tone(t, v, arguments.tone, arguments.start, t[-1])),
                                        arguments.prf) for v in data[1:]]
    print(f"convert: I {gains[0]:.3f} dB, Q {gains[1]:.3f} dB")
    measure.print_figure("gain_i_db", gains[0])
    measure.print_figure("gain_q_db", gains[1])
    measure.print_figure("gain_db", measure.worst(gains, "min"))


def s11(arguments):
    figures = []
    for band, centre in enumerate(S11_BANDS_HZ):
        data = measure.read_wrdata(run_folder() / f"s11_band{band}.txt", 2)
        t, port, source = data
        current = [(source_value - port_value) / 50.0 for source_value, port_value in zip(source, port)]
        for offset in S11_OFFSETS_HZ:
            freq = centre + offset
            voltage = measure.windowed_tone(t, port, freq, arguments.start, t[-1])
            into = measure.windowed_tone(t, current, freq, arguments.start, t[-1])
            figure = measure.s11_db(voltage, into, direction="into")
            print(f"s11: {freq / 1e9:.3f} GHz {figure:.2f} dB")
            figures.append(figure)
    measure.print_figure("s11_db", measure.worst(figures, "max"))


def noise(arguments):
    """DSB noise figure from the baseband noise density and the conversion gain, an estimate."""
    folder = run_folder()
    density = _noise_density(folder / "noise.txt")
    data = measure.read_wrdata(folder / "gain.txt", 2)
    t = data[0]
    gain_db = measure.conversion_gain_db(abs(detrended_tone(t, data[1], arguments.tone, arguments.start, t[-1])),
                                         arguments.prf)

    # both sidebands carry the 50 ohm source noise to the output
    source = 2 * (10 ** (gain_db / 20) / 2) ** 2 * 4 * BOLTZMANN * T0 * 50
    figure = 10 * math.log10(1 + density ** 2 / source)
    print(f"noise: estimate from .noise at the stopped-LO operating point, gain {gain_db:.2f} dB, "
          f"output {density * 1e9:.2f} nV/rtHz")
    measure.print_figure("nf_dsb_db", figure)


def _noise_density(path):
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"noise: {error}") from None
    values = [row[1] for row in rows if len(row) == 2 and measure._is_number(row[1])]
    if len(values) != 1 or not math.isfinite(float(values[0])) or float(values[0]) <= 0:
        raise MeasureError(f"noise: expected one positive noise density in {path.name}")
    return float(values[0])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m seaquad.post")
    parser.add_argument("bench", choices=("convert", "s11", "noise"))
    parser.add_argument("--tone", type=float, default=100e6)
    parser.add_argument("--prf", type=float, default=-30.0)
    parser.add_argument("--start", type=float, default=20e-9)
    arguments = parser.parse_args()
    try:
        {"convert": convert, "s11": s11, "noise": noise}[arguments.bench](arguments)
    except MeasureError as error:
        sys.exit(f"{arguments.bench}: {error}")


if __name__ == "__main__":
    main()
