"""Tone measurement"""

import cmath
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from bareareasizer import measure
from conftest import CASES, ROOT

FLO = 2e9
INBAND, EDGE, BLOCKER = 5e6, 10e6, 100e6
START, STOP = 80e-9, 280e-9
EMF = 1e-3


def uneven_grid(stop, kink, seed=7):
    """Random steps of 0.5 to 3 ps, the kink time and a repeated point every 500 steps."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 3e-12, size=int(stop / 0.5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.sort(np.append(time[time < stop], [kink, stop]))
    repeats = np.ones(time.size, dtype=int)
    repeats[::500] = 2
    return np.repeat(time, repeats)


def ramp_phasor(omega, kink, start, stop):
    """(2/T) times the integral of |t - tk| exp(-j w t), from G(t) = exp(-j w t) (j (t - tk)/w + 1/w^2)."""
    def antiderivative(t):
        return cmath.exp(-1j * omega * t) * (1j * (t - kink) / omega + 1 / omega**2)
    integral = antiderivative(start) + antiderivative(stop) - 2 * antiderivative(kink)
    return 2 * integral / (stop - start)


def lorentz(frequency, gain, centre, half_width):
    return gain / (1 + 1j * (frequency - centre) / half_width)


def tone_waves(flo, port_ratio, out_ratio, supply_ma=3.58, step=5e-12, time=None):
    """Waves of the rf bench, each node a ratio to the EMF at every tone, on a uniform grid unless given one."""
    plan = measure.tone_plan(flo, INBAND, EDGE, BLOCKER)
    if time is None:
        time = np.arange(round(STOP / step) + 1) * step
    waves = {"time": time, "v(source)": 0.0, "v(in)": 0.0, "v(out)": 0.0}
    for frequency in plan.values():
        rotation = -1j * EMF * np.exp(2j * np.pi * frequency * time)
        waves["v(source)"] = waves["v(source)"] + rotation.real
        waves["v(in)"] = waves["v(in)"] + (port_ratio(frequency) * rotation).real
        waves["v(out)"] = waves["v(out)"] + (out_ratio(frequency) * rotation).real
    waves["i(vdd)"] = -supply_ma * 1e-3 + 0.4e-3 * np.cos(2 * np.pi * flo * time)
    return waves


def write_wrdata(path, waves):
    names = list(waves)
    lines = [" " + "".join(f"{name:<20}" for name in names)]
    columns = np.column_stack([waves[name] for name in names])
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")


# Known band-pass behind a 100 ohm load
CENTRE, HALF_WIDTH, PEAK = FLO + 2e6, 12e6, 4.0


@pytest.fixture(scope="module")
def known_band():
    waves = tone_waves(FLO, lambda f: 2 / 3, lambda f: lorentz(f, PEAK, CENTRE, HALF_WIDTH))
    return waves, measure.rf_figures(waves, FLO, INBAND, EDGE, BLOCKER, START, STOP)


def hand_level(frequency):
    return PEAK**2 / (1 + ((frequency - CENTRE) / HALF_WIDTH) ** 2)


# Segment weights

@pytest.mark.parametrize("phi", [0.0, 1e-7, 0.01, -0.1, measure.SERIES_LIMIT * (1 - 1e-9),
                                 measure.SERIES_LIMIT * (1 + 1e-9), 1.0, 30.0])
def test_segment_weights_match_quadrature(phi):
    print(f"A and B at phi = {phi:.6g} must match Simpson quadrature within 1e-12")
    u = np.linspace(0, 1, 20001)
    rotation = np.exp(-1j * phi * u)

    def simpson(values):
        return (values[0] + values[-1] + 4 * values[1:-1:2].sum() + 2 * values[2:-1:2].sum()) / (3 * (u.size - 1))

    a, b = measure.segment_weights(np.array([phi]))
    assert abs(a[0] - simpson((1 - u) * rotation)) < 1e-12
    assert abs(b[0] - simpson(u * rotation)) < 1e-12


# Phasor and mean

def test_ramp_phasor_is_exact_on_uneven_grid():
    print("|t - tk| on an uneven grid with repeated points must match its closed-form phasor within 1e-10")
    frequency, kink = 1e9, 13.7e-9
    start = 4.0003e-9
    stop = start + 20 / frequency
    time = uneven_grid(30e-9, kink)
    assert np.any(np.diff(time) == 0) and kink in time
    measured = measure.phasor(time, np.abs(time - kink), frequency, start, stop)
    hand = ramp_phasor(2 * math.pi * frequency, kink, start, stop)
    print(f"measured {measured:.9f}, hand {hand:.9f}")
    assert abs(measured - hand) < 1e-10 * abs(hand)


def test_sine_with_kink_on_uneven_grid():
    print("0.8 cos(wt + 0.7) plus 1e9 |t - tk| must read 0.8 exp(0.7j) plus the ramp phasor within 1e-4")
    frequency, kink = 1e9, 13.7e-9
    omega = 2 * math.pi * frequency
    start = 4.0003e-9
    stop = start + 20 / frequency
    time = uneven_grid(30e-9, kink)
    values = 0.8 * np.cos(omega * time + 0.7) + 1e9 * np.abs(time - kink)
    measured = measure.phasor(time, values, frequency, start, stop)
    hand = 0.8 * cmath.exp(0.7j) + 1e9 * ramp_phasor(omega, kink, start, stop)
    print(f"measured {measured:.6f}, hand {hand:.6f}")

    # A factor of 2, a conjugate or a one-step shift each miss by more than 5e-3
    assert abs(measured - hand) < 1e-4
    assert abs(hand.imag) > 0.4 and abs(hand) > 0.5
    shifted = measure.phasor(time[1:], values[:-1], frequency, start, stop)
    assert abs(shifted - hand) > 5e-3


def test_square_wave_with_repeated_edges():
    print("a +/-1 square wave drawn with repeated time points at its edges must read -4j/pi and -4j/(3 pi)")
    period = 1e-9
    edges = np.arange(0, 13) * period / 2
    time = np.repeat(edges, 2)
    level = np.where(np.arange(edges.size) % 2 == 0, 1.0, -1.0)
    values = np.column_stack([-level, level]).ravel()
    start, stop = 0.25 * period, 5.25 * period
    first = measure.phasor(time, values, 1 / period, start, stop)
    third = measure.phasor(time, values, 3 / period, start, stop)
    print(f"fundamental {first:.12f}, third {third:.12f}")
    assert abs(first - (-4j / math.pi)) < 1e-12
    assert abs(third - (-4j / (3 * math.pi))) < 1e-12


def test_uniform_grid_reads_interpolation_factor():
    print("a cosine sampled 20 times a period must read exactly sinc^2(pi/20) = 0.9918 of its amplitude")
    frequency, samples = 1e9, 20
    time = np.arange(0, 10 * samples + 1) / (samples * frequency)
    values = 0.5 * np.cos(2 * math.pi * frequency * time - 1.1)
    start = 1.37e-9
    measured = measure.phasor(time, values, frequency, start, start + 7 / frequency)
    factor = (math.sin(math.pi / samples) / (math.pi / samples)) ** 2
    print(f"measured {abs(measured):.12f}, hand {0.5 * factor:.12f} ({20 * math.log10(factor):.4f} dB)")
    assert abs(measured - 0.5 * factor * cmath.exp(-1.1j)) < 1e-12


def test_mean_of_ramp_is_exact():
    print("the mean of |t - tk| over the window must equal ((tk - t0)^2 + (t1 - tk)^2) / 2T")
    kink = 13.7e-9
    start, stop = 4.0003e-9, 24.0003e-9
    time = uneven_grid(30e-9, kink)
    measured = measure.mean(time, np.abs(time - kink), start, stop)
    hand = ((kink - start) ** 2 + (stop - kink) ** 2) / (2 * (stop - start))
    print(f"measured {measured:.12e}, hand {hand:.12e}")
    assert abs(measured - hand) < 1e-12 * hand


@pytest.mark.parametrize("periods, passes", [(20.5, False), (20 * (1 + 5e-7), True), (20 * (1 + 2e-6), False)])
def test_window_must_hold_whole_periods(periods, passes):
    print(f"a window of {periods:.7f} periods must {'pass' if passes else 'fail'}")
    time = np.linspace(0, 40e-9, 4001)
    values = np.cos(2 * math.pi * 1e9 * time)
    stop = 1e-9 + periods * 1e-9
    if passes:
        assert abs(measure.phasor(time, values, 1e9, 1e-9, stop) - 1) < 1e-3
    else:
        with pytest.raises(measure.MeasureError, match="not a whole number"):
            measure.phasor(time, values, 1e9, 1e-9, stop)


@pytest.mark.parametrize("start, stop", [(-1e-9, 19e-9), (25e-9, 45e-9)])
def test_window_outside_data_fails(start, stop):
    print(f"a window of {start:.3g} s to {stop:.3g} s over data of 0 to 40 ns must fail")
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(measure.MeasureError, match="not the window"):
        measure.phasor(time, np.cos(2 * math.pi * 1e9 * time), 1e9, start, stop)


# Figures of the rf bench

def test_s11_of_100_ohm_load(known_band):
    print("a 100 ohm load behind the 50 ohm source must read S11 = 20 log10(1/3) = -9.54 dB on both sides")
    figures = known_band[1]
    hand = 20 * math.log10(1 / 3)
    print(f"s11 lower {figures['s11_db_lower']:.6f} dB, upper {figures['s11_db_upper']:.6f} dB, hand {hand:.6f} dB")
    assert abs(figures["s11_db"] - hand) < 1e-9
    assert abs(figures["s11_db_lower"] - hand) < 1e-9
    assert abs(figures["s11_db_upper"] - hand) < 1e-9


def test_known_band_gives_hand_figures(known_band):
    print("a band-pass centred 2 MHz above fLO, 12 MHz half-width, must give the hand gain, rejection, "
          "bandwidth and supply current")
    figures = known_band[1]
    gain = {side: 10 * math.log10(hand_level(FLO + sign * INBAND) * 1.5**2) for side, sign in measure.SIDES.items()}
    rejection = {side: 10 * math.log10(hand_level(FLO + sign * INBAND) / hand_level(FLO + sign * BLOCKER))
                 for side, sign in measure.SIDES.items()}
    print(f"gain {figures['gain_db']:.6f} dB (hand {gain['lower']:.6f}), "
          f"rejection {figures['rejection_db']:.6f} dB (hand {rejection['lower']:.6f}), "
          f"bw {figures['bw_mhz']:.6f} MHz (hand 20), idd {figures['idd_ma']:.6f} mA (hand 3.58)")
    for side in measure.SIDES:
        assert abs(figures[f"gain_db_{side}"] - gain[side]) < 1e-9
        assert abs(figures[f"rejection_db_{side}"] - rejection[side]) < 1e-9
    assert figures["gain_db"] == figures["gain_db_lower"] < figures["gain_db_upper"]
    assert figures["rejection_db"] == figures["rejection_db_lower"] < figures["rejection_db_upper"]
    assert abs(figures["bw_mhz"] - 20.0) < 1e-6
    assert abs(figures["fc_mhz"] - CENTRE / 1e6) < 1e-6
    assert abs(figures["half_width_mhz"] - HALF_WIDTH / 1e6) < 1e-6
    assert figures["fit_residual_db"] < 1e-6
    assert abs(figures["idd_ma"] - 3.58) < 1e-9


def test_missing_wave_fails(known_band):
    print("waves without v(out) must fail, naming v(out)")
    waves = {name: wave for name, wave in known_band[0].items() if name != "v(out)"}
    with pytest.raises(measure.MeasureError, match=r"no v\(out\)"):
        measure.rf_figures(waves, FLO, INBAND, EDGE, BLOCKER, START, STOP)


def test_source_without_a_tone_fails():
    print("an EMF that lacks the upper blocker must fail, naming the tone")
    waves = tone_waves(1e9, lambda f: 0.6, lambda f: lorentz(f, PEAK, 1e9, 10e6))
    plan = measure.tone_plan(1e9, INBAND, EDGE, BLOCKER)
    time = waves["time"]
    waves["v(source)"] = waves["v(source)"] - EMF * np.sin(2 * np.pi * plan["upper", "blocker"] * time)
    with pytest.raises(measure.MeasureError, match="no tone at 1100 MHz"):
        measure.rf_figures(waves, 1e9, INBAND, EDGE, BLOCKER, START, STOP)


def test_lo_must_hold_whole_periods():
    print("tones of 2.5 MHz offset around fLO = 1.0025 GHz fit the window but fLO does not, so it must fail")
    flo = 1.0025e9
    waves = {"time": np.array([0.0, 1.0]), "v(source)": np.zeros(2), "v(in)": np.zeros(2),
             "v(out)": np.zeros(2), "i(vdd)": np.zeros(2)}
    for offset in (2.5e6, 7.5e6, 97.5e6):
        for sign in (-1, 1):
            measure.check_periods(flo + sign * offset, START, STOP)
    with pytest.raises(measure.MeasureError, match="fLO"):
        measure.rf_figures(waves, flo, 2.5e6, 7.5e6, 97.5e6, START, STOP)


def ringing(time, flo):
    """10 % of the output tone at START, at fLO - 7 MHz, decaying in 30 ns."""
    return 0.4 * EMF * np.exp(-(time - START) / 30e-9) * np.cos(2 * np.pi * (flo - 7e6) * time)


# Expect only pytest's DID NOT RAISE, so an error from the settled measurement or a MeasureError
# about another fault fails the case instead of passing as the listed miss.
@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="a window of whole tone periods cannot tell an unsettled start from a tone, "
                          "so the measurement returns figures without flagging it")
def test_unsettled_start_is_flagged():
    print("a ringing of 10 % of the output tone at the window start, decaying in 30 ns, should be flagged")
    flo = 1e9
    waves = tone_waves(flo, lambda f: 0.6, lambda f: lorentz(f, PEAK, flo, 10e6))
    settled = measure.rf_figures(waves, flo, INBAND, EDGE, BLOCKER, START, STOP)
    waves["v(out)"] = waves["v(out)"] + ringing(waves["time"], flo)
    with pytest.raises(measure.MeasureError, match="settle"):
        figures = measure.rf_figures(waves, flo, INBAND, EDGE, BLOCKER, START, STOP)
        print(f"gain {figures['gain_db']:.3f} dB against {settled['gain_db']:.3f} dB settled")


# Shift of a settled window, against the ringing above
LATER = 100e-9
WINDOW_SHIFT = {"gain_db": 0.002, "s11_db": 0.002, "rejection_db": 0.01, "bw_mhz": 0.02, "idd_ma": 1e-4}


def test_settled_window_does_not_shift():
    print(f"one settled wave on random steps of 5 to 40 ps, measured from 80 to 280 ns and {LATER * 1e9:g} ns later, "
          "must agree within " + ", ".join(f"{bound:g} ({name})" for name, bound in WINDOW_SHIFT.items()))
    flo = 1e9
    end = STOP + LATER
    steps = np.random.default_rng(11).uniform(5e-12, 40e-12, size=round(end / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < end], end)
    waves = tone_waves(flo, lambda f: 0.6, lambda f: lorentz(f, PEAK, flo, 10e6), time=time)

    def shifts(waves):
        first = measure.rf_figures(waves, flo, INBAND, EDGE, BLOCKER, START, STOP)
        second = measure.rf_figures(waves, flo, INBAND, EDGE, BLOCKER, START + LATER, STOP + LATER)
        return {name: abs(first[name] - second[name]) for name in WINDOW_SHIFT}

    settled = shifts(waves)
    print("settled: " + ", ".join(f"{name} {value:.2e}" for name, value in settled.items()))
    for name, bound in WINDOW_SHIFT.items():
        assert settled[name] <= bound, f"{name} moved {settled[name]:.3g} between two settled windows"

    # Check that the bounds are far below the shift of the ringing wave
    waves["v(out)"] = waves["v(out)"] + ringing(time, flo)
    unsettled = shifts(waves)
    print("ringing: " + ", ".join(f"{name} {value:.2e}" for name, value in unsettled.items()))
    assert unsettled["gain_db"] > 10 * WINDOW_SHIFT["gain_db"]
    assert unsettled["bw_mhz"] > 10 * WINDOW_SHIFT["bw_mhz"]


# Worse side

@pytest.mark.parametrize("values, sense, expected", [
    ([12.5, 14.0], "min", 12.5), ([14.0, 12.5], "min", 12.5),
    ([-11.0, -9.5], "max", -9.5), ([-9.5, -11.0], "max", -9.5),
    ({"lower": 3.0, "upper": 2.0}, "min", 2.0),
])
def test_worst_by_limit_sense(values, sense, expected):
    print(f"worst of {values} against a {sense} limit must be {expected}")
    assert measure.worst(values, sense) == expected


def test_worst_refuses_bad_input():
    print("worst of no figures, of a NaN or with an unknown sense must fail")
    for values, sense in (([], "min"), ([1.0, math.nan], "min"), ([1.0, 2.0], "typ")):
        with pytest.raises(measure.MeasureError):
            measure.worst(values, sense)


def side_phasors(flo):
    plan = measure.tone_plan(flo, INBAND, EDGE, BLOCKER)
    source = {key: 1.0 + 0j for key in plan}
    port = {key: 0.6 + 0j for key in plan}
    out = {key: lorentz(frequency, PEAK, flo, 10e6) for key, frequency in plan.items()}
    return plan, source, port, out


@pytest.mark.parametrize("row", ["gain_db", "s11_db", "rejection_db"])
@pytest.mark.parametrize("side", ["lower", "upper"])
def test_worse_side_is_reported(row, side):
    other = "upper" if side == "lower" else "lower"
    print(f"{row} made worse on the {side} side must be reported from the {side} side")
    plan, source, port, out = side_phasors(FLO)
    if row == "gain_db":
        port[side, "inband"] = 0.7
    elif row == "s11_db":
        port[side, "inband"] = 0.8
    else:
        out[side, "blocker"] *= 3
    figures = measure.tone_figures(plan, FLO, source, port, out)
    print(f"{side} {figures[f'{row}_{side}']:.4f}, {other} {figures[f'{row}_{other}']:.4f}, "
          f"reported {figures[row]:.4f}")
    assert figures[row] == figures[f"{row}_{side}"]
    if measure.ROWS[row] == "min":
        assert figures[f"{row}_{side}"] < figures[f"{row}_{other}"] - 1
    else:
        assert figures[f"{row}_{side}"] > figures[f"{row}_{other}"] + 1


# Band-pass fit

def band_tones(flo):
    return flo + np.array([-EDGE, -INBAND, INBAND, EDGE])


@pytest.mark.parametrize("centre, half_width, expected", [(0.0, 10e6, 20.0), (3e6, 11e6, 16.0), (-22e6, 12e6, -20.0)])
def test_fit_returns_centre_and_width(centre, half_width, expected):
    print(f"a band centred {centre / 1e6:+g} MHz from fLO, {half_width / 1e6:g} MHz half-width, "
          f"must read bw {expected:+g} MHz")
    frequencies = band_tones(FLO)
    magnitudes = np.abs(lorentz(frequencies, 3.0, FLO + centre, half_width))
    fit = measure.fit_bandpass(frequencies, magnitudes, FLO)
    print(f"bw {fit['bw_mhz']:.9f} MHz, fc {fit['fc_offset_mhz']:.9f} MHz, b {fit['half_width_mhz']:.9f} MHz")
    assert abs(fit["bw_mhz"] - expected) < 1e-6
    assert abs(fit["fc_offset_mhz"] - centre / 1e6) < 1e-6
    assert abs(fit["fc_mhz"] - (FLO + centre) / 1e6) < 1e-6
    assert abs(fit["half_width_mhz"] - half_width / 1e6) < 1e-6
    assert abs(fit["peak_db"] - 20 * math.log10(3.0)) < 1e-9


@pytest.mark.parametrize("residual, passes", [(0.099, True), (0.101, False)])
def test_fit_residual_limit(residual, passes):
    print(f"tones {residual} dB off a band-pass, along the direction the fit cannot absorb, "
          f"must {'pass' if passes else 'fail'}")
    frequencies = band_tones(FLO)
    offset = frequencies - (FLO + 2e6)
    width = 11e6
    lift = 1 + (offset / width) ** 2
    model_db = 20 * math.log10(3.0) - 10 * np.log10(lift)

    # Columns of d(dB)/d(log K, fc, b); their orthogonal complement leaves the fitted band unchanged
    columns = np.column_stack([np.ones(4), offset / lift, offset**2 / lift])
    direction = np.linalg.svd(columns)[0][:, -1]
    error = residual * direction / np.max(np.abs(direction))
    magnitudes = 10 ** ((model_db + error) / 20)
    if passes:
        fit = measure.fit_bandpass(frequencies, magnitudes, FLO)
        print(f"residual {fit['fit_residual_db']:.6f} dB, bw {fit['bw_mhz']:.6f} MHz")
        assert abs(fit["fit_residual_db"] - residual) < 1e-6
        assert abs(fit["bw_mhz"] - 2 * (11 - 2)) < 1e-6
    else:
        with pytest.raises(measure.MeasureError, match="misses a tone by 0.101 dB"):
            measure.fit_bandpass(frequencies, magnitudes, FLO)


@pytest.mark.parametrize("shape, message", [
    ("band-stop", "curvature .* is not positive"),
    ("pole between the tones", "gain K is not positive"),
])
def test_fit_refuses_other_shapes(shape, message):
    print(f"tones of a {shape} must fail as not a band-pass")
    frequencies = band_tones(FLO)
    u = (frequencies - FLO) / EDGE
    if shape == "band-stop":
        magnitudes = 1 + u**2
    else:
        magnitudes = 1 / np.sqrt((u - 0.75) ** 2 - 0.01)
    with pytest.raises(measure.MeasureError, match=message):
        measure.fit_bandpass(frequencies, magnitudes, FLO)


@pytest.mark.xfail(strict=True, raises=measure.MeasureError,
                   reason="listed miss: four tones within 10 MHz of fLO cannot resolve a band far wider than their "
                          "span, so the fit refuses it for a curvature that is not positive")
def test_wide_band_with_small_tone_error():
    print("a 400 MHz wide band with the edge tones 0.02 dB high should still read above 20 MHz")
    frequencies = band_tones(FLO)
    magnitudes = np.abs(lorentz(frequencies, 3.0, FLO, 200e6)) * 10 ** (np.array([0.02, 0, 0, 0.02]) / 20)

    # Let only the curvature refusal through as the listed miss, so that any other MeasureError fails the test
    try:
        fit = measure.fit_bandpass(frequencies, magnitudes, FLO)
    except measure.MeasureError as error:
        if not re.search(r"not a band-pass \(curvature \S+ is not positive\)", str(error)):
            pytest.fail(f"refused for another reason: {error}")
        raise
    print(f"bw {fit['bw_mhz']:.3f} MHz")
    assert fit["bw_mhz"] > 20


# wrdata files

def test_read_good_file():
    print("a wrdata file with a repeated time point must read four vectors of six points")
    waves = measure.read_wrdata(CASES / "measure_good.txt")
    assert list(waves) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert all(wave.size == 6 for wave in waves.values())
    assert waves["time"][2] == waves["time"][3] == 2e-13
    assert waves["i(v1)"][1] == -6.282556638099e-08


@pytest.mark.parametrize("name, message", [
    ("measure_absent.txt", "cannot read"),
    ("measure_empty.txt", "no header"),
    ("measure_no_header.txt", "no header"),
    ("measure_text_value.txt", r"line 4, v\(b\): 'abc' is not a number"),
    ("measure_nan_value.txt", r"line 4, v\(a\): 'nan' is not finite"),
    ("measure_short_row.txt", "line 4 has 3 values"),
    ("measure_few_rows.txt", "2 rows of data"),
    ("measure_time_decreases.txt", "time decreases at line 4"),
])
def test_garbled_file_fails(name, message):
    print(f"{name} must fail with '{message}'")
    path = CASES / name
    assert path.exists() == (name != "measure_absent.txt")
    with pytest.raises(measure.MeasureError, match=message) as caught:
        measure.read_wrdata(path)
    assert name in str(caught.value)


# ngspice against ac analysis

LINEAR_DECK = """* linear band-pass behind six tones
rsource source in 50
vlower_blocker source t1 dc 0 sin(0 1m 900meg) ac 1
vlower_edge t1 t2 dc 0 sin(0 1m 990meg)
vlower_inband t2 t3 dc 0 sin(0 1m 995meg)
vupper_inband t3 t4 dc 0 sin(0 1m 1005meg)
vupper_edge t4 t5 dc 0 sin(0 1m 1010meg)
vupper_blocker t5 0 dc 0 sin(0 1m 1100meg)
rin in 0 75
cin in 0 0.5p
gm out 0 in 0 20m
rout out 0 500
lout out 0 3.1831n
cout out 0 7.9577p
vdd vdd 0 1.2
rdd vdd 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 280n 0 5p
wrdata tran.txt v(source) v(in) v(out) i(vdd)
ac lin 41 900meg 1100meg
wrdata ac.txt v(source) v(in) v(out)
.endc
.end
"""


def test_transient_matches_ac(tmp_path, needs_ngspice):
    print("a linear band-pass simulated with tran and measured must match its ac analysis at the six tones")
    (tmp_path / "deck.sp").write_text(LINEAR_DECK)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    flo = 1e9
    figures = measure.rf_figures(measure.read_wrdata(tmp_path / "tran.txt"), flo, INBAND, EDGE, BLOCKER, START, STOP)

    # ac columns: frequency, then real and imaginary parts of each vector
    table = np.loadtxt(tmp_path / "ac.txt", skiprows=1)
    plan = measure.tone_plan(flo, INBAND, EDGE, BLOCKER)
    rows = {key: int(np.argmin(np.abs(table[:, 0] - frequency))) for key, frequency in plan.items()}
    assert all(abs(table[row, 0] - plan[key]) < 1 for key, row in rows.items())
    source, port, out = ({key: complex(table[row, column], table[row, column + 1]) for key, row in rows.items()}
                         for column in (1, 3, 5))
    reference = measure.tone_figures(plan, flo, source, port, out)

    for name in ("gain_db", "s11_db", "rejection_db", "bw_mhz"):
        print(f"{name}: tran {figures[name]:.4f}, ac {reference[name]:.4f}")
    for side in measure.SIDES:
        assert abs(figures[f"gain_db_{side}"] - reference[f"gain_db_{side}"]) < 0.05
        assert abs(figures[f"s11_db_{side}"] - reference[f"s11_db_{side}"]) < 0.1
        assert abs(figures[f"rejection_db_{side}"] - reference[f"rejection_db_{side}"]) < 0.05
    assert abs(figures["bw_mhz"] - reference["bw_mhz"]) < 0.5
    assert abs(figures["idd_ma"] - 1.2) < 1e-6


# Command line

def run_command(path, flo=FLO):
    return subprocess.run(
        [sys.executable, "-m", "bareareasizer.measure", "rf", "--data", str(path), "--flo", f"{flo:g}",
         "--offset-inband", "5e6", "--offset-edge", "10e6", "--offset-blocker", "100e6",
         "--start", "80e-9", "--stop", "280e-9"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_command_line_prints_figures(tmp_path, known_band):
    print("the command line on a good file must print every figure as name = number")
    path = tmp_path / "rf.txt"
    write_wrdata(path, known_band[0])
    result = run_command(path)
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    expected = known_band[1]
    print(f"{len(printed)} figures printed, gain_db = {printed['gain_db']}")
    assert list(printed) == list(expected)
    for name in ("gain_db", "s11_db", "rejection_db", "bw_mhz", "idd_ma", "gain_db_lower", "s11_db_upper"):
        assert abs(printed[name] - expected[name]) < 1e-6
    assert "measure:" in result.stderr


def test_command_line_fails_on_garbled_file():
    print("the command line on a garbled file must exit non-zero with a one-line error")
    result = run_command(CASES / "measure_text_value.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    errors = [line for line in result.stderr.splitlines() if "error" in line]
    assert len(errors) == 1 and "measure_text_value.txt" in errors[0]


def test_imports_only_numpy():
    print("importing the module must load neither scipy nor another project module")
    script = ("import sys; sys.modules['scipy'] = None; import bareareasizer.measure; "
              "print(sorted(name for name, module in sys.modules.items() "
              "if module and name.startswith(('bareareasizer', 'hdl21', 'scipy'))))")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "['bareareasizer', 'bareareasizer.measure']"


# Images of one-sided runs

def one_sided_waves(flo, side, images, step=5e-12):
    """Waves of a run that drives one side's tones; OUT holds each tone and images[name] of it at 2 fLO - f."""
    plan = measure.tone_plan(flo, INBAND, EDGE, BLOCKER)
    other = "upper" if side == "lower" else "lower"
    time = np.arange(round(STOP / step) + 1) * step
    waves = {"time": time, "v(source)": np.zeros_like(time), "v(in)": np.zeros_like(time), "v(out)": np.zeros_like(time)}
    for name in ("inband", "edge", "blocker"):
        driven, mirrored = plan[side, name], plan[other, name]
        waves["v(source)"] += EMF * np.sin(2 * np.pi * driven * time)
        waves["v(in)"] += 0.5 * EMF * np.sin(2 * np.pi * driven * time)
        waves["v(out)"] += 3 * EMF * np.sin(2 * np.pi * driven * time)
        waves["v(out)"] += 3 * EMF * images[name] * np.cos(2 * np.pi * mirrored * time + 0.7)
    return waves


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_image_of_one_sided_run_matches_hand_ratio(side):
    images = {"inband": 0.004, "edge": 0.0125, "blocker": 0.02}
    figures = measure.image_figures(one_sided_waves(FLO, side, images), FLO, INBAND, EDGE, BLOCKER, START, STOP, side)
    print(f"{side} side driven: " + ", ".join(f"{name} {value:.6f}" for name, value in figures.items()))
    for name, ratio in images.items():
        assert figures[f"image_{name}"] == pytest.approx(ratio, rel=1e-3)
    assert figures["image_max"] == pytest.approx(0.02, rel=1e-3)

    # OUT holds 3 and IN 0.5 times the EMF at the driven tone, by hand 20 log10(6) = 15.563 dB
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6), abs=1e-3)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_rejection_of_one_sided_run_matches_hand_ratio(side):
    waves = one_sided_waves(FLO, side, {"inband": 0.0, "edge": 0.0, "blocker": 0.0})
    plan = measure.tone_plan(FLO, INBAND, EDGE, BLOCKER)

    # Take the blocker at OUT down from 3 to 0.5 times the EMF, by hand 20 log10(3 / 0.5) = 15.563 dB
    waves["v(out)"] = waves["v(out)"] - 2.5 * EMF * np.sin(2 * np.pi * plan[side, "blocker"] * waves["time"])
    figures = measure.image_figures(waves, FLO, INBAND, EDGE, BLOCKER, START, STOP, side)
    print(f"{side} side driven: rejection {figures['rejection_db']:.4f} dB, gain {figures['gain_db']:.4f} dB")
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(6), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6), abs=1e-3)


