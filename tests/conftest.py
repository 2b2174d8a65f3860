import pytest

from elvt import kit


@pytest.fixture(scope="module")
def hd():
    return kit.resolve("sky130hd")


@pytest.fixture(scope="module")
def hdll():
    return kit.resolve("sky130hdll")
