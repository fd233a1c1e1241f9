import argparse
import json
import math
import sys

import numpy as np

from nosvel import spectrum

GAINS_DB = (0.0, 6.0, 12.0, 18.0)
GAIN_FREQUENCY = 100e3
TRIM_CODES = 64
TRIM_START = 0b100000
TRIM_BITS = 6

FS = spectrum.FS
TONE = 332.03125e3
AMPLITUDE_VPPD = 1.0
COMPARE_N, COMPARE_M = spectrum.N, spectrum.M
SPECTRUM_N, SPECTRUM_M = 4096, 67

POPULATION = 1000
POPULATION_SEED = 20261225
NOISE_SEED = 4096
FIT_DEGREE = 7


class ModelError(ValueError):
    pass


# PARAMETERS

SCALARS = ("out_cal_mv", "out_normal_mv", "noise_in_nv", "comparator_noise_mv",
           "comparator_offset_mean_mv", "comparator_offset_sigma_mv",
           "offset_sigma_mv", "mode_sigma_mv")
SPREADS = ("offset_sigma_mv", "mode_sigma_mv", "comparator_offset_sigma_mv",
           "comparator_noise_mv")
TABLES = {
    "open_loop": ("frequency_hz", "real", "imag"),
    "output_impedance": ("frequency_hz", "real", "imag"),
    "dc_transfer": ("vin", "vout", "vota"),
    "stage1": ("vin", "current"),
}


