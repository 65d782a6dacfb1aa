# ----------------------------------------------------------------------------
# test_model_table.py  model table, its netlist roles and the stub table
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gotrim import model, rawfile, stubtable, twoport

# A small core: M1 in two fingers, one of them reversed, and the rest once
NETLIST = """\
* test core
.subckt gotrim_core VDD VSS IN OUT VBN VCAS
X1 x1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 VSS IN x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 d1 VCAS x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 OUT d1 s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 a1 gp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25
X6 d1 vcasp a1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25
X7 a2 gp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25
X8 OUT vcasp a2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25
X9 xb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X10 xb2 vb2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X11 vb2 VCAS xb2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X12 a3 gp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25
X13 vb2 vcasp a3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25
X14 f1 IN VSS sky130_fd_pr__res_high_po_5p73 l=1.6
X15 d1 mf2 VSS sky130_fd_pr__res_high_po_5p73 l=3.75
X16 mf2 OUT VSS sky130_fd_pr__res_high_po_5p73 l=3.75
X17 OUT mf2 VSS sky130_fd_pr__res_high_po_5p73 l=3.75
X18 VSS s2 VSS sky130_fd_pr__res_high_po_5p73 l=1.98
X19 IN vb2 VSS sky130_fd_pr__res_high_po_5p73 l=9.42
X20 f1 s2 sky130_fd_pr__cap_mim_m3_2 l=30 w=30
X21 s2 VSS sky130_fd_pr__cap_mim_m3_1 l=27 w=27
Cw0 IN VSS 30f
Cw1 f1 s2 2p
Cw2 mf2 VSS 10f
Cw3 OUT d1 4e-15
.ends gotrim_core
"""


@pytest.fixture
def parts():
    return model.core_parts(NETLIST)


def test_roles_by_connection(parts):
    assert sorted(parts["roles"]["m1"]) == ["x1", "x2"]
    assert parts["roles"]["m2"] == ["x4"]
    assert sorted(parts["units"]["rf2b"]) == ["x16", "x17"]
    assert parts["plates"] == ["x20"]
    assert parts["peaking"] == ["x21"]


def test_missing_cs2_fails():
    with pytest.raises(model.TableError, match="Cs2"):
        model.core_parts(NETLIST.replace("X21 s2 VSS", "X21 s2 s2"))


def test_wire_capacitance(parts):
    # F1 to S2 joins Cf1, Rf2's middle is split, and D1 to OUT is a capacitor of the model
    assert parts["wire_cf1"] == pytest.approx(2e-12)
    assert parts["wire_c"]["in"] == pytest.approx(30e-15)
    assert parts["wire_c"]["d1"] == pytest.approx(5e-15)
    assert parts["wire_c"]["out"] == pytest.approx(5e-15)
    assert parts["wire_c"]["s2"] == 0
    assert parts["wire_pairs"]["cgd2"] == pytest.approx(4e-15)
    assert sum(parts["wire_pairs"].values()) == pytest.approx(4e-15)


def x(name, parameter):
    return f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[{parameter}]"


def vectors_of(sums, name):
    return [vector for _, vector, _ in sums[name]]


def test_junction_follows_the_physical_terminal(parts):
    sums = model.probe_sums(parts, "xdut")
    # X4's drain is OUT in the netlist, X11's drain is VB2
    out = vectors_of(sums, "cdev_out")
    assert {x("x4", "cdd"), x("x4", "cgdo"), x("x4", "capbd")} <= set(out)
    assert x("x4", "capbs") not in out
    assert {x("x4", "css"), x("x4", "cgso"), x("x4", "capbs")} <= set(vectors_of(sums, "cdev_s2"))


