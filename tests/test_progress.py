import os
import re

import pytest

from decal import spice

LINE = re.compile(r"\[ *\d+\.\d\d min\] (.*)")


def test_progress_line_is_no_figure(capsys):
    spice.progress("ngspice detect starts")
    captured = capsys.readouterr()
    assert captured.out == ""
    # signoff reads every 'name = number' line of a bench as a figure
    assert "=" not in captured.err
    assert LINE.fullmatch(captured.err.strip())[1] == "ngspice detect starts"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\necho \"Circuit: $2\"\nexit ${FAKE_EXIT:-0}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "run"


def test_each_ngspice_run_reports_its_start_and_end(fake_ngspice, capsys):
    spice.run("iqcal DTC phase at 6 codes\n.end\n", fake_ngspice, "coarse")
    lines = [LINE.fullmatch(line)[1] for line in capsys.readouterr().err.splitlines()]
    assert lines[0] == "ngspice coarse (iqcal DTC phase at 6 codes) starts"
    assert re.fullmatch(r"ngspice coarse ends after \d+\.\d\d min, \d+\.\d\d CPU min", lines[1])
    assert len(lines) == 2


def test_failed_run_still_reports_its_end(fake_ngspice, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "3")
    with pytest.raises(spice.SimulationError):
        spice.run("DECAL detection (detect)\n.end\n", fake_ngspice, "detect")
    err = capsys.readouterr().err
    assert "ngspice detect (DECAL detection (detect)) starts" in err
    assert "ngspice detect ends after" in err
