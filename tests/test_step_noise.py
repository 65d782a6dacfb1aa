# ----------------------------------------------------------------------------
# test_step_noise.py  step and noise figures against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gotrim import benchpost, rawfile, twoport
from helpers import printed, run_case

OVERSHOOT_04 = 100 * math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.4**2))


def second_order(time, damping, frequency=3e9, start=0.0):
    omega = 2 * np.pi * frequency
    shifted = omega * np.sqrt(1 - damping**2)
    t = np.clip(time - start, 0, None)
    return 1 - np.exp(-damping * omega * t) * np.sin(shifted * t + np.arccos(damping)) / np.sqrt(1 - damping**2)


# ============================================================================
# Step on synthetic responses
# ============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_known_damping(sign):
    time = np.linspace(0, 4e-9, 8001)
    found = twoport.step_figures(time, sign * 0.02 * second_order(time, 0.4), sign * 0.005)
    assert found["overshoot_pct"] == pytest.approx(OVERSHOOT_04, abs=0.02)
    assert found["step_gain"] == pytest.approx(4.0, abs=1e-3)


def test_two_pole_with_doublet():
    time = np.linspace(0, 4e-9, 8001)
    damping = 0.4037  # 25% overshoot
    doublet = 0.5 * (1 - np.exp(-time / 100e-9))
    found = twoport.step_figures(time, second_order(time, damping) * (1 + doublet), 1.0)
    assert found["overshoot_pct"] == pytest.approx(25.0, abs=1.0)
    assert found["creep_pct_per_ns"] == pytest.approx(0.5, rel=0.1)


def test_inverted_fails():
    time = np.linspace(0, 4e-9, 8001)
    with pytest.raises(twoport.MeasureError, match="inverted"):
        twoport.step_figures(time, -second_order(time, 0.4), 1.0)


def test_flat_fails():
    time = np.linspace(0, 4e-9, 8001)
    with pytest.raises(twoport.MeasureError, match="no response"):
        twoport.step_figures(time, 1e-4 * second_order(time, 0.4), 1.0)


def test_ringing_fails():
    time = np.linspace(0, 4e-9, 8001)
    with pytest.raises(twoport.MeasureError, match="not settled"):
        twoport.step_figures(time, second_order(time, 0.05), 1.0)


def test_slow_rise_fails():
    time = np.linspace(0, 4e-9, 8001)
    with pytest.raises(twoport.MeasureError, match="not settled|moves"):
        twoport.step_figures(time, 1 - np.exp(-time / 2e-9), 1.0)


# ============================================================================
# Step through the post script on a simulated network
# ============================================================================

