from pathlib import Path

import pytest

from tiskew.spice import cache

EXECUTABLE = Path(__file__)


def tree(folder: Path, inner: str):
    (folder / "models" / "deep").mkdir(parents=True)
    (folder / "models" / "top.lib").write_text(".lib tt\n.include deep/inner.spice\n.endl tt\n")
    (folder / "models" / "deep" / "inner.spice").write_text(inner)
    return '* deck\n.lib "models/top.lib" tt\nr1 a 0 1k\n.end\n'


def test_edit_two_includes_deep_changes_key(tmp_path):
    deck = tree(tmp_path, ".param sw_vth0=0\n")
    before = cache.deck_key(deck, tmp_path, EXECUTABLE, ("-b",))
    cache._trees.clear()
    (tmp_path / "models" / "deep" / "inner.spice").write_text(".param sw_vth0=0.001\n")
    after = cache.deck_key(deck, tmp_path, EXECUTABLE, ("-b",))
    assert before != after


def test_same_tree_same_key(tmp_path):
    deck = tree(tmp_path, ".param sw_vth0=0\n")
    assert cache.deck_key(deck, tmp_path, EXECUTABLE, ("-b",)) == cache.deck_key(deck, tmp_path, EXECUTABLE, ("-b",))


def test_command_line_changes_key(tmp_path):
    deck = tree(tmp_path, ".param sw_vth0=0\n")
    assert cache.deck_key(deck, tmp_path, EXECUTABLE, ("-b",)) != cache.deck_key(deck, tmp_path, EXECUTABLE, ("-b", "-n"))


def test_missing_include_fails(tmp_path):
    deck = tree(tmp_path, ".include gone.spice\n")
    with pytest.raises(cache.CacheError, match="does not exist"):
        cache.deck_key(deck, tmp_path, EXECUTABLE, ("-b",))


def test_store_and_read(tmp_path):
    store = cache.Cache(tmp_path)
    store.put("ab" * 32, {"x": {"fields": {}, "notes": [], "void": False}})
    assert store.get("ab" * 32)["x"]["void"] is False
    assert store.get("cd" * 32) is None
