import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))

import lookup  # noqa: E402
from lookup import TableError  # noqa: E402

HEADER = ("l_um,w_um,vds,vgs,id,gm,gds,cgg,cgs,cgd,vth,vdsat,gmid,id_w,gm_gds,cgg_gm,ft").split(",")
VGS = [round(0.2 + 0.1 * k, 10) for k in range(11)]


# synthetic device
# gm/ID = 30 - 20 VGS and gm/gds = 10 + 40 VGS, so both are linear in VGS and in each other

def device_rows(length=1.0, vds=0.3, gm_scale=1.0, swap=False):
    rows = []
    for vgs in VGS:
        id = 1e-6 * (1 + 10 * vgs) ** 2
        gm = (30 - 20 * vgs) * id
        gds = gm / (10 + 40 * vgs)
        gm *= gm_scale
        if swap:
            gm, gds = gds, gm
        cgg = 50e-15 + 20e-15 * vgs
        rows.append({"l_um": length, "w_um": 10.0, "vds": vds, "vgs": vgs, "id": id, "gm": gm, "gds": gds,
                     "cgg": cgg, "cgs": 0.7 * cgg, "cgd": 0.1 * cgg, "vth": 0.5, "vdsat": 0.05 + 0.2 * vgs,
                     "gmid": gm / id, "id_w": id / 10e-6, "gm_gds": gm / gds, "cgg_gm": cgg / gm,
                     "ft": gm / (2 * math.pi * cgg)})
    return rows


def write_gmid(folder, rows, header=HEADER, device="nfet_01v8", corner="tt"):
    path = Path(folder) / f"gmid_{device}_{corner}.csv"
    lines = ["# test table", ",".join(header)]
    lines += [",".join(repr(float(row[name])) for name in header) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def full_table(folder, **options):
    rows = device_rows(1.0, 0.3, **options) + device_rows(2.0, 0.3, **options) + device_rows(1.0, 0.9, **options)
    return write_gmid(folder, rows)


def row_at(vgs):
    return next(row for row in device_rows() if math.isclose(row["vgs"], vgs))


# interpolation

def test_midpoint_between_two_rows(tmp_path):
    full_table(tmp_path)
    point = lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)
    low, high = row_at(0.7), row_at(0.8)

    assert point["vgs"] == pytest.approx(0.75, rel=1e-9)
    assert point["gm_gds"] == pytest.approx(40.0, rel=1e-9)
    assert point["vdsat"] == pytest.approx(0.2, rel=1e-9)
    assert point["id_w"] == pytest.approx((low["id_w"] + high["id_w"]) / 2, rel=1e-9)
    assert point["cgg_gm"] == pytest.approx((low["cgg_gm"] + high["cgg_gm"]) / 2, rel=1e-9)
    assert point["ft"] == pytest.approx((low["ft"] + high["ft"]) / 2, rel=1e-9)
    assert point["cgs_cgg"] == pytest.approx(0.7, rel=1e-9)


def test_quarter_point_is_linear(tmp_path):
    full_table(tmp_path)
    point = lookup.lookup("nfet_01v8", "tt", 1.0, 14.5, folder=tmp_path)
    low, high = row_at(0.7), row_at(0.8)

    assert point["vgs"] == pytest.approx(0.775, rel=1e-9)
    assert point["gm_gds"] == pytest.approx(41.0, rel=1e-9)
    assert point["id_w"] == pytest.approx(0.25 * low["id_w"] + 0.75 * high["id_w"], rel=1e-9)


def test_length_and_drain_voltage_pick_their_rows(tmp_path):
    rows = device_rows(1.0, 0.3) + device_rows(2.0, 0.3, gm_scale=0.5) + device_rows(1.0, 0.9, gm_scale=0.8)
    write_gmid(tmp_path, rows)

    assert lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)["vgs"] == pytest.approx(0.75)
    assert lookup.lookup("nfet_01v8", "tt", 2.0, 7.5, folder=tmp_path)["vgs"] == pytest.approx(0.75)
    assert lookup.lookup("nfet_01v8", "tt", 1.0, 12.0, vds=0.9, folder=tmp_path)["vgs"] == pytest.approx(0.75)


def test_endpoints_are_on_the_table(tmp_path):
    full_table(tmp_path)
    assert lookup.lookup("nfet_01v8", "tt", 1.0, 26.0, folder=tmp_path)["vgs"] == pytest.approx(0.2)
    assert lookup.lookup("nfet_01v8", "tt", 1.0, 6.0, folder=tmp_path)["vgs"] == pytest.approx(1.2)


