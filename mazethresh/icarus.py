import shutil
import subprocess


def build(sources, top, binary, timeout, error):
    # always from source, so that a patched copy of test_sar is what runs
    binary.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0 or not binary.is_file():
        raise error(f"iverilog failed:\n{done.stderr.strip()}")
    return binary


def simulate(binary, workdir, arguments, timeout, error):
    try:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"vvp ran longer than {timeout} s") from None
    binary.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise error(f"vvp exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def cosim_copy(binary, folder, error):
    # ngspice lower-cases the strings of a model card, so a d_cosim sim_args path under a folder
    # with capitals names a file that is not there. The build is copied into the folder that
    # ngspice runs in, and its lower-case name is handed over relative to that folder.
    if not binary.is_file():
        raise error(f"{binary} is missing")
    name = binary.name.lower()
    shutil.copyfile(binary, folder / name)
    return name
