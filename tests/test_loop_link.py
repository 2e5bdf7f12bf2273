# Logic link shared by runs side by side

from concurrent.futures import ThreadPoolExecutor

import pytest

from benches import loop


def test_link_made_once_from_many_runs(tmp_path, monkeypatch):
    logic = tmp_path / "logic"
    logic.mkdir()
    (logic / "loop_logic.so").write_bytes(b"object")
    monkeypatch.setattr(loop, "LOGIC", logic)
    run = tmp_path / "run"
    run.mkdir()
    with ThreadPoolExecutor(8) as pool:
        for result in [pool.submit(loop.link_logic, run) for _ in range(64)]:
            result.result()
    assert (run / "loop_logic.so").resolve() == (logic / "loop_logic.so").resolve()


def test_stale_link_replaced(tmp_path, monkeypatch):
    old = tmp_path / "old"
    new = tmp_path / "new"
    for folder in (old, new):
        folder.mkdir()
        (folder / "loop_logic.so").write_bytes(b"object")
    run = tmp_path / "run"
    run.mkdir()
    (run / "loop_logic.so").symlink_to(old / "loop_logic.so")
    monkeypatch.setattr(loop, "LOGIC", new)
    loop.link_logic(run)
    assert (run / "loop_logic.so").resolve() == (new / "loop_logic.so").resolve()


def test_missing_object_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "LOGIC", tmp_path / "none")
    with pytest.raises(loop.ngspice.SimulationError):
        loop.link_logic(tmp_path)
