# ---------------------------------------------------------------------------
# __init__.py   Python model of the nipreuse down-converter
# ---------------------------------------------------------------------------
"""Gain, IM3 and noise of the down-converter from its block benches."""
