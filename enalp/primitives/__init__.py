"""Layout primitives for SKY130 thick-oxide devices: the generators, the build script and the layout check."""
