Temperature compensation
========================

The oscillator's frequency is the summed current over the ring's own
charge per period, so three parts set its temperature drift: the tuning
branch, the PTAT current of the beta multiplier and the ring. The tuning
branch drifts downward at the 200 kHz point, the PTAT current rises by about
50 % from 0 C to 100 C, and the ring alone runs 4 % to 7 % slower at 100 C
than at 0 C for the same current. The PTAT share of the summed current that
cancels the other two differs from corner to corner, and the 3-bit trim of RB
picks it. Calibration then restores 200 kHz through vctrl, so every code has
its own control voltage and its own branch drift.

The figures of this chapter are the schematic's. They come from the tempco
bench at the three corners of the temp_drift row when signoff judged the
schematic (``signoff run signoff/vco.toml`` at commit 3bbf894, on a shared
machine), from the same bench at the
crossings (``signoff sim signoff/crossings/vco.toml tempco --corner NAME``)
and from ``python3 -m enalp.vco.study`` on each of those runs' logs (``make
study`` and ``make vco-crossings``). The study runs an operating point at 0,
25, 50, 75 and 100 C at each code's calibrated vctrl, with the resistor step
at every temperature, and reads the tuning device, the PTAT copy, the summing
diode and the core mirror. The codes to use on the block are those of
doc/vco.rst, Temperature drift, which the same bench gives on the extracted
layout.

Tempco bench
------------

For each code the bench finds vctrl for 200 kHz at 27 C by a secant search
within 0.5 %, starting on the line through the two codes below it, and then
takes the frequency at 0 C and 100 C. The two codes with the least
peak-to-peak over 0, 27 and 100 C are run again at 25, 50 and 75 C, and the
better of the two over all six temperatures is the best code. The xhigh_po
body factor is set for every temperature inside the deck
(``benches/vco/tempco.sp``), which runs up to five transients, each in a
window set by its expected period (doc/vco.rst, Benches).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - drift_pp_pct
     - peak-to-peak frequency of the best code over f_target, in %
   * - best_code
     - the best code; a comment line names a best code at the end of the range
   * - vctrl_v
     - the best code's calibrated control voltage
   * - sag_pct
     - how far f(50 C) lies below the line from f(0 C) to f(100 C), in % of f_target
   * - drift_no_step_pct
     - the best code's peak-to-peak at 0, 50 and 100 C without the resistor step
   * - branch_cold_na, branch_hot_na, branch_drift_pct
     - the tuning branch's current at vctrl_v at 0 C and 100 C, and its change

Results
-------

.. list-table:: Best code at each corner
   :header-rows: 1

   * - corner
     - best code
     - vctrl (V)
     - p-p (%)
     - sag (%)
     - p-p without the step (%)
     - branch drift (%)
   * - tt
     - 3
     - 1.2575
     - 0.118
     - -0.107
     - 8.12
     - -6.56
   * - ss_cold
     - 6
     - 1.3382
     - 0.588
     - 0.046
     - 9.47
     - -8.82
   * - ff_hot
     - 1
     - 1.1746
     - 0.992
     - -0.261
     - 6.08
     - -3.79
   * - ss, 3.0 V, res and cap low (crossing)
     - 1
     - 1.2318
     - 1.327
     - -0.049
     - 8.32
     - -6.01
   * - ff, 3.0 V, res and cap low (crossing)
     - 0
     - 1.1266
     - 0.419
     - -0.286
     - 6.49
     - -2.44
   * - ff, 3.6 V, res and cap high (crossing)
     - 5
     - 1.3043
     - 0.359
     - -0.050
     - 8.59
     - -6.64

Every corner meets the 2 % row, and every crossing too. Without the
resistor step every corner would read 6 % to 9.5 %, because RB's own
coefficient is then missing from I_P.

Share each corner needs
-----------------------

The end drift of a code is f(100 C) - f(0 C) over f_target. It rises with
the code at every corner, and the share that the corner needs is the PTAT
copy over the summing current at 25 C where the end drift crosses zero,
interpolated between neighbouring codes.

