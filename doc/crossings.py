# ----------------------------------------------------------------------------
# crossings.py  writes doc/crossings.md from the crossing runs
# ----------------------------------------------------------------------------

import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/gotrim_crossings.toml"
OUTPUT = ROOT / "doc" / "crossings.md"
BENCHES = ("sparams", "oppoint", "cmp", "wires", "startup")

# column, figure, format
COLUMNS = [
    ("code", "sparams.code", "{:.0f}"),
    ("s21_db", "sparams.s21_db", "{:.2f}"),
    ("bw_ghz", "sparams.bw_ghz", "{:.2f}"),
    ("s11_max_db", "sparams.s11_max_db", "{:.2f}"),
    ("s22_max_db", "sparams.s22_max_db", "{:.2f}"),
    ("k_min", "sparams.k_min", "{:.2f}"),
    ("mirror_ratio", "oppoint.m1_mirror_ratio", "{:.3f}"),
    ("sat_margin_mv", "oppoint.sat_margin_mv", "{:.0f}"),
    ("offset_mv", "cmp.offset_mv", "{:.2f}"),
    ("wired_s11_db", "wires.s11_max_db", "{:.2f}"),
    ("startup_us", "startup.startup_us", "{:.2f}"),
]

# The DAC span and the match budget have no rows of their own, so the
# architecture's budgets stand in: codes 2 to 29, and S11 0.5 dB inside its
# limit with and without the track estimates, at every corner and crossing.
OWN_LIMITS = {
    "sparams.code": [("dac_span", 2, 29)],
    "sparams.s11_max_db": [("s11_budget", None, -8.5)],
    "wires.s11_max_db": [("s11_budget", None, -8.5)],
}


def fail(text):
    print(f"Error: {text}", file=sys.stderr)
    sys.exit(1)


def load(path, seen=()):
    """Corners, benches and rows of a configuration and everything it includes."""
    if path in seen:
        fail(f"{path} includes itself")
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    found = {"corner": [], "bench": [], "spec": []}
    if "include" in data:
        for key, items in load(data["include"], seen + (path,)).items():
            found[key] += items
    for key in found:
        found[key] += data.get(key, [])
    return found


def limits(rows, figure, corner):
    """(row, min, max) of every row that judges figure at corner."""
    chosen = list(OWN_LIMITS.get(figure, []))
    for row in rows:
        if row.get("figure") != figure or row.get("stretch"):
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        chosen.append((row["name"], row.get("min"), row.get("max")))
    return chosen


# Runs of one corner and bench each, four at a time, every one in a folder
# of its own
OUT = ROOT / "build" / "crossings"
WORKERS = 4
stalled = []


def figures(bench, corner):
    """Every name = number that the bench's deck and post script printed at one corner."""
    # Every transient in the benches is bounded by a count of time points, so
    # a run ends by itself; one that reached its bound prints no figures.
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(OUT / corner / bench)],
                          cwd=ROOT, capture_output=True, text=True)
    if "SIGNOFF ERROR" in done.stdout + done.stderr:
        fail(f"signoff sim {bench} at {corner}: {(done.stdout + done.stderr).strip().splitlines()[-1]}")
    folder = OUT / corner / bench / "spec" / bench / corner
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for key, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace")):
                try:
                    values[f"{bench}.{key.lower()}"] = float(value)
                except ValueError:
                    pass
    if not values:
        stalled.append(f"{bench} at {corner} printed no figures (see {folder.relative_to(ROOT)})")
    return values


def cell(value, form, bounds):
    if value is None:
        return "not measured"
    text = form.format(value)
    missed = [row for row, low, high in bounds
              if (low is not None and value < low) or (high is not None and value > high)]
    return f"**{text}** (misses {', '.join(missed)})" if missed else text


def main():
    setup = load(CONFIG)
    names = {bench["name"] for bench in setup["bench"]}
    if missing := [bench for bench in BENCHES if bench not in names]:
        fail(f"{CONFIG} has no bench {', '.join(missing)}; the crossings need {', '.join(BENCHES)}")
    own = tomllib.loads((ROOT / CONFIG).read_text())
    corners = own.get("corner", [])
    if not corners:
        fail(f"{CONFIG} names no corner of its own")

    pairs = [(bench, corner["name"]) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(pairs, pool.map(lambda pair: figures(*pair), pairs)))
    rows, unmeasured = [], 0
    for corner in corners:
        values = {}
        for bench in BENCHES:
            values.update(found[(bench, corner["name"])])
        line = [corner["name"]]
        for _, figure, form in COLUMNS:
            value = values.get(figure)
            unmeasured += value is None
            line.append(cell(value, form, limits(setup["spec"], figure, corner["name"])))
        rows.append(line)
        print(f"{corner['name']}: " + ", ".join(f"{column} {text}" for (column, _, _), text in zip(COLUMNS, line[1:])), flush=True)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    text = [
        "# Crossings",
        "",
        f"This file is generated by `doc/crossings.py` (`make crossings`). Do not edit it. It was written on {stamp} "
        f"from commit {commit or 'unknown'}{' with uncommitted changes' if dirty else ''}, on the extracted core and the "
        f"other cells' schematics, "
        f"by `signoff sim {CONFIG}` with the benches {' and '.join(BENCHES)} once at each corner.",
        "",
        "## 1. Corners",
        "",
        "The crossings lie outside the five locked corners and run outside CI.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = corner.get("res", "typical")
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    text += [
        "",
        "## 2. Figures",
        "",
        "The table below gives each corner's figures. A figure in bold misses the row named beside it, "
        "dac_span is the architecture's budget of codes 2 to 29, s11_budget its match budget of −8.5 dB, and wired_s11_db "
        "the worst S11 of the wires bench, with the layout's track estimates in series.",
        "",
        "| Corner | " + " | ".join(column for column, _, _ in COLUMNS) + " |",
        "|---|" + "---|" * len(COLUMNS),
    ]
    text += ["| " + " | ".join(line) + " |" for line in rows]
    if stalled:
        text += ["", "## 3. Runs that gave no figures", "", "These runs are the reason for the cells that read not measured:", ""]
        text += [f"- {entry}" for entry in stalled]
    OUTPUT.write_text("\n".join(text) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    if unmeasured:
        fail(f"{unmeasured} figures were not measured; the table says which")
    return 0


if __name__ == "__main__":
    sys.exit(main())
