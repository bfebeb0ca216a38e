import os
import pathlib
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "div4.py"
KLAYOUT_PATH = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PORTS = {"clk_p", "clk_n", "vbiasp", "i_p", "i_n", "q_p", "q_n", "vdd", "vss"}


def draw(script, gds, klayout_path=KLAYOUT_PATH):
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path), DIV4_GDS=str(gds))
    return subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def test_every_port_labelled(tmp_path):
    gds = tmp_path / "div4.gds"
    result = draw(SCRIPT, gds)
    assert result.returncode == 0, result.stderr
    assert labels(gds) == PORTS


def test_short_between_nets_stops_the_script(tmp_path):
    # the A gate riser moved onto the B gate riser joins each latch's two inputs
    text = SCRIPT.read_text()
    slip = "    drop(in_a, xc + 1.04, gate_a, 1)"
    assert slip in text
    script = tmp_path / "div4.py"
    script.write_text(text.replace(slip, "    drop(in_a, xc - 1.04, gate_a, 1)"))
    gds = tmp_path / "div4.gds"
    result = draw(script, gds)
    assert result.returncode != 0
    assert "touch on Metal3" in result.stderr
    assert not gds.exists()


@pytest.mark.parametrize("folder", ["missing", "nokit"])
def test_missing_kit_fails(tmp_path, folder):
    gds = tmp_path / "div4.gds"
    klayout_path = tmp_path / folder
    if folder == "nokit":
        klayout_path.mkdir()
    result = draw(SCRIPT, gds, klayout_path)
    assert result.returncode != 0
    assert not gds.exists()
