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

What was built: the decision node's regenerative latch is reset while the clock is low, so every
decision starts from the same state; the keeper that holds q acts only on the output stage, which a
local clock buffer drives, so q's state does not load the clock pin. The first cut still showed
1.4 to 1.8 ps (schematic, `python3 benches/arb_dev.py` at tt and ss_cold): the output stage, clocked from
the pin, loaded it differently after a 0; the local clock buffer took that away (docs/failures.md, F4).
In the clean-clone CI run (`signoff run signoff/clivern.toml`, schematic) the difference was 0.81 ps at
worst over the five corners (ss_hot) and 0.70 ps at worst over 30 mismatch samples at tt.

How it is measured: the slice bisects the threshold after a previous 0 and after a previous 1 side by
side, in one transient of four conversions. Two rows of the project's configuration hold the
difference at 1 ps: arbiter_hysteresis (lsb bench, every corner) and arbiter_hysteresis_mismatch
(arb bench, each of 30 mismatch samples at tt). The model's share of it waits for the model, which
is not built yet: its rule (draw each offset twice, after a 0 and after a 1, and take the one the
previous code selects) stands in signoff/pending with the model.
