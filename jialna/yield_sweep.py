# ------------------------------------------------------------------
# yield_sweep.py  Calibration yield of the model over seeds
# ------------------------------------------------------------------
# Runs the model's calibration search at each corner for fixed seeds,
# with the replica's error against the main stage, the comparator's
# residual offset and its decision noise drawn from the transistor runs
# that make model makes first.
import argparse
import csv
import json
import pathlib
import sys

import numpy as np

from jialna import measure, model
from jialna.measure import BAND_HZ, MeasurementError
from jialna.startup_post import R_REF_TT_OHM, TARGET_TT_OHM

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND = np.linspace(BAND_HZ[0], BAND_HZ[1], 17)

# rows that the model computes, with the specification's limits
ROWS = [
    ("rin",         "Re(Zin) at 1.6 GHz after calibration",                     40.0, 62.0, "ohm"),
    ("centring",    "Re(Zin) against the target that the corner's R_ref sets",  -3.0, 3.0,  "%"),
    ("s21",         "Least S21 over 0.8 to 2.4 GHz",                            10.0, None, "dB"),
    ("s11",         "Greatest S11 over 0.8 to 2.4 GHz",                         None, -7.0, "dB"),
    ("nf",          "Greatest NF over 0.8 to 2.4 GHz",                          None, 6.5,  "dB"),
    ("code_margin", "Distance of the chosen code from 0 and 31",                2.0,  None, ""),
]
MISMATCH_ROWS = ["mismatch_sink", "mismatch_cg_gm", "mismatch_booster_gm", "mismatch_rl",
                 "mismatch_test", "mismatch_rref"]


