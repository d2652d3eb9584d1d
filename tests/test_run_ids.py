import itertools

import pytest

from etalon_drift import characterize
from etalon_drift.errors import InputError


def fixed_ids(monkeypatch, ids):
    stamps = iter(ids)
    monkeypatch.setattr(characterize, "new_run_id", lambda root: (next(stamps), "abc", False))
    monkeypatch.setattr(characterize.time, "sleep", lambda seconds: None)


def test_runs_started_together_get_their_own_folders(tmp_path, monkeypatch):
    fixed_ids(monkeypatch, ["20261219T000000Z-abc", "20261219T000000Z-abc", "20261219T000001Z-abc"])
    first = characterize._claim_run(tmp_path, "tt-nominal", tmp_path)
    second = characterize._claim_run(tmp_path, "tt-nominal", tmp_path)
    assert first[0] == "20261219T000000Z-abc" and second[0] == "20261219T000001Z-abc"
    assert first[3].is_dir() and second[3].is_dir()


def test_no_free_run_id_fails(tmp_path, monkeypatch):
    fixed_ids(monkeypatch, itertools.repeat("20261219T000000Z-abc"))
    characterize._claim_run(tmp_path, "tt-nominal", tmp_path)
    with pytest.raises(InputError, match="no free run id"):
        characterize._claim_run(tmp_path, "tt-nominal", tmp_path)


def test_failed_run_leaves_no_folder(tmp_path, monkeypatch, kit):
    fixed_ids(monkeypatch, ["20261219T000002Z-abc"])
    monkeypatch.setattr(characterize, "build_work", lambda *args, **kwargs: (_ for _ in ()).throw(InputError("nokit")))
    config = type("Config", (), {"name": "tt-nominal"})()
    with pytest.raises(InputError, match="nokit"):
        characterize.characterize(kit, config, ["sky130_fd_sc_hd__dfxtp_4"], tmp_path)
    assert list((tmp_path / "results" / "tt-nominal").iterdir()) == []
