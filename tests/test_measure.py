import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"


def sampled(stop, step=0.1e-9):
    return numpy.arange(0, stop + step / 2, step)


def write(path, *columns):
    # wrdata's layout: the scale before every vector
    scale = columns[0]
    table = numpy.column_stack([part for column in columns[1:] for part in (scale, column)])
    numpy.savetxt(path, table)
    return path


# tone

def test_tone_finds_amplitude_beside_larger_tones():
    time = sampled(600e-9)
    value = 0.004 * numpy.cos(2 * math.pi * 10e6 * time + 0.7) + 0.05 * numpy.sin(2 * math.pi * 100e6 * time) \
        + 0.03 * numpy.sin(2 * math.pi * 90e6 * time) + 0.3
    assert measure.tone(time, value, 10e6, 300e-9, 3) == pytest.approx(0.004, rel=1e-3)


def test_tone_is_not_half_or_double():
    time = sampled(400e-9)
    value = 2.0 * numpy.sin(2 * math.pi * 10e6 * time)
    found = measure.tone(time, value, 10e6, 100e-9, 3)
    assert 1.98 < found < 2.02


def test_tone_on_uneven_steps():
    time = numpy.sort(numpy.concatenate([sampled(400e-9, 0.2e-9), numpy.linspace(0, 400e-9, 777)]))
    time = numpy.unique(time)
    value = 1e-3 * numpy.sin(2 * math.pi * 90e6 * time)
    assert measure.tone(time, value, 90e6, 100e-9, 20) == pytest.approx(1e-3, rel=2e-3)


def test_tone_window_outside_run_fails():
    time = sampled(300e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, numpy.sin(time), 10e6, 100e-9, 3)


# swing

def test_swing_is_half_peak_to_peak():
    time = sampled(300e-9)
    value = 0.5 + 0.08 * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time))
    assert measure.swing(time, value, 90e6, 100e-9, 10) == pytest.approx(0.08, rel=1e-6)


# margin

def loop_gain(freq, dc, poles):
    value = dc * numpy.ones(len(freq), dtype=complex)
    for pole in poles:
        value = value / (1 + 1j * freq / pole)
    return value


def test_margin_of_two_pole_loop():
    freq = numpy.logspace(3, 10, 2000)
    # dc gain 100, poles at 1 MHz and 100 MHz: crossover at 78.6 MHz, margin 51.8 deg
    degrees, crossing = measure.margin(freq, loop_gain(freq, 100, [1e6, 100e6]))
    exact = 180 - math.degrees(math.atan(crossing / 1e6)) - math.degrees(math.atan(crossing / 100e6))
    assert degrees == pytest.approx(exact, abs=0.5)
    assert 45 < degrees < 60
    assert 70e6 < crossing < 85e6


def test_margin_of_one_pole_loop_is_ninety():
    freq = numpy.logspace(3, 10, 500)
    degrees, crossing = measure.margin(freq, loop_gain(freq, 100, [1e6]))
    assert degrees == pytest.approx(90.6, abs=0.5)
    assert crossing == pytest.approx(100e6, rel=0.02)


def test_margin_unstable_loop_is_negative():
    freq = numpy.logspace(3, 10, 2000)
    degrees, _ = measure.margin(freq, loop_gain(freq, 1000, [1e6, 20e6, 20e6]))
    assert degrees < 0


def test_margin_takes_the_worst_of_two_crossings():
    freq = numpy.logspace(5, 10, 3000)
    # a loop that falls through 1, rises again and falls a second time with less margin
    first = loop_gain(freq, 10, [1e6])
    bump = 3 * (1j * freq / 1e8) ** 2 / (1 + 1j * freq / 1e8) ** 2 / (1 + 1j * freq / 1e9) ** 2
    degrees, crossing = measure.margin(freq, first + bump)
    reference = []
    total = first + bump
    above = numpy.abs(total) > 1
    for index in numpy.nonzero(above[:-1] != above[1:])[0]:
        reference.append(180 + math.degrees(numpy.unwrap(numpy.angle(total))[index]))
    assert len(reference) == 3
    assert degrees == pytest.approx(min(reference), abs=2)


