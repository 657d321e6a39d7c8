import pytest

from mcml import layouts, template

DEFAULT = template.load()
BUILT = {}
BUILD = layouts.build


def _build(name, t=None):
    """layouts.build with the drawings of the committed template kept for the session, since the
    flip-flop takes minutes to route; each caller gets its own copy."""
    if t is not None and t != DEFAULT:
        return BUILD(name, t)
    if name not in BUILT:
        BUILT[name] = BUILD(name, t)
    return BUILT[name].dup()


@pytest.fixture(autouse=True, scope="session")
def drawings_kept_for_the_session():
    layouts.build = _build
    yield
    layouts.build = BUILD
