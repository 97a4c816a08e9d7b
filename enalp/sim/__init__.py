"""Simulation plumbing: the ngspice runner, the kit's resistor step, figure code, noise fits and the primitive benches' post scripts."""
