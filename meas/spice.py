# ---------------------------------------------------------------------------
# spice.py : one ngspice deck run by a command bench
# ---------------------------------------------------------------------------
import os
import resource
import subprocess

from meas.waveform import MeasureError


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_ngspice(folder, name, text, errors):
    """Write and run one deck in folder; a line of the log that errors finds
    stops the bench. Returns the run's CPU seconds."""
    before = child_seconds()
    deck = os.path.abspath(os.path.join(folder, f"{name}.sp"))
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        found = errors.search(handle.read())
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    seconds = child_seconds() - before
    print(f"# {name}.sp ran in {seconds:.1f} CPU seconds", flush=True)
    return seconds
