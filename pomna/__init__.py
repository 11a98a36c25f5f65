"""Pomna, a 3.1-4.9 GHz UWB low-noise amplifier with active balun: measurement code.

raw      reader for ngspice raw files (binary and ASCII, real and complex)
rf       gain, S11, flatness, imbalance, noise figure, Rollett K and mu', tone gain
startup  start-up share of the reference current (DR-10) and supply power
measure  the sign-off posts, `python3 -m pomna.measure BENCH`
"""
