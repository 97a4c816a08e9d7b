Layout primitives
=================

Every primitive is drawn with klayout.db as one flat top cell, and its SPICE
subcircuit is written from the same parameters by separate code. The sizes of
the signed-off instances are kept in ``cells/primitives.toml``, and
``python -m enalp.primitives.build cells/primitives.toml build`` writes
``build/gds/NAME.gds`` and ``build/spice/NAME.spice`` for each of them.

MOS row
-------

A row holds unit devices of one type side by side on a common diffusion.
Neighbours that share a net and a width share the diffusion strip between
them, and the diffusion breaks where they do not. A strip is contacted when
its net is a port, the rail, or appears on more than one strip. A node between
two series devices of the same width is left uncontacted. Gates are contacted
at one end, and every contacted strip carries li1 and a met1 strap.

Each net but the rail gets a met2 track, below the row for diffusion nets and
above it for gate nets. The rail's straps and the gates of dummies run
straight into the guard ring's met1. A net that leaves the row, as a port or
to another row, also gets a met3 column at the right of the row, and its port
label sits on that column. The rail's label sits on the ring.

The thick-oxide marker covers the whole cell. NMOS rows carry the tip implant
(HVNTM) over their diffusion, and PMOS rows sit in an n-well that also holds
their ring.

Guard ring
----------

A guard ring is a tap band 0.29 um wide around an inner box, with contacts,
li1 and met1 all round. An NMOS row has a P+ ring tied to vss, and a PMOS row
an N+ ring in its n-well tied to vdd. Contacts stay off the ring's corner
squares, so that li1 keeps its one-sided enclosure of every contact.

Starved inverter stage
----------------------

The stage is the ring stage of the oscillator: a PMOS starving device from
vdd, the switching inverter, and an NMOS starving device to vss. The PMOS
devices form the upper row and the NMOS devices the lower one, which is
mirrored so that both rows' diffusion tracks face each other.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - gates of the switching devices
   * - out
     - output
     - drains of the switching devices
   * - pbias
     - input
     - gate of the PMOS starving device
   * - nbias
     - input
     - gate of the NMOS starving device
   * - vdd, vss
     - supply
     - rails, with the n-well and the substrate

The parameters are ``ps``, ``pi``, ``ni`` and ``ns``, each ``[W, L]`` in um.
A starving device must have the finger of the mirror unit that biases it,
because a finger of another width has another threshold and breaks the
equality of the two currents.

A stage given neither ``ps`` nor ``ns`` is a plain inverter of ``pi`` and
``ni`` with the ports ``in out vdd vss``, as for the oscillator's long-channel
output inverters (inv_l20). A stage given only one of the two is refused.

The switching devices set the edge symmetry. In a starved stage both switches
conduct while the input crosses, and with equal currents the output moves
only once the opposite switch turns off. The rising delay therefore grows
with the NMOS switch's gate voltage at the stage current and the falling delay
with the PMOS switch's. The PMOS switch is made wide and short and the NMOS
switch narrow and long to balance the two with little input capacitance.

Current mirror
--------------

The mirror draws the units of every branch on one diffusion, with a dummy at
each row end whose every terminal sits on the source of the unit beside it, so
that the diffusion runs on into the dummy. A unit is ``fingers`` fingers (two
by default) of width ``w / fingers`` that share one drain, so every unit ends
on the source and any order of units shares its source strips. Where a row
ends on a drain, because its units have an odd number of fingers, the dummy at
that end sits on the rail. The first branch is diode connected.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - type
     - ``n`` (sources on vss) or ``p`` (sources on vdd)
   * - form
     - ``plain`` (default), ``cascode`` or ``gated``
   * - w, l
     - width and length of one unit, in um
   * - branches
     - ``{name = units, ...}``, the first one the diode
   * - fingers
     - fingers of one unit, 2 by default
   * - pattern
     - order of the units as letters, A for the first branch; by default
       symmetric about the row's centre, with the bias leg last
   * - dummies
     - dummy fingers at each row end, 1 by default
   * - lc
     - cascode finger length in um (cascoded form)
   * - stack
     - mirror fingers in series in the bias leg, 2 by default (cascoded form)
   * - sources
     - ``{branch = net, ...}``, the source net of a branch in place of the
       rail (plain and gated forms)
   * - series
     - ``{branch = devices, ...}``, devices in series in each finger of a
       branch, 1 by default (plain and gated forms)
   * - gates
     - ``{branch = net, ...}``, the gate net of every branch (gated form)

The ports are the branch names in table order, then ``bias`` in the cascoded
form, then the gate nets and the source nets in branch order, and last the
rail. A net appears once, at its first place.

A branch in ``sources`` has the sources of its units on the named net, while
the body stays on the rail with the guard ring. Its units then share no source
strip with those on the rail, and the diffusion breaks between them. The beta
multiplier's pair (mirror_pair_src) draws its output ``pg`` in this way, with
the sources on ``rb``.

A branch in ``series`` draws every finger as that many devices in series under
the unit's gate, from its source up to its drain, with uncontacted strips
between them. The netlist holds one device for each of them, and their inner
nodes are named by the unit index and the level from the source, ``n0_0`` for
the node above the lowest device of unit 0. Units of more than one finger add
the finger index after the unit's (``n0_1_0``). The gates stay on the first
branch's drain at the top of its stack, so the summing mirror (mirror_ps2)
copies a diode of two series devices.

