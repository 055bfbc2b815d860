"""The committed refnet AC data that the readout reads."""

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATA = ROOT / "python" / "decal" / "data"


def load(path):
    data = json.loads(pathlib.Path(path).read_text())
    keys = {"generated_by", "corner", "freq_hz", "gamma_cal", "s_ant"}
    if set(data) != keys:
        raise ValueError(f"{path}: keys {sorted(data)}")
    if data["freq_hz"] != 2.4e9:
        raise ValueError(f"{path}: frequency {data['freq_hz']}")
    if not data["generated_by"].startswith("python/decal/refnet_ac.py --corner "):
        raise ValueError(f"{path}: generated_by {data['generated_by']!r}")
    gamma = complex(*map(float, data["gamma_cal"]))
    s = np.array([[complex(*map(float, pair)) for pair in row] for row in data["s_ant"]])
    if s.shape != (2, 2) or not np.all(np.isfinite(s)) or not np.isfinite(gamma):
        raise ValueError(f"{path}: S_ANT is not a finite 2 x 2 matrix")
    return gamma, s


def check(gamma, s):
    assert abs(abs(gamma) - 0.5) < 0.05
    assert abs(np.angle(gamma, deg=True)) < 30
    # passive: no singular value above 1; reciprocal: S21 = S12
    assert np.linalg.svd(s, compute_uv=False).max() <= 1 + 1e-6
    assert abs(s[1, 0] - s[0, 1]) < 1e-3
    # a closed switch: loss at most 0.5 dB and a small reflection
    assert 20 * np.log10(abs(s[1, 0])) > -0.5
    assert abs(s[0, 0]) < 0.2


def test_typical_data_is_sane():
    check(*load(DATA / "refnet_tt.json"))


def write(folder, text):
    path = folder / "refnet.json"
    path.write_text(text)
    return path


def good():
    return {"generated_by": "python/decal/refnet_ac.py --corner tt", "corner": "tt", "freq_hz": 2.4e9,
            "gamma_cal": [0.49, -0.14],
            "s_ant": [[[0.01, -0.08], [0.97, -0.08]], [[0.97, -0.08], [0.01, -0.08]]]}


def test_known_good_passes(tmp_path):
    check(*load(write(tmp_path, json.dumps(good()))))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "refnet_nokit.json")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(json.JSONDecodeError):
        load(write(tmp_path, '{"gamma_cal": [0.49, '))


def test_missing_key_fails(tmp_path):
    data = good()
    del data["s_ant"]
    with pytest.raises(ValueError):
        load(write(tmp_path, json.dumps(data)))


@pytest.mark.parametrize("gamma", [[0.25, -0.07], [0.98, -0.28], [-0.49, 0.14]])
def test_wrong_gamma_fails(tmp_path, gamma):
    data = good()
    data["gamma_cal"] = gamma
    with pytest.raises(AssertionError):
        check(*load(write(tmp_path, json.dumps(data))))


@pytest.mark.parametrize("s21, s12", [([1.9, 0], [1.9, 0]), ([0.97, -0.08], [0.5, 0.0]),
                                      ([0.5, 0.0], [0.97, -0.08])])
def test_active_or_nonreciprocal_fails(tmp_path, s21, s12):
    data = good()
    data["s_ant"][1][0] = s21
    data["s_ant"][0][1] = s12
    with pytest.raises(AssertionError):
        check(*load(write(tmp_path, json.dumps(data))))


def test_typical_data_matches_the_netlist(tmp_path):
    # No skip when ngspice or the kit is missing: stale data must never pass unnoticed.
    out = tmp_path / "refnet_tt.json"
    done = subprocess.run([sys.executable, "-m", "decal.refnet_ac", "--corner", "tt", "--folder", str(tmp_path),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    committed = json.loads((DATA / "refnet_tt.json").read_text())
    rerun = json.loads(out.read_text())
    assert rerun["generated_by"] == committed["generated_by"]
    gamma, s = load(DATA / "refnet_tt.json")
    gamma_rerun, s_rerun = load(out)
    assert abs(gamma_rerun - gamma) < 1e-4
    assert np.abs(s_rerun - s).max() < 1e-4
