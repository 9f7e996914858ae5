import argparse
import sys
from dataclasses import dataclass, field

from aketrack import gds

CELL = "core16"
STRAP = "strap"
BITCELL = "bitcell"
TRACKCELL = "trackcell"
CLAMP = "clamp"
KNOWN = (BITCELL, CLAMP, STRAP, TRACKCELL)

PITCH_PHRASE = "more than the pitch of"
EDGE_PHRASE = "no edge strap"
CENTRE_PHRASE = "not the centre segment"
MIDDLE_PHRASE = "not the middle of its segment"


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Item:
    name: str
    left: int
    right: int


@dataclass
class Row:
    number: int
    bottom: int
    top: int
    items: list = field(default_factory=list)


@dataclass
class Core:
    name: str
    dbu: float
    left: int
    right: int
    top: int
    row_height: int
    rows: list
    failures: list


@dataclass(frozen=True)
class Scan:
    items: tuple
    straps: tuple
    groups: tuple


@dataclass
class Report:
    lines: list
    failures: list
    failing_rows: set


def pitch_value(text):
    try:
        pitch = int(str(text).strip())
    except ValueError:
        raise CheckError(f"the pitch must be a positive whole number of data columns, got '{text}'") from None
    if pitch < 1:
        raise CheckError(f"the pitch must be a positive whole number of data columns, got '{text}'")
    return pitch


def read_layout(path):
    try:
        return gds.read(path)
    except gds.GdsError as error:
        raise CheckError(str(error)) from None


