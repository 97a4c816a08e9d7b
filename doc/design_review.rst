Design review
=============

Before design work the plan in the architecture document went through the
design review that the statement of work asks for in its section Design
review. The reviewers had no part in the plan and worked concrete cases
through it, and each fault below is given with the case that fails. The plan
was fixed as the table records, and no limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 1
     - The plan took the xhigh_po body coefficient as -1.47e-3 per K. The
       kit's expression is -1.47e-3 - 5e-7 rs, which gives -2.47e-3 per K at
       rs = 2000 (-2.62e-3 at res high, -2.32e-3 at res low). I_P then rises
       by 64 % over 0 to 100 C instead of 50 %, and a trim code that looks
       flat in the bench drifts by 3.4 % to 4.1 % p-p. A hand test built on
       the same constant would have passed.
     - high
     - tc1 is evaluated from the model's expression at the corner's rs, and
       the shares and the trim are recomputed from the 64 % rise
       (architecture document, PTAT source and trim).
     - tests/sim/test_kit.py reads tc1 from the kit at each sheet resistance,
       checks a body factor of 0.8187 at res high and 100 C and I_P ratios of
       0.8515 and 1.4906 at 0 and 100 C against 27 C, and simulates one
       xhigh_po with the step against a plain resistor within 1 % at 0 and
       100 C, typical and res high (0.010 % at most). With tc1 forced to
       -1.47e-3 the comparison misses by 2.4 % to 9.5 %, so such a reader
       fails the test (doc/kit.rst).
     - Fixed and tested.
   * - 2
     - Only the tempco bench was to restore the resistor coefficient. At
       ff_hot the PTAT floor at vctrl_min then reads about 16 % low, so a top
       code that shows 133 kHz in the bench is about 158 kHz once the
       coefficient is applied, against the tuning_low bound of 140 kHz. The
       supply current at the hot corners reads low as well.
     - high
     - One shared step restores the coefficient in every simulation at its
       own temperature, the optimiser included. It rewrites the xhigh_po
       lengths in the netlist copy that is simulated, because alterparam
       does not reach the kit's parameter (architecture document, PTAT
       source and trim).
     - Every oscillator bench runs the step (enalp.vco.bench). The tuning bench
       prints f_low with and without it at every corner and code. At ff_hot
       with code 7 it is 58.2 kHz with the step and 50.6 kHz without, 15 %
       apart (doc/vco.rst, Results).
     - Fixed and covered in CI.
   * - 3
     - The sweep that chose the triode degeneration ran the tuning branch at
       0.3 to 3.7 uA, 15 to 40 times the design current. At the design
       current the branch drifts upward below about 1.2 V (+13 % to +24 % at
       0.9 V), where a PTAT current can only add drift.
     - high
     - The sweep was repeated at the design current with a PMOS diode load at
       tt, ss and ff. The 200 kHz point must lie on the negative side at
       every corner, and xhigh_po in series with the chain sets the branch
       drift near -10 % per 100 K (architecture document, Tuning branch).
     - The power bench prints the vctrl for 200 kHz and the tuning branch's
       current there at 0 and 100 C at every corner and code. The drift runs
       from -3.6 % (ff_hot, code 7, at 1.17 V) to -16.5 % (ss_hot, code 0)
       per 100 K with six xhigh_po segments in series with eighteen triode
       devices (doc/vco.rst, Results). The tempco bench, which prints the
       same at the calibrated vctrl, comes with *issue 5, temperature
       compensation study: trim table, tempco, supply and Monte Carlo
       benches*.
     - Fixed and covered in CI. The ff corners sit within 0.1 V of the sign
       change.
   * - 4
     - The trim range was to follow only the spread of the branch drift. The
       share that cancels the drift is I_P over the current for 200 kHz, and
       it moves with RB, C and VDD by 0.83 to 1.26 times its typical value
       across the corners. With one fixed code the drift is 3.5 % at ss_cold
       and 5.1 % at ff_hot.
     - high
     - The code table is derived from the share that each corner needs, the
       crossings included, and half a step adds at most 0.5 % p-p
       (architecture document, Hand budget at 200 kHz, typical corner).
     - The tempco bench runs in CI at tt, ss_cold and ff_hot, and once at
       three crossings outside CI. The needed shares run from 0.178 (ff_hot)
       to 0.289 (ss_cold), below 0.187 at the ff, 3.0 V crossing, and RB's
       parallel strings give 0.133 to 0.336 at tt (doc/tempco.rst). Half a
       code step adds up to 1.5 % p-p, not 0.5 %, which is listed as
       enalp:miss:trim_half_step.
     - Fixed and covered in CI. The half-step bound is missed and listed.
   * - 5
     - Curvature had no budget. I_P sags 3.1 % at 50 C against its line
       from 0 to 100 C, and a branch whose drift of -20 % per 100 K comes
       from mobility sags about 1.5 % in the same direction. At a share of
       0.24 a perfect code already gives 1.9 % p-p, and half a trim step
       breaks the 2 % row.
     - high
     - The plan aims at a branch drift near -10 % per 100 K and a share near
       0.15, for about 1 % curvature, or shapes the curvature of I_P with a
       triode device in series with RB. enalp.vco.hand budgets the curvature
       from tc1, tc2 and the mobility exponent (architecture document, Hand
       budget at 200 kHz, typical corner).
     - enalp.vco.hand gives the PTAT sag at 50 C from the kit's coefficients,
       2.74 % at the typical sheet resistance and 3.10 % at res high
       (tests/vco/test_hand.py). Two triode NMOS in series with RB bring I_P's
       sag to 0.61 % (code 0) and -0.16 % (code 7) at tt, and the tempco
       bench prints sag_pct, -0.26 % to 0.05 % at the best codes
       (doc/tempco.rst, Curvature).
     - Fixed and covered in CI.
   * - 6
     - CI could not finish within 60 minutes on two cores. About 1,100
       transients at about 5 s each and an optimiser run of three trials
       came to about 110 minutes with DRC, LVS and extraction.
     - high
     - The runs take short forms: secant searches, a tempco search of 54
       runs for each corner, one optimiser trial on one corner and one
       bench, jitter at tt only, and one row fewer in the bench table. That
       table is the time budget, at about 600 transients (architecture
       document, Benches).
     - Every oscillator bench prints its run time. A tuning run of 16
       transients takes 47 s to 73 s, a power run 18 s to 32 s and a start-up
       run 26 s to 30 s. On two cores the whole of ``.ci/run`` took 1140 s,
       of which the oscillator's spec group took 498 s and its faults 539 s
       (doc/vco.rst, Benches). The benches of *issue 5,
       temperature compensation study: trim table, tempco, supply and Monte
       Carlo benches* are not written yet.
     - Fixed in the plan. Partly covered.
   * - 7
     - The mismatch budget left out the copy of I_P. A copy taken from the
       weak-inversion gate of the beta multiplier has a gm/I of about 27 per
       V and adds about 7 % to I_P at 20 um2, and the pair adds 2.6 %. The
       frequency sigma came to about 3.2 % against a target of 2.5 %.
     - medium
     - The copy is taken through the PMOS mirror and a strong-inversion NMOS
       diode, each device of the pair is about 75 um2, and the new branch is
       in the current budget (architecture document, Hand budget at 200 kHz,
       typical corner).
     - enalp.vco.hand's mismatch budget gives 1.65 % frequency sigma at tt,
       with the PTAT copy at 0.59 % and the tuning device at 1.05 %, and its
       summing diode term agrees with 40 samples of that device within 12 %
       (doc/vco.rst, Hand equations). The Monte Carlo bench and ``make mc
       N=300`` come with *issue 5, temperature compensation study: trim
       table, tempco, supply and Monte Carlo benches*.
     - Fixed in the plan. Run not made yet.
   * - 8
     - The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise. A
       .noise analysis through the trim switches and the triode chain
       therefore reads low or nan, and trnoise sources sized from it would
       be wrong.
     - medium
     - In the .noise deck only, each fully-on device is replaced by a
       resistor equal to its on-resistance at the operating point
       (architecture document, Benches).
     - Not written yet. The jitter bench will compare that noise with a hand
       value within a factor of 2. Neither open issue brings the jitter
       bench yet.
     - Fixed in the plan. Bench not written yet.
   * - 9
     - The output buffer was budgeted at 150 nA, but a first inverter with
       the plan's 4 uA peak takes about 240 nA at tt and 310 nA at ff_hot,
       and the sixth stage was not listed. The items of the current table
       also summed to 860 nA, not to the stated 910 nA.
     - medium
     - The peak of the first inverter is held near 0.7 uA (a 0.42/20 NMOS),
       the sixth stage is listed, and the budget is 1030 nA (architecture
       document, Output buffer and Hand budget at 200 kHz, typical corner).
     - ``make buffer`` drives the sixth stage and the inverters alone with
       the ring node of the tuning point nearest 200 kHz. The first inverter
       peaks at 703 nA (tt) and 846 nA (ff_hot), and the sixth stage and
       inverters take 169 nA and 239 nA in all (doc/vco.rst, Output buffer).
     - Fixed. Run outside CI.
   * - 10
     - The start-up row passes when the PTAT core never starts. At any corner
       where vctrl is near its 200 kHz value and the start-up leg is too weak
       to start the beta multiplier, the core stays at zero current after the
       supply ramp. The tuning device still feeds the ring, which runs
       steadily about 15 % low (170 kHz at a share of 0.15). The start-up
       bench compares each period only with the last five periods of the same
       run, so settle_us is short and the row passes. The other benches can
       begin from the conducting operating point and pass too, and the part
       would ship at the wrong frequency and without temperature
       compensation.
     - high
     - The start-up bench also runs the same vctrl and trim from the
       conducting operating point. It prints settle_us only when the two
       final frequencies agree within 1 %, and otherwise prints nothing, so
       the row fails (architecture document, Specification, startup row).
     - The start-up bench follows the rule and also refuses an operating
       point that finds the core off. The fault startup_dead_core removes the
       injector and puts a 100 Mohm leak on the pair's diode, which makes
       the zero-current state stable, and signoff's faults check finds that
       it fails the startup row. Removing the injector alone does not stop
       the core in simulation, because leakage starts it (doc/vco.rst,
       Faults).
     - Fixed and covered in CI.

