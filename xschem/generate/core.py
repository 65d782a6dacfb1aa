# core.py  types out the gotrim_core schematic and symbol
import sys

FINGER = 4.0


def mos_geometry(w, nf):
    wf = w / nf
    nd = (nf + 1) // 2
    ns = (nf + 2) // 2
    return dict(ad=round(nd * wf * 0.29, 4), as_=round(ns * wf * 0.29, 4),
                pd=round(2 * nd * (wf + 0.29), 4), ps=round(2 * ns * (wf + 0.29), 4),
                nrd=round(0.29 / w, 5), nrs=round(0.29 / w, 5))


items = []
count = [0]


def label(x, y, net, right):
    count[0] += 1
    flip = 1 if right else 0
    items.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count[0]} sig_type=std_logic lab={net}}}")


def mos(kind, name, x, y, d, g, s, b, w, nf, l=0.15, note=""):
    geo = mos_geometry(w, nf)
    items.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w:g} nf={nf} mult=1 "
                 f"ad={geo['ad']:g} as={geo['as_']:g} pd={geo['pd']:g} ps={geo['ps']:g} "
                 f"nrd={geo['nrd']:g} nrs={geo['nrs']:g} sa=0 sb=0 sd=0 model={kind}_01v8 spiceprefix=X}}")
    if kind == "nfet":
        label(x + 20, y - 30, d, True)
        label(x + 20, y + 30, s, True)
    else:
        label(x + 20, y + 30, d, True)
        label(x + 20, y - 30, s, True)
    label(x - 20, y, g, False)
    label(x + 20, y, b, True)
    if note:
        items.append(f"T {{{note}}} {x - 60} {y - 75} 0 0 0.2 0.2 {{}}")


def res(model, name, x, y, p, m, l, note=""):
    items.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l:g} model={model} spiceprefix=X mult=1}}")
    label(x, y - 30, p, True)
    label(x, y + 30, m, True)
    label(x - 20, y, "VSS", False)
    if note:
        items.append(f"T {{{note}}} {x - 60} {y - 75} 0 0 0.2 0.2 {{}}")


def cap(name, x, y, top, bottom, mf, note=""):
    items.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W=30 L=30 MF={mf} model=cap_mim_m3_1 spiceprefix=X}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    if note:
        items.append(f"T {{{note}}} {x - 60} {y - 75} 0 0 0.2 0.2 {{}}")


def wire_load(name, x, y, net, value):
    items.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
    label(x, y - 30, net, True)
    label(x, y + 30, "VSS", True)
    items.append(f"T {{estimated wire load}} {x - 60} {y - 60} 0 0 0.2 0.2 {{}}")


def pin(kind, net, x, y):
    count[0] += 1
    items.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{count[0]} lab={net}}}")
    label(x, y, net, True)


# sizes
N1 = 10          # M1 and MC1 units
N2 = 20          # M2 units at M1's density
NB2 = 4          # MB2 units; its current charges the input coupling capacitor
UNIT_W, UNIT_NF = 8, 2
PUNIT_NF = 16    # pfet fingers a unit of IB
PL = 0.25
RS2_COUNT = 10

# ports
pin("iopin", "VDD", -400, -900)
pin("iopin", "VSS", -400, -860)
pin("ipin", "IN", -400, -820)
pin("opin", "OUT", -400, -780)
pin("iopin", "VBN", -400, -740)
pin("opin", "VCAS", -400, -700)

items.append("T {amplifier pair} 0 -920 0 0 0.3 0.3 {}")
X = 0
mos("nfet", "M1", X, -600, "X1", "IN", "VSS", "VSS", N1 * UNIT_W, N1 * UNIT_NF,
    note="ten units, Gm1 about 21 mS at 230 uA")
mos("nfet", "MC1", X, -800, "D1", "VCAS", "X1", "VSS", N1 * UNIT_W, N1 * UNIT_NF,
    note="same fingers as M1, holds it at MB's Vds")
mos("nfet", "M2", X + 300, -800, "OUT", "D1", "S2", "VSS", N2 * UNIT_W, N2 * UNIT_NF,
    note="twenty units at M1's density, gm2 about 44 mS")
res("res_high_po_5p73", "RF2", X + 600, -800, "OUT", "D1", 5.88, note="400 Ohm, sets S21 with Gm1")
res("res_high_po_5p73", "RF1", X + 800, -800, "IN", "F1", 1.98, note="180 Ohm, input match")
cap("CF1", X + 1000, -800, "F1", "S2", 196, note="357 pF, 44 Ohm at 10 MHz, bottom plate on S2")
cap("CS2", X + 1200, -800, "S2", "VSS", 1, note="1.8 pF, zero near 4.9 GHz, larger costs S11 at 1 GHz")
items.append(f"T {{Rs2 18 Ohm, ten 180-Ohm segments in parallel (m is ignored by this model)}} {X + 300} -520 0 0 0.2 0.2 {{}}")
for k in range(RS2_COUNT):
    res("res_high_po_5p73", f"RS2_{k}", X + 300 + 120 * k, -440, "S2", "VSS", 1.98)

items.append("T {reference and cascode bias} 0 -260 0 0 0.3 0.3 {}")
mos("nfet", "MB", X, 0, "XB", "VBN", "VSS", "VSS", UNIT_W, UNIT_NF, note="unit, reference of M1")
mos("nfet", "MCB", X, -200, "VBN", "VCAS", "XB", "VSS", UNIT_W, UNIT_NF, note="unit cascode, VBN at its drain")
mos("nfet", "MB2", X + 300, 0, "XB2", "VB2", "VSS", "VSS", NB2 * UNIT_W, NB2 * UNIT_NF,
    note="four units, gate bias of M1, fast enough to recharge 1 nF at IN")
