"""Tool runs in their own process group"""

import os
import signal
import subprocess
import time

# Poll interval of a run whose CPU time is taken
POLL = 0.02


def kill_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run(command, time_out, **options):
    """Run command in a session of its own and return its exit status and output.

    On a time-out the whole process group is killed before subprocess.TimeoutExpired
    is raised again, because a tool's children would otherwise outlive it.
    """
    process = subprocess.Popen(command, start_new_session=True, **options)
    try:
        output, _ = process.communicate(timeout=time_out)
    except subprocess.TimeoutExpired:
        kill_group(process)
        process.communicate()
        raise
    return process.returncode, output


def run_timed(command, time_out, **options):
    """Run command as run does, with its output sent to a file, and return its exit status and
    the CPU seconds that it and its children used.

    The child is reaped with wait4, which gives its own resource use, because the counters of
    the whole process mix the runs of every worker thread.
    """
    for key in ("stdout", "stderr"):
        if options.get(key) == subprocess.PIPE:
            raise ValueError(f"run_timed takes no piped {key}")
    process = subprocess.Popen(command, start_new_session=True, **options)
    deadline = time.monotonic() + time_out
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            break
        if time.monotonic() > deadline:
            kill_group(process)
            os.wait4(process.pid, 0)
            process.returncode = -signal.SIGKILL
            raise subprocess.TimeoutExpired(command, time_out)
        time.sleep(POLL)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime
