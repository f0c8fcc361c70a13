"""model bench: the error-and-noise model at the sign-off's corner and sample (rows dnl_yield, inl_yield,
model_agreement, inl1_yield). `python3 -m model` from the project's root, through `signoff sim` or `signoff run`.

    1. the block benches (model/blocks.py) measure the parameters; they are written to params.json in the
       run folder, and model/equations.py reads them back from there;
    2. the model's trim: the pair whose slice LSB t1(cs) - t2(cp) lies nearest 12 ps; model_lsb_ps there;
    3. the array of 40 extracted stages simulated at that pair: array_lsb_ps, and
       lsb_err_pct = |model_lsb - array_lsb| / array_lsb (row model_agreement, judged on the nominal runs);
    4. in a mismatch-sample run only: the arbiters' offsets and the bias's gains, then 1000 instances (seed
       fixed) trimmed as the circuit is: dnl_yield_pct, inl_yield_pct, inl1_yield_pct (judged on the sample
       runs), sigma_dnl_lsb, and each contributor's share of the DNL variance (share_*_pct). A nominal run
       has no mismatch to measure, so it prints no yield.
Also writes model_result.npz (DNL and INL of every instance, both sweeps; t1, t2; the pair; the sigmas).
"""

import numpy as np

from clivern import slice as slice_, spicerun
from model import blocks, equations


def main():
    _, vdd, _ = spicerun.corner()
    folder = spicerun.environment()[2]
    t1, t2 = blocks.trim_curves(vdd)
    pair, model_lsb = equations.nominal_pair({"t1": t1, "t2": t2})
    array_lsb, sigma_stage = blocks.array_run(pair, vdd)
    print(f"trim_s = {pair[0]}")
    print(f"trim_p = {pair[1]}")
    print(f"model_lsb_ps = {model_lsb * 1e12:.4f}")
    print(f"array_lsb_ps = {array_lsb * 1e12:.4f}")
    print(f"lsb_err_pct = {abs(model_lsb - array_lsb) / array_lsb * 100:.4f}")
    if not blocks.sampled():
        return 0
    after0, after1 = blocks.arbiter_offsets(pair, vdd, guess=slice_.TSU + model_lsb)
    g1, g2 = blocks.bias_gains(pair, vdd, t1, t2)
    blocks.write(folder / "params.json", t1=t1, t2=t2, sigma_stage=sigma_stage, offsets_after0=after0,
                 offsets_after1=after1, gain1=g1, gain2=g2)
    params = equations.read_parameters(folder / "params.json")
    found = equations.evaluate(params)
    share = equations.shares(params)
    sigma_arb, sigma_gain = np.std(after0, ddof=1), np.std(g1 - g2, ddof=1)
    print(f"sigma_stage_ps = {sigma_stage * 1e12:.4f}")
    print(f"sigma_arb_ps = {sigma_arb * 1e12:.4f}")
    print(f"sigma_arb_after1_ps = {np.std(after1, ddof=1) * 1e12:.4f}")
    print(f"arb_tsu_ps = {np.mean((after0 + after1) / 2) * 1e12:.4f}")
    print(f"arb_hyst_max_ps = {np.max(np.abs(after1 - after0)) * 1e12:.4f}")
    print(f"sigma_gain_pct = {sigma_gain * 100:.4f}")
    print(f"sigma_dnl_lsb = {found['sigma_dnl']:.4f}")
    for key in ("cells", "arbiters", "bias"):
        print(f"share_{key}_pct = {share[key]:.2f}")
    print(f"dnl_yield_pct = {found['dnl_yield_pct']:.2f}")
    print(f"inl_yield_pct = {found['inl_yield_pct']:.2f}")
    print(f"inl1_yield_pct = {found['inl1_yield_pct']:.2f}")
    np.savez(folder / "model_result.npz", dnl=found["dnl"], inl=found["inl"], dnl_desc=found["dnl_desc"],
             inl_desc=found["inl_desc"], t1=t1, t2=t2, pair=np.array(pair), sigma_stage=sigma_stage,
             sigma_arb=sigma_arb, sigma_gain=sigma_gain)
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
