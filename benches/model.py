#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  two-pole model table and its S21 error
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from gotrim import benchpost, model, rawfile, twoport

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "gotrim.osdi"

BITS = """\
  let rest = $code
  let bit_weight = 16
  foreach n 4 3 2 1 0
    let bit = floor(rest / bit_weight)
    let level = bit * $supply
    alter vb$n dc = $&level
    let rest = rest - bit_weight * bit
    let bit_weight = bit_weight / 2
  end"""

CIRCUIT = """\
* model  DAC current and sensor drop at every code
.include "{header}"
.include "{netlist}"
.param vdd={vdd}
.include "{root}/benches/include/fixture.sp"

.control
let supply = @vsupply[dc]
set supply = "$&supply"
alter ven dc = $supply
set code = 0
while $code < 32
{bits}

  op
  let sns_minus_tap_v = v(xdut.sns) - v(xdut.tap)
  echo "circuit $code sns_minus_tap_v $&sns_minus_tap_v"
{bias}
  echo "circuit $code ib_a $&ib_a"

  let code = $code + 1
  set code = "$&code"
end
.endc
.end
"""

# The compliance diode keeps an ideal current source from driving VBN to
# kilovolts in a failed gmin step, as in the core bench.
CORE = """\
* model  core alone at the DAC's current of every code
.include "{header}"
.include "{netlist}"
.param vdd={vdd}

xdut vdd 0 in out vbn vcas 0 0 vdd vdd 0 gotrim_core
vsupply vdd 0 {vdd}
ibias   0 vbn 100u
dclamp  vbn vdd dcompliance
.model dcompliance d(is=1e-12 n=2 rs=1k)

{saves}

.control
set num_threads=1
set appendwrite
compose bias_values values {currents}
set code = 0
while $code < 32
  let bias = bias_values[$code]
  alter ibias dc = $&bias
  op
  write table_core.raw

  let code = $code + 1
  set code = "$&code"
end
.endc
.end
"""

FINGERS = """\
* model  one finger of each role at the core's bias of every code, and the resistor units
.include "{header}"
.param vdd={vdd}

{fingers}

.control
set num_threads=1
{control}
.endc
.end
"""

TRANSISTORS = """\
* model  calibration search, then the transistors' S-parameters
.include "{header}"
.include "{netlist}"
.param vdd={vdd}
.include "{root}/benches/include/fixture.sp"

.control
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include "{root}/benches/include/search.ctl"

.control
set fwd_file = transistors_fwd.raw
set rev_file = transistors_rev.raw
.endc
.include "{root}/benches/include/twoport.ctl"
.end
"""

MODEL = """\
* model  two-pole model at code {code} through the 50-ohm ports
.control
pre_osdi {osdi}
set num_threads=1
.endc

{card}
namp in out 0 gotrim_row

* 50-ohm ports behind the analyser's bias tees
vport1 s1 0 dc 0 ac 0
vport2 s2 0 dc 0 ac 0
cblock1 s1 bt1 1u
cblock2 s2 bt2 1u
rport1 bt1 p1 50
rport2 bt2 p2 50
vprobe1 p1 in 0
vprobe2 p2 out 0

.control
set fwd_file = model_fwd.raw
set rev_file = model_rev.raw
.endc
.include "{root}/benches/include/twoport.ctl"
.end
"""


def fail(text):
    print(f"Error: {text}")
    sys.exit(1)


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    started = time.monotonic()

    # ngspice's notes go to stderr, which would split the echoed lines in one stream
    with open(log, "w") as stream, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=errors)
    output = log.read_text(errors="replace")
    everything = output + notes.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", everything):
        fail(f"ngspice run {name} failed; see {log} and {notes}")
    print(f"{name}: {time.monotonic() - started:.0f} s")
    return output


# ============================================================================
# Table
# ============================================================================

# The DAC's output is the drain current of its fixed cascode and of the five
# bit cascodes. It is read with the sensor on, in the same operating point as
# SNS - TAP, because the cascodes hold it against VBN's small shift.
DAC_OUTPUT = ["xmcf"] + [f"xmc{bit}" for bit in range(5)]


def bias_lines():
    terms = " + ".join(f"abs({model.mos_probe('xdut.xdac', name, 'pfet', 'id')})" for name in DAC_OUTPUT)
    return f"  let ib_a = {terms}"