In the gated form every branch keeps its own gate. ``gates`` names the gate
net of each branch, and a branch is diode connected only where that net is its
own name. A net may be the drain of one branch and the source of another. The
trim switches (switch_trim) are three 1/0.5 devices from s4, s2 and s1 to vss,
on trim2, trim1 and trim0, and each of them takes one string of RB (res_trim)
to vss. The triode chain of the tuning branch is one branch of many series
devices whose gates are on vdd, although the cell is an NMOS one with its ring
on vss (chain_n4 draws four of its 0.42/20 devices). The triode pair between
the beta multiplier's source and RB (chain_n2_src) is two of these devices in
series with their source on rt, so the dummy beside the source sits on rt and
the one beside the drain on vss. The PTAT copy (mirror_ptat) and the NMOS
bias diode (mirror_ns2) have two devices in series in every unit, like the
summing mirror, and the core's PMOS mirror (mirror_core) has four branches of
one 1/20 finger each.

In the cascoded form every finger is a mirror finger on the rail with a
cascode finger of the same width above it, and the node between them is an
uncontacted strip. The cascode gates are all on ``bias``. The first branch is
diode connected at the drain of its own cascodes, so its mirror fingers sit
at the same drain voltage as those of the outputs. The bias leg is one more
unit whose fingers each hold ``stack`` mirror fingers and one cascode finger
in series, with every gate and the top drain on ``bias``. The user draws a
current from ``bias`` (a sink for the PMOS form, a source for the NMOS form).
The node below the leg's cascode finger then stands for the drains of the
mirror fingers, which sit about a saturation voltage from the rail. The
netlist holds one device for each finger, because the nodes between the
series fingers keep the fingers of one unit apart.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - first branch (``in``)
     - input
     - diode, mirror gate
   * - other branches
     - output
     - cascode drains
   * - bias
     - input
     - cascode gates and bias leg, 0.25 to 8 (PMOS) or 0.5 to 8 (NMOS) times
       the unit current
   * - vdd or vss
     - supply
     - rail and body

Cascoded units need 1 um fingers. In the kit model a 2/2 um PMOS finger at tt
carries 23 % more current with 2.8 V across it than with 2.3 V, against 1.7 %
for a 1/2 um finger (a plain ngspice run of single devices at a gate-source
voltage of 1.1 V, not a project bench), and a cascoded mirror of 2 um fingers
misses mirror_ratio by 8 % to 65 % at 20 nA with 0.5 V out.

The cascoded form holds mirror_ratio when the output stays at least the
headroom below from the rail and the bias current lies in the range of the
port table. ``make cascode-mirrors`` sweeps both on the extracted netlists at
the nine corners of the sign-off and the crossings, and the table gives the
least headroom at which the ratio error stays within 2 % at every higher
headroom, in steps of 0.05 V, together with the worst error at the ends of
the bias range.

.. list-table::
   :header-rows: 1

   * - cell
     - headroom at 20 nA
     - at 100 nA
     - at 500 nA
     - bias at 0.25 times
     - bias at 8 times
   * - mirror_pc12, tt
     - 0.15 V
     - 0.25 V
     - 0.45 V
     - 1.32 %
     - 0.89 %
   * - mirror_pc12, ss_cold
     - 0.15 V
     - 0.25 V
     - 0.40 V
     - 1.70 %
     - 1.82 %
   * - mirror_pc12, ff_hot
     - 0.20 V
     - 0.25 V
     - 0.50 V
     - 1.26 %
     - 1.21 %
   * - mirror_pc12, worst crossing
     - 0.20 V
     - 0.25 V
     - 0.50 V
     - 1.84 %
     - 1.85 %
   * - mirror_nc12, tt
     - 0.20 V
     - 0.20 V
     - 0.35 V
     - 1.51 %
     - 1.04 %
   * - mirror_nc12, ss_cold
     - 0.15 V
     - 0.20 V
     - 0.30 V
     - 1.97 %
     - 0.98 %
   * - mirror_nc12, ff_hot
     - 0.20 V
     - 0.25 V
     - 0.35 V
     - 1.25 %
     - 1.12 %
   * - mirror_nc12, worst crossing
     - 0.20 V
     - 0.25 V
     - 0.35 V
     - 2.40 %
     - 1.23 %

The NMOS form misses at a quarter of the unit current at fs, 100 C, 3.6 V, so
its bias range starts at half the unit current. At 3.0 V and 500 nA the PMOS
output at 2.5 V has 0.5 V of headroom, which is the compliance at ff, so that
bench point is the thinnest (1.10 % at ff, 100 C, 3.0 V).

The cascoded cells are about 2.2 times the area of the plain form of the same
parameters (mirror_pc12 1278 um2 against 598 um2, mirror_nc12 1141 um2
against 522 um2), and the bias leg holds 74 um of the row's 176 um of gate length.

