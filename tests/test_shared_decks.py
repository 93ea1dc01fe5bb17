"""benches.gcsim.SharedDecks: a deck's key follows what ngspice reads, and a stored deck is copied, not rerun."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gcsim  # noqa: E402

CELLS = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=1
Np y a vdd vdd pmos_lvt nfin=1
.ends inv
.subckt buf a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv $ the second stage; its load is y
.ends buf
"""
OTHER = """.subckt spare a y vdd vss
Nn y a vss vss nmos_lvt nfin=2
.ends spare
"""


def _deck(folder, name, fref, cells=CELLS, body="xb in out VDD 0 buf", extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* tt fref={fref}\n.param vdd=0.7\n.param fref={fref}\n")
    (folder / "cells.spice").write_text(cells + extra)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* gerbera-clock {name}\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
                    f"vdd VDD 0 {{vdd}}\n{body}\n.tran 2p 1n\n.control\nrun\nwrdata {name}.txt v(out)\n.endc\n.end\n")
    return deck


def _key(deck, name):
    return gcsim.SharedDecks(deck.parent).key(deck, name)


def test_key_leaves_out_what_no_simulation_reads(tmp_path, monkeypatch):
    monkeypatch.setenv("GERBERA_DECK_STORE", str(tmp_path / "store"))
    a = _deck(tmp_path / "a", "sweep", 437.5e6)
    b = _deck(tmp_path / "b", "sweep_again", 562.5e6, extra=OTHER)   # unread fref, another name, an unused cell
    assert _key(a, "sweep") == _key(b, "sweep_again")


def test_key_follows_what_the_simulation_reads(tmp_path, monkeypatch):
    monkeypatch.setenv("GERBERA_DECK_STORE", str(tmp_path / "store"))
    base = _key(_deck(tmp_path / "a", "d", 5e8), "d")
    used_cell = _deck(tmp_path / "b", "d", 5e8, cells=CELLS.replace("nfin=1\nNp", "nfin=2\nNp"))
    read_fref = _deck(tmp_path / "c", "d", 5e8, body="xb in out VDD 0 buf\nvin in 0 pulse(0 0.7 0 1p 1p {0.5/fref} {1/fref})")
    other_fref = _deck(tmp_path / "d", "d", 6e8, body="xb in out VDD 0 buf\nvin in 0 pulse(0 0.7 0 1p 1p {0.5/fref} {1/fref})")
    assert _key(used_cell, "d") != base
    assert _key(read_fref, "d") != _key(other_fref, "d")


def test_off_without_a_sign_off(tmp_path, monkeypatch):
    monkeypatch.delenv("GERBERA_DECK_STORE", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert gcsim.SharedDecks(tmp_path / "x" / "y").folder is None
    monkeypatch.setenv("GERBERA_DECK_STORE", "off")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert gcsim.SharedDecks(tmp_path / "x" / "y").folder is None


def test_a_stored_deck_is_copied(tmp_path, monkeypatch):
    monkeypatch.setenv("GERBERA_DECK_STORE", str(tmp_path / "store"))
    first = _deck(tmp_path / "a", "d", 5e8)
    shared = gcsim.SharedDecks(first.parent)
    with shared.entry(first, "d") as (place, ready):
        assert not ready
        (first.parent / "d.txt").write_text("0 0\n")
        (first.parent / "d.log").write_text("gc_end_time = 1e-9\n")
        shared.store(place, first.parent, "d", 12.5, 13.0)
    second = _deck(tmp_path / "b", "d", 5e8)
    with shared.entry(second, "d") as (place, ready):
        assert ready
        made, cpu = shared.fetch(place, second.parent, "d")
    assert (second.parent / "d.txt").read_text() == "0 0\n"
    assert made == str(first.parent / "d") and cpu == 12.5


def test_a_fault_rerun_keeps_its_decks_in_the_spec_parts_store(tmp_path):
    out = tmp_path / "out"
    clean_run = out / "spec" / "model" / "tt"
    fault_run = out / "faults" / "cp_mirror_x4" / "run" / "spec" / "model" / "tt"
    for folder in (clean_run, fault_run):
        folder.mkdir(parents=True)
    # before the spec part has made its store, the fault's rerun keeps its own
    assert gcsim.SharedDecks.default_folder(fault_run) == fault_run.parents[1] / "shared-decks"
    (out / "spec" / "shared-decks").mkdir()
    assert gcsim.SharedDecks.default_folder(clean_run) == out / "spec" / "shared-decks"
    assert gcsim.SharedDecks.default_folder(fault_run) == out / "spec" / "shared-decks"


def test_a_patched_cell_gives_its_decks_keys_of_their_own(tmp_path, monkeypatch):
    monkeypatch.setenv("GERBERA_DECK_STORE", str(tmp_path / "store"))
    patched = CELLS.replace("xi2 m y vdd vss inv", "xi2 m y vss vss inv")   # a fault in buf
    clean_buf = _key(_deck(tmp_path / "a", "d", 5e8), "d")
    fault_buf = _key(_deck(tmp_path / "b", "d", 5e8, cells=patched), "d")
    clean_inv = _key(_deck(tmp_path / "c", "d", 5e8, body="xi in out VDD 0 inv"), "d")
    fault_inv = _key(_deck(tmp_path / "d", "d", 5e8, cells=patched, body="xi in out VDD 0 inv"), "d")
    assert clean_buf != fault_buf
    assert clean_inv == fault_inv    # the deck does not reach the patched cell
