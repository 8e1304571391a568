Method
======

ivsyncwindow measures the metastability of a flip-flop, a latch or a clock gate on the kit's transistor netlist and fits the recovery law of "Effect of RFI on the Error Probabilities of Synchronizer Circuits" (Li, Zaky and Balmain), section II:

.. math::

   |w_i - w_c| = C \exp(-T_m / \tau), \qquad T_m = T_r - T_p

Every figure below comes from ngspice 45 runs of the kit's ``.sp`` netlist with the BSIM-CMG OSDI model, one thread a run.

Definitions
-----------

Times are seconds inside the code. Files carry the unit in the key (``tau_ps``) or in the Liberty header. Delays are read at 50 % of the supply and transitions between 10 % and 90 %, as the kit header states.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - separation wi
     - Time from the data pin's 50 % crossing to the programmed 50 % crossing of the metastable clock edge, positive when data leads.
   * - wc
     - The separation at which the captured value flips, found by bisection.
   * - capture side, reject side
     - Separations above wc capture the new data value; separations below keep the old one.
   * - master crossing
     - The last time the difference of the master latch's two storage nets passes half the supply, toward the value the side ends with: the new value on the capture side, the old value on the reject side.
   * - Tr
     - Resolving time. On the side whose output follows the resolution (the capture side of a flip-flop or latch) it runs from the cell's Tr reference to the last 50 % crossing of the output. The other side has no such output edge, so its Tr is its master crossing plus one constant, the latch-to-output delay (output crossing less master crossing) at the first side's nearest fit point.
   * - Tp
     - The normal delay with the data edge half a clock phase from wc on the side that carries the output edge (see Cell kinds).
   * - tau
     - The slope of each side's own master crossing against -ln abs(wi - wc), fitted with lmfit over the side's window, with its standard error. No side borrows a figure from the other.
   * - C
     - abs(wi - wc)·exp(Tm / tau) with tau held, evaluated at the three nearest points of the side's window and given as their geometric mean. Their range over C is reported as the spread.
   * - tau, window of an edge
     - The Liberty attribute ``ivs_tau_<edge>`` is the larger of the two sides' tau and ``ivs_window_<edge>`` the sum of their C, each from its own side's Tr reference (see Cell kinds for the latch), so C·exp(-Tm/tau) never understates the window of either side.
   * - tau, window and reach of a side
     - The Liberty attributes ``ivs_tau_<side>_<edge>``, ``ivs_window_<side>_<edge>`` and ``ivs_reach_<side>_<edge>``, with the side ``capture`` or ``reject``, carry each side's own tau, C and law's reach (see Cross-checks). Like the edge's constants they are written on the data pin in the library's time unit with ten significant digits.

tau is read on the master latch, not on the output, because the latch-to-output delay still changes near wc. On DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c with rising data it falls by about 0.54 ps for every e-fold of distance toward wc, so the output's local slope drifts from 13.07 to 12.70 ps between 2.4e-17 and 1e-14 s while the master's stays within 13.60 to 13.67 ps. A tau read on the output was 4 % low on that cell and 8 % low on DFFLQNx2_ASAP7_75t_SL, and the window at Tm = 1 ns came out about fourteen times too small. C is taken where the output delay has come closest to its value at wc, at the window's nearest points.

Cell kinds
----------

Each row of ``config/cells.toml`` names its kind, and the kind decides the side that carries the output edge, the side whose output crossing follows the resolution, the Tr reference of each side, the delay arcs and the Liberty group. The master nets of a latch or a clock gate are the two nets of its own storage loop.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 20 18

   * - Kind and data edge
     - Metastable edge
     - Output edge on
     - Output Tr read on
     - Tr reference
     - Tp
   * - flip-flop, either edge
     - CLK rise (DFFLQNx2: fall)
     - capture side
     - capture side
     - the measured clock edge
     - clock to QN, far on the capture side
   * - latch DHLx1, either edge
     - CLK fall, which closes it
     - capture side
     - capture side
     - the data edge on the capture side, the closing clock edge on the reject side
     - D to Q, transparent, far on the capture side
   * - clock gate ICGx1, ENA rising
     - CLK rise, which closes the enable latch
     - capture side
     - reject side (runt)
     - the measured clock edge
     - CLK to GCLK with the enable stored, far on the capture side
   * - clock gate ICGx1, ENA falling
     - CLK rise
     - reject side
     - capture side (runt)
     - the measured clock edge
     - CLK to GCLK with the old enable kept, far on the reject side

On the latch's capture side the output follows the data edge while the latch is still open, so Tr is read from the data edge and Tp is the transparent D-to-Q delay. On the reject side the output never moves and Tr is read from the closing clock edge. The two references differ by the separation, which is wc plus a distance of at most 1e-14 s in the fit window, so the capture side's C is exp(wc/tau) times what it would be from the closing clock edge. The latch's ``ivs_window_<edge>`` adds this C to the reject side's and so holds for no single Ts reference. With Ts read from the closing clock edge the capture side's window is ``ivs_window_capture_<edge>``·exp(-(Ts + wc - Tp)/tau), and the edge window read that way fails the unseen-point bound with falling data at tt_0p40v_25c. The sides still share one tau, and their agreement is the check. Tp is compared with the written D-to-Q table at the decks' 20 ps slew and 2.88 fF load (``tests/test_libs.py``). In the release build of ``reports/latch.md`` at tt_0p70v_25c Tp was 0.8 % (rising data) and 1.1 % (falling data) below the table, because the decks' data edge is a tanh and the table's a straight ramp of the same 10 % to 90 % time.

The clock gate's enable latch is open while CLK is low and closes at the rise, and GCLK is CLK and IQ. A stored 1 carries the GCLK pulse, so a rising ENA has its output edge on the capture side and a falling ENA on the reject side, where the old enable keeps the pulse. The latch's metastable level lies below half the supply (0.33 V at tt_0p70v_25c, where the two storage nets stayed within 30 mV of each other from 15 to 70 ps after the clock edge in a run 1e-17 s from wc) but above the NAND's switching level, so GCLK rises to the rail on both sides while the latch is still undecided. Where the latch then resolves to 1 the pulse stays, and GCLK's crossing stops following the resolution: in the search runs of falling ENA at tt_0p70v_25c on the base rung it sat at 47.3 ps after the clock edge from 4e-18 to 1e-16 s from wc, against a Tp of 17.4 ps. Where the latch resolves to 0 the pulse is a runt whose fall is the output's last crossing, and that crossing follows the latch (62 to 134 ps between 5.3e-15 and 4e-18 s from wc in the same runs). The output's Tr is therefore read on the runt side, and the pulse side is read on its storage nets with the runt side's latch-to-output delay. Runs whose output crosses half the supply more than once after the measured edge are counted per side in the JSON (``multiple_crossings``) and in the report. Farther than about 1e-14 s the runt no longer reaches half the supply. Such a run is read on its storage nets plus the latch-to-output delay, as the pulse side is, in the fit and in playback, and the law's reach ends at the first run with no output crossing only where no delay is known. A run whose output ends between the rails is never classified.

