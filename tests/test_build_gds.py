"""GDS build with the klayout binary."""

import stat
import subprocess

import klayout
import klayout.db as db

from conftest import copy_tree, draw
from dasher_quartz import kit
from dasher_quartz.blocks import bias_ref


def labels(cell, index):
    """Every text of one layer below a cell, with its place in the cell."""
    found = []
    for item in cell.begin_shapes_rec(index).each():
        if item.shape().is_text():
            text = item.shape().text.transformed(item.trans())
            found.append((text.string, text.x, text.y))
    return sorted(found)


def test_unknown_cell_fails_the_build(tmp_path):
    output = tmp_path / "nocell.gds"
    result = draw(copy_tree(tmp_path / "tree"), "nocell", output)
    print("status", result.returncode, "stderr", result.stderr.strip())
    assert result.returncode == 1
    assert "no block named 'nocell'" in result.stderr
    assert not output.exists()


def test_make_fails_on_an_unknown_cell(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    result = subprocess.run(["make", "build/gds/nocell.gds"], cwd=tree, capture_output=True, text=True)
    print("status", result.returncode, "stderr", result.stderr.strip())
    assert result.returncode != 0
    assert not (tree / "build" / "gds" / "nocell.gds").exists()


def test_make_fails_when_klayout_writes_nothing(tmp_path):
    tree = copy_tree(tmp_path / "tree")

    # Stand in for klayout with a command that succeeds and writes an empty file or none
    for name, body in (("silent", "exit 0\n"), ("empty", 'for word; do case "$word" in output=*) : > "${word#output=}";; esac; done\n')):
        fake = tmp_path / name
        fake.write_text("#!/bin/sh\n" + body)
        fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
        result = subprocess.run(["make", f"KLAYOUT={fake}", "build/gds/bias_ref.gds"], cwd=tree,
                                capture_output=True, text=True)
        print(name, "status", result.returncode, "stderr", result.stderr.strip())
        assert result.returncode != 0
        assert "wrote no layout" in result.stderr
        assert not (tree / "build" / "gds" / "bias_ref.gds").exists()


def test_module_reads_what_the_binary_draws(bias_ref_gds):
    binary = subprocess.run(["klayout", "-v"], capture_output=True, text=True).stdout.strip()
    print(f"binary {binary}, module {klayout.__version__}")

    # Compare every layer and label of the binary's GDS with the module's own drawing
    read = db.Layout()
    read.read(str(bias_ref_gds))
    assert read.has_cell("bias_ref")
    built = read.cell("bias_ref")
    layout = kit.new_layout(kit.KIT)
    drawn = bias_ref.build(layout)
    assert read.dbu == layout.dbu
    layers = [read.get_info(index) for index in read.layer_indexes()]
    assert len(layers) > 10
    for info in layers:
        ours = layout.layer(info)
        difference = db.Region(built.begin_shapes_rec(read.layer(info))) ^ db.Region(drawn.begin_shapes_rec(ours))
        assert difference.is_empty(), f"layer {info} differs in {difference.count()} places"
        assert labels(built, read.layer(info)) == labels(drawn, ours), f"labels of {info} differ"
    print(f"{len(layers)} layers and their labels agree")