def test_image_run_must_drive_one_side_alone():
    waves = one_sided_waves(FLO, "upper", {"inband": 0.0, "edge": 0.0, "blocker": 0.0})
    plan = measure.tone_plan(FLO, INBAND, EDGE, BLOCKER)
    waves["v(source)"] = waves["v(source)"] + EMF * np.sin(2 * np.pi * plan["lower", "edge"] * waves["time"])
    with pytest.raises(measure.MeasureError, match="must hold the upper edge tone alone"):
        measure.image_figures(waves, FLO, INBAND, EDGE, BLOCKER, START, STOP, "upper")


def test_image_run_without_output_fails():
    waves = one_sided_waves(FLO, "lower", {"inband": 0.001, "edge": 0.001, "blocker": 0.001})
    del waves["v(out)"]
    with pytest.raises(measure.MeasureError, match="no v\\(out\\)"):
        measure.image_figures(waves, FLO, INBAND, EDGE, BLOCKER, START, STOP, "lower")


@pytest.mark.parametrize("images, holds", [
    ([0.0115, 0.002], True),
    ([0.002, 0.0115], True),
    ([0.01151, 0.002], False),
    ([0.002, 0.01151], False),
])
def test_shared_run_limit_in_both_orders(images, holds):
    print(f"images {images}: shared run {'holds' if holds else 'refused'}")
    assert measure.shared_run_holds(images) is holds


@pytest.mark.parametrize("images", [[], [0.001, float("nan")], [-0.001]])
def test_shared_run_refuses_bad_images(images):
    with pytest.raises(measure.MeasureError):
        measure.shared_run_holds(images)


@pytest.mark.parametrize("leak, passes", [(0.8e-4, True), (1.2e-4, False)])
def test_source_leak_just_past_its_limit(leak, passes):
    waves = one_sided_waves(FLO, "upper", {"inband": 0.001, "edge": 0.001, "blocker": 0.001})
    plan = measure.tone_plan(FLO, INBAND, EDGE, BLOCKER)
    waves["v(source)"] = waves["v(source)"] + leak * EMF * np.sin(2 * np.pi * plan["lower", "inband"] * waves["time"])
    print(f"EMF at the mirror of the in-band tone {leak:g} of the tone: {'accepted' if passes else 'refused'}")
    if passes:
        measure.image_figures(waves, FLO, INBAND, EDGE, BLOCKER, START, STOP, "upper")
    else:
        with pytest.raises(measure.MeasureError, match="must hold the upper inband tone alone"):
            measure.image_figures(waves, FLO, INBAND, EDGE, BLOCKER, START, STOP, "upper")
