import pytest

from model import reuse

NETLIST = """* two blocks and a detector
.subckt ring vring out vdda vssa
xinv1 a out vdda vssa inv w=1 $ a comment with x words
xinv2 out
+ a vdda vssa inv w=2
.ends
.subckt inv in out vdda vssa
xp out in vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1
xn out in vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
.ends
.subckt det ref div lead vdda vssa
xn lead ref vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends
"""
DECK = """ring bench
.include "/anywhere/cells.spice"
xring vring out vdda 0 ring
cload out 0 1p
.end
"""
HEADER = ".include /kit/tt.spice\n.temp 27\n"
SETTINGS = {"vdd": "1.8", "temperatures": [-40.0, 27.0, 125.0]}


def key(netlist=NETLIST, header=HEADER, settings=SETTINGS, deck=DECK):
    return reuse.key(header, [netlist], deck, settings, version="ngspice-45")


def test_subcircuits_join_continuations_and_drop_comments():
    found = reuse.subcircuits(NETLIST)
    assert sorted(found) == ["det", "inv", "ring"]
    assert found["ring"][1] == {"inv"}
    assert "xinv2 out a vdda vssa inv w=2" in found["ring"][0]
    assert not any("comment" in line for line in found["ring"][0])
    assert found["inv"][1] == {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"}


def test_top_cells_are_the_deck_instances():
    assert reuse.top_cells(DECK) == {"ring"}


def test_used_text_follows_the_hierarchy_and_leaves_the_detector_out():
    text = reuse.used_text(reuse.subcircuits(NETLIST), {"ring"})
    assert ".subckt inv" in text and ".subckt ring" in text
    assert ".subckt det" not in text


def test_key_ignores_an_unused_subcircuit():
    changed = NETLIST.replace("xn lead ref vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1",
                              "xn lead ref vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=2")
    assert changed != NETLIST
    assert key(changed) == key()


@pytest.mark.parametrize("change", [
    lambda: key(NETLIST.replace("w=0.5", "w=0.6")),          # a device under the ring
    lambda: key(NETLIST.replace("inv w=2", "inv w=3")),       # an instance of the ring itself
    lambda: key(header=HEADER.replace("tt", "ss")),
    lambda: key(settings={**SETTINGS, "vdd": "1.71"}),
    lambda: key(settings={**SETTINGS, "temperatures": [-40.0, 27.0]}),
    lambda: reuse.key(HEADER, [NETLIST], DECK, SETTINGS, version="ngspice-44"),
])
def test_key_follows_what_the_runs_read(change):
    assert change() != key()


def test_key_keeps_no_path():
    assert key(deck=DECK.replace("/anywhere", "/elsewhere")) == key()


@pytest.mark.parametrize("netlist, says", [
    (".subckt a x\nr1 x 0 1\n", "not closed"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "opens inside"),
    (".ends\n", "outside"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "twice"),
    ("+ r1 x 0 1\n", "continuation"),
])
def test_garbled_netlists_fail(netlist, says):
    with pytest.raises(reuse.ReuseError, match=says):
        reuse.subcircuits(netlist)


def test_a_deck_cell_with_no_definition_fails():
    with pytest.raises(reuse.ReuseError, match="no definition of ring"):
        key(netlist=NETLIST.replace(".subckt ring", ".subckt ring2"))


def test_save_and_load(tmp_path):
    assert reuse.load("abc", tmp_path) is None
    reuse.save("abc", {"gain": 0.4382}, tmp_path)
    assert reuse.load("abc", tmp_path) == {"gain": 0.4382}
    assert not list(tmp_path.glob("*.part"))


def test_garbled_or_misnamed_files_fail(tmp_path):
    reuse.path("abc", tmp_path).write_bytes(b"not a pickle")
    with pytest.raises(reuse.ReuseError, match="cannot be read"):
        reuse.load("abc", tmp_path)
    reuse.save("def", 1.0, tmp_path)
    reuse.path("def", tmp_path).rename(reuse.path("ghi", tmp_path))
    with pytest.raises(reuse.ReuseError, match="key def"):
        reuse.load("ghi", tmp_path)


def test_simulator_version():
    assert "ngspice" in reuse.simulator_version()
