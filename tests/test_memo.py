# ------------------------------------------------------------------------------
# test_memo.py    the hash of a run and the reuse of its files
# ------------------------------------------------------------------------------

import pytest

from pitvane import memo

CELLS = """* cells of one bench
.subckt inner A B
R1 A B 1k
.ends inner
.subckt used A B
Xi A B inner
.ends used
.subckt spare A B
R1 A B 2k
.ends spare
"""

DECK = """* a run
.include "{cells}"
.lib "{kit}/models.lib" tt
V1 a 0 1
X1 a 0 used
.control
run
.endc
.end
"""


@pytest.fixture
def place(tmp_path, monkeypatch):
    monkeypatch.setattr(memo, "simulator_version", lambda: "ngspice-test")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text(".lib tt\n.model n nmos\n.endl\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    start = tmp_path / "init"
    start.mkdir()
    (tmp_path / "model.osdi").write_bytes(b"compiled")
    (start / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'model.osdi'}\n"
                                      f"setcs sourcepath = ( $sourcepath '{tmp_path}' )\n")
    environ = {"PDK_ROOT": str(kit), "SPICE_USERINIT_DIR": str(start)}
    deck = DECK.format(cells=cells, kit=kit)
    return tmp_path, environ, deck


def key(place):
    folder, environ, deck = place
    return memo.key(deck, folder, environ)


def test_comments_and_unused_cells_leave_the_hash(place):
    folder, _, _ = place
    first = key(place)
    cells = folder / "cells.spice"
    cells.write_text(CELLS.replace("* cells of one bench", "* cells of another bench").replace("2k", "3k"))
    assert key(place) == first


def test_a_used_cell_at_any_depth_changes_the_hash(place):
    folder, _, _ = place
    first = key(place)
    (folder / "cells.spice").write_text(CELLS.replace("R1 A B 1k", "R1 A B 1.1k"))
    assert key(place) != first


def test_the_kit_and_compiled_models_change_the_hash_but_the_root_does_not(place):
    folder, environ, deck = place
    first = key(place)
    start = folder / "init" / ".spiceinit"
    start.write_text(start.read_text().replace(f"'{folder}'", "'/elsewhere'"))
    assert key(place) == first
    (folder / "model.osdi").write_bytes(b"compiled again")
    second = key(place)
    assert second != first
    (folder / "kit" / "models.lib").write_text(".lib tt\n.model n nmos level=2\n.endl\n")
    assert key(place) != second


def test_a_cosimulated_image_changes_the_hash(place):
    folder, environ, deck = place
    cosim = deck.replace("V1 a 0 1", 'V1 a 0 1\n.model logic d_cosim simulation="ivlng" sim_args=["design.vvp"]')
    (folder / "design.vvp").write_text("image one")
    first = memo.key(cosim, folder, environ)
    (folder / "design.vvp").write_text("image two")
    assert memo.key(cosim, folder, environ) != first
    (folder / "design.vvp").unlink()
    with pytest.raises(memo.MemoError):
        memo.key(cosim, folder, environ)


def test_a_missing_file_or_an_open_subcircuit_fails(place):
    folder, environ, deck = place
    with pytest.raises(memo.MemoError):
        memo.key(deck.replace("cells.spice", "gone.spice"), folder, environ)
    (folder / "cells.spice").write_text(CELLS.replace(".ends spare\n", ""))
    with pytest.raises(memo.MemoError):
        key(place)


def fake_simulator(calls):
    def simulate(deck, folder, name, environ):
        calls.append(folder)
        (folder / f"{name}.sp").write_text(deck)
        (folder / f"{name}.log").write_text(f"log of {name}\n")
        (folder / "wave.txt").write_text("0 1\n1 2\n")
        if "fail" in deck:
            raise RuntimeError("the run failed")
        return f"log of {name}\n"
    return simulate


def test_an_identical_run_is_copied_and_a_changed_one_runs(place):
    folder, environ, deck = place
    store, calls = folder / "store", []
    first, second = folder / "a", folder / "b"
    first.mkdir()
    second.mkdir()
    assert memo.run(deck, first, "one", environ, fake_simulator(calls), store) == "log of one\n"
    assert memo.run(deck, second, "two", environ, fake_simulator(calls), store) == "log of one\n"
    assert calls == [first]
    assert (second / "wave.txt").read_text() == "0 1\n1 2\n"
    assert (second / "two.log").exists() and (second / "two.sp").read_text() == deck
    memo.run(deck.replace("V1 a 0 1", "V1 a 0 2"), second, "two", environ, fake_simulator(calls), store)
    assert calls == [first, second]


def test_a_failed_run_keeps_nothing(place):
    folder, environ, deck = place
    store, calls = folder / "store", []
    failing = deck.replace("run\n", "run\n* fail\nfail\n")
    for _ in range(2):
        with pytest.raises(RuntimeError):
            memo.run(failing, folder, "one", environ, fake_simulator(calls), store)
    assert len(calls) == 2
