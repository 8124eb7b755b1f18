Design review record
====================

This is the project's record of the findings in "Design review of the plan" and of where each one is covered. Every finding of high or medium severity needs a test or a run in the project. Where its part is not built yet, the row names the release that will bring the part and its test, and the part's row in ``signoff/pending`` carries the rule. Rows R1 to R11 come from the first round, rows S1 to S3 from the second round ("Second round"), rows T1 to T4 from the review of the changed plan ("Review of the changed plan"), rows U1 to U5 from the review of the cell, timing-proof and ASAP7 changes ("Review of the cell, timing-proof and ASAP7 changes"), rows V1 to V5 from the review of the power, ASAP7 Release 2 and repair changes ("Review of the power, ASAP7 Release 2 and repair changes"), and rows W1 to W5 from the review of the ASAP7 cell and proof changes, the proof repairs and the polish ("Review of the ASAP7 cell and proof changes, the proof repairs and the polish"). Row P1 is a finding of our own, made while building Release 1, rows P2 and P3 are our own findings from building dfrtp_1, row P4 is our own finding from the timing proof, and rows P5 to P10 come from a probe of the proof and map commands tried as a new user would, and from a proof run at a reference seed that the project had never used.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the body forward-biased by 0.8 V, the drain-body diode of pfet_01v8_hvt at g1 carries about ten times the channel current at \|VDS\| = 0.05 V. The curve is flat over VGS and no multiplier moves it.
     - high
     - The body is always reverse-biased. The nfet body sits at 0, -0.4 and -0.8 V, and the pfet body at VDD, VDD + 0.4 and VDD + 0.8 V. The bias plan in the kit configuration gives magnitudes, and the bench deck applies the sign for each polarity.
     - tests/test_bench.py, on the anchor card: transfer current falls as the reverse bias grows, and body current stays under 1% of drain current.
   * - R2
     - The path exported by write_path_spice cannot give a delay. With the extracted netlists the export stops, and with a ports-only file the deck holds the launch flop in reset, has no measures or load, and stops ngspice on its 1e-4 ohm joins.
     - high
     - The replay deck is built from our own template (``decks/path_replay.sp``) in the export's instance order, with the corner's extracted netlists, RESET_B held high, the launch flop's Q set opposite to the launched edge by a first clock edge, the capture flop as the load and the nets joined directly. A replay whose launch flop's Q did not start opposite, or whose capture D did not end at its new rail, is an error.
     - tests/test_paths.py (both replays at tt, each level just inside and just past its 10% rail, and the rising path against a deck written by hand, within 0.2 ps).
   * - R3
     - Yosys cannot map the four-bit counter with the six cells alone, because ABC finds no buffer and no two-input NAND or NOR.
     - high
     - buf_1, nand2_1 and nor2_1 are characterised with the six. ``lutrim map`` maps ``designs/adder4.v`` with abc, and ``designs/counter.v`` with dfflibmap and abc, onto each corner's libraries and fails on a generic cell or a library warning. Both map at every corner.
     - tests/test_mapping.py (the adder maps onto the eight cells, a set with clkinv_4 alone fails, and so does a library that makes ABC or Yosys warn; the counter maps onto the eight cells and a flop, and fails with a message that names the flops left generic where the libraries hold no flop), and ``lutrim map`` on both designs at each corner in ``make check``. Sign-off's spec rows ``adder4_mapped`` and ``counter_mapped`` stand on the pending list as 'tool:' rows, because sign-off takes a mapping that prints the same figures at every corner for a bench that no corner bears on, and ``lutrim map`` at each corner stands in for them.
   * - R4
     - A setup probe that violates leaves Q unswitched, and the empty measure stops the stage as an error. The kit's own tables go negative (down to -0.5 ns), so a search that starts at 0 cannot reach them.
     - high
     - The search range runs from -1.5 to +1.5 ns, and the ends are checked before bisection. A measure that a probe allows to miss and that ngspice reports as out of interval is the runner's "no transition" outcome, which fails the criterion. Any other error in the same probe, or a miss of a measure that may not miss, stays an ngspice error.
     - tests/test_flop.py (ends that both pass or both fail stop with an error, a measure with no crossing reads as no transition and comes back so from the cache, an unknown vector beside it is an error, and a probe with no transition fails).
   * - R5
     - On clkinv_4, a 5 by 5 table misses the between-point bound at 7 of 16 cell centres, and growing every table to 9 by 9 pushes CI well past 60 minutes.
     - high
     - Tables start at 5 by 5 in a geometric series over the kit's range. Where our own centre check is off by more than 4% or 1.6 ps, the centre that failed is added to the axis that its edge midpoints blame, up to thirteen points an axis. At nine points clkinv_4 and nor2_1 still missed at ref and fit, and with the centre itself as the new point all nine cells, dfrtp_1's delay tables included, pass at every corner. CI characterises a fixed sample (clkinv_4, nand2_1 and dfrtp_1) on the committed grids with no growth rounds.
     - tests/test_cells.py (interpolation, the axis rule, growth past nine points on a synthetic arc, an arc that misses at thirteen, a cell left out), reports/sky130_cells.md (every point added and why), and the two-core CI run in reports/ci_budget.md.
   * - R6
     - ASAP7 cell netlists do not run under OSDI as written, because ngspice rejects M instances and BSIM-CMG then rejects W.
     - high
     - Not built yet. The ASAP7 adapter rewrites every cell netlist (M to N, W dropped, nfin and L kept).
     - The ASAP7 repeat, with one transient of each ASAP7 cell from its rewritten netlist.
   * - R7
     - Sign-off wants every spec row written at the start, so a row whose bench is missing would have to be pending, yet an accuracy gate may never be pending.
     - medium
     - Built now. A gate comes with the part it guards. Until then the pending list names the part as not built under a ``lutrim:`` key, never the gate as unmet. The spec row at the held-out geometry g2 is in the locked limits from Release 1. ``lutrim pending`` decides by key. A ``lutrim:`` row must be a part not built or characterised yet, a ``tool:`` row, or a ``listed miss:`` row that gives its measured figure and names the one strict expected failure that stays in the tests for it, and every other row must be a sign-off key of an existing configuration that matches no pattern of ``signoff/gates``. Every strict expected failure in ``tests/`` must be named by one such row.
     - tests/test_pending.py (missed figures under our own key, gate keys with any reason, each allowed form, a listed miss without its figure or its test, and an expected failure with no row), and ``lutrim pending`` in every CI job.
   * - R8
     - A bound copied from a first run has no margin, so a rerun with another BLAS thread count can fail a gate that may not be pending. A poor first run would also leave a loose gate in place.
     - medium
     - Every bound is a stated rule in the locked limits. The Release 1 rows are ratios of at most 1 against the anchor. The fit runs single-threaded in BLAS once it exists.
     - The Release 1 and Release 2 rows in the locked limits. tests/flow/test_fit_repeats.py runs the fit twice on make check's build and compares the selected multipliers and every figure.
   * - R9
     - Changing one bias value left the deck text unchanged, because biases live in the control lines, so stale targets came back from the cache. Nested model includes and the OSDI library were also missed.
     - medium
     - The key is a SHA-256 over the ngspice version line, the ``.spiceinit``, the rendered deck, the control lines of the set, and the digest of every file ngspice opens, followed through nested ``.include`` and ``.lib`` lines and the OSDI lines of ``.spiceinit``. Each entry carries its own checksum, and an entry that fails it is simulated again and replaced.
     - tests/test_cache.py: a changed bias value, model file digest or control line misses the cache, and a corrupted entry is simulated again.
   * - R10
     - Every reset costs more with the expression card than with the kit's card (0.117 s with seven parameters, 0.457 s with 67), which more than triples a dfrtp_1 setup step.
     - medium
     - Characterisation loads the literal ref and fit cards and changes load, ramp and side inputs with ``alter`` inside one session, with no reset.
     - The bank stage's repeat check, and the two-core CI run in reports/ci_budget.md.
   * - R11
     - A long bank session that never freed its plots ran about five times slower and grew past 1 GB.
     - low
     - ``destroy all`` follows each set's ``wrdata``, and the budget allows 0.2 to 0.4 s a set.
     - tests/test_session.py, a 200-set session in one ngspice process whose resident memory after set 180 is within 1 MB of that after set 20 (81844 kB both times in the run of this change; with ``destroy all`` taken out it grew from 300656 to 2465284 kB). The check counts memory, not seconds, because a time per set follows the machine's load, and a two-core run of the whole suite once found the last 20 sets 1.7 times slower than the first 20 with the plots freed. The bank session times are also given in reports/sky130_release1.md.
   * - S1
     - dfrtp_1 in reset with Q at 0 and D at 1. Judged by CLK to Q, a RESET_B release 1.5 ns after CLK fails and one 1.5 ns before it passes, so bisection lands on the recovery limit and writes it as a negative removal. The RESET_B pulse width has no CLK to Q delay to judge either.
     - high
     - A removal probe passes only when Q keeps its reset value through the CLK edge and until the next one, so a probe that captures D fails. A RESET_B pulse-width probe passes only when Q falls through its low level and never rises through it again. The rule stands in the DFFASRHQNx1 row of the pending list for ASAP7.
     - tests/test_flop.py, on dfrtp_1 in ngspice: a release 1 ns after CLK passes removal, one 1 ns before it fails, and the removal and recovery searches at one point land more than 20 ps apart from a mirror image. The RESET_B pulse rule is tested on measured values written out: a pulse that reaches 0 and lets Q rise again fails, and Q's end level just inside and just outside its level passes and fails. Sign-off's arcs check runs the RESET_B pulse width in ngspice at each corner, at its value and 30% short of it.
   * - S2
     - BSIM-CMG multiplies one fin's current by the fin count, and RRMS divides the factor out, so a held-out ASAP7 device of 3 fins at 20 nm scores like the training devices a1, a2 and a4 and tests nothing unseen.
     - medium
     - Not built yet. The held-out geometry a3 is 2 fins at 25 nm, a length that no training geometry has. The rule stands in the ``lutrim:asap7:devices`` row of the pending list.
     - The ASAP7 repeat, with a configuration test that the held-out length differs from every training length.
   * - S3
     - A fit made again on the CI host can land on another card than the one the committed fit libraries were made with, a few percent away in current, so the 1% rebuilt check fails with no code change.
     - medium
     - ``make report`` commits the selected multipliers as ``reports/sky130_fit.json``, from which alone the ``fit`` card is written (row T4). The fit corner, the CI sample and the cell sign-off read that record through the literal ``fit`` card, never the run's own selection. Each fresh fit is judged by the device rows.
     - tests/test_cells.py: a different ``sel`` record leaves the ``fit`` card and the fit corner's netlists byte for byte unchanged. Row T4 covers the card after the flow.
   * - T1
     - At the 1.5 ns transition index the kit's pulse widths are 2.5 ns, the 0 to 100% time of the ramp, so every probe of a -1.5 to +1.5 ns search fails and dfrtp_1 would leave the library. Narrower widths also give a source whose time points do not increase.
     - high
     - The width search runs from transition / 0.6 up to 5 ns on a full-swing trapezoid, whose ramps share one point at the floor. A source whose time points do not increase is refused before the deck is written, and ngspice's warning about one is a run error.
     - tests/test_flop.py (the CLK high pulse of dfrtp_1 at the largest index in ngspice, a pulse narrower than its ramps refused before the runner makes the probe folder it is given, while the same probe at its floor writes its deck there, and a deck with a non-increasing source that fails).
   * - T2
     - The ASAP7 flop costs 0.73 s a point against SKY130's 0.33 s, which puts the whole CI at 57 to 60 minutes.
     - medium
     - Not built yet. In CI a constraint search will start from the committed value plus and minus 0.1 ns and widen when that bracket does not hold, and the ASAP7 flop's step will be measured before its budget line is trusted.
     - Release 3 and the ASAP7 repeat, with the two-core CI run in reports/ci_budget.md.
   * - T3
     - Polarity flipped and L in metres were named on the surrogate-gap row, which a saturated residual network does not fail (about 0.033 against 0.05), and a training rerun would let the input scaler absorb the shift in ln L.
     - medium
     - Both patches change the one line where the search builds the surrogate's inputs (``lutrim/fit.py``), each fault's build reruns ``lutrim fit`` from the copied surrogates, and the row that must fail is selected over bank-best of the seven set (bound 0.8).
     - The faults check of ``signoff run signoff/sky130_fit.toml`` in CI, with the four patches under tests/faults/.
   * - T4
     - The run's own selection and the committed multipliers were both named ``fit``, so a fresh card could reach characterisation or sign-off and bring S3's failure back.
     - medium
     - The run's selection is the card ``sel`` (``*__sel``), which the device rows and the report use. The name ``fit`` is written only from ``reports/sky130_fit.json``, and ``lutrim card --name fit`` takes no other record.
     - tests/flow/test_committed_cards.py: after the flow, the ``fit`` card equals the card built from the committed record, also when this run's ``sel`` record is changed.
   * - U1
     - The kit's dfrtp_1 pulse widths at the 0.5 ns and 1.5 ns transition indices equal transition / 0.6, so the floor of the width search passes and the bracket check stops with an error. The flop would leave every library. On ASAP7 the floor is transition / 0.8, and three of seven kit widths lie below it.
     - high
     - When the floor passes, the floor is the width and the report marks the entry. Only a failing upper end is an error. The floor is transition / 0.6 on SKY130, and ASAP7's will follow its own thresholds.
     - tests/test_flop.py (a width at the largest index of dfrtp_1 is its floor, and an upper end that fails stops with an error), tests/test_cells_report.py (a floored entry is marked).
   * - U2
     - The CI budget left out the flop's delay tables. With CLK to Q and RESET_B to Q grown as in the recorded run, the two-core total came to 55 to 79 minutes.
     - high
     - CI characterises its sample on the committed libraries' own indices with no growth rounds (``lutrim char --sample --grids committed``). Sign-off's rebuilt check holds the committed files to that sample, and ``make libs`` still grows every grid. In CI each constraint search starts from the committed value plus and minus 0.1 ns and widens to the full range when that bracket does not hold. Every search ends on the same 1 ps lattice, so a bracketed search gives exactly the full search's value.
     - tests/test_cells.py (a cell on the committed grids is simulated once at every grid point, with no centre check, and a missing committed library fails), tests/test_flop.py (a bracketed search agrees with the full one, with and without widening), the growth tests above, the ``[[rebuilt]]`` entries of ``signoff/sky130_cells.toml`` in CI, and the two-core run in reports/ci_budget.md.
   * - U3
     - An ideal clock has no slew in the timing graph, so ``write_path_spice`` drives CLK with the first slew index (10 ps), while OpenSTA times CLK to Q at the 50 ps clock transition. The replay would be 2.1% fast for a reason outside the models.
     - medium
     - The replay builds its CLK ramp from the clock transition in OpenSTA's path report, which ``tcl/path.tcl`` sets, and the proof fails when the replay's measured CLK slew is more than 0.05 ps from the slew ``report_dcalc`` uses for CLK to Q.
     - tests/test_paths.py (the replay's CLK slew against ``report_dcalc``'s at tt, in both senses), tests/test_proof_limits.py (a measured clock slew 0.9 and 1.5 times the 0.05 ps limit away, above and below, in each sense, which pass and fail).
   * - U4
     - On the kit's clkinv_4 tables the ring's stage slews settle within 0.1 fs and then cycle one unit of the last place apart, so a walk that stops on exact repetition reaches its limit at some corners only.
     - medium
     - The walk stops when a lap changes no slew by 0.01 ps or more, and reaching the 20-lap limit is an error.
     - tests/test_paths.py (slews that cycle 1e-15 ns apart stop at the second lap, drifts of 0.0099 ps and 0.0101 ps a lap stop and fail, and a walk that settles at lap 20 passes where one that settles at lap 21 fails).
   * - U5
     - A library whose rise and fall sides are swapped leaves the ring estimate unchanged, and a swap of dfrtp_1's CLK to Q senses moves the path by 3%, which the 10% rows pass.
     - medium
     - For the cell tables, the measure of the output edge that the input's rise causes goes to that edge's table, whatever the arc's sense. The ring estimator is tested against a hand sum on tables whose rise and fall differ by a factor of two. The launch flop's senses are proved on their own into the largest load of its CLK to Q table, where they differ by 36% to 40% (row W2, which replaced the pairing of the chain's replays).
     - tests/test_cells.py (a negative-unate arc of three side states whose rise and fall differ by a factor of two, read through the ``edge`` method that ``Cell`` takes from ``Grids``). tests/test_paths.py (the hand sum, with the tables swapped and the loads swapped each moving the estimate; the launch senses with tables a factor of two apart, swapped in both orders of size).
   * - V1
     - clkinv_4 at 0.01 ns and 0.0198 pF. Keying ``rise_power`` on the input's edge, or taking the whole C x VDD^2 from the rising edge, keeps the sum of the two entries, so sign-off, ``report_power`` and a rise plus fall hand check all pass a swapped or mis-split edge.
     - high
     - Not built yet. Our own check will compare each edge's entry with its own hand sum from a separate transient, and one hidden-power pair of nand2_1 the same way. Cells with no side state that holds the output get no hidden-power table.
     - Power (``lutrim:release3:power``), with the per-edge comparison.
   * - V2
     - dfrtp_1 with RESET_B high settles with Q high whatever CLK and D are, so four leakage states would be read at Q = 1 under a ``when`` that also claims Q = 0, while the kit's tables show the stored value changing leakage by 1.95 to 2.59 times.
     - high
     - Not built yet. A flop's state will be set by an edge and read at the end of a settled transient, with ``when`` naming Q (twelve states for dfrtp_1).
     - Power (``lutrim:release3:power``), with one state of dfrtp_1 read with Q set each way and a separate run.
   * - V3
     - Our leakage at gmin 1e-15 against sign-off's runs at ngspice's default 1e-12 differs by an artefact (clkinv_4 with A high 0.036 against 0.016 nW, nand2_1 with both inputs low about 180 times).
     - medium
     - Not built yet. Every cell simulation will run with gmin at 1e-15 from the kit's configuration, and the cells' sign-off configurations will carry the same value in ``[spice] options``.
     - Power (``lutrim:release3:power``), with its sign-off run.
   * - V4
     - Nine cells by three corners run as 27 array tasks on one build. A lock per stage would let one run and stop 26, and a folder swap per run would leave a corner's library folder with only the last cell. Two runs of one cell on one build shared their set folders and stopped each other with an error that blamed a point that had not failed.
     - high
     - A run holds an exclusive ``flock`` on the run folder of its unit of work (``runs/STAGE`` for a device stage, ``runs/char_CORNER/CELL`` for characterisation), and a second run of the same unit stops at once with one line that names the folder. Each cell's library and record are renamed into place on their own, and a left-out cell's earlier library is removed in the same step. ``lutrim char`` ends with status 3 when a cell is left out, and ``make libs`` stops there unless the pending list names the cell with its measured error. ``lutrim map`` maps into a fresh folder beside its folder of one design at one corner (``map/CORNER/DESIGN``) and swaps it in only on success.
     - tests/test_cells.py (a held cell stops a second run of it while another cell, another corner and another build run, a held stage stops only itself, a killed holder leaves nothing to clear, two cells written one after the other keep their libraries, status 3 and its pending row), tests/test_mapping.py (a refused map after a good one leaves the good map's files byte for byte).
   * - V5
     - The device stages move into ``lutrim/devices/`` while ``tests/faults/`` still patch the flat paths, so sign-off's fault builds fail to apply and each fault fails as a crash. With fuzz 2 a stale hunk can also land on a similar line and plant another bug.
     - medium
     - Not built yet. The patches will be regenerated in the move's own commit, and a unit test will apply each to a clean copy with ``patch -p1 --dry-run --fuzz=0``.
     - The layout move with ASAP7 Release 2 (``lutrim:asap7:release2``), with that unit test and sign-off's fault runs.
   * - P1
     - With ngspice's default reltol of 1e-3, the currents of one device moved by up to 1e-3 of the curve's peak depending on the other devices in the same matrix. A bank sample and the same card written alone then disagreed by 1e-5 in RRMS.
     - medium
     - The bench deck sets reltol=1e-9, abstol=1e-16 and vntol=1e-9. At 1e-7 the written bank card repeated its bank row within about 4e-8 of the curve peak, but the parametric anchor card still differed from the kit by 4.4e-9 of the peak at one point of out5, because a value inside braces is read one unit in the last digit away from the plain number. At 1e-9 that difference is 5.8e-11, and a set costs about the same (0.17 s in a 40-set session).
     - The bank stage checks the repeat to a relative 1e-6 of RRMS on every run and fails otherwise.
   * - P2
     - The flop's transients at a 2 ps largest step. ngspice crosses a flat stretch at exactly its largest step, and on a removal probe of dfrtp_1 such a run from the end of the CLK ramp fell 1e-24 s short of the next CLK ramp 3.5 ns later and stopped with "Timestep too small". Our times are whole femtoseconds built from round settings, so such distances are common.
     - medium
     - The flop's largest step is 1.99973 ps, a value that no whole number of femtoseconds below 199 ns is a multiple of.
     - The probes of ``make libs`` and of the CI sample at every corner, which ran without the error after the change.
   * - P3
     - The RESET_B pulse-width probe of dfrtp_1 with CLK low. The master latch is open then and follows D again once RESET_B returns, so only the slave must be cleared, and the search gave 177 ps at tt. Sign-off's own probe starts from CLK, D and Q at 1 and found the cell still failing at 187 ps.
     - high
     - CLK stays high through the RESET_B pulse, so the master latch, shut and about to hand its value to Q, must be cleared as well.
     - Sign-off's arcs check of each corner's RESET_B pulse width, which now passes at the value and is disturbed 30% short of it.
   * - P4
     - The replay of the chain at tt (``lutrim paths --kit sky130 --corner tt``, whose records make ``reports/sky130_paths.md``). With Q falling, the launch flop's CLK to Q is 411.1 ps in ngspice against 424.1 ps in ``report_dcalc`` (12.9 ps, 3.0% short), nearer report_dcalc's Q rising (404.5 ps) than its own. Into a capacitor of clkinv_4's fall_capacitance, the same flop lands within 1% of ``report_dcalc``'s (the hand deck of tests/test_paths.py). The inverter's input, whose Liberty capacitance is the charge over its whole swing, loads the falling edge less by Q's 50% point than that capacitance does. The path rows still hold (1.05% at tt), but a test that each sense lies nearer its own value than the other's fails.
     - medium
     - The senses of the launch arc are proved into a capacitor at the largest load of its table (row W2), where this difference does not reach. The per-sense test of the chain stays in as a strict expected failure, and ``signoff/pending`` lists it under ``lutrim:sky130:paths:replay_clk_to_q_sense`` with its figure. A capacitance that gives a driver the delay of the real input (an effective capacitance for each edge) is not built.
     - tests/test_paths.py (the hand deck with the capacitor, within 1% of ``report_dcalc`` at tt; the Q-fall replay against a chain deck written by hand, within 0.2 ps of 411.1 ps and more than 5 ps from either Q-rise value; the per-sense test, a strict expected failure that CI reports as xfailed), and ``lutrim pending`` in CI, which fails when that test has no row.
   * - W1
     - Every INVx4 of the ASAP7 chain and ring drives one INVx4 input (2.34 fF in the kit's library) and the last one a D pin (0.56 fF), while the kit's INVx4 load index begins at 2.88 fF. Our interpolation refuses a load outside its table, so the proof and the ring estimate would stop at their first stage, and OpenSTA would extrapolate there without a word.
     - high
     - Not built yet. Every ASAP7 load axis will start at 0.5 fF, below the smallest input capacitance of the eight cells, and the centre check will cover the added interval.
     - The issue "Release 3 on ASAP7, first part: the seven combinational cells" (the load axes), and the issue "Release 3 timing proof on ASAP7" (a test that every load of the chain and the ring lies inside the tables of the cell that drives it).
   * - W2
     - The kit's DFFASRHQNx1 at the ASAP7 chain's 20 ps clock and 2.34 fF gives CLK to QN 2.0 ps apart in its two senses. With a replay a few percent short, both replays lie below both senses and the straight and swapped sums are equal, so the chain-level pairing cannot decide, and the same tie made it blame a swapped edge at an unseen SKY130 seed (row P7).
     - high
     - The pairing of the chain's replays is gone. The proof drives the launch flop alone, with the replay's own deck builder, into a capacitor at the largest load of its CLK to Q table, once for each sense. Each sense must lie nearer its own table entry than the other's by at least 2% of its own entry. Nearer the other entry by as much is a swapped edge, and anything between fails as undecided, with a message that says why.
     - tests/test_paths.py (tables whose senses differ by a factor of two pass, swapped senses fail as swapped in both orders of size, gaps just inside and just outside 2% pass and fail, and tables whose senses lie closer than 2% fail as undecided, never as swapped; the launch figures of the tt proof), and ``lutrim paths`` at every corner, where the gaps are 40.1% and 67.0% (tt), 45.3% and 82.7% (ref) and 45.2% and 82.6% (fit) for Q rising and falling.
   * - W3
     - The fit card written from two clones of one commit at different paths. Its second line carries the absolute path of ``reports/sky130_fit.json``, so a digest over the file would differ on every fresh clone and the proof would refuse the fit corner in CI.
     - high
     - The card digest is taken over what defines the devices: each device type's fitted parameters with their multipliers, and the SHA-256 of each of the kit's model files (the library, the files its section includes and the model file that the cards rewrite). ``lutrim char`` writes it as the library's ``comment``, and our reader reads it.
     - tests/test_digest.py (two copies of the record at different paths give one digest while their card files differ, a multiplier moved by 1e-9, one more fitted parameter and one more byte in a model file each give another, and a garbled or doubled comment fails).
   * - W4
     - ``lutrim noise`` as a stage of ``lutrim run`` on a fresh build. The rings read the corner's extracted netlists, which exist only after ``lutrim netlists``, with the tt, ref and fit device names, and the reference ring needs the reference card.
     - medium
     - Not built yet. ``lutrim noise`` will be its own command, run after ``lutrim netlists`` and outside ``lutrim run``, each noise card taking the fit corner's device names in a run folder of its own, and the study simulating the reference ring once.
     - The polish issue, not filed yet, with the noise study's CI draw on a clean clone.
   * - W5
     - The committed tt mux2_1 into clkinv_4 with S = 0 and A1 = 1 cased. ``set_disable_timing`` on the A1 and S arcs moved the slew at X from 0.155 to 0.137 ns rising and from 0.136 to 0.104 ns falling, so the plan's statement that no setting changes a cased slew was wrong.
     - low
     - The plan states both settings as measured. The timed path stays on single-state arcs.
     - The proof's table check at every corner (``lutrim paths``), which holds every delay and slew that ``report_dcalc`` gives on the path to the default group of its arc, and so fails if the path ever takes a conditional group.
   * - P5
     - ``lutrim paths`` removed ``record.json`` and the whole ``sta/`` folder before it checked anything that can fail. With ``sta`` or ``ngspice`` missing from ``PATH``, a missing or truncated netlist, a missing library or a Ctrl-C nine seconds in, the command printed one line and the last good proof was gone. An unwritable build folder gave a 15-line traceback.
     - high
     - The proof checks its tools, libraries, card and netlists first, a missing or cut netlist naming ``lutrim netlists``. It works in a fresh folder beside the corner's folder, which ``files.swap_in`` puts in its place only when the record is whole, the same swap that ``lutrim map`` uses, so a stale record is never reported.
     - tests/test_paths.py (``sta`` or ``ngspice`` off ``PATH``, a missing, truncated or wrong netlist, a missing library, a replay that fails in ngspice and SIGINT to a running ``python -m lutrim paths`` each leave the earlier record and reports byte for byte with one line, and a later clean run replaces them; an unwritable build folder gives one line).
   * - P6
     - A ``nan`` in clkinv_4's ``cell_fall`` ended in OpenSTA's "No paths found", a negative ``fall_transition`` in "unparsed OpenSTA line 'Negative slew clipped to 0.0'", and a second clkinv_4 library in the folder in a message about library names.
     - medium
     - Our reader reads every library before OpenSTA does, as for the map, and a cell defined in two files is refused with both files named.
     - tests/test_paths.py (each of the three named by file and entry, with OpenSTA made to fail if it is called).
   * - P7
     - At reference seed 4669, ``lutrim paths --corner ref`` and ``--corner fit`` ended with "an edge is swapped" and no edge was swapped. The committed libraries had been made with the project seed's card, 20% slower than that seed's, so both replays lay below both senses and the straight and swapped sums were equal by algebra (217.68 ps each), and rounding decided.
     - high
     - Each library names the digest of its card (row W3). The proof refuses a corner whose libraries were made with another card than the one it replays with, naming both digests and ``make libs``, and ``lutrim report --only paths`` refuses a record whose card differs from the corner's card now. The senses are proved on their own (row W2).
     - tests/test_paths.py (libraries of another card or of none refused before OpenSTA, a record of another card refused by the report), and ``lutrim paths --corner ref`` on a build of ``tests/cases/sky130_seed31337.toml`` with the committed libraries, which stops with "libs/sky130/ref/sky130_fd_sc_hd__buf_1.lib was made with card bf3162eee7d877ab, while the ref corner replays with card 40609a60126ffb7f (9 of 9 libraries differ); run make libs".
   * - P8
     - A record with hollow entries gave a 20-line ``KeyError: 'command'`` from ``lutrim report --only paths``. A truncated ``decks/ring.sp`` was written out as it was. Yosys errors were printed twice, ``--design designs/counter.v`` without ``--top`` gave "Module 'adder4' not found", and a design that maps to no cell gave "stat output gives no cell total".
     - medium
     - ``proof.read_record`` checks every entry that the report uses and names a hollow one. The ring checks its deck template before it writes a deck and names ``decks/ring.sp``. A Yosys error is told once, ``--design`` without ``--top`` stops before Yosys with one line, and a design of no cell says so.
     - tests/test_paths.py (eight hollow records), tests/test_proof_limits.py (five cut decks and a missing one), tests/test_mapping.py (the error told once, ``--top`` asked for, a design of no cell).
   * - P9
     - A full ``pytest -q`` on two pinned cores failed both interrupt tests once ("DID NOT RAISE KeyboardInterrupt" and status 0 where 130 was expected), while each passed alone. A shell that starts pytest in the background sets SIGINT to be ignored and its children inherit that, so ``_thread.interrupt_main`` does nothing and a ``lutrim`` command never sees Ctrl-C. The tests also polled the cache from a watcher thread, so the session could end before the interrupt landed.
     - medium
     - A fixture handles SIGINT as a terminal does for the test and the commands it starts. Each interrupt is pressed by the runner's own cache write at an exact count of finished sets (the second of 24 sets, the fifth of 81, the first of the proof's five jobs), and that session is held until the runner stops it, so the run cannot end first. Each test's cache is its own and starts empty, and its commands run outside the checkout with their own build folder.
     - tests/test_runner.py, tests/test_cells.py and tests/test_paths.py (the three interrupt tests), run twice in a row on two pinned cores and again with SIGINT ignored by the starting shell.
   * - P10
     - Our tests fell short of our rules. Each of these edits to a copy of the code passed them: ``TABLE_NS`` a hundred times looser, the stage limit raised from 2e-6 to 9e-6, no slew checked at a stage, ``SDF_NS`` or ``CLOCK_SLEW_NS`` at 1.0, either flop level doubled, ``fit - ref`` reversed and the least stage difference taken for the largest. The ring's comment claimed room for a ring 25% slower than its estimate. A test asserted that ``tmp_path`` was empty when nothing was given it.
     - medium
     - Every tolerance of the proof and every level of the flop has a case just inside and just outside it, the bisection's count a case at the 13-step limit and one past it, and the report's fit against ref corners that differ in both orders. The ring's real margin is 27%, because the last edge measured at the second node comes 15.75 periods in, and a slower ring fails with one line.
     - tests/test_proof_limits.py (each tolerance at 0.9 and 1.5 times its limit, the fit against ref and the largest stage difference in both orders, a ring 26% slower than its estimate measured and one 28% slower refused), tests/test_flop.py (the capture, clear and removal levels 1 uV either side, searches that need exactly 13 steps and one more, bracketed width searches 1 ps either side of each bracket edge and from the floor), each edit above caught in a patched copy.
   * - P11
     - dfrtp_1's clear arc, simulated with CLK low alone, fell 9.3% short of CLK high's fall_transition at tt.
     - medium
     - Every CLK and D state is simulated, each with its own group.
     - tests/test_flop.py (an independent deck at each corner).
