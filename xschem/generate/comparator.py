#!/usr/bin/env python3
# =====================================================================
# gen_cmp_sch.py
# Writes the gotrim_cmp schematic and symbol
# =====================================================================
import sys

SCH = sys.argv[1]
SYM = sys.argv[2]

FET_ATTR = ('mult=1 '
            'ad="\'int((nf+1)/2) * W/nf * 0.29\'" '
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" '
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 '
            'spiceprefix=X')

# name, kind, W, L, nf, drain, gate, source, reason
DEVICES = [
    # StrongARM core
    ("MTAIL", "n", 1,    0.3,  1, "tail", "gclk", "VSS",  "Current-limited tail lowers the pair overdrive, 2.9 ns at ss"),
    ("MINP",  "n", 24,   0.5,  6, "dp",   "INP",  "tail", "12 um2 a side for a pair offset sigma of 1.5 mV"),
    ("MINN",  "n", 24,   0.5,  6, "dn",   "INN",  "tail", "Matched to MINP in a common-centroid pair"),
    ("MNLN",  "n", 8,    0.5,  2, "latn", "latp", "dp",   "4 um2 a side, 0.6 of its offset reaches the input"),
    ("MNLP",  "n", 8,    0.5,  2, "latp", "latn", "dn",   "Matched to MNLN"),
    ("MPLN",  "p", 2,    0.15, 1, "latn", "latp", "VDD",  "Small pfet latch, 0.05 of its offset reaches the input"),
    ("MPLP",  "p", 2,    0.15, 1, "latp", "latn", "VDD",  "Matched to MPLN"),
    ("MPRN",  "p", 1,    0.15, 1, "latn", "gclk", "VDD",  "Resets the latch node within 2 ns"),
    ("MPRP",  "p", 1,    0.15, 1, "latp", "gclk", "VDD",  "Matched to MPRN"),
    ("MPDN",  "p", 1,    0.15, 1, "dp",   "gclk", "VDD",  "Precharges the pair drain to clear the last decision"),
    ("MPDP",  "p", 1,    0.15, 1, "dn",   "gclk", "VDD",  "Matched to MPDN"),
    # SR latch
    ("MNS",   "n", 1,    0.15, 1, "set",  "latn", "VSS",  "Low threshold sets the latch only on a full fall"),
    ("MPS",   "p", 0.42, 0.15, 1, "set",  "latn", "VDD",  "Weak pfet pulls the threshold low"),
    ("MNR",   "n", 1,    0.15, 1, "rst",  "latp", "VSS",  "Same as MNS, so latp and latn see equal loads"),
    ("MPR",   "p", 0.42, 0.15, 1, "rst",  "latp", "VDD",  "Weak pfet pulls the threshold low"),
    ("MNQ1",  "n", 0.65, 0.15, 1, "q",    "rst",  "VSS",  "Minimum logic size"),
    ("MNQ2",  "n", 0.65, 0.15, 1, "q",    "qb",   "VSS",  "Minimum logic size"),
    ("MPQ1",  "p", 1.3,  0.15, 1, "q",    "rst",  "nq",   "Series pfet at twice the nfet width"),
    ("MPQ2",  "p", 1.3,  0.15, 1, "nq",   "qb",   "VDD",  "Series pfet at twice the nfet width"),
    ("MNQB1", "n", 0.65, 0.15, 1, "qb",   "set",  "VSS",  "Minimum logic size"),
    ("MNQB2", "n", 0.65, 0.15, 1, "qb",   "q",    "VSS",  "Minimum logic size"),
    ("MPQB1", "p", 1.3,  0.15, 1, "qb",   "set",  "nqb",  "Series pfet at twice the nfet width"),
    ("MPQB2", "p", 1.3,  0.15, 1, "nqb",  "q",    "VDD",  "Series pfet at twice the nfet width"),
    # Output buffer
    ("MNO",   "n", 1,    0.15, 1, "OUT",  "qb",   "VSS",  "Drives 10 fF of FSM input in 0.2 ns"),
    ("MPO",   "p", 2,    0.15, 1, "OUT",  "qb",   "VDD",  "Twice the nfet for equal edges"),
    # Clock gate
    ("MNCK",  "n", 0.65, 0.15, 1, "clkb", "CLK",  "VSS",  "Minimum logic size"),
    ("MPCK",  "p", 1.3,  0.15, 1, "clkb", "CLK",  "VDD",  "Minimum logic size"),
    ("MPE1",  "p", 1.3,  0.15, 1, "pe",   "EN",   "VDD",  "Enable latch, transparent while CLK is low"),
    ("MPE2",  "p", 1.3,  0.15, 1, "enb",  "CLK",  "pe",   "Enable latch clocking"),
    ("MNE2",  "n", 0.65, 0.15, 1, "enb",  "clkb", "ne",   "Enable latch clocking"),
    ("MNE1",  "n", 0.65, 0.15, 1, "ne",   "EN",   "VSS",  "Enable latch, transparent while CLK is low"),
    ("MNEL",  "n", 0.65, 0.15, 1, "enl",  "enb",  "VSS",  "Minimum logic size"),
    ("MPEL",  "p", 1.3,  0.15, 1, "enl",  "enb",  "VDD",  "Minimum logic size"),
    ("MPF1",  "p", 0.42, 0.15, 1, "pf",   "enl",  "VDD",  "Weak keeper holds the enable while CLK is high"),
    ("MPF2",  "p", 0.42, 0.15, 1, "enb",  "clkb", "pf",   "Keeper clocking"),
    ("MNF2",  "n", 0.42, 0.15, 1, "enb",  "CLK",  "nf",   "Keeper clocking"),
    ("MNF1",  "n", 0.42, 0.15, 1, "nf",   "enl",  "VSS",  "Weak keeper holds the enable while CLK is high"),
    ("MPG1",  "p", 1.3,  0.15, 1, "gclkb", "CLK", "VDD",  "Minimum logic size"),
    ("MPG2",  "p", 1.3,  0.15, 1, "gclkb", "enl", "VDD",  "Minimum logic size"),
    ("MNG1",  "n", 1.3,  0.15, 1, "gclkb", "CLK", "ng",   "Series nfet doubled for a fast gated edge"),
    ("MNG2",  "n", 1.3,  0.15, 1, "ng",   "enl",  "VSS",  "Series nfet doubled for a fast gated edge"),
    ("MNGD",  "n", 2,    0.15, 1, "gclk", "gclkb", "VSS", "Drives the tail and four precharge gates"),
    ("MPGD",  "p", 4,    0.15, 2, "gclk", "gclkb", "VDD", "Sub-ns gated rise at ss"),
]

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"),
         ("CLK", "ipin"), ("EN", "ipin"), ("OUT", "opin")]

