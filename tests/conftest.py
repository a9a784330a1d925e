"""Shared test fixtures."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from dasher_quartz import kit
from dasher_quartz.primitives import Part

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def draw(tree, cell, output):
    """Run a source tree's GDS build with the klayout binary, as make does."""
    library = kit.pdk_root() / "libs.tech" / "klayout"
    command = ["klayout", "-zz", "-r", str(Path(tree) / "scripts" / "build_gds.py"),
               "-rd", f"cell={cell}", "-rd", f"output={output}"]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, KLAYOUT_PATH=str(library)))


def shifted(layout, part, key, distance):
    """A copy of a row whose units of one device sit a distance in dbu to the right."""
    cell = layout.create_cell(layout.unique_cell_name(f"{part.cell.name}_shifted"))
    cell.copy_tree(part.cell)
    pitch = part.info["pitch"]
    moved = 0
    for instance in list(cell.each_inst()):
        index = instance.trans.disp.x // pitch
        if part.info["order"][index] == key:
            instance.transform(db.Trans(distance, 0))
            moved += 1
    assert moved == part.info["order"].count(key)
    pins = {name: [box.moved(distance, 0) if name.startswith(f"{key}.") else box for box in boxes]
            for name, boxes in part.pins.items()}
    return Part(cell, pins, dict(part.info))


def copy_tree(folder):
    """Copy the sources, scripts and Makefile into a folder of their own."""
    for name in ("src", "scripts"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    return folder


def apply_fault(folder, name):
    """Apply one deliberate test bug to a copied tree."""
    patch = FAULTS / f"{name}.patch"
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder), "-i", str(patch)],
                            capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, f"{patch.name} does not apply: {result.stdout}{result.stderr}"
    return folder


def write_gds(layout, path):
    """Write a layout that a test drew to a GDS file."""
    layout.write(str(path))
    return path


def unity_frequency(gain, low, high):
    """Frequency in Hz where |gain| falls through 1 between low and high, by bisection in log frequency."""
    assert abs(gain(low)) > 1 > abs(gain(high))
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def run_main(main, capsys, *arguments):
    """A check's main() on the arguments, with its exit code, printed lines and error lines."""
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.out, output.err)
    return code, output.out.strip().splitlines(), output.err.strip().splitlines()


def drawn_gds(tmp_path_factory, cell):
    """A block drawn by the klayout binary from this tree, as make draws it."""
    output = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
    result = draw(ROOT, cell, output)
    assert result.returncode == 0, result.stdout + result.stderr
    assert output.is_file() and output.stat().st_size > 0
    return output


@pytest.fixture(scope="session")
def bias_ref_gds(tmp_path_factory):
    """bias_ref drawn by the klayout binary from this tree."""
    return drawn_gds(tmp_path_factory, "bias_ref")
