# Layout generator input

import subprocess
import sys

from jinsettle import cells

GENERATOR = cells.ROOT / "layout" / "ota.py"


def draw(output, sizing):
    return subprocess.run([sys.executable, str(GENERATOR), str(output), "--sizing", str(sizing)],
                          capture_output=True, text=True)


def test_missing_sizing_key_stops_the_generator(tmp_path):
    print("layout/ota.py with m7 missing from the sizing file")
    text = (cells.ROOT / "design" / "mdac.toml").read_text()
    broken = tmp_path / "mdac.toml"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("m7 ")))
    result = draw(tmp_path / "ota.gds", broken)
    assert result.returncode != 0
    assert str(broken) in result.stderr and "ota.device.m7" in result.stderr
    assert not (tmp_path / "ota.gds").exists()


def test_missing_sizing_file_stops_the_generator(tmp_path):
    print("layout/ota.py with no sizing file")
    result = draw(tmp_path / "ota.gds", tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "absent.toml" in result.stderr
