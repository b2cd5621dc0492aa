"""Waveform measurements for the gavrefless_ldo benches."""


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""
