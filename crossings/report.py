"""Collect the crossings' runs into docs/crossings.md.

`make crossings` runs `signoff sim crossings/clivern_crossings.toml BENCH --corner C --out
build/crossings/BENCH_C` for each bench and crossing, and keeps beside each out folder the console
(BENCH_C.log), the exit status (BENCH_C.rc) and the seconds it took (BENCH_C.seconds). This script
judges nothing itself: the figures are what the benches printed (each run's run.log), the verdicts are
signoff's (each run's spec/values.csv against the configuration's rows, whose console line must agree),
and a run that signoff voided is written down with the first error line of its log. Then the misses,
with the operating-point figures that point at the cause, and crossings/reading.md, if there is one.
"""
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/clivern_crossings.toml")
RUNS = Path("build/crossings")
OUT = Path("docs/crossings.md")
READING = Path("crossings/reading.md")

# The figures shown in each bench's table, in order (every other printed figure stays in run.log).
SHOWN = {
    "bias_op": ["iref_headroom_v", "min_margin_v", "margin_units_s", "margin_units_p", "vbn_s_v", "vbp_s_v",
                "vbn_p_v", "vbp_p_v", "shift_mv", "i_vbn_s_ua", "i_vbn_p_ua", "i_vbp_ua", "bias_power_mw"],
    "inbuf": ["lead_ps", "lead_load_ps", "rise_s0_ps", "rise_p0_ps", "fall_s0_ps", "fall_p0_ps", "power_mw"],
    "cell": ["t1_ps", "t2_ps", "lsb_ps", "ret_ns"],
    "arb_dev": ["q_prev", "q_dec", "q_hold", "pin_skew_ps", "resolve_ns", "energy_fj"],
    "kick": ["kick_vbn_s_mv", "kick_vbp_s_mv", "kick_vbn_p_mv", "kick_vbp_p_mv", "kick_max_mv"],
}
BLOCK = {"bias_op": "tdc_bias", "inbuf": "tdc_inbuf", "cell": "vdl_cell", "arb_dev": "vdl_arb",
         "kick": "tdc_bias with vdl_array"}
PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
ERROR = re.compile(r"error|failed|too small|aborted|singular|not available|no such", re.I)


def number(text):
    """A figure as the table shows it: four significant digits, -0 as 0."""
    value = float(text)
    return "0" if value == 0 else f"{value:.4g}"


def figures(log):
    """Every `name = number` that ngspice printed in one run's log (a later value of a name wins)."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def first_error(log):
    """The log's first 'Error' line (with ngspice's 'trouble with node' line, if any), else its first complaint."""
    if not log.exists():
        return None
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    errors = [line for line in lines if line.lower().startswith("error")]
    trouble = [line for line in lines if "trouble with node" in line]
    if errors:
        return "; ".join([errors[0]] + trouble[:1])
    return next((line for line in lines if ERROR.search(line)), None)


def setting(where, corner):
    """The at-part of a where ('ss_hv_cold tp=0 ts=15' -> 'tp=0 ts=15'); '' for the deck's own values."""
    assert where == corner or where.startswith(corner + " "), (where, corner)
    return where[len(corner):].strip()


