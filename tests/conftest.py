import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest

from begif import trim

FIXTURE = ".param code=23\n.param order6=0\n.param b0={code-2*floor(code/2)}\nxdut vdd 0 inp inn outp outn begif_filter\n"


@pytest.fixture
def project(tmp_path):
    """A project root with stand-in parent cells, fixture, header and leaf netlist."""
    for name in (*trim.CELLS, trim.FIXTURE):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(FIXTURE if name == trim.FIXTURE else f"* {name}\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "netlist.spice").write_text("* leaves\n")
    return trim.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
