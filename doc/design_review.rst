Design review
=============

The plan's design review was made against the specification alone, by readers who had no part in the plan. The table keeps each fault that was shown with a failing case, the fix taken into the plan, and the test or run that covers it now. A fault whose covering part belongs to a later step of the plan names that step, and its part stands in ``signoff/pending`` until it is built.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Convergence re-ran only the last search stage, whose separations lie within a few floors of wc, so it held no fit point and no Tp point, and the check was undecided at every corner.
     - high
     - Six fit points a side, spread over the fit window, and the Tp separation run again at half the maximum step. The wc shift is measured with a short fresh search at half step. The half-step points are placed about the half-step wc, one instance a deck, because the step moves wc itself (at 0.70 V a 0.1 % change of the step moved it by 1e-16 s, see ``reports/ladder.md``).
     - ``tests/test_convergence.py`` (the half-step runs hold the fit's distances and the Tp point); the convergence figures of the CI run in ``reports/ci_sample.md``.
   * - Tr and Tp rules did not fit the latch (DHLx1, Tp never settles when Tr is read from the closing edge) or the clock gate's falling enable (no GCLK edge on the capture side).
     - high
     - Each cell and data edge names its Tr reference per side in ``config/cells.toml`` (``tr_reference``). The latch reads Tr from the data edge on its capture side and from the closing clock edge on its reject side, with Tp the transparent D-to-Q delay. The clock gate reads Tp on the side that carries the GCLK pulse, and the output's Tr on the side where its enable latch resolves to 0, where the pulse is a runt (see the method's Cell kinds section, which gives the runs that showed GCLK rising while the latch was undecided).
     - ``tests/test_cells.py`` (references, output and resolving sides, rendered decks of both cells), ``tests/test_glitch.py`` (two captured runs of the clock gate), ``tests/test_libs.py`` (Tp of the latch against its D-to-Q table, tau of both cells against two fresh storage-loop crossings), the latch's release build at the three nominal corners in ``reports/latch.md``, and the clock gate's falling-enable runs named in the method's Cell kinds section. The clock gate's rising enable failed the fit start at every nominal corner and stands in ``signoff/pending`` (``ivs:cells:ICGx1_ASAP7_75t_SL``).
   * - The clock-offset delay was read from the pin's own 50 % crossing, which moves with the offset, so p was lost in noise and the beta-sign fault could not be caught.
     - high
     - Td and the offset separations are taken from the undisturbed programmed edge, and the sign check compares Tp(+Vp) - Tp(0) with the written p·Vp.
     - Fourth step of the plan. Pending rows ``ivs:interference`` and ``ivs:fault:beta-sign``.
   * - The CI budget was never summed, and a fault that re-characterised could pass the CI time-out.
     - high
     - The CI sample is one cell at the two locked corners. Every step of ``.ci/run`` has its own time-out and prints its wall time. No fault's build re-characterises.
     - ``.ci/run`` step times on a two-core run, in ``reports/ci_sample.md``, with the cross-checks and the sign-off run that plants the three faults of ``signoff/ivsyncwindow.toml`` each as its own step.
   * - The surrogate and MTBF scores had nothing to train on in CI.
     - high
     - A committed training table written by the release run; CI scores against its own corners, which are never trained on.
     - Fifth step of the plan. Pending row ``ivs:surrogate``.
   * - The 0.5-decade MTBF gate needs tau far tighter than any bound, because log10 MTBF moves by N·delta/ln 10.
     - high
     - Each MTBF row carries its propagated uncertainty, and the comparison is made at the settling time where the direct-run MTBF is 1e9 years.
     - Sixth step of the plan. Pending rows ``ivs:mtbf`` and ``ivs:mtbf:score``.
   * - The surrogate's test draw, kept out of training, rarely lands on the worst corner (lowest supply, -40 C and 125 C).
     - high
     - Fixed test corners from direct runs at each card's lowest supply at -40 C and 125 C.
     - Fifth step of the plan. Pending row ``ivs:surrogate``.
   * - "A few dozen runs" could not hold with per-card fits and full delay tables at every corner.
     - high
     - One supply and temperature law across cards and flavours; the run count is printed beside the 660 combinations.
     - Fifth step of the plan. Pending row ``ivs:surrogate``.
   * - Low supply breaks the per-run figures and the release sign-off (5.5 ns decks at 0.40 V, six hours for one configuration).
     - medium
     - One sign-off configuration per card, measured deck times, and a stop time per corner from the supply's tau.
     - Measured 0.50 V run times in ``reports/ci_sample.md``. ``signoff/tt.toml``, ``signoff/ff.toml`` and ``signoff/ss.toml`` judge the committed samples at each card's nominal corner, and CI runs each. The other corners of each card stand in ``signoff/pending`` (``ivs:corners:tt``, ``ivs:corners:ff`` and ``ivs:corners:ss``).

