# ----------------------------------------------------------------------------
# __init__.py    allband amplifier model
# ----------------------------------------------------------------------------
"""The amplifier as node equations over frequency, fitted to its blocks at one corner.

Every parameter comes from ngspice runs of the extracted blocks and of the parts around
them (the core's own devices and wiring, L1 and L2 with their loss, the wells' junctions,
the board's bond wires, source and load), each held at the amplifier's operating point:
blocks.py. network.py joins them by Kirchhoff's law and gives the noise factor,
distortion.py the Volterra products (two-tone IIP3, loaded cable test), and bench.py
runs it all as the model command bench.
"""
