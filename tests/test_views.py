"""Views written from the design compile and carry the design's numbers."""
import subprocess

from qushape.model.behav import params_from_design
from qushape.tools import tool
from qushape.views.va import write_va


def test_design_va_compiles_with_openvaf(tmp_path):
    va = write_va(tmp_path / "shaper.va", setting=3)
    text = va.read_text()
    assert f"tau = {params_from_design(3).tau:.6g}" in text
    r = subprocess.run([tool("openvaf"), str(va), "-o", str(tmp_path / "s.osdi")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