def table(folder, settings, parts):
    circuit = model.printed(ngspice(folder, "table_circuit", CIRCUIT.format(
        bits=BITS, bias=bias_lines(), **settings)), "circuit")
    if sorted(circuit) != list(model.CODES):
        fail(f"the whole-circuit run printed codes {sorted(circuit)}, not 0 to 31")
    currents = [circuit[code].get("ib_a") for code in model.CODES]
    if any(current is None or not 1e-6 < current < 5e-3 for current in currents):
        fail(f"the DAC currents {currents} are missing or out of range")

    sums = model.probe_sums(parts, "xdut")
    # set appendwrite adds to a file left by an earlier run
    (folder / "table_core.raw").unlink(missing_ok=True)
    ngspice(folder, "table_core", CORE.format(
        currents=" ".join(f"{current:.6g}" for current in currents), saves="\n".join(model.save_lines(sums)),
        **settings))
    try:
        plots = rawfile.read(folder / "table_core.raw")
    except rawfile.RawFileError as error:
        fail(str(error))
    if len(plots) != len(model.CODES):
        fail(f"the core-alone run's raw file holds {len(plots)} operating points, not {len(model.CODES)}")
    core = model.summed(plots, sums)

    output = ngspice(folder, "table_fingers", FINGERS.format(
        fingers="\n".join(model.finger_netlist(parts)), control="\n".join(model.finger_lines(parts, core)), **settings))
    finger = model.printed(output, "finger")
    if sorted(finger) != list(model.CODES):
        fail(f"the finger run printed codes {sorted(finger)}, not 0 to 31")
    ohms = {index: values["ohm"] for index, values in model.printed(output, "unit").items()}
    return [model.row(code, core[code], circuit[code], finger[code], ohms, parts) for code in model.CODES]


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                    "vdd": float(os.environ["SIGNOFF_VDD"]), "root": ROOT}
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        fail(f"{missing} is not set; this bench runs under signoff")
    if not OSDI.is_file():
        fail(f"{OSDI} is missing: run make model")

    try:
        parts = model.core_parts(Path(settings["netlist"]).read_text(errors="replace"))
        rows = table(folder, settings, parts)
    except model.TableError as error:
        fail(str(error))
    model.write_table(folder / "model_table.csv", rows, [
        "Two-pole model table of the extracted core with one row per code",
        "Written by benches/model.py under signoff sim signoff/gotrim.toml model",
        f"Corner {corner} at {settings['vdd']:g} V and {temperature} C",
        "fp1_hz and fp2_hz are the open-loop poles of D1 and OUT with Rf2 loading each node, every other node held at",
        "ground and 50 Ohm on OUT; share1, gd1_s and gout_s are the cascodes' low-frequency figures, not model parameters",
    ])

    # The stub table is made from the file, so it must read back with every
    # row's poles where the row's own elements put them.
    try:
        model.read_table(folder / "model_table.csv")
    except model.TableError as error:
        fail(str(error))

    # transistors at the searched code
    output = ngspice(folder, "transistors", TRANSISTORS.format(**settings))
    search = re.search(r"(?m)^code = (\d+)\s*$", output)
    if not search:
        fail("the operating-point search printed no code")
    code = int(search[1])

    # model at the same code
    card = model.model_card("gotrim_row", rows[code])
    ngspice(folder, "model_ac", MODEL.format(code=code, card=card, osdi=OSDI, root=ROOT))

    try:
        frequency, transistors = benchpost.sweep(folder, "transistors")
        model_frequency, modelled = benchpost.sweep(folder, "model")
        if len(model_frequency) != len(frequency) or abs(model_frequency - frequency).max() > 1e-6 * frequency.max():
            raise twoport.MeasureError("the model and the transistors were swept at different frequencies")
        values = model.figures(frequency, transistors, modelled)
    except (rawfile.RawFileError, twoport.MeasureError) as error:
        fail(str(error))

    row = rows[code]
    print(f"row {code}: gm1 {1e3 * row['gm1_s']:.2f} mS, gm2 {1e3 * row['gm2_s']:.2f} mS, "
          f"poles {row['fp1_hz'] / 1e9:.2f} and {row['fp2_hz'] / 1e9:.2f} GHz")
    # designed S2 capacitance: Cs2's MIM, the wiring on S2 (mostly Cf1's plate), and the whole node with D1 and OUT at ground
    values |= {"s2_cs2_pf": 1e12 * row["cs2_mim_f"], "s2_plate_pf": 1e12 * row["s2_wire_f"],
               "s2_total_pf": 1e12 * (row["cs2_f"] + row["cgs2_f"] + row["cds2_f"])}
    for name, value in {"code": code, **values}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
