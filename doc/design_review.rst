Design review
=============

The plan was read by reviewers who had no part in it, working from the
specification and the plan alone, by hand arithmetic and without simulation.
Each finding below was fixed in the plan before design work started, and no
requirement was eased. A second reading of the plan added S1 and S2. The first
whole circuit was then read as a netlist and a set of benches, its cal
transient was rerun at typ and at slow_cold with four mismatch samples, and
the plan for the drawn core, the model and the logic was read by one more
reviewer. That reading added T1 to T7. With every row met at the five
corners and four cells drawn, the whole project was read once more and its
cal bench was run at conditions outside the CI rows, which added U1 to U7.
The plan for the repairs and the work beyond the specification was then read
by one more reviewer, which added V1 to V5. The plan for the DAC's start and
the cost of the sign-off was read once more, which added W1 to W8, and the
repairs after that once more, which added X1 to X10. This table carries the
findings whose repairs are built so far (U1, U2, U7, V3, W1 to W8 and X3).

The last column says which test or run covers the finding and whether it
exists yet. Items that do not exist yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - A plain SAR stops on the last code before the crossing, so the error
       runs from zero to a whole step on one side. At a 0.6% step the duty
       budget summed to 2.2% against 2%.
     - high
     - A half-weight DAC unit is switched on in the sign's direction when
       done rises, which leaves the final level within half a step.
     - ``cal`` prints the final error as a share of the measured step
       (``err_share_of_step``) at every corner: exists. The logic bench
       (``tb/run.sh``, the ``logic_bench`` row) sweeps the flip point across
       one step in ten sub-steps at magnitudes 0, 1, 7, 15, 16, 24 and 31 on
       both sides, and checks the code against its own reference: exists,
       no failed check.
   * - R2
     - The slope was sized from the buffer's small-signal gain, but the
       buffer runs clipped. The real slope would be about 0.9 %/code and the
       step row would fail everywhere.
     - high
     - The slope is I_LSB R_fb / (pi a + VDD). I_LSB R_fb is sized near
       7.7 mV for 0.40 %/code at typ.
     - ``trim`` at every corner prints the measured slope: exists.
   * - R3
     - Updating the code on the falling clock edge left 55 ns to settle the
       filters and the buffer's gate bias, which could not also hold the
       ripple at fast_hot.
     - high
     - The comparator's valid clocks the SAR register, so each step gets at
       least 90 ns. The gate bias time constant stays below 5 ns and the
       filter poles sit near 14 MHz.
     - The ``settling_error`` row of ``signoff/dpa_detector.toml`` (a
       16-code duty step, error left after 90 ns, and the carrier ripple
       printed beside it) at typ, slow_cold and fast_hot on the extracted
       layout: exists, met since the detector was redrawn (0.032% at
       slow_cold in the CI run on commit 76cf5ff, 0.068% before). The trim bench prints the drift of each code
       window (``drift_max_pct``).
   * - R4
     - The average of sw differs from its crossing duty when the NMOS and
       PMOS on-resistances differ (about 0.13% of duty per ohm).
     - medium
     - 0.6% is budgeted, the output devices are matched within 5 ohm at the
       skew corners, and the gap goes to the model.
     - ``chain`` and ``cal`` print the duty from the average of sw beside
       the crossing duty at every corner: exists.
   * - R5
     - Flops powering up with en high can hold done at code 31, and a short
       en pulse can discharge the sw filter while the SAR runs on.
     - medium
     - en low clears the SAR and the synchroniser asynchronously, with a
       synchronous release. The datasheet requires en low while VDD ramps.
     - A recorded cal run with en dropped for 80 ns during the magnitude
       bits (``make loop``, ``doc/loop_runs.md``): exists. The logic bench
       drops en for 20, 80 and 130 ns at eight phases during the magnitude
       bits, with the model's comparator at 10 ns and at 30 ns a decision,
       and starts from random states in Icarus and Verilator: exists, no
       failed check. It found that the search registers, cleared by run,
       kept a random state in simulation where run was already low. They
       are now cleared by en and take a decision only while run is high
       (``doc/design_notes.md``).
   * - R6
     - No row combined mismatch with the trim loop, so a 1.45% detector
       offset plus a 0.59% step passes every row at 2.04%.
     - medium
     - The detector offset has a design target of 0.8%, and the model takes
       the worst signed offset at each corner.
     - ``detector`` with 20 samples at 1.08 V at both temperature ends:
       exists. Recorded cal runs with 8 mismatch samples at slow_cold,
       sf_hot and fs_hot (``make loop``, ``doc/loop_runs.md``): exists.
   * - R7
     - Efficiency at the low corners was overstated (larger Csh, driver
       power at 1.08 V, the sw filter drawing after done).
     - medium
     - A short dead time between gp and gn, the detector opened after done,
       each block's power capped at the worst corner, 180 to 200 ohm at sw.
     - ``cal`` prints supply current by block at every corner: exists.
   * - R8
     - CI time was about half of what the benches really need.
     - medium
     - trim is one transient, cal ends soon after done, only measured nodes
       are saved, faults sit on short rows.
     - CPU time of each bench and of one whole CI run in the README: exists.
   * - R9
     - The model lacked the untrimmed duty and the average-versus-crossing
       gap, so it could land one or two codes away from the transistors.
     - medium
     - The model also takes both from block runs and copies the SAR's
       sequence and rounding.
     - The cal bench runs the model at every corner. In the CI run on commit
       76cf5ff it ended on the transistors' code at all five corners, 0.03
       to 0.12 points apart (``model_agreement`` met). ``tests/test_cal.py`` shows that a missing or garbled
       detector result or stepped-chain record fails the bench: exists.
   * - S1
     - Output power and efficiency bind on the extracted core, but both rows
       are judged on the schematic of a kind models configuration. Layout
       parasitics on sw and the driver nets can take the worst corner below
       20% while every row stays green.
     - high
     - A kind analog configuration for the drawn core, with both rows on its
       extracted netlist at every corner. Until it runs, both figures are
       reported as schematic figures and the item stays open.
     - ``signoff/dpa.toml`` simulates the four drawn cells extracted in
       every bench, so ``cal`` judges output power and efficiency with the
       driver, the output stage, the detector and the comparator extracted
       (the buffer and the DAC stay schematic): exists.
   * - S2
     - The SAR samples cmp on valid's rising edge. If valid comes from the
       StrongARM outputs directly, it can lead the SR latch's output by a
       gate and store the old decision, ending about 4.6% off with done high.
     - high
     - valid is derived from the settled latch output through a delay. The
       least lead of cmp over valid is measured at every corner and becomes
       the input delay of cmp in the flow's SDC.
     - ``detector`` prints ``lead_ns``. CI runs it over the 40 mismatch
       samples of the offset row (typ process, 1.08 V, -20 and 85 C), which
       gave 0.43 to 0.58 ns. Single runs at the five corners through
       ``signoff sim`` gave 0.37 ns (fast_hot) to 0.58 ns (fs_hot). valid is
       now delayed further (T7), and the ``lead`` row of
       ``signoff/dpa_comparator.toml`` holds at least 1 ns at three corners:
       exists. The SDC input delay follows T2: exists.
   * - T1
     - One cal run took 30 CPU-minutes at typ (147,856 time points in 1.2 us
       at reltol 1e-4). A model bench that ran cal again at every corner,
       and a fault on a model row, would take CI to about 115 minutes.
     - high
     - The cal bench becomes the one command bench that runs the model's
       block runs, the cal transient and the model, and prints
       ``model_gap_pct``. cal and trim each at most 10 CPU-minutes before
       the model's block runs.
     - The CPU time of each bench and of the whole ``.ci/run`` in the
       README, and the tolerance comparisons in ``design_notes.md``: exists.
       The cal bench runs the stepped chain and the detector search beside
       the calibration transient and then the model, and prints
       ``model_gap_pct``: exists. The whole CI run on commit 76cf5ff took
       50.6 minutes. cal with its block runs took 12 to 16.5 CPU-minutes a
       corner and trim 9.3 to 9.8, so cal may still pass its budget at one
       corner (then listed as ``ci_time`` in ``signoff/pending``).
   * - T2
     - With cmp's input delay set to the measured lead against valid, STA
       launches at one valid edge and checks setup at the next, 125 ns
       later, so the slack reads near 124 ns whatever the path.
     - high
     - The maximum input delay of cmp is the valid period less the
       dpa_comparator row's limit (1 ns), the minimum is the period less the
       largest lead measured, and cmp is kept out of hold repair.
     - ``flow/dpa_sar.sdc`` sets cmp's input delay to 124.0 ns (max) and
       121.61 ns (min, for the largest lead of 3.39 ns that the detector bench measured over its 40 mismatch samples in CI) against valid, and ``flow/keep_cmp.tcl`` marks cmp's
       nets so that no hold buffer lands on them. The flow's setup and hold
       rows: exists, met in the CI run on commit 76cf5ff (0.38 and 0.12 ns,
       the worst setup path being cmp into ``mag[1]`` at the slow corner).
       The minimum delay was moved from 3.31 to 3.39 ns of lead after that
       run, and a local flow run gave the same slacks.
   * - T3
     - The planned model fault moved the model and the transistors together,
       so model_agreement stayed near zero and the fault was not caught.
     - high
     - The fault moves a parameter that the model takes (for example one
       divider segment drawn 10% long, about 1.2% of detector offset) and
       names a short binding transistor row.
     - ``tests/faults/long_divider_segment.patch`` draws the divider's lowest
       segment 84.7 um long in the schematic and the layout alike (LVS still
       matches) and names the ``detector_offset`` row. At typ the nominal
       offset moved from -0.01% to +1.15% in a design-time run, and the CI
       run on commit 76cf5ff caught it: exists.
   * - T4
     - model_mc runs at slow_cold with no signoff samples, so its header
       holds nominal devices and twenty fixed-seed runs are identical. The
       spreads are zero and the row prints 100%.
     - medium
     - The bench switches in the kit's mismatch sections with its own fixed
       seeds, runs at least 10 detector and 10 chain samples, and fails if
       their spreads are zero.
     - ``benches/model_mc.py`` swaps the header's MOS, resistor and capacitor
       sections for their mismatch sections, sets its own seeds (101 to 110
       for the detector, 201 to 210 for the chain) and fails if a spread is
       zero, and ``tests/test_cal.py`` shows both: exists. The CI run on
       commit 76cf5ff gave an offset sigma of 0.26% and an untrimmed sigma of
       0.30% at slow_cold, and 100% of 1000 draws within 50 +- 2%.
   * - T5
     - Output power barely moves with extra capacitance at sw (under 0.1 dB
       for 1 pF), while 1 pF costs about 0.44 mW. A layout ten times over
       its sw budget passes every row.
     - medium
     - dpa_output is judged on the stage's own drain efficiency at a fixed
       kit-buffered drive, at least the worst schematic figure less 1 point.
     - The ``drain_efficiency`` row of ``signoff/dpa_output.toml`` at typ,
       slow_cold and fast_hot on the extracted layout, limit 47.58% since
       the driver's resize: exists, met (48.09% at fast_hot in CI).
   * - T6
     - A cal run with the carrier at 405 MHz trimmed correctly, but the
       measurement's Fourier window and ready grid were fixed at 403 MHz,
       so it read the output power 1.3 dB low and the ready time 0.18 us
       late.
     - medium
     - The carrier frequency is a deck parameter written into the record,
       and the measurement takes the period from sw and fails if it differs
       from the parameter by more than 0.1%.
     - ``tests/test_measure.py``: a known-answer cal record at 405 MHz, and
       records whose carrier differs from the stated one by 0.5% and 0.12%,
       which must fail: exists, passing.
   * - T7
     - valid rose 0.37 to 0.58 ns after cmp settled, while the routed path
       from cmp to the flops takes about 0.4 to 0.6 ns at the slow corner,
       so a bit could store the old decision.
     - high
     - valid is delayed inside the comparator so that cmp leads by at least
       1 ns at every corner.
     - The ``lead`` row of ``signoff/dpa_comparator.toml`` at typ,
       slow_cold and fast_hot on the extracted layout: exists, met (2.37 to
       3.15 ns). The flow's setup row, whose worst path is cmp: exists, met.
   * - U1
     - The largest trim step read 0.573% at sf_hot against 0.6%, on a trim
       bench that left out the detector on sw and the wire loads that chain
       carries, with nominal devices. The steps at the sign change and at
       the 15 to 16 carry vary by 5 to 6% of a step over mismatch.
     - high
     - The trim bench carries chain's loads and takes the carrier from
       ``fc``. The sink gets its own unit array steered at the drains, the
       units grow, and the largest nominal step must be at most 0.54% with
       both spans at least 8.8%.
     - ``benches/trim.sp`` with the detector, the wire loads and ``fc``, and
       the trim rows at five corners: exists. The DAC mismatch bench
       (``dac_step_ratio``, 20 samples at typ): exists. ``make trim-mc``
       (eight samples at sf_hot and slow_cold, ``doc/trim_runs.md``):
       exists, recorded. In the CI run on commit fb2fd63 the largest
       nominal step is 0.532% (slow_cold) and the smallest span 9.57% (down,
       fast_hot), and the 16 recorded samples reach 0.543% at most.
   * - U2
     - ``model_gap_pct`` is bounded by construction, because the model and
       the transistors each end within half a step of their own flip point.
       A model whose slope is 40% off still passes.
     - medium
     - Two project rows printed by cal at every corner: the model's final
       code against the transistors' (at most 1 code), and the model's duty
       law at the transistors' final code against their trimmed duty (at
       most 0.25 points). Known-answer model cases in the logic bench.
     - The ``model_code`` and ``model_law`` rows of ``signoff/dpa.toml``:
       exist. The law is evaluated by the model's own SystemVerilog
       (``dpa_duty_law`` in ``model/dpa_model.sv``, through
       ``model/dpa_model_run.sv``). Four hand-worked cases in
       ``tb/dpa_sar_tb.sv`` check the final code and the duty there. The
       planted fault ``model_slope_scaled`` makes the law 1.5 times as steep
       and names the ``logic_bench`` row: exists; by hand on a copy it failed
       727 checks, all four known answers among them. In the CI run on commit
       fb2fd63 the model ends on the transistors' code at four corners and
       one code away at sf_hot, and the law lies within 0.05 to 0.18 points.
       A first cal run at the five corners missed the law's row at fs_hot
       (0.256 points) while the DAC was still settling from en, which the
       DAC's cancelling capacitor mended (``design_notes.md``).
   * - U7
     - In cal runs at conditions that the CI rows do not cover, the model
       ended one code from the transistors and ``model_gap_pct`` reached
       0.50 points of its 0.7.
     - medium
     - U2's rows make a code apart visible. The cal bench's block runs stay
       in step with its transient.
     - The ``model_code`` row at five corners: exists, met (one code apart
       at sf_hot in the CI run on commit fb2fd63, the limit).
   * - V3
     - The sink's 1:1 mirror turns on at 0.5 uA in weak inversion with a
       gain near 1.3 at code -1, so the sign step is 1.27 to 1.44 times the
       mean step, its mismatch is 5 to 6% of a step, and the carry adds
       about 5.6% with 1/4 um units.
     - high
     - A sink unit array steered at the drains, units grown until the
       carry's spread is at most 3% of a step, and the DAC row at 1.25.
     - ``xschem/dpa_dac.sch`` has 2.5/10 um PMOS source units and 2/32 um
       NMOS sink units, and the DAC mismatch bench prints the sign step, the
       carry and the largest step apart: exists. In a design-time run of 60
       samples at typ the carry's spread was 2.54% (source) and 2.05%
       (sink) of a step, and the sign step's 0.45%. The ``dac_step_ratio``
       row in the CI run on commit fb2fd63: 1.010 to 1.066 over its 20
       samples, met.
   * - W1
     - The CI run on commit fb2fd63 took 99 minutes and 370 sampled
       CPU-minutes of the 120 minutes a landing allows. Its last 50 minutes
       held one planted fault whose 40 detector searches ran one after
       another, and trim's 20 ps step limit, not its edges, set its 16 to 19
       CPU-minutes a corner.
     - high
     - Faults aimed at rows of one run, step limits and tolerances from a
       recorded accuracy study, trim windows settled to 0.02% and long only
       where the data asked for it, and the own tests run beside the
       sign-off. Aimed at 60 minutes and 250 CPU-minutes.
     - The README's CPU table from the CI run on commit a18d72e:
       55.1 minutes and 299.1 sampled CPU-minutes, every configuration
       SIGNOFF PASS. The CI run on commit e4fbdc1, with the first helpers of
       the DAC's start, took 69.3 minutes and 362.5 CPU-minutes; the one on
       commit a6d3585, with the DAC at 145 devices and no latch in its start
       logic, 59.4 minutes and 304.0 CPU-minutes against 60 and 255. The
       CI run on commit 9f476a4, whose decks differ only in the output
       stage's layout, took 31.0 minutes and 169.6 CPU-minutes by the
       kernel's process accounting, within the CPU aim and 1.0 minute over
       the specification's 30. Its long benches took 0.50 to 0.57 times
       their CPU time of the run on a6d3585, so the machine made most of the
       difference, and ``ci_time`` stays in ``signoff/pending`` with this
       best figure (X3).
   * - W2
     - The DAC's source side was unsettled while the search used it: pbias
       slewed from VDD at 4 uA, the source current was 42% low 450 ns after
       en at typ, and a cal run that trimmed on the source side at fast_hot
       ended two codes from the model.
     - high
     - The source units sit on pbias alone, and a helper amplifier drives
       pbias from VDD to a 1.5 uA replica of the source diode for 100 to
       130 ns after en, then leaves it through a slowly opened switch before
       pbias joins the replica. The helper keeps a trickle through its pair
       when off, so its turn-on and power-down put little charge on the
       replica, and the pull timer is a 0.5/2 um device without a latch.
     - The DAC enable bench and its row ``dac_enable_error`` (at most 1% from
       300 ns after en, codes +16, -16, +31 and -31): exist, met. In the CI
       run on commit a6d3585, on the schematic, it read 0.37% (typ), 0.55% (slow_cold), 0.57% (fast_hot),
       0.22% (sf_hot) and 0.58% (fs_hot), against 72% (typ) before the
       helpers and 0.60% to 1.88% with the first version of them
       (``doc/design_notes.md``). ``make source-side`` runs cal at fast_hot
       and sf_hot with the untrimmed duty below 46% and en 2 ns before a
       cal_clk edge (``doc/source_side.md``, commit 8de458e): exists, the
       model within one code of the transistors at both corners.
   * - W3
     - The sink side's start rested on a 0.95 pF capacitor sized against the
       charge the sink drains push onto the iref line at en, a charge that
       moves with the corner (1.8% left at 85 C, 450 ns after en).
     - medium
     - The capacitor is gone. The sink units sit on nbias, apart from the
       iref diode, and a second helper holds nbias at the diode's voltage
       while the drains rise, then leaves it the same way.
     - ``dac_enable_error`` judges both sides on the schematic now and on the
       drawn DAC later: exists, met on the schematic in the CI run on commit
       a6d3585.
   * - W4
     - Holding the unit drains at their operating points while en is low
       would have cost 15.75 uA or repeated W2.
     - high
     - No drain is held. The lines are pulled for a fixed time after en by
       helpers that draw current only during the pull, and the DAC's supply
       with en low is the replica's 1.5 uA and the helpers' trickles. The
       datasheet asks for iref to flow at least 6 us before en.
     - The row ``dac_idle_current`` (at most 2 uA with en low, every
       corner): exists, met on the schematic with 1.63 to 1.90 uA in the CI run on commit
       a6d3585.
   * - W5
     - The 400 ns point was taken at one phase of en against cal_clk,
       while en just before a cal_clk edge puts the b4 strobe at 375 ns.
     - medium
     - The enable row takes the worst error from 300 ns after en to the end
       of its record, and the recorded source-side runs put en 2 ns before
       a cal_clk edge.
     - ``dac_enable_error`` and ``make source-side``: exist.
   * - W6
     - The CPU budgets did not add up over the later work, and CPU-minutes
       alone do not hold the landing limit on fewer cores.
     - medium
     - The longest jobs first, the smallest core count that lands stated.
     - signoff starts the runs in the order of the rows, and the locked file
       puts the cal runs (the longest) first and trim third, after the 20
       short chain runs. cal runs its transient on one core and its two block
       runs in turn on a second, so five cal runs no longer crowd the cores.
       The own tests and the detector's configuration run beside the long
       configuration from the start, and the three short drawn-cell
       configurations start when its planted faults do, whose longest run
       (one cal) otherwise leaves the other cores idle. The CI run on commit
       a078433, before these two changes, took 61.6 minutes with its last 17
       held by that cal run alone. The CI run on commit a18d72e took 55.1 minutes: the specification's checks ended at 38.3 minutes and its planted faults took 16.5 more, with the three short configurations inside that time. At a packing of 0.75 its 299 CPU-minutes take about 100 minutes on 4 cores, which lands, and about 200 on 2, which does not. The CI run on commit a6d3585 took 59.4 minutes: the specification's checks ended at 39.8 minutes and its planted faults took 18.8 more; its 304.0 CPU-minutes take about 101 minutes on 4 cores at the same packing. The CI run on commit 9f476a4 took 31.0 minutes: the specification's checks ended at 20.2 minutes and its planted faults took 10.6 more; its 169.6 CPU-minutes take about 57 minutes on 4 cores at the same packing.
   * - W7
     - The divider-segment fault moved only the detector offset, whose
       binding row runs 40 searches, and no short row existed for it.
     - medium
     - Project rows at one corner without mismatch: the detector's offset at
       typ (``detector_offset_nominal``, at most 0.2% of duty) and the
       buffer's start-up at typ (``buffer_startup_typ``).
     - The faults ``long_divider_segment`` and ``long_feedback_resistor`` now
       name those rows: exist. On copies with the patches applied the rows
       read +1.13% (against -0.03% without) and 194 ns (design time). In the
       CI run on commit a18d72e both were caught. ``swapped_comparator_inputs``
       still names ``function_typ``, one cal run.
   * - W8
     - A pass rule on the SAR's final code would reject sound tolerances,
       since a marginal decision flips under any change.
     - low
     - The accuracy study is judged on continuous figures (the duty at fixed
       codes, the untrimmed duty, power, H2, the detector's reading at each
       strobe), and cal prints each corner's smallest decision margin
       (``decision_margin_pct``) and the reading at every strobe.
     - ``doc/accuracy.md``: exists. At slow_cold and sf_hot no final code
       moved between the settings. The smallest margins, both at the last
       strobe, were 0.067 points at slow_cold and 0.017 at sf_hot with the
       settings kept, and 0.072 and 0.035 at half the step limit.
   * - X3
     - The README's 304 CPU-minutes came from a 15 s sampler that misses
       short runs and the tail of each. A rerun of commit 659b809 on another
       machine of the same kind took 71.9 minutes and 400 CPU-minutes of user
       and system time for the whole ``.ci/run``.
     - medium
     - The CPU total from the process accounting of the whole run; each later
       change holds its own addition and wall time; ``ci_time`` stays in
       ``signoff/pending`` with its best figure.
     - The README's CPU table from the CI run on commit 9f476a4, with every
       process's CPU time from the kernel's process accounting (169.6
       CPU-minutes in 31.0 minutes), and ``ci_time`` in ``signoff/pending``
       with that figure: exist. The accounting reader and the sampler that
       ties each run to its bench are scratch scripts, not committed.
