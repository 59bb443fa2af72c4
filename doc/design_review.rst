Design review table
==================

The table below holds every finding of the design review of the plan (R1 to R10), every case of
the second review, and the findings made while the first cut was laid out and signed off. Each
row gives the failing case, its severity, the fix or the reason there is none, and the test or
run that covers it, or the later step that will build that cover. Figures after extraction come
from ``signoff run signoff/csa.toml`` on the cell of commit f2a7bba (15 corners, 40 mismatch samples at tt,
IREF at 0.95, 1.00 and 1.05 of 1.10 uA in every run); the design study (doc/design-study.md)
gives the runs behind each figure. The source follower's figures come from ``signoff run
signoff/sf.toml`` on commit cfced94 (doc/sf-study.md).

1. Findings of the design review
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The PMOS pair cannot reach the gm the plan assumed. Measured here on the pair cut after
       extraction: rise 52 ns at tt and 73 ns at ss_hot (limit 40 ns). Without any parasitic
       the pair gave 36.7 ns at ss_hot, with a pair gm of 59 uS there, so no layout could meet
       the rise row within 10 uA.
     - high
     - The signed-off cell has one PMOS input device (eight units of 2 x 0.35 um chosen by
       consize size, source on VDD) with all the input-branch current, as the second review's
       case 1 proposes. After extraction: rise at most 27.3 ns (ss_hot), ENC at most 77.6 e-
       (ss_hot), idd at most 9.47 uA. The pair is no longer carried; its figures stay in the design study.
     - rows gain, rise, enc, idd (40 samples) and gain_corners, rise_corners, enc_corners,
       idd_corners (15 corners); faults input_current_quartered_rise and _enc
   * - R2
     - One 2.1 um MIM unit uses up the gain window over the MIM corners.
     - high
     - Cf is four cap_mim_m3_1 units of 4.21 um in series, sized by consize size. After extraction the gain spans
       84.0 mV/fC (ff_hot, high MIM) to 112.8 mV/fC (fs_cold, low MIM).
     - gain and gain_corners rows; fault cf_doubled
   * - R3
     - A feedback current of 5 to 10 nA breaks ENC, gain and INL.
     - high
     - The Krummenacher-type feedback runs at 0.5 nA (IFB), its pair of 0.55 x 1 um units.
     - enc rows; inl and recovery_linearity rows (INL at most 0.041%, recovery
       non-linearity at most 4.2% over the 15 corners)
   * - R4
     - The planned charge bench cannot fit the CI time.
     - medium
     - Short pulse bench (two events), noise bench with one transient; doc/budget.md gives the
       measured times.
     - doc/budget.md
   * - R5
     - IN on the non-inverting side makes Cf positive feedback.
     - high
     - With one input device the IN to OUT path is inverting by construction.
     - tests/polarity.test (phase 179.1 degrees and 78 dB at 1 kHz; a source-follower input
       finds no working point)
   * - R6
     - Noise columns interpolated linearly across 100 mV of VGS.
     - medium
     - The tables interpolate the ratios sth/(4kT gm) and sfl/gm^2 between the noise points
       (every 0.1 V of VGS) with a Catmull-Rom cubic and multiply them by the row's gm; the
       first line of every table says so. At the pfet point of the finding (L 0.5, Wf 4 um,
       VSG 0.85 V, tt) the table is within +0.91% (sth) and -2.02% (sfl) of a direct
       ``.noise``; a straight line in sth and sfl would give +55% and 2.5x, and straight lines
       in the ratios gave +4.5% and -5.3% (doc/device-tables.md section 4).
     - tests/tables.test (tables-noise-mid-grid); tests/lookup.test
       (lookup-vgs-between-noise)
   * - R7
     - The source-follower bench cannot hold the reset device in saturation.
     - medium
     - benches/sf/step.sp sinks 0.5 uA at the pixel node and steps the reset device's
       source, gate and well together; its VSG is searched before the transient with PIX
       held at VSD = 0.4 V, and the tool reads gds there. pulse_match after extraction: 0.77
       to 1.17% at the 15 corners (limit 15%).
     - pulse_match at 15 corners; fault plus_sign_response; tests/sf.test (equal-tau limit,
       second simulation at tt); doc/sf-study.md
   * - R8
     - The INL bench would not measure 0.5 to 20 ke- at the MIM corners.
     - medium
     - benches/csa/inl.sp calibrates Cinj at each corner with an ideal 1619 e- charge against
       a 100 mV INJ step, then steps INJ down by that corner's calibration for 0.5 to 20 ke-.
       At the low-capacitance MIM corners 20 ke- needs 0.92 V, so INJ reaches -0.02 V (the
       bench's source is ideal).
     - inl row at all 15 corners; tests/inl.test
   * - R9
     - A look-up by gm/ID is ill-conditioned on the pfet plateau.
     - medium
     - Look-ups are indexed by VGS or ID/W, with gm/ID an output. A request by gm/ID is
       refused where |d(gm/ID)/d ln(ID/W)| is below 1.0 /V or where the curve is not
       monotonic. The pfet at L 0.5, Wf 4 um, VSD 0.6 V (tt, 27 C) stays between 17.2 and
       17.5 /V from 19 to 110 nA/um, and a request there is refused. The ENC optimum that
       includes Cgg belongs to the sizing tool, a later step.
     - tests/tables.test (tables-pfet-plateau-refused); tests/lookup.test
       (lookup-gm-id-flat, lookup-gm-id-threshold)
   * - R10
     - The folding sinks and the bias lines, not only the input, set ENC.
     - high
     - Each sink group is degenerated by one res_xhigh_po unit (60 kOhm), and every bias line
       has a filter capacitor of 40 units of 5 x 5 um in csa_bias. consize size chooses the
       sink unit (2 x 1 um) and the resistor units under it by the predicted ENC; it does not
       choose the filters, whose noise the prediction does not hold.
     - enc and enc_corners rows

2. Cases of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The pair misses ENC at 85 C on the plan's own figures.
     - high
     - Fixed: the single input device gives at most 76.4 e- over the corners (ss_hot) and at
       most 68.7 e- over the samples, after extraction, the sink resistors' body noise
       included.
     - enc, enc_corners
   * - 2
     - An error between two reference currents cuts off the cascodes.
     - high
     - Fixed: every bias line comes from one reference current IREF, and the cascode current
       is now set by the load (2 units against the 2-unit VBP diode, so IREF), not by a
       difference of two mirrored currents. The benches run IREF at -5%, 0 and +5%.
     - op, pulse, noise benches at three IREF values
   * - 3
     - Noise on VREF enters at full input gain.
     - medium
     - No longer applies: the cell has no VREF; IN is the gate of the one input device. VBL,
       the other DAC voltage, reaches IN only through the 0.5 nA feedback stage, and the
       benches drive it through its stated 10 kOhm source resistance.
     - noise bench (VBL source resistance counted)
   * - P1
     - A 4-bit trim cannot reach 30 e- after trim: its residue of LSB / sqrt(12) over 6 sigma of
       spread allows at most 260 e- before trim, while the shaper's 5 mV baseline spread alone
       is 284 e-.
     - high
     - Planned: 5 trim bits and MASK, six 6T cells a pixel, a test array of 16 x 6, DNL over
       32 codes. Not built yet.
     - the pixel's trimmed-dispersion row and the DNL row over 32 codes (trimdac, trimbit and
       pixel cells; signoff/pending consize:later rows)
   * - P2
     - The CR stage turns the CSA's constant-current recovery into a steady offset of
       e tau I_d referred to charge, about 424 e- at 0.25 nA and 100 ns, for the 13 us of a
       20 ke- recovery.
     - high
     - The shaper's prediction holds the offset at every corner (offset_e from the model's ramp
       response, offset_closed_e from e tau I_d at the predicted peak time), and the shaper
       bench prints it from the extracted cell (offset_e, doc/shaper-study.md section 6). The
       pixel row hit.dead_us is not built yet.
     - tests/shaper.test (hand value, ideal ramp in ngspice); tests/shaper_size.test
       (shaper-size-4.1 against the schematic, 5.2 against a hand value); the shaper bench;
       later hit.dead_us in the pixel
   * - P3
     - A plain operating point of a 6T cell settles at its metastable point (Q = QB = 0.80 V)
       and measures an undefined trim code.
     - high
     - Planned: the pixel benches set Q and QB from the code with .nodeset, read them back and
       void the run between 20% and 80% of VDD. Not built yet.
     - the trimmed-dispersion row; the fault with a trim bit's Q shorted to VSS (pixel)
   * - P4
     - A weak-inversion transconductor on a temperature-flat current moves the shaper's peak
       from 73 to 134 ns over the corners, against the 80 to 120 ns row.
     - high
     - Built: shaper_bias makes a current proportional to absolute temperature (a weak-inversion
       pair over res_xhigh_po) with a start-up path, shown from a zero start at every corner by
       the startup bench. The peak time still spreads by a ratio of about 1.43 over the corners,
       most of it the MIM corner of Cfs (1.37 from low to high) that signoff pairs with the
       resistor corner; the sizing centres it in the window (doc/shaper-study.md section 7).
     - the shaper's peak row at the 15 corners; the startup row
   * - P5
     - The later sign-offs would not fit CI on two cores if every netlist held the CSA and the
       pixel repeated every block's rows.
     - medium
     - Each later block's own benches drive it from ideal sources that reproduce the block
       before it; the chain is judged once, in the pixel. The shaper's sign-off does so, but it
       costs about 50 CPU-minutes on the R+C netlists, most of it the bias cell's 8,700
       resistors (doc/budget.md section 4), against the 8 of its allocation: not met.
     - doc/budget.md; the measured CI time at every landing

