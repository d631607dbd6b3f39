import pytest

from opvar import spec as specification


@pytest.fixture(scope="session")
def spec():
    return specification.load()
