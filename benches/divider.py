# ==============================================================================
# divider.py   Decks and runs of the whole divider
# ==============================================================================

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from klokvier import KlokvierError, checked_temperature, lock_report, read_waveforms, free_running_frequency

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "klokvier.spice"
TARGET_HZ = 800e6
INPUT_HZ = 3.2e9
SOURCE_PEAK = 0.15                 # each leg, antiphase, behind 50 ohm
SEARCH_NS = 40                     # f0 over 30 to 40 ns within 0.015% of 30 to 46 ns at every corner
SETTLE_NS = 30                     # vtail recovers from the start kick in about 8 ns; f0 is then within 0.03%
LOCK_NS = 80
WINDOW_NS = 44                     # saved tail of a locked run: 32 output cycles down to 3.1 GHz
STEP_PS = 15                       # phase 0.65 deg from a 10 ps run, itself within 0.5 deg of a 2 ps run, at three quarters of its CPU
FREE_STEP_PS = 20                  # free-running f0 0.05% below a 15 ps run, itself within 0.05% of a 5 ps run, at three quarters of its CPU
JOBS = int(os.environ.get("KLOKVIER_JOBS", "3"))
TEMPERATURE_PROBE = "btemper temper_c 0 v=temper"

# ngspice prints these and goes on, so they are looked for in every log
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                      r"singular matrix|could not find a valid modelname|unable to open")


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where and at which conditions the decks run."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str = "tt"
    temp: float = 27.0
    runs: list = field(default_factory=list)
    cpu: dict = field(default_factory=dict)
    temps: dict = field(default_factory=dict)

    @classmethod
    def from_signoff(cls):
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_TEMP"]))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def deck(setup, name, code, test, amplitude, fin, stop_ns, start_ns, probes="", test_fall_ns=None, temp=None, vdd=None,
         step_ps=STEP_PS):
    """One transient of the whole divider with its bench around it; test falls at test_fall_ns if given.

    temp and vdd, if given, replace the corner's temperature and supply. The
    IP and the kit drivers share the supply.
    """
    vdd = setup.vdd if vdd is None else vdd
    temperature = f"\n* temperature of this run, over the header's\n.temp {temp}\n" if temp is not None else ""
    test_source = f"{test * vdd}"
    if test_fall_ns is not None:
        test_source = f"pwl(0 {test * vdd} {test_fall_ns}n {test * vdd} {test_fall_ns + 0.1}n 0)"
    drivers = "\n".join(
        f"vt{bit} t{bit}_in 0 {level * vdd}\n"
        f"xd{bit} t{bit}_in 0 0 vddl vddl trim{bit} sky130_fd_sc_hd__buf_1"
        for bit, level in enumerate(bits(code)))
    return f"""* klokvier {name} at {setup.corner}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{TOP}"
{temperature}
* supplies: the IP, and the drivers and load apart from it
vdd   vdd   0 {vdd}
vddl  vddl  0 {vdd}

* trim and test pins, driven by kit buffers
{drivers}
vtest test_in 0 {test_source}
xdtest test_in 0 0 vddl vddl test sky130_fd_sc_hd__buf_1

* differential input, 50 ohm each leg, antiphase
vsp  sp  0 sin(0 {amplitude} {fin} 0 0 0)
vsn  sn  0 sin(0 {amplitude} {fin} 0 0 180)
rsp  sp  inp 50
rsn  sn  inn 50

xdut vdd 0 inp inn test trim5 trim4 trim3 trim2 trim1 trim0 clk_out klokvier

* output load: a flip-flop clock pin and 20 fF of wire
xload 0 clk_out 0 0 vddl vddl q_load sky130_fd_sc_hd__dfxtp_1
cwire clk_out 0 20f

* temperature that the simulator uses, read back
{TEMPERATURE_PROBE}

* start the ring away from its balanced point
.ic v(xdut.op0)={0.9 * vdd} v(xdut.on0)={0.5 * vdd}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xdut.op0) v(xdut.on0) v(clk_out) i(vdd) v(temper_c) {probes}
tran {step_ps}p {stop_ns}n {start_ns}n
let vin = v(inp) - v(inn)
let ring = v(xdut.op0) - v(xdut.on0)
let clk = v(clk_out)
wrdata {setup.folder / name}.dat vin ring clk
meas tran supply_a avg i(vdd) from={start_ns}n to={stop_ns}n
meas tran temp_c find v(temper_c) at={stop_ns}n
.endc
.end
"""


def timed(command, folder, log):
    """Run a command with its output in log; returns its exit code and its own CPU seconds.

    The CPU time comes from the process's wait status, so that runs in
    parallel threads are timed apart.
    """
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def asked_temperature(setup, text):
    """The temperature that a deck asks for: its own last .temp line, else the header's."""
    lines = re.findall(r"(?im)^\.temp\s+(\S+)", text)
    return float(lines[-1]) if lines else setup.temp