def read_run(bench, corner):
    """One `signoff sim` run: its settings, each setting's figures or failure, the row values, the row lines."""
    stem = RUNS / f"{bench}_{corner}"
    run = {"ran": False, "settings": {}, "values": {}, "rows": {}, "seconds": None, "note": None}
    console = stem.with_suffix(".log")
    if not console.exists():
        run["note"] = f"not run: {console} is missing"
        return run
    run["ran"] = True
    run["rc"] = int(stem.with_suffix(".rc").read_text()) if stem.with_suffix(".rc").exists() else None
    if stem.with_suffix(".seconds").exists():
        run["seconds"] = int(stem.with_suffix(".seconds").read_text())
    lines = console.read_text(errors="replace").splitlines()
    head = re.compile(rf"^{re.escape(bench)} ({re.escape(corner)}(?: [\w.]+=\S+)*): (.*)$")
    for line in lines:
        match = head.match(line)
        if match:
            where, said = match.groups()
            log = stem / "spec" / bench / where.replace(" ", "_").replace("=", "_") / "run.log"
            entry = {"where": where, "log": log}
            if re.match(r"\w+=", said):
                entry["figures"] = figures(log)
            else:
                entry["failure"] = first_error(log) or said
                entry["said"] = said
            run["settings"][setting(where, corner)] = entry
        match = re.match(r"^row (\w+), (.*)$", line)
        if match:
            run["rows"][match.group(1)] = match.group(2)
    if not run["settings"]:
        # signoff stopped before any run (a configuration or netlist error): its last words are the error.
        run["note"] = "failed to run: " + (next((l for l in reversed(lines) if l.strip()), "no output"))
    values = stem / "spec" / "values.csv"
    if values.exists():
        for line in values.read_text().splitlines()[1:]:
            row, where, value, _unit, _netlist = line.split(",")
            run["values"][(row, setting(where, corner))] = float(value)
    return run


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def verdict(row, value):
    """Met, or by how much the value misses the row's bar (the bar is signoff's; this says by how much)."""
    if "min" in row and value < row["min"]:
        return False, f"misses {row['name']} by {number(row['min'] - value)} {row.get('unit', '')}".rstrip()
    if "max" in row and value > row["max"]:
        return False, f"misses {row['name']} by {number(value - row['max'])} {row.get('unit', '')}".rstrip()
    return True, "works"


ORDER = ["ts", "tp", "pskew", "skew"]


def same(a, b):
    return a == b or abs(a - b) <= 1e-6 * max(abs(a), abs(b))


def combos_of(row):
    """The at-combinations of one row, each a tuple of (name, value); () for the deck's own values."""
    if "at" not in row:
        return [()]
    combos = [()]
    for name in sorted(row["at"], key=lambda n: (ORDER.index(n) if n in ORDER else len(ORDER), n)):
        values = row["at"][name] if isinstance(row["at"][name], list) else [row["at"][name]]
        combos = [c + ((name, float(v)),) for c in combos for v in values]
    return combos


def settings_of(rows, bench):
    """The settings that the rows of one bench make signoff run, the deck's own values first."""
    found = []
    for row in rows:
        if row["figure"].split(".")[0] == bench:
            found += [c for c in combos_of(row) if not any(c == f for f in found)]
    return sorted(found, key=lambda c: (len(c), c))


def label(combo):
    words = {"ts": "trim_s", "tp": "trim_p", "pskew": "previous skew", "skew": "skew"}
    def show(name, value):
        return f"{words.get(name, name)} {value * 1e12:g} ps" if "skew" in name else f"{words.get(name, name)} {value:g}"
    return ", ".join(show(n, v) for n, v in combo) if combo else "the deck's own values"


def row_applies(row, combo):
    return any(len(c) == len(combo) and all(n == m and same(v, w) for (n, v), (m, w) in zip(c, combo))
               for c in combos_of(row))


def find_setting(run, combo):
    """The run's entry for one combination: signoff prints 15 for ts=15 and 6e-11 for pskew=6e-11."""
    for key, entry in run["settings"].items():
        pairs = dict(part.split("=") for part in key.split()) if key else {}
        if set(pairs) == {n for n, _ in combo} and all(same(float(pairs[n]), v) for n, v in combo):
            return key, entry
    return None, None


