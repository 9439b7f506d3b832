"""Shared helpers for the verification wrappers: subprocess runner and kit paths.

Every tool failure becomes a ToolError with a one-line message, so a caller
never mistakes a tool that did not run for a clean result.
"""

from __future__ import annotations

import atexit
import os
import select
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path
from typing import Callable, Sequence

from .. import kit


class ToolError(Exception):
    """A verification tool is missing, failed, or produced unusable output."""

    def __init__(self, message: str):
        # Keep it to one line: callers print these in grading summaries.
        super().__init__(" ".join(str(message).split()))


def pdk_path(*parts: str) -> Path:
    """A file of the kit (slewlab.kit.path); ToolError if PDK_ROOT is unset or the kit or
    the file is missing."""
    try:
        return kit.path(*parts)
    except kit.KitError as e:
        raise ToolError(str(e)) from None


def platform_path(*parts: str) -> Path:
    """A file of the kit's ORFS platform (slewlab.kit.platform_path), else ToolError."""
    try:
        return kit.platform_path(*parts)
    except kit.KitError as e:
        raise ToolError(str(e)) from None


# OpenROAD's pin access and detailed router spend about 45 % of their CPU in glibc's
# malloc/free (perf: drt::FlexGCWorker); with jemalloc preloaded the same runs take about
# half the CPU and give the same results (README, "OpenROAD runs with jemalloc"). The
# library is Debian's libjemalloc2, which `make setup` installs (Makefile JEMALLOC).
JEMALLOC = Path("/usr/lib/x86_64-linux-gnu/libjemalloc.so.2")
# the tools whose every process runs with it: measured one by one, kept where it helps
PRELOADED = frozenset({"openroad"})


def jemalloc() -> Path:
    """The jemalloc library to preload; ToolError if it is missing (ld.so would only warn,
    and the run would silently take twice the CPU)."""
    if not JEMALLOC.is_file():
        raise ToolError(f"{JEMALLOC} not found: install libjemalloc2 (make setup does)")
    return JEMALLOC


def tool_env(tool: str, base: dict[str, str] | None = None) -> dict[str, str]:
    """The environment a `tool` process runs in: `base` (default os.environ), with jemalloc
    preloaded for the tools of PRELOADED (also for a make whose recipes start them)."""
    env = dict(os.environ if base is None else base)
    if tool in PRELOADED:
        lib = str(jemalloc())
        pre = env.get("LD_PRELOAD", "").split()
        if lib not in pre:
            env["LD_PRELOAD"] = " ".join([lib] + pre)
    return env


