# ==============================================================================
#  test_measure.py  --  known answers and bad input for model.measure
# ==============================================================================

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from model.measure import (NO_SIGNAL_FLOOR, MeasureError, amplitude, available_power_dbm, crossings, db, drift,
                           edge_times, line_spectrum, switching_coefficient, switching_fundamental,
                           gain_db, image_rejection_db, image_sequence_dbc, iip3_dbm,
                           iip3_inverse_mw, iip3_shares, input_referred_noise, level_db,
                           passing_sequence, peak_to_peak, phase_lag_deg, phasor, read_wrdata,
                           rejected_sequence, share_dbm, window, window_mean)


CASES   = Path(__file__).parent / "cases"

STEP_S  = 0.1e-9
STOP_S  = 3e-6
START_S = 1e-6


def uniform_time(step=STEP_S, stop=STOP_S):
    return np.arange(int(round(stop / step)) + 1) * step


def cosine(t, peak, f, phase=0.0):
    return peak * np.cos(2 * np.pi * f * t + phase)


# ---- read_wrdata -------------------------------------------------------------

def test_read_ngspice_file():
    data = read_wrdata(CASES / "wrdata_probe.dat")

    assert list(data) == ["time", "v(if2_p)", "vout", "i(vsource)"]
    assert np.allclose(data["time"], np.arange(11) * 0.5e-9, rtol=0, atol=1e-18)
    assert data["v(if2_p)"][5] == pytest.approx(0.998852883, abs=1e-12)
    assert np.allclose(data["vout"], 2 * data["v(if2_p)"], rtol=1e-7, atol=1e-15)
    assert np.allclose(data["i(vsource)"], -data["v(if2_p)"] / 1e3, rtol=1e-7, atol=1e-18)


def test_read_lowers_names_and_keeps_column_order():
    data = read_wrdata(CASES / "upper_case.dat")

    assert list(data) == ["time", "v(if2_p)", "idd"]
    assert data["time"].tolist()     == [0.0, 1e-9, 2e-9]
    assert data["v(if2_p)"].tolist() == [0.1, -0.25, 0.3]
    assert data["idd"].tolist()      == [4.5e-3, 4.6e-3, 4.4e-3]


def test_read_round_trip(tmp_path):
    t    = uniform_time(1e-9, 20e-9)
    vout = cosine(t, 0.3, 50e6, 0.4)
    path = tmp_path / "round_trip.dat"
    rows = "".join(f" {a: .8e} {b: .8e} \n" for a, b in zip(t, vout))
    path.write_text(" time            vout           \n" + rows)

    data = read_wrdata(path)

    assert np.allclose(data["time"], t, rtol=1e-8, atol=0)
    assert np.allclose(data["vout"], vout, rtol=1e-8, atol=1e-17)


@pytest.mark.parametrize("name, message", [
    ("empty.dat",          "empty file"),
    ("header_only.dat",    "0 data rows"),
    ("one_row.dat",        "1 data rows"),
    ("time_only.dat",      "no vector after time"),
    ("time_not_first.dat", "must start with time"),
    ("no_header.dat",      "must start with time"),
    ("duplicate_name.dat", "'vin' named twice"),
    ("ragged.dat",         ":3: 4 fields where the header has 3"),
    ("truncated.dat",      ":4: 2 fields where the header has 3"),
    ("garbled.dat",        ":3: non-numeric field"),
    ("not_finite.dat",     ":3: non-finite value"),
    ("blank_row.dat",      ":3: 0 fields"),
    ("time_backwards.dat", ":4: time is not strictly increasing"),
    ("time_repeated.dat",  ":4: time is not strictly increasing"),
])
def test_read_refuses_bad_file(name, message):
    with pytest.raises(MeasureError) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)
    assert message in str(caught.value)


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.dat: no such file"):
        read_wrdata(tmp_path / "absent.dat")


def test_read_refuses_binary_file(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"\xff\xfe\x00\x81" * 16)
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path)


# ---- window, window_mean, drift ----------------------------------------------

def test_window_grid_excludes_stop():
    t = uniform_time()
    grid, samples = window(t, 5 * t, START_S, STOP_S)

    assert grid.size == 20000
    assert grid[0]  == START_S
    assert grid[-1] == pytest.approx(STOP_S - STEP_S, rel=1e-12)
    assert np.allclose(samples, 5 * grid, rtol=1e-9, atol=0)


def test_window_mean_of_dc_with_ripple():
    t   = uniform_time()
    idd = 4.5e-3 + cosine(t, 1e-3, 178e6) + cosine(t, 2e-4, 10e6, 0.3)
    assert window_mean(t, idd, START_S, STOP_S) == pytest.approx(4.5e-3, rel=1e-9)


