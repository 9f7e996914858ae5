import subprocess
from pathlib import Path

# ngspice takes hsa only from .spiceinit; set in the control block it comes
# too late to speed up the expansion of the kit's device subcircuits
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


class NgspiceError(RuntimeError):
    pass


def run(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.spice").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode}, see {folder / (name + '.log')}")
    return log
