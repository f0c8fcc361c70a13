# clivern: single-shot time noise (an estimate)

Single-shot time noise is an **estimate** from ngspice's .noise, since ngspice has no periodic noise analysis
and its devices make no noise in a transient. The noise bench (benches/noise.py, whose docstring has the
equations and assumptions) uses the noise-charge method. A transient of the three-stage slice gives each
switching node's transition. At eight points along that transition, the node, its input and its neighbours are
held at their transient values. There .noise gives the current noise that flows into the node, and .ac gives
the node's capacitance C and conductance. The bench integrates the noise over the window, from the moment the
input has moved 5% of the supply to the node's 50% crossing. Charge put on the node early, while a device
still holds it near its rail, leaks away, so it is weighted down. The total noise charge sigma_q, divided by
the charge that the transition moves per second at the crossing (C times the slew), gives the node's time
noise.

The arbiter is treated as a linear time-varying circuit in its differential mode. Its noise charge at the
decision is referred to the skew at its D pin that would bring the same charge. The bias lines' noise moves a
whole chain. The bench takes the .noise of the four lines, weighted by 40 cells times each line's delay per
volt (the start chain negative, the stop chain positive, so noise that the lines share cancels), and averages
it over the chains' transit, from 1 kHz (a 1 ms record) upward. The sources add as a root sum of squares. The
bench also checks itself: a 1 fC charge injected into the start cell's x, halfway through its window, moves
the crossing by 0.865 times the bench's predicted shift (impulse_x_ratio), and moves the cell's output by
0.794 times it (impulse_out_ratio). For the cells, then, the estimate leans slightly pessimistic.

All the figures below are from one run, `signoff sim signoff/clivern.toml noise --corner tt --out build/signoff/noise`,
at tt (1.2 V, 27 C) and the mid trim code. The netlist is the extracted layout of the drawn stage
(vdl_stage: cells and arbiter), with the schematics of tdc_inbuf and tdc_bias, which are not drawn yet.
The command took 50.6 s of user CPU, on a machine that other runs were sharing.

| source | estimate | budget (architecture) |
|---|---|---|
| cells: 40 start and 40 stop cells, two nodes each (0.023 to 0.047 ps a transition) | 0.417 ps | 80 * (0.25 ps)^2: 2.24 ps |
| bias lines, from 1 kHz (1.215 ps from 10 kHz, 0.577 ps from 100 kHz) | 1.656 ps | 0.7 ps |
| arbiter, input-referred | 0.099 ps | 1 ps |
| input buffer, both sides | 0.054 ps | 0.5 ps |
| total | 1.711 ps = 0.1426 LSB rms | 2.7 ps = 0.22 LSB; row time_noise <= 0.3 LSB (stretch) |

The bias lines dominate. Below about 100 kHz their noise is flicker noise from the bias devices, so this
figure depends on how long the record is. Nearly all of it comes from vbp_s (1.98 ps when it is taken alone).
A cell's delay moves 0.22 ps per mV of vbp_s, against 0.04 ps per mV of vbp_p, because vbp_s stands 0.134 V
above vbp_p (0.569 V against 0.435 V in the same run's bias point), so the start chain's PMOS starving devices
run at a lower overdrive. Part of vbp_s's noise is shared with vbp_p, and that part cancels in the sum.

For the cells, the quantities that enter the hand arithmetic of the review (V9) are close to its assumptions.
At its crossing a node holds 36 to 58 fF and is driven with 0.95 to 1.37 mA (C times the slew). Each window,
from the input's 5% move to the node's 50% crossing, lasts 48 to 63 ps. A transition's time noise, however, is
0.023 to 0.047 ps, below the hand figure of about 0.1 ps, for three reasons. First, the current noise into a
node, at its window's last point, is that of 4kT times 4.0 to 7.4 mS (noise_ms), not 10 mS, because the
starving device in series sets the current and its noise. Second, noise gathered while the node is still held
near its rail leaks away. Third, the PSDs are one-sided, so the white noise gathers S T / 2.