def test_drift_of_rising_ramp():
    t     = uniform_time()
    slope = 1e3
    gcm   = 0.8 + slope * t + cosine(t, 5e-3, 10e6)

    # The two tenths are centred 0.9 of the window apart.
    expected = slope * 0.9 * (STOP_S - START_S)
    assert drift(t, gcm, START_S, STOP_S) == pytest.approx(expected, rel=1e-6)


def test_drift_of_falling_ramp_is_negative():
    t = uniform_time()
    assert drift(t, 0.8 - 1e3 * t, START_S, STOP_S) == pytest.approx(-1.8e-3, rel=1e-6)


def test_drift_of_step_inside_window():
    t   = uniform_time()
    gcm = np.where(t < 2e-6, 0.80, 0.85)
    assert drift(t, gcm, START_S, STOP_S) == pytest.approx(0.05, abs=1e-12)


def test_drift_refuses_short_window():
    t = uniform_time(1e-9, 10e-9)
    with pytest.raises(MeasureError, match="fewer than 10 samples"):
        drift(t, t, 1e-9, 6e-9)


@pytest.mark.parametrize("t0, t1, message", [
    (0.5e-6, 3.5e-6, "not inside the data"),
    (-1e-6,  2e-6,   "not inside the data"),
    (2e-6,   2e-6,   "empty"),
    (2e-6,   1e-6,   "empty"),
    (1e-6,   1.05e-10 + 1e-6, "shorter than two time steps"),
])
def test_window_refuses_bad_span(t0, t1, message):
    t = uniform_time()
    with pytest.raises(MeasureError, match=message):
        window(t, t, t0, t1)