A plain PMOS mirror moves by about 7 % for each volt between the drains of
its diode and its output at 20 nA (mirror_p12 at tt, ``make plain-mirrors``),
so 2 % allows about 0.3 V. A copy whose ratio is itself a figure and whose
drain moves more than that therefore uses the cascoded form, keeps its output
headroom above the table's figure at its current, and takes its bias from a
copy of the same current, within the port table's range, from a branch that
has its own start-up path (design review, cases 11 and 12). The plain NMOS
mirrors hold 2 % over the bench without a cascode. A copy whose ratio is
absorbed by a calibration, or measured by a row of its own block, may stay
plain where the block meets its rows. The oscillator's summing copy and
starving PMOS are such copies: their drains move by up to 1.8 V and 1.3 V, and
with either cascoded the block gains no row and takes 12 % to 23 % more
current (doc/vco.rst, Mirror form).

Differential pair
-----------------

The pair draws its two devices, A and B, on one MOS row in a common-centroid
order (AABBBBAA with the default two units of two fingers each). Every unit
starts and ends on the common source, so the diffusion runs unbroken from one
row end to the other. The dummy at each end has its gate, source and drain on
the source net, which keeps the end units' surroundings equal to the inner
ones, and LVS drops it as a shorted device. The body is the rail.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - d1, d2
     - drains of A and B
   * - g1, g2
     - gates of A and B
   * - s
     - common source
   * - vss or vdd
     - rail and body (NMOS or PMOS pair)

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - type
     - ``n`` or ``p``
   * - w, l
     - width and length of each device, in um
   * - units
     - units of each device, 2 by default
   * - fingers
     - fingers of one unit, even, 2 by default
   * - pattern
     - order of the units as letters; by default symmetric about the centre
   * - dummies
     - dummy fingers at each row end, 1 by default

The netlist has two devices of the whole width, which LVS compares with the
sum of the drawn fingers.

Resistor segment array
----------------------

The array draws groups of res_xhigh_po segments side by side on one pitch,
interleaved in a given pattern, with dummy segments at both ends, inside a P+
guard ring tied to vss. Each segment is a vertical poly bar of the segment
width. Its body is marked with POLYRES over the segment length, and a contact
head of 2.16 um at each end carries a slot contact, li1, mcon and met1. One
URPM covers every segment with its heads, and one NPC, one PSDM and the
thick-oxide marker cover the whole cell.

Magic reads the poly outside POLYRES under URPM as the resistor's contact
region, and grows it 0.08 um into the body at each end. The body that it
extracts is therefore 0.16 um shorter than POLYRES, and it adds the 0.16 um
back, so the extracted l is the drawn POLYRES length. The li1 of each head
covers the whole contact region as Magic reads it.

The segments of a group are joined in series in pattern order, top head to top
head and then bottom head to bottom head. Each head is brought out on a met1
stub to a met2 lane above or below the array. Links that overlap in x are put
on different lanes, and a port's lane runs on to the nearer side of the cell,
where its label sits on met2. Both heads of every dummy are strapped on met1
to the ring, and the vss label sits on the ring. Routing stays on met1 and
met2.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - w
     - segment width in um, one of 0.35, 0.69, 1.41, 2.85 and 5.73, which
       names the kit model (sky130_fd_pr__res_xhigh_po_0p35 and so on)
   * - l
     - segment length in um, the POLYRES length
   * - groups
     - ``{name = segments, ...}``
   * - pattern
     - order of the segments as letters, A for the first group; by default
       symmetric about the array's centre
   * - taps
     - ``{name = [k, ...]}``, junctions after a group's k-th segment that are
       also ports
   * - dummies
     - dummy segments at each end, 1 by default

The ports are, for each group in order, its start, its taps and its end, then
vss. A group ``a`` of 8 segments with taps 1 and 3 has the ports ``a0``,
``a1``, ``a3`` and ``a8``, and its inner junctions are the nets ``a_2``,
``a_4`` and so on. The netlist has one resistor for each active segment, with
its body on vss. The dummies are left out, since LVS drops a resistor whose
ends are shorted.

.. list-table::
   :header-rows: 1

   * - instance
     - w, l (um)
     - groups
     - size (um)
     - group, extracted
     - group, hand
   * - res_rb
     - 0.35, 20
     - a = 8 (taps 1, 3), b = 8
     - 11.82 x 28.47
     - 1178.79 kohm
     - 1178.45 kohm
   * - res_w069
     - 0.69, 10
     - a = 4, b = 4
     - 10.74 x 18.07
     - 126.31 kohm
     - 126.17 kohm
   * - res_trim
     - 0.35, 80
     - f = 11, a = 10, b = 19, c = 38
     - 46.54 x 89.67
     - 6488.71, 5898.83, 11207.8, 22415.5 kohm
     - 6488.48, 5898.62, 11207.38, 22414.76 kohm

The extracted figures are from the resarray bench at tt (``signoff sim
signoff/primitives.toml resarray --corner tt``) on netlists with wire
resistance (``parasitics = "rc"``). The two groups of res_rb and of res_w069
agree to within 1 ohm, and the strings of res_trim agree per segment within
the six digits that ngspice prints. The hand figures follow the kit's continuous model, which
signoff simulates: a body of ``2000 * (l - 0.0592) / wb`` ohm with ``wb = w -
0.056``, less ``0.0672 * (0.69 - w)`` below 0.69 um for current crowding, and a
head of ``188.2 / (wb + 1.41)`` ohm at each end. The wiring adds about 43 ohm
to a segment. Note that the older model under libs.tech/ngspice gives a
res_rb group of 918.99 kohm, 22 % lower, so a hand value must name its model.

res_trim is RB of the oscillator's PTAT core in the default interleaving.
Its strings differ in length, so res_match compares their resistance per
segment.

MIM unit array
--------------

The array is a regular grid of equal cap_mim_m3_1 units, each a capm plate
with via3 over it and a met4 pad on top. A full ring of dummy units surrounds
the active ones. The bottom plates of all units are one met3 sheet on vss, and
each dummy carries its top plate past a capm edge, where a row of via3 drops
it onto the sheet. The side columns tie on their outer edge, and the top and
bottom rows on their upper edge, so that no dummy metal hangs towards the
spines.

The wiring is drawn so that every group sees the same neighbours, which keeps
the groups equal with the wiring included. Each active plate sits in a vss
met4 cage 0.4 um from its edges, formed by a shield line along each side of
its column and a rung in every row gap. The top plates of a group are joined
by vertical met4 lanes in the gaps between columns. A gap holds, from left to
right, the cage line of the column on its left, the lane of that column, a
middle shield, the lane of the column on its right and the cage line of that
column, 0.3 um apart. A column holds at most two groups, the earlier group
joining the lane on its left and the later the lane on its right, and a
column of one group sends its units to both lanes in turn. Each unit reaches
its lane by a 1 um strap from the middle of its side, through a break in the
cage line. Every shield line ties to the sheet by via3 at each row gap.

All lanes have one length, from the top of the top active row down to the
frame below the last spine, and each drops by via3 onto its group's met3
spine. The spines lie in group order under the array, each as wide as the
whole set of lanes, so every lane crosses each other group's spine once. They
are 0.8 um apart, with the sheet 0.8 um above the first and a met3 frame on
vss, hung from the sheet, 0.8 um round the rest, so that every spine sees
alike neighbours. The middle shields run down with the lanes, and below the
array a shield hangs from each bottom dummy down the middle of its column, so
that a lane never faces a lane of another column. Inside the array the sheet
is slotted under every lane place, 0.3 um wider than a lane on each side,
which takes about 1.4 fF off each ring node. The port labels sit on the
spines, and the vss label on the sheet.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - unit
     - ``[w, l]`` of one capm plate in um, w along x, 1 um or more
   * - rows, columns
     - active units in y and in x
   * - groups
     - net names of the groups, which are the ports
   * - pattern
     - one string for each row from the bottom, A for the first group; for
       two groups by default a checkerboard mirrored about both centre lines

The ports are the groups in order, then vss. The netlist holds one
capacitor for each active unit, top plate first. The dummies are shorted
devices, which LVS drops.

.. list-table::
   :header-rows: 1

   * - cell
     - unit
     - active units
     - groups
     - size
   * - cap_match
     - 4 x 4 um
     - 4 x 4
     - a, b (ABBA, BAAB, BAAB, ABBA)
     - 43.85 x 34.54 um
   * - cap_ring
     - 4 x 4 um
     - 2 x 5
     - n1 to n5 (ABCDE, EDCBA)
     - 51.64 x 28.18 um
   * - cap_vco
     - 2 x 2 um
     - 1 x 5
     - n1 to n5 (ABCDE)
     - 37.64 x 17.05 um

A unit of 4 x 4 um is 34.4 fF in the kit's continuous model, which signoff
simulates, with 2.00 fF/um2 over the plate grown by 0.15 um in w and in l
(40.2 fF at high and 29.3 fF at low capacitance). Magic's extraction gives each node of cap_ring 23.2 fF of
wiring, and the five nodes lie within 0.09 fF of one another. Neighbouring
spines couple by 2.7 fF and every other pair of nodes by 0.3 fF, so n2, n3
and n4 have 17.2 fF to vss and the substrate, and n1 and n5, with one
neighbouring spine each, 19.6 fF. Each group of cap_match has 58.0 fF of
wiring, 55.4 fF of it to vss and the substrate, and the two groups are
0.05 fF apart.

Note that a node of cap_ring comes to 92.1 fF at tt with its wiring, about
twice the 45 fF per ring node of the oscillator's hand budget, and the
starving current for 200 kHz grows in proportion. The oscillator's sizing
must therefore take smaller units or one unit per node, and count the 23 fF
of shielded wiring in C. The oscillator takes one 2 x 2 um unit to a node, each in a 1 x 1
array (doc/vco.rst, Layout), and a node of cap_vco, the same unit in a 1 x 5
array, comes to 17.7 fF at tt, about 8.5 fF of it wiring.

The caparray bench (``benches/primitives/caparray.sp``) drives one group at a
time with 1 MHz, the other groups at ac ground, and the cap_match row limits
the spread of each array's groups to 0.5 %. The figures below are from
``signoff sim signoff/primitives.toml caparray --corner CORNER`` on the
extracted netlists, and the spread is the largest group over the smallest,
less one.

.. list-table::
   :header-rows: 1

   * - cap_match
     - tt
     - ss_cold
     - ff_hot
   * - a
     - 333.51 fF
     - 379.43 fF
     - 292.10 fF
   * - b
     - 333.46 fF
     - 379.38 fF
     - 292.05 fF
   * - spread
     - 0.014 %
     - 0.012 %
     - 0.016 %

