import os
import subprocess
import sys
from pathlib import Path


def ngspice_children(parent=None):
    """Process numbers of the ngspice processes whose parent is the given process (by
    default this one)."""
    parent = os.getpid() if parent is None else parent
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        if name == "ngspice" and int(stat[stat.rindex(")") + 1:].split()[1]) == parent:
            found.append(entry.name)
    return found


# lutrim as the command line runs it, with Ctrl-C pressed when the runner has cached its
# COUNT-th set (python -c CTRL_C_AT COUNT ARGUMENTS...). The session that cached it is held
# there until the runner stops, so the command cannot finish first, whichever thread is
# scheduled first. Ctrl-C goes to the whole process group, ngspice too, as at a terminal.
CTRL_C_AT = """
import os, signal, sys, threading
from lutrim import cache, cli, ngspice

count = int(sys.argv[1])
stopped = threading.Event()
stop, put = ngspice.Processes.stop, cache.Cache.put
cached = []

def stop_and_tell(self):
    stop(self)
    stopped.set()

def put_and_press(self, key, arrays):
    put(self, key, arrays)
    cached.append(key)
    if len(cached) == count:
        os.killpg(os.getpgrp(), signal.SIGINT)
        stopped.wait(60)

ngspice.Processes.stop, cache.Cache.put = stop_and_tell, put_and_press
raise SystemExit(cli.main(sys.argv[2:]))
"""


def ctrl_c_at(count, arguments, folder, environment):
    """A lutrim command interrupted at its count-th cached set, in a session of its own so
    that Ctrl-C reaches ngspice too. Gives (status, standard output, standard error)."""
    running = subprocess.Popen([sys.executable, "-c", CTRL_C_AT, str(count), *arguments],
                               cwd=folder, env=environment, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               start_new_session=True)
    try:
        printed, said = running.communicate(timeout=600)
    finally:
        if running.poll() is None:
            running.kill()
            running.wait()
    return running.returncode, printed, said
