"""Meetrix waveform measurements: product code, pure Python (numpy).

Benches hand waveforms (arrays read from ngspice raw files) to these functions and print what they
return; nothing here runs a simulation, and this package imports neither benches/ nor model/.

Modules
  edges     threshold crossings (with hysteresis), periods, frequency, duty cycle, pulse widths, kv
  cycles    per reference cycle: edge counts, detector error, injected edges, static phase error,
            edge errors against the reference-anchored grid, deterministic jitter pk-pk
  loop      lock status, supply power, model agreement on a phase step, the locked run's figures
  band      the band table's figures: fmin, fmax, least adjacent overlap, kv over the window
  spectrum  single-tone fit, reference spurs from edge times, supply rejection
  noise     PSD integration, rms jitter from phase noise, ISF from charge kicks
  ac        small-signal figures: gain at a frequency, -3 dB bandwidth, unity-gain frequency,
            phase margin

Units are SI in and out, except where a name ends in its unit (_ps, _ghz, _mw, _dbc, _db, _pct).
Every function raises MeasureError on a missing, empty, non-finite or malformed input: a failed
measurement never reads as a number.
"""
from ._checks import MeasureError

__all__ = ["MeasureError"]
