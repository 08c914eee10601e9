"""JONTO ngspice runs for command benches"""

import os
import re
import subprocess
import time

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
# A run whose CPU count does not move over this many polls is taken as hung
STALLED_POLLS = 6
POLL_SECONDS = 5.0
COSIM = re.compile(r'sim_args=\["([^"]+\.vvp)"\]')


class SimulationError(Exception):
    """A simulation that failed or printed no figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def deck_body(path, root, values=None):
    """A deck without its title line, with $ROOT and any other $NAME filled in."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    for name, value in (values or {}).items():
        body = body.replace(f"${name}", f"{value:.6g}")
    return body


def write_spiceinit(folder, root):
    osdi_folder = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi_folder, name)}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(folder, title, header, cells, body, root):
    """Run one deck in its own folder and return its printed figures."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, root)

    # Link the logic into the run folder, because ngspice lowercases the path in sim_args
    match = COSIM.search(body)
    if match:
        link = os.path.join(folder, "cosim.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(match.group(1), link)
        body = body.replace(match.group(0), 'sim_args=["./cosim.vvp"]')
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n{header}\n{cells}\n{body}\n")
    # Stop a run that hangs, as the co-simulation does when its logic cannot be loaded
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = run_watched(["ngspice", "-b", deck], folder, log)
    if code is None:
        raise SimulationError(f"ngspice made no progress over {STALLED_POLLS} polls in {folder}")
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if code != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {code})")
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small", "can not be reused", "mismatched XSPICE",
                   "Unable to open input file"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}' in {folder}/run.log")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"{folder}/run.log: unreadable figure {line.strip()}") from error
    return figures


def cpu_ticks(pid):
    """User and system clock ticks of a running process, or None once it has gone."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return int(fields[11]) + int(fields[12])


def run_watched(command, folder, log, polls=STALLED_POLLS, seconds=POLL_SECONDS):
    """Exit code of a command, or None after killing it when its CPU count stood still over polls."""
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    last, still = None, 0
    while True:
        try:
            return process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            pass
        ticks = cpu_ticks(process.pid)
        still = still + 1 if ticks is not None and ticks == last else 0
        last = ticks
        if still >= polls:
            process.kill()
            process.wait()
            return None


def header_for_seed(header, seed):
    changed, count = re.subn(r"\bseed=\d+", f"seed={seed}", header)
    if count != 1:
        raise SimulationError("the header holds no single seed option")
    return changed
