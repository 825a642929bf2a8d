import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "layout" / "write_driver.py"


def draw(path, environment=None):
    return subprocess.Popen([sys.executable, str(DRIVER), str(path)], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=environment)


def finished(run):
    output = run.communicate(timeout=120)[0]
    assert run.returncode == 0, output
    assert "4.730 x 3.830 um" in output, output


def test_drawing_leaves_the_shared_temporary_folder_alone(tmp_path):
    """The kit's PCell library preprocesses some device modules through the temporary folder under
    fixed names (ptap1_code_pre.py among them) and deletes them after import. A file of that name
    that belongs to another process must survive a drawing."""
    shared = tmp_path / "tmp"
    shared.mkdir()
    other = shared / "ptap1_code_pre.py"
    other.write_text("# another process's module\n")
    finished(draw(tmp_path / "driver.gds", dict(os.environ, TMPDIR=str(shared))))
    assert other.read_text() == "# another process's module\n"
    assert [entry.name for entry in shared.iterdir()] == ["ptap1_code_pre.py"]


def test_drawings_started_at_once_all_finish(tmp_path):
    for run in [draw(tmp_path / f"driver{index}.gds") for index in range(12)]:
        finished(run)