.. list-table::
   :header-rows: 1

   * - cap_ring
     - tt
     - ss_cold
     - ff_hot
   * - n1
     - 92.15 fF
     - 103.63 fF
     - 81.79 fF
   * - n2
     - 92.09 fF
     - 103.56 fF
     - 81.73 fF
   * - n3
     - 92.07 fF
     - 103.55 fF
     - 81.72 fF
   * - n4
     - 92.06 fF
     - 103.54 fF
     - 81.71 fF
   * - n5
     - 92.06 fF
     - 103.54 fF
     - 81.71 fF
   * - spread
     - 0.091 %
     - 0.081 %
     - 0.103 %

.. list-table::
   :header-rows: 1

   * - cap_vco
     - tt
     - ss_cold
     - ff_hot
   * - n1
     - 17.73 fF
     - 19.72 fF
     - 16.00 fF
   * - n2
     - 17.70 fF
     - 19.70 fF
     - 15.97 fF
   * - n3
     - 17.70 fF
     - 19.69 fF
     - 15.97 fF
   * - n4
     - 17.69 fF
     - 19.69 fF
     - 15.97 fF
   * - n5
     - 17.70 fF
     - 19.69 fF
     - 15.97 fF
   * - spread
     - 0.193 %
     - 0.173 %
     - 0.214 %

cap_vco holds the oscillator's 2 x 2 um unit (9.25 fF at tt) in a 1 x 5 array,
so that cap_match measures the unit. The oscillator itself gives each ring node
a 1 x 1 array of that unit (doc/vco.rst, Layout), whose spread between nodes no
primitive bench measures. The cap_vco figures are from the caparray runs of the
sign-off of 2026-12-24 at 17:20 (Results), and its end node n1 carries about
0.03 fF more than the others.

Layout check
------------

``enalp.primitives.layout_check`` reads a primitive's GDS with klayout.db and fails when
a device has no closed tap ring of the right type, or when an array lacks its
end or ring dummies. ``make layout`` runs ``python -m enalp.primitives.layout_check
cells/primitives.toml build/gds``, which checks every instance of the sizes
table as the kind of its generator, prints one line for each cell and exits 1
if any cell fails or any file is missing. ``check(path, kind)`` returns the
problems of one file and raises ``LayoutCheckError`` for a file that cannot be
read as GDS with one top cell.

Devices are recognised from the drawn layers, and each needs its ring.

.. list-table::
   :header-rows: 1

   * - device
     - layers
     - ring
   * - NMOS gate
     - poly over diff outside the n-well, under nsdm
     - P+ (tap under psdm, outside any n-well)
   * - PMOS gate
     - poly over diff inside the n-well, under psdm
     - N+ (tap under nsdm), inside the same n-well
   * - xhigh_po body
     - poly under POLYRES (66/13) and URPM (79/20), clear of RPM (86/20)
     - P+
   * - MIM unit
     - capm (89/44) over met3
     - none

A ring is closed when its merged tap polygon has a hole that holds the whole
device, so a ring cut by one gap of any width fails. Anything else that looks
like a device fails as unclassified: a gate across a well edge or under the
other implant, a diffusion with no gate, a POLYRES body outside URPM or under
RPM, capm that is not wholly over met3, and capm2.

Dummies are decided by connection. The nets are extracted with
``klayout.db.LayoutToNetlist`` through tap, diffusion, poly, licon, li1, mcon
and met1 up to met4. The poly under POLYRES is left out, so that the two heads
of a resistor are separate nets, and a via3 on capm joins capm to met4 while
one beside it joins met3 to met4.

.. list-table::
   :header-rows: 1

   * - kind
     - dummy rule
   * - stage
     - none
   * - mirror, diffpair
     - in every row of gates, the device at each end is shorted, with its gate
       and the diffusion on both sides on one net (the rail in a mirror, the
       common source in a pair), and the row has a tap ring
   * - resarray
     - in every row of xhigh_po bodies, both heads of the segment at each end
       are on the net of the row's tap ring
   * - caparray
     - every unit on the boundary of the unit grid has its capm on the net of
       the met3 under it

A row is the gates or bodies of one kind in one ring that overlap across the
row. Its ring is the innermost closed ring round it, or, where that ring is
open, the smallest ring of the right type that spans the row. The rows and
columns of a MIM grid come from the centres of its units, and a missing unit
on the boundary fails.

The check does not look at the li1 and met1 over a ring, so a gap in the metal
alone passes. It does not count a well or the substrate as a conductor, so a
dummy tied only through the well fails. Pieces of metal that carry the same label are not joined.

Every instance of ``cells/primitives.toml`` passes (``make layout``). The
stages report both rings closed, each mirror, pair and resistor array its ring
closed and 2 end dummies, and the MIM arrays 20 (cap_match), 18 (cap_ring)
and 16 (cap_vco) ring dummies.

Cells of the oscillator
-----------------------

Every cell of ``cells/vco_sizes.toml`` was compared with the instances of
``cells/primitives.toml``. A cell matches an instance when both name the same
generator and agree in every parameter, defaults included, so that both draw
the same layout and netlist. core_pair differs from mirror_pair_src only in
stating the default ``fingers = 2``.