def load_parameters(path):
    """Read and check a parameter file written by the model bench."""
    try:
        with open(path, encoding="utf-8") as stream:
            parameters = json.load(stream)
    except OSError as error:
        raise ModelError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error.msg}, line {error.lineno})") \
            from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: the parameter file holds no table of parameters")

    def number(value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ModelError(f"{path}: {where} is {value!r}, not a finite number")
        return float(value)

    def vector(value, where, length=None):
        if not isinstance(value, list) or not value:
            raise ModelError(f"{path}: {where} is not a list of numbers")
        values = np.array([number(item, f"{where}[{index}]")
                           for index, item in enumerate(value)])
        if length is not None and len(values) != length:
            raise ModelError(f"{path}: {where} has {len(values)} values, expected {length}")
        return values

    checked = {}
    for name in SCALARS:
        if name not in parameters:
            raise ModelError(f"{path}: parameter {name} is missing")
        checked[name] = number(parameters[name], name)
    checked["ratio"] = vector(parameters.get("ratio"), "ratio", len(GAINS_DB))
    checked["trim_pin_mv"] = vector(parameters.get("trim_pin_mv"), "trim_pin_mv", TRIM_CODES)
    for name, columns in TABLES.items():
        table = parameters.get(name)
        if not isinstance(table, dict):
            raise ModelError(f"{path}: table {name} is missing")
        length = None
        checked[name] = {}
        for column in columns:
            checked[name][column] = vector(table.get(column), f"{name}.{column}", length)
            length = len(checked[name][column])
        if length < FIT_DEGREE + 2:
            raise ModelError(f"{path}: table {name} has only {length} rows")
    for name in ("open_loop", "output_impedance"):
        if np.any(np.diff(checked[name]["frequency_hz"]) <= 0):
            raise ModelError(f"{path}: {name}.frequency_hz does not rise")
    for name in SPREADS:
        if checked[name] < 0:
            raise ModelError(f"{path}: spread {name} is negative")
    return checked


def response(table, frequency):
    """Complex value of an ac table at a frequency, interpolated on a log axis."""
    axis = np.log(table["frequency_hz"])
    place = math.log(frequency)
    if not axis[0] <= place <= axis[-1]:
        raise ModelError(f"{frequency:g} Hz lies outside the ac table")
    return complex(np.interp(place, axis, table["real"]), np.interp(place, axis, table["imag"]))


# GAIN

def noise_gain(parameters, index):
    return 1.0 + parameters["ratio"][index]


def gain_error_db(parameters, index):
    """Gain error against the nominal gain: the path ratio through a finite loop gain."""
    ratio = parameters["ratio"][index]
    loop = response(parameters["open_loop"], GAIN_FREQUENCY) / noise_gain(parameters, index)
    gain = abs(ratio * loop / (1.0 + loop))
    return 20.0 * math.log10(gain) - GAINS_DB[index]


# DISTORTION

def harmonic(coefficients, amplitude, order):
    """Amplitude of one harmonic of a polynomial driven by amplitude cos(wt), with its sign."""
    phase = 2.0 * math.pi * np.arange(256) / 256
    output = np.polynomial.polynomial.polyval(amplitude * np.cos(phase), coefficients)
    return 2.0 * np.fft.rfft(output)[order].real / len(phase)


def fit(x, y):
    return np.polynomial.polynomial.polyfit(x, y, FIT_DEGREE)


def static_third(vin, vout, amplitude):
    """Third harmonic over the fundamental of a DC transfer, at an output amplitude."""
    coefficients = fit(vin, vout)
    drive = amplitude / abs(coefficients[1])
    return harmonic(coefficients, drive, 3) / harmonic(coefficients, drive, 1)


def distortion(parameters, frequency, amplitude=AMPLITUDE_VPPD / 2):
    """Complex third harmonic over the fundamental at the output, for a tone at frequency.

    The closed-loop DC transfer gives the whole static cubic. The OTA's part of it is its
    input error against the output (vota against vout). At DC that part comes from stage 2,
    whose distortion current drives the closed-loop output impedance; with a tone the same
    current sees that impedance at three times the tone. What is left of the static cubic
    is the passives', which no loop suppresses. Stage 1 adds the cubic of its pair on the
    error voltage vout / A(f), which only a tone makes large.
    """
    dc = parameters["dc_transfer"]
    h_static = static_third(dc["vin"], dc["vout"], amplitude)

    error = fit(dc["vout"], dc["vota"])
    error[:2] = 0.0
    delta = harmonic(error, amplitude, 3)
    beta = 1.0 / noise_gain(parameters, 3)
    open_loop = parameters["open_loop"]
    a_dc = response(open_loop, open_loop["frequency_hz"][0])
    h_ota = -(a_dc / (1.0 + a_dc * beta)) * delta / amplitude
    h_passive = h_static - h_ota

    impedance = parameters["output_impedance"]
    z_dc = response(impedance, impedance["frequency_hz"][0])
    h_stage2 = h_ota * response(impedance, 3 * frequency) / z_dc

    pair = parameters["stage1"]
    window = np.abs(pair["vin"]) <= 0.5 * np.max(np.abs(pair["vin"]))
    cubic = fit(pair["vin"][window], pair["current"][window])
    a_tone = response(open_loop, frequency)
    a_third = response(open_loop, 3 * frequency)
    h_stage1 = (a_third / (1.0 + a_third * beta)) * (cubic[3] / cubic[1]) \
        * amplitude**2 / (4.0 * a_tone**3)
    return h_passive + h_stage2 + h_stage1


def output_record(parameters, n, m, noise_rms=0.0, seed=NOISE_SEED,
                  amplitude=AMPLITUDE_VPPD / 2, fs=FS):
    """Differential output record: the tone, its third harmonic and seeded white noise."""
    h3 = distortion(parameters, m * fs / n, amplitude)
    phase = 2.0 * math.pi * m * np.arange(n) / n
    record = amplitude * (np.cos(phase) + abs(h3) * np.cos(3 * phase + np.angle(h3)))
    if noise_rms > 0:
        record = record + np.random.default_rng(seed).normal(0.0, noise_rms, n)
    return record


def output_noise_rms(parameters, fs=FS):
    """The input noise density at 18 dB, white up to fs/2, at the output."""
    density = parameters["noise_in_nv"] * 1e-9 * parameters["ratio"][3]
    return density * math.sqrt(fs / 2)


# TRIM

def trim_levels(parameters):
    """OTA-input levels of every code in normal and in calibration mode, in mV."""
    normal = parameters["trim_pin_mv"] * parameters["ratio"][3] / noise_gain(parameters, 3)
    shift = (parameters["out_cal_mv"] - parameters["out_normal_mv"]) / noise_gain(parameters, 3)
    return normal, normal + shift


def trim_dnl(pins_mv):
    """Mean step over the span, and each step against it in LSB."""
    step = (pins_mv[-1] - pins_mv[0]) / (len(pins_mv) - 1)
    return step, np.diff(pins_mv) / step - 1.0


def trim_step(parameters):
    step, dnl = trim_dnl(parameters["trim_pin_mv"])
    return step, float(dnl.min()), float(dnl.max())


def search(offset_mv, cal_levels_mv, gain, comparator_offset_mv=0.0, noise_mv=None):
    """The code that vga_cal reaches: MSB first, cmp = 1 clears the trial bit.

    The comparator reads the output in calibration mode, gain times the OTA-input level,
    against its offset plus one noise draw a decision.
    """
    code = TRIM_START
    mask = TRIM_START
    for bit in range(TRIM_BITS):
        code |= mask
        output = gain * (offset_mv + cal_levels_mv[code])
        threshold = comparator_offset_mv + (0.0 if noise_mv is None else noise_mv[bit])
        if output > threshold:
            code &= ~mask
        mask >>= 1
    return code


def residual_mv(offset_mv, level_mv, parameters):
    """Worst pin-referred residual over the four gains, from the OTA-input residual."""
    worst = 0.0
    for index in range(len(GAINS_DB)):
        pins = (offset_mv + level_mv) * noise_gain(parameters, index) / parameters["ratio"][index]
        if abs(pins) > abs(worst):
            worst = pins
    return worst


def population(parameters, samples=POPULATION, seed=POPULATION_SEED):
    """Residuals after calibration of a seeded population of offsets and comparators."""
    normal, cal = trim_levels(parameters)
    gain = noise_gain(parameters, 3)
    draw = np.random.default_rng(seed)
    offsets = draw.normal(0.0, parameters["offset_sigma_mv"], samples)
    modes = draw.normal(0.0, parameters["mode_sigma_mv"], samples)
    comparators = draw.normal(parameters["comparator_offset_mean_mv"],
                              parameters["comparator_offset_sigma_mv"], samples)
    noise = draw.normal(0.0, parameters["comparator_noise_mv"], (samples, TRIM_BITS))
    residuals = np.empty(samples)
    codes = np.empty(samples, dtype=int)
    for index in range(samples):
        codes[index] = search(offsets[index], cal, gain, comparators[index], noise[index])
        residuals[index] = residual_mv(offsets[index] + modes[index], normal[codes[index]],
                                       parameters)
    return residuals, codes


# FIGURES

def figures(parameters):
    result = {}
    for index, gain in enumerate(GAINS_DB):
        result[f"gain_error_{gain:.0f}db"] = gain_error_db(parameters, index)

    step, dnl_min, dnl_max = trim_step(parameters)
    result.update(step_mv=step, dnl_min_lsb=dnl_min, dnl_max_lsb=dnl_max)

    compare = spectrum.analyze(output_record(parameters, COMPARE_N, COMPARE_M),
                               n=COMPARE_N, m=COMPARE_M)
    result.update(sfdr_dbc=compare["sfdr_dbc"], hd3_dbc=compare["hd3_dbc"])

    noisy = spectrum.analyze(output_record(parameters, SPECTRUM_N, SPECTRUM_M,
                                           output_noise_rms(parameters)),
                             n=SPECTRUM_N, m=SPECTRUM_M)
    result.update(sfdr_4096_dbc=noisy["sfdr_dbc"], snr_4096_db=noisy["snr_db"])

    residuals, _ = population(parameters)
    result.update(yield_2mv=float(np.mean(np.abs(residuals) <= 2.0)),
                  yield_1mv=float(np.mean(np.abs(residuals) <= 1.0)),
                  residual_worst_mv=float(residuals[np.argmax(np.abs(residuals))]),
                  offset_sigma_mv=parameters["offset_sigma_mv"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nosvel.model",
                                     description="Figures of the VGA model from a parameter file.")
    parser.add_argument("parameters", help="JSON file written by the model bench")
    options = parser.parse_args(argv)
    try:
        result = figures(load_parameters(options.parameters))
    except ModelError as error:
        print(f"nosvel.model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
