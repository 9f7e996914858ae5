import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aketrack import models
from aketrack.extract import rc_compare
from aketrack.study import tracking
from aketrack.benches.cells_bench import FIGURES_FILE

NETLIST = "build/reduced/core16.spice"
FOLDER = "build/tail_study"
CORNERS = ("ss_1v62_125", "ff_1v98_m40")


class StudyError(RuntimeError):
    pass


def run_sample(folder, netlist, vdd):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=f"{vdd:g}")
    done = subprocess.run([sys.executable, "-m", "aketrack.benches.cells_bench"], env=env, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / FIGURES_FILE).is_file():
        return f"{folder.name}: the cells bench failed, see {folder / 'command.log'}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="cells bench mismatch samples at further corners, "
                                                 "for the tail current ratios of the tracking arithmetic")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=tracking.SAMPLES)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--limits", default=tracking.LIMITS)
    parser.add_argument("--folder", default=FOLDER)
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise StudyError(f"no netlist at {netlist}")
        if args.samples < 1 or args.jobs < 1:
            raise StudyError("samples and jobs must be at least 1")
        try:
            settings = rc_compare.corner_settings(args.limits, args.corners)
        except rc_compare.CompareError as error:
            raise StudyError(str(error)) from None
        work = []
        for corner in args.corners:
            process, vdd, temp = settings[corner]
            for sample in range(1, args.samples + 1):
                folder = Path(args.folder).resolve() / f"{corner}_sample_{sample}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / FIGURES_FILE).unlink(missing_ok=True)
                try:
                    text = models.header(corner, process, vdd, temp, sample)
                except models.ModelError as error:
                    raise StudyError(str(error)) from None
                (folder / "header.spice").write_text(text)
                work.append((folder, vdd))
    except StudyError as error:
        print(f"tail_study: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        problems = [p for p in pool.map(lambda item: run_sample(item[0], netlist, item[1]), work) if p]
    for problem in problems:
        print(f"tail_study: {problem}", file=sys.stderr)
    print(f"tail_study: {len(work) - len(problems)} of {len(work)} runs wrote their figures in {args.folder}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
