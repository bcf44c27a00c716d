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


def test_a_failed_fit_run_fails(tmp_path, monkeypatch):
    # the model bench stops at once without the signoff variables
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fitting.FitError):
        fitting.model_fit(tmp_path, say=print)
    assert (tmp_path / "model" / "model.log").exists()
