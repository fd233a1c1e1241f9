import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nosvel import model, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "benches", "model")
CELLS = ("vga_core", "vga_fb", "vcm_ref", "sa_comp")
OFFSET_SEEDS = range(101, 113)
# Eight seeds once gave a comparator offset sigma of 0.19 mV against the 1.2 mV that the pair
# is sized for, and the next 24 seeds 1.59 mV, so the spread is taken from 32.
COMPARATOR_SEEDS = range(201, 233)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
TIMEOUT_S = 1800
WORKERS = 4  # block runs side by side, one ngspice thread each


class BenchError(RuntimeError):
    pass


# DECKS

def listed_file(path):
    """True for an ip/ file that defines a cell which signoff supplies."""
    with open(path, encoding="utf-8") as stream:
        text = stream.read().lower()
    return any(f".subckt {cell} " in text for cell in CELLS)


def wrap(deck, header):
    """The deck with signoff's header and cells in place of its own models and cells."""
    folder = os.path.dirname(os.path.abspath(deck))
    with open(deck, encoding="utf-8") as stream:
        lines = stream.read().splitlines()
    out = [lines[0], f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".lib" or re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        if word == ".include":
            path = os.path.normpath(os.path.join(folder, line.split()[1]))
            if listed_file(path):
                continue
            line = f".include {path}"
        out.append(line)
    return "\n".join(out) + "\n"


def mismatch_header(header, folder, seed):
    """A copy of the header with mismatch on and its own seed."""
    with open(header, encoding="utf-8") as stream:
        text = stream.read()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\S*", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{header}: no mismatch switch or seed line to set")
    path = os.path.join(folder, "header.spice")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    return path


def simulate(name, deck, header=None, seed=None):
    """Run one block deck in a folder of its own; returns its printed figures and folder."""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], "blocks",
                          name if seed is None else f"{name}_seed_{seed}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice",
                             "spinit"), os.path.join(folder, ".spiceinit"))
    header = header or os.environ["SIGNOFF_HEADER"]
    if seed is not None:
        header = mismatch_header(header, folder, seed)
    with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as stream:
        stream.write(wrap(deck, header))
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as stream:
        stream.write(log)
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {run.returncode} ({folder}/run.log)")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors" not in line.lower():
            raise BenchError(f"{name}: {line.strip()} ({folder}/run.log)")
    printed = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable figure {line.strip()!r}") from None
    return printed, folder


def need(printed, name, block):
    if name not in printed or not math.isfinite(printed[name]):
        raise BenchError(f"{block}: printed no {name}")
    return printed[name]


def table(folder, filename, columns):
    """Columns of a wrdata file (every other column is the scale)."""
    path = os.path.join(folder, filename)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(columns) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {2 * len(columns)} finite columns")
    result = {"scale": data[:, 0].tolist()}
    for index, column in enumerate(columns):
        result[column] = data[:, 2 * index + 1].tolist()
    return result


def ac_table(folder, filename):
    data = table(folder, filename, ("real", "imag"))
    return {"frequency_hz": data["scale"], "real": data["real"], "imag": data["imag"]}


# BLOCK RUNS

def block(name):
    return os.path.join(BLOCKS, f"{name}.sp")


def block_runs():
    """Every block run of the model, keyed by name: the deck and its mismatch seed."""
    runs = {name: (block(name), None) for name in
            ("feedback", "open_loop", "output_impedance", "dc_transfer", "stage1", "offset",
             "comparator_noise")}
    runs["trim"] = (os.path.join(ROOT, "benches", "trim.sp"), None)
    runs["noise"] = (os.path.join(ROOT, "benches", "noise.sp"), None)
    runs["sfdr"] = (os.path.join(ROOT, "benches", "sfdr.sp"), None)
    for seed in OFFSET_SEEDS:
        runs[f"offset_seed_{seed}"] = (block("offset"), seed)
    for seed in COMPARATOR_SEEDS:
        runs[f"comparator_offset_seed_{seed}"] = (block("comparator_offset"), seed)
    return runs


def simulate_all():
    """The block runs side by side, one ngspice thread each; returns (printed, folder) by name."""
    runs = block_runs()
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(simulate, name.split("_seed_")[0], deck, seed=seed)
                for name, (deck, seed) in runs.items()}
        return {name: job.result() for name, job in jobs.items()}


