import math
import os
import subprocess
import sys

import numpy as np
import pytest

from nosvel import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def figures_of(name, **options):
    return spectrum.analyze(spectrum.load_record(case(name)), **options)


def run_cli(*arguments, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "nosvel.spectrum", *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"line is not 'name = number': {line!r}"
        figures[name] = float(value)
    return figures


# FOLDING

@pytest.mark.parametrize("order, place", [(1, 17), (2, 34), (9, 153), (31, 497), (40, 344), (60, 4)])
def test_harmonic_bin_folds_about_nyquist(order, place):
    assert spectrum.harmonic_bin(order) == place


# SPURS

def test_hd2_at_60_dbc():
    figures = figures_of("hd2_60.txt")
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.5)
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.5)
    assert figures["spur_bin"] == 34


@pytest.mark.parametrize("name, hd2, hd3, spur_bin", [
    ("hd2_62_hd3_65.txt", -62.0, -65.0, 34),
    ("hd2_65_hd3_62.txt", -65.0, -62.0, 51),
])
def test_larger_spur_sets_sfdr(name, hd2, hd3, spur_bin):
    figures = figures_of(name)
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.05)
    assert figures["sfdr_dbc"] == pytest.approx(62.0, abs=0.05)
    assert figures["spur_bin"] == spur_bin
    expected_thd = 10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert figures["thd_dbc"] == pytest.approx(expected_thd, abs=0.05)


def test_known_answer_differential():
    figures = figures_of("known_hd3_70.txt")
    assert figures["amplitude_vppd"] == pytest.approx(1.0, rel=1e-6)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-6)
    assert figures["fundamental_hz"] == 332031.25
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.05)
    assert figures["sfdr_dbc"] > 0
    assert figures["hd2_dbc"] < -200
    assert figures["spur_bin"] == 51


def test_record_of_4096_points():
    samples = spectrum.load_record(case("hd3_70_n4096.txt"), n=4096)
    figures = spectrum.analyze(samples, n=4096, m=67)
    assert figures["fundamental_hz"] == pytest.approx(67 * 20e6 / 4096)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.05)
    assert figures["spur_bin"] == 201
    with pytest.raises(ValueError, match="4096 samples, expected 1024"):
        spectrum.load_record(case("hd3_70_n4096.txt"))
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.analyze(samples, n=4096, m=69)


def test_harmonic_beyond_nyquist_is_found_in_its_folded_bin():
    figures = figures_of("fold_h40.txt")
    assert figures["spur_bin"] == spectrum.harmonic_bin(40) == 344
    assert figures["sfdr_dbc"] == pytest.approx(66.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(-70.0, abs=0.05)

    # The 40th is outside orders 2 to 9, so it counts as noise.
    assert figures["snr_db"] == pytest.approx(66.0, abs=0.05)


# NOISE

def test_noise_floor_and_derived_figures():
    figures = figures_of("noise_floor.txt")
    assert figures["amplitude_vppd"] == pytest.approx(1.0, rel=1e-3)
    assert figures["snr_db"] == pytest.approx(70.0, abs=0.5)
    assert figures["hd2_dbc"] == pytest.approx(-75.0, abs=1.0)
    assert figures["sfdr_dbc"] == pytest.approx(-figures["hd2_dbc"], abs=1e-9)

    combined = 10 ** (-figures["snr_db"] / 10) + 10 ** (figures["thd_dbc"] / 10)
    assert figures["sinad_db"] == pytest.approx(-10 * math.log10(combined), abs=1e-6)
    assert figures["sinad_db"] < figures["snr_db"]
    assert figures["enob"] == pytest.approx((figures["sinad_db"] - 1.76) / 6.02, abs=1e-9)


# COHERENCE

@pytest.mark.parametrize("name", ["noncoherent_17p3.txt", "noncoherent_17p01.txt", "bin_19.txt"])
def test_off_bin_tone_is_refused(name):
    samples = spectrum.load_record(case(name))
    with pytest.raises(ValueError, match="record is not coherent"):
        spectrum.analyze(samples)


def test_tone_in_its_own_bin_is_accepted():
    figures = figures_of("bin_19.txt", m=19)
    assert figures["amplitude_vppd"] == pytest.approx(1.0, rel=1e-6)


def test_cycles_must_be_coprime_with_record():
    with pytest.raises(ValueError, match="co-prime"):
        spectrum.analyze(np.zeros(1024), m=16)


# RECORDS

@pytest.mark.parametrize("name, message", [
    ("garbled_text.txt", "non-numeric field"),
    ("garbled_csv.txt", "non-numeric field"),
    ("garbled_ragged.txt", "ragged row"),
    ("garbled_nan.txt", "NaN"),
    ("garbled_short.txt", "1000 samples, expected 1024"),
    ("garbled_long.txt", "1025 samples, expected 1024"),
    ("garbled_jitter.txt", "not a uniform grid"),
    ("garbled_rate.txt", "not a uniform grid"),
    ("garbled_columns.txt", "5 columns"),
    ("garbled_empty.txt", "no samples"),
])
def test_garbled_record_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        spectrum.load_record(case(name))


def test_missing_record_is_refused():
    with pytest.raises(FileNotFoundError):
        spectrum.load_record(case("absent.txt"))


def test_differential_columns_are_subtracted():
    table = np.loadtxt(case("known_hd3_70.txt"))
    samples = spectrum.load_record(case("known_hd3_70.txt"))
    assert np.array_equal(samples, table[:, 1] - table[:, 3])


@pytest.mark.parametrize("bad", [np.zeros(1000), np.full(1024, np.nan)])
def test_bad_samples_are_refused(bad):
    with pytest.raises(ValueError):
        spectrum.analyze(bad)


def test_silent_record_is_refused():
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.analyze(np.zeros(1024))


# COMMAND LINE

def test_cli_prints_every_figure():
    result = run_cli(case("known_hd3_70.txt"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == list(spectrum.FULL_FIGURES)
    assert figures["amplitude_vppd"] == pytest.approx(1.0, abs=1e-6)
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.01)


def test_cli_options_select_the_tone():
    assert run_cli(case("bin_19.txt")).returncode != 0
    result = run_cli(case("bin_19.txt"), "--fs", "20e6", "--n", "1024", "--m", "19")
    assert result.returncode == 0, result.stderr


def test_signoff_reads_below_signoff_dir():
    result = run_cli("--signoff", "fold_h40.txt", environment={"SIGNOFF_DIR": CASES})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["sfdr_dbc", "hd2_dbc", "hd3_dbc", "amplitude_vppd"]
    assert figures["sfdr_dbc"] == pytest.approx(66.0, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert figures["amplitude_vppd"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "No such file"),
    ("garbled_nan.txt", "NaN"),
    ("noncoherent_17p3.txt", "not coherent"),
])
def test_signoff_fails_on_a_bad_record(name, message):
    result = run_cli("--signoff", name, environment={"SIGNOFF_DIR": CASES})
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
