# ------------------------------------------------------------------
# sparam_run.py  Calibrate, then S-parameters and noise at that code
# ------------------------------------------------------------------
# The logic's co-simulation cannot start a second analysis in the same
# ngspice session, so the calibration transient and the small-signal
# runs are two decks, both under the corner's models and cells.
import os
import pathlib
import re
import subprocess
import sys

from jialna import measure, sparam_post

ROOT = pathlib.Path.cwd()
CAL_DECK = ROOT / "bench" / "sparam_cal.sp"
MEASURE_DECK = ROOT / "bench" / "sparam_measure.sp"
LOGIC = "logic/jialna_cal.spice"
STANDARD_CELLS = ["sky130_fd_sc_hd__buf_2"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


RESET_CODE = 0b10000


class RunError(measure.MeasurementError):
    pass


def code_bits(code):
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5))


def environment(name):
    if name not in os.environ:
        raise RunError(f"{name} is not set; run this through signoff")
    return os.environ[name]


def standard_cells(folder):
    """The few sky130_fd_sc_hd cells that the logic's drivers use, cut from the PDK."""
    library = pathlib.Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise RunError(f"{library}: no such file")
    kept, keeping = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            keeping = words[1] in STANDARD_CELLS
        if keeping:
            kept.append(line)
            if words and words[0].lower() == ".ends":
                keeping = False
    path = folder / "standard_cells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def expand(deck, folder, extra):
    """Deck text with the corner's header, cells and given lines after the title."""
    lines = deck.read_text().splitlines()
    head = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"] + extra
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1) == LOGIC:
            logic = folder / "jialna_cal.spice"
            logic.write_text((ROOT / LOGIC).read_text().replace("$ROOT", str(ROOT)))
            line = f".include {logic}"
        elif match and not match.group(1).startswith("/"):
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return "\n".join([lines[0]] + head + body) + "\n"


def ngspice(text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in log.read_text().splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RunError(f"{name}: ngspice failed ({errors[0] if errors else result.returncode}); see {log}")
    return log.read_text()


def run_folder():
    """The bench's run folder, with ngspice's settings for every deck in it."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def calibrate(folder):
    """Runs the whole macro's start-up calibration and returns its code."""
    cells = f".include {standard_cells(folder)}"
    calibration = ngspice(expand(CAL_DECK, folder, [cells]), folder, "calibration")
    if measure.printed_value(calibration, "done", "calibration run") != 1:
        raise RunError("done never rose in the calibration run, so no code was chosen")
    return int(measure.printed_value(calibration, "code", "calibration run"))


def compute():
    folder = run_folder()
    code = calibrate(folder)
    ngspice(expand(MEASURE_DECK, folder, [f".param {code_bits(code)}"]), folder, "measure")
    network = measure.read_touchstone(folder / "sparam.s2p")
    band = measure.read_touchstone(folder / "band.s2p")
    frequency, inoise = measure.read_noise(folder / "noise.dat")
    figures = sparam_post.figures(network, band, frequency, inoise)

    # the same path at the reset code, for Re(Zin) before trim
    untrimmed = folder / "untrimmed"
    untrimmed.mkdir(exist_ok=True)
    (untrimmed / ".spiceinit").write_text(SPICEINIT)
    ngspice(expand(MEASURE_DECK, folder, [f".param {code_bits(RESET_CODE)}"]), untrimmed, "measure")
    figures["rin_untrimmed_ohm"] = sparam_post.rin_ohm(measure.read_touchstone(untrimmed / "band.s2p"))
    figures["code"] = code
    return figures


def main():
    return measure.print_figures("sparam_run", compute)


if __name__ == "__main__":
    sys.exit(main())