With the bisection method the clock gate's rising ENA failed the fit start at all three nominal corners. With the secant search the step decides: at 0.1 ps its half step still moved tau by 3.81 % (falling ENA) and 2.03 % (rising ENA) at ff_0p77v_0c, and a 0.25 ps deck aborted at the start of the measured clock ramp. At 0.05 ps on its separation decks (rung ``gate``, whose ``supply_step_ps`` leaves the delay decks at 0.5 ps) falling ENA gave both sides' tau within 0.1 % of each other at every nominal corner and passed the half-step gate at ff_0p77v_0c and tt_0p70v_25c and, through the quarter step, at ss_0p63v_100c. Rising ENA did not converge: at ff_0p77v_0c its capture side's tau (5.539 ps against 5.845 ps on the reject side) moved by 3.55 % at 0.025 ps and 5.99 % at 0.0125 ps, at ss_0p63v_100c by 1.25 and 1.14 % and at tt_0p70v_25c by 1.32 and 2.50 %. The cell is still left out and listed in ``signoff/pending`` with these runs. DFFLQNx2_ASAP7_75t_SL, of the same flavour and a similar tau, converges at 0.5 ps, and why the clock gate needs a hundredth of that step is not measured. At ff_0p77v_0c a step 0.1 % shorter moved the pulse side's crossings by 3.42 ps at 3.2e-16 s from wc and by 0.80 ps (12.3 % of tau) at 1.8e-15 s. The cause was not found. The NAND's stack node ``x0.n_m9_d`` lies between M8, whose gate is the latch node, and M9, whose gate is CLK, so it floats while CLK is low and the latch holds 0. A falling-ENA deck at ss_0p63v_100c aborted with "Timestep too small" on that node, the same kind of abort as on the scan flip-flop's multiplexer.

Testbench
---------

A separation deck holds an ideal clock source, the cell with a load capacitor on its output, and a data source. The clock is a straight ramp with the corner's slew. It makes a pre-roll edge that loads the old data value, releases, and then makes the measured edge, because the flip-flops' operating point does not converge with this model and every run starts with ``uic``. The data edge is a tanh B-source with the same 10 % to 90 % time, so it puts no breakpoint into the time-step control. Every deck ends four whole maximum steps and a third past its last breakpoint (or past its last measure time, rounded up to whole steps from the breakpoint, where that is later), so a find at the stop time stays in range. ngspice adds up its step times in floating point, and a run that ended a whole number of steps past its last breakpoint landed about 5e-23 s short of the stop and tried a last step of that size. A scan flip-flop deck aborted with "Timestep too small" exactly there (last accepted point 1.5144999999999505e-09 s against a stop of 1.5145e-09 s). A third of a step stays a fraction at every halving of the step, which a whole number of half steps would not.

.. list-table:: Measurement conditions (``config/settings.toml``)
   :header-rows: 1

   * - Item
     - Value
   * - clock slew, data slew
     - 20 ps (10 % to 90 %)
   * - output load
     - 2.88 fF
   * - clock phase
     - 300 ps
   * - stop time after the measured edge
     - estimated at each corner and data edge from its own runs (see Stop time)
   * - maximum step, tolerances
     - 0.5 ps, ``reltol=1e-3 abstol=1e-12 vntol=1e-6``

The master latch nets of each cell are named in ``config/cells.toml``. They are the gates of the master's forward inverter and of its feedback inverter. For the latch they are the node that its clocked input inverter drives and the feedback inverter's gate, and for the clock gate the enable latch's node that feeds the NAND and the feedback inverter's gate.

.. list-table:: Master latch nets and feedback devices
   :header-rows: 1

   * - Cell
     - Master nets
     - Feedback devices
     - Side inputs
   * - DFFHQNx1_ASAP7_75t_R
     - ``N_M6_g``, ``N_M5_g``
     - M5, M17
     - none
   * - DFFHQNx3_ASAP7_75t_L
     - ``N_M6_g``, ``N_M5_g``
     - M5, M19
     - none
   * - DFFLQNx2_ASAP7_75t_SL
     - ``N_M6_g``, ``N_M5_g``
     - M5, M18
     - none
   * - SDFHx2_ASAP7_75t_R
     - ``N_M9_g``, ``N_M8_g``
     - M8, M25
     - SE = 0, SI = 1
   * - DHLx1_ASAP7_75t_L
     - ``N_M6_g``, ``N_M5_g``
     - M5, M13
     - none
   * - ICGx1_ASAP7_75t_SL
     - ``N_M6_g``, ``N_M5_g``
     - M5, M18
     - SE = 0

Every characterisation checks that each feedback device has its gate on the second master net. The scan flip-flop is characterised in functional mode with SE low. SI is held high. With SE and SI both low, the node between the SE and SI pull-down devices (M2 and M5) is left floating, and ngspice aborted on it with "Timestep too small" in separation and delay decks at tt_0p70v_25c. The same decks ran with SI high. Its Liberty file states the scan function (``next_state : "(D & !SE) | (SI & SE)"``) and SE and SI as inputs. Their capacitance comes from the capacitance deck, where each leaves its tie level and returns to it in each of the three master states, after D's own changes.

The scan flip-flop is not in the committed samples. The three nodes of its multiplexer's NMOS stack (``noxref_15``, ``noxref_17`` and ``noxref_21``) are the only nodes of the cell without an extracted network, and the gate end of its SE network (``x0.n_m2_g``) has no capacitance of its own. With SE low, CLK low and D low, ``noxref_17`` is held only by sub-threshold current through a pass device, and ngspice aborted there with "Timestep too small". Three mends were tried, in this order, on the base rung at the three nominal corners:

.. list-table:: Mends tried on SDFHx2_ASAP7_75t_R
   :header-rows: 1
   :widths: 28 72

   * - Mend
     - Result
   * - every deck ending a third of a step past whole steps (commit 55a3cb8)
     - Falling data ran at ss_0p63v_100c (half-step spread 0.83 %). A rising-data deck at tt_0p70v_25c aborted at 774.5 ps on ``x0.n_m2_g``, inside the CLK-low, D-low window, and one at ss_0p63v_100c aborted exactly at its clock's last breakpoint (the hold point at the stop time, 1512.5 ps). Falling data at tt_0p70v_25c, and both edges at ff_0p77v_0c, failed the fit start: at the perturbed step the crossings differed by 3.95 %, 3.62 % and 1.35 % of tau at the farthest distance compared.
   * - a retry with the separation moved by less than the cell's noise floor
     - Both aborted decks, kept by ``ngspice.run``, were run again on their own with ``ngspice -b``. The tt_0p70v_25c deck still aborted at the same time with the separation moved by 1e-19 s, 1e-20 s and -1e-19 s, so no retry rule was built. The ss_0p63v_100c deck ran with each of them, and with the hold point left out.
   * - ``cshunt=1e-23`` on every rung, under a thousandth of the smallest extracted capacitor of any listed cell (1.31e-20 F) (commit 2752f37)
     - Both kept decks ran (``tests/cases/ngspice/scan_abort_cshunt.log``), the tt_0p70v_25c one even with 1e-24 F. In the full run falling data ran at ff_0p77v_0c and ss_0p63v_100c, but another rising-data deck at tt_0p70v_25c aborted at 787.0 ps on ``x0.n_m0_g``, falling data at tt_0p70v_25c and rising data at ff_0p77v_0c failed the fit start (3.23 % and 13.60 % of tau), and rising data at ss_0p63v_100c kept a single comparable sample. On DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c the shunt moved wc by 0.08 fs and 0.001 fs and Tp by less than 0.001 %, under their half-step shifts, but tau by +0.030, -0.009, -0.142 and +0.085 % (rising data capture and reject, falling data capture and reject), above the half-step spreads on two of the four sides against that run's own (0.082, 0.052, 0.006 and 0.024 %) and on three against those of the run without the shunt (0.041, 0.003, 0.103 and 0.029 %). It was withdrawn.