lines = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {==============================================\ngotrim_cmp.sch\nStrongARM comparator with SR latch and clock gate\n==============================================} 0 -320 0 0 0.4 0.4 {}")

for index, (name, lab) in enumerate(PORTS):
    x, y = 0, -120 + 40 * index
    lines.append(f"C {{devices/{lab}.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={name}}}")

COLS = 4
for index, (name, kind, w, l, nf, d, g, s, reason) in enumerate(DEVICES):
    x = 300 + (index % COLS) * 520
    y = -80 + (index // COLS) * 200
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    bulk = "VSS" if kind == "n" else "VDD"
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                 f"{{name={name} W={w} L={l} nf={nf} model={model} {FET_ATTR}}}")
    # drain is on top for nfet, source on top for pfet
    top, bottom = (d, s) if kind == "n" else (s, d)
    pins = [(x + 20, y - 30, top, 0), (x + 20, y + 30, bottom, 0),
            (x - 20, y, g, 0), (x + 20, y, bulk, 2)]
    for number, (px, py, net, rot) in enumerate(pins):
        lines.append(f"C {{devices/lab_pin.sym}} {px} {py} {rot} 0 "
                     f"{{name=l_{name}_{number} sig_type=std_logic lab={net}}}")
    lines.append(f"T {{{reason}}} {x + 80} {y + 40} 0 0 0.2 0.2 {{}}")

with open(SCH, "w") as handle:
    handle.write("\n".join(lines) + "\n")

sym = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}",
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
       "V {}", "S {}", "E {}",
       "L 4 -60 -80 60 -80 {}", "L 4 -60 80 60 80 {}",
       "L 4 -60 -80 -60 80 {}", "L 4 60 -80 60 80 {}",
       "T {@symname} -50 -100 0 0 0.3 0.3 {}", "T {@name} -50 85 0 0 0.3 0.3 {}",
       "T {========================================\ngotrim_cmp.sym\nSymbol of the calibration comparator\n========================================} -60 120 0 0 0.2 0.2 {hide=true}"]
pin_places = {"VDD": (0, -100, "inout"), "VSS": (0, 100, "inout"),
              "INP": (-80, -40, "in"), "INN": (-80, -10, "in"),
              "CLK": (-80, 30, "in"), "EN": (-80, 60, "in"), "OUT": (80, 0, "out")}
for name, _ in PORTS:
    px, py, direction = pin_places[name]
    sym.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={name} dir={direction}}}")
    if px < 0:
        sym.append(f"L 4 {px} {py} -60 {py} {{}}")
        sym.append(f"T {{{name}}} -55 {py - 6} 0 0 0.2 0.2 {{}}")
    elif px > 0:
        sym.append(f"L 4 60 {py} {px} {py} {{}}")
        sym.append(f"T {{{name}}} 55 {py - 6} 0 1 0.2 0.2 {{}}")
    else:
        end = -80 if py < 0 else 80
        sym.append(f"L 4 {px} {py} {px} {end} {{}}")
        sym.append(f"T {{{name}}} 5 {end + (5 if py < 0 else -20)} 0 0 0.2 0.2 {{}}")
with open(SYM, "w") as handle:
    handle.write("\n".join(sym) + "\n")
