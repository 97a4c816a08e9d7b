"""The retention oscillator: schematic writer, hand equations, benches, studies, sizing and re-simulation."""