Every instance in ``signoff/primitives.toml`` passes DRC, LVS and extraction
in CI, the oscillator's cells among them. The table gives the row that
measures each cell and where it is run.

.. list-table::
   :header-rows: 1

   * - oscillator cell
     - primitive
     - row
     - run
   * - tune
     - none
     - none, one device on its own gate with no ratio
     -
   * - tune_res
     - none
     - none, one group
     -
   * - tune_chain
     - none
     - none, a triode chain with no ratio
     -
   * - core_pair
     - mirror_pair_src
     - mirror_ratio, missed
     - ``make oscillator-cells``
   * - core_mirror
     - mirror_core
     - mirror_ratio, missed
     - ``make oscillator-cells``
   * - core_tri
     - chain_n2_src
     - none, a triode pair
     -
   * - core_rb
     - res_trim
     - res_match
     - CI
   * - core_trim
     - switch_trim
     - none, switches
     -
   * - startup_inject
     - none
     - none, a switch
     -
   * - startup_cap
     - none
     - none, one unit
     -
   * - ptat_copy
     - mirror_ptat
     - mirror_ratio, missed
     - ``make oscillator-cells``
   * - sum_mirror
     - mirror_ps2
     - mirror_ratio, missed
     - ``make oscillator-cells``
   * - bias_diode
     - mirror_ns2
     - none, a diode without a copy
     -
   * - stage
     - stage_vco
     - stage_symmetry
     - CI
   * - ring_caps
     - cap_vco
     - cap_match
     - CI
   * - inverter_first
     - inv_l20
     - none
     -
   * - inverter_second
     - none
     - none
     -
   * - inverter_out
     - none
     - none
     -

stage_vco, cap_vco and res_trim meet their rows at every corner and are
signed off in CI. mirror_ptat, mirror_pair_src, mirror_ps2 and mirror_core
miss mirror_ratio, so the CI mirror bench leaves them out, as it leaves out
mirror_p12 and mirror_p16. ``make oscillator-cells`` measures them with the
mirror bench's points and the same limits file
(``signoff/characterisation/oscillator_cells.toml``), at the three corners of
the sign-off and the six crossings. Each of them stands in signoff/pending as
enalp:miss:NAME. The oscillator runs each of these copies at one current,
and its own rows (doc/vco.rst) measure what their errors do to the frequency
and the duty cycle.

A cell with no bench has no figure that a primitive row defines. A single
device, switch, triode chain, resistor string, MIM unit or diode without a
copy has no ratio, and the stage_symmetry row is for starved stages fed equal
currents, while the output inverters are sized as a chain for the duty cycle
rather than each for equal edges. Each of these cells lies under rows of the
oscillator instead (doc/vco.rst), so none of them opens an item in
signoff/pending.

Stage bias
~~~~~~~~~~

The stage bench biases every stage in the same way. An ideal current flows
into the diode of a plain NMOS mirror, the mirror's copy feeds the diode of a
plain PMOS mirror, and each starving device is one finger of its mirror's
units, so that both starving devices carry the current of one diode finger.

.. list-table::
   :header-rows: 1

   * - stage
     - starving devices
     - mirrors
     - starving current
   * - stage_ring
     - 1/12
     - mirror_n12, mirror_p12
     - 150 nA
   * - stage_l16
     - 1/16
     - mirror_n16, mirror_p16
     - 50 nA
   * - stage_vco
     - 2/20
     - mirror_n20, mirror_p20
     - 200 nA

mirror_n20 and mirror_p20 have the 2/20 finger of stage_vco's starving
devices and exist for this bench. 200 nA is the starving current of the ring
at 200 kHz and tt.

The bench first fed stage_vco from the oscillator's own bias (fe375ad), a
100 nA sink on the summing diode mirror_ps2 whose copy feeds the NMOS diode
mirror_ns2. Both diodes are two 2/20 devices in series, so a starving device
is not a copy of one diode finger, and the NMOS diode takes its current
through a plain PMOS copy that misses mirror_ratio. The two starving currents
then differ, which is not the condition of the row.

.. list-table::
   :header-rows: 1

   * - stage_vco, biased from
     - tt
     - ss_cold
     - ff_hot
   * - mirror_ps2 and mirror_ns2, the oscillator's bias (fe375ad)
     - 1.208
     - 1.260
     - 1.122
   * - mirror_n20 and mirror_p20, as stage_ring
     - 1.009
     - 1.035
     - 0.963

The stage's edges on the oscillator's own bias enter the oscillator's
duty-cycle row.

Results
-------

The figures below are from ``taskset -c 2,3 signoff run
signoff/primitives.toml`` on the extracted netlists, run on the sources of
the commit that biases stage_vco from mirror_n20 and mirror_p20. It ends
SIGNOFF PASS after 137 s.

