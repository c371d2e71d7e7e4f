import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from model import blocks, loop, track

ROOT = Path(__file__).resolve().parent.parent
SETTING = {"header": "header.spice", "netlist": "netlist.spice", "vdd": "1.8"}
KICKS = SimpleNamespace(bias={"vring_mean": 1.1})


def ports(cell):
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / f"{cell}.spice").read_text())
    found = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert found, f"no .subckt line for {cell}"
    return found.group(1).split()


def instances(text, cell):
    # Continuation lines are joined first, as ngspice reads them
    text = re.sub(r"\n\+", " ", text)
    rows = [line.split() for line in text.splitlines()]
    return {row[0]: row[1:-1] for row in rows if len(row) > 1 and row[-1] == cell and row[0].lower().startswith("x")}


def noise_deck():
    return blocks.dac_noise_deck(SETTING, 27.0, 128, KICKS)


# PORTS
DECKS = {
    "ring deck": lambda: blocks.ring_deck(SETTING, 27.0, 0, 128),
    "preset deck": lambda: loop.preset_deck(SETTING, 32, 128),
    "noise deck": noise_deck,
    "pll_core": lambda: (ROOT / "cells" / "pll_core.spice").read_text(),
    "dco bench": lambda: (ROOT / "benches" / "dco.spice").read_text(),
    "bias_line bench": lambda: (ROOT / "benches" / "bias_line.spice").read_text(),
}


@pytest.mark.parametrize("name", DECKS)
def test_every_instance_matches_the_cells(name):
    text = DECKS[name]()
    for cell in ("bias_gen", "dco_dac"):
        found = instances(text, cell)
        assert found, f"{name} has no {cell}"
        for instance, nets in found.items():
            assert len(nets) == len(ports(cell)), f"{name}: {instance} has {len(nets)} nets for {len(ports(cell))} ports"


@pytest.mark.parametrize("name", [name for name in DECKS if name != "noise deck"])
def test_bias_and_dac_share_both_lines(name):
    text = DECKS[name]()
    bias = dict(zip(ports("bias_gen"), next(iter(instances(text, "bias_gen").values()))))
    dac = dict(zip(ports("dco_dac"), next(iter(instances(text, "dco_dac").values()))))
    assert (dac["pbias"], dac["pcas"]) == (bias["pbias"], bias["pcas"])


def test_port_order_is_caught():
    swapped = "xdac pcas pbias d0 d1 d2 d3 d4 d5 d6 d7 vring vdda 0 dco_dac\nxbias en pbias pcas vdda 0 bias_gen\n"
    bias = dict(zip(ports("bias_gen"), instances(swapped, "bias_gen")["xbias"]))
    dac = dict(zip(ports("dco_dac"), instances(swapped, "dco_dac")["xdac"]))
    assert (dac["pbias"], dac["pcas"]) != (bias["pbias"], bias["pcas"])


# NOISE DECK
def held_source(text, node):
    found = re.findall(rf"^(v\w+) {re.escape(node)} 0 dc", text, re.MULTILINE)
    assert len(found) == 1, f"{node} is driven by {len(found)} sources"
    return found[0]


def check_quiet_copy(text):
    dacs = instances(text, "dco_dac")
    assert {"xdac", "xquiet", "xstep"} <= set(dacs), "the noise deck needs the live, quiet and step DACs"
    live, quiet, step = dacs["xdac"], dacs["xquiet"], dacs["xstep"]
    assert live[:2] == ["pbias", "pcas"]
    assert quiet[:2] == step[:2], "the DAC current a code must come from the same held lines"
    assert not {"pbias", "pcas"} & set(quiet[:2]), "the quiet copy must not see the bias generator"

    # Each held source is set from its live node by an operating point before the noise runs
    control = text[text.index(".control"):]
    for held, live_node in zip(quiet[:2], live[:2]):
        source = held_source(text, held)
        assigned = re.search(rf"^alter {source} dc = \$&(\w+)$", control, re.MULTILINE)
        assert assigned, f"{source} is never set"
        vector = assigned.group(1)
        assert re.search(rf"^let {vector} = v\({live_node}\)$", control, re.MULTILINE), f"{source} does not follow {live_node}"
        assert control.index(assigned.group(0)) < control.index("noise "), "held levels must be set before the noise runs"


def test_quiet_copy_holds_both_lines_at_their_operating_point():
    check_quiet_copy(noise_deck())


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("alter vheldc dc = $&cascode\n", ""), "never set"),
    (lambda text: text.replace("let cascode = v(pcas)", "let cascode = v(pbias)"), "does not follow pcas"),
    (lambda text: text.replace("held_bias held_cascode", "held_bias pcas"), "must not see"),
    (lambda text: text.replace("xstep held_bias held_cascode", "xstep held_bias pcas"), "same held lines"),
    (lambda text: re.sub(r"^xquiet .*$", "", text, flags=re.MULTILINE), "live, quiet and step"),
])
def test_a_broken_quiet_copy_is_caught(garble, message):
    with pytest.raises(AssertionError, match=message):
        check_quiet_copy(garble(noise_deck()))


