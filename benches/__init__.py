"""Tervane's command benches (python3 -m benches.NAME), the ngspice runner and the measurements.

Run by signoff from the project's root, one corner at a time; each writes its own decks from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The edge-by-edge model is a separate package,
model/tervane_model, which needs no ngspice.
"""
