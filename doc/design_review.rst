clivern: cases of the second review of the plan
===============================================

The second review of the plan read the plan and the specification; nothing was simulated there. Each case
that held for the plan is entered here in the project's words, with what was run and where it stands.
Figures are from schematic simulations.

Case 1: the arbiter's threshold followed its previous bit
---------------------------------------------------------

The case held for the plan. The plan's keeper holds q until the next stop edge; had it also acted on
the decision node, every decision would start from the last bit, and near-balanced edges would be
decided partly by that bit: a code-dependent hysteresis, a nonlinearity that makes loop spurs. An
ascending sweep meets every threshold after a 0, one offset a sample hides it, and the model's fixed
offsets would too.

What was built: in the first cut, the decision node's regenerative latch was reset while the clock was
low, so every decision started from the same state, and the keeper that holds q acted only on the
output stage, which a local clock buffer drove, so q's state did not load the clock pin (1.4 to 1.8 ps
before the buffer, docs/failures.md F4; 0.81 ps at worst over the five corners and 0.70 ps over 30
mismatch samples at tt in the first clean-clone CI run). The arbiter of the third round is a latching
mutex (docs/failures.md F18): its two decision nodes are precharged through both inputs' devices while
d and clk are low, so every decision starts from the same state, and q's keeper sits behind the output
devices, which are off while a decision is pending, so the previous bit does not load the race. Its
difference (schematic) was at most 0.28 ps over 30 mismatch samples at tt and 0.29 ps at ss_hot
(`signoff sim signoff/clivern.toml arb --corner tt`, `signoff sim signoff/clivern.toml lsb --corner
ss_hot`); the clean-clone CI run's figures are in the README.

How it is measured: the slice bisects the threshold after a previous 0 and after a previous 1 side by
side, in one transient of four conversions. Two rows of the project's configuration hold the
difference at 1 ps: arbiter_hysteresis (lsb bench, every corner) and arbiter_hysteresis_mismatch
(arb bench, each of 30 mismatch samples at tt). The model's share of it waits for the model, which
is not built yet: its rule (draw each offset twice, after a 0 and after a 1, and take the one the
previous code selects) stands in signoff/pending with the model.
