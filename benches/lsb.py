"""lsb bench: mean LSB and full scale of the array at the best trim code (rows lsb, full_scale).

At the sign-off's corner: the trim search on a three-stage slice (stop launched 1000 ps late, R8), the
arbiter's mean threshold on that slice, then the whole tdc_core at the chosen pair:
    lsb_ps = (T_40 - T_1) / 39,  fs_ps = T_40,  T_k = t_su + ts_k - tp_k + 1000 ps.
Also prints the trim pair, the pair grid near 12 ps and the trim reach (R3, R4), the array's largest
|INL| of those tap-time thresholds against their end-point line (array_inl_lsb: the rails' and bias lines'
resistance counted, since vdl_array's netlist is the ladder that clivern.rails reduces from the drawn array's
RC extraction; review W1), and at tt the LSB with start and stop launched together, to show what the late
launch changes (R8).
Run by `signoff sim signoff/clivern.toml lsb --corner tt`; the stages are the drawn vdl_stage's extraction, the
bias and the input buffer their schematics.
"""

from clivern import linearity, spicerun, trim


def main():
    name, vdd, _ = spicerun.corner()
    found = trim.calibrate(vdd, typical=name == "tt")
    ps = 1e12
    print("t1 by trim_s code 0..15 (ps): " + " ".join(f"{value * ps:.3f}" for value in found["t1"]))
    print("t2 by trim_p code 0..15 (ps): " + " ".join(f"{value * ps:.3f}" for value in found["t2"]))
    print("thresholds T_1..T_40 (ps): " + " ".join(f"{value * ps:.2f}" for value in found["thresholds"]))
    print(f"t1_ps = {found['t1'][found['pair'][0]] * ps:.4f}")
    print(f"t2_ps = {found['t2'][found['pair'][1]] * ps:.4f}")
    print(f"tsu_ps = {found['tsu'] * ps:.4f}")
    print(f"hyst_ps = {abs(found['hysteresis']) * ps:.4f}")
    print(f"resolve_ns = {found['resolve'] * 1e9:.4f}")
    print(f"grid_ps = {found['grid'] * ps:.4f}")
    print(f"reach_max_ps = {found['reach_max'] * ps:.4f}")
    print(f"reach_min_ps = {found['reach_min'] * ps:.4f}")
    print(f"t_1_ps = {found['thresholds'][0] * ps:.4f}")
    print(f"lsb_ps = {found['lsb'] * ps:.4f}")
    print(f"fs_ps = {found['fs'] * ps:.4f}")
    print(f"array_inl_lsb = {abs(linearity.worst_inl(found['thresholds'])[0]):.4f}")
    if name == "tt":
        ts, tp = trim.array_taps(*found["pair"], vdd, delay=0.0)
        skew = ts - tp
        print(f"lsb_together_ps = {(skew[-1] - skew[0]) / (trim.STAGES - 1) * ps:.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