The cascoded current mirror was added to the plan after the first sign-off of
the primitives, and the change went through the same review before it was
built. The reviewer had the requirements and the change, with first sizes of
1/12 um mirror fingers under 1/2 um cascode fingers and a bias leg of two
mirror fingers in series, and worked the cases in plain ngspice on
transistor-level netlists. Rows 11 to 14 are its result. With the bias at the
unit current the form met mirror_ratio at every corner tried.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 11
     - A cascoded PMOS mirror whose bias current is taken from its own output
       (through the NMOS bias branch and one more NMOS unit) stays off after
       a 10 us supply ramp. Its output is 11 pA to 17 pA at 200 us at five
       corners, with bias near vdd and every cascode off. In 40 ms runs at
       three corners it comes on only after 1.3 ms (ff_hot) to 6.2 ms
       (ss_cold), against the 100 us start-up row. An operating point finds the working state, so only a
       power-up transient shows it.
     - high
     - The oscillator takes the bias from a branch that has its own start-up
       path, or gives bias one, and the start-up bench powers the block up
       with the chosen bias (doc/primitives.rst, Current mirror).
     - The oscillator uses no cascoded mirror (doc/vco.rst, Schematic), so
       its start-up bench does not cover this case. It stands in
       signoff/pending as enalp:miss:cascode_bias_startup for the primitive.
     - Rule set. Not used in the oscillator.
   * - 12
     - The bias current was not bounded. With the first sizes the PMOS form
       misses by 2.8 % to 4.5 % at a quarter of the unit current, and by
       4.8 % to 7.0 % at 0.15 of it, the PTAT copy's share, which is the
       block's only fixed current.
     - medium
     - The cells use 1 um cascode fingers and a stack of three, and the bias
       port is specified at 0.25 to 8 (PMOS) and 0.5 to 8 (NMOS) times the
       unit current, so in the block it is a copy of the mirrored current.
     - ``make cascode-mirrors`` prints the error at 0.25 to 8 times the unit
       current at the nine corners on the extracted netlists. The PMOS form
       holds 1.85 % or less over that range, the NMOS form 1.23 % or less
       from half the unit current (doc/primitives.rst, Current mirror).
     - Fixed in the cells. Run outside CI.
   * - 13
     - The current budget had no row for the bias legs. Each cascoded mirror
       draws its unit current through the leg, 150 nA at the starving
       current, so the typical total rises from 1030 nA to 1180 nA or
       1330 nA. At 3.6 V with cap high the total is about 1411 nA, a 6 %
       margin to 1.5 uA (hand calculation).
     - low
     - The bias legs enter enalp.vco.hand's current budget, and where the
       cascoded form is used its unit is scaled below the starving current.
     - The oscillator uses no cascoded mirror, so it has no bias legs. The
       power bench measures at most 0.95 uA at 200 kHz (ff_hot, code 7).
     - Not applicable to the oscillator.
   * - 14
     - The first sizes, used as the summing diode at 150 nA, are in moderate
       inversion (gm/I about 7.4 per V). With 12 mV um over 24 um2 the unit's
       current sigma is 1.82 % by hand against the 1.3 % of the mismatch
       budget, and 100-sample runs give 1.93 % (plain) and 2.12 %
       (cascoded) a unit.
     - low
     - The summing diode is sized by the mismatch budget, larger or more
       strongly inverted than the primitive instances, and the cascodes add
       little (0.02 % per mV against 0.37 % per mV of a mirror finger).
     - The summing diode is a stack of two 2/20 PMOS units at 100 nA, 80 um2
       in all. The 300-sample comparison with the mismatch budget comes with
       *issue 5, temperature compensation study: trim table, tempco, supply
       and Monte Carlo benches*.
     - Open until the Monte Carlo run.

