import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aketrack import models, ngspice
from aketrack.benches import offset_bench

FOLDER = "build/offset_point"
NETLIST = "build/extracted/sense_amp.spice"
CORNER = ("tt", "tt", 1.8, 27)
STEP_MV = 2.0

# Each point is judged at the deck's hold time after SAE, as the search
# judges it, and runs on to here.
WINDOW_S = 1e-9

# The search for an SAE time that gives a split stops within this of the
# split asked for, well inside the 2 mV step.
AIM_MV = 0.1
TRIES = 8

POINT_MEASURES = ("sensed", "bl_at_sense", "blb_at_sense", "left_at_sense", "right_at_sense", "out_end", "outb_end")


class PointError(RuntimeError):
    pass


# The search deck's circuit with a single transient in place of its control
# block, so that each split is one plain run.
def point_deck(search_deck, polarity, sense_s):
    lines = search_deck.splitlines()
    try:
        start = lines.index(".control")
        end = lines.index(".endc")
    except ValueError:
        raise PointError("the offset deck has no control block") from None
    stop = sense_s + WINDOW_S
    analysis = [
        f".param polarity={polarity} sense={sense_s:.6g}",
        ".save v(BL) v(BLB) v(SAE) v(OUT) v(OUTB) v(xsa.SL) v(xsa.SR)",
        f".tran 0.1p {stop:.6g} 0 1p",
        ".meas tran sensed when v(SAE)={vdd/2} rise=1",
        ".meas tran bl_at_sense find v(BL) when v(SAE)={vdd/2} rise=1",
        ".meas tran blb_at_sense find v(BLB) when v(SAE)={vdd/2} rise=1",
        ".meas tran left_at_sense find v(xsa.SL) when v(SAE)={vdd/2} rise=1",
        ".meas tran right_at_sense find v(xsa.SR) when v(SAE)={vdd/2} rise=1",
        ".meas tran out_end find v(OUT) at={sense+hold}",
        ".meas tran outb_end find v(OUTB) at={sense+hold}",
    ]
    return "\n".join(lines[:start] + analysis + lines[end + 1:]) + "\n"


def run_point(folder, name, search_deck, polarity, sense_s):
    log = ngspice.run(folder, name, point_deck(search_deck, polarity, sense_s))
    found = ngspice.measurements(log, POINT_MEASURES)
    values = {key: value for key, (value, _) in found.items()}
    split = polarity * (values["blb_at_sense"] - values["bl_at_sense"]) * 1000
    latch = polarity * (values["right_at_sense"] - values["left_at_sense"]) * 1000
    return {"sense_s": sense_s, "split_mv": split, "latch_mv": latch,
            "out": values["out_end"], "outb": values["outb_end"]}


# secant on the SAE time, from two times a few picoseconds apart
def find_split(folder, name, search_deck, polarity, target_mv, start_s):
    points = [run_point(folder, f"{name}_0", search_deck, polarity, start_s),
              run_point(folder, f"{name}_1", search_deck, polarity, start_s + 2e-12)]
    for attempt in range(2, TRIES):
        a, b = points[-2], points[-1]
        if abs(b["split_mv"] - target_mv) <= AIM_MV:
            return b
        slope = (b["split_mv"] - a["split_mv"]) / (b["sense_s"] - a["sense_s"])
        if slope <= 0:
            raise PointError(f"{name}: the split did not grow with a later SAE")
        sense = b["sense_s"] + (target_mv - b["split_mv"]) / slope
        points.append(run_point(folder, f"{name}_{attempt}", search_deck, polarity, sense))
    if abs(points[-1]["split_mv"] - target_mv) <= AIM_MV:
        return points[-1]
    raise PointError(f"{name}: no SAE time within {AIM_MV} mV of a {target_mv:.2f} mV split in {TRIES} runs")


# The lower bitline must read as the value that discharges it, so with BL
# falling past the split OUT is low and OUTB high, apart by half the supply
# at the hold time.
def reads_falling_line(point, polarity, vdd):
    parted = point["outb"] - point["out"] if polarity > 0 else point["out"] - point["outb"]
    return parted > vdd / 2


