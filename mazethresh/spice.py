import os
import pathlib
import subprocess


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


def run(deck, timeout, error):
    """ngspice -b on a written deck in its own folder: stdout to DECK.log, stderr to DECK.err"""
    log = deck.with_suffix(".log")
    errors = deck.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err,
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            raise error(f"{deck.name}: ngspice ran past {timeout} s") from None
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise error(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    for line in (output + errors.read_text(errors="replace")).splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise error(f"{deck.name}: ngspice reported '{line.strip()}'; see {log}")
    return output
