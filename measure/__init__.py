"""Measurements of the vmsece benches (product code, with tests in tests/test_measure.py)."""