Hazards confirmed by the review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Instances in one deck share time steps, so an outcome depends on the other instances and a batch deck loses the flip five decades above a single-instance bisection.
     - high
     - Every batch deck repeats its bracket ends, outcomes must be monotonic in a deck, and the search drops to one instance a deck at the batch floor. CI runs one instance a deck (K = 1, P = 2), because the step moves wc by more than the fit's nearest distance.
     - ``tests/test_search.py`` (floor in both orders, drop to single decks); the CI run's floor and stage counts; ``bench/deck_size.py`` in ``reports/deck_size.md`` (every K above 1 costs more CPU time to the same depth at both CI corners).
   * - The flip-flop's operating point does not converge with the OSDI BSIM-CMG model.
     - high
     - Every deck starts with ``uic`` and a pre-roll clock edge that loads the old data value.
     - ``tests/test_decks.py`` (``uic``, title line and ``.option klu`` in every template); every CI run.
   * - ngspice aborts with "Timestep too small" where a ramp corner falls, depending on the separation.
     - medium
     - Smooth tanh data edges in separation decks, the run continued a few steps past the measure time, and the tolerance ladder run over a spread of separations at both supplies. The tightest rung (``reltol=1e-5``, ``abstol=1e-13``) aborts at 0.70 V and gives resolving times off any line at 0.50 V, so it is not used.
     - ``bench/ladder.py`` at both CI corners, in ``reports/ladder.md``.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. None of the parts they concern is built yet. The second case was shown with a probe; the others have not been simulated. Each rule is written into the description of its part in ``doc/method.rst`` and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - MTBF applies the master latch's tau to the whole settling time, but after the opposite clock edge the slave latch resolves the held value with its own tau (DFFHQNx1 at 0.45 V and 100 MHz: 20.8 e-folds instead of 25 if the slave's tau is 240 ps, 1.8 decades).
     - high
     - Not built yet. Measure the slave's tau with the clock at its other level, split Ts at the opposite clock edge from the SDC waveform, and confirm with one direct search whose opposite edge falls during resolution.
     - Sixth step of the plan. Pending row ``ivs:mtbf:slave``.
   * - p is measured at 20 ps clock slew only, while the undisturbed-edge reference makes p proportional to the slew (20 ps / (0.8 · 0.70 V) = 35.7 ps/V, the plan's own figure), so a 320 ps clock edge understates E[dw_d] about five times.
     - high
     - Not built yet. Measure and write p over the clock slew grid, use it at the crossing's clock slew from OpenSTA, and play p back at a second slew.
     - ``python3 bench/offset_probe.py`` (DFFHQNx1_ASAP7_75t_R, tt_0p70v_25c, Vp = 70 mV) gave p = -47.1, -142.3 and -571.4 ps/V at clock slews of 20, 80 and 320 ps, so the case holds. Fourth step of the plan. Pending row ``ivs:interference:slew``.
   * - The latch's Tp is the transparent D-to-Q delay, which an offset on the closing clock edge hardly moves, so p, beta and the E[dw_d] excess come out near zero.
     - high
     - Not built yet. For latches, fit p from the shift of the resolving time at a fixed small distance from each offset's own wc, measured from the undisturbed closing edge, and use the same measurement in playback. The review of the cost levers replaced this rule, because that shift is zero on the capture side: Td is the shift of wc itself.
     - Fourth step of the plan. Pending row ``ivs:interference:latch-p``.
   * - Ts is not defined against OpenSTA's figures: slack already excludes the clock-to-output delay (at 0.70 V, subtracting Tp again moves MTBF by 1.8 decades), and the library has no setup arc when MTBF is built.
     - high
     - Not built yet. Ts - Tp is the setup slack of the synchronizer path with Tp its clock-to-output delay; setup arcs come before the MTBF report, and one crossing is checked against a hand calculation.
     - Sixth and seventh steps of the plan. Pending rows ``ivs:mtbf:settling-time`` and ``ivs:constraints``.

Review of the built method
--------------------------

The built method was run again at tt_0p70v_25c and its decks' own measures were read. A separate balanced-latch transient and a probe with bad inputs were also run. The changed parts of the plan then had one reader who worked cases through them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - tau was read on the output, whose local slope drifts from 13.07 to 12.70 ps between 2.4e-17 and 1e-14 s on DFFHQNx1_ASAP7_75t_R (the latch-to-output delay falls about 0.54 ps an e-fold toward wc), while the master's crossing stays within 13.60 to 13.67 ps. The written tau was 4 % low (8 % on the SLVT cell), the window at Tm = 1 ns about fourteen times too small, and the reject side borrowed the capture side's delay.
     - high
     - tau per side on that side's own master-latch crossing. C and Tp come from the output with tau held, and no side borrows a figure from the other.
     - ``tests/test_recovery.py`` (a latch-to-output delay drifting 0.5 ps an e-fold gives tau back from the master, where a fit of the output misses by more than 3 %); ``tests/test_sample.py`` (tau within 1 % of the slope of two raw master crossings from the decks' measures, C against the nearest raw point) on every CI run. ``ivsyncwindow latch`` on every CI run: the balanced master latch gives 13.641 ps at tt_0p70v_25c and 118.996 ps at tt_0p50v_25c, within 1.22 % of every fitted tau against a 10 % bound (table in ``reports/ci_sample.md``).
   * - The half-step verdict was read by no step, so a 20 % C spread and a 1.8 % tau spread were written into a committed sample.
     - high
     - A Tp or tau spread above 1 % leaves the cell and corner out of the Liberty file, removes an earlier file there, and is listed by name. The sample tests cover every cell in ``build/``.
     - ``tests/test_cli.py`` and ``tests/test_convergence.py`` (spreads just past and just inside 1 %, sides in both orders); ``tests/test_sample.py`` (library written exactly where the gate passes, pending rows exactly where it fails) on every CI run.
   * - D capacitance was measured with the master closed only: 0.469 fF was written, 0.549 fF loads the net with the clock low.
     - medium
     - D is measured with the master transparent and closed on each stored value. The largest is written, every state goes into the rise and fall ranges, and a second deck with twice the data ramp must agree within 2 %.
     - ``tests/test_nldm.py`` and ``tests/test_liberty.py`` (largest state in every order, the 2 % check either side of its limit); ``tests/test_stored_state_capacitance.py`` (the written ranges of every committed sample against a deck of the test's own, within 5 %); the capacitance check of each characterised cell in ``reports/ci_sample.md``.
   * - A failed ``char`` replaced a good char JSON with null edges and ``fit`` then emptied the table. Errors did not name the file, an unquoted OSDI path broke on a space, and the cache key held absolute paths.
     - medium
     - Files are replaced whole and only by a run that succeeded for that cell and corner. Errors name the file. The OSDI path is quoted. The cache key hashes the deck with each included path replaced by its contents' hash.
     - ``tests/test_cli.py`` (a failed re-run leaves the earlier files byte for byte, a truncated char JSON and a garbled table fail by name); ``tests/test_kit.py`` (garbled configuration files); ``tests/test_ngspice.py`` (a real run from a kit path with a space); ``tests/test_cache.py`` (a moved build folder is served from its cache).
   * - A perturbed-step or half-step check at a fixed wi fails by itself, because a 0.1 % step change moves wc by 1e-16 s, so a point at 2.4e-17 s moves by 22 ps or changes side.
     - high
     - Each step gets its own search, and its points are placed at equal distances from its own wc.
     - ``tests/test_char.py`` (fit start from a step whose wc moves) and ``tests/test_convergence.py`` (half-step points about the half-step wc).
   * - A 1 % bound on C that gated the library would have dropped the CI sample (C spread 2.4 %), although C's relative change is about Tm/tau times tau's and 2.4 % moves log10 MTBF by 0.01 decade.
     - high
     - Tp and tau gate at 1 %. A C spread above 1 % stands in ``signoff/pending`` by name with its spread, and the edge is written. The written window is judged at unseen separations by playback.
     - ``tests/test_cli.py`` and ``tests/test_convergence.py`` (a C spread past 1 % is listed and written); ``tests/test_sample.py`` (a pending row exactly where C misses). ``ivsyncwindow playback`` on every CI run judges the written window at four unseen separations a side, edge and corner (worst points in ``reports/ci_sample.md``), and the sign-off's ``tau_unit`` and ``edges_swapped`` faults show that it fails on a wrong tau unit and on swapped edges. A miss leaves the cell and corner out of the library, as it did DFFLQNx2_ASAP7_75t_SL at tt_0p70v_25c (``ivs:playback:DFFLQNx2_ASAP7_75t_SL:tt_0p70v_25c``).
   * - Ts - Tp as the setup slack is wrong for the latch (OpenSTA times DHLx1 from the rising edge, and at 0.45 V into 50 MHz the high phase is 50 tau, 22 decades) and undefined for the clock gate's asynchronous enable.
     - high
     - Each kind states where resolution starts, where it must end and which stage follows. Ts comes from OpenSTA's arrival and required times with that rule.
     - MTBF step of the plan. Pending rows ``ivs:mtbf`` and ``ivs:mtbf:settling-time``.
   * - A secant search leaves about two points a side in the fit window at 0.50 V, so fill runs cancel most of its saving.
     - medium
     - Six log-spaced points a side are run side by side once wc is bracketed, counted in both arms of the search-cost benchmark.
     - Low-supply step of the plan. Pending row ``ivs:low-supply:search-cost``.
   * - A stop time of Tp + 15 tau is short of the deepest search point. At 0.70 V an instance 1e-19 s from wc crosses at about 256 ps and must still settle.
     - low
     - The stop time covers Tp + tau·ln(C/floor) plus settling, with tau estimated from the corner's own search once its bracket is below 1e-17 s (the method's stop-time section).
     - ``tests/test_stop.py`` (the stop time of synthetic crossings against its closed form, the larger side tau in both orders, a point past the reach, too few points and no capture). Every edge of the CI run and of the release build states its stop time and its estimate in its JSON.
   * - The balanced-latch check joined the two master nets through a 0 V source and nudged them by plus and minus 1 mV. On DFFHQNx1_ASAP7_75t_R at 0.70 V the saddle lies at an offset of -1.06 mV, and a release from equal voltages kicks the difference to about 1 mV within 7 ps, so both nudges can fall to the same rail.
     - medium
     - The DC offset in series with the joining switch is bisected until the two released runs go to opposite rails, and the growth of the difference between the two trajectories is fitted.
     - ``ivsyncwindow latch`` on every CI run (critical offset -1.3555 to -1.3544 mV at tt_0p70v_25c, exponential range 6.5 e-folds) and ``tests/test_latch.py`` (growth rate of a synthetic exponential, a range too short, a factor of two either way).

Review of the cost levers, the interference rule and the mapping check
----------------------------------------------------------------------

The built work was probed before this review: a separate secant prototype on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c, a probe of the scan flip-flop's aborts, a probe with bad inputs and a synchronizer mapped with the written library. The changed parts of the plan then had one reader who worked cases through them. The cases that the scan flip-flop's probe added come last.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A secant step read at one fixed time after the clock edge cannot have both reach and accuracy. At 100 ps the master differential of DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c is linear about 8e-15 s either side of wc but its root lies 1.2e-16 s off, and at 200 ps the range is 5e-18 s.
     - medium
     - ``secant.search``, which ``ivsyncwindow char`` runs, reads the differential on a fixed grid of 40 reads a doubling of the time and steps on the pair that stays inside 0.3 of the supply longest, at the latest read they share, carried by exp(t/tau) to the nearer run's last read inside the range. It ends on a least-squares line at 16 tau, corrected for the offset that the differential holds at wc by a second read one tau earlier, through four runs spread over that line's range as well, with its residual as the floor.
     - ``tests/test_secant.py`` (linear-plus-offset differentials, a saturated pair, equal values, a garbled measure, the read choice in both orders, the floor either side of its multiple, noise that sets the floor); ``tests/test_converged.py`` (a converged point on a synthetic flip-flop); ``bench/search_cost.py`` and ``reports/search_cost.md`` (runs and CPU-seconds per phase of both methods on DFFHQNx1_ASAP7_75t_R: 55, 55 and 60 runs a converged point against 178, 166 and 189, wc within 2.5 floors of the bisection's). Pending row ``ivs:low-supply:search-cost`` for the reject-side tau at 0.50 V.
   * - The stop time, read time and step followed a tau carried over from another corner (13.6 ps from 0.70 V against 120 ps at 0.50 V).
     - high
     - The search measures tau at each corner from the growth of the difference of the two runs that stay inside the linear range longest (2 tau on, over at least 3 tau), refines it as longer pairs come, and sets the stop time to 28 tau, which then only grows. Until then an unsettled run doubles its stop time up to seven times; after, it runs once more with the time its own growth needs and then fails. The late read and the step's carry follow the measured tau. The step is still 0.5 ps at every supply.
     - ``tests/test_secant.py`` (tau from two runs' difference with an early transient, the longest pair in both orders, a pair too short, refinement with the stop only growing, the re-run from the run's own growth); the supply column of DFFHQNx1_ASAP7_75t_R in ``reports/supply_column.md``. Pending rows ``ivs:low-supply:step-ladder`` (no per-supply step) and ``ivs:low-supply:cpu`` (CPU-seconds a point at 0.40 V against 0.70 V).
   * - Six points a side out to a fixed 1e-14 s leave no spare. With falling data at 0.70 V the output's local slope is 9 % short at 6e-15 s, the outer point is trimmed and the side fails.
     - high
     - ``char.converged_point`` spreads six points a side in ln from a thousand floors out to the outer end that the search's own runs give (1e-14 s where they give too few slopes), and adds points in the widest gaps of a window that the fit trims below six, for at most two rounds. The half step runs six of those distances a side about its own wc.
     - ``tests/test_secant.py`` (the outer end just inside and just past 1 %, runs nearer than the fit start left out, the gap fill, an empty range); ``tests/test_converged.py`` (a law that bends past 1e-15 s: every side reaches the fit with six points, all inside the bend, and fails by name without the added points); the falling-data edges of the CI sample and the release run of the committed samples, where two edges moved their window's start (``doc/method.rst``, Fit window).
   * - The latch's p read from the shift of Tr at a fixed distance from each offset's own wc is zero on the capture side, and its Tp has no clock edge, so a flipped beta would pass playback.
     - high
     - Not built yet. Td is the shift of the sampling instant: Tp's shift for the flip-flops and the shift of wc itself for the latch and the clock gate, with playback repeating the same measurement.
     - Interference step of the plan. Pending rows ``ivs:interference:latch-p`` and ``ivs:fault:beta-sign``.
   * - The mapping check maps a flip-flop synchronizer, so with the clock gate's library (no ``ff`` group) ``dfflibmap`` maps nothing.
     - high
     - One small design per kind in ``tests/cases/designs/``: a reset synchronizer for the flip-flops (one per clock edge), two transparent-high latches for DHLx1_ASAP7_75t_L and a register bank behind the clock gate, whose flip-flops come from the kit's library. Each is mapped through ``dfflibmap`` and ``abc -script`` and simulated against its RTL. The clock gate has no written Liberty, so its bank runs only with the kit's library standing in.
     - ``ivsyncwindow path --written --lib libs`` in CI on every committed sample; ``tests/test_mapping.py`` (the bank with the stand-in library, cells outside the libraries, counts one either side, garbled statistics, the verdict just past each limit). Pending row ``ivs:mapping:per-kind`` for the clock gate.
   * - A deck stop 4.5 maximum steps past the last breakpoint is nine whole steps at the half step, the case that aborted.
     - low
     - Every deck ends a whole number of maximum steps and a third past its last breakpoint (``decks.run_end``).
     - ``tests/test_decks.py`` (rendered separation decks at the full, half and quarter step, delay and capacitance decks at each of them, and the whole-step count either side of a covered measure time).
   * - A closed-form test of I0 at beta·Vp = 50 never overflows, and i0e(x)·exp(x) overflows where I0 does, past about 713.
     - low
     - Not built yet. The ratio is kept as a logarithm and tested past 713.
     - Interference step of the plan. Pending row ``ivs:interference:closed-form``.
   * - The scan flip-flop's multiplexer stack (``noxref_15``, ``noxref_17``, ``noxref_21``) and the gate end of its SE network (``x0.n_m2_g``) carry no capacitance, and ngspice aborted there with "Timestep too small" in rising-data and delay decks.
     - high
     - No fix kept. The ending mend, a rerun with the separation moved below the noise floor, and ``cshunt=1e-23`` on every rung were tried in that order, and none ran every deck of the cell at the three nominal corners. The shunt also moved DFFHQNx1_ASAP7_75t_R's tau by more than its half-step spreads on two or three of the four sides, depending on which run's spreads are taken, so it was withdrawn. A shunt above a thousandth of a cell's smallest extracted capacitor is refused. The cell stays listed with these runs.
     - The method's scan flip-flop table (runs of commits 55a3cb8 and 2752f37); ``tests/test_shunt.py`` (the captured abort kept with its deck, the same deck with the shunt, the thousandth either side of its limit, garbled values). Pending row ``ivs:cells:SDFHx2_ASAP7_75t_R``.
   * - DFFHQNx3_ASAP7_75t_L at ss_0p63v_100c was left out on a half-step miss, although the full, perturbed and quarter steps agreed, so the half step was the outlier.
     - medium
     - Where the half step misses, the quarter step runs, and the edge is written if the full step agrees with it within 1 %. The half step's spread then stays listed by name.
     - ``tests/test_convergence.py`` (full and quarter agree with the half step off, all three apart, the quarter-step bound by a hair either side, in both orders); the cell's release run at ss_0p63v_100c in ``reports/flipflops.md``.
   * - Doubling the feedback devices' gate length was caught only by the netlist comparison, while Tp moved by +0.23 % and -0.11 %, which the comparison with the kit's tables cannot see.
     - medium
     - A second planted fault edits a copy of the kit, so the netlist check passes, and the balanced latch must catch the longer devices against the written tau (+39 %, past its 10 % bound).
     - ``signoff/ivsyncwindow.toml`` (fault ``feedback_length_latch``) and ``bench/feedback_tp.py`` for Tp.
   * - One bound, three homes: the unseen-point bound was written in playback, the law's reach and the tie study, and the law's reach ran inside the half-step fit, where its failure would fail the step check for the wrong reason.
     - low
     - One constant and one function in ``table.py`` that the three import. The step checks fit without the law's reach, which is found only for the written law.
     - ``tests/test_playback.py`` (the three agree at six values, either side of 40 ps) and ``tests/test_convergence.py`` (a step check passes where the law's reach would fail).
   * - The timed path ran on the CI sample only, and its OpenSTA parser took only a rising-edge flip-flop as start point, so it would have failed on DFFLQNx2_ASAP7_75t_SL and on the latch.
     - medium
     - The start point, the clock pin's edge and its time come from the cell's kind and launching edge (a falling flip-flop at half the period, a latch as level-sensitive). The flip-flops keep the two-cell chain of ``synth/sync2.v``, now with a falling-edge form, so no kit gate sits in their path. The latch is timed on its own design.
     - ``ivsyncwindow path --written --lib libs`` in CI; ``tests/test_timedpath.py`` (captured reports of a rising flip-flop, a falling flip-flop and a latch, the falling report read as rising or at the wrong edge time, a latch chain with a gate between the latches).
   * - STA read the timed path 2.5 to 2.7 % high, because the Liberty carries the data pin's capacitance of the master-transparent state while the second cell's master is closed when its data pin moves.
     - low
     - The written capacitance stays the larger state's, which setup-critical data sees. The path is also reported as a min path, which OpenSTA loads with the lower end of the capacitance range, the closed state's, and both must be within 10 %.
     - ``tests/test_timedpath.py`` (max and min arrivals against a straight-line reading of the written tables that the test computes, with each path type's capacitance); the method's timed-path section gives the figures.
   * - The mapping check avoided ``abc`` by writing the synchronizer inverted. A synchronizer with a synchronous reset needs logic, and ``abc -liberty`` with the kit's SIMPLE library ends with "ABC failed with status B" because that library has no inverter.
     - medium
     - ``abc -script`` with ``read_lib`` on the kit's SIMPLE and INVBUF libraries together. A trial through the script with SIMPLE alone gave two NAND2 cells and left two nets undriven, which ``check -assert`` caught. Every mapped design is also simulated against its RTL, so a mapping of the wrong function fails even where every net is driven.
     - ``tests/test_mapping.py`` (the mapped reset synchronizer equals its RTL; the same netlist with the reset input of one NOR2 and the data input of the other swapped must fail).
   * - The Liberty file held per data edge the larger side's tau and the summed C, which cannot predict either side's Tr, and the law's reach was in the JSON only.
     - medium
     - Each side's tau, C and reach are written as ``ivs_tau_<side>_<edge>``, ``ivs_window_<side>_<edge>`` and ``ivs_reach_<side>_<edge>``. Playback reads them from the Liberty, checks them against the JSON, predicts each side with them and bounds its unseen points by the Liberty's reach.
     - ``tests/test_liberty.py`` and ``tests/test_playback.py`` (values and units written, a missing or garbled attribute named, a per-side value that differs from the JSON, the larger side picked in both orders); playback in CI on the CI sample.
   * - The kit-reference report decided staleness from file times and named its worst entry by index positions.
     - low
     - A sign-off run is current when every Liberty file its report lists has the SHA-256 recorded there and every Liberty file its corners match is listed. The worst entry is named by slew and load from the table's own index.
     - ``tests/test_kitref.py`` (a changed, added or removed Liberty file, equal content with newer file times, missing or garbled records, the worst entry on a table whose corners all differ in both orders, an index past the table).
   * - Found while the release reports were made: the playback, balanced-latch and timed-path records of a cell were written whole by each run, so a run of one corner (DFFHQNx1_ASAP7_75t_R at tt_0p50v_25c) replaced the three nominal corners that an earlier run had written.
     - medium
     - The three records are merged by corner under the fitted table's lock, and the worst point and the misses are taken over every corner that the record then holds. A record that does not parse is left as it is and the run fails naming it.
     - ``tests/test_cli.py`` (runs of two corners in both orders, a corner run again, garbled records, the worst of a kept corner).
   * - Found on the supply column: at 0.40 V the timed path's clock-to-D arrival (249 ps on DFFHQNx1_ASAP7_75t_R) no longer fits the usual 300 ps clock phase, which the deck's arrival check would have failed.
     - medium
     - The path's phase grows in whole 100 ps steps until the longest STA arrival takes at most 40 % of it, and STA runs again at the new period.
     - ``tests/test_timedpath.py`` (the phase at 40 % and just either side of it, an arrival that is not a number); ``ivsyncwindow path --written --lib libs`` in CI on the 0.40 V samples.
   * - Found on the temperature corners: the sign-off's own bench finds no operating point for DFFHQNx1_ASAP7_75t_R at -40 C, and the latch's stop-time estimate at tt_0p70v_125c found two capture-side points near wc with falling data, one short of the three it needs.
     - medium
     - The first is the sign-off bench's and stands as a "tool:" row with the project's checks named in its place. The second was the bisection method's stop-time estimate; the secant search measures the corner's tau from its own runs and characterised the latch at that corner in the release run at commit 3f7f0d6.
     - ``signoff run signoff/tt_temps.toml`` in CI, with the latch at 125 C among its samples; pending rows ``tt_temps:logic`` and ``tt_temps:arcs``.
   * - Bad inputs tried as a new user would: two ``fit`` processes for different corners lost one corner; a corner named for another supply, temperature or card ran under the wrong name, and a duplicate row overrode the first; ``--tie SI=0.5``, ``SI=2`` and ``SI=nan`` were taken and no char file recorded the tie; ``lib``, ``report`` and ``playback`` crashed on a fitted table of ``{}``, ``{"corners": null}`` or ``[]``; Ctrl-C on ``char`` ran on until every step ended and then printed a traceback; a binary kit reference CSV gave a decode error without the file; a first master net missing from the netlist passed the up-front check; ``playback`` on an empty build named the left-out list; ``latch`` on a null edge printed a ``NoneType`` message; ``--workers -1`` did not name the option; written files and cache entries were mode 0600.
     - medium
     - ``fit`` merges its corners into the fitted table under a lock and reads it again at write time. A corner's name must be the one its card, supply and temperature make, and names are unique. ``--tie`` levels must be 0 or 1 and the char file records the side-input levels. Every reader of a fitted table or left-out list requires a table and names the file. Ctrl-C stops new runs, drops queued steps and keeps the cache (5 s to exit with two workers on the CI sample, 12 runs cached, no char file). The other messages name the file, option or entry. Files are written with the mode the umask gives.
     - ``tests/test_cli.py`` (two fits in turn and a writer held at the lock, the tie levels, the tables without corners, ``--workers``, an interrupted char), ``tests/test_kit.py`` (corner names and duplicates), ``tests/test_playback.py``, ``tests/test_latch.py``, ``tests/test_kitref.py``, ``tests/test_cells.py`` and ``tests/test_cache.py`` (file modes under two umasks).
   * - Found by a direct run: each committed sample's rise range minimum was 12 to 17 % above D's rise holding 1 (commit c44aa2d).
     - medium
     - The closed state is read holding 0 and 1, and every state enters the ranges.
     - ``tests/test_stored_state_capacitance.py``