def read_core(layout, name=CELL):
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(other.name for other in layout.each_cell())) or "none"
        raise CheckError(f"the layout holds no cell {name}, its cells are {names}")
    strap = layout.cell(STRAP)
    if strap is None or not any(inst.cell.name == STRAP for inst in cell.each_inst()):
        raise CheckError(f"{name} holds no {STRAP} instances")
    if strap.bbox().empty():
        raise CheckError(f"the {STRAP} cell is empty, so the row height is unknown")

    dbu = layout.dbu
    height = strap.bbox().height()
    box = cell.bbox()
    count = -(-box.top // height) if box.top > 0 else 0
    if count == 0:
        raise CheckError(f"{name} reaches no higher than y = {box.top * dbu:.3f} um, so it holds no rows")
    failures = []
    if box.top % height:
        failures.append((None, f"the core's top edge at y = {box.top * dbu:.3f} um is not a whole number "
                               f"of {height * dbu:.3f} um rows"))
    rows = [Row(number, number * height, (number + 1) * height) for number in range(count)]

    # instances by the row band that holds their bounding box
    for inst in cell.each_inst():
        child = inst.cell
        for trans in inst.cell_inst.each_cplx_trans():
            placed = child.bbox().transformed(trans)
            if placed.empty():
                failures.append((None, f"{child.name} at x = {trans.disp.x * dbu:.3f} um, "
                                       f"y = {trans.disp.y * dbu:.3f} um is an empty cell with no extent"))
                continue
            x = placed.left * dbu
            number = placed.bottom // height
            if not 0 <= number < count or placed.top > (number + 1) * height:
                failures.append((None, f"{child.name} at x = {x:.3f} um, y = {placed.bottom * dbu:.3f} to "
                                       f"{placed.top * dbu:.3f} um is off the {height * dbu:.3f} um row grid, "
                                       f"whose rows start at y = 0"))
                continue
            if child.name not in KNOWN:
                failures.append((number, f"row {number}: unknown cell {child.name} at x = {x:.3f} um, "
                                         f"a core holds only {', '.join(KNOWN[:-1])} and {KNOWN[-1]}"))
            rows[number].items.append(Item(child.name, placed.left, placed.right))
    return Core(name, dbu, box.left, box.right, box.top, height, rows, failures)


def scan(items, backwards=False):
    # Ties sort by name in both directions so that only overlapping cells
    # can make the two scans disagree.
    if backwards:
        order = sorted(items, key=lambda item: (item.right, item.left, item.name), reverse=True)
    else:
        order = sorted(items, key=lambda item: (item.left, item.right, item.name))

    straps = []
    groups = [[]]
    for item in order:
        if item.name == STRAP:
            straps.append(item)
            groups.append([])
        else:
            groups[-1].append(item)

    # results read from left to right
    if backwards:
        order.reverse()
        straps.reverse()
        groups = [group[::-1] for group in reversed(groups)]
    return Scan(tuple(order), tuple(straps), tuple(tuple(group) for group in groups))


def data_columns(group):
    return sum(item.name == BITCELL for item in group)


def segments_text(result):
    words = []
    last = len(result.groups) - 1
    for index, group in enumerate(result.groups):
        outer = index in (0, last)
        if outer and not group:
            continue
        word = str(data_columns(group))
        if any(item.name == TRACKCELL for item in group):
            word += "*"
        words.append(f"[{word}]" if outer else word)
    return " ".join(words) or "none"


def disagreement(forward, backward, um):
    for a, b in zip(forward.items, backward.items):
        if a != b:
            return (f"the left-to-right scan finds {a.name} at x = {um(a.left)} um where the right-to-left "
                    f"scan finds {b.name} at x = {um(b.left)} um, the two scans must agree")
    return (f"the left-to-right scan finds {len(forward.items)} cells and the right-to-left scan "
            f"{len(backward.items)}, the two scans must agree")


def check_edges(result, core, um):
    failures = []
    first = result.items[0]
    if first.name != STRAP:
        failures.append(f"{EDGE_PHRASE} at the left edge x = {um(core.left)} um, "
                        f"the leftmost cell is {first.name} at x = {um(first.left)} um")
    elif first.left != core.left:
        failures.append(f"{EDGE_PHRASE} at the left edge x = {um(core.left)} um, "
                        f"the leftmost strap stands at x = {um(first.left)} um")
    last = result.items[-1]
    if last.name != STRAP:
        failures.append(f"{EDGE_PHRASE} at the right edge x = {um(core.right)} um, "
                        f"the rightmost cell is {last.name} at x = {um(last.left)} um")
    elif last.right != core.right:
        failures.append(f"{EDGE_PHRASE} at the right edge x = {um(core.right)} um, the rightmost strap "
                        f"at x = {um(last.left)} um ends at x = {um(last.right)} um")
    return failures


def check_pitch(result, core, pitch, um):
    failures = []
    straps = result.straps
    if not straps:
        count = data_columns(result.groups[0])
        if count > pitch:
            failures.append(f"{count} data columns between the left edge at x = {um(core.left)} um and "
                            f"the right edge at x = {um(core.right)} um with no strap, {PITCH_PHRASE} {pitch}")
        return failures
    for index, group in enumerate(result.groups):
        count = data_columns(group)
        if count <= pitch:
            continue
        if index == 0:
            place = f"the left edge at x = {um(core.left)} um and the strap at x = {um(straps[0].left)} um"
        elif index == len(straps):
            place = f"the strap at x = {um(straps[-1].left)} um and the right edge at x = {um(core.right)} um"
        else:
            place = f"straps at x = {um(straps[index - 1].left)} um and x = {um(straps[index].left)} um"
        failures.append(f"{count} data columns between {place}, {PITCH_PHRASE} {pitch}")
    return failures


def check_cluster(result, core, um):
    tracks = [(index, item) for index, group in enumerate(result.groups)
              for item in group if item.name == TRACKCELL]
    if not tracks:
        return [f"no cluster column, no trackcell between x = {um(core.left)} um and x = {um(core.right)} um"]
    if len(tracks) > 1:
        places = ", ".join(um(item.left) for _, item in tracks)
        return [f"{len(tracks)} trackcells at x = {places} um, a row holds one cluster column"]

    failures = []
    index, track = tracks[0]
    clamps = [item for item in result.items if item.name == CLAMP]
    if len(clamps) != 1 or clamps[0].left != track.right:
        found = ", ".join(um(item.left) for item in clamps)
        found = f"clamps at x = {found} um" if clamps else "no clamp"
        failures.append(f"the cluster column needs one clamp at x = {um(track.right)} um beside its "
                        f"trackcell at x = {um(track.left)} um, the row has {found}")

    # Only segments that hold cells count, so that abutting straps add none
    # and a missing edge strap is reported by the edge check alone.
    counted = [number for number, group in enumerate(result.groups) if group]
    left = counted.index(index)
    right = len(counted) - 1 - left
    if left != right:
        failures.append(f"the cluster column at x = {um(track.left)} um has {left} segments to its left "
                        f"and {right} to its right, {CENTRE_PHRASE}")
        return failures

    # Only the centre segment is balanced, so that a cluster column in the
    # wrong segment gets one message and not two.
    group = result.groups[index]
    before = sum(item.name == BITCELL and item.left < track.left for item in group)
    after = data_columns(group) - before
    if before != after:
        failures.append(f"the cluster column at x = {um(track.left)} um has {before} data columns to its left "
                        f"and {after} to its right within its strap segment, {MIDDLE_PHRASE}")
    return failures


def check_core(core, pitch):
    pitch = pitch_value(pitch)

    def um(value):
        return f"{value * core.dbu:.3f}"

    report = Report([], [message for _, message in core.failures],
                    {row for row, _ in core.failures if row is not None})

    for row in core.rows:
        label = f"row {row.number}"
        if not row.items:
            report.lines.append(f"{label}: no cells")
            report.failures.append(f"{label}: no cells between y = {um(row.bottom)} um and y = {um(row.top)} um, "
                                   f"the core's rows run from y = 0.000 um to y = {um(core.top)} um")
            report.failing_rows.add(row.number)
            continue

        forward = scan(row.items)
        backward = scan(row.items, backwards=True)
        if forward != backward:
            report.lines.append(f"{label}: the two scans disagree")
            report.failures.append(f"{label}: {disagreement(forward, backward, um)}")
            report.failing_rows.add(row.number)
            continue

        straps = " ".join(um(item.left) for item in forward.straps) or "none"
        report.lines.append(f"{label}: straps at x = {straps} um, data columns {segments_text(forward)}")
        messages = (check_edges(forward, core, um) + check_pitch(forward, core, pitch, um)
                    + check_cluster(forward, core, um))
        report.failures.extend(f"{label}: {message}" for message in messages)
        if messages:
            report.failing_rows.add(row.number)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the straps of every row of a built core: a strap at "
                                                 "each edge, at most a pitch of data columns between straps, "
                                                 "and the cluster column in the centre segment with as many "
                                                 "data columns on its left as on its right")
    parser.add_argument("gds", help="built GDS of the core")
    parser.add_argument("--pitch", required=True, help="most data columns between neighbouring straps")
    parser.add_argument("--cell", default=CELL, help="core cell in the GDS")
    args = parser.parse_args(argv)
    try:
        pitch = pitch_value(args.pitch)
        core = read_core(read_layout(args.gds), args.cell)
        report = check_core(core, pitch)
    except CheckError as error:
        print(f"strap_check: {error}", file=sys.stderr)
        return 1

    print(f"{core.name} has {len(core.rows)} rows of {core.row_height * core.dbu:.3f} um and a width of "
          f"{(core.right - core.left) * core.dbu:.3f} um, * marks the cluster column's segment "
          f"and [n] counts data columns outside the outermost straps")
    for line in report.lines:
        print(line)
    for message in report.failures:
        print(f"strap_check: {message}", file=sys.stderr)
    if report.failures:
        count = len(report.failures)
        failures = f"{count} failure" if count == 1 else f"{count} failures"
        print(f"strap_check: {failures}, {len(report.failing_rows)} of {len(core.rows)} rows of {core.name} "
              f"fail the strap check with a pitch of {pitch}", file=sys.stderr)
        return 1
    print(f"strap_check: all {len(core.rows)} rows of {core.name} have a strap at each edge, at most {pitch} "
          f"data columns between straps and the cluster column in the middle of the centre segment",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