def simulate(setup, name, text, waveforms=True):
    """Run one deck in its own ngspice process; any failure raises.

    A deck of the whole divider carries the temperature probe, and its run
    fails unless the simulator used the temperature that the deck asks for.
    """
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    log = setup.folder / f"{name}.log"

    returncode, setup.cpu[name] = timed(["ngspice", "-b", str(path)], setup.folder, log)
    output = log.read_text()
    setup.runs.append(name)
    if returncode != 0 or FAILURES.search(output):
        found = FAILURES.search(output)
        raise SimulationError(f"ngspice failed in {name} ({found[0].strip() if found else f'exit {returncode}'}), see {log}")
    if waveforms and not (setup.folder / f"{name}.dat").is_file():
        raise SimulationError(f"ngspice wrote no waveforms in {name}, see {log}")
    if TEMPERATURE_PROBE in text:
        setup.temps[name] = checked_temperature(output, asked_temperature(setup, text))
        print(f"# {name} ran at {setup.temps[name]:g} C in {setup.cpu[name]:.1f} CPU s", flush=True)
    return output


def measured(output, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if not match:
        raise SimulationError(f"ngspice printed no {name}")
    return float(match[1])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def free_running(setup, code, name=None, temp=None, vdd=None):
    """clk_out frequency with injection off (test mode), for the search."""
    name = name or f"search_{code:02d}"
    vdd = setup.vdd if vdd is None else vdd
    simulate(setup, name, deck(setup, name, code, 1, 0.0, INPUT_HZ, SEARCH_NS, 0, temp=temp, vdd=vdd,
                              step_ps=FREE_STEP_PS))
    waves = read_waveforms(setup.folder / f"{name}.dat", ("clk",))
    return free_running_frequency(waves.time, waves["clk"], vdd / 2, after=SETTLE_NS * 1e-9)


def search(setup, temp=None, prefix="search"):
    """Six-step binary search from code 32, MSB first; a bit is cleared when f0 is above target."""
    frequency, code = {}, 0

    def measure(trial):
        return free_running(setup, trial, f"{prefix}_{trial:02d}", temp)

    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        frequency[trial] = measure(trial)
        if frequency[trial] <= TARGET_HZ:
            code = trial

    # The bracket is code and code + 1; code 0 is never a trial, so it is measured once more.
    if code not in frequency:
        frequency[code] = measure(code)
    railed = (code == 63 and frequency[63] < TARGET_HZ) or (code == 0 and frequency[0] > TARGET_HZ)
    candidates = [c for c in (code, code + 1) if c in frequency]
    chosen = min(candidates, key=lambda c: abs(frequency[c] - TARGET_HZ))
    step = None
    if code + 1 in frequency:
        step = 100 * (frequency[code + 1] - frequency[code]) / frequency[code]
    return {"code": chosen, "frequency": frequency, "railed": railed, "step_pct": step}


def locked_run(setup, name, code, fin, amplitude, stop_ns=LOCK_NS, start_ns=None, probes="", temp=None):
    """A mission-mode run; the lock window is its last 32 output cycles."""
    start_ns = stop_ns - WINDOW_NS if start_ns is None else start_ns
    output = simulate(setup, name, deck(setup, name, code, 0, amplitude, fin, stop_ns, start_ns, probes, temp=temp))
    waves = read_waveforms(setup.folder / f"{name}.dat", ("vin", "ring", "clk"))
    return waves, output


def parallel(jobs):
    """Run independent callables, JOBS at a time; the first failure is raised."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Netlist look-ups
# ------------------------------------------------------------------------------

def instances(setup, cell, model, distinct=False, **nets):
    """Names of the kit devices of model in subcircuit cell whose terminals sit on nets.

    nets names terminals by d, g, s and b. The extracted layout renumbers its
    devices, so probes find them by their connections, never by name. With
    distinct, only the first of the devices on the same four nets is kept.
    """
    text = re.sub(r"\n\+", " ", setup.netlist.read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise SimulationError(f"{setup.netlist} holds no subcircuit {cell}")
    found, seen = [], set()
    for line in body[0].splitlines():
        words = line.split()
        kit = [index for index, word in enumerate(words) if word.lower() == f"sky130_fd_pr__{model}"]
        if not words or not words[0].lower().startswith("x") or not kit:
            continue
        terminals = dict(zip("dgsb", (word.lower() for word in words[1:kit[0]])))
        if all(terminals.get(key) == net for key, net in nets.items()):
            if distinct and tuple(terminals.values()) in seen:
                continue
            seen.add(tuple(terminals.values()))
            found.append(words[0].lower())
    if not found:
        raise SimulationError(f"no {model} in {cell} on {nets}")
    return found


def probe(block, name, model, parameter):
    return f"@m.xdut.{block}.{name}.msky130_fd_pr__{model}[{parameter}]"


def cpu_seconds(started):
    """Process time of this bench since started, its ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - started + usage.ru_utime + usage.ru_stime


def run_bench(name, measure):
    """Run a bench's measurement on the signoff setup; a failure exits 1 with its reason."""
    try:
        measure(Setup.from_signoff())
    except (SimulationError, KlokvierError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
