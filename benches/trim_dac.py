"""trim_dac bench: the trim DACs are monotonic (project row trim_monotonic; architecture, trim resolution).

Sixteen copies of tdc_bias, copy c with trim_s = trim_p = c (pins tied to vdda or vss), each with its own
10 uA reference and, on each bias line, a replica of the cell's starving device (NMOS 32u/0.2u, PMOS
64u/0.13u, as in vdl_cell) held at half supply: the replica's current is what the chain's cells draw
through that line. Two lines carry a trim: vbp_s (the coarse trim steers the shift current that sets
vbp_s above the shared vbp diode; a higher code steers more of it away, so the start chain's PMOS
starvers draw more) and vbn_p (the fine DAC). From one operating point it prints, for each of the two,
the smallest and the mean step of the replica current from one code to the next, in percent of the
current at that code:
    step_min_pct   the smaller of the two smallest steps; a DAC bit of the wrong weight makes it negative
and, for the two lines without a trim (vbp_p, the shared diode, and vbn_s), drift_<line>_pct: the largest
change of the replica current over the sixteen codes, which shows the trims do not reach them.
Figures are the schematic's.
"""

from clivern import spicerun

CODES = range(16)
REPLICA = {"n": "sg13_lv_nmos w=32u l=0.2u ng=8 m=1", "p": "sg13_lv_pmos w=64u l=0.13u ng=8 m=1"}
# Replica currents are keyed kind + chain: "ps" is the PMOS replica on vbp_s, "np" the NMOS replica on vbn_p.
TRIMMED = ("ps", "np")       # coarse (start chain, vbp_s) and fine (stop chain, vbn_p)
UNTRIMMED = ("pp", "ns")     # the shared vbp diode's line and the start chain's fixed vbn_s


def body(vdd):
    lines = [f"vvdda vdda 0 {vdd}", f"vhalf half 0 {vdd / 2}"]
    for code in CODES:
        bits = " ".join("vdda" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))
        lines += [f"iiref_{code} vdda iref_{code} dc 10u",
                  f"xbias_{code} iref_{code} {bits} {bits} vbn_s_{code} vbp_s_{code} vbn_p_{code} vbp_p_{code} vdda 0 tdc_bias"]
        for chain in ("s", "p"):
            lines += [f"vn_{chain}_{code} half dn_{chain}_{code} 0",
                      f"xrn_{chain}_{code} dn_{chain}_{code} vbn_{chain}_{code} 0 0 {REPLICA['n']}",
                      f"vp_{chain}_{code} dp_{chain}_{code} half 0",
                      f"xrp_{chain}_{code} dp_{chain}_{code} vbp_{chain}_{code} vdda vdda {REPLICA['p']}"]
    prints = " ".join(f"i(v{kind}_{chain}_{code})" for kind in "np" for chain in "sp" for code in CODES)
    lines += [".op", ".control", "run", f"print {prints}", ".endc"]
    return "\n".join(lines)


def main():
    _, vdd, _ = spicerun.corner()
    _, log = spicerun.run("trim", spicerun.deck("clivern trim DACs, 16 codes", body(vdd), levels=()))
    current = {}
    for kind in "np":
        for chain in "sp":
            values = []
            for code in CODES:
                key = f"i(v{kind}_{chain}_{code})"
                found = [line.split("=")[1] for line in log.split("\n") if line.strip().lower().startswith(key + " =")]
                if not found:
                    raise spicerun.SimulationError(f"{key} was not printed")
                values.append(abs(float(found[0])))
            current[kind + chain] = values
    steps = {}
    for name in TRIMMED:
        values = current[name]
        steps[name] = [100 * (values[c + 1] - values[c]) / values[c] for c in range(15)]
        print(f"step_min_{name}_pct = {min(steps[name]):.4f}")
        print(f"step_mean_{name}_pct = {sum(steps[name]) / 15:.4f}")
    for name in UNTRIMMED:
        values = current[name]
        print(f"drift_{name}_pct = {100 * (max(values) - min(values)) / min(values):.4f}")
    print(f"step_min_pct = {min(min(s) for s in steps.values()):.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
