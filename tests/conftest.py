"""Shared test fixtures."""

import json

import pytest

from yucsize import gmid


@pytest.fixture(scope="session")
def device_tables():
    """The stored tables of every device and corner, swept here when make sweep has not run."""
    if not gmid.INDEX.is_file():
        print(f"no {gmid.INDEX}; sweeping the device tables", flush=True)
        gmid.sweep()
    listed = json.loads(gmid.INDEX.read_text())["tables"]
    tables = {}
    for device in gmid.DEVICES:
        for corner in gmid.corner_names():
            assert gmid.table_path(device, corner).name in listed, f"{gmid.INDEX} does not list {device} at {corner}"
            tables[device, corner] = gmid.load(device, corner)
    print(f"read {len(tables)} device tables from {gmid.BUILD}", flush=True)
    return tables
