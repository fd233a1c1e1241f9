import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nosvel import model, spectrum  # noqa: E402

SIGNOFF_RUNS = os.path.join("build", "signoff", "vga", "spec")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CAL_SAMPLES = 20
RESIDUAL_LIMITS_MV = (1.0, 2.0)
DNL_LIMIT_LSB = 0.5

EXTRACTED = "extracted cells (vga_core, vga_fb, vcm_ref and sa_comp from layout)"
CORNER_STYLES = {"tt": ("-", 1.4), "ss_cold": ("--", 0.8), "ss_hot": ("-.", 0.8), "ff_hot": (":", 1.0)}
TRIM_COLOURS = {"tt": "C0", "ss_cold": "C3", "ss_hot": "C1", "ff_hot": "C2"}
FOOTER_GREY = "0.45"

# The temperature of a run is written -40 or -40.0, depending on how it was asked for.
COLD_RUN = r"_temp_-40(?:\.0+)?_vdd_1\.620*"


class InputError(Exception):
    pass


# READING

def need(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    return path


def read_table(path, columns, rows=None):
    need(path)
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != columns:
        raise InputError(f"{path}: {table.shape[1]} columns, expected {columns}")
    if rows is not None and table.shape[0] != rows:
        raise InputError(f"{path}: {table.shape[0]} rows, expected {rows}")
    if table.shape[0] < 2:
        raise InputError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: NaN or infinite value")
    return table


def read_record(path, n, m):
    need(path)
    try:
        record = spectrum.load_record(path, n=n)
        figures = spectrum.analyze(record, n=n, m=m)
    except (OSError, ValueError) as error:
        raise InputError(str(error)) from None
    return record, figures


def run_folder(runs, bench, corner):
    folder = os.path.join(runs, bench, corner)
    if not os.path.isdir(folder):
        raise InputError(f"{folder}: missing run folder")
    return folder


def cold_folders(runs, bench, corner, sampled):
    parent = os.path.join(runs, bench)
    if not os.path.isdir(parent):
        raise InputError(f"{parent}: missing bench folder")
    pattern = re.escape(corner) + COLD_RUN + (r"_sample_(\d+)" if sampled else "") + "$"
    found = {}
    for name in sorted(os.listdir(parent)):
        match = re.match(pattern, name)
        if match:
            found.setdefault(int(match.group(1)) if sampled else 0, []).append(name)
    for key, names in found.items():
        if len(names) > 1:
            raise InputError(f"{parent}: more than one run at 1.62 V and -40 C: {', '.join(names)}")
    return {key: os.path.join(parent, names[0]) for key, names in found.items()}


def cold_model_folder(runs, corner="tt"):
    folders = cold_folders(runs, "model", corner, sampled=False)
    if not folders:
        raise InputError(f"{os.path.join(runs, 'model')}: no {corner} run at 1.62 V and -40 C "
                         f"({corner}_temp_-40_vdd_1.62)")
    return folders[0]


def transistor_residuals(runs, corner="tt"):
    folders = cold_folders(runs, "cal", corner, sampled=True)
    wanted = set(range(1, CAL_SAMPLES + 1))
    if set(folders) != wanted:
        missing = sorted(wanted - set(folders))
        extra = sorted(set(folders) - wanted)
        raise InputError(f"{os.path.join(runs, 'cal')}: {corner} mismatch samples at 1.62 V and "
                         f"-40 C are not exactly 1..{CAL_SAMPLES} (missing {missing or 'none'}, "
                         f"extra {extra or 'none'})")

    residuals = []
    for sample in sorted(folders):
        path = need(os.path.join(folders[sample], "run.log"))
        values = []
        with open(path, encoding="utf-8", errors="replace") as stream:
            for line in stream:
                match = re.match(r"^residual_mv = (\S+)\s*$", line)
                if match:
                    values.append(match.group(1))
        if not values:
            raise InputError(f"{path}: no residual_mv line")
        try:
            value = float(values[-1])
        except ValueError:
            raise InputError(f"{path}: residual_mv = {values[-1]} is not a number") from None
        if not np.isfinite(value):
            raise InputError(f"{path}: residual_mv is not finite")
        residuals.append(value)
    return np.array(residuals), folders


# FIGURE HELPERS

def shown(path):
    """A path as the footer names it, from the repository root where it lies inside."""
    path = os.path.abspath(path)
    inside = os.path.relpath(path, ROOT)
    return path if inside.startswith("..") else inside


def run_name(runs):
    if os.path.realpath(runs) == os.path.realpath(os.path.join(ROOT, SIGNOFF_RUNS)):
        return "signoff run signoff/vga.toml"
    return f"runs in {shown(runs)}"


def figure(height=3.5):
    return plt.figure(figsize=(6.0, height), dpi=100)


def save(fig, out, name, footer, sources):
    fig.text(0.01, 0.012, f"doc/plots.py, {footer}", fontsize=6, color=FOOTER_GREY,
             ha="left", va="bottom")
    path = os.path.join(out, name)
    origin = footer.replace("\n", ", ")
    description = (f"generated by doc/plots.py from {origin}. Inputs: "
                   + ", ".join(shown(source) for source in sources))
    fig.savefig(path, dpi=100, metadata={"Software": "doc/plots.py", "Description": description,
                                         "Source": "doc/plots.py"})
    plt.close(fig)
    print(f"{path}: {os.path.getsize(path) / 1024:.0f} kB")


def power_dbc(record, m):
    """One-sided power per bin in dBc, as nosvel/spectrum.py sums it, from bin 1 up."""
    n = len(record)
    power = np.abs(np.fft.rfft(record)) ** 2 / n**2
    power[1:(n + 1) // 2] *= 2.0
    level = 10.0 * np.log10(np.maximum(power / power[m], spectrum.FLOOR))
    frequency = np.arange(len(power)) * spectrum.FS / n

    # Bin 0 holds the output offset, which no spectrum figure counts.
    return frequency[1:], level[1:]


# GAIN RESPONSE

def gain_response(runs):
    sources, curves = [], {}
    for corner in CORNERS:
        path = os.path.join(run_folder(runs, "ac", corner), "ac_out.txt")
        table = read_table(path, 2 * len(model.GAINS_DB))
        for column in range(2, table.shape[1], 2):
            if np.max(np.abs(table[:, column] - table[:, 0])) > 1e-6 * np.max(table[:, 0]):
                raise InputError(f"{path}: frequency column {column + 1} differs from column 1")
        curves[corner] = table
        sources.append(path)

    fig = figure()
    ax = fig.add_axes([0.1, 0.2, 0.86, 0.7])
    for index, gain in enumerate(model.GAINS_DB):
        for corner in CORNERS:
            style, width = CORNER_STYLES[corner]
            table = curves[corner]
            ax.semilogx(table[:, 0], table[:, 2 * index + 1], style, linewidth=width,
                        color=f"C{index}", label=f"{gain:.0f} dB" if corner == "tt" else None)
    for corner in CORNERS[1:]:
        style, width = CORNER_STYLES[corner]
        ax.plot([], [], style, linewidth=width, color="0.3", label=corner)

    ax.set_xlim(1e4, 1e8)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Gain (dB)")
    ax.set_title("Gain from the pins to the output, extracted cells", fontsize=10)
    ax.grid(True, which="major", color="0.85")
    ax.grid(True, which="minor", color="0.93", linewidth=0.5)
    ax.legend(fontsize=7, loc="lower left", ncol=2)
    footer = f"ac bench on the {EXTRACTED}\n{run_name(runs)}, {', '.join(CORNERS)}"
    return fig, "gain_response.png", footer, sources


# SPECTRA

def spectrum_axes(ax, bottom, title, figures, n):
    ax.set_xlim(0, spectrum.FS / 2e6)
    ax.set_ylim(bottom, 10)
    ax.set_xlabel("Frequency (MHz)")
    ax.set_ylabel("Power per bin (dBc)")
    ax.set_title(f"{title} at 18 dB, {figures['amplitude_vppd']:.2f} Vppd at "
                 f"{figures['fundamental_hz'] / 1e3:.2f} kHz, {n} points", fontsize=10)
    ax.grid(True, color="0.88")
    ax.legend(fontsize=7, loc="upper right")


def spectrum_18db(runs):
    transistor_path = os.path.join(run_folder(runs, "sfdr", "tt"), "sfdr_out.txt")
    model_path = os.path.join(run_folder(runs, "model", "tt"), f"model_record_{spectrum.N}.txt")
    transistor, transistor_figures = read_record(transistor_path, spectrum.N, spectrum.M)
    noiseless, model_figures = read_record(model_path, spectrum.N, spectrum.M)

    fig = figure()
    ax = fig.add_axes([0.11, 0.2, 0.85, 0.7])
    frequency, level = power_dbc(transistor, spectrum.M)
    ax.plot(frequency / 1e6, level, color="C0", linewidth=0.8,
            label=f"extracted cells, SFDR {transistor_figures['sfdr_dbc']:.1f} dB")

    # The model record holds only the tone and its third harmonic, and every other bin sits
    # at the rounding floor, so the model is drawn as markers on the bins above the axis.
    bottom = 10.0 * np.floor(min(level.min(), -100.0) / 10.0) - 10.0
    frequency, level = power_dbc(noiseless, spectrum.M)
    above = level > bottom
    ax.plot(frequency[above] / 1e6, level[above], "o", markersize=5, markerfacecolor="none",
            markeredgecolor="C3", label=f"model, SFDR {model_figures['sfdr_dbc']:.1f} dB")

    spectrum_axes(ax, bottom, "Output spectrum", transistor_figures, spectrum.N)
    footer = f"sfdr bench on the {EXTRACTED} and the noiseless model\n{run_name(runs)}, tt"
    return fig, "spectrum_18db.png", footer, [transistor_path, model_path]


def spectrum_4096(runs):
    path = os.path.join(run_folder(runs, "model", "tt"), f"model_record_{model.SPECTRUM_N}.txt")
    record, figures = read_record(path, model.SPECTRUM_N, model.SPECTRUM_M)

    fig = figure()
    ax = fig.add_axes([0.11, 0.2, 0.85, 0.7])
    frequency, level = power_dbc(record, model.SPECTRUM_M)
    ax.plot(frequency / 1e6, level, color="C3", linewidth=0.6,
            label=f"model with noise, SFDR {figures['sfdr_dbc']:.1f} dB, "
                  f"SNR {figures['snr_db']:.1f} dB, SINAD {figures['sinad_db']:.1f} dB")

    spectrum_axes(ax, 10.0 * np.floor(level.min() / 10.0) - 10.0, "Model output spectrum",
                  figures, model.SPECTRUM_N)
    footer = f"model with white noise from its noise density\n{run_name(runs)}, tt"
    return fig, "spectrum_4096.png", footer, [path]


# CALIBRATION RESIDUAL

def residual_histogram(runs):
    folder = cold_model_folder(runs)
    path = os.path.join(folder, "model_residuals.txt")
    modelled = read_table(path, 2, rows=model.POPULATION)[:, 0]
    measured, samples = transistor_residuals(runs)

    def within(values, limit):
        return 100.0 * np.mean(np.abs(values) <= limit)

    inner, outer = RESIDUAL_LIMITS_MV
    span = max(outer + 0.5, np.ceil(10.0 * np.max(np.abs(np.concatenate([modelled, measured]))))
               / 10.0 + 0.2)
    edges = np.arange(-span, span + 1e-9, 0.1)

    fig = figure()
    ax = fig.add_axes([0.1, 0.2, 0.86, 0.7])
    counts, _, _ = ax.hist(modelled, bins=edges, color="C0", alpha=0.75,
                           label=f"model, {len(modelled)} samples, {within(modelled, inner):.1f} % "
                                 f"within \u00b1{inner:g} mV, {within(modelled, outer):.1f} % "
                                 f"within \u00b1{outer:g} mV")
    rug = -0.06 * counts.max()
    ax.plot(measured, np.full(len(measured), rug), "|", markersize=12, markeredgewidth=1.2,
            color="C3", label=f"extracted cells, {len(measured)} mismatch samples, "
                              f"{within(measured, inner):.0f} % within \u00b1{inner:g} mV")
    for limit, style in ((inner, ":"), (outer, "--")):
        for sign in (-1, 1):
            ax.axvline(sign * limit, linestyle=style, color="0.3", linewidth=0.9,
                       label=f"\u00b1{limit:g} mV limit" if sign > 0 else None)

    ax.set_xlim(-span, span)
    ax.set_ylim(2.0 * rug, 1.5 * counts.max())
    ax.set_xlabel("Residual offset at the pins after calibration, worst gain (mV)")
    ax.set_ylabel("Samples per 0.1 mV")
    ax.set_title("Calibration residual at tt, 1.62 V, -40 \u00b0C", fontsize=10)
    ax.legend(fontsize=7, loc="upper left")
    footer = (f"model and cal bench on the {EXTRACTED}\n"
              f"{run_name(runs)}, tt at 1.62 V and -40 \u00b0C")
    logs = [os.path.join(samples[sample], "run.log") for sample in sorted(samples)]
    return fig, "residual_histogram.png", footer, [path] + logs


# TRIM DAC

def trim_transfer(runs):
    codes = 2 * model.TRIM_CODES
    sources, tables = [], {}
    for corner in CORNERS:
        path = os.path.join(run_folder(runs, "trim", corner), "trim_fine_out.txt")
        table = read_table(path, 2, rows=codes)
        if not np.array_equal(table[:, 0], np.arange(codes)):
            raise InputError(f"{path}: codes are not 0..{codes - 1}")
        tables[corner] = table
        sources.append(path)

    fig = figure(4.4)
    transfer = fig.add_axes([0.11, 0.44, 0.85, 0.49])
    dnl = fig.add_axes([0.11, 0.16, 0.85, 0.22], sharex=transfer)
    for corner in CORNERS:
        code, pin_mv = tables[corner][:, 0], tables[corner][:, 1]

        # DNL as the trim bench reads it, each fine step against the mean fine step.
        step, error = model.trim_dnl(pin_mv)
        style, width = CORNER_STYLES[corner]
        transfer.plot(code, pin_mv, style, linewidth=width, color=TRIM_COLOURS[corner],
                      marker=".", markersize=2, label=f"{corner}, mean fine step {step:.3f} mV")
        dnl.plot(code[1:], error, style, linewidth=width, color=TRIM_COLOURS[corner],
                 marker=".", markersize=2)
    for sign in (-1, 1):
        dnl.axhline(sign * DNL_LIMIT_LSB, linestyle="--", color="0.3", linewidth=0.9)

    transfer.set_xlim(-1, codes)
    transfer.set_ylabel("Offset at the pins (mV)")
    transfer.set_title("Seven-bit trim transfer at 18 dB, extracted cells", fontsize=10)
    transfer.grid(True, color="0.88")
    transfer.legend(fontsize=7, loc="upper left")
    plt.setp(transfer.get_xticklabels(), visible=False)
    dnl.set_ylim(-1.5 * DNL_LIMIT_LSB, 1.5 * DNL_LIMIT_LSB)
    dnl.set_xlabel("Code {trim, trim_half}")
    dnl.set_ylabel("DNL (fine LSB)")
    dnl.grid(True, color="0.88")
    footer = f"trim bench on the {EXTRACTED}\n{run_name(runs)}, {', '.join(CORNERS)}"
    return fig, "trim_transfer.png", footer, sources


# TRACKING

def tracking(runs):
    sources, tables = [], {}
    for corner in CORNERS:
        path = os.path.join(run_folder(runs, "track", corner), "track_out.txt")
        table = read_table(path, 4)
        if not np.array_equal(table[:, 0], table[:, 2]):
            raise InputError(f"{path}: the two columns of time differ")
        tables[corner] = table
        sources.append(path)

    fig = figure(4.4)
    code_axes = fig.add_axes([0.11, 0.56, 0.85, 0.37])
    pins_axes = fig.add_axes([0.11, 0.16, 0.85, 0.34], sharex=code_axes)
    for corner in CORNERS:
        time_us, code, pins_mv = tables[corner][:, 0] * 1e6, tables[corner][:, 1], tables[corner][:, 3]
        style, width = CORNER_STYLES[corner]
        code_axes.plot(time_us, code, style, linewidth=width, color=TRIM_COLOURS[corner], label=corner)
        pins_axes.plot(time_us, pins_mv, style, linewidth=width, color=TRIM_COLOURS[corner])

    tracked = np.concatenate([tables[corner][tables[corner][:, 0] > 5.6e-6, 1] for corner in CORNERS])
    code_axes.set_ylim(tracked.min() - 1.5, tracked.max() + 1.5)
    code_axes.set_xlim(4.5, time_us[-1])
    code_axes.set_ylabel("Code {trim, trim_half}")
    code_axes.set_title("Tracking a 1.0 mV step at the pins, count of 2, extracted cells", fontsize=10)
    code_axes.grid(True, color="0.88")
    code_axes.legend(fontsize=7, loc="lower right")
    plt.setp(code_axes.get_xticklabels(), visible=False)
    pins_axes.set_ylim(-3, 3)
    pins_axes.set_xlabel("Time (us)")
    pins_axes.set_ylabel("Output / 8 (mV)")
    pins_axes.grid(True, color="0.88")
    footer = f"track bench on the {EXTRACTED}\n{run_name(runs)}, {', '.join(CORNERS)}"
    return fig, "tracking.png", footer, sources


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the sign-off runs")
    parser.add_argument("--runs", default=SIGNOFF_RUNS,
                        help="folder holding BENCH/RUN folders (default %(default)s)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    arguments = parser.parse_args()

    # Defaults lie in the repository, wherever the script is started from.
    for name, default in (("runs", SIGNOFF_RUNS), ("out", "doc")):
        if getattr(arguments, name) == default:
            setattr(arguments, name, os.path.join(ROOT, default))

    if not os.path.isdir(arguments.runs):
        print(f"doc/plots.py: {arguments.runs}: no such runs folder", file=sys.stderr)
        return 1
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 10})

    # Every figure is drawn before any is written, so a missing input leaves doc/ as it was.
    try:
        figures = [plot(arguments.runs) for plot in (gain_response, spectrum_18db, spectrum_4096,
                                                     residual_histogram, trim_transfer,
                                                     tracking)]
    except InputError as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(arguments.out, exist_ok=True)
    for fig, name, footer, sources in figures:
        save(fig, arguments.out, name, footer, sources)
    return 0


if __name__ == "__main__":
    sys.exit(main())