def test_window_refuses_bad_arrays():
    t = uniform_time(1e-9, 10e-9)
    with pytest.raises(MeasureError, match="equal length"):
        window(t, t[:-1], 0, 5e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        window(t, np.where(t > 3e-9, np.nan, 0.0), 0, 5e-9)
    with pytest.raises(MeasureError, match="strictly increasing"):
        window(t[::-1], t, 0, 5e-9)


# ---- phasor, amplitude -------------------------------------------------------

def chain_like_input(t):
    return (0.5 + cosine(t, 0.3, 188e6, 0.7) + cosine(t, 0.002, 169e6, -1.1)
            + cosine(t, 0.05, 178e6, 2.0))


def test_phasor_known_tone():
    t = uniform_time()
    x = chain_like_input(t)

    wanted = phasor(t, x, 188e6, START_S, STOP_S)
    image  = phasor(t, x, 169e6, START_S, STOP_S)

    assert abs(wanted - 0.3 * cmath.exp(0.7j))   < 1e-9
    assert abs(image - 0.002 * cmath.exp(-1.1j)) < 1e-9


def test_phasor_phase_is_referred_to_time_zero():
    # Use 10.5 MHz, which runs a fractional number of cycles before the window
    # opens. A phase referred to the window start would read pi off.
    t = uniform_time()
    x = cosine(t, 0.1, 10.5e6, 0.25)
    assert abs(phasor(t, x, 10.5e6, START_S, STOP_S) - 0.1 * cmath.exp(0.25j)) < 1e-9


def test_phasor_sine_lags_cosine():
    t = uniform_time()
    x = 0.2 * np.sin(2 * np.pi * 10e6 * t)
    assert abs(phasor(t, x, 10e6, START_S, STOP_S) - (-0.2j)) < 1e-9


def test_phasor_on_nonuniform_step():
    # Alternate 5 ps and 15 ps steps, so the data must be resampled.
    steps = np.tile([5e-12, 15e-12], 160000)
    t     = np.concatenate(([0.0], np.cumsum(steps)))
    x     = chain_like_input(t)

    wanted = phasor(t, x, 188e6, START_S, STOP_S)

    assert abs(wanted) == pytest.approx(0.3, rel=1e-3)
    assert cmath.phase(wanted) == pytest.approx(0.7, abs=1e-3)


def test_phasor_on_printed_time():
    # time rounded as printed
    t = np.array([float(f"{value:.8e}") for value in uniform_time(10e-12)])
    x = chain_like_input(t)
    assert abs(phasor(t, x, 188e6, START_S, STOP_S) - 0.3 * cmath.exp(0.7j)) < 1e-6


def test_amplitude_known_tone():
    t = uniform_time()
    x = chain_like_input(t)
    assert amplitude(t, x, 188e6, START_S, STOP_S) == pytest.approx(0.3, rel=1e-9)
    assert amplitude(t, x, 169e6, START_S, STOP_S) == pytest.approx(0.002, rel=1e-6)
    assert amplitude(t, x, 10e6, START_S, STOP_S)  < 1e-12


def test_phasor_refuses_fractional_cycles():
    t = uniform_time()
    x = chain_like_input(t)
    with pytest.raises(MeasureError, match="not a whole number"):
        phasor(t, x, 188.1e6, START_S, STOP_S)
    with pytest.raises(MeasureError, match="not a whole number"):
        phasor(t, x, 188e6, START_S, STOP_S - 1e-9)
    with pytest.raises(MeasureError, match="not a whole number"):
        phasor(t, x, 188e6 * (1 + 5e-6), START_S, STOP_S)


def test_phasor_accepts_cycles_within_tolerance():
    t = uniform_time()
    x = chain_like_input(t)
    near = phasor(t, x, 188e6 * (1 + 2e-7), START_S, STOP_S)
    assert abs(near) == pytest.approx(0.3, rel=1e-3)


def test_phasor_refuses_tone_above_half_sample_rate():
    t = uniform_time(1e-9)
    with pytest.raises(MeasureError, match="half the sample rate"):
        phasor(t, cosine(t, 1, 500e6), 500e6, START_S, STOP_S)


@pytest.mark.parametrize("f", [0.0, -10e6, math.nan, math.inf])
def test_phasor_refuses_bad_frequency(f):
    t = uniform_time(1e-9)
    with pytest.raises(MeasureError, match="frequency"):
        phasor(t, t, f, START_S, STOP_S)


def test_phasor_refuses_window_outside_data():
    t = uniform_time(stop=2.5e-6)
    with pytest.raises(MeasureError, match="not inside the data"):
        phasor(t, cosine(t, 1, 10e6), 10e6, START_S, STOP_S)


# ---- phase_lag_deg -----------------------------------------------------------

@pytest.mark.parametrize("ref, other, lag", [
    (1,                        cmath.exp(-0.5j * math.pi), 90.0),
    (1,                        cmath.exp(0.5j * math.pi),  -90.0),
    (cmath.exp(0.3j),          cmath.exp(0.3j - 0.5j * math.pi), 90.0),
    (cmath.rect(2, math.radians(170)),  cmath.rect(0.1, math.radians(-170)), -20.0),
    (cmath.rect(2, math.radians(-170)), cmath.rect(0.1, math.radians(170)),  20.0),
    (1,                        -1,                  180.0),
    (1,                        complex(-1, -0.0),   180.0),
    (complex(-1, -0.0),        1,                   180.0),
    (3j,                       3j,                  0.0),
])
def test_phase_lag(ref, other, lag):
    assert phase_lag_deg(ref, other) == pytest.approx(lag, abs=1e-9)


def test_phase_lag_of_measured_quadrature():
    t  = uniform_time()
    gi = cosine(t, 0.1, 10e6, 0.3)
    gq = cosine(t, 0.1, 10e6, 0.3 - math.pi / 2)

    lag = phase_lag_deg(phasor(t, gi, 10e6, START_S, STOP_S),
                        phasor(t, gq, 10e6, START_S, STOP_S))

    assert lag == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("ref, other", [(0, 1), (1, 0), (complex(math.nan, 0), 1), ("x", 1)])
def test_phase_lag_refuses_undefined_phase(ref, other):
    with pytest.raises(MeasureError):
        phase_lag_deg(ref, other)


@pytest.mark.parametrize("ref, other", [(1, 2 * NO_SIGNAL_FLOOR * 1j), (2 * NO_SIGNAL_FLOOR * 1j, 1)])
def test_phase_lag_reads_a_phasor_just_over_the_floor(ref, other):
    assert abs(phase_lag_deg(ref, other)) == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("ref, other", [(1, 0.5 * NO_SIGNAL_FLOOR * 1j), (0.5 * NO_SIGNAL_FLOOR * 1j, 1),
                                        (0, 0), (1.39e-17, 0.6)])
def test_phase_lag_refuses_a_phasor_under_the_floor(ref, other):
    with pytest.raises(MeasureError, match="no defined phase"):
        phase_lag_deg(ref, other)


# ---- db, gain_db, image_rejection_db -----------------------------------------

def test_level_db_known_values():
    assert level_db(0.02, 0.01) == pytest.approx(6.0206, abs=1e-4)
    assert level_db(-3e-6j, 3 * cmath.exp(0.4j)) == pytest.approx(-120.0, abs=1e-9)


@pytest.mark.parametrize("reference", [1.0, 3e-4, 250.0])
def test_level_db_on_both_sides_of_the_floor(reference):
    assert level_db(2 * NO_SIGNAL_FLOOR * reference, reference) == pytest.approx(
        20 * math.log10(2 * NO_SIGNAL_FLOOR), abs=1e-9)
    with pytest.raises(MeasureError, match="no signal"):
        level_db(0.5 * NO_SIGNAL_FLOOR * reference, reference)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), ("x", 1.0)])
