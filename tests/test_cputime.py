import os

import pytest

from decal import cputime


def write_run(folder, records, logs=1):
    folder.mkdir(parents=True)
    for index in range(logs):
        (folder / f"deck{index}.log").write_text("\nCircuit: bench\n")
    if records:
        (folder / cputime.RECORD).write_text(
            "".join(f"ngspice_cpu_s = {seconds}\n" for seconds in records))


def test_records_add_up_within_a_run(tmp_path):
    write_run(tmp_path / "run", [12.5, 7.5], logs=2)
    assert cputime.run_seconds(tmp_path / "run") == (20.0, 0, 2)


def test_log_without_record_is_counted(tmp_path):
    write_run(tmp_path / "run", [3.0], logs=2)
    assert cputime.run_seconds(tmp_path / "run")[1] == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / cputime.RECORD).write_text("Total analysis time (seconds) = 4\n")
    with pytest.raises(ValueError):
        cputime.run_seconds(tmp_path / "run")


def test_longest_run_is_found_in_either_order(tmp_path):
    for order, (first, second) in enumerate([(60.0, 600.0), (600.0, 60.0)]):
        spec = tmp_path / f"case{order}" / "spec" / "dtc"
        write_run(spec / "a", [first])
        write_run(spec / "b", [second])
        entry = cputime.bench_times(spec.parent)["dtc"]
        assert entry["max_s"] == 600.0
        assert entry["total_s"] == 660.0
        assert [run for run, _, _ in entry["runs"]] == ["a", "b"]


def test_own_process_is_read_from_the_kernel():
    seconds, name, parent = cputime.process_cpu_s(os.getpid())
    assert seconds >= 0
    assert parent == os.getppid()
    assert name


def test_probe_without_ngspice_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cputime.probe(tmp_path / "record.txt")


def test_report_needs_run_folders(tmp_path, capsys):
    assert cputime.report(tmp_path) == 1
    write_run(tmp_path / "decal" / "spec" / "function" / "tt", [1200.0])
    assert cputime.report(tmp_path) == 0
    out = capsys.readouterr().out
    assert "20.0" in out
    assert "over the 15 min a run: decal function tt: 20.0 min" in out
    assert "function    tt" in out


def test_record_reads_back(tmp_path):
    path = tmp_path / cputime.RECORD
    cputime.record(path, 61.234)
    cputime.record(path, 0.5)
    assert cputime.run_seconds(tmp_path) == (pytest.approx(61.73), 0, 2)
