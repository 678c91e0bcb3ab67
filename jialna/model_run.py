# ------------------------------------------------------------------
# model_run.py  Model bench: fit, calibrate, compare with transistors
# ------------------------------------------------------------------
# Simulates the blocks at the corner, fits the model, runs the model's
# calibration search, then simulates the whole path on transistors at
# the code that the model chose and compares S21 at 1.6 GHz.
import json
import os
import pathlib
import sys

import numpy as np

from jialna import measure, model, model_fit, sparam_post, sparam_run

ROOT = pathlib.Path.cwd()
BLOCK_DECK = ROOT / "bench" / "model_blocks.sp"
PATH_DECK = ROOT / "bench" / "sparam_measure.sp"
CURVE_HZ = np.linspace(0.5e9, 3.0e9, 51)


def main():
    try:
        folder = sparam_run.run_folder()
        corner = sparam_run.environment("SIGNOFF_CORNER")
        temp_c = float(sparam_run.environment("SIGNOFF_TEMP"))

        # blocks and fit
        log = sparam_run.ngspice(sparam_run.expand(BLOCK_DECK, folder, []), folder, "blocks")
        parameters = model_fit.parameters(folder, log, corner, temp_c)
        model.save(parameters, folder / "parameters.json")
        parameters = model.load(folder / "parameters.json")

        # model at its own calibrated code
        code = model.search(parameters)
        s21_model = float(model.db(model.s21(parameters, code, model.MATCH_HZ)))

        # transistors at the same code
        path = folder / "path"
        path.mkdir(exist_ok=True)
        (path / ".spiceinit").write_text(sparam_run.SPICEINIT)
        sparam_run.ngspice(sparam_run.expand(PATH_DECK, folder, [f".param {sparam_run.code_bits(code)}"]),
                           path, "measure")
        band = measure.read_touchstone(path / "band.s2p")
        s21_path = measure.db(band.s[measure.sample_index(band.f, model.MATCH_HZ, "band sweep"), 1, 0])
        rin_path = sparam_post.rin_ohm(band)
        noise_frequency, inoise = measure.read_noise(path / "noise.dat")
        nf_path = measure.noise_figure_db(inoise, model.Z0_OHM, None)
    except (sparam_run.RunError, measure.MeasurementError, model.ParameterError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    nf_model = model.noise_figure_db(parameters, code)
    figures = {
        "s21_error_db": abs(s21_model - float(s21_path)),
        "code": code,
        "s21_model_db": s21_model,
        "s21_transistor_db": float(s21_path),
        "rin_model_ohm": model.rin_ohm(parameters, code),
        "rin_transistor_ohm": rin_path,
        "nf_model_max_db": float(np.max(nf_model)),
        "nf_transistor_max_db": float(np.max(nf_path)),
        "fit_error_pct": 100 * max(parameters.fit_error.values()),
    }
    codes = list(range(model.CODES))
    record = {
        "generated_by": "jialna/model_run.py",
        "source": "model",
        "corner": corner,
        "code": code,
        "codes": codes,
        "rin_ohm": [model.rin_ohm(parameters, c) for c in codes],
        "frequency_ghz": (CURVE_HZ / 1e9).tolist(),
        "s21_db": model.db(model.s21(parameters, code, CURVE_HZ)).tolist(),
        "s11_db": model.db(model.s11(parameters, code, CURVE_HZ)).tolist(),
        "noise_frequency_ghz": (parameters.noise.frequency_hz / 1e9).tolist(),
        "nf_db": nf_model.tolist(),
        "s21_model_db": s21_model,
        "s21_transistor_db": float(s21_path),
        "s21_error_db": figures["s21_error_db"],
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    measure.print_values(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