The first oscillator schematic went through the same review before its
figures were taken as the design's. The reviewer had the statement of work,
the specification, the schematic and its description, and worked the cases in
plain ngspice with the resistor step applied at every temperature. Start-up
after 10 us, 1 ms and 10 ms ramps and after brown-outs to 0 V, 1.0 V and
1.5 V, the tuning device's headroom at 2.5 V, the duty cycle at the corner
crossings (47.19 % to 50.05 %), the supply current at 3.6 V with cap high
(1.041 uA), the trim switches' leakage at 100 C and 40 mismatch samples at tt
(1.77 % sigma over mean, mean 205.7 kHz) all held. Rows 15 to 17 are its
result.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 15
     - temp_drift misses at tt and ss_cold. With vctrl set for 200 kHz at
       27 C for each code and the frequency taken at 0, 50 and 100 C, the
       best code at both corners is 7, the end of the range: 3.94 % p-p at
       tt and 9.31 % at ss_cold, against 2 %. The summed current moves by
       +1.4 % (tt) and -2.7 % (ss_cold) over 0 to 100 C, but the frequency
       moves by about 5 % per 100 K less at every corner, so the ring has a
       coefficient of its own that the plan's argument leaves out. ff_hot
       passes with code 5 at 0.13 %.
     - high
     - The PTAT share is raised and the trim range widened to about 1.9:1 in
       share (RB's 25:18 gives 1.39:1), with the ring's own coefficient in
       enalp.vco.hand's drift budget. By hand, ss_cold needs a share near 0.25
       at its best code, against 0.124 now.
     - The tempco bench in CI gives 0.12 % p-p at tt (code 3), 0.59 % at
       ss_cold (code 6) and 0.99 % at ff_hot (code 1), with RB as four
       parallel strings switched in by the trim bits, a triode pair in
       series and the copy at the full core current (doc/tempco.rst). The
       ring's coefficient is measured there, -4.4 % to -6.8 % per 100 K.
     - Fixed and covered in CI.
   * - 16
     - At the crossing ff, 100 C, 3.0 V with res and cap low, code 7, the
       200 kHz point is 1.0745 V, where the tuning branch drifts upward
       (55.99 nA at 0 C, 56.89 nA at 100 C, +1.6 %). Its sign changes at
       1.094 V at that supply. The corners of the specification all drift
       downward (-3.6 % to -16.5 %).
     - medium
     - The branch is reshaped so that the lowest 200 kHz point sits clear of
       the sign change, and the crossing joins the tempco runs outside CI.
     - The crossing runs (doc/tempco.rst, Crossings) put the calibrated
       code there, 0, at 1.127 V, where the branch drifts -2.4 %. Code 7
       falls to 0.850 V, where it drifts +41 %, and stays listed as
       enalp:miss:branch_drift_ff_crossing.
     - Fixed for the calibrated code. The code 7 case is listed.
   * - 17
     - A settling time held to 1 % of the period needs a time step well
       below 1 % of the period. At a 50 ns step the periods of a 235 kHz
       ring scatter by about 1 %, and one brown-out run read 120 us where a
       5 ns step gives 8.8 us.
     - low
     - The start-up bench steps at 20 ns at most, 0.3 % to 0.5 % of the
       period. In a plain ngspice run at tt with that step the periods spread by
       0.56 % peak to peak.
     - The start-up bench's figures agree with the review's 10 us ramps
       within 0.2 us at ss_cold, ss_hot and ff_hot (doc/vco.rst, Results).
     - Fixed in the bench.

The change of the PTAT trim (RB as four parallel strings, the triode pair and
the full-current copy) went through the same review, by a reviewer given the
specification, the plan and the change alone, with plain ngspice runs at the
corners and crossings. Start-up at every code and corner, the triode pair at
low supply, tuning_low at ff_hot with code 7 (106.6 kHz), tuning_high with
code 0 and the supply current (at most 1.03 uA at ff, res high, 100 C) held.
Rows 18 to 23 are its result.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 18
     - At the crossing ss, 3.6 V, res and cap high the needed code is about
       8.2, past the range; code 7 gives 1.67 % p-p. At ff, 3.0 V it is
       about -0.06 and code 0 gives 0.46 %. One code moves the drift by 1.3 %
       to 3.8 %, so half a step is 0.65 % to 1.9 %, against the plan's 0.5 %.
     - medium
     - Finer steps or a wider range; three bits cannot give both.
     - Listed as enalp:miss:trim_half_step; on the extracted layout the
       tempco bench's best code at ss_cold_high_vdd drifts 0.67 % p-p
       (doc/vco.rst, Results).
     - Open for the half step, met at that crossing.
   * - 19
     - Five periods after 20 us from the DC operating point catch the ring
       still starting and read 1.45 % at tt code 3 instead of 0.12 %.
     - medium
     - Start the ring from held nodes.
     - Every bench holds the ring nodes with .ic, and the tempco bench reads
       0.118 % at tt code 3, the reviewer's settled figure.
     - Covered by the benches' start.
   * - 20
     - The PTAT copy dominates mismatch: copied current sigma 7.3 % in 40
       seeds, 1.7 % of the frequency sigma at a share of 0.23.
     - medium
     - A larger copy path.
     - ``make mc N=300`` gives 4.67 % for the copy's ratio to I_P and 1.98 %
       for f; listed as enalp:miss:ptat_copy_mismatch.
     - Open. mc_sigma holds.
   * - 21
     - The 10/19/38 strings are not exactly binary, so the step from code 3
       to 4 is about 25 % smaller than its neighbours.
     - low
     - Strings of 10, 20 and 40 segments.
     - The study's end drifts by code (doc/tempco.rst).
     - Open.
   * - 22
     - An off switch leaks 65 pA at ff, 3.6 V, 100 C, 1 % of I_P at code 0,
       only when hot.
     - low
     - A longer switch.
     - None yet.
     - Open.
   * - 23
     - A core held off with sx charged stays off while the ring runs on the
       tuning current alone.
     - low
     - None; every power-up and dip restarts it.
     - The reviewer's power-up and dip runs.
     - Accepted.

Setting each oscillator bench's window and step from its expected period, and
splitting the package into subpackages, went through the same review, by a
reviewer given the requirements, the plan and the two changes, who hunted
failures at limits, on errors and at mode changes (../shared/design-review.md,
"Bench steps and package split"). Rows 24 to 28 are its result.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 24
     - A secant trial of the power bench that lands on a slower point than
       its window was sized for (200 kHz after a window for 248 kHz) holds
       fewer than five whole periods, and the search reads no oscillation.
     - high
     - Every bench runs a short record again for its measured period, and
       each trial's window comes from the hand period at its own control.
     - tests/vco/test_bench.py, test_a_trial_slower_than_its_window_runs_again
       (out at 1.3 V, tt, code 0, from the tuning run of this change, cut
       to a 248 kHz window) and test_a_power_trial_slower_than_its_window.
     - Fixed and tested.
   * - 25
     - The run at vctrl_min without the resistor step, in a window sized for
       a fast point, holds one crossing or none and is called stopped.
     - high
     - A stopped verdict stands only on a record longer than two of the
       slowest periods by hand (tuning branch off) at that corner and code;
       the run without the step takes its period from point 0.
     - test_a_slow_ring_in_a_fast_points_window_is_not_called_stopped (out
       at 0.5 V, tt, code 0, cut to the 2 us point's window),
       test_the_run_without_the_step_takes_its_period_from_the_lowest_point,
       and tests/sim/test_measure.py, test_a_stopped_ring_stands_only_over_two_slowest_periods.
     - Fixed and tested.
   * - 26
     - Point 4 (84 kHz) in a step sized from point 0 (25 kHz) reads 0.5 %
       to 1.1 % low.
     - medium
     - Each run's step comes from its own hand period, and after each run
       the step is checked against the measured period; a run with fewer
       than 200 steps a period runs again.
     - test_a_coarse_step_from_a_slower_point_runs_again,
       test_a_record_with_too_few_steps_a_period_runs_again; point 4 is in
       the convergence table (doc/vco.rst, Benches).
     - Fixed and tested.
   * - 27
     - Halving the step cannot see an error that the tolerance sets: at
       reltol 1e-4 the 248 kHz point reads the same at 100 ns and 500 ns.
     - medium
     - Each table point is compared with one tight run (5 ns, reltol 1e-5).
     - ``make convergence`` (doc/vco.rst, Benches).
     - Fixed.
   * - 28
     - After the package split, the Makefile's ``$(wildcard enalp/*.py)``
       sees no generator, so a fault's patched copy does not rebuild its GDS
       and drc judges the unpatched view.
     - high
     - The source list, ``$(wildcard enalp/*.py enalp/*/*.py)``, covers
       every subpackage.
     - ``touch enalp/primitives/mos.py; make -n all`` lists the build of
       the GDS and netlists; signoff's faults step catches
       guard_ring_spacing with drc (CI at the split).
     - Fixed.

The oscillator's floorplan went through the same review before any drawing,
by a reviewer given the requirements, the plan and a first floorplan. That
floorplan placed the ring's MIM array in a top row, the six stages abutted
at a 34 um pitch in ring order with the ring closed by a 136 um met2 return
from n5 to the first stage, the bias cells stacked in a 35 um bottom row
under one 410 um row of the triode chain, met3 rails for sp and nb along the
stage row, and met4 supply straps over every row. Wire capacitance was taken
from Magic's sky130A.tech (a 0.14 um met2 wire holds 78 aF/um typical and
95 aF/um at the high corner), and each figure is a shift between two of the
reviewer's ngspice runs of the schematic with the wires added as
capacitors. Rows 29 to 38 are its result, with their state after the layout was drawn
and judged on its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 29
     - The return wire and the unequal routes to the MIM units load the
       ring nodes with 4.4 fF to 19.2 fF (n5 the worst) on a 57.1 fF node
       at ss with cap high. tuning_high at ss_hot, code 0, falls by 13.8 %
       with typical wires and 16.3 % with high-corner wires, which puts the
       schematic's 312.4 kHz at about 261.5 kHz against the 260 kHz limit.
     - high
     - Stages turned by 90 degrees and placed s1 s5 s2 s4 s3, so that no
       ring wire spans more than two pitches (about 36 um), every ring wire
       padded to that length, and each MIM unit placed over its own stage.
       The floorplan holds a budget of 5 fF of wiring a ring node (282.6 kHz
       in the same run, about 11 % margin).
     - signoff pex, then the tuning bench on the extracted netlist at
       ss_hot; a tested function that reads each ring node's capacitance
       from the extracted netlist against the budget and the spread.
     - Fixed differently: the stages stand in one column in the order s6
       s1 s5 s2 s4 s3, so every ring net spans two pitches, and each
       node has its own 1 x 1 MIM array beside its driver. The node
       still carries 19.4 fF to 29.9 fF of wiring, 12.6 fF of it inside
       the stage cell and the array, so the unit shrank to 2 x 2 um;
       tuning_high at ss_hot reads 337.0 kHz extracted (doc/vco.rst,
       Layout and Results).
   * - 30
     - With typical wiring the ring at tt, code 3 and the table's vctrl of
       1.257 V runs 14.6 % slow, which at the 200 kHz point gives 170.7 kHz
       against mc_mean's bound of 180 kHz, if the mc bench keeps the
       schematic's vctrl.
     - high
     - The wiring of row 29, and the mc bench's vctrl found on the netlist
       that it simulates.
     - The mc bench on the extracted netlist, with the vctrl that it used
       printed.
     - Fixed: with the 2 x 2 unit the table's vctrl gives 201.5 kHz mean
       over 40 samples on the extracted netlist.
   * - 31
     - The bottom row does not fit. The stacked bias cells need 39.8 um in a
       35 um row before the 0.76 um tap spacing (diff/tap.20) at four
       well boundaries, and core_rb is 89.7 um tall.
     - high
     - Row heights derived from the cell sizes and the well and tap rules,
       and core_rb placed upright beside the output inverters.
     - A tested placement function that fails on an overlap or on a gap
       under the rule, then signoff drc.
     - Fixed: cells placed from their boxes with 2.5 um gaps and checked
       by check_floor (2 um least); core_rb upright at the left; signoff
       drc passes.
   * - 32
     - Stages of 33.67 um at a 34 um pitch leave 0.33 um between their own
       n-wells and rings, which fails nwell.8 (2.0 um) and diff/tap.20.
     - high
     - A pitch of at least 35.67 um, or a stage drawn so that abutted wells
       and rings merge. The wider pitch enters the wiring budget of row 29.
     - signoff drc on vco.
     - Fixed: the stages are stacked at a 21.5 um pitch, 5.3 um apart;
       signoff drc passes.
   * - 33
     - The sp and nb rails over the ring wires couple every node into the
       starving gates. With 1 fF a node and 4 fF from n5, the ring at
       ff_hot, code 7, 2.5 V runs 3.9 % slow and the ripple on sp grows
       from 38.8 mV to 45.8 mV peak to peak.
     - medium
     - The rails kept off the ring wires' footprint, with a vss shield
       where a ring wire must pass under them.
     - signoff pex, then the tuning bench at ss_hot and ff_hot on the
       extracted netlist.
     - Fixed in part: no rail runs over the ring's tracks, but each
       stage's pbias and nbias runs cross its own cell, and the
       extracted nodes couple to sp by 1.3 fF to 2.5 fF and to nb by 0.9
       fF to 1.7 fF; the tuning rows hold at every corner.
   * - 34
     - A 165 um out route along the bottom row, and 2 fF from o6 and out
       into sp and nb, move the duty cycle at ff_hot, code 7, from 47.54 %
       to 47.04 %. The row is still met.
     - low
     - out labelled at the edge next to inverter_out, and the buffer nets
       kept 2 um from the rails and off core_rb.
     - The tuning bench's duty at ff_hot on the extracted netlist.
     - Open in part: out runs 138 um on met4 below the ring to the right
       edge, off core_rb, and the buffer nets moved onto tracks beside
       the inverters, but the duty's low end is 45.85 % extracted (row
       42).
   * - 35
     - The MIM top plate is reached only through via3 on met4, the layer of
       the supply straps. A strap across the array adds about 0.7 fF to the
       units that it crosses and not to the others.
     - medium
     - No met4 strap over the MIM array, and each top plate brought out on
       met4 inside the array.
     - signoff drc and lvs, and the ring-node capacitance function of
       row 29.
     - Fixed: no met4 crosses an array, each array's top plates stay on
       its own met4 lanes and its spine leaves on met2; drc and lvs
       pass.
   * - 36
     - vctrl is a stored voltage in the next release. A ring wire crossing
       it (about 0.05 fF) moves it by 0.15 mV on a 1 pF hold capacitor, or
       0.02 % of frequency, and an antenna diode on the tuning gate would
       add leakage that no check reports.
     - low
     - vctrl routed on met1 without crossing ring nets, short enough to need
       no antenna diode.
     - A tuning bench variant with vctrl fed through 1 pF from a 1 Gohm
       source, on the extracted netlist.
     - Open in part: vctrl runs 23 um on met4 from the tuning device to
       the left edge and crosses no ring net; no antenna diode is drawn;
       the 1 pF and 1 Gohm bench variant is not built.
   * - 37
     - One row of the 18-device triode chain (410.6 um) sets the outline,
       which is 46 % filled.
     - low
     - The chain folded into three rows of six.
     - signoff lvs and its area figure.
     - Open: the chain stays in one row and sets the 70,840 um2 outline
       (doc/vco.rst, Layout); no row limits area.
   * - 38
     - The floorplan named the first stage's input n1, where the schematic
       has n5 (xstage0 n5 n1).
     - low
     - Nets named as in cells/vco.spice.
     - signoff lvs.
     - Fixed: the layout's nets carry the schematic's names and lvs passes.

