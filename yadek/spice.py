import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from yadek.template import kit_folder

KIT = "ihp-sg13g2"
RESULT = re.compile(r"^RESULT (\S+) (\S+)\s*$")
# ngspice reports these on stdout or stderr without failing its exit code
TROUBLE = re.compile(r"^(?!.*\bwarning\b).*(\berror\b|\bfailed\b|timestep too small|singular matrix|"
                     r"no such vector|could not find|cannot open|aborted)", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "tt", 1.2, 25.0),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
}


def spiceinit():
    path = kit_folder(KIT) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"the kit's ngspice start-up file {path} is missing")
    return path


def header(corner, netlists, title):
    # the title line, the kit's models at the corner, and the extracted cells
    lines = [f"* {title}", f".lib cornerMOSlv.lib {corner.section}"]
    for netlist in netlists:
        path = Path(netlist)
        if not path.is_file():
            raise SimulationError(f"netlist {path} is missing; run `make extract` first")
        lines.append(f".include {path.resolve()}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              # the dynamic nodes hold a few fF, below the default charge tolerance
              ".option chgtol=1e-18 reltol=1e-4 abstol=1e-15"]
    return "\n".join(lines) + "\n"


def parse_results(text, expected, where):
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{where}: result {name} = '{word}' is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{where}: result {name} is {word}")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"{where}: ngspice printed no {', '.join(missing)}")
    return values


def run(folder, deck, expected, where):
    # one ngspice run on one thread in its own folder; any error, failed measure or missing result fails it
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # the kit's start-up file, and one thread whatever the deck: ngspice's own default is more than one,
    # and two such runs on two cores spin against each other
    (folder / ".spiceinit").write_text(spiceinit().read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", str(kit_folder(KIT).parent))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=1800)
    except FileNotFoundError:
        raise SimulationError(f"{where}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{where}: ngspice ran past 30 minutes in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{where}: ngspice exited {done.returncode} in {folder}")
    trouble = TROUBLE.search(output)
    if trouble:
        raise SimulationError(f"{where}: ngspice reported '{trouble.group(0).strip()}' in {folder}")
    return parse_results(output, expected, f"{where} ({folder})")


def control(commands, results):
    # a .control block that runs commands on one thread and prints every result as RESULT name value
    lines = [".control", "set num_threads=1", *commands]
    lines += [f'echo "RESULT {name} $&{name}"' for name in results]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp(name, node, points):
    # a piecewise-linear source through (time, volts) pairs given in seconds
    times = [t for t, _ in points]
    if any(t < 0 for t in times) or any(b < a for a, b in zip(times, times[1:])):
        raise SimulationError(f"source {name}: its times {times} are not rising from 0")
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"V{name} {node} 0 PWL({body})\n"


def bisect(passes, low, high, steps, scale="linear", where="search"):
    # the boundary between a passing and a failing end of [low, high] after a fixed count of steps;
    # both ends are tried first, and a bracket without one pass and one fail is an error
    low_passes, high_passes = passes(low), passes(high)
    if low_passes == high_passes:
        state = "passes" if low_passes else "fails"
        raise SimulationError(f"{where}: the bracket {low:g} to {high:g} {state} at both ends")
    good, bad = (low, high) if low_passes else (high, low)
    for _ in range(steps):
        if scale == "log":
            middle = math.sqrt(good * bad)
        else:
            middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def worst(values, pick=max, where="figures"):
    values = list(values)
    if not values:
        raise SimulationError(f"{where}: nothing to choose from")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{where}: {value!r} is not a number")
    return pick(values)
