import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from aketrack import ngspice
from aketrack.benches import sink_table

DECK = Path("benches/offset.sp")
SINKS = Path("benches/offset_sinks.csv")

# BL[5] of the extracted core16 plus the precharge cell's BL load with PCHB
# high. The write driver is not drawn yet; leaving it out makes the ramp
# faster and the lag larger.
CORE_BITLINE_FF = 14.74
PRECHARGE_FF = 10.63

# Ten halvings of the 0.4 V that the sink takes from cbl between the ends
# leave about 0.2 mV of split, with the amplifier's own load.
RESOLUTION_MV = 1.0

DECISION_LINE = re.compile(r"^decision\s+(-?1)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Decision:
    polarity: int
    split_early_mv: float
    split_late_mv: float

    @property
    def split_mv(self):
        return (self.split_early_mv + self.split_late_mv) / 2


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a bench command")
    return value


def sink_ua(path, corner):
    try:
        table = sink_table.read(path)
    except sink_table.SinkError as error:
        raise BenchError(str(error)) from None
    if corner not in table:
        raise BenchError(f"{path} has no row for corner {corner}")
    if table[corner] <= 0:
        raise BenchError(f"{path}: a sink of {table[corner]:g} uA at {corner} discharges nothing")
    return table[corner]


def deck(header, netlist, sink, capacitance_ff, template=DECK):
    try:
        lines = Path(template).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the deck: {error}") from None
    if not lines or lines[0].startswith("."):
        raise BenchError(f"{template} has no title line")
    return "\n".join([
        lines[0],
        f".include {header}",
        f".include {netlist}",
        f".param isink={sink:g}u cbl={capacitance_ff:g}f",
        *lines[1:],
    ]) + "\n"


# Each polarity ends with the bracket that its halvings left. The early end
# must read the other bitline as the lower and the late end the falling
# one, each by more than half the supply on the outputs.
def decisions(log, vdd):
    try:
        ngspice.check_log(log)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    found = {}
    for match in DECISION_LINE.finditer(log):
        polarity = int(match.group(1))
        try:
            values = [ngspice.number(text, f"decision line of polarity {polarity}") for text in match.groups()[1:]]
        except ngspice.NgspiceError as error:
            raise BenchError(str(error)) from None
        early, late, right_early, right_late, margin_early, margin_late = values
        side = "BL" if polarity > 0 else "BLB"
        if polarity in found:
            raise BenchError(f"the {side} falling search printed twice")
        if right_early != 0:
            raise BenchError(f"with {side} falling the decision is already right at the earliest SAE, "
                             f"a split of {early * 1000:.1f} mV")
        if right_late != 1:
            raise BenchError(f"with {side} falling the decision is still wrong at the latest SAE, "
                             f"a split of {late * 1000:.1f} mV")
        if min(margin_early, margin_late) < vdd / 2:
            raise BenchError(f"with {side} falling an end of the search left OUT and OUTB "
                             f"within half the supply of each other")
        if not 0 < late - early < RESOLUTION_MV / 1000:
            raise BenchError(f"with {side} falling the search ended with splits of {early * 1000:.2f} "
                             f"and {late * 1000:.2f} mV")
        found[polarity] = Decision(polarity, early * 1000, late * 1000)
    missing = [side for polarity, side in ((1, "BL"), (-1, "BLB")) if polarity not in found]
    if missing:
        raise BenchError(f"no decision line for {' and '.join(missing)} falling in the ngspice output")
    return found[1], found[-1]


def figures(bl, blb):
    return {
        "offset_mv": (bl.split_mv - blb.split_mv) / 2,
        "lag_mv": (bl.split_mv + blb.split_mv) / 2,
        "split_bl_mv": bl.split_mv,
        "split_blb_mv": blb.split_mv,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="sense amplifier offset and isolation lag for one signoff run")
    parser.add_argument("--sinks", default=str(SINKS), help="median read current at each corner")
    parser.add_argument("--deck", default=str(DECK))
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = ngspice.number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                    sink_ua(args.sinks, corner), CORE_BITLINE_FF + PRECHARGE_FF, args.deck)
        log = ngspice.run(folder, "offset", text)
        bl, blb = decisions(log, vdd)
    except (BenchError, ngspice.NgspiceError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures(bl, blb).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
