import argparse
import math
import os
import sys

import numpy as np

FS = 20e6
N = 1024
M = 17
HARMONICS = 9                  # highest order in THD
GRID_TOLERANCE = 1e-3          # of one sample period
LEAKAGE_LIMIT_DBC = -60.0      # either bin next to the fundamental

# Ratios are clipped here so that an ideal record gives 300 dB, not infinity.
FLOOR = 1e-30


def harmonic_bin(order, m=M, n=N):
    """Bin of harmonic `order` of a tone in bin `m`, folded into 0..n/2."""
    place = (order * m) % n
    return n - place if place > n // 2 else place


def decibels(ratio):
    return 10.0 * math.log10(max(ratio, FLOOR))


# RECORD

def _parse_rows(path):
    rows = []
    columns = None
    header_allowed = True
    with open(path, encoding="utf-8", errors="replace") as stream:
        for number, line in enumerate(stream, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            values = []
            for field in fields:
                try:
                    values.append(float(field))
                except ValueError:
                    values = None
                    break

            # A wr_vecnames header is a first line with no number in it.
            if values is None:
                if header_allowed and not any(_is_number(field) for field in fields):
                    header_allowed = False
                    columns = len(fields)
                    continue
                raise ValueError(f"{path}:{number}: non-numeric field in {text[:60]!r}")
            header_allowed = False

            if columns is None:
                columns = len(values)
            elif len(values) != columns:
                raise ValueError(
                    f"{path}:{number}: ragged row of {len(values)} fields, expected {columns}")
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: NaN or infinite value")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: record holds no samples")
    return np.array(rows, dtype=float)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def load_record(path, fs=FS, n=N):
    """Read an ngspice wrdata record and return its n samples.

    The column count selects the layout.

    ======= ==========================================
    columns layout
    ======= ==========================================
    2       time, value (for example v(outp,outn))
    3       time, vp, vn (wr_singlescale)
    4       time, vp, time, vn (default for two vectors)
    ======= ==========================================

    With 3 or 4 columns the differential value vp - vn is returned. Lines
    starting with # are skipped, and a wr_vecnames header is accepted.
    The time axis must lie on a uniform 1/fs grid within GRID_TOLERANCE of a
    period, so the deck must write enough digits (set numdgt=12) and sample
    the transient with linearize or a fixed step. Every fault raises
    ValueError naming the problem.
    """
    table = _parse_rows(path)
    columns = table.shape[1]
    period = 1.0 / fs

    if columns == 2:
        time, value = table[:, 0], table[:, 1]
    elif columns == 3:
        time, value = table[:, 0], table[:, 1] - table[:, 2]
    elif columns == 4:
        time, value = table[:, 0], table[:, 1] - table[:, 3]
        skew = np.max(np.abs(table[:, 2] - time))
        if skew > GRID_TOLERANCE * period:
            raise ValueError(f"{path}: the two time columns differ by up to {skew:.3g} s")
    else:
        raise ValueError(f"{path}: {columns} columns, expected 2, 3 or 4")

    if len(value) != n:
        raise ValueError(f"{path}: record has {len(value)} samples, expected {n}")

    grid = time[0] + np.arange(n) * period
    error = np.abs(time - grid) / period
    worst = int(np.argmax(error))
    if error[worst] > GRID_TOLERANCE:
        step = (time[-1] - time[0]) / (n - 1)
        raise ValueError(
            f"{path}: time axis is not a uniform grid at {fs / 1e6:g} MS/s: sample {worst} is "
            f"{error[worst]:.3g} of a period off (mean step {step:.6g} s, expected {period:.6g} s)")
    return value


# FIGURES

