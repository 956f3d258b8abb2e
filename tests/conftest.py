import pytest

from divvy_cells.kit import KITS, load_kit


@pytest.fixture(params=KITS)
def kit(request):
    return load_kit(request.param)
