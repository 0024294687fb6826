import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402


# gain error

def test_gain_error_low_and_high():
    transistor = 10e3
    low = transistor * 10 ** (-1.5 / 20)
    high = transistor * 10 ** (1.5 / 20)
    assert model.gain_error_db(low, transistor) == pytest.approx(1.5, abs=1e-9)
    assert model.gain_error_db(high, transistor) == pytest.approx(1.5, abs=1e-9)
    assert model.gain_error_db(transistor / 2, transistor) == pytest.approx(6.0206, abs=1e-3)


def test_gain_error_needs_positive_gains():
    with pytest.raises(model.BenchError):
        model.gain_error_db(0.0, 10e3)
    with pytest.raises(model.BenchError):
        model.gain_error_db(10e3, -10e3)
    with pytest.raises(model.BenchError):
        model.gain_error_db(float("nan"), 10e3)


# third-order intercept and compression of y = a1 x - a3 x^3

A1, A3 = 1e4, 4e14
IIP3 = math.sqrt(4 * A1 / (3 * A3))


def two_tone_of(levels):
    return [A1 * a for a in levels], [0.75 * A3 * a ** 3 for a in levels]


def test_intercept_known_answer_in_both_orders():
    levels = [0.25e-6, 0.5e-6, 1e-6, 2e-6]
    fundamentals, products = two_tone_of(levels)
    found, slopes = model.intercept(levels, fundamentals, products)
    assert found == pytest.approx(IIP3, rel=1e-6)
    assert all(abs(s - 3) < 1e-6 for s in slopes)
    backwards, _ = model.intercept(levels[::-1], fundamentals[::-1], products[::-1])
    assert backwards == pytest.approx(IIP3, rel=1e-6)


def test_intercept_moves_with_the_product():
    levels = [0.25e-6, 0.5e-6, 1e-6, 2e-6]
    fundamentals, products = two_tone_of(levels)
    found, _ = model.intercept(levels, fundamentals, [4 * p for p in products])
    assert found == pytest.approx(IIP3 / 2, rel=1e-6)


def test_intercept_skips_levels_off_slope_three():
    levels = [0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6]
    fundamentals, products = two_tone_of(levels)
    products[0] = products[1]          # a floor at the lowest level
    found, _ = model.intercept(levels, fundamentals, products)
    assert found == pytest.approx(IIP3, rel=1e-6)


def test_intercept_fails_without_slope_three():
    levels = [0.25e-6, 0.5e-6, 1e-6]
    with pytest.raises(model.BenchError):
        model.intercept(levels, [1, 2, 4], [1, 2, 4])
    with pytest.raises(model.BenchError):
        model.intercept(levels[:2], [1, 2], [1, 8])
    with pytest.raises(model.BenchError):
        model.intercept(levels, [1, 2, 4], [0, 8, 64])


def test_compression_known_answer_in_both_orders():
    expected = math.sqrt((1 - 10 ** (-1 / 20)) * 4 * A1 / (3 * A3))
    levels = list(numpy.geomspace(expected / 20, expected * 2, 60))
    gains = [A1 - 0.75 * A3 * a ** 2 for a in levels]
    assert model.compression(levels, gains) == pytest.approx(expected, rel=0.01)
    assert model.compression(levels[::-1], gains[::-1]) == pytest.approx(expected, rel=0.01)


def test_compression_fails_when_the_gain_holds():
    with pytest.raises(model.BenchError):
        model.compression([1e-6, 2e-6, 4e-6], [1e4, 1e4, 0.95e4])


# block figures

def test_low_pass_known_answer():
    gain, f0, q = 0.96, 24e6, 0.75
    s = 2j * math.pi * 10e6
    w0 = 2 * math.pi * f0
    response = gain / (1 + s / (q * w0) + s ** 2 / w0 ** 2)
    assert model.low_pass(gain, response, 10e6) == pytest.approx((gain, f0, q), rel=1e-9)


def test_low_pass_fails_on_a_high_pass():
    s = 2j * math.pi * 10e6
    with pytest.raises(model.BenchError):
        model.low_pass(1.0, 1.0 * s / (s + 2 * math.pi * 1e6), 10e6)
    with pytest.raises(model.BenchError):
        model.low_pass(0.0, 0.5, 10e6)


def test_tee_known_answer():
    r1, r2, g, c1, c_t = 15e3, 7e3, 5e-4, 0.3e-12, 80e-15
    omega = 2 * math.pi * 100e6
    def shunt(w):
        return 1 / (g + 1j * w * c_t)
    def branch(w):
        return 1 / (1 / r1 + 1j * w * c1)
    z11 = (r2 + shunt(2 * math.pi * 1e3), r2 + shunt(omega))
    z21 = (shunt(2 * math.pi * 1e3), shunt(omega))
    z22 = (branch(2 * math.pi * 1e3) + shunt(2 * math.pi * 1e3), branch(omega) + shunt(omega))
    found = model.tee(z11, z21, z22, z21, omega)
    assert found[0] == pytest.approx(r1, rel=1e-3)
    assert found[1] == pytest.approx(r2, rel=1e-3)
    assert found[2] == pytest.approx(g, rel=1e-3)
    assert found[3] == pytest.approx(c1, rel=1e-6)
    assert found[4] == pytest.approx(c_t, rel=1e-6)


def test_tee_fails_on_swapped_ports():
    # the through impedance taken for the input impedance gives a negative R2
    z = (1000 + 0j, 1000 + 0j)
    with pytest.raises(model.BenchError):
        model.tee((500 + 0j, 500 + 0j), z, (3000 + 0j, 3000 + 0j), z, 1.0)


