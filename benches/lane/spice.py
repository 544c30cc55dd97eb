"""ngspice runs for the lane benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|could not find a valid modelname|"
                   r"^\s*too (few|many) parameters", re.I | re.M)


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name, minutes=40):
    """Write deck NAME.sp in FOLDER, run ngspice in batch mode there and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"lane: running {deck.name}", flush=True)

    # Keep ngspice on one thread and away from any user start-up file. Two runs can share a folder, so the file is
    # replaced whole, never seen half written.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    spiceinit = folder / f".spiceinit.{name}"
    spiceinit.write_text(SPICEINIT)
    os.replace(spiceinit, folder / ".spiceinit")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, text=True,
                              capture_output=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck.name}; see {log}")
    if match := ERROR.search(text):
        raise SimulationError(f"{deck.name}: {match.group(0).strip()}; see {log}")
    return text


def values(text):
    """The name = number lines of a log, last one winning."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found