The reviewer's deck read 2.5 % under the tuning bench at ss_hot and 13.6 %
over it at ff_hot, code 7, so only the shifts between its own runs are used.
It did not run drift, start-up, jitter, the supply sweep or the Monte Carlo
with the wiring, and found that unequal node loading moves the duty cycle
toward 50 %, not away from it.

The first extracted layout showed the ring nodes carrying far more wiring
than rows 29 to 38 allowed for, and the ring's capacitors were changed: each
node got a 1 x 1 MIM array of its own beside the stage that drives it, the
unit shrank from 4 x 4 um to 2 x 2 um so that unit and wiring make up the
schematic's node, and the hand equations gained the extracted mean wiring
as a fifth part of the node (doc/vco.rst, Layout). A reviewer given only the
specification, the change, the schematic and the extracted netlist ran
about 50 short transients of both. Its deck held the xhigh_po length at its
27 C value at every temperature, so its drift figures leave out the
resistor step that every bench applies (doc/kit.rst). Rows 39 to 45 are its
result.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - State
   * - 39
     - Drift at tt with code 7 and vctrl set for 200 kHz at 27 C reads
       2.08 % p-p over 0 to 100 C against the 2 % limit, and code 3
       8.50 %; the schematic before the change gives 2.03 % and 8.08 %.
     - high
     - None in the design: the reviewer's deck did not scale the xhigh_po
       length with temperature, so its drift lacks the resistor step. The
       tempco bench, which applies it, is the measure.
     - signoff's tempco bench on the extracted netlist at tt, ss_cold and
       ff_hot.
     - Not reproduced (Results).
   * - 40
     - The signoff corners move the MIM with the cap corner but not the
       extracted wiring, so a cap corner moves the node by +3.9 % / -3.4 %
       where it moved +10.8 % / -9.7 % before. With the wiring scaled by
       the kit's factors for its metal capacitors (1.136 and 0.862, a
       stand-in), tuning_high at ss_hot, code 0, falls from 327.4 kHz to
       308.2 kHz and f at ff_hot, code 7, 0.5 V rises from 89.3 kHz to
       95.4 kHz; both rows still hold.
     - low
     - None now; the margins hold at the stand-in's scaling.
     - The reviewer's runs with the wiring scaled.
     - Open, as a method gap of the extraction.
   * - 41
     - The schematic, the LVS reference, runs at 388.6 kHz at the design
       point against 201.8 kHz extracted, so every study or test that
       simulates it sees a ring 1.93 times too fast, mc_mean among them.
     - medium
     - ``enalp.vco.schematic.wired`` adds the mean wiring to each ring node
       for studies and tests on the schematic; signoff judges only the
       extracted netlist. The sizing study still simulates the bare
       schematic.
     - tests/vco/test_hand.py on the wired schematic; the sizing study is
       listed as enalp:miss:sizing_study_wiring.
     - Fixed for the tests, open for the sizing study.
   * - 42
     - The duty cycle at out at ff_hot, code 7, 2.5 V reads 45.64 %
       against the 45 % limit (45.58 % with the wiring scaled by 0.862),
       where the schematic gave 47.35 %. The output chain's wiring causes
       it: without the wiring on o6 to out the duty at tt rises from
       47.65 % to 48.71 %. The ring nodes stay at 49.1 % to 50.6 %.
     - medium
     - The buffer nets moved onto tracks beside the inverters (o7 and o8
       lost about half their wire, duty at tt 47.86 %).
     - The tuning bench's duty on the extracted netlist at every corner.
     - Open in part: margin under 1 point (Results).
   * - 43
     - The supply current at ff_hot, code 7, 199 kHz reads 1.205 uA
       against 0.927 uA on the schematic; without the output chain's
       wiring it reads 0.937 uA, so the slower buffer edges draw crowbar
       current. The limit is 1.5 uA.
     - low
     - As row 42.
     - The power bench on the extracted netlist.
     - Open (Results).
   * - 44
     - supply_sensitivity (stretch) reads -22.8 %/V against 1 %/V, as
       before the change (-22.0 %/V).
     - low
     - A regulated ring supply or a bias that tracks vdd, outside this
       change.
     - The supply bench.
     - Open, listed as enalp:miss:supply_sensitivity.
   * - 45
     - The hand equations' mean wiring of 22.9 fF puts their frequency
       3.7 % over the extracted block at the design point, from the
       junction capacitance that the schematic lacks, and hides n5's
       30.4 fF against 19.4 fF to 21.9 fF on the others.
     - low
     - None; the benches' windows carry 15 % of room over the hand period.
     - test_the_hand_period_follows_the_tuning_curve_within_the_windows_room
       against the extracted tuning curve.
     - Accepted.

The reviewer found no fault in the tuning range (327 kHz to 514 kHz at the
ss corners against 260 kHz, 68 kHz to 95 kHz at the ff corners against
140 kHz), the mismatch of the 2 x 2 unit (0.219 % a unit, about 0.018 % of
frequency), start-up (16.5 us at tt, 22.5 us at ss_cold), the ripple on sp
and nb (20.9 mV and 30.0 mV peak to peak against 23.5 mV and 29.5 mV before)
or jitter by hand (+2.2 %). It did not check linearity, the Verilog-A model,
a jitter run, drift at ss_cold and ff_hot, the middle trim codes or a Monte
Carlo.
