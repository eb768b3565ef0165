# Tests that the documents name runs by command and commit
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# a path that starts at /work/ or /tmp/, not inside a longer path
MACHINE_FOLDER = re.compile(r"(?<![\w.~/-])/(?:work|tmp)/[^\s`'\"(),;]*")


def machine_folders(text):
    """(line number, folder) of every folder of the design machine that a text names."""
    return [(number, match.group(0).rstrip("."))
            for number, line in enumerate(text.splitlines(), start=1)
            for match in MACHINE_FOLDER.finditer(line)]


def documents():
    paths = [ROOT / "README.md", *sorted((ROOT / "doc").glob("*.rst")), ROOT / "signoff" / "pending"]
    assert len(paths) > 3, "no documents in doc/"
    return paths


def test_folders_in_a_known_text_are_caught():
    print("a text that names five folders")
    found = machine_folders((CASES / "docs_runs_folders.md").read_text())
    assert found == [(3, "/work/runs/osc_new4_tt"), (4, "/work/ci_run3"), (5, "/tmp/shrike/tables"),
                     (6, "/work/runs/cross_*"), (6, "/work/runs/flow_bench_final")]


def test_commands_and_project_paths_pass():
    print("a text that names runs by command and commit")
    assert machine_folders((CASES / "docs_runs_clean.md").read_text()) == []


def test_documents_name_no_folder_of_the_machine():
    for path in documents():
        print(f"checking {path.relative_to(ROOT)}")
        found = machine_folders(path.read_text())
        assert not found, f"{path.relative_to(ROOT)} names " + ", ".join(
            f"{folder} (line {number})" for number, folder in found)
