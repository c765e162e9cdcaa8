import pytest

from mazethresh.records import MeasurementError
from mazethresh.settling import DIRECTIONS
from scripts import settling_table


def write_post(folder, tails, settle=4.0):
    folder.mkdir(parents=True)
    lines = []
    for index, (before, after) in enumerate(DIRECTIONS):
        lines += [f"settle_{before}_{after}_ns = {settle + index / 100:.4f}",
                  f"settle_fine_{before}_{after}_ns = {settle + 1 + index / 100:.4f}",
                  f"tail_{before}_{after}_lsb = {tails.get((before, after), -1.0):.4f}",
                  f"glitch_{before}_{after}_pvs = {10 + index:.4f}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_tables_give_every_step_and_mark_the_tails_near_the_band(tmp_path):
    tails = {(127, 128): 0.41, (128, 127): -0.39, (223, 224): -0.59, (224, 223): 0.61}
    folders = {"tt": write_post(tmp_path / "tt", tails), "slow": write_post(tmp_path / "slow", {}, settle=4.5)}
    settling, marks = settling_table.tables(folders).split("\n\n")
    assert settling.splitlines()[0] == "| step | tt | slow |"
    assert "| 31 to 32 | 4.00, 5.00 ns | 4.50, 5.50 ns |" in settling
    assert "| 224 to 223 | 4.13, 5.13 ns | 4.63, 5.63 ns |" in settling
    assert "| 127 to 128 | +0.41 LSB (graze), 16.00 pV s | -1.00 LSB, 16.00 pV s |" in marks
    assert "| 128 to 127 | -0.39 LSB, 17.00 pV s |" in marks
    assert "| 223 to 224 | -0.59 LSB (graze), 22.00 pV s |" in marks
    assert "| 224 to 223 | +0.61 LSB, 23.00 pV s |" in marks
    assert len(settling.splitlines()) == 2 + len(DIRECTIONS)


def test_missing_or_garbled_post_fails(tmp_path):
    with pytest.raises(MeasurementError):
        settling_table.tables({"tt": tmp_path / "absent"})
    folder = write_post(tmp_path / "tt", {})
    text = (folder / "post.log").read_text().replace("tail_95_96_lsb = -1.0000", "tail_95_96_lsb = x")
    (folder / "post.log").write_text(text)
    with pytest.raises(MeasurementError):
        settling_table.tables({"tt": folder})
