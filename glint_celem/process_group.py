"""Tool runs in their own process group"""

import os
import signal
import subprocess


def run(command, time_out, **options):
    """Run command in a session of its own and return its exit status and output.

    On a time-out the whole process group is killed before subprocess.TimeoutExpired
    is raised again, because a tool's children would otherwise outlive it.
    """
    process = subprocess.Popen(command, start_new_session=True, **options)
    try:
        output, _ = process.communicate(timeout=time_out)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        raise
    return process.returncode, output