def test_level_db_refuses_bad_input(value, reference):
    with pytest.raises(MeasureError):
        level_db(value, reference)



def test_db_known_values():
    assert db(10)      == pytest.approx(20.0, abs=1e-12)
    assert db(0.5)     == pytest.approx(-6.0205999, abs=1e-6)
    assert db(np.float64(1e-3)) == pytest.approx(-60.0, abs=1e-12)


@pytest.mark.parametrize("x", [0, -1.0, math.nan, math.inf, 1 + 1j, "abc", None])
def test_db_refuses_bad_value(x):
    with pytest.raises(MeasureError, match="db of"):
        db(x)


def test_gain_db_is_out_over_in():
    assert gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(-3j, 1.5 * cmath.exp(0.4j)) == pytest.approx(6.0206, abs=1e-4)


def test_gain_db_refuses_zero_input():
    with pytest.raises(MeasureError):
        gain_db(1.0, 0.0)


def test_gain_db_refuses_rounding_residue():
    # an exact cancellation that one host's BLAS leaves at 1.39e-17
    with pytest.raises(MeasureError, match="no signal"):
        gain_db(1.39e-17, 0.6)


def test_image_rejection_is_input_normalised():
    in_wanted, in_image = 0.01, 0.02
    out_wanted = 2.0 * in_wanted
    out_image  = 2.0 * 10 ** (-55.0 / 20) * in_image

    rejection = image_rejection_db(out_wanted, in_wanted, out_image, in_image)
    swapped   = image_rejection_db(out_image, in_image, out_wanted, in_wanted)

    assert rejection == pytest.approx(55.0, abs=1e-9)
    assert swapped   == pytest.approx(-55.0, abs=1e-9)


def test_image_rejection_of_complex_phasors():
    rejection = image_rejection_db(0.02 * cmath.exp(1j), 0.01j,
                                   3e-5 * cmath.exp(-2j), -0.03)
    assert rejection == pytest.approx(20 * math.log10((0.02 / 0.01) / (3e-5 / 0.03)), abs=1e-9)


def test_image_rejection_refuses_zero_image():
    with pytest.raises(MeasureError):
        image_rejection_db(1.0, 1.0, 0.0, 1.0)


# ---- available_power_dbm -----------------------------------------------------

def test_available_power_known_values():
    # A 1 V peak EMF behind 100 ohm delivers 1.25 mW into a matched load.
    assert available_power_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(1.25), abs=1e-9)
    assert available_power_dbm(math.sqrt(8e-4), 100.0) == pytest.approx(-30.0, abs=1e-9)
    assert available_power_dbm(0.02, 50.0) == pytest.approx(-30.0, abs=1e-9)


@pytest.mark.parametrize("v, r", [(0, 100), (-1, 100), (1, 0), (1, -100), (math.nan, 100),
                                  (1, math.inf), (1j, 100)])
def test_available_power_refuses_bad_value(v, r):
    with pytest.raises(MeasureError):
        available_power_dbm(v, r)


# ---- iip3_dbm ----------------------------------------------------------------

def im3_amplitude(fund, dbc):
    return fund * 10 ** (dbc / 20)


@pytest.mark.parametrize("low_dbc, high_dbc, expected", [
    (-50.0, -44.0, -8.0),
    (-44.0, -50.0, -8.0),
    (-60.0, -40.0, -10.0),
    (-40.0, -60.0, -10.0),
])
def test_iip3_picks_worse_side(low_dbc, high_dbc, expected):
    fund_low, fund_high = 0.05, 0.04
    im3_low  = im3_amplitude(fund_low, low_dbc)
    im3_high = im3_amplitude(fund_high, high_dbc)
    assert iip3_dbm(-30.0, fund_low, fund_high, im3_low, im3_high) == \
        pytest.approx(expected, abs=1e-9)


def test_iip3_pairs_each_product_with_its_neighbour():
    # Pairing each product with the far fundamental would read -16.5 dBm here.
    fund_low, fund_high, im3_low, im3_high = 1.0, 0.5, 1e-3, 1e-4

    low_side  = -30.0 + 20 * math.log10(fund_low / im3_low) / 2
    high_side = -30.0 + 20 * math.log10(fund_high / im3_high) / 2

    assert iip3_dbm(-30.0, fund_low, fund_high, im3_low, im3_high) == \
        pytest.approx(min(low_side, high_side), abs=1e-9)
    assert min(low_side, high_side) == pytest.approx(0.0, abs=1e-9)


