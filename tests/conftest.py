import pytest

from opvar import kit
from opvar import spec as specification


@pytest.fixture(scope="session")
def spec():
    return specification.load()


@pytest.fixture(scope="session", autouse=True)
def prepared_kit():
    """Ring decks include the prepared netlists from build/kit, as `opvar kit` leaves them."""
    loaded = specification.load()
    names = [cell["name"] for cell in loaded["cell"]]
    kit.prepare_all(kit.Kit.from_spec(loaded), names, kit.BUILD, kit.resistor_floors(loaded))
