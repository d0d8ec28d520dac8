import subprocess

import pytest

from alops import Pair
from alops.prim import common


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("key")
    pair = Pair(kind="nmos", w=1, l=1, fingers=2, out=out)
    pair.build()
    return pair, out


def no_klayout(*args, **kwargs):
    raise AssertionError("klayout ran for a drawing that was already there")


def test_same_drawing_is_not_redone(drawn, monkeypatch):
    pair, out = drawn
    before = (out / "pair.gds").read_bytes()
    monkeypatch.setattr(common.subprocess, "run", no_klayout)
    assert common.run_generator(pair.generator, pair.params, ["pair.gds"], out) == [out / "pair.gds"]
    assert (out / "pair.gds").read_bytes() == before


def test_changed_output_is_redrawn(drawn):
    pair, out = drawn
    gds = out / "pair.gds"
    good = gds.read_bytes()
    gds.write_bytes(good[:-8])
    common.run_generator(pair.generator, pair.params, ["pair.gds"], out)
    # the GDS header carries the time of writing, so the redrawn file is compared by its length
    assert len(gds.read_bytes()) == len(good)
    assert common.drawn_before(common.drawing_key(pair.generator, pair.params, ["pair.gds"],
                                                  common.shutil.which("klayout")), ["pair.gds"], out)


def test_missing_or_garbled_stamp_redraws(drawn):
    pair, out = drawn
    stamp = out / "pair.gds.key"
    good = stamp.read_text()
    key = good.split()[0]
    assert common.drawn_before(key, ["pair.gds"], out)
    for text in ("", "garbled\n", good.replace(key, "0" * len(key)), good.split()[0] + "\n", None):
        if text is None:
            stamp.unlink()
        else:
            stamp.write_text(text)
        assert not common.drawn_before(key, ["pair.gds"], out)
    common.run_generator(pair.generator, pair.params, ["pair.gds"], out)
    assert common.drawn_before(key, ["pair.gds"], out)


def test_key_follows_code_params_and_input_cells(tmp_path, monkeypatch):
    params = {"name": "x", "w": 1}
    base = common.drawing_key("pair_gen.py", params, ["x.gds"], "klayout")
    assert common.drawing_key("pair_gen.py", {"name": "x", "w": 2}, ["x.gds"], "klayout") != base
    assert common.drawing_key("mirror_gen.py", params, ["x.gds"], "klayout") != base

    # an input cell named by the parameters, as a stage names its parts
    part = tmp_path / "part.gds"
    part.write_bytes(b"one")
    named = {"parts": [{"gds": str(part)}]}
    first = common.drawing_key("stage_gen.py", named, ["s.gds"], "klayout")
    part.write_bytes(b"two")
    assert common.drawing_key("stage_gen.py", named, ["s.gds"], "klayout") != first

    # the row drawing is read by the pair's generator and not by the capacitor array's
    assert any(path.name == "rows.py" for path in common.sources("pair_gen.py"))
    assert not any(path.name == "rows.py" for path in common.sources("caparray_gen.py"))
    source = common.GENERATORS / "rows.py"
    text = source.read_text()
    pair_key = common.drawing_key("pair_gen.py", params, ["x.gds"], "klayout")
    cap_key = common.drawing_key("caparray_gen.py", params, ["x.gds"], "klayout")
    monkeypatch.setattr(common.Path, "read_bytes",
                        lambda self: (text + "\n# changed\n").encode() if self == source else open(self, "rb").read())
    assert common.drawing_key("pair_gen.py", params, ["x.gds"], "klayout") != pair_key
    assert common.drawing_key("caparray_gen.py", params, ["x.gds"], "klayout") == cap_key
