import os
import re
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The files of the kit's .lib section for a process, included one by one as
# signoff does, because reading them through the section costs a deck
# about 5 s more.
MODEL_FILES = ("continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
               "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
               "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
               "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")

# A corner is named by its process alone at the nominal supply and
# temperature, or as ss_1v62_125 and ff_1v98_m40.
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27
CORNER_NAME = re.compile(r"^([a-z]+)(?:_(\d)v(\d+)_(m?)(\d+))?$")


class ModelError(RuntimeError):
    pass


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.tech" / "combined"


def check_corner(corner, process, vdd, temp):
    if process not in PROCESSES:
        raise ModelError(f"no models for process {process} of corner {corner}")
    match = CORNER_NAME.match(corner)
    if not match or match.group(1) not in PROCESSES:
        raise ModelError(f"unknown corner name {corner}")
    if match.group(2) is None:
        named = (match.group(1), NOMINAL_VDD, NOMINAL_TEMP)
    else:
        degrees = int(match.group(5))
        named = (match.group(1), float(f"{match.group(2)}.{match.group(3)}"),
                 -degrees if match.group(4) else degrees)
    if named[0] != process or abs(named[1] - vdd) > 1e-9 or abs(named[2] - temp) > 1e-9:
        raise ModelError(f"corner {corner} is not process {process} at {vdd:g} V and {temp:g} C")


# The header that signoff writes for a corner: mismatch off in a nominal
# run, and on with the sample number as the seed in sample n. signoff also
# sets seed 1 in a nominal run, so that a deck's own random sources repeat.
def header(corner, process, vdd, temp, sample=None):
    check_corner(corner, process, vdd, temp)
    if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int) or sample < 1):
        raise ModelError(f"sample {sample!r} is not a sample number from 1")
    title = f"* {corner}" if sample is None else f"* {corner} sample {sample}"
    lines = [title, f".param MC_MM_SWITCH={0 if sample is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    folder = kit_folder()
    for name in MODEL_FILES:
        path = folder / name.format(process=process)
        if not path.is_file():
            raise ModelError(f"missing {path}")
        lines.append(f".include {path}")
    lines += [f".option seed={1 if sample is None else sample}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"
