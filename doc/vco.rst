Retention oscillator
====================

The block ``vco`` is a five-stage current-starved ring that runs at 200 kHz
from a stored control voltage. A tuning branch turns the control voltage into
a current, a beta multiplier adds a PTAT share to it at a PMOS summing diode,
and that one current is mirrored into the PMOS starving device of every stage
and, through an NMOS bias branch, into every NMOS starving device. Each ring
node carries one cap_mim_m3_1 unit, so the frequency follows
f = I / (5 C VDD), where I is the starving current and C the capacitance of a
node. A sixth stage on the same bias and three inverters drive the output.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 3.0 V to 3.6 V, 3.3 V nominal
   * - vss
     - supply
     - ground and substrate
   * - vctrl
     - analog input
     - control voltage, 0.5 V to 2.5 V, gate of the tuning device only
   * - trim0, trim1, trim2
     - digital inputs
     - RB trim code, static, full-swing CMOS levels; a high bit switches in
       its string of RB and raises the PTAT share
   * - out
     - output
     - clock, full swing, for a load of 50 fF

Schematic
---------

The schematic is written from one table. ``cells/vco_sizes.toml`` lists each
cell with its generator's parameters and the nets of each of its instances,
and ``python3 -m enalp.vco.schematic`` (or ``make schematic``) writes
``cells/vco.spice`` from it, with the subcircuit of every cell as its
generator writes it. The block therefore holds only instances of the
primitives, with no ideal element and no ``m=``. A unit test rebuilds the file
and compares it with the committed one.

.. list-table::
   :header-rows: 1

   * - part
     - devices (W/L in um)
     - current at 200 kHz, tt
   * - tuning branch
     - NMOS 2/2 (gate vctrl), six xhigh_po segments 0.35 x 20, eighteen
       NMOS 0.42/20 in series with their gates on vdd
     - 75 nA
   * - beta multiplier
     - NMOS pair of 4/8 units, K = 8, in the source of the larger side two
       NMOS 0.42/20 in triode (gates on vdd) and then RB; PMOS mirror of 1/20
       units with copies for the PTAT output and the start-up
     - 2 x 21 nA
   * - RB and its trim
     - four parallel strings of xhigh_po segments 0.35 x 80: 11 segments
       always in, 10, 19 and 38 segments each switched to vss by an NMOS
       1/0.5 on trim2, trim1, trim0
     - none in the switches' gates
   * - PTAT copy
     - NMOS diode of two 0.42/20 in series and a copy of two in series, so
       the core current joins the summing node
     - 22 nA
   * - summing diode and NMOS bias branch
     - PMOS and NMOS stacks of two 2/20 units, each at half the starving
       current
     - 2 x 100 nA
   * - ring and sixth stage
     - ps 2/20, pi 4/0.5, ni 0.42/6, ns 2/20; one MIM unit 2 x 2 on each ring
       node, in an array of its own (Layout below)
     - I = 200 nA while a node charges
   * - output inverters
     - 0.42/20 both devices, then 1/4 and 0.42/4, then 2/1 and 1/1
     - see Output buffer
   * - start-up
     - PMOS injector 1/1 from vdd into the pair's diode, gate on sx; one MIM
       unit from sx to vss
     - none after start-up

The summing diode and the NMOS bias branch run at half the starving current
because their devices are stacks of two starving units in series, which saves
about 200 nA against a 1:1 copy. The starving devices are 2 um wide, the
finger of the mirror units that bias them, so a quarter-width device still has
a legal width for the fault below. All copies are plain mirrors (Mirror form
below).

The start-up node sx starts at zero with the supply, so the injector conducts
and lifts the pair's diode until the core's own copy has charged sx to vdd.
The injector then carries no current. The node only discharges when the
supply goes away, so a core that stopped after power-up would not be
restarted.

The xhigh_po body has a temperature coefficient that ngspice does not apply,
so every bench scales the length of each xhigh_po instance for its own
temperature before it runs (doc/kit.rst). The tuning bench prints f_low with
and without this step: at ff_hot the step raises f_low by 15 % (58.2 kHz
against 50.6 kHz with trim code 7), which matches the 16 % of the design
review.

Layout
------

``python3 -m enalp.vco.layout`` (``make build/vco/vco.gds``) draws the top
cell ``vco`` from the same table, so a change of sizes rebuilds the schematic
and the layout together. The top cell places one instance of each primitive
cell, drawn by its generator in its own tap ring, and routes between them. It
draws no device of its own. Each primitive brings its ports out as met3
columns (resistor arrays as met2 stubs, capacitor arrays as met3 spines). The
router joins them with met4 runs to one vertical met3 track a net, so only
met1 to met4 are used and met5 stays free. Each cell's tap ring is tabbed on
met1 to a via stack and run on met4 to the nearest vdd or vss track. The power
tracks are joined over the top of the cell.

.. figure:: vco_floorplan.png

   The top cell, drawn by ``python3 -m enalp.primitives.figure
   build/vco/vco.gds vco doc/vco_floorplan.png --width 1600``.

The floorplan has four columns over the tuning chain, which runs along the
bottom edge:

- the tuning device and its resistor at the left edge, with RB and its trim
  switches above them;
- the beta multiplier's pair, mirror and triode pair, the PTAT copy, the
  summing diode and the NMOS bias branch, stacked with their ports at the
  right, and the start-up cells above them;
- the routing channel, with a track for every bias net and for vdd and vss;
- the ring: the output inverters, then the six stages in the order s6, s1,
  s5, s2, s4, s3 from the bottom, so that every ring net spans two stage
  pitches, and right of the ring's own channel one 2 x 2 um MIM array for
  each node beside the stage that drives it.

.. list-table::
   :header-rows: 1

   * - port
     - metal and edge
   * - vctrl, trim0, trim1, trim2
     - met4, left edge
   * - out
     - met4, right edge
   * - vdd, vss
     - met4, over the top edge

The floorplan keeps every pair of cells at least 2 um apart (nwell.8 between
their wells), which ``enalp.vco.layout.check_floor`` enforces before drawing.
A cell that the table holds and the floorplan does not place is put in a row
above the rest, so a fault patch that adds a cell still builds.
``python3 -m enalp.primitives.layout_check --block cells/vco_sizes.toml
build/vco/vco.gds`` (part of ``make layout``) checks each placed cell as its
generator's kind, every device of the flattened block for its closed ring of
the right type, and the top cell for devices of its own.

.. list-table:: Area by part (``python3 -m enalp.vco.layout --report``)
   :header-rows: 1

   * - part
     - area of its cells (um2)
   * - tuning branch
     - 1899
   * - beta multiplier and trim
     - 6802
   * - start-up
     - 415
   * - bias copies
     - 1918
   * - ring stages
     - 3270
   * - ring capacitors
     - 858
   * - output inverters
     - 385
   * - wiring and space
     - 55294
   * - outline
     - 70841

The outline is set by the tuning chain's single row of eighteen 0.42/20
devices (410.6 um). Folding it into three rows (design review, case 37) would
leave the ring column and the 172 um pair as the widest parts.