# RING PORTS
RING_KICKS = SimpleNamespace(bias={name: [0.5] * blocks.BIAS_POINTS for name in ("n1", "n2", "n3", "vring")})
RING_DECKS = {
    "ring deck": lambda: blocks.ring_deck(SETTING, 27.0, 0, 128),
    "preset deck": lambda: loop.preset_deck(SETTING, 32, 128),
    "ring noise deck": lambda: blocks.ring_noise_deck(SETTING, 27.0, 5, RING_KICKS),
    "pll_core": lambda: (ROOT / "cells" / "pll_core.spice").read_text(),
    "dco bench": lambda: (ROOT / "benches" / "dco.spice").read_text(),
    "track deck": lambda: track.deck(SETTING, 5, 128, 8),
}


@pytest.mark.parametrize("name", RING_DECKS)
def test_every_ring_instance_has_every_port(name):
    found = instances(RING_DECKS[name](), "dco_ring")
    assert found, f"{name} has no dco_ring"
    for instance, nets in found.items():
        assert len(nets) == len(ports("dco_ring")), f"{name}: {instance} has {len(nets)} nets for {len(ports('dco_ring'))} ports"


@pytest.mark.parametrize("name", ["preset deck", "ring noise deck"])
def test_fixed_decks_hold_the_word_at_its_middle(name):
    nets = dict(zip(ports("dco_ring"), next(iter(instances(RING_DECKS[name](), "dco_ring").values()))))
    word = [nets[f"t{unit}"] for unit in range(loop.TRACK_UNITS)]
    assert word == ["vdda"] * loop.TRACK_MIDDLE + ["0"] * (loop.TRACK_UNITS - loop.TRACK_MIDDLE)


@pytest.mark.parametrize("word", [0, 5, 16])
def test_the_ring_deck_drives_each_tracking_line_through_1_kohm(word):
    text = blocks.ring_deck(SETTING, 27.0, 0, 128, word=word)
    nets = dict(zip(ports("dco_ring"), next(iter(instances(text, "dco_ring").values()))))
    assert [nets[f"t{unit}"] for unit in range(loop.TRACK_UNITS)] == [f"t{unit}" for unit in range(loop.TRACK_UNITS)]
    vdd = float(SETTING["vdd"])
    for unit in range(loop.TRACK_UNITS):
        assert f"vt{unit} t{unit}_source 0 dc {vdd if unit < word else 0.0}" in text
        assert f"rt{unit} t{unit}_source t{unit} 1k" in text
    assert blocks.word_changes(vdd, word, 8) == [f"alter vt{unit} dc = {vdd if unit < 8 else 0.0}"
                                                 for unit in range(min(word, 8), max(word, 8))]
    with pytest.raises(blocks.BlockError):
        blocks.word_changes(vdd, word, 17)


def test_tracking_ports_reach_the_ring_through_the_core():
    nets = dict(zip(ports("dco_ring"), next(iter(instances(RING_DECKS["pll_core"](), "dco_ring").values()))))
    word = [f"t{unit}" for unit in range(loop.TRACK_UNITS)]
    assert [nets[port] for port in word] == word
    assert set(word) <= set(ports("pll_core"))


def test_loop_core_matches_the_core_ports():
    found = instances("\n".join(loop.transistor_core(1.8, None)), "pll_core")
    nets = dict(zip(ports("pll_core"), found["xcore"]))
    assert len(found["xcore"]) == len(ports("pll_core"))
    assert [nets[f"t{unit}"] for unit in range(loop.TRACK_UNITS)] == [f"track{unit}" for unit in range(loop.TRACK_UNITS)]
    assert nets["clk_out"] == "clk_out" and nets["bias_en"] == "bias_en"


def test_loop_deck_drives_the_word_from_the_logic():
    text = re.sub(r"\n\+", " ", loop.loop_deck(SETTING, "stimulus.txt", None))
    rows = [line.split() for line in text.splitlines()]
    logic = next(row for row in rows if row[0] == "actrl")
    bridge = next(row for row in rows if row[0] == "aout")
    outputs = " ".join(logic).split("] [")[1].split("]")[0].split()
    digital = " ".join(bridge).split("] [")[0].split("[")[1].split()
    analog = " ".join(bridge).split("] [")[1].split("]")[0].split()
    # The wrapper's 16-bit vector comes ahead of the 28-bit one, most significant bit first
    assert outputs[:loop.TRACK_UNITS] == [f"d_t{unit}" for unit in reversed(range(loop.TRACK_UNITS))]
    assert len(outputs) == loop.TRACK_UNITS + 28
    for unit in range(loop.TRACK_UNITS):
        assert analog[digital.index(f"d_t{unit}")] == f"track{unit}_logic"
        assert [f"rtrack{unit}", f"track{unit}_logic", f"track{unit}", loop.LOGIC_DRIVE] in rows
