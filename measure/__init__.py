"""Measurements of the converter benches: code logs, line fits and waveform timing."""