None of the mends ran every deck, so the cell stays listed in ``signoff/pending`` with these runs. A charge tolerance was tried next, because ngspice's OSDI interface puts each BSIM-CMG instance's terminal charges into the truncation-error control, whose charge floor ``chgtol`` is 1e-14 C by default. ``bench/abort_sweep.py`` runs 41 separations from -20 to +20 ps per data edge at each corner and rung (``reports/abort_sweep_SDFHx2.json``). At tt_0p70v_25c 2 of 82 decks aborted on ``x0.n_m2_g`` with the base rung, none with ``chgtol=1e-18`` and 3 with ``chgtol=1e-18`` at 0.25 ps, and no deck aborted at ff_0p77v_0c or ss_0p63v_100c with any of them. A characterisation at tt_0p70v_25c with ``chgtol=1e-18`` still aborted a rising-data deck at 742.6 ps on ``x0.n_m2_g``, so the tolerance is not taken. With the secant search and the base rung the cell is characterised at ff_0p77v_0c (both data edges within the half-step gate, playback within 2.40 ps against 4.44 ps allowed), but ``dfflibmap`` maps nothing onto a library whose only flip-flop has a scan function, so its timed path fails and no Liberty is written. At ss_0p63v_100c a half-step deck aborted at the start of the measured clock ramp. A shunt larger than a thousandth of the cell's smallest extracted capacitor is refused wherever a rung sets one. The ending mend is kept for every cell. It left DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c exactly as the CI run of commit f7ec10d had it (wc, Tp, and tau and C of each side equal to the last digit in the JSON).

Search for wc
-------------

``ivsyncwindow char`` finds wc by a secant iteration on the master latch's differential (``secant.search``), one instance a deck on ``decks/secant.sp.j2``. Each run is still classified by its outcome at the stop time, a run's outcome alone moves a bracket end, every step lies strictly inside the bracket, and an instance that settles to neither rail is never classified. The deck also reads the master differential on one grid for every corner: from 5 ps after the measured clock edge, 40 reads a doubling of the time, so a read lies within 0.28 tau of any time from 16 tau on whatever tau is, and runs made before tau is known share their reads with later ones (about 280 reads a run at 0.70 V and 480 at 0.40 V).

The differential grows as exp(t/tau) from wc, so its range that is linear in the separation shrinks with time: on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c it is about 8e-15 s either side of wc 100 ps after the edge and 5e-18 s at 200 ps. Each step is the first of these that lies inside the bracket:

- the wc of the late line (below) once three runs are on it;
- the root of the straight line through the two runs that stay inside 0.3 of the supply longest, at the latest read they share; from 2 tau on, once tau is known, its slope is carried by exp(t/tau) to the last read at which the nearer run is still inside the range, and the root is taken from that run there;
- that root reflected about the bracket end it overshoots;
- regula falsi on the bracket ends with the Illinois halving;
- the bracket's midpoint.

Beyond about 1 ps from wc the differential is saturated at every read, and the steps are bisections (four to six of them from plus and minus 60 ps).

At wc the differential is not zero: it holds a few millivolts that decay with time (``offset_mv`` in the JSON), so a root read early lies on the reject side. The search ends on the late line, the least-squares line of the differential against the separation through every run inside 0.15 of the supply at the late read. That is the first read from 16 tau after the edge, or, where fewer than three runs are still inside the range there, the latest read from 12 tau on that holds three. On DFFHQNx1_ASAP7_75t_R at tt_0p50v_25c with falling data the runs within 2e-20 s of wc all left the range between 14.9 and 16.2 tau in no order of their separation, and the line was read at 15.0 tau. The same runs are read again at the read nearest one tau earlier, and wc is where the two roots meet for a constant offset. Where the bracket closes below the deck's resolution before three runs share such a read, the line is read at the latest read from 2 tau on that holds five runs, and its residual is the floor (the floor reason says so). On DFFHQNx1_ASAP7_75t_R at tt_0p40v_25c with falling data the runs within 4e-20 s of wc gave captures and rejects in no order of separation, and left the range between 10.3 and 14.1 tau. A search with no such line has no floor and fails by name.

Noise floor
~~~~~~~~~~~

The floor is the late line's residual, referred to the separation (root mean square, n - 2 degrees of freedom), or the distance by which its wc lies outside the bracket where that is larger. The runs that the steps place lie within a few floors of one another, where the solver's error is nearly the same from run to run: with rising data at tt_0p70v_25c the line through them alone had a residual of 8.3e-21 s, while sixteen runs at random within 2e-19 s of wc scattered about it by 5.5e-20 s (``bench/search_cost.py --scan`` at commit 0eebd7b). So as soon as three runs are on the late line, four more go out at a quarter and a half of the late read's linear range either side of that line's wc. The range comes from the slope of the widest pair of runs that share a read inside 0.3 of the supply from 2 tau on, carried to the late read by exp(t/tau). The search then ends once five runs are on the line and one lies within one floor of its wc, because a further run there would land within the scatter of the runs already made. A bracket narrower than 1e-22 s, which the deck cannot place (it writes the data edge as whole picoseconds plus a remainder), also ends it. On the three edges of ``reports/search_cost.md`` the floor came out 6.8e-20 s (rising data) and 1.1e-20 s (falling data) at tt_0p70v_25c and 1.1e-19 s at tt_0p50v_25c, and wc lay 0.4, 2.5 and 1.2 floors from the bisection's. ``bench/noise_scan.py`` repeats those scans about this search's wc (run at commit 8382bd5 on the same cell and corner): 51 runs 2e-21 s apart and 16 at random within 2e-19 s scattered about the late line by 5.7e-20 and 5.8e-20 s with rising data, against a floor of 3.3e-20 s, and by 1.0e-20 and 1.2e-20 s with falling data, against 1.1e-20 s. The floor therefore understates the scatter by up to a factor of 1.7, where the line through the steps' runs alone understated it by a factor of 6.6.

The fit starts a thousand floors from wc (``char.FIT_START_FLOORS``): 6.8e-17 and 1.1e-17 s at tt_0p70v_25c, where the bisection method's perturbed step had started the fit at 5.6e-17 and 1.0e-17 s. A run that resolved to the other side of wc lies on a second branch of the cell's response rather than in the scatter, and the fit then starts a hundred times its distance out where that is farther, as the bisection method's contradicting fit points did. DHLx1_ASAP7_75t_L at ss_0p63v_100c with rising data is such a case: a run 6.5e-18 s from wc resolved to the other side, and a thousand times that would have left the fit 0.19 decades below 1e-14 s.

