from pathlib import Path

import pytest

from snarl.layout import synthesise
from snarl.netlist import read_cell, read_library
from snarl.template import load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def dxor2_drawing():
    cell = read_cell("snarl_dxor2_1", cells_dir=ROOT / "cells",
                     library=read_library(ROOT / "cells" / "library.toml"))
    return synthesise(cell, load_template())
