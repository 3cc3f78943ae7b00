# Shared simulator helpers

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class RunError(Exception):
    pass


def work_folder(name, given=None):
    """Folder for one bench's build, inside the signoff run when there is one."""
    if given:
        folder = Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        folder = ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, timeout=600):
    """Run a tool, keep its output in a log, and fail loudly."""
    print("run:", " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{command[0]} ran past {timeout} s") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise RunError(f"{command[0]} exited {result.returncode}, see {log}\n{tail}")
    return result.stdout


def count_after(text, label):
    """The count printed once after a label, as in 'label = 3'."""
    values = re.findall(rf"^{re.escape(label)} = (\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise RunError(f"expected one '{label} = N' line, found {len(values)}")
    return int(values[0])


def require(path, what):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {what}: {path}")
    return path
