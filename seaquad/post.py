"""Figures from the waveforms of the plain decks"""
import argparse
import math
import os
import sys
from pathlib import Path

from seaquad import measure
from seaquad.measure import MeasureError
from seaquad.benches import detrended_tone
from seaquad.run import BANDS_HZ, RF_DBM, ROOT, TONE_HZ, TRIM_LO_HZ, read_params

S11_BANDS_HZ = BANDS_HZ
S11_OFFSETS_HZ = (-240e6, 100e6, 240e6)


def run_folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set") from None


def convert_phasors(folder, tone, prf, start, lo_hz):
    """Tone phasors and gains in dB of I and Q, from a convert deck's out.txt, with the LO
    feedthrough at lo_hz fitted out."""
    data = measure.read_wrdata(folder / "out.txt", 2)
    t = data[0]
    phasors = [detrended_tone(t, v, tone, start, t[-1], lo_hz=lo_hz) for v in data[1:]]
    return phasors, [measure.conversion_gain_db(abs(phasor), prf) for phasor in phasors]


def convert(arguments):
    phasors, gains = convert_phasors(run_folder(), arguments.tone, arguments.prf, arguments.start, arguments.lo)

    # Q leads I by 90 degrees when the RF lies above the LO and LO90 lags LO0, as on the board
    iq_gain, quad_phase = measure.iq_balance(*phasors)
    print(f"convert: I {gains[0]:.3f} dB, Q {gains[1]:.3f} dB, Q over I {iq_gain:.3f} dB at {quad_phase:.2f} deg")
    measure.print_figure("gain_i_db", gains[0])
    measure.print_figure("gain_q_db", gains[1])
    measure.print_figure("gain_db", measure.worst(gains, "min"))
    measure.print_figure("iq_gain_db", iq_gain)
    measure.print_figure("quad_phase_deg", quad_phase)


def s11_tones(folder, start):
    """S11 in dB at every tone of the s11 deck, band by band."""
    figures = []
    for band, centre in enumerate(S11_BANDS_HZ):
        data = measure.read_wrdata(folder / f"s11_band{band}.txt", 2)
        t, port, source = data
        current = [(source_value - port_value) / 50.0 for source_value, port_value in zip(source, port)]
        for offset in S11_OFFSETS_HZ:
            freq = centre + offset
            voltage = measure.windowed_tone(t, port, freq, start, t[-1])
            into = measure.windowed_tone(t, current, freq, start, t[-1])
            figure = measure.s11_db(voltage, into, direction="into")
            print(f"s11: {freq / 1e9:.3f} GHz {figure:.2f} dB")
            figures.append(figure)
    return figures


def s11(arguments):
    measure.print_figure("s11_db", measure.worst(s11_tones(run_folder(), arguments.start), "max"))


# start-up cases, as driven by benches/startup.sp
START_FIRST_S = 20e-9
START_REARM_S = 620e-9
START_RAMP_S = 10e-6
START_REFERENCE_S = (580e-9, 595e-9)
START_TOLERANCE = 0.02
# the probed diode XMB1 holds three 1u/1u fingers, so 1 uA a finger
START_FLOOR_A = 3e-6
START_GUARD_S = 1e-9
START_CASES = (("edge", "start_edge.txt", START_FIRST_S, "wake"),
               ("rearm", "start_edge.txt", START_REARM_S, "wake"),
               ("ramp 0.7 V", "start_ramp07.txt", START_RAMP_S, None),
               ("ramp 0.9 V", "start_ramp09.txt", START_RAMP_S, None),
               ("toggled", "start_toggle.txt", START_RAMP_S, None))
START_NODES = ("VBIAS", "VCM", "VSF")


