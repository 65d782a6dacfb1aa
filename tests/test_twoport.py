# ----------------------------------------------------------------------------
# test_twoport.py  measurement code against known networks
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from gotrim import benchpost, rawfile, twoport

CASES = Path(__file__).parent / "cases"
Z0 = 50.0

# two_pole.cir values
RIN, G1, RA, CA, G2, ROUT, COUT, RBRIDGE = 100.0, 10e-3, 1e3, 1e-12, 10e-3, 100.0, 0.5e-12, 10e3


def exact_s(frequency):
    """S-matrix of two_pole.cir from its nodal equations, node a eliminated."""
    result = []
    for f in np.atleast_1d(frequency):
        w = 2j * np.pi * f
        y = np.array([
            [1 / RIN + 1 / RBRIDGE, 0, -1 / RBRIDGE],
            [-G1, 1 / RA + w * CA, 0],
            [-1 / RBRIDGE, -G2, 1 / ROUT + w * COUT + 1 / RBRIDGE],
        ], dtype=complex)
        ports, inner = [0, 2], [1]
        reduced = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.inv(y[np.ix_(inner, inner)]) @ y[np.ix_(inner, ports)]
        unit = np.eye(2)
        result.append((unit - Z0 * reduced) @ np.linalg.inv(unit + Z0 * reduced))
    return np.array(result)


@pytest.fixture(scope="module")
def two_pole(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("two_pole")
    shutil.copy(CASES / "two_pole.cir", folder)
    done = subprocess.run(["ngspice", "-b", "two_pole.cir"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# ============================================================================
# Known two-pole network
# ============================================================================

def test_s21_at_reference(two_pole):
    frequency, s = benchpost.sweep(two_pole, "two_pole")
    expected = 20 * np.log10(abs(exact_s(100e6)[0, 1, 0]))
    assert benchpost.s21_db(frequency, s) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(11.5, abs=0.1)


def test_full_matrix(two_pole):
    frequency, s = benchpost.sweep(two_pole, "two_pole")
    assert np.allclose(s, exact_s(frequency), atol=1e-6)


def test_bandwidth(two_pole):
    frequency, s = benchpost.sweep(two_pole, "two_pole")
    reference = 20 * np.log10(abs(exact_s(100e6)[0, 1, 0]))
    edge = brentq(lambda f: 20 * np.log10(abs(exact_s(f)[0, 1, 0])) - reference + 3, 100e6, 10e9)
    measured = twoport.bandwidth(frequency, s[:, 1, 0])
    assert measured == pytest.approx(edge, rel=0.005)
    assert 0.1e9 < edge < 0.3e9


def test_swapped_ports(two_pole, tmp_path):
    deck = (CASES / "two_pole.cir").read_text()
    head, network = deck.split("rin ", 1)
    network, tail = ("rin " + network).split(".control", 1)
    network = network.replace("p1", "px").replace("p2", "p1").replace("px", "p2")
    (tmp_path / "two_pole.cir").write_text(head + network + ".control" + tail)
    done = subprocess.run(["ngspice", "-b", "two_pole.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    frequency, turned = benchpost.sweep(tmp_path, "two_pole")
    _, straight = benchpost.sweep(two_pole, "two_pole")
    assert np.allclose(turned[:, 0, 1], straight[:, 1, 0], atol=1e-9)
    assert np.allclose(turned[:, 1, 0], straight[:, 0, 1], atol=1e-9)
    assert benchpost.s21_db(frequency, turned) < benchpost.s21_db(frequency, straight) - 20


def test_stability_of_known_network(two_pole):
    frequency, s = benchpost.sweep(two_pole, "two_pole")
    k, delta = twoport.stability(s)
    exact = exact_s(frequency)
    exact_delta = exact[:, 0, 0] * exact[:, 1, 1] - exact[:, 0, 1] * exact[:, 1, 0]
    assert np.allclose(delta, np.abs(exact_delta), atol=1e-6)
    assert np.all(k > 1)


def test_touchstone_round_trip(two_pole, tmp_path):
    frequency, s = benchpost.sweep(two_pole, "two_pole")
    path = twoport.write_touchstone(tmp_path / "two_pole.s2p", frequency, s)
    network = skrf.Network(path)
    assert np.allclose(network.s, s, atol=1e-6)
    assert np.allclose(network.f, frequency)


# ============================================================================
# Picking the worst value
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_db_either_order(order):
    frequency = np.array([10e6, 100e6, 1e9, 2e9])
    values = np.array([0.1, 0.2, 0.5, 0.9])
    picked = values[::order].copy()
    level, where = twoport.worst_db(frequency, picked, 10e6, 1e9)
    expected_index = int(np.argmax(np.abs(picked[:3])))
    assert level == pytest.approx(20 * np.log10(picked[expected_index]))
    assert where == frequency[expected_index]


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_either_order(order):
    frequency = np.array([1e6, 10e6, 100e6, 1e9, 10e9])
    values = np.array([0.5, 3.0, 1.2, 2.0, 1.5])[::order].copy()
    assert twoport.least(frequency, values, 10e6, 10e9)[0] == min(values[1:])
    assert twoport.greatest(frequency, values, 10e6, 10e9)[0] == max(values[1:])
    assert twoport.least(frequency, values, 1e6, 10e9)[0] == min(values)


def test_band_outside_sweep_fails():
    with pytest.raises(twoport.MeasureError):
        twoport.worst_db(np.array([100e6, 1e9]), np.array([0.1, 0.2]), 10e6, 1e9)


def test_bandwidth_not_reached_fails():
    frequency = np.logspace(7, 10, 31)
    with pytest.raises(twoport.MeasureError):
        twoport.bandwidth(frequency, np.full(frequency.size, 4.0 + 0j))


# ============================================================================
# Raw files
# ============================================================================

def test_truncated_binary_fails(two_pole, tmp_path):
    data = (two_pole / "two_pole_fwd.raw").read_bytes()
    (tmp_path / "cut_fwd.raw").write_bytes(data[: len(data) - 100])
    shutil.copy(two_pole / "two_pole_rev.raw", tmp_path / "cut_rev.raw")
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        benchpost.sweep(tmp_path, "cut")


def test_truncated_header_fails(two_pole, tmp_path):
    data = (two_pole / "two_pole_fwd.raw").read_bytes()
    (tmp_path / "head.raw").write_bytes(data[:120])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(tmp_path / "head.raw")


def test_truncated_ascii_fails(tmp_path):
    shutil.copy(CASES / "divider_ascii.cir", tmp_path)
    done = subprocess.run(["ngspice", "-b", "divider_ascii.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    whole = tmp_path / "divider_ascii.raw"
    assert rawfile.read(whole)[0]["v(b)"][0] == pytest.approx(0.25)
    text = whole.read_text()
    (tmp_path / "ascii.raw").write_text(text[: text.rindex("\n", 0, len(text) - 2)])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(tmp_path / "ascii.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "garbled.raw").write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "garbled.raw")


def test_missing_vector_fails(two_pole):
    plot = rawfile.read_plot(two_pole / "two_pole_fwd.raw", "ac")
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        plot["v(p3)"]
