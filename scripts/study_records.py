# ----------------------------------------------------------------------------
# study_records.py    records of a study's signoff commands
# ----------------------------------------------------------------------------

import csv
import os

COLUMNS = ["name", "folder", "exit", "seconds", "command"]


def read_runs(records, fail):
    """Every run of records/runs.tsv by name, with its folder, exit status, seconds and command."""
    path = f"{records}/runs.tsv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle, delimiter="\t"))
    except OSError as error:
        fail(f"no runs recorded in {records}: {error.strerror}")
    if not lines or lines[0] != COLUMNS:
        fail(f"{path} does not begin with the columns {' '.join(COLUMNS)}")
    runs = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            fail(f"line {number} of {path} has {len(line)} columns")
        run = dict(zip(COLUMNS, line))
        try:
            run["exit"] = int(run["exit"])
            run["seconds"] = float(run["seconds"])
        except ValueError:
            fail(f"line {number} of {path} has no number for the exit status or the seconds")
        if run["name"] in runs:
            fail(f"{path} records the run {run['name']} twice")
        runs[run["name"]] = run
    if "extract" not in runs or runs["extract"]["exit"] != 0:
        fail(f"{path} records no signoff extract that matched")
    return runs


def read_output(records, name, fail):
    """The lines that a recorded command printed."""
    path = f"{records}/{name}.txt"
    try:
        with open(path, errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        fail(f"no output of the run {name} in {records}: {error.strerror}")


def layout_commit(records, fail):
    """The commit that the study ran on, with the sources that differed from it."""
    try:
        with open(f"{records}/commit") as handle:
            commit = handle.read().strip()
        with open(f"{records}/changed") as handle:
            changed = [line[3:] for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        fail(f"no commit recorded in {records}: {error.strerror}")
    if not commit or not all(char in "0123456789abcdef" for char in commit):
        fail(f"{records}/commit holds no commit")
    return commit, changed


def commit_sentence(commit, changed):
    """The commit of the layout as a sentence."""
    if not changed:
        return f"The runs were made on the layout of commit {commit}."
    return (f"The runs were made on the layout of commit {commit} with uncommitted changes to "
            f"{', '.join(changed)}.")


def run_table(runs):
    """The commands of a study with their exit status and time."""
    lines = ["| Run | Command | Exit | Time (s) |", "|---|---|---|---|"]
    for run in runs.values():
        lines.append(f"| {run['name']} | `{run['command']}` | {run['exit']} | {run['seconds']:.1f} |")
    total = sum(run["seconds"] for run in runs.values())
    lines.append(f"| total | | | {total:.1f} |")
    return "\n".join(lines)


def read_pending(path, prefix, fail):
    """Reason of every row of path whose key begins with prefix, by the rest of its key."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    listed = {}
    for line in lines:
        key, _, reason = line.partition(" ")
        if key.startswith(prefix):
            listed[key[len(prefix):]] = reason.strip()
    return listed


def folder_of(run, fail):
    """The run folder of a recorded run, which must exist."""
    if not os.path.isdir(run["folder"]):
        fail(f"the folder {run['folder']} of the run {run['name']} is missing")
    return run["folder"]
