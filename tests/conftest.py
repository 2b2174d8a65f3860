import pytest

from elvt import kit


@pytest.fixture(scope="module")
def hd():
    return kit.resolve("sky130hd")


@pytest.fixture(scope="module")
def hdll():
    return kit.resolve("sky130hdll")


# pytest.approx keeps an absolute tolerance of 1e-12 unless told otherwise, under which any two leakage currents or
# powers compare equal; every comparison here takes none unless it names one
_approx = pytest.approx


def approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs, rel = 0.0, 1e-6 if rel is None else rel
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx
