"""Generator field of the span tables"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from common import BenchError  # noqa: E402


def test_tree_commit_names_the_head_of_the_tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    named = model_bench.tree_commit()
    assert re.fullmatch(r"commit [0-9a-f]{7,}( with uncommitted changes)?", named)
    assert named.split()[1] == head


def test_tree_commit_marks_uncommitted_changes(tmp_path, monkeypatch):
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "deck.sp").write_text("* first\n")
    subprocess.run(["git", "add", "deck.sp"], cwd=tmp_path, check=True)
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "first"],
                   cwd=tmp_path, check=True)
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    assert not model_bench.tree_commit().endswith("uncommitted changes")
    (tmp_path / "deck.sp").write_text("* second\n")
    assert model_bench.tree_commit().endswith(" with uncommitted changes")


def test_tree_commit_fails_outside_a_git_tree(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="commit"):
        model_bench.tree_commit()
