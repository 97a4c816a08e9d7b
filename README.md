# Enalp

Enalp is a library of layout primitives for the SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5, run from 3.3 V), and the 200 kHz retention oscillator of a frequency-locked clock generator that is built from them. Each primitive is a Python function that draws its layout with klayout.db and writes its own SPICE subcircuit from the same parameters through separate code, so that LVS compares two independent descriptions.

| primitive | module | state |
|---|---|---|
| MOS row (unit devices on one diffusion, dummies, contacts, li1 and met1 straps, met2 tracks) | enalp/primitives/mos.py | built |
| guard ring (P+ to vss around NMOS, N+ in the n-well to vdd around PMOS) | enalp/primitives/guard.py | built |
| starved inverter stage, or a plain inverter without the starving devices | enalp/primitives/stage.py | built, signed off; the plain inverter passes DRC, LVS and extraction |
| current mirror, plain, cascoded and gated, with sources off the rail and series devices | enalp/primitives/mirror.py | built, signed off in the plain NMOS and both cascoded forms; the plain PMOS form misses mirror_ratio, and so do the oscillator's PTAT copy (series) and beta multiplier pair (sources), which are measured outside CI; the gated form passes DRC, LVS and extraction |
| differential pair | enalp/primitives/diffpair.py | built, offset measured (stretch row) |
| xhigh_po segment array | enalp/primitives/resarray.py | built, signed off |
| cap_mim_m3_1 unit array | enalp/primitives/caparray.py | built, signed off |
| layout check (closed tap rings and array dummies, read back from the GDS) | enalp/primitives/layout_check.py | built, run on every instance and on the assembled oscillator (--block) |

The oscillator `vco` is drawn from these primitives as a schematic (cells/vco.spice, written from cells/vco_sizes.toml by `python3 -m enalp.vco.schematic`) and as a layout (build/vco/vco.gds, drawn from the same table by `python3 -m enalp.vco.layout`), which passes DRC, LVS and extraction, and every bench runs on the extracted netlist at the five corners (doc/vco.rst, Layout and Results). The extracted wiring makes up about 45 % of each ring node, so the ring's MIM unit is 2 x 2 um. A sizing study under Optuna has traded its free sizes against every row at once on the schematic; its chosen point gained too little by the full benches and halved the duty margin, so the present sizes stay (doc/vco.rst, Sizing study). The hand-over views are not built yet. signoff/pending lists every open row and part.

## Running it

On a machine with the tools below, the views are built with

    python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && PATH="$PWD/.venv/bin:$PATH" make

and everything is tested and signed off with

    PATH="$PWD/.venv/bin:$PATH" make test

`make` writes every GDS to build/gds and every netlist to build/spice from the sizes in cells/primitives.toml, and the oscillator's schematic and layout from cells/vco_sizes.toml. `make test` runs the unit tests on `JOBS` pytest-xdist workers (as many as `nproc` gives, so `taskset` bounds them), then the layout check on every built instance and on the assembled oscillator (`make layout`), then one trial of the sizing study at ss_hot and the re-simulation of its chosen point at tt (`make sizing-check`), then `signoff run signoff/primitives.toml` and `signoff run signoff/vco.toml`, then prints signoff/pending, and fails when any of them fails. `.ci/run` does the same from a fresh clone with an empty HOME.

