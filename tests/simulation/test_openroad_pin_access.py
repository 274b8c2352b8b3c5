import os
import shutil
import subprocess

from yadek import pin_access
from yadek.template import ROOT, Template

CELL = "yadek_dfftspc_1"


def openroad_points(tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    env = dict(os.environ, PA_CELL=CELL, PA_LEF=f"{ROOT / 'lef/yadek7t.lef'} {ROOT / 'lef' / (CELL + '.lef')}",
               PA_SITE="yadek7t", PA_ROW="2.94", PA_PINS="Q QN CK D", PA_OUT=str(tmp_path / "probe.odb"))
    placed = subprocess.run([openroad, "-no_init", "-exit", str(ROOT / "decks/openroad/pin_access.tcl")], env=env,
                            capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert placed.returncode == 0, placed.stdout[-2000:] + placed.stderr[-2000:]
    assert "ERROR" not in placed.stdout
    listed = subprocess.run([openroad, "-python", str(ROOT / "decks/openroad/access_points.py"),
                             str(tmp_path / "probe.odb")], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert listed.returncode == 0, listed.stderr[-2000:]
    points = set()
    for line in listed.stdout.splitlines():
        words = line.split()
        if words[:1] == ["POINT"]:
            points.add((words[1], round(float(words[2]) * 1000), round(float(words[3]) * 1000)))
    assert points, listed.stdout
    return points


def test_pin_access_against_openroad(tmp_path):
    # every point of the deck is one of OpenROAD's on-grid points; OpenROAD's only extras are crossings where
    # the pin's Metal1 cannot enclose the Via1, because it puts a via pad of its own there
    t = Template()
    tracks_x = set(t.metal2_tracks(10000))
    theirs = {p for p in openroad_points(tmp_path) if p[1] in tracks_x and p[2] in t.pin_tracks}
    grid = pin_access.Grid(t.metal2_offset, t.metal2_pitch, pin_tracks=t.pin_tracks)
    results = pin_access.analyse([ROOT / "build" / "gds" / f"{CELL}.gds"], [ROOT / "lef" / f"{CELL}.lef"], grid,
                                 pin_access.Rules.from_kit(t.kit))
    ours = {(p.pin, point.x, point.y) for p in results[CELL]["pins"] for point in p.points}
    crossings = {(p.pin, x, y) for p in results[CELL]["pins"] for x, y in p.crossings}
    assert len(ours) == 8
    assert ours <= theirs
    assert not (theirs - ours) & crossings
