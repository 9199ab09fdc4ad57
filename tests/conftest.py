# Quelm test configuration


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the kit's models, one thread per run")