def test_step_post_known_network(tmp_path, capsys):
    run_case("second_order", tmp_path)
    assert benchpost.main(["step", "--folder", str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["overshoot_pct"] == pytest.approx(OVERSHOOT_04, abs=0.1)
    assert found["step_gain"] == pytest.approx(4.0, abs=0.01)


def test_step_post_peak_in_the_tail(tmp_path, capsys):
    run_case("late_peak", tmp_path)
    assert benchpost.main(["step", "--folder", str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["overshoot_pct"] == pytest.approx(0.5, abs=0.01)
    assert found["step_gain"] == pytest.approx(4.0, abs=0.01)


def test_step_post_inverted_network(tmp_path, capsys):
    run_case("second_order", tmp_path, lambda text: text.replace("gain=4", "gain=-4"))
    assert benchpost.main(["step", "--folder", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "Error:" in out and "overshoot_pct" not in out


def test_step_post_flat_network(tmp_path, capsys):
    run_case("second_order", tmp_path, lambda text: text.replace("gain=4", "gain=1e-4"))
    assert benchpost.main(["step", "--folder", str(tmp_path)]) == 1
    assert "overshoot_pct" not in capsys.readouterr().out


# ============================================================================
# Noise figure from .noise
# ============================================================================

def shunt_nf_db(frequency, temp_c=27.0):
    reactance = 1 / (2 * np.pi * frequency * 3.1831e-12)
    return 10 * math.log10(1 + (temp_c + 273.15) / 290 * 100 * 50 / (100**2 + reactance**2))


def test_noise_figure_known_answer():
    source = 4 * twoport.BOLTZMANN * twoport.T0 * 50.0
    # at 290 K a noiseless block reads 0 dB and one that doubles the noise 3.01 dB
    assert twoport.noise_figure(source, 50.0, twoport.T0 - 273.15) == pytest.approx(0.0, abs=1e-9)
    assert twoport.noise_figure(2 * source, 50.0, twoport.T0 - 273.15) == pytest.approx(3.0103, abs=1e-3)
    hot = 4 * twoport.BOLTZMANN * 300.15 * 50.0
    assert twoport.noise_figure(hot + source, 50.0, 27.0) == pytest.approx(3.0103, abs=1e-3)


def test_noise_below_source_fails():
    with pytest.raises(twoport.MeasureError):
        twoport.noise_figure(1e-21, 50.0, 27.0)


def test_shunt_network(tmp_path, capsys):
    run_case("noise_shunt", tmp_path)
    benchpost.noise(tmp_path, 27.0)
    found = printed(capsys.readouterr().out)
    assert found["nf_db"] == pytest.approx(shunt_nf_db(500e6), abs=0.005)
    assert found["nf_100mhz_db"] == pytest.approx(shunt_nf_db(100e6), abs=0.005)
    assert found["nf_1ghz_db"] == pytest.approx(shunt_nf_db(1e9), abs=0.005)
    # F - 1 of the shunt is a quarter of the source's share at 500 MHz
    assert found["noise_pct_rport1"] == pytest.approx(80.0, abs=0.05)
    assert found["noise_pct_rshunt"] == pytest.approx(20.0, abs=0.05)


def test_attenuator(tmp_path, capsys):
    run_case("attenuator", tmp_path)
    benchpost.noise(tmp_path, 27.0)
    found = printed(capsys.readouterr().out)
    loss = 10 ** 0.6
    assert found["nf_db"] == pytest.approx(10 * math.log10(1 + (loss - 1) * 300.15 / 290), abs=0.005)


def test_noise_without_contributions_fails(tmp_path):
    run_case("noise_shunt", tmp_path, lambda text: text.replace("2g 1\n", "2g\n"))
    with pytest.raises(twoport.MeasureError, match="contributions"):
        benchpost.noise(tmp_path, 27.0)


def test_contributions_group_kit_devices():
    frequency = np.array([100e6, 1e9])
    # M1 of 0.6 and Rf2 of 0.3 (body and head) of a unit output noise power
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": np.full(2, 1.0),
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": np.full(2, np.sqrt(0.6)),
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id": np.full(2, np.sqrt(0.5)),
        "onoise_r.xdut.xcore.xrf2.x0.rbody": np.full(2, np.sqrt(0.2)),
        "onoise_r.xdut.xcore.xrf2.x0.rbody_thermal": np.full(2, np.sqrt(0.2)),
        "onoise_r.xdut.xcore.xrf2.x0.rhead": np.full(2, np.sqrt(0.1)),
        "onoise_rport1": np.full(2, np.sqrt(0.1)),
    }
    plot = rawfile.Plot("noise", "Noise Spectral Density Curves", False, vectors)
    shares = benchpost.contributions(plot, 500e6)
    assert [name for name, _ in shares] == ["xcore.xm1", "xcore.xrf2", "rport1"]
    assert [share for _, share in shares] == pytest.approx([0.6, 0.3, 0.1])


def test_contributions_that_do_not_add_up_fail():
    frequency = np.array([100e6, 1e9])
    vectors = {"frequency": frequency, "onoise_spectrum": np.full(2, 1.0), "onoise_rport1": np.full(2, 0.5)}
    plot = rawfile.Plot("noise", "Noise Spectral Density Curves", False, vectors)
    with pytest.raises(twoport.MeasureError, match="add up"):
        benchpost.contributions(plot, 500e6)
