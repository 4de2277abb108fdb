"""The n-well capacitances that scripts/wells.py adds to an extracted netlist."""
import pytest

from scripts import wells

NETLIST = """* cfia_test, extracted by Magic
.subckt cfia_test VDD VSS INP S1
X0 s1 INP d1 s1 sg13_lv_pmos w=10u l=2u
X1 s2 INP d2 s2 sg13_lv_pmos w=10u l=2u
C0 s1 VSS 1f
.ends cfia_test
"""


def well_lines(text):
    return [line.split() for line in text.split("\n") if line.startswith("Cwell")]


def test_each_net_gets_its_area_and_perimeter():
    text = wells.add_wells(NETLIST, {"S1": (100.0, 40.0), "s2": (200.0, 60.0)})
    lines = well_lines(text)
    assert [line[1:3] for line in lines] == [["s1", "VSS"], ["s2", "VSS"]]
    assert float(lines[0][3]) == pytest.approx(100 * 70.13e-18 + 40 * 471.3e-18, rel=1e-5)
    assert float(lines[1][3]) == pytest.approx(200 * 70.13e-18 + 60 * 471.3e-18, rel=1e-5)
    assert text.rstrip().split("\n")[-1] == ".ends cfia_test"


def test_a_longer_edge_gives_more_capacitance_in_either_order():
    for first, second in (((100.0, 40.0), (100.0, 80.0)), ((100.0, 80.0), (100.0, 40.0))):
        lines = well_lines(wells.add_wells(NETLIST, {"S1": first, "S2": second}))
        values = {line[1]: float(line[3]) for line in lines}
        assert (values["s1"] > values["s2"]) == (first[1] > second[1])


def test_a_net_missing_from_the_netlist_fails():
    with pytest.raises(wells.WellError, match="RM"):
        wells.add_wells(NETLIST, {"RM": (100.0, 40.0)})


def test_a_netlist_without_one_ends_fails():
    with pytest.raises(wells.WellError, match=".ends"):
        wells.add_wells(NETLIST.replace(".ends cfia_test\n", ""), {"S1": (1.0, 4.0)})
    with pytest.raises(wells.WellError, match=".ends"):
        wells.add_wells(NETLIST + ".ends\n", {"S1": (1.0, 4.0)})


def draw(path, labelled=True):
    """Two 10 um by 20 um wells, each tapped to Metal1, one or both labelled."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cfia_test")

    def box(pair, x0, y0, x1, y1):
        top.shapes(layout.layer(*pair)).insert(db.DBox(x0, y0, x1, y1))

    for x, name in ((0, "S1"), (30, "VDD")):
        box(wells.NWELL, x, 0, x + 10, 20)
        box(wells.ACTIV, x + 2, 2, x + 8, 4)
        box(wells.CONT, x + 3, 2.5, x + 3.16, 2.66)
        box(wells.METALS[0], x + 2, 2, x + 8, 4)
        if labelled or name == "VDD":
            top.shapes(layout.layer(wells.METALS[0][0], wells.TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x + 5, 3))))
    layout.write(str(path))


def test_wells_are_measured_per_labelled_net(tmp_path):
    draw(tmp_path / "test.gds")
    found = wells.well_nets(tmp_path / "test.gds")
    assert set(found) == {"S1", "VDD"}
    assert found["S1"] == pytest.approx((200.0, 60.0))
    assert found["VDD"] == pytest.approx((200.0, 60.0))


def test_a_well_on_an_unlabelled_net_fails(tmp_path):
    draw(tmp_path / "test.gds", labelled=False)
    with pytest.raises(wells.WellError, match="no label"):
        wells.well_nets(tmp_path / "test.gds")