def parameters_from_blocks(results):
    parameters = {}

    printed = results["feedback"][0]
    parameters["ratio"] = [need(printed, f"ratio_{index}", "feedback") for index in range(4)]

    parameters["open_loop"] = ac_table(results["open_loop"][1], "open_loop_out.txt")
    parameters["output_impedance"] = ac_table(results["output_impedance"][1],
                                              "output_impedance_out.txt")

    data = table(results["dc_transfer"][1], "dc_transfer_out.txt", ("vin", "vout", "vota"))
    parameters["dc_transfer"] = {key: data[key] for key in ("vin", "vout", "vota")}

    data = table(results["stage1"][1], "stage1_out.txt", ("current",))
    parameters["stage1"] = {"vin": data["scale"], "current": data["current"]}

    # The six-bit levels with the half cell set are the odd codes of the seven-bit sweep.
    fine = table(results["trim"][1], "trim_fine_out.txt", ("fine_mv",))["fine_mv"]
    parameters["trim_pin_mv"] = fine[1::2]
    parameters["noise_in_nv"] = need(results["noise"][0], "vn_in_nv", "noise")

    printed = results["offset"][0]
    parameters["out_cal_mv"] = need(printed, "out_cal_mv", "offset")
    parameters["out_normal_mv"] = need(printed, "out_normal_mv", "offset")
    gain = model.noise_gain(parameters, 3)
    cal, mode = [], []
    for seed in OFFSET_SEEDS:
        printed = results[f"offset_seed_{seed}"][0]
        sample_cal = need(printed, "out_cal_mv", "offset") - parameters["out_cal_mv"]
        sample_normal = need(printed, "out_normal_mv", "offset") - parameters["out_normal_mv"]
        cal.append(sample_cal / gain)
        mode.append((sample_normal - sample_cal) / gain)
    parameters["offset_samples_mv"] = cal
    parameters["offset_sigma_mv"] = float(np.std(cal, ddof=1))
    parameters["mode_sigma_mv"] = float(np.std(mode, ddof=1))

    offsets, decisions = [], []
    for seed in COMPARATOR_SEEDS:
        printed = results[f"comparator_offset_seed_{seed}"][0]
        offsets.append(need(printed, "offset_mv", "comparator_offset"))
        decisions.append(need(printed, "decide_ns", "comparator_offset"))
    parameters["comparator_offset_samples_mv"] = offsets
    parameters["comparator_offset_mean_mv"] = float(np.mean(offsets))
    parameters["comparator_offset_sigma_mv"] = float(np.std(offsets, ddof=1))

    # The pair integrates for about one decision time, so its noise bandwidth is taken as
    # 1 / (2 t_decide). ngspice has no periodic noise analysis, so this is an estimate.
    printed = results["comparator_noise"][0]
    density = need(printed, "noise_in_nv", "comparator_noise") * 1e-9
    decide = float(np.median(decisions)) * 1e-9
    parameters["comparator_decide_ns"] = decide * 1e9
    parameters["comparator_noise_mv"] = density * math.sqrt(1.0 / (2.0 * decide)) * 1e3
    return parameters


def transistor_sfdr(folder):
    """The spectrum of the sfdr bench's deck at this corner, at the model's tone and record."""
    try:
        record = spectrum.load_record(os.path.join(folder, "sfdr_out.txt"))
        return spectrum.analyze(record)["sfdr_dbc"]
    except ValueError as error:
        raise BenchError(f"sfdr: {error}") from None


# OUTPUTS

def write_outputs(parameters, folder):
    residuals, codes = model.population(parameters)
    np.savetxt(os.path.join(folder, "model_residuals.txt"), np.column_stack([residuals, codes]),
               fmt=["%.6f", "%d"], header="residual_mv code")
    for n, m, noise in ((model.COMPARE_N, model.COMPARE_M, 0.0),
                        (model.SPECTRUM_N, model.SPECTRUM_M, model.output_noise_rms(parameters))):
        record = model.output_record(parameters, n, m, noise)
        time = np.arange(n) / model.FS
        np.savetxt(os.path.join(folder, f"model_record_{n}.txt"), np.column_stack([time, record]),
                   fmt="%.12e")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"nosvel.model_bench: {name} is not set", file=sys.stderr)
            return 1
    folder = os.environ["SIGNOFF_DIR"]
    try:
        results = simulate_all()
        parameters = parameters_from_blocks(results)
        path = os.path.join(folder, "model_parameters.json")
        with open(path, "w", encoding="utf-8") as stream:
            json.dump(parameters, stream, indent=1)
        checked = model.load_parameters(path)
        result = model.figures(checked)
        measured = transistor_sfdr(results["sfdr"][1])
        write_outputs(checked, folder)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"nosvel.model_bench: {error}", file=sys.stderr)
        return 1

    result["sfdr_transistor_dbc"] = measured
    result["sfdr_delta_db"] = result["sfdr_dbc"] - measured
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
