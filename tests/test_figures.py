# ----------------------------------------------------------------------------
# test_figures.py  sparams, mc and hand figures against known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from gotrim import benchpost, hand, twoport
from helpers import printed, run_case

Z0 = 50.0

# asymmetric.cir values
CIN, RIN, GM, ROUT, COUT, RBRIDGE = 1e-9, 60.0, 40e-3, 150.0, 1e-12, 2e3

# nodal.cir values
NODAL = dict(gm1=40e-3, gm2=80e-3, rf1=185.0, rf2=406.0, rs2=18.5)
NODAL_OPTIONS = dict(go1=1e-3, go2=2e-3, gmb2=10e-3, gout=0.5e-3, rbias=700.0)


def asymmetric_s(frequency):
    """S-matrix of asymmetric.cir from its nodal equations, node a eliminated."""
    result = []
    for f in np.atleast_1d(frequency):
        w = 2j * np.pi * f
        # nodes p1, a, p2
        y = np.array([
            [w * CIN, -w * CIN, 0],
            [-w * CIN, w * CIN + 1 / RIN + 1 / RBRIDGE, -1 / RBRIDGE],
            [0, -GM - 1 / RBRIDGE, 1 / ROUT + w * COUT + 1 / RBRIDGE],
        ], dtype=complex)
        ports, inner = [0, 2], [1]
        reduced = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.inv(y[np.ix_(inner, inner)]) @ y[np.ix_(inner, ports)]
        unit = np.eye(2)
        result.append((unit - Z0 * reduced) @ np.linalg.inv(unit + Z0 * reduced))
    return np.array(result)


def swap_ports(text):
    head, network = text.split("cin ", 1)
    network, tail = ("cin " + network).split(".control", 1)
    network = network.replace("p1", "px").replace("p2", "p1").replace("px", "p2")
    return head + network + ".control" + tail


@pytest.fixture(scope="module")
def straight(tmp_path_factory):
    return run_case("asymmetric", tmp_path_factory.mktemp("straight"))


@pytest.fixture(scope="module")
def turned(tmp_path_factory):
    return run_case("asymmetric", tmp_path_factory.mktemp("turned"), swap_ports)


def figures_of(folder, capsys):
    benchpost.sparams(folder, touchstone=str(folder / "out.s2p"))
    return printed(capsys.readouterr().out)


def expected(reverse=False):
    frequency = np.logspace(5, 10, 201)
    s = asymmetric_s(frequency)
    if reverse:
        s = s[:, ::-1, ::-1]
    band = (frequency >= 10e6 * (1 - 1e-9)) & (frequency <= 1e9 * (1 + 1e-9))
    wide = frequency >= 10e6 * (1 - 1e-9)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[:, 0, 1] * s[:, 1, 0]))
    reference = 20 * np.log10(abs(asymmetric_s(100e6)[0][::-1, ::-1][1, 0] if reverse else asymmetric_s(100e6)[0][1, 0]))
    return {
        "frequency": frequency, "s": s,
        "s21_db": reference,
        "s11_max_db": float(np.max(20 * np.log10(abs(s[band, 0, 0])))),
        "s22_max_db": float(np.max(20 * np.log10(abs(s[band, 1, 1])))),
        "k_min": float(np.min(k[wide])),
        "delta_max": float(np.max(abs(delta[wide]))),
        "k_lf_min": float(np.min(k)),
    }


# ============================================================================
# Stability by hand
# ============================================================================

# S11 = 0.5j, S12 = 0.2, S21 = 1.5, S22 = -0.4:
# Delta = 0.5j (-0.4) - 0.2 (1.5) = -0.3 - 0.2j, |Delta|^2 = 0.13,
# K = (1 - 0.25 - 0.16 + 0.13) / (2 x 0.3) = 1.2
HAND_S = np.array([[[0.5j, 0.2], [1.5, -0.4]]])


