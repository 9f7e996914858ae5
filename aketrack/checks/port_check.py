import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL = "strap"
GDS = "build/gds/strap.gds"
SCHEMATIC = "netlist/strap.spice"
FOLDER = "build/port_check"
TIMEOUT_S = 300

# first letters of SPICE element lines that are devices, subcircuit calls included
DEVICES = "cdlmqrx"

EXTRACT = """gds read {gds}
load {cell}
select top cell
extract path .
extract all
ext2spice lvs
ext2spice -o {cell}.spice
quit -noprompt
"""


class CheckError(RuntimeError):
    pass


def lines_of(text):
    joined = re.sub(r"\n\+", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def subcircuit(text, cell, place):
    """Ports and device lines of one subcircuit."""
    ports, devices, inside = None, [], False
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise CheckError(f"{place} defines {cell} twice")
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in DEVICES:
            devices.append(line)
        elif inside and not head.startswith("."):
            raise CheckError(f"{place} holds a line in {cell} that is no device: {line}")
    if ports is None:
        raise CheckError(f"{place} holds no .subckt {cell}")
    if inside:
        raise CheckError(f"{place} does not end {cell} with .ends")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CheckError(f"{place} names the port {' '.join(repeated)} of {cell} more than once")
    return ports, devices


def compare(expected, found):
    problems = []
    missing = [port for port in expected if port not in found]
    extra = [port for port in found if port not in expected]
    if missing:
        problems.append(f"the layout has no net of its own for {' '.join(missing)}, which is unlabelled "
                        f"or shorted to another port")
    if extra:
        problems.append(f"the layout has the port {' '.join(extra)}, which the schematic does not have")
    return problems


def extract(gds, cell, folder):
    """Magic's netlist of a cell, flat, with its port labels."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise CheckError(f"{gds} is missing")
    if shutil.which("magic") is None:
        raise CheckError("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set, so Magic's sky130A set-up can't be found")
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        raise CheckError(f"{magicrc} is missing")

    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds, cell=cell))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"Magic did not finish extracting {cell} within {TIMEOUT_S} s") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if f"Cell {cell} couldn't be read" in done.stdout + done.stderr:
        raise CheckError(f"{gds} holds no cell {cell}")
    netlist = folder / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise CheckError(f"Magic did not extract {cell} from {gds} (exit {done.returncode}), "
                         f"see {folder / 'magic.log'}")
    return netlist.read_text()


def check(gds, schematic, cell, folder):
    schematic = Path(schematic)
    if not schematic.is_file():
        raise CheckError(f"{schematic} is missing")
    expected, devices = subcircuit(schematic.read_text(), cell, str(schematic))
    if devices:
        raise CheckError(f"{schematic} holds a device in {cell}, and signoff's lvs judges a cell with devices: "
                         f"{devices[0]}")
    found, extracted_devices = subcircuit(extract(gds, cell, folder), cell, f"Magic's netlist of {gds}")
    problems = compare(expected, found)
    if extracted_devices:
        problems.append(f"the layout holds a device, which the schematic does not have: {extracted_devices[0]}")
    return expected, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="match the ports of a cell that holds no device, as Magic "
                                                 "extracts them from its layout, with its schematic")
    parser.add_argument("gds", nargs="?", default=GDS, help="GDS file holding the cell")
    parser.add_argument("--cell", default=CELL, help="cell to check")
    parser.add_argument("--schematic", default=SCHEMATIC, help="SPICE file holding the cell's subcircuit")
    parser.add_argument("--folder", default=FOLDER, help="run folder for Magic")
    args = parser.parse_args(argv)
    try:
        ports, problems = check(args.gds, args.schematic, args.cell, Path(args.folder) / args.cell)
    except CheckError as error:
        print(f"port_check: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"port_check: {args.cell} of {args.gds}: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"port_check: {args.cell} of {args.gds} has the ports {' '.join(ports)} of {args.schematic}, "
          f"each on a net of its own, and no device", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
