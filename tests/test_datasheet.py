"""Known-answer tests of what elver.datasheet reads, with answers read off the case files."""
import os

import pytest

from elver import datasheet, post
from elver.datasheet import NOT_IN_RUN, DatasheetError
from elver.measure import LSB_V, MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


def case(name):
    return os.path.join(CASES, name)


def rows(values=None, pending=()):
    config = datasheet.load_config("config.toml", root=CASES)
    table = datasheet.read_table(case("table.md"))
    if values is None:
        values = datasheet.read_values(case("values.csv"))
    return {r["name"]: r for r in datasheet.rows_of(table, values, config, set(pending))}


# TABLES

def test_table_rows_and_escaped_bars():
    table = datasheet.read_table(case("table.md"))
    assert len(table) == 6
    assert table[0]["about"] == "endpoint INL, load 100 kOhm || 50 pF"
    assert table[0]["where"] == "ss_1v7_125 sample 2"
    assert table[5]["status"] == "not measured"


def test_worst_of_samples_at_a_corner():
    inl = rows()["inl"]
    assert inl["corners"] == {"tt_1v8_27": 0.2, "ss_1v7_125": 0.5}
    assert inl["limit"] == "<= 1 LSB"
    assert inl["status"] == "met"
    assert datasheet.cell_text(inl, "ss_1v7_125") == "0.5000"


def test_window_takes_the_value_nearest_a_limit():
    out_zero = rows()["out_zero"]
    # 0.515 is 5 mV inside the upper limit, 0.49 is 10 mV inside the lower one
    assert out_zero["corners"]["tt_1v8_27"] == 0.515
    assert out_zero["limit"] == "0.48 to 0.52 V"


def test_worst_in_both_orders():
    values = datasheet.read_values(case("values.csv"))
    forward = rows(values)
    backward = rows(list(reversed(values)))
    for name in ("inl", "out_zero", "pm_buffer"):
        assert forward[name]["corners"] == backward[name]["corners"]


def test_missed_minimum_is_bold_and_open():
    pm = rows(pending={"elver:spec:pm_buffer"})["pm_buffer"]
    assert pm["corners"] == {"tt_1v8_27": 55.0, "ss_1v7_125": 45.0}
    assert pm["status"] == "missed, open item"
    assert datasheet.cell_text(pm, "ss_1v7_125") == "**45.00**"
    assert datasheet.cell_text(pm, "tt_1v8_27") == "55.00"


def test_row_with_fewer_corners_and_stretch():
    r = rows()
    assert datasheet.cell_text(r["idd"], "ss_1v7_125") == "n/a"
    assert datasheet.cell_text(r["idd"], "tt_1v8_27") == "106.7"
    assert r["psrr"]["status"] == "missed (stretch)"


def test_row_not_in_this_run():
    model = rows()["model_settling"]
    assert model["status"] == NOT_IN_RUN
    assert model["corners"] == {}
    assert datasheet.cell_text(model, "tt_1v8_27") == ""
    config = datasheet.load_config("config.toml", root=CASES)
    assert datasheet.source(model, config, CASES) == "model against transistors"


