"""The ngspice runner: values are read, and every kind of broken run fails."""

import pytest

from snetile import spice


def deck(body):
    return "* runner test\n" + spice.lib_line("tt") + "\n" + body + "\n.end\n"


GOOD = """vd d 0 1.8
xn d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
op
let ioff = -i(vd)
echo "ioff = $&ioff"
.endc"""


def test_values_are_read(tmp_path):
    _, values = spice.run(deck(GOOD), tmp_path)
    assert 1e-16 < values["ioff"] < 1e-9
    assert (tmp_path / "run.log").exists() and (tmp_path / ".spiceinit").exists()


@pytest.mark.parametrize("body", [
    "vd d 0 1.8\nxn d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.1 l=0.15\n.control\nop\n.endc",   # no model bin
    "vd d 0 1.8\nxn d 0 0 0 nokit_nfet w=1 l=1\n.control\nop\n.endc",                    # unknown subcircuit
    "vd d 0 1.8\nr1 d 0 1k\n.control\nop\nprint v(nonode)\n.endc",                        # no such vector
])
def test_broken_runs_fail(tmp_path, body):
    with pytest.raises(spice.SpiceError):
        spice.run(deck(body), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(deck(GOOD), tmp_path)


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.lib_line("tt")


def test_unknown_section_fails():
    with pytest.raises(spice.SpiceError):
        spice.lib_line("nokit")


def test_need_names_the_missing_value():
    assert spice.need({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(spice.SpiceError, match="c"):
        spice.need({"a": 1.0}, "a", "c")


@pytest.mark.parametrize("text", ["", "1 2\n3\n", "1 2\nx y\n", "1 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    p = tmp_path / "t.dat"
    p.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_table(str(p), 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(str(tmp_path / "none.dat"), 2)


def test_singular_matrix_voids_a_run_unless_a_warning():
    assert spice.FATAL.search("Error: singular matrix\n")
    assert spice.FATAL.search("doAnalyses: singular matrix\n")
    assert not spice.FATAL.search("Warning: singular matrix:  check node rail\n")
