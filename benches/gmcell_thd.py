import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from samsha import measure, post  # noqa: E402
from samsha.benchplan import PERIOD_NS, RECORD_START_US, RECORD_US, SAMPLE_NS, TONE_HZ, TONE_MVPP  # noqa: E402

# THD sums harmonics 2 to 5
THD_HARMONICS = 5
FITTED_HARMONICS = 20


def ratio_db(part, whole):
    if not abs(whole) > 0:
        raise measure.MeasureError("a record holds no fundamental")
    return 20 * numpy.log10(max(abs(part), 1e-300) / abs(whole))


def power_ratio_db(amplitudes):
    """Harmonics 2 and up, summed as power, against the fundamental."""
    return ratio_db(numpy.sqrt(numpy.sum(numpy.abs(amplitudes[1:]) ** 2)), amplitudes[0])


def figures(data):
    column = post.column
    time = column(data, "time")
    if time.size < 2 or time[-1] < (RECORD_START_US + RECORD_US) * 1e-6 * (1 - 1e-9):
        raise measure.MeasureError("the run ends before the record does")
    periods = int(round(RECORD_US * 1e3 / PERIOD_NS))
    cycles = int(round(RECORD_US * 1e-6 * TONE_HZ))
    first = RECORD_START_US * 1e-6
    period = PERIOD_NS * 1e-9
    starts = first + numpy.arange(periods) * period
    instants = starts + SAMPLE_NS * 1e-9

    high = numpy.interp(instants, time, column(data, "v(hp)"))
    low = numpy.interp(instants, time, column(data, "v(hn)"))
    differential = high - low
    # harmonics up to the 20th are fitted, because at ss CH1 carries enough of them above the 5th to pull the
    # drift term of a shorter fit by several mV
    offset, drift, amplitudes = measure.fit_tone(differential, cycles, FITTED_HARMONICS)
    common, common_drift, _ = measure.fit_tone((high + low) / 2, cycles, FITTED_HARMONICS)
    input_amplitude = TONE_MVPP / 2000

    # charge into the load, and into the held outputs, over each clock period
    loaded = measure.charge_per_period(time, column(data, "i(vsensep)") - column(data, "i(vsensen)"), starts, period)
    held = measure.charge_per_period(time, column(data, "i(vheldp)") - column(data, "i(vheldn)"), starts, period)
    _, _, loaded_tones = measure.fit_tone(loaded, cycles, FITTED_HARMONICS)
    _, _, held_tones = measure.fit_tone(held, cycles, 3)
    _, _, conductance_tones = measure.fit_tone(loaded - held, cycles, 3)

    inside = (time >= first) & (time <= first + RECORD_US * 1e-6)
    swing = {side: column(data, f"v({side})")[inside] for side in ("hp", "hn")}

    return {
        "gain_db": ratio_db(amplitudes[0], input_amplitude),
        "thd_dbc": power_ratio_db(loaded_tones[:THD_HARMONICS]),
        "ch1_thd_dbc": power_ratio_db(amplitudes[:THD_HARMONICS]),
        "ch1_hd3_dbc": ratio_db(amplitudes[2], amplitudes[0]),
        "hd3_dbc": ratio_db(held_tones[2], held_tones[0]),
        "gds_dbc": ratio_db(conductance_tones[2], held_tones[0]),
        "gm_us": abs(held_tones[0]) / (PERIOD_NS * 1e-9) / input_amplitude * 1e6,
        "ch1_max_v": max(numpy.max(values) for values in swing.values()),
        "ch1_min_v": min(numpy.min(values) for values in swing.values()),
        "sat_margin_mv": post.saturation_margin_mv(data, inside, (("hp", "xmnp", "xmpp"), ("hn", "xmnn", "xmpn"))),
        "idd_ua": post.supply_current_ua(data, inside),
        "cm_mv": 1e3 * abs(common - float(numpy.mean(column(data, "v(vdd_dut)")[inside])) / 2),
        "offset_mv": 1e3 * offset,
        "drift_mv": 1e3 * abs(drift),
        "cm_drift_mv": 1e3 * abs(common_drift),
        **post.line_figures(data, "xdut", RECORD_START_US + RECORD_US),
    }


def main(argv=None):
    return post.main("gmcell_thd", "gmcell_thd.txt", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
