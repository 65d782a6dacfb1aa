# ----------------------------------------------------------------------------
# test_model_va.py  Verilog-A model against known answers
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gotrim import benchpost, hand
from test_figures import NODAL, NODAL_OPTIONS

SOURCE = Path(__file__).resolve().parent.parent / "model" / "gotrim.va"

DECK = """\
* model test
.control
pre_osdi {osdi}
set num_threads=1
.endc
.model row gotrim_model {settings}
namp in out 0 row
vport1 s1 0 dc 0 ac 0
vport2 s2 0 dc 0 ac 0
rport1 s1 p1 50
rport2 s2 p2 50
cblock1 p1 in 1
cblock2 p2 out 1
.control
alter @vport1[acmag] = 2
ac {sweep}
write case_fwd.raw v(p1) v(p2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac {sweep}
write case_rev.raw v(p1) v(p2)
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    target = tmp_path_factory.mktemp("osdi") / "gotrim.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


def simulate(folder, osdi, sweep, **parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    settings = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    (folder / "case.sp").write_text(DECK.format(osdi=osdi, settings=settings, sweep=sweep))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "Error" not in done.stdout, done.stdout + done.stderr
    return benchpost.sweep(folder, "case")


# Ideal cascodes: MC1 passes all of M1's current, and a pfet source's node held
# at ground leaves its cascode's own gds as the whole load.
IDEAL_CASCODES = dict(go1=0, gc1=1e3, goc1=0, cx1=0, gp1=1e9, gcp1=1e-3, ca1=0, gp2=1e9, gcp2=1e-3, ca2=0,
                      cgd1=0, cdx1=0, cda1=0, cgs2=0, cgd2=0, cds2=0, cda2=0)


def test_low_frequency_against_nodal(tmp_path, osdi):
    # Cf1 a short, no capacitance elsewhere, RB straight to ground
    frequency, s = simulate(
        tmp_path, osdi, "lin 3 1meg 3meg", **IDEAL_CASCODES,
        gm1=NODAL["gm1"], gm2=NODAL["gm2"], rf1=NODAL["rf1"], rf2=NODAL["rf2"], rs2=NODAL["rs2"],
        gocp1=NODAL_OPTIONS["go1"], go2=NODAL_OPTIONS["go2"], gmb2=NODAL_OPTIONS["gmb2"], gocp2=NODAL_OPTIONS["gout"],
        rb=NODAL_OPTIONS["rbias"], gvb2=1e9, cf1=1.0, cd1=0, cout=0, cs2=0, cin=0, cvb2=0)
    solved = hand.nodal(**NODAL, **NODAL_OPTIONS)
    level = 20 * np.log10(np.abs(s[0]))
    assert level[1, 0] == pytest.approx(solved["s21_nodal_db"], abs=0.01)
    assert level[0, 0] == pytest.approx(solved["s11_nodal_db"], abs=0.01)
    assert level[1, 1] == pytest.approx(solved["s22_nodal_db"], abs=0.01)


OPEN_LOOP = dict(rf1=1e12, cf1=1e-18, rf2=1e12, rs2=1e-6, cs2=0, gmb2=0, go2=0, rb=50, gvb2=1e9, cin=0, cvb2=0, cout=0.5e-12)


def test_two_poles(tmp_path, osdi):
    # Feedback opened, input matched by RB, S2 grounded: S21 = gm1 gm2 / ((gd1 + s cd1)(1/50 + s cout)),
    # 5 (13.98 dB) at DC with poles at 159.2 MHz and 6.366 GHz.
    gm1, gm2, gd1, cd1, cout = 10e-3, 10e-3, 1e-3, 1e-12, 0.5e-12
    frequency, s = simulate(
        tmp_path, osdi, "dec 10 1meg 10g", **(IDEAL_CASCODES | OPEN_LOOP),
        gm1=gm1, gm2=gm2, gocp1=gd1, cd1=cd1, gocp2=0)
    w = 2j * np.pi * frequency
    expected = gm1 * gm2 / ((gd1 + w * cd1) * (1 / 50 + w * cout))
    assert np.allclose(s[:, 1, 0], expected, rtol=1e-3)
    assert 20 * np.log10(abs(s[0, 1, 0])) == pytest.approx(13.98, abs=0.01)


def test_pfet_source_node(tmp_path, osdi):
    # The same open loop with D1 loaded by MP1 under MPC1 alone. With g = gocp1 + s cda1
    # and A1's own admittance gp1 + s ca1 = Y, the load is g Y / (Y + gcp1 + g).
    gm1, gm2, gp1, gcp1, gocp1, ca1, cda1, cout = 10e-3, 10e-3, 1e-3, 30e-3, 1e-3, 1.5e-12, 50e-15, 0.5e-12
    frequency, s = simulate(
        tmp_path, osdi, "dec 10 1meg 10g",
        **(IDEAL_CASCODES | OPEN_LOOP | dict(gm1=gm1, gm2=gm2, gp1=gp1, gcp1=gcp1, gocp1=gocp1, ca1=ca1, cda1=cda1, cd1=0, gocp2=0)))
    w = 2j * np.pi * frequency
    own, across = gp1 + w * ca1, gocp1 + w * cda1
    load = across * own / (own + gcp1 + across)
    expected = gm1 * gm2 / (load * (1 / 50 + w * cout))
    assert np.allclose(s[:, 1, 0], expected, rtol=1e-3)


def test_gate_drain_capacitor(tmp_path, osdi):
    # The same open loop with M2's gate-drain capacitor C from D1 to OUT:
    # S21 = gm1 (gm2 - s C) / ((Y1 + s C)(Y2 + s C) + s C (gm2 - s C))
    gm1, gm2, gd1, cd1, cout, cgd2 = 10e-3, 20e-3, 1e-3, 0.2e-12, 0.5e-12, 0.1e-12
    frequency, s = simulate(
        tmp_path, osdi, "dec 10 1meg 10g",
        **(IDEAL_CASCODES | OPEN_LOOP | dict(gm1=gm1, gm2=gm2, gocp1=gd1, cd1=cd1, cgd2=cgd2, gocp2=0)))
    w = 2j * np.pi * frequency
    first, second, across = gd1 + w * cd1, 1 / 50 + w * cout, w * cgd2
    expected = gm1 * (gm2 - across) / ((first + across) * (second + across) + across * (gm2 - across))
    assert np.allclose(s[:, 1, 0], expected, rtol=1e-3)
