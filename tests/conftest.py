"""Markers of the tests."""


def pytest_configure(config):
    config.addinivalue_line("markers", "signoff_run: reads the run that signoff made in the same make test, "
                                       "so runs after it; fails where that run is missing")
