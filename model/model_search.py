# ============================================================================
# model_search.py    Searches of the loop model in Icarus
# ============================================================================
import re
import resource
import subprocess
from pathlib import Path

from meas.spectrum import error_db
from meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/model_search.sv", "model/igulo_loop.sv", "rtl/igulo_sar.sv")
FIGURES = ("search_us", "final_code", "port_mv", "trip_mv", "below_mv", "above_mv")
TARGET_MV = 100.0


def compile_model(folder):
    program = Path(folder) / "model_search.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / name) for name in SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.is_file():
        raise MeasurementError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return program


def read_search(text):
    """Figures of one model search, from its printed lines."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        if name in FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise MeasurementError(f"{name} = {value} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the model search printed no {', '.join(missing)}")
    if figures["port_mv"] <= 0:
        raise MeasurementError("the model's final port amplitude is not positive")
    figures["cal_error_db"] = error_db(figures["port_mv"], TARGET_MV)
    return figures


def search(program, params):
    done = subprocess.run(["vvp", "-N", str(program), f"+params={params}"], capture_output=True, text=True)
    if done.returncode != 0 or "$fatal" in done.stdout or "FATAL" in done.stdout:
        raise MeasurementError(f"the model search on {params} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_search(done.stdout)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
