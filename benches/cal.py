#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal.py  power-up calibration of the whole block, then AC
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from gotrim import benchpost, rawfile, twoport

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "gotrim_fsm_cosim.so"

RAMP_S = 1e-6
RELEASE_S = 2e-6
SETTLE_S = 5e-6
STOP_S = 9.5e-6

TRANSIENT = """\
* cal  power-up and calibration with {coupling} coupling
.include "{header}"
.include "{netlist}"
.include "{root}/spice/gotrim.spice"

xdut vdd 0 in out iref clk d0 d1 d2 d3 d4 en cmp gotrim

* supply ramp and reference
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref    iref 0 dc 20u pwl(0 0 {ramp} 20u)

* 10 MHz bench clock with 0.5 ns edges through 50 Ohm, reset release
vclock clock 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclock clock clk 50
vreset reset_n 0 pwl(0 0 {release} 0 {release_end} {vdd})

* application ports: coupling capacitors into 50 Ohm
cin  in  p1 {coupling}
cout out p2 {coupling}
rsource p1 0 50
rload   p2 0 50

{logic}

.control
set num_threads=1
tran 1n {stop} 0 2n uic
meas tran done_v   find v(done_a) at={stop}
meas tran done_at  when v(done_a)={half} rise=1
meas tran power_a  avg i(vsupply) from={power_from} to={stop}
meas tran in_early find v(in) at={power_from}
meas tran in_late  find v(in) at={stop}
meas tran bit0 find v(d0) at={stop}
meas tran bit1 find v(d1) at={stop}
meas tran bit2 find v(d2) at={stop}
meas tran bit3 find v(d3) at={stop}
meas tran bit4 find v(d4) at={stop}
.endc
.end
"""

AC = """\
* cal  search from operating points, then AC at the settled code
.include "{header}"
.include "{netlist}"
.param vdd={vdd}
.include "{root}/benches/include/fixture.sp"

.control
set search_watch = "@m.xdut.xsensor.xmra.msky130_fd_pr__nfet_01v8[delvto]"
.endc
.include "{root}/benches/include/search.ctl"

.control
{alters}
set fwd_file = cal_fwd.raw
set rev_file = cal_rev.raw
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
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", output):
        fail(f"ngspice run {name} failed; see {log}")
    return output


def measures(output, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", output)
        if not match:
            fail(f"the measure {name} found nothing")
        found[name] = float(match[1])
    return found


def power_up(folder, settings, coupling):
    vdd = settings["vdd"]
    text = TRANSIENT.format(coupling=coupling, half=vdd / 2, ramp=RAMP_S, release=RELEASE_S,
                            release_end=RELEASE_S + 0.5e-9, stop=STOP_S, power_from=STOP_S - 0.5e-6,
                            logic=logic(folder, vdd), **settings)
    values = measures(ngspice(folder, f"power_up_{coupling}", text),
                      ["done_v", "done_at", "power_a", "in_early", "in_late"] + [f"bit{n}" for n in range(5)])
    for n in range(5):
        level = values[f"bit{n}"]
        if 0.1 * vdd < level < 0.9 * vdd:
            fail(f"code bit {n} rests at {level:.3g} V, not at a rail")
    values["code"] = sum((values[f"bit{n}"] > vdd / 2) << n for n in range(5))
    return values


def logic(folder, vdd):
    # ngspice lowers the case of some paths, so the model is linked here
    if not COSIM.is_file():
        fail(f"{COSIM} is missing: run make cosim")
    link = folder / "fsm_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    return LOGIC.format(vdd=vdd, half=vdd / 2)


LOGIC = """\
* calibration logic through d_cosim, outputs driven through 200 Ohm
atodigital [clk reset_n cmp] [clk_d reset_d cmp_d] todigital
.model todigital adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)
afsm [clk_d reset_d cmp_d] [code4_d code3_d code2_d code1_d code0_d en_d done_d] fsm
.model fsm d_cosim(simulation="./fsm_cosim.so" delay=100p)
atoanalog [code4_d code3_d code2_d code1_d code0_d en_d done_d] [q4 q3 q2 q1 q0 qen done_a] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=1n t_fall=1n)
rq4  q4  d4 200
rq3  q3  d3 200
rq2  q2  d2 200
rq1  q1  d1 200
rq0  q0  d0 200
rqen qen en 200
rdone done_a 0 1meg
"""


def main():
    try:
        settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                    "vdd": float(os.environ["SIGNOFF_VDD"]), "root": ROOT}
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; this bench runs under signoff")

    wide = power_up(folder, settings, "1n")
    narrow = power_up(folder, settings, "100p")

    alters = "\n".join(f"alter vb{n} dc = {settings['vdd'] if wide['code'] >> n & 1 else 0}" for n in range(5))
    output = ngspice(folder, "ac", AC.format(alters=alters, **settings))
    search = re.search(r"(?m)^code = (\d+)", output)
    if not search:
        fail("the operating-point search printed no code")

    try:
        frequency, s = benchpost.sweep(folder, "cal")
        gain = benchpost.s21_db(frequency, s)
        bandwidth = twoport.bandwidth(frequency, s[:, 1, 0], benchpost.REFERENCE_HZ)
        s11 = twoport.worst_db(frequency, s[:, 0, 0], *benchpost.MATCH_BAND_HZ)[0]
        s22 = twoport.worst_db(frequency, s[:, 1, 1], *benchpost.MATCH_BAND_HZ)[0]
    except (rawfile.RawFileError, twoport.MeasureError) as error:
        fail(str(error))

    settle = abs(wide["in_late"] - wide["in_early"]) / abs(wide["in_late"]) * 100
    figures = {
        "code": wide["code"],
        "done": float(wide["done_v"] > settings["vdd"] / 2),
        "done_us": wide["done_at"] * 1e6,
        "s21_db": gain,
        "s11_max_db": s11,
        "s22_max_db": s22,
        "bw_ghz": bandwidth / 1e9,
        "power_mw": -wide["power_a"] * settings["vdd"] * 1e3,
        "in_drift_pct": settle,
        "code_100p": narrow["code"],
        "code_search": int(search[1]),
        # the settled codes, with 1 nF and 100 pF, against the search's
        "code_offset_lsb": max(abs(wide["code"] - int(search[1])),
                               abs(narrow["code"] - int(search[1]))),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