def analyze(samples, fs=FS, n=N, m=M, harmonics=HARMONICS):
    """Spectrum figures of a coherent record of n samples holding m cycles.

    Returns a dict with amplitude_v (peak), amplitude_vppd, fundamental_hz,
    sfdr_dbc, spur_bin, hd2_dbc, hd3_dbc, thd_dbc, snr_db, sinad_db and enob.
    A record whose tone is not exactly in bin m raises ValueError.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) != n:
        raise ValueError(f"record has shape {record.shape}, expected ({n},)")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds NaN or infinite values")
    if not 0 < m < n // 2 or math.gcd(m, n) != 1:
        raise ValueError(f"m = {m} must lie below n/2 and be co-prime with n = {n}")

    # One-sided power, mean square per bin
    power = np.abs(np.fft.rfft(record)) ** 2 / n**2
    power[1:(n + 1) // 2] *= 2.0
    fundamental = power[m]

    # Coherence
    peak = int(np.argmax(power[1:])) + 1
    if peak != m or fundamental <= 0.0:
        raise ValueError(
            f"record is not coherent: the largest tone is in bin {peak}, expected bin {m}")
    for neighbour in (m - 1, m + 1):
        if neighbour == 0:
            continue
        level = decibels(power[neighbour] / fundamental)
        if level > LEAKAGE_LIMIT_DBC:
            raise ValueError(
                f"record is not coherent: bin {neighbour} next to the fundamental is at "
                f"{level:.1f} dBc (limit {LEAKAGE_LIMIT_DBC:g} dBc), so the tone is not "
                f"exactly {m} cycles in {n} samples")

    # Harmonic bins, counted once even where two fold together
    orders = {order: harmonic_bin(order, m, n) for order in range(2, max(harmonics, 3) + 1)}
    harmonic_bins = sorted({place for order, place in orders.items()
                            if order <= harmonics and place not in (0, m)})
    harmonic_power = float(np.sum(power[harmonic_bins]))

    others = np.ones(len(power), dtype=bool)
    others[[0, m]] = False
    spur_bin = int(np.flatnonzero(others)[np.argmax(power[others])])

    noise = others.copy()
    noise[harmonic_bins] = False
    noise_power = float(np.sum(power[noise]))

    def order_dbc(order):
        place = orders[order]
        return decibels(power[place] / fundamental) if place not in (0, m) else float("nan")

    sinad = -decibels((noise_power + harmonic_power) / fundamental)
    amplitude = math.sqrt(2.0 * fundamental)
    return {
        "amplitude_v": amplitude,
        "amplitude_vppd": 2.0 * amplitude,
        "fundamental_hz": m * fs / n,
        "sfdr_dbc": -decibels(power[spur_bin] / fundamental),
        "spur_bin": spur_bin,
        "hd2_dbc": order_dbc(2),
        "hd3_dbc": order_dbc(3),
        "thd_dbc": decibels(harmonic_power / fundamental),
        "snr_db": -decibels(noise_power / fundamental),
        "sinad_db": sinad,
        "enob": (sinad - 1.76) / 6.02,
    }


# COMMAND LINE

FULL_FIGURES = ("amplitude_vppd", "sfdr_dbc", "spur_bin", "hd2_dbc", "hd3_dbc",
                "thd_dbc", "snr_db", "sinad_db", "enob")
SIGNOFF_FIGURES = ("sfdr_dbc", "hd2_dbc", "hd3_dbc", "amplitude_vppd")


def format_figure(name, value):
    if name == "spur_bin":
        return f"{name} = {value:d}"
    if name == "amplitude_vppd":
        return f"{name} = {value:.6f}"
    return f"{name} = {value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nosvel.spectrum",
        description="SFDR, harmonics and noise of a coherent ngspice wrdata record.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("record", nargs="?", help="wrdata file")
    source.add_argument("--signoff", metavar="FILE",
                        help="wrdata file below $SIGNOFF_DIR (or the working folder); "
                             "prints the signoff figures only")
    parser.add_argument("--fs", type=float, default=FS, help="sample rate in S/s")
    parser.add_argument("--n", type=int, default=N, help="samples in the record")
    parser.add_argument("--m", type=int, default=M, help="tone cycles in the record")
    options = parser.parse_args(argv)

    if options.signoff is not None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), options.signoff)
        names = SIGNOFF_FIGURES
    else:
        path = options.record
        names = FULL_FIGURES

    try:
        samples = load_record(path, fs=options.fs, n=options.n)
    except (OSError, ValueError) as error:
        print(f"nosvel.spectrum: {error}", file=sys.stderr)
        return 1
    try:
        figures = analyze(samples, fs=options.fs, n=options.n, m=options.m)
    except ValueError as error:
        print(f"nosvel.spectrum: {path}: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(format_figure(name, figures[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
