# ==============================================================================
# model_trim.py   Tester search on the model against transistors
# ==============================================================================

import argparse
import concurrent.futures
import sys
import time

import divider
import local
import model_params
import model_runs
from klokvier import KlokvierError, step_extremes, write_parameters
from lock import figure

PARAMETERS = "model_parameters.txt"


def measure(setup):
    """The f0 table, the parameter file, and both searches at the setup's corner."""
    started = time.process_time()

    # Transistor search beside the block simulations, within the job limit
    with concurrent.futures.ThreadPoolExecutor(max(1, min(2, divider.JOBS))) as pool:
        search = pool.submit(divider.search, setup)
        blocks = pool.submit(model_params.f0_table, setup, max(1, divider.JOBS - 1))
        result, found = search.result(), blocks.result()
    code = result["code"]
    figure("trim_code", code)

    # Parameter file, in the corner's folder
    table = found["table_hz"]
    path = (setup.folder / PARAMETERS).resolve()
    write_parameters(path, table, 0.0, 0.0, (
        f"klokvier_model parameters at {setup.corner}, written by benches/model_trim.py",
        "ek_hz_per_v and alpha_deg are 0 because the test mode drops the injection term"))

    # Model table
    step_max, step_min = step_extremes(table)
    figure("step_max_pct", step_max)
    figure("step_min_pct", step_min)
    figure("f_code00_mhz", table[0] / 1e6)
    figure("f_code63_mhz", table[63] / 1e6)
    for law_code, point in found["points"].items():
        figure(f"law_tail_{law_code:02d}_ua", point["tail_a"] * 1e6)
        figure(f"law_run_tail_{law_code:02d}_ua", point["run_tail_a"] * 1e6)
        figure(f"law_f0_{law_code:02d}_mhz", point["f0_hz"] / 1e6)

    # Search on the model
    model_code = model_runs.search(setup, path)
    figure("model_code", model_code)
    figure("code_difference", abs(model_code - code))
    figure("cpu_s", divider.cpu_seconds(started))
    return {"code": code, "model_code": model_code, "table_hz": table, "points": found["points"]}


def main():
    parser = argparse.ArgumentParser(description="Compare the tester's search on the model with the transistors'.")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", default="build/model_trim")
    parser.add_argument("--core", help="netlist of ring_core to use in place of its schematic (the extracted layout)")
    options = parser.parse_args()

    if options.corner is None:
        divider.run_bench("model_trim", measure)
        return
    setup = local.setup(options.corner, options.out, options.core)
    print(f"# ring_core from {options.core or 'its schematic'}")
    try:
        measure(setup)
    except (divider.SimulationError, KlokvierError, OSError) as error:
        print(f"model_trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