def main():
    config = tomllib.loads(CONFIG.read_text())
    corners = [c["name"] for c in config["corner"]]
    benches = [b["name"] for b in config["bench"]]
    rows = config["spec"]
    start_end = [RUNS / "start", RUNS / "end"]
    minutes = None
    if all(p.exists() for p in start_end):
        minutes = (int(start_end[1].read_text()) - int(start_end[0].read_text())) / 60

    out = ["Generated by crossings/report.py (run by `make crossings`) from the runs in build/crossings; "
           "do not edit by hand.", "",
           "# clivern: the block benches at the crossings", ""]
    out += [
        "The specification asks, before the corners count as closed, for each block's shortest bench to run once, "
        "outside CI, at the crossings that its ranges allow (specification, The sign-off check). The architecture "
        "names them (architecture, Corners). Every figure below is from the schematic except the kick bench's, whose "
        "load is the array of the drawn vdl_stage's extraction (capacitance only) around tdc_bias's schematic: "
        "each column is one run of",
        "",
        "    signoff sim crossings/clivern_crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH_CROSSING",
        "",
        "at the crossing that heads the column, with fixed seeds (seed 1, no mismatch samples), one ngspice thread "
        "a run and at most two runs at once. The bars are the rows of crossings/clivern_crossings.toml: the "
        "project's own rows where it has them (bias_headroom, iref_headroom, bias_kick), else the architecture's "
        "budgets (architecture, Budgets and Timing of one conversion); signoff judged each run against them. "
        "A row's trim or skew settings made signoff run a bench at each of them; they are rows of its table. "
        "tt is CI's typical corner, run as the reference column (signoff accepts no configuration of kind analog "
        "without it).",
        ""]
    if minutes is not None:
        out += [f"The whole target took {minutes:.1f} minutes on this run.", ""]
    out += ["| crossing | transistors | vdd (V) | temp (C) | res, cap, hbt |", "|---|---|---|---|---|"]
    for c in config["corner"]:
        passives = ", ".join(c.get(k, "typ") for k in ("res", "cap", "hbt"))
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {passives} |")
    out.append("")
    out += ["The encoder (tdc_enc) has no bench here: it is logic, simulated as RTL in Icarus, and no transistor "
            "corner bears on it (its flow times the kit's slow and fast Liberty corners itself).", ""]

    misses, failures, counts = [], [], {"works": 0, "misses": 0, "failed": 0}
    missed_rows = set()
    runs = {(b, c): read_run(b, c) for b in benches for c in corners}
    for bench in benches:
        bench_rows = [r for r in rows if r["figure"].split(".")[0] == bench]
        out += [f"## {bench} ({BLOCK.get(bench, bench)})", ""]
        deck = next(b for b in config["bench"] if b["name"] == bench).get("deck", "")
        out += [f"Deck {deck}. Bars: " + "; ".join(
            f"{r['name']} {limit_text(r)}" + (" (stretch: printed only)" if r.get("stretch") else "")
            for r in bench_rows) + ".", ""]
        out += ["| setting | figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
        for combo in settings_of(rows, bench):
            name = label(combo)
            cells = {}
            for corner in corners:
                run = runs[(bench, corner)]
                key, entry = find_setting(run, combo)
                cells[corner] = (run, key, entry)
            status = []
            for corner in corners:
                run, key, entry = cells[corner]
                if run["note"]:
                    status.append(run["note"])
                elif entry is None:
                    status.append("failed to run: signoff printed no run at this setting")
                elif "failure" in entry:
                    status.append(f"failed to run: {entry['failure']}")
                else:
                    status.append("ran")
            out.append(f"| {name} | run | " + " | ".join(status) + " |")
            for fig in SHOWN.get(bench, []):
                shown = []
                for corner in corners:
                    run, key, entry = cells[corner]
                    value = entry.get("figures", {}).get(fig) if entry else None
                    shown.append(number(value) if value is not None else "-")
                out.append(f"| {name} | {fig} | " + " | ".join(shown) + " |")
            if bench == "bias_op":
                least = []
                for corner in corners:
                    run, key, entry = cells[corner]
                    margins = {k[len("margin_"):]: v for k, v in (entry or {}).get("figures", {}).items()
                               if k.startswith("margin_") and not k.startswith("margin_units")}
                    three = sorted(margins.items(), key=lambda kv: kv[1])[:3]
                    least.append(", ".join(f"{d} {number(v)}" for d, v in three) if three else "-")
                out.append(f"| {name} | least three device margins (V) | " + " | ".join(least) + " |")
            for row in bench_rows:
                if not row_applies(row, combo):
                    continue
                said = []
                for corner in corners:
                    run, key, entry = cells[corner]
                    if entry is None or "failure" in entry or run["note"]:
                        said.append("failed to run")
                        counts["failed"] += 1
                        failures.append((bench, corner, name, status[corners.index(corner)]))
                        continue
                    value = run["values"].get((row["name"], key))
                    if value is None:
                        said.append("not measured")
                        counts["failed"] += 1
                        failures.append((bench, corner, name, f"{row['name']} not measured"))
                        continue
                    met, words = verdict(row, value)
                    signoff_says = run["rows"].get(row["name"], "")
                    if met is False and signoff_says.startswith("met"):
                        sys.exit(f"{bench} {corner}: {words}, but signoff says row {row['name']}, {signoff_says}")
                    if row.get("stretch") and not met:
                        words += " (stretch: printed only)"
                    said.append(words)
                    counts["works" if met else "misses"] += 1
                    if not met:
                        misses.append((bench, corner, name, row, value, entry))
                        missed_rows.add((bench, corner, row["name"]))
                out.append(f"| {name} | verdict, {row['name']} | " + " | ".join(said) + " |")
        out += ["", "Seconds and exit status of each `signoff sim` (1 where a row was missed or a run voided): "
                + ", ".join(f"{c} {runs[(bench, c)]['seconds']} s (exit {runs[(bench, c)].get('rc')})" for c in corners)
                + ".", ""]

    # signoff's own line for each row and run must agree: a row it calls missed has a miss in the table.
    for (bench, corner), run in runs.items():
        for row_name, said in run["rows"].items():
            if said.startswith("missed") and (bench, corner, row_name) not in missed_rows:
                sys.exit(f"{bench} {corner}: signoff says row {row_name}, {said}, but no value in values.csv misses it")
    out += ["## Misses and failures", ""]
    if not misses and not failures:
        out += ["None: every bench ran and met every bar at every crossing.", ""]
    for bench, corner, name, row, value, entry in misses:
        figs = entry["figures"]
        evidence = ""
        if bench == "bias_op":
            margins = sorted(((k, v) for k, v in figs.items() if k.startswith("margin_")), key=lambda kv: kv[1])
            evidence = "; least Vds - Vdsat: " + ", ".join(f"{k[7:]} {number(v)} V" for k, v in margins[:3])
        elif bench == "kick":
            lines = {k: v for k, v in figs.items() if k.startswith("kick_v")}
            worst = max(lines, key=lines.get)
            evidence = f"; the largest is on {worst[5:-3]} ({number(lines[worst])} mV)"
        elif bench == "cell":
            evidence = f"; t1 {number(figs['t1_ps'])} ps, t2 {number(figs['t2_ps'])} ps"
        elif bench == "arb_dev":
            evidence = f"; q_prev {number(figs['q_prev'])} V, pin skew {number(figs['pin_skew_ps'])} ps"
        out.append(f"- {BLOCK.get(bench, bench)} ({bench}) at {corner}, {name}: {verdict(row, value)[1]} "
                   f"({row['figure']} = {number(value)} {row.get('unit', '')}, bar {limit_text(row)})"
                   + (" (stretch: printed only)" if row.get("stretch") else "") + evidence + ".")
    for bench, corner, name, what in failures:
        out.append(f"- {BLOCK.get(bench, bench)} ({bench}) at {corner}, {name}: {what}.")
    out.append("")
    out += [f"Verdicts: {counts['works']} works, {counts['misses']} misses, {counts['failed']} failed to run.", ""]
    if READING.exists():
        out += [READING.read_text().rstrip(), ""]
    OUT.write_text("\n".join(out))
    print(f"{OUT}: {counts['works']} works, {counts['misses']} misses, {counts['failed']} failed to run")


if __name__ == "__main__":
    main()
