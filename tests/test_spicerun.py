# ==============================================================================
# test_spicerun.py : tests of run helpers, run folders and record tables
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from runlog import check_deck, read_folder, read_values, table, to_number  # noqa: E402
from spicerun import Corner, RunError, deck, device_tables, header, run  # noqa: E402

SS_COLD = Corner("ss_cold", "ss", -40, 1.62, "high", "high", {"vcm": 0.8})


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

def fake_kit(root, process="ss", rescap="res_high__cap_high", skip=None):
    """The combined model files that a corner header names, all empty."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    names = [
        f"continuous/parameters_fet_{process}.spice",
        "continuous/parameters_res_high.spice",
        "continuous/parameters_cap_high.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in names:
        if name == skip:
            continue
        path = combined / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    return combined


def test_header_names_the_corner_files(tmp_path, monkeypatch):
    combined = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = header(SS_COLD)
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[0] == str(combined / "continuous" / "parameters_fet_ss.spice")
    assert str(combined / "continuous" / "parameters_res_high.spice") in includes
    assert str(combined / "continuous" / "parameters_cap_high.spice") in includes
    assert includes[-1] == str(combined / "rescap" / "res_high__cap_high__lin.spice")
    assert lines[-1] == ".temp -40"
    assert ".param MC_MM_SWITCH=0" in lines


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RunError, match="PDK_ROOT is not set"):
        header(SS_COLD)


def test_header_with_a_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RunError, match="no such folder"):
        header(SS_COLD)


def test_header_with_a_missing_file(tmp_path, monkeypatch):
    fake_kit(tmp_path, skip="continuous/parameters_cap_high.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RunError, match="parameters_cap_high"):
        header(SS_COLD)


@pytest.mark.parametrize("corner", [
    Corner("odd", "nokit", 27, 1.8),
    Corner("odd", "tt", 27, 1.8, res="medium"),
    Corner("odd", "tt", 27, 1.8, cap="lowest"),
])
def test_header_rejects_unknown_settings(tmp_path, monkeypatch, corner):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RunError):
        header(corner)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench(tmp_path, body):
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / "block.spice").write_text("* block\n")
    (tmp_path / "benches").mkdir(exist_ok=True)
    path = tmp_path / "benches" / "bench.sp"
    path.write_text(body)
    return path


def test_deck_takes_models_and_parameters_from_the_corner(tmp_path, monkeypatch):
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    path = bench(tmp_path, "block testbench\n"
                           ".param vdd=1.8 vcm=0.9\n"
                           ".temp 27\n"
                           ".lib /somewhere/sky130.lib.spice tt\n"
                           ".include ../cells/block.spice\n"
                           "v1 a 0 {vdd}\n"
                           ".end\n")
    lines = deck(path, SS_COLD, {"iref": "9u", "vcm": 1.0}).splitlines()

    assert lines[0] == "block testbench"
    assert lines[1].startswith("* run at ss_cold")
    assert not any(line.startswith(".lib") for line in lines)
    assert [line for line in lines if line.startswith(".temp")] == [".temp -40"]
    assert f".include {tmp_path / 'cells' / 'block.spice'}" in lines
    assert lines[-4:] == [".param vcm=1", ".param vdd=1.62", ".param iref=9u", ".end"]
    assert lines.index("v1 a 0 {vdd}") < lines.index(".param vdd=1.62")


@pytest.mark.parametrize("body, message", [
    ("* no title\nv1 a 0 1\n.end\n", "title"),
    ("title\n.include ../cells/none.spice\n.end\n", "not found"),
    ("title\nv1 a 0 1\n", "no .end"),
])
def test_broken_bench(tmp_path, monkeypatch, body, message):
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(RunError, match=message):
        deck(bench(tmp_path, body), SS_COLD)


# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

def test_device_tables():
    tables = device_tables(CASES / "show_tables.log", "xcore.")
    assert set(tables) == {"code7", "code0"}
    assert set(tables["code7"]) == {"xib4", "xib2p", "xm1"}
    assert tables["code7"]["xib2p"]["vds"] == pytest.approx(0.916636)
    assert tables["code7"]["xm1"]["id"] == pytest.approx(9.41205e-05)
    assert tables["code0"]["xm1"]["vds"] == pytest.approx(-0.012)


@pytest.mark.parametrize("case, message", [
    ("show_cut_path.log", "cut short"),
    ("show_short_row.log", "1 values for 2 devices"),
    ("empty.txt", "no device tables"),
])
def test_broken_device_tables(case, message):
    with pytest.raises(RunError, match=message):
        device_tables(CASES / case, "xcore.")


def test_device_tables_without_the_block():
    with pytest.raises(RunError, match="no devices under xloop"):
        device_tables(CASES / "show_tables.log", "xloop.")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

DIVIDER = """divider testbench
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
{extra}
.endc
.end
"""


def test_run_reads_values(tmp_path):
    result = run(tmp_path / "run", DIVIDER.format(extra=""), required=("ratio",))
    assert result.values["ratio"] == pytest.approx(0.75)
    assert result.temps == {27.0}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("extra, message", [
    ("meas op bad find v(b) at=1", "Error|failed"),
    ("let wrong = v(nosuch)", "checkvalid|Error"),
    ("notacommand 3", "no such command"),
])
def test_run_fails_on_ngspice_errors(tmp_path, extra, message):
    with pytest.raises(RunError, match=message):
        run(tmp_path / "run", DIVIDER.format(extra=extra), required=("ratio",))


def test_run_reads_stderr_from_its_own_file(tmp_path):
    # ngspice's messages on stderr go to run.err, so none lands inside a row
    # that the log prints, and a fatal one still fails the run.
    with pytest.raises(RunError, match=r"run\.err: .*checkvalid"):
        run(tmp_path / "run", DIVIDER.format(extra="let wrong = v(nosuch)"), required=("ratio",))
    assert "checkvalid" not in (tmp_path / "run" / "run.log").read_text()


def test_run_fails_on_a_missing_value(tmp_path):
    with pytest.raises(RunError, match="no value for gain_db"):
        run(tmp_path / "run", DIVIDER.format(extra=""), required=("ratio", "gain_db"))


def test_run_fails_on_an_unparsed_line(tmp_path):
    deck_text = DIVIDER.format(extra="").replace("r2 b 0 3k", "r2 b 0 3k\nqbroken b")
    with pytest.raises(RunError):
        run(tmp_path / "run", deck_text, required=("ratio",))


def test_run_fails_on_a_non_numeric_value(tmp_path):
    deck_text = DIVIDER.format(extra='echo "gain_db = high"')
    with pytest.raises(RunError, match="unparsed value"):
        run(tmp_path / "run", deck_text, required=("ratio", "gain_db"))


def test_run_fails_on_a_value_printed_twice(tmp_path):
    deck_text = DIVIDER.format(extra='echo "ratio = 0.5"')
    assert run(tmp_path / "run", deck_text, required=("ratio",)).values["ratio"] == 0.5
    with pytest.raises(RunError, match="printed twice"):
        read_values(tmp_path / "run" / "run.log", ("ratio",), once=True)


# ------------------------------------------------------------------------------
# Run folders of signoff sim
# ------------------------------------------------------------------------------

RUN_DECK = """ac testbench
.param MC_MM_SWITCH={switch}
.option seed={seed}
.temp -40
.param vdd=1.62
.param vcm=0.8
.param vdd=1.8 vcm=0.9 iref=10u
.param vdd=1.62
.param vcm=0.8
.param iref=9u
.end
"""


def run_folder(tmp_path, run_log, post_log=None, switch=0, seed=1):
    folder = tmp_path / "ss_cold_vcm_0.8"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(RUN_DECK.format(switch=switch, seed=seed))
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_deck_of_the_corner(tmp_path):
    folder = run_folder(tmp_path, "")
    check_deck(folder, -40, {"vdd": 1.62, "vcm": "0.8", "iref": "9u"})


@pytest.mark.parametrize("temp, params, message", [
    (27, {}, "not at 27 C"),
    (-40, {"vcm": 0.9}, "vcm is 0.8, expected 0.9"),
    (-40, {"iref": "10u"}, "iref is 9u"),
    (-40, {"code": 7}, "code is unset"),
])
def test_deck_of_another_corner(tmp_path, temp, params, message):
    with pytest.raises(RunError, match=message):
        check_deck(run_folder(tmp_path, ""), temp, params)


def test_deck_seeds(tmp_path):
    nominal = run_folder(tmp_path / "nominal", "", switch=0)
    sampled = run_folder(tmp_path / "sampled", "", switch=1, seed=13)
    check_deck(sampled, -40, {}, seed=13)
    with pytest.raises(RunError, match="mismatch in a nominal run"):
        check_deck(sampled, -40, {})
    with pytest.raises(RunError, match="not seed 12"):
        check_deck(sampled, -40, {}, seed=12)
    with pytest.raises(RunError, match="not seed 13"):
        check_deck(nominal, -40, {}, seed=13)


def test_figures_from_both_logs(tmp_path):
    folder = run_folder(tmp_path, "in_mv = 25.6\ngain_db             =  1.7e+01\n",
                        "out_mv = 192.9\nhd2_dbc = -23.9\n")
    assert read_folder(folder, ("gain_db", "in_mv", "out_mv", "hd2_dbc")) == {
        "gain_db": 17.0, "in_mv": 25.6, "out_mv": 192.9, "hd2_dbc": -23.9}


def test_missing_figure_quotes_the_post_step(tmp_path):
    folder = run_folder(tmp_path, "in_mv = 25.6\n", "no gain: the loop had not settled\n")
    with pytest.raises(RunError, match="no value for out_mv(.|\n)*loop had not settled"):
        read_folder(folder, ("in_mv", "out_mv"))


@pytest.mark.parametrize("run_log, post_log, message", [
    ("gain_db = 17\nError: no such vector vdiff\n", None, "no such vector"),
    ("gain_db = nan\n", None, "gain_db is nan"),
    ("gain_db = high\n", None, "unparsed value"),
    ("gain_db = 17\n", "gain_db = 17.1\n", "printed by both logs"),
    ("gain_db = 17\ngain_db = 17.1\n", None, "printed twice"),
])
def test_broken_run_folder(tmp_path, run_log, post_log, message):
    folder = run_folder(tmp_path, run_log, post_log)
    with pytest.raises(RunError, match=message):
        read_folder(folder, ("gain_db",), once=True)


def test_folder_without_a_log(tmp_path):
    folder = run_folder(tmp_path, "")
    (folder / "run.log").unlink()
    with pytest.raises(RunError, match="run.log: missing"):
        read_folder(folder, ("gain_db",))


@pytest.mark.parametrize("text, value", [("10u", 1e-5), ("0.8", 0.8), (1.62, 1.62), ("150p", 1.5e-10)])
def test_numbers_with_a_scale(text, value):
    assert to_number(text) == to_number(value)


# ------------------------------------------------------------------------------
# Record tables
# ------------------------------------------------------------------------------

def test_table_columns():
    lines = table([["corner", "gain", "note"], ["", "dB", ""], ["tt", "17.89", "x"],
                   ["ss_cold", 16.5, ""]], rule=2)
    assert lines == [
        "corner    gain  note",
        "            dB",
        "-------  -----  ----",
        "tt       17.89     x",
        "ss_cold   16.5",
    ]


def test_table_with_left_columns():
    lines = table([["figure", "unit", "tt"], ["Gain", "dB", "17.86"]], left=(0, 1))
    assert lines == ["figure  unit     tt", "Gain    dB    17.86"]
