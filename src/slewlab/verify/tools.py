"""Shared helpers for the verification wrappers: subprocess runner and PDK paths.

Every tool failure becomes a ToolError with a one-line message, so a caller
never mistakes a tool that did not run for a clean result.
"""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path
from typing import Sequence


class ToolError(Exception):
    """A verification tool is missing, failed, or produced unusable output."""

    def __init__(self, message: str):
        # Keep it to one line: callers print these in grading summaries.
        super().__init__(" ".join(str(message).split()))


def pdk_path(*parts: str) -> Path:
    """Path under $PDK_ROOT/sky130A; ToolError if PDK_ROOT is unset or the path is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        # An empty PDK_ROOT gives an empty -rcfile, and Magic then loads no tech
        # and reports "No errors found" (TOOLCHAIN.md).
        raise ToolError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / Path(*parts)
    if not path.exists():
        raise ToolError(f"PDK file not found: {path}")
    return path


def _tail(text: str, n: int = 3) -> str:
    """The most telling part of a tool log: its first ERROR line, else the last lines."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    errors = [ln for ln in lines if ln.upper().startswith("ERROR")]
    return errors[0] if errors else " | ".join(lines[-n:])


def run(cmd: Sequence[str | os.PathLike], cwd: Path, timeout: float = 600,
        ok_codes: Sequence[int] = (0,)) -> str:
    """Run a tool, return its stdout+stderr; ToolError when missing, timed out or failing."""
    cmd = [str(c) for c in cmd]
    if shutil.which(cmd[0]) is None:
        raise ToolError(f"{cmd[0]} not found on PATH")
    try:
        proc = subprocess.run(cmd, cwd=cwd, timeout=timeout, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except subprocess.TimeoutExpired:
        raise ToolError(f"{cmd[0]} timed out after {timeout:g} s (cwd {cwd})") from None
    except OSError as exc:
        raise ToolError(f"{cmd[0]} could not start: {exc}") from None
    if proc.returncode not in ok_codes:
        raise ToolError(f"{cmd[0]} exited {proc.returncode}: {_tail(proc.stdout)}")
    return proc.stdout


def clean_dir(path: Path) -> Path:
    """Empty (or create) a scratch folder we own, so no stale tool file is reused."""
    # Magic's `load` adds to an existing .mag, and old .ext files could be
    # picked up by ext2spice: every run starts from an empty folder.
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path.resolve()