def startup(arguments):
    """Bias settling after EN against the settled values of the full-supply run."""
    folder = run_folder()
    runs = {}
    for _, name, _, _ in START_CASES:
        if name not in runs:
            runs[name] = measure.read_wrdata(folder / name, 5)
    edge = runs["start_edge.txt"]
    t = edge[0]
    reference = [measure.mean(t, edge[column], *START_REFERENCE_S) for column in (1, 2, 3)]
    print("startup: reference " + ", ".join(f"{node} {value:.4f} V" for node, value in zip(START_NODES, reference)))

    times, releases, unsettled = [], [], []
    for case, name, t_from, stop in START_CASES:
        data = runs[name]
        t = data[0]
        if stop == "wake":
            # judged while WAKE holds the boost, up to 1 ns before WAKE starts to fall,
            # because WAKEB releases the boost ahead of WAKE; the wake bench judges the release
            end = t_from + measure.falling_edge(t, data[4], t_from, 0.95 * float(data[4].max())) - START_GUARD_S
        else:
            end = t[-1] if stop is None else stop
        window = t <= end
        current = float(data[5][window][-1])
        settle = []
        for column, target in zip((1, 2, 3), reference):
            if current < START_FLOOR_A:
                settle.append(math.inf)
            elif abs(float(data[column][window][-1]) - target) > START_TOLERANCE * abs(target):
                # still outside the band when the judged window closes: the whole window is a lower bound
                settle.append(math.inf)
            else:
                settle.append(measure.settle_time(t[window], data[column][window], t_from, target, START_TOLERANCE))
        print(f"startup: {case}: " + ", ".join(f"{node} {value * 1e9:.1f} ns"
                                               for node, value in zip(START_NODES, settle))
              + f", multiplier {current * 1e6:.2f} uA", flush=True)
        if current < START_FLOOR_A or math.isinf(max(settle)):
            if current < START_FLOOR_A:
                print(f"startup: {case}: the multiplier carries {current * 1e6:.3f} uA, "
                      f"under the {START_FLOOR_A * 1e6:g} uA floor")
            unsettled.append(case)
            times.append(end - t_from)
        else:
            times.append(max(settle))
        if stop == "wake" and case not in unsettled:
            # settling through the release of WAKE, printed only
            full = t <= (START_REFERENCE_S[1] if t_from < START_REFERENCE_S[0] else t[-1])
            releases.append(max(measure.settle_time(t[full], data[column][full], t_from, target, START_TOLERANCE)
                                for column, target in zip((1, 2, 3), reference)))

    # WAKE after the first edge and after the 20 ns gap
    t, wake = edge[0], edge[4]
    threshold = 0.5 * float(wake.max())
    width = measure.falling_edge(t, wake, START_FIRST_S, threshold)
    rearm = measure.falling_edge(t, wake, START_REARM_S, threshold)
    print(f"startup: WAKE {width * 1e9:.1f} ns after the first edge, {rearm * 1e9:.1f} ns after the 20 ns gap")
    if unsettled:
        # a generator that never starts is printed as failing, with the judged window as a lower bound
        measure.print_figure("start_ns", measure.worst([value * 1e9 for value in times], "max"),
                             "(at least: not started or not settled in " + ", ".join(unsettled) + ")")
    else:
        measure.print_figure("start_ns", measure.worst([value * 1e9 for value in times], "max"))
    measure.print_figure("wake_width_ns", width * 1e9)
    measure.print_figure("rearm_ratio", rearm / width)
    if releases:
        measure.print_figure("release_ns", measure.worst([value * 1e9 for value in releases], "max"))
    else:
        print("startup: release not judged, since no edge case started")


# LO start-up, as driven by benches/lostart.sp
LO_EN_S = 5e-9
LO_HZ = 4.488e9
LO_TOLERANCE = 0.05
LO_FINAL_PERIODS = 10
LO_FULL_FRACTION = 0.8
LO_NODES = ("LOIP", "LOIN", "LOQP", "LOQN")


def lostart(arguments):
    """Time from the EN edge until each switch-gate swing stays within 5 % of its final value."""
    data = measure.read_wrdata(run_folder() / "lo.txt", 4)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"lostart: no supply in SIGNOFF_VDD: {error}") from None
    t = data[0]
    times = []
    for node, v in zip(LO_NODES, data[1:]):
        middles, swings = measure.cycle_swing(t, v, LO_HZ, LO_EN_S, t[-1])
        final = float(swings[-LO_FINAL_PERIODS:].mean())
        if final < LO_FULL_FRACTION * vdd:
            raise MeasureError(f"lostart: {node} ends at {final:.3f} V of swing, under "
                               f"{LO_FULL_FRACTION:g} of the {vdd:g} V supply")
        # each swing stands at the middle of its period
        start = middles[0] - LO_EN_S + measure.settle_time(middles, swings, middles[0], final, LO_TOLERANCE)
        print(f"lostart: {node} swing {final:.3f} V, settled {start * 1e9:.2f} ns after EN")
        times.append(start * 1e9)
    measure.print_figure("start_ns", measure.worst(times, "max"))


# trim DAC, as driven by benches/dac.sp
DAC_CODES = 16
DAC_WINDOW_S = (2e-9, 7e-9)
DAC_TONE_HZ = read_params(ROOT / "benches/dac.sp", ("fdac",))["fdac"]