def tool_wrapper(tool: str, real: Path, folder: Path) -> Path:
    """An executable `folder/tool` that starts `real` with tool_env's preload, for a flow
    that starts the tool itself (ORFS's OPENROAD_EXE): its other processes (make, sh,
    yosys, python) keep their own malloc, where jemalloc's start-up (about 3 ms a process)
    only costs."""
    pre = tool_env(tool, {}).get("LD_PRELOAD")
    if not Path(real).is_file():
        raise ToolError(f"{tool} not found at {real}")
    path = Path(folder) / tool
    path.parent.mkdir(parents=True, exist_ok=True)
    line = f'exec "{real}" "$@"' if not pre else \
        f'LD_PRELOAD="{pre}${{LD_PRELOAD:+ $LD_PRELOAD}}" exec "{real}" "$@"'
    # written aside and renamed: two flows (ours, the kit's) may write it at once
    tmp = path.with_name(f".{tool}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(f"#!/bin/sh\n{line}\n")
    tmp.chmod(0o755)
    os.replace(tmp, path)
    return path


def _tail(text: str, n: int = 3) -> str:
    """The most telling part of a tool log: its first ERROR line, else the last lines."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    errors = [ln for ln in lines if ln.upper().startswith("ERROR")]
    return errors[0] if errors else " | ".join(lines[-n:])


def run(cmd: Sequence[str | os.PathLike], cwd: Path, timeout: float = 600,
        ok_codes: Sequence[int] = (0,), env: dict[str, str] | None = None) -> str:
    """Run a tool in its environment (tool_env, on `env` if given), return its
    stdout+stderr; ToolError when missing, timed out or failing."""
    cmd = [str(c) for c in cmd]
    if shutil.which(cmd[0]) is None:
        raise ToolError(f"{cmd[0]} not found on PATH")
    env = tool_env(Path(cmd[0]).name, env)
    try:
        proc = subprocess.run(cmd, cwd=cwd, timeout=timeout, env=env, stdin=subprocess.DEVNULL,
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


# --------------------------------------------------------------------------- kept processes


class CoProcess:
    """A tool process kept running that answers requests written to its stdin (a tool whose
    start-up costs more than the work of one request: verify/klayout_drc.py)."""

    def __init__(self, cmd: Sequence[str | os.PathLike], cwd: Path):
        cmd = [str(c) for c in cmd]
        if shutil.which(cmd[0]) is None:
            raise ToolError(f"{cmd[0]} not found on PATH")
        self.name, self.owner, self.jobs, self._buf = cmd[0], os.getpid(), 0, b""
        try:
            self.proc = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, bufsize=0)
        except OSError as exc:
            raise ToolError(f"{cmd[0]} could not start: {exc}") from None
        _LIVE.add(self)

    def ask(self, request: str, end: str, timeout: float) -> str:
        """Send one request; return the output up to and including the line `end`."""
        out: list[bytes] = []
        try:
            self.proc.stdin.write(request.encode())
        except OSError:
            self.close()
            raise ToolError(f"{self.name} ended before the request") from None
        deadline = time.monotonic() + timeout
        fd = self.proc.stdout.fileno()
        while True:
            i = self._buf.find(b"\n")
            if i >= 0:
                line, self._buf = self._buf[:i + 1], self._buf[i + 1:]
                out.append(line)
                if line.rstrip(b"\r\n").decode(errors="replace") == end:
                    self.jobs += 1
                    return b"".join(out).decode(errors="replace")
                continue
            left = deadline - time.monotonic()
            if left <= 0:
                self.close()
                raise ToolError(f"{self.name} timed out after {timeout:g} s")
            if select.select([fd], [], [], left)[0]:
                chunk = os.read(fd, 1 << 16)
                if not chunk:
                    self.close()
                    raise ToolError(f"{self.name} ended unexpectedly: "
                                    f"{_tail(b''.join(out).decode(errors='replace'))}")
                self._buf += chunk

    def alive(self) -> bool:
        return self.proc.poll() is None

    def cpu(self) -> float:
        """CPU seconds of the running process (0 once it has ended)."""
        try:
            rest = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return 0.0
        return (int(rest[11]) + int(rest[12])) / os.sysconf("SC_CLK_TCK")

    def close(self) -> None:
        if self.owner != os.getpid():     # a forked child's copy: not its process
            return
        try:
            self.proc.stdin.close()
            self.proc.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.proc.kill()
            self.proc.wait()
        _LIVE.discard(self)


class CoProcesses:
    """Kept processes of one kind: `one()` lends an idle one (or starts one) to a caller
    for a few requests; one that failed, or served `max_jobs` requests, is ended."""

    def __init__(self, start: Callable[[], CoProcess], max_jobs: int):
        self._start, self._max = start, max_jobs
        self._idle: list[CoProcess] = []
        self._lock = threading.Lock()

    @contextmanager
    def one(self):
        with self._lock:
            proc = self._idle.pop() if self._idle else None
        proc = proc or self._start()
        ok = False
        try:
            yield proc
            ok = True
        finally:
            if ok and proc.alive() and proc.jobs < self._max:
                with self._lock:
                    self._idle.append(proc)
            else:
                proc.close()


_LIVE: set[CoProcess] = set()


def live_cpu() -> float:
    """CPU seconds of this process's kept tool processes still running (not yet in
    RUSAGE_CHILDREN, which counts a child once it has ended)."""
    return sum(p.cpu() for p in list(_LIVE))


@atexit.register
def _close_all() -> None:
    for p in list(_LIVE):
        p.close()
