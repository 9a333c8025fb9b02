"""Figures of the alloy-pad ZQ driver benches, read from ngspice waveform files."""