def test_margin_sign_of_feedback_checked():
    freq = numpy.logspace(3, 10, 500)
    with pytest.raises(measure.MeasureError):
        measure.margin(freq, -loop_gain(freq, 100, [1e6]))


def test_margin_needs_gain_above_one():
    freq = numpy.logspace(3, 10, 500)
    with pytest.raises(measure.MeasureError):
        measure.margin(freq, loop_gain(freq, 0.5, [1e6]))


# settle and start-up

def test_settle_time_of_decay():
    time = sampled(5e-6, 1e-9)
    value = 0.3 + 0.3 * numpy.exp(-(time - 1e-6).clip(0) / 0.2e-6) * (time >= 1e-6) - 0.3 * (time < 1e-6)
    # within 5 mV of 0.3 V after 0.2 us x ln(60) = 0.819 us
    assert measure.settle(time, value, 1e-6, 0.005) == pytest.approx(0.819e-6, rel=0.01)


def test_settle_fails_when_still_moving():
    time = sampled(2e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle(time, time * 1e6, 0, 0.005)


def if_tone(time, start, rise):
    """A 10 MHz tone whose amplitude rises from zero at start with the time constant rise."""
    amplitude = 0.016 * (1 - numpy.exp(-(time - start).clip(0) / rise)) * (time >= start)
    return amplitude * numpy.sin(2 * math.pi * 10e6 * time)


def test_startup_takes_the_latest_of_common_mode_lo_swing_and_if_tone():
    time = sampled(4e-6, 0.2e-9)
    rising = (time >= 1e-6)
    common = 0.3 * (1 - numpy.exp(-(time - 1e-6).clip(0) / 0.1e-6)) * rising
    swing = 0.09 * (1 - numpy.exp(-(time - 1e-6).clip(0) / 0.4e-6)) * rising
    drive = 0.45 + swing * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time))
    quick = if_tone(time, 1e-6, 0.05e-6)
    later, common_time, drive_time, tone_time = measure.startup(time, common, drive, quick, 1e-6, 0.005, 90e6, 0.05)
    assert common_time == pytest.approx(0.1e-6 * math.log(60), rel=0.03)
    assert drive_time == pytest.approx(0.4e-6 * math.log(20), rel=0.03)
    assert later == drive_time
    # swapped: a slow common mode and a quick lo
    later, common_time, drive_time, tone_time = measure.startup(
        time, 0.3 * (1 - numpy.exp(-(time - 1e-6).clip(0) / 0.5e-6)) * rising,
        0.45 + 0.09 * rising * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time)), quick, 1e-6, 0.005, 90e6, 0.05)
    assert later == common_time
    assert common_time > drive_time
    # a slow if tone is the latest
    later, common_time, drive_time, tone_time = measure.startup(time, common, drive, if_tone(time, 1e-6, 0.8e-6), 1e-6, 0.005, 90e6, 0.05)
    assert later == tone_time
    assert tone_time > drive_time


def test_tone_settle_within_one_db():
    time = sampled(6e-6, 0.5e-9)
    # a rising tone is within 1 dB once 1 - exp(-t/tau) reaches 0.891, after tau ln(9.17)
    figure = measure.tone_settle(time, if_tone(time, 1e-6, 0.5e-6), 10e6, 1e-6, 1.0)
    assert figure == pytest.approx(0.5e-6 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.1e-6)
    # a tone falling from twice its final amplitude is within 1 dB after tau ln(1 / 0.122)
    falling = 0.016 * (1 + numpy.exp(-(time - 1e-6).clip(0) / 0.5e-6)) * numpy.sin(2 * math.pi * 10e6 * time)
    figure = measure.tone_settle(time, falling, 10e6, 1e-6, 1.0)
    assert figure == pytest.approx(0.5e-6 * math.log(1 / (10 ** (1 / 20) - 1)), abs=0.1e-6)