The corner's tau and the stop time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No setting is keyed by a corner, and no tau is carried from one corner to another (13.6 ps at 0.70 V is nine times too small at 0.50 V). The search measures tau itself, from the growth of two runs' differentials: read together, they differ by the gain times their separation, so the offset that both hold drops out, and the difference grows as exp(t/tau) while both are inside 0.3 of the supply. Its growth is fitted over the later half of that time, and it counts once the half starts 2 tau after the edge, spans 3 tau and holds eight reads. Of the pairs that qualify the one that stays inside longest is taken, and a later pair that stays inside longer refines tau. Over the 76 edges of the release run of the committed samples it came out between 2.3 % below and 0.8 % above the edge's fitted tau. Until tau is known the stop time is one clock phase after the edge, and a deck whose instance has not settled runs again at twice the stop time, at most seven times (38 ns). From then on the stop time is 28 tau, and only grows when tau is refined. An instance that still has not settled runs once more with the time its own differential needs to grow from its last read to the supply at that tau, and six tau more for the output, and then the search fails. The late read and the step's carry both follow the measured tau.

The points of the first part keep their shorter or longer stop time. The crossings before the stop do not depend on it, because the maximum step and the first step are set by the step and not by the run's length: three separations of DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c (wc + 1e-15 s, wc - 1e-15 s and wc + 1e-12 s) gave the same master and output crossings to every printed digit at stop times of 350, 450 and 900 ps.

Instances in one deck share the time steps, and the step itself moves wc: at 0.70 V a 0.1 % change of the maximum step moved wc by 1e-16 s and halving it by 2.2e-15 s. Resolving times near wc are therefore only comparable between runs of the same step, and every fit point is run one instance a deck about the wc of its own step.

The method before
~~~~~~~~~~~~~~~~~

Up to commit 0eebd7b the search was a classification bisection, two separations a stage, with a search at a step shortened by a part in a thousand and fit-start probes. That method is kept in ``bench/bisection.py`` for the benchmark and nothing else. ``bench/search_cost.py`` characterises an edge by both methods in one build folder (``reports/search_cost.md``, runs at commit 7083cf6): on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c a converged point, with its half-step check, took 55 runs and 55 CPU-seconds with rising data and 55 runs and 57 CPU-seconds with falling data, against 178 and 166 runs and 166 and 161 CPU-seconds, and at tt_0p50v_25c with rising data 60 runs and 163 CPU-seconds against 189 and 376. Tp agreed to the printed digit and wc within 2.5 of the secant search's floors. tau agreed within 0.08 % on both sides at 0.70 V, and at 0.50 V within 0.17 % (capture) and 0.11 % (reject), where the bisection's own half step moved tau by 0.25 and 0.17 %. C differs by up to 5.1 %, because the nearest three of six points a side span most of a decade, where the bisection's nearest three spanned an eighth of one, and C is read at them.

The bisection method's final bracket (3.44e-20 s on most edges) was not a measured floor: a stage of two separations sees noise only where outcomes stop being monotonic. Its deck wrote the data edge's midpoint as one number in a B-source, and ngspice 45 keeps 11 significant digits of such a number, so separations fell on a grid of about 1e-20 s near 0.9 ns (``bench/bsource_digits.py``: two midpoints 3e-21 s apart written as one number gave the same crossing to 15 printed digits, while written as whole picoseconds plus a remainder, as the secant deck writes them, they gave crossings 2.999e-21 s apart). The separation deck keeps its form for playback and the sample tests, which run at a hundred floors or more from wc.

Fit window
----------

Six distances a side are spread evenly in ln from the fit start to each side's outer end, one instance a deck about the search's wc. The outer end is read off the search's own runs: the farthest of them whose master slope, the change of crossing per e-fold between neighbouring runs, is still within 1 % of the deepest such slope, or 1e-14 s where the runs give fewer than two slopes. A run that resolves to the other side of wc fails the edge by name.

The fit then keeps, from the fit start outwards, the points whose master local slope, taken over a decade either side of each point, stays within 1 % of its value at the nearest point. A side left with fewer than six gets new points at the middle in ln of the widest gaps of what it kept. Where the window holds a single point, or stops growing as its gaps are filled, its start moves out: to the nearest point from which the same window spans a decade and tau fits it with no residual above 1 % of the crossing time (or, where none does, to the start of the longest such window), and six points are spread over that window. No side reaches the fit with fewer than six points after at most three rounds, and otherwise it fails by name, as does a side with a point whose residual exceeds 1 % of its crossing time. The characterisation file keeps only each side's window points, which ``ivsyncwindow fit`` takes as they are, and gives the distances, the outer ends, the windows and the points added (``fit_start``). The JSON keeps the master's and the output's local slopes side by side.

One edge of the release run of the committed samples (commit 3f7f0d6) needed the moved start. On DFFLQNx2_ASAP7_75t_SL at tt_0p40v_25c with rising data the capture side's crossings near 3e-17 s from wc scattered by a third of tau (a run at 3.48e-17 s crossed 6 ps early), far more than the floor of 2.6e-20 s implies, so the window from the fit start held the nearest point alone and the start moved to 4.7e-17 s. The bisection method's perturbed step had caught such scatter with four more search stages and sixteen probes; here it is caught by the window's own slopes and residuals, and by the finer steps (Convergence).

On DFFLQNx2_ASAP7_75t_SL at tt_0p70v_25c the master's local slope stayed within 1 % from the fit start out to 2.4e-15 to 1.3e-14 s in the bisection method's runs (``reports/ci_sample.md`` at commit ecee147), and the output's local slope was about 13 % below the master's over the same distances, because the latch-to-output delay falls by about 1 ps for every e-fold toward wc. The output fit read this drift as a cell with no flat stretch and gave a tau 8 % low, which is why tau is read on the master.

Tolerance ladder
----------------

``bench/ladder.py`` runs each rung of ``config/settings.toml`` at one cell, corner and edge with its own wc search, and the same distances about that wc, and fits tau on the master crossing as the characterisation does. On DFFHQNx1_ASAP7_75t_R with rising data (``reports/ladder.md``) the half step, the perturbed step and ``reltol=1e-4`` changed tau by at most 0.03 % at tt_0p70v_25c. At tt_0p50v_25c they changed it by at most 0.3 % on the capture side and 0.9 % on the reject side, where the perturbed step also moved the reject-side crossings by 3 to 8 ps between 4e-15 and 1e-14 s, outside the fit window, for a reason not found. The rung with ``reltol=1e-5``, ``abstol=1e-13`` and ``vntol=1e-7`` aborted with "Timestep too small" at 0.70 V and gave crossing times off any line (8 to 9 % residual) at 0.50 V, so the base rung (0.5 ps, ``reltol=1e-3``) is used. A cell may name its own rung in ``config/cells.toml``. ICGx1_ASAP7_75t_SL names the tight rung (``reltol=1e-4``), because with the base rung its rising-ENA crossings at tt_0p70v_25c were not monotonic in distance between 1e-16 and 1e-15 s from wc (the runt fell 94.99 ps after the clock edge at 1.8e-16 s and 87.71 ps at 1e-16 s), and the fit start failed at 4.8 % of tau. GCLK swings while the enable latch is undecided, and the latch's storage node is the NAND's input. With the tight rung the same distances gave crossings that fell monotonically, and the half step of the base rung (0.25 ps) aborted with "Timestep too small" at the start of the measured clock ramp.

