"""gerbera-clock extractors: edge times, duty cycle, spurs and jitter from simulated waveforms.

wave (wrdata files, input checks), edges (crossings, periods), duty, spur (reference and half-rate
spurs), jitter (TIE, period and band-integrated jitter). Bad input raises wave.WaveError.
"""