def test_tone_settle_fails_without_tone_or_while_rising():
    time = sampled(3e-6, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_settle(time, 0 * time, 10e6, 1e-6, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.tone_settle(time, if_tone(time, 1e-6, 5e-6), 10e6, 1e-6, 1.0)


def test_recover_from_a_step_of_either_sign():
    time = sampled(80e-6, 10e-9)
    for sign in (1, -1):
        value = sign * 0.1 * numpy.exp(-(time - 1e-6).clip(0) / 5e-6) * (time >= 1e-6)
        # within 1 % of the 0.1 v step after 5 us x ln(100) = 23.0 us
        assert measure.recover(time, value, 1e-6, 0.01) == pytest.approx(5e-6 * math.log(100), rel=0.01)


def test_recover_fails_when_flat_or_still_moving():
    time = sampled(80e-6, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.recover(time, 0.2 + 0 * time, 1e-6, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.recover(time, 0.1 * numpy.exp(-time / 40e-6), 1e-6, 0.01)


def settled_run(stop=1.5e-6, common=0.28, swing=0.09, amplitude=0.016, drift=0.0):
    time = sampled(stop, 0.2e-9)
    drive = 0.45 + swing * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time))
    output = amplitude * numpy.sin(2 * math.pi * 10e6 * time)
    return time, common + drift * time / stop + 0 * time, drive, output


def test_settled_reference_values():
    time, common, drive, output = settled_run()
    final = measure.settled(time, common, drive, output, 90e6, 0.005, 0.05)
    assert final == pytest.approx((0.28, 0.09, 0.016), rel=0.01)


def test_settled_reference_still_moving_fails():
    # 10 mV over the run moves the last three IF periods' mean 4 mV from the three before
    time, common, drive, output = settled_run(drift=0.02)
    with pytest.raises(measure.MeasureError):
        measure.settled(time, common, drive, output, 90e6, 0.005, 0.05)
    time, common, drive, output = settled_run()
    with pytest.raises(measure.MeasureError):
        measure.settled(time, common, drive, 0 * output, 90e6, 0.005, 0.05)


def test_startup_against_settled_reference_not_the_run_end():
    # the common mode falls from 0.35 to 0.30 V with a 2 us time constant and the run stops at 8 us,
    # still 1.5 mV above its settled value, so the run's own end reads it 0.6 us early
    time = sampled(8e-6, 0.5e-9)
    rising = (time >= 1e-6)
    common = (0.30 + 0.05 * numpy.exp(-(time - 1e-6).clip(0) / 2e-6)) * rising
    drive = 0.45 + 0.09 * rising * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time))
    output = 0.016 * rising * numpy.sin(2 * math.pi * 10e6 * time)
    later, common_time, _, _ = measure.startup(time, common, drive, output, 1e-6, 0.005, 90e6, 0.05,
                                               reference=(0.30, 0.09, 0.016))
    assert common_time == pytest.approx(2e-6 * math.log(10), rel=0.01)
    assert later == common_time
    own_end = measure.startup(time, common, drive, output, 1e-6, 0.005, 90e6, 0.05)[1]
    assert own_end < common_time - 0.4e-6
    # a tone that ends 2 dB under its settled amplitude never settles against it
    with pytest.raises(measure.MeasureError):
        measure.startup(time, common, drive, 0.8 * output, 1e-6, 0.005, 90e6, 0.05, reference=(0.30, 0.09, 0.016))


def test_command_startup_settled_file(tmp_path):
    time = sampled(8e-6, 0.5e-9)
    rising = (time >= 1e-6)
    common = (0.30 + 0.05 * numpy.exp(-(time - 1e-6).clip(0) / 2e-6)) * rising
    drive = 0.45 + 0.09 * rising * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time))
    output = 0.016 * rising * numpy.sin(2 * math.pi * 10e6 * time)
    path = write(tmp_path / "startup.txt", time, common, drive, output)
    reference = write(tmp_path / "settled.txt", *settled_run(common=0.30))
    options = ("--start", 1e-6, "--tolerance", 0.005, "--freq", 90e6, "--share", 0.05)
    found = figures_of(run("startup", path, *options, "--settled", reference))
    assert found["cm_settle_us"] == pytest.approx(2 * math.log(10), rel=0.01)
    assert found["final_cm_mv"] == pytest.approx(300, abs=0.1)
    for bad in (tmp_path / "none.txt", CASES / "garbled_wrdata.txt"):
        done = run("startup", path, *options, "--settled", bad)
        assert done.returncode != 0
        assert done.stdout == ""