def test_iip3_refuses_missing_product():
    with pytest.raises(MeasureError):
        iip3_dbm(-30.0, 0.05, 0.04, 0.0, 1e-4)
    with pytest.raises(MeasureError, match="no signal"):
        iip3_dbm(-30.0, 0.05, 0.04, 1e-4, 0.5 * NO_SIGNAL_FLOOR * 0.04)
    with pytest.raises(MeasureError):
        iip3_dbm(math.nan, 0.05, 0.04, 1e-4, 1e-4)


# ---- peak_to_peak ------------------------------------------------------------

def test_peak_to_peak_of_two_tones():
    t = uniform_time()
    x = 1.2 + cosine(t, 2e-3, 19e6) + cosine(t, 1e-3, 10e6, 0.4)
    assert peak_to_peak(t, x, START_S, STOP_S) == pytest.approx(6e-3, rel=0.01)


def test_peak_to_peak_reads_only_the_window():
    t = uniform_time()
    x = np.where(t < 0.5e-6, 1.0, 0.0) + cosine(t, 1e-3, 10e6)
    assert peak_to_peak(t, x, START_S, STOP_S) == pytest.approx(2e-3, rel=0.01)


def test_peak_to_peak_refuses_window_outside_data():
    t = uniform_time(stop=2e-6)
    with pytest.raises(MeasureError):
        peak_to_peak(t, cosine(t, 1.0, 10e6), START_S, STOP_S)


# ---- sequences ---------------------------------------------------------------

def test_passing_sequence_of_lagging_q():
    i = 0.3 * cmath.exp(0.4j)
    assert passing_sequence(i, -1j * i) == pytest.approx(i, abs=1e-12)
    assert passing_sequence(i, 1j * i) == pytest.approx(0, abs=1e-12)


def test_passing_sequence_from_sampled_tones():
    t = uniform_time()
    i = cosine(t, 0.2, 10e6, 0.3)
    q = cosine(t, 0.2, 10e6, 0.3 - math.pi / 2)
    lagging = passing_sequence(phasor(t, i, 10e6, START_S, STOP_S), phasor(t, q, 10e6, START_S, STOP_S))
    leading = passing_sequence(phasor(t, q, 10e6, START_S, STOP_S), phasor(t, i, 10e6, START_S, STOP_S))
    assert abs(lagging) == pytest.approx(0.2, rel=1e-6)
    assert abs(leading) == pytest.approx(0, abs=1e-9)


def test_rejected_sequence_of_leading_q():
    i = 0.3 * cmath.exp(0.4j)
    assert rejected_sequence(i, 1j * i) == pytest.approx(i, abs=1e-12)
    assert rejected_sequence(i, -1j * i) == pytest.approx(0, abs=1e-12)


def test_sequences_split_a_mixed_pair():
    passing, rejected = 0.2 * cmath.exp(-0.5j), 0.05 * cmath.exp(1.3j)
    i = passing + rejected
    q = -1j * passing + 1j * rejected
    assert passing_sequence(i, q) == pytest.approx(passing, abs=1e-12)
    assert rejected_sequence(i, q) == pytest.approx(rejected, abs=1e-12)


@pytest.mark.parametrize("wanted, image, expected", [(1.0, 0.01, -40.0), (0.01, 1.0, 40.0)])
def test_image_sequence_both_orders(wanted, image, expected):
    wanted_iq = (wanted, -1j * wanted)
    image_iq  = (image + 5 * image, -1j * image + 5j * image)
    assert image_sequence_dbc(wanted_iq, 0.5, image_iq, 0.5) == pytest.approx(expected, abs=1e-9)


def test_image_sequence_normalises_inputs():
    wanted_iq = (1.0, -1j)
    image_iq  = (0.01, -0.01j)
    assert image_sequence_dbc(wanted_iq, 1.0, image_iq, 2.0) == pytest.approx(-46.02, abs=0.01)


@pytest.mark.parametrize("i, q", [("a", 1.0), (float("nan"), 1.0), (1.0, None)])
def test_passing_sequence_refuses_bad_input(i, q):
    with pytest.raises(MeasureError):
        passing_sequence(i, q)
    with pytest.raises(MeasureError):
        rejected_sequence(i, q)


def test_image_sequence_refuses_no_passing_wanted():
    with pytest.raises(MeasureError):
        image_sequence_dbc((1.0, 1j), 1.0, (0.01, -0.01j), 1.0)


# ---- intercept shares --------------------------------------------------------