Several characterisation runs stay outside CI. `make crossings` runs the primitive rows at six more corners (signoff/crossings), `make plain-mirrors` measures the plain PMOS mirrors with the mirror bench (signoff/characterisation), `make oscillator-cells` measures the oscillator's mirrors that miss mirror_ratio in the same way, `make cascode-mirrors` sweeps the output headroom and bias current of the cascoded mirrors at all nine corners, `make buffer` measures the supply current of the oscillator's sixth stage and output inverters alone at tt and ff_hot, `make mirror-forms` runs the oscillator's benches with its summing copy or its starving PMOS cascoded (enalp.vco.forms), `make jitter-check` runs the jitter bench again with halved noise amplitudes, white noise alone, no noise, a halved step and a tighter reltol and compares the figures (enalp.sim.noise), `make convergence` runs one point of each oscillator bench at the chosen step and count, with the step halved, with the count doubled and at a 5 ns step and reltol 1e-5 (doc/vco.rst, Benches), and `make optimise` runs the sizing study, re-simulates its chosen point with plain ngspice at every corner and writes that point into cells/vco_sizes.toml only where it beats the present sizes.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), Magic extraction and netgen LVS, the benches on the extracted netlists at every corner |
| ngspice, Magic, Netgen, KLayout | called by signoff, and ngspice by the unit tests |
| unshare (util-linux) | starts ngspice as the first process of its own PID namespace for the jitter bench, because ngspice 45 seeds its trnoise draws from the process id and no seed setting reaches them (doc/vco.rst, Period jitter) |
| SKY130 (sky130A under PDK_ROOT) | models, rule decks and Magic technology |
| Python 3.11, klayout, pytest and pytest-xdist from PyPI | the generators and their tests |
| Optuna and spicelib from PyPI | the sizing study's sampler and its batch ngspice runner (enalp.vco.optimise) |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout

| folder | contents |
|---|---|
| enalp/primitives | the layout generators (tech, draw, guard, mos, assemble, stage, mirror, diffpair, resarray, caparray), the build script (build), the layout check (layout_check) and the layout figure (figure) |
| enalp/sim | the ngspice runner (spice), the xhigh_po temperature step (kit), the figure code (measure), the noise fits and trnoise sizing of the jitter bench (noise), and the primitive benches' post scripts (post) |
| enalp/vco | the oscillator: schematic writer (schematic), layout generator (layout), extracted ring-node reader (nodes), hand equations (hand), bench runner (bench), studies (study, mcstudy, forms, buffer), and the sizing study (sizing, optimise) with its plain-ngspice re-simulation (resim) |
| cells | the sizes of the signed-off primitive instances, the oscillator's sizes table, its schematic and the sizing study's record (cells/vco_optimise.txt) |
| benches | ngspice decks of the primitive rows and their characterisation (benches/primitives) and of the oscillator (benches/vco) |
| signoff | configurations, the locked limits and the pending list |
| tests | unit tests by part (tests/primitives, tests/sim, tests/vco), with their own inputs in tests/cases and the fault patches in tests/faults |
| doc | the primitives' reference and results, the oscillator (doc/vco.rst), the temperature step (doc/kit.rst) and the design review |

The parts import downward only: enalp/primitives imports nothing of enalp/sim or enalp/vco, and enalp/sim nothing of enalp/vco (tests/test_layers.py). A later block gets its own folder beside enalp/vco.

## Results

doc/primitives.rst describes each generator and gives the figures of the signed-off instances after extraction. The three stages meet stage_symmetry at the three signed-off corners (0.960 to 1.035), the plain NMOS mirrors meet mirror_ratio (at most 1.86 %), and the cascoded mirrors meet it at 0.47 % (PMOS) and 0.42 % (NMOS). A plain PMOS mirror in weak inversion cannot hold 2 % over 0.5 V to 2.5 V at its output and misses at 7.5 % to 13.9 %, doc/primitives.rst gives the rule for where a copy needs the cascoded form, and doc/vco.rst (Mirror form) shows that the oscillator's copies may stay plain. The oscillator's PTAT copy, beta multiplier pair, summing mirror and core mirror miss mirror_ratio by 2.56 % to 24.69 % at the three corners and are measured outside CI. The three MIM arrays meet cap_match (at most 0.160 %) and the three xhigh_po arrays meet res_match (at most 0.001 %), with their wiring extracted. The NMOS differential pair has an input offset sigma of 2.76 mV over 40 mismatch samples. doc/vco.rst gives the oscillator's schematic figures at every corner and trim code, and its period jitter at tt, 2.89 ns rms over 100 periods of 5.0 us with trnoise sources sized from .noise (stretch row). doc/design_review.rst holds the review of the plan.
