import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from yadek import spice
from yadek.template import ROOT

NETLIST = ROOT / "block" / "div89" / "div89.v"
EXTRACTED = ROOT / "build" / "extracted"
INSTANCE = re.compile(r"^\s*(yadek_\w+)\s+(\w+)\s*\((.*)\);")
PIN = re.compile(r"\.(\w+)\((\w*)\)")

SETTLE, JUDGED = 18, 72


def instances():
    found = []
    for line in NETLIST.read_text().splitlines():
        match = INSTANCE.match(line)
        if match:
            cell, name, pins = match.groups()
            found.append((cell, name, dict(PIN.findall(pins))))
    return found


def simulated():
    # The tie cell and the gate whose inputs it holds never switch, so they are left out. Their leakage is
    # below a nanoampere, and the spare gate held by ideal levels stalled ngspice's time step.
    tied = {net for cell, _, pins in instances() if cell == "yadek_tie_1" for net in pins.values()}
    kept = []
    for cell, name, pins in instances():
        inputs = {net for port, net in pins.items() if port in ("A", "B")}
        if cell != "yadek_tie_1" and not (inputs and inputs <= tied):
            kept.append((cell, name, pins))
    return kept


def ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise spice.SimulationError(f"{path} holds no subcircuit {cell}")


def deck(corner, frequency, mode, settle=SETTLE, judged=JUDGED):
    included, body = set(), []
    for cell, name, pins in simulated():
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing; run `make extract` first")
        included.add(path)
        nets = [f"vdd_{name}" if port == "VDD" else "0" if port == "VSS" else pins.get(port, f"{name}_{port.lower()}")
                for port in ports(path, cell)]
        body.append(f"V_{name} vdd_{name} 0 {{vdd}}\nX{name} {' '.join(nets)} {cell}")

    period = 1 / frequency
    edge = 20e-12
    cycles = settle + judged
    level = "{vdd}" if mode else "0"
    lines = [spice.header(corner, [], f"divide-by-8/9 supply current at {frequency / 1e9:g} GHz, MODE = {mode}")]
    lines += [f".include {path}" for path in sorted(included)]
    lines += [f"VCK CK 0 PULSE(0 {{vdd}} 0 {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})",
              f"VMODE MODE 0 {level}", *body]
    names = [name for _, name, _ in simulated()]
    window = f"from={settle * period:.6e} to={cycles * period:.6e}"
    commands = [f"tran 2e-12 {cycles * period:.6e} 0 2e-12"]
    commands += [f"meas tran i_{name} avg i(v_{name}) {window}" for name in names]
    return "\n".join(lines) + "\n" + spice.control(commands, [f"i_{name}" for name in names]), names


def currents(corner, frequency, mode, folder, settle=SETTLE, judged=JUDGED):
    # average supply current of each simulated instance in A, for one level of MODE
    text, names = deck(corner, frequency, mode, settle, judged)
    values = spice.run(folder, text, [f"i_{name}" for name in names], f"div89 supply, MODE = {mode}")
    return {name: -values[f"i_{name}"] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description="average supply current of each instance of the div89 block")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(spice.CORNERS))
    parser.add_argument("--ghz", type=float, default=2.5)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "block" / "supply")
    arguments = parser.parse_args(argv)
    corner = spice.CORNERS[arguments.corner]

    def one(mode):
        return mode, currents(corner, arguments.ghz * 1e9, mode, arguments.out / f"mode{mode}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, (0, 1)))
    for mode, found in results:
        for name, current in found.items():
            print(f"{mode} {name} {current * 1e6:.2f}")
        print(f"{mode} total {sum(found.values()) * 1e6:.2f}")


if __name__ == "__main__":
    sys.exit(main())
