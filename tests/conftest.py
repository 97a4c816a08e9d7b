import pytest


def shared_fixtures(item):
    found = []
    for name in item.fixturenames:
        definitions = item._fixtureinfo.name2fixturedefs.get(name)
        if definitions and definitions[-1].scope != "function" and definitions[-1].baseid:
            found.append(f"{definitions[-1].baseid}::{name}")
    return found


def pytest_collection_modifyitems(config, items):
    if config.getoption("dist", "no") != "loadgroup":
        return

    # send the tests of each module-scoped fixture to one worker and ahead of the rest: split over two
    # workers, each would build the fixture, and the slowest build (drift_run, two minutes) would start late
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    shared = {item.nodeid: shared_fixtures(item) for item in items}
    for names in shared.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])
    for item in items:
        names = shared[item.nodeid]
        if names:
            item.add_marker(pytest.mark.xdist_group(root(names[0])))
    items.sort(key=lambda item: not shared[item.nodeid])
