"""Steps shared by the command benches"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench_steps  # noqa: E402


def test_printed_figure_takes_the_last_value():
    print("checking that the last of two printed values is taken")
    text = "sfdr_cal_17_db = 61.5\nnoise\nsfdr_cal_17_db = -6.25e1\n"
    assert bench_steps.printed_figure("bench", text, "sfdr_cal_17_db") == -62.5


def test_printed_figure_refuses_a_missing_or_garbled_line():
    print("checking that a missing figure and a garbled line fail")
    with pytest.raises(SystemExit):
        bench_steps.printed_figure("bench", "sfdr_cal_57_db = 60\n", "sfdr_cal_17_db")
    with pytest.raises(SystemExit):
        bench_steps.printed_figure("bench", "sfdr_cal_17_db = nan dB\n", "sfdr_cal_17_db")


def test_run_script_fails_with_the_script(tmp_path):
    print("checking that a failing script stops the bench")
    script = tmp_path / "broken.py"
    script.write_text("import sys\nprint('partial = 1')\nsys.exit(3)\n")
    with pytest.raises(SystemExit):
        bench_steps.run_script("bench", str(script))
    good = tmp_path / "good.py"
    good.write_text("print('figure = 2.5')\n")
    assert bench_steps.printed_figure("bench", bench_steps.run_script("bench", str(good)), "figure") == 2.5


def test_block_log_takes_a_recovered_operating_point():
    print("checking that a failed gmin stepping counts only where no later stepping completed")
    import model_blocks
    solved = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
              "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert model_blocks.recovered(solved, 1)
    unsolved = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
                "Note: Starting source stepping", "Warning: source stepping failed"]
    assert not model_blocks.recovered(unsolved, 1)
    assert not model_blocks.recovered(unsolved, 3)
    assert not model_blocks.recovered(["Error: singular matrix"], 0)
