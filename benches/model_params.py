# ==============================================================================
# model_params.py   f0 of every trim code from block simulations
# ==============================================================================

import concurrent.futures
import re

import numpy as np

import divider
from klokvier import crossings_at, frequency_law, free_running_frequency, printed_vector, read_waveforms

DAC_DECK  = divider.ROOT / "benches" / "dac.sp"
LAW_CODES = (0, 16, 32, 48, 63)
STEP_PS   = divider.FREE_STEP_PS

# f0 over 12 to 18 ns is within 0.01% of the settled value of an 80 ns run at
# all five levels at tt. Code 0 settles last, and 9 to 14 ns reads 0.06% low.
LAW_NS    = 18
SETTLE_NS = 12

# Nets between the blocks of the law runs, which take the top level's wire loads
NETS = {"vtail", "inp", "inn", "g0", "g1", "g2", "g3",
        "op0", "on0", "op1", "on1", "op2", "on2", "op3", "on3"}


# ------------------------------------------------------------------------------
# DC sweep of the DAC
# ------------------------------------------------------------------------------

def dac_sweep(setup):
    """Tail current per stage and vtail at every code, from the dac bench's own deck."""
    title, body = DAC_DECK.read_text().split("\n", 1)
    text = (f"{title}\n"
            f'.include "{setup.header}"\n'
            f'.include "{setup.netlist}"\n'
            f".param vdd = {setup.vdd}\n"
            f"{body}")
    output = divider.simulate(setup, "model_dac", text, waveforms=False)
    return {"tail_a": printed_vector(output, "itail_ua") * 1e-6, "vtail_v": printed_vector(output, "vtail_v")}


# ------------------------------------------------------------------------------
# Free-running ring at a held vtail
# ------------------------------------------------------------------------------

def wire_loads():
    """The top level's estimated wire loads on the nets of the law runs."""
    found = re.findall(r"(?m)^(cw_\w+)\s+(\w+)\s+vss\s+(\S+)", divider.TOP.read_text())
    lines = [f"{name:<9} {net:<6} 0 {value}" for name, net, value in found if net in NETS]
    if not lines:
        raise divider.SimulationError(f"no wire loads found in {divider.TOP}")
    return "\n".join(lines)


def law_deck(setup, name, vtail, stop_ns):
    vdd = setup.vdd
    return f"""* klokvier model law run {name} at {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"

* supplies: the IP, and the load apart from it
vdd   vdd   0 {vdd}
vddl  vddl  0 {vdd}

* The source stands for the DAC's diode at this code's level; the DAC itself is in the DC sweep.
vtail vtail 0 {vtail}

* injectors off: test high, input pins at rest behind 50 ohm
vtest test  0 {vdd}
rinp  inp   0 50
rinn  inn   0 50
xinj  vdd 0 vtail inp inn test g0 g1 g2 g3 inject_bias

* ring and buffer; the ring's vss pin carries the four tails alone
vring ring_vss 0 0
xring vdd ring_vss vtail g0 g1 g2 g3 op0 on0 op1 on1 op2 on2 op3 on3 ring_core
xbuf  vdd 0 op0 on0 op1 on1 op2 on2 op3 on3 clk_out out_buffer

* estimated wire loads of the top level
{wire_loads()}

* output load: a flip-flop clock pin and 20 fF of wire
xload 0 clk_out 0 0 vddl vddl q_load sky130_fd_sc_hd__dfxtp_1
cwire clk_out 0 20f

* start the ring away from its balanced point
.ic v(op0)={0.9 * vdd} v(on0)={0.5 * vdd}

.control
set wr_singlescale
set wr_vecnames
save v(clk_out) i(vring)
tran {STEP_PS}p {stop_ns}n
let clk = v(clk_out)
let tail = i(vring)/4
wrdata {setup.folder / name}.dat clk tail
.endc
.end
"""


def law_point(setup, name, vtail, stop_ns=LAW_NS, settle_ns=SETTLE_NS):
    """Mean tail current per stage and f0 over the whole periods after settle_ns."""
    divider.simulate(setup, name, law_deck(setup, name, vtail, stop_ns))
    waves = read_waveforms(setup.folder / f"{name}.dat", ("clk", "tail"))
    level, after = setup.vdd / 2, settle_ns * 1e-9
    f0 = free_running_frequency(waves.time, waves["clk"], level, after=after)

    edges = crossings_at(waves.time, waves["clk"], level, "rising")
    edges = edges[edges >= after]
    inside = (waves.time > edges[0]) & (waves.time < edges[-1])
    time = np.concatenate(([edges[0]], waves.time[inside], [edges[-1]]))
    tail = np.interp(time, waves.time, waves["tail"])
    current = np.trapezoid(tail, time) / (edges[-1] - edges[0])
    if not current > 0:
        raise divider.SimulationError(f"{name}: mean tail current {current:.3g} A is not positive")
    return current, f0


# ------------------------------------------------------------------------------
# f0 table
# ------------------------------------------------------------------------------

def f0_table(setup, jobs=divider.JOBS):
    """f0 of all 64 codes: the DAC's tail current per code through the ring's measured law.

    The law takes its currents from the DC sweep at the five codes. The
    sweep's held tail level reads the running current 0.13 to 0.35% high,
    most at code 0, so the runs' own mean current would leave code 63 outside
    the law and raise f0 by up to 0.25%. The runs' current is returned beside it.
    """
    dac = dac_sweep(setup)

    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(law_point, setup, f"model_law_{code:02d}", dac["vtail_v"][code]) for code in LAW_CODES]
        runs = dict(zip(LAW_CODES, (future.result() for future in futures)))

    law = frequency_law([dac["tail_a"][code] for code in LAW_CODES], [runs[code][1] for code in LAW_CODES])
    points = {code: {"tail_a": dac["tail_a"][code], "run_tail_a": runs[code][0], "f0_hz": runs[code][1]}
              for code in LAW_CODES}
    return {"table_hz": law(dac["tail_a"]), "points": points, "dac": dac}
