import pytest

from sarp import MeasurementError
from sarp.runs import bench_source


def command_run(folder, corner, extracted):
    run = folder / "spec" / "model" / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text("model_sfdr_db = 80\n")
    header = "* The cells of bench model\n" + ("* sarp_pair, extracted by Magic\n" if extracted else "")
    (run / "cells.spice").write_text(header + ".subckt sarp_pair a b\n.ends\n")


def test_command_bench_takes_the_cells_that_signoff_gives(tmp_path):
    for corner in ("typical", "slow"):
        command_run(tmp_path, corner, extracted=True)
    assert bench_source(tmp_path, "model") == "pair extracted"


def test_command_bench_runs_that_disagree_fail(tmp_path):
    command_run(tmp_path, "typical", extracted=True)
    command_run(tmp_path, "slow", extracted=False)
    with pytest.raises(MeasurementError):
        bench_source(tmp_path, "model")


def test_bench_with_no_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench_source(tmp_path, "model")
