"""Shared fixtures: the sign-off environment that a bench reads when it is imported."""
import os

import pytest


@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    """A run folder with SIGNOFF_HEADER, _NETLIST, _DIR and _VDD set, restored afterwards."""
    run = tmp_path_factory.mktemp("run")
    saved = dict(os.environ)
    os.environ.update(SIGNOFF_HEADER=str(run / "h.spice"), SIGNOFF_NETLIST=str(run / "n.spice"),
                      SIGNOFF_DIR=str(run), SIGNOFF_VDD="1.2")
    try:
        yield run
    finally:
        os.environ.clear()
        os.environ.update(saved)