class SweepError(Exception):
    pass


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def printed(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such run log")
    try:
        return measure.printed_value(path.read_text(), name, str(path))
    except measure.MeasurementError as error:
        raise SweepError(str(error)) from None


def sampled_sigmas(path):
    """Sigmas of the sampled rows at tt, from a signoff sim's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such values file")
    sigmas = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("where", "").startswith("tt, sigma of"):
                try:
                    sigmas[record["row"]] = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise SweepError(f"{path}: {record.get('row')} is not a number") from error
    missing = [name for name in MISMATCH_ROWS + ["comparator_residual", "latch_offset"] if name not in sigmas]
    if missing:
        raise SweepError(f"{path}: no sampled sigma for {', '.join(missing)}")
    return sigmas


def replica_sigma(parameters, sigmas, code=16):
    """Relative sigma of the replica's conductance against the main stage's.

    The input conductance is (1+A)·gm, so the booster's gm and R_L enter
    with A/(1+A), the CG's gm fully and the sink's current with the slope
    of ln G against ln I that the model's codes give. The test sources and
    R_ref set the comparator's balance directly."""
    booster = parameters.input_stage[code].booster_gain
    codes, current = parameters.sink_codes, parameters.sink_current_a
    conductance = [1 / model.rin_ohm(parameters, int(c)) for c in (codes[0], codes[-1])]
    slope = np.log(conductance[1] / conductance[0]) / np.log(current[-1] / current[0])
    weight = booster / (1 + booster)
    parts = [slope * sigmas["mismatch_sink"], sigmas["mismatch_cg_gm"],
             weight * sigmas["mismatch_booster_gm"], weight * sigmas["mismatch_rl"],
             sigmas["mismatch_test"], sigmas["mismatch_rref"]]
    return float(np.sqrt(np.sum(np.square(parts)))) / 100, slope


# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------

def figures(parameters, code):
    rin = model.rin_ohm(parameters, code)
    target = TARGET_TT_OHM * parameters.replica.rref_ohm / R_REF_TT_OHM
    return {
        "rin": rin,
        "centring": (rin / target - 1) * 100,
        "s21": float(np.min(model.db(model.s21(parameters, code, BAND)))),
        "s11": float(np.max(model.db(model.s11(parameters, code, BAND)))),
        "nf": float(np.max(model.noise_figure_db(parameters, code))),
        "code_margin": min(code, 31 - code),
    }


def passes(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def sweep_corner(parameters, index, seeds, first_seed, replica_error_sigma, offset_sigma_v, noise_sigma_v):
    per_code = {code: figures(parameters, code) for code in range(model.CODES)}
    codes, values = [], {name: [] for name, *_ in ROWS}
    for seed in range(first_seed, first_seed + seeds):
        draw = np.random.default_rng([index, seed])
        error = draw.normal(0, replica_error_sigma)
        offset = draw.normal(0, offset_sigma_v)
        noise = draw.normal(0, noise_sigma_v, 5)
        code = model.search(parameters, error, offset, noise)
        codes.append(code)
        for name in values:
            values[name].append(per_code[code][name])

    rows = []
    seed_numbers = np.arange(first_seed, first_seed + seeds)
    for name, about, low, high, unit in ROWS:
        series = np.array(values[name])
        ok = np.array([passes(value, low, high) for value in series])
        if low is not None and high is not None:
            distance = np.minimum(series - low, high - series)
        elif low is not None:
            distance = series - low
        else:
            distance = high - series
        worst = int(np.argmin(distance))
        rows.append({"name": name, "about": about, "min": low, "max": high, "unit": unit,
                     "yield": float(np.mean(ok)), "worst": float(series[worst]),
                     "worst_seed": int(seed_numbers[worst])})
    untrimmed = model.rin_ohm(parameters, 16)
    return {"rows": rows, "codes": codes, "rin_ohm": values["rin"], "untrimmed_rin_ohm": untrimmed}


def histogram(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    bins = np.arange(38, 64.5, 0.5)
    for corner in CORNERS:
        axes.hist(result["corners"][corner]["rin_ohm"], bins=bins, histtype="step", linewidth=1.5, label=corner)
    for limit in (40, 62):
        axes.axvline(limit, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("Re(Zin) at 1.6 GHz after calibration (ohm)")
    axes.set_ylabel(f"seeds of {result['seeds']}")
    axes.set_title("Calibration yield, model, " + result["command"])
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def note(result):
    lines = [
        ".. Generated by jialna/yield_sweep.py from " + result["command"] + ". Do not edit by hand.",
        "",
        "Calibration yield of the model",
        "==============================",
        "",
        f"The model's calibration search ran at each corner for {result['seeds']} fixed seeds "
        f"(seeds {result['first_seed']} to {result['first_seed'] + result['seeds'] - 1}), with the command "
        f"``{result['command']}``. The figures are from the model, fitted to block runs at each corner.",
        "",
        "The sigmas that the draws use are listed below. The replica's error against the main stage "
        "combines the mismatch runs' sigmas of the sink, CG, booster, R_L, test sources and R_ref (30 "
        "samples at tt). The comparator's residual offset adds the preamp's offset left after storage "
        "and the latch's own offset divided by the preamp's gain at the strobe at each corner, both "
        "sigmas from 30 samples at tt. The decision noise is the comparator bench's .noise estimate "
        "at each corner.",
        "",
        "=========  =================  ====================  ===================  ===============",
        "Corner     Replica error (%)  Residual offset (uV)  Decision noise (uV)  Untrimmed (ohm)",
        "=========  =================  ====================  ===================  ===============",
    ]
    for corner in CORNERS:
        entry = result["corners"][corner]
        lines.append(f"{corner:<9}  {entry['replica_error_sigma'] * 100:<17.3f}  "
                     f"{entry['offset_sigma_v'] * 1e6:<20.2f}  {entry['noise_sigma_v'] * 1e6:<19.2f}  "
                     f"{entry['untrimmed_rin_ohm']:.2f}")
    lines += ["=========  =================  ====================  ===================  ===============", "",
              "The yield of each row, its worst value and the seed that gave it are listed below. "
              "A yield under 1 is a failure of the sweep and is kept as it came.", "",
              "=========  ===========  ==========  ==========  ==========  ==========",
              "Corner     Row          Limit       Yield       Worst       Seed",
              "=========  ===========  ==========  ==========  ==========  =========="]
    for corner in CORNERS:
        for row in result["corners"][corner]["rows"]:
            limit = " to ".join(f"{value:g}" for value in (row["min"], row["max"]) if value is not None)
            lines.append(f"{corner:<9}  {row['name']:<11}  {limit:<10}  {row['yield']:<10.3f}  "
                         f"{row['worst']:<10.3f}  {row['worst_seed']}")
    lines += ["=========  ===========  ==========  ==========  ==========  ==========", "",
              f".. image:: ../figures/{pathlib.Path(result['histogram']).name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration yield of the model")
    parser.add_argument("--corners", default="build/model/corners", help="signoff sim folder of model and comparator")
    parser.add_argument("--mismatch", default="build/model/mismatch", help="signoff sim folder of the sampled runs")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--command", default="make model SEEDS=200")
    parser.add_argument("--out", default="doc/model/yield.json")
    parser.add_argument("--note", default="doc/model/yield.rst")
    parser.add_argument("--histogram", default="doc/figures/model_yield_rin.png")
    arguments = parser.parse_args(argv)
    if arguments.seeds < 1:
        parser.error("--seeds must be 1 or more")

    try:
        sigmas = sampled_sigmas(pathlib.Path(arguments.mismatch) / "spec" / "values.csv")
        result = {"generated_by": "jialna/yield_sweep.py", "command": arguments.command, "source": "model",
                  "seeds": arguments.seeds, "first_seed": arguments.first_seed, "sigmas": sigmas,
                  "corners": {}, "histogram": arguments.histogram}
        for index, corner in enumerate(CORNERS):
            runs = pathlib.Path(arguments.corners) / "spec"
            parameters = model.load(runs / "model" / corner / "parameters.json")
            comparator_log = runs / "comparator" / corner / "run.log"
            noise_sigma_v = printed(comparator_log, "cmp_noise_lsb") * printed(comparator_log, "rep_lsb_uv") * 1e-6
            # the latch's offset, sampled at tt, referred through the corner's preamp gain
            latch_v = sigmas["latch_offset"] * 1e-3 / printed(comparator_log, "preamp_gain_strobe")
            offset_sigma_v = float(np.hypot(sigmas["comparator_residual"] * 1e-6, latch_v))
            replica_error_sigma, slope = replica_sigma(parameters, sigmas)
            entry = sweep_corner(parameters, index, arguments.seeds, arguments.first_seed,
                                 replica_error_sigma, offset_sigma_v, noise_sigma_v)
            entry.update({"replica_error_sigma": replica_error_sigma, "sink_slope": slope,
                          "offset_sigma_v": offset_sigma_v, "noise_sigma_v": noise_sigma_v})
            result["corners"][corner] = entry
    except (SweepError, model.ParameterError, MeasurementError) as error:
        print(f"yield_sweep: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        entry = result["corners"][corner]
        for row in entry["rows"]:
            print(f"{corner:<8} {row['name']:<12} yield {row['yield'] * 100:6.1f}%  worst {row['worst']:9.3f} "
                  f"{row['unit']:<4} seed {row['worst_seed']}")
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    pathlib.Path(arguments.note).write_text(note(result))
    histogram(result, arguments.histogram)
    failures = sum(row["yield"] < 1 for entry in result["corners"].values() for row in entry["rows"])
    print(f"yield_sweep: {failures} rows under full yield; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
