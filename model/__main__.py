"""model bench: the error-and-noise model at the sign-off's corner and sample (rows dnl_yield, inl_yield,
model_agreement, inl1_yield). `python3 -m model` from the project's root, through `signoff sim` or `signoff run`.

    1. the block benches (model/blocks.py) measure the parameters; they are written to params.json in the
       run folder, and model/equations.py reads them back from there;
    2. the model's trim: the pair whose slice LSB t1(cs) - t2(cp) lies nearest 12 ps; model_lsb_ps there;
    3. the array of 40 extracted stages simulated at that pair: array_lsb_ps, and
       lsb_err_pct = |model_lsb - array_lsb| / array_lsb (row model_agreement, judged on the nominal runs);
       then the chip's pair, chosen again from the array's levels as the circuit's trim search does
       (chip_trim_s, chip_trim_p, chip_lsb_ps: its predicted array LSB), where the arbiters, the bias's gains
       and the lead decks are run: the arbiters' sigma depends on the pair's edges (review W3);
    4. the systematic threshold pattern p_k (model/blocks.py, e): the array transient's bow (in the nominal
       run only: a sample run's array is one instance, whose fit is its own mismatch) and the lead decks'
       shift, printed as systematic_inl_lsb (its end-point INL on a perfect instance), bow_inl_lsb and
       lead_inl_lsb (each part alone), lead_shift_ps (p_40's lead part) and pattern_K_ps (p_K, K = 1..40);
    5. in a mismatch-sample run only: the arbiters' offsets and the bias's gains, then 1000 instances (seed
       fixed) trimmed as the circuit is, each carrying p_k: dnl_yield_pct, inl_yield_pct, inl1_yield_pct
       (judged on the sample runs), sigma_dnl_lsb, and each contributor's share of the random DNL variance
       (share_*_pct). A nominal run has no mismatch to measure, so it prints no yield.
Also writes model_result.npz (DNL and INL of every instance, both sweeps; t1, t2; the pair; the sigmas; the
pattern and its parts).
"""

import numpy as np

from clivern import slice as slice_, spicerun
from model import blocks, equations


def main():
    _, vdd, _ = spicerun.corner()
    folder = spicerun.environment()[2]
    t1, t2 = blocks.trim_curves(vdd)
    pair, model_lsb = equations.nominal_pair({"t1": t1, "t2": t2})
    array_lsb, sigma_stage, bow, levels = blocks.array_run(pair, vdd)
    chip, chip_lsb = blocks.chip_pair(t1, t2, pair, levels)
    print(f"trim_s = {pair[0]}")
    print(f"trim_p = {pair[1]}")
    print(f"model_lsb_ps = {model_lsb * 1e12:.4f}")
    print(f"array_lsb_ps = {array_lsb * 1e12:.4f}")
    print(f"lsb_err_pct = {abs(model_lsb - array_lsb) / array_lsb * 100:.4f}")
    print(f"chip_trim_s = {chip[0]}")
    print(f"chip_trim_p = {chip[1]}")
    print(f"chip_lsb_ps = {chip_lsb * 1e12:.4f}", flush=True)
    if blocks.sampled():
        after0, after1 = blocks.arbiter_offsets(chip, vdd, guess=slice_.TSU + t1[chip[0]] - t2[chip[1]])
        tsu = float(np.mean((after0 + after1) / 2))
    else:
        tsu = slice_.TSU          # no arbiter bisection in a nominal run: tt's setup time, as the lead bench's
    lead, leads, dt = blocks.lead_shift(chip, vdd, tsu, chip_lsb)
    # the bow is systematic only in the nominal run; a sample's fit is its own mismatch, which e_k draws again
    pattern = lead + (0.0 if blocks.sampled() else bow)
    print(f"systematic_inl_lsb = {equations.systematic_inl(pattern):.4f}")
    print(f"bow_inl_lsb = {equations.systematic_inl(bow):.4f}")
    print(f"lead_inl_lsb = {equations.systematic_inl(lead):.4f}")
    print(f"lead_shift_ps = {lead[-1] * 1e12:.4f}")
    for k, value in enumerate(pattern, start=1):
        print(f"pattern_{k}_ps = {value * 1e12:.4f}")
    if not blocks.sampled():
        np.savez(folder / "model_result.npz", t1=t1, t2=t2, pair=np.array(pair), pattern=pattern, bow=bow,
                 lead=lead, leads=leads, lead_dt=dt)
        return 0
    g1, g2 = blocks.bias_gains(chip, vdd, t1, t2)
    blocks.write(folder / "params.json", t1=t1, t2=t2, sigma_stage=sigma_stage, offsets_after0=after0,
                 offsets_after1=after1, gain1=g1, gain2=g2, pattern=pattern)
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
             sigma_arb=sigma_arb, sigma_gain=sigma_gain, pattern=pattern, bow=bow, lead=lead, leads=leads,
             lead_dt=dt)
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
