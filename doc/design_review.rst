Design review
=============

The findings of the first table come from the document Design review of the
architecture, which worked each case against the plan's relations and device
data before any design work. The table keeps each finding with its failing
case, its severity, the fix that the plan took, and the test or run that
covers it. A row whose test or run does not exist yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A uniform 10 % margin at ff_hot asks 55.1 uS of gm1, 4.99 uA against a
       4.5 uA cap, so neither topology has a candidate and no sizing is
       written.
     - high
     - Margins per row in the specification file (f_high 2 %, current 2 %,
       noise 10 %, gain 0.3 dB). An empty feasible set stops with the nearest
       candidate and its shortfall on each row.
     - Covered. ``tests/telescopic.test`` runs ``sisamp size`` on
       ``tests/cases/spec_margin_uniform.spec`` (a uniform 10 % margin) and
       requires status 1, no sizing, and shortfalls printed on f_high and
       supply current (telescopic-21). The default specification sizes at
       every corner (telescopic-16, telescopic-17), and ``make check-sizing``
       holds the committed sizing to the one that CI makes. No run of the
       uniform margin exists for the folded cascode; at the default margins
       ``make sweep`` finds no folded candidate that meets every binding row,
       and ``tests/folded.test`` stops the folded sizer on a current budget
       just under its least feasible current (folded-6).
   * - R2
     - At ff_hot the margins are 2.7 % on f_H and 6 % on current, inside the
       15 % prediction band, so 1 pF more input capacitance from extraction
       fails f_high.
     - high
     - Extracted input-net and output capacitance fed back into the sizer,
       and IBIAS refined by simulation at the binding corner.
     - Partly covered. The ac bench measures f_H on the schematic at every
       corner. In the sign-off run ``signoff run signoff/biopot_amp.toml`` on
       the working tree of the issue 16 change the least was 7.504 kHz at
       ff_hot, 0.504 kHz above the row, and the sizer predicted 4.8 % or less
       under the schematic at every corner (``sisamp check-schematic``). The
       extracted capacitance and the refine run need the layout of
       biopot_amp, which does not exist (pending rows sisamp:cell:biopot_amp
       and sisamp:refine).
   * - R3
     - A startup bench with VREF and IBIAS ideal from t = 0 starts the
       non-inverting input at VREF, so a bias that never releases still
       passes.
     - high
     - VDD, VREF and IBIAS ramp together from 0, startup is counted from the
       start of the ramp, and the release time and released gate voltage are
       printed.
     - Not covered yet. The startup bench is not written.
   * - R4
     - At ss_cold a pseudo-resistor with its gate at VSS carries about 5 pA,
       so charging 43 pF by 0.65 V takes about 6 s against 2 s.
     - high
     - A reset from the RST pin closes a switch across each Cf and ties INP
       to VREF during power-up. This replaces the first fix, nfet_01v8
       switches with their gates at VDD, which the second review dropped.
     - Partly covered. The RST inverter (MI1, MI2), the T-switch across Cf
       (MSA, MSB, MSC) and the INP switch MSD are in the emitted netlist.
       The startup bench is not written (pending row sisamp:bench:startup).
   * - R5
     - Lookups for the pseudo-resistors, for the NMOS cascodes at VSB up to
       0.55 V and for loads at VDS 0.15 V fall outside the grid or miss the
       15 % band.
     - high
     - A finer VDS grid below 0.3 V, VSB to 0.8 V, L to 10 um, interpolation
       of logarithms, a pseudo-resistor table, and a prediction check that
       leaves out devices under 1 nA and compares pseudo-resistors by
       resistance.
     - Partly covered. ``sisamp tables`` builds the plan's grid (VDS every
       25 mV to 0.3 V, VSB to 0.8 V, L to 10 um) and a pseudo-resistor table
       at every corner, and the lookup interpolates the logarithms of ID, gm,
       gds and the noise figures. ``tests/lookup.test`` holds a point just
       inside and just past each bound of L, VGS, VDS, VSB and current density
       (lookup-5, lookup-6, lookup-8, lookup-24, lookup-25), the pseudo-resistor
       bounds (lookup-16) and the hand-calculated interpolation (lookup-1 to
       lookup-4). ``tests/tables.test`` compares a pfet_01v8_lvt point at
       VDS 0.15 V and ff_hot with a single-device ``.op`` (tables-4), and one
       point of each other device (tables-2, tables-3). ``make check-op``
       compares gm and gds of every device carrying 1 nA or more, the
       resistance of both pseudo-resistor pairs and the noise at every corner.
       Its one miss, gds of the cascode bias diode MB3 at ff_hot (15.20 %
       over ngspice), stands in ``signoff/pending``, and its own rules are
       held by ``tests/check.test``.
   * - R6
     - Doubling Cf with Cin derived from the Cf count leaves the gain at
       40 dB, halving the pair at the plan's 4 uV point gives 5.0 uV under
       6 uV, and a halved finger count can crash the faulted build.
     - high
     - Cin and Cf unit counts stored apart, the W fault halves the finger
       width and keeps the count, and the sizer prints the figures it
       predicts under each fault. The design is never weakened for a fault.
     - Covered on the schematic. The sizing stores the Cin and Cf unit counts
       apart (288 and 3), and ``sisamp sweep`` and ``sisamp size`` print the
       forecast: 6.575 uV at ff_hot with the pair's finger width halved, a
       fault that also fails the f_high_khz row there, and 33.50 dB with the
       Cf count doubled. The faults pair_w_halved and cf_doubled patch the
       sizing in a copy and draw the schematics again. In the sign-off run
       ``signoff run signoff/biopot_amp.toml`` on the working tree of the
       issue 16 change they were caught by spec:noise/schematic and
       spec:gain/schematic.
   * - R7
     - On 2 cores, 97 sign-off runs of about 5 s of model loading each, and
       faults that rebuild everything, take 64 to 92 min against 60 min.
     - medium
     - The tool's Monte Carlo loops its seeds in one ngspice process, each
       fault rebuilds only the cells that its patch touches, and the CI
       budget has a 2-core column.
     - Partly covered. Both faults of the pair rebuild only its layout
       (``make layout``), and the two spec faults only draw the schematics
       again. A whole ``.ci/run`` on a clean clone of commit a739f5e took
       27 min 59 s on 8 cores, with the tables of four corners built from
       source, the sweep of 720 candidates of both topologies with its region
       check, the prediction check, biopot_pair as the only cell laid out,
       the six small-signal benches and the case sweeps of
       ``tests/specs.test``. Pinned to two cores with ``taskset -c 0,1``, a
       clone of commit 0376edd took 33 min 51 s. The transient benches are
       not written yet.
   * - R8
     - At tt the two OTA input nets differ by 50 fF of wiring, giving
       58.8 dB of CMRR against 60 dB in every sample.
     - medium
     - The two input nets drawn as mirror images, with a 15 fF budget on
       their difference that ``make check-symmetry`` prints.
     - Partly covered. The cmrr bench runs 30 fixed-seed mismatch samples at
       tt on the schematic. In the sign-off run ``signoff run
       signoff/biopot_amp.toml`` on the working tree of the issue 16 change
       the least was 76.7 dB. The wiring imbalance needs the layout of
       the input nets and the symmetry check, neither of which exists. In
       biopot_pair the INN and INP gate tracks swap near and far places from
       row to row, so that their stubs are equal.
   * - R9
     - The telescopic tail sits at VREF - VGS1, so VREF must be 0.63 V or
       more, the cascodes sit at VSB 0.3 to 0.55 V, and the output swings
       only 0.2 to 0.3 V below VREF.
     - medium
     - The sizer computes the VREF window and the output swing at every
       corner and records swing for every candidate. The 1 Vpp THD stretch
       row is expected to stay unmet for the telescopic OTA.
     - Covered by the sizer and the sweep. The biasing report gives the VREF
       window and the swing at every corner, and VREF 0.95 V lies inside
       every window (0.689 V to 1.093 V at their narrowest). The swing below
       VREF is 0.304 V at ff_hot. The rows are held by telescopic-15 and
       telescopic-17, and ``make sweep`` writes the least swing of every
       candidate of both topologies in its CSV files. The thd stretch row
       waits for its bench.
   * - R10
     - At ss_cold a pseudo-resistor at a fixed gate bias rises about 40
       times, so f_L falls near 1.4 mHz, below a sweep that starts at
       0.01 Hz, and the row fails though it is met.
     - medium
     - Gates biased from a replica that tracks threshold and temperature,
       holding 1e12 to 1e13 ohm at every corner, and an ac sweep from
       1e-5 Hz.
     - Partly covered. The replica bias is in the netlist, and the sizer holds
       each pseudo-resistor pair between 1e12 and 1e13 ohm at every corner
       (2.48e12 to 3.89e12 ohm predicted). ``make check-op`` finds the
       simulated pair within 15 % of the prediction at every corner. The ac
       bench sweeps from 1e-5 Hz, and in the sign-off run ``signoff run
       signoff/biopot_amp.toml`` on the working tree of the issue 16 change
       it found f_L between 0.0760 Hz (ff_hot) and 0.0889 Hz (ss_cold) on the
       schematic, within 2.7 % of the prediction. The extracted netlist waits
       for the layout.
   * - R11
     - Rounding W before splitting it into fingers gives fingers off the
       grid (6.005 um in 2) or under the model's bins (0.6 um in 2).
     - medium
     - The finger count is chosen first, and the finger width is rounded to
       5 nm with a floor of 0.42 um.
     - Partly covered. ``tests/grid.test`` refuses 0.415 um and an L of
       0.345 um, passes 0.42 and 0.35 um, and refuses widths and lengths off
       the 5 nm grid. ``tests/pair.test`` holds the layout generator to the
       same check, end to end through Magic. The sizer no longer rounds a
       finger width. Every finger is drawn at one of the tables' widths,
       10 um or 0.5 um, the width is a whole count of fingers and a device
       at any other width is refused (telescopic-5, narrow-1 to narrow-6).
   * - R12
     - NEF 3 at 4.7 uA needs 3.1 uV, which forces a 2400 um^2 pair, 7.4 pF
       of Cp and more than 5 uA.
     - low
     - The NEF stretch row is recorded as expected unmet near 3.3.
     - Covered on the schematic. The noise bench measures NEF, and in the
       sign-off run ``signoff run signoff/biopot_amp.toml`` on the working
       tree of the issue 16 change it lay between 4.869 and 5.137 (ss_cold),
       further from 3 than the expected 3.3.
       The stretch row stands in ``signoff/pending`` as sisamp:stretch:nef.
   * - R13
     - The flow listed the prediction check before the emitter whose netlist
       it reads, and committed generated views had no check against what CI
       builds.
     - low
     - The check runs after emit, and deterministic committed views get a
       rebuilt entry.
     - Covered for the parts built. The sign-off's rebuilt check compares the
       committed schematics, symbols and netlists of every cell, and the
       benches with their decks, with the ones that CI draws. ``sisamp emit
       --schematic`` refuses an xschem netlist that differs from the sizer's,
       and ``make check-op`` reads the xschem netlist.