mos("nfet", "MCB2", X + 300, -200, "VB2", "VCAS", "XB2", "VSS", NB2 * UNIT_W, NB2 * UNIT_NF, note="four unit cascodes")
res("res_high_po_5p73", "RB", X + 500, -100, "VB2", "IN", 9.42, note="600 Ohm, IN settles in 5 us through 1 nF")
mos("nfet", "MN1", X + 700, 0, "XN1", "VBN", "VSS", "VSS", UNIT_W, UNIT_NF, note="unit copy of IB for the pfet master")
mos("nfet", "MCN1", X + 700, -200, "GP", "VCAS", "XN1", "VSS", UNIT_W, UNIT_NF, note="unit cascode")
mos("nfet", "MN2", X + 1000, 0, "XN2", "VBN", "VSS", "VSS", UNIT_W, UNIT_NF, note="unit copy of IB for VCASP")
mos("nfet", "MCN2", X + 1000, -200, "VCASP", "VCAS", "XN2", "VSS", UNIT_W, UNIT_NF, note="unit cascode")
mos("nfet", "MV", X + 1300, 0, "VCAS", "VCAS", "VSS", "VSS", 1.5, 1,
    note="weak diode, sets Vds of MB and M1 near 0.29 V")
res("res_high_po_0p35", "RST", X + 1500, -100, "VDD", "VCAS", 89.4,
    note="100 kOhm start-up leak into VCAS")

items.append("T {pfet cascode sources, 64 um at L 0.25 a unit of IB} 0 240 0 0 0.3 0.3 {}")
PW = FINGER * PUNIT_NF
mos("pfet", "MPV", X, 400, "VCASP", "VCASP", "VDD", "VDD", 8, 2, l=PL,
    note="weak diode, Vsd of the mirror near 0.25 V")
mos("pfet", "MPR", X + 300, 400, "AP", "GP", "VDD", "VDD", PW, PUNIT_NF, l=PL, note="master, one unit")
mos("pfet", "MPCR", X + 300, 600, "GP", "VCASP", "AP", "VDD", PW, PUNIT_NF, l=PL, note="master cascode")
mos("pfet", "MP1", X + 600, 400, "A1", "GP", "VDD", "VDD", PW * N1, PUNIT_NF * N1, l=PL, note="I1, ten units to match M1")
mos("pfet", "MPC1", X + 600, 600, "D1", "VCASP", "A1", "VDD", PW * N1, PUNIT_NF * N1, l=PL, note="I1 cascode")
mos("pfet", "MP2", X + 900, 400, "A2", "GP", "VDD", "VDD", PW * N2, PUNIT_NF * N2, l=PL, note="I2, twenty units to match M2")
mos("pfet", "MPC2", X + 900, 600, "OUT", "VCASP", "A2", "VDD", PW * N2, PUNIT_NF * N2, l=PL, note="I2 cascode")
mos("pfet", "MP3", X + 1200, 400, "A3", "GP", "VDD", "VDD", PW * NB2, PUNIT_NF * NB2, l=PL, note="four units for MB2")
mos("pfet", "MPC3", X + 1200, 600, "VB2", "VCASP", "A3", "VDD", PW * NB2, PUNIT_NF * NB2, l=PL, note="cascode")
mos("pfet", "MP4", X + 1500, 400, "A4", "GP", "VDD", "VDD", PW, PUNIT_NF, l=PL, note="one unit for MV")
mos("pfet", "MPC4", X + 1500, 600, "VCAS", "VCASP", "A4", "VDD", PW, PUNIT_NF, l=PL, note="cascode")

wire_load("Cw_in", X + 1600, -800, "IN", "30f")
wire_load("Cw_out", X + 1750, -800, "OUT", "30f")
wire_load("Cw_d1", X + 1900, -800, "D1", "20f")
wire_load("Cw_s2", X + 2050, -800, "S2", "20f")

banner = ("v {xschem version=3.4.5 file_version=1.2\n"
          "* ------------------------------------------------------------------\n"
          "* gotrim_core.sch      multiple-feedback amplifier pair and its bias\n"
          "* ------------------------------------------------------------------\n"
          "}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
open(sys.argv[1] + "/gotrim_core.sch", "w").write(banner + "\n".join(items) + "\n")

ports = [("VDD", "inout", "L"), ("VSS", "inout", "L"), ("IN", "in", "L"),
         ("OUT", "out", "R"), ("VBN", "inout", "R"), ("VCAS", "out", "R")]
sym = ["v {xschem version=3.4.5 file_version=1.2",
       "* ------------------------------------------------------------------",
       "* gotrim_core.sym      multiple-feedback amplifier pair and its bias",
       "* ------------------------------------------------------------------",
       "}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
       "V {}", "S {}", "E {}",
       "L 4 -100 -10 100 -10 {}", "L 4 -100 80 100 80 {}", "L 4 -100 -10 -100 80 {}", "L 4 100 -10 100 80 {}"]
left = right = 0
texts = []
for name, direction, side in ports:
    if side == "L":
        y = 10 + 20 * left
        left += 1
        sym.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={name} dir={direction}}}")
        texts += [f"L 7 -120 {y} -100 {y} {{}}", f"T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}"]
    else:
        y = 10 + 20 * right
        right += 1
        sym.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={name} dir={direction}}}")
        texts += [f"L 7 100 {y} 120 {y} {{}}", f"T {{{name}}} 95 {y - 6} 0 1 0.2 0.2 {{}}"]
sym += texts + ["T {@symname} -60 85 0 0 0.25 0.25 {}", "T {@name} -60 -30 0 0 0.25 0.25 {}"]
open(sys.argv[1] + "/gotrim_core.sym", "w").write("\n".join(sym) + "\n")