.. list-table::
   :header-rows: 1

   * - cell
     - row
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - stage_ring
     - stage_symmetry
     - 0.996
     - 1.016
     - 0.960
     - 0.9 to 1.1
   * - stage_l16
     - stage_symmetry
     - 0.989
     - 1.019
     - 0.971
     - 0.9 to 1.1
   * - stage_vco
     - stage_symmetry
     - 1.009
     - 1.035
     - 0.963
     - 0.9 to 1.1
   * - mirror_n12
     - mirror_ratio
     - 1.77 %
     - 1.73 %
     - 1.86 %
     - 2 %
   * - mirror_n16
     - mirror_ratio
     - 1.73 %
     - 1.71 %
     - 1.79 %
     - 2 %
   * - mirror_n20
     - mirror_ratio
     - 1.53 %
     - 1.52 %
     - 1.55 %
     - 2 %
   * - mirror_pc12
     - mirror_ratio
     - 0.14 %
     - 0.47 %
     - 0.13 %
     - 2 %
   * - mirror_nc12
     - mirror_ratio
     - 0.33 %
     - 0.42 %
     - 0.25 %
     - 2 %
   * - cap_match
     - cap_match
     - 0.014 %
     - 0.012 %
     - 0.016 %
     - 0.5 %
   * - cap_ring
     - cap_match
     - 0.091 %
     - 0.081 %
     - 0.103 %
     - 0.5 %
   * - cap_vco
     - cap_match
     - 0.193 %
     - 0.173 %
     - 0.214 %
     - 0.5 %
   * - res_rb
     - res_match
     - 0.000 %
     - 0.000 %
     - 0.000 %
     - 0.5 %
   * - res_w069
     - res_match
     - 0.001 %
     - 0.001 %
     - 0.000 %
     - 0.5 %
   * - res_trim
     - res_match
     - 0.000 %
     - 0.000 %
     - 0.000 %
     - 0.5 %
   * - pair_n
     - diffpair_offset (stretch)
     - 2.76 mV
     -
     -
     - none

The stage bench loads every node with 50 fF and measures the second stage of
a chain of three between VDD/2 crossings. The mirror bench sweeps the input
over 20, 50, 100, 200 and 500 nA and the output over 0.5 to 2.5 V in steps of
0.5 V, and reports the worst point of each mirror. The bias leg of a cascoded
mirror carries the input current, which is the unit current of a single input
unit.

The oscillator's mirrors that miss are below, from ``make oscillator-cells``
on the same sources.

.. list-table::
   :header-rows: 1

   * - corner
     - mirror_ptat
     - mirror_pair_src
     - mirror_ps2
     - mirror_core
   * - tt
     - 19.27 %
     - 2.59 %
     - 3.29 %
     - 6.01 %
   * - ss_cold
     - 18.80 %
     - 2.56 %
     - 7.17 %
     - 9.04 %
   * - ff_hot
     - 24.69 %
     - 2.73 %
     - 3.66 %
     - 6.59 %
   * - ff, 100 C, 3.0 V, res and cap low
     - 24.69 %
     - 2.73 %
     - 13.82 %
     - 14.89 %
   * - ss, 0 C, 3.6 V, res and cap high
     - 18.80 %
     - 2.56 %
     - 3.90 %
     - 7.16 %
   * - sf, 0 C, 3.0 V
     - 15.89 %
     - 2.74 %
     - 6.96 %
     - 8.36 %
   * - fs, 100 C, 3.6 V
     - 27.56 %
     - 2.52 %
     - 3.72 %
     - 6.68 %
   * - ss, 0 C, 3.0 V, res and cap low
     - 18.80 %
     - 2.56 %
     - 7.17 %
     - 9.04 %
   * - ff, 100 C, 3.6 V, res and cap high
     - 24.69 %
     - 2.73 %
     - 3.66 %
     - 6.59 %

mirror_ptat misses only with 0.5 V at its output and 200 nA or more (4.06 %
and 19.27 % at tt), where its 0.42/20 devices, two in series, leave
saturation. From 1.0 V up, or at 100 nA and below, it stays within 1.60 % at
the three corners of the sign-off, and the oscillator runs it at 22 nA.
mirror_pair_src misses with 2.0 V or more at its output and 100 nA or less
(2.59 % at 20 nA and 2.5 V at tt), where the output conductance of its eight
4/8 output units raises the ratio, and up to 1.5 V it stays within 1.62 % at
the three corners. The bench holds the output's sources on vss in place of
RB.

mirror_ps2 and mirror_core are plain PMOS mirrors. Both are worst at 20 nA
with 0.5 V out at tt and ff_hot, and at 500 nA with 2.5 V out where the
supply is 3.0 V, which leaves the output 0.5 V of headroom. At 100 nA, its
current in the oscillator, mirror_ps2 stays within 1.75 % at all nine
corners. mirror_core reads both its ng and its pc output against one ratio,
because every copy is one unit like its diode.

The plain PMOS mirrors mirror_p12, mirror_p16 and mirror_p20 bias the stage
bench and are signed off for drc, lvs and pex, but they miss mirror_ratio, so
the mirror bench measures the cascoded PMOS form instead. ``make
plain-mirrors`` measures them with the same bench points on the extracted
netlists, outside CI (``signoff/characterisation/plain_mirrors.toml``), and
the case stands in signoff/pending as enalp:miss:plain_pmos_mirror.

.. list-table::
   :header-rows: 1

   * - cell
     - tt
     - ss_cold
     - ff_hot
     - crossings
   * - mirror_p12
     - 12.9 %
     - 10.9 %
     - 13.9 %
     - 10.3 % to 15.4 %
   * - mirror_p16
     - 9.0 %
     - 7.5 %
     - 9.8 %
     - 7.1 % to 10.7 %
   * - mirror_p20
     - 11.9 %
     - 9.9 %
     - 12.8 %
     - 9.4 % to 14.1 %