Second review
-------------

The cases S1 to S3 came from a second reading of the plan and the
specification, with nothing simulated. None of the parts that they concern is
built yet, so no simulation has shown them here either. Each stands in
``signoff/pending`` and in the description of the block
(``doc/biopot_amp.md``, open rules).

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - id
     - failing case
     - rule taken into the plan
     - covered by
   * - S1
     - During power-on reset the OTA runs open loop. An input offset of
       0.2 mV times 80 dB drives OUT to its lower limit, Cf stores that, and
       the pseudo-resistor recovers it at about UT/R, taking 3 s at 1e12 ohm
       and 30 s at 1e13 ohm against 2 s. A bench without offset passes.
     - The reset must keep the OTA in feedback, and the startup row must hold
       with input offsets of both signs.
     - Partly covered. The T-switch across Cf closes the OTA's loop during
       reset and is in the emitted netlist. The startup bench, which must
       run with input offsets of both signs, is not written (pending row
       sisamp:case:reset_open_loop).
   * - S2
     - A fixed-gate pseudo-resistor conducts far more with OUT above VREF
       than below, so a 2 mV, 10 Hz input (200 mV at OUT) moves the mean of
       OUT down by about 150 mV, and the troughs clip.
     - The pseudo-resistor must stay symmetric over the output swing of a
       normal signal, its table must reach VDS of both signs over that swing,
       and a bench must bound the baseline shift and the distortion for a
       2 mV, 10 Hz input.
     - Partly covered. The series pseudo-resistors, with the OUT-side gate
       from a replica referred to OUT, are in the emitted netlist, and the
       sizer's rectified_fa row (third review, U2) bounds the one current
       that they still rectify. The bench of a 2 mV, 10 Hz input is not
       written (pending row sisamp:case:pres_rectifies).
   * - S3
     - Electrodes attached after the reset has ended step INN by an ordinary
       50 mV offset. OUT saturates and takes 40 s to seven minutes to come
       back through the pseudo-resistor, with no way to reset but the
       supply.
     - The block must recover from a 50 mV electrode step of either sign
       within the 2 s allowed for start-up, by a reset that can restart after
       power-on.
     - Partly covered. RST and the reset switches are in the emitted netlist,
       so the reset can restart after power-on. The electrode bench is not
       written (pending row sisamp:case:electrode_offset).

