# near_case_skew, attempt 3: a tighter charge tolerance

- Try: the conv deck conv_13 (tt, 227.5 ps) run by hand at chgtol 1e-14, 3e-15, 1e-15 and 1e-16 C
  (docs/failures.md F21).
- Result: 1e-15 C kept the pin skews within 0.24 ps of the 1e-16 C run, at 1.6 times each deck's time
  (35 s to 56 s a conversion); the deck-to-deck part stayed about 0.2 ps.
- Why it cannot close: the charge tolerance moves the chains' gain (about 1% of the LSB, which the trim
  takes up), not the step noise between decks that differ in T; and 1.6 times conv's cost does not fit
  CI's budget.
