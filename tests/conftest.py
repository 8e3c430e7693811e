# ---------------------------------------------------------------------------
# conftest.py    pytest markers of the project
# ---------------------------------------------------------------------------

def pytest_configure(config):
    config.addinivalue_line("markers", "logic: training logic under Verilator and Icarus")