3. Rows found by reading what landed
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - rise spread
     - In the pair cut each cascode branch carried its sink current less half the tail, and
       the rise time spread from 23.1 to 35.6 ns over 300 samples at tt.
     - high
     - The load sets the cascode current at IREF. Over the 40 samples at tt after extraction
       the rise time spans 18.2 to 21.1 ns.
     - rise row; the 500-sample run is pending (consize:bench:mc500)
   * - baseline
     - The output baseline sigma over 40 samples misses the 5 mV stretch row.
     - low (stretch)
     - Not fixed: 13.1 mV after extraction, 13.1 mV over 500 samples. The baseline follows
       the offset of the feedback stage. On the schematic (40 samples at tt) a pair of
       2 x 1 um units gives 7.6 mV and one of 0.55 x 4 um 8.5 mV, against 12.5 mV for the
       cell's 0.55 x 1 um; doubling the mirror changes nothing. A longer pair raises the tail
       node until the tail leaves saturation at ss_cold and sf_cold at 1.71 V, and the
       2 x 1 um pair costs 1.5% of predicted ENC, more than the sizing's 1% tolerance. The
       prediction holds no mismatch, so the sizing cannot trade the two.
     - stretch row baseline_spread; doc/design-study.md section 10

4. Findings of the layout and sign-off work
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - signoff judges a row that names samples over the samples at tt only, so the gain,
       rise, enc and idd rows were never run at the other 14 corners.
     - high
     - signoff/csa.toml adds gain_corners, rise_corners, enc_corners and idd_corners with the
       locked limits and no samples.
     - those four rows
   * - L2
     - The res_xhigh_po body model turns negative past about 70 V, and the operating-point
       search settled with the sink sources at 4e8 V (fs_cold, sf_cold).
     - high
     - The benches start from nodesets with 500 first iterations and no gmin stepping, run
       the transient before any other analysis, and clamp the two sink sources with diodes
       that carry about 1e-18 A in operation.
     - every bench run at every corner gives its figures (none voided in the sign-off run)
   * - L3
     - The first layout coupled IN to OUT by 7 fF (adjacent spines and tracks), and the gain
       fell from 99 to 65 mV/fC.
     - high
     - IN takes the outermost spine with a VSS spine beside it, OUT the innermost, and no
       channel puts IN next to OUT. Extracted IN to OUT coupling is now 0.5 fF.
     - gain rows after extraction
   * - L4
     - At ff_hot the 1 x 1 um cascode sat in triode, the fold node followed OUT, and the
       input device's gate-drain capacitance added to Cf (gain 67 to 82 mV/fC over IREF).
     - high
     - VCN comes from six resistor units and the load has its own cascode (VCP). consize size
       keeps every pixel device 50 mV into saturation at every corner, also at 1.71 V; it
       chose three 1 x 0.5 um cascode units. The gain moves by 0.3% over IREF at ff_hot.
     - gain_corners at the three IREF values
   * - L5
     - At ngspice's default reltol of 1e-3 the operating point at sf settled with OUT up to
       12 mV off its baseline, and gain and ENC moved with IREF.
     - medium
     - signoff/csa.toml sets reltol = 1e-4 and abstol = 1e-14 for every simulation.
     - gain_corners and enc_corners at sf (98.0 to 98.4 mV/fC over IREF)
   * - L6
     - ngspice gives the body of the kit's res_xhigh_po model no noise, so the noise bench
       left out about 20 e- from each sink resistor.
     - high
     - The noise bench adds 4kT/R at each sink source with a noisy resistor beside a noiseless
       negative one, the value read from a replica unit. The bias cell's resistor bodies
       (about 3 e- together) are still left out.
     - tests/measure.test (measure-4.x); enc rows
   * - L7
     - The first sizing run that chose every device had no bound on the folding node's pole.
       It chose one 4 x 0.25 um cascode unit and a load at half of IREF, and the fold pole
       (4.4 ns) came near the closed-loop one (7 ns). After extraction the step overshot by
       2% at tt_cold, and the gain reached 118.5 mV/fC at fs_cold against a predicted 114.2.
     - high
     - The design inputs require the closed-loop time constant to be at least four times the
       fold node's (pole_ratio_min, phase margin about 76 degrees), in the search and in the
       final check at all 30 corners. The chosen cell's least ratio is 4.59 (ss_cold), and
       its gain after extraction is at most 112.8 mV/fC.
     - tests/size.test (size-pole-ratio-boundary); gain_corners
   * - L8
     - The 500-sample run found two samples whose operating point was good but whose output
       baseline sat 50.4 mV above VBL. The op, pulse and noise benches took any baseline more
       than 50 mV off VBL for a false root and printed no figures.
     - medium
     - The window is 0.2 V in every bench. The false roots it is there for sit volts away.
     - doc/mc500.md (every sample gives its figures)
   * - L9
     - The supply rejection at 1 MHz misses the 40 dB stretch row: -26.3 to -28.8 dB over the
       15 corners after extraction (commit 61fe00a). The input device's source
       is on VDD while the detector capacitance returns to VSS, so a supply step acts as a
       gate step of the input device and reaches OUT multiplied by about C_T / Cf.
     - low (stretch)
     - Not fixed: a separate, filtered source supply for the input device, or an NMOS input
       whose source is on the detector's own reference, would be the cure.
     - stretch row psrr
   * - L10
     - On the R+C extracted netlists the pulse bench lost its working point at tt: ngspice
       reported a singular matrix at a piece of the inner Cf plate
       (xcsa.cfa__m3_0_4770t0), source stepping failed, and OUT sat at 1.8 V with IN at
       0.31 V, so no figure was printed. The inner MIM plates have no DC path but rshunt
       (1e15 Ohm), and their pieces are joined by 0.024 and 0.64 Ohm of metal, a conductance
       ratio of about 1e16.
     - high
     - signoff/csa.toml sets rshunt = 1e12 (1 pS a node). On the C-only netlists at tt it moves
       ENC by 0.1% (67.12 to 67.05 e-), the gain by 0.002% and the rise time not at all. On
       the R+C netlists every run at every corner and sample gives its figures.
     - every spec row of ``signoff run signoff/csa.toml`` (R+C, SIGNOFF OPEN with va_gain
       and va_rise open); doc/design-study.md sections 6.5 and 12
   * - L11
     - With the taps of csa_bias contacted all along, the R+C network of that cell held
       28,011 resistors, and one pulse run at tt cost 96 s of CPU against 3.7 s on the
       C-only netlists (26 times).
     - medium
     - The tap strips and rings of csa_bias are contacted every 10 um on one grid: 3955
       resistors, and a pulse run costs 3.0 times the C-only run (noise 4.3, inl 4.0 times).
       The goal of about twice is not met: no drawing tried that passes Magic's DRC went
       below 17,700 fill-ins (section 12.2 of the design study), and with every supply
       piece of csa_bias merged the pulse run still costs 1.8 times. The whole sign-off takes 99.2 CPU minutes on four
       cores against 25.3 on the C-only netlists.
     - doc/budget.md sections 1 to 3; doc/design-study.md section 12.2
   * - L12
     - The fe55 row compared the 55Fe-equivalent calibration with the AC current into INJ,
       which counts the charge into the parasitics of INJ and of the Cinj string's inner plates
       to VSS (about 1 fF). That charge never reaches IN, and the row missed by 16.5 to 21.8%
       at every corner.
     - medium
     - The AC run holds IN and OUT at their working point through 1 uF to sources of AC 0 and
       reads the current that the string delivers into IN; the INJ-side value is printed as
       cinj_inj_side_f. The row is met at every corner (worst 0.055% on the extracted
       netlists, C only, base commit e203494).
     - stretch row fe55_calibration; tests/fe55.test (a three-unit string with 0.5 fF on
       each inner plate against the ladder formula, and the same deck with OUT not held)
   * - L13
     - The device tables answered queries off their grid far outside 5%: of 150 points drawn
       by ``consize tables-check`` (seed 2) on the grid of commit e203494, 27 were outside 2%
       (ID down to -14.5%, gm to -16.6%). Near triode the current bends sharply between the
       VDS values 0.1 and 0.3 V, and a straight line across VSB misplaces the threshold by
       about 1 mV.
     - high
     - VDS grid with 0.15, 0.2 and 0.45 V; a monotone cubic along VDS and a cubic through the
       four VSB values; noise densities through their ratios to gm. Seed 2: worst -0.70% (ID)
       and -1.11% (gm); seed 3 with VDS 0.1 to 0.3 V: -1.23% and -1.58%. The tool's cell
       changed with it (sinks L 2 um, cascode two 2 x 0.25 um units, Cf 4.24 um).
     - ``make tables-check``; tests/tablecheck.test (two near-triode and two mid-VSB points
       within 2%); tests/lookup.test (the cubics against worked values)
   * - L14
     - ``consize size`` took about 10 minutes of one core, most of CI's serial time: each
       look-up interpolated whole curves to read one point, and 88% of the look-ups repeated.
     - medium
     - The look-up computes only the rows a point needs, points and noise integrals are
       remembered, and the predictions of each step are spread over JOBS workers with the
       same sizes for any count. doc/budget.md section 6 gives the times.
     - tests/lookup.test (points against the whole curve, bit for bit); tests/size.test
       (JOBS 1 and 2 give the same sizes and report)
   * - L15
     - Under R+C the column bias cell's mesh of filter units made the default linear solver
       slow: a pulse run at tt cost 14.1 s of CPU against 3.8 s on the C-only netlists, and
       5.2 s with only csa_bias C-only.
     - medium
     - The transient and AC benches (op, pulse, inl, fe55, psrr) select KLU, which solves the
       same matrix in about half the time (pulse at tt 6.9 s, the same figures). The noise
       bench keeps the default solver, because ngspice runs no .noise under KLU.
     - doc/budget.md sections 1 to 3
   * - L16
     - The IN shield had gaps. The layout check (checks/layout_features.py) on the cell of
       commit 1db9380 found 4.7 um of metal1 IN stubs crossing the tracks of other nets,
       7.5 um of IN metal2 under the spines of other nets and 53 um of bare metal4 from the
       MIM plates to the IN spine; the ring was closed.
     - medium
     - IN is the top track of each channel with VSS just below, under VSS metal3 reaching up
       over the stubs and joined to the first spine; the spines run VSS, IN, VSS first; Cf is
       drawn mirrored so that both IN plates face the spine, each joined by a straight metal4
       wire between VSS lines. The check passes on commit 5b9afe9 (design study section 4.1).
     - ``make check-layout`` in CI; faults guard_ring_deleted and shield_deleted;
       tests/layout_features.test
   * - L17
     - The feedback pair was one unit of each device side by side, with neither common
       centroid nor dummies, and the sink rows had no dummies.
     - medium
     - The pair is two units a device, drawn dummy-A-B-B-A-dummy, and each sink row has a
       VSS dummy at each end. The sizing chooses the pair's unit length within a row bound
       (pair_row_max 12 um, sink_row_max 18 um): two units of 0.55 x 1 um. Baseline sigma
       10.5 mV over 40 samples (11.3 mV before); the stretch row still misses.
     - ``make check-layout`` (pairs); tests/size.test (row bounds just past their limits)
   * - L18
     - With Cf mirrored, a bare OUT wire above the string coupled OUT to the inner plates and
       to IN: the gain fell to 78.5 mV/fC at ff_hot (limit 80) in the first redrawn cut.
     - high
     - OUT runs between two VSS metal4 lines 0.9 um away; IN to OUT is 0.36 fF and OUT no
       longer sees the inner plates. Gain 83.5 to 114.5 mV/fC after extraction.
     - gain_corners at 15 corners; fault cf_doubled; design study section 4.2
   * - L19
     - After the redraw the prediction understated the rise time by 27% at tt (20% accepted),
       because it left out OUT's wiring; the measured rise margin at ss_hot fell from 35% to
       14% (34.3 ns).
     - medium
     - The design inputs carry OUT's extracted wiring to the supplies (output_parasitic,
       14.6 fF) in the load at OUT; the rise error is within +5% at every corner, and the
       sizing's rise margin is 10%. The 14% margin stands.
     - ``consize predict --compare`` in CI (doc/prediction.md); rise_corners
   * - L20
     - With the OUT wiring in the prediction, the search chose a load of one unit (IREF / 2 in
       the cascode branch); after extraction that cell's INL reached 1.35% at ss_cold
       (limit 1%). The prediction holds no INL.
     - high
     - The load step starts at two units (cascode branch IREF or more).
     - inl row at 15 corners; tests/predict.test (the currents of the committed cell)
   * - L21
     - The Verilog-A model is one model, fitted at tt with Cd = 200 fF and CL = 20 fF. At
       the cold and hot corners, where the MIM capacitor is at its low or high corner, it
       misses the cell's gain by 14.2 to 16.5% and the rise by up to 34.3% (sf_cold).
     - low (the rows va_gain and va_rise are judged at tt only, by the specification)
     - Not fixed: at tt the errors are 0.006% (gain) and 0.16% (rise), at the four other
       corners at 27 C at most 0.12% and 0.28%. The gain error follows Cf (8.67 fF by hand at
       the low MIM corner with the wiring, 114.3 mV/fC, against the cell's 114.14 at
       tt_cold); a user sets ``cf`` for a MIM corner. The model holds no noise, and its bias pins draw no current.
     - rows va_gain and va_rise at tt; the va bench at 14 further corners, design study
       section 13.3
   * - L22
     - After 20 ke- the cell's recovery is S-shaped and undershoots its baseline by 29.5 mV at
       13.9 us: the tail node of the feedback pair rises by 21 mV over 3 us and the mirror
       node falls by 41 mV over 8 us, so the discharge current is not I_F/2 at once.
     - medium (a model with no such lag would not follow the recovery)
     - The model carries a tail state and a mirror-gate state, fitted by va_fit.py on the
       cell's waves: recovery within 1.02% at 20 ke- (10.18 against 10.08 us), undershoot
       21.9 mV against 29.5 mV.
     - va bench (recovery_err_pct printed at tt); tests/va.test (halved I_F doubles the
       recovery; the fit recovers known parameters)
   * - L23
     - xschem orders a symbol's ``@pinlist`` by the ports of the ``.subckt`` that its
       ``spice_sym_def`` includes, and leaves out, with exit code 0, an instance whose symbol
       it cannot find, so a symbol could netlist in the right order while its drawn pins
       are wrong, and a missing symbol could pass unseen.
     - medium
     - The test compares the symbol's pin boxes in file order with the subcircuit's ports
       and netlists a schematic through xschem in batch mode; a missing instance line fails.
     - tests/symbols.test (pins swapped in csa and csa_bias, missing symbol, failed and cut-off
       xschem runs)
   * - L24
     - In the first sf bench a servo loop set the reset gate (the VSD error integrated into a
       capacitor). The operating point settled on false roots at six corners, with VSG of
       -200 V and PIX at -3 V, where the device model carries the sink current at extreme
       bias, and with 1 S into 1e15 Ohm the operating point was accepted off its solution.
     - high (the bench measured nothing at those corners)
     - The gate's VSG is found by 40 halvings with PIX held through 1 mOhm, so that every
       operating point has one root, and the hold is opened for the transient.
     - pulse_match at 15 corners (the bench's VSG within 1 mV of the prediction's)
   * - L25
     - The two time constants fitted to the extracted cell's step miss tau2 by up to 16%
       (ss_hot), against 6% on the schematic. The extracted cell couples 1.18 fF of wiring
       from VRST into PIX, besides the reset device's own drain capacitance, so part of the
       step reaches PIX at once, which the double RC form does not hold; no run has isolated
       this cause.
     - low (stretch row fit_tau; pulse_match is met at 1.17% or less)
     - Not fixed: the locked form of the prediction has no feed-through term.
     - stretch row fit_tau; doc/sf-study.md section 5
