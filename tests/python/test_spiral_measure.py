import klayout.db as db

import spiral_measure

IND = (0, 0, 100000, 100000)


def square_ring(region, centre, half, width):
    x, y = centre
    outer = db.Region(db.Box(x - half - width // 2, y - half - width // 2, x + half + width // 2, y + half + width // 2))
    inner = db.Region(db.Box(x - half + width // 2, y - half + width // 2, x + half - width // 2, y + half - width // 2))
    region.insert(outer - inner)


def two_rings(path, width=2000, space=2100, inner_half=21000, narrow=False, marker=True):
    """Two closed rings of TopMetal2, a lead from the outer one through the marker's bottom edge, its pin across that edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rings")
    metal = db.Region()
    centre = (50000, 50000)
    outer_half = inner_half + width + space
    square_ring(metal, centre, inner_half, width)
    square_ring(metal, centre, outer_half, width)
    bottom = centre[1] - outer_half
    metal.insert(db.Box(40000, -3000, 40000 + width, bottom))
    metal.insert(db.Box(60000, -3000, 60000 + width, bottom))
    if narrow:
        metal -= db.Region(db.Box(centre[0] - 5000, centre[1] + outer_half - width // 2, centre[0] + 5000, centre[1] + outer_half - width // 2 + 5))
    cell.shapes(layout.layer(134, 0)).insert(metal.merged())
    for x in (40000, 60000):
        cell.shapes(layout.layer(27, 2)).insert(db.Box(x, -1000, x + width, 1000))
    if marker:
        cell.shapes(layout.layer(27, 0)).insert(db.Box(*IND))
    layout.write(str(path))
    return 2 * (outer_half + width // 2) - 2 * (2 - 1) * space - 2 * 2 * width


def measured(capsys, path):
    status = spiral_measure.main([str(path), "rings"])
    output = capsys.readouterr()
    return status, output.out.split(), output.err


def test_rings_read_as_two_turns(tmp_path, capsys):
    diameter = two_rings(tmp_path / "rings.gds")
    status, words, _ = measured(capsys, tmp_path / "rings.gds")
    assert status == 0
    found = dict(zip(words[3::2], words[4::2]))
    assert found["nr_r"] == "2" and found["pins"] == "2"
    assert float(found["w"]) == 2.0 and float(found["s"]) == 2.1
    assert abs(float(found["d"]) - diameter / 1000) < 1e-6
    assert found["mim"] == "-1.000"


def test_narrowed_turn_reads_narrower(tmp_path, capsys):
    two_rings(tmp_path / "rings.gds", narrow=True)
    status, words, _ = measured(capsys, tmp_path / "rings.gds")
    found = dict(zip(words[3::2], words[4::2]))
    assert status == 0 and float(found["w"]) == 1.995


def test_missing_marker_is_an_error(tmp_path, capsys):
    two_rings(tmp_path / "rings.gds", marker=False)
    status, words, error = measured(capsys, tmp_path / "rings.gds")
    assert status == 2 and "rings has no IND marker" in error


def test_missing_cell_is_an_error(tmp_path, capsys):
    two_rings(tmp_path / "rings.gds")
    status = spiral_measure.main([str(tmp_path / "rings.gds"), "other"])
    assert status == 2 and "holds no cell other" in capsys.readouterr().err