def test_startup_dead_lo_fails():
    time = sampled(4e-6, 0.5e-9)
    common = 0.3 * (time >= 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.startup(time, common, 0.45 + 0 * time, if_tone(time, 1e-6, 0.05e-6), 1e-6, 0.005, 90e6, 0.05)


# test-mode gain

def test_gain_error_magnitude_both_ways():
    time = sampled(1300e-9, 0.1e-9)
    external = 1.6e-6
    fundamental = 1.57e-6
    second = time >= 600e-9
    current = second * 2.5e-6 * (numpy.sin(2 * math.pi * 100e6 * time) > 0)
    for ratio in (0.7, 1.3):
        output = numpy.where(second, 5000 * ratio * (2 / math.pi) * 2.5e-6, 5000 * external) * numpy.sin(2 * math.pi * 10e6 * time)
        error, outside, inside, found = measure.gain_error(time, output, current, external, 300e-9, 900e-9, 3)
        assert found == pytest.approx(2 / math.pi * 2.5e-6, rel=0.01)
        assert outside == pytest.approx(5000, rel=1e-3)
        assert error == pytest.approx(30, abs=0.5)
    assert fundamental < external


def test_gain_error_without_injector_fails():
    time = sampled(1300e-9, 0.1e-9)
    output = numpy.sin(2 * math.pi * 10e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.gain_error(time, output, 0 * time, 1.6e-6, 300e-9, 900e-9, 3)


# supply rejection

def test_rejection_takes_the_worst_run_and_frequency_in_either_order():
    freq = numpy.logspace(1, numpy.log10(20e6), 100)
    quiet = (freq, 0.001 + 0 * freq, 0.001 + 0 * freq)
    loud = (freq, 0.001 + 0.019 * (freq > 1e6) * (freq < 3e6), 0.03 + 0 * freq)
    for runs in ([quiet, loud], [loud, quiet]):
        worst, where, ripple = measure.rejection(runs)
        assert worst == pytest.approx(-20 * math.log10(0.02), abs=1e-6)
        assert 1e6 < where < 3e6
        assert ripple == pytest.approx(0.03)


def test_rejection_ignores_beyond_band():
    freq = numpy.logspace(1, 8, 100)
    run = (freq, 0.001 + 0.5 * (freq > 30e6), 0 * freq)
    worst, _, _ = measure.rejection([run])
    assert worst == pytest.approx(60, abs=1e-6)


def test_rejection_needs_low_frequencies():
    freq = numpy.logspace(5, 7, 50)
    with pytest.raises(measure.MeasureError):
        measure.rejection([(freq, 0.01 + 0 * freq, 0 * freq)])


# files and the command line

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_prints_named_figure(tmp_path):
    time = sampled(600e-9)
    path = write(tmp_path / "wave.txt", time, 3.2e-3 * numpy.sin(2 * math.pi * 10e6 * time))
    done = run("tone", path, "--freq", 10e6, "--start", 300e-9, "--periods", 3, "--name", "gain_ohm", "--scale", 625000)
    assert done.returncode == 0
    assert done.stdout.strip() == "gain_ohm = 2000"


def test_command_reads_second_column(tmp_path):
    time = sampled(300e-9)
    path = write(tmp_path / "wave.txt", time, 0 * time, 0.1 * numpy.sin(2 * math.pi * 90e6 * time))
    done = run("tone", path, "--freq", 90e6, "--start", 100e-9, "--periods", 10, "--column", 2)
    assert float(done.stdout.split("=")[1]) == pytest.approx(0.1, rel=1e-3)


def test_command_missing_file_fails(tmp_path):
    done = run("tone", tmp_path / "none.txt", "--freq", 10e6, "--start", 0, "--periods", 1)
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_garbled_file_fails():
    done = run("tone", CASES / "garbled_wrdata.txt", "--freq", 10e6, "--start", 0, "--periods", 1)
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_truncated_file_fails(tmp_path):
    freq = numpy.logspace(3, 10, 800)
    good = write_loop(tmp_path / "loop_i.txt", freq, loop_gain(freq, 100, [1e6]))
    for order in ((CASES / "truncated_loop.txt", good), (good, CASES / "truncated_loop.txt")):
        done = run("margin", *order)
        assert done.returncode != 0
        assert done.stdout == ""


def test_command_missing_argument_fails(tmp_path):
    time = sampled(300e-9)
    path = write(tmp_path / "wave.txt", time, numpy.sin(time))
    done = run("tone", path, "--freq", 10e6)
    assert done.returncode != 0


def write_loop(path, freq, value):
    numpy.savetxt(path, numpy.column_stack([freq, value.real, value.imag]))
    return path


def injections(freq, loop, ratio):
    # voltage and current injection ratios at a break with source-to-load impedance ratio
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    return voltage, current


def test_command_margin_files(tmp_path):
    freq = numpy.logspace(3, 10, 800)
    voltage, current = injections(freq, loop_gain(freq, 100, [1e6]), 0.2)
    done = run("margin", write_loop(tmp_path / "loop_v.txt", freq, voltage), write_loop(tmp_path / "loop_i.txt", freq, current))
    assert done.returncode == 0
    lines = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(lines["phase_margin_deg"]) == pytest.approx(90.6, abs=0.5)
    assert float(lines["crossover_mhz"]) == pytest.approx(100, rel=0.02)


def test_combined_margin_where_voltage_alone_reads_high():
    freq = numpy.logspace(3, 10, 2000)
    loop = loop_gain(freq, 100, [1e6, 100e6])
    exact, crossing = measure.margin(freq, loop)
    voltage, current = injections(freq, loop, 0.2)
    assert measure.margin(freq, voltage)[0] - exact > 5
    for first, second in ((voltage, current), (current, voltage)):
        degrees, found = measure.margin(freq, measure.combine(first, second))
        assert degrees == pytest.approx(exact, abs=0.1)
        assert found == pytest.approx(crossing, rel=1e-3)


def test_combined_margin_with_capacitive_load():
    freq = numpy.logspace(3, 10, 2000)
    loop = loop_gain(freq, 100, [1e6, 100e6])
    exact, crossing = measure.margin(freq, loop)
    voltage, current = injections(freq, loop, 0.2j * freq / crossing)
    degrees, _ = measure.margin(freq, measure.combine(voltage, current))
    assert degrees == pytest.approx(exact, abs=0.1)


def test_combined_margin_current_sign_reversed_fails():
    freq = numpy.logspace(3, 10, 2000)
    voltage, current = injections(freq, loop_gain(freq, 100, [1e6, 100e6]), 0.2)
    with pytest.raises(measure.MeasureError):
        measure.combine(voltage, -current)


def test_combined_margin_needs_matching_runs():
    freq = numpy.logspace(3, 10, 2000)
    voltage, current = injections(freq, loop_gain(freq, 100, [1e6, 100e6]), 0.2)
    with pytest.raises(measure.MeasureError):
        measure.combine(voltage, current[:-1])
    with pytest.raises(measure.MeasureError):
        measure.combine(-voltage, current)


def test_command_margin_missing_current_file_fails(tmp_path):
    freq = numpy.logspace(3, 10, 800)
    voltage, _ = injections(freq, loop_gain(freq, 100, [1e6]), 0.2)
    path = write_loop(tmp_path / "loop_v.txt", freq, voltage)
    for arguments in ((path,), (path, tmp_path / "none.txt")):
        done = run("margin", *arguments)
        assert done.returncode != 0
        assert done.stdout == ""


def test_command_margin_needs_same_frequencies(tmp_path):
    freq = numpy.logspace(3, 10, 800)
    voltage, current = injections(freq, loop_gain(freq, 100, [1e6]), 0.2)
    done = run("margin", write_loop(tmp_path / "loop_v.txt", freq, voltage),
               write_loop(tmp_path / "loop_i.txt", freq * 1.01, current))
    assert done.returncode != 0


# triode margin and gate headroom

def test_triode_margin_uses_the_higher_channel_end_in_any_order():
    time = sampled(100e-9)
    gate = 0.75 + 0.08 * numpy.sin(2 * math.pi * 90e6 * time)
    source = 0.30 + 0 * time
    low = 0.295 + 0 * time
    high = 0.312 + 0 * time
    threshold = 0.30 + 0 * time
    supply = 1.14 + 0 * time
    for first, second in ((low, high), (high, low)):
        headroom, margin = measure.triode(time, gate, first, second, source, supply, threshold, 10e-9)
        assert headroom == pytest.approx(1.14 - 0.83, abs=1e-4)
        assert margin == pytest.approx(0.67 - 0.312 - 0.30, abs=1e-4)


def test_triode_margin_when_source_is_highest():
    time = sampled(100e-9)
    flat = 0 * time
    headroom, margin = measure.triode(time, 0.7 + flat, 0.28 + flat, 0.29 + flat, 0.30 + flat, 1.2 + flat, 0.3 + flat, 0)
    assert margin == pytest.approx(0.1, abs=1e-9)
    assert headroom == pytest.approx(0.5, abs=1e-9)


def test_triode_margin_needs_points():
    time = sampled(100e-9)
    flat = 0 * time
    with pytest.raises(measure.MeasureError):
        measure.triode(time, flat, flat, flat, flat, flat, flat, 1e-6)


# held gate drive against the running swing

def test_drive_error_of_matching_and_half_swing():
    time = sampled(160e-9)
    running = 0.45 + 0.085 * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time + 0.3))
    trough, crest = 0.365 + 0 * time, 0.535 + 0 * time
    error, held, swing = measure.drive_error(time, running, trough, crest, 90e6, 100e-9, 5)
    assert error == pytest.approx(0, abs=0.5)
    assert swing == pytest.approx(0.17, rel=1e-3)
    error, _, _ = measure.drive_error(time, running, trough + 0.0425, crest - 0.0425, 90e6, 100e-9, 5)
    assert error == pytest.approx(50, abs=0.5)
    # extremes held the wrong way round still count as a miss
    error, _, _ = measure.drive_error(time, running, crest, trough, 90e6, 100e-9, 5)
    assert error == pytest.approx(200, abs=0.5)


