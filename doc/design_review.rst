Cases from the second review of the plan
========================================

Each case below was read against the plan and, where this issue could run it, simulated on the
schematic (no layout exists yet). Figures name the bench and corner that made them; the design
study is docs/design-study.md.

Case 1: the pair misses the 120 e- ENC row
------------------------------------------
The case held for the plan's figures (noiseless feedback in the feasibility deck). Run here with
transistor feedback (0.5 nA Krummenacher-type stage) and degenerated sinks and mirror, the pair
gave 110 e- at tt_hot on the schematic (noise bench, all hot corners 105 to 110 e-), inside the
row before extraction and mismatch. The pair is kept; the extracted figure is still to come (the
layout is not built), so the row stays on signoff/pending until it is measured after extraction.

Case 2: two reference currents can cut off the cascodes
-------------------------------------------------------
The case held for the plan. csa_bias now derives VBN, VBP, VCN and VCP from one reference current
through unit replicas of the pixel's devices, so the tail and sink currents keep their ratio. The
op, pulse and noise benches run IREF at its nominal value and at the stated tolerance limits
(-5%, +5%), and every printed value is judged. Remaining weakness: the cascode current is about
0.2 IREF in simulation against 0.5 IREF by the unit ratios (see the design study).

Case 3: VREF noise enters at full input gain
--------------------------------------------
The case held for the plan. The benches now drive VREF (and VBL) from the DAC through its stated
source resistance of 10 kOhm, whose thermal noise counts in the noise bench; csa_bias filters VREF
through a 16-unit res_xhigh_po string (about 0.96 MOhm) into a 40-unit MOS capacitor, a pole near
20 kHz, below the CR-RC band. The datasheet (not built yet) must state the source limit: at most
10 kOhm and no more noise than a 10 kOhm resistor.