.. list-table:: End drift (%) by code
   :header-rows: 1

   * - code
     - tt
     - ss_cold
     - ff_hot
     - ss, res low
     - ff, 3.0 V
     - ff, res high
   * - 0
     - -7.72
     - -13.31
     - -1.99
     - -4.98
     - 0.27
     - -8.61
   * - 1
     - -4.99
     - -10.66
     - 0.99
     - -1.33
     - 3.85
     - -6.53
   * - 2
     - -2.64
     - -8.31
     - 3.81
     - 1.97
     - 7.37
     - -4.52
   * - 3
     - -0.02
     - -5.89
     - 6.24
     - 5.19
     - 10.54
     - -2.77
   * - 4
     - 1.95
     - -4.25
     - 8.44
     - 7.07
     - 12.97
     - -1.41
   * - 5
     - 3.92
     - -2.63
     - 10.58
     - 9.89
     - 15.59
     - 0.36
   * - 6
     - 5.81
     - -0.59
     - 12.79
     - 12.12
     - 18.14
     - 1.79
   * - 7
     - 7.56
     - 1.03
     - 14.76
     - 14.29
     - 20.17
     - 3.39
   * - needed share
     - 0.229
     - 0.289
     - 0.178
     - 0.258
     - below 0.187
     - 0.201

At tt the codes give shares of 0.133 (code 0) to 0.336 (code 7). The share
of a code moves with RB (the res corner), with C and VDD through the current
that 200 kHz needs, and with the ring's own ratio of frequency to current, so
at ss_cold the codes give 0.121 to 0.304 and at ff_hot 0.152 to 0.384. The
needed share is lowest at the ff, 3.0 V crossing, whose best code is code 0,
the end of the range, with 0.42 % p-p.

The spread of the needed share comes from the tuning branch. Its drift at a
given control voltage moves little with the corner (-9.6 % at 1.330 V at
tt, -8.8 % at 1.338 V at ss_cold, -7.8 % at 1.336 V at ff with res high),
but the control voltage for 200 kHz does, from about 1.17 V at ff_hot to
1.34 V to 1.49 V at ss_cold. The branch then drifts by -3.8 % at ff_hot and
-8.8 % to -13.6 % at ss_cold, because the triode chain, with its gates on
vdd, has less gate drive and a higher resistance at ss and 3.0 V than at ff
and 3.6 V. The ring adds -4.4 % (ff_hot) to -6.8 % (ss_cold) of
its own at fixed current. This coefficient was missing from the plan, and the
first schematic's trim could not reach it (design review, row 15).

.. list-table:: Drift of the parts at the best code, 0 C to 100 C
   :header-rows: 1

   * - corner
     - share at 25 C
     - tuning branch (%)
     - PTAT current (%)
     - ring at fixed current (%)
   * - tt
     - 0.229
     - -6.56
     - 52.1
     - -5.00
   * - ss_cold
     - 0.281
     - -8.82
     - 49.2
     - -5.96
   * - ff_hot
     - 0.191
     - -3.80
     - 53.4
     - -4.36

Curvature
---------

With five temperatures the peak-to-peak of a parabola equals its sag at 50 C,
so the curvature of both currents sets a floor under the drift that no code
can remove. A beta multiplier with RB alone sags about 1.9 % at 50 C, and at
the shares above that would have added about 0.5 %. Two 0.42/20 NMOS in
triode, gates on vdd, in series with RB flatten it. Their resistance rises
with temperature while the xhigh_po body falls, so the sum is less convex and
I_P sags 0.61 % at code 0 and -0.16 % at code 7 at tt (0.63 % to -0.14 % at
ss_cold, 0.56 % to -0.32 % at ff_hot). The pair costs a few points of PTAT
slope: I_P rises 55.5 % (code 0) to 47.6 % (code 7) at tt. The tuning branch
sags -0.02 % to -0.68 % at tt and 0.47 % to -0.09 % at ss_cold, in the
opposite sense to I_P at the low codes. The best codes' frequency sags are
-0.26 % to 0.05 %, so the drift that remains is the linear part left by the
code step.

The 1.9 % of the plain beta multiplier and the effect of one, two and four
triode devices (0.79 %, 0.01 % and -1.00 % at tt, code 7 of a trial table)
come from prototype runs outside the project, in plain ngspice with the
resistor step, that are not in the repository.

Trim segments
-------------

RB is four parallel strings of 0.35 x 80 um xhigh_po segments from the
triode pair to vss (cells/vco_sizes.toml, core_rb). The string of 11
segments is always in circuit. The strings of 10, 19 and 38 segments each
have an NMOS switch (1/0.5) to vss, on trim2, trim1 and trim0, and a bit high
switches its string in. The conductance of RB therefore rises in nearly equal
steps from code 0 to code 7, and so does the share, which keeps the steps in
end drift nearly equal across the range. The shorting switches of a series
string, as in the first schematic, give equal steps in RB, and the share
steps at the top of the range would have been about twice those at the
bottom.

The strings are sized so that codes 0 and 7 lie outside the needed shares of
tt, ss_cold and ff_hot with about two thirds of a code to spare at each end, and the
range is about 2.5:1 in share. That range leaves a step of 1.6 % to 3.0 % in
end drift, so half a step adds up to 1.5 % p-p (ff_hot, between codes 0 and
1), against the 0.5 % that the plan sets for it. Reaching 0.5 % needs steps
of about 1 %, and code 0's end drift spans 11.3 points between ss_cold and
ff_hot, which would take about 12 codes. The half-step
figure is therefore listed in signoff/pending (enalp:miss:trim_half_step)
with its best value. The temp_drift row itself holds, with the worst best
code at 0.99 % p-p.

The top code's PTAT floor sets tuning_low at ff_hot: 106.4 kHz at vctrl_min
with code 7, against 140 kHz (the run named above). The supply current there
is 0.945 uA with code 7, against 1.5 uA.

Crossings
---------

The tuning, power, start-up and tempco benches were run once at three
crossings outside CI (``signoff sim signoff/crossings/vco.toml BENCH --corner
NAME``, corners in signoff/crossings/vco_corners.toml, at commit 3bbf894).
Every row holds there. The fourth crossing, the slowest ring at vctrl_min
(doc/vco.rst, Slow corners), was run at f6b8f78 with the same benches. Its
tempco run fails: ngspice prints an expression error in one Newton iteration
of code 6 at 50 C, and the bench fails on every error line. The case is
listed as enalp:miss:tempco_expression_error, and design review row 18 gives
that crossing's needed code from the study.

.. list-table::
   :header-rows: 1

   * - crossing
     - f_low, code 7 (kHz)
     - f_high, code 0 (kHz)
     - non-linearity (%)
     - duty (%)
     - supply, code 7 (uA)
     - start-up (us)
     - temp drift (%)
   * - ss, 0 C, 3.0 V, res and cap low
     - 82.2
     - 541.9
     - 2.33 to 2.39
     - 46.63 to 50.04
     - 0.571
     - 18.8
     - 1.33 (code 1)
   * - ff, 100 C, 3.0 V, res and cap low
     - 126.6
     - 480.5
     - 2.34 to 3.45
     - 46.58 to 48.76
     - 0.724
     - 16.7
     - 0.42 (code 0)
   * - ff, 100 C, 3.6 V, res and cap high
     - 71.4
     - 382.8
     - 0.58 to 0.85
     - 47.48 to 48.99
     - 1.018
     - 13.5
     - 0.36 (code 5)
   * - ss, 0 C, 3.6 V, res and cap high
     - 42.1
     - 410.2
     - 1.11 to 1.14
     - 47.90 to 49.69
     - 0.842
     - 20.0
     - no figure

The ff, 3.0 V crossing is the tight one. Its best code is code 0, the end of
the range, and code 7 leaves 13 kHz of margin on tuning_low. With code 7 its
200 kHz point falls to 0.850 V, where the tuning branch drifts upward by
41 % over 0 C to 100 C. That code is never the calibrated one there, but it
is the case of design review row 16, and it stays listed as
enalp:miss:branch_drift_ff_crossing.