def test_iip3_shares_known_values():
    shares = iip3_shares([0.0, -3.0103, -10.0])
    assert shares == pytest.approx([1.0, 1.0, 8.0], rel=1e-4)
    assert share_dbm(shares[2]) == pytest.approx(-9.03, abs=0.01)
    assert iip3_inverse_mw(10.0) == pytest.approx(0.1, rel=1e-12)


def test_iip3_shares_negative_when_later_tap_is_better():
    assert iip3_shares([-10.0, -7.0])[1] < 0
    assert iip3_shares([-7.0, -10.0])[1] > 0


@pytest.mark.parametrize("values", [[], ["x"], [float("inf")], None])
def test_iip3_shares_refuse_bad_input(values):
    with pytest.raises(MeasureError):
        iip3_shares(values)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_share_dbm_refuses_non_positive(value):
    with pytest.raises(MeasureError):
        share_dbm(value)


# ---- input_referred_noise ----------------------------------------------------

def test_noise_rms_over_unequal_states():
    states   = [30e-9, 36e-9, 42e-9, 45e-9]
    expected = math.sqrt((30**2 + 36**2 + 42**2 + 45**2) / 4) * 1e-9 / 3.0
    assert input_referred_noise(states, 3.0) == pytest.approx(expected, rel=1e-12)


def test_noise_state_order_does_not_matter():
    assert input_referred_noise([45e-9, 30e-9, 42e-9, 36e-9], 3.0) == \
        pytest.approx(input_referred_noise([30e-9, 36e-9, 42e-9, 45e-9], 3.0), rel=1e-12)


@pytest.mark.parametrize("states, gain", [
    ([],                         3.0),
    ([30e-9, -36e-9],            3.0),
    ([30e-9, math.nan],          3.0),
    ([30e-9, 36e-9],             0.0),
    ([30e-9, 36e-9],             -3.0),
    ([30e-9, 36e-9],             math.inf),
    ([[30e-9, 36e-9]],           3.0),
    (["a", "b"],                 3.0),
])
def test_noise_refuses_bad_input(states, gain):
    with pytest.raises(MeasureError):
        input_referred_noise(states, gain)


def test_noise_on_both_sides_of_the_gain_floor():
    # the gain is out over in, so the floor applies to it as it stands
    assert input_referred_noise([30e-9], 2 * NO_SIGNAL_FLOOR) == pytest.approx(30e-9 / (2 * NO_SIGNAL_FLOOR))
    with pytest.raises(MeasureError, match="no signal"):
        input_referred_noise([30e-9], 0.5 * NO_SIGNAL_FLOOR)


# ---- switch gates ------------------------------------------------------------

LO_TEST_HZ = 178e6


def lo_gate(duty, delay, edge=50e-12, periods=20, step=5e-12):
    """Trapezoid LO gate of 1.8 V whose half-swing crossings are exactly at
    delay + k T (rising) and delay + (k + duty) T (falling)."""
    period = 1 / LO_TEST_HZ
    t = np.arange(0, periods * period, step)
    offset = (1 - duty) * period / 2
    phase = np.mod(t - delay + offset, period) - offset
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((duty * period + edge / 2 - phase) / edge, 0, 1)
    return t, 1.8 * np.minimum(rise, fall)


def test_crossings_of_sine():
    t = np.linspace(0, 1e-6, 100001)
    rising, falling = crossings(t, np.sin(2 * np.pi * 5e6 * t), 0.0, 0.05e-6, 0.95e-6)
    assert np.allclose(rising, [0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6], atol=1e-12)
    assert np.allclose(falling, [0.1e-6, 0.3e-6, 0.5e-6, 0.7e-6, 0.9e-6], atol=1e-12)


@pytest.mark.parametrize("duty", [0.5, 0.3])
def test_switching_fundamental_of_square(duty):
    delay = 0.7e-9
    t, x = lo_gate(duty, delay)
    period = 1 / LO_TEST_HZ
    measured_duty, c1 = switching_fundamental(t, x, 0.9, LO_TEST_HZ, 4 * period, 14 * period)
    expected = np.sin(np.pi * duty) / np.pi * np.exp(-1j * np.pi * duty) * np.exp(-2j * np.pi * LO_TEST_HZ * delay)
    assert measured_duty == pytest.approx(duty, abs=1e-4)
    assert abs(c1 - expected) < 1e-4 * abs(expected)


def test_switching_fundamental_lag_has_negative_phase():
    period = 1 / LO_TEST_HZ
    t, early = lo_gate(0.5, 0.2e-9)
    t, late  = lo_gate(0.5, 0.2e-9 + period / 4)
    c_early = switching_fundamental(t, early, 0.9, LO_TEST_HZ, 4 * period, 14 * period)[1]
    c_late  = switching_fundamental(t, late, 0.9, LO_TEST_HZ, 4 * period, 14 * period)[1]
    assert phase_lag_deg(c_early, c_late) == pytest.approx(90, abs=0.05)


