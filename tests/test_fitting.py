import json

import pytest

from siltrimsar import fitting


def fit(**changes):
    fitted = {"corner": "typ", "seed": "", "code": 19, "thresholds": [0.1 + 0.01 * code for code in range(32)],
              "fractions": {str(code): 0.16 + 0.018 * code for code in range(20)}}
    fitted.update(changes)
    return fitted


def write(tmp_path, fitted):
    path = tmp_path / "fit.json"
    path.write_text(fitted if isinstance(fitted, str) else json.dumps(fitted))
    return path


def test_a_fit_is_read_with_its_fractions_keyed_by_code(tmp_path):
    fitted = fitting.read_fit(write(tmp_path, fit()))
    print(f"code {fitted['code']}, fractions at 0 and 19: {fitted['fractions'][0]}, {fitted['fractions'][19]}")
    assert fitted["code"] == 19
    assert len(fitted["thresholds"]) == 32
    assert fitted["fractions"][0] == pytest.approx(0.16)
    assert fitted["fractions"][19] == pytest.approx(0.502)


@pytest.mark.parametrize("fitted", [
    "", "{", "[1, 2]",
    fit(code=None), fit(code=32), fit(code=-1), fit(code=True), fit(code="19"),
    fit(thresholds=[0.2] * 31), fit(thresholds=[0.2] * 31 + [None]), fit(thresholds=None),
    fit(fractions=None), fit(fractions={"19": 0.5}), fit(fractions={"0": 0.1}),
    fit(fractions={"0": 0.1, "19": 1.5}), fit(fractions={"0": 0.1, "19": 0.5, "x": 0.2}),
    fit(fractions={"0": 0.1, "19": 0.5, "40": 0.2}), fit(fractions={"0": "0.1", "19": 0.5}),
])
def test_a_missing_or_garbled_fit_fails(tmp_path, fitted):
    with pytest.raises(fitting.FitError):
        fitting.read_fit(write(tmp_path, fitted))


def test_an_absent_fit_fails(tmp_path):
    with pytest.raises(fitting.FitError):
        fitting.read_fit(tmp_path / "fit.json")


def signoff_run(tmp_path, monkeypatch, bench="codes", seed="", netlist="M1 d g s b sg13_lv_nmos w=1u l=0.13u\n"):
    """Files and variables of one bench's run under signoff, in tmp_path/spec/BENCH/typ."""
    run = tmp_path / "spec" / bench / "typ"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(f"* typ\n.option seed={seed or 1}\n.temp 27\n")
    (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    return run


def test_a_fit_needs_the_signoff_variables(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fitting.FitError):
        fitting.model_fit(tmp_path / "spec" / "codes" / "typ", say=print)


def test_a_failed_fit_run_fails_every_bench_that_reads_it(tmp_path, monkeypatch):
    # the model bench stops at once without SIGNOFF_VDD
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run = signoff_run(tmp_path, monkeypatch)
    with pytest.raises(fitting.FitError) as first:
        fitting.model_fit(run, say=print)
    assert (run / "model" / "model.log").exists()
    assert (run / "model" / "failed.txt").exists()
    other = signoff_run(tmp_path, monkeypatch, bench="trim")
    with pytest.raises(fitting.FitError) as second:
        fitting.model_fit(other, say=print)
    print(f"first: {first.value}\nsecond: {second.value}")
    assert str(second.value) == str(first.value)


def test_a_fit_made_by_one_bench_is_read_by_the_next(tmp_path, monkeypatch):
    run = signoff_run(tmp_path, monkeypatch)
    folder = run.parent.parent / "fits" / fitting.fit_key()
    folder.mkdir(parents=True)
    write(folder, fit(code=12))
    other = signoff_run(tmp_path, monkeypatch, bench="trim")
    fitted = fitting.model_fit(other, say=print)
    assert fitted["code"] == 12
    assert (other / "model" / "fit.json").exists()


def test_the_fit_key_follows_the_circuit_and_the_seed(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch)
    key = fitting.fit_key()
    signoff_run(tmp_path, monkeypatch, bench="trim")
    same = fitting.fit_key()
    signoff_run(tmp_path, monkeypatch, bench="model", netlist="M1 d g s b sg13_lv_nmos w=2u l=0.13u\n")
    wider = fitting.fit_key()
    signoff_run(tmp_path, monkeypatch, bench="trim", seed="2")
    seeded = fitting.fit_key()
    print(f"keys: {key} {same} {wider} {seeded}")
    assert key == same
    assert len({key, wider, seeded}) == 3


def test_the_fit_key_reads_included_files(tmp_path, monkeypatch):
    core = tmp_path / "core.spice"
    core.write_text("M1 d g s b sg13_lv_nmos w=1u l=0.13u\n")
    signoff_run(tmp_path, monkeypatch, netlist=f'.include "{core}"\n')
    key = fitting.fit_key()
    core.write_text("M1 d g s b sg13_lv_nmos w=1u l=0.13u m=2\n")
    assert fitting.fit_key() != key
    core.unlink()
    with pytest.raises(fitting.FitError):
        fitting.fit_key()
