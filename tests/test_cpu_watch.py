import pathlib
import subprocess
import sys

import pytest

from scripts import cpu_watch

ROOT = pathlib.Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "tests" / "cases" / "cpu" / "samples.csv"


def rows_by_bench(path):
    return {(config, bench): (count, average, largest, total)
            for config, bench, count, average, largest, total in cpu_watch.table(path)}


def test_runs_sum_their_processes():
    rows = rows_by_bench(SAMPLES)
    # the slow settling run is its ngspice and its post script
    assert rows[("mazethresh", "settling")] == (2, pytest.approx(360.75), pytest.approx(421.5), pytest.approx(721.5))
    # one testmode run holds two ngspice passes and the python that starts them
    assert rows[("mazethresh", "testmode")] == (1, pytest.approx(602), pytest.approx(602), pytest.approx(602))
    assert rows[("crossings", "linearity")][0] == 1
    # a run of signoff sim counts under its configuration
    assert rows[("mazethresh", "linearity")] == (1, pytest.approx(30), pytest.approx(30), pytest.approx(30))
    # extraction counts apart from the benches
    assert rows[("mazethresh", "cells (tools)")] == (1, pytest.approx(12), pytest.approx(12), pytest.approx(12))


@pytest.mark.parametrize("first, second", [(420.0, 300.0), (300.0, 420.0)])
def test_largest_run_either_order(tmp_path, first, second):
    path = tmp_path / "samples.csv"
    path.write_text("pid,started,folder,command,cpu_s\n"
                    f"1,10,build/signoff/mazethresh/spec/power/tt,ngspice,{first}\n"
                    f"2,11,build/signoff/mazethresh/spec/power/slow,ngspice,{second}\n")
    count, average, largest, total = rows_by_bench(path)[("mazethresh", "power")]
    assert (count, largest, total) == (2, 420.0, 720.0)
    assert average == pytest.approx(360.0)


def test_table_totals():
    text = cpu_watch.markdown(cpu_watch.table(SAMPLES))
    last = text.splitlines()[-1]
    # 1405.5 s over six runs, one of them the extraction
    assert last == "| all | | 6 | | | 23.4 |"
    assert text.splitlines()[2].startswith("| mazethresh | settling | 2 | 361 | 422 | 12.0 |")


@pytest.mark.parametrize("text", [
    "",
    "pid,started,folder,command\n1,2,build/signoff/a/spec/b/tt,ngspice\n",
    "pid,started,folder,command,cpu_s\n1,2,build/signoff/a/spec/b/tt,ngspice,fast\n",
    "pid,started,folder,command,cpu_s\n1,2,build/other/a/spec/b/tt,ngspice,3\n",
])
def test_garbled_or_empty_samples_fail(tmp_path, text):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(cpu_watch.TableError):
        cpu_watch.table(path)


def test_missing_samples_fail(tmp_path):
    result = subprocess.run([sys.executable, "scripts/cpu_watch.py", "table", str(tmp_path / "absent.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr and not result.stdout


BUSY = "import time\nend = time.process_time() + 1.0\nwhile time.process_time() < end: pass\n"


def watch_busy(tmp_path, bench, in_folder):
    """one second of CPU in a run folder of bench, started there or told it by SIGNOFF_DIR"""
    folder = tmp_path / "build" / "signoff" / "demo" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    out = tmp_path / "samples.csv"
    watcher = subprocess.Popen([sys.executable, str(ROOT / "scripts" / "cpu_watch.py"), "watch", str(out),
                                "--period", "0.1"], cwd=tmp_path)
    environment = None if in_folder else {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    busy = subprocess.run([sys.executable, "-c", BUSY], cwd=folder if in_folder else tmp_path, env=environment)
    assert busy.returncode == 0
    watcher.terminate()
    assert watcher.wait(timeout=20) == 0
    return rows_by_bench(out)[("demo", bench)]


def test_watch_records_a_process_in_a_run_folder(tmp_path):
    count, average, _, _ = watch_busy(tmp_path, "busy", in_folder=True)
    assert count == 1 and 0.6 < average < 1.3


def test_watch_finds_a_command_bench_by_its_run_folder(tmp_path):
    count, average, _, _ = watch_busy(tmp_path, "command", in_folder=False)
    assert count == 1 and 0.6 < average < 1.3