def test_switching_fundamental_refuses_flat_gate():
    t = np.linspace(0, 100e-9, 20001)
    with pytest.raises(MeasureError, match="never crosses"):
        switching_fundamental(t, np.full(t.size, 1.8), 0.9, LO_TEST_HZ, 0, 10 / LO_TEST_HZ)


def test_switching_fundamental_refuses_part_period():
    t, x = lo_gate(0.5, 0.3e-9)
    with pytest.raises(MeasureError, match="whole number"):
        switching_fundamental(t, x, 0.9, LO_TEST_HZ, 0, 10.5 / LO_TEST_HZ)


# ---- edge_times --------------------------------------------------------------

def trapezoid(rise, fall, duty=0.5, periods=8, step=1e-12, top=1.8):
    """LO gate with linear edges of full length rise and fall, whose half-swing
    crossings sit at k T (rising) and (k + duty) T (falling)."""
    period = 1 / LO_TEST_HZ
    t = np.arange(0, periods * period, step)
    offset = (1 - duty) * period / 2
    phase = np.mod(t + offset, period) - offset
    up   = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((duty * period + fall / 2 - phase) / fall, 0, 1)
    return t, top * np.minimum(up, down)


@pytest.mark.parametrize("rise, fall", [(100e-12, 60e-12), (60e-12, 100e-12)])
def test_edge_times_of_trapezoid(rise, fall):
    period = 1 / LO_TEST_HZ
    t, x = trapezoid(rise, fall)
    rises, falls = edge_times(t, x, 0.18, 1.62, period, 7 * period)

    # The rising edge at T is cut by the window. 10 to 90% of a linear edge
    # is 0.8 of its length.
    assert rises.size == 5 and falls.size == 6
    assert np.allclose(rises, 0.8 * rise, rtol=0, atol=0.2e-12)
    assert np.allclose(falls, 0.8 * fall, rtol=0, atol=0.2e-12)


def test_edge_times_leave_out_edges_cut_by_the_window():
    period = 1 / LO_TEST_HZ
    t, x = trapezoid(100e-12, 60e-12)

    # the window opens inside a rising edge and closes inside a falling one
    rises, falls = edge_times(t, x, 0.18, 1.62, 0.0, 3.5 * period + 10e-12)
    assert rises.size == 3 and falls.size == 3
    assert np.allclose(rises, 80e-12, atol=0.2e-12)
    assert np.allclose(falls, 48e-12, atol=0.2e-12)


def test_edge_times_refuse_flat_gate():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(MeasureError, match="never passes"):
        edge_times(t, np.full(t.size, 1.8), 0.18, 1.62, 5e-9, 45e-9)


def test_edge_times_refuse_runt_pulse():
    period = 1 / LO_TEST_HZ
    t, x = trapezoid(100e-12, 60e-12)

    # one high phase only reaches half the swing
    runt = (t > 3 * period - 1e-9) & (t < 3.5 * period + 1e-9)
    x = np.where(runt, np.minimum(x, 0.9), x)
    with pytest.raises(MeasureError, match="was due"):
        edge_times(t, x, 0.18, 1.62, period, 7 * period)


def test_edge_times_refuse_ringing_through_a_level():
    period = 1 / LO_TEST_HZ
    t, x = trapezoid(100e-12, 60e-12)
    ring = (t > 2 * period + 0.5e-9) & (t < 2 * period + 0.6e-9)
    x = np.where(ring, 1.5, x)
    with pytest.raises(MeasureError, match="was due"):
        edge_times(t, x, 0.18, 1.62, period, 7 * period)


@pytest.mark.parametrize("low, high", [(1.62, 0.18), (0.9, 0.9), (float("nan"), 1.62)])
def test_edge_times_refuse_bad_levels(low, high):
    t, x = trapezoid(100e-12, 60e-12)
    with pytest.raises(MeasureError, match="edge levels"):
        edge_times(t, x, low, high, 0, 20e-9)


# ---- line_spectrum -----------------------------------------------------------

def test_line_spectrum_known_tones():
    t = uniform_time()
    x = 0.2 + cosine(t, 0.5, 10e6, 0.3) + cosine(t, 5e-3, 712e6, 1.0) + cosine(t, 2e-4, 703e6)
    freqs, amplitudes = line_spectrum(t, x, START_S, STOP_S)

    # 2 us gives 0.5 MHz bins
    assert freqs[1] == pytest.approx(0.5e6, rel=1e-12)
    for f, peak in ((0.0, 0.2), (10e6, 0.5), (712e6, 5e-3), (703e6, 2e-4)):
        index = int(round(f / 0.5e6))
        assert amplitudes[index] == pytest.approx(peak, rel=1e-6)
    assert amplitudes[int(round(702e6 / 0.5e6))] < 1e-9


