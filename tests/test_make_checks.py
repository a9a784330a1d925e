"""The make targets of the layout checks, on a clean tree and on planted faults."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, apply_fault, copy_tree


def make(tree, *targets):
    """Run make in a copied tree with this test's Python."""
    command = ["make", "-C", str(tree), f"PYTHON={sys.executable}", *targets]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=900,
                            env=dict(os.environ, PYTHONPATH=""))
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if line.startswith(("GUARDS", "WIDE-METAL"))]
    print("\n".join(lines))
    return result.returncode, lines


def test_checks_pass_on_every_block_of_a_clean_tree(tmp_path):
    status, lines = make(copy_tree(tmp_path / "tree"), "wide_metal", "guards")
    assert status == 0
    for check in ("WIDE-METAL", "GUARDS"):
        for cell in ("bias_ref", "xo_ccap", "xo_route"):
            assert any(line.startswith(f"{check} PASS {cell}:") for line in lines), (check, cell)


@pytest.mark.parametrize("fault, target, verdict", [
    ("nwell_ring_bare", "guards", "GUARDS FAIL bias_ref:"),
    ("wide_strap_close", "wide_metal", "WIDE-METAL FAIL xo_route:"),
])
def test_make_target_fails_on_a_planted_fault(tmp_path, fault, target, verdict):
    assert (ROOT / "tests" / "faults" / f"{fault}.patch").read_text().startswith("Deliberate test bug")
    tree = apply_fault(copy_tree(tmp_path / "tree"), fault)
    status, lines = make(tree, target)
    assert status != 0
    assert any(line.startswith(verdict) for line in lines)
