import pytest

SIGNOFF_KEYS = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """Sets what signoff gives a command bench at typ, each given key changed, or left out where None."""
    header = tmp_path / "header.spice"
    header.write_text("* case\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* case\n")

    def apply(**changes):
        env = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "3.3", "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"), **changes}
        for key in SIGNOFF_KEYS:
            monkeypatch.delenv(key, raising=False)
        for key, value in env.items():
            if value is not None:
                monkeypatch.setenv(key, value)

    return apply
