#!/usr/bin/env python3
"""arb_dev.py: threshold search for the vdl_arb arbiter (design bench, feeds arbiter_offset and valid_time).

Runs benches/arb_dev.sp with ngspice directly, one thread a run, in build/arb_dev/CORNER/prevN (one folder
per worker, at most two simulations at once). For a previous bit of 0 and of 1 (set by the first
conversion) it bisects the skew of the second conversion until the bracket is narrower than --tol ps.

Prints, as `name = value`:
  tsu_after0_ps, tsu_after1_ps  threshold skew at the pins (D before CLK) after a previous 0 / 1
  tsu_ps                        their mean; hyst_ps = tsu_after1_ps - tsu_after0_ps
  resolve_ns                    worst CLK-50%-to-q-settled time of the bracket ends (each within tol of
                                the threshold) and of the runs at threshold +- 0.05 ps
  energy_fj, power40_mw         worst supply energy per conversion of those runs, and 40 arbiters at 40 MS/s

--pinload runs no search: the pin-load check. With the previous bit 0 and 1 it runs D 200 ps before,
30 ps before and 50 ps after CLK (source skews +200, +30, -50 ps) and prints the source-to-pin delay of the
chain-like drivers into clk and into d and how far each moves (clk_delay_spread_ps, d_delay_spread_ps;
the array wants under about 0.1 ps).

--energy runs no search: the energy of conversions far from the threshold (source skews +100 and -100 ps,
each after the opposite previous bit, so q changes), which sets the power row; the search's energy_fj is that
of near-threshold conversions, where the decision nodes sit metastable for a while.

--fskew F (ps) launches the falling clk edge F ps after the falling d edge in both conversions (default 0):
q must hold (held = 1) whichever input falls first, as in the array where the chains return low at
different rates.

Usage: python3 benches/arb_dev.py [--corner tt] [--tol 0.01] [--cells NETLIST --tag NAME] [--pinload] [--energy]
       [--fskew PS]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The project's corners (signoff/clivern.limits.toml): process, vdd, temperature, passives.
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}
NUM = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


def header(corner):
    proc, vdd, temp, pas = CORNERS[corner]
    return "\n".join([
        f"* arb_dev.py run at {corner}, {vdd} V, {temp} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{proc}",
        f".lib {MODELS}/cornerCAP.lib cap_{pas}",
        ".option seed=1 method=gear reltol=1e-4 trtol=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".include cells.spice",
        f".include {STDCELL}",
    ]) + "\n"


CELLS = os.path.join(ROOT, "build/xschem/vdl_arb.spice")
FSKEW = 0.0  # falling clk edge minus falling d edge, ps


def cells_text():
    """vdl_arb as a subcircuit: xschem comments out the top .subckt/.ends lines."""
    out = []
    for line in open(CELLS):
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip().lower() == ".end":
            continue
        out.append(line)
    return "".join(out)


def spiceinit():
    src = open(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit").read()
    return "set num_threads=1\n" + src


class Runner:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write(spiceinit())
        with open(os.path.join(folder, "cells.spice"), "w") as f:
            f.write(cells_text())
        lines = open(os.path.join(ROOT, "benches/arb_dev.sp")).read().splitlines()
        self.body = [l for l in lines[1:] if not l.startswith(".param skew=")
                     and not l.startswith(".param pskew=") and not l.startswith(".param fskew=")]
        self.title = lines[0]
        self.n = 0

    def run(self, skew_ps, pskew_ps):
        self.n += 1
        deck = [self.title, header(self.corner).rstrip(),
                f".param skew={skew_ps:.4f}p", f".param pskew={pskew_ps:.4f}p",
                f".param fskew={FSKEW:.4f}p"] + self.body
        path = os.path.join(self.folder, "run.sp")
        with open(path, "w") as f:
            f.write("\n".join(deck) + "\n")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.folder, env=env,
                           capture_output=True, text=True, timeout=600)
        log = p.stdout + p.stderr
        with open(os.path.join(self.folder, f"run{self.n:02d}.log"), "w") as f:
            f.write(log)
        vals = {}
        for line in log.splitlines():
            m = NUM.match(line)
            if m:
                vals[m.group(1)] = float(m.group(2))
        need = ("q_dec", "q_prev", "q_hold", "pin_skew_ps", "resolve_ns", "energy_fj", "clk_delay_ps",
                "d_delay_ps")
        if p.returncode != 0 or any(k not in vals for k in need) or "rror" in log:
            sys.exit(f"arb_dev.py: ngspice failed at skew {skew_ps} ps in {self.folder} (run{self.n:02d}.log)")
        vals["skew_ps"] = skew_ps
        vals["vdd"] = CORNERS[self.corner][1]
        return vals


def bit(v):
    return 1 if v["q_dec"] > v["vdd"] / 2 else 0


def search(runner, prev, lo, hi, tol, result):
    """Bisection on the source skew; prev = previous bit, made by a first conversion at the bracket's
    end that gives that bit."""
    pskew = hi if prev else lo
    rlo, rhi = runner.run(lo, pskew), runner.run(hi, pskew)
    for r in (rlo, rhi):
        got = 1 if r["q_prev"] > r["vdd"] / 2 else 0
        if got != prev:
            raise RuntimeError(f"arb_dev.py: first conversion gave {got}, wanted {prev}")
    if bit(rlo) != 0 or bit(rhi) != 1:
        raise RuntimeError(f"arb_dev.py: bracket {lo}..{hi} ps does not hold the threshold (prev {prev})")
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        r = runner.run(mid, pskew)
        if bit(r):
            hi, rhi = mid, r
        else:
            lo, rlo = mid, r
    mid = 0.5 * (lo + hi)
    # source skew to pin skew: the pin delays do not depend on the skew
    off = 0.5 * ((rlo["pin_skew_ps"] - rlo["skew_ps"]) + (rhi["pin_skew_ps"] - rhi["skew_ps"]))
    near = [runner.run(mid - 0.05, pskew), runner.run(mid + 0.05, pskew)]
    runs = [rlo, rhi] + near
    held = all(abs(r["q_hold"] - r["q_dec"]) < 0.1 * r["vdd"] for r in runs)
    result[prev] = dict(tsu=mid + off, resolve=max(r["resolve_ns"] for r in runs),
                        energy=max(r["energy_fj"] for r in runs), held=held, runs=runner.n,
                        bits=[bit(r) for r in near])


def pinload(base, corner, lo, hi):
    """Pin-load check: source-to-pin delays at three skews, after a previous 0 and a previous 1."""
    rows = {}
    errors = []

    def work(p):
        try:
            r = Runner(corner, os.path.join(base, f"pin{p}"))
            rows[p] = [(sk, r.run(sk, hi if p else lo)) for sk in (200.0, 30.0, -50.0)]
        except BaseException as e:
            errors.append(str(e))

    threads = [threading.Thread(target=work, args=(p,)) for p in (0, 1)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors or len(rows) != 2:
        sys.exit("; ".join(errors) or "arb_dev.py: a pin-load run failed")
    print(f"corner = {corner}")
    allc, alld = [], []
    for p in (0, 1):
        for sk, v in rows[p]:
            print(f"prev{p}_skew{sk:+.0f}: clk_delay_ps = {v['clk_delay_ps']:.3f}  d_delay_ps = {v['d_delay_ps']:.3f}"
                  f"  q = {bit(v)}")
            allc.append(v["clk_delay_ps"])
            alld.append(v["d_delay_ps"])
    print(f"clk_delay_spread_ps = {max(allc) - min(allc):.3f}")
    print(f"d_delay_spread_ps = {max(alld) - min(alld):.3f}")


def energy(base, corner):
    """Energy of conversions far from the threshold, q changing: D 100 ps first after a 0, CLK first after a 1."""
    r = Runner(corner, os.path.join(base, "far"))
    v1, v0 = r.run(100.0, -100.0), r.run(-100.0, 100.0)
    if bit(v1) != 1 or bit(v0) != 0:
        sys.exit("arb_dev.py: a far-from-threshold conversion gave the wrong bit")
    print(f"corner = {corner}")
    print(f"energy_to1_fj = {v1['energy_fj']:.2f}")
    print(f"energy_to0_fj = {v0['energy_fj']:.2f}")
    e = 0.5 * (v1["energy_fj"] + v0["energy_fj"])
    print(f"energy_far_fj = {e:.2f}")
    print(f"power40_far_mw = {e * 1e-15 * 40e6 * 40 * 1e3:.4f}")
    print(f"held = {int(all(abs(v['q_hold'] - v['q_dec']) < 0.1 * v['vdd'] for v in (v1, v0)))}")


def main():
    global CELLS, FSKEW
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--tol", type=float, default=0.01, help="final bracket width, ps")
    ap.add_argument("--lo", type=float, default=-80.0, help="source skew giving q = 0, ps")
    ap.add_argument("--hi", type=float, default=20.0, help="source skew giving q = 1, ps")
    ap.add_argument("--cells", default=CELLS, help="arbiter netlist (default: the schematic's)")
    ap.add_argument("--tag", default="", help="suffix of the run folder, for side-by-side variants")
    ap.add_argument("--pinload", action="store_true", help="pin-load check instead of the threshold search")
    ap.add_argument("--energy", action="store_true", help="energy far from the threshold instead of the search")
    ap.add_argument("--fskew", type=float, default=0.0, help="falling clk edge minus falling d edge, ps")
    a = ap.parse_args()
    CELLS = os.path.abspath(a.cells)
    FSKEW = a.fskew
    base = os.path.join(ROOT, "build/arb_dev", a.corner + a.tag + ("_pin" if a.pinload else "")
                        + ("_energy" if a.energy else ""))
    if os.path.isdir(base):
        shutil.rmtree(base)
    if a.pinload:
        pinload(base, a.corner, a.lo, a.hi)
        return
    if a.energy:
        energy(base, a.corner)
        return
    result = {}
    errors = []

    def work(p):
        try:
            search(Runner(a.corner, os.path.join(base, f"prev{p}")), p, a.lo, a.hi, a.tol, result)
        except BaseException as e:  # a thread's SystemExit would vanish silently
            errors.append(str(e))

    threads = [threading.Thread(target=work, args=(p,)) for p in (0, 1)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors or len(result) != 2:
        sys.exit("; ".join(errors) or "arb_dev.py: a search failed")
    r0, r1 = result[0], result[1]
    print(f"corner = {a.corner}")
    print(f"tsu_after0_ps = {r0['tsu']:.3f}")
    print(f"tsu_after1_ps = {r1['tsu']:.3f}")
    print(f"tsu_ps = {0.5 * (r0['tsu'] + r1['tsu']):.3f}")
    print(f"hyst_ps = {r1['tsu'] - r0['tsu']:.3f}")
    print(f"resolve_ns = {max(r0['resolve'], r1['resolve']):.4f}")
    e = max(r0["energy"], r1["energy"])
    print(f"energy_fj = {e:.2f}")
    print(f"power40_mw = {e * 1e-15 * 40e6 * 40 * 1e3:.4f}")
    print(f"held = {int(r0['held'] and r1['held'])}")
    print(f"near_bits_after0 = {r0['bits']}, near_bits_after1 = {r1['bits']}, runs = {r0['runs'] + r1['runs']}")


if __name__ == "__main__":
    main()