The cases T1 to T6 came from one more review of the plan as changed for S1 to
S3, which worked them with short single-device ngspice runs. T1 to T5 stand
in the document Design review of the architecture, second review. T6 is the
sixth case of that review, which concerns biopot_pair and has no row there.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - id
     - failing case
     - rule taken into the plan
     - covered by
   * - T1
     - Leakage into an OTA input beats the pseudo-resistor. A minimum
       nfet_01v8 switch diffusion leaks 2.2 fA at 37 C and 9.3 fA at 50 C ff,
       and an n-well on the input adds 0.7 to 4.7 fA, against at most
       2 UT/R of 5.6 fA at 1e13 ohm. At ff_hot and 3e12 ohm the inputs sit
       155 mV under VREF and the telescopic tail keeps 0.02 V.
     - Every junction on an OTA input sits at VREF, and R is bounded from
       above so that the remaining leakage stays under a tenth of 2 UT/R.
     - Partly covered. In the netlist the wells of MPA, MPC, MSA and MSD are
       on VREF and the T-switch's middle node is held at VREF, and the
       emitter refuses any other junction on an OTA input (emit-19 to
       emit-22). The third review showed the first leakage row wrong (U2).
       The input_dc row waits for the ac bench (pending row
       sisamp:case:input_leakage).
   * - T2
     - ECG troughs at 224 mV under VREF plus 20 mV of baseline reach the
       telescopic downswing of 0.2 to 0.24 V at ff_hot.
     - An output swing of 0.28 V each way as a sizer row at every corner and
       1.62 V, ranked below the binding rows.
     - Partly covered. Both sizers hold the swing row at every corner and,
       upward, at 1.62 V (telescopic-14 for the row), and ``make sweep``
       writes the least swing of every candidate in its CSV files. The
       committed sizing swings 0.304 V below VREF at ff_hot and 0.424 V
       above it at 1.62 V. The topology study gives both topologies' swing
       at every corner, and sweep-10 runs a 0.5 V swing, which the telescopic
       OTA misses and the folded cascode meets. The ecg_thd row waits for the
       ecg bench (pending row sisamp:case:ecg_swing).
   * - T3
     - The baseline needs the two limiting pseudo-resistor devices matched.
       W 1 L 10 gives 2.6 mV sigma on their difference, and an nfet_01v8
       follower on OUT moves the baseline by 66 mV on every chip.
     - The OUT-side gate from a copy of the replica referred to OUT, with its
       well on OUT, and every pseudo-resistor and replica device at 21 um^2
       or more.
     - Partly covered. MPB takes its gate from MRB, whose source and well are
       on OUT. The pseudo-resistor devices are W 2 um L 14 um (28 um^2), and
       each replica is 8 copies of W 2 um L 2 um (32 um^2 in all). The
       baseline over 10 mismatch samples waits for the ecg bench (pending row
       sisamp:case:baseline_match).
   * - T4
     - The non-inverting input resets through the switch alone. A minimum
       nfet_01v8 at ss, 0 C and 1.62 V has 53 Mohm, so a 50 mV step on INP
       leaves 16 mV after the 1 ms pulse.
     - R_on (Cin + Cf + Cp) of 0.2 ms or less there as a sizer row, an
       electrode bench that steps INN and INP with both signs, and the
       project's corner ss_cold_1v62.
     - Partly covered. The INP-side switch MSD is a pfet_01v8_lvt with its
       gate pulled to VSS, and the sizer predicts R_on (Cin + Cf + Cp) of
       0.0012 ms at ss_cold against the 0.2 ms row. The electrode bench and the
       corner ss_cold_1v62 are not built (pending row
       sisamp:case:noninverting_reset).
   * - T5
     - Without ad, as, pd and ps the model gives every junction 1e-14 A, so a
       table built so adds about 10 fA to every drain and disagrees with the
       emitted netlist by a factor of about 2.
     - Every deck of the tool writes the junction geometry of the kit's
       xschem symbol, and the pseudo-resistor table reads the channel current
       at the source with the well on its own source.
     - Partly covered. The table decks write the geometry, and
       ``tests/tables.test`` (tables-6) holds the pseudo-resistor point
       nearest 10 fA within 2 % of the same device written as the kit's
       symbol writes it, and shows the device without geometry with more than
       twice the well current. tables-16 holds the point nearest 10 fA within
       2 % of the device MPA as ``sisamp emit`` writes it into the netlist.
   * - T6
     - In biopot_pair DN lay 0.7 um toward the gate contacts in both rows,
       and the left straps ran TAIL, DN, DP. Extracted, INN to DN was
       19.90 fF against 19.49 fF for INP to DP, and DN to TAIL 17.41 fF
       against 16.07 fF for DP.
     - DN at the same offset from the row centre in both rows, and TAIL
       between the drain straps.
     - Fixed in ``layout/pair.tcl``. The splits after the fix are in the
       description of biopot_pair, from ``tools/coupling.sh``, which
       ``tests/coupling.test`` holds to the sign-off's pex netlist.


