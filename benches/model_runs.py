# ==============================================================================
# model_runs.py   Runs of the real-number model's Verilator bench
# ==============================================================================

import re

import divider

MODEL_BENCH = divider.ROOT / "build" / "model" / "Vmodel_bench"
SPEED_REPEAT = 1001


def run(setup, name, arguments):
    """One run of the model bench in the project root; returns its output and CPU seconds."""
    if not MODEL_BENCH.is_file():
        raise divider.SimulationError(f"no model bench at {MODEL_BENCH}, run make model")
    log = setup.folder / f"{name}.log"
    returncode, seconds = divider.timed([str(MODEL_BENCH), *arguments], divider.ROOT, log)
    if returncode != 0:
        raise divider.SimulationError(f"model bench failed in {name}, see {log}")
    return log.read_text(), seconds


def value(output, name, kind=float):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise divider.SimulationError(f"model bench printed {len(found)} {name} lines, one expected")
    return kind(found[0])


def search(setup, parameters):
    """The tester's search on the model through the prescaler and counter."""
    output, _ = run(setup, "model_search", ["+mode=search", f"+model_parameters={parameters}"])
    code = value(output, "model_code", int)
    if not 0 <= code <= 63:
        raise divider.SimulationError(f"model bench chose code {code}, outside 0 to 63")
    return code


def edges(setup, parameters, code, amplitude):
    """Lock band edges of the model in input frequency, found by stepping it."""
    output, _ = run(setup, "model_width", ["+mode=width", f"+model_parameters={parameters}", f"+code={code}",
                                           f"+amplitude={amplitude}"])
    return value(output, "model_edge_low_hz"), value(output, "model_edge_high_hz")


def run_seconds(setup, parameters, code, fin, amplitude, stop_ns):
    """CPU seconds of one locked run of stop_ns; start-up and file reading cancel in the difference."""
    arguments = ["+mode=run", f"+model_parameters={parameters}", f"+code={code}", f"+freq={fin}",
                 f"+amplitude={amplitude}", f"+stop_ns={stop_ns}"]
    once_output, once = run(setup, "model_run_1", arguments + ["+repeat=1"])
    many_output, many = run(setup, f"model_run_{SPEED_REPEAT}", arguments + [f"+repeat={SPEED_REPEAT}"])
    if value(once_output, "model_run_locked", int) != 1 or value(many_output, "model_run_locked", int) != 1:
        raise divider.SimulationError("the model's timed run is not locked")
    if many <= once:
        raise divider.SimulationError(f"{SPEED_REPEAT} model runs took no more CPU than one ({many:g} s)")
    return (many - once) / (SPEED_REPEAT - 1)
