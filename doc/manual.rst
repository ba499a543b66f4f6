======================
YARDS reference manual
======================

Design and flow
===============

YARDS re-characterises sky130_fd_sc_hd cells from their own layout. It extracts each cell with Magic, compares the extraction with the kit's CDL in Netgen, simulates the extracted netlist in ngspice 45 with the kit's device models, and writes Liberty that OpenSTA and Yosys read. The machine's ``signoff`` command then judges the library. Data moves in one direction, and each step reads only the files of the steps before it, so any step can be rerun alone.

.. list-table::
   :header-rows: 1
   :widths: 14 22 32 32

   * - step
     - command
     - reads
     - writes
   * - kit
     - ``yards::load_kit``
     - ``$PDK_ROOT/sky130A``: the shipped Liberty of the corner (header and cell groups), LEF, CDL, the Magic and Netgen set-up files
     - the kit record in memory
   * - extraction
     - ``yards::extract``
     - the cell's ``.mag`` layout, the kit CDL
     - ``build/extract/CELL.lvs.spice``, ``CELL.c.spice``, ``CELL.rc.spice``, ``CELL.spice``, ``CELL.lvs.txt``, ``CELL.names``
   * - characterisation
     - ``yards::characterize``
     - ``build/extract/CELL.STYLE.spice``, ``templates/*.sp``
     - ``build/cache/``, ``build/char/CORNER/CELL.json``
   * - Liberty
     - ``yards::write_lvf``, then ``make lib``
     - the characterisation records, ``signoff/pending``
     - ``build/lib/CORNER/``, then ``build/lib/yards_sky130_fd_sc_hd__tt_025C_1v80.lib`` and the candidate library
   * - sign-off
     - ``signoff run signoff/yards.toml``
     - the merged library, ``build/extract/CELL.spice``
     - ``build/signoff/yards/``
   * - shipped comparison
     - ``yards::compare_shipped``
     - the candidate libraries (extracted and plain), the sign-off's reference table
     - ``build/qa/shipped.txt`` and ``shipped.svg``, or ``reports/shipped_CORNER.txt`` from ``make qa``
   * - release
     - ``make qa`` (``flows/qa.tcl``)
     - the merged library of every mission cell, ``missing.txt``
     - ``liberty/release/yards_sky130_fd_sc_hd__CORNER.lib``, ``reports/release_CORNER.txt``

Kit
---

``load_kit`` resolves the kit, the library and the corner under ``$PDK_ROOT`` and fails with a message that names what is missing and what is there. The corner name gives process, temperature and supply (``tt_025C_1v80`` is tt, 25 C, 1.80 V, and an ``n`` before the temperature makes it negative). The supply in the name must equal ``nom_voltage`` of the shipped library. Only the header of the shipped library is read for conventions: units, thresholds, slew derate, nominal conditions, operating conditions and the voltage map. From its cell groups the kit record takes pin directions, ``function``, ``three_state``, ``max_capacitance``, the ``pg_pin`` groups and the index of every timing table. No table value of the shipped library is read by any step. Cell area is the product of the LEF ``SIZE``. Device models are always ``libs.tech/combined/sky130.lib.spice``, section ``tt`` at this corner (``tt_mm`` for the Monte Carlo samples).

Extraction
----------

Magic extracts the cell once and writes three netlists from that extraction: devices only (for LVS), devices with coupling capacitance (style ``c``) and devices with coupling capacitance and Magic's resistance extraction (style ``rc``, ``extresist`` at the given tolerance). Magic writes coupling capacitors in an order that changes from run to run, so they are sorted and renumbered before the netlists are written, which keeps the netlist text and the cache key repeatable.

Netgen compares three netlists with the cell's subcircuit in the kit CDL, using the kit's Netgen set-up file: the LVS netlist and each simulation netlist (c and rc) after its nodes are merged through its parasitic resistors only. A device terminal that the resistor network does not reach therefore stays a node of its own and fails the comparison. The CDL names devices without the ``sky130_fd_pr__`` prefix, so the prefix is added before the comparison. A match needs Netgen's final result "Circuits match uniquely" or "correctly" with no property errors. Netgen's node matching of every CDL net is kept in ``CELL.names``, so a net named in the CDL can be found in the layout netlist. A cell that fails gets no output file, and the error names the cell and Netgen's first difference. The other cells are still written.

After resistance extraction a net is split into subnodes (``Y.t3`` on a device terminal, ``Y.n5`` at a branch point). The netlist reader treats a net as its bare name together with all its ``.tK`` and ``.nK`` subnodes when it needs the topology, and the simulation keeps the netlist as extracted.

``CELL.spice`` is a copy of the netlist of the style given to ``extract``. The timed paths and the sign-off read ``CELL.spice``, while ``characterize`` reads ``CELL.STYLE.spice`` for its own ``-style``. Both must name the same style, or the library and its checks describe different netlists.

Characterisation
----------------

Arcs are derived from each output's ``function``. For every input in the support of the function, the Boolean difference gives the side states that sensitise the input and its sense. A unate arc gets one timing group, and a non-unate arc gets two, one per sense. Every deck is made from a template in ``templates/`` by filling named fields, so it is readable SPICE with a title line. A nominal deck holds points of one cell: each point is an ``alter`` of the sources and load followed by two transients, in the control block, so the model library is loaded once per deck. The points of a pass are cut into about two decks a worker, with at least 50 points in a deck, so that no worker waits on one cell's deck while loading the models stays a small share of a deck's time. Each point starts from its own DC solution, and it sets the load and, on a three-state pin, the pull of every output again, the measured output to the point's load and every other output to 1 fF as at the start of a deck, because an ``alter`` holds for the rest of the deck. A point's result therefore does not depend on the deck it is in. Before the loads were set at every point, a point of fa_1's SUM kept the COUT load of the point before it, so two runs of ``make qa`` on six and on eight workers cut the passes differently and gave different fa_1 records (see CI time). ``split-run-1`` compares inv_1 cut into decks of four points with one deck a pass, and ``tests/determinism.test`` does the same for fa_1's CIN to COUT and A to SUM groups in one pass, where the second deck starts with the SUM points. The first transient carries the switching input's rise and the second its fall, and each starts from the DC solution of the input vector before its edge (see Settling window). Before the grid, every side state of a combinational group with more than one state runs at five screening points, the four corners of the kit's index and its middle point. A state leaves the full grid only where, at all five points and for both edges, its delay and its transition lie below the slowest state's by more than 0.2 ps or 0.5 %, whichever is larger (the step test's bound). A sign that holds at the four corners of a bilinear patch holds inside it, and the middle point checks for curvature. The log and the record give, per group, the states kept and dropped, and a failed screening point keeps every state. Three-state groups are not screened, because each of their side states drives one output level and so gives one edge only. On o311a_1 and fa_1 the screening kept every side state of every group, B1 and C1 of o311a_1 with seven states each among them (``yards::char::screen`` on the two cells at commit 612b3d1, 98 s with two workers), so on these cells it costs five points a state and saves no grid point. Every kept state is run on the full grid, and the written tables hold the slowest side state at every point (see Measurement definitions). Pin capacitance and leakage come from two more decks per cell.

Monte Carlo and sigma
---------------------

The statistical half follows the cell-based statistical timing model of Statistical Analysis and Optimization of Parametric Delay Test, Section 3: every timing group carries, beside its nominal tables, a sigma table for each of its delay and transition tables. The nominal tables always come from the run without mismatch, never from the Monte Carlo mean. ``tests/nominal.test`` holds that at two entries of inv_1 A to Y where the mean of 24 samples lies off the nominal run by more than its own sampling error (cell_rise at 1.5 ns and 1.3 fF: nominal 330.51 ps, mean 333.87 ps, sampling error 2.87 ps; fall_transition at 1.5 ns and 25.4 fF: 374.42 ps against 373.57 ps, error 0.43 ps), and the planted fault ``tests/faults/mean_as_nominal.patch``, which writes the mean in, fails it.

The kit's mismatch statistics are the ``tt_mm`` model section, in which every transistor instance draws its own threshold offset at parse time (one ``AGAUSS`` draw scaled by ``sw_mm_vth0`` of its model over the square root of its area). Sample k of a run with seed S draws a cell with seed 1000 S + k + 10^6 c, where c is the CRC-32 of the cell's full name modulo 1000 (``yards::mc::cell_stream``), so the samples of a run differ, runs with different seeds share no sample, and two cells of one sample do not share their draws. One ngspice session runs a batch of samples of one cell (``templates/sample.sp``), with about two batches a worker: for each sample its control block sets ``setseed`` and calls ``mc_source``, which draws every instance afresh without loading the model library again, and then runs every measurement of that sample. The session's draws and delays of a sample equal those of a fresh deck with ``.option seed`` at that seed to every printed digit (``montecarlo-session-1``), and a sample deck that carries ``.option seed``, which ``mc_source`` would apply to every sample, is refused. A deck holds one cell, because idle cells in a transient cost several times the time of a lone cell, and the decks run costliest first (points times transistors times samples), so that no worker is left with a long deck at the end. The results of a cell do not depend on the worker count. The points of a cell are ordered by window, longest first. A sample's window is twice the nominal one, because a sample's slow tail may need more. At every point the side state is the one that the nominal run chose for that edge. A sample's delay can move as far as its output's full swing (the nominal transition over the span of the slew thresholds), so its edge may fall anywhere in the window. Where the input ramp lasts at least that full swing, the edge runs at its nominal point's step over the whole window, because the cell's inner nodes also move through the ramp ahead of the output. Where the ramp is the shorter, the transient runs at a twentieth of the output's full swing, with breakpoints (a constant PWL source, ``vmark``) every twentieth of that swing from one swing before the nominal crossing to two after, beside the twenty segments of the input ramp. The control block then measures the sample's two slew-threshold crossings, and when either lies less than half a swing inside the breakpoints, or its measure fails, runs the edge again at its nominal step over the whole window (``montecarlo-edge-1`` to ``montecarlo-edge-3``). The log gives, for every cell, how many edges ran again. In ``make qa`` at commit 6c76e6a, 1418 of fa_1's 71,500 sample edges ran again, 91 of o311a_1's 26,200, and none of the other six cells'. For an arc whose step was halved (see Time step), the breakpoints and the ramp segments are twice as dense for each halving, so every deck of an arc runs at its accepted step (``montecarlo-level-1`` and ``montecarlo-level-2``). ``samplestep-slow-1`` and ``samplestep-slow-2`` hold the delay and transition of every edge of 20 samples at the slowest slew and smallest load of fa_1 A to SUM (negative) and of buf_8 A to X within the step test's bound of the same samples run at half the nominal step over the whole window. Breakpoints are set on combinational points only. A three-state enable or disable point keeps the step rule's step over its whole doubled window, which makes ebufn_4 the costliest cell a sample: in a probe at commit 3f8ee68, one sample of its 31 CI points, run as a deck of its own, took 20.9 s, where its three-state transients ran at steps of 0.3 to 35 ps over windows of 0.9 to 19.5 ns and its combinational ones at up to 125 ps between breakpoints. Its 50 CI samples took 439 s with two workers, against 118 s for mux2i_2's 61 points. Breakpoints around the enable edge and the disable move would need their own check against the step rule before they replace it.

Every sample also prints the ``delvto`` of every transistor of every cell (``@m.xc1_.x0.msky130_fd_pr__nfet_01v8[delvto]``), and a nominal deck per cell prints the same without mismatch (``pfet_01v8_hvt`` carries −14.0 mV at tt). Their difference is the sample's draw. Draws are kept in memory for the estimate and are not written to the repository.

Every measure is written with ngspice's ``print`` at twelve digits (``set numdgt=12``). ``echo`` gives six digits, and ngspice keeps a measure to seven in any case.

Sigma estimate
~~~~~~~~~~~~~~

The sigma of every table entry is estimated with the threshold draws as control variates (``yards::sigma::estimate``). Each draw is standardised, z = draw / σ, with σ from the kit's expression for that transistor. Transistors of one model that share gate, bulk and the pair of drain and source act as one device, so they enter as one regressor: the sum of their z, each weighted by width times σ (the share of drain current that its offset moves), scaled to stay a standard normal. That keeps buf_8's 22 transistors to four regressors, which fit within a third of CI's 50 samples, where 22 linear terms alone would need 66. The entry is fitted by least squares to an intercept, a linear term in every regressor, and the full quadratic form (squares and cross products) of the k regressors with the largest linear effect in a first, linear-only fit. The fit starts at k = 3. The next regressor joins while an F test on the drop in the residual sum of squares has a p-value below 0.01, and the number of fitted terms p never exceeds a third of the samples: k is lowered to stay within it, and the estimate fails when the linear terms alone exceed it. The variance is that of the fitted form under independent standard normal draws, Σ b² + 2 Σ c_ii² + Σ c_ij², less the sampling variance that each squared coefficient carries (the residual variance times its diagonal entry of (XᵀX)⁻¹, weighted 2 for a square), plus the residual variance RSS / (n − p − 1). Without that correction pure noise of variance 1 read 1.46 at n = 100 with 22 transistors (``sigma-estimate-6``). A design whose columns are dependent, or a fitted variance that is not positive, fails by name. The standard error of the estimate comes from the delta method over the coefficient covariance and the residual variance's own 2 s⁴ / (n − p − 1); over 40 seeds of a synthetic case it lies within a factor of 1.5 of the spread of the estimates (``sigma-error-1``).

``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` hold the control-variate sigma, with ``sigma_type : "early_and_late"``. The record keeps beside every entry the plain sample standard deviation (n − 1) and the standard error. With ``-points full`` their index is the kit's own index of the arc, not the refined nominal index, because the sign-off interpolates no sigma and the independent run compares entries. With ``-points ci`` it is the two-by-two corner index of the kit's index.

These checks run inside ``characterize``. An arc that fails the population or second-method check is left out like any missing arc, and a failed draws or estimator check stops the command, because it puts every sigma in doubt. Every record carries both the second method and the estimator check under ``checks``: with 50 samples or more, each with its ratios per arc class (least, greatest and median of the second method, the mean ratio and its band for the estimator) and the entries that missed, and with fewer, a note that neither was judged and the sample count.

.. list-table::
   :header-rows: 1

   * - check
     - how
     - bound
   * - population
     - a sample of an arc is the vector of all its sigma-table entries; no two samples equal in every entry, none equal to the nominal values. Single entries tie by chance, because ngspice keeps a measure to seven digits, while a reused seed ties every entry. The rows of threshold draws of the samples are held to the same rule
     - no equal pair
   * - draws
     - per device model, the pooled variance of z over every transistor of that model and every sample (the mean is known to be zero)
     - within 1 ± 3 √(2 / N), N the pooled count
   * - estimator against plain
     - per arc class, the mean ratio of the plain standard deviation to the control-variate sigma over every entry
     - within 1 ± 3 / √(2 (n − 1))
   * - second method
     - at the kit index's third slew and fourth load of every arc, at the arc's accepted step, an ``alter`` of each transistor's ``delvto`` moves it from its nominal value by plus and by minus one sigma of the kit's mismatch expression and sets it back to the nominal value, one transistor at a time, and the half differences are added as a root sum of squares
     - Monte Carlo sigma within 0.8 to 1.25 times the root sum of squares, judged only with 50 samples or more

The draws check catches a sigma read from the wrong kit parameter, which biases the fit and the second method alike. It needs about 3000 pooled values of a model to catch a sigma 6.5 % off with certainty: at 22 transistors and 50 samples (N = 1100) a synthetic sigma 6.5 % too large failed in 130 of 300 seeds, and at N = 4400 in 299 of 300 (``sigma-draws-1``, and a count over seeds made while the test was written).

The threshold sigma of a transistor is the coefficient of the ``AGAUSS`` draw in the ``delvto`` that the model's subcircuit gives its device, read from ``continuous/models_fet.spice`` and ``sw_mm_vth0`` from ``continuous/models_global.spice`` (for nfet_01v8 that includes the geometry factors of its ``swx_vth`` term, for pfet_01v8_hvt it does not). The 1.8 V transistors of these cells carry a threshold offset only, and it is drawn into ``delvto``. A source of the same size in series with the gate is not the same move, because in these models (BSIM4, ``mobMod = 0``) ``delvto`` also enters the mobility degradation term. In a probe deck at commit 79d0226 (one transistor at |Vgs| = 1.8 V, moved by 10 mV), a ``delvto`` step moved the current 1.24 times as much as the equal gate shift for nfet_01v8 (W 0.65, L 0.15) at Vds = 1.8 V and 1.59 times at 0.3 V, and 1.22 and 1.43 times for pfet_01v8_hvt (W 1, L 0.15). The factor depends on bias, so no fixed factor corrects a gate shift, and the second method moves ``delvto`` itself. With the gate shift, the median ratio of Monte Carlo sigma to root sum of squares per class was 1.12 to 1.29 in the release check of the review of commit 10dc17a (issue 17). With ``delvto`` moved, the records of ``make qa`` at commit 6c76e6a (100 samples, 29 arcs) gave per class a median of 1.000 to 1.008 and a range of 0.936 to 1.101 (cell_rise 0.996 to 1.020, cell_fall 0.994 to 1.005, rise_transition 0.985 to 1.024, fall_transition 0.936 to 1.101), and ``make ci`` at commit 79d0226 (50 samples) gave 0.935 to 1.017 on the four CI cells. The bound is 0.8 to 1.25, about twice the widest of these spreads.

``make proof-sigma`` runs seed 23 with 200 samples against seed 11 with 100 samples on the kit's full index, compares every sigma entry and reports for each arc class its worst entry (bound 1.5 ps), with the arc and index point, and a chi-square of the entry differences against the two runs' own standard errors. Its report is ``reports/proof_sigma.txt``. In its run at commit 7a9f0e7 on inv_1, nand2_1, buf_8 and nor4b_1 (``tclsh flows/proof_sigma.tcl -jobs 8 -points full -cells {inv_1 nand2_1 buf_8 nor4b_1}``) every class held 1.5 ps over 392 entries each: worst cell_rise 0.437 ps (buf_8 A to X at 5 ns and 0.5 fF), cell_fall 0.147 ps (buf_8 A to X at 5 ns and 5 pF), rise_transition 0.166 ps (buf_8 A to X at 0.028 ns and 5 pF), fall_transition 0.057 ps (nor4b_1 B to Y). The mean ratio of plain to control-variate sigma was 0.97 to 1.03 per class and run. The chi-square came out 1.7 to 4.1 times its entry count, so the reported standard errors are about 1.3 to 2 times too small on these cells, and the chi-square figure is not a test of sampling error until they are. The report states its pass rule (each class's worst difference at most 1.5 ps) and, per class, the factor by which the differences exceed what the standard errors predict, the square root of the chi-square over the entry count (2.03 for cell_fall, 1622.8 on 392 entries). ``tclsh flows/proof_sigma.tcl -notes REPORT`` adds the rule and those lines to a report that lacks them, from the report's table; it fails on a garbled or truncated table and simulates nothing. Both runs use the same sample decks, so an error of the decks' own step is common to both and does not show here; ``samplestep-slow-1`` and ``samplestep-slow-2`` compare the sample decks with runs at half the step.

Liberty
-------

``write_lvf`` writes one cell group per file and the header once, and ``make lib`` concatenates them into the library. Cells and arcs listed in ``signoff/pending`` are left out of the library and kept in the candidate library. The section Liberty written gives the contents.

The merged library begins with a Liberty comment written by ``make lib`` (``flows/merge.tcl``), which names the folder of parts it was made from, relative to the library, and the SHA-256 of ``header.lib`` and of every cell file. Every command that reads a merged library checks it against that folder first: ``make readback``, ``make map``, ``make paths``, ``make signoff``, ``compare_shipped`` and the release step. A library is refused when the folder exists and a file has changed, is missing or has been added, or when the library has been edited since the merge, and the message names the library and each file (``merge-stale-1`` is a library of one cell judged after two were written). A library with no such comment, or whose folder is not where the comment says, is taken as it stands, as is the committed release library, which its digest check judges instead. ``write_lvf`` refuses records in which some timing groups carry sigma tables and others do not, for example cells characterised with ``-mc 0`` beside cells characterised with ``-mc 12``, and names the cells without sigma (``lvf-sigma-2``).

Sign-off
--------

``signoff run signoff/yards.toml`` reads the merged library, compares it with the kit's tables and simulates delays and slews on and off the grid against ``build/extract/CELL.spice``. The project writes no check of its own for what the sign-off judges. It checks the rest itself: the Yosys mapping, the timed paths and SDF, and a second method for each kind of figure that the sign-off only compares roughly.

Plain-netlist library
---------------------

The plain library is characterised from the kit's own SPICE subcircuits, with no extraction, so that the share of the kit error that comes from extraction can be seen. ``yards::plain::netlists`` copies each cell's subcircuit from the kit's ``sky130_fd_sc_hd.spice`` into ``build/plain/CELL.plain.spice``, and ``characterize -style plain -mc 0`` runs the same nominal decks on it. ``write_lvf`` names the library ``yards_plain_sky130_fd_sc_hd__CORNER`` and writes no sigma tables into it. ``make plain`` builds it for ``PLAIN_CELLS`` (the CI sample by default, every mission cell in ``make qa``). Only ``signoff/yards_plain.toml`` and ``signoff/candidates_plain_release.toml`` read it. Neither names a netlist, so the sign-off simulates the kit's SPICE and judges the library against the plain bar of 25 %. A pending row leaves a cell out of the plain library only under the key ``yards_plain:liberty:CELL/CORNER/present``.

Shipped comparison
------------------

``yards::compare_shipped`` runs ``signoff run CONFIG --only reference`` on the unpruned candidate library, so that a cell or arc left out of a library still has its error reported, and reads the sign-off's ``models/reference.CORNER.csv`` and its kit median figure. The median against the kit is always the sign-off's own. It refuses a reference table older than its library, and a library that the sign-off's report does not list or that has changed since the sign-off hashed it. With ``-plain`` the plain library is compared the same way and reported beside the extracted one, each plain figure labelled plain.

The report gives the sign-off's median and the library it judged, the median error per cell and per class (cell_rise, cell_fall, rise_transition, fall_transition, three-state enable and disable), a histogram of the signed error (own less kit, over kit) per class in bins of 2.5 %, open below -25 % and above 25 %, with the worst entry of each class, and the findings. An SVG of the histograms is written beside it (``reports/shipped_CORNER.svg`` in ``make qa``, committed with the report). Every panel of the picture shares one x range, so that classes and libraries can be compared by eye, and it marks zero and the lines at −10 % and +10 %.

A finding is a table with an entry whose error is beyond 10 %. Its likely cause comes from the first of these rules that the shape of the error over the table fits.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - shape of the error
     - likely cause
   * - every entry of the cell has one sign, and all lie within 5 points
     - extraction style or model set
   * - the only entry beyond 10 %, at least 5 points from the median of its neighbours, which agree within 2.5 points
     - suspect table entry in the kit
   * - the worst entry at the smallest slew and load, at least 5 points above the far corner
     - intrinsic delay, internal parasitics
   * - growth with load of at least 5 points, more than the growth with slew
     - output drive or output resistance
   * - growth with slew of at least 5 points, more than the growth with load
     - input threshold or slew convention, or side state
   * - none of the above
     - the report says that no rule fits

Growth along an axis is the median, over the other axis, of the change in error from its first to its last point, counted positive when the error moves away from the kit in the direction of the worst entry.

The sign-off's reference group compares delays and slews only. ``compare_shipped`` also compares, with its own count, pin capacitance, leakage per state and internal power of each library that the sign-off judged against the kit's Liberty of that corner. Leakage states and internal power groups are matched by the logic of their ``when`` (the set of input vectors that it allows), not by spelling, and a state or group without a partner is listed. Power tables are compared entry by entry at the index points that both tables hold, with no interpolation. Before the comparison, the report states each library's internal-power convention, measured at buf_8 A to X as the slope of energy against load between the first and last load at the middle slew, over V². The kit's tables hold half of C V² in ``rise_power`` and minus half in ``fall_power`` (slopes of +0.495 and −0.499), and the project's hold no load term, so each library's own load term is taken off every entry before the two are compared. Each quantity gets medians by cell, a histogram and findings beyond 10 %. Their causes come from the first of these rules that fits.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - pattern
     - likely cause
   * - the other library (plain or extracted) has the same item beyond 10 % with the same sign, and the two lie within 3 % of each other
     - model set or characterisation conditions, not the extraction
   * - the other library lies within 10 % of the kit
     - the extraction (for a plain finding, the plain netlist)
   * - every item of the cell or power table has one sign and all lie within 5 points
     - one factor over the whole cell
   * - the only leakage state of the cell beyond 10 %
     - this state alone
   * - a power entry whose kit value is under 5 % of the largest in its table
     - a kit value near zero
   * - growth of at least 5 points with slew, or with load
     - short-circuit energy at slow slews, or energy that grows with load
   * - none of the above
     - the report says that no rule fits

inv_1 leakage with A high is 2.708 pW extracted and 2.725 pW plain against the kit's 10.46 pW. A probe deck run while this comparison was written (the kit's plain inv_1 at tt, 25 C and 1.8 V, a source on each of VPWR, VPB, VGND, VNB and A, not committed) gave 1.8 V × 1.514 pA = 2.72 pW, nearly all of it body current into VPB, so counting every supply does not give the kit's figure. The kit's Liberty does not say how its leakage was taken.

Release library
---------------

The release library ``liberty/release/yards_sky130_fd_sc_hd__CORNER.lib`` holds every mission cell (o311a_1, mux2i_2, fa_1, ebufn_4, nor4b_1, buf_8) and the support cells inv_1 and nand2_1, with 100 Monte Carlo samples of seed 11 on the full kit index. Only ``make qa`` writes it. After ``write_lvf``, ``make lib`` and ``make left-out``, ``flows/qa.tcl`` copies the merged library there and writes ``reports/release_CORNER.txt``. The report opens with its results: the cells, the timing groups written and left out (each with its reason and pending row), the sign-off verdict line of ``signoff/release_CORNER.toml``, the kit median (the sign-off's ``kit_median_error_CORNER_extracted_pct``) and the second-method ratios per arc class (entries, median, least, greatest, and the count outside 0.8 to 1.25) from the characterisation records. ``make release-results`` fills in the verdict, the median and the ratios after ``make release-signoff``, and fails when ``report.json`` is missing, lacks the figure or does not list the release library with its current SHA-256, or when a record cannot be read. Then come the command, the commit, the Monte Carlo settings, the run time and worker count, the decks served from the cache, and the inputs with their digest. The code files are listed one a line, and the model files take one line with their count and the SHA-256 of their listing, which is written in full to ``build/release/models_CORNER.txt``.

The digest is the SHA-256 of a sorted listing of role, name and SHA-256 of each input: every file in ``templates/``, the characterisation and estimator code (``characterize``, ``montecarlo``, ``sigma``, ``decks``, ``grid``, ``pins`` and ``arcs`` in ``lib/yards``), ``build/extract/CELL.c.spice`` of the eight cells, and every model file that the tt and tt_mm sections load. Names are relative to the project and to ``$PDK_ROOT``, so a clone elsewhere gives the same digest. The digest is taken over the full listing, so a report of either form gives the same digest for the same inputs, and a changed model file is named as the model files in the list of changes.

CI judges the release on every landing. ``signoff run signoff/release_CORNER.toml`` re-simulates its delays and slews against the netlists that CI has just extracted. ``make release-check`` recomputes the digest, and a difference fails unless ``signoff/pending`` holds the row ``statement:release_library/yards_sky130_fd_sc_hd__CORNER/stale`` whose reason starts ``report DIGEST inputs DIGEST`` with the report's digest first. The same target runs the second method at one entry per arc class of every timing group, because the sign-off simulates no sigma. The entry is montecarlo's check point on the index of the group's sigma tables, the side state is the slowest of a nominal run of every state at that point, and the committed sigma over the root sum of squares of the one-sigma central differences of ``delvto`` must lie within 0.8 to 1.25. Because the library does not record an arc's accepted step, the check point runs its own step test first, halving the step up to three times as at the extreme corners, and its offset decks run at the step that the point accepts. ``make map-release`` and ``make paths-release`` map a small design with the release library and time its paths against ngspice.

Defect screen
-------------

``yards::defect_screen`` inserts a series open on one net of an extracted cell, simulates it against the Monte Carlo population of defect-free instances across a supply sweep, and asks whether the opens stand out from the population by two screens: a single delay threshold at the nominal supply, as in traditional test, and a kNN classifier of the delays at every voltage of the sweep. It reports both side by side, with the smallest open that each catches on every arc, sense and edge.

The open is a resistor ``Ropen``, appended as the last element of the netlist so that every device keeps its place in the Monte Carlo draw order. It is placed as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - net
     - open
   * - port
     - The port is renamed ``NET.open`` in the subcircuit's port list, and ``Ropen`` joins it to the net inside, so every branch of the net lies behind it.
   * - internal, style rc
     - The net's resistor tree is cut at the bridge that separates every drain and source subnode from every gate subnode, the one nearest the drains where several qualify. Parallel resistors between one pair of subnodes form one branch. ``Ropen`` is put in series with the branch, so the defect-free instance is the extracted circuit with 1 mOhm more.
   * - internal, style c
     - The net has no resistor tree, so every drain and source terminal on it moves to a new node ``NET.open``, and ``Ropen`` joins that node to the gates and capacitors that stay on the net.

A rail, a net that the kit's CDL does not name, a net with no gate on it (a stack node) and a tree without a separating bridge are refused by name. The net is named as in the kit's CDL and mapped to the layout through Netgen's node matching in ``build/extract/CELL.names`` (Sb of mux2i_2 is ``a_27_47#``).

An arc's sense is screened only when the net lies on its path. ``yards::netlist::stages`` groups the transistors of the collapsed netlist into channel-connected stages bounded by the rails, and a chain runs from a net through a stage that it gates to a net of that stage, and on. The net must lie on a chain from the arc's input to its output, and it must move by at least half the supply in each edge's nominal run at the slowest side state of the operating point. Every other arc is refused by name in the log and in ``screen.txt``, and a net that lies on no arc fails the command. On mux2i_2, Sb lies on both senses of S to Y and on neither A0 to Y nor A1 to Y.

Each arc, sense and edge is a dataset. Its operating point is the kit index's third slew and fourth load of the arc unless ``-slew`` and ``-load`` are given, its side state is the slowest of a nominal run of every state there, and its step is the one that the group accepts in the step test at that point (see Time step). The supply sweep is the union of the kit's corner voltages, read from the names of the shipped corner files, with the 0.05 V grid between the least and the greatest: 18 voltages from 1.28 V to 1.95 V for sky130_fd_sc_hd. At every voltage the supply, the switching input, every side input and every measure level follow that voltage. Every edge is its own transient from the DC solution of the vector before it.

Instance k is drawn with ``setseed`` 1000 S + k plus the cell's stream offset and ``mc_source``, exactly as sample k of ``characterize``, so the population is the characterisation's own samples. Within the instance's section of ``templates/defect.sp``, the open's value (1 mOhm for the defect-free twin, then each resistance) and the supply change by ``alter`` only, so every twin carries the instance's draws. Each section prints every device's ``delvto`` before its first edge and after its last, and a run in which they differ, or in which one is missing, fails. The instances are cut into about two decks a worker, as the sample decks are, because loading the models takes about 8 s a session here against about 0.05 s a transient. An instance's result does not depend on the deck it runs in, because its section draws it afresh.

The instances need only the delay, so an edge's window ends 2.5 times the nominal delay at that open after the input ramp, scaled by the square of the supply's drop below the kit's supply. An edge whose delay measure fails, or whose output has not passed its far slew threshold by the window's end, runs again in its instance's section with a window three times longer, up to three attempts, and then the command fails naming it. Results are cached like every deck.

.. list-table::
   :header-rows: 1
   :widths: 38 62

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - file
     - contents
   * - ``build/defect/CELL/NET/ARC.cell_EDGE.csv``
     - one row per instance and resistance: instance, fold, resistance in ohms, label (1 for the open, 0 for the defect-free twin), then the delay in ps at every voltage, with the voltages in the header (``delay_1.28`` and on)
   * - ``build/defect/CELL/NET/ARC.cell_EDGE.labels.csv``
     - both screens' label for every row of every open's screen and of the control, as tested in its fold: open (or ``control``), instance, fold, resistance, label, the threshold screen's label and the kNN screen's
   * - ``build/defect/CELL/NET/screen.txt``
     - the open's placement, the refused arcs, and per dataset the nominal delay shift at every resistance against 0.69 R C of the load, the mean and standard deviation of the delay at the sweep's ends and at the kit's supply, with the mean's shift in standard deviations of the defect-free instances, and each screen: at every resistance and for the control the overkills and escapes, the pooled rates with their intervals, the fold averages, the verdict and the undecided verdicts, then the two screens side by side with the smallest open that each catches
   * - ``reports/defect_CELL_NET_CORNER.txt``
     - ``screen.txt`` of ``make qa`` under the command, the commit, the run time and the worker count, committed
   * - ``build/defect/CELL/NET/open.STYLE.spice``
     - the netlist with its open

The fold is one of ten, dealt to the instances by a Fisher-Yates shuffle on the minimal standard generator seeded with ``-seed``, so the twins of an instance share a fold and no fold trains on the instance it tests. ``yards::defect::read_csv`` reads a dataset back and fails on a truncated file, a garbled field, a missing row or twins in different folds. The screens read the dataset from its file, as the peer will.

Threshold screen
~~~~~~~~~~~~~~~~

Each open of a dataset is screened on its own: the defect-free rows against the rows of that open. The feature is the delay at the kit's supply (1.80 V), and a row fails when its delay lies above the threshold. For each of the ten folds, the threshold is chosen on the other nine among the values midway between adjacent distinct training delays, below the least (every row fails) and above the greatest (every row passes). It minimises C_overkill times the overkills plus C_escape times the escapes on the training rows, with the integer costs of 1 and 2 of Statistical Analysis and Optimization of Parametric Delay Test, Section 6.4.5, so the boundary is beta = 1/3 of its Section 6.1.1 and two overkills tie with one escape. Equal costs go to fewer overkills, then to the lower threshold. The rows of the fold are then labelled by that threshold.

The counts of every fold are kept. Recall, precision and F1 of both classes (the opens, and the defect-free instances) are computed per fold and averaged over the folds, as Variation-Aware Defect Characterization at Cell Level, Section IV.B, defines them. A fold whose denominator is zero is left out of that figure's average, and the report gives in parentheses the number of folds averaged. The verdict rests on the counts pooled over all folds.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - verdict
     - rule (95 % Wilson intervals of the pooled recall of the opens and of the pooled overkill)
   * - caught
     - recall at least 90 % and overkill at most 10 %, each interval wholly on its side of the line
   * - not caught
     - the recall interval wholly below 90 %, or the overkill interval wholly above 10 %
   * - undecided
     - any other case, where an interval straddles its line; listed under the dataset

kNN screen
~~~~~~~~~~

The kNN screen runs on the same rows and folds. Its features are the delays at every voltage of the sweep, each scaled by the mean and the population standard deviation of the fold's defect-free training rows at that voltage (as scikit-learn's ``StandardScaler`` takes them), so the opens of the training rows do not set the scale. A test row's five nearest training rows in Euclidean distance vote, and the row fails when C_overkill + C_escape times its defective votes exceeds C_overkill times 5, that is when two votes or more are defective, which is the boundary beta = 1/3 in integer arithmetic. Training rows at equal distance are taken in their order, and only the control's identical twins are ever at equal distance, where every order gives the same label. The counts, figures, intervals, verdicts and control are those of the threshold screen.

Verdicts, control and refinement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The control screens the defect-free rows against their own twins labelled as opens, which gives every training row an identical copy with the other label, so the screen fails every row and the defect-free precision has no fold to average. It must be decided not caught in both screens, and the kNN screen fails every control row for the same reason: two of its five nearest rows at least are twins labelled as opens. The smallest open caught is the least resistance whose verdict is caught. With ``-refine`` rounds (two by default), the resistance list of a dataset gains, each round, the geometric midpoint between its smallest open caught and the open below it in each screen, rounded to three digits, and the new edges are simulated in the instances' own sections, so the finding separates the two screens where they differ. At 20 instances no verdict can be decided, because the Wilson interval of 20 of 20 reaches down to 83.9 %. From 35 instances, 35 of 35 and 0 of 35 are decided.

Peer
~~~~

``tests/peer/screens.py`` recomputes both screens from each dataset file with numpy and scikit-learn and compares them row by row with its labels file: the threshold by a search of its own on the delay at 1.8 V with the costs of 1 and 2, and the kNN screen with ``StandardScaler`` fitted on the defect-free training rows and ``KNeighborsClassifier`` (five neighbours, brute force, Euclidean), a row failing on two defective votes or more. It reads both files by column name and fails on a truncated file, a garbled field, a wrong header, a row count that does not match the screens, and a labels file without both screens. ``make peer`` runs ``python3 -m pytest tests/peer`` with ``YARDS_DEFECT_DIR`` set to ``build/defect/mux2i_2/Y``, so CI compares the datasets that its own defect part has just written, and a folder without datasets fails. Without the variable only the hand cases in ``tests/cases/peer`` run.

Findings on mux2i_2
~~~~~~~~~~~~~~~~~~~

``make defect JOBS=8`` at commit 7a9f0e7 (the defect part of ``make qa``, reports/defect_mux2i_2_Y_tt_025C_1v80.txt) screened an open on Y over 100 instances on every arc of mux2i_2, at 18 voltages, with two rounds of refinement. The kNN screen of the multi-voltage signature caught a smaller open than the single threshold on every one of the eight datasets, and the threshold caught a smaller one on none. 1 kOhm is the least resistance of the list, so where kNN catches it, its smallest open may lie lower still. The peer gave the same labels on every row of every screen (39 tests passed).

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 23 23

   * - dataset
     - threshold, smallest caught
     - kNN, smallest caught
     - threshold at 1 kOhm: overkills + escapes, F1
     - kNN at 1 kOhm: overkills + escapes, F1
   * - A0-Y-negative.cell_rise
     - 1.73 kOhm
     - 1 kOhm
     - 23 + 9, 0.852
     - 0 + 1, 0.995
   * - A0-Y-negative.cell_fall
     - 2.28 kOhm
     - 1 kOhm
     - 17 + 11, 0.865
     - 0 + 2, 0.989
   * - S-Y-positive.cell_rise
     - 4.05 kOhm
     - 1.73 kOhm
     - 34 + 20, 0.745
     - 11 + 2, 0.940
   * - S-Y-positive.cell_fall
     - 3 kOhm
     - 1 kOhm
     - 45 + 16, 0.732
     - 4 + 2, 0.970
   * - S-Y-negative.cell_rise
     - 1.73 kOhm
     - 1 kOhm
     - 15 + 8, 0.889
     - 0 + 0, 1.000
   * - S-Y-negative.cell_fall
     - 1.73 kOhm
     - 1 kOhm
     - 36 + 4, 0.831
     - 3 + 2, 0.975
   * - A1-Y-negative.cell_rise
     - 2.28 kOhm
     - 1 kOhm
     - 35 + 9, 0.805
     - 0 + 0, 1.000
   * - A1-Y-negative.cell_fall
     - 1.73 kOhm
     - 1 kOhm
     - 35 + 5, 0.830
     - 1 + 0, 0.995

Counts are over the 100 defect-free instances and the 100 opens, and F1 is the opens' F1 averaged over the ten folds. At 3 kOhm the threshold's F1 lies between 0.972 and 1.000 and kNN's between 0.995 and 1.000, and at 10 kOhm and 30 kOhm both screens catch every open with no overkill. In CI's run of A0 to Y (40 instances, commit 1f76c72), 1 kOhm moved the mean rise delay by 2.9 ps at 1.28 V and by 3.9 ps at 1.95 V, while the defect-free standard deviation fell from 9.0 ps to 1.3 ps, so the open's shift and the population's spread follow the supply differently. How much of kNN's gain comes from that, and how much from the delays of one instance moving together across the sweep, was not measured.

Findings report
---------------

``yards::report_findings FILE`` gathers what a library engineer must act on from the records and reports that the steps before it wrote. It simulates nothing and recomputes no figure that a report already gives, and an input that it cannot read, or a report section that it cannot find, fails it without writing the report. Each finding gives its subject (a cell, arc, sense, index point or resistance), the measured figure, the line it is held to, the likely cause and the command that made it. The report counts the findings per source and lists each source worst first.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - source
     - read from
     - findings
   * - left-out groups and pending rows
     - ``build/lib/CORNER/missing.txt``, ``signoff/pending``
     - every group left out with its reason and row, and every pending row with its reason
   * - shipped comparison
     - the report of ``compare_shipped``
     - every cell whose median error is beyond 10 %, and the tables beyond 10 % grouped by library, cell and cause, each group with its worst table
   * - Monte Carlo checks
     - ``build/char/CORNER/*.json``
     - second-method ratios outside 0.9 to 1.11 (inside the check's 0.8 to 1.25, worth a look) with the arc, class and point, the estimator check and the draws check where their figure lies beyond half of its band, and every record of fewer than 50 samples as not judged, with its count
   * - defect screen
     - the defect reports (by default every ``build/defect/CELL/NET/screen.txt``)
     - per arc the smallest open caught by each screen, every undecided verdict, and every arc whose screens differ by more than one resistance step of its list (a screen that catches none counts one step past the last)
   * - step test and screening
     - the records
     - groups whose step was halved more than once, and side states dropped by the screening
   * - extraction
     - ``build/extract/CELL.extract.json``, ``reports/extraction_style.txt``
     - the support cells added, the style with its kit median per style and the commit of the study, and cells of mixed styles or tolerances

``extract`` writes ``CELL.extract.json`` for every cell (asked for or added as a support cell, the support cells asked for, style, tolerance), so a later extraction of one cell, such as ``make defect``'s, leaves the others' records as they were. Every characterisation record carries its groups' ``step_level`` and the draws check of the run (the pooled variance of draw over the kit's sigma per model, its value count and half band). ``make qa`` ends with ``make findings`` into ``reports/findings_CORNER.txt``, which is committed, and CI runs it on its own run into ``build/qa/findings.txt``. The report of ``make qa`` at 6c76e6a holds 4 pending rows, 118 findings of the shipped comparison (timing tables, and pin capacitance, leakage and internal power), no Monte Carlo finding (every second-method ratio of the 29 arcs lies within 0.936 to 1.101), 25 of the defect screen, none of the step test and 2 of the extraction. Against the kit, the release library's median error is 6.44 % for pin capacitance (signed −6.30 %), 42.55 % for leakage (+20.83 %) and 50.39 % for internal power (+31.12 %), and the plain library's 23.67 %, 41.58 % and 59.20 %.

Parts not built yet
-------------------

The code is built for the eight cells of the statement of work at tt_025C_1v80, and the defect screen for combinational arcs. CI characterises four of them afresh (inv_1, nand2_1, buf_8 and nor4b_1), and ``make qa`` all eight into the release library, which CI judges on every landing. The following parts are not built yet, and each stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - part
     - pending row
   * - flip-flop arcs of dfxtp_1
     - ``statement:flip_flop_arcs``
   * - ss_n40C_1v44 and ff_100C_1v95
     - ``statement:corner/ss_n40C_1v44``, ``statement:corner/ff_100C_1v95``
   * - sky130_fd_sc_hdll twins
     - ``statement:hdll_twins``

Commands
========

Every option has a default, so each command runs with no argument after ``package require yards``. An unknown option fails with the list of known options, and an option without a value fails too. A lone ``-help`` prints the usage line and one line per option with the form of its values (``-points ci|full``, ``-style c|rc|plain``), its meaning with the limits that the command enforces, and its default, and returns an empty result, so the text appears once in an interactive tclsh and in a script. The lines come from ``lib/yards/help.tcl``, and ``options-help-1`` fails when an option of any command has none.

yards::load_kit
---------------

=============  ====================  ============================================================
option         default               meaning
=============  ====================  ============================================================
``-pdk``       ``sky130A``           kit under the kit root
``-lib``       ``sky130_fd_sc_hd``   standard-cell library of the kit
``-corner``    ``tt_025C_1v80``      corner, which must be shipped as ``LIB__CORNER.lib``
``-pdk_root``  empty                 kit root, by default ``$PDK_ROOT`` or else ``/opt/pdk``
=============  ====================  ============================================================

It returns the kit record. The other commands call it with its defaults when no kit is loaded.

yards::extract
--------------

===============  ======================================  ============================================================
option           default                                 meaning
===============  ======================================  ============================================================
``-cells``       the six mission cells                   cells to extract, short or full names (o311a_1, mux2i_2, fa_1, ebufn_4, nor4b_1, buf_8)
``-with``        ``magic``                               extraction tool, only ``magic``
``-style``       ``c``                                   style copied to ``CELL.spice``: ``c`` or ``rc``
``-tolerance``   ``10``                                  ``extresist tolerance`` of the rc netlist, a positive number
``-support``     ``{inv_1 nand2_1}``                     cells always added to the list (``{}`` adds none)
``-out``         ``build/extract``                       output folder
``-cdl``         empty (the kit CDL)                     CDL to compare with
``-jobs``        ``0`` (the core count)                  Magic and Netgen processes at a time
===============  ======================================  ============================================================

ABC refuses a library without an inverter and a two-input NAND, so ``extract`` adds the support cells to the list and says so in its log. It claims the build folder as ``characterize`` does (see Runner and cache). It returns, for every cell, the paths of its six output files. Stale outputs of a cell are deleted before it is run. Magic and Netgen each run in their own folder under ``OUT/work/CELL``.

yards::characterize
-------------------

=============  ======================  ============================================================
option         default                 meaning
=============  ======================  ============================================================
``-cells``     empty                   cells, by default every cell with a Netgen report in ``build/extract`` or else the eight cells
``-mc``        ``100``                 Monte Carlo samples (0 for nominal tables only, 1 fails)
``-seed``      ``11``                  Monte Carlo seed S: sample k runs with ``.option seed`` 1000 S + k
``-points``    ``full``                ``full`` gives sigma tables on the whole grid, ``ci`` on its two-by-two corners
``-out``       ``build/lib``           Liberty folder that ``write_lvf`` uses by default
``-jobs``      ``0`` (the core count)  ngspice processes at a time
``-netlists``  ``build/extract``       folder of the extracted netlists
``-style``     ``c``                   netlist style simulated (``c`` or ``rc``), which becomes the session's style
``-refine``    ``2``                   rounds of grid refinement
``-launcher``  empty                   command prefix for every ngspice process, for example ``srun -n1 -c1``
``-corner``    empty (the kit's)       another corner reloads the kit at that corner
``-records``   ``build/char``          folder of the characterisation records
=============  ======================  ============================================================

Every option, cell and netlist is checked before the first deck runs. With samples, each cell's sigma fit must have three samples per regressor (one regressor per group of parallel transistors), so inv_1 needs ``-mc 6`` and nand2_1 ``-mc 12``, and a shorter run fails at once and names every cell that falls short with the count it needs. A sequential cell (one whose kit group holds an ``ff`` or ``latch``) is refused with the pending row ``statement:flip_flop_arcs``, because its arcs are not built yet. A run that fails after a ``-corner`` switch reloads the session's corner. It writes ``RECORDS/CORNER/CELL.json`` for every cell and returns their paths. A record holds the style, the ``extresist`` tolerance, the netlist, the ngspice version line, every timing group with its index, tables and the side state used at each point, the pin capacitances, the leakage per state, the sigma tables with their seed, sample count and second-method figures, the second method and estimator check of the run under ``checks`` (see Sigma estimate), and the reason for every missing group.

yards::write_lvf
----------------

=============  ===========================  ============================================================
option         default                      meaning
=============  ===========================  ============================================================
``-corner``    empty (the kit's)            corner of the records, where another corner reloads the kit
``-out``       characterize's ``-out``      Liberty folder (``build/lib`` unless changed)
``-pending``   ``signoff/pending``          list of rows that leave cells and arcs out, found from the project's root
``-maker``     the running script           command named in the library's header comment
``-records``   ``build/char``               folder of the characterisation records
``-name``      ``yards_LIB__CORNER``        library name, a Liberty identifier (``yards_plain_LIB__CORNER`` for plain records)
=============  ===========================  ============================================================

It writes ``OUT/CORNER/header.lib``, ``OUT/CORNER/cells/CELL.lib`` and ``OUT/CORNER/candidates/CELL.lib``, and returns ``OUT/CORNER``.

yards::defect_screen
--------------------

=============  ============================  ============================================================
option         default                       meaning
=============  ============================  ============================================================
``-cell``      none, required                cell, short or full name
``-open``      none, required                net of the open, named as in the kit's CDL
``-ohms``      ``{1k 3k 10k 30k}``           resistances of the open, each above the defect-free 1 mOhm
``-vdd``       ``sweep``                     ``sweep`` (the kit's corner voltages and the 0.05 V grid between them) or a list of volts
``-mc``        ``100``                       instances, at least 10 (one a fold)
``-seed``      ``11``                        Monte Carlo seed S, as in ``characterize``
``-slew``      empty                         input slew in ns, by default the kit index's third of each arc
``-load``      empty                         load in pF, by default the kit index's fourth of each arc
``-arcs``      empty (every arc)             timing groups to screen, named as in the log (``A0-Y-negative``)
``-refine``    ``2``                         rounds of resistance refinement (0, 1 or 2)
``-jobs``      ``0`` (the core count)        ngspice processes at a time
``-launcher``  empty                         command prefix for every ngspice process
``-out``       ``build/defect``              output folder
``-netlists``  ``build/extract``             folder of the extracted netlists and their ``CELL.names``
=============  ============================  ============================================================

Every option, the cell, the netlist, the names file and the net are checked before the first deck, and a sequential cell is refused with ``statement:flip_flop_arcs``. The netlist is the session's style (``c`` unless ``characterize -style`` changed it). It claims the build folder as ``characterize`` does, and returns a dict of the output folder, the dataset files, ``screen.txt``, the refused arcs with their reasons, both screens of every dataset, and the nominal delays at every resistance.

Later commands
--------------

- ``yards::compare_shipped`` (see Shipped comparison) takes ``-config`` (``signoff/candidates.toml``), ``-plain`` (none), ``-corner`` (the configuration's only corner), ``-define`` (``name=value`` pairs passed to the sign-off as ``-D``), ``-report`` (``build/qa/shipped.txt``), ``-run`` (1, or 0 to read the sign-off's last reference table without running it) and ``-signoff`` (the command, ``signoff``). It returns the report's path.
- ``yards::report_findings FILE`` (see Findings report) takes ``-corner`` (the kit's), ``-pending`` (``signoff/pending``), ``-missing`` (``build/lib/CORNER/missing.txt``), ``-records`` (``build/char/CORNER``), ``-shipped`` (``build/qa/shipped.txt``), ``-defect`` (every ``build/defect/CELL/NET/screen.txt``), ``-extract`` (``build/extract``) and ``-style`` (``reports/extraction_style.txt``). It returns the report's path.

Makefile targets
================

``LIB`` (``sky130_fd_sc_hd``), ``CORNER`` (``tt_025C_1v80``) and ``JOBS`` (the core count from ``nproc``) can be set on the command line.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - target
     - what it runs
   * - ``qa``
     - ``deps``, then ``flows/qa.tcl`` (``load_kit``, ``extract``, ``characterize`` with 100 samples of seed 11 on the full kit index, ``write_lvf``, ``lib``, ``left-out`` and the release step), ``plain`` on every mission cell, ``shipped`` on both candidate libraries into ``reports/shipped_CORNER.txt``, ``readback``, ``disable``, ``map``, ``paths``, ``map-release``, ``paths-release``, ``release-signoff``, ``release-results``, ``defect`` (``DEFECT``: mux2i_2, open on Y, 100 instances, every arc, two rounds of refinement, into ``reports/defect_mux2i_2_Y_CORNER.txt``), ``peer`` and ``findings`` into ``reports/findings_CORNER.txt``. It refuses to start while the tree holds a change outside ``reports/`` and ``liberty/``, so that every report names a clean commit
   * - ``test``
     - ``deps``, ``unit`` (``tclsh tests/all.tcl``), ``ci``, ``defect`` with ``DEFECT_CI`` (mux2i_2, open on Y, A0 to Y, both edges, 40 instances, the statement's four resistances, no refinement, 30 kOhm required caught and the control not caught), ``peer`` and ``findings``, ``signoff``, then ``extract``, ``release-check``, ``release-signoff``, ``map-release`` and ``paths-release``
   * - ``ci``
     - ``deps``, then ``flows/ci.tcl`` (nominal full grids of inv_1, nand2_1, buf_8 and nor4b_1 at tt_025C_1v80, refined, and 50 Monte Carlo samples at the two-by-two corners of every arc and the kit index's middle point), ``lib``, ``left-out``, ``readback``, ``map``, ``paths``, ``plain`` and ``shipped``
   * - ``lib``
     - ``flows/merge.tcl``: the list of parts with their SHA-256, the header, the kept cell groups and a closing brace into ``build/lib/yards_LIB__CORNER.lib``, and the same with every candidate cell group into ``build/lib/candidates/yards_LIB__CORNER.lib``
   * - ``left-out``
     - ``flows/left_out.tcl``: fails while a group that ``write_lvf`` left out has no row in ``signoff/pending``
   * - ``plain``
     - ``flows/plain.tcl``: the plain library of ``PLAIN_CELLS``, merged into ``build/lib/yards_plain_LIB__CORNER.lib`` and its candidate library
   * - ``shipped``
     - ``flows/shipped.tcl``: ``compare_shipped`` with the options in ``SHIPPED`` (the CI sample's candidate and plain libraries by default)
   * - ``readback``
     - ``flows/readback.tcl``: the merged library read by the project's Liberty reader and by liberty-parser, entry by entry
   * - ``map``
     - ``flows/map.tcl``: Yosys maps ``tests/cases/paths_design.v`` with the merged library into ``build/map``
   * - ``paths``
     - ``flows/paths.tcl``: timed paths and SDF into ``build/paths``
   * - ``extract``
     - ``flows/extract.tcl``: the eight release cells, in the style that ``make qa`` simulates
   * - ``release-check``
     - ``flows/release_check.tcl``: the release library's digest and the second method on its sigma
   * - ``release-signoff``
     - ``flows/parts.tcl`` on the release library, then ``signoff run signoff/release_CORNER.toml``
   * - ``release-results``
     - ``flows/release_results.tcl``: the sign-off verdict, the kit median and the second-method ratios into the release report
   * - ``findings``
     - ``flows/findings.tcl``: ``report_findings`` with the options in ``FINDINGS`` (``build/qa/findings.txt`` and the defaults)
   * - ``map-release``
     - Yosys maps the release design with the release library
   * - ``paths-release``
     - timed paths and SDF of the release design against the release library
   * - ``defect``
     - ``flows/defect.tcl``: extracts the cell, then ``defect_screen`` with the options in ``DEFECT`` and prints its summary. Besides ``defect_screen``'s options it takes ``-report PATH`` (the summary with its command, commit and run time) and ``-require PAIRS`` (a resistance or ``control`` and the verdict that both screens of every dataset must reach there, failing the target otherwise). ``DEFECT_CI`` requires ``30k caught control {not caught}``
   * - ``peer``
     - the pytest peer of both screens (``tests/peer``) on every dataset in ``build/defect/mux2i_2/Y``: the same label on every row and the same overkill and escape counts, with scikit-learn's ``KNeighborsClassifier`` and a threshold search of its own
   * - ``disable``
     - ``flows/disable_check.tcl``: disable playback from an independent deck (``-build DIR`` sets the build folder, a relative one counted from the current folder)
   * - ``study``
     - ``flows/study.tcl``: both extraction styles, judged by the sign-off's reference group, into ``reports/extraction_style.txt``
   * - ``proof-sigma``
     - ``flows/proof_sigma.tcl``: the independent sigma run, into ``reports/proof_sigma.txt``
   * - ``deps``
     - ``.ci/deps.sh``: Debian's tcl, tcllib and tcl-dev where missing, liberty-parser 0.0.29, numpy, scikit-learn and pytest from PyPI, and a check that ngspice, Magic, Netgen, Yosys, OpenSTA, ``signoff`` and the kit are present
   * - ``signoff``
     - ``flows/parts.tcl`` on both merged libraries, then ``signoff run signoff/yards.toml`` and ``signoff run signoff/yards_plain.toml``
   * - ``clean``
     - removes ``build/``

``tests/all.tcl`` runs every ``tests/*.test`` file in its own ``tclsh``, as many side by side as ``JOBS`` (the core count when it is unset). A failed test, a skipped test and a file that ends without a tcltest summary all fail the run. A failing case named in ``tests/misses.txt`` is printed as a listed miss and does not fail it. ``.ci/run`` prints ``signoff/pending``, fails when an accuracy gate stands on it, runs ``make test``, prints the last verdict of each of the three configurations it runs whole (``yards``, ``yards_plain`` and ``release_tt_025C_1v80``) and the CI time, and passes only when each of them ends in ``SIGNOFF PASS`` or ``SIGNOFF OPEN``.

Measurement definitions
=======================

Thresholds, slew derate and units are read from the kit header of the corner. At tt_025C_1v80 these are 50 % for input and output thresholds, 20 % and 80 % for slews, a slew derate of 1.0, ns, pF, V and nW.

=======================  ================================================================================
quantity                 definition
=======================  ================================================================================
input ramp               A linear ramp between the rails. An index slew s stands for s times the derate between the slew thresholds, so the full ramp lasts s × derate × 100 / (upper − lower threshold in percent). At derate 1.0 and 20/80 thresholds, a 1.5 ns index slew is a 2.5 ns ramp.
transition               The output's time between the slew thresholds (rising for a rise, falling for a fall) divided by the derate.
delay                    From the input's crossing of ``input_threshold_pct`` to the output's crossing of ``output_threshold_pct`` (50 % and 50 % at this corner).
side state               Every point is run in every side state of its group. For each edge, the table holds the delay, transition and energy of the side state with the largest delay, and the record keeps which state that was.
internal energy, rise    Energy drawn from VPWR over the output-rise window, less vdd times the charge that the load took in that window, with leakage subtracted.
internal energy, fall    Energy drawn from VPWR over the output-fall window, with leakage subtracted.
pin capacitance          Charge over swing: the charge delivered by the input's source during its own ramp, divided by vdd, once for the rising and once for the falling input. ``capacitance`` is the mean of the two.
leakage per state        VPWR current times vdd in an operating-point analysis (``op``), once for every input state.
``cell_leakage_power``   The mean over all input states.
enable delay             A three-state output with its driver off is held at the rail opposite the level it will be driven to (by a 1 GOhm resistor, so that the driver does not fight it). The delay runs from the enable pin's threshold crossing to the output's threshold crossing, and the transition is measured as for a combinational arc.
disable delay            The output is driven to its level, and a pull resistor of 10 kOhm joins it to the opposite rail, in parallel with the load. The delay runs from the enable pin's threshold crossing to the point where the output has moved a tenth of the supply from the level it was driven to just before the edge. Its transitions are written as zero.
three-state capacitance  Charge over swing of the output pin with its driver off and no load, counted until the pin has settled, because the output stack's floating node keeps drawing charge after the ramp and a bus driver supplies that charge too. It is measured in the first input state that turns the driver off (``yards::pins::driver_state``), which holds the data input low (A low, TE_B high on ebufn_4). With the data input high the output also charges the pull-up stack's inner node, so a disabled driver whose data input is high draws more charge than the library holds.
=======================  ================================================================================

Each edge's transient is one energy window, from 10 ps before the input ramp to 1 ps before the end of the window. The window in which the output rises gives the rise energy, and the other the fall energy. The load hangs on a 0 V source (``vloadN``), and its current is integrated over the window on the same time points as the supply's, so the load's charge is measured and not taken as C_load × vdd. Leakage is the settled VPWR current 10 ps before the other edge's ramp, which is the DC solution of the vector that this edge ends in, times the window's length. The VPWR current at the end of the window, used before, still carries the load's charging current where the output has not quite settled: buf_8 A to X rise energy at 5 ns and 5 pF read −1411 fJ that way (the release library of commit 10dc17a), against 73.28 fJ from the check deck, and reads 73.24 fJ now (``energy-large-buf_8-1``, at commit 79d0226). Energy is written in pJ, and the energy of a point comes from the same side state as its delay.

Pin capacitance is measured at the third slew of the kit's index for an arc from the pin, with the other inputs in the first state in which the pin changes an output, every output loaded with the smallest load of the kit's index, and a step of the smaller of ramp / 20 and 5 ps. Only the charge during the ramp is counted, because charge drawn after the input has settled does not load the driver.

The leakage deck lowers ``gmin`` and ``abstol`` to 1e-18, because the default gmin of 1e-12 S passes 1.8 pA at 1.8 V, about 16 times what inv_1 leaks with A low.

Time step
=========

The maximum time step of a nominal transient is the smaller of the input ramp and the expected output transition, divided by 20, over the whole run. The expected output transition is the written transition scaled to the full swing (times the derate, divided by the slew span, 0.6 at 20/80 thresholds). The input ramp is also written as twenty equal PWL segments, whose corners ngspice must land on. A coarser step between the ramp and the output edge was tried and gave delays within the step bound, but it missed current peaks of internal nodes (nor4b_1 rise plus fall energy from A came out at -12.8 fJ against the sign-off's 22.1 fJ), so the nominal runs keep the fine step everywhere. A kit-grid point first runs with a coarse step, a two-hundredth of the window of one edge, which gives its transitions. A new point from grid refinement starts from the transitions already measured at neighbouring points with a slew within a factor of 2.5 and no larger load. When the step used is more than 5 % above the step that the measured transitions ask for, the point is run again at that step. ngspice runs with its KLU solver.

For every arc, the two extreme corners of its index (largest slew with smallest load, and smallest slew with largest load) are run again at half the step, with forty ramp segments instead of twenty. The delay (``cell_rise`` and ``cell_fall`` of the slowest side state) may move by at most 0.2 ps or 0.5 %, whichever is larger. Where it moves more at either corner, the corners are run at half that step again and compared with the step before, at most three halvings in all (a step of an eighth, with 160 ramp segments). The first step whose halving holds is accepted, and the arc's kit grid is simulated again at that step, with the ramp segments doubled to match. The step test runs on the kit grid, before grid refinement, so that every later deck of the arc runs at the accepted step: the refinement points, the Monte Carlo samples and the threshold offset decks (a refinement point takes its neighbours' transitions over 20 and halves that as many times as the arc's step was halved). An arc that still moves too far at the third halving is marked missing with the move and the bound in its reason, and is not refined. The log names every arc whose step was halved.

fa_1's three negative SUM groups once failed this test at 1.5 ns and 0.5 fF, where cell_rise moved 25 to 28 ps when the step was halved, with the second edge of a point measured 0.85 ns after the first. With each edge started from its DC solution, every side state of those groups moves by at most 0.2 ps between steps of 4, 2, 1, 0.5 and 0.25 ps (a probe of that point at commit 612b3d1, for example A to SUM cell_rise 1055.98, 1056.00, 1056.01, 1056.02 and 1056.02 ps), and ``fa-1`` holds the step test there for every state. In ``make qa`` at commit 10dc17a and before, the steps of fa_1's A, B and CIN to SUM (negative) were still halved twice. A SUM point's value then depended on the COUT load that the point before it left (see Characterisation), and the step test compares runs made in different decks. In ``make qa`` at commit 5643ee8, with every output's load set at every point, every arc of the eight cells accepted the rule's own step at the first halving, and the log names no halved arc.

Settling window
===============

Each edge of a point is a transient of its own. The switching input holds its level until 0.05 ns, so the transient's operating point is the DC solution of the input vector before the edge, and then ramps. A stacked cell's inner nodes remember the opposite edge for about a microsecond, because they drain by subthreshold conduction, so an edge measured 0.85 ns after the opposite one reads differently: on nor4b_1 A to Y rise at 0.01 ns and 1.01 fF it gave 205.0 ps against 226.4 ps from the DC solution (``tests/settled.test``, at the working tree on top of commit 3dad77e). Every operating point of the nominal and sample decks goes through gmin stepping (``.option noopiter``). Direct Newton iteration accepted a floating stack node of nor4b_1 at −1.87 V once the gate of X0 was moved by −32 mV through a source at its gate, as the threshold offset decks did before they moved ``delvto``, which moved the A to Y rise by 23.5 ps, while gmin stepping kept every node between the rails. With X0's ``delvto`` moved by 32 mV, the operating point stays between the rails with gmin stepping (``settled-3``) and also without it, so ``settled-4``, which expects the node outside, is a listed miss. gmin stepping is kept for every operating point. The window of an edge is twice the input ramp plus a settling time of 0.3 ns + 4 ns × load / ``max_capacitance`` of the output pin (the kit's last load index when the pin has no ``max_capacitance``). The output must lie within 2 % of vdd of its final rail at the end of the window. A point whose output has not settled, or whose measure failed, is run again with the settling time stretched three times. A point gets at most four runs, reruns for the step included, and after that it fails. A new point from grid refinement starts with the largest stretch that its neighbours needed at loads within a factor of 3.

Grid refinement
===============

Every table starts from the kit's index for the same arc, so the sign-off's comparison with the kit is point to point. After the kit grid is simulated and its step test has been passed, the centre of every interval is simulated in both axes: the centre of every slew interval at every load of the index, and the centre of every load interval at every slew. Where bilinear interpolation of any of the four tables (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) misses the simulated value by more than 2 % or 1 ps, whichever is larger, the centre of that interval becomes a new point of its axis. A centre runs only the side states that were the slowest, for either edge, at the two grid points beside it, and the table value it is judged against is the slowest of those. The whole new grid is then simulated in every side state. A disable arc is judged on its two delay tables only. This is repeated for at most two rounds (``-refine``), and stops early when a round splits nothing. The 1 ps floor is five times the step bound of 0.2 ps, so intervals are not split on step noise.

Runner and cache
================

The runner starts at most N ngspice processes (``-jobs``, by default the core count) and reads their output through ``fileevent`` as it comes, with ngspice's output line-buffered by ``stdbuf -oL``. It prints one progress line per tenth of the pass's points, with the elapsed time and an estimate of the time left. Each process runs its decks in its own folders, ``build/run/PID/workerK``, each holding the deck, its log and a ``.spiceinit`` that sets ``ngbehavior=hsa``, ``ng_nomodcheck`` and ``num_threads=1``. The folders of earlier runs are removed when the next pass starts.

A build folder is used by one process at a time. Every pass claims it through ``build/run.lock``, which names the process id, its start time, the host and the command line, and ``characterize`` and ``extract`` each hold the claim over all their passes, so an extraction cannot rewrite the netlists under a running characterisation. A second run that finds a live holder stops with an error that names the folder and the holder. A claim left by a process that has ended is taken over, and the log says so. A claim from another host is never taken over, and must be removed once that run is known to be gone. A launcher prefix (``-launcher``, for example ``srun -n1 -c1``) runs every ngspice process through a cluster command. Decks name their models by absolute path. The deck written into a worker folder names each netlist relative to that folder, so a moved project runs unchanged on another machine that shares the file system. Limits are counts of processes, never times.

The cache key is the SHA-256 of the following, in this order:

- the deck text, with the path of every netlist that it includes replaced by the SHA-256 of the netlist's contents
- the contents of every netlist that the deck includes, by their SHA-256
- a hash of the contents of every kit model file that the deck loads, nested includes too, taken over the ``tt`` and ``tt_mm`` sections of ``sky130.lib.spice`` once per session (``yards::runner::model_hash``)
- the extraction style and the ``extresist`` tolerance
- the ngspice version line of ``ngspice -v``.

An entry is ``build/cache/KK/KEY.json`` and holds the deck's name, its parsed measures and a SHA-256 hash of those measures. A cache entry that cannot be parsed, lacks its results or its hash, holds a non-numeric value, or whose values no longer match its hash, is an error that names the entry, never a miss. Entries written before the hash was added therefore fail, and the cache folder must be removed once.

A netlist thus enters the key by its contents and not by its path, so a cache copied into another clone of the same commit serves every deck, and two netlists with the same contents share their entries (``runner-move-1`` to ``runner-move-8``). A failed deck is kept in ``build/run/failed/`` with absolute paths, so it can be run again from any folder.

Each deck's end marker carries the deck's cache key (``yards-deck-end KEY``), which the runner writes into the deck as it starts it, and output without that exact line is refused. The whole folder can be removed to start afresh.

Failure handling
================

Every measure of a point must come back as a number. A failed or non-numeric measure makes that point fail, and after its reruns (see Settling window) the whole arc group is missing, with a reason that names the slew and the load of the point and, where it is known, the failed measure. The other groups of the same cell and the other cells of the same run keep their values. A missing group is left out of both libraries, and ``write_lvf`` fails unless ``signoff/pending`` holds a row for it, either the arc as ``arc:CELL/RELATED/PIN/CORNER`` or the cell as ``NAME:liberty:CELL/CORNER/present``. No default value ever replaces a measurement.

A deck is run again once, in the same worker folder, only when ngspice was killed by a signal. A non-zero exit, or output without the deck's end marker, fails at once, because the same deck would fail again (a truncated netlist, for example). The error names the deck, the netlists that it includes and ngspice's first error line, the progress line counts the deck as failed, and the deck and its log are kept in ``build/run/failed/``.

Liberty written
===============

The header is written from the kit's shipped header of the same corner: units, ``capacitive_load_unit``, ``nom_process``, ``nom_temperature``, ``nom_voltage``, the input, output and slew thresholds, ``slew_derate_from_library``, ``voltage_map``, ``operating_conditions`` and ``default_operating_conditions``, and each of ``bus_naming_style``, ``default_cell_leakage_power``, ``default_fanout_load``, ``default_inout_pin_cap``, ``default_input_pin_cap``, ``default_max_transition``, ``default_output_pin_cap`` and ``default_leakage_power_density`` that the kit's header has, with the kit's value. The release library is named ``yards_sky130_fd_sc_hd__tt_025C_1v80``, the CI sample ``yards_ci_sky130_fd_sc_hd__tt_025C_1v80`` (``write_lvf -name``) and the plain library ``yards_plain_sky130_fd_sc_hd__tt_025C_1v80``, so that OpenSTA reads any two of them in one session without an "already exists" warning. The library uses ``delay_model : table_lookup``. A comment before the library group names the command that made it (``-maker``), and one inside the group names the commit and the Monte Carlo sample count and seed read from the records (or says nominal only), listing every pair with its cells when the records disagree. One ``lu_table_template`` and one ``power_lut_template`` are written for every table size in use, and every table carries its own index.

Each cell group holds the following.

==========================  =========================================================================
group or attribute          contents
==========================  =========================================================================
``area``                    from the LEF ``SIZE``
``cell_footprint``          from the kit, where it has one
``cell_leakage_power``      mean leakage over all input states
``leakage_power``           one per input state, with its ``when``
``pg_pin``                  ``pg_type`` and ``voltage_name`` from the kit
input ``pin``               ``direction``, ``related_power_pin``, ``related_ground_pin``, ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, ``max_transition`` (the largest slew of the cell's tables)
output ``pin``              ``direction``, ``related_power_pin``, ``related_ground_pin``, ``function``, ``max_capacitance`` (the smallest last load of its tables), ``max_transition`` (the smallest last slew of its tables, so that it drives no slew beyond the tables it was characterised on)
three-state output ``pin``  also ``three_state`` from the kit and ``capacitance``, ``rise_capacitance``, ``fall_capacitance`` with the driver off
``timing``                  ``related_pin``, ``timing_sense``, ``timing_type`` (``combinational``, ``three_state_enable`` or ``three_state_disable``), ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition`` (scalar zero for a disable arc), and ``ocv_sigma_*`` tables with ``sigma_type : "early_and_late"``
``internal_power``          ``related_pin``, ``rise_power``, ``fall_power`` on the same index as the timing group, and for a non-unate pin pair a ``when`` (see below)
==========================  =========================================================================

Timing groups carry no ``when``, because each table holds the slowest side state at every point. A non-unate arc is written as two timing groups of the same related pin, one ``positive_unate`` and one ``negative_unate``, and each holds at every point the slowest side state of its own sense. A disable arc has no ``ocv_sigma_*_transition`` tables, because its transitions are zero.

A non-unate pin pair, such as S to Y of mux2i_2, gets one ``internal_power`` group per sense, each with a ``when`` made of the side states of that sense: one state as written (``"A0&!A1"``), several joined as a disjunction (``"(A0&!A1)|(!A0&A1)"``). Two groups without ``when`` would be averaged by OpenSTA and added by the sign-off. A unate pin pair keeps a single ``internal_power`` group without ``when``. The header comment names the command that made the library (``-maker``).

``write_lvf`` writes one cell group per file. A cell with a ``NAME:liberty:CELL/CORNER/present`` row in ``signoff/pending`` goes into ``candidates/`` only, and an arc with an ``arc:CELL/RELATED/PIN/CORNER`` row is left out of the cell's file in ``cells/``. A group without tables is left out of both, with or without a row, and the library is still written. Every group left out is listed in ``OUT/CORNER/missing.txt``, one line each, with the group (``CELL RELATED PIN SENSE TIMING_TYPE``), the corner, the key of the pending row that names it (``none`` where no row does) and the reason, separated by tabs. ``make left-out`` (in ``make ci`` and ``make qa``) runs ``flows/left_out.tcl``, which prints every listed group and fails while one of them has no row in ``signoff/pending``, or when either file is missing or cannot be read. The new library is written into ``OUT/CORNER.new`` and replaces the old one only when it is whole, so a refused write leaves the previous library in place. A failed write that had switched the corner reloads the session's corner. ``make lib`` merges the header and ``cells/`` into ``build/lib/yards_sky130_fd_sc_hd__tt_025C_1v80.lib``, which OpenSTA, Yosys and the sign-off read. The candidate library, ``build/lib/candidates/yards_sky130_fd_sc_hd__tt_025C_1v80.lib``, is not pruned by the pending list and holds every cell and arc that has tables. ``make readback`` and ``tests/liberty.test`` read the written Liberty with the project's reader and with liberty-parser and require the same values. The read-back names each timing and power group by its related pin, ``timing_type``, ``timing_sense`` and ``when``, reads scalar tables, and fails on a library with two groups alike.

Second methods
==============

Pin capacitance, leakage and internal energy, which the sign-off compares only within a factor of 1.35, are each compared at one point with a second simulation, and the inv_1 delay is compared with a hand calculation. The figures below come from runs on this machine of the uncommitted working tree on top of commit 51357b2, except the energies, which come from commit 79d0226. ``tests/energy.test`` prints its figures. For ``tests/pins.test`` and ``tests/hand.test`` the compared values were printed by a copy of each test with print lines added, and they equal the figures that the tests record in their comments.

.. list-table::
   :header-rows: 1
   :widths: 22 38 14 26

   * - test
     - second method
     - bound
     - figures
   * - ``pins-second-inv_1-1``, ``pins-second-nand2_1-1`` (``tests/pins.test``)
     - Input capacitance of A by charge over swing at a 1.5 ns slew, against the AC admittance at 1 MHz integrated over 37 bias points from 0 to vdd, divided by vdd
     - within 5 %
     - inv_1 2.422 fF against 2.409 fF (ratio 1.0055), nand2_1 2.482 fF against 2.459 fF (1.0094)
   * - ``pins-second-leakage-1``, ``pins-second-leakage-2``
     - inv_1 leakage per state against the off device of that state alone in its own deck, with the full supply across it
     - within a factor of 1.1
     - !A 0.2050 pW against the nfet 0.2049 pW (1.0004), A 2.708 pW against the pfet 2.708 pW (1.0000)
   * - ``energy-rise-1``, ``energy-fall-1`` (``tests/energy.test``)
     - inv_1 internal energy at 0.0531 ns slew and 9.5 fF load, against a check deck whose load hangs on a 0 V source, with edge windows three times the characterisation window, each followed by a quiet window of the same length whose supply charge is the leakage
     - within 5 % or 0.1 fJ, whichever is larger
     - rise 6.9161 fJ against 6.9152 fJ, fall −0.5149 fJ against −0.5144 fJ (at commit 79d0226)
   * - ``energy-large-inv_1-1`` to ``energy-large-nor4b_1-1``
     - the same check deck at the largest slew and load of the kit's index, for A to the output of each cell of the CI sample
     - within 5 % or 0.1 fJ, whichever is larger
     - rise and fall in fJ: inv_1 7.0470 against 7.0379, −0.4113 against −0.4070; nand2_1 7.8726 against 7.8605, 0.1396 against 0.1441; buf_8 73.2374 against 73.2751, 96.7150 against 96.7672; nor4b_1 16.7383 against 16.7394, 4.8988 against 5.0071 (at commit 79d0226)
   * - ``hand-delay-1``, ``hand-delay-2`` (``tests/hand.test``)
     - inv_1 delay at 0.01 ns slew and 9.5 fF load, against C × (vdd / 2) / I_eff, with C the load plus the extracted capacitance on Y and I_eff the mean of the device's currents at Vgs = vdd with Vds = vdd and vdd / 2
     - within 35 %
     - fall 31.83 ps against 43.21 ps (0.737), rise 73.26 ps against 93.26 ps (0.786)

Each bound fails on a factor of 2 or a swapped edge, and the tests apply such errors. ``pins-second-inv_1-2`` and ``pins-second-nand2_1-2`` add both edges' charge and fail. ``pins-second-leakage-3`` swaps the states and fails in both orders. ``energy-wrong-1`` to ``energy-wrong-3`` use half the load term, no load term and swapped edges, and all fail. ``hand-delay-3`` and ``hand-delay-4`` swap the edges and take twice and half the hand delay, and all fail. The fall energy is slightly negative, because the input's rise couples charge back into VPWR through the PMOS gate. The hand delay comes out short, because it leaves out the drain junctions, the gate-drain overlap and the input slope.

Timed paths and SDF
===================

``make map`` runs ``flows/map.tcl``, which has Yosys map ``tests/cases/paths_design.v`` (top ``paths_design``) with the merged library through ``synth -flatten`` and ``abc -liberty``. It requires that the mapped netlist holds only library cells and uses every cell of the library at least once, and it proves the mapped netlist equivalent to the RTL with a miter and ``sat``. The design instantiates a cell directly where ABC would not pick it, and a cell beyond the first four enters the design only when the library holds it. The result is in ``build/map``.

``make paths`` runs ``flows/paths.tcl``, which maps the design again and then runs ``sta/paths.tcl`` in OpenSTA three times.

- In time mode it sets the input slew on every input and the load on every output, refuses any net with wire capacitance, so net loads come from pin capacitance alone, lists every path from every input for both launch edges to every output, and writes the SDF with ``write_sdf``.
- In SDF mode it reads the SDF back and reports annotated delays. The flow fails when either run prints a warning or an error, or when any arc is left unannotated.

Each path is then sensitised alone. Vectors of the other inputs are searched by three-valued simulation with the launch input unknown, so that every side pin along the path is known and every gate passes the edge that the path names. The path is played back once for every set of side-pin levels that sensitises it, and the slowest playback is compared with OpenSTA, because every table holds the slowest side state of its arc. A path with no such vector, or with a failed playback, counts as a failure. The paths are played back in ngspice from the extracted subcircuits (``build/extract/CELL.spice``), one deck per job, with the same ramp definition as characterisation and a fixed 2 ps step. The error is (STA − ngspice) / ngspice, and every path must be within the limit. The report is ``build/paths/report.txt``.

A third OpenSTA run times the same paths statistically: ``sta::set_pocv_mode normal`` comes before ``read_liberty``, because OpenSTA reads the ``ocv_sigma_*`` tables only then (given after it, ``report_checks`` crashed OpenSTA 3.1 with exit 139, with the kit's own library as well). OpenSTA prints no path sigma, so every path is reported at quantiles 0, 1 and 3: the mean is the arrival at 0, the sigma the arrival at 1 less the mean, and the run fails unless the arrival at 3 is the mean plus three sigma. The report's sigma section gives for every path OpenSTA's sigma beside the root sum of squares of the stage sigmas that OpenSTA prints and beside a hand value from the library (``yards::paths::hand_sigma``): for each stage the ``ocv_sigma_cell_rise`` or ``ocv_sigma_cell_fall`` table of the output edge, of the timing group whose sense fits the stage's edges, interpolated bilinearly at the stage's input slew and output load from the report at quantile 0 (at other quantiles a driver pin's slew is printed as mean plus quantile times sigma, while the lookup uses the mean), and the stages added as a root sum of squares. A path fails when either differs from OpenSTA's sigma by more than 0.01 ps, and a point outside a table fails the hand value rather than being extrapolated. In ``make qa`` at commit 6c76e6a, ``make paths-release`` on the rebuilt release library agreed within 0.0005 ps (stages) and 0.0001 ps (tables) on its 88 paths, and ``make paths`` within 0.0005 and 0.0001 ps on its 88; path 77 of the release design (n rising, mux2i_2 A0 to Y, fa_1 A to SUM, ebufn_4 A to Z) had a sigma of 25.2596 ps in OpenSTA, 25.2599 ps from its stages and 25.2596 ps from the tables. On the release library of commit 10dc17a the same path had given 23.2475 ps in OpenSTA against a hand value of 23.2474 ps, with stage sigmas of 2.220, 22.780 and 4.074 ps. ``paths-pocv-9`` repeats that hand calculation on the committed release library, and fails when a stage is doubled or its other edge's table is read.

``make map-release`` and ``make paths-release`` do the same with the release library (``RELEASE``, by default ``liberty/release/yards_sky130_fd_sc_hd__tt_025C_1v80.lib``) on ``tests/cases/paths_release.v``, which instantiates every release cell directly on one of three chains (nand2_1 and o311a_1, then mux2i_2, fa_1 and ebufn_4, then nor4b_1, inv_1 and buf_8). o311a_1 ends its own chain, because a path through it, the mux and the adder is played back in the product of their side states (28 for B1 and C1). ebufn_4's TE_B is tied low, because a path through it ends at a released output, which the playback cannot measure as a delay, so no timed path tests its enable and disable arcs.

OpenSTA adds a three-state output's own pin capacitance to the load of its net, while the characterised tables of ebufn_4 already hold the output's own diffusion. A short path through ebufn_4 therefore reads slow in STA. In a probe with a nominal stand-in library of all eight cells, path 13 of ``paths_design.v`` (A of nand2_1 falling, then ebufn_4 A to Z rising into 5 fF) read +9.78 %, of which the ebufn_4 hop gave 207.0 ps in OpenSTA against 181.5 ps in ngspice. With the Z capacitance set to zero in a copy of the library the path gave 352.8 ps in OpenSTA against 352.6 ps in ngspice. The same probe on a design with ebufn_4 two hops from an input (fa_1 B or CIN to SUM rising, then ebufn_4) put two of 56 paths at +10.36 % and +10.29 %. In ``paths_release.v`` the SUM output of fa_1 also drives an output of the design, and its paths through ebufn_4 stayed within 7.84 % on the release library. The Z capacitance is kept, because the sign-off requires a capacitance on every three-state output.

The check reads the merged library with the project's Liberty reader (``yards::liberty::read_library``), evaluates cell functions with the characteriser's function compiler (``yards::arcs``, three-valued for sensitisation), and takes subcircuit ports from the SPICE netlist reader (``yards::netlist::read``). It needs no second Liberty reader to be independent, because the Liberty writer parses nothing and the check's judgement comes from OpenSTA's path delays against an ngspice run of the same gates. Its one reader of its own is for the mapped netlist, the structural Verilog that Yosys writes, which no other part of the project reads.

=============  =========================================================  ========================
option         default                                                    meaning
=============  =========================================================  ========================
``-lib``       required                                                   merged library
``-netlists``  required                                                   folder of ``CELL.spice``
``-out``       ``build/paths``                                            output folder
``-jobs``      ``1`` (``make paths`` passes ``JOBS``)                     ngspice decks at a time
``-design``    ``tests/cases/paths_design.v``                             Verilog design
``-top``       ``paths_design``                                           top module
``-slew``      ``0.0531329`` ns                                           input slew
``-load``      ``0.005`` pF                                               load on every output
``-limit``     ``10`` %                                                   bound per path
``-models``    ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``  device models
``-section``   ``tt``                                                     model section
``-step``      ``2e-12`` s                                                maximum time step
=============  =========================================================  ========================

Sign-off configuration
======================

The sign-off is configured in ``signoff/``. The limits files are the specification's part and are compared with the project's lock.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - ``yards.toml``
     - kind ``models``, the merged library at tt_025C_1v80, the four cells of the CI sample, the netlist ``build/extract/{cell}.spice``, and the committed sample ``liberty/yards_sky130_fd_sc_hd__tt_025C_1v80.lib`` compared with the rebuilt library
   * - ``yards.limits.toml``
     - kit ``sky130hd``, corner tt (1.8 V, 25 C), and the limits below
   * - ``candidates.toml``
     - the same cells on the candidate library (``-D library=PATH`` overrides it), of which ``compare_shipped`` runs only the reference group
   * - ``candidates.limits.toml``
     - the same kit, corner and limits
   * - ``candidates_release.toml``
     - every release cell on the candidate library, for ``compare_shipped`` in ``make qa`` and for ``make study``
   * - ``release_tt_025C_1v80.toml``
     - the committed release library and every cell in it, with the netlist ``build/extract/{cell}.spice`` that CI has just extracted, under ``yards.limits.toml``
   * - ``yards_plain.toml``
     - the plain library of the CI sample, with no netlist key, so the sign-off simulates the kit's SPICE
   * - ``candidates_plain_release.toml``
     - every release cell on the plain candidate library, for ``compare_shipped`` in ``make qa``
   * - ``yards_plain.limits.toml``
     - the limits for the plain-netlist library
   * - ``pending``
     - one row for everything not met or not built, a key and a reason

==============================  ===========  ================================================================
limit                           value        meaning
==============================  ===========  ================================================================
``reference_extracted_pct``     10           median error of delays and slews against the kit's tables, extracted netlists
``reference_plain_pct``         25           the same for the plain netlists
``arc_error_pct``               5            a delay or slew against ngspice, on and off the grid
``arc_error_ps``                2            the same, where this is larger than the percentage
``rebuilt_percent``             1            the committed sample against the rebuilt library, in percent (0.5 ps for a time)
==============================  ===========  ================================================================

Rows of ``signoff/pending`` whose key names no configuration are the project's own, and the sign-off prints them and judges none. A row ``NAME:liberty:CELL/CORNER/present`` leaves a cell out of the library, and a row ``arc:CELL/RELATED/PIN/CORNER`` leaves an arc out. An accuracy gate never stands on the list, and ``.ci/run`` fails when one does.

Extraction style
================

The figures of both styles are in reports/extraction_style.txt. ``make study`` writes that report. It extracts the default cells of ``yards::extract``, characterises the cells of its ``-config`` (``signoff/candidates_release.toml``, the eight release cells) nominally in style c and in style rc, merges an unpruned library of each, and runs the sign-off's reference group on it. For each style the report gives the sign-off's kit median error, the number of entries compared, the median per cell and per table, and the groups that ``write_lvf`` left out with their reasons, with the command and commit that made it.

The default style is c. In the run of reports/extraction_style.txt (``tclsh flows/study.tcl -jobs 6``, the eight release cells, at commit b61dfb7; its nominal decks were first run at commit 3f8ee68 and came from the build cache), the sign-off's kit median error was 8.00 % for style c and 13.52 % for style rc, which misses the 10 % bound. An earlier run on the four CI cells (commit 5621b08) gave 6.73 % and 12.99 %. Style rc is slower than the kit in every cell (signed median per cell +4.0 to +20.4 %) and in every class, most on rise_transition (23.8 %). It adds the series resistance of the poly gates and local interconnect to the same capacitance, and it slows the small cells most (nand2_1 18.5 %, o311a_1 15.9 %, inv_1 14.4 %), where a narrow poly gate drives through its own resistance, while buf_8, whose many parallel fingers divide that resistance, comes closest (4.0 %). In ebufn_4 (20.4 %) it also puts resistance in series with the output stage: apart from the body network, the largest resistors of its rc netlist are about 600 Ω on VPWR, 600 and 860 Ω on the node between the enable and data pull-ups, and 585 Ω on Z. A DC operating point of each netlist at tt, with A high, TE_B low and 10 kΩ from Z to ground, gave Z at 1.294 V in style rc against 1.417 V in style c and in the kit's plain netlist. The disable measurement needs the driven output within a quarter of the supply of its rail, so it refused TE_B to Z three_state_disable in style rc, and the study compares ebufn_4's other groups only. Style c keeps every extracted capacitance and no resistance. It is slower than the kit in six cells and faster in buf_8 (-7.1 %) and mux2i_2 (-9.7 %), and its largest class errors are on rising edges (cell_rise 10.8 %, rise_transition 10.6 %, signed +9.4 % and +9.0 %), where the kit is faster. That error comes from the pull-up devices rather than from parasitics, because a probe of inv_1 with the kit's plain netlist also gave a rise of 86 ps against the kit's 73 ps at the smallest slew and a 9.5 fF load. The release library, in style c, had a kit median of 7.99 % over the same eight cells in the sign-off's reference group of reports/shipped_tt_025C_1v80.txt (``make shipped`` in the cold run of ``make qa`` at commit 5643ee8).

CI time
=======

The last run, at commit a8bb679 (issue 35), passed in 2939 s (49.0 min) with two workers, a clean clone, an empty HOME and CI=true, after liberty-parser, scikit-learn, pytest, tcllib, tcl-dev and tk-dev had been uninstalled. Nothing else ran on the machine. All three sign-off runs ended in ``SIGNOFF PASS``, and the four planted faults were caught in 151 s. The clone had no ``../shared/lock`` beside it, so the sign-off's lock check was not applicable there. The parts below are the ``real`` times that ``make test`` prints.

==================================================================================  =========
part of ``make test`` at a8bb679, machine alone                                     time
==================================================================================  =========
unit tests (909 cases passed, two listed misses)                                    9.6 min
CI sample, library, read-back, mapping, timed paths, plain library, shipped report  23.6 min
defect screen of mux2i_2 (A0 to Y, 40 instances), its peer, the findings            3.5 min
sign-off (``yards.toml`` with four faults, ``yards_plain.toml``)                    2.7 min
release: extraction of eight cells, digest, sigma, sign-off, mapping, timed paths   9.1 min
whole ``.ci/run``, with ``make deps``                                               49.0 min
==================================================================================  =========

Against the run at cff9615 below, the unit tests gained ``samplestep-slow-1`` and ``samplestep-slow-2``, and the sample decks run a slow-ramp point at its nominal step over its whole window. The two runs were not compared deck by deck, and these times also vary with the host's hour.

In the run at a8bb679, the release check's second method ran at 114 entries, and none lay outside 0.8 to 1.25 (medians per class 1.000 to 1.008, range 0.936 to 1.101); the check took 366 s with two workers.

The run at commit cff9615 (issue 21) passed in 2572 s (42.9 min) with the same set-up and the machine to itself: unit tests 8.4 min (898 cases passed, two listed misses), CI sample 22.2 min, defect part and findings 2.8 min, sign-off 2.3 min, release 6.7 min. All three sign-off runs ended in ``SIGNOFF PASS``, and the four planted faults were caught in 128 s.

The run before it, at commit 1cff778, passed in 4637 s (77.3 min) with the same set-up, but for its whole length it shared the machine with a cold ``make qa`` on eight workers: unit tests 17.9 min, CI sample 37.7 min, defect part and findings 5.8 min, sign-off 5.3 min, release 9.8 min. The run at commit c02b406 (issue 20) had the machine to itself and passed in 3448 s (57.5 min). On one host a probe deck took 8.7 s at one hour and 12.1 s three hours later (issue 20), so these figures vary with the host's hour as well as with the code.

Earlier runs, for comparison:

The figures come from one run of ``bash .ci/run`` on a clean clone of commit 77e1e36, with an empty HOME, CI=true and JOBS=2 (two workers), on a machine of eight cores. liberty-parser, tcllib, tcl-dev and tk-dev had been uninstalled before it, and ``make deps`` installed what it needs again. ``make qa`` was still running its plain library with eight workers for the first 6 minutes of the run, so the unit tests shared the machine. All three sign-off runs ended in ``SIGNOFF PASS``.

==================================================================================  =========
part of ``make test``                                                               time
==================================================================================  =========
unit tests (``tests/all.tcl``, 722 cases, two files side by side)                   9.1 min
CI sample, library, read-back, mapping, timed paths, plain library, shipped report  24.5 min
sign-off (``yards.toml`` with two faults, ``yards_plain.toml``)                     2.2 min
release: extraction of eight cells, digest, sigma, sign-off, mapping, timed paths   7.6 min
whole ``.ci/run``, with ``make deps``                                               43.7 min
==================================================================================  =========

A later run at commit 1f76c72, which added the defect screen's open, sweep and population with its CI part, passed the same way in 3534 s (58.9 min). Most of it shared the machine with other runs of up to eight ngspice workers, so each part took longer than on the machine alone: unit tests 10.4 min (769 cases), CI sample 32.8 min, defect screen of mux2i_2 (A0 to Y, 40 instances, 7280 transients) 3.1 min, sign-off with three faults 2.2 min, release 10.1 min. The peer of the defect screens joined CI after that run.

The earlier run at commit f3da493, on the machine alone, took 31.9 minutes: 4.9 for the unit tests (644 cases), 20.5 for the CI sample, 1.5 for the sign-off and 4.9 for the release. Since then the unit tests gained the energy check at the largest point of every CI cell, the samples of fa_1 at two steps and the cut test of fa_1, and the release check runs a step test at each check point.

In the run at f3da493, ``make release-check`` took 189 s (the second method at 114 entries), and the timed paths of the release design played back 88 paths in 216 side states. An earlier run at commit e9e2dfd, with the release design in two chains and six cores busy with ``make qa``, took 46.7 minutes, of which the release timed paths took about 12 minutes in 964 side states.

One cell a sample deck made the Monte Carlo of the CI sample cheaper: its 50 samples took 247 s with two workers in ``make ci`` at commit 96c8bde, against 434 s at commit 612b3d1, when every sample deck held all four cells.

No cell has joined the CI sample, because each of the first two candidates would take CI past 45 minutes with two workers. Probes at commit 3f8ee68 with two workers gave, for one cell each: mux2i_2, 502 s to extract and characterise with 50 samples and 453 s for its plain library; ebufn_4, 768 s and 243 s. The extracted runs and mux2i_2's plain run shared the machine with a six-worker run of ``make study``, ebufn_4's plain run had it to itself. Either cell would add 16 to 17 minutes to the 32 of the run at f3da493, before its two sign-off runs.

In issue 21, ``make qa JOBS=8`` was started cold on a fresh clone of commit c02b406 at 17:10 and wrote its release at 20:06 (about 10,560 s for ``flows/qa.tcl``, of which 8052 s for the Monte Carlo of 358,000 points). Nearly all of it shared the machine with other runs of this issue (unit tests, a rebuild of the CI sample and a two-worker ``.ci/run``), so it is no measure of ``make qa`` alone. It was then stopped, and ``make qa JOBS=8`` at commit 8745e46 took ``flows/qa.tcl`` from that cache in 500 s (290 of 290 decks cached). The session stopped that run by mistake during its plain library, and the remaining lines of the ``qa`` recipe (``plain``, ``shipped``, ``readback`` to ``release-results``, ``defect peer``, ``findings``) were run as the same ``make`` commands in the same clone at the same commit. Cache entries of a three-worker ``make defect`` of the same commit in another clone were copied into its cache and not used, because the defect decks are cut by the worker count, so their keys differ. The reports of ``make qa`` in ``reports/`` come from these runs.

``make qa JOBS=8`` was last run cold at commit 6c76e6a (a new checkout, no build folder, no cache), on the machine of eight cores, with the sample decks of issue 35. It took 11,182 s (3.11 hours) and ended in ``SIGNOFF PASS`` for ``release_tt_025C_1v80``. It did not have the machine to itself, so it does not show whether ``make qa`` alone keeps within the three hours that it may take: its first 19 minutes ran beside ``make ci JOBS=8`` in another clone, and from 3 minutes after the release was written until 9 minutes into the defect screen it ran beside the eight-worker ``proof_sigma.tcl`` run below. ``make qa`` has not been run alone since the sample decks changed.

==================================================================================================  ============
part, ``make qa JOBS=8`` at 6c76e6a                                                                 time
==================================================================================================  ============
``tclsh flows/qa.tcl -jobs 8``: extraction, nominal grids, Monte Carlo, release library and report  7877 s
of which the Monte Carlo (120 sample decks, 358,000 points), machine alone                          5991 s
of which the threshold offset decks of the second method (8 decks, one a cell)                      198 s
plain library of eight cells (``make plain``), beside ``proof_sigma.tcl`` after its first 3 min     1896 s
shipped report, read-back, disable check, mapping, timed paths, release sign-off, beside it         247 s
defect screen of mux2i_2 (open on Y, 100 instances), its peer and the findings                      1156 s
whole ``make qa``, with ``make deps``                                                               11,182 s
==================================================================================================  ============

The parts after ``flows/qa.tcl`` are read from the times of the files they wrote. The Monte Carlo took 5991 s against 5382 s in the cold run at commit 5643ee8, on the same 358,000 points. Since issue 35, a point whose input ramp lasts at least its output's full swing runs at its nominal step over its whole window, and 1509 sample edges ran a second time, so part of the difference is the new decks; the two runs were not compared deck by deck, and the host's hour also moves these times (see CI time).

The run before, cold on a fresh clone of commit 5643ee8, took 8295 s (2.30 hours) without the defect screen, which had not yet joined ``make qa``: ``flows/qa.tcl`` 6813 s with the machine to itself, of which 5382 s for the Monte Carlo and 232 s for the offset decks, then about 1347 s for the plain library beside a two-worker ``.ci/run`` and about 136 s for the parts up to the release sign-off. That run carried the load of every point on a 0 V source and set every output's load at every point for the first time, against 4146 s of Monte Carlo in the cold run at commit 7cd5232, and no arc's step was halved in it.

The defect screen in ``make qa`` at 6c76e6a (mux2i_2 with an open on Y, 100 instances, eight arc datasets, 18 voltages, two rounds of refinement) took 1146 s: 690 s for the first 72,200 transients, beside ``proof_sigma.tcl`` for most of them, then 174 s for each of the two refinement rounds of 16,400 transients. At commit a229258, ``make defect peer JOBS=8`` took 1145 s: 609 s for the first 72,000 transients, then 189 s and 251 s for the two refinement rounds of 16,200 transients each, whose new resistances run in the longer window of an open without a nominal delay. Its first 11 minutes shared the machine with the release part of a two-worker CI run. The first part alone (no screens, no refinement) took 645 s at commit 1f76c72 with the machine to itself. Both lie within the 30 minutes that the defect screen may take in ``make qa``.

The independent sigma run of reports/proof_sigma.txt (commit 7a9f0e7, the four CI cells) took 2491 s on eight workers in a clone of its own, whose build cache held a copy of the cache of ``make qa`` at 6c76e6a. The Monte Carlo of seed 11 and its offset decks came from that copy, as did two of eight nominal grid decks; the other nominal decks and the 200 samples of seed 23 (157,600 points) ran. For its whole length it shared the machine with the plain library, timed paths and defect screen of ``make qa`` on eight workers.