At 20 nA the output device is in weak inversion, where drain-induced barrier
lowering moves its current by 8 % to 14 % between 0.5 V and 2.5 V at the
output, against a diode near 1 V. Single devices of 8 to 16 um and series
stacks of four 4/16 units were simulated, and the best reached 2.3 % to 3.1 %
over the corners.

The resarray bench reads each group end to end with 0.2 V across it, and
ngspice prints six digits, so res_match is resolved to about 0.001 %. The
caparray bench is described with the MIM unit array. The diffpair bench holds
the drains of pair_n at 2.5 V with a 2 uA tail, finds the differential input
at which the drain currents are equal in each of 40 fixed-seed mismatch
samples at tt, and gives their sigma (mean 1.03 mV, against a standard error
of 0.44 mV). The PMOS pair has its own bench, diffpair_p, which no row reads,
so signoff does not run it. ``signoff sim signoff/primitives.toml diffpair_p
--corner tt --samples 300`` gives a sigma of 3.08 mV.

Each array figure was compared once with the groups' hand values at tt. A
unit of cap_match is 34.4 fF by the continuous model's area term, so a group
of eight with its 58.0 fF of extracted wiring comes to 333.6 fF against
333.5 fF simulated. A group of res_rb is
1178.45 kohm by the continuous model's body and heads, against 1178.79 kohm
simulated with the extracted wiring. tests/vco/test_hand.py repeats both
comparisons on the schematic netlists within 0.5 % and 1 %. The pair's sigma
follows Pelgrom's law with the kit's 8.2 mV um (NMOS) and 12 mV um (PMOS)
threshold coefficients for one device: sqrt(2) times 8.2 mV um over
sqrt(8 um x 2 um) gives 2.90 mV against 2.76 mV for pair_n, and for pair_p
(8 x 4 um) 3.00 mV against 3.08 mV.

The cascoded form was compared once with the hand value of its output
conductance, on the schematic netlist at tt and 100 nA. The mirror fingers of
mirror_pc12 sit 0.30 V below vdd, where the plain form of the same parameters
has an output conductance of 16.5 nS (read 10 mV either side). The cascode
finger's gm/gds is 192, so the hand value is 86 pS, and the cascoded output
gives 90 pS between 1.0 V and 1.5 V. tests/vco/test_hand.py holds the two within
50 % and the plain over the cascoded conductance above 30, which a cascode
that does nothing (a ratio of 1) or one in triode fails.

Corner crossings
----------------

``signoff/crossings/primitives.toml`` adds the six corners of
``signoff/crossings/corners.toml`` to the signed-off three and is run outside
CI with ``make crossings``. The stage and mirror figures below are from
``signoff sim signoff/crossings/primitives.toml stage mirror`` at the six
corners, on the sources of the commit that biases stage_vco from mirror_n20
and mirror_p20.

.. list-table::
   :header-rows: 1

   * - corner
     - stage_ring
     - stage_l16
     - stage_vco
     - worst of mirror_n12, mirror_n16 and mirror_n20
     - mirror_nc12
     - mirror_pc12
   * - ff, 100 C, 3.0 V, res and cap low
     - 0.954
     - 0.963
     - 0.953
     - 1.86 %
     - 0.25 %
     - 1.10 %
   * - ss, 0 C, 3.6 V, res and cap high
     - 1.012
     - 1.007
     - 1.030
     - 1.73 %
     - 0.42 %
     - 0.19 %
   * - sf, 0 C, 3.0 V
     - 1.112
     - 1.102
     - 1.139
     - 1.89 %
     - 0.24 %
     - 0.41 %
   * - fs, 100 C, 3.6 V
     - 0.904
     - 0.903
     - 0.906
     - 1.69 %
     - 0.40 %
     - 0.13 %
   * - ss, 0 C, 3.0 V, res and cap low
     - 1.016
     - 1.019
     - 1.035
     - 1.73 %
     - 0.42 %
     - 0.47 %
   * - ff, 100 C, 3.6 V, res and cap high
     - 0.960
     - 0.971
     - 0.963
     - 1.86 %
     - 0.25 %
     - 0.13 %

mirror_n20 stays within 1.63 % at every crossing. The arrays, which that
commit leaves unchanged, held their rows at every crossing in the last ``make
crossings`` before it, cap_match at 0.016 % or less, cap_ring at 0.103 % or
less, the 4 x 4 um form of cap_vco at 0.160 % or less, and res_match at 0.001 % or less. The 2 x 2 um
cap_vco has not been run at the crossings.

The three stages leave the stage_symmetry range at the skewed sf corner,
where the slow NMOS switch and the fast PMOS switch move their turn-off
points apart.
A longer NMOS switch (1/20) narrows the spread over the corners from 0.21 to
0.13 in the schematic, but it needs a 16 um PMOS switch beside it, and the two
have six times the gate area of the present switches (28 um2 against 4.5 um2)
on every ring node, which the oscillator's current budget cannot carry. The
case is listed in signoff/pending as enalp:miss:stage_symmetry_skew until the
ring is sized.