@pytest.mark.parametrize("order", [1, -1])
def test_k_and_delta_by_hand(order):
    s = HAND_S[:, ::order, ::order].copy()
    k, delta = twoport.stability(s)
    assert k[0] == pytest.approx(1.2, abs=1e-12)
    assert delta[0] == pytest.approx(np.sqrt(0.13), abs=1e-12)


def test_k_under_one_by_hand():
    # S11 = S22 = 0.6, S12 = 0.3, S21 = 2: Delta = 0.36 - 0.6 = -0.24,
    # K = (1 - 0.36 - 0.36 + 0.0576) / 1.2 = 0.28133
    s = np.array([[[0.6, 0.3], [2.0, 0.6]]], dtype=complex)
    k, delta = twoport.stability(s)
    assert k[0] == pytest.approx(0.3376 / 1.2, abs=1e-12)
    assert delta[0] == pytest.approx(0.24, abs=1e-12)


# ============================================================================
# Asymmetric network, both port orders
# ============================================================================

def test_asymmetric_matrix(straight):
    frequency, s = benchpost.sweep(straight, "cal")
    assert np.allclose(s, asymmetric_s(frequency), atol=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_sparams_figures(straight, turned, capsys, reverse):
    found = figures_of(turned if reverse else straight, capsys)
    answer = expected(reverse)
    for name in ("s21_db", "s11_max_db", "s22_max_db"):
        assert found[name] == pytest.approx(answer[name], abs=0.01), name
    for name in ("k_min", "delta_max", "k_lf_min"):
        assert found[name] == pytest.approx(answer[name], rel=1e-3), name


def test_rows_differ_and_swap(straight, turned, capsys):
    ahead = figures_of(straight, capsys)
    behind = figures_of(turned, capsys)
    assert ahead["s11_max_db"] < ahead["s22_max_db"] - 5
    assert behind["s11_max_db"] == pytest.approx(ahead["s22_max_db"], abs=1e-6)
    assert behind["s22_max_db"] == pytest.approx(ahead["s11_max_db"], abs=1e-6)
    assert behind["s21_db"] < ahead["s21_db"] - 20
    assert ahead["delta_max"] < 1 < ahead["k_min"]


def test_match_band_starts_at_10mhz(straight):
    # the input coupling makes S11 worse below 10 MHz than anywhere in the band
    frequency, s = benchpost.sweep(straight, "cal")
    inside = twoport.worst_db(frequency, s[:, 0, 0], 10e6, 1e9)
    lower = twoport.worst_db(frequency, s[:, 0, 0], 1e6, 1e9)
    assert inside[1] == pytest.approx(10e6, rel=1e-6)
    assert lower[0] > inside[0] + 5


def test_bandwidth_of_asymmetric(straight, capsys):
    found = figures_of(straight, capsys)
    level = 20 * np.log10(abs(asymmetric_s(100e6)[0, 1, 0]))
    edge = brentq(lambda f: 20 * np.log10(abs(asymmetric_s(f)[0, 1, 0])) - level + 3, 100e6, 10e9)
    assert found["bw_ghz"] == pytest.approx(edge / 1e9, rel=0.005)


# ============================================================================
# Mismatch window
# ============================================================================

@pytest.mark.parametrize("gain, inside", [(10.99, 0.0), (11.0, 1.0), (12.0, 1.0), (13.0, 1.0), (13.01, 0.0)])
def test_window_edges(gain, inside):
    assert benchpost.in_window(gain) == inside


# ============================================================================
# Hand values against a simulated copy
# ============================================================================

def test_nodal_against_simulation(tmp_path):
    run_case("nodal", tmp_path)
    frequency, s = benchpost.sweep(tmp_path, "nodal")
    solved = hand.nodal(**NODAL, **NODAL_OPTIONS)
    simulated = 20 * np.log10(np.abs(s[0]))
    assert solved["s21_nodal_db"] == pytest.approx(simulated[1, 0], abs=0.01)
    assert solved["s11_nodal_db"] == pytest.approx(simulated[0, 0], abs=0.01)
    assert solved["s22_nodal_db"] == pytest.approx(simulated[1, 1], abs=0.01)
    assert simulated[1, 0] > simulated[0, 1] + 10


def test_rf2_equation():
    # sqrt(2 x 1.99 x 50 x 50)
    assert hand.rf2_equation() == pytest.approx(99.75, abs=0.01)


# ============================================================================
# Application coupling and settling
# ============================================================================

def test_least_coupling_of_matched_port():
    # a matched port behind C reflects X / |100 - jX|; -8 dB needs X = 43.40 Ohm
    assert twoport.least_coupling(0.0, 10e6, -8.0) == pytest.approx(366.73e-12, rel=1e-3)


def test_coupled_match_known():
    # matched port behind 1 nF at 10 MHz: 15.915 Ohm, |Gamma| = 0.15717
    assert float(twoport.db(twoport.coupled_match(0.0, 10e6, 1e-9))) == pytest.approx(-16.073, abs=0.005)


@pytest.mark.parametrize("phase", [0.0, np.pi / 2, np.pi, -np.pi / 2])
def test_worst_phase_covers_every_phase(phase):
    worst = twoport.worst_phase_db(0.3, 10e6, 2e-9)
    assert float(twoport.db(twoport.coupled_match(0.3 * np.exp(1j * phase), 10e6, 2e-9))) <= worst + 1e-9


def test_coupling_for_poor_port_fails():
    with pytest.raises(twoport.MeasureError):
        twoport.least_coupling(10 ** (-7.5 / 20), 10e6, -8.0)


@pytest.mark.parametrize("value, standard", [(6.08e-9, 6.8e-9), (1e-9, 1e-9), (0.895e-9, 1e-9), (8.3e-9, 10e-9)])
def test_standard_value(value, standard):
    assert twoport.standard_above(value) == pytest.approx(standard)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    time = np.linspace(0, 20e-6, 200001)
    value = 0.5 + sign * 0.03 * np.exp(-np.clip(time - 1e-6, 0, None) / 2e-6)
    assert twoport.settle_time(time, value, 0.5, 1e-3, 1e-6) == pytest.approx(2e-6 * np.log(30), rel=1e-3)


def test_unsettled_fails():
    time = np.linspace(0, 5e-6, 501)
    value = 0.5 + 0.03 * np.exp(-time / 2e-6)
    with pytest.raises(twoport.MeasureError, match="still"):
        twoport.settle_time(time, value, 0.5, 1e-3, 1e-6)


def test_nodal_rf2_returns_the_value_that_gave_the_gain():
    values = dict(NODAL)
    target = hand.nodal(**values, **NODAL_OPTIONS)["s21_nodal_db"]
    rf2 = values.pop("rf2")
    assert hand.rf2_for_gain(target, **values, **NODAL_OPTIONS) == pytest.approx(rf2, rel=1e-5)

    # a higher target needs a larger Rf2
    assert hand.rf2_for_gain(target + 1.0, **values, **NODAL_OPTIONS) > 1.05 * rf2


def test_nodal_rf1_is_the_least_s11():
    values = dict(NODAL)
    values.pop("rf1")
    best = hand.rf1_for_match(**values, **NODAL_OPTIONS)
    s11 = lambda rf1: hand.nodal(rf1=rf1, **values, **NODAL_OPTIONS)["s11_nodal_db"]
    assert s11(best) < s11(0.95 * best) and s11(best) < s11(1.05 * best)


def test_nodal_values_out_of_range_fail():
    values = dict(NODAL)
    values.pop("rf2")
    with pytest.raises(ValueError):
        hand.rf2_for_gain(60.0, **values, **NODAL_OPTIONS)
    values = dict(NODAL)
    values.pop("rf1")
    with pytest.raises(ValueError):
        hand.rf1_for_match(**values, low=1000.0, high=2000.0, **NODAL_OPTIONS)