def test_hump_takes_the_highest_vgs(tmp_path):
    rows = device_rows()
    rows[0]["id"] *= 1.5
    rows[0]["gmid"] = rows[0]["gm"] / rows[0]["id"]
    rows[0]["id_w"] = rows[0]["id"] / 10e-6
    write_gmid(tmp_path, rows)

    # 20 is also met between the first two rows, at a lower VGS
    assert lookup.lookup("nfet_01v8", "tt", 1.0, 20.0, folder=tmp_path)["vgs"] == pytest.approx(0.5, rel=1e-9)
    assert lookup.lookup("nfet_01v8", "tt", 1.0, 24.0, folder=tmp_path)["vgs"] == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(TableError, match="off the table"):
        lookup.lookup("nfet_01v8", "tt", 1.0, 25.0, folder=tmp_path)


# faulty tables

def test_doubled_gm_gives_a_wrong_answer(tmp_path):
    good = tmp_path / "good"
    bad = tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    full_table(good)
    full_table(bad, gm_scale=2.0)
    right = lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=good)
    wrong = lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=bad)

    assert right["gm_gds"] == pytest.approx(40.0, rel=1e-9)
    assert wrong["gm_gds"] != pytest.approx(40.0, rel=0.01)
    assert wrong["vgs"] == pytest.approx(1.125, rel=1e-9)

    # at twice the gm/ID the doubled table lands on the right bias and is off by exactly 2
    shifted = lookup.lookup("nfet_01v8", "tt", 1.0, 30.0, folder=bad)
    assert shifted["vgs"] == pytest.approx(right["vgs"], rel=1e-9)
    assert shifted["id_w"] == pytest.approx(right["id_w"], rel=1e-9)
    assert shifted["gm_gds"] / right["gm_gds"] == pytest.approx(2.0, rel=1e-9)
    assert shifted["cgg_gm"] / right["cgg_gm"] == pytest.approx(0.5, rel=1e-9)
    assert shifted["ft"] / right["ft"] == pytest.approx(2.0, rel=1e-9)


def test_gm_doubled_after_writing_is_caught(tmp_path):
    path = full_table(tmp_path)
    lines = path.read_text().splitlines()
    column = HEADER.index("gm")
    for k in range(2, len(lines)):
        fields = lines[k].split(",")
        fields[column] = repr(2 * float(fields[column]))
        lines[k] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(TableError, match="disagrees"):
        lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)


def test_swapped_gm_and_gds_headers_are_caught(tmp_path):
    path = write_gmid(tmp_path, device_rows())
    header = list(HEADER)
    header[HEADER.index("gm")], header[HEADER.index("gds")] = "gds", "gm"
    lines = path.read_text().splitlines()
    lines[1] = ",".join(header)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(TableError, match="disagrees"):
        lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)


def test_swapped_gm_and_gds_values_are_caught(tmp_path):
    write_gmid(tmp_path, device_rows(swap=True))
    with pytest.raises(TableError, match="off the table"):
        lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(TableError, match="not found"):
        lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)
    with pytest.raises(TableError, match="not found"):
        lookup.inverter_delay("tt", 100e-15, folder=tmp_path)


def test_missing_column(tmp_path):
    header = [name for name in HEADER if name != "cgg"]
    write_gmid(tmp_path, device_rows(), header=header)
    with pytest.raises(TableError, match="missing column cgg"):
        lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)


@pytest.mark.parametrize("garbled", ["1.2.3e-5", "", "nan", "inf", "0x1p-3"])
def test_garbled_number(tmp_path, garbled):
    path = write_gmid(tmp_path, device_rows())
    lines = path.read_text().splitlines()
    fields = lines[5].split(",")
    fields[HEADER.index("id")] = garbled
    lines[5] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(TableError, match=r":6: id = "):
        lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)


def test_short_row(tmp_path):
    path = write_gmid(tmp_path, device_rows())
    lines = path.read_text().splitlines()
    lines[4] = lines[4].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="fields"):
        lookup.lookup("nfet_01v8", "tt", 1.0, 15.0, folder=tmp_path)


