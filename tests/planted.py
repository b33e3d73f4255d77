"""Copies of product modules with a deliberate test bug applied, for tests that must see a check fail."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def patched_module(patch, source, tmp_path):
    """The module at SOURCE (relative to the root) loaded from a copy with PATCH applied."""
    copy = tmp_path / "planted"
    target = copy / source
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / source, target)
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(Path(patch).resolve())],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"{patch} does not apply to {source}: {run.stdout.strip()} {run.stderr.strip()}")
    name = f"planted_{Path(patch).stem}"
    spec = importlib.util.spec_from_file_location(name, target)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
