import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trim_bank_matches_its_generator(tmp_path):
    shutil.copy(ROOT / "cells/gen_trim.py", tmp_path / "gen_trim.py")
    subprocess.run([sys.executable, str(tmp_path / "gen_trim.py")], check=True)
    assert (tmp_path / "spirec_trim.spice").read_text() == \
        (ROOT / "cells/spirec_trim.spice").read_text()


def test_start_up_detector_matches_its_generator(tmp_path):
    shutil.copy(ROOT / "cells/gen_por.py", tmp_path / "gen_por.py")
    subprocess.run([sys.executable, str(tmp_path / "gen_por.py")], check=True)
    assert (tmp_path / "spirec_por.spice").read_text() == \
        (ROOT / "cells/spirec_por.spice").read_text()


def test_clock_monitor_matches_its_generator(tmp_path):
    shutil.copy(ROOT / "cells/gen_clkmon.py", tmp_path / "gen_clkmon.py")
    subprocess.run([sys.executable, str(tmp_path / "gen_clkmon.py")], check=True)
    assert (tmp_path / "spirec_clkmon.spice").read_text() == \
        (ROOT / "cells/spirec_clkmon.spice").read_text()
