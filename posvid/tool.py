"""Runs an outside tool (Icarus, vvp) for the project's scripts."""

import subprocess


def run(command, folder, error):
    """Run command in folder and return its standard output. A tool that can't start or exits non-zero
    raises error, with the tool's output in the message."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    except OSError as failure:
        raise error(f"{command[0]} failed: {failure}") from failure
    if done.returncode != 0:
        raise error(f"{command[0]} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout
