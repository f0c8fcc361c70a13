# near_case_skew, attempt 1: each near case tried again from its own skew

The project row near_case_skew (0.1 ps) holds conv's near cases to within 0.1 ps of the threshold.
- Try: a near case that missed its target skew is run again at the mean of its tries' estimates
  T - (skew - target) (benches/conv.py, pass 2 on; docs/failures.md F15).
- Result: at tt with the old arbiter, 0.24 ps at stage 18 and 0.15 ps at stage 33 after one correction;
  with the tries again the clean-clone run at 0859ecb read 0.082 to 0.208 ps, four corners of five over
  0.1 ps; the clean-clone run at 5f6be23 read 0.138 to 0.401 ps (all five corners over 0.1 ps).
- Why it cannot close: decks that differ only in the stop edge's time take other time steps, and the
  chains' edge times move by up to about 0.2 ps between them at the project's reltol 1e-3: each new try
  lands within that noise of its aim.
