import os
import pathlib
import subprocess
import time

WATCH_PERIOD = 1.0


def need(name, error):
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set")
    return value


def stdcells(error):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise error(f"kit standard cells not found at {path}")
    return path


def read(path):
    return path.read_text(errors="replace") if path.is_file() else ""


def wait(process, timeout, watch, log, errors):
    # a reason to stop, or None once ngspice has exited
    deadline = time.monotonic() + timeout
    while True:
        left = deadline - time.monotonic()
        if left <= 0:
            return f"ngspice ran past {timeout} s"
        try:
            process.wait(timeout=min(left, WATCH_PERIOD) if watch else left)
        except subprocess.TimeoutExpired:
            pass
        reason = watch(read(log), read(errors)) if watch else None
        if reason or process.poll() is not None:
            return reason


def run(deck, timeout, error, watch=None):
    """ngspice -b on a written deck in its own folder: stdout to DECK.log, stderr to DECK.err.
    watch(log, errors), read every WATCH_PERIOD seconds and at the end, returns a reason to stop or None."""
    log = deck.with_suffix(".log")
    errors = deck.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err)
        try:
            reason = wait(process, timeout, watch, log, errors)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    if reason:
        raise error(f"{deck.name}: {reason}; see {log}")
    output = log.read_text(errors="replace")
    if process.returncode != 0:
        raise error(f"{deck.name}: ngspice exited with {process.returncode}; see {log}")
    for line in (output + errors.read_text(errors="replace")).splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise error(f"{deck.name}: ngspice reported '{line.strip()}'; see {log}")
    return output
