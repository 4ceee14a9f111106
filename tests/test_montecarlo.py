import importlib.util
import subprocess
import sys
import tomllib

import pytest

from simulate import ROOT

SCRIPT = ROOT / "designs/lowpass/montecarlo.py"
SPEC = importlib.util.spec_from_file_location("montecarlo", SCRIPT)
montecarlo = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(montecarlo)

HEADER = "row,where,value,unit,netlist\n"
F3DB = "f3db,tt temp=27,0.99,MHz,schematic\n"


def spread_row(netlist="schematic", samples=300, value="0.03429161", corner="tt"):
    return f'f3db_spread,"{corner}, sigma/mean of {samples} samples",{value},,{netlist}\n'


def record(tmp_path, text, *options):
    """montecarlo.py on a values.csv of this text, recording into tmp_path."""
    values = tmp_path / "values.csv"
    values.write_text(text)
    out = tmp_path / "montecarlo.toml"
    result = subprocess.run([sys.executable, str(SCRIPT), str(values), "--out", str(out), *options], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result, out


def refused(result, out, words):
    assert result.returncode == 1 and result.stdout == "", result.stdout
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("montecarlo: "), result.stderr
    assert words in result.stderr
    assert not out.exists()


# READING A RUN

def test_recorder_reads_the_spread(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + F3DB + spread_row())
    assert montecarlo.spread(values, "schematic", 300) == 0.03429161


@pytest.mark.parametrize("text, match", [
    (HEADER, "0 f3db_spread rows of the schematic netlist"),
    (HEADER + spread_row() + spread_row(), "2 f3db_spread rows of the schematic netlist"),
    (HEADER + spread_row().replace("sigma/mean", "3sigma"), "not a sigma over mean"),
    (HEADER + spread_row(value="0.O3429161"), "unreadable"),
    (HEADER + spread_row(value="1.5"), "no relative spread"),
    (HEADER + spread_row(netlist="configured"), "neither schematic nor layout"),
    (HEADER + spread_row(netlist=""), "neither schematic nor layout"),
    (HEADER + spread_row().replace(",,schematic", ",schematic"), "4 columns"),
    ("", "no header"),
    ("\x00\x01\x02\n", "header"),
])
def test_recorder_refuses_a_garbled_run(tmp_path, text, match):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(montecarlo.RecordError, match=match):
        montecarlo.spread(values, "schematic", 300)


def test_recorder_refuses_a_binary_file(tmp_path):
    values = tmp_path / "values.csv"
    values.write_bytes(b"\xff\xfe\x00row\x89PNG\r\n")
    with pytest.raises(montecarlo.RecordError, match="not readable"):
        montecarlo.spread(values, "schematic", 300)


def test_recorder_refuses_a_missing_run(tmp_path):
    with pytest.raises(montecarlo.RecordError, match="not readable"):
        montecarlo.spread(tmp_path / "values.csv", "schematic", 300)


# RECORDING ON THE COMMAND LINE

def test_schematic_run_is_recorded_with_its_netlist(tmp_path):
    result, out = record(tmp_path, HEADER + F3DB + spread_row())
    assert (result.returncode, result.stderr) == (0, "")
    data = tomllib.loads(out.read_text())
    assert {key: data[key] for key in ("corner", "samples", "sigma_over_mean", "netlist")} == {
        "corner": "tt", "samples": 300, "sigma_over_mean": 0.03429161, "netlist": "schematic"}
    assert result.stdout == out.read_text()


def test_run_of_the_extracted_netlist_is_refused(tmp_path):
    result, out = record(tmp_path, HEADER + F3DB + spread_row(netlist="layout"))
    refused(result, out, "0 f3db_spread rows of the schematic netlist")


@pytest.mark.parametrize("asked", ["schematic", "layout"])
@pytest.mark.parametrize("order", [("schematic", "layout"), ("layout", "schematic")])
def test_both_netlists_in_either_order_give_the_one_asked_for(tmp_path, asked, order):
    spreads = {"schematic": "0.035", "layout": "0.030"}
    text = HEADER + "".join(spread_row(netlist=netlist, value=spreads[netlist]) for netlist in order)
    result, out = record(tmp_path, text, "--netlist", asked)
    assert (result.returncode, result.stderr) == (0, "")
    data = tomllib.loads(out.read_text())
    assert (data["netlist"], data["sigma_over_mean"]) == (asked, float(spreads[asked]))


@pytest.mark.parametrize("samples", [299, 1])
def test_run_of_fewer_samples_than_asked_is_refused(tmp_path, samples):
    result, out = record(tmp_path, HEADER + spread_row(samples=samples))
    refused(result, out, f"{samples} samples, not 300")


def test_sample_count_asked_for_is_taken(tmp_path):
    result, out = record(tmp_path, HEADER + spread_row(samples=299), "--samples", "299")
    assert result.returncode == 0, result.stderr
    assert tomllib.loads(out.read_text())["samples"] == 299


def test_run_at_another_corner_is_refused(tmp_path):
    result, out = record(tmp_path, HEADER + spread_row(corner="ss"))
    refused(result, out, "ss, not tt")


def test_file_without_its_unit_and_netlist_columns_is_refused(tmp_path):
    text = 'row,where,value\nf3db_spread,"tt, sigma/mean of 300 samples",0.03429161\n'
    result, out = record(tmp_path, text)
    refused(result, out, "header")


def test_record_beneath_a_file_fails_in_one_line(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + spread_row())
    (tmp_path / "file").write_text("")
    result = subprocess.run([sys.executable, str(SCRIPT), str(values), "--out", str(tmp_path / "file/record.toml")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith("montecarlo: ")


@pytest.mark.parametrize("options, words", [
    (["--samples", "1"], "--samples"),
    (["--samples", "three"], "--samples"),
    (["--netlist", "extracted"], "--netlist"),
])
def test_bad_option_fails_in_one_line(tmp_path, options, words):
    result, out = record(tmp_path, HEADER + spread_row(), *options)
    assert result.returncode == 2 and len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith("montecarlo: ") and words in result.stderr
    assert not out.exists()


def test_help_is_printed(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--help"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout.startswith("usage: ") and "--netlist" in result.stdout
