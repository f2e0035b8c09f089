import json

import pytest

from model import fit_correction


def write_run(folder, corner="typ", record=None):
    folder.mkdir(parents=True)
    summary = {"corner": corner, "record_hz": record or {"-30.0": 24000.0, "27.0": 29800.0, "125.0": 39800.0}}
    (folder / "model.json").write_text(json.dumps(summary))


def test_model_record_reads_the_typical_run(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_correction, "MODEL_RUNS", tmp_path)
    write_run(tmp_path / "typ_temp_27.0")
    path, readings = fit_correction.model_record()
    assert path == tmp_path / "typ_temp_27.0" / "model.json"
    assert readings == {-30.0: 24000.0, 27.0: 29800.0, 125.0: 39800.0}


def test_model_record_needs_exactly_one_typical_run(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_correction, "MODEL_RUNS", tmp_path)
    with pytest.raises(FileNotFoundError, match="0 typical"):
        fit_correction.model_record()
    write_run(tmp_path / "typ")
    write_run(tmp_path / "typ_temp_27.0")
    with pytest.raises(FileNotFoundError, match="2 typical"):
        fit_correction.model_record()


def test_model_record_refuses_another_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_correction, "MODEL_RUNS", tmp_path)
    write_run(tmp_path / "typ_temp_27.0", corner="fast_hot")
    with pytest.raises(ValueError, match="fast_hot"):
        fit_correction.model_record()


def test_missing_run_writes_no_correction(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(fit_correction, "MODEL_RUNS", tmp_path)
    monkeypatch.setattr(fit_correction, "CURRENT_RUN", tmp_path / "currents.json")
    monkeypatch.setattr(fit_correction.trim, "CORRECTION_FILE", tmp_path / "correction.json")
    assert fit_correction.main() == 1
    assert "no correction" in capsys.readouterr().err
    assert not (tmp_path / "correction.json").exists()