@pytest.mark.parametrize("length, gmid, vds", [
    (1.0, 26.5, 0.3),
    (1.0, 5.9, 0.3),
    (1.5, 15.0, 0.3),
    (0.5, 15.0, 0.3),
    (2.0, 15.0, 0.9),
    (1.0, 15.0, 0.6),
])
def test_point_off_the_table(tmp_path, length, gmid, vds):
    full_table(tmp_path)
    with pytest.raises(TableError, match="off the table|not in the table"):
        lookup.lookup("nfet_01v8", "tt", length, gmid, vds=vds, folder=tmp_path)


# inverter table

def write_inverter(folder, corner="tt"):
    lines = ["# test table", "size,wn_um,wp_um,l_um,vdd,load,delay_fall,delay_rise,edge_fall,edge_rise"]
    for size in (1, 4):
        for load in (10e-15, 30e-15, 100e-15, 300e-15):
            fall = 20e-12 + 3e-12 * load * 1e15 / size
            rise = 30e-12 + 4e-12 * load * 1e15 / size
            lines.append(",".join(repr(value) for value in
                                  (size, 0.65 * size, 1.3 * size, 0.15, 1.8, load, fall, rise, 2 * fall, 2 * rise)))
    path = Path(folder) / f"inverter_{corner}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_inverter_interpolation(tmp_path):
    write_inverter(tmp_path)
    delay = lookup.inverter_delay("tt", 65e-15, folder=tmp_path)
    assert delay["delay_fall"] == pytest.approx(20e-12 + 3e-12 * 65, rel=1e-9)
    assert delay["delay_rise"] == pytest.approx(30e-12 + 4e-12 * 65, rel=1e-9)
    assert delay["edge_rise"] == pytest.approx(2 * (30e-12 + 4e-12 * 65), rel=1e-9)

    big = lookup.inverter_delay("tt", 200e-15, size=4, folder=tmp_path)
    assert big["delay_fall"] == pytest.approx(20e-12 + 3e-12 * 50, rel=1e-9)


@pytest.mark.parametrize("load, size", [(5e-15, 1), (400e-15, 1), (100e-15, 2)])
def test_inverter_off_the_table(tmp_path, load, size):
    write_inverter(tmp_path)
    with pytest.raises(TableError, match="off the table|not in the table"):
        lookup.inverter_delay("tt", load, size=size, folder=tmp_path)


# committed summary

def test_summary_file():
    path = ROOT / "tables" / "summary.csv"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and "tables/summary.py" in lines[0]

    header = lines[1].split(",")
    rows = [dict(zip(header, line.split(","))) for line in lines[2:]]
    devices = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"}
    corners = {"tt", "ss_hot", "ff_cold", "ss_cold"}
    assert {(row["device"], row["corner"], float(row["gmid"])) for row in rows} == \
        {(device, corner, gmid) for device in devices for corner in corners for gmid in (10.0, 15.0)}

    for row in rows:
        for name in ("id_w_ua_um", "gm_gds", "cgg_gm_ps", "ft_mhz"):
            assert float(row[name]) > 0, (row["device"], row["corner"], name)

        # four digits and separate interpolation of each column leave about 0.1 %
        product = float(row["cgg_gm_ps"]) * 1e-12 * float(row["ft_mhz"]) * 1e6
        assert product == pytest.approx(1 / (2 * math.pi), rel=3e-3)
    by_key = {(row["device"], row["corner"], float(row["gmid"])): row for row in rows}
    for device in devices:
        for corner in corners:
            assert float(by_key[device, corner, 10.0]["id_w_ua_um"]) > float(by_key[device, corner, 15.0]["id_w_ua_um"])


# real sweep

def test_reduced_sweep_in_ngspice(tmp_path):
    output = tmp_path / "gmid_nfet_01v8_tt.csv"
    result = subprocess.run([sys.executable, str(ROOT / "tables" / "gmid.py"), "nfet_01v8", "tt", str(output),
                             "--lengths", "1", "--points", "20"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    table = lookup.read_gmid(output)
    assert set(np.unique(table["l_um"])) == {1.0}
    for vds in (0.3, 0.9):
        rows = table["vds"] == vds
        assert rows.sum() >= 20
        vgs, gmid, vth = table["vgs"][rows], table["gmid"][rows], table["vth"][rows]
        strong = vgs > vth + 0.15
        assert strong.sum() >= 8
        assert np.all(np.diff(gmid[strong]) < 0)
        assert 20 < gmid.max() < 40

    point = lookup.lookup("nfet_01v8", "tt", 1.0, 10.0, vds=0.9, folder=tmp_path)
    assert 0.3 < point["vgs"] < 1.2
    assert point["ft"] > 1e8
