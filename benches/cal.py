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

# Reset is released at the end of the supply ramp, as a user may release it
# once VDD is within its range; the FSM's settle count covers the bias start-up.
RAMP_S = 1e-6
RELEASE_S = RAMP_S

# The bench clock runs until 3 us after reset release, past done (about
# 1.9 us of settle count and search), and then stops, so the long settling of IN can take
# large time steps: the extracted core has several hundred devices, and a
# clock edge every 50 ns held a 70 us run to 2 ns steps for tens of minutes.
CLOCK_STOP_S = RELEASE_S + 3e-6
POWER_WINDOW_S = 0.5e-6

# The stated coupling keeps S11 at 10 MHz under -8 dB at any phase of a core
# that just meets its own -8.5 dB budget (twoport.least_coupling gives 6.1 nF,
# rounded up to E12). The core bench prints the least coupling that the core's
# own S11 at 10 MHz needs (coupling_min_nf), which must stay below it. IN then
# settles through M1's gate bias resistor for tens of microseconds (29 to
# 34 us to 1 mV over the corners), so that run is the longest.
STATED = "6.8n"
STATED_F = 6.8e-9
COUPLINGS = {STATED: 70e-6, "1n": 12e-6, "100p": 6e-6}
IN_TOLERANCE_V = 1e-3
APPLICATION_HZ = benchpost.APPLICATION_HZ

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
vclock clock 0 pwl({clock})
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
save all {sensor_currents}
tran 1n {stop} 0 50n uic
write {raw} v(in)
meas tran done_v   find v(done_a) at={stop}
meas tran done_at  when v(done_a)={half} rise=1
meas tran power_a  avg i(vsupply) from={power_from} to={stop}

* current that the sensor passes into the replica drains, RDP and RDN
let replica_a = abs({mpca}) + abs({mcg}) + abs({mpcb})
meas tran replica_idle_a avg replica_a from={power_from} to={stop}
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
set search_watch = "@m.xdut.xsensor.xmpa.msky130_fd_pr__pfet_01v8[delvto]"
.endc
.include "{root}/benches/include/search.ctl"

.control
{alters}
op
let in_op_v = v(in)
print in_op_v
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


# The sensor is a schematic in every view, so its devices keep their names.
SENSOR_DEVICES = {"mpca": "pfet", "mcg": "nfet", "mpcb": "pfet"}
SENSOR_PROBES = {name: f"@m.xdut.xsensor.x{name}.msky130_fd_pr__{kind}_01v8[id]" for name, kind in SENSOR_DEVICES.items()}


def power_up(folder, settings, coupling):
    vdd, stop = settings["vdd"], COUPLINGS[coupling]
    name = f"power_up_{coupling}"
    text = TRANSIENT.format(coupling=coupling, half=vdd / 2, ramp=RAMP_S, release=RELEASE_S, clock=clock(vdd),
                            release_end=RELEASE_S + 0.5e-9, stop=stop, power_from=stop - POWER_WINDOW_S,
                            raw=f"{name}.raw", logic=logic(folder, vdd), sensor_currents=" ".join(SENSOR_PROBES.values()),
                            **SENSOR_PROBES, **settings)
    values = measures(ngspice(folder, name, text), ["done_v", "done_at", "power_a", "replica_idle_a"] + [f"bit{n}" for n in range(5)])
    for n in range(5):
        level = values[f"bit{n}"]
        if 0.1 * vdd < level < 0.9 * vdd:
            fail(f"code bit {n} rests at {level:.3g} V, not at a rail")
    if values["done_v"] < vdd / 2:
        fail(f"done is not asserted at the end of the run with {coupling} coupling")
    values["code"] = sum((values[f"bit{n}"] > vdd / 2) << n for n in range(5))
    values["stop"] = stop
    values["raw"] = folder / f"{name}.raw"
    return values


def settling(run, in_op):
    """Time from done until IN stays within IN_TOLERANCE_V of its operating point."""
    plot = rawfile.read_plot(run["raw"], "tran")
    return twoport.settle_time(plot.scale.real, plot["v(in)"].real, in_op, IN_TOLERANCE_V, run["done_at"])


def clock(vdd):
    """PWL points of the 10 MHz clock, rising at 50 ns, stopping low at CLOCK_STOP_S."""
    points, start = ["0 0"], 50e-9
    while start < CLOCK_STOP_S:
        points += [f"{start:.6g} 0", f"{start + 0.5e-9:.6g} {vdd}", f"{start + 50e-9:.6g} {vdd}", f"{start + 50.5e-9:.6g} 0"]
        start += 100e-9
    return " ".join(points)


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

    runs = {coupling: power_up(folder, settings, coupling) for coupling in COUPLINGS}
    stated = runs[STATED]

    # search and AC at the code settled with the stated coupling
    alters = "\n".join(f"alter vb{n} dc = {settings['vdd'] if stated['code'] >> n & 1 else 0}" for n in range(5))
    output = ngspice(folder, "ac", AC.format(alters=alters, **settings))
    search = re.search(r"(?m)^code = (\d+)", output)
    if not search:
        fail("the operating-point search printed no code")
    in_op = measures(output, ["in_op_v"])["in_op_v"]

    try:
        frequency, s = benchpost.sweep(folder, "cal")
        gain = benchpost.s21_db(frequency, s)
        bandwidth = twoport.bandwidth(frequency, s[:, 1, 0], benchpost.REFERENCE_HZ)
        s11 = twoport.worst_db(frequency, s[:, 0, 0], *benchpost.MATCH_BAND_HZ)[0]
        s22 = twoport.worst_db(frequency, s[:, 1, 1], *benchpost.MATCH_BAND_HZ)[0]
        pin = twoport.at(frequency, s[:, 0, 0], APPLICATION_HZ)
        application = {
            "s11_app_10mhz_db": float(twoport.db(twoport.coupled_match(pin, APPLICATION_HZ, STATED_F))),
            "s11_app_worst_10mhz_db": twoport.worst_phase_db(abs(pin), APPLICATION_HZ, STATED_F),
            "s11_app_1n_10mhz_db": float(twoport.db(twoport.coupled_match(pin, APPLICATION_HZ, 1e-9))),
        }
        settle = settling(stated, in_op)
    except (rawfile.RawFileError, twoport.MeasureError) as error:
        fail(str(error))

    # power is read only once IN has settled
    power_from = stated["stop"] - POWER_WINDOW_S
    if stated["done_at"] + settle > power_from:
        fail(f"IN settles {settle * 1e6:.3g} us after done, after the power window opens at {power_from * 1e6:.3g} us")

    code_search = int(search[1])
    figures = {
        "code": stated["code"],
        "done": 1.0,
        "done_after_release_us": (stated["done_at"] - RELEASE_S) * 1e6,
        "s21_db": gain,
        "s11_max_db": s11,
        "s22_max_db": s22,
        "bw_ghz": bandwidth / 1e9,
        "power_mw": -stated["power_a"] * settings["vdd"] * 1e3,
        "in_settle_us": settle * 1e6,
        "replica_idle_ua": abs(stated["replica_idle_a"]) * 1e6,
        **application,
        "code_1n": runs["1n"]["code"],
        "code_100p": runs["100p"]["code"],
        "code_search": code_search,
        # every settled code against the search's
        "code_offset_lsb": max(abs(run["code"] - code_search) for run in runs.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
