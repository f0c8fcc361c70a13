# near_case_skew, attempt 2: reltol 1e-4 in the near cases' decks

- Try: the pair of decks near_18 and near_18_again rerun by hand with `.options reltol=1e-4`
  (docs/failures.md F15; conv at tt, old arbiter).
- Result: the two decks agreed within 0.04 ps (about 0.2 ps at reltol 1e-3), but each took twice as long,
  and stage 18's absolute skew moved 1.4 ps from the reltol 1e-3 decks.
- Why it cannot close: the targets come from the pass-1 conversions and t_su from the slice's bisection,
  all at reltol 1e-3; a near case at 1e-4 is aimed at thresholds 1.4 ps away. Every conv deck and the
  bisection at 1e-4 would double conv's cost, which already holds most of CI's core-minutes
  (signoff/pending, ci_core_minutes).