def test_drive_error_without_swing_fails():
    time = sampled(160e-9)
    flat = 0.45 + 0 * time
    with pytest.raises(measure.MeasureError):
        measure.drive_error(time, flat, flat, flat, 90e6, 100e-9, 5)


def test_command_divides_by_input_amplitude(tmp_path):
    time = sampled(600e-9)
    path = write(tmp_path / "wave.txt", time, 0.012 * numpy.sin(2 * math.pi * 10e6 * time))
    done = run("tone", path, "--freq", 10e6, "--start", 300e-9, "--periods", 3, "--name", "gain_ohm", "--divide", 2.4e-6)
    assert done.stdout.strip() == "gain_ohm = 5000"
    done = run("tone", path, "--freq", 10e6, "--start", 300e-9, "--periods", 3, "--divide", 0)
    assert done.returncode != 0


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_command_lodrive_columns(tmp_path):
    time = sampled(500e-9)
    flat = 0 * time
    gate = 0.75 + 0.08 * numpy.sin(2 * math.pi * 90e6 * time)
    path = write(tmp_path / "lodrive.txt", time, gate, 0.31 + flat, 0.305 + flat, 0.30 + flat, 1.2 + flat, 0.30 + flat)
    found = figures_of(run("lodrive", path, "--start", 300e-9))
    assert found["gate_margin_mv"] == pytest.approx(370, abs=0.5)
    assert found["triode_margin_mv"] == pytest.approx(60, abs=0.5)


def test_command_drive_columns(tmp_path):
    time = sampled(160e-9)
    flat = 0 * time
    running = 0.45 + 0.08 * numpy.sign(numpy.sin(2 * math.pi * 90e6 * time + 0.3))
    path = write(tmp_path / "drive.txt", time, running, 0.37 + flat, 0.49 + flat)
    found = figures_of(run("drive", path, "--freq", 90e6, "--start", 100e-9, "--periods", 5))
    assert found["drive_error_pct"] == pytest.approx(25, abs=0.5)


def test_command_startup_missing_column_fails(tmp_path):
    time = sampled(2e-6, 1e-9)
    path = write(tmp_path / "startup.txt", time, 0.3 + 0 * time)
    done = run("startup", path, "--start", 1e-6, "--tolerance", 0.005, "--freq", 90e6, "--share", 0.05)
    assert done.returncode != 0
    assert done.stdout == ""
