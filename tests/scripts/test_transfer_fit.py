"""Short tests of scripts/transfer_fit.py: known answers, order, missing and garbled input."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import transfer_fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "transfer"


def log(points):
    return "\n".join(f"drop_{k} = {d:.9e}\nout_{k} = {o:.9e}" for k, (d, o) in enumerate(points))


def line(gain, zero, drops=(0, 0.01, 0.02, 0.03, 0.04, 0.05)):
    return [(d, zero + gain * d) for d in drops]


def test_known_line():
    gain, intercept, inl = transfer_fit.fit(line(20.0, 0.1))
    assert gain == pytest.approx(20.0, rel=1e-9)
    assert intercept == pytest.approx(0.1, abs=1e-12)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_gain_of_ten_is_not_twenty():
    gain, _, _ = transfer_fit.fit(line(10.0, 0.1))
    assert gain == pytest.approx(10.0, rel=1e-6)


def test_swapped_sign_shows():
    gain, _, _ = transfer_fit.fit(line(-20.0, 1.1))
    assert gain == pytest.approx(-20.0, rel=1e-6)


def test_known_bow():
    # A bow of 5 mV at the middle point of six: residue known from the normal equations.
    points = line(20.0, 0.1)
    points[2] = (points[2][0], points[2][1] + 0.005)
    gain, intercept, inl = transfer_fit.fit(points)
    residues = [y - (intercept + gain * x) for x, y in points]
    assert inl == pytest.approx(100 * max(map(abs, residues)) / (gain * 0.05), rel=1e-9)
    assert 0.3 < inl < 0.5  # 5 mV less its share in the fit, over a 1 V span


@pytest.mark.parametrize("first,second", [(0.004, -0.002), (-0.002, 0.004)])
def test_worst_residue_in_both_orders(first, second):
    # Unequal residues of opposite sign at the ends: the worst is picked whichever comes first.
    points = line(20.0, 0.1)
    points[0] = (points[0][0], points[0][1] + first)
    points[-1] = (points[-1][0], points[-1][1] + second)
    _, _, inl_a = transfer_fit.fit(points)
    _, _, inl_b = transfer_fit.fit(list(reversed(points)))
    assert inl_a == pytest.approx(inl_b, rel=1e-12)
    gain, intercept, _ = transfer_fit.fit(points)
    worst = max(abs(y - (intercept + gain * x)) for x, y in points)
    assert inl_a == pytest.approx(100 * worst / (gain * 0.05), rel=1e-12)


def test_reads_its_case_file():
    text = (CASES / "linear.log").read_text()
    points = transfer_fit.read_points(text)
    gain, _, inl = transfer_fit.fit(list(points.values()))
    assert gain == pytest.approx(19.8, rel=1e-6)
    assert inl == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["missing_out.log", "garbled.log", "too_few.log", "flat.log", "twice.log"])
def test_bad_input_fails(tmp_path, name):
    (tmp_path / "run.log").write_text((CASES / name).read_text())
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "transfer_fit.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain =" not in done.stdout


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "transfer_fit.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text("noise line\n" + log(line(20.0, 0.1)) + "\nmore = 1\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "transfer_fit.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(values["gain"]) == pytest.approx(20.0, rel=1e-6)
    assert float(values["out_zero_v"]) == pytest.approx(0.1, rel=1e-6)
    assert float(values["out_fs_v"]) == pytest.approx(1.1, rel=1e-6)
