# =============================================================================
# test_readme_table.py: results table splice
# =============================================================================

import pytest

from prolux.readme_table import BEGIN, END, splice

TABLE = "| Row | Worst |\n|---|---|\n| bias | 7.2 |\n"


def test_table_replaces_the_old_one():
    readme = f"intro\n{BEGIN}\nold\n{END}\nafter\n"
    text = splice(readme, TABLE, "signoff run signoff/prolux.toml")
    assert "| bias | 7.2 |" in text and "old" not in text
    assert text.startswith("intro\n") and text.endswith("after\n")


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        splice("no markers", TABLE, "run")


def test_empty_table_fails():
    with pytest.raises(ValueError):
        splice(f"{BEGIN}\n{END}", "no table here", "run")
