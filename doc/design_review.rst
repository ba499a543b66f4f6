=============
Design review
=============

The design review of the plan found fourteen faults, R1 to R14. The table gives each in the project's words, with its severity, the fix in the code or the reason there is none yet, and what covers it now. Only tests and runs that exist in the repository are named. Where the part that carries the fix is not built yet, the row of ``signoff/pending`` that stands for it is named instead. Figures in the failing cases come from the ngspice and Magic probes recorded with the design review and the plan, not from runs of this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run that covers it
   * - R1
     - On a fresh machine, ``make qa`` would reach the shipped comparison before any sign-off run had written the reference CSV, or would read a CSV left by an older library. An arc pruned after a miss would then drop out of the comparison.
     - high
     - ``compare_shipped`` runs the sign-off's reference group itself on the unpruned candidate library before it reads the reference CSV. It refuses a CSV older than the library, and a library that the sign-off's report does not list or that has changed since the sign-off hashed it.
     - ``tests/shipped.test``: ``shipped-22``, ``shipped-28``, ``shipped-30``
   * - R2
     - ``yards_plain.toml`` would hold the library from extracted netlists against the kit's plain netlists. On mux2i_2 A0 to Y the fall delay was 71 ps from the RC netlist and 51 ps from the plain one.
     - high
     - ``signoff/yards_plain.toml`` has no netlist key, so the sign-off simulates the kit's own SPICE. The plain library is characterised from copies of the kit's subcircuits (``yards::plain::netlists``, ``characterize -style plain -mc 0``), and ``write_lvf`` refuses a plain record whose netlist differs from the kit's subcircuit.
     - ``tests/plain.test``: ``plain-config-1`` to ``plain-config-5``, ``plain-lvf-4``. ``make plain``, then ``signoff run signoff/yards_plain.toml``, in CI
   * - R3
     - After resistance extraction no device terminal sits on the bare net name (the drains are on ``Y.t0`` and onwards), so a defect inserted on ``Y`` finds no drive side and a path check refuses every arc.
     - high
     - The netlist reader takes a net as its bare name with all its ``.tK`` and ``.nK`` subnodes, and collapses them for topology. CDL net names are mapped through Netgen's node matching in ``CELL.names``. ``yards::netlist::open_net`` renames an open port inside the subcircuit and joins it to the net through the open, so every branch of the net lies behind it. An internal net is cut at the bridge of its resistor tree that separates every drain and source from every gate (style rc), or split at its terminals (style c). A net with no such cut is refused by name.
     - ``tests/netlist.test``: ``netlist-base-1``, ``netlist-members-1``, ``netlist-collapse-1``. ``tests/extract.test``: ``extract-2``. ``tests/open.test``: ``open-port-1`` to ``open-port-3``, ``open-split-1``, ``open-tree-1`` to ``open-tree-3``, ``open-refuse-1`` to ``open-refuse-6``. ``tests/defect_open.test``: ``defect-run-1`` (30 kOhm on Y adds 131.9 ps to A0 to Y rise and 142.7 ps to fall against 0.69 R C = 152.1 ps), ``defect-run-2``. The planted fault ``defect_outside_arc`` in ``signoff/yards.toml``
   * - R4
     - A library of the mission cells alone cannot be mapped by Yosys, because ABC needs an inverter and a two-input NAND.
     - medium
     - ``yards::extract`` always adds inv_1 and nand2_1 (``-support``) and says so in its log. ``extract`` writes for every cell whether it was asked for or added as a support cell to ``build/extract/CELL.extract.json``, and ``report_findings`` repeats them (``findings-extraction-1``).
     - ``tests/extract.test``: ``extract-1``, ``extract-3``. ``make map`` in ``make ci`` and ``make qa``, which requires every library cell in the mapped netlist and proves it equivalent to the RTL
   * - R5
     - Judging the independent sigma run by a root mean square per arc class lets single entries of 3 ps pass under the 1.5 ps figure.
     - medium
     - ``make proof-sigma`` judges every entry, reports the worst one of each arc class with its arc and index point, and prints a chi-square of the entry differences against their own sampling error beside it. A class over 1.5 ps stays in ``signoff/pending`` with its measured worst entry, and the bound is not changed.
     - ``tests/montecarlo.test``: ``montecarlo-proof-1`` to ``montecarlo-proof-4``. ``make proof-sigma`` and ``reports/proof_sigma.txt``
   * - R6
     - The ``three_state_disable`` arc of ebufn_4 has no 50 % output crossing, so its measure fails, and under the first plan that one failure voided every Monte Carlo sample deck.
     - high
     - The disable delay is defined with a 10 kOhm pull resistor to the opposite rail and a move of a tenth of the supply from the driven level. A failed measure voids only its own arc group, the other groups and cells keep their values, and the group must have a pending row before ``write_lvf`` writes the library. A deck is rerun only when ngspice ends abnormally.
     - ``tests/decks.test``: ``decks-3`` to ``decks-9`` on nominal decks. In a sample deck a failed sample voids only its own arc group (``yards::mc::run``). Disable arc: ``tests/disable.test`` (an output that never moves fails with the arc named) and ``make disable`` in ``make ci``, which plays every disable table back from an independent deck within 5 % or 2 ps
   * - R7
     - With twin data that carry no defect effect, both screens fail every part, and a rule of "at least 90 % of defects failed" then calls a zero open caught.
     - high
     - The threshold screen calls an open caught only when the pooled recall of the opens is at least 90 % and the pooled overkill at most 10 %, each with its 95 % Wilson interval wholly on its side of the line, and lists every undecided verdict. The kNN screen keeps the same rules. The control labels the 1 mOhm twins as opens and must be decided not caught in both screens.
     - ``tests/threshold.test``: ``threshold-verdict-1`` to ``threshold-verdict-3``, ``threshold-control-1``. ``tests/knn.test``: ``knn-case-1``, ``knn-control-1``. ``tests/defect_open.test``: ``defect-run-3``. CI's defect part requires the control decided not caught in both screens
   * - R8
     - The input ramp ignored the slew derate (1.0 for hd, 0.75 for hdll), which put the delay 31 % off at a 1.5 ns index on a proxy cell.
     - medium
     - The index slew times the derate is the input's time between the slew thresholds, and a measured transition is divided by the derate before it is written. The path playback uses the same definition.
     - ``tests/core.test``: ``core-ramp-1``, ``core-ramp-2``, ``core-transition-1`` to ``core-transition-3``. ``tests/paths.test``: ``paths-ramp-1``
   * - R9
     - At beta = 1/3 the threshold screen has exact cost ties (two overkills against one escape), settled by floating-point rounding.
     - medium
     - The costs stay the integers 1 and 2, every cost is an integer, and thresholds sit midway between distinct training delays, so no rounding decides a tie. Equal costs go to fewer overkills, then to the lower threshold. The kNN vote is the integer rule 3 votes > 5. The pytest peer searches its own threshold and runs scikit-learn's kNN on the same datasets, and must give the same label on every row.
     - ``tests/threshold.test``: ``threshold-fit-1`` (a tie in both row orders), ``threshold-fit-2`` (repeated delays), ``threshold-fit-4`` (two overkills against one escape). ``tests/knn.test``: ``knn-vote-1``, ``knn-vote-2``. ``tests/peer/test_screens.py`` on every dataset of CI's defect run (``make peer``) and on hand cases. The planted fault ``beta_inverted`` in ``signoff/yards.toml``
   * - R10
     - With every cell in every sample deck, each transient also solves the idle cells (362 ms a point against 59 ms), so full-grid Monte Carlo costs hours of core time.
     - high
     - Every cell of a sample deck switches its next point in the same transient, and each cell's points are ordered by step count so that the cells of one transient are alike. CI runs 50 samples at the two-by-two corners of every arc and the kit index's middle point, and the full grids are left to ``make qa`` and ``make proof-sigma``.
     - ``make test`` times each part, ``.ci/run`` prints the CI time, and the manual's section CI time records it
   * - R11
     - A step test at one mid-table point passed while the extreme corners were 2 to 7 ps off against a 2 ps bound, and refinement at 1 ps split intervals on step noise.
     - high
     - The maximum step is the smaller of input ramp and expected output transition over 20, with a rerun when a measured transition asks for less, and the input ramp is written as twenty PWL segments. Every arc is run again at half the step, and forty ramp segments, at its two extreme corners, and the delay may move by 0.2 ps or 0.5 %, whichever is larger. Where it moves more, the arc's step is halved again, at most three times in all, the arc's measured points are simulated again at the first step that holds, and the arc is missing only when the third halving still moves it. The step test runs before grid refinement, and every later deck of the arc (refinement, samples, threshold offsets) keeps the accepted step. A Monte Carlo point whose input ramp is shorter than its output's full swing places breakpoints across the output transition instead of the fine step over the whole run, spaced closer with each halving, and runs a sample edge that falls outside them again at the nominal step. Every other point runs at its nominal step.
     - ``tests/core.test``: ``core-step-1`` to ``core-step-9``, ``core-stepfor-1`` to ``core-stepfor-5``. ``tests/step.test``: ``step-decision-1`` to ``step-decision-7``. ``tests/montecarlo.test``: ``montecarlo-level-1`` and ``montecarlo-level-2`` (sample and offset decks of an arc halved twice). ``tests/samplestep.test``: ``samplestep-fa-1``, ``samplestep-fa-2``, ``samplestep-slow-1`` and ``samplestep-slow-2``. The halving runs for every arc in ``make ci`` and ``make qa``
   * - R12
     - The extraction style decides the kit median. On mux2i_2 A0 to Y style rc gave 11.7 % (kit faster) and style c 9.7 % (kit slower).
     - high
     - ``make study`` characterises the eight release cells in both styles and writes the kit medians to ``reports/extraction_style.txt``: style c gave 8.00 % and style rc 13.52 % (commit b61dfb7; the four CI cells alone had given 6.73 % and 12.99 %), so style c stays the default (the manual gives the reason). The style and the ``extresist`` tolerance are in the cache key and in every record. ``report_findings`` gives the style with the kit median of each style and the commit of the study (``findings-extraction-1`` and ``-2``).
     - ``make study``
   * - R13
     - At the chosen operating point opens of 3 kOhm and more are 5 to 8 sigma and caught by any screen, while 1 kOhm sits on the 90 % line by binomial noise, so the finding cannot separate the screens. Unscaled distances are ruled by the low-voltage features, which separate least.
     - medium
     - Every rate is printed with its interval, and each round of ``-refine`` (two by default) adds, for each screen, the geometric midpoint between a dataset's smallest open caught and the open below it. The kNN features are scaled per voltage by the mean and standard deviation of the fold's defect-free training rows. In the CI run of A0 to Y, 1 kOhm moves the defect-free mean by 2.3 standard deviations at 1.80 V and by 0.3 at 1.28 V.
     - ``tests/threshold.test``: ``threshold-refine-1``. ``tests/defect.test``: ``defect-refine-1`` (rounds add 5.48 kOhm and 2.34 kOhm). ``tests/knn.test``: ``knn-scale-1``, ``knn-scale-2`` (scaling by every row gives another label). The peer scales with ``StandardScaler`` fitted on the same rows
   * - R14
     - The sigma second method with few samples misses its ratio of 0.67 to 1.5 by chance (29 % of the time at 5 samples, 0.03 % at 50).
     - medium
     - The second method is judged only with 50 samples or more, and CI runs 50. Since the threshold is moved through ``delvto`` (see the manual's Sigma estimate) its bound is 0.8 to 1.25.
     - ``tests/montecarlo.test``: ``montecarlo-ratio-1``, ``montecarlo-device-1``. The check runs for every arc in ``make ci``

Second review of the plan
=========================

These cases came from a second reading of the plan and the specification (issue 6).

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - failing case
     - fix (or the reason for none)
     - test or run that covers it
   * - 1
     - A sigma estimated from 100 and from 200 samples cannot agree within 1.5 ps where sigma is 30 to 50 ps, because the sampling error alone is 3 to 4 ps.
     - Sigma is estimated with the recorded threshold draws as control variates, a linear term in every transistor and the quadratic form of the strongest few, and the plain sample standard deviation is kept beside it. ``make proof-sigma`` measures the result against an independent run.
     - ``tests/sigma.test``: ``sigma-estimate-1`` (2 z1 + z2² + 0.1 z3 against the hand variance 6.01) to ``sigma-estimate-6``. ``make proof-sigma`` at commit 7a9f0e7: every class within 1.5 ps on the full kit index of the four CI cells (worst cell_rise 0.437 ps), reports/proof_sigma.txt
   * - 2
     - With style rc, Netgen compared a different netlist from the one simulated, so a device terminal left off its net's resistor tree could pass LVS and float in simulation.
     - Fixed. ``yards::extract`` merges each simulation netlist (c and rc) through its resistors only and runs Netgen on the result, besides the LVS netlist.
     - ``tests/extract.test``: ``extract-merge-2`` (a nand2_1 rc netlist whose drain subnode floats fails once merged, and passes when merged by name), ``extract-merge-3``. ``tests/netlist.test``: ``netlist-merge-1``, ``netlist-merge-2``
   * - 3
     - Input capacitance, leakage and internal energy had no independent check.
     - Fixed. ``tests/pins.test`` compares charge over swing with the AC admittance within 5 %, and leakage per state with the isolated off device within a factor of 1.1. ``tests/energy.test`` compares internal energy with a deck that measures the load's charge through a 0 V source, within 5 % or 0.1 fJ. ``tests/hand.test`` compares the inv_1 delay with a hand calculation within 35 %.
     - ``pins-second-inv_1-1``, ``pins-second-nand2_1-1``, ``pins-second-leakage-1`` to ``pins-second-leakage-3``, ``energy-rise-1``, ``energy-fall-1``, ``energy-wrong-1`` to ``energy-wrong-3``, ``hand-delay-1`` to ``hand-delay-4``
   * - 4
     - The cache returned old results after an edit of a kit model file that kept its size, because model files were keyed by path and size.
     - Fixed. The key holds a SHA-256 of the contents of every model file that the deck loads, nested includes too (``yards::runner::model_hash``).
     - ``tests/runner.test``: ``runner-1`` to ``runner-6``, on a small model tree in ``tests/cases/models`` (an edit that keeps the file size, an edit two includes deep, an edit in another section). No test edits the kit itself.
   * - 5
     - With style c an open on an internal node is refused, because the net has no resistor tree to cut.
     - Fixed. A style c net is split at its terminals: every drain and source terminal moves to a new node, and the open joins it to the gates and capacitors that stay on the net. A net with no gate on it (a stack node) is refused by name.
     - ``tests/open.test``: ``open-split-1`` (Sb of mux2i_2), ``open-refuse-1`` (the four stack nodes). ``tests/defect.test``: ``defect-path-1`` (the screen on Sb, style c), ``defect-path-3``

Review of the changes after the first landing
=============================================

The plan changed after the first landing (sigma by control variates on recorded draws, side-state screening, settled edges, repeated step halving, and committed release libraries beside the CI sample). A further reading of the changed plan found five cases, R15 to R19.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run that covers it
   * - R15
     - A device sigma read from the wrong kit parameter (``sw_mm_vth0_..._pfet_01v8`` lies 6.5 % above ``..._pfet_01v8_hvt``) would bias every pfet-driven sigma by about 6.5 %. The second method moves thresholds by the same wrong sigma, both seeds carry the same bias, and the ratio of estimator to plain sigma stays inside its band, so only the draws themselves show it.
     - high
     - Every sample records every transistor's drawn ``delvto``, and ``characterize`` stops unless, per device model, the pooled variance of draw over the kit's sigma lies within 1 ± 3 √(2 / N). The check needs about 3000 pooled values of a model to catch a 6.5 % error with certainty, so at the CI sample's 50 samples it catches it in about half of all seeds; this is written in the manual.
     - ``tests/sigma.test``: ``sigma-draws-1`` to ``sigma-draws-6`` (a sigma 6.5 % off in either direction at N = 4400 fails, band edges just inside and just past, two models in both orders). The check runs on every ``characterize`` with samples
   * - R16
     - A release library built at one commit keeps passing the sign-off after the estimator or the sample deck changes, because the sign-off simulates no sigma, and the arc classes found only in the release library meet no sigma check.
     - high
     - ``make qa`` writes the release library with a report that carries a digest of every input of its values. ``make release-check`` in CI recomputes the digest, and fails on a difference unless a stale row with both digests stands in ``signoff/pending``. It also runs the second method at one entry per arc class of every timing group of every release cell against the committed sigma.
     - ``tests/release.test``: ``release-digest-1`` to ``-4``, ``release-check-1`` to ``-7``, ``release-sigma-run-1``. ``make release-check`` in CI
   * - R17
     - Side-state screening with a margin of 5 % and 2 ps drops no state of o311a_1 B1 or mux2i_2 A0, because at the largest load the states lie within a few ps, so the screening costs five runs a state and saves nothing.
     - medium
     - Every side state of a combinational group runs at the four corners and the middle of the kit's index, and a state leaves the full grid only where, at all five points and for both edges, its delay and its transition lie below the slowest state's by more than 0.2 ps or 0.5 %, whichever is larger. The log and the record name the states kept and dropped.
     - ``tests/screen.test``: ``screen-1`` to ``screen-8`` (just past and just inside the margin at one point, in both orders, the 0.2 ps floor, crossing states kept, a garbled value failing), ``screen-run-1`` (mux2i_2 A0 to Y screened against every state on the whole grid)
   * - R18
     - A rule that adds quadratic devices while the residual share is above 0.1 % never stops where the residual is the simulator's own noise, and with 22 devices and 50 samples the fit turns singular at k = 7.
     - medium
     - A transistor joins the quadratic form only while an F test on the drop in residual sum of squares has a p-value below 0.01, and the fitted terms never exceed a third of the samples (k is lowered to fit, and the estimate fails where the linear terms alone exceed it).
     - ``tests/sigma.test``: ``sigma-estimate-3`` (a quadratic transistor outside the first three raises k), ``sigma-estimate-4`` (a residual of pure noise stops at k = 3), ``sigma-cap-1`` to ``sigma-cap-5``
   * - R19
     - Each nominal point measured its second edge 0.85 ns after the first, when the output had settled but a stacked cell's inner nodes had not. Waiting until they settle does not end in a bounded run, because nor4b_1's inner stack nodes drain by subthreshold conduction for about a microsecond.
     - medium
     - Fixed. Each edge of a point is a transient of its own, which starts from the DC solution of the input vector before it, in the nominal decks, the threshold offset decks and the Monte Carlo sample decks. That solution is found by gmin stepping, because direct Newton iteration left a floating stack node of nor4b_1 at −1.87 V in one offset deck of the earlier gate-source offsets.
     - ``tests/settled.test``: ``settled-1`` (nor4b_1 A to Y rise at 0.01 ns and 1.01 fF against a separate transient from the DC solution, within 0.2 ps) and ``settled-2`` (the same edge 0.85 ns after the opposite one differs by more than 0.2 ps). ``settled-3``: the deck template's operating point keeps every node of nor4b_1 between the rails with a threshold moved by 32 mV. ``settled-4``, that the same deck without gmin stepping does not, is a listed miss since the threshold is moved through ``delvto`` rather than a source at the gate

Review of the defect screen and findings
========================================

A third reading of the plan, with its changes to the decks, the Monte Carlo and sigma, the defect screen, the findings and the budgets, found five cases, R20 to R24. Their operating point is mux2i_2 A0 to Y at 53.1 ps and 7.35 fF (cell_rise 152.7 ps, sigma 1.91 ps), where 1 kOhm on Y adds about 7 ps.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run that covers it
   * - R20
     - ``report_findings`` reads the second method and the estimator check from the records, but the plan ran those checks only in CI, so ``make qa`` on a fresh machine would stop at the statement's last command.
     - high
     - Every ``characterize`` of at least 50 samples runs the second method and the estimator check and writes both into each record under ``checks``, with the ratios per arc class and the entries that missed. A record of fewer samples says that neither was judged, with its sample count. ``report_findings`` reads them from the records and reports such a record as not judged, with its count.
     - ``tests/checks.test``: ``checks-1`` (49 samples, not judged), ``checks-2`` (least and greatest ratio in both orders), ``checks-3`` (just past and just inside both bounds), ``checks-4`` (50 samples without either check fails), ``checks-5``. ``make ci`` (50 samples) and ``make qa`` (100) write the checks. ``tests/findings.test``: ``findings-mc-1`` (a record of 49 samples not judged, ratios just inside and outside 0.9 to 1.11), ``findings-mc-4`` (a record without checks fails). ``make qa`` ends with the findings report
   * - R21
     - The 1 mOhm control twin equals its instance, so every training row has an identical copy with the other label. kNN then labels every row defective, and the defect-free precision is 0/0 in every fold.
     - high
     - A fold whose denominator is zero leaves that figure's average, the figure says over how many folds it was averaged, and the verdicts rest on pooled counts. Both screens share the figures.
     - ``tests/threshold.test``: ``threshold-figures-1``, ``threshold-figures-2``, ``threshold-control-1`` (the defect-free precision averaged over 0 folds). ``tests/knn.test``: ``knn-control-1`` (every row fails, in both orders of equal distances), ``knn-case-1``. CI's defect part runs the control end to end, and the peer compares its labels
   * - R22
     - At 20 instances the Wilson interval of 20 of 20 recall is 0.839 to 1 and of 0 of 20 overkill 0 to 0.161, so every verdict in CI is undecided, even at 30 kOhm.
     - medium
     - CI's part of the defect screen runs 40 instances and requires 30 kOhm decided caught and the control decided not caught in both datasets (``DEFECT_CI`` in the Makefile, ``-require``).
     - ``tests/threshold.test``: ``threshold-wilson-1`` (20 of 20 from 0.8389, 35 of 35 from 0.9011), ``threshold-verdict-1``, ``threshold-require-1``. CI's defect part
   * - R23
     - A path rule of channel-connected chains cannot place Sb on S to Y, because Sb reaches Y only through gates, and where chains cross the rails every net lies on every arc.
     - medium
     - ``yards::netlist::stages`` groups channel-connected transistors, bounded by the rails, and ``yards::netlist::on_chain`` follows them through the gates they drive. An arc's sense is screened when the net lies on a chain from its input to its output and moves by at least half the supply in each edge's nominal run at the slowest side state. Every other arc is refused by name.
     - ``tests/open.test``: ``open-stages-1`` to ``open-stages-3``, ``open-chain-1`` to ``open-chain-5``. ``tests/defect.test``: ``defect-path-1`` (Sb on both senses of S to Y, A0 and A1 refused), ``defect-path-2`` (a net on no chain fails). The planted fault ``defect_outside_arc``
   * - R24
     - With only the supply altered, at 1.28 V the inputs still swing to 1.8 V and the 0.90 V measure levels sit 12.8 ps of ramp from the cell's own 50 % point, twice the 1 kOhm signal.
     - medium
     - At every voltage of the sweep the supply, every input source (the switching pin and the side pins) and every measure level follow that voltage.
     - ``tests/defect.test``: ``defect-level-1`` (at 1.28 V the input's high level is 1.28 V and the measure levels 0.64 V), ``defect-level-2``, ``defect-sweep-1``

Faults found in use
===================

.. list-table::
   :header-rows: 1
   :widths: 8 40 30 22

   * - issue
     - failing case
     - fix
     - test
   * - 35
     - Sample edges outside the breakpoints at slow ramps took the coarse step, so transition sigma read three to five times too high.
     - Slow-ramp points keep their nominal step, and edges outside the breakpoints run again.
     - ``samplestep-slow-1``, ``samplestep-slow-2``