def test_garbled_table_fails():
    with pytest.raises(DatasheetError, match="7 cells"):
        datasheet.read_table(case("table_garbled.md"))


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(case("values_garbled.csv"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_table(str(tmp_path / "table.md"))
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_row_that_the_configuration_does_not_name_fails():
    config = datasheet.load_config("config.toml", root=CASES)
    table = datasheet.read_table(case("table.md"))
    table[0] = dict(table[0], about="a row of another configuration")
    with pytest.raises(DatasheetError, match="does not name"):
        datasheet.rows_of(table, datasheet.read_values(case("values.csv")), config, set())


def test_status_without_figures_fails():
    values = [v for v in datasheet.read_values(case("values.csv")) if v[0] != "idd"]
    with pytest.raises(DatasheetError, match="no figure"):
        rows(values)


def test_missing_run_writes_nothing(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.build(str(tmp_path / "elver"), str(tmp_path / "ladder"), root=str(tmp_path))
    assert os.listdir(tmp_path) == []


# DATA FILES

def write_transfer(path, out, extra_half_codes=True):
    """A transfer.dat as wrdata writes it: a scale column before each of the vectors."""
    n = len(post.TRANSFER_COLS)
    k_out = post.TRANSFER_COLS.index("out")
    points = [(k, v) for k, v in enumerate(out)]
    if extra_half_codes:
        points += [(k + 0.5, 9.0) for k in range(len(out) - 1)]
    with open(path, "w") as f:
        for code, v in sorted(points):
            cols = []
            for i in range(n):
                cols += [code, v if i == k_out else 0.25]
            f.write(" ".join(f"{x:.10e}" for x in cols) + "\n")


def test_transfer_reader_keeps_whole_codes(tmp_path):
    # code 128 sits 0.5 LSB high: INL(128) = +0.5, DNL(128) = +0.5, DNL(129) = -0.5
    out = [0.5 + k * LSB_V for k in range(256)]
    out[128] += 0.5 * LSB_V
    path = tmp_path / "transfer.dat"
    write_transfer(path, out)
    got = datasheet.read_transfer(str(path))
    assert got == pytest.approx(out, abs=1e-12)
    inl, dnl, inl_k, dnl_k = datasheet.measure.inl_dnl(got)
    assert inl == pytest.approx(0.5, abs=1e-6)
    assert dnl_k[127] == pytest.approx(0.5, abs=1e-6)
    assert dnl_k[128] == pytest.approx(-0.5, abs=1e-6)


def test_transfer_reader_missing_code_fails(tmp_path):
    out = [0.5 + k * LSB_V for k in range(255)]
    path = tmp_path / "transfer.dat"
    write_transfer(path, out, extra_half_codes=False)
    with pytest.raises(MeasureError, match="codes 0..255"):
        datasheet.read_transfer(str(path))


def test_transfer_reader_garbled_fails(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text("0 0.5 0 0.1\n")
    with pytest.raises(MeasureError, match="expected"):
        datasheet.read_transfer(str(path))


def test_settling_steps_final_values(tmp_path):
    # run 1 of the settling bench reduced to its edges: b7 and b0 as the bench steps them,
    # the output jumping to each code's value at its edge
    edges = [(300e-6, 255), (340e-6, 0), (380e-6, 127), (420e-6, 128), (460e-6, 255), (500e-6, 85)]
    t = [k * 1e-6 for k in range(250, 540)] + [e + d for e, _ in edges for d in (-1e-9, 1e-9)]
    t = sorted(set(t))
    with open(tmp_path / "settling.dat", "w") as f:
        for x in t:
            code = 0
            for te, c in edges:
                if x >= te:
                    code = c
            out = 0.5 + code * LSB_V
            b7, b0 = 1.8 * (code >> 7), 1.8 * (code & 1)
            f.write(" ".join(f"{x:.12e} {v:.10e}" for v in (out, 0.2, 1.5, b7, b0, 0.5)) + "\n")
    steps = datasheet.settling_steps(str(tmp_path))
    assert set(steps) == {"rise", "fall"}
    assert steps["rise"][2] == pytest.approx(0.5 + 255 * LSB_V)
    assert steps["fall"][2] == pytest.approx(0.5)
    # the window starts 2 us before the edge and ends at the next b0 edge (40 us later)
    assert steps["rise"][0][0] == pytest.approx(-2, abs=0.01)
    assert max(steps["rise"][0]) == pytest.approx(40, abs=0.01)


# PENDING, AREA, NUMBERS

def test_first_sentence():
    assert datasheet.first_sentence("unmet: 10.08 us (limit 10; 7.24 us). The step pulls vsum down") == \
        "unmet: 10.08 us (limit 10; 7.24 us)"
    assert datasheet.first_sentence("not built: 1.0 V at vref (x.y)") == "not built: 1.0 V at vref (x.y)"


def test_device_areas_count_nested_instances(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "top.spice").write_text(
        ".subckt top a b\n"
        "XM1 a b b b sky130_fd_pr__nfet_01v8 W=2 L=3 ad=1 as=1 pd=1 ps=1\n"
        "X1 a b leaf\nX2 a b leaf\n.ends top\n"
        ".subckt leaf a b\nXR1 a b b sky130_fd_pr__res_high_po W=1 L=10\n"
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n.ends leaf\n")
    areas = datasheet.device_areas(str(tmp_path))
    assert areas["top"] == {"mos": 6.0, "res": 20.0, "cap": 50.0}


def test_device_without_length_fails(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "top.spice").write_text(
        ".subckt top a b\nXM1 a b b b sky130_fd_pr__nfet_01v8 W=2\n.ends top\n")
    with pytest.raises(DatasheetError, match="W and L"):
        datasheet.device_areas(str(tmp_path))


def test_number():
    assert datasheet.number(0.499999) == "0.5000"
    assert datasheet.number(2151.44) == "2151"
    assert datasheet.number(0.0632767) == "0.06328"
    assert datasheet.number(30000.4) == "30000"
    assert datasheet.number(3.0, count=True) == "3"
    assert datasheet.number(3.0) == "3.000"