def test_line_spectrum_agrees_with_phasor():
    t = uniform_time()
    x = cosine(t, 0.3, 178e6, -0.7) + cosine(t, 0.01, 366e6, 2.0)
    freqs, amplitudes = line_spectrum(t, x, START_S, STOP_S)
    for f in (178e6, 366e6):
        assert amplitudes[int(round(f / 0.5e6))] == pytest.approx(amplitude(t, x, f, START_S, STOP_S),
                                                                  rel=1e-9)


@pytest.mark.parametrize("t0, t1", [(0.5e-6, 3.5e-6), (2e-6, 2e-6)])
def test_line_spectrum_refuses_bad_window(t0, t1):
    t = uniform_time()
    with pytest.raises(MeasureError):
        line_spectrum(t, cosine(t, 1.0, 10e6), t0, t1)


def test_line_spectrum_refuses_garbled_signal():
    t = uniform_time()
    x = cosine(t, 1.0, 10e6)
    x[500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        line_spectrum(t, x, START_S, STOP_S)
@pytest.mark.parametrize("harmonic", [1, 2, 3, 4, 5, 7])
def test_switching_coefficient_of_half_duty_square(harmonic):
    # 1 / (n pi) at odd n and nothing at even n
    t, x = lo_gate(0.5, 0.0)
    period = 1 / LO_TEST_HZ
    duty, coefficient = switching_coefficient(t, x, 0.9, LO_TEST_HZ, 4 * period, 14 * period, harmonic)
    expected = 1 / (harmonic * np.pi) if harmonic % 2 else 0.0
    assert duty == pytest.approx(0.5, abs=1e-4)
    assert abs(coefficient) == pytest.approx(expected, abs=2e-4)


@pytest.mark.parametrize("harmonic", [2, 3, 5])
def test_switching_coefficient_of_thirty_percent_duty(harmonic):
    delay = 0.4e-9
    t, x = lo_gate(0.3, delay)
    period = 1 / LO_TEST_HZ
    coefficient = switching_coefficient(t, x, 0.9, LO_TEST_HZ, 4 * period, 14 * period, harmonic)[1]
    expected = (np.sin(np.pi * harmonic * 0.3) / (np.pi * harmonic) * np.exp(-1j * np.pi * harmonic * 0.3)
                * np.exp(-2j * np.pi * harmonic * LO_TEST_HZ * delay))
    assert abs(coefficient - expected) < 1e-3 * abs(expected)


def test_switching_coefficient_zero_is_the_duty():
    t, x = lo_gate(0.3, 0.2e-9)
    period = 1 / LO_TEST_HZ
    duty, coefficient = switching_coefficient(t, x, 0.9, LO_TEST_HZ, 4 * period, 14 * period, 0)
    assert coefficient == pytest.approx(duty)
    assert duty == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("harmonic", [1, 3, 5])
def test_switching_coefficient_delay_lags_by_n_times(harmonic):
    # a delay of a twentieth of a period lags the n-th harmonic by n x 18 degrees
    period = 1 / LO_TEST_HZ
    t, early = lo_gate(0.5, 0.2e-9)
    t, late  = lo_gate(0.5, 0.2e-9 + period / 20)
    c_early = switching_coefficient(t, early, 0.9, LO_TEST_HZ, 4 * period, 14 * period, harmonic)[1]
    c_late  = switching_coefficient(t, late, 0.9, LO_TEST_HZ, 4 * period, 14 * period, harmonic)[1]
    assert phase_lag_deg(c_early, c_late) == pytest.approx(18 * harmonic, abs=0.1)


def test_switching_fundamental_is_the_first_coefficient():
    t, x = lo_gate(0.3, 0.7e-9)
    period = 1 / LO_TEST_HZ
    assert (switching_fundamental(t, x, 0.9, LO_TEST_HZ, 4 * period, 14 * period)
            == switching_coefficient(t, x, 0.9, LO_TEST_HZ, 4 * period, 14 * period, 1))


@pytest.mark.parametrize("harmonic", [-1, 1.5, True])
def test_switching_coefficient_refuses_bad_harmonic(harmonic):
    t, x = lo_gate(0.5, 0.3e-9)
    period = 1 / LO_TEST_HZ
    with pytest.raises(MeasureError, match="harmonic"):
        switching_coefficient(t, x, 0.9, LO_TEST_HZ, 4 * period, 14 * period, harmonic)