Third review
------------

The third review measured the sizing of candidate 1182 again with operating
point, ac, noise, loop, step and start-up decks of its own at tt, ss_cold,
ff_hot and ss_1v62, and read the sizer, its tests and its documents. The
repairs changed the ranking, and the sweep then picked candidate 1228. The
figures in the last column are those of the present sizing, candidate 480 of
the sweep after the change of issue 16, from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The mirror loads M7 and M8 sat at VDS 0.200 V against a VDSsat of
       0.210 V at ff_hot, where 18 to 27 mV of margin was predicted. The
       cascode bias diodes MB3 to MB5, about 0.51 um wide, were read from the
       10 um tables, so their VSG came out 24 to 42 mV low, and the headroom
       row held VDS - VDSsat at 0.
     - high
     - Every bias diode is built from copies of the tables' unit or read
       from a table at its own width. Every signal-path device holds VDS at
       or above the larger of VDSsat + 50 mV and 4 UT at every corner, and
       ``sisamp check-op`` compares VDS and VDS - VDSsat with ngspice in a
       20 mV band.
     - Covered. rows-1 to rows-3 hold the rule, rows-13 and rows-14 the
       diode unit, check-24 to check-34 the comparison and its pending rows.
       ``make check-op`` on the committed netlist puts every one of the 36
       signal-path rows in saturation. The least margins over the rule are
       36.1 mV (M8), 40.7 mV (M7) and 45.6 mV (M6), all at ff_hot, and the
       predicted VDS lies within 4.3 mV of ngspice.
   * - U2
     - Every junction on an OTA input has VREF on its far side, so it is a
       conductance beside the pseudo-resistor, not a current source. The
       leakage row counted it as a current, reported 3.95 fA against
       1.04 fA, and steered the ranking. The series pseudo-resistor's middle
       node, whose diffusion in the VREF well is forward biased on one
       half-cycle, does rectify the signal.
     - high
     - The leakage row is replaced by the offset gain 1 + R Gj and a
       baseline forecast of three offset sigmas times that gain, at most
       20 mV. A rectified-current row bounds the middle node's current at
       half the ECG swing to a tenth of 2 UT/R. The emitter refuses a
       junction on an OTA input whose far side is not VREF.
     - Partly covered. rows-4 and rows-5 hold the two limits, rows-7a the
       rank, and rows-15 holds the rectified current against a second
       ngspice run of the device within 20 % and shows the row fail on it.
       emit-19 to emit-22 hold the emitter. The offset gain is 4.08 at
       ff_hot and the baseline forecast 5.93 mV. The rectified row is short
       at tt, ff_hot and ss_1v62 (161.8 fA against 1.431 fA at ff_hot) for
       every candidate, since no choice of the sweep moves the two
       pseudo-resistor devices. It ranks nothing and stands in
       ``signoff/pending``.
   * - U3
     - The midband gain was 39.43 dB at ff_hot in ngspice, 0.43 dB above
       the 39 dB limit, with an open-loop gain of 64 to 66 dB. Centring it by
       the Cin count alone lowers f_H at ff_hot to 6.87 kHz.
     - medium
     - The predicted gain carries the finite loop gain, the headroom repair
       raises the open-loop gain, and the Cin count is the least whose
       predicted gain holds the row with its 0.3 dB margin and the
       prediction's 0.1 dB band at every corner.
     - Covered. telescopic-19 holds the predicted gain within 0.1 dB of
       ngspice and fails Cin/Cf alone, region-27 and region-28 do the same
       at tt, and rows-8 to rows-10 hold the Cin count. The open-loop gain is
       now 71.3 to 72.7 dB, and the Cin count 288. The sweep's fault forecast
       still fails cf_doubled on gain (33.50 dB).
   * - U4
     - The noise integral ended at the last point of a decade sweep under
       7 kHz, 6918 Hz, and read about 0.2 % low.
     - low
     - The noise is integrated from exactly 10 Hz to exactly 7 kHz.
     - Covered. region-4a, region-10 and check-16.
   * - U5
     - MIM instances carried MF alone, which ngspice ignores without a word.
     - low
     - Each MIM instance carries MF and m, as the kit's xschem symbol writes
       them.
     - Covered. emit-2a, and emit-16a reads the units in ngspice.
   * - U6
     - Several tests could not fail. telescopic-18, telescopic-19 and
       folded-3 restated the sizer's formulas with its own numbers,
       telescopic-20 had a 20 % band, region-26 accepted 8.9 uV and 5.9 uA,
       pair-gm-1 forced the current by construction, and ``check.tcl``
       passed a sizing without devices or pseudo entries on noise alone.
     - medium
     - Hold each against ngspice or the tables at the same point, or name it
       as a regression or staleness check.
     - Covered. telescopic-18 uses the pair's cgg and the MIM unit from
       ngspice and telescopic-22 holds f_H against ngspice, telescopic-19
       holds the gain against ngspice, and telescopic-20 and folded-5 use a
       5 % band that fails without the loads or sinks and with half the
       thermal noise. folded-3 is a regression test, and the sweep's region
       check covers the folded f_H. region-26 holds each figure within 15 %
       of the prediction (region-26a). pair-gm-1 holds the simulated TAIL
       voltage within 10 mV. telescopic-16 and telescopic-17 are named
       staleness checks. check-35 and check-36 fail a missing or empty part.
   * - U7
     - The review table and the pending list said that built parts were not
       built and called all 26 prediction misses gds. No pending row named
       ``sisamp size --parasitics``, the README called biopot_pair signed
       off, the topology study gave 3.6 uA for 8.37 - 5, and no CI time
       named the commit that was timed.
     - medium
     - The documents and the pending list say what is built and what was
       run.
     - Covered by this table (R4 to R7, S1 to S3, T1), the pending rows
       sisamp:size_parasitics and sisamp:predict, the README and the topology
       study.
   * - U8
     - ``ota::parts`` was defined twice, and ``check.tcl`` accepted 040
       where ``region.tcl`` refused it as octal.
     - low
     - One definition and one number reader.
     - Covered. ``lib/sisamp/ota.tcl`` defines ``parts`` once, and check-37
       holds both readers to the same answers.
   * - U9
     - Forty fixed-seed mismatch samples of candidate 1182 at tt gave a
       supply current sigma of 0.082 uA, and 5 of 40 drew more than 5 uA.
       The sizer's 2 % margin is less than three sigma of that spread.
     - medium
     - An own row holds the supply current plus three sigma of its mismatch
       spread under the budget at every corner, and the project row
       supply_current_mismatch holds every sample of the mc bench at 5 uA or
       less.
     - Partly covered. rows-6 and rows-11 hold the row and the mirror
       forecast, and mismatch-1 and mismatch-2 hold the threshold constants
       against the kit's mismatch models. mismatch-4 runs the committed
       block at tt over 40 seeds and gives a sigma of 0.0262 uA against the
       forecast 0.0373 uA, a ratio of 0.70 just inside its 30 % band, with
       the greatest sample at 4.701 uA (the tcltest run of the issue 16
       working tree). The sign-off's mc bench puts the greatest of 30
       samples at 4.673 uA on the schematic, and the project row waits for
       the layout (pending row biopot_amp:spec:supply_current_mismatch).

Transient runs of issue 31
--------------------------

Issue 31 reported transient runs of the committed netlists with ideal supply,
VREF and IBIAS sources, made apart from the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 65 30

   * - id
     - failing case
     - stated in
   * - P1
     - RST low at power-up or unpulsed after an electrode step leaves OUT at a
       limit past 2 s. IBIAS 10 % off fails f_high or supply_current. The
       baseline and thd rows fail.
     - the reference biopot_amp and ``signoff/pending``
