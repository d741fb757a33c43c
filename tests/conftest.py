"""Shared fixtures. Tiers run in file order: rules, probes (device), cell, block: cheap ones first."""
import pytest

from etv import flow, kit


@pytest.fixture(scope="session")
def pdk():
    """The kit, or a failure that starts with 'nokit' and says what is missing."""
    try:
        return kit.pdk_root()
    except kit.NoKit as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="session")
def gds_lib(pdk):
    return flow.step_gds()


def pytest_configure(config):
    config.addinivalue_line("markers", "block: the routed block (OpenROAD, merge, Magic/KLayout DRC, LVS)")