def test_gate_pairs_leave_the_nodes(parts):
    # X4 (M2) gives D1 to OUT its gate-drain share and D1 to S2 its gate-source share
    sums = model.probe_sums(parts, "xdut")
    gate_drain = [(1.0, x("x4", "cgdo"), False), (-1.0, x("x4", "cgd"), False)]
    gate_source = [(1.0, x("x4", "cgso"), False), (-1.0, x("x4", "cgs"), False)]
    leaving = lambda share: [(-weight, vector, absolute) for weight, vector, absolute in share]
    assert sums["cpair_cgd2"] == gate_drain
    assert sums["cpair_cgs2"] == gate_source
    assert all(term in sums["cdev_out"] for term in leaving(gate_drain))
    assert all(term in sums["cdev_s2"] for term in leaving(gate_source))
    assert sum(term in sums["cdev_d1"] for term in leaving(gate_drain) + leaving(gate_source)) == 4
    # M1's gate-drain goes to IN against X1, and the cascodes join nothing by their gates
    assert (1.0, x("x1", "cgdo"), False) in sums["cpair_cgd1"]
    assert sums["cpair_cda1"] == []


def test_saved_vectors_are_summed(parts):
    # two operating points of made-up readings: the sums take each vector's
    # weight, and the absolute value where a current or conductance is summed
    sums = model.probe_sums(parts, "xdut")
    vectors = [line.split()[1] for line in model.save_lines(sums)]
    assert len(vectors) == len(set(vectors))
    plots = []
    for code in range(2):
        readings = {vector: np.array([0.0]) for vector in vectors}
        readings[x("x1", "gm")] = np.array([-1e-3 * (code + 1)])
        readings[x("x2", "gm")] = np.array([2e-3])
        readings[x("x4", "cgso")] = np.array([3e-15])
        readings[x("x4", "cgs")] = np.array([-1e-15])
        plots.append(rawfile.Plot("op", "Operating Point", False, readings))
    rows = model.summed(plots, sums)
    assert rows[0]["m1_gm"] == pytest.approx(3e-3)
    assert rows[1]["m1_gm"] == pytest.approx(4e-3)
    assert rows[1]["cpair_cgs2"] == pytest.approx(4e-15)
    del plots[1].vectors[x("x2", "gm")]
    with pytest.raises(model.TableError, match="saved no"):
        model.summed(plots, sums)


def test_missing_role_fails():
    with pytest.raises(model.TableError, match="M2"):
        model.core_parts(NETLIST.replace("X4 OUT d1 s2", "X4 OUT d1 s3"))


def test_device_without_role_fails():
    extra = NETLIST.replace(".ends", "X21 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(model.TableError, match="no role"):
        model.core_parts(extra)


def test_missing_subcircuit_fails():
    with pytest.raises(model.TableError):
        model.core_parts(NETLIST.replace("gotrim_core", "other_core"))


# ============================================================================
# Conductances and poles by hand
# ============================================================================

def test_cascode_by_hand():
    # 1 mS under 10 mS and 1 mS: 1e-6 / 12e-3
    assert model.cascode(1e-3, 10e-3, 0, 1e-3) == pytest.approx(83.33e-6, rel=1e-4)


def test_cascode_diode_by_hand():
    # ratio (10 + 1) / 1 = 11, so (1 mS + 11 x 10 mS) / 12 = 9.25 mS
    assert model.cascode_diode(10e-3, 1e-3, 10e-3, 0, 1e-3) == pytest.approx(9.25e-3, rel=1e-9)


def test_poles_by_hand():
    # D1: (1 mS + 2.5 mS) / (2 pi 1 pF) = 557.0 MHz; OUT: (20 + 2.5) mS / (2 pi 2 pF) = 1.7905 GHz,
    # 0.1 pF from D1 to OUT counting at both and 0.2 pF from OUT to A2 at OUT alone
    entry = {"gd1_s": 1e-3, "rf2_ohm": 400.0, "cd1_f": 0.9e-12, "gout_s": 0.0, "cout_f": 1.7e-12}
    entry |= {f"{name}_f": 0.0 for name in model.COUPLINGS} | {"cgd2_f": 0.1e-12, "cda2_f": 0.2e-12}
    first, second = model.open_loop_poles(entry)
    assert first == pytest.approx(557.04e6, rel=1e-4)
    assert second == pytest.approx(1.79049e9, rel=1e-4)


# ============================================================================
# Rows and the table file
# ============================================================================

def printed_core(parts):
    core = {f"{role}_{p}": 1e-3 for role in model.ROLES for p in ("id", "gm", "gds", "gmbs")}
    core.update({f"cdev_{node}": 100e-15 for node in model.NODES})
    core.update({f"cpoly_{node}": 5e-15 for node in model.NODES})
    core.update({f"cpair_{pair}": 20e-15 for pair in model.COUPLINGS})
    core.update({"cf1_mim": 250e-12, "cs2_mim": 1.5e-12, "m1_gm": 20e-3, "m2_gm": 43e-3})
    core.update({f"v_{net}": 0.9 for net in model.role_nets()})
    core.update({"v_in": 0.87, "v_d1": 0.93, "v_out": 0.93, "v_s2": 0.08, "v_vb2": 0.87, "v_x1": 0.3,
                 "v_a1": 1.56, "v_a2": 1.56, "v_a3": 1.56, "v_xb2": 0.3, "v_vdd": 1.8, "v_gp": 1.1, "v_vcasp": 0.9})
    return core


def printed_finger():
    # every probe finger reports 2% more than its terminals give
    finger = {}
    for role in model.ROLES:
        for _, parameter in model.TERMINALS:
            finger[f"{role}_{parameter}"] = 1e-3
            finger[f"{role}_{parameter}_terminal"] = 0.98e-3
    return finger


CIRCUIT = {"ib_a": 214.5e-6, "sns_minus_tap_v": 0.4e-3}


def printed_row(parts, code=8, core=None, finger=None, ohms=None, circuit=CIRCUIT):
    return model.row(code, core or printed_core(parts), circuit, finger or printed_finger(), ohms or {0: 500.0, 1: 160.0, 2: 285.0, 3: 185.0}, parts)


def test_unit_kinds(parts):
    # X14 is l=1.6, X19 l=9.42, X18 l=1.98 and the three Rf2 units l=3.75
    assert [parameters for _, parameters in parts["unit_kinds"]] == ["l=1.6", "l=1.98", "l=3.75", "l=9.42"]
    assert parts["unit_of"]["x16"] == parts["unit_of"]["x15"] == 2


def test_row_by_hand(parts):
    entry = printed_row(parts, ohms={0: 160.0, 1: 185.0, 2: 285.0, 3: 600.0})
    assert entry["rf2_ohm"] == pytest.approx(427.5)
    assert entry["rf1_ohm"] == pytest.approx(160.0)
    assert entry["cf1_f"] == pytest.approx(252e-12)
    assert entry["cin_f"] == pytest.approx(135e-15)
    assert entry["cgd2_f"] == pytest.approx(24e-15)
    assert entry["cda1_f"] == pytest.approx(20e-15)
    assert entry["sns_minus_tap_mv"] == pytest.approx(0.4)
    assert entry["ib_ua"] == pytest.approx(214.5)
    # terminal conductances: M1's 20 mS at the finger's 0.98, MC1's gm and gmbs together
    assert entry["gm1_s"] == pytest.approx(19.6e-3)
    assert entry["gc1_s"] == pytest.approx(1.96e-3)
    assert entry["goc1_s"] == pytest.approx(0.98e-3)


def test_row_backwards_device_fails(parts):
    core = printed_core(parts)
    core["v_out"] = 0.05
    with pytest.raises(model.TableError, match="M2"):
        printed_row(parts, core=core)


def test_row_missing_value_fails(parts):
    core = printed_core(parts)
    del core["cdev_out"]
    with pytest.raises(model.TableError, match="cdev_out"):
        printed_row(parts, core=core)


def test_row_missing_finger_fails(parts):
    finger = printed_finger()
    del finger["mpc2_gds_terminal"]
    with pytest.raises(model.TableError, match="mpc2_gds_terminal"):
        printed_row(parts, finger=finger)


def test_row_dead_finger_fails(parts):
    finger = printed_finger()
    finger["m2_gm_terminal"] = 0.0
    with pytest.raises(model.TableError, match="M2"):
        printed_row(parts, finger=finger)


def test_row_missing_unit_fails(parts):
    with pytest.raises(model.TableError, match="resistor unit 3"):
        printed_row(parts, ohms={0: 160.0, 1: 185.0, 2: 285.0})


def full_table(parts, drop=lambda code: 50 - 4 * code):
    return [printed_row(parts, code, circuit={"ib_a": 1e-5 * (12 + code), "sns_minus_tap_v": 1e-3 * drop(code)})
            for code in model.CODES]


def test_table_round_trip(tmp_path, parts):
    model.write_table(tmp_path / "t.csv", full_table(parts), ["made by a test"])
    rows = model.read_table(tmp_path / "t.csv")
    assert rows[31]["sns_minus_tap_mv"] == pytest.approx(-74)
    assert rows[3]["ib_ua"] == pytest.approx(150)


def test_table_poles_are_d1_then_out(tmp_path, parts):
    model.write_table(tmp_path / "t.csv", full_table(parts), ["poles"])
    entry = model.read_table(tmp_path / "t.csv")[8]
    # D1 with Rf2 to ground, OUT with Rf2 and the 50-ohm port
    d1_f = entry["cd1_f"] + sum(entry[f"{name}_f"] for name, pair in model.COUPLINGS.items() if "d1" in pair)
    out_f = entry["cout_f"] + sum(entry[f"{name}_f"] for name, pair in model.COUPLINGS.items() if "out" in pair)
    d1 = (entry["gd1_s"] + 1 / entry["rf2_ohm"]) / (2 * math.pi * d1_f)
    out = (entry["gout_s"] + 1 / 50 + 1 / entry["rf2_ohm"]) / (2 * math.pi * out_f)
    assert out > 2 * d1
    assert entry["fp1_hz"] == pytest.approx(d1, rel=1e-5)
    assert entry["fp2_hz"] == pytest.approx(out, rel=1e-5)


def test_table_swapped_poles_fail(tmp_path, parts):
    model.write_table(tmp_path / "t.csv", full_table(parts), ["swapped poles"])
    lines = (tmp_path / "t.csv").read_text().splitlines()
    header = next(n for n, line in enumerate(lines) if line.startswith("code,"))
    first, second = model.COLUMNS.index("fp1_hz"), model.COLUMNS.index("fp2_hz")
    words = lines[header + 6].split(",")
    words[first], words[second] = words[second], words[first]
    lines[header + 6] = ",".join(words)
    (tmp_path / "t.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(model.TableError, match="row 5 gives fp1_hz"):
        model.read_table(tmp_path / "t.csv")


def test_table_missing_code_fails(tmp_path, parts):
    model.write_table(tmp_path / "t.csv", full_table(parts)[:31], ["short"])
    with pytest.raises(model.TableError, match="not 0 to 31"):
        model.read_table(tmp_path / "t.csv")


def test_table_garbled_fails(tmp_path, parts):
    model.write_table(tmp_path / "t.csv", full_table(parts), ["garbled"])
    text = (tmp_path / "t.csv").read_text().replace("\n5,", "\n5,x")
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(model.TableError):
        model.read_table(tmp_path / "t.csv")


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(model.TableError, match="missing"):
        model.read_table(tmp_path / "none.csv")


# ============================================================================
# Figures
# ============================================================================

def one_pole(frequency, gain, pole, match=0.1):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = gain / (1 + 1j * frequency / pole)
    s[:, 0, 0] = match
    return s


def test_figures_by_hand():
    frequency = np.logspace(5, 10, 401)
    transistors = one_pole(frequency, 4.0, 2e9)
    modelled = one_pole(frequency, 4.0 * 10 ** (0.3 / 20), 2.5e9, match=0.05)
    found = model.figures(frequency, transistors, modelled)
    assert found["s21_err_db"] == pytest.approx(0.3, abs=0.005)
    assert found["bw_err_ghz"] == pytest.approx(0.5, abs=0.01)
    assert found["bw_err_pct"] == pytest.approx(25, abs=0.5)
    assert found["s11_err_1ghz_db"] == pytest.approx(-6.02, abs=0.01)
    assert found["s21_1ghz_err_db"] == pytest.approx(0.3 + 10 * math.log10(1.25 / (1 + 1 / 6.25)), abs=0.01)


@pytest.mark.parametrize("offset_db", [0.3, -0.3])
def test_s21_error_sign(offset_db):
    # the signed error is the model minus the transistors, the limit's figure its size
    frequency = np.logspace(5, 10, 401)
    transistors = one_pole(frequency, 4.0, 2e9)
    modelled = one_pole(frequency, 4.0 * 10 ** (offset_db / 20), 2e9)
    found = model.figures(frequency, transistors, modelled)
    assert found["s21_signed_err_db"] == pytest.approx(offset_db, abs=0.005)
    assert found["s21_err_db"] == pytest.approx(abs(offset_db), abs=0.005)


def test_figures_need_the_reference():
    frequency = np.logspace(8.5, 10, 101)
    with pytest.raises(twoport.MeasureError):
        model.figures(frequency, one_pole(frequency, 4.0, 2e9), one_pole(frequency, 4.0, 2e9))


# ============================================================================
# Stub table
# ============================================================================

def runs_folder(tmp_path, parts, corners):
    for offset, corner in enumerate(corners):
        path = stubtable.table_path(tmp_path, corner)
        path.parent.mkdir(parents=True)
        model.write_table(path, full_table(parts, lambda code, offset=offset: 50 - 4 * code + offset), [corner])
    return tmp_path


def test_stub_table_format(tmp_path, parts):
    runs = runs_folder(tmp_path / "runs", parts, stubtable.CORNERS)
    target = tmp_path / "sensor_table.txt"
    assert stubtable.main(["--runs", str(runs), "--out", str(target)]) == 0
    lines = target.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    data = [line.split() for line in lines if not line.startswith("#")]
    assert lines[:len(comments)] == comments and "make stub-table" in comments[0]
    assert len(data) == 32 and all(len(words) == 6 for words in data)
    assert data[2] == ["2", "42.000", "43.000", "44.000", "45.000", "46.000"]


def test_stub_table_missing_corner_fails(tmp_path, parts):
    runs = runs_folder(tmp_path / "runs", parts, stubtable.CORNERS[:4])
    assert stubtable.main(["--runs", str(runs), "--out", str(tmp_path / "out.txt")]) == 1
    assert not (tmp_path / "out.txt").exists()


def test_wiring_across_a_cascode_is_a_capacitor_of_the_model():
    extra = model.core_parts(NETLIST.replace(".ends", "Cw4 d1 a1 100f\nCw5 x1 d1 50f\nCw6 OUT a2 70f\n.ends"))
    assert extra["wire_c"] == model.core_parts(NETLIST)["wire_c"]
    assert extra["wire_pairs"]["cda1"] == pytest.approx(100e-15)
    assert extra["wire_pairs"]["cdx1"] == pytest.approx(50e-15)
    assert extra["wire_pairs"]["cda2"] == pytest.approx(70e-15)


# ============================================================================
# Probe fingers
# ============================================================================

def test_probe_finger_of_the_common_size():
    # M1's second finger is wider; the common size is the probe's
    wide = NETLIST.replace("X2 VSS IN x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15",
                           "X2 VSS IN x1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
                           "X22 x1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15")
    assert model.core_parts(wide)["probe"]["m1"] == ("sky130_fd_pr__nfet_01v8", "w=4 l=0.15")


def test_finger_deck(parts):
    netlist = "\n".join(model.finger_netlist(parts))
    assert "xf_mpc1 fd_mpc1 fg_mpc1 fs_mpc1 fb_mpc1 sky130_fd_pr__pfet_01v8 w=4 l=0.25" in netlist
    assert "xu2 u2 0 0 sky130_fd_pr__res_high_po_5p73 l=3.75" in netlist
    voltages = {code: printed_core(parts) for code in range(2)}
    control = "\n".join(model.finger_lines(parts, voltages))
    # M1's source and body stay on VSS, MPC1's body on VDD, and each finger's drain current is read
    assert "alter vs_m1" not in control and "alter vb_m1" not in control
    assert "let level = volts_vdd[$code]\n  alter vb_mpc1 dc = $&level" in control
    assert "compose volts_d1 values 0.93 0.93" in control
    assert 'echo "finger $code mpc1_gmbs $&@m.xf_mpc1.msky130_fd_pr__pfet_01v8[gmbs]"' in control
    assert control.count("ac lin 1 1k 1k") == 3
    assert "let ohm = -0.1 / i(vu3)" in control


def test_finger_deck_missing_voltage_fails(parts):
    core = printed_core(parts)
    del core["v_vcasp"]
    with pytest.raises(model.TableError, match="v_vcasp"):
        model.finger_lines(parts, {0: core})
