Temperature step of the xhigh_po body
=====================================

ngspice applies a model's ``tc1`` and ``tc2`` only to a plain resistor. The
body of the kit's xhigh_po resistor is an expression of its terminal
voltages, so in ngspice its value does not move with temperature, although the
kit's ``resbody`` model declares ``tc1 = -1.47e-3 - 5e-7 rs`` and
``tc2 = 2.7e-6`` about 25 C. ``enalp.sim.kit`` restores the coefficient in the copy
of the netlist that a run simulates.

``sheet_resistance(header)`` finds the res parameter file that a corner's
header includes, reads it from ``$PDK_ROOT/sky130A/libs.tech/combined/continuous``
and evaluates the body's sheet resistance ``rs`` with the header's parameters.
``body_coefficients(rs)`` evaluates ``tc1`` and ``tc2`` from the kit's model
line at that ``rs``, and ``body_factor(tc1, tc2, temp)`` gives
1 + tc1 (T - 25) + tc2 (T - 25)^2. ``rtc(header, temp)`` chains the three.

``rewrite(netlist)`` writes the length of every xhigh_po instance, of any
width, as ``l={(L-0.0592)*rtc+0.0592}``, and the deck sets ``.param rtc`` to
the body factor of its corner and temperature. The kit's length offset of
0.0592 um is kept, so that the body, and not the drawn length, moves by the
factor. The heads are plain resistors and keep their own coefficient. Because
the step is a deck parameter, a ``.control`` loop can move it with
``alterparam rtc`` and ``reset``.

The step refuses what it cannot read. A header with process Monte Carlo on
(``MC_PR_SWITCH`` other than 0) has no single ``rs``. A length must be a plain
number of um longer than the offset, because the kit's ``.option scale=1e-6``
would read ``l=20u`` as 20e-12 m. A length that is already an expression, an
instance without ``l``, a model line that is missing or does not parse, and a
``PDK_ROOT`` without sky130A all raise an error.

.. list-table::
   :header-rows: 1

   * - corner
     - rs (ohm)
     - tc1 (1/K)
     - tc2 (1/K^2)
     - body factor at 0 C
     - body factor at 100 C
   * - res low
     - 1700
     - -2.32e-3
     - 2.7e-6
     - 1.0597
     - 0.8412
   * - typical
     - 2000
     - -2.47e-3
     - 2.7e-6
     - 1.0634
     - 0.8299
   * - res high
     - 2300
     - -2.62e-3
     - 2.7e-6
     - 1.0672
     - 0.8187

The table is printed by ``tests/sim/test_kit.py::test_tc1_follows_the_sheet_resistance``.
With these factors the PTAT current n UT ln(K) / RB is 0.852 of its 27 C value
at 0 C and 1.491 at 100 C at the typical corner.

``tests/sim/test_kit.py::test_rewritten_xhigh_po_follows_a_plain_resistor_with_the_kit_coefficients``
runs one xhigh_po_0p35 of l = 20 through 1 V at 0 C and 100 C, at the typical
corner and at res high, and compares its current with a plain ngspice resistor
that carries the coefficients of the table and the xhigh_po's own resistance at
25 C. The rewritten instance agrees within 0.010 %, and without the step it
misses by 6.3 % to 18.1 %. With ``tc1`` taken as -1.47e-3 at every ``rs`` the
step misses by 2.4 % to 9.5 %, which the test also checks.