def study(netlist, sample, folder, workers):
    corner, process, vdd, temp = CORNER
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(models.header(corner, process, vdd, temp, sample))
    sink = offset_bench.sink_ua(offset_bench.SINKS, corner)
    search_deck = offset_bench.deck(header.resolve(), Path(netlist).resolve(), sink,
                                    offset_bench.CORE_BITLINE_FF + offset_bench.PRECHARGE_FF)
    log = ngspice.run(folder / "search", "offset", search_deck)
    bl, blb = offset_bench.decisions(log, vdd)
    figures = offset_bench.figures(bl, blb)

    # the ramp starts at 400 ps and falls about 3 mV each picosecond at tt
    jobs = []
    for decision in (bl, blb):
        for sign in (1, -1):
            target = decision.split_mv + sign * STEP_MV
            name = f"{'bl' if decision.polarity > 0 else 'blb'}_{'above' if sign > 0 else 'below'}"
            jobs.append((decision.polarity, sign, target, name))

    def one(job):
        polarity, sign, target, name = job
        point = find_split(folder / name, name, search_deck, polarity, target, 400e-12 + 10e-12)
        return job, point, reads_falling_line(point, polarity, vdd)

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, jobs))
    return figures, results


def report(figures, results, sample):
    lines = [f"tt sample {sample}: offset {figures['offset_mv']:.2f} mV, lag {figures['lag_mv']:.2f} mV, "
             f"decision splits {figures['split_bl_mv']:.2f} mV (BL falling) and "
             f"{figures['split_blb_mv']:.2f} mV (BLB falling)",
             "",
             "| Falling | Split asked (mV) | Split at SAE (mV) | Split at the latch (mV) "
             "| Lag at SAE (mV) | OUT (V) | OUTB (V) | Reads the falling line |",
             "|---|---|---|---|---|---|---|---|"]
    changes = True
    for (polarity, sign, target, _), point, right in results:
        side = "BL" if polarity > 0 else "BLB"
        lines.append(f"| {side} | {target:.2f} | {point['split_mv']:.2f} | {point['latch_mv']:.2f} "
                     f"| {point['split_mv'] - point['latch_mv']:.2f} | {point['out']:.3f} | {point['outb']:.3f} "
                     f"| {'yes' if right else 'no'} |")
        if right != (sign > 0):
            changes = False
    lines.append("")
    lines.append("The decision changes between the two splits in both polarities." if changes
                 else "The decision does NOT change between the two splits in both polarities.")

    # The sink stops at SAE's 50% rise while the isolation devices still
    # conduct, so the latch catches up for part of the edge, and the lag
    # that the bench finds is positive and less than the lag seen directly there.
    lags = [point["split_mv"] - point["latch_mv"] for _, point, _ in results]
    agrees = 0 < figures["lag_mv"] <= min(lags)
    lines.append(f"The lag seen at SAE runs from {min(lags):.2f} to {max(lags):.2f} mV, and the bench's "
                 f"{figures['lag_mv']:.2f} mV " + ("lies" if agrees else "does NOT lie")
                 + " between zero and the least of them.")
    return "\n".join(lines), changes and agrees


def main(argv=None):
    parser = argparse.ArgumentParser(description="the offset bench's decision splits checked by plain runs 2 mV "
                                                 "either side, and its lag against the latch's own inputs")
    parser.add_argument("--netlist", default=NETLIST, help="sense_amp netlist, extracted by signoff")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample at tt, as signoff numbers them")
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        figures, results = study(args.netlist, args.sample, args.folder, args.workers)
    except (PointError, offset_bench.BenchError, ngspice.NgspiceError, models.ModelError) as error:
        print(f"offset point: {error}", file=sys.stderr)
        return 2
    text, changes = report(figures, results, args.sample)
    print(text)
    return 0 if changes else 1


if __name__ == "__main__":
    sys.exit(main())
