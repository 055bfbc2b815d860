"""Block-bench runner: deck assembly and figure parsing."""

import pytest

from decal import blocks, spice

DECK = """DECAL test bench
.include $ROOT/benches/lib/hybrid.spice
Vdd vdd 0 {vdd}
Xgm xt outi outq en vdd 0 gm ; I and Q halves
Xmix rfi rfq loi loib loq loqb en ifip ifin ifqp ifqn
+ vdd 0 mixer
Xbuf loi ci vdrv 0 sg13g2_buf_4
Xh xa xt xo sp sn hybrid
.control
echo "hd3_pct = $&h3"
echo gm_ms = $&gm
.endc
.end
"""
CELLS = {"gm": "/cells/gm.spice", "mixer": "/cells/mixer.spice", "tia": "/cells/tia.spice"}


def test_deck_keeps_title_first_and_adds_corner_and_called_cells():
    deck = blocks.assemble(DECK, "* tt\n.temp 27\n", CELLS, "method=gear")
    lines = deck.splitlines()
    assert lines[0] == "DECAL test bench"
    assert lines[1:4] == ["* tt", ".temp 27", ".options method=gear"]
    assert f".include {spice.STDCELL_SPICE}" in lines
    assert ".include /cells/gm.spice" in lines
    assert ".include /cells/mixer.spice" in lines
    assert ".include /cells/tia.spice" not in lines
    assert "$ROOT" not in deck
    assert f".include {spice.ROOT}/benches/lib/hybrid.spice" in lines


def test_no_standard_cells_unless_called():
    deck = blocks.assemble("title\nXgm a b c en vdd 0 gm\n", "", CELLS, "")
    assert "sg13g2_stdcell" not in deck
    assert ".options" not in deck


def test_echoed_names():
    assert blocks.expected(DECK) == ["hd3_pct", "gm_ms"]


def test_deck_without_figures_fails():
    with pytest.raises(ValueError):
        blocks.expected("title\n.control\nrun\n.endc\n")


def test_figures_known_answer():
    log = "Doing analysis at TEMP = 27.0\nhd3_pct = 0.0315\ngm_ms = 2.742\n"
    assert blocks.figures(log, ["gm_ms", "hd3_pct"]) == {"gm_ms": 2.742, "hd3_pct": 0.0315}


@pytest.mark.parametrize("log", ["hd3_pct = 0.03\n",
                                 "hd3_pct = 0.03\ngm_ms = $&gm\n",
                                 "hd3_pct = 0.03\ngm_ms =\n",
                                 "hd3_pct = 0.03\ngm_ms = nan\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(spice.SimulationError):
        blocks.figures(log, ["hd3_pct", "gm_ms"])


def test_missing_bench_fails():
    with pytest.raises(FileNotFoundError):
        blocks.bench_path("nokit")


def test_signoff_bench_refused():
    with pytest.raises(ValueError):
        blocks.bench_path("cosim_check")


def test_every_block_bench_assembles():
    cells, options = blocks.library()
    for path in sorted(blocks.BENCHES.glob("*.sp")):
        if path.stem in blocks.SIGNOFF_ONLY:
            continue
        text = blocks.bench_path(path.stem).read_text()
        deck = blocks.assemble(text, spice.corner_header("tt"), cells, options)
        assert deck.startswith(text.partition("\n")[0] + "\n")
        assert blocks.expected(text)
