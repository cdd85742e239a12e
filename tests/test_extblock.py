import os
import subprocess
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# an rppd cell as Magic writes it inside a larger cell: salicide block over the body,
# pSD only on the guard ring, placed once in a top cell
MAKE_CASE = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    resistor = layout.create_cell("rppd_TEST")
    top = layout.create_cell("top")
    resistor.shapes(layout.layer(28, 0)).insert(db.Box(-1200, -3000, 1200, 3000))
    ring = db.Region(db.Box(-1740, -4170, 1740, 4170)) - db.Region(db.Box(-1380, -3810, 1380, 3810))
    resistor.shapes(layout.layer(14, 0)).insert(ring)
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Point(10000, 0))))
    layout.write(sys.argv[1])
""")

READ_BACK = textwrap.dedent("""
    import sys
    import klayout.db as db
    layout = db.Layout()
    layout.read(sys.argv[1])
    cell = layout.cell("rppd_TEST")
    for key in ((111, 0), (14, 0)):
        region = db.Region(cell.shapes(layout.find_layer(*key))).merged()
        print(*key, region.count(), *[round(v * layout.dbu, 3) for v in
              (region.bbox().left, region.bbox().bottom, region.bbox().right, region.bbox().top)])
""")


def run(script, *args):
    result = subprocess.run([PYTHON_EXE, *script, *args], capture_output=True, text=True, check=True)
    return result.stdout


def test_marks_the_body_and_fills_the_implant(tmp_path):
    gds = tmp_path / "case.gds"
    run(["-c", MAKE_CASE], str(gds))

    assert "EXTBlock added to 1 rppd cells" in run([str(ROOT / "layout" / "extblock.py")], str(gds))

    lines = run(["-c", READ_BACK], str(gds)).splitlines()
    assert lines[0] == "111 0 1 -1.2 -3.61 1.2 3.61"
    assert lines[1] == "14 0 1 -1.74 -4.17 1.74 4.17"


def test_refuses_a_resistor_without_salicide_block(tmp_path):
    gds = tmp_path / "case.gds"
    run(["-c", MAKE_CASE.replace("resistor.shapes(layout.layer(28, 0))", "resistor.shapes(layout.layer(30, 0))")],
        str(gds))
    result = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "extblock.py"), str(gds)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "salicide blocks, one expected" in result.stderr
