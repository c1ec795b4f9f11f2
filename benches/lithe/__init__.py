"""Shared code of the LITHE command benches: deck assembly, stimulus and waveform measures."""