Ring-node capacitance
~~~~~~~~~~~~~~~~~~~~~

The first layout carried one 1 x 5 MIM array with 4 x 4 um units, and
extraction gave each ring node 34 fF to 42 fF of wiring on top of the
schematic's 53 fF. The block then ran at 130.4 kHz at the design point at tt
against 200.2 kHz on the schematic. Three parts make up the wiring of a
node: the stage cell's own input column, which runs the stage's full height
and crosses every track of both rows (9.4 fF for the input and output of one
stage, read from the stage cell extracted alone), the MIM array's lanes and
shields (6.1 fF a node in a 1 x 1 array, 9.3 fF to 11.4 fF in the 1 x 5
array) and the routing. The ring therefore has one 1 x 1 array for each node,
placed beside the stage that drives it, and the unit shrinks to 2 x 2 um
(9.25 fF), so that unit and wiring make up the schematic's node. With it the
extracted block runs at 201.8 kHz at the design point at tt. The hand
equations carry the extracted mean wiring as a fifth part of the node
(``[design] ring_wiring`` in the sizes table, 22.9 fF), so their periods, and
with them the benches' windows, follow the extracted block.

.. list-table:: Wiring of each ring node (fF), extracted by ``signoff extract signoff/vco.toml vco`` and read by ``python3 -m enalp.vco.nodes``
   :header-rows: 1

   * - node
     - extracted
     - hand sum
     - routed met3 / met4 (um)
   * - n1
     - 21.44
     - 19.8
     - 53.6 / 33.2
   * - n2
     - 21.85
     - 19.8
     - 52.4 / 35.2
   * - n3
     - 19.42
     - 17.3
     - 21.0 / 37.2
   * - n4
     - 21.44
     - 19.3
     - 42.5 / 39.2
   * - n5
     - 30.40
     - 27.6
     - 42.5 / 55.0

The hand sum adds the driving stage's output (2.25 fF) and each receiving
stage's input (7.11 fF), both from the stage cell extracted alone, the 2 x 2
array's spine and lanes (3.22 fF, the array extracted alone), and the routed
wire at Magic's area and fringe coefficients to substrate for a 0.4 um wire
(86.9 aF/um on met3, 76.7 aF/um on met4). It lies 8 % to 11 % under the
extracted figure, which also holds the coupling at crossings and via pads.
n5 carries the sixth stage's input as well, and n3 the shortest track. The
schematic holds none of this wiring.

Benches
-------

Each bench is an ngspice deck in ``benches/vco`` that ``enalp.vco.bench`` runs as
a signoff command. The runner reads the corner from signoff's environment,
writes the netlist with the resistor step, runs the deck with one thread in
the run folder and computes the figures with ``enalp.sim.measure``. Every
transient starts from the operating point with the ring nodes held by ``.ic``
and then released, except the power-up run of the start-up bench. The
transients run at reltol 3e-4, the power bench's at 1e-4 for its mean
supply current, and the start-up bench's, whose figure is a settling time to
1 %, at the default of 1e-3. A deck that loops over several runs is split over
the cores that the bench may use, each part in a run folder of its own.

Each transient's length and largest step follow the period that the hand
equations give at its control, code, supply and temperature
(``enalp.vco.hand.ring_period``: the PTAT copy and the tuning current summed and
doubled into the starving devices, f = I / (5 C VDD)). These periods lie
within 8 % of the simulated ones at every corner and at both trim ends. A run
skips its first 6 us, in which the bias settles from the held start with a
time constant of about 1.2 us (at tt the first whole period after 6 us lies
within 0.002 % of the last at 248 and 497 kHz), and ends at the sixth rising
crossing of out after that: a ``.meas`` of the crossing with ``.options
autostop`` stops it. Its stop time only bounds a ring
up to 50 % slower than expected. The start-up bench's two runs go to their
stop times, because in ngspice 45 autostop ends a run started with ``uic`` at
its first time point. The largest step gives 200 steps a period to a ring up
to 10 % faster. Frequency and duty cycle are taken between rising crossings of
VDD/2 at out over the five whole periods after the first 6 us.

``enalp.sim.measure.ring`` sorts each record in one of three ways. A ring has
stopped when no rising crossing follows the first 6 us, or when the record
runs on more than two periods past its last crossing. A record of a ring that
still runs but holds fewer than five whole periods is short. A record is run
again, with the others of its deck that need it, for its measured period when
it is short or when its period holds fewer than 200 largest steps, and for the
slowest period by hand (the tuning branch off) when it has stopped within two
such periods. A record takes three transients at most, and the bench prints
each rerun with its reason. Only a running record gives a frequency and a duty
cycle. A stopped ring over two slowest periods, a record with one rising
crossing after three runs and a record still short after three runs give no
figure, and the row fails.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - transients for one corner and code
   * - tuning
     - vctrl_min, vctrl_max and 20 % to 80 % of the range in 5 % steps, each
       in its own window, then vctrl_min without the resistor step in the
       window of point 0's measured period
     - 16, and one more for each record run again
   * - power
     - secant search of vctrl for 200 kHz within 0.5 %, from the hand
       equations' control for 200 kHz with a Newton step along their slope,
       the mean supply current over whole periods of the last run, then the
       tuning branch's current at that vctrl at 0 and 100 C
     - 1 to 4, and two operating points
   * - startup
     - a 10 us supply ramp from zero with every node at zero, running past
       the specification's 100 us bound on settling for seven periods, then
       the same block from its conducting operating point, at the design
       table's vctrl = 1.257 V and trim code 3
     - 2
   * - tempco
     - for each code a secant search for 200 kHz at 27 C, from the line
       through the two codes below it (the hand control for the first code,
       the hand step for the second) with a Newton step along the hand slope,
       then 0 and 100 C; the best two codes also at 25, 50 and 75 C, and the
       best code at 0, 50 and 100 C without the resistor step
       (doc/tempco.rst); at tt, ss_cold and ff_hot
     - 35 to 38 at the three corners, and two operating points
   * - mc
     - one transient at the design table's vctrl and code, with the operating
       currents of the mismatch budget's groups; 40 fixed-seed samples at tt
     - 1 a sample
   * - supply
     - the design table's vctrl and code at 3.0, 3.3 and 3.6 V; prints the
       stretch figure (f(3.6 V) - f(3.0 V)) / (0.6 V f(3.3 V))
     - 3
   * - jitter
     - the design table's vctrl and code at tt: the operating point, .noise
       of the bias nodes and of one stage held at its switching point, then
       100 periods with trnoise sources sized from it (Period jitter below)
     - 1, an operating point and three .noise sweeps

The start-up bench prints settle_us only when the core is conducting at the
operating point and both runs end within 1 % of the same frequency. The
planted dead core (below) fails the row for that reason.

