import pytest

# Kit-neutral tests run once, in the environment of the first kit.
FIRST_KIT = "sky130"


def pytest_addoption(parser):
    parser.addoption("--kit", help="run the tests of this kit, in its own virtual environment")


def pytest_configure(config):
    config.addinivalue_line("markers", "kit(name): the test needs the kit's Hdl21 package and runs in its environment")


def pytest_collection_modifyitems(config, items):
    chosen = config.getoption("--kit")
    if chosen is None:
        return
    kept, dropped = [], []
    for item in items:
        marker = item.get_closest_marker("kit")
        kit = marker.args[0] if marker else FIRST_KIT
        (kept if kit == chosen else dropped).append(item)
    if dropped:
        config.hook.pytest_deselected(items=dropped)
    items[:] = kept
