"""Shared test set-up."""

import pytest

_approx = pytest.approx


def _relative_approx(expected, rel=None, abs=0.0, nan_ok=False):
    """pytest.approx without its default absolute tolerance of 1e-12. The figures here are in seconds and amperes, and
    that tolerance would pass a picosecond-scale value of either sign; a test that compares with zero gives abs."""
    return _approx(expected, rel=1e-6 if rel is None else rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _relative_approx