signoff runs the benches on the netlist that Magic extracts from the layout,
which is flat: one subcircuit vco with its devices renumbered and the inner
net n of instance x1 named x1_n. The benches that read devices (power, tempco,
mc and jitter) find each transistor of the schematic cells/vco.spice in it by
model, length, gate, body and its drain and source in either order
(``enalp.vco.bench.counterparts``). A wide device drawn as fingers and a set of
parallel devices take every line of their group, whose widths must add up to
the schematic's, and a probe that needs one device fails on such a group. On a
line drawn with drain and source the other way round ngspice gives the same
[id], gm, gds and gmbs, a negative vds and vgs taken from the drain. The
currents are read as magnitudes, and the jitter bench takes vgs from the end
that acts as the source.

The chosen step and count were compared with a tight run of the same point,
with a 5 ns largest step, reltol 1e-5 and 20 us of settling (``make
convergence`` at commit 1c6ffa7, tt, code 0 for the tuning points, the design
table's point otherwise). The start-up reference runs at reltol 1e-4, because
at 1e-5 the power-up from zero stops at 10 ps on too small a step. Halving the
step alone cannot show an error that the tolerance sets, which is why the
reference is a separate tight run. The bounds are 0.1 % in frequency, 0.1
point in duty and 0.02 point in drift.

.. list-table::
   :header-rows: 1

   * - point
     - figure
     - chosen
     - step halved
     - count doubled
     - tight run
     - chosen against tight
   * - tuning, 0.5 V
     - f (kHz)
     - 25.3818
     - 25.3890
     - 25.3774
     - 25.3889
     - -0.028 %
   * - tuning, 0.5 V
     - duty (%)
     - 49.364
     - 49.382
     - 49.374
     - 49.374
     - -0.010 point
   * - tuning, 0.9 V (point 4)
     - f (kHz)
     - 84.3716
     - 84.3953
     - 84.3574
     - 84.3531
     - +0.022 %
   * - tuning, 0.9 V
     - duty (%)
     - 49.161
     - 49.169
     - 49.185
     - 49.192
     - -0.030 point
   * - tuning, 2.5 V
     - f (kHz)
     - 496.899
     - 496.878
     - 496.908
     - 496.805
     - +0.019 %
   * - tuning, 2.5 V
     - duty (%)
     - 48.027
     - 48.026
     - 48.030
     - 48.031
     - -0.004 point
   * - design point at reltol 3e-4 (mc, supply)
     - f (kHz)
     - 200.207
     - 200.221
     - 200.207
     - 200.188
     - +0.010 %
   * - design point at reltol 3e-4
     - duty (%)
     - 48.859
     - 48.857
     - 48.861
     - 48.864
     - -0.005 point
   * - design point at reltol 3e-4
     - supply current (uA)
     - 0.7288
     - 0.7316
     - 0.7300
     - 0.7175
     - +1.6 %
   * - design point at reltol 1e-4 (power)
     - f (kHz)
     - 200.164
     - 200.207
     - not run
     - 200.188
     - -0.012 %
   * - design point at reltol 1e-4
     - supply current (uA)
     - 0.7192
     - 0.7187
     - not run
     - 0.7175
     - +0.24 %
   * - design point, 0 / 27 / 100 C (tempco)
     - drift (% p-p)
     - 0.067
     - 0.081
     - 0.068
     - 0.080
     - -0.013 point
   * - start-up
     - settling (us)
     - 16.096
     - 16.094
     - 16.096
     - 16.107
     - -0.011 us

Every frequency, duty and drift holds its bound. At reltol 3e-4 the output's
fast edges move the mean supply current 1.6 % above the tight run, so the
power bench runs at reltol 1e-4, where it reads 0.24 % above. The reltol 1e-4
rows come from the power deck run at the design point with the chosen and the
halved step in the convergence run's folder, after the power deck moved to
1e-4.

The table below gives each bench's work before and after the windows were
set by the expected period, from two CI runs on cores 0 and 1 of the same
shared machine: at commit 884abd9 (fixed windows, 100 ns and 50 ns steps at
the default reltol except power) and at commit 4ea95fe. Points are the time
points written; for power and tempco before, they are estimated from the last
record of each search, which is all that the old bench kept. Core-seconds are
the sum of the benches' runtime_s over all corners and samples.

.. list-table::
   :header-rows: 1

   * - bench
     - transients before / after
     - simulated (ms) before / after
     - points before / after
     - core-s before / after
   * - tuning
     - 160 / 160
     - 21.80 / 7.11
     - 259 296 / 284 519
     - 1651 / 1447
   * - power
     - 31 / 24
     - 2.17 / 0.81
     - about 90 500 / 40 507
     - 668 / 215
   * - tempco
     - 134 / 111
     - 9.38 / 3.65
     - about 195 100 / 185 618
     - 1035 / 926
   * - mc (40 samples)
     - 40 / 40
     - 2.80 / 1.31
     - 58 329 / 66 597
     - 353 / 346
   * - supply
     - 15 / 15
     - 1.05 / 0.51
     - 21 885 / 25 889
     - 128 / 134
   * - startup
     - 10 / 10
     - 1.80 / 1.11
     - 91 231 / 53 275
     - 356 / 205
   * - jitter
     - 1 / 1
     - 0.61 / 0.61
     - not counted
     - 178 / 210

The finer step costs about as much as the shorter windows save, so the spec
group's core time fell by 20 % only, and the tuning bench, which the
starving_nmos_quarter fault runs again at every corner and code, still holds
most of it. The vco spec group took 2284 s before and 1849 s after, and its
faults 1290 s and 1830 s; the fault's quarter-width NMOS stretches the falling
edges, so its windows end later than the hand period plans, and signoff runs
each fault's benches on one worker, so its ten tuning runs held one core for
1830 s while the other had finished the dead-core fault after 500 s. A deck's
runs are therefore split over the cores that the bench may use, each part in
a run folder of its own (part_1, part_2), which took the tuning bench at tt,
code 0 from about 124 s to 83 s on two cores with the same figures. CI at
commit ef676ab, on cores 0 and 1 with the rest of the machine idle, took
3037 s in all: 168 s for the unit tests on two pytest-xdist workers, 1687 s for
the vco spec group and 953 s for its faults, against 4084 s (299 s, 2284 s and
1290 s) at 884abd9 on a shared machine.

Results
-------

Extracted layout
~~~~~~~~~~~~~~~~

Every row of the specification is judged on the netlist that signoff
extracts from the layout. The table gives each row's worst figure after
extraction, from ``signoff run signoff/vco.toml`` at commit 7bb415d on cores
2 to 7 of a shared machine (spec 738 s, faults 648 s), beside the
schematic's worst figure from the CI run of f400099 with the 4 x 4 um unit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - extracted, worst
     - where
     - schematic, worst
   * - tuning_low
     - at most 140 kHz
     - 100.74 kHz
     - ff_hot, code 7
     - 106.6 kHz
   * - tuning_high
     - at least 260 kHz
     - 337.02 kHz
     - ss_hot, code 0
     - 312.4 kHz
   * - nonlinearity
     - at most 5 %
     - 2.80 %
     - ss_hot, code 7
     - 2.83 %
   * - duty_cycle
     - 45 % to 55 %
     - 45.85 % to 49.47 %
     - ff_hot, code 7 (low end)
     - 47.30 % to 50.05 %
   * - supply_current
     - at most 1.5 uA
     - 1.149 uA
     - ff_hot, code 7
     - 0.943 uA
   * - temp_drift
     - at most 2 % p-p
     - 1.30 %
     - ff_hot
     - 0.89 %
   * - mc_sigma
     - at most 4 %
     - 2.24 %
     - tt, 40 samples
     - 2.48 %
   * - mc_mean
     - 180 kHz to 220 kHz
     - 201.46 kHz
     - tt, 40 samples
     - 200.02 kHz
   * - startup
     - at most 100 us
     - 23.2 us
     - ss_cold, trim code 3, vctrl 1.257 V; lower codes and lower control
       voltages start more slowly
     - 21.7 us
   * - supply_sensitivity (stretch)
     - at most 1 %/V
     - 25.0 %/V
     - ss_cold
     - 23.6 %/V
   * - period_jitter (stretch)
     - none
     - not measured
     - tt
     - 2.89 ns

The wiring that the cap corners do not move widens the tuning range at ss
and narrows it at ff. The duty cycle loses about 1.5 points and the supply
current gains up to 0.2 uA, both from the slower edges of the output chain
on its extracted wiring (design review, rows 42 and 43). The jitter bench
stops on the extracted netlist because the summing node's noise no longer
fits white and flicker parts within 20 % up to 100 kHz
(enalp:miss:jitter_fit_extracted). Faults starving_nmos_quarter and
startup_dead_core are caught on the extracted netlist, and ptat_open by lvs.

The crossings of signoff/crossings/vco_corners.toml were run once on the
extracted layout outside CI (``make vco-crossings`` at commit 8cfc2ee, and after
its study step stopped, ``signoff sim signoff/crossings/vco.toml tempco`` and
``tuning`` for the other three). Every measured row holds. The tempco bench
stops at ff_passives_high on the xhigh_po expression error of
enalp:miss:tempco_expression_error, which now appears there instead of at
ss_cold_high_vdd, and ``enalp.vco.study`` cannot read the tempco bench's code
lines (enalp:miss:study_tempco_format).

.. list-table::
   :header-rows: 1

   * - crossing
     - temp_drift (% p-p)
     - tuning_low (kHz)
     - tuning_high (kHz)
     - nonlinearity (%)
     - duty (%)
   * - ss_passives_low
     - 0.60
     - 78.3
     - 525.4
     - 2.04
     - 46.18 to 49.28
   * - ff_hot_low_vdd
     - 1.20
     - 120.2
     - 463.2
     - 2.85
     - 45.50 to 47.85
   * - ff_passives_high
     - not measured
     - 77.0
     - 415.2
     - 0.83
     - 46.29 to 47.89
   * - ss_cold_high_vdd
     - 0.67
     - 45.5
     - 451.9
     - 1.38
     - 47.07 to 49.09

Schematic
~~~~~~~~~

The figures below are the schematic's, from the CI run of commit 4ea95fe on
cores 0 and 1 of a shared machine, except the supply current, the vctrl for
200 kHz and the branch drift, which come from ``signoff sim signoff/vco.toml
power`` after the power deck moved to reltol 1e-4, with the sizes that CI
signs off. Every row holds at every corner with trim codes 0
and 7. Each bench prints its own run time (runtime_s), and CI prints the time
of each signoff group; the shared machine's times are not a measure of CI.

.. list-table::
   :header-rows: 1

   * - corner, code
     - f_low (kHz)
     - f_high (kHz)
     - non-linearity (%)
     - duty (%)
     - supply (uA)
     - vctrl for 200 kHz (V)
     - branch drift at that vctrl (% per 100 K)
   * - tt, 0
     - 25.4
     - 496.9
     - 0.95
     - 48.03 to 49.36
     - 0.689
     - 1.327
     - -9.5
   * - tt, 7
     - 65.5
     - 544.0
     - 0.97
     - 47.89 to 49.22
     - 0.749
     - 1.174
     - -1.9
   * - ss_cold, 0
     - 19.1
     - 429.7
     - 1.57
     - 48.33 to 50.05
     - 0.578
     - 1.453
     - -12.7
   * - ss_cold, 7
     - 51.5
     - 467.3
     - 1.66
     - 48.19 to 49.85
     - 0.621
     - 1.316
     - -7.9
   * - ss_hot, 0
     - 34.0
     - 312.4
     - 2.74
     - 48.00 to 49.10
     - 0.651
     - 1.599
     - -16.3
   * - ss_hot, 7
     - 78.3
     - 363.3
     - 2.83
     - 47.77 to 48.93
     - 0.715
     - 1.306
     - -7.5
   * - ff_cold, 0
     - 26.0
     - 679.3
     - 1.04
     - 47.75 to 49.13
     - 0.777
     - 1.196
     - -5.0
   * - ff_cold, 7
     - 68.1
     - 729.0
     - 1.04
     - 47.65 to 49.08
     - 0.841
     - 1.076
     - +3.3
   * - ff_hot, 0
     - 49.2
     - 494.9
     - 1.03
     - 47.48 to 48.54
     - 0.853
     - 1.211
     - -5.8
   * - ff_hot, 7
     - 106.6
     - 561.5
     - 1.06
     - 47.30 to 48.41
     - 0.943
     - 0.967
     - +16.2

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - worst
     - where
     - margin
   * - tuning_low
     - at most 140 kHz
     - 106.6 kHz
     - ff_hot, code 7
     - 24 %
   * - tuning_high
     - at least 260 kHz
     - 312.4 kHz
     - ss_hot, code 0
     - 20 %
   * - nonlinearity
     - at most 5 %
     - 2.83 %
     - ss_hot, code 7
     - 2.17 points
   * - duty_cycle
     - 45 % to 55 %
     - 47.30 %
     - ff_hot, code 7
     - 2.30 points
   * - supply_current
     - at most 1.5 uA
     - 0.943 uA
     - ff_hot, code 7
     - 37 %
   * - temp_drift
     - at most 2 %
     - 0.89 %
     - ff_hot, best code 1
     - 1.11 points
   * - startup
     - at most 100 us
     - 21.7 us
     - ss_cold
     - 78 %

The start-up times are 12.5 us (ff_cold), 16.1 us (tt), 11.6 us (ff_hot),
19.5 us (ss_hot) and 21.7 us (ss_cold) after the end of the ramp. At ff_hot
the period that starts 11.6 us after the ramp lies 0.90 % above the final
one, close to the 1 % bound; the fixed 20 ns step read it 1.12 % above, so the
settling time was one period later (15.8 us).

With code 7 at the ff corners the 200 kHz point falls below 1.1 V, where the
tuning branch drifts upward (+3.3 % at ff_cold, +15.7 % at ff_hot). Code 7
is not the calibrated code there (doc/tempco.rst), and the calibrated codes
all sit where the branch drifts downward, from -2.4 % to -13.6 %. The case
stays listed as enalp:miss:branch_drift_ff_crossing (design review, row 16).

Slow corners
~~~~~~~~~~~~

The slowest ring at vctrl_min is the one with the least PTAT current: ss,
cold, res high, with code 0 (the highest RB). The crossing ss, 0 C, 3.6 V,
res and cap high is kept in signoff/crossings/vco_corners.toml and runs with
the other crossings (``make vco-crossings``). The runs below are ``signoff
sim signoff/crossings/vco.toml tuning --corner ss_cold_high_vdd`` outside CI,
with the bench of this section, on a shared machine with other runs beside
them.

.. list-table::
   :header-rows: 1

   * - sizes
     - first record at vctrl_min, code 0
     - f_low, code 0 (kHz)
     - f_low without the step (kHz)
     - bench run time (s)
   * - before the trim change (23d743b)
     - 4 whole periods of 75.4 us, short; run again to 623.1 us
     - 13.27
     - 14.14
     - 105
   * - present (f6b8f78)
     - 5 whole periods, running, just at the count
     - 15.81
     - 16.80
     - 228

Before the two-record rule, the first row printed no f_low, and the row
failed at a corner where the ring runs. The second record was checked once
against a longer first record: the present design's 400 us record at this
corner was cut to 280 us, which left 3 whole periods, and the second run of
526 us gave 15.814 kHz, against 15.814 kHz from the whole 400 us record. The
run without the step gave 16.797 kHz against 16.799 kHz.

Mirror form
~~~~~~~~~~~

Two kinds of PMOS copy see their drain move far from their diode's. The
summing copy feeds the NMOS bias diode, whose drain sits 0.28 V to 1.81 V
below the summing diode (nb - sp), and the starving PMOS of each stage, whose
drain moves by 1.07 V to 1.30 V while its node charges. Neither ratio is a row
of the specification: the summing copy's ratio scales the frequency at a given
control voltage, which the control range and the trim absorb, and the starving
PMOS against the starving NMOS sets the duty cycle, which the duty row
measures. ``make mirror-forms`` runs the tuning, power, supply and start-up
benches on netlists with either copy cascoded (signoff/characterisation, with
enalp.vco.forms), at tt, ss_cold and ff_hot with trim codes 0 and 7, and an
excursion bench reads the drain voltages. The cascoded summing copy is a
mirror generator cell of the cascoded form, one 1/20 finger in place of two
2/20 units in series, with its bias leg fed from copies of the summed current
and of the core current. The cascoded ring puts two PMOS 1/1 fingers between
each starving PMOS and its inverter, their gates on a leg of three 2/20 and
two 1/1 fingers that sinks a copy of the summed current.

.. list-table::
   :header-rows: 1

   * - form (corner)
     - worst duty (%)
     - sensitivity (%/V)
     - idd, codes 0 and 7 (uA)
     - settle (us)
   * - plain (tt, ss_cold, ff_hot)
     - 47.27, 47.80, 46.99
     - 21.82, 23.59, 18.98
     - 0.691 and 0.751, 0.579 and 0.623, 0.853 and 0.945
     - 16.1, 21.7, 15.8
   * - summing copy cascoded
     - 52.08, 53.06, 47.13
     - 18.92, 19.64, 16.69
     - 0.833 and 0.912, 0.710 and 0.769, 1.015 and 1.137
     - 15.9, 21.8, 16.0
   * - ring PMOS cascoded
     - 47.42, 47.61, 46.43
     - 22.44, 24.29, 19.30
     - 0.796 and 0.856, 0.674 and 0.718, 0.968 and 1.061
     - 21.6, 28.1, 12.8

The cascoded summing copy removes the drain-induced gain of the plain copy,
so at the design control the ring runs at 175.4 kHz at tt against 200.0 kHz,
and the duty moves above 50 %, by as much as the plain form lies below it. It
takes 2 to 4 %/V off the supply sensitivity, still 17 to 20 times the stretch
row, because the ring's swing follows vdd whatever its current. Its bias leg
adds 19 % to 23 % to the supply current and 4.7 % of drawn area (2664 um2 against
1918 um2 for the changed cells). Biased from its own output alone, the same
block gave fewer than six periods in the 300 us start-up run at all three
corners, as design review case 11 predicts. The cascoded ring holds the
starving drain within 0.05 V to 0.12 V, but the duty, the sensitivity and the
ss_cold start-up become slightly worse, and the current rises by 12 % to
16 % and the drawn area by 6.6 %. Neither form buys a row, so the copies stay
plain. The figures come from one ``make mirror-forms`` run on the sizes of
commit 93cd385.

Hand equations
--------------

``enalp.vco.hand`` computes the block's first-order figures from the sizes table
and the kit's own model files, and ``tests/vco/test_hand.py`` compares each kind
once with ngspice on the schematic at tt, trim code 3, with the resistor step
at every temperature. The figures below come from ``pytest -s
tests/vco/test_hand.py`` at commit 4f48feb.

The node capacitance is the MIM unit from the kit's cap_mim_m3_1 expression
(34.45 fF) with the gate and overlap capacitance of the next inverter devices
from the 5 V cards (18.7 fF), 53.2 fF in all. The PTAT current is
n UT ln(K) / RB with n = 1.4 (the plan's 76 mV for n UT ln 8). RB is the four
parallel strings of 0.35 x 80 segments, each switched string with its switch,
in series with the triode pair at the current that it carries. The drift
model takes each device at temperature from its 5 V card, binned for its
effective width and length. The threshold carries the corner's delvto, the
body term from k1, k2 and the surface potential from ndep, the narrow-width
term k3, and kt1 and kt2. A triode device's mobility carries ute and the field
terms ua, ub and uc with their temperature coefficients, and a stack is taken
device by device from its own source voltage.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - simulated
     - held within
   * - ring frequency at 1.30 V, from the simulated starving current
     - 233.0 kHz
     - 212.2 kHz
     - 30 %
   * - PTAT core current at 27 C
     - 19.39 nA
     - 21.42 nA
     - 30 %
   * - PTAT core current, 100 C over 0 C
     - 1.603
     - 1.522
     - 10 %
   * - share, PTAT copy over the summing current at 200 kHz
     - 0.221
     - 0.231
     - 30 %
   * - PTAT floor at vctrl_min, ff_hot, code 7
     - 106.5 kHz
     - 106.4 kHz
     - 30 %
   * - mean supply current at 200 kHz
     - 756 nA
     - 719 nA
     - 30 %
   * - summing diode current sigma, 40 fixed-seed samples
     - 0.83 %
     - 0.93 %
     - 30 %
   * - triode pair of RB at 27 C
     - 0.428 Mohm
     - 0.426 Mohm
     - 5 %
   * - tuning chain at 27 C
     - 4.00 Mohm
     - 3.98 Mohm
     - 5 %
   * - tuning branch drift at 74.4 nA, 100 C over 0 C
     - -6.48 %
     - -6.53 %
     - 1.5 points
   * - end drift f(100 C) - f(0 C), codes 0, 2 and 7
     - -6.05 %, -0.83 %, +8.97 %
     - -7.76 %, -2.24 %, +7.57 %
     - 2.5 points
   * - frequency sag at 50 C, codes 0, 2 and 7
     - +0.17 %, -0.02 %, -0.53 %
     - +0.14 %, +0.02 %, -0.32 %
     - 0.3 points
   * - ring frequency over current, 100 C over 0 C
     - -6.5 %
     - -5.5 % to -4.7 %
     - a factor of 0.6 to 1.6

The frequency drift of a code is predicted at the vctrl that gives 200 kHz at
27 C. The PTAT current follows n UT ln K over RB, the tuning current solves
I = (vctrl - VGS(I, T)) / R(I, T), and the ring's frequency over its current
follows the travel 2 VDD - Vtn - |Vtp| of a node in one period, the three
parts weighted by the share at 27 C. With the branch drift's sign swapped the
hand gives +6.6 % at code 0, and with the PTAT drift's sign swapped about
-20 %, so either swap fails the 2.5-point bound, and the test holds both
cases.

The hand end drift reads 1.4 to 1.7 points high, so its best code at tt is 2
where the tempco bench finds 3. The constant n lets I_P rise 8 to 13 points
more than in the kit, where the pair's voltage falls from 1.56 to 1.48 times
UT ln K between 0 and 100 C, and the hand I_P sags 1.1 % at 50 C at code 3
where the kit gives 0.25 %. The hand ring coefficient is 1.2 to 1.4 times the
simulated one, because the swing model does not follow the current level.
The hand frequency equation needs about 10 % less current than the ring, so
the hand tuning branch runs at a lower current and drifts 2.3 to 2.8 points
less than at the simulated point. The ff_hot floor is 323 kHz times the
typical share, or 351 kHz without the triode pair, against the plan's
360 kHz (design review, row 2).

The hand mismatch budget gives a frequency sigma of 1.85 % at tt. Its largest
terms are the PTAT copy (1.08 % of frequency), the tuning device (0.85 %),
the PTAT mirror and pair (0.46 % and 0.45 %) and the bias mirror and diode
(0.41 % and 0.38 %). The share of code 3 at 27 C runs from 0.852 to 1.202
times its typical value over the corners of the specification.

Sizing study
------------

``make optimise`` trades the sizes that the hand equations leave open against
every row that a short bench can measure. enalp.vco.optimise runs an Optuna study
with the TPE sampler (seed 15, 24 trials, the first six drawn at random).
Trial 0 is the present sizes. A trial writes one ngspice deck a run from
``benches/vco/point.sp``, with the resistor temperature step, and runs them
through spicelib's simulator runner, one thread and one folder a run, as many
runs at a time as there are cores.

.. list-table::
   :header-rows: 1

   * - parameter
     - bounds
     - present
     - what the bounds span
   * - side of the ring's MIM unit
     - 3.0 um to 5.0 um, 0.1 um steps
     - 4.0 um
     - node capacitance 38.5 fF to 71.7 fF against 53.2 fF (unit 19.8 fF to
       53.0 fF from the kit's expression, and 18.7 fF of gates), so the
       starving current for 200 kHz moves by -28 % to +35 %
   * - xhigh_po segments 0.35 x 20 of the tuning branch's degeneration
     - 3 to 10
     - 6
     - 0.44 Mohm to 1.47 Mohm at 25 C against 0.88 Mohm
   * - NMOS 0.42/20 in series in the tuning chain
     - 10 to 26
     - 18
     - 2.2 Mohm to 5.8 Mohm against 4.0 Mohm, which sets the branch's drift
   * - devices in series in the PTAT copy's output
     - 1 to 4
     - 2
     - a copy of 2, 1, 0.67 or 0.5 times I_P, so the PTAT share at 200 kHz
       runs from about twice to half its present 0.22
   * - segments 0.35 x 80 of RB's fixed string
     - 8 to 14
     - 11
     - 4.7 Mohm to 8.3 Mohm at 25 C against 6.5 Mohm
   * - segments n of the trim2 string (trim1 2n - 1, trim0 2(2n - 1))
     - 7 to 14
     - 10
     - the trim step, at its present 1.6 % to 3.0 % of end drift

A trial measures each corner of the specification with trim codes 0 and 7 at
seven control points (0, 20, 35, 50, 65, 80 and 100 % of the range):
tuning_low and tuning_high at the ends, the non-linearity over the five inner
points, the duty cycle farthest from 50 % over all seven, and the supply
current interpolated at 200 kHz. For temp_drift at tt, ss_cold and ff_hot it
finds the control of each code for 200 kHz at 27 C from four runs (codes 0
and 7 at 35 % and 45 % of the range), runs every code there at 0 C, 27 C and
100 C, and keeps the best code. The objective is the least normalised margin:
the distance to a one-sided limit over the limit, or to the nearer side of a
window over half the window. A figure that the ring cannot give counts as -1.
Trials within 0.001 of the best margin go to the least supply current.
enalp.vco.sizing.worst picks the least margin and fails on a missing row, a NaN
or an empty set (tests/vco/test_sizing.py).

``make optimise`` ran once, with enalp.vco.optimise as committed in 1acc124, on
six cores with two more cores busy beside it: 24 trials in 3972 s, 124 s to
243 s a trial. The record is ``cells/vco_optimise.txt``, written by
enalp.vco.optimise. Sixteen trials missed temp_drift, most by several percent,
because the PTAT share, the triode chain and the trim strings of the present
sizes come from the temperature study (doc/tempco.rst) and few other points
keep that balance. One more gave no f_low at ss_cold, code 0.
The study chose trial 16 (MIM unit 3.4 um, three degeneration segments, a
copy of three in series, RB strings of 8, 7, 13 and 26 segments, the chain
unchanged). ``python3 -m enalp.vco.resim`` re-simulated it at the five corners
with plain ngspice decks and found the same figures within 0.0013 %
(temp_drift at tt), and the adoption step wrote it into the sizes table. A
``signoff run signoff/vco.toml`` on those sizes then measured every row with
the full benches. The table gives each row's worst figure and its margin.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - present sizes, study
     - present sizes, benches
     - trial 16, study
     - trial 16, benches
   * - tuning_low (at most 140 kHz)
     - 106.42 kHz, 0.240
     - 106.4 kHz, 0.240
     - 107.98 kHz, 0.229
     - 107.94 kHz, 0.229
   * - tuning_high (at least 260 kHz)
     - 307.81 kHz, 0.184
     - 308.5 kHz, 0.187
     - 375.94 kHz, 0.446
     - 375.04 kHz, 0.442
   * - nonlinearity (at most 5 %)
     - 2.74 %, 0.452
     - 3.24 %, 0.352
     - 2.96 %, 0.408
     - 3.64 %, 0.272
   * - duty_cycle (45 % to 55 %)
     - 46.50 %, 0.301
     - 46.99 %, 0.398
     - 46.17 %, 0.235
     - 45.98 %, 0.196
   * - supply_current (at most 1.5 uA)
     - 1.080 uA, 0.280
     - 0.945 uA, 0.370
     - 0.992 uA, 0.339
     - 0.913 uA, 0.391
   * - temp_drift (at most 2 %)
     - 0.82 %, 0.591
     - 0.99 %, 0.505
     - 0.75 %, 0.627
     - 1.12 %, 0.439
   * - worst
     - 0.184, tuning_high
     - 0.187, tuning_high
     - 0.229, tuning_low
     - 0.196, duty_cycle

The present sizes' bench figures are those of Results above. Both points
hold every row, and the trial's benches also give 1.69 % mc_sigma (2.46 %),
202.2 kHz mc_mean, 25.0 us start-up at ss_cold (21.7 us) and 17.7 to
22.0 %/V supply sensitivity (19.0 to 23.6 %/V). By the benches the worst
margin rises from 0.187 to 0.196 only, while the duty margin falls from 1.99
to 0.98 points and the non-linearity margin from 1.76 to 1.36 points. The
study reads duty within about 0.5 points and non-linearity up to 0.7 points
low, so the gain lies inside its error. A layout adds asymmetric wiring to
the duty, and the new RB strings and copy would void the temperature study,
the trim steps and the crossings (doc/tempco.rst). The adoption was
therefore undone and the present sizes stay. The adoption rule compares
margins with no allowance for the study's error, so ``make optimise`` adopts
trial 16 again; the case is listed as enalp:miss:sizing_study_resolution.

The study's figures follow the benches where they measure the same thing.
At ss_hot, code 0, f_high reads 307.81 kHz against the tuning bench's
308.5 kHz on the present sizes and 375.94 kHz against 375.04 kHz on trial
16. A factor of two or a swapped code would show as 100 % or as the code 7
figure (357.1 kHz and 425.9 kHz). The supply current reads 8 % to 14 %
high, because the study runs at the default reltol, whose output edges the
power bench avoids with its tighter reltol. The study is blind to start-up, Monte
Carlo, supply sensitivity and the crossings, its drift takes three
temperatures where the tempco bench adds 25, 50 and 75 C for the best codes,
and it places each code's control by interpolating between codes 0 and 7.
CI runs one trial at ss_hot through spicelib and re-simulates the recorded
trial 16 at tt (``make sizing-check``).

Temperature drift
-----------------

The tempco bench measures temp_drift on the extracted layout at tt, ss_cold
and ff_hot, and picks the best trim code at each; these are the codes to
use on the block. The table gives best_code, vctrl_v and drift_pp_pct as the
bench printed them in ``.ci/run`` at commit fae3eca, the p-p taken over 0,
25, 27, 50, 75 and 100 C.

.. list-table::
   :header-rows: 1

   * - corner
     - best code
     - vctrl (V)
     - p-p (%)
   * - tt
     - 3
     - 1.2461
     - 0.25
   * - ss_cold
     - 5
     - 1.2940
     - 0.21
   * - ff_hot
     - 2
     - 1.1883
     - 1.30

The wiring that extraction adds to each ring node moves every code's control
voltage for 200 kHz, and with it the tuning branch's drift, so the best codes
of the schematic (doc/tempco.rst) do not carry over to the block. Code 6, the
schematic's best code at ss_cold, fails the 2 % row there after extraction:
in the same run it is calibrated to 1.2701 V and gives 198.38 kHz at 0 C and
202.86 kHz at 100 C, 2.24 % p-p. Code 1, the schematic's best at ff_hot,
gives 1.55 % there.

Output buffer
-------------

``make buffer`` runs the tuning bench at tt and ff_hot, takes the ring node
n5 of the tuning point nearest 200 kHz with the bias voltages of that run,
and drives the sixth stage and the inverters alone with it. It is a
characterisation outside CI.

.. list-table::
   :header-rows: 1

   * - corner (point)
     - sixth stage, mean and peak (nA)
     - first inverter, mean and peak (nA)
     - second and output inverters with cload, mean (nA)
     - cload VDD f by hand (nA)
   * - tt (213 kHz)
     - 61.6, 229
     - 28.2, 703
     - 79.3
     - 35.2
   * - ff_hot (192 kHz)
     - 70.0, 252
     - 45.9, 846
     - 123.4
     - 34.5

The first inverter's peak is held near 0.7 uA by its 0.42/20 devices, as the
design review asks (row 9), and the buffer takes 169 nA at tt and 239 nA at
ff_hot. enalp.vco.hand's budget at 200 kHz and tt gives 70 nA for the sixth stage
and 91 nA for the inverters with cload, against 62 nA and 108 nA here at
213 kHz. The tuning runs behind the table were made with ``make buffer`` at
commit 8504d6f.

Period jitter
-------------

The jitter bench measures the stretch row period_jitter at tt, at the design
table's vctrl and trim code. It takes the current noise of the block from
.noise, fits a white and a flicker part to each density, and runs the block
for 100 periods with a trnoise current source of that size at each place
where the noise enters. The figure is the standard deviation of those 100
periods at out, between rising crossings of VDD/2 after 20 us.

.noise runs at the operating point of the whole block. At that point every
ring node sits at the stage's switching point (1.35 V), and the deck holds
each stage output, the summing node sp and the NMOS bias node nb there with a
1 F capacitor to ground, which leaves the operating point alone and shorts
the node above 1 Hz. The current in each capacitor is read as a voltage
through a 1 V/A current-controlled source. This gives three densities. The
current into sp with the ring held is the Norton noise of the tuning branch,
the PTAT copy and the summing diode. The current into nb is that of the
summing copy and the NMOS bias diode. The current into the first stage's
output is split by device, and gives the starving PMOS, the starving NMOS and
the inverter pair as each reaches the switching node.

The kit gives a fully-on nfet_g5v0d10v5 a negative channel noise in its
holistic model (tnoimod 1), which ngspice shows as nan. In the .noise deck
only, every transistor that is more than 0.5 V above threshold and below a
tenth of its vdsat is therefore a plain resistor of 1/gds at the operating
point. At the design point these are the 18 devices of the tuning chain
(205 kohm to 241 kohm), the triode pair of RB (213 kohm each), the two closed
trim switches (2.0 kohm), and one device of each of the last two output
inverters. Left in, the trim switches give nan in their own contributions and
the total at sp reads 1 % to 3 % low, so the bench fails on a nan in any
column of the .noise output.

Each density is fitted over 1 Hz to half the target frequency, where a
period's mean current takes its noise, as S(f) = W + F / f^alpha. The fit
searches alpha from 0.5 to 2 and takes W and F by least squares in relative
error. It fails where it misses any point by more than 20 %, on fewer than six
points, and on a nan, zero or negative density (enalp.sim.noise, with
tests/sim/test_noise.py).

.. list-table::
   :header-rows: 1

   * - density
     - white (fA/rtHz)
     - flicker at 1 Hz (fA/rtHz)
     - exponent
     - corner (Hz)
     - fit error
   * - summing node sp, Norton
     - 151.9
     - 2099
     - 0.880
     - 391
     - 13.1 %
   * - NMOS bias node nb, Norton
     - 140.4
     - 1658
     - 0.890
     - 257
     - 0.2 %
   * - starving PMOS 2/20
     - 99.0
     - 1441
     - 0.880
     - 440
     - 0.0 %
   * - starving NMOS 2/20
     - 174.5
     - 3575
     - 0.890
     - 885
     - 0.0 %
   * - inverter pair, at the node
     - 12.8
     - 1369
     - 0.890
     - 36 500
     - 1.8 %

The fitted exponents equal the cards' ef (0.88 for the PMOS bin, 0.89 for the
NMOS bin). The summing node's density falls by about 20 % from 10 kHz to
1 MHz, so its fit is the worst. The inverter pair reaches the node through the
high output resistance of its starving devices, so its white part is 0.5 % of
the starving NMOS's in power, and its flicker part, mostly from the 0.42/6
NMOS, is 15 %.

trnoise draws one Gaussian sample of rms NA every sample time NT, which gives
a one-sided white density of 2 NA^2 NT, and filters a second Gaussian series
of rms NAMP by (1 - z^-1)^(-alpha/2), which gives 2 NAMP^2 NT (2 pi f NT)^-alpha
well below 1/NT. Each source is sized from its fit by these two relations
with NT = 100 ns, 50 samples a period, so the white part stays flat to well
past the 1 MHz that an edge of 0.5 us sees. tests/sim/test_noise.py drives 1 ohm
with a white and a flicker source sized this way and reads their densities
back from a 65.5 ms transient over 1 kHz to 20 kHz, at 1.005 and 0.934 of the
sized values (the test allows 12 %).

The transient carries 20 sources: the Norton current at sp and at nb, and in
each of the six stages one across the starving PMOS, one across the starving
NMOS, and the pair's at the stage output. Across a starving device a source
reaches the output only while the inverter device above or below it conducts,
as the device's own noise does. The pair's source is there at all times, so
it overstates the pair, which is small. The output inverters carry no source.
Their first stage sees the slow edge of the sixth stage, and their own noise
moves that edge by a few ps by hand, three orders under the figure.

ngspice 45 fills the pool that trnoise draws from at start-up with a seed
taken from its process id, and neither ``.option seed``, ``set rndseed`` nor
``setseed`` reaches that pool, so two runs of the same deck draw different
samples. The transient therefore runs ngspice as the first process of a new
PID namespace (``unshare``, enalp.sim.spice), so every run draws the same
samples. The transient runs at reltol 1e-4 with a largest step of 50 ns, 100
a period. At the default reltol and no noise at all, a test run of the same
deck gave 3.6 ns rms at out and 0.5 ns at a ring node from the step error
alone.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - period jitter at out, rms over 100 periods
     - 2.893 ns
   * - mean period
     - 4.9979 us
   * - hand estimate from the white densities
     - 2.936 ns
   * - bench run time
     - 224.7 s

The figures come from ``make jitter-check`` at commit 6e95179, which ran its
seven variants of the bench side by side on six cores of a shared machine.
An earlier run of the same bench gave the same figures to the last digit, as
the fixed draws make it.

The hand estimate takes the node capacitance of enalp.vco.hand (53.2 fF), the
swing VDD/2 and the starving current I at the operating point (203 nA). Each
edge charges its node in t = C VDD / (2 I), and its own starving device adds
(S/2) t / I^2 to the period's variance. The Norton density at sp reaches both
starving currents for a whole period through the mirror gain I / I_sum (2.10),
and that at nb reaches the falling half through I / I_bias (2.08). This gives
sigma^2 = N t (S_ps + S_ns + 2 G_sum^2 S_sp + G_bias^2 S_nb) / (2 I^2), in
which the two bias nodes make up 88 %. The common bias current, not the
starving devices, therefore sets the jitter. tests/sim/test_noise.py holds the
formula to a worked case and to the summing node's double weight.

The white density of the starving PMOS is checked against its operating
point. The kit's holistic model gives 4 k T (rnoia^2 - rnoib^2) (gm + gmbs)^2
Vdseff / Id, which in strong inversion is 4 k T gamma gm with
gamma = 2 (rnoia^2 - rnoib^2) (gm + gmbs) / gm. With the bin's rnoia = 0.577
and rnoib = 0.37 and gm = 1.075 uS, gmbs = 0.359 uS at 203 nA this is
96.6 fA/rtHz, against 99.0 fA/rtHz from .noise. The long-channel
4 k T (2/3) gm gives 109 fA/rtHz. The starving NMOS sits at 0.224 V against a
vdsat of 0.180 V, near triode, and reads 0.82 of its strong-inversion value in
power. tests/vco/test_jitter.py holds the PMOS within 20 % in power.

``make jitter-check`` runs the bench six more times at tt with one thing
changed, and ``python3 -m enalp.sim.noise`` compares them. Halving every noise
amplitude draws the same samples at half size, so the jitter must halve within
20 %. The halved step and reltol 1e-5 must hold the figure within 5 %, and the
step error with no noise must stay under a fifth of it.

.. list-table::
   :header-rows: 1

   * - run
     - rms (ns)
     - against
   * - as in sign-off
     - 2.893
     -
   * - white parts alone
     - 2.841
     - 0.982 of the figure
   * - every amplitude halved
     - 1.485
     - 0.513 of the figure
   * - white parts alone, halved
     - 1.416
     - 0.498 of the white run
   * - largest step halved (25 ns)
     - 2.964
     - 1.025 of the figure
   * - reltol 1e-5
     - 2.817
     - 0.974 of the figure
   * - no noise
     - 0.432
     - 0.149 of the figure

Flicker noise adds 2 % over 100 periods, because a period's mean removes what
is slower than the window. 100 periods estimate a white jitter to about 7 %.
Two 2 ms transients of the same deck outside the bench, 399 periods each, gave
2.95 ns with NT = 100 ns and 2.65 ns with NT = 50 ns and a 25 ns step, and
their blocks of 100 periods ran from 2.34 ns to 2.89 ns. The correlated bias
noise widens the spread beyond that of white jitter, so the figure is known to
about 10 %.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - one starving NMOS at a quarter of its width (0.5/20 in the third
       stage)
     - tests/faults/starving_nmos_quarter.patch
     - spec:duty_cycle
   * - the start-up injector removed and a 100 Mohm leak on the pair's
       diode, which makes the zero-current state stable
     - tests/faults/startup_dead_core.patch
     - spec:startup
   * - the PTAT copy's diode net pc left unrouted by the layout generator,
       so no PTAT current reaches the summing node
     - tests/faults/ptat_open.patch
     - lvs

The first two patch the sizes table and rebuild both views with ``make
cells/vco.spice build/vco/vco.gds``, so the layout follows and the rows are
judged on its extracted netlist. A cell that the table gains, such as
stage_weak or leak, is placed in a row above the floorplan. ptat_open patches
only the layout generator, so the layout no longer matches the schematic.

Without the leak, removing the injector alone does not stop the core in
simulation, because leakage starts it. In ``signoff sim`` runs of a patched
copy the start-up bench then settled in 56 us at ss_cold and 12 us to 22 us
at the other corners, against 21 us at ss_cold with the injector.