def test_amplifier_fit_known_answer():
    a0 = 68.0
    zeros = numpy.array([-13e9, 0.06e9]) * 2 * math.pi
    poles = numpy.array([0.055e9, 0.39e9, 1.4e9, 3.7e9, 35e9]) * 2 * math.pi
    freq = numpy.geomspace(1e5, 2e10, 200)
    s = 2j * math.pi * freq
    gain = a0 * numpy.prod([1 + s / z for z in zeros], axis=0) / numpy.prod([1 + s / p for p in poles], axis=0)
    found_a0, a, b, error = model.amplifier(freq, gain)
    assert found_a0 == pytest.approx(a0, rel=1e-6)
    fitted = found_a0 * (1 + a[0] * s + a[1] * s ** 2) / (1 + sum(b[k] * s ** (k + 1) for k in range(5)))
    inside = numpy.abs(gain) > 0.1
    assert numpy.max(numpy.abs(fitted[inside] / gain[inside] - 1)) < 1e-3
    assert error < 1e-3


def test_shunt_drive_square_and_sine():
    time = numpy.arange(0, 700e-9, 20e-12)
    levels, conductances = [0.38, 0.46, 0.54], [2.3e-4, 5.2e-4, 8.5e-4]
    sine = 0.46 + 0.08 * numpy.sin(2 * math.pi * 90e6 * time)
    mean, beta = model.shunt_drive(time, sine, levels, conductances)
    curve = numpy.polyfit(levels, conductances, 2)
    assert beta == pytest.approx(numpy.polyval(numpy.polyder(curve), 0.46), rel=1e-3)
    assert mean == pytest.approx(numpy.polyval(curve, 0.46) + curve[0] * 0.08 ** 2 / 2, rel=1e-3)
    square = 0.46 + 0.08 * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time))
    mean, beta = model.shunt_drive(time, square, levels, conductances)
    assert mean == pytest.approx((2.3e-4 + 8.5e-4) / 2, rel=1e-2)
    assert beta == pytest.approx((8.5e-4 - 2.3e-4) / 0.16, rel=1e-2)
    with pytest.raises(model.BenchError):
        model.shunt_drive(time, sine, levels[::-1], conductances[::-1])


def test_amplifier_fit_fails_on_a_rising_response():
    freq = numpy.geomspace(1e5, 2e10, 200)
    with pytest.raises(model.BenchError):
        model.amplifier(freq, numpy.full(len(freq), 0.5 + 0j))


def test_figures_reads_only_numbers():
    text = "gain = 1.5e3\nnot a figure\nphase = -3\nbroken = 1.2.3\n"
    assert model.figures(text) == {"gain": 1500.0, "phase": -3.0}
    with pytest.raises(model.BenchError):
        model.need(model.figures(text), "broken", "test")


def test_tone_fit_sees_through_a_drift():
    time = numpy.arange(0, 2.5e-6, 1e-10)
    drift = 1e-4 * numpy.exp(-time / 2e-6)
    signal = 3e-3 * numpy.sin(2 * math.pi * 9e6 * time) + 2e-6 * numpy.cos(2 * math.pi * 9.5e6 * time + 0.3)
    found = model.tone_fit(time, signal + drift, [9e6, 9.5e6, 8e6], 0.5e-6, 2.5e-6)
    assert found[0] == pytest.approx(3e-3, rel=1e-4)
    assert found[1] == pytest.approx(2e-6, rel=0.02)
    assert found[2] < 2e-8


def test_tone_fit_fails_on_a_short_window():
    time = numpy.arange(0, 1e-8, 1e-9)
    with pytest.raises(model.BenchError):
        model.tone_fit(time, numpy.zeros(len(time)), [9e6, 9.5e6], 0.5e-6, 2.5e-6)


def test_override_takes_out_only_the_given_parameters():
    lines = [".param vgs=0.3 other=2", "x1 a b c", ".param force=0", ".PARAM sense=1"]
    assert model.override(lines, {"vgs": 0.4, "force": 1}) == [".param other=2", "x1 a b c", ".PARAM sense=1"]
    assert model.override(lines, {}) == lines


# quadrature gain and the gate drive's edges

def test_quadrature_gain_known_answer_at_any_phase():
    for phase in (0.0, 30.0, 200.0):
        levels = {theta: 0.01 + 5000 * 1.6e-6 * math.cos(math.radians(phase - theta)) for theta in (0, 90, 180, 270)}
        assert model.quadrature_gain(levels, 1.6e-6) == pytest.approx(5000, rel=1e-9)


def test_quadrature_gain_needs_a_current():
    with pytest.raises(model.BenchError):
        model.quadrature_gain({0: 1.0, 90: 0.0, 180: -1.0, 270: 0.0}, 0.0)


def trapezoid(ramp, freq=90e6):
    time = numpy.arange(0, 700e-9, 5e-12)
    x = freq * time - numpy.floor(freq * time + 0.5)
    return time, 0.45 + 0.08 * numpy.clip((1 - 4 * numpy.abs(x)) / (2 * ramp * freq), -1, 1)


def test_edge_time_of_a_known_ramp():
    for ramp in (1.6e-9, 0.8e-9):
        time, drive = trapezoid(ramp)
        assert model.edge_time(time, drive) == pytest.approx(ramp, rel=0.01)


def test_edge_time_fails_without_swing_or_edges():
    time = numpy.arange(0, 700e-9, 5e-12)
    with pytest.raises(model.BenchError):
        model.edge_time(time, numpy.full_like(time, 0.45))
    time, drive = trapezoid(1.6e-9)
    with pytest.raises(model.BenchError):
        model.edge_time(time, drive, lo=180e6)
