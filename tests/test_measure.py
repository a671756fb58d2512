import os
import subprocess
import sys

import numpy as np
import pytest

from measure import density, psrr, sndr, waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 500e-12
STEP = 10e-12


def second_order_bits(inputs):
    """Bits of an ideal second-order loop, NTF (1 - z^-1)^2, for inputs in full-scale units."""
    first = second = 0.0
    feedback = 1.0
    bits = []
    for value in inputs:
        first += value - feedback
        second += first - feedback
        feedback = 1.0 if second >= 0 else -1.0
        bits.append(1 if feedback > 0 else 0)
    return np.array(bits)


def write_run(path, bits, duty=0.5, delay=100e-12, hold=None):
    """A wrdata table of a differential clock and an output that follows each bit."""
    count = len(bits)
    time = np.arange(-PERIOD / 2, count * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    clock = np.where(phase < duty, 0.5, -0.5)
    clock = np.where(np.isclose(phase, 0.0), 0.0, clock)
    clock[time < 0] = -0.5
    output = np.full_like(time, -0.3)
    for index, bit in enumerate(bits):
        start = index * PERIOD + delay
        stop = start + (hold if hold is not None else PERIOD)
        span = (time >= start) & (time < stop)
        output[span] = 0.3 if bit else -0.3
    with open(path, "w") as handle:
        handle.write("time clk dout\n")
        for row in zip(time, clock, output):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


# DENSITY

def test_density_reads_three_quarters(tmp_path):
    bits = np.tile([1, 1, 0, 1], 80)
    table = write_run(tmp_path / "bits.txt", bits)
    options = density.parse([str(table), "--skip", "64", "--count", "256"])
    assert density.density(density.bits_of(options)) == pytest.approx(0.75, abs=1e-9)


def test_density_reads_rising_edges_only(tmp_path):
    # Output valid only from 200 ps to 300 ps after the rising edge; the falling edge is
    # 125 ps after it, so a read after the falling edge would see the idle level.
    bits = np.ones(40, dtype=int)
    table = write_run(tmp_path / "bits.txt", bits, duty=0.25, delay=200e-12, hold=100e-12)
    options = density.parse([str(table), "--count", "32"])
    assert density.density(density.bits_of(options)) == pytest.approx(1.0)


def test_density_counts_from_start_time(tmp_path):
    bits = np.concatenate([np.zeros(20, dtype=int), np.ones(20, dtype=int)])
    table = write_run(tmp_path / "bits.txt", bits)
    options = density.parse([str(table), "--start", f"{20 * PERIOD - 1e-12}", "--count", "16"])
    assert density.density(density.bits_of(options)) == pytest.approx(1.0)


def test_density_of_ideal_loop_at_half_scale():
    bits = second_order_bits(np.full(320, 0.5))
    assert density.density(bits[64:]) == pytest.approx(0.75, abs=0.01)


# SNDR

def test_sndr_of_known_tone_and_noise():
    # A long record keeps the noise estimate within a fraction of a dB.
    count, band = 16384, 256
    generator = np.random.default_rng(7)
    amplitude = 0.5
    noise_sigma = 0.05
    samples = amplitude * np.sin(2 * np.pi * 40 * np.arange(count) / count)
    samples += generator.normal(0, noise_sigma, count)
    bits = (samples + 1.0) / 2.0
    expected = 10 * np.log10((amplitude ** 2 / 2) / (noise_sigma ** 2 * band / (count / 2)))
    assert sndr.sndr_db(bits, 40, band) == pytest.approx(expected, abs=0.7)


def test_sndr_of_ideal_loop_at_minus_six_dbfs():
    count = 1024
    inputs = 0.5 * np.sin(2 * np.pi * 5 * np.arange(count + 64) / count)
    bits = second_order_bits(inputs)[64:]
    value = sndr.sndr_db(bits, 5, 16)
    assert 45 < value < 70


@pytest.mark.xfail(strict=True, reason="a 1024-clock record of the ideal loop reads 56.7 dB against "
                   "54.1 dB over 16384 clocks; the short record's few noise bins spread it by about 3 dB")
def test_short_record_agrees_with_long_record():
    long_count, short_count = 16384, 1024
    inputs = 0.5 * np.sin(2 * np.pi * 5 * np.arange(long_count + 64) / short_count)
    bits = second_order_bits(inputs)[64:]
    long_value = sndr.sndr_db(bits, 5 * long_count // short_count, long_count // 64)
    short_value = sndr.sndr_db(bits[:short_count], 5, short_count // 64)
    assert short_value == pytest.approx(long_value, abs=0.5)


def test_sndr_refuses_signal_outside_band():
    with pytest.raises(waves.MeasureError):
        sndr.sndr_db(np.ones(1024), 30, 16)


# PSRR

def ripple_bits(tone_volts, phase=0.0, count=464):
    step = np.arange(count)
    inputs = 0.5 + tone_volts / 0.4 * np.sin(2 * np.pi * 10e6 * PERIOD * step + phase)
    return second_order_bits(inputs)[64:]


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.0, 3.0])
def test_psrr_reads_half_millivolt_tone(phase):
    tone = psrr.tone_amplitude(ripple_bits(0.5e-3, phase), 10e6, PERIOD, 0.4)
    assert tone == pytest.approx(0.5e-3, rel=0.2)


def test_psrr_floor_without_ripple():
    tone = psrr.tone_amplitude(ripple_bits(0.0), 10e6, PERIOD, 0.4)
    assert tone < 0.15e-3


def test_psrr_in_db_has_the_right_sign():
    assert psrr.psrr_db(0.05, 0.5e-3) == pytest.approx(40.0)
    assert psrr.psrr_db(0.05, 1.0e-3) == pytest.approx(34.0, abs=0.05)


def test_psrr_tone_scales_with_full_scale():
    bits = ripple_bits(0.5e-3)
    small = psrr.tone_amplitude(bits, 10e6, PERIOD, 0.4)
    large = psrr.tone_amplitude(bits, 10e6, PERIOD, 0.8)
    assert large == pytest.approx(2 * small)


def test_psrr_refuses_short_record():
    with pytest.raises(waves.MeasureError):
        psrr.tone_amplitude(np.ones(100), 10e6, PERIOD, 0.4)


# BROKEN INPUT

def run_tool(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_table_fails(tmp_path):
    result = run_tool("measure.density", str(tmp_path / "none.txt"), "--count", "8")
    assert result.returncode != 0
    assert "density =" not in result.stdout


def test_garbled_line_fails(tmp_path):
    table = write_run(tmp_path / "bits.txt", np.ones(40, dtype=int))
    with open(table, "a") as handle:
        handle.write("1.0e-9 nan? 0.3\n")
    result = run_tool("measure.density", str(table), "--count", "8")
    assert result.returncode != 0


def test_short_row_fails(tmp_path):
    table = write_run(tmp_path / "bits.txt", np.ones(40, dtype=int))
    with open(table, "a") as handle:
        handle.write("1.0e-9 0.3\n")
    result = run_tool("measure.sndr", str(table), "--count", "8", "--signal-bin", "3")
    assert result.returncode != 0


def test_too_few_clocks_fails(tmp_path):
    table = write_run(tmp_path / "bits.txt", np.ones(40, dtype=int))
    result = run_tool("measure.psrr", str(table))
    assert result.returncode != 0
    assert "psrr_db" not in result.stdout


def test_missing_column_fails(tmp_path):
    table = write_run(tmp_path / "bits.txt", np.ones(40, dtype=int))
    result = run_tool("measure.density", str(table), "--clock", "ck", "--count", "8")
    assert result.returncode != 0


def test_tool_prints_figure(tmp_path):
    table = write_run(tmp_path / "bits.txt", np.tile([1, 0], 40))
    result = run_tool("measure.density", str(table), "--count", "64")
    assert result.returncode == 0
    assert result.stdout.strip() == "density = 0.5"


# RUN TIME

def test_analysis_seconds_reads_last_line():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 812.25\n"
    assert waves.analysis_seconds(log) == pytest.approx(812.25)


def test_analysis_seconds_missing_fails():
    with pytest.raises(waves.MeasureError):
        waves.analysis_seconds("No. of Data Rows : 10008\n")


# WORST OF TWO

def test_worst_of_two_in_either_order():
    from measure import worst
    first = "ipd_absent_ua = 2.5\nipd_present_ua = 3.25\n"
    second = "ipd_absent_ua = 3.25\nipd_present_ua = 2.5\n"
    names = ["ipd_absent_ua", "ipd_present_ua"]
    assert worst.largest(worst.figures(first, names)) == (3.25, "ipd_present_ua")
    assert worst.largest(worst.figures(second, names)) == (3.25, "ipd_absent_ua")


def test_worst_missing_figure_fails():
    from measure import worst
    with pytest.raises(waves.MeasureError):
        worst.figures("ipd_absent_ua = 2.5\n", ["ipd_absent_ua", "ipd_present_ua"])


def test_worst_garbled_figure_fails():
    from measure import worst
    with pytest.raises(waves.MeasureError):
        worst.figures("ipd_absent_ua = 2.5\nipd_present_ua = failed\n", ["ipd_absent_ua", "ipd_present_ua"])