A rung may set its maximum step per supply (``supply_step_ps``, the step at supplies at or below each entry's). Separation decks take it and delay decks keep the rung's ``step_ps``. ``bench/step_ladder.py`` runs a converged point at several steps (``reports/step_ladder.md``). On DFFHQNx1_ASAP7_75t_R at tt_0p50v_25c a 2 ps step took 65 and 81 CPU-seconds a point against 167 and 174 at 0.5 ps and kept Tp within 0.04 % and tau within 0.3 %, but moved C by up to 5.1 %, with a half-step C spread of 6.3 %, and at 1 ps both searches ended without a late line. At tt_0p40v_25c a 1 ps step aborted with "Timestep too small" 10.5 ns into the deck on both edges and 4 ps failed the falling-data fit. No entry is set, so the step is 0.5 ps at every supply.

Convergence
-----------

A secant search at half the maximum step, at the corner's tau and stop time, starts 1e-14 s either side of the full step's wc, widens by decades until its ends straddle the flip, and ends on its late line or once its bracket is a hundredth of the nearest fit distance (at the bracket's midpoint where fewer than three runs reached the late read), without floor runs. It measures the shift of wc. Six of the full step's fit distances a side (all of them where the fit kept six) and the Tp separation are then run at half step about the half-step wc, one instance a deck. Tp, tau and C are fitted from them exactly as from the full-step points at the same distances, the reject side taking its latch-to-output delay from the half-step capture side.

Where both finer steps fail their own fit, or the quarter step's fails after the half step's spread missed, the crossings near the fit start move with the step by more than the floor shows, and the edge is characterised once more with the fit start ten times farther out (``char.FINER_RETRY``; the search's runs come from the cache). The JSON names the failure under ``fit_start``. On DFFHQNx1_ASAP7_75t_R at tt_0p40v_25c with falling data the half step's reject-side tau moved by 1.96 % and the quarter step's crossings 4.4e-17 and 6.8e-17 s from wc left the law by 5.5 and 5.7 % of their time, so the fit started at 1.9e-16 s instead of 1.9e-17 s, and the half step then agreed.

Where the Tp or tau spread is above 1 %, the same distances and the Tp separation run again at a quarter of the maximum step, about the quarter step's own wc. The edge is written if the full step agrees with the quarter step within 1 % in Tp and tau, because the half step is then the outlier, and the half step's spread stays in ``signoff/pending`` as ``ivs:half-step:<cell>:<corner>``, a listed figure. A step effect seen at one step alone is not enough to leave an edge out, as the case of DFFHQNx3_ASAP7_75t_L below shows. A Tp or tau spread above 1 % at the quarter step too leaves the cell at that corner out of the written Liberty file, removes a file that an earlier run wrote there, and is listed in ``signoff/pending`` as ``ivs:convergence:<cell>:<corner>`` with the spread. C is extrapolated to Tm = 0, so its relative change is about Tm/tau (about ten at the window) times that of tau. A C spread above 1 % is therefore listed as ``ivs:window-spread:<cell>:<corner>`` but the edge is still written, because the written window is judged at unseen separations by playback.

DFFHQNx3_ASAP7_75t_L at ss_0p63v_100c with falling data is the case behind the quarter step. Its half-step run 6.85e-16 s from wc on the capture side crossed on the master 6.7 ps before the full-step run (155.84 against 162.58 ps), a fit residual of 2.10 %. At maximum steps of 0.5, 0.4995 and 0.125 ps, and at 0.5 and 0.25 ps with ``reltol=1e-4``, the output crossing at that distance from each run's own wc was 172.25 or 172.26 ps. Only the base rung at 0.25 ps gave 166.34 ps. A scan of 25 distances from 3e-16 to 3e-15 s at 0.5 and 0.25 ps agreed within 0.02 ps up to 6.46e-16 s. From about 7e-16 s out the 0.25 ps runs followed the full step's law shifted by a nearly constant 4.2e-16 s, as if their wc lay that much farther toward the reject side. Two of these half-step runs, 1e-18 s apart, had equal time grids with no rejected point, but their master differences parted by 1.2e-5 V at a single time point 9.6 ps after the clock edge and their Newton iteration totals differed (12108 against 12087), so the branch most likely comes from Newton convergence rather than from the step. Every run on that branch still captures, so neither the monotonic-outcome test nor the half-step search, which looks within about 1e-16 s of wc, can see it. These runs were made at commit 55a3cb8 with scripts kept outside the repository. ``bench/step_branch.py`` repeats the distance scan at each step about its own wc. Run at commit 21164b2 on 13 distances from 3e-16 to 3e-15 s, it found the same branch from 7.83e-16 s out at 0.25 ps (master crossing 6.04 ps, 43 % of tau, before the full step's), while 0.125 ps agreed with 0.5 ps within 0.01 ps at every distance. The 0.25 ps runs nearer than that agreed within 0.07 ps. Run at commit 2752f37, with the trial shunt of 1e-23 F on every node, it gave the same branch (6.07 ps at 7.83e-16 s). An earlier single-instance probe had read Tr 9.7 ps above the project's figure at the same distance. That gap is the latch-to-output delay, because the probe read the output crossing and the convergence message names the master crossing. Note that ``.measure ... when`` prints six significant digits, so every crossing is read to 0.01 ps. In the release run of ``reports/flipflops.md`` the half step's own fit failed there again (relative residual 2.10 % at 6.848e-16 s), the quarter step ran (43 runs, its wc 1.1e-15 s from the full step's) and agreed with the full step (Tp 0.001 %, tau 0.081 %, C 0.66 %), so the edge is written and the half step's failure stands in ``signoff/pending``. A half step whose own fit fails hands the decision to the quarter step in the same way as one whose spread misses, and a failure at both leaves the edge out.

Delay tables and capacitance
----------------------------

Clock-to-output ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` are measured over the kit's clock slews (5 to 320 ps) and loads (0.72 to 46.08 fF), one deck for each pair, with a pre-roll edge and captures of 1 and 0 while D moves only in the inactive clock phase. The clock ramp's 10 % to 90 % time equals the index slew. Each kind has its own arcs:

.. list-table::
   :header-rows: 1

   * - Kind
     - Related pin
     - ``timing_type``, ``timing_sense``
     - Deck sequence
   * - flip-flop
     - CLK
     - ``rising_edge`` (DFFLQNx2: ``falling_edge``), ``non_unate``
     - pre-roll edge, then a capture of 1 and of 0 with D moving while the clock is inactive
   * - latch
     - CLK
     - ``rising_edge``, ``non_unate``
     - the same with the opening edge, so D moves while the latch is closed
   * - latch
     - D
     - ``combinational``, ``positive_unate``
     - the latch opened once, then D rises and falls with its ramp at the index slew and the clock ramp at 20 ps
   * - clock gate
     - CLK
     - ``combinational``, ``positive_unate``
     - a closing edge that stores 0, ENA set while the latch is open, then GCLK's rise at the CLK rise and its fall at the CLK fall

The clock gate's CLK arc has no ``when``. Every grid cell is probed at its centre. Where bilinear interpolation misses the direct run by more than 2.5 % or 1 ps (half the arc bound of 5 % or 2 ps), an index value is added in that interval and the table is measured again, for at most three rounds.

CLK and D capacitance is charge over swing: the source current is integrated over each transition of a 20 ps ramp, less leakage, and divided by the supply. D is read in three states of the master latch (of the latch itself in the latch and the clock gate): closed holding 0, transparent, and closed holding 1. The deck's first clock edge closes the storage with D low, and D rises and falls; the next edge opens it, and D rises and falls again. After the sequence's last edge, and after the clock gate's further clock edges, the storage is opened if it is closed, D is set high, the storage closes, and D falls and rises while it holds 1. The clock's charge is not read on these last edges. The transparent master loads the driving net most, and the stored value moves the closed state's figures: on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c D's rise drew 0.546 fF transparent, 0.499 fF holding 0 and 0.438 fF holding 1, and its fall 0.545, 0.439 and 0.462 fF (release run at commit b0155a9). ``capacitance`` is the largest state's mean of rise and fall, ``rise_capacitance`` and ``fall_capacitance`` the largest of each edge, and ``rise_capacitance_range`` and ``fall_capacitance_range`` span every state. The written state is measured again in a second deck with twice the data ramp, and a difference above 2 % fails the cell and corner. The states are named ``master_holding_0``, ``master_transparent`` and ``master_holding_1``, and in the latch and the clock gate ``latch_holding_0``, ``latch_transparent`` and ``latch_holding_1``. The latch's output follows D while it is open, so its capacitance deck does not require the output to hold. Each toggle's phase starts at twice the deck gap (two delays of the cell), and where a pin still draws more than 1 % of its charge in the last quarter of its phase the deck runs again with every phase doubled, at most three times. The clock gate's delays are short (a gap of 18 ps at tt_0p70v_25c), and its ENA fall with the latch closed still drew 6.3 % of its charge in the last quarter of a 36 ps phase, through the stack behind the NOR of ENA and SE. The clock gate's CLK is read with the enable stored as 0 and, on a further rise and fall after ENA is set while the latch is open, with 1 stored, because the clock then also drives the NAND whose output swings. At tt_0p70v_25c it drew 1.69 fF with 0 stored and 2.25 fF with 1 stored. ``capacitance`` is the larger, and both states go into the ranges, as every state does for the data pin.

Outputs
-------

``build/json/<cell>.json`` holds, per corner and data edge, Tp, wc, tau and C per side with their standard errors, the window, residuals and local slopes, the convergence report, the noise floor, the stop time, the run counts and the measurement conditions, every time in ps. ``build/lib/<corner>/<cell>.lib`` is rendered from ``templates/cell.lib.j2`` with the kit header's units and thresholds, the corner's voltage and temperature, the storage group, one timing group of four tables for each arc, pin capacitance and the metastability constants as ``define()``\ d attributes on the data pin. The flip-flops carry an ``ff`` group and the latch a ``latch (IQ, IQN)`` group with ``enable : "CLK"`` and ``data_in : "D"``. The clock gate carries ``clock_gating_integrated_cell : latch_posedge_precontrol``, a ``statetable`` over CLK, ENA and SE whose internal node IQ is 1 where ENA or SE is high while CLK is low and holds while CLK is high, GCLK with ``clock_gate_out_pin`` and ``state_function : "CLK & IQ"``, and the pin roles ``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and ``clock_gate_test_pin``. Arcs of different grids get one table template each. No driver waveform is written, so the sign-off drives a straight ramp, as the decks do.

Cross-checks
------------

Each cross-check reads only what ``char``, ``fit`` and ``lib`` wrote, runs ngspice again by its own route, and fails with a non-zero exit naming the cell, corner and figure that misses. CI runs all of them on the CI sample after the README tests.

.. list-table::
   :header-rows: 1
   :widths: 18 40 20 22

   * - Command
     - Compares
     - Bound
     - Writes
   * - ``ivsyncwindow netlist``
     - every device of each prepared netlist in ``build/netlists/`` with the kit file
     - equal devices
     - nothing
   * - ``ivsyncwindow latch``
     - tau of the balanced master latch with the fitted tau of each data edge and side
     - 10 %
     - ``build/latch/<cell>.json``
   * - ``ivsyncwindow playback``
     - Tr predicted from the written JSON and Liberty with direct runs at unseen separations
     - worst point within 5 % or 2 ps, whichever is larger
     - ``build/playback/<cell>.json``
   * - ``ivsyncwindow path``
     - each kind's small design mapped onto library cells and simulated against its RTL, and OpenSTA's max and min clock-to-D arrivals on a two-cell path with ngspice of the two cells
     - equal outputs; 10 %
     - ``build/path/<cell>.json``

The law Tp + tau·ln(C/d) holds near wc, where the latch-to-output delay has reached its limit. Farther out that delay grows again, so the output's Tr rises above the law while the master's crossing keeps its slope. On DFFHQNx3_ASAP7_75t_L at tt_0p70v_25c with rising data the law fell 6.4 ps short of a direct run 8.7e-15 s from wc, at the far end of the fit window, where 4.5 ps was allowed. Each side therefore states its reach, the farthest fit sample out to which the law meets every sample from the nearest on within half the unseen-point bound (2.5 % of Tr, and never less than 1 ps). The JSON carries it as ``law_to_ps`` and the Liberty file as ``ivs_reach_<side>_<edge>``. tau is still fitted over the whole window, where the master's slope holds.

Playback reads each side's tau, C, reach and latch-to-output delay, Tp, wc, the fit window and the measurement conditions from ``build/json/<cell>.json``, and the ``ivs_`` constants of each edge and side from ``build/lib/<corner>/<cell>.lib`` in the library's time unit. The Liberty constants must equal those the JSON gives (per edge the larger side tau, the sum of both sides' C, wc and Tp, per side its own tau, C and reach) to a part in a million. On each side of wc it places three separations spread in ln distance from the fit start out to the reach that the Liberty gives for that side, and one 1.54 times past it, each at least 1 % away from every distance that the fit used. Each separation runs as a single-instance separation deck on a netlist that playback prepares from the kit file into ``build/playback/netlists/`` and checks device by device, so a damaged copy in ``build/netlists/`` does not reach it. On the capture side the direct Tr is the output crossing. On the reject side it is the master crossing plus the written latch-to-output delay, the same reference that C is fitted to. Three predictions of Tp + tau·ln(C/d) are judged at every point, and the largest of their errors is the point's error:

* the side's own tau and C with Tp, all from the JSON,
* the side's own tau and C with Tp, all from the Liberty,
* the edge's tau and Tp from the Liberty, with the Liberty's window split between the sides as its per-side C values are.

A run that resolves to the other side of wc than its prediction is a miss of unbounded size. A cell and corner with a miss on either data edge is removed from ``build/lib/``, added to ``build/lib/left_out.json`` with its worst point, and listed in ``signoff/pending`` as ``ivs:playback:<cell>:<corner>``.

The law applies the master's tau to the output crossing, and C is taken at the window's nearest points, so the prediction on the capture side drifts where the latch-to-output delay still changes. In the runs of ``reports/ci_sample.md``, on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c with rising data the error grows from 0.38 ps near wc to 3.17 ps at the window's far end and 4.45 ps just past it, against 5.87 ps allowed there. On DFFLQNx2_ASAP7_75t_SL, whose output slope is 13 % below the master's, the falling-data capture side misses by 4.65 ps against 3.91 ps inside the window and by 6.48 ps against 3.53 ps just past it, so that cell is left out of the library at tt_0p70v_25c. On that cell the reject side, which carries no output edge, stays within 0.1 ps. The Liberty's edge prediction applies the larger of the two sides' tau to both, so on DFFHQNx1_ASAP7_75t_R at tt_0p50v_25c with rising data (tau 119.27 ps capture, 117.67 ps reject) it misses the reject side's direct Tr by up to 14.2 ps, against 58.9 ps allowed, where the JSON's own prediction is within 0.7 ps.

The balanced latch uses a copy of the prepared netlist whose ``.subckt`` line brings out the two master nets, joined through a DC offset source and a switch. The clock makes one edge and is held at the master's latching level for 16 tau before the switch opens, because the slave keeps charging slowly through a weakly driven pass device and shifts the balance point (tau moved from 13.613 to 13.642 ps at 0.70 V between holds of 4 and 16 tau). The offset is narrowed to a third per stage, two offsets side by side, until the bracket is 2e-7 of the supply wide, which leaves about nine e-folds of clean growth (8.8 to 9.5 e-folds on DFFHQNx1_ASAP7_75t_R and DFFHQNx3_ASAP7_75t_L at tt_0p70v_25c, tt_0p50v_25c and ff_0p77v_0c; at 2e-6 DFFHQNx3_ASAP7_75t_L had 4.98 and 4.76). The maximum step is tau/32 at every corner, and the storage difference is read from one B-source, because ngspice allows no more than 99 ``par()`` calls a deck. The difference between the two runs at the bracket ends is fitted over its exponential range, the longest stretch whose local growth rates (a line through five points each) lie within 0.5 % of each other, leaving out points within a thousand times ngspice's print resolution. A range shorter than five e-folds fails. ``config/cells.toml`` lists every parasitic subnode of both master nets (``master_subnodes``), and the check fails where a listed node is missing, lies on another net, or a node of the net is not listed. The data level held on D moved tau by 0.015 % at most, so one series per corner (D low) is compared with both data edges, and ``--per-edge`` runs one series per edge.

Each kind has a small design in ``tests/cases/designs/``, written as a user would write it, which ``synth/map.tcl`` maps with the written Liberty of each corner. ``dfflibmap`` maps its storage and ``abc -script`` its logic onto the kit's SIMPLE and INVBUF libraries of the same flavour and card (the README gives the script and why ``abc -liberty`` is not used).

.. list-table::
   :header-rows: 1

   * - Kind
     - Design
     - Mapped at tt_0p70v_25c
   * - flip-flop
     - ``sync2_reset`` (``sync2_reset_falling`` for DFFLQNx2_ASAP7_75t_SL), two flip-flops with a synchronous active-high reset and a true output
     - two of the cell, two ``NOR2xp33`` and two ``INVx1``
   * - latch
     - ``latch_pair``, two latches open while the clock is high, cleared through the first latch's data
     - two DHLx1_ASAP7_75t_L, one ``NOR2xp33`` and one ``INVx1``
   * - clock gate
     - ``gated_bank``, a four-bit register bank clocked through ICGx1_ASAP7_75t_SL, opened by enable or reset
     - not run on a written library, because the clock gate has none yet

The mapped netlist must hold only cells of the libraries read and the cell under test as often as the design holds it, and pass ``check -assert``. It is then simulated against its RTL by Icarus Verilog with the kit's Verilog models (``synth/equivalence.v.j2``): 64 clock cycles, reset held for the first two, inputs drawn with a fixed seed and changed only while the clock is inactive, and both outputs compared twice a cycle from the third cycle on (122 comparisons). A mismatch, an unknown RTL output after reset, or an output that moves fewer than four times fails the cell and corner. The kit's models carry RVT names only, so the L and SL models are copies renamed in the run folder.

The timed path runs from the first cell's clock pin through its output into the second cell's data pin. For the flip-flops it is ``synth/sync2.v`` mapped by ``synth/sync2.tcl`` (``dfflibmap`` and no ``abc``) into the two cells alone, QN of the first into D of the second, so no kit gate sits in the path. The RTL keeps the second stage and the output inverted, because ``dfflibmap`` maps a flip-flop onto the QN-only cell with an inverter after QN, and ``opt`` then removes the inverters in pairs. For the latch it is the two latches of ``latch_pair``. OpenSTA (``sta/sync2.tcl``) reads the written Liberty (and the kit's gate libraries where the design holds gates), sets a 20 ps transition on an ideal clock that rises at 0 and falls at half the period, and reports the arrival at the second cell's data pin for both transitions from the launching edge (the fall at half the period for DFFLQNx2_ASAP7_75t_SL), as a max and a min path. ``decks/sync2.sp.j2`` runs the two cells from the kit netlist with the same clock ramp. Each of the four arrivals must be within 10 % of ngspice.

The max path loads the second cell's data pin with ``rise_capacitance`` or ``fall_capacitance`` and the min path with the lower end of ``rise_capacitance_range`` or ``fall_capacitance_range``, as OpenSTA reads ranges. The written capacitance stays the larger state's, because data that arrives late in the cycle, the setup-critical case, sees that state. In a flip-flop's timed path the data pin moves once, just after the capture edge, away from the value that the closed master holds: its rise sees the state holding 0 and its fall the state holding 1 (on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c 0.499 and 0.462 fF). The lower ends of the ranges come from the pin moving back to the value held (0.438 fF rising with 1 held, 0.439 fF falling with 0 held), and the transparent master draws 0.546 and 0.545 fF, so neither path is matched in state there: both moves lie between the ends of their range. In the latch's path the second latch is open when its data pin moves, so the max path is matched in state (0.567 fF transparent against 0.455 to 0.520 fF closed on DHLx1_ASAP7_75t_L at tt_0p70v_25c), yet it reads further from ngspice than the min path. The cause was not measured.

.. list-table:: Timed path against ngspice at the nominal corners (DFFHQNx1_ASAP7_75t_R also at tt_0p50v_25c), ``ivsyncwindow path --written`` on the release build at commit b0155a9 of ``reports/flipflops.md`` and ``reports/latch.md``
   :header-rows: 1

   * - Cell
     - Corners
     - Max path error (%)
     - Min path error (%)
   * - DFFHQNx1_ASAP7_75t_R
     - four
     - +2.12 to +2.94
     - +0.55 to +1.31
   * - DFFHQNx3_ASAP7_75t_L
     - three
     - +0.22 to +0.70
     - -0.43 to +0.03
   * - DFFLQNx2_ASAP7_75t_SL
     - three
     - +0.02 to +0.56
     - -0.77 to -0.34
   * - DHLx1_ASAP7_75t_L
     - three
     - +1.88 to +2.72
     - +0.40 to +1.02

Low supply
----------

The same method runs below the nominal supply, with the stop time estimated from each edge's own runs and an unsettled instance doubling its stop time up to seven times (38 ns). tau, the larger side's, of each data edge in ps (rising / falling data) at TT and 25 C, as the committed samples write it:

.. list-table::
   :header-rows: 1

   * - Cell
     - 0.70 V
     - 0.60 V
     - 0.50 V
     - 0.45 V
     - 0.40 V
   * - DFFHQNx1_ASAP7_75t_R
     - 13.65 / 13.55
     - 30.82 / 30.40
     - 119.27 / 117.91
     - 279.53 / 277.08
     - 707.87 / 696.43
   * - DFFHQNx3_ASAP7_75t_L
     - 8.85 / 8.85
     - -
     - 26.18 / 25.35
     - -
     - 87.91 / 86.77
   * - DFFLQNx2_ASAP7_75t_SL
     - 7.59 / 7.66
     - -
     - 11.63 / 11.59
     - -
     - 21.29 / 21.07
   * - DHLx1_ASAP7_75t_L
     - 7.04 / 7.04
     - -
     - 20.92 / 20.98
     - -
     - 71.54 / 71.66

The threshold flavour decides how fast tau grows as the supply falls: from 0.70 to 0.40 V it grows 52 times on the RVT flip-flop, 10 times on the LVT one and 2.8 times on the SLVT one, so that at 0.40 V the SLVT cell resolves 33 times faster than the RVT one. Tp grows far less (66.9 to 326.4 ps on DFFHQNx1_ASAP7_75t_R with rising data), so at 0.45 V and below tau exceeds Tp on the RVT cell. Every low-supply sample passed playback, the balanced latch (within 3.5 % at 0.40 V) and the timed path, and ``signoff/tt_0p50v.toml``, ``signoff/tt_0p40v.toml`` and ``signoff/tt_column.toml`` re-simulate their delay tables. The kit has no tables below 0.70 V, so no table is compared with the kit's there. At 0.40 V the timed path's clock-to-D arrival (249 ps on DFFHQNx1_ASAP7_75t_R) no longer fits 40 % of the usual 300 ps phase, so the path's phase grows in whole 100 ps steps until it does.

At the nominal supply the four cells are characterised at -40 and 125 C as well (``reports/tt_temps.md``). The RVT flip-flop resolves more slowly when cold (tau 16.33 ps at -40 C, 13.64 ps at 25 C and 12.41 ps at 125 C with rising data), while the LVT and SLVT flip-flops resolve more slowly when hot (DFFLQNx2_ASAP7_75t_SL: 6.34, 7.60 and 10.08 ps, the larger side's tau as the Liberty file writes it), so the corner with the largest tau depends on the flavour. The latch at 125 C, which the bisection method's stop-time estimate had failed with falling data, is characterised by the secant search (tau 8.07 ps). The sign-off's own bench finds no operating point for DFFHQNx1_ASAP7_75t_R at -40 C, so its logic and arcs checks there stand open with a reason that starts with "tool:".

At 0.50 V the three cards order tau differently by flavour, because each card's corner also sets the temperature (``reports/ff_ss_0p50v.md``). On DFFHQNx1_ASAP7_75t_R the ff card at 0 C is the slowest to resolve (tau 137.89 ps with rising data, against 119.27 ps on tt at 25 C and 64.47 ps on ss at 100 C), on DFFLQNx2_ASAP7_75t_SL the ss card at 100 C (15.28 against 11.63 and 9.51 ps), and the LVT cells lie within 10 % across the three. The corner with the largest tau, which sets a synchronizer's MTBF, is therefore not the slow card at low supply for an RVT cell.

Planted faults
--------------

``signoff/ivsyncwindow.toml`` plants four faults in a copy of the project after CI has built the sample. None of them runs the characterisation again.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Planted as
     - Caught by
   * - tau written in ns under its ps key
     - ``tests/faults/tau_unit.patch`` to the JSON writer, which the Liberty writer reads, then ``fit`` and ``lib``
     - playback at tt_0p70v_25c
   * - rising-data and falling-data constants swapped at tt_0p50v_25c, where wc differs most between the edges (15.959 against -3.417 ps)
     - ``tests/faults/edges_swapped.patch`` to the table writer, then ``fit`` and ``lib``
     - playback at tt_0p50v_25c
   * - gate length of the master's feedback devices (``feedback_devices`` in ``config/cells.toml``) doubled
     - ``tests/faults/feedback_length.py`` editing the prepared copy in ``build/netlists/``
     - ``ivsyncwindow netlist``
   * - the same lengths doubled in the kit itself, which the netlist check then matches
     - ``tests/faults/feedback_length_kit.py`` writing the edited ``asap7sc7p5t_28_R.sp`` into the linked kit copy ``build/kit_copy/`` (``tests/faults/kit_copy.py``, which mirrors the kit where no fault wrote it), which the command runs with ``PDK_ROOT`` set to it
     - ``ivsyncwindow latch`` at tt_0p70v_25c, whose balanced-latch tau (18.989 ps) is 39 to 40 % above the written 13.536 to 13.653 ps, past its 10 % bound

The fault commands run the copy's sources with ``PYTHONPATH=src``, because the installed package is an editable install of the original checkout. The kit-copy fault shows what the measurements alone see: on DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c the doubled feedback length moves the balanced-latch tau by +39 %, while Tp at the Tp point moves by +0.23 % (rising data) and -0.11 % (falling data) (``bench/feedback_tp.py``, 66.949 against 67.104 ps and 66.681 against 66.610 ps), so the kit-table comparison would not see it. Both runs read the written wc of the CI sample built at commit f7ec10d.

Parts not built yet
-------------------

These rules are fixed for parts that later steps build.

* MTBF. The master latch's tau holds until the opposite clock edge. After it the slave latch resolves the held value with its own tau, measured with the clock at its other level, and Ts is split at that edge from the SDC waveform. One direct search whose opposite edge falls during resolution confirms the split.
* MTBF. Ts - Tp is the setup slack of the synchronizer path that OpenSTA reports, with Tp the clock-to-output delay in that path, so setup arcs are written before the MTBF report.
* Interference. p is proportional to the clock slew when Td is read from the undisturbed edge, so p is measured over the clock slew grid and used at the crossing's clock slew, and playback checks p at a second slew.
* Interference. For the latch and the clock gate, Td is the shift of wc itself, found by a search at each offset seeded from wc at zero offset, because the latch's Tp has no clock edge in its path and Tr at a fixed distance from each offset's own wc does not move on the capture side.
