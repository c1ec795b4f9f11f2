"""The sequencer's d_cosim model in the decks, verilated by make rtl."""
import ctypes
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lithe import stimulus  # noqa: E402
from lithe.sim import ROOT  # noqa: E402

LIBRARY = ROOT / "build/rtl/lithe_seq_cosim.so"
MODEL = re.compile(r'(?m)^\.model lithe_seq_rtl d_cosim simulation="([^"]+)"\s*$')


def test_the_library_is_a_cosim_library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run make rtl"
    assert hasattr(ctypes.CDLL(str(LIBRARY)), "Cosim_setup")


def test_the_command_benches_load_the_library():
    deck = stimulus.driver()
    models = MODEL.findall(deck)
    assert models == [str(LIBRARY)]
    assert "ivlng" not in deck


def test_seqtest_loads_the_library():
    deck = (ROOT / "benches/seqtest.sp").read_text()
    assert MODEL.findall(deck) == ["$ROOT/build/rtl/lithe_seq_cosim.so"]
    assert "ivlng" not in deck