def dac(arguments):
    """Span and steps of the conversion gain over the 16 codes, and the I/Q matching figures."""
    folder = run_folder()
    gains, phasors, offsets = [], [], []
    for code in range(DAC_CODES):
        data = measure.read_wrdata(folder / f"dac_code{code}", 2)
        t = data[0]
        pair = [detrended_tone(t, v, DAC_TONE_HZ, *DAC_WINDOW_S, lo_hz=arguments.lo) for v in data[1:]]
        gains.append([measure.conversion_gain_db(abs(phasor), arguments.prf) for phasor in pair])
        phasors.append(pair)
        offsets.append([operating_point(t, v) for v in data[1:]])
        print(f"dac: code {code:2d}, I {gains[-1][0]:.3f} dB, Q {gains[-1][1]:.3f} dB, "
              f"offset I {offsets[-1][0] * 1e3:.2f} mV, Q {offsets[-1][1] * 1e3:.2f} mV", flush=True)
    spans, largest, smallest = dac_figures(gains)
    measure.print_figure("span_db", measure.worst(spans, "min"))
    measure.print_figure("step_db", measure.worst(largest, "max"))
    measure.print_figure("step_min_db", measure.worst(smallest, "min"))

    # matching of the two channels, as magnitudes
    imbalance, phase_error, offset = quadrature_figures(phasors, offsets)
    measure.print_figure("iq_gain_db", imbalance)
    measure.print_figure("iq_phase_deg", phase_error)
    measure.print_figure("bb_offset_mv", offset * 1e3)


def operating_point(t, v):
    """The first sample of a transient, which ngspice takes from the operating point at t = 0."""
    if float(t[0]) != 0.0:
        raise MeasureError(f"dac: the data start at {float(t[0]):.6g} s, not at the operating point")
    return measure._finite(v[0], "offset")


def quadrature_figures(phasors, offsets):
    """Largest |Q/I gain in dB|, largest |phase of Q on I less 90 degrees| and largest |offset|.

    phasors holds one (I, Q) pair of tone phasors a code, offsets one (I, Q) pair of
    differential DC voltages a code.
    """
    if not phasors or len(phasors) != len(offsets):
        raise MeasureError(f"quadrature: {len(phasors)} phasor pairs against {len(offsets)} offset pairs")
    imbalance, phase_error, offset = [], [], []
    for pair, levels in zip(phasors, offsets):
        if len(pair) != 2 or len(levels) != 2:
            raise MeasureError("quadrature: every code needs an I and a Q value")
        gain_db, phase_deg = measure.iq_balance(*pair)
        imbalance.append(abs(gain_db))

        # fold the error into [0, 180], so a Q channel at -90 degrees reads 180
        error = (phase_deg - 90.0 + 180.0) % 360.0 - 180.0
        phase_error.append(abs(error))
        offset.extend(abs(measure._finite(level, "offset")) for level in levels)
    return (measure.worst(imbalance, "max"), measure.worst(phase_error, "max"),
            measure.worst(offset, "max"))


def dac_figures(gains):
    """Per path: span from code 0 to 15, largest step magnitude and smallest signed step."""
    if len(gains) != DAC_CODES or any(len(pair) != 2 for pair in gains):
        raise MeasureError(f"dac: expected {DAC_CODES} codes of I and Q gains")
    spans, largest, smallest = [], [], []
    for path in range(2):
        curve = [float(pair[path]) for pair in gains]
        steps = [later - earlier for earlier, later in zip(curve, curve[1:])]
        spans.append(curve[-1] - curve[0])
        largest.append(max(abs(step) for step in steps))
        smallest.append(min(steps))
    return spans, largest, smallest


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m seaquad.post")
    parser.add_argument("bench", choices=("convert", "s11", "startup", "lostart", "dac"))
    parser.add_argument("--tone", type=float, default=TONE_HZ)
    parser.add_argument("--prf", type=float, default=RF_DBM)
    parser.add_argument("--start", type=float, default=20e-9)
    parser.add_argument("--lo", type=float, default=TRIM_LO_HZ,
                        help="LO frequency whose feedthrough the tone fit takes out")
    return parser


def main():
    arguments = argument_parser().parse_args()
    try:
        {"convert": convert, "s11": s11, "startup": startup,
         "lostart": lostart, "dac": dac}[arguments.bench](arguments)
    except MeasureError as error:
        sys.exit(f"{arguments.bench}: {error}")


if __name__ == "__main__":
    main()
